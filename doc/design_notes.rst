Design notes
============

Each entry is a failure met while the circuit was built, with its cause and the fix that is now in the netlists or benches. Figures come from schematic simulations with signoff sim unless an entry says otherwise.

Clock generator too slow
------------------------

Gates at 1.35 V take 80 to 140 ps a stage, and the first clock generator put the rise of p2 at 1.44 ns and the end of the dump window at 10.5 ns. clk now drives the cross-coupled NOR generator directly, the paths have fewer stages, and the long delays are poly-resistor RC sections loaded by MOS gate capacitance.

Packet memory through the tracking resistor
-------------------------------------------

The node between the reference switch and the tracking resistor (switch drain and resistor parasitic, about 12 fF) kept charge after the reset and during the dump, and leaked it into the left plate. The packet then depended on the previous decision by 4600 ppm and the dump had a slow tail. Small NMOS pull-downs on that node, driven by lrst and by the dump enables, bring the memory under 60 ppm.

Charge injection in the packet measurement
------------------------------------------

The p2 switch injects about 6 fC into A when it opens, which corrupted a packet measured from the deadline to the end of p2. The cap_dac bench takes the packet as the charge of the dumped side minus that of the undumped side over a whole period, so the injection, which both sides see, cancels.

Switches too weak at the slow corner
------------------------------------

Standard-threshold devices gave about 224 kOhm·um for the calibration short at 0.5 V, 4 kOhm·um for an NMOS at 0.25 V and 32 kOhm·um for a PMOS passing vref at ss, 0 C. Those switches are low-threshold devices now.

Tracking resistor
-----------------

The real charge window at typical is about 4.9 ns rather than 5.5 ns. The tracking resistor is about 33.5 kOhm, so the left plate still reaches about 0.495 V at typical.

StrongARM input pair out of saturation
--------------------------------------

With the input pair under the cross-coupled PMOS devices, the internal nodes rose to about vdd/2 plus a threshold before the first output crossed, and the pair margin was −90 to −230 mV at ss. The cross-coupled PMOS pair now sits between the tail and the input pair, and the pair drains drive the outputs directly, which gives +230 to +440 mV. A low-threshold input pair was tried first and had about −500 mV of margin, so the pair is a standard-threshold 4/0.15 device.

Deadline latch too slow
-----------------------

bit settled 0.35 to 0.47 ns after the deadline at ss, after the dump window had opened, which risked a glitch on the wrong side's dump. The slave now opens directly on clk through its PMOS halves and bit has its own buffer. The dump gates later moved to the master's buffers (Packets lost after late decisions).

SR latch glitch on small inputs
-------------------------------

Both StrongARM outputs pass vdd/2 together on small inputs, so q and qb dip low together for a moment. Timing the first crossing of q under-reported the decision time. The recovery measurement takes the later of the last crossings of q and qb before the deadline.

Stage-1 pair in triode at ff
----------------------------

At ff, 70 C the low-threshold pair's source-gate voltage falls to about 0.35 V and the common source sat only about 0.17 V above the drains (−45 mV margin, gain 3.0). The pair bulks are tied to vdd, which raises the threshold and lifts the common source. The margin is +70 mV and the gain 4.2.

Preamplifier memory after reset
-------------------------------

A 15 um stage-1 reset switch left 7.5 mV of a 0.2 V split after 1.3 ns, and a 0.5 mV input after an opposite 50 mV one was decided with the wrong sign at ss. The stage-1 switch is 80 um, which leaves ±0.2 mV, and the prst driver in the clock generator was enlarged for the 170 fF that the switches present. A 1 kOhm bench source had hidden the memory, because it settled more slowly than the reset.

Trim groups built from wide devices
-----------------------------------

Groups drawn as one wide device gave 2% more current a unit in the wide groups at ss, because the kit's corner threshold shift depends on the total width, and the major-carry step came out 10% large. Each bit is now one unit device with m and mult equal to its weight.

Simulator tolerance against a sub-millivolt comparator
------------------------------------------------------

With reltol = 1e-3 the quantizer's decision was not monotonic in its input below about 1 mV. A sweep of one mismatch sample at code 63 gave 1, 0, 1, 0 and 1 as the input rose from 0.40 to 0.95 mV, and the trip search returned a point set by the solver's error. At reltol = 1e-4 and 1e-5 the decisions are monotonic and the trip points agree within 50 uV. Every simulation now runs at reltol = 1e-4. The same error acted like comparator noise in the whole modulator. The tone run at tt gave 57.3 dB SNDR at reltol = 1e-3 and 63.8 dB at reltol = 1e-4. Trapezoidal integration with the KLU solver keeps the cost of the tighter tolerance to about 0.7 s a clock cycle.

Time step at the clock edge
---------------------------

ngspice 45 stops with "timestep too small" at a pulse edge when the period is exactly twice the high time and the print step is 5 ps. The recovery bench shortens the clock's high time by 0.5 ps and the cap_dac bench uses a 10 ps print step.

Before-trim offset larger than planned
--------------------------------------

The architecture estimated 1.5 mV sigma at the quantizer input. Thirty mismatch samples at tt gave 2.71 mV, with the worst sample at 5.6 mV. The trim range of about ±12.7 mV still leaves at least 6.0 mV in every sample of the 90 over tt, ss and ff. The step from code 63 to 64 lies between 0.082 and 0.293 mV in those samples, and 4 of the 90 fall below 0.1 mV. No locked row judges that step, and it is printed as a stretch row.

Tone run past its time-out
--------------------------

The first sign-off run stopped the tone deck after 40 minutes, because it shared the cores with the 90 calibration samples and the nine DC-transfer runs. The deck needs about 35 minutes alone and more under load, and its time-out is now 90 minutes. The sign-off run then takes about an hour on 8 cores, against an aim of 30 minutes.

Nodeset lost at the integrators
-------------------------------

The whole-modulator benches started from a nodeset of A and B at the settled common mode. No DC current reaches the integrator capacitors, so the operating point put A and B at the input common mode of 0.5 V whatever the hint, and the common mode then settled toward 0.25 V with a time constant of about 1.6 us. An 80-cycle tone run at tt (signoff sim, schematic) still had A at 0.38 V after 1.24 us, and the earlier DC transfer counted while A was about 20 mV above its settled level, which is the −0.8 to −2.3% FS shift that its second window showed. The benches now start from an .ic at the same levels, which holds A at 0.250 V and B at 0.247 V through the operating point, and A stays within 3 mV of its start over the same run. The settling before the count is 128 cycles in the DC transfer and the tone, and the DC transfer repeats its count at +0.25 V to show that a longer settle does not move it. At the two gain crossings of make crossings that repeat moved the output by 0 counts.

Solver options and the trip point
---------------------------------

The tone deck took about 1.25 s a clock cycle at tt, with about 270 accepted and 110 rejected time points a cycle, and three quarters of the time went to loading the device equations. Two options were tried on 40 cycles of the tone and on trip_sweep, which searches the quantizer's trip point at code 63 and then sweeps 21 decisions across 0.5 mV around it (tt, schematic). chgtol = 1e-13 halved the time points but moved the trip point from 0.050 mV to 0.442 mV, twice the trim step, so it is not used. trtol = 20 cut the Newton iterations by 24% and left the trip point at 0.0498 mV, the same figure that reltol = 1e-5 gives, with no reversal in either sweep. The whole tone deck of the first circuit at tt gave 64.10 dB with trtol = 20 against 63.82 dB with the default, a change of 0.28 dB on the same stimulus and record (tone, schematic). trtol = 20 was then used for every run, and the trip_monotonic row runs trip_sweep in every sign-off run. On the redesigned quantizer, with the extracted preamplifier and latch, the first sign-off run gave 2 reversals (decisions 000000000001001111111) and a trip point of −0.155 mV, while the default trtol gave no reversal and −0.120 mV (trip_sweep, tt, extracted). trtol = 20 was dropped, and every simulation runs at reltol = 1e-4 with the default trtol.

Calibration short sized on the midpoint voltage
-----------------------------------------------

