Design notes
============

Each design failure met on the way is kept here with its cause and its fix. The figures come from block benches on the schematic at the typical corner unless a corner is named.

Current sources (tw_isrc)
-------------------------

Sink dumped to vdd
   During restart the sink's internal node rose to 2.26 V and its charge went into vint at release, a +3.8 mV release offset. The sink now dumps into an NMOS follower held near vinit.

Dump follower biased from the cascode line
   With its gate on the cascode bias (0.94 V) the dump sat at 0.22 V, the sink cascodes fell into triode, and their channel charge pulled vint down 3.4 mV within 2 ns of release. The follower has its own bias of about 1.1 V (a 0.1 uA leg into a long diode), so the dump sits at 0.42 V and the offset is under 1 mV.

NMOS cascode bias too low
   At 0.81 V the mirror drains sat at 0.15 V and I changed by 0.9% over the output range. The bias was raised to 0.94 V, giving 0.067%.

Output range at ff_hot
   With 2u/2u cascodes the sink changed by 0.106% over vint at ff_hot. 3u/3u cascodes give 0.069% (0.041% at tt).

Schmitt trigger and follower (tw_schmitt, tw_follower)
------------------------------------------------------

Comparator delay
   The first cut, with 2u/4u devices in the mirror load and second stage, took 114 ns at vL, dominated by the recovery of the first stage's output from the rail. 1.3u/2.6u devices give 82 ns.

Follower phase margin
   The first cut had 49 degrees at 2 pF with a 5 kohm nulling resistor. A 3 uA tail, a 15 uA second stage and 25 kohm give 78 degrees.

Calibration bridge (tw_bridge)
------------------------------

Hold droop through a drifting Cs
   A frozen Cs drifted to a rail through a 0.45 um precharge switch, and the share switch's PMOS then leaked at zero Vgs, 9.4 pA at ff_hot. Every Cs switch now has L = 1 um, so Cs drifts only a few hundred mV in 1.3 ms, and the droop is 1.9 pA.

Hold reset leaking through its tap
   With the divider off, the tap sat near a rail and a reset-switch device had zero Vgs. The divider is switched at its bottom, so the tap rises to vdd when off, and the reset switch is a single NMOS whose junction leaks about 0.02 pA.

Whole circuit
-------------

Operating point of the closed loop
   The full operating point of the whole circuit with the sequencer in reset was singular (floating Cs behind open switches and the bistable Schmitt trigger), and gmin and source stepping failed. The whole-circuit benches ramp their supplies from 0 V over 0.5 us, as at power-up, so the run starts from a trivial operating point.

Double clock edges into the sequencer
   The sequencer's windows came out 19 to 21 clock cycles long instead of 32 in the whole circuit, while it counted correctly alone. The adc_bridge read its input as unknown between in_low and in_high, and wherever a time point fell inside that band, a clock edge reached the sequencer as 0 to x and x to 1, two rising edges. The bridges now have one threshold at half of vddd.

Comparator kickback into vint
   The rising slopes of the whole circuit bowed by 0.085% of the swing against 0.015% for the falling ones. When the mirror side of the comparator's input pair turned off at vL, the tail current drove stage1 and the tail up to about 2.6 V, the vint-side device went into deep triode, and about 130 fC of channel charge came out of vint in the 300 ns after the trip. An NMOS diode now clamps stage1 near 1.3 V, so the input device stays saturated. A second kick of about 60 fC at vH came from the input devices' gate-to-bulk capacitance with their bulks on the tail, which drops 1.1 to 1.5 V at that trip, so the bulks moved to vdd. The pair went from 20u/1u to 6u/1u, and the mirror and second-stage devices to 2.4u/1.2u to keep the delay at vL near 80 ns. The kick is now 3 to 4 fC at either trip.

src following vint
   The steering PMOS, its gate driven to 0 V, was in saturation for low vint but entered triode above about 1.4 V, and src then followed vint. Its capacitance took current from 2I in the upper part of each rising slope only. The steering gates now swing between an on level and the src level, set by a replica of the steering device in a resistor string, so the devices stay saturated and src moves by 2 to 4 mV over a slope at every corner.

Cost of a whole-circuit run
   One calib_fast run at tt took 318 s of CPU for 74,591 accepted time points and 229,096 Newton iterations, and 62% of the points after lock lay within 10 ns after a clock edge. Two things cut the step at every edge. The pulse source set a permanent breakpoint at each end of each 2 ns ramp, after which ngspice cuts the step to a tenth of the shorter of the last step and the next interval. A 5 fF capacitor on the clock node added about 14 points to every edge through its truncation error (measured on the clock network alone, 32 cycles). The clock is now an XSPICE square source, whose edges are temporary breakpoints that cut only the integration order, and its node has no capacitor, because the sequencer in Icarus draws nothing from it. The source resistance of 1 kohm and the 2 ns edges stay. With a largest step of 50 ns in place of 20 ns, the same run takes 31,908 points, 133,348 iterations and 207 s, with every figure unchanged within 0.002% (period) and 0.0005% of swing (slope). About half of the remaining points lie within 3 ns of each comparator transition, where the steps fall to 10 to 50 ps, and neither trtol nor the Newton iteration limit changes them.

Time step too small at ibias
   The whole circuit stopped with "timestep too small, trouble with node ibias" early in the supply ramp at some corners, the bias current being forced into an unpowered master. A 0.2 pF cmim on ibias in tw_isrc and a bias current that arrives after the supply in the benches cure it.

Sequencer never reset in the 100 us range
   In the slow range the sequencer's outputs stayed at 0 for the whole run, and the hold was never reset. The reset input was low from time 0, which gives Icarus no falling edge, and it was released after 1 us, before the first clock edge at 1.56 us, so no flop ever took its reset branch. The benches now hold reset for four clock cycles, so the flops see clock edges in reset.
