mauve-delta datasheet
=====================

mauve-delta is a passive, fully differential, second-order sigma-delta modulator on SKY130. It digitises a 500 kHz band at an oversampling ratio of 64 from a 64 MHz clock. The loop filter contains no amplifier. Two cascaded RC integrators of res_high_po resistors and cap_mim_m3_1 capacitors are closed by a 1-bit capacitor DAC, whose packets are charged from the reference and dumped into the chosen side only. The signal path therefore settles near 0.25 V, and every NMOS switch on it turns on from the supply without boosting, as in the lowered-signal-path technique (Sai and Sugimoto, "Design of a 1-V Operational Passive Sigma-Delta Modulator", section III-A).

Every figure in this document comes from ngspice 45 with the kit's models at reltol 1e-4, from the last ``signoff run`` on the tree that carries this file unless a figure names another run. The latch, the preamplifier and the trim DAC are drawn, and every bench simulates their extraction, with Magic's wiring capacitance and each transistor's fingers joined into one device. The other blocks are schematics with estimated wire loads. The real-number model is not built yet, so no figure here comes from the model. ngspice devices are silent in transient, so the SNDR below contains quantization noise, distortion and the simulator's own error, and no device noise, and the comparator noise is an estimate from .noise spectra.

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
     - 64 MHz, vdd levels

The corners are tt (1.35 V, 27 C), ss (1.26 V, 0 C, high resistors and capacitors) and ff (1.44 V, 70 C, low resistors and capacitors).

Ports
-----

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
     - clock, rising edge starts the cycle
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
     - bit retimed on the rising edge of clk

bit is 1 when the input is positive, so the mean of dout is (1 + vdiff/FS)/2. A higher trim code moves the quantizer's trip point down by about 0.2 mV at the quantizer input, and so raises the ones density of dout. The calibration bench measures that sense as a signed step on the transistor quantizer at every corner.

Timing
------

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

The preamplifier reset starts at the deadline and is released only after p2 has fallen, so the right plates have left B before the preamplifier integrates again. The strobe waits about 1 ns into p2 to lengthen that window. The figures come from comparator_noise and from transients of the clock generator on the schematic.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Bench
   * - Bitstream mean at zero input (% FS)
     - within ±3
     - 0.00
     - 0.00
     - 0.78
     - dc_transfer
   * - Gain between ±0.5 FS over nominal
     - 0.75 to 1.25
     - 0.992
     - 0.969
     - 1.078
     - dc_transfer
   * - Shift of the output at +0.25 V over a later 256-cycle window (% FS)
     - none
     - -0.78
     - 0.00
     - 0.00
     - dc_transfer
   * - SNDR, −6 dBFS tone in 500 kHz, 2048 samples (dB)
     - at least 60
     - 63.20
     - not run
     - not run
     - tone
   * - Latest decision after the strobe while converting (ns)
     - none
     - 2.29
     - not run
     - not run
     - tone
   * - Supply current while converting (uA)
     - at most 600
     - 511
     - not run
     - not run
     - supply_current
   * - Resistor noise of the loop filter and sources in 500 kHz, at the input (uV)
     - none
     - 77.3
     - 93.3
     - 64.6
     - loop_noise

The DC transfer starts from an .ic at the settled common mode and counts 256 cycles after 128. The offset at zero input depends on the quantizer having no memory from one decision to the next, because in the idle pattern near one half about 0.05 mV of hysteresis at B moved the mean by 0.039 of full scale at ss (see the design notes). The shift over a later window is the change of the output at +0.25 V between that count and the next 256 cycles, a few counts at most, so the count had settled. The supply current excludes the calibration logic, which is not built yet, and the reference current of about 27 uA. The tone run carries no device noise, so its SNDR is quantization noise, distortion and solver error. The same deck of the first circuit gave 2.2 dB less at a tenfold tighter tolerance (see the design notes).

The spectrum of the tone run at tt is shown below.

.. image:: spectrum_tt.png

Quantizer
---------

