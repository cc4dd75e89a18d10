latch decision, 2 mV after an opposite 250 mV decision, latch alone
.include ip/latch.spice

.param tclk = 15.625n
.param vq = {vicm - 0.25}
* at ss, 0 C the schematic preamplifier turns 0.5 mV at the quantizer input into 2.6 to 3.8 mV at the strobe,
* and 50 mV into about 280 mV (quantizer_recovery)
.param big = 250m
.param small = 2m

* supplies
vvdd vdd 0 {vdd}

* clock, rising edge at 0
* the high time is 0.5 ps short of half the period because an exact half period makes ngspice fail on a time step at the second falling edge
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 7.712n {tclk})
rclk clk_source clk 50

* strobe and window as clock_gen makes them at ss, the latest strobe of the three corners
* strobe crosses half the supply 2.63 ns after the rising clock edge and falls at 10.49 ns
* the window crosses at 8.62 ns and 9.88 ns
vstrobe strobe_source 0 pulse(0 {vdd} 2.53n 200p 200p 7.66n {tclk})
rstrobe strobe_source strobe 1k
vwindow window_source 0 pulse(0 {vdd} 8.45n 350p 350p 0.91n {tclk})
rwindow window_source window 1k

* preamplifier stage-2 output, about 5 kOhm at 0.25 V, each value applied 9 ns into the cycle before its strobe
* cycle 0 leads in, cycle 1 is small and negative after a big positive decision, cycle 3 the reverse
vqp qp_source 0 pwl(0 {vq + big/2}
+ {9n} {vq + big/2} {9.1n} {vq - small/2}
+ {tclk + 9n} {vq - small/2} {tclk + 9.1n} {vq - big/2}
+ {2*tclk + 9n} {vq - big/2} {2*tclk + 9.1n} {vq + small/2}
+ {3*tclk + 9n} {vq + small/2} {3*tclk + 9.1n} {vq + big/2})
vqn qn_source 0 pwl(0 {vq - big/2}
+ {9n} {vq - big/2} {9.1n} {vq + small/2}
+ {tclk + 9n} {vq + small/2} {tclk + 9.1n} {vq + big/2}
+ {2*tclk + 9n} {vq + big/2} {2*tclk + 9.1n} {vq - small/2}
+ {3*tclk + 9n} {vq - small/2} {3*tclk + 9.1n} {vq - big/2})
rqp qp_source qp 5k
rqn qn_source qn 5k

xlatch qp qn strobe clk window bit dump_p dump_n vdd 0 latch

* cap_dac switch gates, retiming flop input and wires
xdp1 0 dump_p 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
xdp2 0 dump_p 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
xdn1 0 dump_n 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
xdn2 0 dump_n 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
xbitp bit_load bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbitn bit_load bit 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
cwqp qp 0 4f
cwqn qn 0 4f
cwdump_p dump_p 0 8f
cwdump_n dump_n 0 8f
cwbit bit 0 6f
cwclk clk 0 10f
cwstrobe strobe 0 8f
cwwindow window 0 5f

.control
save v(vdd) v(clk) v(strobe) v(window) v(bit) v(dump_p) v(dump_n) v(xlatch.q) v(xlatch.qb)
tran 5p 60n

let half = mean(v(vdd)) / 2

* strobe to the later sr output crossing for the small decisions of cycles 1 and 3
* a decision that is wrong at the deadline, a bit that is not set before the window opens,
* or a dump on the wrong side counts as 1 us
let decide = 0
let bit_lead = 1
let wrong = 0
let wanted = 0
while wanted le 1
  let strobe_number = 2 + 2 * wanted
  meas tran decision_start when v(strobe)=$&half rise=$&strobe_number
  meas tran decision_deadline when v(clk)=$&half fall=1 from=$&decision_start
  meas tran window_open when v(window)=$&half rise=1 from=$&decision_deadline
  meas tran window_shut when v(window)=$&half fall=1 from=$&window_open
  meas tran q_before find v(xlatch.q) at=$&decision_start
  meas tran q_after find v(xlatch.q) at=$&decision_deadline
  meas tran bit_open find v(bit) at=$&window_open
  meas tran dump_p_peak max v(dump_p) from=$&window_open to=$&window_shut
  meas tran dump_n_peak max v(dump_n) from=$&window_open to=$&window_shut
  if (q_before gt half) eq wanted or (q_after gt half) ne wanted or (bit_open gt half) ne wanted
    let wrong = 1
  end
  if (dump_p_peak gt half) ne wanted or (dump_n_peak gt half) eq wanted
    let wrong = 1
  end
  if wrong eq 0
    meas tran q_cross when v(xlatch.q)=$&half cross=last from=$&decision_start to=$&decision_deadline
    meas tran qb_cross when v(xlatch.qb)=$&half cross=last from=$&decision_start to=$&decision_deadline
    meas tran bit_cross when v(bit)=$&half cross=last from=$&decision_deadline to=$&window_open
    let taken = q_cross - decision_start
    if qb_cross - decision_start gt taken
      let taken = qb_cross - decision_start
    end
    if taken gt decide
      let decide = taken
    end
    if window_open - bit_cross lt bit_lead
      let bit_lead = window_open - bit_cross
    end
  end
  let wanted = wanted + 1
end
if wrong eq 1
  let decide = 1e-6
  let bit_lead = -1e-6
end
let decide_ns = decide * 1e9
let bit_lead_ns = bit_lead * 1e9

echo "decide_ns = $&decide_ns"
echo "bit_lead_ns = $&bit_lead_ns"
.endc

.end
