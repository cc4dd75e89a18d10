* mauve_delta top level
.include loop_filter.spice
.include cap_dac.spice
.include clock_gen.spice
.include bias.spice
.include preamp.spice
.include trim_dac.spice
.include latch.spice

.subckt mauve_delta vdd vss vref inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_short bit dout
xfilter inp inn ap an bp bn cal_short vdd vss loop_filter
xdac ap an bp bn vref p1 p1d p2 lrst dump_p dump_n vdd vss cap_dac
xclock clk p1 p1d p2 lrst window strobe prst vdd vss clock_gen
xbias vref pbias vdd vss bias
xpreamp bp bn s1p s1n qp qn prst pbias vdd vss preamp
xtrim s1p s1n trim6 trim5 trim4 trim3 trim2 trim1 trim0 pbias vdd vss trim_dac
xlatch qp qn strobe clk window bit dump_p dump_n vdd vss latch
xretime clk bit vss vss vdd vdd dout sky130_fd_sc_hd__dfxtp_1

* routing between blocks, wire estimate
cwqp qp vss 4f
cwqn qn vss 4f
cwdp dump_p vss 8f
cwdn dump_n vss 8f
cwbit bit vss 6f
cwclk clk vss 10f
cwp1 p1 vss 10f
cwp1d p1d vss 10f
cwp2 p2 vss 10f
cwstrobe strobe vss 8f
.ends mauve_delta