The preamplifier has two PMOS-pair stages with res_high_po loads to ground. Stage 1 carries 300 uA with a 640/0.7 um pair on 2.5 kOhm loads, and stage 2 carries 100 uA with a 400/0.5 um pair on 5 kOhm loads, which hold its outputs near 0.25 V. Two crossed 23 um MIM capacitors set the stage-1 time constant just above the window from the reset release to the strobe. The trim DAC's unit cells are 3/12 um and carry about 240 nA at tt, scaled with the stage-1 tail.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Bench
   * - 0.5 mV resolved after an opposite 50 mV decision, ss 0 C and 70 C (ns)
     - at most 6
     - 4.32 and 3.34
     - quantizer_recovery
   * - Least saturation margin, ss 0 C and 70 C (mV)
     - at least 0
     - 123.2 and 136.6
     - quantizer_recovery
   * - Trim step, smallest to largest at tt, ss and ff (mV)
     - 0.1 to 0.3
     - 0.200 to 0.210, 0.205 to 0.211, 0.206 to 0.228
     - trim_dac
   * - Signed mean trim step, 30 samples at tt, ss and ff (mV)
     - 0.1 to 0.3, positive
     - 0.205 to 0.212, 0.204 to 0.212, 0.221 to 0.231
     - calibration
   * - Trim range left beyond the offset, worst of 30 samples at tt, ss and ff (mV)
     - at least 0
     - 9.02, 7.46, 10.51
     - calibration
   * - Before-trim offset at the quantizer input, sigma of 30 samples at tt, ss and ff (mV)
     - none
     - 1.64, 1.98, 1.68
     - calibration
   * - Trim step from code 63 to 64, 30 samples at tt, ss and ff (mV)
     - none
     - 0.164 to 0.246; 0.164 to 0.281; 0.047 to 0.223
     - calibration
   * - Decision reversals along a 0.5 mV sweep across the trip point, tt
     - 0
     - 0
     - trip_sweep

Comparator noise
----------------

The preamplifier is reset from the deadline until p2 has fallen, so every decision starts from zero, and the loop sees the noise that builds up from the release to the strobe. ngspice devices are silent in transient, so comparator_noise estimates it. A transient of the real clock generator, preamplifier, trim DAC and latch gives the window, the stage-1 and total responses to a held input, and the latch's integration time. .noise with the reset open gives each stage's thermal and 1/f spectra, which are weighted by the measured response over the window. Stage 2, the reset switch and the latch are divided by the gain reached at the strobe. The method is checked on a single RC stage released from reset, whose answer is 2kTγ·coth(t_w/2τ)/(gm·τ).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Noise at B sampled at the strobe (uV, at most 45)
     - 83.5
     - 76.6
     - 100.7
   * - Stage 1, stage 2, reset switch, latch (uV)
     - 29.1, 38.4, 8.07, 67.8
     - 28.9, 38.8, 10.2, 58.5
     - 30.9, 39.7, 6.46, 87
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

The estimate misses its 45 uV row. The StrongARM's own noise dominates, and the design notes record the designs that were run against the row.

Calibration short
-----------------

cal_short closes a low-threshold NMOS of 200 um across the midpoints of the two input resistors. With ±0.5 V DC applied through the 1 kOhm sources, the residual referred to the modulator input is at most 0.210, 0.321 and 0.169 mV at tt, ss and ff over 0, 27 and 70 C, against 0.5 mV (cal_short, schematic). That residual is about 2.04 times the voltage left between the midpoints, because the loop sees the midpoints through half of Rin.

Capacitor DAC
-------------

.. list-table::
   :header-rows: 1

   * - Figure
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
   * - Packet delivered by the end of the window, over Cd1·(V_L + V_A)
     - 0.99994
     - 0.99970
     - 0.99994
   * - Dump settled to 99.9% after the deadline (ns)
     - 1.15
     - 1.90
     - 0.83
   * - Least gap between p1 and p2 (ns)
     - 0.455
     - 0.794
     - 0.307

The gap between p1 and p2 exceeds the planned 0.3 to 0.6 ns at ss, because gate delays grow by about 2.6 times from ff to cold ss. It costs no row, and its only effect, a shorter charge window, is in the gain at ss.

Drawn blocks
------------

The latch, the preamplifier and the trim DAC are drawn by klayout.db scripts in layout/ and pass the kit's KLayout DRC deck and Magic's full rules with zero errors, and LVS with Magic and netgen, in signoff/latch.toml, signoff/preamp.toml and signoff/trim_dac.toml. Each holds one row on the block alone, from its extraction. Their figures come from the last sign-off run.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Row on the block alone
     - tt
     - ss
     - ff
   * - latch
     - 47.75 × 18.91
     - 2 mV decided after an opposite 250 mV, at most 6 ns
     - 2.11
     - 4.81
     - 1.31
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

The modulator's benches simulate the extracted latch, preamplifier and trim DAC with each transistor's fingers joined into one device, which keeps all of Magic's wiring capacitance and runs the whole modulator several times faster. The trim DAC's steering switches are 1 um long, so that the drain wiring of each bit, up to 274 fF across the array, holds no charge from one decision to the next (see the design notes).

.. image:: preamp_layout.png

.. image:: latch_layout.png

.. image:: trim_dac_layout.png
