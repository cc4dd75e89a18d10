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

Every figure below is from the schematic netlists in ngspice with the kit's models, run by `signoff sim` on this tree (reltol 1e-4, trapezoidal integration). No block is drawn yet, so nothing here is from an extracted layout, and the real-number model does not exist yet. Rows that are not met, and parts that are not built, are listed in `signoff/pending`.

| Row | Limit | Result | Run |
|---|---|---|---|
| dc_offset, bitstream mean at zero input | within ±3% FS | 0, 0 and 0% FS at tt, ss and ff | dc_transfer, schematic |
| dc_gain, gain between ±0.5 FS over nominal | 0.75 to 1.25 | 0.953, 0.930 and 1.047 at tt, ss and ff | dc_transfer, schematic |
| tone_tt, SNDR at −6 dBFS in 500 kHz | at least 60 dB | 63.8 dB, 2048 samples | tone, tt, schematic |
| recovery, 0.5 mV after an opposite 50 mV decision | at most 6 ns | 2.44 ns at 0 C, 1.78 ns at 70 C | quantizer_recovery, ss, schematic |
| recovery_saturation, least saturation margin | at least 0 mV | 103 mV at 0 C, 117 mV at 70 C | quantizer_recovery, ss, schematic |
| trim_step_min and trim_step_max | 0.1 to 0.3 mV | 0.193 to 0.224 mV over tt, ss and ff | trim_dac, schematic |
| trim_cover, trim range left beyond the offset | at least 0 mV | 6.05 mV worst of 90 samples over tt, ss and ff | calibration, schematic |
| offset_sigma, before-trim offset (reported) | none | 2.71 to 3.25 mV over tt, ss and ff, 30 samples each | calibration, schematic |
| supply_current | at most 600 uA | 382 uA at tt, logic not included | supply_current, schematic |
| cal_offset, cal_clocks, sndr, model_agreement, logic rows | see the specification | not measured: the model and the calibration logic are not built | none |

Every row is run at once by `signoff run` in CI, and the figures above agree with its last run. The spectrum of the tone run is in `doc/spectrum_tt.png`, and `doc/datasheet.rst` has the block figures.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.26 to 1.44 V, one supply for analog and logic |
| vref | input | 1.0 V reference, about 27 uA average load |
| inp, inn | input | analog input, common mode 0.5 V, full scale ±0.5 V differential, 1 kOhm source per side |
| clk | input | 64 MHz clock, vdd levels |
| trim6 to trim0 | input | quantizer trim code, trim6 the MSB |
| cal_short | input | shorts inp to inn while high |
| bit | output | quantizer decision frozen at the falling edge of clk, held for one period |
| dout | output | bit retimed on the rising edge of clk by a sky130_fd_sc_hd__dfxtp_1 |

A bit of 1 means that the input was positive, and the mean of dout is (1 + vdiff/FS)/2. Raising the trim code by one moves the quantizer's trip point down by about 0.2 mV.

## Use

The machine needs ngspice, the SKY130 kit under `PDK_ROOT`, Python 3 and the sign-off command `signoff`. Each make target installs the Python packages that it needs (numpy, scipy, matplotlib, pytest).

| Command | What it does |
|---|---|
| `make tone` | converts a −6 dBFS tone on transistors at typical, prints the SNDR and writes `build/tone/spectrum_tt.png` (about 30 minutes) |
| `make check` | runs the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, and prints the open rows |
| `make sim BENCH=trim_dac CORNER=ss` | runs one bench at one corner |

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does not contain. `signoff run signoff/mauve_delta.toml` runs every bench at every corner and mismatch sample that the specification names and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each row with its reason. The locked limits in `signoff/mauve_delta.limits.toml` are a copy of the specification's and are never edited here.

## Contents

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top level `mauve_delta.spice` |
| `benches/` | ngspice decks and the Python command benches |
| `analysis/` | measurement code (spectrum, bitstream, transfer, trip points) |
| `tests/` | unit tests of the measurement code and the benches, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open rows |
| `doc/` | datasheet, design review and design notes |
