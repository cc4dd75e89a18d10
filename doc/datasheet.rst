mauve-delta datasheet
=====================

mauve-delta is a passive, fully differential, second-order sigma-delta modulator on SKY130. It digitises a 500 kHz band at an oversampling ratio of 64 from a 64 MHz clock. The loop filter contains no amplifier. Two cascaded RC integrators of res_high_po resistors and cap_mim_m3_1 capacitors are closed by a 1-bit capacitor DAC, whose packets are charged from the reference and dumped into the chosen side only. The signal path therefore settles near 0.25 V, and every NMOS switch on it turns on from the supply without boosting, as in the lowered-signal-path technique (Sai and Sugimoto, "Design of a 1-V Operational Passive Sigma-Delta Modulator", section III-A).

The quantizer is a two-stage preamplifier, a PMOS-input StrongARM latch, a NOR SR latch and a deadline latch. A 7-bit current DAC in the first preamplifier stage trims the quantizer offset. At power-up the calibration logic shorts the input and searches the trim code, and then hands the modulator over to the input.

Transistor figures come from ngspice 45 with the kit's models at reltol 1e-4, in the last ``signoff run`` of signoff/mauve_delta.toml unless a figure names another run. In the tables, "extracted core" means that the latch, the preamplifier and the trim DAC are simulated from their extraction (Magic's wiring capacitance, each transistor's fingers joined into one device) and the other blocks from their schematics with estimated wire loads. "Schematic" means that every block of the bench is a schematic. "Model" means the real-number model in Icarus, with the calibration logic where a row says so. ngspice devices are silent in transient, so a transistor SNDR contains quantization noise, distortion and the simulator's own error and no device noise, and the comparator noise is an estimate from .noise spectra.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vdd
     - 1.26 to 1.44 V
   * - Temperature
     - 0 to 70 C
   * - Reference vref
     - 1.0 V
   * - Input common mode
     - 0.5 V
   * - Full scale
     - ±0.5 V differential
   * - Source impedance
     - 1 kOhm per side
   * - Clock
     - 64 MHz, vdd levels, high for half the period (7.8 ns) at clk

The corners are tt (1.35 V, 27 C), ss (1.26 V, 0 C, high resistors and capacitors) and ff (1.44 V, 70 C, low resistors and capacitors). Mismatch is sampled with 30 fixed seeds at each corner.

Ports
-----

Modulator
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - one supply for analog and logic
   * - vref
     - input
     - reference, about 27 uA average at tt
   * - inp, inn
     - input
     - analog input
   * - clk
     - input
     - clock, the rising edge starts the cycle
   * - trim6 to trim0
     - input
     - quantizer trim code, trim6 the MSB
   * - cal_short
     - input
     - shorts the midpoints of the two input resistors while high
   * - bit
     - output
     - decision frozen at the falling edge of clk, held for one period
   * - dout
     - output
     - bit retimed on the rising edge of clk by a sky130_fd_sc_hd__dfxtp_1

bit is 1 when the input is positive, so the mean of dout is (1 + vdiff/FS)/2. A higher trim code moves the quantizer's trip point down by about 0.2 mV at the quantizer input, and so raises the ones density of dout. The calibration bench measures that sense as a signed step on the transistor quantizer at every corner.

Calibration logic
~~~~~~~~~~~~~~~~~

The calibration logic is the SystemVerilog module ``calibration`` in rtl/calibration.sv, synthesised to sky130_fd_sc_hd by the kit's stock OpenROAD flow.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - the 64 MHz clock of the modulator
   * - rst_n
     - input
     - asynchronous reset, active low
   * - dout
     - input
     - modulator output, retimed on the rising edge of clk
   * - trim[6:0]
     - output
     - trim code to trim6 to trim0 of the modulator, trim[6] the MSB
   * - cal_short
     - output
     - to cal_short of the modulator, high during reset and through the search
   * - done
     - output
     - high once the code is kept and the input is released

Clock timing
------------

