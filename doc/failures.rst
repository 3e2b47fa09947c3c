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

3. Loop bench
=============

3.1 No operating point for the whole loop
   With every block on transistors the operating point failed (gmin and source stepping both failed, and the
   transient operating point ended with NaN), while every block alone among behavioural stand-ins converged.
   The dynamic nodes of the detector and of the monitor's latches have no unique DC solution. The loop bench now
   ramps the PLL supply up in 1 ns from 0 V, which converges.

3.2 Step control stalled at reference edges
   With behavioural stand-ins the transient stopped with "timestep too small" at a reference edge, where the corner
   of a pulse source met an XSPICE event. The reference and control sources are now smooth functions feeding
   transistor drivers.

3.3 Supply ramp moved the preset
   The supply ramp coupled several mV into vctl (345.9 mV at 0.1 ns from a 350 mV preset), which relaxed with
   R1 C2 into the window where the oscillator was measured. The bench now holds the filter at the preset
   through the ramp and lets go at 2 ns.

3.4 Transistor loop too slow for a 40-cycle run
   One time step of the whole transistor loop took about 35 ms (1337 BSIM-CMG instances, 3370 equations, 2.3
   iterations a step, nine tenths of the time in device evaluation), so 175 ns at 1 ps steps would take about
   100 minutes a corner. The loop bench therefore runs as the specification allows beyond 30 minutes a corner:
   ten reference cycles on transistors alone, started at the preset with the phase step, and a 40-cycle
   settling run with the oscillator and dividers as a phase integrator fitted at the preset.
