.. ------------------------------------------------------------------------------
.. failures.rst  --  design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=======================
lasova design failures
=======================

Each entry gives what failed, its cause and its fix. Figures name the bench and corner that showed them.

1. Charge pump and bias
=======================

1.1 Bias start-up stalled
   The beta multiplier sat near zero current for more than 40 ns. A 0.2 pF gate capacitor gave a time constant
   of about 25 ns at sub-uA currents, and a 4-fin release device ended the kick too early. The capacitor was
   removed, the release device became 1 fin at 80 nm and the kick device was doubled. ``make cp`` now shows
   5.0 ns at tt, 7.2 ns at ss and 3.9 ns at ff.

1.2 Pump reference low at ss
   iref reached only 7 uA at ss, because the PMOS input pair of the reference amplifier went into triode above a
   2-fin, 160 nm mirror diode at 0.36 V. An 8-fin, 80 nm load fixed it.

1.3 Pump reference slow to start
   iref took 30 ns to start, because its vdd/4 tap shared the ladder with the vmid capacitor and a 0.5 pF
   capacitor was slewed by 5 uA. The tap got its own divider with 0.1 pF and a 10 uA tail.

1.4 Preset missed by 15 mV at ss
   After 32 ns of vset the filter was 15 mV from vmid at ss. The vmid buffer's tail was in triode and its gain
   was low, and the 256-fin input pair kicked the 200 k ladder tap by 76 mV at every vset edge. A wider pair and
   tail, a load diode near vdd/2, an 80 k ladder and 1 pF on vmid brought the error to 1.3 mV.

1.5 Replica amplifier out of range at the ss window ends
   The replica node sat 15 to 18 mV from vctl at ss, giving -5.7 % pump mismatch at vhi. The 12-fin source
   switches dropped 35 to 48 mV, the pair's tail node sat too high and the 80 nm loads gave little gain.
   32-fin and 16-fin switches, 320 nm pairs and 160 nm loads brought the systematic mismatch under 1 %.

1.6 Mismatch sigma above 5 % at vlo
   With mm = 1 the sigma of (Iup - Idn)/Icp was 5.1 to 5.2 % at vlo at tt and ss. The replica amplifier's offset
   dominates where the sink is in triode. Its input pairs were split into 16 units and its loads into 3, giving
   3.7 to 4.4 % over 20 seeds.

1.7 Stale figures in the pump bench
   ngspice drops vectors at each new analysis, and a failed operating point left the previous values readable.
   The bench now keeps results in string variables, runs ``destroy all`` before each analysis and gives every
   printed figure its own name.

1.8 Pump unbalanced for tens of ns after power-up
   From the 20 ps step of the loop bench the phase error first grew the wrong way (8.8). A run of detector,
   pump, bias and filter from the loop bench's supply ramp, with a fixed 20 ps lead and the filter released at
   7 ns, left -2.6, -2.7, -2.8, -2.0, -1.5 and -0.5 fC in the cycles from 8 ns at tt, and reached the settled
   +1.0 fC only after 36 ns. The sink gate carried 1 pF and was charged by the 13 uA of iref, so it took about
   20 ns to come up. Until then the replica amplifier held vbp near 0.58 V with the source off, its 2 pF
   Miller capacitor slewed vbp at about 12 mV/ns, and the dump node sat near 0.07 V, so at every switching edge
   the source and sink nodes shared charge from vctl. The sink gate capacitor went to 50 fF, the Miller
   capacitor to 0.2 pF, the dump capacitor to 0.2 pF and the reference amplifier's compensation to 30 fF.
   The same run now gives +1.01 fC in the first cycle at tt, +0.70 fC at ss (0.6 fC settled) and +1.64 fC at
   ff. The loop bench at tt (run with the detector before the MP1 and last-stage change of 6.7) now pulls the
   step in from the first cycle in its check run, to 1.05 ps after ten cycles (25.9 ps before), and its
   settling run settles at 1.8 ps. At ff, where the check run lost the phase before, it now goes from 20.2 ps
   to -2.6 ps in ten cycles with no slip, and the settling run settles at 1.0 ps (final detector). The settled charge curve moved by under 0.02 fC at
   tt and ss. The cp bench now repeats the case on a held vctl (start_gain_pct, the charge of the
   cycle at 9 ns over Icp times 20 ps). It gave 31 % at tt and 21 % at ss with the old capacitors and now
   gives 100, 105 and 91 % at tt, ss and ff, and bias_start_ns fell from 5.0, 7.2 and 3.9 ns to 2.8, 3.5 and
   2.5 ns.

