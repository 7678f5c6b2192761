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

Idle sink legs in the 100 us range
   The cascodes of the nine range legs of the I sink (MN402 to MN410) stayed on vnc while their mirrors were off, so the nodes between them floated about a threshold below vnc (0.70 V at tt, 3.0 V, 125 C). Whenever vint fell below that level they discharged into it, and they charged again from it as vint rose, so charge moved to and from the 6 pF over the lowest quarter volt of every slope. Hot and at 3.0 V, where vL is lowest, that band reaches into the central 90%, and calib_slow at tt, 3.0 V, 125 C gave slope errors of up to 0.074%. The static sweep of core_slope cannot see charge moved by the ramp. The cascodes of the range legs now have a gate line of their own (vncf), joined to vnc by a transmission gate in the 10 us range and tied to vss by an NMOS in the 100 us range, so an idle leg is off at both devices. Free-running at a fixed hold on the schematic cells (a deck outside the project), the worst slope fell from 0.060% to 0.012% at tt, 3.0 V, 125 C and from 0.064% to 0.015% at ff, 3.0 V, 125 C, bcs, 1.1 uA, and the 10 us range kept its period and slopes to four digits. The idle source legs need no such switch, because src stays at least 0.14 V below their floating nodes px2 to px10, which moved by under 1 mV in the same runs. The model, whose ramp comes from a block run of the extracted core, had shown the same fault without its cause being found: its 100 us INL at the four ff, 3.0 V, 125 C crossings fell from 0.30 to 0.41 LSB (make crossings on 4d617e9) to 0.05 to 0.10 LSB (make crossings on 3c616a9).

Schmitt trigger and follower (tw_schmitt, tw_follower)
------------------------------------------------------

Comparator delay
   The first cut, with 2u/4u devices in the mirror load and second stage, took 114 ns at vL, dominated by the recovery of the first stage's output from the rail. 1.3u/2.6u devices give 82 ns.

Comparator offset under mismatch
   With 30 mismatch samples at tt the delay at vL had a sigma of 20.3 ns (34.6 to 121.5 ns), so the 80 +- 40 ns bound failed at 3 sigma. Enlarging only the 2.4u/1.2u NMOS load mirror four times cut the sigma to 11.5 ns, so most of the offset came from the mirror. In strong inversion the mirror's share of the offset falls with its length, so it became 1.6u/6.4u. The input pair went from 6u/1u to 12u/1u. A pair enlarged in both W and L (12u/2u) raised the delay at vL to 96.7 ns, because its capacitance grew with no gain in gm. The sigma is now 6.2 ns (69.1 to 91.2 ns) and the nominal delay at vL 80.0 ns at tt. The charge that schmitt_delay integrates into vint over 0.4 us at each trip rose from 3 to 4 fC to 5 to 8 fC. About a third of it is the ramp's steady current through the pair's gate capacitance, and the charge added at the trip itself is 3.1 fC at vL and 5.3 fC at vH (0.9 uV on 6 pF).

Phase margin of the class-A follower
   The first cut had 49 degrees at 2 pF with a 5 kohm nulling resistor. A 3 uA tail, a 15 uA second stage and 25 kohm gave 78 degrees. That cell was replaced by the class-AB follower below.

Follower bias over temperature
   Fed from nb, the tail current is constant and the weak-inversion pair's gm falls as 1/T, so the unity-gain frequency at 2 pF moved from 23 MHz (ss, 3.6 V, -40 C, wcs, 1.1 uA) to 9.6 MHz (ff, 3.0 V, 125 C, wcs, 0.9 uA). One Widlar stage from nb gives a current that rises with temperature, but its log term falls as that current rises, and the lag on the fast ramp still moved by +18% and -12% between 27 C and the ends of the range at tt. Two cascaded stages (ratio 8 each) leave +8% and -4%. The rest of the spread (5.7 to 8.3 ns over the corners and crossings) follows the passives, because gm follows 1/R and the lag the Miller capacitors, and the kit's wcs and bcs corners move both the same way.

Nulling resistor at light load
   With 83 kohm in series with the Miller capacitors the phase margin at the first crossing was at least 65 degrees, but at 0.2 pF the loop gain stayed within 2 dB of unity from 20 to 100 MHz above the zero, so the gain margin was about 6 dB and the closed loop peaked by 2 dB. 68 and 94 kohm, each with 14 fF across it, keep a gain margin of at least 10.1 dB at 0.2 pF at the corners and the crossings of the lag figures (9.5 dB at ss, 3.6 V, -40 C, bcs, 1.1 uA) and a phase margin of at least 65 degrees at 2 pF.

Output pole with small Miller capacitors
   With 0.24 pF of Miller capacitance against about 0.1 pF on the two output gates, the output pole fell to about half of gm2/CL, and the phase margin at 2 pF was 51 to 57 degrees at the hot corners. A larger PMOS mirror (M23, M24 at 24u/2u instead of 8u/2u) puts its pole under the unity-gain frequency, above which the mirror's half of the signal is attenuated. The low-frequency gain and the lag are unchanged, and with the nulling resistors above the margin is 65 degrees or more.

