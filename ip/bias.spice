.subckt bias vref pbias vdd vss

* reference current
* about 5 uA from vref, so every tail current scales as 1/R like the loads
xr vref nref vss sky130_fd_pr__res_high_po w=0.35 l=71
* wide and long, so vgs moves less over corners
xn1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 as=1.45 ad=1.45 ps=12.58 pd=12.58

* pmos diode
xn2 pbias nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 as=1.45 ad=1.45 ps=12.58 pd=12.58
* one tail finger at 5 uA, so the tails are exact multiples
xp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* wire, pbias runs under the preamp and the trim array
cw1 pbias vss 20f

.ends bias
