.subckt latch inp inn strobe clk window bit dump_p dump_n vdd vss

* strobe driver
xsbp strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsbn strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* strongarm, pmos input, outputs reset low
* the pair drains sit on the outputs, below the cross-coupled pmos, so the pair stays saturated until an output passes vdd/2
* wide tail so the cross pair sources stay near vdd at ss
xtail tail strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=2.32 ps=16.6 pd=16.6
* lvt cross pair keeps its gain at the output common-mode plateau near vdd/2
xcpp mid_p outn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcpn mid_n outp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* standard vt pair, because an lvt pair with 0.25 V gates leaves saturation below vdd/2 at 70 C
xinn outp inn mid_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xinp outn inp mid_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcnp outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xcnn outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* reset switches
xrop outp strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xron outn strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* nor sr latch
* on a small input both strongarm outputs pass vdd/2 before they split, so q and qb can both dip low for a few hundred ps
* the drawn halves sit on either side of the strongarm, so q and qb each cross it, and each drives one write of the master
* 4 um stacks and 0.84 um pull-downs set them within about 1 ns at ss
xsrp1 srp1 outn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsrp2 q qb srp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsrn1 q outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xsrn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xsrp3 srp3 outp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsrp4 qb q srp3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsrn3 qb outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xsrn4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* deadline clock, for the slave switches only
xckbp ck_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xckbn ck_b clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* deadline latch, master written from q and qb while clk is high
* a decision that lands at the deadline leaves the master near mid-supply, where standard devices at ss, 0 C and
* 1.26 V barely conduct and a pair of them takes several ns to regenerate, so its cross-coupled pair is low-threshold
* write stacks overpower the pair while clk is high and leave it alone from the deadline on
* low-threshold too, so that a slowly rising q or qb flips the pair well before the deadline
xmwq mn q mw_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmwqc mw_n clk vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmwb mp qb mw_p vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmwbc mw_p clk vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpp mp mn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmpn mp mn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmnp mn mp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmnn mn mp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* one buffer a side keeps the slave and the dump gates off the pair
xbnp drv_n mp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbnn drv_n mp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbpp drv_p mn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbpn drv_p mn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* slave open while clk is low, bit held for the whole period
* it opens on clk itself through its pmos halves, one gate delay ahead of ck_b
xs1n drv_n ck_b s_in vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs1p drv_n clk s_in vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs2n drv_p ck_b s_out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs2p drv_p clk s_out vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
* keeper, overwritten through the open switches
xs3p s_out s_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xs3n s_out s_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xs4p s_in s_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xs4n s_in s_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* bit output
xbitp bit s_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbitn bit s_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* dump gating
* each side from its own master buffer, which the master drives through the whole window
xdpa1 dp_b drv_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdpa2 dp_b window vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdpa3 dp_b drv_p dp_s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xdpa4 dp_s window vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xdna1 dn_b drv_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdna2 dn_b window vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdna3 dn_b drv_n dn_s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xdna4 dn_s window vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* dump drivers, two 10 fF switch gates and wire each, under 0.35 ns from window at ss
xdpp dump_p dp_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=1.74 ps=12.6 pd=12.6
xdpn dump_p dp_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdnp dump_n dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=1.74 ps=12.6 pd=12.6
xdnn dump_n dn_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends latch
