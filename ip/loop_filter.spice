.subckt loop_filter inp inn ap an bp bn cal_short vdd vss

* first integrator
* each half adds its own end resistance, so two of 75.81 um keep the 50.0 kOhm of one 152.8 um resistor
xrina_p inp midp vss sky130_fd_pr__res_high_po w=1 l=75.81
xrinb_p midp ap vss sky130_fd_pr__res_high_po w=1 l=75.81
xc1a_p ap vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1b_p ap vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrina_n inn midn vss sky130_fd_pr__res_high_po w=1 l=75.81
xrinb_n midn an vss sky130_fd_pr__res_high_po w=1 l=75.81
xc1a_n an vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1b_n an vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* second integrator
xr2_p ap bp vss sky130_fd_pr__res_high_po w=1 l=75.8
xc2_p bp vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xr2_n an bn vss sky130_fd_pr__res_high_po w=1 l=75.8
xc2_n bn vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* calibration short across the input resistor midpoints
* a voltage driven through the sources during calibration meets about 26 kOhm ahead of the short, not 1 kOhm
xcalinvn cal_b cal_short vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcalinvp cal_b cal_short vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcalbufn cal_on cal_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcalbufp cal_on cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* lvt, 200 um: about 19 Ohm at 0.37 V at ss, 70 C and 1.26 V, 0.32 mV at the input in the cal_short bench on the schematic
* no PMOS half, since at 0.37 V it has under 0.4 V of gate drive and would only add capacitance
xcal midp cal_on midn vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 as=29 ad=29 ps=240 pd=240

* wire loads
cwmidp midp vss 10f
cwmidn midn vss 10f
cwap ap vss 20f
cwan an vss 20f
cwbp bp vss 20f
cwbn bn vss 20f

.ends loop_filter