1.9 Loop margins unchecked after the capacitor cut
   The capacitors cut in 1.8 set the compensation of the replica amplifier, the dump buffer and the reference
   amplifier, and the cut was judged on start-up transients alone. Every amplifier loop of the pump and bias was
   then opened in AC at its feedback gates, in a copy of the cp bench with a 0 V source and a current source at the
   break (Tian's double injection), with the window points of the copy checked against the bench. With the pump
   idle, the least phase margins over tt, ss and ff and both window ends are 77.8 degrees for the replica loop (ff,
   vhi, 103 MHz), 98.8 degrees for the dump buffer (ff, vlo, 317 MHz), 101.1 degrees for the vmid buffer (ss,
   30 MHz) and 75.5 degrees for the reference amplifier (ff, 1.01 GHz). The beta multiplier's own loop is positive
   and peaks at -5.6 dB (ff), so it never reaches unity. With vset high the replica loop keeps 70.2 degrees (ff).
   While the source is switched to vctl at vlo, or the sink at vhi, the dump loop stays below unity (-4.6 to
   -7.2 dB) because the array left on the dump node is in triode, so it has no crossing then. Steps of about 5 mV
   on vctl, vmid and the vdd/4 tap, and a 0.3 to 1 uA step into the beta multiplier, settled without ringing at
   every corner. The dump node rose 4.5 to 5.8 % above its final value at ff and then followed the slower replica
   loop down, with no undershoot. No device was changed. The cp bench now prints these margins (``pm_replica_deg``
   and the rest) at each corner. A 20-seed run with mm = 1 gave a sigma of (Iup - Idn)/Icp of 3.7, 3.5 and 3.8 % at
   vlo, vmid and vhi at tt and 4.5, 2.9 and 3.1 % at ss.

1.10 Held vctl open in AC
   The first loop runs held vctl through the bench's ideal switch, which ngspice linearises as open in AC. vctl
   then floated on the filter and its leakage, and at ss the replica loop showed a false dip below 10 kHz with
   the phase near -180 degrees. The loop-break copy holds vctl through a 1 mOhm resistor instead.

1.11 vmid buffer break stalled the operating point
   With vset low the vmid buffer is off, and a 0 V source between its output and its feedback gate made the
   operating point fail at ff with the pump's source switched to vctl at vlo, in a loop-break deck. The cp bench
   opens that loop in a second copy, used only with vset high.

1.12 Pump bench stopped on the filter's parameters
   When the filter values moved to ``spice/loop_values.sp``, the lpf netlist first took them as parameters on its
   ``.subckt`` line. The cp bench at tt then stopped with an unknown subcircuit on ``xlpf``, because it lists its
   expanded deck and sources the listing again for the loop breaks, and the listing writes the parameter values
   after the subcircuit's name. The netlisting step now writes the values into the device lines themselves, and
   the cp bench at tt runs through.

1.13 Dump buffer bounded by its tails (open)
   Each half of the dump buffer is a unity-gain pair whose output current cannot exceed its 40 uA tail, against
   a 50 uA pump (66 uA at ff). At 0.375 and 0.625 vdd one half works alone, and through a 2 ns up or dn pulse
   the dump node moves by 142, 126 and 154 mV at tt, ss and ff (dump bench). Three class AB buffers were tried,
   each a patch in ``tests/cases/cp/`` that ``make dump-attempt ATTEMPT=`` runs on a copy. In all three both
   input pairs drive one node, dbx, which is the gate of the sink device and is coupled by a capacitor to the
   gate of the source device, so neither output current is set by a tail, and each output device takes its
   rest current from a bias diode. Each met the 20 mV row, and none is in the product, for the reasons of 1.14
   and 1.15.

1.14 Class AB attempt with 10 degrees of phase margin
   ``class_ab_high_impedance`` left dbx at the high impedance of both pair outputs, with 1 pF on the dump node.
   Its pulse figures were 9.64, 10.50 and 14.89 mV at tt, ss and ff, but the cp bench's loop break gave 26
   degrees at 0.25 vdd, and the same break at 0.375 and 0.625 vdd gave 9.6 and 15.5 degrees with crossings near
   1.2 GHz, because the pole at dbx fell below the crossing. Its source gate hung on a pseudo-resistor of two
   diode-connected devices, since 1 M and 100 k resistors stalled the operating point, and the gate's leakage
   bias left the dump node 6.3 to 17.6 mV below vctl at rest at ff.

1.15 Class AB attempts that stalled operating points
   ``class_ab_loaded_100k`` and ``class_ab_loaded_50k`` load dbx by 40 k and 50 k to the sink device's bias
   diode, which sets the first stage's gain and keeps the pole at dbx above the crossing, with 2 pF on the dump
   node. The loop break gave 64.5 degrees or more from 0.25 to 0.75 vdd at ff, the corner of least margin, and
   the cp bench's pm_dump_deg 71.3 degrees at ff. The source gate hangs on 100 k and 50 k from its bias diode.
   The dump bench gave 10.55, 15.86 and 8.58 mV for the first and 11.39, 16.52 and 8.98 mV for the second at
   tt, ss and ff. But the first stalled the offset bench's operating point at 0.625 vdd at tt, and the second,
   first with a diode clamp beside its resistor and then without, the cp bench's at vmid and at 0.25 vdd with dn
   held at tt, in gmin and source stepping alike. Shorting the resistor made every one of these converge, so the
   slow node on the source gate is the cause. A fix needs a source gate drive without a high-impedance node,
   for example a second loaded output of the first stage, and was not built in this release.

2. Behavioural model
====================

2.1 Oscillator start phase ignored
   OpenVAF applies the initial condition of ``idt`` only at the operating point, so the transient restarted from
   phase 0. The start phase is now added outside the integral.

2.2 Pump model gave no current
   A B-source expression written with a brace parameter, ``{icp+ioff/2}*v(upa)``, silently gave zero current.
   The parameters are now written straight into the expression.

2.3 Feedback edges on the step grid
   The bridge from the oscillator to the dividers decides only at the simulator's own time points, so at 50 steps
   a cycle the feedback edges sat on a 2.86 ps grid and the error limit-cycled between -0.5 and -3.3 ps. The model
   loop runs at 500 steps a cycle, which agrees with 1000 and 2000 steps within 0.1 ps.

2.4 Divider tables
   Three of the hand-written load tables of the 7 + p counter were wrong. The tables are now checked against a
   count of every ratio before a run.

2.5 Oscillator gain points read before the bias settled
   The first model bench timed each oscillator point 0.15 ns after a step of vctl, as the osc bench does after a
   band change. In a trial run at tt, band 6 read 6.143 GHz 0.15 ns after a 100 mV step where the settled value
   was 6.233 GHz, and a 15 mV step still read 0.28 % low, because the bias node of the V-I converter settles
   with about 0.17 ns. Two gain points 20 mV either side of a lock point differ by about 2.6 %, so such errors
   move Kvco by tens of percent. A point now waits 0.8 ns after a step of vctl and 1 ns after a step over
   50 mV or at the start of a run. In the same trial the 15 mV step read within 0.01 % of the settled value
   after 1 ns.

2.6 Pump sweep short of the window at ff
   The model bench's pump sweep stopped at the last whole 2 mV step below 0.78 vdd, which at ff (0.735 V) is
   0.5717 V, 1.6 mV short. Its span check stopped the ff run. The sweep now runs to the first step at or above
   the top and is stopped half a step beyond it.

4. Oscillator
=============

4.1 Switch-limited ring
   With 2-fin, 40 nm inverter switches the frequency moved only 2 % across the control window, because the
   switches and not the starved sources set the delay. The switches became 20 nm long and 12 fins wide, with the
   sources kept at 40 nm.

4.2 Load of the switched-off capacitor units
   Every unit that is off still leaves its switch node (wire load and junction) in series with its capacitor,
   about 2 fF a stage, and band 0 fell from 10.7 to 8.5 GHz. All units got 1-fin switches and the ring was
   scaled up, so this floor is a smaller share.

4.3 Kvco too high at vmid
   The V-I converter is nearly off below 0.2 V, so its slope bunches in the middle of the window (5.1 GHz/V at
   5.9 GHz with 12 k). The degeneration resistor went to 17 k.

4.4 No band overlap at ss
   At ss the ratio across one band fell to 1.106 against a band step of 1.105 (3.5 % overlap), because the ring was
   less current-limited and the V-I gain lower. The 12-fin switches brought the ss overlap to 29 %, above the
   specification's 15 % but below the 50 % planned.

4.5 Operating point at ff
   The operating point with ``.ic`` on two ring nodes stopped on a too-small step at ff. The osc bench starts with
   ``uic`` and the ``.ic`` kick and leaves the first nanosecond out of every measurement.

4.6 Bench length at ff
   Each point's run length is set from the previous period, and the band ratio at ff (1.34) outgrew a 1.3 margin.
   One failed measure voids the whole bench under sign-off, so the margin is now 1.6.

4.7 Band 0 short of 7 GHz at ss with junction geometry
   With junction geometry on every transistor the osc bench gave band 0 at vhi 6.59 GHz at ss (33 k bias
   stand-in) and a single run with the bias cell gave 6.85 GHz. The switch and source junctions outweighed the
   small ring nodes, which drew about 0.1 mW. The ring was rebuilt to draw 1.56 mW at 7 GHz at tt, with 400-fin
   switches and oxide loads, and band 0 now reaches 7.81 GHz at vhi at ss.

4.8 Spread of a resistor-set ring with ideal capacitors
   With the reference set by vdd across a resistor (see 4.9) and ideal capacitor bands, band 0 at mid window
   ran at 5.86 GHz at ss and 13.19 GHz at ff (single runs of a trial sizing). The current follows 1/R and the
   capacitors follow cfac, both 1.2 at ss, and 15 bands could not cover the 2.25 ratio with overlapping middle
   halves. The bank units and the fixed ring loads became MOS capacitors, whose oxide is thicker at ss and
   thinner at ff. Band 0 at vhi now spans 7.81 to 10.96 GHz from ss to ff.

4.9 Kvco spread from the beta-multiplier reference
   With the ring current taken from ibias, the relative gain of the V-I converter at mid window (DC sweep) was
   0.69, 0.98 and 1.24 /V at ss, tt and ff, because the current follows 1/(mu Cox R^2) while the degenerated
   gain follows 1/R. The reference now comes from vdd across RF0, of the same kind as RV0, so their ratio holds
   over rfac. ibias supplies a tenth of it.

4.10 Ring less current-controlled at ss
   With 250-fin switches, the gain of band 2 over the middle half, as a share of its frequency, was 0.554,
   0.606 and 0.637 /V at ss, tt and ff (single runs of a trial sizing). The weak ss switches carried part of the
   delay. 400-fin switches gave 0.611, 0.625 and 0.634 /V.

4.11 Off-state residue out of step with the oxide
   With 80 nm bank units the first band step was 11.6 % at ff against 8.5 % at tt, and the osc bench gave a
   least middle-half overlap of -6 % at ff (trial sizing). The overlap capacitance that an off unit keeps and the
   switch junctions do not follow the oxide, so band 0 ran fast at ff. 160 nm units and 160 nm fixed oxide loads
   on the ring nodes brought the least middle-half overlap at ff to 26 %.

4.12 V-I converter out of headroom at ss
   With a 48-fin, 80 nm pbias diode the band nearest 7 GHz gave 2.44 GHz/V over the top quarter of the window
   at ss (osc bench, trial sizing). The diode's Vsg left MV0 in triode above 0.625 vdd. The diode and the
   starving sources went to 40 nm, and the top quarter at ss is now 3.65 GHz/V.

4.13 V-I converter off at vlo when cold
   At ss and -40 C the lowest quarter gave 1.51 GHz/V (osc bench crossing run, trial sizing), because a 64-fin
   MV0 hardly conducts at 0.166 V. A 128-fin MV0 gives 1.99 GHz/V there.

4.14 Band decode too slow for the stepped sweep
   With 1-fin predecoders, bands measured right after a band change read up to 10 % fast and out of order (band 4
   at vhi 7.95 GHz against 7.22 GHz in a run of its own, tt, trial sizing). The decoder's outputs drive the bank
   channels, and the predecode took a few hundred picoseconds to switch them. The predecode ends in 8-fin
   inverters, band3 and band1 are buffered, and the bench waits 0.15 ns after each change.

4.15 Band source corners stopped the sweep
   Piecewise-linear band sources stopped one run in five to ten with a timestep too small at a corner (osc bench,
   ss and ff). The corner times were printed with six digits, and the same run went through with the corner
   moved by 0.4 ps or written with ten digits, so a time point landing just before a corner is the likely cause.
   The band bits are now sums of tanh steps set by alterparam, stepped in Gray order.

4.16 Start-up and cycle count in the sweep
   The first band of each run read 0.9 % low at ss (band 1 at vmid 6.854 GHz against 6.916 GHz in a longer run),
   because pbias takes about 1.8 ns to settle from uic at ss. The first band now starts at 2 ns. Single periods
   alternate by 0.4 % with the divider's state, so every measurement covers an even number of cycles.

4.17 Oscillator follows its supply
   The osc bench's supply pushing at the 7.0 GHz lock point, every supply moved by 1 % either way with vctl held,
   gave +6.67 GHz/V at tt, +9.12 at ss and +3.91 at ff (transistors), against 1.5 GHz/V. MF0 has its gate on vdd
   and carries most of the V-I current, and the fix of 4.9 that put it there is the cause. The first bench
   version lost its low-supply frequency, because vectors made after a transient belong to that run's plot and
   ``destroy all`` removed them; the section now makes its vectors after each ``destroy all``.

4.18 First attempt at a current-fed ring: PMOS sources into a top rail
   The stages' PMOS sources were put on a common rail vring fed from vdd by a cascoded PMOS source, with a fixed
   part of 40 times ibias and a tuning part copied four times from the V-I converter (trial design, own pushing
   deck with every supply moved 1 %, 1 ps step, 12 cycles). Pushing was -0.002 GHz/V at tt but +8.85 at ss and
   -7.15 at ff, Kvco spread from 2.6 GHz/V at ss to 6.6 at ff, and the jitter bench at tt gave rj_ps 22.1 ps, 92 %
   from the bias cell. The beta multiplier's ibias moves by 0.81, 1.61 and 0.53 % per 1 % of vdd at tt, ss and
   ff (DC runs), and with Kvco/f near 0.6 /V about 90 % of the rail current must be fixed, so ibias sets the
   pushing and, copied 160 times, the noise. The rail cascode had 73 mV across it at ss, 0.665 V, and gave
   +5.1 GHz/V even with an ideal ibias. The restorer on vdd also stopped toggling once r2 swung only to 0.37 V,
   and the NMOS bank units loaded only the top of the smaller swing. Neither design was kept.

4.19 Second attempt: NMOS sources on a tail rail sunk by the V-I converter
   The stages' NMOS sources were put on a rail vring sunk by MF0 (20 times a 40 uA ibias, degenerated) and by MV0
   (vctl, degenerated, no mirror), with PMOS bank units on vdd so that every load rides with the ring's swing
   (trial design). Bands and Kvco held at tt and ss, Kvco over the middle quarters reached 5.72 and 6.03 GHz/V at
   ff, and the vco drew 0.60 mW at tt. Pushing was +5.21, +10.97 and +3.13 GHz/V at tt, ss and ff. At tt the loads
   and ring gave about 0.1 GHz/V, the sinks' output conductance 2.0 GHz/V (vring follows vdd by 6.7 mV in 7 mV and
   no cascode fits in 0.25 V at ss, band 0, vhi) and the bias cell 3.1 GHz/V; with an ideal ibias the pushing was
   +2.08 GHz/V. The jitter bench at tt gave rj_ps 11.2 ps, 97.4 % from the beta multiplier's white noise copied
   into the 0.8 mA sink, with vco_rj_ps at 1.71 ps. Filtering the sink's gate would need a time constant near
   160 ns, which the benches' start from uic within 2 ns does not allow. Kvco at ff was 1.45 times that at ss,
   because the V-I follows 1/R and the fixed part does not (as in 4.9). The design was not kept, because it
   misses the specification's jitter row.