.. list-table::
   :header-rows: 1

   * - Event
     - tt
     - ss, 0 C
     - ff, 70 C
   * - strobe rises (ns after the rising edge of clk)
     - 1.93
     - 2.96
     - 1.38
   * - deadline, bit frozen, dump window opens
     - 7.8
     - 7.8
     - 7.8
   * - preamplifier reset (ns after the rising edge of clk)
     - 8.28 to 9.90
     - 8.57 to 11.10
     - 8.15 to 9.35
   * - window from the reset release to the strobe (ns)
     - 7.66
     - 7.49
     - 7.65

The preamplifier reset starts at the deadline and is released only after p2 has fallen, so the right plates have left B before the preamplifier integrates again. The strobe waits about 1 ns into p2 to lengthen that window. The figures come from comparator_noise (extracted core) and from transients of the clock generator on the schematic.

Calibration
-----------

The search runs once after every release of rst_n. cal_short is held high from reset to the end of the search, so the loop sees only the residual of the input that the short lets through (at most 0.5 mV, see Calibration short) and the loop common mode settles before the first count. The logic then binary-searches the 7-bit code from trim[6] down to trim[0]. Each step sets the bit under test on top of the bits already decided, and the first trial code is 64. It waits 64 clocks for the loop to settle and counts the ones of dout over the next 4096 clocks. A count above 2048 means that the code is too high, and the bit is cleared again. Of the seven codes counted, the logic keeps the one whose count lies nearest 2048, drives it on trim, lowers cal_short and raises done. It then gates its own clock, and trim stays constant until the next reset. The reset synchroniser runs on the gated clock as well, so after the search only the clock gate's input toggles. During the search a second clock gate passes edges to the registers of the distance, the comparison and the decision only in the last four clocks of each step, and the clock tree is built of sky130_fd_sc_hd__clkbuf_4 without balancing loads, which keeps the logic's current while it counts low.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks from the release of rst_n (nominal)
     - cal_short
     - done
   * - reset
     - before the release
     - high
     - low
   * - step 1, trim[6] under test, code 64
     - 4,166 clocks after a two-clock reset synchroniser (64 settling, 4096 counted, 6 for the registered decision)
     - high
     - low
   * - steps 2 to 7, trim[5] to trim[0]
     - 4,166 a step, to 29,164
     - high
     - low
   * - code kept, input released, clock gated
     - 29,164 (calibration and logic_bench, model with the logic), at most 30,000
     - low
     - high

With a 0.2 mV step, the offset left after calibration is expected near 0.2 mV, and the residual that the short lets through adds to it. The quantizer offset appears at the modulator input nearly one to one, because at DC the loop forces the mean of B onto the quantizer's trip point.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Bench
   * - Failed checks of the self-checking bench around the model
     - 0
     - 0
     - logic_bench, model with the logic
   * - Outputs unknown after reset in Icarus
     - 0
     - 0
     - logic_bench
   * - Routing DRC violations after the stock OpenROAD flow
     - 0
     - 0
     - logic_flow
   * - Worst setup slack at the slow and fast corners, 5% derate (ns)
     - at least 0
     - 1.11 (slow 1.11, fast 4.59)
     - logic_flow
   * - Worst hold slack at the slow and fast corners, 5% derate (ns)
     - at least 0
     - 0.18 (slow 0.43, fast 0.18)
     - logic_flow

These rows run at one corner, because an RTL simulation bears on no process corner and the flow times its own slow and fast Liberty corners. The offset after calibration and the clocks to done of every mismatch sample are in the results below.

.. image:: calibrated_offset.png

