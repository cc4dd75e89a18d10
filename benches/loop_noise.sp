loop filter resistor noise referred to the modulator input
.include ip/loop_filter.spice

vdd vdd 0 {vdd}

* differential drive through the 1 kOhm sources
vcommon common 0 {vicm}
vdiff diff 0 dc 0 ac 1
einp sourcep common diff 0 0.5
einn sourcen common diff 0 -0.5
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k
vcal cal_short 0 0

xfilter inp inn ap an bp bn cal_short vdd 0 loop_filter

* quantizer input pair
cinp bp 0 0.5p
cinn bn 0 0.5p

.control
* klu gives wrong .noise results, so this analysis uses the sparse solver
option sparse
noise v(bp,bn) vdiff dec 20 100 500k
setplot noise2
let loop_noise_uv = inoise_total * 1e6
print loop_noise_uv
setplot noise1
let band_gain = abs(onoise_spectrum[length(onoise_spectrum) - 1] / inoise_spectrum[length(inoise_spectrum) - 1])
print band_gain
.endc
.end
