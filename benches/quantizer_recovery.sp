quantizer recovery, 0.5 mV after an opposite 50 mV decision
.include ip/clock_gen.spice
.include ip/bias.spice
.include ip/preamp.spice
.include ip/trim_dac.spice
.include ip/latch.spice

.param tclk = 15.625n
.param vq = {vicm - 0.25}
.param big = 50m
.param small = 0.5m

* supplies
vvdd vdd 0 {vdd}
vvref vref 0 {vref}
vlatch_supply vdd vdd_latch 0

* clock, rising edge at 0
* the high time is 0.5 ps short of half the period because an exact half period makes ngspice fail on a time step at the second falling edge
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 7.712n 15.625n)
rclk clk_source clk 50

* quantizer input, each value applied 8.3 ns into the cycle before its strobe,
* after the deadline and about 1 ns or more before the preamplifier reset is released
* cycles 0 to 2 lead in, 3 and 4 are one recovery pair, 5 and 6 the reverse pair
vbp bp_source 0 pwl(0 {vq}
+ {8.3n} {vq} {8.4n} {vq - big/2}
+ {tclk + 8.3n} {vq - big/2} {tclk + 8.4n} {vq + big/2}
+ {2*tclk + 8.3n} {vq + big/2} {2*tclk + 8.4n} {vq + big/2}
+ {3*tclk + 8.3n} {vq + big/2} {3*tclk + 8.4n} {vq - small/2}
+ {4*tclk + 8.3n} {vq - small/2} {4*tclk + 8.4n} {vq - big/2}
+ {5*tclk + 8.3n} {vq - big/2} {5*tclk + 8.4n} {vq + small/2}
+ {6*tclk + 8.3n} {vq + small/2} {6*tclk + 8.4n} {vq + big/2})
vbn bn_source 0 pwl(0 {vq}
+ {8.3n} {vq} {8.4n} {vq + big/2}
+ {tclk + 8.3n} {vq + big/2} {tclk + 8.4n} {vq - big/2}
+ {2*tclk + 8.3n} {vq - big/2} {2*tclk + 8.4n} {vq - big/2}
+ {3*tclk + 8.3n} {vq - big/2} {3*tclk + 8.4n} {vq + small/2}
+ {4*tclk + 8.3n} {vq + small/2} {4*tclk + 8.4n} {vq + big/2}
+ {5*tclk + 8.3n} {vq + big/2} {5*tclk + 8.4n} {vq - small/2}
+ {6*tclk + 8.3n} {vq - small/2} {6*tclk + 8.4n} {vq - big/2})
rbp bp_source bp 100
rbn bn_source bn 100

* quantizer
xclock clk p1 p1d p2 lrst window strobe prst vdd 0 clock_gen
xbias vref pbias vdd 0 bias
xpreamp bp bn s1p s1n qp qn prst pbias vdd 0 preamp
xtrim s1p s1n vdd 0 0 0 0 0 0 pbias vdd 0 trim_dac
xlatch qp qn strobe clk window bit dump_p dump_n vdd_latch 0 latch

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
cwp1 p1 0 40f
cwp1d p1d 0 40f
cwp2 p2 0 40f
cwlrst lrst 0 20f

* replicas of the probed devices, each terminal copied from the real device's net
* the drawn blocks are extracted with new device names, so saturation is read from these
erinp_d rinp_d 0 xlatch.outn 0 1
erinp_g rinp_g 0 qp 0 1
erinp_s rinp_s 0 xlatch.mid_n 0 1
xrinp rinp_d rinp_g rinp_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
erinn_d rinn_d 0 xlatch.outp 0 1
erinn_g rinn_g 0 qn 0 1
erinn_s rinn_s 0 xlatch.mid_p 0 1
xrinn rinn_d rinn_g rinn_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
eri1p_d ri1p_d 0 s1n 0 1
eri1p_g ri1p_g 0 bp 0 1
eri1p_s ri1p_s 0 xpreamp.tail1 0 1
xri1p ri1p_d ri1p_g ri1p_s vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=0.7 nf=32 as=185.6 ad=185.6 ps=1298.56 pd=1298.56
eri1n_d ri1n_d 0 s1p 0 1
eri1n_g ri1n_g 0 bn 0 1
eri1n_s ri1n_s 0 xpreamp.tail1 0 1
xri1n ri1n_d ri1n_g ri1n_s vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=0.7 nf=32 as=185.6 ad=185.6 ps=1298.56 pd=1298.56
ert1_d rt1_d 0 xpreamp.tail1 0 1
ert1_g rt1_g 0 pbias 0 1
xrt1 rt1_d rt1_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=60 as=69.6 ad=69.6 ps=514.8 pd=514.8
eri2p_d ri2p_d 0 qn 0 1
eri2p_g ri2p_g 0 s1p 0 1
eri2p_s ri2p_s 0 xpreamp.tail2 0 1
xri2p ri2p_d ri2p_g ri2p_s vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 as=116 ad=116 ps=823.2 pd=823.2
eri2n_d ri2n_d 0 qp 0 1
eri2n_g ri2n_g 0 s1n 0 1
eri2n_s ri2n_s 0 xpreamp.tail2 0 1
xri2n ri2n_d ri2n_g ri2n_s vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=40 as=116 ad=116 ps=823.2 pd=823.2
ert2_d rt2_d 0 xpreamp.tail2 0 1
ert2_g rt2_g 0 pbias 0 1
xrt2 rt2_d rt2_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=20 as=23.2 ad=23.2 ps=171.6 pd=171.6