The plot gives the before-trim offset of every mismatch sample at the quantizer input (calibration, extracted core) beside the offset after calibration at the modulator input (calibration, model with the logic, one point a sample and input case), with the ±2.5 mV limit. Every sample at every corner ends within −0.79 and +1.46 mV, at zero input and with ±0.5 V applied through the short, after 29,164 clocks. The model's two sides carry each sample's own loop filter values, so these offsets contain the loop filter's mismatch. With the short closed, that mismatch drives up to 1.90 mV of input-referred offset in the worst sample (calibration.short_offset_mv), which the search trims in, and the part that the open loop sees differently stays after calibration.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Bench, netlist
   * - Bitstream mean at zero input (% FS)
     - within ±3
     - 0.00
     - 0.00
     - 0.78
     - dc_transfer, extracted core
   * - Gain between ±0.5 FS over nominal
     - 0.75 to 1.25
     - 0.992
     - 0.977
     - 1.078
     - dc_transfer, extracted core
   * - Shift of the output at +0.25 V over a later 256-cycle window (% FS)
     - none
     - -0.78
     - 0.00
     - 0.00
     - dc_transfer, extracted core
   * - Model DC transfer against the transistors', largest difference (% FS)
     - at most 2.5
     - 0.78
     - 0.78
     - 0.78
     - dc_transfer, model and extracted core
   * - SNDR, −6 dBFS tone in 500 kHz, 2048 samples (dB)
     - at least 60
     - 68.41
     - not run
     - not run
     - tone, extracted core
   * - Latest decision after the strobe while converting (ns)
     - at most 7 (stretch)
     - 6.29
     - not run
     - not run
     - tone, extracted core
   * - SNDR, −6 dBFS tone in 500 kHz, with noise (dB)
     - at least 60
     - 59.03, not met
     - 57.18, not met
     - 55.39, not met
     - sndr, model
   * - Stretch SNDR, the same run (dB)
     - at least 66 (stretch)
     - 59.03, not met
     - 57.18, not met
     - 55.39, not met
     - sndr, model
   * - SNDR of the model without noise, the same tone and record (dB, project row sqnr)
     - at least 60
     - 65.56
     - 62.26
     - 62.55
     - sndr, model
   * - Model's loop filter and DAC replaying the transistor tone's bits, in-band rms difference at B (uV, project row model_replay)
     - at most 10
     - 95.9, not met
     - not run
     - not run
     - tone, model and extracted core
   * - Offset after calibration, every mismatch sample (mV)
     - within ±2.5
     - −0.73 to +1.28
     - −0.73 to +1.34
     - −0.79 to +1.46
     - calibration, model with the logic
   * - Clocks from the release of reset to done, every mismatch sample
     - at most 30,000
     - 29,164
     - 29,164
     - 29,164
     - calibration, model with the logic
   * - Supply current while converting, logic included (uA)
     - at most 600
     - 516.6 (modulator 515.1, logic 1.48)
     - not run
     - not run
     - supply_current, extracted core, and the routed logic on the kit's cell SPICE
   * - Supply current while the calibration search counts, logic included (uA)
     - at most 600
     - 572.3 (modulator 515.1, logic 57.1)
     - not run
     - not run
     - supply_current, extracted core, and the routed logic on the kit's cell SPICE
   * - Resistor noise of the loop filter and sources in 500 kHz, at the input (uV)
     - at most 95 (stretch)
     - 77.3
     - 93.3
     - 64.6
     - loop_noise, schematic

The DC transfer starts from an .ic at the settled common mode and counts 256 cycles after 128 at −0.25, 0 and +0.25 V. Zero input also runs from a first clock edge 1 ns later, because the idle pattern that the loop falls into depends on its start, and the offset row takes the worse of the two starts. The offset at zero input depends on the quantizer having no memory from one decision to the next, because in the idle pattern near one half about 0.05 mV of hysteresis at B once moved the mean by 0.039 of full scale at ss. The shift over a later window is the change of the output at +0.25 V between that count and the next 256 cycles, a few counts at most, so the count had settled. The model runs the same inputs at the same corner, with the parameters of that corner.

The tone run is at tt alone, and SNDR at every corner is judged on the model with noise. The tone run carries no device noise, so its SNDR is quantization noise, distortion and solver error. The same deck of the first circuit gave 2.2 dB less at a tenfold tighter tolerance. Each supply figure is the sum of the modulator's transient and one of the logic at tt (supply_current). The modulator converts a 0.1 V input for 3 us and draws 515.1 uA, averaged over the last 2 us, excluding the reference current of 27.0 uA. The routed calibration logic, read from the flow's CDL as instances of the kit's cell SPICE, is simulated alone from two register states, with dout toggling every period. In its calibrated state with its clock gated it draws 1.48 uA over four periods. In the counting phase of the search's first step (trim 64, cal_short high, the counters at 500 and the timer 1,000 clocks into the step) it draws 57.1 uA over ten periods, and the search lasts 0.46 ms after each reset. It is not simulated inside the modulator's transient, because its 6,134 transistors would make that run many times longer.