4.20 Third attempt: the tail-fed ring with a reference of its own
   The fixed sink MF0 of 4.19 took its gate from a reference inside the vco cell instead of a copy of ibias: a
   gate-source voltage across RQ (1 k, the kind of RV0) through a 3000-fin follower, its PMOS mirror cascoded on
   both sides from one gate, about 290 uA at tt, with ibias used only for the cascode bias and a start-up as in
   the bias cell (trial design, osc bench). Every osc row held at tt and ss, Kvco over the middle quarters was 4.34
   to 4.80 GHz/V at every corner, and 7.0 GHz stayed in range at ss with doubled wire loads. Pushing was +1.58,
   +1.89 and +1.29 GHz/V at tt, ss and ff, band 15 at vlo ran at 3.86 GHz at ff, past the 3.5 GHz of range_low,
   and the jitter bench at tt gave rj_ps 2.32 ps with vco_rj_ps 2.25 ps, 81 % from the V-I converter and the
   reference. With the reference's output held ideal the pushing at tt was +1.19 GHz/V, the rest being MF0's
   output conductance with vring following vdd at about 0.9 V/V. A sink cascode has about 0.27 V of vring at ss,
   and the reference's current rises when cold, which sets the ff range. On the way, copying the reference
   through the sink's gate law multiplied the mirror's conductance error about seven times (+4.2 to +6.2 GHz/V),
   and a single cascode first sat in triode. The design was not kept, because it misses range_low at ff.
   Filtering the sink's gate instead would need a corner at 1 MHz or below, about 1 us to settle, which the
   benches' start from uic does not allow.

4.21 Band 12 short of its settled value after a band change
   With the band bits moved to the bench drivers, every tuning point of the osc bench at tt moved by 0.095 % or
   less. A rerun with a 0.3 ns settle after each band change, against the bench's 0.15 ns, moved every point by
   0.055 % or less except band 12, +0.17 % at vlo and +0.10 % at vhi, and the former B-source drive gave the same
   band 12 figures within 0.02 %, so the offset predates the drivers. It is left open, since it is well inside the
   overlap and Kvco margins.

4.22 Recreation of the third attempt
   The design of 4.20 was rebuilt as the trial patch tests/cases/osc/tail_reference.patch (``make osc
   ATTEMPT=tail_reference``): the tail-fed ring with 400-fin switches, PMOS bank units on vdd behind inverted band
   inputs, MF0 (400 fins, 60 ohm) copied four times from a diode fed by the reference, the reference a Vgs of MQ1
   across RQ (1 k) through a 3000-fin follower into a cascoded PMOS mirror, 297 uA at tt, and MV0 (128 fins,
   600 ohm) on vctl. The osc bench at tt gave a supply pushing of +2.25 GHz/V against the +1.58 recorded, range
   3.40 to 9.77 GHz, middle-half overlap 1.4 %, Kvco 3.15 and 3.77 GHz/V over the middle quarters, and 1.49 mW.
   Short runs at band 3 split the pushing into about 1.45 GHz/V from the reference, whose current rises 0.10 %
   per 1 % of vdd (a DC sweep) with its output pair near triode, and 1.05 GHz/V with MF0's gate held: 1.29 from
   MF0's output conductance (vring follows vdd at 0.96 V/V and the sink's current moves by 0.2 % per 10 mV at 40,
   80 and 160 nm alike), 0.09 from MV0 and -0.3 from the ring. The recreation does not reproduce 4.20's figure,
   because the earlier sizes were lost, but it confirms both of its causes.

4.23 First filtered sizing (trial)
   The plan's ring (tests/cases/osc/filtered_first.patch): the tail rail of 4.22 with 800-fin pull-downs, so that
   vring sits near 0.34 V, MF0 cascoded by MC from nd, which holds still as vdd moves, MF0's gate behind 5 k and
   50 pF with a bypass MSW on bias_fast, and the osc bench run from its operating point. The osc bench gave
   +1.25 and +1.66 GHz/V at tt and ss, a middle-half overlap of -2.2 % and Kvco 3.29 GHz/V over the second
   quarter at tt. The bench's held run split tt into 0.71 GHz/V from MF0, 0.12 from MV0 and 0.47 from the
   reference. MF0 and MC share 0.3 V of vring and neither leaves triode far enough, since the kit's devices
   keep a gds/I near 0.5 /V even at 0.3 V across them, at 40, 80 and 160 nm alike. An unfiltered cascode gate
   also coupled the ring's start into nd, and MCR had drain and source on one net, which cost each operating
   point its gmin steps.

4.24 Narrow V-I converter (trial)
   With 18 k from vdd into nq (RQS), which takes current from MQ2 as vdd rises and so cancels MF0's output
   conductance through the reference, a 100 pF filter, an RC of 100 k and 1 pF on the cascode gate and a
   bank graded from 8.8 % to 6 % steps, every osc row held at ff, but Kvco over the third quarter was 5.04
   GHz/V at tt (MV0 128 fins on 280 ohm) and 5.05 GHz/V at ss on 300 ohm (tests/cases/osc/narrow_vi.patch). The
   narrow MV0 runs near its threshold, so its gain rises through the window by 1.26 times from the second to the
   third quarter.

4.25 Current-fed ring with a filtered reference (trial, not yet adopted)
   The design is tests/cases/osc/current_fed_filtered.patch (make osc ATTEMPT=current_fed_filtered). MV0 went to 256 fins on 375 ohm, which brings the ratio of the quarters to 1.17. The osc bench gave every
   oscillator row met at every corner (tt, ss, ff): range 2.64 to 9.34, 2.18 to 7.61 and 3.07 to 11.50 GHz,
   middle-half overlap 13.7, 17.3 and 5.0 %, Kvco 3.96 and 4.59, 4.31 and 4.92, 3.72 and 4.18 GHz/V over the
   middle quarters, and supply pushing +0.17, +0.35 and -0.36 GHz/V. Per part (reference, fixed source, V-I
   path) it is -0.48, +0.55 and +0.06 GHz/V at tt, -0.86, +0.88 and +0.17 at ss and -0.54, +0.33 and +0.03 at
   ff, so the pushing rests on RQS's cancellation, whose spread over the corners is 0.5 GHz/V. The vco draws
   1.85 mW at 7.0 GHz at tt. Two figures are not met. ref_drift_ppm is 72, 80 and 99 ppm against 20: the gate of
   MF0 moves by 3 to 4 uV in a run of 16 band changes, and the bound divides by the 45 mV across RF0. The start
   bench's fixed current settles within 0.1 % in 745 and 386 ns at tt and ff, but at ss it still moves at the end
   of the 1300 ns run, because the filter's 720 ns time constant there leaves the step of the opening bypass
   unsettled. The osc bench costs 251, 253 and 338 core-seconds at tt, ss and ff (the ff run beside two others),
   against about 210 before.
   The product keeps the ring of 4.17, because on this design the loop bench still ramps its supply from 0 V
   with uic, so the filtered gate would start at 0 V, and the jitter bench still reads the former V-I converter's
   nodes, so neither bench has a figure for it yet. Those two benches, the drift and the ss start are the work
   that remains before the ring can be adopted.

5. Dividers
===========

5.1 Slow operating point of the divider
   The first divn had no reset and 25 static flip-flops with many stable states, and its operating point took
   about 16,000 iterations. The divider bench ramps its supplies from 0 V and starts with ``uic``, which is also
   the power-up the circuit meets.

5.2 fb edge three cycles early
   The first fb scheme, a registered count of 12 or more, raised fb three divider cycles before the reload, so
   band would have switched about 0.86 ns after fb at 28 to 14. fb now rises on the reload edge itself.

5.3 Old ratio for one period
   Reloading from the ratio register copied on the same edge would have run the first new period at the old
   ratio. While the load flag is armed, the reload value comes from the waiting p.

5.4 Divider too large for the loop runs
   The static divider had 588 transistors, 44 % of the loop, at about 25 ms a loop time step. It was rebuilt with
   TSPC flip-flops and static latches for the ratio and band registers, 252 transistors with the same function,
   and the divider bench now runs in under 5 CPU minutes a corner instead of 11.

5.5 Shorted labels in a generated schematic
   A row pitch of 200 units put the last pin labels of one row of 11-pin sub-cells on the first labels of the
   next, and xschem merged the nets and exited with an error. The pitch is now 300, and the netlist step reports a
   failed xschem run as an error (``tests/netlist.test`` keeps a shorted schematic as a case).

5.6 div2 bench below the fast corner's range
   The div bench drove div2 at a fixed 8.3 GHz, below 110 % of the oscillator's highest frequency at ff (11.97 GHz
   in the last release, before junction capacitance), so it could not show the margin it was written for. The
   bench now searches the input frequency at its corner. Each point is a fresh power-up with the clock through a
   copy of the oscillator's output stage and divn as the load, judged over 16 output periods with 50 steps a
   cycle, and the bench prints div2_fmax_ghz. With junction geometry div2 divides up to 37.9 GHz at tt, 27.3 GHz
   at ss and 50.0 GHz at ff, so no device was resized. The bench's own inverters now carry the cells' junction
   geometry as well.

6. Detector
===========

6.1 Reset too long at the first sizing
   T_res was 71 ps at tt, because single 1-fin inverters drove the latch nodes and the reset line and the output
   buffers hung on the latch outputs. MN1 and MP3 went to 2 fins, the reset line got paired unit drivers and the
   outputs are tapped through one unit inverter.

6.2 Margin between reset and input delay too small at ff
   delta was 13.5 ps at ff with six delay inverters. Driving each latch output with a single unit inverter gave
   16.0 ps at ff and 64.8 ps of T_res at ss.

6.3 Stronger precharge did not help
   3-fin precharge devices left the ss blind zone unchanged and lengthened T_res at ss to 67.5 ps, so they stayed
   at 2 fins.

6.4 Output skew
   up and upb differed by 3 ps, because the pass gate was faster than a 1-fin inverter. The complement now comes
   from a paired-inverter stage behind a unit tap, within 1.2 ps.

6.5 Precharge gave little benefit
   With the precharge pull-ups on n1u, above the series device MP2 that the reset holds off, the fast-mode zone
   was 25.5, 32.5 and 19.5 ps at tt, ss and ff and the fallback zone 26, 35.5 and 19.5 ps (pfd bench,
   transistors with junction geometry), against T_res - T_D of 20.0, 26.8 and 15.5 ps. The fast zone therefore
   lay 5.5, 5.7 and 4.0 ps above delta, because at a release near 2 pi the dynamic node t1u still charged
   through MP1 and MP2 in series, which the pull-up had not charged. The trial of 6.11 moves the precharge onto
   t1u, which gave a fast zone of 19.5, 27 and 14.5 ps, within 1 ps of delta at every corner, and a fallback zone
   of 27.5, 38.5 and 21 ps (pfd bench on the patched copy, ``doc/benches.rst`` 13.2). It raised the static error
   at ss past its row (6.14), so the product keeps the precharge on n1u and the fast zone 4.0 to 5.7 ps above
   delta, and ``blind_zone_over_delta`` stays in ``signoff/pending``.

