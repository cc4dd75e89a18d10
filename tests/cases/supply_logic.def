VERSION 5.8 ;
DESIGN counter ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 14 ;
    - clock_gate sky130_fd_sc_hd__dlclkp_1 + PLACED ( 10000 10000 ) N ;
    - tie sky130_fd_sc_hd__conb_1 + PLACED ( 20000 10000 ) N ;
    - _1_ sky130_fd_sc_hd__inv_1 + PLACED ( 30000 10000 ) N ;
    - _2_ sky130_fd_sc_hd__ha_1 + PLACED ( 40000 10000 ) N ;
    - count\[0\]$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 10000 20000 ) FS ;
    - count\[1\]$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 30000 20000 ) FS ;
    - output1 sky130_fd_sc_hd__buf_4 + PLACED ( 10000 30000 ) N ;
    - output0 sky130_fd_sc_hd__buf_4 + PLACED ( 20000 30000 ) N ;
    - spare sky130_fd_sc_hd__nand2_1 + PLACED ( 30000 30000 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 0 10000 ) N ;
    - TAP_2 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 0 20000 ) N ;
    - FILLER_1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 50000 10000 ) N ;
    - FILLER_2 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 50000 20000 ) FS ;
    - DECAP_1 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 50000 30000 ) N ;
END COMPONENTS
END DESIGN