The model misses the 60 dB row at every corner. Its noiseless SQNR is 62.3 to 65.6 dB, and the comparator noise at B (77 to 101 uV, against the 45 uV budget) costs 5.1 to 7.2 dB, because noise at B reaches the input through the inverse of the input-to-B transfer and also lowers the quantizer's effective gain. Three retunes of the loop filter and DAC on the model left ss, the worst corner, at or below 57.1 dB. A redesign with packets that track over the corners, a faster first integrator and a quieter quantizer reached 62.1 to 62.6 dB on the model, but its transistors miss the DC rows at ss, so it is not in this release. The design notes record both. The model's loop filter and DAC, replaying the transistor tone's bits from its A and B, differ from the transistors by 95.9 uV in band at B over the tone's 2048 counted cycles, against 10 uV, and the project row stands open in signoff/pending. The model's own noiseless tone on the same stimulus gave 64.49 dB beside the transistors' 68.41 dB, and gates nothing. The DC transfer agrees within 0.78% FS at every corner.

Two figures miss at the crossing of slow transistors with low resistors and capacitors (1.26 V, 0 C), which lies outside the three corners. The gain is 1.273 against 1.25 (dc_transfer, make crossings, first drawn latch), and the DAC1 packet reaches 0.99774 of Cd1·(V_L + V_A) by the end of the window against 0.999 (cap_dac at the crossing, extracted core). The charge window follows transistor speed while Rin and Cd1 follow the passives. At the two fast, 70 C crossings the 0.5 mV decision after an opposite 50 mV one comes out wrong, with the first drawn latch as well (quantizer_recovery at the crossings, extracted core), and the specification judges that row at ss, where it is met. All three stand open in signoff/pending. No retune of the loop filter and DAC that the model tried meets the sndr row, so the loop is as first designed.

.. image:: spectrum_tt.png

The spectrum is the tone run's record at tt (tone, extracted core) beside the model's record of the same stimulus, each with its SNDR from the tone bench's own measurement (Hann window, tone in bin 5, band up to bin 16).

.. image:: dc_transfer.png

The DC transfer plot gives the normalised output of the transistors (dc_transfer, extracted core) and of the model at tt, ss and ff against the ideal line, and the departure of each point from that line.

Quantizer
---------

The preamplifier has two PMOS-pair stages with res_high_po loads to ground. Stage 1 carries 300 uA with a 640/0.7 um pair on 2.5 kOhm loads, and stage 2 carries 100 uA with a 400/0.5 um pair on 5 kOhm loads, which hold its outputs near 0.25 V. Two crossed 23 um MIM capacitors set the stage-1 time constant just above the window from the reset release to the strobe. The trim DAC's unit cells are 3/12 um and carry about 240 nA at tt, scaled with the stage-1 tail. A step of the trim code is 2·Iu/gm1 at the quantizer input.

