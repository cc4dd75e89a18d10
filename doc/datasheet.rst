mauve-delta datasheet
=====================

mauve-delta is a passive, fully differential, second-order sigma-delta modulator on SKY130. It digitises a 500 kHz band at an oversampling ratio of 64 from a 64 MHz clock. The loop filter contains no amplifier. Two cascaded RC integrators of res_high_po resistors and cap_mim_m3_1 capacitors are closed by a 1-bit capacitor DAC, whose packets are charged from the reference and dumped into the chosen side only. The signal path therefore settles near 0.25 V, and every NMOS switch on it turns on from the supply without boosting, as in the lowered-signal-path technique (Sai and Sugimoto, "Design of a 1-V Operational Passive Sigma-Delta Modulator", section III-A).

Every figure in this document comes from ngspice 45 with the kit's models at reltol 1e-4, from the last ``signoff run`` on the tree that carries this file unless a figure names another run. The latch and the preamplifier are drawn, and every bench simulates their extraction, with Magic's wiring capacitance and each transistor's fingers joined into one device. The trim DAC is drawn and signed off alone, but the modulator still simulates its schematic. The other blocks are schematics with estimated wire loads. The real-number model is not built yet, so no figure here comes from the model. ngspice devices are silent in transient, so the SNDR below contains quantization noise, distortion and the simulator's own error, and no device noise, and the comparator noise is an estimate from .noise spectra.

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
     - 0
     - 0
     - 0
     - dc_transfer
   * - Gain between ±0.5 FS over nominal
     - 0.75 to 1.25
     - 0.953
     - 0.930
     - 1.047
     - dc_transfer
   * - Shift of the output over a later 256-cycle window (% FS)
     - none
     - −0.78
     - −2.34
     - −1.56
     - dc_transfer
   * - SNDR, −6 dBFS tone in 500 kHz, 2048 samples (dB)
     - at least 60
     - 63.8
     - not run
     - not run
     - tone
   * - Latest decision after the strobe while converting (ns)
     - none
     - 1.11
     - not run
     - not run
     - tone
   * - Supply current while converting (uA)
     - at most 600
     - 382
     - not run
     - not run
     - supply_current

The shift over a later window is the difference of the bitstream mean between cycles 256 to 511 and 512 to 767. It stays within a few counts of 256, so the common mode had settled when the count started. The supply current excludes the calibration logic, which is not built yet, and the reference current of about 27 uA.

The spectrum of the tone run at tt is shown below. The in-band noise rises at 40 dB a decade, as a second-order loop should.

.. image:: spectrum_tt.png

Quantizer
---------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Bench
   * - 0.5 mV resolved after an opposite 50 mV decision, ss 0 C and 70 C (ns)
     - at most 6
     - 2.44 and 1.78
     - quantizer_recovery
   * - Least saturation margin, ss 0 C and 70 C (mV)
     - at least 0
     - 103 and 117
     - quantizer_recovery
   * - Trim step, smallest and largest over tt, ss and ff (mV)
     - 0.1 to 0.3
     - 0.193 to 0.224
     - trim_dac
   * - Trim range left beyond the offset, worst of 30 samples at each of tt, ss and ff (mV)
     - at least 0
     - 6.05
     - calibration
   * - Before-trim offset at the quantizer input, sigma of 30 samples at tt, ss and ff (mV)
     - none
     - 2.71 to 3.25
     - calibration
   * - Trim step from code 63 to 64, range of 90 samples over tt, ss and ff (mV)
     - none
     - 0.082 to 0.293
     - calibration

The preamplifier has two PMOS-pair stages with resistor loads to ground, with gains of about 4.4 and 3.3 at tt. A .noise estimate of its input-referred noise is 39 to 52 uV over the corners, above the 25 uV that the noise budget allows. That estimate is not a transient measurement, and it matters to the SNDR of the model, which is not built yet.

Capacitor DAC
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - DAC1 packet into A held at 0.25 V (fC)
     - 151.5
     - 133.7
     - 155.5
   * - DAC2 packet into B (fC)
     - 3.98
     - 4.85
     - 3.10
   * - Packet delivered by the end of the window, over Cd1·(V_L + V_A)
     - 0.99998
     - 0.99992
     - 0.99996
   * - Dump settled to 99.9% after the deadline (ns)
     - 1.06
     - 1.76
     - 0.78
   * - Least gap between p1 and p2 (ns)
     - 0.457
     - 0.799
     - 0.308

The gap between p1 and p2 exceeds the planned 0.3 to 0.6 ns at ss, because gate delays grow by about 2.7 times from ff to cold ss. The charge window at ss is then about 3.8 ns and the packet follows it, which the gain at ss (0.930) includes.
