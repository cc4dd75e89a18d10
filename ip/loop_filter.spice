.subckt loop_filter inp inn ap an bp bn cal_short vdd vss

* first integrator
xrin_p inp ap vss sky130_fd_pr__res_high_po w=1 l=152.8
xc1a_p ap vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1b_p ap vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrin_n inn an vss sky130_fd_pr__res_high_po w=1 l=152.8
xc1a_n an vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1b_n an vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* second integrator
xr2_p ap bp vss sky130_fd_pr__res_high_po w=1 l=75.8
xc2_p bp vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xr2_n an bn vss sky130_fd_pr__res_high_po w=1 l=75.8
xc2_n bn vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* input short for calibration
* both devices lvt with 120 um each, under 100 ohm at 0.5 V in the slow corner at 1.26 V and 0 C
xcalinvn cal_b cal_short vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcalinvp cal_b cal_short vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcalbufn cal_on cal_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcalbufp cal_on cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcaln inp cal_on inn vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.35 nf=12 as=17.4 ad=17.4 ps=144 pd=144
xcalp inp cal_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 as=17.4 ad=17.4 ps=144 pd=144

* wire loads
cwap ap vss 20f
cwan an vss 20f
cwbp bp vss 20f
cwbn bn vss 20f

.ends loop_filter