The PMOS-input StrongARM is clocked by the strobe and sets a NOR SR latch, whose outputs q and qb write the deadline latch while clk is high. The deadline latch's master is a cross-coupled low-threshold pair, written through low-threshold NMOS stacks and left to regenerate from the falling edge of clk. A decision whose SR output crosses half the supply later than about 0.4 ns before that edge at ss, 0 C keeps the previous bit, a quantizer error that the loop shapes (latch alone, extracted, outside signoff). A high time at clk shorter than half the period brings that edge earlier, so at ss, 0 C a 0.5 mV decision after an opposite 50 mV one can keep the previous bit, and the recovery row then fails. Standard devices at ss, 0 C and 1.26 V barely conduct near mid-supply, so the low-threshold pair is what lets a state caught at the deadline resolve before the dump window opens, about 0.7 ns later at ss. One buffer a side drives the dump gates, which open with the window, and the slave, which holds bit for the whole period, so every window dumps the side that bit reports. dump_check follows slow decisions near the trip point with small ones of either sign and counts the windows that fail this. The only such windows found are in a sweep of the latch alone, where q crosses half the supply within a few picoseconds of the instant that leaves the pair balanced (design notes, Packets lost after late decisions).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Bench, netlist
   * - 0.5 mV resolved after an opposite 50 mV decision, ss 0 C and 70 C (ns)
     - at most 6
     - 4.10 and 3.04
     - quantizer_recovery, extracted core
   * - Least saturation margin, ss 0 C and 70 C (mV)
     - at least 0
     - 123.2 and 136.6
     - quantizer_recovery, extracted core
   * - Dump windows that do not dump exactly the side bit reports, through 80% of the window, after slow and small decisions near the trip point, ss 0 C and 70 C (project row dump_agreement)
     - 0
     - 0 and 0, 97 windows each
     - dump_check, extracted core
   * - Trim step, smallest to largest at tt, ss and ff (mV)
     - 0.1 to 0.3
     - 0.200 to 0.210, 0.205 to 0.211, 0.206 to 0.228
     - trim_dac, preamplifier and trim DAC extracted
   * - Signed mean trim step, 30 samples at tt, ss and ff (mV)
     - 0.1 to 0.3, positive
     - 0.205 to 0.212, 0.204 to 0.212, 0.221 to 0.230
     - calibration, extracted core
   * - Trim range left beyond the offset, worst of 30 samples at tt, ss and ff (mV)
     - at least 0
     - 9.49, 8.09, 10.35
     - calibration, extracted core
   * - Before-trim offset at the quantizer input, sigma of 30 samples at tt, ss and ff (mV)
     - none
     - 1.84, 2.16, 1.82
     - calibration, extracted core
   * - Largest before-trim offset of 30 samples at tt, ss and ff (mV)
     - none
     - +3.70, +5.17, +3.83
     - calibration, extracted core
   * - Trim step from code 63 to 64, 30 samples at tt, ss and ff (mV)
     - 0.1 to 0.3 (stretch)
     - 0.152 to 0.258, 0.164 to 0.270, 0.129 to 0.234
     - calibration, extracted core
   * - Decision reversals along a 0.5 mV sweep across the trip point, tt
     - 0
     - 0
     - trip_sweep, extracted core

No binding row judges the step from code 63 to 64, and it is printed as a stretch row. It lies within 0.1 to 0.3 mV in every sample of this run.

.. image:: trim_steps.png

The plot gives the 127 steps between neighbouring trim codes at the quantizer input at tt, ss and ff (trim_dac, preamplifier and trim DAC extracted), each the difference of the trip points of two codes, with the 0.1 and 0.3 mV limits.

Comparator noise
----------------

The preamplifier is reset from the deadline until p2 has fallen, so every decision starts from zero, and the loop sees the noise that builds up from the release to the strobe. ngspice devices are silent in transient, so comparator_noise estimates it. A transient of the real clock generator, preamplifier, trim DAC and latch gives the window, the stage-1 and total responses to a held input, and the latch's integration time. .noise with the reset open gives each stage's thermal and 1/f spectra, which are weighted by the measured response over the window. Stage 2, the reset switch and the latch are divided by the gain reached at the strobe. The method is checked on a single RC stage released from reset, whose answer is 2kTγ·coth(t_w/2τ)/(gm·τ).

.. list-table::
   :header-rows: 1

   * - Figure (comparator_noise, extracted core)
     - tt
     - ss
     - ff
   * - Noise at B sampled at the strobe (uV, at most 45)
     - 83.6 (unmet)
     - 76.7 (unmet)
     - 100.8 (unmet)
   * - Stage 1, stage 2, reset switch, latch (uV)
     - 29.1, 38.4, 8.07, 67.8
     - 28.9, 38.8, 10.2, 58.6
     - 30.9, 39.7, 6.46, 87.1
   * - 1/f noise at B in 500 kHz (uV)
     - 5.36
     - 6.01
     - 4.89
   * - Window from release to strobe (ns)
     - 7.66
     - 7.49
     - 7.66
   * - Stage-1 time constant (ns)
     - 11
     - 13.6
     - 8.35
   * - Stage-1 and total gain at the strobe
     - 2.38, 7.68
     - 1.97, 6.06
     - 2.66, 8.77

