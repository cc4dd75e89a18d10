.subckt trim_dac s1p s1n trim6 trim5 trim4 trim3 trim2 trim1 trim0 pbias vdd vss

* bit 6
* one unit device per bit with m and mult at its weight, so its mismatch has the spread of the sum of its units
* 3/12 unit, 36 um2 for about 1.6% current mismatch, about 240 nA at tt,
* scaled with the 300 uA stage-1 tail so that a code step stays near 0.2 mV
* switches at l = 1 hold each drain node within a few mV while stage 1 swings, because
* the drawn array puts up to 274 fF of wiring there and its charge otherwise carries one decision into the next
xu6 d6 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=64 mult=64
xsp6 s1p trimb6 d6 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsn6 s1n trim6 d6 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xip6 trimb6 trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xin6 trimb6 trim6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* bit 5
xu5 d5 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=32 mult=32
xsp5 s1p trimb5 d5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsn5 s1n trim5 d5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xip5 trimb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xin5 trimb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* bit 4
xu4 d4 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=16 mult=16
xsp4 s1p trimb4 d4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsn4 s1n trim4 d4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xip4 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xin4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* bit 3
xu3 d3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=8 mult=8
xsp3 s1p trimb3 d3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn3 s1n trim3 d3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xip3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xin3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* bit 2
xu2 d2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=4 mult=4
xsp2 s1p trimb2 d2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn2 s1n trim2 d2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xip2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xin2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* bit 1
xu1 d1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=2 mult=2
xsp1 s1p trimb1 d1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn1 s1n trim1 d1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xip1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xin1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* bit 0
xu0 d0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=1 mult=1
xsp0 s1p trimb0 d0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn0 s1n trim0 d0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xip0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xin0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends trim_dac
