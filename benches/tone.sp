mauve-delta whole modulator, -6 dBFS tone
.include ip/mauve_delta.spice

.param period=15.625n
.param settle=128
.param record=2048
* 5 cycles in the record, coherent and odd
.param fin={5/(record*period)}
.param amplitude=0.25

vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10

* 1 kOhm source a side
vinp inp_source 0 sin({vicm} {amplitude/2} {fin} {settle*period})
vinn inn_source 0 sin({vicm} {-amplitude/2} {fin} {settle*period})
rsourcep inp_source inp 1k
rsourcen inn_source inn 1k

vclock clk_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclock clk_source clk 50

* trim at mid code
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

.control
save v(dout) v(bit) v(xdut.strobe) v(xdut.xlatch.outp) v(xdut.xlatch.outn) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)
tran 0.9765625n 34.1u 1.984375u
let split = abs(v(xdut.xlatch.outp) - v(xdut.xlatch.outn))
wrdata decision.txt v(xdut.strobe) split
* integrator nodes and bit for the model's replay, at the simulator's own time points
wrdata states.txt v(xdut.strobe) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn) v(bit)
linearize v(dout)
wrdata dout.txt v(dout)
.endc
.end
