# mauve-delta

mauve-delta is a fully differential, passive, second-order sigma-delta modulator for the baseband of a low-power radio receiver on SKY130. It converts a 500 kHz band at an oversampling ratio of 64 from a 64 MHz clock, with no amplifier in the loop. The loop filter is two cascaded RC integrators of poly resistors and MIM capacitors, closed by a 1-bit capacitor DAC. The signal path is biased near 0.25 V, so every NMOS switch on it turns on without boosting. A two-stage preamplifier, a StrongARM latch and an SR latch form the quantizer, and a 7-bit current DAC in the first preamplifier stage trims its offset. The supply is 1.26 to 1.44 V over 0 to 70 C, and full scale is ±0.5 V differential against a 1.0 V reference.

```
 inp ──Rin──┬── A ──R2──┬── B ──► preamp 1 ─► preamp 2 ─► StrongARM ─► NOR SR ─► deadline latch ─► bit ─► DFF ─► dout
 inn ──Rin──┤   C1      │   C2      ▲ prst      ▲ trim DAC   ▲ strobe                 │
   cal_short│    ▲ DAC1 │    ▲ DAC2 │           │ trim[6:0]  │                        │ dump_p, dump_n
            │    └──────┴────┴──────┴──── cap_dac ◄── vref ◄──────────────────────────┘
 clk ─► clock_gen ─► p1 p1d p2 lrst window strobe prst
```

## Results

Every figure below comes from the last run of `signoff run` on this tree, in ngspice 45 with the kit's models at reltol 1e-4, unless the row names another run. The latch, the preamplifier and the trim DAC are drawn, and every bench simulates their extraction (Magic's wiring capacitance, with each transistor's fingers joined). The loop filter, capacitor DAC, clock generator and bias are schematics with estimated wire loads. Rows marked model come from the real-number SystemVerilog model in Icarus, with parameters from block simulations of the same corner in the same run, and with the calibration logic where the row says so. Rows that are not met, or not built, are listed in `signoff/pending`.

| Row | Limit | Result | Run |
|---|---|---|---|
| dc_offset, bitstream mean at zero input | within ±3% FS | 0.00, 0.00 and 0.78% FS at tt, ss and ff, the worse of two starts (first clock edge at 0 and at 1 ns), which agree at every corner | dc_transfer, extracted latch, preamplifier and trim DAC |
| dc_gain, gain between ±0.5 FS over nominal | 0.75 to 1.25 | 0.992, 0.977 and 1.078 at tt, ss and ff | dc_transfer, extracted latch, preamplifier and trim DAC |
| tone_tt, SNDR at −6 dBFS in 500 kHz | at least 60 dB | 68.41 dB, 2048 samples, no device noise, latest decision 6.29 ns after the strobe, one decision after the deadline | tone, tt, extracted latch, preamplifier and trim DAC |
| recovery, 0.5 mV after an opposite 50 mV decision | at most 6 ns | 4.10 ns at 0 C, 3.04 ns at 70 C | quantizer_recovery, ss, extracted latch, preamplifier and trim DAC |
| recovery_saturation, least saturation margin | at least 0 mV | 123.2 mV at 0 C, 136.6 mV at 70 C | quantizer_recovery, ss, extracted latch, preamplifier and trim DAC |
| trim_step_min and trim_step_max | 0.1 to 0.3 mV | 0.200 to 0.210, 0.205 to 0.211 and 0.206 to 0.228 mV at tt, ss and ff | trim_dac, extracted preamplifier and trim DAC |
| trim_cover, trim range left beyond the offset | at least 0 mV | 9.49, 8.09 and 10.35 mV, worst of 30 samples at tt, ss and ff | calibration, extracted latch, preamplifier and trim DAC |
| offset_sigma, before-trim offset (reported) | none | 1.84, 2.16 and 1.82 mV at tt, ss and ff | calibration, as above |
| supply_current, while converting | at most 600 uA | 516.6 uA at tt, of which the logic draws 1.48 uA after calibration | supply_current, extracted latch, preamplifier and trim DAC, and the routed logic on the kit's cell SPICE in a run of its own |
| supply_current_search, while the calibration search counts | at most 600 uA | 572.3 uA at tt, of which the logic draws 57.1 uA | supply_current, as above, the logic in the counting phase of the search's first step |
| comparator_noise, sampled at the strobe at B (project row) | at most 45 uV | 83.6, 76.7 and 100.8 uV at tt, ss and ff, not met | comparator_noise, estimate from .noise, extracted latch, preamplifier and trim DAC |
| cal_short_residual, input-referred with ±0.5 V applied (project row) | at most 0.5 mV | 0.210, 0.321 and 0.169 mV, worst of 0, 27 and 70 C | cal_short, schematic loop filter |
| trim_sense, signed mean trim step (project row) | 0.1 to 0.3 mV | 0.205 to 0.212, 0.204 to 0.212 and 0.221 to 0.230 mV over 30 samples at tt, ss and ff | calibration |
| trip_monotonic, reversals across the trip point (project row) | 0 | 0 at tt | trip_sweep |
| dump_agreement, dump windows that do not dump exactly one side, the side bit reports, after slow and small decisions near the trip point (project row) | 0 | 0 at 0 C and 0 at 70 C, 97 windows each | dump_check, ss, extracted latch, preamplifier and trim DAC |
| drawn latch, preamplifier and trim DAC | zero DRC errors, LVS match | all three pass, with their own rows met at tt, ss and ff | signoff run on signoff/latch.toml, preamp.toml, trim_dac.toml |
| sndr, SNDR at −6 dBFS in 500 kHz with noise | at least 60 dB | 59.03, 57.18 and 55.39 dB at tt, ss and ff, not met | sndr, model, 65536 samples |
| sqnr, the same without noise (project row) | at least 60 dB | 65.56, 62.26 and 62.55 dB | sndr, model |
| model_replay, the model's loop filter and DAC replaying the transistor tone's bits (project row) | at most 10 uV in band at B | 95.9 uV at tt over the 2048 counted cycles, not met; the model's own noiseless tone on the same stimulus 64.49 dB against the transistors' 68.41 dB | tone, model and extracted latch, preamplifier and trim DAC |
| model_agreement, model DC transfer against the transistors' | at most 2.5% FS | 0.78, 0.78 and 0.78% FS, against each start of the transistors | dc_transfer, model and extracted latch, preamplifier and trim DAC |
| cal_offset, offset after calibration, at 0 and ±0.5 V applied | within ±2.5 mV | −0.73 to +1.28, −0.73 to +1.34 and −0.79 to +1.46 mV over 30 samples and three inputs at tt, ss and ff, with each sample's loop filter mismatch in the model | calibration, model with the logic, trip points and loop filter values of each sample from its own netlist |
| cal_clocks, clocks from reset to done | at most 30,000 | 29,164 for every sample and input | calibration, model with the logic |
| logic_bench and logic_reset | 0 failures, 0 unknown outputs | 0 and 0 | logic_bench, RTL with the model in Icarus |
| logic_violations, logic_setup_slack, logic_hold_slack | 0, at least 0 ns, at least 0 ns | 0 violations, setup 1.11 ns and hold 0.18 ns (worst of ss_n40C_1v28 and ff_n40C_1v56, 5% derate) | logic_flow, stock OpenROAD flow on sky130_fd_sc_hd |