* known-answer signals for the window measurement, driving nothing
* windows after strobes at 1 ns and 5 ns end at 2 ns and 6.5 ns, and the least in-window margin is 40 mV
* the second margin is the same with its windows swapped, and the missing output never reaches half the supply
vcheck_strobe check_strobe 0 pwl(0 0 0.9n 0 1.1n {vdd} 3n {vdd} 3.1n 0 4.9n 0 5.1n {vdd} 7n {vdd} 7.1n 0)
vcheck_out check_out 0 pwl(0 0 1.5n 0 2.5n {vdd} 3.1n {vdd} 3.2n 0 5.5n 0 7.5n {vdd} 7.6n 0)
vcheck_early check_early 0 pwl(0 -0.3 0.8n -0.3 1n 0.1 1.5n 0.08 2.1n 0.08 2.3n -0.5 4n -0.5 5.2n 0.2 6n 0.04 6.6n 0.2 6.8n -0.4)
vcheck_late check_late 0 pwl(0 -0.3 0.8n -0.3 1n 0.1 1.5n 0.04 2.1n 0.04 2.3n -0.5 4n -0.5 5.2n 0.2 6n 0.08 6.6n 0.2 6.8n -0.4)
vcheck_missing check_missing 0 pwl(0 0 10n {vdd/3})
rcheck_strobe check_strobe 0 1meg
rcheck_out check_out 0 1meg
rcheck_early check_early 0 1meg
rcheck_late check_late 0 1meg
rcheck_missing check_missing 0 1meg

* resolve checks: deadlines at 3.5 ns and 7.5 ns, a falling decision then a rising one
* the slowest output is a glitching q in the first decision of the early case and qb in the second of the late case, 0.8 ns each
* the missing case never decides
vcheck_clk check_clk 0 pwl(0 {vdd} 3.45n {vdd} 3.55n 0 4n 0 4.1n {vdd} 7.45n {vdd} 7.55n 0)
vcheck_q_early check_q_early 0 pwl(0 {vdd} 1.15n {vdd} 1.25n 0 1.35n 0 1.45n {vdd} 1.75n {vdd} 1.85n 0 5.25n 0 5.35n {vdd})
vcheck_qb_early check_qb_early 0 pwl(0 0 1.45n 0 1.55n {vdd} 5.45n {vdd} 5.55n 0)
vcheck_q_late check_q_late 0 pwl(0 {vdd} 1.25n {vdd} 1.35n 0 5.55n 0 5.65n {vdd})
vcheck_qb_late check_qb_late 0 pwl(0 0 1.45n 0 1.55n {vdd} 5.75n {vdd} 5.85n 0)
vcheck_q_missing check_q_missing 0 {vdd}
vcheck_qb_missing check_qb_missing 0 0
rcheck_clk check_clk 0 1meg
rcheck_q_early check_q_early 0 1meg
rcheck_qb_early check_qb_early 0 1meg
rcheck_q_late check_q_late 0 1meg
rcheck_qb_late check_qb_late 0 1meg
rcheck_q_missing check_q_missing 0 1meg
rcheck_qb_missing check_qb_missing 0 1meg

.control
save v(vdd) v(clk) v(strobe) v(bit) v(xlatch.q) v(xlatch.qb) v(xlatch.outp) v(xlatch.outn) i(vlatch_supply)
save v(check_strobe) v(check_out) v(check_early) v(check_late) v(check_missing)
save v(check_clk) v(check_q_early) v(check_qb_early) v(check_q_late) v(check_qb_late) v(check_q_missing) v(check_qb_missing)
save @m.xrinp.msky130_fd_pr__pfet_01v8[vds] @m.xrinp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xrinn.msky130_fd_pr__pfet_01v8[vds] @m.xrinn.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xri1p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xri1p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xri1n.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xri1n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xrt1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xrt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xri2p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xri2p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xri2n.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xri2n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xrt2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xrt2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 5p 133n

let half = mean(v(vdd)) / 2
let latch_high = (v(xlatch.outp) + v(xlatch.outn) + abs(v(xlatch.outp) - v(xlatch.outn))) / 2
let latch_p = abs(@m.xrinp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrinp.msky130_fd_pr__pfet_01v8[vdsat])
let latch_n = abs(@m.xrinn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrinn.msky130_fd_pr__pfet_01v8[vdsat])

