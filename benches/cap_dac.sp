cap_dac packet delivered into held integrator nodes
.include ip/cap_dac.spice
.include ip/clock_gen.spice
.include ip/latch.spice

.param period=15.625n
.param va=0.25 vb=0.247

* supplies, the latch on its own source so that idd is the dac and clock generator alone
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src vref 10

* clock, rising edge centred at 1.05 ns
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rclk clk_src clk 50

* quantizer input pattern: two cycles negative, four positive, four negative
* changes at the rising edge of clk, so each decision is made on a steady input
vqp qp_src 0 pwl(0 0.3 {1n+2*period} 0.3 {1.1n+2*period} 0.32 {1n+6*period} 0.32 {1.1n+6*period} 0.3)
vqn qn_src 0 pwl(0 0.32 {1n+2*period} 0.32 {1.1n+2*period} 0.3 {1n+6*period} 0.3 {1.1n+6*period} 0.32)
rqp qp_src qp 1k
rqn qn_src qn 1k

* integrator nodes held at their settled levels, charge counted by the sources
vap ap 0 {va}
van an 0 {va}
vbp bp 0 {vb}
vbn bn 0 {vb}

xclock clk p1 p1d p2 lrst window strobe prst vdd 0 clock_gen
xdac ap an bp bn vref p1 p1d p2 lrst dump_p dump_n vdd 0 cap_dac
xlatch qp qn strobe clk window bit dump_p dump_n vddl 0 latch

* routing and next-stage loads as in the top level
cwp1 p1 0 10f
cwp1d p1d 0 10f
cwp2 p2 0 10f
cwstrobe strobe 0 8f
cwdp dump_p 0 8f
cwdn dump_n 0 8f
cwbit bit 0 6f
* preamp reset switches, about 170 fF of gate
cprst prst 0 170f

* running charge into each held node, 1 mV per fC
fqap 0 qap vap -1
cqap qap 0 1p
rqap qap 0 1e9
fqan 0 qan van -1
cqan qan 0 1p
rqan qan 0 1e9
fqbp 0 qbp vbp -1
cqbp qbp 0 1p
rqbp qbp 0 1e9
fqbn 0 qbn vbn -1
cqbn qbn 0 1p
rqbn qbn 0 1e9

* replica of one dac1 capacitor for its value at this corner
vcd cd_src 0 pwl(0 0 1n 0 1.1n 1)
xcd cd 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
vcdm cd_src cd 0
fqcd 0 qcd vcdm 1
cqcd qcd 0 1p
rqcd qcd 0 1e9

.option method=gear maxord=2 reltol=1e-4 abstol=1e-15 chgtol=1e-18
.tran 10p 170n

.control
run
let t0 = 1.05e-9
let per = 15.625e-9
let vhalf = v(vdd)[0]/2

* deadlines of cycle 2 (first p dump), 5 (steady p dump) and 9 (steady n dump)
let d2 = t0 + 2.5*per
let d5 = t0 + 5.5*per
let d9 = t0 + 9.5*per
let e2 = d2 + per
let e5 = d5 + per
let e9 = d9 + per
meas tran tw5 when v(window)=$&vhalf fall=1 from=$&d5

meas tran qap_d5 find v(qap) at=$&d5
meas tran qap_w5 find v(qap) at=$&tw5
meas tran qap_e5 find v(qap) at=$&e5
meas tran qan_d5 find v(qan) at=$&d5
meas tran qan_w5 find v(qan) at=$&tw5
meas tran qan_e5 find v(qan) at=$&e5
meas tran qbp_d5 find v(qbp) at=$&d5
meas tran qbp_e5 find v(qbp) at=$&e5
meas tran qbn_d5 find v(qbn) at=$&d5
meas tran qbn_e5 find v(qbn) at=$&e5
meas tran qap_d2 find v(qap) at=$&d2
meas tran qap_e2 find v(qap) at=$&e2
meas tran qan_d2 find v(qan) at=$&d2
meas tran qan_e2 find v(qan) at=$&e2
meas tran qap_d9 find v(qap) at=$&d9
meas tran qap_e9 find v(qap) at=$&e9
meas tran qan_d9 find v(qan) at=$&d9
meas tran qan_e9 find v(qan) at=$&e9
meas tran cd1 find v(qcd) at=5e-9
meas tran vl5 find v(xdac.left1_p) at=$&d5
meas tran vr5 find v(xdac.right1_p) at=$&d5

* packets are the dumped side less the undumped side over one whole period
let packet1_fc = 1e3*((qap_e5 - qap_d5) - (qan_e5 - qan_d5))
let packet1_first_fc = 1e3*((qap_e2 - qap_d2) - (qan_e2 - qan_d2))
let packet1_n_fc = 1e3*((qan_e9 - qan_d9) - (qap_e9 - qap_d9))
let packet2_fc = 1e3*((qbp_e5 - qbp_d5) - (qbn_e5 - qbn_d5))
let packet1_idle_fc = 1e3*(qan_w5 - qan_d5)
let vl_v = vl5 - vr5
let ideal = cd1*(vl_v + 0.25)
let packet1_ratio = (qap_w5 - qap_d5)/ideal
let qsettle = qap_d5 + 0.999*ideal
meas tran tsettle when v(qap)=$&qsettle rise=1 from=$&d5
let dump_settle_ns = (tsettle - d5)*1e9

* least gap between p1 and p2 at the half supply crossings
meas tran p2f5 when v(p2)=$&vhalf fall=1 from=$&d5
meas tran p1r5 when v(p1)=$&vhalf rise=1 from=$&d5
let c6 = t0 + 6*per - 1e-9
meas tran p1f6 when v(p1)=$&vhalf fall=1 from=$&c6
meas tran p2r6 when v(p2)=$&vhalf rise=1 from=$&c6
let gap_a = p1r5 - p2f5
let gap_b = p2r6 - p1f6
let nonoverlap_ns = 1e9*((gap_a lt gap_b)*gap_a + (gap_a ge gap_b)*gap_b)

let c5 = t0 + 5*per
let c6s = t0 + 6*per
meas tran iref avg i(vrefs) from=$&c5 to=$&c6s
meas tran idd avg i(vdd) from=$&c5 to=$&c6s
let iref_ua = -iref*1e6
let idd_ua = -idd*1e6
let packet1_memory_ppm = (packet1_first_fc - packet1_fc)/packet1_fc*1e6
let packet1_mismatch_ppm = (packet1_n_fc - packet1_fc)/packet1_fc*1e6
let cd1_ff = cd1*1e3
let window_end_ns = (tw5 - d5)*1e9
print packet1_fc
print packet1_idle_fc
print packet2_fc
print packet1_ratio
print dump_settle_ns
print nonoverlap_ns
print packet1_first_fc
print packet1_n_fc
print packet1_memory_ppm
print packet1_mismatch_ppm
print cd1_ff
print vl_v
print iref_ua
print idd_ua
print window_end_ns
.endc
.end