Mirror doublet and settling
   A still slower mirror (40u/2u, or 32u/4u) gave 63 to 70 degrees with the sampling switch and its 2 pF on the output, but its doublet left a slow tail, and settling near vH took 221 to 244 ns at ff, 3.0 V, 125 C, wcs, 0.9 uA. The 24u/2u mirror with the larger nulling resistors settles in 166 and 187 ns there.

Kick on the two output gates
   With equal Miller capacitors the 2 pF connection moved the PMOS gate (about 70 fF to vdd) less than the NMOS gate (about 40 fF), and the floating pair took up the difference over about 60 ns. The capacitors are now in the ratio of the gate loads (128 and 93 fF), with the nulling resistors in the inverse ratio.

Output device length
   Output devices of 0.7 to 1 um, tried against the drain-voltage dependence of the quiescent current, lost 10 to 20 degrees of phase margin through their gate capacitance. They are 0.45 um, so the quiescent current follows the output level, and idd at tt is 24.9 to 29.6 uA from 15% to 60% of vdd.

Class-AB stack replicas
   Stack diodes of half a unit and a twenty-fourth of the output devices (0.75 um wide for the NMOS) gave 2.5 times the designed quiescent current and, estimated from the kit's mismatch coefficients, about 30% sigma. Each stack now carries one unit through one finger of its output device (M11, M15), so the ratio is ten. 30 mismatch samples at tt give idd 27.0 uA mean and 2.4 uA sigma at 37.5% of vdd, and 35.0 uA at most at 60%.

Input pair and the kick into vint
   A 40u/1u pair raised the kick into vint to 4.6 mV near vH at tt. A 20u/0.5u pair stays in weak inversion with a quarter of the gate area, and the kick is 0.6 mV near vL and 1.4 mV near vH (1.4 and 3.6 mV with the class-A follower).

Cascoded Miller compensation
   Miller capacitors into the fold nodes were unstable at 2 pF, because at one unit of current the cascodes are too weak to serve as the current buffer.

Calibration bridge (tw_bridge)
------------------------------

Hold droop through a drifting Cs
   A frozen Cs drifted to a rail through a 0.45 um precharge switch, and the share switch's PMOS then leaked at zero Vgs, 9.4 pA at ff_hot. Every Cs switch now has L = 1 um, so Cs drifts only a few hundred mV in 1.3 ms, and the droop is 1.9 pA.

Hold reset leaking through its tap
   With the divider off, the tap sat near a rail and a reset-switch device had zero Vgs. The divider is switched at its bottom, so the tap rises to vdd when off, and the reset switch is a single NMOS whose junction leaks about 0.02 pA.

Layout of tw_core
-----------------

pSD spacing at the guard rings
   With only the top gate contact drawn, the generator's guard ring sat 0.22 um from the gate and failed pSD.i and pSD.j (0.3 and 0.4 um). Both gate contacts are now drawn, which moves the ring far enough away.

Metal1 area and Via1 enclosure on small devices
   At L = 0.45 um the gate contact's Metal1 is 0.41 x 0.16 um, and at W = 0.3 um the source and drain Metal1 is 0.16 um square. Both are under the 0.09 um2 minimum and cannot enclose a Via1 (M1.d, V1.c, V1.c1). A 0.21 um landing is added at every gate, and devices under 0.5 um wide get their guard ring moved out by 1 um and their via landed on a pad beside the contact.

vint coupled to the restart lines
   The row holding the restart switch sat 115 um below its routing channel, and the switch verticals ran beside vint for 112 um, coupling 28 to 32 fF to rst and rstb. The cap rows now fill that height and the row sits under its channel. vint now sees 2.6 fF to rstb and 1.2 fF to rst. A vss track separates vint from von, and vh from top and csc, in the capacitor channels.

Fine step through the wiring of Cs
   With the Cs plates facing down, cs carried 83 fF and csc 78 fF of wiring against about 28 fF of drawn fine Cs, the fine hold step grew several times, and the calibrated period error at tt rose to 1.06%. The Cs plates now face the bridge switches with their own short spines, cs carries 19.5 fF and csc 10.7 fF, and the error is 0.29%.

Fine step over its budget on the drawn core
   With a 4.1 um fine Cs (about 25 fF) and the 19.6 fF of wiring on cs, the fine hold step at the lock level was 0.566%, 0.626% and 0.511% of the period at tt, ss_cold and ff_hot (model bench, extracted core), over the 0.5% that a frozen hold may cost. The wiring stays, because cs already runs the shortest way to its three switches, so the plate went to 2.5 um (about 9 fF). The model bench at ss_cold then gives 0.403% in the 10 us range and 0.400% in the 100 us range, with lock after 30.5 reference periods.

MIM plates over the kit's size
   The kit's generator stops at 30 um and the DRC deck at 5625 um2 for one MIM, so the 31.5 um integrator plates are drawn as five plates of 28.175 um and the 81.6 um hold as nine plates of 27.2 um, with the same total area.