The estimate misses the project's 45 uV row at every corner, and the 35 uV stretch row as well. The StrongARM's own noise dominates. Three designs were run against the row and are recorded in the design notes, and the row stands open in signoff/pending.

Calibration short
-----------------

cal_short closes a low-threshold NMOS of 200 um across the midpoints of the two input resistors. With ±0.5 V DC applied through the 1 kOhm sources, the residual referred to the modulator input is at most 0.210, 0.321 and 0.169 mV at tt, ss and ff over 0, 27 and 70 C, against 0.5 mV (cal_short, schematic). That residual is about 2.04 times the voltage left between the midpoints, because the loop sees the midpoints through half of Rin.

Capacitor DAC
-------------

.. list-table::
   :header-rows: 1

   * - Figure (cap_dac, schematic)
     - tt
     - ss
     - ff
   * - DAC1 packet into A held at 0.25 V (fC)
     - 148.6
     - 130.7
     - 153.3
   * - DAC2 packet into B (fC)
     - 3.84
     - 4.70
     - 3.00
   * - Packet delivered by the end of the window, over Cd1·(V_L + V_A) (at least 0.999)
     - 0.99995
     - 0.99965
     - 0.99994
   * - Dump settled to 99.9% after the deadline (ns)
     - 1.16
     - 1.93
     - 0.84
   * - Least gap between p1 and p2 (ns)
     - 0.455
     - 0.794
     - 0.307

The gap between p1 and p2 exceeds the planned 0.3 to 0.6 ns at ss, because gate delays grow by about 2.6 times from ff to cold ss. It costs no row, and its only effect, a shorter charge window, is in the gain at ss.

Real-number model
-----------------

The model is the SystemVerilog module ``mauve_delta_model`` in model/mauve_delta_model.sv. It steps the two-node RC ladder of each side (source resistance, Rin, C1, R2 and C2) from one clock phase to the next with its exact discrete-time solution. At the strobe the quantizer compares B with the trip point of the present trim code. At the deadline the DAC1 and DAC2 packets are dumped into the chosen side, and a decision that the latch time constant puts after the deadline keeps the previous bit. dout is retimed on the rising edge of clk as the kit flip-flop does. While cal_short is high, the midpoints of the two Rin halves are tied through a conductance set from the measured cal_residual. The two sides carry their own Rin halves, C1, R2, C2 and packets, so the loop filter's mismatch of a sample enters the offset that calibration leaves. With noise switched on, the model adds the comparator noise at each strobe, the thermal noise of the resistors and the kT/C noise of the DAC capacitors, from seeded generators.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 64 MHz clock, made by the testbench
   * - trim[6:0]
     - input
     - trim code, trim[6] the MSB
   * - cal_short
     - input
     - while high, the Rin midpoints are tied through the short's measured conductance
   * - dout
     - output
     - the decision, retimed on the rising edge of clk

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
   * - +parameters=PATH
     - parameter file, one "name value" pair a line in SI units
   * - +vdc=VOLTS
     - differential DC input, 0 when absent
   * - +amplitude=VOLTS, +frequency=HZ, +start=SECONDS
     - differential peak, frequency and start time of a sine input
   * - +noise=0 or 1, +seed=N
     - noise off or on, and the seed of its generators
   * - +initial_a=VOLTS, +initial_b=VOLTS
     - starting voltage of A and B on both sides, 0.25 and 0.247 V when absent
   * - +replay=PATH, +state_ap, +state_an, +state_bp, +state_bn
     - replay open loop the bits in PATH from the given A and B at the first strobe, in place of the model's own decisions
   * - +trace=PATH
     - write A and B of both sides at every strobe, with the bit that the following deadline dumps, to PATH

