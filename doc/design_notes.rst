Design notes
============

Each entry is a failure met while the first circuit was built, with its cause and the fix that is now in the netlists. Figures come from schematic simulations with signoff sim unless an entry says otherwise.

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

bit settled 0.35 to 0.47 ns after the deadline at ss, after the dump window had opened, which risked a glitch on the wrong side's dump. The slave now opens directly on clk through its PMOS half, dump_n is taken from the slave's internal node, and bit has its own buffer.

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