6.6 Detector bench run time
   The pump's wide devices could not converge to the default 1 pA current tolerance (about 17 iterations a step,
   505 CPU s for one gain point). abstol of 10 pA gives the same pump current from 10 pA to 1 nA at 2.3
   iterations a step. The blind-zone search uses an equal transistor load of the pump's input gates and a
   bisection on the phase, and the pump itself only for the gain points, so a corner takes about 6.5 CPU minutes.

6.7 Reset too long at ss with junction capacitance
   With junction geometry in the netlist the pfd bench gave T_res of 80.5 ps at ss, over the 70 ps budget,
   with delta of 19.7 ps at ff. The reset gate went to 2 fins, the latch taps and the latch pull-ups MP3 got
   more drive (two unit taps, 3 fins) and the first two stages of each delay chain became unit pairs, so that
   T_D follows the faster reset. 3-fin MP1 pull-ups recharge the internal node sooner after reset, which took
   4 ps off the ss blind zone, and the last delay stage became a pair to drive them. The pfd bench now gives
   T_res of 69.6 ps at ss and delta of 15.5 ps at ff (T_D of 42.8 and 23.6 ps).

6.8 Blind zone judged before the falling edge
   The blind-zone bench read the outputs 0.5 ns after the later rising edge, before the falling edge at which a
   partly charged node flips the output, and drove fb as a 50 % square. Every point is now judged 0.2 ns after
   the later of the two falling edges, with fb at the divider's high time for N = 14 and N = 28, on both sides
   and in both modes. Judged this way the fast-mode zone is 25.5, 32.5 and 19.5 ps at tt, ss and ff and the
   fallback zone 26, 35.5 and 19.5 ps, both set by the ref-late side. The fb-late side is 2 to 4 ps smaller,
   and N = 14 and N = 28 differ by 1.5 ps at most. The precharge pull-ups save 3 ps at ss, where the partly
   charged node recovers slowest, and 0.5 ps or less at tt and ff.

6.9 Blind-zone verdicts lost with the run's plot
   In the first version of the reworked bench every point of every search passed, down to gaps of 8 ps that a
   single run showed failing (tt). The verdict was made in the run's own plot, which ``destroy all`` removed
   before the search read it. The scalars that a run sets are now made in the constant plot before the first
   run, so the run updates them and they survive.

6.10 Chained blind-zone points started from a half-set latch
   The points of each mode's searches were run in one transient, stopped between points while the next edges
   were moved. A point that passed 0.5 ps above the zone's edge left the latch node u1u at 0.31 V and upi at
   0.61 V (tt, fast mode, ref late), where a leading edge well clear of the reset, like the .ic state of a
   separate run, leaves u1u at ground. With a lone edge that sets the output afresh before every point, the
   two chains of a corner took 68, 104 and 84 CPU seconds at tt, ss and ff, against 63, 88 and 62 s for the
   same searches as separate runs, because the lone edge and its settling cost more than the operating point
   of a run of its own. The chained zones
   differed from the separate runs' by 0.5 ps in 9 of 24 items and never by more. Where the separate runs'
   edge was found to 0.03 ps (fast mode at tt, 25.50 to 25.53 ps ref late and 22.97 to 23.00 ps fb late) it
   lies on a point of the 0.5 ps grid to within the 0.03 ps by which a 0.5 ps time step moves it. Each point
   stays a run of its own, now with its first edge 20 ps after the operating point in place of 0.2 ns, and with
   first estimates of 1.25 and 1.3 times T_res - T_D in fast and fallback mode and 0.9 times the ref-late zone
   on the fb-late side. The bench's zones are unchanged at tt, ss and ff, with 18, 24 and 18 search runs in
   place of 28, 32 and 24.

6.11 Precharge on the node above the series device (trial, not adopted)
   The trial (``tests/cases/pfd/precharge_window.patch``, ``make pfd-attempt ATTEMPT=precharge_window``) is a pull-up on t1u (t1d) itself, MP7 behind the mode switch MPE, gated by a window gate that is low
   from the raw input edge until one stage after the delayed input rises. It is on through a reset that an edge
   near 2 pi falls into, so t1u starts to rise as MN1 lets go. Five trial sizings came first (timing deck of the
   pfd bench, fast-mode searches, transistors). A window ending one stage before refd with a 2-fin pull-up left the
   zone 4.4 ps above delta at tt, because the window closed as the reset released and t1u reached only 0.42 V.
   Ending the window one stage after refd put it 4.85 ps below delta at tt and lengthened T_res by 5 ps. With 1-fin
   MP7 and MPE the zone was 1.35, 2.48 and 0.31 ps above delta at tt, ss and ff, with T_res at 73.4 ps at ss. With
   the fixes of 6.12 the ss zone rose to 3.97 ps above delta. With MPE back at 2 fins the pfd bench gave -1.84 ps
   at tt and -0.79 ps at ss, and the timing deck -2.0 ps at ff, so the window gate's ending pull-up went to 2 fins,
   which ends the window sooner. The pfd bench then gave -0.35, +0.71 and -1.00 ps at tt, ss and ff, within the
   2 ps either side of delta that the row blind_zone_over_delta holds, but the static error of 6.14 kept the
   trial out of the product. It is the first of the three attempts that the row needs.

6.12 Reset release past 70 ps at ss with the window gate (trial)
   The window gate on ref, the pull-up's drain on t1u and the pull-up fighting MN1 during the reset each added
   about 0.9 ps to T_res at ss (zero-phase runs with pc_en high and low), which took it to 73.4 ps. MN1 went to
   3 fins, the reset line got a third unit driver for them and the window gate takes ref on 1-fin devices,
   which gave T_res of 69.83 ps at ss and delta of 15.50 ps at ff (pfd bench).

6.13 Two meanings of the reset time
   The pfd bench printed the time from the ref pin to the release of the internal reset as tres_ps and the
   width of up at zero phase as pulse_ps, and the README called the latter the reset time. The lock pulse is
   below T_D at every corner, so a delta taken from it would be negative. The bench now prints
   reset_release_ps and lock_pulse_ps, delta_ps is reset_release_ps less td_ps, and the model's detector takes
   the lock pulse.

6.14 Static phase error past 15 ps at ss with the window precharge
   The offset bench at ss gave spe_3sigma_ps of 15.37 ps (mean 3.11, sigma 4.09 ps) on the detector of 6.11,
   against 10.95 ps before. Zero-phase charge runs over the same 30 seeds gave a sigma of 1.97 ps with mismatch in
   the detector alone (1.83 ps before) and 3.22 ps in the pump alone (unchanged), but 4.97 ps with both (3.87 ps
   before), so the new detector's draws add to the pump's in this sample. No fix was tried, and tt and ff were not
   rerun. The detector of 6.11 is therefore kept as a patch, and the product keeps the earlier detector, whose
   static error row is met.

7. Monitor and output buffer
============================

7.1 Comparator hysteresis
   A NAND latch directly on the comparator's latch outputs loaded them by the stored state, and the upward sweep
   tripped late by 1.8 mV at vthl and 4.0 mV at vthh. An inverter on each output with a NOR latch behind brought
   both within 0.3 mV.

7.2 Kickback on vctl
   The 32 input fins took channel charge from vctl at every evaluation, a 1.1 mV step on 0.4 pF. A 12-fin dummy on
   each input, whose channel forms only while the pair is off, cut the step to 0.05 mV.

7.3 NaN at ff
   A dummy with drain and source on one net made the device model return NaN at ff, -40 C. Its source is tied to
   the drain through 1 k.

7.4 Output buffer duty
   The first gating NAND pulled down faster than it pulled up (52 % duty). 14-fin and 10-fin devices give 50.0 %
   at every corner.

7.5 clk_en gating not checked
   The mon bench judged only the shortest clk pulse while clk_en toggled, so a clock that kept running with clk_en
   low would have passed. It now checks each of the eight low windows from two input periods after clk_en falls
   until it rises again, and prints gated_pulses and gated_clk_max_mv (0 and 0.3 mV at tt).

7.6 Operating point at -40 C
   With junction geometry the mon bench found no operating point at ss, 0.665 V, -40 C. Gmin and source stepping
   failed on the internal drain node of a comparator's 12-fin input dummy and the transient operating point ended
   with NaN. At ff, -40 C the same happened once the bench's drivers carried geometry too. At time zero ref is low,
   so each dummy has its channel on with drain and source at the bulk. The bench now ramps its supplies from 0 V
   and starts with ``uic``, as the divider and loop benches do, with the ladder taps and the filter set to their
   settled values by ``.ic``. At that crossing the mon bench now gives trip errors of 0.50 and 0.53 mV.

7.7 Clock duty below 45 % behind the oscillator
   Behind the whole oscillator (bias cell, div2 and buf as loads, band and vctl set for 7.0 and 3.5 GHz) clk ran
   at 47.1 and 43.7 % duty at tt, 47.6 and 45.1 % at ss and 45.8 and 42.6 % at ff, at 7.0 and 3.5 GHz in turn
   (single transients of 4 and 5 ns on transistors). The mon bench drove buf from a square wave and could not
   show it (7.4). The bank units are NMOS, so they load only the upper swing of a ring node, and r2 stays high
   longer than low at mid-rail, 50.2 % at 7.0 GHz (band 3) and 54.5 % at 3.5 GHz (band 15) at tt. The output
   stage inverts r2, and its first inverter tripped near 0.48 vdd. That inverter is now 4 fins over 1 and trips
   at 0.56 vdd at tt (0.59 at ss, 0.54 at ff), where r2 has 46.3 and 50.5 % duty. The next two stages (5 over 1,
   then 3 over 4) cut a fixed time from the high phase of out, which takes twice the share at 7.0 GHz. The same
   runs now give 50.4 and 48.0 % at tt, 51.5 and 50.6 % at ss and 48.9 and 46.4 % at ff. The mon bench now
   drives buf through a copy of the output stage from a trapezoid fitted to r2 at tt and prints duty_hi_pct and
   duty_lo_pct, 49.8 and 47.7 % at tt, 49.8 and 49.0 % at ss and 49.8 and 47.1 % at ff. The osc bench at tt
   moved by less than 0.1 % in every figure (fmax_ghz 9.315 to 9.313, mid_overlap_min_pct 38.56 to 38.57).
   The div bench's copy of the output stage now has the new sizes, and div2 divides up to 29.3, 21.5 and
   37.9 GHz at tt, ss and ff (37.9, 27.3 and 50.0 GHz with the old stage, 5.6).

