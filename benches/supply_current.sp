mauve-delta supply current while converting
.include ip/mauve_delta.spice

.param period=15.625n
.param vdiff=0.1

vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10

vinp inp_source 0 {vicm+vdiff/2}
vinn inn_source 0 {vicm-vdiff/2}
rsourcep inp_source inp 1k
rsourcen inn_source inn 1k

vclock clk_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclock clk_source clk 50

vtrim6 trim6 0 {vdd}
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vcal cal_short 0 0

xdut vdd 0 vref inp inn clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_short bit dout mauve_delta
cdout dout 0 5f

* settled common mode as an .ic, since no dc path reaches the integrator capacitors to hold a nodeset
.ic v(xdut.ap)=0.25 v(xdut.an)=0.25 v(xdut.bp)=0.247 v(xdut.bn)=0.247

* current from a converting transient, never from an operating point
.tran 0.5n 3u
.meas tran supply_avg avg i(vsupply) from=1u to=3u
.meas tran reference_avg avg i(vreference) from=1u to=3u
.meas tran idd_ua param='-supply_avg*1e6'
.meas tran iref_ua param='-reference_avg*1e6'
.end
