.subckt preamp inp inn s1p s1n outp outn prst pbias vdd vss

* stage 1
* 200 uA, 40 fingers of the bias diode
xt1 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=40 as=46.4 ad=46.4 ps=343.2 pd=343.2
* gm/id near 15, l = 0.7 for output resistance; inp drives the s1n side
* bulks on vdd, which lifts the common source and keeps the pair saturated at ff and 70 C
xi1p s1n inp tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.7 nf=40 as=116 ad=116 ps=823.2 pd=823.2
xi1n s1p inn tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.7 nf=40 as=116 ad=116 ps=823.2 pd=823.2
* 3.4 kOhm, near 0.37 V with the trim current
xr1p s1p vss vss sky130_fd_pr__res_high_po w=1.41 l=13.5
xr1n s1n vss vss sky130_fd_pr__res_high_po w=1.41 l=13.5

* noise capacitor
* 1.5 pF across the outputs acts as 3 pF a side on the differential signal;
* split and crossed so the bottom plates load both sides alike
xc1a s1p s1n sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xc1b s1n s1p sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2

* stage 2
* 100 uA
xt2 tail2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=20 as=23.2 ad=23.2 ps=171.6 pd=171.6
xi2p outn s1p tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 as=58 ad=58 ps=411.6 pd=411.6
xi2n outp s1n tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 as=58 ad=58 ps=411.6 pd=411.6
* 5 kOhm, 0.25 V output level, so a fully steered device stays saturated
xr2p outp vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xr2n outn vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5

* output reset
* about 40 Ohm, so a 0.1 V split left by a 50 mV decision is gone
* within the 1.3 ns reset even at ss and 70 C
xs1 s1p prst s1n vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 as=23.2 ad=23.2 ps=169.28 pd=169.28
xs2 outp prst outn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 as=1.74 ad=1.74 ps=13.16 pd=13.16

* wire
cw1 tail1 vss 10f
cw2 tail2 vss 5f
cw3 s1p vss 20f
cw4 s1n vss 20f
cw5 outp vss 10f
cw6 outn vss 10f

.ends preamp
