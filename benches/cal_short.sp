cal_short residual with full-scale DC applied through the sources
.include ip/loop_filter.spice

.param vdiff=0.5
.param va=0.25 vb=0.247

vdd vdd 0 {vdd}

* input, +vdiff for 200 ns then -vdiff
vinp inp_source 0 pwl(0 {vicm+vdiff/2} 200n {vicm+vdiff/2} 201n {vicm-vdiff/2})
vinn inn_source 0 pwl(0 {vicm-vdiff/2} 200n {vicm-vdiff/2} 201n {vicm+vdiff/2})
rsourcep inp_source inp 1k
rsourcen inn_source inn 1k

* short open for the first 100 ns, closed after it
vcal cal_source 0 pwl(0 0 100n 0 100.1n {vdd})
rcal cal_source cal_short 50

* integrator nodes held at their settled levels, as the loop holds them
* the sources take the dac's average packet current
vap ap 0 {va}
van an 0 {va}
vbp bp 0 {vb}
vbn bn 0 {vb}

xfilter inp inn ap an bp bn cal_short vdd 0 loop_filter

.control
save v(inp_source) v(inn_source) v(xfilter.midp) v(xfilter.midn) i(vap) i(van) i(vbp) i(vbn)
tran 0.1n 300n

* the differential current that the second halves deliver into a and b
let loop = i(vap) + i(vbp) - i(van) - i(vbn)
let middle = v(xfilter.midp) - v(xfilter.midn)
let applied = v(inp_source) - v(inn_source)

* ends of the open, positive and negative segments, each checked settled against 20 ns earlier
* a failed measure keeps the 1e3 that each value starts from, which blocks the figures
let loop_end = vector(3)*0 + 1e3
let middle_end = vector(3)*0 + 1e3
let settled = 1
let k = 0
while k lt 3
  let late = (k + 1)*100e-9 - 1e-9
  let early = late - 20e-9
  let loop_late = 1e3
  let loop_early = 1e3
  let middle_late = 1e3
  meas tran loop_late find loop at=$&late
  meas tran loop_early find loop at=$&early
  meas tran middle_late find middle at=$&late
  if abs(loop_late - loop_early) gt 1e-3*abs(loop_late)
    let settled = 0
  end
  let loop_end[k] = loop_late
  let middle_end[k] = middle_late
  let k = k + 1
end
let applied_open = 1e3
meas tran applied_open find applied at=99n
let measured = vecmax(abs(loop_end)) lt 1 and vecmax(abs(middle_end)) lt 1 and abs(applied_open) lt 1

* input-referred residual, the input that would drive the same loop current with the short open
let residual = 1e3*applied_open*loop_end/loop_end[0]
let residual_mv = vecmax(abs(residual[1,2]))
let midpoint_mv = 1e3*vecmax(abs(middle_end[1,2]))

if measured and settled and loop_end[0] gt 0 and applied_open gt 0
  echo "residual_mv = $&residual_mv"
  echo "midpoint_mv = $&midpoint_mv"
else
  echo "error: a segment is unmeasured, unsettled or reversed"
end
.endc

.end
