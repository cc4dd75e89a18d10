.subckt cap_dac ap an bp bn vref p1 p1d p2 lrst dump_p dump_n vdd vss

* p1d complement
xinvn p1d_b p1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvp p1d_b p1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* dac2 reference
* always on, so the reference sees the same 5 uA in every cycle
xrtop vref ref2 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrbot ref2 vss vss sky130_fd_pr__res_high_po w=0.35 l=39

* dac1, p side
* lvt, 12 um: only vref of gate drive, and its resistance adds to the tracking resistor
xswref_p tap_p p1d_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
* same width as the input resistor so that the packet follows it, t/(r*c) near 0.7
xrc1_p tap_p left1_p vss sky130_fd_pr__res_high_po w=1 l=101
* top plate on the integrator side
xcd1_p right1_p left1_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* reset to e^-10 within lrst together with the ground switch, so no packet depends on the last one
xrst1_p left1_p lrst vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
* dump path with the join switch near 0.1 ns at ss
xdump1_p left1_p dump_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
* the resistor end is cleared too, else its charge leaks into the plate through 40 kOhm after lrst and during the dump
xtaprst_p tap_p lrst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xtapdump_p tap_p dump_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xgnd1_p right1_p p1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
* lvt for gate drive at 0.25 V
xjoin1_p right1_p p2 ap vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* dac2, p side
xchg2_p left2_p p1d ref2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xcd2_p right2_p left2_p sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xrst2_p left2_p lrst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xdump2_p left2_p dump_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xgnd2_p right2_p p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xjoin2_p right2_p p2 bp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58

* dac1, n side
xswref_n tap_n p1d_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
xrc1_n tap_n left1_n vss sky130_fd_pr__res_high_po w=1 l=101
xcd1_n right1_n left1_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xrst1_n left1_n lrst vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xdump1_n left1_n dump_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtaprst_n tap_n lrst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xtapdump_n tap_n dump_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xgnd1_n right1_n p1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xjoin1_n right1_n p2 an vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* dac2, n side
xchg2_n left2_n p1d ref2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xcd2_n right2_n left2_n sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xrst2_n left2_n lrst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xdump2_n left2_n dump_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xgnd2_n right2_n p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xjoin2_n right2_n p2 bn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58

* wire loads
cwp1d_b p1d_b vss 3f
cwleft1_p left1_p vss 3f
cwright1_p right1_p vss 3f
cwleft2_p left2_p vss 1f
cwright2_p right2_p vss 1f
cwleft1_n left1_n vss 3f
cwright1_n right1_n vss 3f
cwleft2_n left2_n vss 1f
cwright2_n right2_n vss 1f

.ends cap_dac