7.8 clk_en retimed by a single flop
   In lock clk_en reaches buf at a fixed phase to the oscillator, and a single flop on the falling edge of x2 drove
   the gate. A toggle near that flop's threshold left it settling while x2 rose, so the gate's enable could rise
   inside a clk high phase and cut it short. A second flop on the same edge now takes the first one's output a
   period later, so the first has a whole period to settle. The rise then takes 1.76 to 2.76 periods to reach clk
   instead of 0.79 to 1.78 (clken bench at ss). The window search of the clken bench (``doc/benches.rst`` 11) at ss
   gave a 25.08 % pulse for a clk_en rise 2.8 fs before the threshold with the single flop
   (``tests/cases/clken/one_flop.patch``), and with two flops every pulse was whole (49.27 % at least). The mon
   bench's gating check now starts three input periods after clk_en falls instead of two, because a fall also
   passes both flops.

7.10 Short pulse from the solver in the window search
   At abstol = 1 fA the window search at ss gave a 34.43 % pulse with two flops, for a rise 1.3e-19 s before the
   threshold, and stopped on a time step too small in its first run at ff. Near the threshold the gate enable was
   24 to 42 ps late with no order by distance. At 10 fA the delay grows smoothly to 6.6 ps and every pulse is whole,
   and the ff run completes.

7.9 Enable levels shorter than the first flop could sample
   The clken sweep first used cycles of 2.25 periods with the source high for half a cycle plus its 10 ps rise, so
   the low level lasted 1.06 periods at buf's pin. At ss the first flop missed some levels, and the run gave 237 clk
   bursts for 241 enable rises and stopped. Each cycle now lasts 2.75 periods with equal levels of 1.38 periods at
   half of vdd, and every level is sampled at ss and ff.

8. Loop bench
=============

8.1 No operating point for the whole loop
   With every block on transistors the operating point failed (gmin and source stepping both failed, and the
   transient operating point ended with NaN), while every block alone among behavioural stand-ins converged.
   The dynamic nodes of the detector and of the monitor's latches have no unique DC solution. The loop bench now
   ramps the PLL supply up in 1 ns from 0 V, which converges.

8.2 Step control stalled at reference edges
   With behavioural stand-ins the transient stopped with "timestep too small" at a reference edge, where the corner
   of a pulse source met an XSPICE event. The reference and control sources are now smooth functions feeding
   transistor drivers.

8.3 Supply ramp moved the preset
   The supply ramp coupled several mV into vctl (345.9 mV at 0.1 ns from a 350 mV preset), which relaxed with
   R1 C2 into the window where the oscillator was measured. The bench now holds the filter at the preset
   through the ramp and lets go at 2 ns.

8.4 Transistor loop too slow for a 40-cycle run
   One time step of the whole transistor loop took about 35 ms (1337 BSIM-CMG instances, 3370 equations, 2.3
   iterations a step, nine tenths of the time in device evaluation), so 175 ns at 1 ps steps would take about
   100 minutes a corner. The loop bench therefore runs as the specification allows beyond 30 minutes a corner:
   ten reference cycles on transistors alone, started at the preset with the phase step, and a 40-cycle
   settling run with the oscillator and dividers as a phase integrator fitted at the preset.

8.5 Oscillator still settling in the search window
   The first search measured the oscillator between 2.5 and 4.5 ns of the whole loop, while it was still settling
   after the supply ramp and before the divider had loaded its ratio, and the loop later ran 0.17 % slower than
   measured. The search now runs the oscillator, dividers, output buffer and bias with their loads and a stepped
   bench vctl, and measures each level from 8 ns on.

8.6 Operating point at ff, -40 C
   The operating point at zero supply gave NaN in a bench driver at ff. Every loop deck now starts with ``uic``
   from 0 V.

8.7 Pump enable kicked the preset
   With cp_en raised half a cycle before the phase step, the enable moved vctl by -0.6 mV (about -7 fC), worth
   seven cycles of the 20 ps step in the wrong direction, and the phase error stayed near 20 ps for six cycles
   (check run at tt). The pump is now enabled at 1.5 ns while the bench still holds the filter, and the hold lets
   go half a cycle before the step.

8.8 Phase error grows after the step
   From the 20 ps step at tt the phase error grows to 43 ps over six cycles before the loop pulls it in, in the
   check run on transistors and in the settling run alike (``signoff run``, loop bench). vctl falls by about 2 mV
   just after each reference edge in the first cycles, so the oscillator runs about 0.1 % slow until the
   integrating path catches up. The behavioural model shows no such growth. The settled error is -0.4 ps, so no
   lasting current flows into vctl. The first suspects were charge sharing in the pump's steering switches
   against its dump buffer while vctl moves on C2 alone, and the detector's pulses into the small C2.
   Two isolating runs of the settling deck, one without the monitor and one with the pump's behavioural stand-in,
   stopped on a too-small step at the first reference edge, so the suspects were not separated. At ff the check
   run lost the phase within its ten cycles. With junction geometry on every transistor and the preset of 8.9,
   the check run at tt peaks at 56.8 ps at the sixth edge and ends at 31.2 ps after ten cycles, above the 20 ps
   step, while vctl rises by 1.48 mV, and the settling run peaks at 66.2 ps at the seventh edge. At ff the check
   run peaks at 37.4 ps at the third edge and ends at -2.6 ps, and the settling run gives lock_err_ps = 1.71
   (``make loop``, tt and ff). The cause was the pump's unbalanced start after power-up, which was fixed in the
   pump (1.8). The check run now pulls the step in from the first cycle at every corner, with 10 fb edges in its
   ten cycles and vctl rising over them, and the settling run starts from the same step (8.13). The table below
   gives the loop bench (``signoff sim``, fast mode) after both fixes.

   ======================================  ========  ========  ========
   Figure                                  tt        ss        ff
   ======================================  ========  ========  ========
   Check run, first error (ps)             20.05     20.02     20.08
   Check run, error after ten cycles (ps)  -3.11     -2.27     -3.34
   Check run, fb edges                     10        10        10
   Check run, vctl move (mV)               +0.256    +0.283    +0.431
   Settling run, first error (ps)          20.02     19.82     19.65
   Settling run, lock_err_ps               1.23      1.46      0.22
   ======================================  ========  ========  ========

8.9 Preset 0.5 mV low in the loop
   Held at the preset of 313.84 mV, the loop's oscillator ran at 142.903 ps, 0.033 % slower than the search had
   measured, and the fb period before the step was 4.0012 ns (timing and check runs at tt). The search drove the
   oscillator's band pins from bench drivers, while in the loop they come from divn's register outputs with their
   0.15 fF wire load. Runs of 8 ns at tt with one change each located it. The whole loop with the band pins on
   bench drivers gave 142.857 ps, as did the loop without the monitor or without the pump, and with vctl on an
   ideal source. The search circuit with the band from divn and the wire load gave 142.904 ps, and with 1 fF on
   each band line 142.868 ps, so the weakly driven band lines move the oscillator. The run that fixes the preset
   now takes its band from divn with the top-level wire load. The preset at tt is 314.37 mV, and the check run
   sees a fb period of 4.0000 ns before the step.

8.10 Loop bench over its share of the CI time
   The loop bench took about 1,550 CPU seconds at tt: six search runs of 11.6 ns (426 s), a timing run of the whole
   loop (162 s), the check run (737 s) and the settling run (226 s). Each search run spent 8 ns starting up. The
   search now drives ngspice in pipe mode, stopping the transient, altering bench sources and resuming, so one run
   steps the band and vctl from 3 ns on and one more run fixes the preset (8.9). The check run sets the reference
   phase from fb in the same way, so the timing run is gone, and KLU takes about 10 % off each step of the whole
   loop. The band steps only toward slower bands, because a unit switched on settles within a few periods while a
   unit switched off leaves its switch node floating and takes about 2 ns to settle within 10 fs. Run side by side
   on the same machine load, the bench before took 1,891 CPU seconds (search 524, timing 207, check 905, settling
   255) and now takes 1,341 (search 47, preset 90, check 941, settling 263). The check run is 51 ns of the whole
   loop against 58 ns before, because it steps one fb period later (8.11).

8.11 Check run depends on its start
   The correction at the step depends on what comes before it. A trial of the check run whose last reference
   edge before the step led fb by 250 ps, instead of by the step, saw the pump pull vctl down by 3.0 mV at the
   step edge instead of 5.4 mV and ended 3.5 ps lower after ten cycles. With the same preset, a step at 9.06 ns
   peaked at 67.8 ps and ended at 47.1 ps, and a step at 13.06 ns peaked at 57.0 ps and ended at 31.3 ps (check
   runs at tt). vmid comes from the bias ladder with a time constant near 20 ns: the bias alone at tt gives
   0.12 V at 9 ns, 0.16 V at 13 ns and 0.33 V at 60 ns of 0.35 V, and the pump takes vmid. The check run now
   steps two fb periods after the divider has taken its ratio, after one cycle whose reference edge leads fb by
   the step within 1 ps, so every run starts alike. The slow vmid belongs to the pump and bias (review finding
   L2). The settling run steps at the same edge (8.13).

8.12 No preset at ss
   At ss band 0 runs at 6.645 GHz at vmid and 6.854 GHz at 0.507 V, where its gain has fallen to 0.23 GHz/V, so
   7.0 GHz would need 1.13 V and the search stops with an error (``make loop``, ss). The cause is the oscillator's
   range with junction geometry (review finding L1), and the fix belongs to the oscillator.

8.13 Settling run started short of the step
   The settling run stepped at a fixed 9 ns, with the reference at a fixed phase and the integrator started a
   whole cycle the step after it, and its first error was 16.67, 16.00 and 17.84 ps at tt, ss and ff instead
   of 20 ps (loop bench). The bench's ref driver and the fb driver behind the integrator differ in delay, and
   in the new run the first reference edge placed the same way led fb by 16.69, 15.91 and 17.66 ps. The
   settling run now steps at the check run's step edge and sets the reference phase from the session, moving
   the reference until the edge before the step leads fb by the step within 1 ps. Its first errors are 20.02,
   19.82 and 19.65 ps. The bench stops without a lock figure when the first error of either run is more than
   10 % off the step.