The calibration short now sits across the midpoints of the two input resistors. A short sized to leave 0.5 mV between the midpoints (about 52 Ohm) leaves about twice that at the modulator input, because the loop sees the midpoints through half of Rin while a normal input drives all of Rin and the 1 kOhm source, a ratio of 2.04. About 45 um of switch would have left roughly 1 mV. The switch is 200 um of low-threshold NMOS at l = 0.15, about 19 Ohm at ss, 70 C and 1.26 V, and the cal_short bench holds the input-referred residual to 0.5 mV. It gives 0.175 to 0.321 mV over tt, ss and ff at 0, 27 and 70 C (cal_short, schematic). The PMOS half of the old short was removed, because at 0.37 V it has under 0.4 V of gate drive and only added capacitance.

Residual printed after a failed probe
-------------------------------------

The first cal_short deck still printed a residual when the midpoint nets were missing, because a failed let or meas leaves ngspice running with earlier values. Each measured value now starts at a sentinel of 1e3, and nothing is printed unless every value was measured and found settled.

Gap between p1 and p2 at ss
---------------------------

The gap between p1 and p2 is 0.80 ns at ss, 0 C against the planned 0.3 to 0.6 ns, because gate delays grow by about 2.6 times from ff to cold ss. It costs no row. At ss the DAC1 packet is delivered to 0.99992 of Cd1·(V_L + V_A) and the dump settles 1.76 ns after the deadline inside a 1.99 ns window, the packet memory is 38 ppm and the mismatch between sides −101 ppm (cap_dac, ss, schematic). Its only effect is a shorter charge window. A cap_dac run at ss with p1 lengthened by 0.2 ns raised the packet from 133.66 to 136.95 fC, so the extra gap is worth about 2.5% of gain at ss, which the measured gain at ss includes. At the crossings the gap lies between 0.32 and 0.78 ns. A gap set by gate delays cannot stay inside 0.3 to 0.6 ns over the corners. Only about a third of the difference in p1 width between ss and ff comes from the gap, and most from p2 falling later (2.62 ns against 1.41 ns after the deadline), so a poly-resistor delay for the gap would do little for the charge window, and the clock generator is left as it is.

Latch dummies left in the extraction
------------------------------------

The first drawn latch had dummy devices with their gates on vdd and both sides on the pair's internal node. LVS kept them as extra devices, because only a dummy with gate, source and drain on one net is dropped. Every dummy now sits wholly on the end net of its island.

Strobe coupling in the drawn latch
----------------------------------

A stub of outp crossed the strobe_b track, which gave outp 2.26 fF to strobe_b against 0.37 fF on outn, and the extracted latch decided a 50 mV input with the wrong sign. strobe_b now runs beyond the pair's tracks, and the spans of outp and outn are mirrored.

Output wiring of the drawn latch
--------------------------------

Supply shields and neighbouring pair tracks put about 17 fF of wiring on each StrongARM output and doubled the decision time. The shields were removed, empty tracks separate the pair, and the two SR halves sit on either side of the core, which brings each output to about 10 fF. The SR devices (PMOS 1 to 4 um, NMOS 0.42 to 0.84 um) were enlarged for the drawn wiring, because bit otherwise settled after the dump window opened at ss once the strobe moved later.

Latch offset in the drawn layout
--------------------------------

The extracted latch has a systematic offset of some tenths of a millivolt up to about 2 mV at its own input, so its own row could not resolve 0.5 mV there. The row on the latch alone drives 2 mV after an opposite 250 mV decision, which is less than the 2.6 to 3.8 mV that 0.5 mV at the quantizer input becomes at the latch by the strobe at ss (quantizer_recovery, ss, schematic). Referred to the quantizer input through the preamplifier, the latch offset is part of the before-trim offset that the trim removes.

Trim DAC bench traps
--------------------

The deck on the trim DAC alone crashed ngspice with "corrupted size vs. prev_size", because a reading vector had the same name as a circuit node and an indexed write went into the one-element node vector. The reading vectors now have names of their own. ngspice also took ``$readings[1,127]`` as an index into a variable's word list rather than a slice of the vector, which ``{$readings}[1,127]`` avoids. Its missing-reading check first required only a result below the flag value, and a garbled reading passed, so it now requires exactly the flag value.

Wire estimates left in a drawn schematic
----------------------------------------

signoff extract matched the drawn trim DAC while its schematic still carried two estimated wire capacitors, but the whole sign-off run refused them in LVS as ideal elements, which also hid the planted layout fault. A drawn block's schematic keeps no wire estimate, because the extraction supplies the wiring.

Comparator noise at the strobe
------------------------------

The preamplifier is reset every cycle, so the loop sees the noise that builds up from the release of the reset to the strobe, plus the stage-2 and latch noise divided by the gain reached at the strobe. The comparator_noise bench estimates it from .noise spectra weighted by the response that a transient of the real clock measures over that window, because ngspice devices are silent in transient. With the first circuit's timing (release near 10 ns after the rising edge of clk, strobe at the start of p2) the window was 4.2 to 6.0 ns, the gain at the strobe only 3.6 to 7.0, and the estimate 142 to 156 uV at B (tt, ss, ff, schematic).

Three designs were run against the 45 uV row, and the row is not met (signoff/pending):

1. Reset from the deadline to the fall of p2, strobe about 1 ns later in p2, stage 1 at 300 uA with the trim unit current scaled with it, and the stage-1 time constant kept above the window. The window grew to 7.5 to 7.7 ns and the gain at the strobe to 6.5 to 9.3. The estimate fell to 89.8, 80.0 and 110.8 uV at tt, ss and ff, with stage 1 at 29 to 31 uV, stage 2 at 40 to 42 uV, the reset switch at 6 to 10 uV and the latch at 62 to 98 uV (comparator_noise, schematic). This design is kept.
2. The same with every StrongARM device four times wider: 60.5 uV at tt (by hand, schematic, not adopted).
3. The same with both the wider StrongARM and a stage-1 time constant of 4.6 ns, shorter than the window: 45.2 uV at tt and 53.2 uV at ff (by hand, schematic, not adopted). Stage 1 rose only from 29 to 32 uV, because the later stages dominate once the stage-1 share is small.

The StrongARM's own noise, about 0.6 to 0.9 mV at its input, dominates. Stage 2 is held near a gain of 4 by its 0.25 V output level, so with a stage-1 time constant at or above the window the total gain at the strobe stays near 8 to 9, and stage 1 and stage 2 alone already come to about 49 uV. Closing the row needs a lower-noise latch together with a stage-1 time constant below the window, or a third gain stage. A fourth design of that kind met the row on its extracted core but is not yet in the netlists (Redesign for the 60 dB row).

Latch integration at ss, 0 C
----------------------------

The bench ends the latch's integration when the common level of the StrongARM outputs reaches the threshold of the cross-coupled NMOS pair. At ss, 0 C that level flattens near 0.64 V, under the 0.67 V threshold, so the first bench found no end. The integration now ends at whichever comes first, the threshold or the peak of the common level.

Noise analysis under KLU
------------------------

ngspice refuses .noise under the klu option that every sign-off run carries, and a .option sparse line after the header has no effect. The noise decks set option sparse inside their control section.

Stage-1 pair length
-------------------

At l = 0.35 the stage-1 pair's output resistance (about 3 kOhm against a 2.2 kOhm load) cost about 40% of the stage gain, so the pair stays at l = 0.7 and grows to 640 um for the 300 uA stage.

Stage-2 output capacitor
------------------------

A capacitor of about 60 fF across the stage-2 outputs cut the stage-2 noise from 44 to 34 uV, but it also lowered the gain at the strobe from 7.6 to 6.8, and the total rose from 101.5 to 106.2 uV (comparator_noise, tt, schematic). It was left out.

Strobe gate and the p2 edges
----------------------------

The delayed strobe is a gate of p2_pre and a delayed copy of p2. With the p2_pre input at the top of its NMOS stack, p2 rose up to 12 ps earlier. That device is now at the bottom of the stack, which keeps the shift at 5 ps or less.

Slow reset release at ss
------------------------

The first reset gate released the preamplifier 0.9 ns after p2 fell at ss, 0 C. Larger driver devices bring it to 0.61 ns, and the release follows the fall of p2 by 0.34, 0.61 and 0.24 ns at tt, ss and ff.

