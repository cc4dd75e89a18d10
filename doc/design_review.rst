Design review
=============

The architecture was reviewed before any circuit existed, by reviewers who had no part in it and who were given only the requirements and the plan. They worked concrete cases through it by hand and with small time-stepped estimates of the loop. Every finding was accepted and the architecture carries its fix. A second round followed once the first transistor circuit converted, with cases 11 to 18, worked from the netlists, the first results and the revised plan. A third round, cases 19 to 27, followed once the model measured SNDR with noise at every corner and missed the 60 dB row. It was worked from the model's noise parts, the sign-off parameter sets of each corner, scans of the model and the netlists. Cases from 28 on were found later, by runs of the circuit. Where a case's fix is not yet in the netlists, the table says so. The table keeps each failing case with the bench or run that covers it in this project.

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
     - make tone-tight, recorded in the design notes. The single-record comparison (project row model_gap) could not decide the model's accuracy and was replaced by model_replay (case 23).
   * - 18
     - CI took 49 minutes against a 30-minute aim, and make crossings called a script that did not exist.
     - CI aim, crossings not run
     - Each run's length and the critical path are printed, the tone's cost per cycle and the DC transfer's cycles are cut, and the crossings script is written and run.
     - .ci/run prints the sign-off run's wall and CPU time and the critical path. make crossings, recorded in the design notes.
   * - 19
     - The budget counted comparator noise one to one at the input and expected the loop to shape it. Noise at B reaches the input through the inverse of the input-to-B transfer, so 45 uV at B cost 85 uV at the input at tt and 83.5 uV about 180 uV. R2's noise enters the same way.
     - sndr at every corner, 2 to 3 dB short
     - The budget is kept in the model's measured cost of each noise part at each corner, and the design point comes from scans of the model.
     - sndr prints each noise part alone and its cost in dB at tt, ss and ff. benches/model_scan.py (make scan) holds the scans, recorded in the design notes.
   * - 20
     - DAC1's packet follows its tracking RC and charge window while DAC2 charges fully to a divider, so the ratio of the packets, which places the loop's zero, moves from 0.76 (ff) to 1.40 (ss) of its tt value and the noiseless loop loses 3 dB at both corners.
     - sndr at ss and ff
     - Designed, not yet in the netlists: DAC2's left plate charges from DAC1's left plate in the same window, with Cd1 and Cd2 as 37 units and one unit of one MIM. It held the ratio within 0.967 to 1.005 of its tt value at the corners and crossings.
     - Open. The planned test is a project row on the packet ratio printed by cap_dac, and the project row sqnr at 63 dB.
   * - 21
     - A 35 uV comparator target lies below the two preamplifier stages alone.
     - an unreachable row
     - The comparator row stays at 45 uV at every corner, and the margin comes from the packets and the loop.
     - comparator_noise at tt, ss and ff. The model scans over 35 to 55 uV in the design notes.
   * - 22
     - A StrongARM sixteen times wider adds 70 to 105 uA and breaks the supply row for about 3 uV.
     - supply_current
     - Designed, not yet in the netlists: a StrongARM twelve times wider with a tail four times wider drew 74 uA of a 585 uA total at tt.
     - Open. The supply bench of the redesign prints the latch's share on its own.
   * - 23
     - model_gap compared one noiseless 2048-cycle record of each side. A noiseless 1-bit loop is chaotic, and the transistor figure moved by 2.2 dB with the solver tolerance alone and the model's by up to 7 dB with changes far below what its parameters resolve, so the row passed or failed by chance.
     - the model that judges sndr is unchecked
     - Open-loop replay. The tone deck records A, B and the bit at each strobe, and the model's loop filter and DAC replay the transistors' bits and input from their A and B at the first counted strobe. Both noiseless SNDR figures are printed and gate nothing.
     - Project row model_replay on the tone deck, at most 10 uV in band. It is not met and stays in signoff/pending.
   * - 24
     - With the short closed the search trims in one share of the input resistors' mismatch while the open loop sees another, and the model's two sides were matched, so cal_offset could not see the difference.
     - cal_offset on silicon
     - The model takes each side's Rin halves, C1, R2, C2 and packets, measured on the calibration sample's own netlist. With the short closed the second halves carry the same share as in operation, so only the first halves' mismatch stays, about 0.12 V times its relative value. Widening Rin is part of the redesign that is not yet in the netlists.
     - cal_offset and cal_clocks over 30 samples at tt, ss and ff. The model tests hold a 2% first-half mismatch to about 2.45 mV and trim a 2% second-half mismatch to under 0.4 mV.
   * - 25
     - Case 14 held the stage-1 time constant at or above the window, which minimises stage 1 alone while stage 2 and the StrongARM set the total. Corrects case 14.
     - a redesign aimed at the wrong term
     - Designed, not yet in the netlists: a stage-1 time constant of 4.8, 5.7 and 3.9 ns at tt, ss and ff, chosen for the lowest extracted total, gave 36.4, 36.3 and 40.0 uV.
     - Open, with comparator_noise at tt, ss and ff.
   * - 26
     - At ss the undumped DAC1 side gave about 4.5 fC back to A every period, fitted by the model as -17.9 fF times V_A. It was a fixed charge. The reference switch opened about 0.7 ns after p1, so the left plate kept charging into a floating right plate.
     - sndr at ss judged on a wrong term
     - Traced. The fix, a charge switch at the plate that opens first with p1 waiting for p1d and p2 for p1, is part of the redesign that is not yet in the netlists.
     - Open. The redesign's cap_dac bench prints the undumped side's charge with A held at 0.20, 0.25 and 0.30 V, split into a fixed charge and a term in V_A.
   * - 27
     - Only R times C moves ss and ff together, and a trim of C1, C2 and Cd1 would also take the crossing DC gain back inside its row.
     - ss may stay short after the other levers
     - Not taken. The redesign's five-seed mean at ss was 62.46 dB on the model, above the 60.5 dB aim.
     - sndr at ss, five seeds, in the design notes.
   * - 28
     - While the search counts, a clkbuf_16 tree with balancing loads clocks all 107 flip-flops every period, 636.2 uA at tt.
     - supply_current_search
     - clkbuf_4 tree without balancing loads, decision registers on their own clock gate.
     - supply_current, idd_search_ua at tt.
   * - 29
     - At ss, 0 C a late decision left the standard-threshold master near mid-supply through the dump window, so bit counted packets never dumped, +3.12% FS from one start.
     - dc_offset at ss
     - Low-threshold written master, dump gates on its buffers.
     - dump_check at ss, 0 and 70 C; dc_transfer from two starts.
   * - 30
     - No high time stated at clk. With 7.705 ns, 0.5 mV after an opposite 50 mV decision kept the previous bit at ss, 0 C.
     - recovery at ss, 0 C
     - Datasheet states half the period.
     - Extracted quantizer deck, outside signoff.