The parameters are read at time zero, and a missing or unparsed name stops the run with $fatal. Every parameter of a judged run comes from block simulations of the same corner in the same sign-off run, and the quantizer's trip points come from the same mismatch sample.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Taken from
   * - Source resistance, Rin, R2, C1 and C2
     - a 1 MHz AC probe of the loop filter at the corner, with the preamplifier loading B (C2 includes its input)
   * - DAC1 and DAC2 charge of each side and its sign, Cd1, Cd2 and V_L
     - a transient of the clock generator, latch and capacitor DAC dumping into A and B held at 0.25 and 0.247 V, with the second positive cycle and the negative one after it
   * - trip_code0, trip_code63, trip_code64, trip_code127
     - in calibration, the trip search of that mismatch sample on the transistor quantizer (extracted core). Elsewhere, a bisection at code 64 with the other codes placed at the nominal 0.2 mV step. The model interpolates linearly between codes 0 and 63 and between codes 64 and 127, and a higher code gives a lower trip point.
   * - Strobe time, deadline, latch time constant and reference decision time
     - transients of the clock generator, bias, preamplifier, trim DAC and latch at 1 mV and 0.1 mV beyond the trip point
   * - Relative mismatch of each side's first and second Rin halves, C1, R2, C2 and the DAC1 and DAC2 packets
     - in calibration, the same AC probe and packet transient run again on the other side of that mismatch sample's own netlist. Elsewhere zero.
   * - cal_residual
     - operating points of the loop filter with the short open and closed at +0.5 and −0.5 V through the 1 kOhm sources, from the difference of the two signs
   * - Comparator noise
     - the comparator_noise estimate at the corner
   * - Resistor noise
     - 4kTR of each resistor value above at the corner temperature, of which the differential part is applied (the .noise of the loop filter is printed beside it as loop_noise_uv)
   * - kT/C noise
     - 2kT·Cd on each packet, from the measured Cd1 and Cd2

model/nominal.parameters holds the architecture's start values and an ideal quantizer, whose trip points are −(code − 63.5)·0.2 mV. No figure in this datasheet comes from it.

Drawn blocks
------------

The latch, the preamplifier and the trim DAC are drawn by klayout.db scripts in layout/ and pass the kit's KLayout DRC deck and Magic's full rules with zero errors, and LVS with Magic and netgen, in signoff/latch.toml, signoff/preamp.toml and signoff/trim_dac.toml. Each holds one row on the block alone, from its extraction, and the figures below come from the last sign-off run of each.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Row on the block alone, extracted
     - tt
     - ss
     - ff
   * - latch
     - 55.10 × 19.91
     - 2 mV decided after an opposite 250 mV, at most 6 ns
     - 1.99
     - 4.58
     - 1.23
   * - preamplifier
     - 90.90 × 146.50
     - gain 7 ns after the release, at least 2.5
     - 8.15
     - 4.70
     - 9.99
   * - trim DAC
     - 131.70 × 127.28
     - largest departure of a step from the mean step, at most 0.5
     - 0.0329
     - 0.0516
     - 0.0206

The stage-1 pair is a cross-quad of 16-finger halves with dummies, the stage-2 pair the same with 20-finger halves, and the two MIM halves are mirrored about the centre line. The stage-1 loads sit between the stage-2 loads, one segment each, with dummy segments at the row's ends. The trim DAC's 127 unit cells sit in a common-centroid array of 8 by 16 with 53 dummies around it, each bit's units placed symmetrically about the centre. The StrongARM input and cross-coupled pairs are mirrored about the middle of the latch with dummies at each end.

The modulator's benches simulate the extracted latch, preamplifier and trim DAC with each transistor's fingers joined into one device, which keeps all of Magic's wiring capacitance and runs the whole modulator several times faster. The trim DAC's steering switches are 1 um long, so that the drain wiring of each bit, up to 274 fF across the array, holds no charge from one decision to the next.

.. image:: preamp_layout.png

.. image:: latch_layout.png

.. image:: trim_dac_layout.png

The pictures are rendered from the drawn GDS by ``make pictures``. The plots in this datasheet are made from the output of a sign-off run by ``python3 doc/plots.py build/signoff/mauve_delta doc``.