* least margin of two devices from each strobe until the output first reaches half the supply
* a window whose output never gets there sets window_broken
let window_expected = 0.04
let check_fault = 0
foreach case 1 2 3 4
  if $case eq 4
    set strobe_vec = v(strobe)
    set out_vec = latch_high
    set first_vec = latch_p
    set second_vec = latch_n
    let windows = 8
  else
    set strobe_vec = v(check_strobe)
    set out_vec = v(check_out)
    set first_vec = v(check_early)
    set second_vec = v(check_early)
    let windows = 2
  end
  if $case eq 2
    set first_vec = v(check_late)
    set second_vec = v(check_late)
  end
  if $case eq 3
    set out_vec = v(check_missing)
  end
  let window_least = 10
  let window_broken = 0
  let k = 1
  while k le windows
    meas tran window_start when $strobe_vec=$&half rise=$&k
    let reached = vecmax((time gt window_start) * $out_vec)
    if reached gt half
      meas tran window_end when $out_vec=$&half rise=1 from=$&window_start
      meas tran window_first min $first_vec from=$&window_start to=$&window_end
      meas tran window_second min $second_vec from=$&window_start to=$&window_end
      if window_first lt window_least
        let window_least = window_first
      end
      if window_second lt window_least
        let window_least = window_second
      end
    else
      let window_broken = 1
    end
    let k = k + 1
  end
  if $case eq 3
    if window_broken eq 0
      let check_fault = 1
    end
  end
  if $case lt 3
    if window_broken eq 1 or abs(window_least - window_expected) gt 1e-3
      let check_fault = 1
    end
  end
end

* preamplifier pairs and tails over the whole run
let margin = window_least
foreach dev xri1p xri1n xrt1 xri2p xri2n xrt2
  let device_least = vecmin(abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  if device_least lt margin
    let margin = device_least
  end
end
if window_broken eq 1 or check_fault eq 1
  let margin = -1
end
let saturation_margin_mv = margin * 1000

* strobe to the later sr output crossing for the 0.5 mV decisions, cycle 4 falling and cycle 6 rising
* a decision that is wrong or misses the deadline counts as 1 us
let check_expected = 0.8e-9
foreach case 1 2 3 4
  if $case eq 4
    set strobe_vec = v(strobe)
    set clk_vec = v(clk)
    set q_vec = v(xlatch.q)
    set qb_vec = v(xlatch.qb)
    let first_rise = 5
    let second_rise = 7
  else
    set strobe_vec = v(check_strobe)
    set clk_vec = v(check_clk)
    set q_vec = v(check_q_early)
    set qb_vec = v(check_qb_early)
    let first_rise = 1
    let second_rise = 2
  end
  if $case eq 2
    set q_vec = v(check_q_late)
    set qb_vec = v(check_qb_late)
  end
  if $case eq 3
    set q_vec = v(check_q_missing)
    set qb_vec = v(check_qb_missing)
  end
  let resolve = 0
  let wanted = 0
  while wanted le 1
    let rise_number = first_rise + wanted * (second_rise - first_rise)
    meas tran decision_start when $strobe_vec=$&half rise=$&rise_number
    meas tran decision_deadline when $clk_vec=$&half fall=1 from=$&decision_start
    meas tran q_before find $q_vec at=$&decision_start
    meas tran q_after find $q_vec at=$&decision_deadline
    if (q_before gt half) eq wanted or (q_after gt half) ne wanted
      let taken = 1e-6
    else
      meas tran q_cross when $q_vec=$&half cross=last from=$&decision_start to=$&decision_deadline
      meas tran qb_cross when $qb_vec=$&half cross=last from=$&decision_start to=$&decision_deadline
      let taken = q_cross - decision_start
      if qb_cross - decision_start gt taken
        let taken = qb_cross - decision_start
      end
    end
    if taken gt resolve
      let resolve = taken
    end
    let wanted = wanted + 1
  end
  if $case lt 3
    if abs(resolve - check_expected) gt 10e-12
      let check_fault = 1
    end
  end
  if $case eq 3
    if resolve lt 1e-6
      let check_fault = 1
    end
  end
end
if check_fault eq 1
  let resolve = 1e-6
  let saturation_margin_mv = -1000
end
let resolve_ns = resolve * 1e9

* latch supply over seven whole cycles
meas tran latch_supply avg i(vlatch_supply) from=15.625n to=125n
let latch_supply_ua = latch_supply * 1e6

echo "resolve_ns = $&resolve_ns"
echo "saturation_margin_mv = $&saturation_margin_mv"
echo "latch_supply_ua = $&latch_supply_ua"
.endc

.end
