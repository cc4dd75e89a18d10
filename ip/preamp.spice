.subckt preamp inp inn s1p s1n outp outn prst pbias vdd vss

* stage 1
* 300 uA, 60 fingers of the bias diode
xt1 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=60 as=69.6 ad=69.6 ps=514.8 pd=514.8
* gm/id near 15 at 150 uA a side, l = 0.7 because the 3 kOhm output resistance at l = 0.35 costs 40% of the gain
* inp drives the s1n side
* 32 fingers a side, so each side splits into two halves of 16 for the common-centroid quad
* bulks on vdd, which lifts the common source and keeps the pair saturated at ff and 70 C
xi1p s1n inp tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=0.7 nf=32 as=185.6 ad=185.6 ps=1298.56 pd=1298.56
xi1n s1p inn tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=0.7 nf=32 as=185.6 ad=185.6 ps=1298.56 pd=1298.56
* 2.5 kOhm, near 0.41 V with the trim current, which keeps the pair saturated at ff and 70 C with high resistors
xr1p s1p vss vss sky130_fd_pr__res_high_po w=1.41 l=9.5
xr1n s1n vss vss sky130_fd_pr__res_high_po w=1.41 l=9.5

* time constant capacitor
* holds the stage-1 time constant at or above the release-to-strobe window at every corner,
* 7.9 ns against 7.65 ns at ff and about 10.6 ns at tt
* split and crossed so the bottom plates load both sides alike
xc1a s1p s1n sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xc1b s1n s1p sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* stage 2
* 100 uA
xt2 tail2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=20 as=23.2 ad=23.2 ps=171.6 pd=171.6
* wide for gm/id near 17
xi2p outn s1p tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 as=116 ad=116 ps=823.2 pd=823.2
xi2n outp s1n tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 as=116 ad=116 ps=823.2 pd=823.2
* 5.1 kOhm, 0.25 V output level, so a fully steered device stays saturated
xr2p outp vss vss sky130_fd_pr__res_high_po w=1.41 l=21
xr2n outn vss vss sky130_fd_pr__res_high_po w=1.41 l=21

* output reset
* about 40 Ohm, so a 0.1 V split left by a 50 mV decision is gone
* within the 1.2 ns reset at ff
xs1 s1p prst s1n vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 as=23.2 ad=23.2 ps=169.28 pd=169.28
xs2 outp prst outn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 as=1.74 ad=1.74 ps=13.16 pd=13.16

.ends preamp
