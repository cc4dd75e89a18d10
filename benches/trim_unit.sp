trim dac alone, differential step of every code into the stage-1 loads

.include ip/trim_dac.spice

.param rsource = 1k

vvdd vdd 0 {vdd}

* bias
* a diode of the bias cell's output size, fed by a poly resistor that puts pbias within 40 mV of the cell's at each corner
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfeed pbias 0 0 sky130_fd_pr__res_high_po w=0.35 l=120

* stage-1 loads
* each carries half the stage-1 tail as well, so s1p and s1n sit near their level in the preamplifier
xloadp s1p 0 0 sky130_fd_pr__res_high_po w=1.41 l=10
xloadn s1n 0 0 sky130_fd_pr__res_high_po w=1.41 l=10
xtailp s1p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=30 as=34.8 ad=34.8 ps=257.4 pd=257.4
xtailn s1n pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=30 as=34.8 ad=34.8 ps=257.4 pd=257.4

* trim code, set per code below
vtrim6 code6 0 0
vtrim5 code5 0 0
vtrim4 code4 0 0
vtrim3 code3 0 0
vtrim2 code2 0 0
vtrim1 code1 0 0
vtrim0 code0 0 0
rtrim6 code6 trim6 {rsource}
rtrim5 code5 trim5 {rsource}
rtrim4 code4 trim4 {rsource}
rtrim3 code3 trim3 {rsource}
rtrim2 code2 trim2 {rsource}
rtrim1 code1 trim1 {rsource}
rtrim0 code0 trim0 {rsource}

xtrim s1p s1n trim6 trim5 trim4 trim3 trim2 trim1 trim0 pbias vdd 0 trim_dac

* known-answer signals for the step measurement, driving nothing, set per code below
* high and low rise 1 mV a code except for one step of 1.4 mV and two of 0.8 mV, or one of 0.6 mV and two of
* 1.2 mV, so each mean step is exactly 1 mV and the largest departure is 0.4 of it, once above and once below;
* falling has every step reversed, and missing loses its reading at code 77, so both must fail
vcheck_high check_high 0 0
vcheck_low check_low 0 0
vcheck_falling check_falling 0 0
vcheck_missing check_missing 0 0
rcheck_high check_high 0 1meg
rcheck_low check_low 0 1meg
rcheck_falling check_falling 0 1meg
rcheck_missing check_missing 0 1meg

.control
let high = @vvdd[dc]
let none = 1e3
let dut = vector(128) * 0 + none
let known_high = vector(128) * 0 + none
let known_low = vector(128) * 0 + none
let known_falling = vector(128) * 0 + none
let known_missing = vector(128) * 0 + none
let code = 0
let rest = 0
let level = 0
let known = 0

* one operating point a code, each reading kept only if its operating point was found
while code < 128
  let rest = code
  foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5 vtrim6
    let level = high * (rest - 2 * floor(rest / 2))
    alter $source dc = $&level
    let rest = floor(rest / 2)
  end
  let known = 1e-3 * (code + 0.4 * (code gt 20) - 0.2 * (code gt 60) - 0.2 * (code gt 100))
  alter vcheck_high dc = $&known
  let known = 1e-3 * (code - 0.4 * (code gt 100) + 0.2 * (code gt 20) + 0.2 * (code gt 60))
  alter vcheck_low dc = $&known
  let known = -1e-3 * code
  alter vcheck_falling dc = $&known
  let known = 1e-3 * code
  alter vcheck_missing dc = $&known
  op
  let dut[code] = v(s1p) - v(s1n)
  let known_high[code] = v(check_high)
  let known_low[code] = v(check_low)
  let known_falling[code] = v(check_falling)
  if code ne 77
    let known_missing[code] = v(check_missing)
  end
  destroy all
  let code = code + 1
end

* largest departure of a step from the mean step, as a fraction of it
* a missing reading or a mean step that is not positive gives 9
let check_fault = 0
foreach case 1 2 3 4 5
  if $case eq 1
    set readings = known_high
  end
  if $case eq 2
    set readings = known_low
  end
  if $case eq 3
    set readings = known_falling
  end
  if $case eq 4
    set readings = known_missing
  end
  if $case eq 5
    set readings = dut
  end
  let mean = ({$readings}[127] - {$readings}[0]) / 127
  let step = {$readings}[1,127] - {$readings}[0,126]
  if vecmax($readings) ge none or mean le 0
    let deviation = 9
    let ratio_min = 0
    let ratio_max = 9
  else
    let ratio_min = vecmin(step) / mean
    let ratio_max = vecmax(step) / mean
    let deviation = ratio_max - 1
    if 1 - ratio_min gt deviation
      let deviation = 1 - ratio_min
    end
  end
  if $case le 2 and abs(deviation - 0.4) gt 1e-3
    let check_fault = 1
  end
  if $case ge 3 and $case le 4 and abs(deviation - 9) gt 1e-6
    let check_fault = 1
  end
end
if check_fault eq 1
  let deviation = 9
  let ratio_min = 0
  let ratio_max = 9
end

let step_mean_mv = 1e3 * mean
echo "step_deviation = $&deviation"
echo "step_min_ratio = $&ratio_min"
echo "step_max_ratio = $&ratio_max"
echo "step_mean_mv = $&step_mean_mv"
.endc

.end