Untrimmed period of the extracted core
   The untrimmed period at the hold reset level is 3.9% longer on the extracted core than on the schematic (1.070 against 1.029 Tref at tt). Removing extracted capacitances one group at a time puts about 1.4% on the vint wiring and about 2.2% on the wiring of the mirror gates (ng, ngf, pg, pgf, sinkc, 136 to 157 fF each). The loop trims it out.

rppd without EXTBlock
   Magic writes rppd without the EXTBlock layer, so the build adds it to the GDS over each resistor body and its heads. An rppd drawn without its guard ring has no fixed outline, so the ring is kept and tied to vss.

Layout of tw_lsup
-----------------

Drains of the pull-down pair beside those of the loads
   With each pull-down centred under its load, the drain verticals of MN2 and MP2 (both shiftedb) landed 0.195 um apart on one track, and so did those of MN3 and MP3 (shifted), failing M2.b (0.21 um) and V2.b (0.22 um). The drain of an L = 1 um load lies 0.81 um from its centre and that of an L = 0.45 um pull-down 0.415 um. The pull-downs now sit 0.395 um to the left of their loads, so each drain runs in one line with its load's drain, and the script stops if the two drift apart.

Layout of tw_lsdn
-----------------

Rise delay taken at half of vdd
   Taken from in at half of vdd, the rise delay read -0.01 ns at tt and -0.22 ns at ff_hot on the schematic, because the vddd input inverter trips near 0.6 V, early in the 3 ns input edge. The row takes in at half of vddd, which gives 0.95 ns at tt and 0.73 ns at ff_hot on the schematic.

Layout of tw_schmitt
--------------------

Metal2 spacing between the rows
   The nmos row connects up and the pmos row down into one channel, so two verticals of different nets at the same x collide wherever the lower one reaches past the upper one's track (M2.b). The tie strap of the tap-select nmos first dropped into the channel beside the gate of XM16, and the source of XM23 (fastnode) rose past the slow track under the head of XR78. The tie now goes up to the restart channel, and in that channel every net that reaches a transistor lies below the nets that only the string uses.