Memory in the drawn trim DAC
----------------------------

With the extracted trim DAC in the quantizer, the 0.5 mV decision after an opposite 50 mV decision came out wrong at ss, 70 C, and at 0 C the SR output did not change at all (quantizer_recovery, ss, extracted latch, preamplifier and trim DAC). The common-centroid array spreads each bit's units over the whole array, so each bit's drain node carries 12 to 274 fF of wiring to its steering switch. The switches were 0.35 um long and ran in weak inversion with their drains on the stage-1 outputs, so a 50 mV decision moved the drain nodes by 10 to 25 mV through the switches' output conductance, with the bits on opposite sides moving in opposite directions. The charge that these nodes returned after the reset release favoured the previous decision. The schematic trim DAC with the extracted drain capacitances to ground gave the same wrong decision, while the same capacitances to pbias alone did not (quantizer_recovery deck at ss, 70 C, run outside signoff with the extracted latch and preamplifier and the schematic trim DAC with those capacitances added). The switches are now 1 um long at the same width. In the same deck the drain nodes then move by about 3 mV, the 0.5 mV decision resolves in 3.16 ns, and bit 6's drain sits at 0.83 V, inside the unit's headroom. Standard-threshold switches at l = 1 um also resolved, but they put the drains 90 mV below vdd, with the unit devices in triode. With the whole quantizer extracted the 0.5 mV decision resolves in 4.32 and 3.34 ns at ss, 0 and 70 C (quantizer_recovery, signoff sim, extracted).

Offset at zero input at ss
--------------------------

With the extracted latch and preamplifier and the schematic trim DAC, the DC transfer at ss read +0.039 of full scale at zero input, 3.91% against the 3% row, while tt and ff read 0 and 0.0078 (dc_transfer, sign-off run, extracted latch and preamplifier). The quantizer's static trip point at ss was −0.07 mV at code 63 (trip_sweep, ss, extracted), so the offset did not come from the trip point. A zero-input copy of the dc_transfer deck at ss, run outside signoff with B recorded at each strobe, showed decisions of both signs over a 0.05 mV band of B near −0.3 mV, so the quantizer had a hysteresis there. The drain nodes of the schematic trim DAC, which carry the unit drains' junctions, kept the charge described in the previous entry, and in an idle pattern near one half that hysteresis moved the bitstream mean. With the longer trim switches and the extracted trim DAC, the same run put every 0 at B below −0.301 mV and every 1 above −0.297 mV, and the DC transfer reads 0, 0 and 0.0078 of full scale at zero input at tt, ss and ff (dc_transfer, signoff sim, extracted latch, preamplifier and trim DAC).

Packets lost after late decisions
---------------------------------

