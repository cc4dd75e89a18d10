trim dac transfer, all 128 codes

.include ip/bias.spice
.include ip/preamp.spice
.include ip/trim_dac.spice

vdd vdd 0 {vdd}
vref vref 0 {vref}

* quantizer input, centred on the integrator level half the full scale below vicm
vcommon common 0 {vicm - 0.25}
vdiff diff 0 0
einp sourcep common diff 0 0.5
einn sourcen common diff 0 -0.5
rinp sourcep inp 25k
rinn sourcen inn 25k
cinp inp 0 20p
cinn inn 0 20p

* trim code tie-offs, set per code below
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vprst prst 0 0

xbias vref pbias vdd 0 bias
xpreamp inp inn s1p s1n outp outn prst pbias vdd 0 preamp
xtrim s1p s1n trim6 trim5 trim4 trim3 trim2 trim1 trim0 pbias vdd 0 trim_dac

* latch input pair
cloadp outp 0 15f
cloadn outn 0 15f

.control
let high = @vdd[dc]
* A code whose null is not found keeps 0 or 1 V, alternating, so its steps
* fail both rows.
let trip = vector(128)
let trip = trip - 2 * floor(trip / 2)
let code = 0
let rest = 0
let level = 0
let lower = 0
let upper = 0

* Each code sweeps the input across the whole trim range in coarse steps,
* then again finely around the first crossing of outp and outn. Stage 2 is
* saturated away from the null, so the interpolation is done close to it.
while code < 128
  let rest = code
  foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5 vtrim6
    let level = high * (rest - 2 * floor(rest / 2))
    alter $source dc = $&level
    let rest = floor(rest / 2)
  end
  let lower = 1
  let upper = 1.0005
  dc vdiff -25m 25m 2.5m
  meas dc coarse when v(outp)=v(outn)
  let lower = coarse - 0.25m
  let upper = coarse + 0.25m
  destroy $curplot
  dc vdiff $&lower $&upper 0.05m
  meas dc crossing when v(outp)=v(outn)
  let trip[code] = crossing
  destroy $curplot
  let code = code + 1
end

let step = trip[0,126] - trip[1,127]
let step_min_mv = 1e3 * vecmin(step)
let step_max_mv = 1e3 * vecmax(step)
let trip_lo_mv = 1e3 * trip[0]
let trip_hi_mv = 1e3 * trip[127]
print step_min_mv step_max_mv trip_lo_mv trip_hi_mv

* trip point of each code in volts, read by doc/plots.py
echo "code trip_v" > trip_points.txt
let code = 0
while code < 128
  let point = trip[code]
  echo "$&code $&point" >> trip_points.txt
  let code = code + 1
end
.endc

.end