Delay at vL on the first drawing
   With the pair, the mirror and the stage1 loads spread along the rows and stage1 on a channel track beside stage2, the extracted cell took 118.7 ns at vL at tt and 123.9 ns at ff_hot, against 80.0 ns on the schematic, and the row failed. Removing extracted capacitances net by net put about 40 ns on stage1 (20.8 fF, 4.2 fF of it to stage2, which counts with the second stage's gain) and 20 ns on stage2. Without any wiring the extracted devices give 71.3 ns, because the kit's layout mode drops part of the gate overlap. The loads of stage1 now sit beside the mirror, XM6's drain lies straight over XM8's, stage1 runs on metal3 just over its own short devices, its loads have gate contacts over part of L (the poly heads of two full-length contacts carried 5.1 fF), the stage2 and cmpo verticals of the output inverter no longer run side by side, and every source and drain connects at the end of its strip facing the channel. stage1 carries 10.4 fF and the delay is 92.7 ns at tt (90.8 and 94.9 ns at ss_cold and ff_hot). About 1.5 ns per femtofarad remains, and more than half of the 10.4 fF is the generator's gate poly and drain strips.

One gate contact on the stage1 loads
   Drawing XM26, XM11 and XM12 with the top gate contact only saved another 0.6 fF but failed pSD.j and pSD.j1 at the guard rings, as in tw_core, so both contacts stay.

Simulation time of the resistor bodies
   Magic writes the body of every rppd as a node of its own that connects to nothing but its capacitances (the kit's model already holds the body capacitance at the two ends). With 94 such bodies, each coupled by a few attofarads to head nets, ngspice's default sparse solver spent 37 of the 52 s of one schmitt_delay run at tt in factoring the matrix, against 8 s on the schematic. KLU brings the run back to 9 s with every figure unchanged in the printed digits, and so does a copy of the netlist without the couplings of the bodies to other nets (every figure within 0.1%). A wider pitch with a guard ring for each unit (2.5 and 3.0 um) took 46 s. With the drawn tw_schmitt, calib_fast took 651 s of CPU at tt with the sparse solver and 225 s with KLU, and at ss_cold it did not finish within its 35-minute time-out with the sparse solver, against 375 s with KLU (other runs on the machine in both cases). The whole-circuit benches therefore need KLU (``klu`` in the options of ``signoff/ribtriwave.toml``, with ``.option sparse`` in the one deck that runs .noise, ``benches/model/core_noise.sp``) or time-outs about three times longer. Both lie outside this cell, and the configuration still uses the sparse solver.

Layout of tw_follower
---------------------

Phase margin on the first drawing
   With C3 at the far right of the compensation, gb ran 132 um along its channel and carried 31.1 fF (14.0 fF of it to vss), and the input pair had its drains on the outer strips of its two fingers, which gave foldl and foldr twice the drain area that the kit's model assumes for two fingers. The extracted cell gave 62.3 deg at ff_hot (15% of vdd, 2 pF) against 67.4 deg on the schematic. Removing the extracted capacitances net by net put 7.6 deg on gb, about a quarter of a degree per femtofarad, and 2.7 deg on the fold nodes, while the 29 fF on ga cost 1.3 deg. C3 and C4 now sit between the class-AB control and the output devices, the mirror column stands left of the input stage so that gb crosses no other column, and every fingered device has its sources on the outer strips. gb carries 21.4 fF over 41 um of track and foldl and foldr 8.3 fF each, and the margin is 66.2 deg at ff_hot (67.9 and 68.7 deg at tt and ss_cold). The extracted cell without any of its wiring capacitance gives 69.3 deg at ff_hot, 1.8 deg above the schematic, because its devices are simulated in the kit's layout mode, and without gb's wiring alone it gives 70.4 deg.

Metal5 spacing at the small capacitors
   The 3 um plates of C2 and C4 left 0.15 um between the top plate's tab and the bottom plate's strip on metal5 (M5.b asks 0.21 um), because the strip sits 1.0 um in from the plate's corner. Plates of 3 um and less now take it 0.9 um in, through an optional argument of the capacitor helper that leaves tw_core's drawing unchanged.

Drain and source of the floating pair on one line
   With XM27 and XM28 centred on one x, the drain of one and the source of the other, which swap ga and gb, came down and up on the same vertical into the channel between them, and the layout script stopped at its check of the metal2 verticals. XM28 stands 1.2 um right of XM27.

Loop operating point under KLU
   With ``klu`` in the whole-circuit configuration, follower_loop gave no phase margin at 37.5%, 48.75% and 60% of vdd at tt, on the schematic too. The dynamic gmin stepping of the operating point failed (singular matrix at zb), and the transient operating point that ngspice falls back on ends with the 1e9 H loop-break inductor open, out at vdd, inn at 3 mV and idd at 9.2 uA. The same deck converges with the sparse solver, and with KLU when a 0 V source replaces the inductor. follower_loop and follower_pm therefore set ``.option sparse``. On the extracted cell follower_loop then takes 45 s at tt for both loads.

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
   One calib_fast run at tt took 318 s of CPU for 74,591 accepted time points and 229,096 Newton iterations, and 62% of the points after lock lay within 10 ns after a clock edge. Two things cut the step at every edge. The pulse source set a permanent breakpoint at each end of each 2 ns ramp, after which ngspice cuts the step to a tenth of the shorter of the last step and the next interval. A 5 fF capacitor on the clock node added about 14 points to every edge through its truncation error (measured on the clock network alone, 32 cycles). The clock is now an XSPICE square source, whose edges are temporary breakpoints that cut only the integration order, and its node has no capacitor, because the sequencer in Icarus draws nothing from it. The source resistance of 1 kohm and the 2 ns edges stay. With a largest step of 50 ns in place of 20 ns, the same run takes 31,908 points, 133,348 iterations and 207 s, with every figure unchanged within 0.002% (period) and 0.0005% of swing (slope). About half of the remaining points lie within 3 ns of each comparator transition, where the steps fall to 10 to 50 ps, and neither trtol nor the Newton iteration limit changes them. With the extracted core the run at tt takes 34,354 points and 220 s.

Time step too small at ibias
   The whole circuit stopped with "timestep too small, trouble with node ibias" early in the supply ramp at some corners, the bias current being forced into an unpowered master. A 0.2 pF cmim on ibias in tw_isrc and a bias current that arrives after the supply in the benches cure it.

Sequencer never reset in the 100 us range
   In the slow range the sequencer's outputs stayed at 0 for the whole run, and the hold was never reset. The reset input was low from time 0, which gives Icarus no falling edge, and it was released after 1 us, before the first clock edge at 1.56 us, so no flop ever took its reset branch. The benches now hold reset for four clock cycles, so the flops see clock edges in reset.

Decision latch in the hold step bench
   Under mismatch the operating points of bridge_step failed in 4 to 6 of 30 samples ("timestep too small" at masterb or cmpo), and signoff voids such a run. Starting the latches with .ic covered only the transient and changed nothing. The bench now gives the latches a nodeset, which every operating point uses, and every node 1e14 ohm to ground (rshunt), which adds 16 fA to the hold and 2 uV of droop in 1.3 ms. One sample of 30 (seed 1) still stops at cmpo.

Trim gain from a dc sweep
   A dc sweep of the trim input also solved the bridges' latches at every point, and stopped with "timestep too small" at the fast, cold crossing. bridge_step now takes the trim gain from operating points 10 mV either side of each end of the lock range.

Histogram INL at the vertices
   The integrator's own vertices are sharp: on a calib_fast record of the extracted core at tt, vint turns within 0.7 mV of the intersection of its fitted slopes and gives a histogram INL of 0.14 LSB. The follower output gave 0.87 LSB on the same record, because the follower's closed-loop lag (26 ns at tt, 24 and 29 ns at ss_cold and ff_hot) rounds each vertex by 4.2 mV (1.3 LSB), and the extra dwell lands in the codes beside the partial end codes. The figure depends on where the vertex falls within its code: moving the same record by steps of 1/8 LSB gives 0.35 to 0.99 LSB, so a single run cannot show margin. The difference between the schematic (0.38 LSB) and the extracted core (0.87 LSB) at tt was only such a shift. A capacitor C7 of 25 fF from the steering control to vint now puts a step of about C7*vdd/Cint on vint at each turn, in the direction of the new slope, which cancels most of the rounding through the follower. The release of the restart steps it the same way, so the calibrated window carries the same step. C7 was sized on the worst of eight 1/8-LSB shifts at the three corners (20 fF left 0.43 LSB, 30 fF overcompensated).

C7's step in the 100 us range
   C7 is a fixed charge sized for the 10 us range. In the 100 us range the ramps are ten times slower and the lag costs ten times fewer LSB, so the same step raised the INL of calib_slow at tt from 0.04 to 1.61 LSB. C7's top plate is now driven by a NOR of dumpon and fastb, which equals the steering control in the 10 us range and holds C7 at 0 V in the 100 us range.

A series resistor in place of C7
   A resistor between vint and the integrator's plates also advances the output and scales with the range, but its time constant moves by +20% at ss_cold and -17% at ff_hot with the passives, the opposite way to the follower's lag (-7% and +12%). No single value brought the INL under 0.5 LSB at both ss_cold and ff_hot (3.8 kohm gave 0.58 and 0.61 LSB), so it was dropped.

sinkc coupled into the mirror gates
   On the extracted core the sinkc spine and tracks, which carry the triangle through the sink switch, ran beside pgf (23.9 fF) and ng (10.5 fF), and the 2I and I gates stepped by 2.2 and 1.1 mV at each turn, settling over 150 to 300 ns. A grounded spine and reordered tracks cut the coupling to 3.7 fF and under 1 fF, and the gates now move by 0.3 and 0.2 mV.

Hold still settling in the model's ramp run
   The model's ramp run first released the restart after 8 clock cycles, as a calibration cycle does, with the hold reset closed from time 0. The hold had then reached only 1.626 V of its 1.653 V tap (10 pF through the tap and the switch), and it kept rising during the ramps, so the slopes at the reset level came out 1.9% steep. The model locked the hold 26 mV low (1.707 V against 1.729 V for the whole circuit at tt). The ramp run now holds the restart for 32 cycles, as the first calibration cycle does, and fails when vh moves by more than 1 mV during the run. The model then locks at 1.733 V.

Operating point of the restart string at full supply
   The model's ramp run in the 100 us range stopped in its operating point with a singular matrix in the restart string of tw_schmitt, which the 10 us range solved. Its supplies and controls now ramp up from 0 V, as in the whole-circuit benches.

Tool paths of the stock flow
   The stock flow looks for Yosys and OpenROAD in its own install tree, which is empty on this machine, and its makefile assigned the paths from PATH with a lazy shell call that make ran again for every recipe line, about 55 s between steps. flow/config.mk sets the three tool paths once. A MAKEFILES variable of the caller also reached the flow's own make and stopped it, so the flow is started without it.

Clock pin beside the power ring
   With pins on all four edges, the clock pin landed beside the ring's via stack on Metal3, and detailed routing took 26 iterations and 80 s to clear one spacing violation. The pins now sit on the top and bottom edges only, and routing converges in 4 iterations.

Delays of the routed netlist in Icarus
   The routed netlist needs -gspecify and -ginterconnect, and an SDF with its typical values filled in, or Icarus drops the net delays. A missing SDF is only a warning there, so flow/flow_report.py fails on any SDF message but the one for unsupported timing checks. At zero delay the sequencer testbench's shifter models, which wait for a change, miss the value that the netlist sets at time 0, so the routed netlist runs the testbench with the delays of each corner. The reset test samples 1 ns after reset, before the slow corner's reset reaches every flop (1.36 ns), so it runs at zero delay, where it still catches an unknown output.

Nets named by wires in xschem
   xschem 3.4 ignores a lab attribute on a wire and names such a net net1, net2 and so on. Every internal net that a bench probes (vp, vh, the top plate of C7 and the others) is named by a lab_wire label on one of its wires. xschem also joins any pin that lies along a wire, not only at its ends, so every wire in the redrawn sheets ends at the pins it joins.

Kickback charge with the ramp's displacement current
   The model first took the comparator's kickback as the charge into vint over 1.5 us around each trip, which also holds the current that the ramp draws through the input capacitance. That gave 16 fC at vH and -6.8 fC at vL, and a turn 1.6 mV too deep at the peak. The charge is now taken over about 1 us from the trip, less the mean current of the microsecond before it (6.6 and -3.8 fC at tt).

Vertex level on the model's time grid
   On a grid of 2 ns the model's peaks varied by 0.6 mV from period to period, because each sampled vertex falls at another phase of the grid, and that decided whether the code below the peak was counted as covered (INL 0.09 or 0.23 LSB at tt). The model's record is now built on 0.5 ns, where the peaks vary by 0.14 mV.

INL curve of the model against the transistors
   The model's INL curve and the whole circuit's differed in shape by up to 0.071, 0.107 and 0.067 LSB code by code at tt, ss_cold and ff_hot, and 0.111 LSB at ff_3v0_hot_wcs_0u9 (bench agreement, extracted core). Three terms were missing. The ramp run carried a fixed 25 fF in place of the comparator's input, which the comparator run measures at 15.5 to 17.3 fF while vH is the threshold and 17.4 to 19.9 fF while vL is, rising to 27 and 31 fF (and 45 fF at the trip) over the last 250 mV before each threshold (tt), so the slopes slow by up to 0.4% as they near a turn. The ramp run turned at 63% of vdd, 90 mV above the triangle's peak, where the rising slope speeds up (0.48 mV off a straight line at the turn at ss_cold); the turn residual, taken against straight lines, carried that into the model's peak and began with a 0.04 mV jump 260 ns before the edge. The kick was a step at the edge, while at vL it flows within 100 ns of the trip, mostly before the edge, and at vH over about 400 ns. The comparator run now records the input charge against vint with each threshold active, and the model adds its time to each slope. The kick is the charge beyond what the input draws in its new state, applied as it flows. The ramp run turns one comparator delay beyond each threshold, without the comparator on vint, and the turn residuals are taken against the two slopes' own time curves. The largest difference is then 0.031, 0.055 and 0.036 LSB, and 0.085 LSB at ff_3v0_hot_wcs_0u9, and the model's block runs at ss_cold take 221 s of CPU in place of 253 s. The net currents' dependence on vint grows by about 30% from the hold reset level to the lock level at ss_cold (core_trim at five vint levels), but the rising and falling slopes change in opposite directions and the histogram does not see it. At the crossing the transistor follower lags its input by 38.8 ns on the falling slopes and 39.3 ns on the rising ones, against 39.6 ns from the model's linear response (core_ramp record with the follower output saved), and the model's valley lies up to 0.07 LSB below the transistors' in the 75 ns after the turn. That direction-dependent lag is not modelled.

C7 sized for the class-A follower
   With the class-AB follower, whose lag behind the fast ramp is 5.7 to 8.3 ns against 24 to 43 ns before, the 25 fF C7 overcompensated every vertex. The vertex bench (free-running on the hold reset level, every cell but the follower drawn) gave a worst-position INL of 1.31, 1.28 and 1.38 LSB at tt, ss_cold and ff_hot and 1.33 LSB at ff_3v0_hot_wcs_0u9. C7 scales with the lag, so its plate went from 4.0 to 2.1 um (about 7 fF), which gives 0.14, 0.11, 0.20 and 0.17 LSB on the same bench.

Planted faults on the schematic of a drawn cell
   Once tw_schmitt was drawn, the faults long_string_unit and string_unit_divider_length, which lengthened one unit of the restart string in the schematic only, no longer reached any simulation: the benches simulate the extracted cell, and LVS does not compare resistor bodies, so the extraction still matched. The model at tt gave 0.2151% in the 100 us range with and without the fault. A fault in a drawn cell now changes its schematic and its layout together, as fine_cs_without_wiring does, and both string faults draw XR90 at their wrong length too.

Contacts of a longer unit in the restart string
   The units of the restart string share the sides of their guard rings with their neighbours, and the contact rows on those sides coincide only while every unit has the same length. Drawn 60 um long among 30 um units, XR90 centred its side contacts 0.13 um off its neighbours' pitch, and the overlapping cuts merged into short bars (CntB.a1, CntB.b, CntB.b2 and CntB.h1 in tw_schmitt's DRC). Leaving out XR90's side contacts (glc 0, grc 0) left 30 um of its ring without a contact (LU.d1). In the two string faults the long unit is therefore placed higher by the offset of its contact rows, 0.13 um at 60 um and 0.01 um at 150 um, and DRC and LVS of tw_schmitt pass on both faulty copies.

Operating point of the noise block
   With the 2.5 um fine Cs, the operating point of core_noise in the 100 us range failed at tt (gmin and source stepping), because the closed precharge leaves the decision latch bistable. ngspice then fell back to a transient operating point, which the model's block runner counts as a failed run. A shunt of 1e14 ohm on every node gives the operating point directly, at 16 fA into the hold.

Model block runs under KLU
   With KLU set for every simulation of the whole-circuit configuration, the model's block runs core_probe_fast and core_trim_fast at ss_cold found no operating point (gmin and source stepping failed) and fell back to a transient one, which the block runner counts as a failed run, so the model and agreement benches stopped there in the CI run on d69daf6. A shunt of 1e14 ohm on every node did not help core_trim. The block runs now set the sparse solver, as they did before KLU.

Comparator edges cut short in the model's ramp run
   The model bench stopped at ff_hot, with either solver, because a slope of the ramp record was not monotonic. The ramp run drives cmpo with the comparator's own edges, which the block runner cut from the comparator run within 60 ns of each crossing of half supply and resampled from the last sample on a rail before the edge to the first after it. In the 100 us range at ff_hot the extracted tw_schmitt's output leaves its rail (0.5% of vdd) about 60 ns before that crossing, and on the comparator run's 5 ns steps the first sample in the window already lay on the edge. The index before it wrapped round to the window's last sample, and both edges ran back in time. ngspice only warned of the non-increasing pwl points and then drove cmpo wrongly (it fell 26 us before the release), so the integrator turned at the wrong times and the record held no whole slopes. The follower, C7 and the solver took no part in it. The edges are now cut from 250 ns either side of the crossing, a block run fails where an edge leaves that window, and the drive is refused where its time does not increase. The drives at tt and ss_cold are unchanged point for point, and the model's figures there with them.

Repeated time point in the whole circuit's record
   The agreement bench stopped at ss_cold because the record of its whole-circuit run held one time twice, which the record reader refused. ngspice writes time with nine significant digits, which is 1 ps at 200 us. At 201.72 us its steps fell to 1 ps and below, and two points less than 1 ps apart were both written as 2.0172075e-04 s, with follower outputs 76 nV apart. The model's block runs already dropped such a point, in a reader of their own that also dropped points where time ran back and rewrote the record. Every bench now reads its records through one function, which reads a repeated time once, at its first row, and fails where time runs back.

C7 resized in the layout only
   C7 went from a 4.0 um to a 2.1 um plate in tw_core's layout script, but the schematic of tw_integ kept 4.0 um. Every whole-circuit bench simulates the extracted core and so ran with 2.1 um, while tw_core's LVS reported the two areas apart (16 against 4.41 um2) and its planted floating-well fault could not be caught. The schematic now gives 2.1 um, and LVS matches.

Hold step bench under mismatch
   In ``make mismatch-blocks`` bridge_step finds no operating point in 4 of 30 samples at tt (samples 9, 20, 23 and 27). The trim-gain operating points stop on a singular matrix at the internal node of an rppd unit of tw_bridge, and sample 9 stops in the transient with a time step too small at cmpo. The sparse solver failed in 3 other samples of the same 30, and nodesets on the three holds did not clear sample 9. No fix is found, so the bench's spread comes from the 26 samples that ran.

Crossings with mismatch samples
   The whole-circuit configuration runs four mismatch samples beside each nominal calib_fast run, and ``make crossings`` inherited them, so three crossings at once started fifteen ngspice runs. The crossings now run on nominal devices only (``--samples 0``), and mismatch is left to the mismatch targets.

Comparator delay on the calibrated ramp
   With the class-AB follower the model's INL curve and the whole circuit's differed by 0.115 LSB at code 145, the first code above the valley, at tt (bench agreement, extracted core). The model's valleys lay at 144.82 LSB and the transistors' at 144.99 LSB, so the turn's rounding fell mostly in the dropped code 144 in the model and in code 145 in the circuit, which got 140 and 156 samples against a mean of 138. The offset was already in vint, where the slopes' fitted lines met 0.59 mV lower in the model than in a calib_fast record with vint saved, while the follower's offset was 0.38 mV in both. The comparator run ramps vint at 0.9 vdd per period (0.297 V/us at tt), but the calibrated triangle runs at 0.305 V/us, and the comparator decides sooner on the steeper ramp, because its overdrive grows faster. The comparator run now adds a second fall and rise 10% steeper, and the model takes each delay from the power law through the two runs at the slope with which vint approaches the threshold. At tt the delay at vL is 93.0 ns at 0.297 V/us and 89.7 ns at 0.327 V/us, and at vH 60.8 and 60.3 ns. The largest difference is then 0.079 LSB at code 145 at tt and 0.050 LSB at code 148 at ss_cold, where it was 0.050 LSB before. The model's valley still lies 0.27 mV below the transistors', and its peak 0.3 mV above. In the whole circuit cmpo crosses half supply 91.5 ns after vint crosses vL and 60.1 ns after it crosses vH, where the model now gives 92.1 and 60.7 ns. The comparator's bias differs as well: the core's mirrors set nb 4.1 mV above the diode at ibias that the comparator run uses (about 3.5% more current at tt), and with nb taken from an extracted core in the comparator run the delays at 0.297 V/us fall to 91.7 and 59.5 ns, which would put the model's delays about 0.7 ns short of the circuit's. That run found no operating point (gmin and source stepping failed) and took 453 s of CPU in place of 85 s, so the comparator run keeps its diode.

Fine step at the cold crossings
   The fine step counts through the trim gain, which is highest with slow transistors at -40 C (80 to 95 %/V at the hold for Tref against 57 to 64 %/V hot). On the 2.5 um fine Cs with its 19.6 fF of wiring the model gave 0.515% of the period at ss, 3.6 V, -40 C, bcs, 0.9 uA, and hold_step gave 0.545% at the same crossing with wcs passives, against 0.5% (make crossings on d6c7d64). The wiring is about two thirds of the node, so a smaller plate takes off only its own share. The fine Cs is now a 2.0 um plate, the least that the kit's Magic generator draws, and hold_step gives 0.481% and 0.455% at those two crossings and 0.333% at tt.

Model stop at a fast, hot crossing
   At ff, 3.0 V, 125 C, wcs, 1.1 uA the model bench stopped with "vint is not monotonic on a ramp of the comparator record" on commit 4b45649. The comparator record holds pairs of equal consecutive vint values, because wrdata prints nine significant digits and the steps were small, and no reversal inside a ramp, while the fit asked for a strictly increasing vint. The fit now reads each repeated level once and refuses only vint that turns back.

Cost of the planted faults
   Three of the planted faults (long_string_unit, string_unit_divider_length and fine_cs_without_wiring) were caught through the model bench, which a fault reruns at every corner, so each took about 1480 s and 58 CPU-minutes of CI. The string faults now fail restart_offset on schmitt_delay (17 s a corner on the extracted tw_schmitt), and the fine Cs fault fails fine_step on hold_step (about 100 s a corner on the drawn core). Both rows guard the parts that the faults break, and period_slow_model and fine_step_model keep their limits.

Second core on the bias line of the first
   The first cut of hold_step tied the core that takes the shares to the bias node of the free-running macro, so each drew half of ibias and the free-running period came out at 1.58 Tref with the hold at half supply. Each core now has its own 1 uA source.

Hold preset lost in the operating point
   At ff_hot the operating point of the free-running macro with the hold at half supply failed (gmin and source stepping), and ngspice's transient fallback left the hold at 0.56 V in place of 1.8 V, so the search took five runs. At the trim extremes it failed at 1.75 V as well. The decision latches of both cores now get nodesets (master high, slave low, as in bridge_step), and the shunt on every node went from 1e14 to 1e12 ohm (under 2 pA into the hold, 4 uV over a run), with which the operating point converges at the three corners and at both trim extremes, where it failed even with the nodesets (ibias 0.9 uA at trim_long). A run whose operating point still loses the preset stops the bench. The shares run once, at the lock level, after the search, so that the searching runs carry no share edges, which cut hold_step's time at tt, alone on this machine, from 118 s to 97 s. Starting without an operating point (uic) was tried and did not keep the preset, because the cmim model's series resistor leaves an inner node of every hold plate at 0 V.

Comparator delay below zero
   With the coarser comparator step the model bench ran at every crossing but two hot ones with 1.1 uA of bias. In the 100 us range at ff, 3.0 V, 125 C, 1.1 uA the comparator's output crosses half supply 2.5 ns before vint crosses vH (an input offset of about 0.1 mV on a 0.03 V/us ramp), and 2.7 ns after it on the 10% steeper ramp. The power law of the delay against the slope then took the logarithm of a negative ratio (bcs passives), and the window of the input charge fit reached into the trip's kick, where vint turns back by a few microvolts (wcs passives). Where a delay is not positive the model now takes it as an offset time in 1/slope plus a fixed time through the same two ramps, and the fit's window ends where cmpo leaves its rail if that comes before vint crosses the threshold. The model at the three corners is unchanged, since every delay there is positive.

Sparse solver on the drawn cells
   The model's block runs kept ngspice's sparse solver, because KLU found no operating point for core_trim at ss_cold. On the drawn cells, whose rppd bodies are nodes of their own, the sparse solver spent most of each run factoring: core_ramp took 380 s at a cold crossing and 94 s at tt. With KLU it takes 26 s and 5 s, and the ramp record is the same within 2 uV. core_ramp's operating point at zero supply then finds C7's lead node floating, so it gets a shunt of 1e14 ohm on every node. The comparator and hold runs converge under KLU as they are, and the hold run keeps no shunt because it measures droop (the shunt alone gives 19 mV/s there). The trim, noise and follower runs keep the sparse solver. The model's block time at tt went from 702 s to 153 s of CPU and at ss_cold from 1835 s (in the busy CI run) to 169 s, with its figures in the 10 us range unchanged to four digits and its worst-position INL in the 100 us range at tt moved from 0.066 to 0.091 LSB.

Comparator block run on a fine fixed step
   The comparator's block run for the model had no maximum step of its own, so ngspice held every step to its print step of tref/20000 and the run took 171 s (fast range) and 178 s (slow range) at tt, half of the model's block time. With a maximum step of tref/2000 the printed thresholds agree to the last digit, the delays within 0.03 ns and the edge times within 0.1 ns, and each run takes about 24 s. At tt the model's worst-position INL in the 10 us range went from 0.206 to 0.203 LSB and its period errors by at most 0.004%, while its INL at the one recorded position went from 0.126 to 0.160 LSB, a figure that turns on where the vertices fall within a code (model bench at tt on 84e18b3 and with the change).

Digital reference clock in the whole-circuit benches
   An attempt to cut the cost of the whole-circuit runs fed the sequencer's clock from an XSPICE digital oscillator straight into the d_cosim instance, so that the analog solver would no longer resolve 2 ns clock edges. calib_fast at tt then needed 17% fewer Newton iterations, but the Icarus shim stopped on time reversal (an event at 1.40625 us after the analog solver had stepped back from it), so the run gave no figures. The clock stays an analog square source through the bridge.