At ss, 0 C a decision that reached the SR latch just before the deadline could leave both dump gates low through the whole window while bit then settled to the new value, so the count held a packet that the DAC never delivered. The master of the deadline latch took q through a transmission gate into two standard inverters with 0.42 um feedback devices. At 1.26 V and 0 C standard devices barely conduct near mid-supply, so m_in lagged q by about 0.3 ns, and a master caught near its switching point stayed there for nanoseconds. Two cross-coupled standard inverters of 1 and 2 um with 10 fF a node took 2.4 ns to grow a 10 mV split to 100 mV, and low-threshold ones 0.17 ns (a deck of the pair alone at ss, 0 C, 1.26 V, run outside signoff). The dump_check bench, which follows slow decisions near the trip point with small ones of either sign, found three wrong windows at ss, 0 C and none at 70 C on that latch (the bench's deck run outside signoff, extracted core). One was a decision of +0.05 mV about the trip point that bit reported as 1 while neither side was dumped, and two dumped the p side for under 80% of the window. The DC transfer at zero input read 0.00% FS with the first clock edge at 0 ns and +3.12% FS with it at 1 ns (dc_transfer at ss, signoff sim, extracted core). dump_p was also taken through one more inverter than dump_n, so after a change to 1 the p side opened about 0.16 ns into the window.

The master is now a cross-coupled low-threshold pair, written while clk is high by low-threshold NMOS stacks from q and qb, and left to regenerate from the deadline on. A buffer on each side keeps the slave and the dump gates off the pair. The dump gates take the buffers directly, and the slave, driven on both sides, only holds bit through the period. The attempts were run on the latch alone at ss, 0 C, with its input swept ±3% about the amplitude whose decision just lands at the deadline (decks run outside signoff, schematic with the drawn wiring of the previous latch as capacitors to ground). Clocked inverters in place of the transmission gates still left the master near mid-supply for over 1 ns. A low-threshold master behind transmission gates resolved late, because the open slave loaded it. A written pair with the dump gates behind the slave dumped both sides while the slave followed late. With the gates on the buffers no window of the sweep was wrong. The first drawn version had 2 um standard write stacks, which needed about 0.7 ns to overpower the pair, and the drawn core sets its SR outputs only 0.7 to 0.8 ns before the deadline at ss, so latch_decision failed at ss. The stacks are now 3 um low-threshold devices, and latch_decision is met at tt, ss and ff (signoff run of signoff/latch.toml).

With the drawn latch, dump_check finds no wrong window at ss, 0 and 70 C, and recovery is 4.10 and 3.04 ns (signoff sim at ss, extracted core). The same sweep of the drawn latch alone still finds partial dumps, and one dump of both sides, in 6 of its 48 windows, all where q crosses half the supply within a few picoseconds of the instant that leaves the pair balanced (latch alone at ss, 0 C, extracted, outside signoff). That window is the latch's remaining metastability. The previous latch failed over the whole ±3% sweep.

dump_check also finds no wrong window at any of the six crossings of make crossings (dump_check alone at each crossing, signoff sim, extracted core). cap_dac and quantizer_recovery were rerun at the crossings on the new latch, and the Crossings entry gives their figures. The clean-clone sign-off run gives dc_offset 0.00, 0.00 and 0.78% FS at tt, ss and ff from both starts, and latch_decision 1.99, 4.58 and 1.23 ns. The modulator draws 515.1 uA against 510.8 uA before. The model's SNDR with noise over five seeds at each corner's own comparator noise is unchanged by the new latch (benches/model_scan.py --part design on the sndr parameter sets of each tree, model):

.. list-table::
   :header-rows: 1

   * - Latch
     - tt
     - ss
     - ff
   * - previous (sndr bench of the previous tree, signoff sim)
     - 58.41 (57.73 to 59.05)
     - 57.31 (56.95 to 57.79)
     - 56.22 (55.72 to 56.90)
   * - present (clean-clone sign-off run)
     - 58.42 (57.69 to 59.03)
     - 57.30 (57.17 to 57.51)
     - 56.23 (55.39 to 57.27)

The sndr bench's own seed moved from 57.75, 57.17 and 56.90 dB to 59.03, 57.18 and 55.39 dB, and the transistor tone at tt from 63.20 to 68.41 dB. Single records scatter by several dB (Model against the transistor tone), so neither move is read as a change of the design.

Clock high time and the deadline
--------------------------------

A deck of the extracted preamplifier, trim DAC and latch at ss, 1.26 V, 0 C, trim 64, with clk driven through a sky130_fd_sc_hd__clkbuf_4, whose slower rising edge left clk high for 7.705 ns, resolved four 0.5 mV decisions after opposite 50 mV ones wrongly (outside signoff). q and qb set 0.41 ns before the falling edge, inside the deadline latch's 0.4 ns, and the latch kept the previous bit. The same deck with the benches' 50% clock through 50 Ohm resolved all four, as did the previous latch with the buffered clock. quantizer_recovery judges q and qb at the falling edge rather than bit, so it cannot show a decision that the latch discards. The documents gave the clock's frequency and levels but no high time. The datasheet now gives the high time that the benches use, half the period, and says that a shorter one can lose the recovery row at ss, 0 C.

Sign-off run time
-----------------

With the latch, preamplifier and trim DAC extracted, .ci/run on a clean clone took 5174 s of wall time and 430 CPU-minutes on 8 cores, against aims of 30 minutes and 150 CPU-minutes, and neither aim is met. The tone deck starts first and is the critical path at 4923 s. The 119 simulations of the main configuration add up to 444 minutes: the 90 calibration samples 184, the nine DC-transfer levels 156 and the tone 82, with every other bench under 10. The tone and the DC transfer are single transient runs of 2176 and 384 to 640 clock cycles, so only a shorter record or a faster deck shortens them. The tolerance and option trials that would make the deck faster are in the entry on solver options above, and each of them moved the trip point or the trip search.

With the model, the calibration logic and its flow added, the clean-clone run of .ci/run took 4153 s from its start to the end of the main configuration, where make stopped on the one failed row (model_gap). The tone deck was still the critical path at 3644 s. The 90 calibration samples now each also run the model with the logic, and they started last at 3112 s. The flow adds about 4 minutes before signoff starts, and the four planted faults took 238 s.

Latch-up spacing in the drawn preamplifier
------------------------------------------

The 20 um stage-1 fingers put the far side of the p-diffusion about 21 um from the tap rail, over the 15 um that Magic's rules allow. An n-tap strip now runs between the two half channels of stage 1.

MIM top-plate landings
----------------------

The via3 landing for a crossed top plate of the stage-1 capacitor sat 0.74 um from capm, and Magic wants 1.34 um from capm to any metal3 other than the plate. The landings moved to 1.8 and 3.1 um above the plates.

Uneven coupling in the preamplifier's switch channel
----------------------------------------------------

The first extraction coupled prst 4.5 fF to s1n but 3.0 fF to s1p, and s1p to outn by 25.2 fF against 23.5 fF for s1n to outp, from neighbouring tracks in the switch channel. Two empty tracks bring these to 3.8 and 3.0 fF and 24.5 and 23.5 fF. The stage-1 outputs carry about 280 fF of extracted wiring each, against the 25 fF that the schematic estimated, which lowers the gain at the strobe by 6 to 9% (preamp_gain, extracted). The stage-1 loads sit between the stage-2 loads, one segment each with dummies at the row ends, rather than as split halves placed ABBA, because splitting each load adds a head resistance of about 220 Ohm.

SNDR projection before the model
--------------------------------

The real-number model will judge SNDR at every corner. Until it exists, the noise at the input of a −6 dBFS tone (177 mV rms) is projected from measured terms, each named with its run. The comparator noise at B is counted one to one at the input, as in the architecture's budget, and the loop was expected to shape it like quantization noise, which would make this an upper figure. The model later showed it to be a lower one (see SNDR on the model).

.. list-table::
   :header-rows: 1

   * - Term (uV rms at the input)
     - tt
     - Worst corner
     - Run
   * - Quantization, distortion and solver error
     - 114 (147)
     - 117 (151)
     - tone at tt on the first circuit, 63.82 dB at reltol 1e-4 (61.60 dB at 1e-5, make tone-tight), scaled at the worst corner by the lowest measured gain, 0.930 against 0.953 (dc_transfer, ss), schematic
   * - Loop filter and source resistors in 500 kHz
     - 77
     - 110
     - loop_noise, .noise of the loop filter (schematic), tt and ss at 70 C
   * - Comparator, sampled at the strobe
     - 83
     - 101
     - comparator_noise, extracted preamplifier and latch, tt and ss at 70 C
   * - DAC1 kT/C
     - 12
     - 13
     - sqrt(kT/Cd1) for 200 fF, referred to the input by 0.5 V over the 0.73 V packet and by the oversampling ratio, by hand
   * - Comparator 1/f in band
     - 5
     - 6
     - comparator_noise, flicker_uv
   * - Total
     - 161, 60.8 dB (186, 59.6 dB)
     - 190, 59.4 dB (212, 58.4 dB)
     -

The figures in brackets take the quantization term from the tone at reltol 1e-5. The last sign-off run gives 63.20 dB at tt with the whole quantizer core extracted (tone, extracted latch, preamplifier and trim DAC), 0.62 dB below the first circuit. Scaled by the same amount, the quantization term moves the projection to 60.5 dB at tt and 59.1 dB at the worst corner with the 1e-4 tone. The worst corner is taken as the ss transistors and passives at 70 C, where the loop gain is lowest and the thermal terms highest. There the projection misses 60 dB by 0.6 dB with the 1e-4 tone and by 1.6 dB with the 1e-5 tone. The quantization term moves the worst corner most. It follows the loop coefficients, which the model will retune, and the loop filter and DAC stay schematic for that reason. The comparator term comes next: at the 45 uV of its row the worst corner would gain about 1.1 dB. Halving R2 at a fixed R2·C2 is worth about 0.75 dB by the architecture's estimate. The DAC2 and tracking-resistor noise is not in the table, because ngspice has no periodic noise analysis.

Tone at a tighter tolerance
---------------------------

make tone-tight ran the first circuit's tone deck at reltol 1e-5 with the default trtol (tone, tt, schematic, 2 h 39 min on one core). It gave 61.60 dB against 63.82 dB at reltol 1e-4 on the same stimulus and record, and the latest decision came 1.24 ns after the strobe with no late decision. The tighter run is 2.2 dB lower, so the 2 dB gap between the first circuit's tone and the time-stepped estimate is not solver error that a tighter tolerance removes. The solver error at 1e-4 may instead have raised the SNDR, or the two bitstreams may have settled into different quantization patterns, which a 2048-cycle record with about 12 noise bins in band scatters by about ±1 dB. One record cannot tell these apart, and the model will be compared with the transistors on the tone deck's exact stimulus. The trip sweep at 1e-5 found the trip point at 0.0498 mV, the same as at 1e-4 with or without trtol = 20.

SNDR on the model
-----------------

The sndr bench runs the real-number model with its noise over 65536 samples, with a −6 dBFS tone of 151 cycles (147.46 kHz) at code 64. Its parameters come from block simulations of the same corner: the schematic loop filter, DAC, clock generator and bias, and the extracted preamplifier, trim DAC and latch. The first runs gave 57.88, 56.85 and 56.83 dB at tt, ss and ff against the 60 dB row (sndr, signoff sim at each corner, model). Each noise source was then run alone against the noiseless record:

.. list-table::
   :header-rows: 1

   * - uV rms at the input
     - tt
     - ss
     - ff
   * - Quantization and distortion (noiseless SQNR)
     - 98 (65.12 dB)
     - 137 (62.20 dB)
     - 137 (62.22 dB)
   * - Comparator, 83.5, 76.6 and 100.7 uV at B
     - 185
     - 172
     - 233
   * - Rin, source and R2
     - 93
     - 107
     - 55
   * - DAC kT/C
     - 22
     - 0
     - 33

The parts are taken in quadrature against the noiseless run, so they interact and are approximate (at ss the kT/C run came out slightly above the noiseless one). The projection above counted the comparator noise one to one at the input and took that as an upper figure. The model shows the opposite. Noise at B reaches the input through the inverse of the input-to-B transfer, which rises toward the band edge, and it also lowers the effective gain of the 1-bit quantizer. 20 uV at B costs 19 uV at the input, 45 uV costs 85 uV, and 83.5 uV costs about 180 uV (sndr scans on the model at tt). The plan's budget does not hold at any corner. The ss corner loses a further 1.5 dB to its slower first integrator (Rin·C1 of 2.54 us against 2.05 us at tt): with the tt values of Rin and C1 in the ss parameter set, the model's SNDR rises from 58.8 to 60.3 dB at 45 uV of comparator noise.

Three retunes of the loop filter and DAC were tried on the model at the measured comparator noise, two seeds each (scans of the sndr bench's parameter sets, run outside signoff):

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss
     - ff
   * - None
     - 57.7, 58.5
     - 56.8
     - 56.5, 56.9
   * - Cd2 ×1.5
     - 58.4
     - 55.9, 57.1
     - 59.3
   * - Cd2 ×2
     - 58.2, 57.7
     - 55.5, 55.8
     - 59.5, 59.7
   * - R2 ×2 with C2 ×0.5
     - not run
     - 55.1, 56.1
     - 59.7, 58.8

None reaches 60 dB at every corner, and each lowers ss, the worst corner. With the comparator at its 45 uV, Cd2 ×1.15 gives 61.1 to 61.4 dB at tt and 60.3 to 60.4 dB at ff but still 58.7 to 59.0 dB at ss. The row therefore needs both a comparator at or below 45 uV and loop coefficients that follow the RC corner, and the loop filter and DAC were left as they are. The sndr row stays open in signoff/pending with these three attempts, and the project row sqnr holds the noiseless model to 60 dB at every corner, so that the loop itself is watched.

Model against the transistor tone
---------------------------------

The tone post runs the model without noise on the tone deck's stimulus and record and gives 63.75 dB against the transistors' 63.20 dB, a gap of 0.55 dB (tone post on the record of the last sign-off run, model at tt). The gap is record scatter that a 2048-cycle record cannot resolve. An earlier packet measurement with a 10 ps step gave the model 66.37 dB on the same stimulus, and the final one moves the DAC1 idle charge by 0.08 fC and the record to 63.75 dB. Starting A at 40 values 37 uV apart gives 61.9 to 63.75 dB, with a mean of 63.2 dB. About 30 uV of white noise at B, near what reltol allows on the 0.247 V node, gives a mean of 63.3 dB. The model's 65536-sample noiseless SQNR at tt is 65.1 to 65.8 dB, as the architecture's time-stepped estimate gave. In the clean-clone sign-off run the same post gave 70.39 dB on the same transistor record, a gap of 7.19 dB, with parameters that differed from the run outside signoff by at most 1% (Rin, C2, the packets and the latch time constant). The project row model_gap (1 dB) stood open in signoff/pending, and it was replaced by model_replay (Replay of the transistor tone). Moving the model testbench's clock generator into a module of its own, with the same timescale and edges, moved the same record from 63.75 to 61.95 dB (tone post outside signoff), so even the order of events at one instant decides it. That change was not kept. A comparison that averages the model over many start states and the transistors over several records would decide the model's accuracy, and the transistor side costs an hour a record. Neither the transistor tone nor the model's tone figure is used in a budget. The budget uses the model's 65536-sample figures.

Model run time
--------------

The first model took 98 s in Icarus for 65536 cycles with a sine and noise, because its tasks were automatic and it drew a Gaussian on every sub-step. Static tasks, one matrix exponential for each kind of segment and one resistor-noise draw for each segment brought it to 13 to 18 s.

Packet measurement
------------------

The operating point charges the first DAC packet fully (245 fC against 149 fC at tt), so the parameter bench measures the second positive cycle and the negative one after it. A 5 ps transient of the quantizer failed with "timestep too small" at the second falling clock edge, so the timing runs stop at 1.45 periods and take the deadline from the first cycle. In the combined loop-filter deck, ``setplot noise2`` named the wrong plot, because plot numbers follow the analyses before it, and the integrated noise is read from the current plot. At ss the undumped DAC1 side gives about 4.5 fC back into A every period, so the fitted charge of the undumped side is −17.9 fF times V_A (+0.46 fF at tt, +7.3 fF at ff). The model takes it as measured. Its cause was later traced to the reference switch (Redesign for the 60 dB row).

Short offset from the loop filter's mismatch
--------------------------------------------

The model's calibration short first passed 0.0039 of the input, ten times what the cal_short row measures, and a ±0.5 V input moved the calibrated code by 12 steps. The mismatch sample also draws the loop filter. With the short closed, the two second halves of Rin differ by about 0.7% in tt sample 1, so they drive 35 nA into the loop whatever the input, at both signs alike. The residual is now taken from the difference of the two signs, which matches cal_short, and the rest is printed as calibration.short_offset_mv (1.78 mV in tt sample 1, run outside signoff with that sample's header). The model now draws each side's values from the sample, so cal_offset contains this offset (Loop filter mismatch in the model).

Calibration logic timing at the slow corner
-------------------------------------------

The first RTL counted, took the distance from half, compared and decided in one clock, and missed setup by 20.2 ns at ss_n40C_1v28, where one flip-flop and a few gates take most of the 15.6 ns period. A first pipelined version still missed by 7 ns. The counters now carry through registers, the distance is taken from the count of zeros when the ones lie below half, so no subtractor is needed, the step timer is an LFSR, and the comparison runs in two registered stages. Each step takes six clocks more than 64 + 4096, and done comes 29,164 clocks after the release of reset (logic_bench and calibration, model with logic). In Icarus 13, ``$isunknown`` returned 1 for known outputs at a few clock edges during reset, which gave a false unknown_outputs of 5. The testbench tests ``(^{trim, cal_short, done}) !== 1'bx`` instead.

Trim steps for the datasheet
----------------------------

A ``print`` of the 128 trip points in batch mode repeats its header about every 60 lines, and ``wrdata`` of a vector made by ``let`` outside an analysis writes no usable scale. The trim_dac deck therefore echoes each code's trip point into trip_points.txt.

Packet run under mismatch
-------------------------

The packet run drives the latch inputs 20 mV apart, as the cap_dac bench does. In the first sign-off run with the model in the calibration bench, the latch of 7 of the 90 mismatch samples decided that split the wrong way, and those samples gave no figure (calibration, clean-clone run of the main configuration). The calibration bench now drives the packet run's latch 100 mV apart. The benches without mismatch keep the 20 mV split. With 100 mV, the model's noiseless tone on the transistors' stimulus and record moved from 63.75 to 66.38 dB, a gap of 3.18 dB against the 1 dB row (tone post on the saved tone record, model at tt), although the packets changed by far less than they resolve. This is the record scatter described above.

Header of the tone post
-----------------------

signoff hands a deck's post script a SIGNOFF_HEADER path in the run folder but writes no file there, so the tone post's first parameter run failed on the missing include (tone, clean-clone run). The post now takes the header from the deck as run, the lines of run.sp ahead of its include of cells.spice, and fails if there are none. The defect is listed in signoff/pending as a tool row.

Supply current with the calibration logic
-----------------------------------------

The first bench put the flow's routed netlist, as instances of the kit's cell SPICE, into the modulator's 3 us converting transient. At tt that run had not finished after signoff's 30 minutes, and a 40 ns transient of the logic alone had not left ngspice's set-up after 105 s with 2.3 GB in use. The logic alone, 497 cells with devices and 6,858 transistors at the time, behaved the same way without a start-up file (still in set-up after 3.5 minutes with 1.2 GB, run outside signoff). ngspice's default reading copies every binned model of the kit's transistor subcircuits into each instance. The hsa compatibility mode, which signoff's start-up file sets for command benches, took the same deck through set-up in under 45 s with 384 MB, and four clock periods in 4.3 minutes in all (run outside signoff). The bench therefore simulates the logic alone over four periods, in its calibrated state with its clock gated, and adds its supply current to that of the modulator's converting transient. The routed netlist is read from the CDL that OpenROAD writes against the kit's cell netlist, and its pins are matched by name to the kit's cell SPICE.

The first run of the logic alone drew 41 uA after calibration (run outside signoff). The reset synchroniser ran on the free-running clock, so the clock tree that the flow built for it (a delay chain and four sky130_fd_sc_hd__clkbuf_16) toggled every period, as did the root buffers in front of the clock gate. The synchroniser now runs on the gated clock. The gate is open while done is low, and done is cleared with the synchroniser by rst_n, so the search starts after the same two edges. After calibration only the clock gate's input toggles, and the logic draws 1.48 uA (supply_current at tt, signoff sim).

Supply current while the search counts
--------------------------------------

The supply row names no operating state, so the supply bench also runs the routed logic while the first step of the search counts, for ten clock periods with dout toggling every period. With the flow's stock clock tree the logic drew 125.4 uA there, and with the modulator's 510.8 uA the sum was 636.2 uA against 600 uA (supply_current at tt, signoff sim). All 107 flip-flops were clocked in every period of the 0.46 ms search, through a tree of nine sky130_fd_sc_hd__clkbuf_16 and six balancing loads that CTS had added, one of them a bufinv_16. The clock tree is now built of clkbuf_4 without balancing loads (CTS_ARGS in the flow configuration). A second clock gate (decision_gate) passes edges to the 54 registers of the distance, the comparison and the decision only in the last four clocks of each step, while one of post[5:2] is set, because those registers never change while a step settles and counts. The clock tree alone brought the logic to 85.4 uA, 3.8 uA inside the row, which the spread of about ±5 uA between periods left too thin. With both changes the logic draws 57.1 uA while the search counts and 1.48 uA after calibration (supply_current at tt, signoff sim), and the search is the same clock for clock (Icarus, the previous and the present RTL side by side over six searches and a reset in mid-search).

Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings of the specification's ranges, outside the sign-off run: slow transistors cold at 1.44 V, fast transistors hot at 1.26 V, and slow transistors with low resistors and capacitors (1.26 V) and fast transistors with high ones (1.44 V), each at 0 and 70 C. It also runs dc_transfer at the two crossings where the charge window and the passives pull the gain furthest apart. The table gives the figures of the latch, preamplifier and trim DAC extracted and the other blocks schematic. The packet, gap, resolution and saturation rows come from cap_dac and quantizer_recovery run alone at each crossing on the present latch (signoff sim of the crossings configuration). The cal_short, trim step and DC gain rows come from the make crossings run on the first drawn latch and were not rerun.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss 1.44 V 0 C high
     - ff 1.26 V 70 C low
     - ss 1.26 V 0 C low
     - ss 1.26 V 70 C low
     - ff 1.44 V 0 C high
     - ff 1.44 V 70 C high
   * - cal_short residual (mV, at most 0.5)
     - 0.144
     - 0.264
     - 0.388
     - 0.425
     - 0.104
     - 0.127
   * - DAC1 packet (fC)
     - 145.4
     - 150.2
     - 132.0
     - 136.7
     - 157.1
     - 154.8
   * - Packet delivered by the window end (at least 0.999)
     - 0.99999
     - 0.99955
     - **0.99774**
     - 0.99851
     - 0.99999
     - 0.99997
   * - Gap between p1 and p2 (ns)
     - 0.49
     - 0.41
     - 0.78
     - 0.60
     - 0.33
     - 0.32
   * - 0.5 mV resolved (ns, at most 6)
     - 2.06
     - **wrong**
     - 3.90
     - 2.88
     - 1.26
     - **wrong**
   * - Saturation margin (mV, at least 0)
     - 244.4
     - 28.0
     - 108.4
     - 120.4
     - 192.0
     - 19.0
   * - Trim step, smallest and largest (mV, 0.1 to 0.3)
     - 0.191, 0.199
     - 0.230, 0.234
     - 0.207, 0.217
     - 0.234, 0.243
     - 0.181, 0.187
     - 0.213, 0.217
   * - DC gain (0.75 to 1.25)
     - not run
     - not run
     - **1.273**
     - not run
     - not run
     - 0.836

Two blocks missed a row at a crossing. The stage-1 pair of the preamplifier came out 1.7 mV out of saturation at ff, 1.44 V, 70 C with high resistors, because the load voltage follows the ratio of the 1.41 um loads to the 0.35 um bias resistor, which the resistor corner moves. The stage-1 loads were shortened from l = 10 to 9.5 um (2.6 to 2.5 kOhm), which leaves 18.9 mV there and does not move the trim step, since the step is 2·Iu/gm1. The DC gain is 1.273 at slow transistors with low resistors and capacitors, because the charge window follows transistor speed while Rin and Cd1 follow the passives, and the DAC1 packet there reaches only 0.99774 of its settled charge by the end of the window, against 0.99821 with the first drawn latch and 0.99975 in the first crossings run with the schematic latch. The present latch's window net carries 5.4 fF of drawn wiring against 3.0 fF, so the dump opens a little later. Both stand in signoff/pending with their figures, for the loop and DAC retune that the model will make.

At the two fast, 70 C crossings the 0.5 mV decision after an opposite 50 mV one now comes out wrong. The stage-2 output has recovered to only about 0.7 mV of the right sign when the early fast strobe fires. The same run on the first drawn latch, with the longer trim switches that came after the table's first run, fails the same way at both crossings, so the miss is not the latch's. It stands in signoff/pending.

Loop filter mismatch in the model
---------------------------------

The model takes the relative mismatch of each side's first and second Rin halves, C1, R2, C2 and the DAC1 and DAC2 packets, measured on the calibration sample's own netlist, since res_high_po and cap_mim_m3_1 carry mismatch in the kit's sample. With the short closed, the model ties the two midpoints through a conductance worked out from the measured residual. The plan expected 0.125 V times the difference of the two halves' mismatch to stay after calibration. With the short closed the midpoints sit near 0.37 V, so the second halves carry about 0.12 V, the same share as in operation, and their mismatch cancels. Only the first halves' mismatch stays, about 0.1225 V times its relative value. The model tests hold a 2% first-half mismatch to −2.45 ± 0.4 mV after calibration and trim a 2% second-half mismatch to under 0.4 mV. With the 1 um halves of the netlists that is about 0.71 mV sigma, and halves 2.85 um wide should bring it to about 0.35 mV by their area (an estimate, not a run). One model calibration run went from 2.54 to 3.38 s.

Packet shared with C1 at the dump
---------------------------------

The model dumped each packet from A's value before the dump into C1 alone. The dumped plate stays on A while its left plate falls, so the packet shares with C1 plus Cd, and the model's DAC1 charge was about 0.5% too large. The replay below showed it as A's common mode 0.64 mV low. The model now divides by C1 plus Cd, and A's common mode matches the transistors' to 2 uV (0.248998 against 0.248996 V).

Replay of the transistor tone
-----------------------------

model_gap compared one noiseless 2048-cycle closed-loop record of the model with one of the transistors. A noiseless 1-bit loop is chaotic and the record leaves about 12 noise bins in band, so each figure was one draw from a spread of several dB. Remeasured parameter sets that differed by about 1e-5 moved the model's 65536-sample sqnr at ff from 63.08 to 62.19 dB. The row compared two random draws, not two models, and could not decide.

The tone deck now writes A, B and the bit at each strobe, and the tone post replays the transistors' bits and input through the model's loop filter and DAC, open loop, from the transistors' A and B at the first counted strobe. A stable passive filter driven by the same bits converges, so the difference of B measures the filter and DAC alone. The project row model_replay holds its in-band rms to 10 uV, and the post prints both noiseless SNDR figures, which gate nothing. The replay's first start state read as 0 V, because numpy 2 formats its floats in a form that Icarus read as zero, and the first figure was 13,880 uV. The plusargs are now plain floats, and the test that replays the model's own record catches this.

On the netlists of this release the replay gives 136.7 uV on a 384-cycle copy of the tone deck and 103.0 uV on a 1024-cycle copy (tone post on copies of the deck run outside signoff, model at tt), against the 10 uV row, which stays open in signoff/pending. A DAC2 packet 5.1% above the measured one brings the 1024-cycle figure to 21.9 uV, a fitted DAC1 alone only to 48.9 uV, and two-parameter fits leave 17.5 to 18.9 uV, so the model's DAC2 packet is the first suspect. Its cause is not traced. The redesigned circuit below gave 65.5 uV on the 384-cycle copy.

Scans of the loop on the model
------------------------------

The loop was scanned on the model before any circuit changed, with make scan (benches/model_scan.py) on the sndr bench's parameter sets of the first drawn quantizer at tt, ss and ff (signoff sim of sndr at each corner, model). Each figure is the mean of seeds 1 to 5, with the range in brackets, in dB.

.. list-table::
   :header-rows: 1

   * - Comparator noise at B
     - (a) as it was, tt
     - ss
     - ff
     - (b) packet ratio held, ss
     - ff
     - (c) (b) at half the impedance, tt
     - ss
     - ff
   * - none (sqnr)
     - 65.22
     - 61.86
     - 63.08
     - 64.05
     - 65.06
     - 65.00
     - 64.54
     - 64.69
   * - 35 uV
     - 61.74 (61.51 to 62.14)
     - 59.70 (58.93 to 60.49)
     - 60.49 (60.03 to 60.81)
     - 60.41 (60.29 to 60.60)
     - 61.77 (61.48 to 62.13)
     - 62.38 (61.81 to 63.09)
     - 61.11 (60.73 to 61.56)
     - 62.23 (61.70 to 62.75)
   * - 40 uV
     - 61.02 (60.71 to 61.33)
     - 59.53 (59.16 to 60.17)
     - 59.97 (59.40 to 60.50)
     - 59.96 (59.67 to 60.30)
     - 61.44 (61.26 to 61.62)
     - 61.85 (61.49 to 62.31)
     - 60.58 (59.99 to 61.07)
     - 62.19 (61.59 to 62.50)
   * - 45 uV
     - 60.66 (60.34 to 60.96)
     - 59.30 (59.15 to 59.59)
     - 59.37 (58.89 to 59.75)
     - 59.64 (59.23 to 60.21)
     - 61.11 (60.99 to 61.28)
     - 61.46 (61.07 to 61.79)
     - 60.22 (59.69 to 60.62)
     - 61.71 (61.16 to 62.39)
   * - 50 uV
     - 60.80 (60.59 to 61.00)
     - 59.11 (58.70 to 59.67)
     - 59.70 (59.44 to 59.96)
     - 59.39 (58.68 to 60.09)
     - 60.89 (60.36 to 61.24)
     - 61.13 (60.85 to 61.45)
     - 59.62 (59.34 to 60.17)
     - 61.43 (60.97 to 62.25)
   * - 55 uV
     - 60.05 (59.47 to 60.31)
     - 58.82 (58.25 to 59.58)
     - 59.21 (58.84 to 59.46)
     - 59.05 (58.67 to 59.72)
     - 60.54 (60.28 to 60.86)
     - 60.69 (60.33 to 61.02)
     - 59.41 (58.61 to 60.05)
     - 61.02 (60.59 to 61.30)

(b) is the same as (a) at tt. With the packet ratio held and the impedance halved, ss stays near 60.2 dB at 45 uV. A coordinate search on (c) over Rin·C1, R2·C2 and the packet ratio, ranked by the worst corner's mean at 45 uV over two seeds, put Rin·C1 at half its value (62.61 dB at the worst corner against 59.88 dB unchanged, and 62.54 and 62.29 dB at 0.6 and 0.4 of it). R2·C2 at 0.85 and 1.2 of its value and the packet ratio at 0.9 and 1.1 of it each lost 0.4 to 1 dB. Built through Rin with both packets doubled, the retuned loop gave 63.14, 62.63 and 62.61 dB at tt, ss and ff at 45 uV, and built through C1 and C2 with R2 doubled and Rin and the packets as in (c), 62.79, 62.24 and 62.39 dB. The second build keeps C1, R2 and C2 at the first circuit's values, so it costs no MIM beyond the larger DAC, and it is the one that the redesign below builds. A third of the first circuit's impedance with the same retune gave 62.46 dB at ss, no better. Most of the gain comes from the faster first integrator, which raises the input-to-B transfer, so noise at B costs less at the input.

Redesign for the 60 dB row
--------------------------

The model scans above and a redesign of the loop filter, DAC, clock generator and quantizer that follows them reached the 60 dB row on the model at every corner. On transistors the redesign misses dc_offset and model_agreement at ss, so none of it is in the netlists, benches or layout of this release. The subsections record it as it was built and run, on the schematic loop filter, DAC, clock generator and bias and the extracted redrawn quantizer, with signoff sim at each corner unless a figure says otherwise.

Undumped DAC1 charge
~~~~~~~~~~~~~~~~~~~~

At ss the undumped DAC1 side gave about 4.5 fC back into A every period, which the parameter fit took up as −17.9 fF times V_A. The cap_dac bench now holds A at 0.20, 0.25 and 0.30 V and splits the undumped side's charge into a fixed part and a part in V_A. On the first circuit it gave −17.6 fC fixed and +52.6 fF·V_A at ss, and −11.6 fC and +47.3 fF·V_A at tt, so the small tt figure was a cancellation. A copy of the cap_dac run at ss showed the cause. p1 fell 8.26 ns after the rising edge of clk, but p1d fell at 8.57 ns and the local p1d_b inverter rose at 9.00 ns, so the PMOS reference switch stayed on 0.74 ns after the right plate had opened. In that gap the left plate, loaded only by the right plate's parasitic, jumped from 0.26 to 0.53 V and lifted the floating right plate from −0.03 to 0.21 V, and after the join the charge on the switch node ran into the plate through Rc1.

The tracking resistor is now tied to vref, and an lvt NMOS charge switch driven by p1d sits at the plate, so the charge stops at the plate. In the clock generator p1d falls first, p1 is a NOR of p1d and its source, and p2 waits for p1. What remains is the plate's junction and wire parasitic, +1.59 fC and +72.5 fF·V_A at tt, +1.89 fC and +80.2 fF·V_A at ss, and +1.39 fC and +65.4 fF·V_A at ff (cap_dac, schematic, final netlists before the C1 retune, which does not enter this bench).

DAC2 tracking DAC1
~~~~~~~~~~~~~~~~~~

DAC2 used to charge fully to a divider on vref while DAC1 charged through its tracking resistor, so the ratio of the packets was 0.02581 at tt, 0.03598 at ss and 0.01955 at ff. A tracking resistor of DAC2's own cannot be built at this ratio. Rc2 would be Rc1·Cd1/Cd2, about 540 kOhm, and at the smallest width its own poly capacitance, about 19 fF, exceeds the 11 fF unit. DAC2's left plate therefore charges from DAC1's left plate through a tie switch on p1d, so both plates reach the same V_L in the same window and each packet splits alike between V_L and its node. Cd1 is 37 units and Cd2 one unit of a 2.18 um MIM, so the MIM's area and perimeter terms scale alike. DAC2 keeps its own reset, dump, ground and join switches.

The ratio is now 0.025067, 0.024624 and 0.025190 at tt, ss and ff, 0.982 and 1.005 of the tt value (cap_dac, schematic), and 0.967 to 1.005 of it at the six crossings (cap_dac alone at each crossing through the crossings configuration, signoff sim). The project row packet_ratio holds it within 5% of 0.02507. One unit is 2.7% of the ratio.

Strobe moved later by the reordered phases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first reordering of p1d, p1 and p2 added two inverters and heavier loads, and moved p2 and the strobe 0.42, 0.73 and 0.28 ns later at tt, ss and ff. The model's packet run at ss then failed because the latch did not hold bit 0 after the deadline of its second cycle. The two-inverter delay was removed and the NOR and NAND were widened, which leaves a shift of 0.22, 0.38 and 0.15 ns (cap_dac, schematic). With the redesigned quantizer the model's strobe time is 1.87 ns after the rising edge of clk at tt (sndr, parameter run).

Latch drive in the cap_dac bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the latch inputs 20 mV apart the latch alone decided a reversal after the deadline at ss, which had already broken packet1_memory_ppm at ss on the first circuit. The cap_dac bench now drives them 100 mV apart, as the calibration bench does.

Input resistor widened
~~~~~~~~~~~~~~~~~~~~~~

The input resistor is halved by widening, never by shortening: each half is 2.85 um by 108.5 um, 12.52 kOhm, 25.04 kOhm a side. The calibration short is 400 um of lvt NMOS with its buffer doubled. cal_short gives 0.135 to 0.311 mV over tt, ss and ff at 0, 27 and 70 C, and 0.102 to 0.407 mV at the crossings (cal_short, schematic), against the 0.5 mV row.

Retuned loop
~~~~~~~~~~~~

The circuit is therefore Rin 25 kOhm a side in two widened halves, C1 40 pF, R2 25 kOhm, C2 20 pF, Cd1 37 units (about 402 fF) and Cd2 one unit (about 10.9 fF), with the tracking resistor halved to 14.5 kOhm and the DAC switches and the p1, p2, p1d and lrst drivers twice as wide. The loop filter and DAC hold about 0.061 mm² of MIM, about what the first circuit held, because the larger DAC is small against C1 and C2. The reference carries 36.5 uA at tt (supply_current, iref_ua).

The retuned circuit gives 62.24, 62.62 and 62.13 dB at tt, ss and ff in the sndr bench's own seed, with a noiseless 64.75, 63.98 and 64.37 dB (sndr, signoff sim at each corner, model with the parameters of the schematic loop filter, DAC, clock generator and bias and the extracted quantizer). Over five seeds at each corner's own comparator noise (36.10, 35.72 and 39.85 uV at B) the model gives 62.85 dB (62.24 to 63.12) at tt, 62.46 dB (62.04 to 62.92) at ss and 62.60 dB (62.13 to 63.22) at ff (benches/model_scan.py --part design on those parameter sets). The worst corner's mean is 2 dB above the 60.5 dB aim, so the trim of C1, C2 and Cd1 that would return R·C to its typical value is not needed. Over the comparator noise range on the same sets:

.. list-table::
   :header-rows: 1

   * - Comparator noise at B
     - tt
     - ss
     - ff
   * - none (sqnr)
     - 64.75
     - 63.98
     - 64.37
   * - 35 uV
     - 63.01 (62.55 to 63.26)
     - 62.41 (61.98 to 62.90)
     - 62.93 (62.42 to 63.50)
   * - 40 uV
     - 63.03 (62.46 to 63.42)
     - 62.36 (62.10 to 62.54)
     - 62.71 (62.12 to 63.23)
   * - 45 uV
     - 62.55 (62.19 to 62.77)
     - 62.05 (61.43 to 62.62)
     - 62.42 (61.82 to 63.09)
   * - 50 uV
     - 62.44 (62.32 to 62.67)
     - 62.00 (60.93 to 62.45)
     - 62.40 (62.13 to 62.65)
   * - 55 uV
     - 62.25 (62.14 to 62.38)
     - 61.28 (60.46 to 62.30)
     - 62.17 (62.01 to 62.61)

With the redesign in the netlists, the project row sqnr would rise from 60 to 63 dB at every corner.

Quieter quantizer
~~~~~~~~~~~~~~~~~

The comparator row was met by a shorter stage-1 time constant together with a much wider StrongARM. Stage 1's time constant capacitor halves went from 23 to 12 um, which gives 4.8, 5.7 and 3.9 ns at tt, ss and ff on the extracted core, chosen on the extracted total (10 um halves gave 36.7 and 41.1 uV at tt and ff, 14 um 37.3 and 40.6 uV). The StrongARM pair and both cross pairs are twelve times wider, the tail four times, behind a three-stage strobe driver, the stage-1 pair is 960 um against 640 um, and a crossed 6 um MIM pair band-limits the stage-2 outputs. The trim step stayed within 5% of 0.2 mV, so the trim units were not changed. The design attempts, totals in uV at B on the schematic:

.. list-table::
   :header-rows: 1

   * - Design
     - tt
     - ss
     - ff
   * - time constant capacitor 14 um, StrongARM 4 times wider
     - 49.1
     - not run
     - 60.0
   * - 10 um, StrongARM 8 times wider
     - 44.0
     - not run
     - 53.0
   * - the same with the stage-1 pair twice as wide
     - 41.1
     - not run
     - 49.1
   * - the same with the stage-2 capacitor
     - not run
     - not run
     - 46.4
   * - StrongARM 16 times wider in every device
     - 37.0
     - 35.3
     - 42.8
   * - StrongARM 16 times wider, tail 4 times, strobe chain
     - 36.2
     - 35.7
     - 40.6
   * - stage-1 pair 1.5 times wider, StrongARM 8, 12 and 16 times
     - not run
     - not run
     - 44.6, 42.7 and 41.8

The sixteen-times StrongARM with its full tail drew 567 uA in the supply bench on the schematic, so the twelve-times StrongARM with a four-times tail was drawn. On the extracted core the total is 36.35, 36.26 and 39.98 uV at tt, ss and ff (comparator_noise, signoff sim), with stage 1 at 30.0, 29.2 and 32.8 uV, stage 2 at 16.9, 18.0 and 18.2 uV, the reset switch at 3.3, 4.6 and 2.4 uV and the latch at 11.2, 10.7 and 13.6 uV, and a gain at the strobe of 11.1, 8.7 and 12.2. The schematic gives 37.4, 36.9 and 41.9 uV. The 35 uV stretch row is missed at every corner. The latch draws 74.0 uA of the supply at tt (supply_current, latch_ua), against 19.7 uA before.

Noise bench memory
~~~~~~~~~~~~~~~~~~

The two held-input runs of the comparator_noise bench differed in their previous decision, so the latch's memory leaked into the gain curve that weights the noise. Both runs now hold the same sign until inside the reset before the measured release, and the bench refuses a split that falls outside the reset. The first drawn quantizer gives 83.9, 77.5 and 101.7 uV with the new bench, against 83.5, 76.6 and 100.7 uV before, so the improvement above is not the bench's.

Drawn latch for the wider StrongARM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extraction of the redrawn latch decided a 2 mV input the same way at every corner. strobe_b ran along the core in the NMOS channel nearer outn (1.79 fF) than outp (1.08 fF). It now runs on the PMOS track nearest the row, and each reset gate rises beside its own island (1.37 and 1.27 fF). clk, which crosses the core to the new strobe gate, first ran along the NMOS channel next to outp and put 5.2 fF on outp against 1.6 fF on outn. It now has its own PMOS track (1.05 and 1.05 fF). outp and outn first lay on tracks far apart, which coupled the core-wide nets unevenly, and q lay beside outn, which slowed the decision. They now lie on neighbouring tracks with qb beside outn and q beside outp, so the SR output that rises with the winning output helps it. The SR latch, whose q and qb cross a core about twice as wide, was slow at ss and now has two PMOS stacks and 1.68 um pull-downs.

Recovery with the wider StrongARM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted quantizer missed the recovery row at ss, 70 C: 0.5 mV after an opposite 50 mV decision came out wrong. The StrongARM reset at the fall of the strobe, after the preamplifier had been released, and the twelve-times pair kicked the stage-2 outputs with the previous decision. The first strobe stage is now a NAND of strobe and clk, so the StrongARM resets at the deadline, inside the preamplifier's reset. recovery is 4.05 ns at 0 C and 3.15 ns at 70 C, with 125.6 and 139.7 mV of saturation margin (quantizer_recovery at ss, extracted, with the retuned loop filter and DAC).

Crossings of the redesign
~~~~~~~~~~~~~~~~~~~~~~~~~

The cap_dac and cal_short benches were run alone at the six crossings on the tracking, half-impedance DAC (a crossings configuration made by benches/crossings.py, signoff sim, schematic). The packet ratio stays within 0.967 to 1.005 of its tt value and the cal_short residual within 0.102 to 0.407 mV. The DAC1 packet reaches 0.99761 and 0.99855 of its settled charge by the end of the window at slow transistors with low resistors and capacitors, 1.26 V, at 0 and 70 C, against the project row's 0.999, and at least 0.99957 at the other crossings. That finding stays in signoff/pending. The quantizer benches and dc_transfer were not rerun at the crossings on the redesigned quantizer and loop.

Offset at ss
~~~~~~~~~~~~

At ss the redesign's dc_transfer gave −0.4688, +0.0469 and +0.5312 at −0.25, 0 and +0.25 V, an offset of 4.69% FS against the 3% row, and the model −0.5234, 0.0000 and +0.5234, a difference of 5.47% FS against the 2.5% row (dc_transfer at ss). tt and ff met every dc row. At zero input the bitstream settled into a 01110 pattern for its first 50 cycles before it fell into 1010. The same zero-input run with the clock's high time 1 ns longer, so that the deadline came 1 ns later, gave 0.0000 and a 1010 pattern (copy of the level run, outside signoff). Each half of the redesign alone shifted the ss transfer the same way: the new quantizer with the first loop filter and DAC gave an offset of 2.34% FS and a model difference of 3.13% FS, and the new loop filter and DAC with the first quantizer a model difference of 3.91% FS. Both move the StrongARM's evaluation later against the deadline at ss, the reordered phases by 0.38 ns and the strobe gate by the NAND with clk. A decision after an opposite one, with a few microvolts at B, takes about the recovery time of 4.05 ns for 0.5 mV plus several latch time constants, and at ss that reaches the deadline, so late decisions are the likely cause. The model does not see them, because its latch timing comes from a decision from rest. A copy of the zero-input run with the delay resistor ahead of the strobe at a third of its length (15 um against 45 um) gave 0.0078, one count (outside signoff). The next step is that earlier strobe, with the comparator noise, recovery and the DC rows rerun at every corner, and a latch timing in the model that starts from an opposite decision.