8.14 Lock figure moves with the preset (out of reach)
   With the preset moved by 2 mV either way, lock_err_ps moved by 3.56 ps at tt and 6.28 ps at ss, more than
   the 1 ps that ``make preset-check`` allows (``make -j3 preset-check CORNER=tt`` and ``CORNER=ss``, fast mode,
   with the bench of failures 8.15 and 8.16). The table below gives the six runs of the loop bench. Errors are
   fb's lag after ref.

   ========================================  ========  ========  ========  ========  ========  ========
   Figure                                    tt -2 mV  tt 0      tt +2 mV  ss -2 mV  ss 0      ss +2 mV
   ========================================  ========  ========  ========  ========  ========  ========
   Check run, first error (ps)               19.74     19.75     19.76     19.82     19.81     19.82
   Check run, error after ten cycles (ps)    14.68     -2.70     -18.69    18.14     -1.78     -19.42
   Check run, vctl move (mV)                 +1.525    +0.255    -0.917    +1.597    +0.276    -1.025
   Settling run, first error (ps)            19.88     19.78     19.98     20.02     19.89     19.86
   Settling run, error after 40 cycles (ps)  4.00      0.72      -1.31     7.49      1.75      -4.17
   lock_err_ps                               4.226     0.663     1.787     7.959     1.683     4.888
   step_err_pct                              6.09      13.44     23.85     3.66      18.52     35.80
   ========================================  ========  ========  ========  ========  ========  ========

   Moved by 2 mV, the preset leaves the oscillator 0.12 % off 7 GHz at tt (Kvco 4.19 GHz/V), so the phase
   drifts by 4.8 ps a reference cycle before the loop acts. The integrating path must move C1 by the full 2 mV,
   about 24 fC, with R1 C1 near 84 ns (21 reference cycles), so the error after 40 cycles still carries part of
   that frequency step. At +2 mV the check run's vctl falls, and the rows check_direction and model_agreement
   both fail in that run. The transistor settling run corrects positive errors more slowly and negative errors
   faster than the model, which points to a net pump charge per cycle that the model's operating-point currents
   do not carry. That charge has not been measured yet.

   The behavioural model loop (``model/model_loop.tcl``, tt figures: Kvco 4.185 GHz/V, vctl 344.48 mV, the
   oscillator moved by Kvco times 2 mV) shows that the spread is the loop's own response and not the bench's.
   With the design's 50.4 uA it gives lock_err_ps of 3.14, 1.20 and 5.52 ps at -2, 0 and +2 mV, a move of
   4.3 ps. Three attempts were made on that model, with the same preset moves:

   1. Pump current 75 uA: 2.05, 0.63 and 3.41 ps, a move of 2.8 ps.
   2. Pump current 100 uA: 1.60, 0.40 and 2.44 ps, a move of 2.0 ps, with the bandwidth above its 15 MHz
      limit.
   3. C1 cut from 12 pF to 10, 9, 8 and 6 pF with the design's pump (``-c1``): moves of 2.67, 1.87, 0.90
      and 0.58 ps. The error after 40 cycles samples the settling tail of the zero at R1 C1, so the move
      follows where that tail crosses zero, and only 8 pF and below meet 1 ps. With the Kvco and pump
      currents of the model bench in the clean-clone run of commit 8be22f7, ``model/loopgain.tcl`` gives a
      least phase margin over the passive box of 49.6, 45.2 and 52.6 degrees at tt, ss and ff with C1 at
      8 pF, against 58.0, 54.2 and 55.6 degrees with 12 pF, so the 50 degree limit is lost.

   No pump current or zero within the bandwidth and phase-margin limits meets the check's 1 ps at 2 mV, so
   the check is out of reach and stays in ``signoff/pending`` with its best figure, a move of 3.56 ps at tt
   (transistors). No fix is made. The search finds the preset within 0.1 mV, a twentieth of the move checked
   here, where the steeper side of these runs (1.8 ps/mV at tt, 3.1 ps/mV at ss) gives 0.2 and 0.3 ps.

8.15 Detector paired fb with the next reference edge at ff
   On a clean clone the check run at ff lost fb within its ten cycles: 171, 762, 1351 and 1917 ps of lag after
   the step edge, then a slip of a whole cycle, with vctl falling from 418.6 to 97 mV (``signoff run``, ff, fast
   mode). tt and ss passed in the same run. The transistor waveforms of the first 3.5 ns (a copy of the check
   deck with the detector's nodes saved) show the cause. The detector came out of the supply ramp with dn set.
   The first reference edge cleared it, and each fb edge was then paired with the reference edge one period
   later. In step, 20 ps behind its reference edge, fb kept that pairing, so the closed loop saw fb 3.98 ns
   early instead of 20 ps late and pulled the oscillator down. The run at ff before the bench drivers took junction
   geometry and wire loads, and before the oscillator's output stage changed, had passed. Which of the two changes
   moved the state out of the ramp was not run. The detector itself was right. A phase-frequency detector keeps either pairing
   while the edges alternate, and only a cycle with two edges of one input in a row changes it. The loop bench
   now puts the reference edge before the step 300 ps after its fb edge in both the check and the settling
   run, and the step edge 20 ps before its own. fb then comes first in one cycle and ref in the next, which
   leaves the detector idle before the step edge from either state, so that edge pairs with its own fb edge.
   The hold absorbs the 300 ps dn pulse. In the clean-clone run the step edge came at 13.55 and 13.73 ns at tt
   and ss, as before, and at 17.41 ns at ff, where the oscillator period was still moving by more than the
   bench's 1 fs guard after the first pairing edge, so the bench took a second one. In a relock the loop closes with the detector in whatever state the band search left, which
   the relock bench, not built yet, must start from.

8.16 Runt on the reference when the bench moved its phase
   In ``make preset-check`` at ss with the preset 2 mV low, the check run started from -36.31 ps instead of the
   20 ps step, and the bench stopped without a lock figure, as it must (``make preset-check CORNER=ss``, fast
   mode, transistors). The saved waveforms show ref rising at 5.030 ns, falling at 6.024 ns and rising again
   at 6.052 ns, a 28 ps low pulse. The session had moved the reference's phase at 6.0 ns, a quarter cycle after
   an edge, to a pairing edge at 10.028 ns. The sine behind the reference source also rises a whole period
   earlier, at 6.028 ns, which had just fallen after the move. The edges and vctl fit the detector taking the
   runt as a reference edge (its nodes were not saved in that run): up set with no fb edge to pair, cleared by
   the fb edge at 9.759 ns, and set again by the pairing edge at 10.059 ns. Up then stayed on through the release until fb's next edge at 13.706 ns and lifted vctl from
   293 to 422 mV. Whether a move gives a runt depends on where the new phase falls, and the runs that passed
   had their moves less than a period ahead. The bench now holds the reference's gate closed from every move to
   a sixteenth of a cycle before the planned edge, so ref falls at the move and rises first at that edge
   (``loop::move_reference``). ``tests/loop.test`` evaluates the deck's own reference source: moved at 6.0 ns
   to 10.028 ns it rises at 6.028 and 10.028 ns with the gate open, and only at 10.028 ns with it held.

8.17 Check rows that a dead pump met
   The check run's rows allowed an error after ten cycles of up to 20 ps, a vctl move of 0 mV or more and ten fb
   edges. Its first error is already 19.75 ps at tt, so a pump that never acts met the first, a vctl move of
   0.000 mV met the second, and a divider counting 27 or 29 still gives ten fb edges in ten cycles. The rows now
   hold the error after ten cycles to half the step (10 ps) and the vctl move to 0.1 mV or more, and the bench
   counts the oscillator's rising edges in every fb period of the ten cycles, which the rows check_ratio_low and
   check_ratio_high hold at exactly 28. ``tests/loop.test`` counts a divide by 28 with one edge dropped and one
   added. At tt the check run ends at -2.77 ps with vctl up 0.237 mV and 28 edges in every period
   (``signoff sim signoff/lasova.toml loop --corner tt``, 2 ps step, transistors).

8.18 Loop bench over its share of the CI time
   The loop bench took 4,452 of the 11,878 core-seconds of the last clean-clone run, against the 3,000 its share
   of a 9,600 core-second run allows, and the detector run that the model now takes its timing from adds about
   100 s a corner. The check run dominated: 767 of 1,139 CPU seconds at tt, at exactly 1 ps a step (51,583
   points over 51.5 ns), because the step ceiling and not the error control set the step. The transistor runs
   now use a 2 ps ceiling, 71 steps an oscillator cycle at 7.0 GHz, within the 50 a cycle that frequency needs.
   Side by side at tt the ring ran 0.05 % slower at 2 ps, which the search at the same ceiling takes up (preset
   345.39 against 344.48 mV), the check run's errors moved by 0.07 ps at most (-2.77 against -2.70 ps after
   ten cycles), and the check run took 463 against 797 CPU seconds. The settling run keeps its 5 ps ceiling. At
   10 ps it stopped on a singular matrix in the detector during the start-up, and at 20 ps on a timestep too
   small at the reference driver.

8.19 Model detector could not hold the blind zone at ff
   With its blind zone and reset time fitted from the detector run of its own corner, the model run at ff
   stopped on a blind zone of 19.5 ps, below the 21 ps that the model detector's gates allowed (two latch delays
   of 5 ps and a 10 ps gate before the reset buffer, whose delay is the remainder). The fixed 30 ps used before
   had hidden it. The model detector now takes its gate delay as a parameter, and the model loop runs it at
   2.5 ps, so a fitted value down to 11 ps is held. The up and dn edges move by the same delay, so the loop's
   timing is unchanged. The relock and logic benches keep 5 ps gates.

