Design review
=============

The architecture was reviewed before any circuit existed, by reviewers who had no part in it and who were given only the requirements and the plan. They worked concrete cases through it by hand and with small time-stepped estimates of the loop. Every finding was accepted and the architecture carries its fix. A second round followed once the first transistor circuit converted, with cases 11 to 18, worked from the netlists, the first results and the revised plan. The table keeps each failing case with the bench or run that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Only the chosen side is dumped, and its floating left plate rides up to A plus V_L, so the packet is Cd1·(V_L + V_A). With a 0.675 V input common mode, A settled at 0.30 V and the gain fell to 0.61 to 0.72.
     - dc_gain at every corner, model_agreement
     - Input common mode 0.5 V, so A sits at 0.25 V. Cd1 sized from the whole packet. The packet is measured dumping into a node held at the real V_A.
     - dc_gain and dc_offset rows at tt, ss and ff (dc_transfer). The cap_dac bench prints the packet into A held at 0.25 V.
   * - 2
     - A PMOS-input StrongARM resets both outputs low, so a NAND SR latch would set both outputs high at every reset and bit would read 1 through p1.
     - every transistor row
     - NOR SR latch on the active-high outputs.
     - quantizer_recovery (resolve_ns is taken at the SR output), dc_offset.
   * - 3
     - The common mode lies outside the loop and settles over 140 to 200 clocks. A count after 128 clocks read the gain 6.7% low.
     - dc_gain, model_agreement
     - The transient starts from a nodeset at the settled common mode, and a second count window shows that a longer settle does not move the count. The calibration logic holds cal_short through reset.
     - dc_transfer prints settle_shift_pct, the change of the output between the counted window and the next 256 cycles.
   * - 4
     - A 0.5 mV decision at 6 ns left 0.9 ns for the dump, and late decisions became unshaped DAC errors worth about 36 dB SNDR.
     - sndr at ss
     - A deadline latch freezes bit at the falling edge of clk and drives both the dump and dout. The dump runs in a fixed window after the deadline. A late decision keeps the previous bit.
     - cap_dac prints dump_settle_ns and packet1_ratio. tone prints latest_decision_ns and late_decisions.
   * - 5
     - The StrongARM pair leaves saturation after every regeneration, so a minimum over the whole test reads about −0.3 V for any design.
     - recovery_saturation as first written
     - The latch pair is judged from each strobe until its first output crosses vdd/2. The preamplifier pairs and tails are judged through the whole test.
     - quantizer_recovery, saturation_margin_mv, with the window tests in tests/.
   * - 6
     - A 50 mV input drives the fully steered stage-2 device about 50 mV into triode at ss and 70 C.
     - recovery_saturation at ss, 70 C
     - Stage-2 output level near 0.25 V, or a clamp on the stage-1 swing.
     - recovery_saturation at ss, 0 C and 70 C.
   * - 7
     - The noise budget left out R2 and under-referred the comparator. Recomputed, the first values gave 59.1 dB at ss.
     - sndr at ss
     - Lower impedances (Rin 50 kOhm, R2 25 kOhm, C1 40 pF, C2 20 pF) and 25 uV comparator noise at B. The model carries R2 and DAC2 noise.
     - sndr row on the model at every corner, not met and listed in signoff/pending with the noise parts that the model measures.
   * - 8
     - CI came to about 34 minutes, because transistor runs were repeated across rows and the logic fault reran the calibration samples.
     - 30-minute aim
     - dc_transfer also runs the model, one calibration bench serves trim_cover and offset_sigma, and the logic fault aims at logic_bench.
     - CI wall time, printed by .ci/run.
   * - 9
     - With 6% unit mismatch the 63 to 64 trim step misses ±50% in about 46% of samples.
     - minor, no locked row
     - Trim units with at least 7 um² of gate.
     - calibration prints carry_step_mv, the 63 to 64 step of every mismatch sample.
   * - 10
     - A Cd1 drawn at half its value moves full scale to about 0.35 V, and the −6 dBFS tone gives no worse SNDR, so that planted fault would catch nothing.
     - minor
     - The circuit fault that moves a model figure swaps DAC2's dump enables.
     - The planted fault tests/faults/dac2_enables_swapped.patch. The model takes DAC2's packet sign from its own cap_dac simulation, and the project row sqnr, the noiseless model on the sndr bench, falls to 39 dB at tt with it.
   * - 11
     - The calibration short sat across inp and inn behind the 1 kOhm sources. A 100 Ohm short left 11.9 mV of a 0.25 V input at the loop, the search trimmed it in as offset, and a full-scale input ran the trim out of range.
     - cal_offset whenever the input is driven at power-up
     - Each Rin is split into equal halves and the short sits across the midpoints, sized for at most 0.5 mV at the modulator input with ±0.5 V applied.
     - cal_short bench at tt, ss and ff, project row cal_short_residual. calibration runs the model with the logic at 0, +0.5 and −0.5 V through the short's residual measured in the same run, for every sample, rows cal_offset and cal_clocks.
   * - 12
     - The sense of the trim was never fixed. With opposite senses in circuit and logic every row passes, and on silicon a 3 mV offset sends the search the wrong way.
     - cal_offset on silicon
     - A higher code moves the trip point down and raises the ones density. The search lowers the code when its count lies above 2048.
     - calibration prints the signed trim_step_mv of every sample at tt, ss and ff, project row trim_sense, and the model takes that sample's trip points. logic_bench runs the logic around the model, and the planted fault tests/faults/search_sign.patch fails it.
   * - 13
     - Comparator noise was judged as steady-state .noise, but the preamplifier is reset each cycle and strobed a few nanoseconds after its release, so the loop sees more.
     - sndr, which transient benches cannot see
     - Noise is taken as sampled at the strobe. The reset starts at the deadline and is released when the right plates leave B.
     - comparator_noise at tt, ss and ff, project row comparator_noise at 45 uV.
   * - 14
     - For a reset-and-integrate stage the input-referred noise is 2kTγ·coth(t_w/2τ)/(gm·τ), so a stage-1 time constant shorter than the window raises the noise, and a 35 uV target is below the floor at the first timing.
     - would have steered the redesign the wrong way
     - τ1 is kept at or above the window. The levers are the window, gm1 and the gain at the strobe, with a 45 uV target.
     - comparator_noise, with the known-answer test of a single RC stage in tests/test_noise.py.
   * - 15
     - The noise budget closed at typical, but the quantization term grows as the gain falls and the thermal terms grow with temperature, so the worst corner decides the 60 dB row.
     - sndr at the worst corner
     - The budget is closed at the worst corner. R2 is the largest thermal term and the loop filter and DAC stay schematic, so they can still be retuned.
     - sndr on the model at tt, ss and ff. It is not met, and the design notes record the noise parts and three retunes of the loop (signoff/pending).
   * - 16
     - More stage-1 current lowers the noise but either breaks the supply row, when the trim units scale with the tail, or pulls the trim step under 0.1 mV when they do not.
     - supply_current or trim_step_min
     - The trim unit current scales with the stage-1 tail, and both are in the supply budget.
     - supply_current, trim_step_min, trim_step_max and trim_cover after the stage-1 change.
   * - 17
     - A 2048-cycle record leaves about 12 noise bins in band, so one transistor record scatters by about ±1 dB, and no row compared the model with the transistors.
     - sndr judged on an unchecked model
     - The model runs the tone deck's exact stimulus and record, and the difference is a project row. The tone is run once at a tenfold tighter tolerance to separate solver error from circuit effects.
     - Project row model_gap on the tone post, and make tone-tight, both recorded in the design notes.
   * - 18
     - CI took 49 minutes against a 30-minute aim, and make crossings called a script that did not exist.
     - CI aim, crossings not run
     - Each run's length and the critical path are printed, the tone's cost per cycle and the DC transfer's cycles are cut, and the crossings script is written and run.
     - .ci/run prints the sign-off run's wall and CPU time and the critical path. make crossings, recorded in the design notes.