The spectrum of that tone run is in `doc/spectrum_tt.png`, and `doc/datasheet.rst` has the block figures, the comparator noise method and the drawn blocks.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.26 to 1.44 V, one supply for analog and logic |
| vref | input | 1.0 V reference, about 27 uA average load |
| inp, inn | input | analog input, common mode 0.5 V, full scale ±0.5 V differential, 1 kOhm source per side |
| clk | input | 64 MHz clock, vdd levels |
| trim6 to trim0 | input | quantizer trim code, trim6 the MSB |
| cal_short | input | shorts the midpoints of the two input resistors while high |
| bit | output | quantizer decision frozen at the falling edge of clk, held for one period |
| dout | output | bit retimed on the rising edge of clk by a sky130_fd_sc_hd__dfxtp_1 |

A bit of 1 means that the input was positive, and the mean of dout is (1 + vdiff/FS)/2. A higher trim code moves the quantizer's trip point down by about 0.2 mV a code, and so raises the ones density of dout.

## Use

The machine needs ngspice, Icarus Verilog (iverilog and vvp), Yosys, OpenROAD with OpenSTA (sta), the OpenROAD flow scripts in `FLOW_HOME`, the SKY130 kit under `PDK_ROOT`, Python 3, a Python with the klayout module in `PYTHON_EXE`, and the sign-off command `signoff`. Each make target installs the Python packages that it needs (numpy, scipy, matplotlib, pytest).

| Command | What it does |
|---|---|
| `make tone` | converts a −6 dBFS tone on transistors at typical, prints the SNDR and writes `build/tone/spectrum_tt.png` (about 75 minutes) |
| `make check` | runs the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, and prints the open rows |
| `make sim BENCH=trim_dac CORNER=ss` | runs one bench at one corner |
| `make layout` | draws the latch, trim DAC and preamplifier into `build/gds/` and extracts them |
| `make flow` | takes the calibration logic through the stock OpenROAD flow into `build/flow/`, and writes its routed netlist as CDL for the supply bench (about 4 minutes) |
| `make plots` | remakes the datasheet's plots in `doc/` from the last `signoff run` of the main configuration |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, and dc_transfer at two of them (about an hour) |
| `make scan` | scans SNDR on the model over comparator noise and loop variants, on each corner's parameter set from the sndr bench (about 40 minutes) |
| `make tone-tight` | runs the tone and the trip sweep at reltol 1e-5 (several hours) |

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does not contain. `signoff run signoff/mauve_delta.toml` runs every bench at every corner and mismatch sample that the specification names and holds each figure to its limit. `signoff/latch.toml`, `signoff/preamp.toml` and `signoff/trim_dac.toml` hold each drawn block to zero DRC errors, an LVS match and one row of its own. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row with its reason. The locked limits in `signoff/mauve_delta.limits.toml` are a copy of the specification's and are never edited here.

## Contents

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top level `mauve_delta.spice` |
| `model/` | the real-number SystemVerilog model of the modulator, its two testbench tops and its nominal parameters |
| `rtl/` | the calibration logic, `calibration.sv` |
| `tb/` | the self-checking testbench of the calibration logic around the model |
| `flow/` | the OpenROAD flow configuration and constraints of the calibration logic, and its figures' bench |
| `layout/` | one klayout.db script for each drawn block, the shared device-drawing helpers, and the finger-joining step for the extracted netlists |
| `benches/` | ngspice decks and the Python command benches |
| `analysis/` | measurement code (spectrum, decimation, bitstream, transfer, trip points, sampled noise, run times) |
| `tests/` | unit tests of the measurement code and the benches, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the list of open rows |
| `doc/` | datasheet, design review and design notes, and `plots.py`, which makes the datasheet's plots from a sign-off run |