8.20 Preset check rerun on transistors (out of reach)
   The out-of-reach reason of 8.14 rested on the model loop, and the charge that separates the transistor
   settling run from the model had not been measured. The loop bench now reads that charge from C1 and C2 in
   every cycle of the settling run and fits it against the cycle's phase error. With the preset found by the
   search, at tt the settling run leaves -0.102 fC a cycle at zero error and 57.4 uA of gain, where the model's
   pump, from operating points, leaves -0.0004 fC and has an Icp of 50.4 uA. At ss the figures are -0.129 fC and
   46.8 uA against -0.0008 fC and 38.3 uA, and at ff -0.056 fC and 69.5 uA against -0.0009 fC and 68.1 uA. The
   missing charge is that of about 2 ps of phase at tt and 3.4 ps at ss, which is the static offset that the pfd
   bench measures (1.84 and 2.77 ps), and the gain is 14 to 22 % above the operating-point Icp at tt and ss.
   Both move with the preset (-0.055 to -0.131 fC over -2 to +2 mV at tt). The model's lock figure therefore
   differs from the settling run's by up to 3.7 ps when the preset is moved, and its agreement reaches 23.4 %.

   The check and its three attempts were rerun on the loop bench at this commit, at tt, fast mode, transistors
   (``make -j3 preset-check CORNER=tt`` with ATTEMPT= empty, pump_75ua, pump_100ua and c1_8pf, whose patches in
   ``tests/cases/preset/`` are applied to a copy). The table below gives lock_err_ps at -2, 0 and +2 mV.

   ==============================================  ========  ========  ========  ========
   Design                                          -2 mV     0         +2 mV     Move
   ==============================================  ========  ========  ========  ========
   As designed, Icp 50.4 uA                        4.313     0.807     1.842     3.506
   Pump reference 8.67 k, Icp 72.3 uA              3.813     1.173     0.732     3.081
   Pump reference 6.5 k, Icp 92.0 uA               3.447     1.758     0.282     3.165
   C1 8 pF, Icp 50.4 uA                            2.369     0.955     0.497     1.872
   ==============================================  ========  ========  ========  ========

   The pump's mirrors gave 72 and 92 uA instead of the 75 and 100 uA that the reference resistors aim at. In the
   92 uA run at +2 mV the pump's operating point at the preset failed after the settling run had ended, so its
   figure, 0.282 ps, was taken from that run's own phase_error.txt as the bench takes it. At 0 mV that design
   moved vctl by only 0.085 mV in the check run, below the 0.1 mV that check_direction holds. C1 at 8 pF leaves
   the least phase margin below 50 degrees at ss (8.14). No attempt meets the 1 ps, so the check stays out of
   reach in ``signoff/pending`` with its best figure at the design's own values, a move of 3.51 ps at tt.
   At ss the design's own runs give 7.960, 1.685 and 4.866 ps at -2, 0 and +2 mV, a move of 6.28 ps, as in 8.14
   (``make -j3 preset-check CORNER=ss``). In the +2 mV run at ss, as in the 92 uA run at tt, the pump's
   operating point at the preset stopped on a singular-matrix warning after the settling run had ended, and the
   figure was taken from that run's phase_error.txt. The bench treats that warning as a failure, so a loop
   bench run with a moved preset can end without figures. Runs at the searched preset, as in sign-off, have not
   met it.

9. Jitter estimate
==================

9.1 Oscillator share above its budget (open)
   The oscillator's part of the jitter estimate, ring and V-I converter together, is 3.59 ps at tt against the
   plan's 2.5 ps, while the whole estimate is 4.04 ps (``make jitter``, tt). The V-I converter takes 70.9 % of the
   variance and the bias cell 19.3 %, the ring's own devices 8.0 %. The 48-fin pbias diode and its reference
   branch carry a fourteenth of each stage's 690-fin source current, so their noise is multiplied by 14.4 and is
   common to all three stages, and pbias moves only 0.057 V per volt of vctl. Referred to vctl, the diode alone
   gives 41 nV/rtHz and pbias as a whole 64 nV/rtHz at 10 MHz, nearly all of it channel thermal noise. The fix
   belongs to the oscillator: more current in the reference branch with a smaller mirror ratio, or a filter on
   pbias and nbias well above the loop bandwidth. The clean-clone run of commit db47aa5 gives 3.61 ps
   for the oscillator's part and 4.05 ps in all, with the same split within 0.3 points.

10. Offset and spur benches
===========================

10.1 Secant over the first pair of phases
   The charge per reference edge is steepest near zero phase, where the up and dn pulses overlap (a slope of 75
   to 80 uA there against 57 to 60 uA at 15 ps either side, seed 2 at tt). The zero of the secant through -10 and
   +10 ps alone was off by 0.24 and 0.36 ps against a sweep of -15 to +15 ps in 5 ps steps (seeds 1 and 2 at tt,
   mm = 1). The search now runs a third phase at that secant and takes the zero from the pair that brackets it,
   which gives 1.65 and 5.28 ps against 1.62 and 5.32 ps from the sweep.

10.2 Monitor clock load moved the held phase
   In the first ripple runs the monitor was clocked from the detector's ref driver. Its clock input slowed that
   driver's edge, so the detector saw ref about 2 ps later than in the charge runs, and each cycle left -0.10 fC
   on the filter at the nominal offset (spur bench at tt, -0.11 fC at ff). Without the monitor the cycle left
   +0.001 fC, and the monitor alone on a held vctl drew 0.037 fC in its first cycle and under 0.001 fC in every
   later one. The monitor now has a ref driver of its own. The last cycle then leaves 0.008 fC at tt, and the
   250 MHz ripple fell from 90 to 6.6 uV.

10.3 No operating point at ff with the monitor
   The first ripple run at ff (-40 C) found no operating point. Gmin and source stepping failed and the transient
   operating point ended in NaN on every node, while the same deck without the monitor converged. With its clock
   low at time zero every comparator dummy has drain and source at the bulk, the case of 7.6. The monitor's clock
   is now high at the operating point and falls 45 ps before the first reference edge, and the run converges at
   every corner. The spur comes from the second cycle, so the monitor's short first reset is not measured.


10.4 Static error measured at vdd/2 only
   Lock points lie anywhere in the middle half of the window, and the pump's mismatch sigma at ss is larger at
   vlo than at vdd/2. The offset bench now runs every seed at 0.375, 0.5 and 0.625 vdd and its rows take the
   worst level. To hold its cost, each seed was first found from two phases near its expected zero, the second
   carried back along the nominal slope. At ff the narrow pair of seed 8 at vdd/2 (-0.79 and +1.12 ps) rose at
   133 uA, 2.03 times the corner's pump current, where the two pulses overlap, and the bench's bound of twice
   the pump current stopped it. The wide first pair of the full search keeps each pair's slope near the pump
   current, so every level now uses the full search, from operating points given by ``.nodeset`` and with the
   shorter run of ``doc/benches.rst`` 2. The bench then took 426 to 652 CPU seconds a corner, two runs side by side, against 294 at vdd/2 alone.

11. Controller and relock model
===============================

11.1 Model pump drove vctl without bound
   The first closed-loop model took the pump as an ideal current source. In a run whose band could not reach the
   target the pump kept charging vctl past the supply, the oscillator's frequency grew without bound and the time
   step collapsed, so 2 us of model time did not finish in ten minutes. The model pump now loses its source
   current within about 50 mV of vdd and its sink current within 50 mV of ground, as the pump devices leave
   saturation, and the oscillator model is held below 20 GHz. A loop that cannot lock now rails near vdd.

11.2 fb edges late by up to one time step
   The oscillator and dividers are one phase integrator whose output is sliced at time points. With a 20 ps
   largest step the fb edges scattered over 25 ps peak to peak against the ideal edges, and a tighter step cost
   every cycle. The integrator now bounds each step to 0.3 of the time left to the next rising edge plus 0.2 ps,
   and the edges lie within 0.08 ps rms of a straight line over 2,180 cycles at a cost of 1.3 CPU seconds for
   10 us.

11.3 clk_en pulsed for one cycle on a request taken while busy
   A request that arrived during a search or a relock was acted on once the locked state was reached, so clk_en
   rose for one cycle at the old ratio before the level change started. The sequencer now starts the level change
   from the wait for lock when the target differs from the present ratio, and clk_en never rises.

11.4 Logic bench cases that did not reach their rule
   Three first cases of the logic bench passed without testing their rule. A frequency move of 5 % at N = 20 left
   vctl inside the middle half (261 mV at ss), so no code needed a refresh; the moves are now made at ratios
   whose lock points leave the middle half with the move. A stored code three bands too slow at N = 18 still
   locked near 0.59 V and was centred twice by the monitor, with no timeout; the code is now five bands too slow.
   A 1 % slow oscillator at N = 28 computed at vdd - 50 mV locked, because the model pump reaches within about
   20 mV of vdd; the slowing is now computed at vdd and ramped over 2 us, so that the loop follows it to the end
   of the pump's range and then slips about one cycle in 100. With the lock detector's signed sum removed
   (tests/faults/lockdet_no_signed_sum.patch) that case is no longer reported as lost.

11.5 Controller did not load in a clean clone
   The first clean-clone ``.ci/run`` with the controller failed both new benches. The clone's folder had capitals
   in its name, and ngspice lowercases the strings of a model line, so d_cosim asked Icarus for a program that did
   not exist and ran the loop with no controller, after a warning of 23 inputs against 0. The relock bench then
   measured a first step of 1.992 us and refused its dwell, and the logic bench's run with every band too fast did
   not finish within its 20 minutes. The program and the pin file are now named relative to the run folder, a run
   whose log shows that the controller or the pin file did not load fails at once, and a tcltest writes a deck
   for a folder with capitals.

11.6 Frequency move chosen from the committed fit
   With the model fitted at ss in the logic bench's own run, the +5 % move at N = 26 no longer left the middle
   half. Its search picked band 2, 0.64 % slow at vmid and still within one count of 64, so the lock point lay at
   343 mV and the move left vctl at 263.6 mV, with no refresh (logic bench on commit 790af31, failures = 1). The
   ratio had been chosen for the committed fit's band table. The bench now picks, from this run's fit, the
   searched ratio whose lock point the move takes lowest, counting a band up to one count slow as a possible
   search result, and fails if that point does not lie below the middle half.

11.7 clk_en high for a cycle after a loss of lock
   clk_en was registered from the sequencer's next state, which acts on the registered loss flag of the lock
   detector, so after every loss lock and lol changed at one reference edge and clk_en fell at the next. The
   lock detector now gives the sequencer the window result that drops lock (``dropping``), and clk_en and busy
   take it at the same edge as lock. The logic bench checks clk_en against lock at every reference edge of its
   main run and through a loss at N = 22. With the old timing (``tests/cases/ctrl/clk_en_after_loss.patch``
   on a copy) the bench's runs around the model fitted at ss failed both checks, with clk_en high and lock low
   at the losses at 107.481 us (N = 22) and 114.069 us (N = 28).

11.8 Centring step stored a code in an invalid entry
   An entry written invalid while its ratio ran kept the loop on its band, and the next centring step wrote
   the running band plus or minus one into the entry, which then became the band through the retune, with
   the entry still invalid. A timeout or an early loss after a search did the same through the neighbour band.
   A centring step now needs a valid entry and is skipped otherwise, and a timeout or an early loss on an
   invalid entry searches the ratio again. With the centring step unguarded
   (``tests/cases/ctrl/centring_invalid_entry.patch``) the logic bench's invalid-entry case at N = 20, on the
   same model, moved the band from 7 to 8 and read entry 3 back as 0x08 instead of the written 0x0e.

