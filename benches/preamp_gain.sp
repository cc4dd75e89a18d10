preamplifier gain reached at the strobe, preamplifier alone
.include ip/preamp.spice

.param tclk = 15.625n
.param vq = {vicm - 0.25}
.param step = 1m

vvdd vdd 0 {vdd}

* one quantizer input side by side with its opposite, so that the difference of the two cancels any offset
.subckt fixture sourcep sourcen vdd vss
* B of each side, about 25 kOhm behind 20 pF
rinp sourcep inp 25k
rinn sourcen inn 25k
cinp inp vss 20p
cinn inn vss 20p

* bias
* a diode of the bias cell's output size, fed by a poly resistor that puts pbias within 40 mV of the cell's at each corner
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfeed pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=120
cwpbias pbias vss 20f

* reset through the clock generator's prst driver, asserted at the falling clock edge and released about 9 ns
* after the rising one
vprst_b prst_b vss pulse({vdd} 0 7.7n 100p 100p 1.2n {tclk})
xdrivern prst prst_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=2.32 ps=18.32 pd=18.32
xdriverp prst prst_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=2.32 ps=18.32 pd=18.32
cwprst prst vss 5f

xpreamp inp inn s1p s1n outp outn prst pbias vdd vss preamp

* trim dac at code 63, bits 0 to 5 steered to s1p and bit 6 to s1n, with every switch drain on its output
xunits low pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=63 mult=63
xunit6 high pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=64 mult=64
xonp s1p vss low vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=6 as=2.9 ad=2.9 ps=23.48 pd=23.48
xoffn s1n vdd low vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=6 as=2.9 ad=2.9 ps=23.48 pd=23.48
xonn s1n vss high vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xoffp s1p vdd high vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
cwtrimp s1p vss 10f
cwtrimn s1n vss 10f

* strongarm input pair in reset, and the wire to it
xlatchp vss outp vss vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlatchn vss outn vss vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
cwoutp outp vss 10f
cwoutn outn vss 10f
.ends fixture

vpositivep positivep 0 {vq + step/2}
vpositiven positiven 0 {vq - step/2}
vnegativep negativep 0 {vq - step/2}
vnegativen negativen 0 {vq + step/2}
xpositive positivep positiven vdd 0 fixture
xnegative negativep negativen vdd 0 fixture

* known-answer signals for the gain measurement, driving nothing
* the check reset rises at 1 ns and falls through half the supply at 3.05 ns, so the strobe comes at 10.05 ns,
* where the two outputs lie 100.5 mV and 50.25 mV apart: a gain of 25.125 for the 1 mV step;
* the stuck reset never falls and must leave no reading
vcheck_reset check_reset 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
vcheck_stuck check_stuck 0 pwl(0 0 1n 0 1.1n {vdd})
vcheck_first check_first 0 pwl(0 0.25 20n 0.45)
vcheck_second check_second 0 pwl(0 0.25 20n 0.35)
vcheck_level check_level 0 0.25
rcheck_reset check_reset 0 1meg
rcheck_stuck check_stuck 0 1meg
rcheck_first check_first 0 1meg
rcheck_second check_second 0 1meg
rcheck_level check_level 0 1meg

.control
save v(vdd) v(xpositive.prst) v(xpositive.outp) v(xpositive.outn) v(xnegative.outp) v(xnegative.outn)
save v(xpositive.s1p) v(xpositive.s1n) v(xnegative.s1p) v(xnegative.s1n)
save v(check_reset) v(check_stuck) v(check_first) v(check_second) v(check_level)
tran 5p 48n

let half = mean(v(vdd)) / 2
let step_size = @vpositivep[dc] - @vpositiven[dc]
* release to strobe
let window_length = 7n
let check_expected = 50.25m / (2 * step_size)
let check_fault = 0

* difference of the two fixtures' splits at the strobe, over twice the step
let output_first = v(xpositive.outp) - v(xpositive.outn)
let output_second = v(xnegative.outp) - v(xnegative.outn)
let stage_first = v(xpositive.s1p) - v(xpositive.s1n)
let stage_second = v(xnegative.s1p) - v(xnegative.s1n)
let check_good_first = v(check_first) - v(check_level)
let check_good_second = v(check_second) - v(check_level)
let last = length(time) - 1
let last_start = time[last] - window_length
let gain = -1
let stage_gain = -1
foreach case 1 2 3 4
  set reset_vec = v(xpositive.prst)
  set first_vec = output_first
  set second_vec = output_second
  if $case eq 1
    set reset_vec = v(check_reset)
    set first_vec = check_good_first
    set second_vec = check_good_second
  end
  if $case eq 2
    set reset_vec = v(check_stuck)
    set first_vec = check_good_first
    set second_vec = check_good_second
  end
  if $case eq 4
    set first_vec = stage_first
    set second_vec = stage_second
  end

  * a release is a step from above half the supply to below it, early enough to leave a whole window
  let above = $reset_vec gt half
  let released = above[0,last-1] * (1 - above[1,last]) * (time[1,last] le last_start)
  let reading = -1
  if vecmax(released) gt 0
    meas tran release when $reset_vec=$&half fall=last to=$&last_start
    let strobe_time = release + window_length
    meas tran first_split find $first_vec at=$&strobe_time
    meas tran second_split find $second_vec at=$&strobe_time
    let reading = (first_split - second_split) / (2 * step_size)
  end
  if $case eq 1
    if abs(reading - check_expected) gt 1e-3
      let check_fault = 1
    end
  end
  if $case eq 2
    if reading ne -1
      let check_fault = 1
    end
  end
  if $case eq 3
    let gain = reading
  end
  if $case eq 4
    let stage_gain = reading
  end
end
if check_fault eq 1
  let gain = -1
  let stage_gain = -1
end

echo "gain = $&gain"
echo "stage1_gain = $&stage_gain"
.endc

.end