11.9 Monitor changes lost by the co-simulation
   The first run of the invalid-entry case left the controller seeing vlow high at N = 22 after the model's
   monitor had cleared it, and a centring step followed that no vctl called for. d_cosim queues the input
   changes of an accepted time step, and when one of them changes the controller's outputs more than its
   10 ps output delay before the end of the step, it drops the later ones and expects the step to be
   repeated. The model's monitor switched 2 ps after the reference edge, so a vlow or vhigh change at an edge
   where the controller also changed an output could be lost, 2 of 41 vlow changes and 2 of 18 vhigh changes
   in that run. The monitor's flops now
   switch 1 ns after the edge, beyond the 200 ps step limit, and the logic bench compares every change of fb,
   vlow and vhigh in each ngspice run with the pin trace of the controller and fails on any difference. No
   fb edge was lost, because the oscillator model shortens its steps toward each of its edges.

12. Wire loads and crossings
============================

12.1 Jitter bench outside its corner
   ``make wireload CORNER=ss`` and ``CORNER=ff`` gave no jitter figure at either wire load. At ss the last 1 ns
   window of the bench's band search held fewer than seven rising edges at the slower frequency ("measure last3
   out of interval"). The level windows are now 1.6 ns long, and ``make jitter CORNER=ss`` gives rj_ps 4.46 ps. At
   ff and -40 C the ring held at bias point 21 of 24 (r2 0.383 V, r0 0.026 V) found no operating point, with the
   held transient's ``.nodeset``, with or without noopiter and a shunt, with more gmin and source steps, with r2
   held through 1 ohm and with the point moved slightly, while a transient held at the same pair ran. The divider
   and the output buffer on the oscillator's ``out`` cause it: without them the point converges, and at point 19
   the ring noise is the same to eight digits with and without them, since they sit behind the held r2 on their
   own supply. The bench now reruns a failed ring point without them, fills a point that still fails from its
   neighbours and fails if more than one needs filling. ``make jitter CORNER=ff`` gives rj_ps 3.69 ps with no
   point filled. Which device of the divider or buffer returns NaN was not found.

12.2 signoff refused the wire load and the passives as sweep parameters
   ``signoff sim --at wl=2`` and ``--at rfac=`` stop with "the deck of bench osc never uses {wl}", because signoff
   looks for the parameter in the deck and not in the cells that the deck instantiates. ``make wireload`` and
   ``make crossings`` therefore write configurations of their own under ``build/``, with the locked limits
   included and only the corners changed, and ``make wireload`` checks that every corner of its copy carries the
   wire load it asked for.

13. Controller flow
===================

13.1 Flow synthesised at the command line's corner
   ``make pnr CORNER=tt`` handed CORNER=tt down to the flow's make, which overrode the flow's CORNER = WC for
   synthesis. ``bench/pnr.tcl`` now starts the flow's make without MAKEFLAGS, MFLAGS and MAKELEVEL.

13.2 OpenSTA session could not read the routed netlist
   The bench's own timing session stopped in ``read_verilog`` with ORD-2010, because no technology had been read.
   It now reads the Liberty files, then ``6_final.odb`` and then the SPEF, one corner per session.

13.3 rst_n used most of its bound
   With the port budget at the tree's mean arrival, rst_n took 1.74 ns of its 2 ns bound. rst_n is asynchronous
   and passes a two-flop synchroniser, so it now has a plain input delay of 0 against ref, still bounded to half a
   period and with no hold check.

13.4 Routed netlist would not compile in Icarus
   OpenROAD writes the port ``ref`` unescaped in ``6_final.v``, which is legal Verilog-2005, but Icarus with
   ``-g2012`` reads ``ref`` as a SystemVerilog keyword and stops on the port list. The logic bench now reads the
   netlist through a wrapper file that includes it between ```begin_keywords "1364-2005"`` and
   ```end_keywords``. The netlist itself is not edited, and an escaped ``\ref`` still works.

13.5 KLayout DRC left out of the bench
   The platform's KLayout deck on the final GDS of ``make pnr`` (commit 9e13fcf) took 337 core-seconds and gave 86
   markers. 25 lie inside the stock cells' own layouts (LIG, LISD, SDT, GATE, V0, V1 and via rules). 61 lie in the
   top cell: 14 M1.S.6, 6 M4.S.5, 5 V1.S.4 and 36 with no rule name. The detailed router, which works from the
   platform's technology LEF, sees none of them. They were not examined further, and the deck would add half the
   bench's time again, so drc_errors is the router's count and the markers stay an open question of the
   platform's two rule sets.

13.6 Test cases missing from a clean clone
   The first clean-clone ``.ci/run`` after the flow bench failed 14 datasheet tests. The ignore rule for the
   build's ``spec/`` folder matched the datasheet's report cases at any depth, and ``*.log`` matched the pnr
   bench's routing and gate-level log excerpts, so neither was committed, while the working tree still had them.
   The rule now names the root's ``/spec/`` only, ``tests/cases/`` is exempt from the ignore rules, and the
   cases are committed.

13.7 Run over its core-second budget
   The first clean-clone ``.ci/run`` with the flow bench (commit 601445d) ended in SIGNOFF PASS but took 12,952
   core-seconds, over the 12,000 budget. signoff ran eight benches side by side, and the detailed router ran a
   second thread beside them. The same loop bench took 5,043 core-seconds against 4,061 in an earlier run with
   the same netlists, so the benches slowed each other. ``make test`` now gives signoff ``-j 6`` and the flow
   routes on one thread, which costs the same CPU time (333 against 308 core-seconds for routing alone). The next
   clean-clone run (commit c9f212b) gave the same figures in 11,878 core-seconds, with the loop bench at 4,452.
   The margin is 1 %, so a further bench needs a saving elsewhere first.

13.8 KLayout markers on the routed controller
   The platform's KLayout deck gave 61 top-cell markers on the routed controller that the router, which works
   from the platform's technology LEF, does not see (``make drc``, pnr of commit be2dac3). The 14 M1.S.6 markers
   all sat on AOI21x1 and OAI21x1, where the router lands V1 on the upper tab of Y and its M1 enclosure comes
   19.3 nm from the corner of B (18 nm in the LEF, 20 nm in the design rule manual). Both cells are now kept out
   of synthesis, and the M1.S.6 markers are gone. The M1.S.2 slivers and V1.S.4 vias appear on the flow's gcd
   example too and are the platform's rule-set mismatch on M1 to M3. With the same change the detailed router
   took its pin access from global routing, and the route that followed has 34 M4.S.5 markers, against 6
   before: wire ends on adjacent M4 tracks that overlap by 1 nm. The LEF carries no parallel-run rule for them,
   so router settings were not found to avoid them (density 0.40, utilisation 55 %, one site of padding and M5 as
   top layer were tried), and they stay listed in ``signoff/pending``. The cell set moved the count: with the
   cells left out and the router computing its own pin access the route was the same, 34 markers, and the pin
   access reused on the old cell set gave the same first iteration as before. The count swung between 6, 22, 24
   and 34 across trial runs.

13.9 KLayout rule with a blank name
   36 of the 61 top-cell markers carried no rule name. The platform's deck writes its M1.S.2 output under a name
   of two spaces, and a few outputs lack the comma between name and description, so the name holds the rule
   twice and then its text. ``scripts/drc.tcl`` counts a blank name under the rule its description names, marked
   as unnamed, and keeps only the rule of a run-together name. All 36 were M1.S.2.

13.10 pnr bench and its fault over their CI time
   The pnr bench and its fault took 777 and 859 core-seconds in the clean-clone run of c9f212b. Detailed routing
   is about 290 s of each. The detailed router worked out every pin's access points again (34 s) after global
   routing had stored them, and now reuses them, and the flow's metric reports are skipped. In the gate-level
   runs d_cosim hands every accepted time step to the Icarus thread, which on another core cost a wake-up each
   time, so ngspice is held on the bench's core with taskset. Run side by side, the bench went from 671 to 599
   core-seconds and its fault from 686 to 543, and the fault's setup slack is -0.5318 ns. In the clean-clone run
   of ce45f82 they took 527 and 542.

13.11 Run over its core-second budget with the fits of its own runs (not met)
   With the logic bench and the pnr bench's gate-level run fitting their model on transistors at ss in their own
   runs, each fit about 230 core-seconds (oscillator bands 105, detector blind-zone searches 97, preset and pump
   14, charge runs 15), the clean-clone run of fabac9b took 10,388 core-seconds against 9,600, with the logic
   bench at 384, the pnr bench at 998 and their faults at 372 and 877. Three changes were tried. The fit no
   longer makes its charge runs, whose static offset no model used, which saves about 15 core-seconds in each of
   the five fits of a run. The logic bench builds both Verilator testbenches in one folder without optimisation,
   which took 15.5 core-seconds with the replays against 26. Four benches side by side instead of six, since a
   detector run of 12.7 s alone took 15.3 s with three others and 19.0 s with six, gave no saving in the whole
   run (10,388 core-seconds, fabac9b, four benches). The clean-clone run of db47aa5 with six benches took 9,809
   core-seconds, 2 % over. The same work differed by 6 % between the two runs, so a saving must come from the
   work itself: a fit shared between benches is ruled out, because each bench's model must come from its own
   run. A clean-clone run of 74c53f1, the same code, took 9,615 core-seconds, still past the budget. The budget
   stands in ``signoff/pending`` as ``ci_core_seconds``.

13.12 Run over its core-second budget with three offset levels (not met)
   The clean-clone .ci/run of commit cfd11db took 11,990 core-seconds against the 9,600 of the budget. The offset
   bench at 0.375, 0.5 and 0.625 vdd took 595 to 625 seconds a corner against about 290 at one level, the clken
   and dump benches added about 190, and the Verilated controller saved about 60 in the relock bench. No saving was
   made in this release beyond the Verilated controller and the 2 ps search step of the pfd bench. The budget stays
   in ``signoff/pending``.
   Two clean-clone runs of commit 81e75e8, which changed documents and the datasheet generator only, took 17,162
   and 17,181 core-seconds on an 8-core machine, the second beside a copy of the shared lock. Every bench took 23
   to 74 % longer than in the run of cfd11db with the same decks and netlists (loop 1,576 to 1,661 seconds a
   corner against 1,220 to 1,311, pfd 310 to 351 against 183 to 204), so the rise comes from the machine the run
   had and not from a bench. No saving was made in that commit.
