.. ------------------------------------------------------------------------------
.. benches.rst  --  how the benches measure, with recorded runs
.. ------------------------------------------------------------------------------

=========================
lasova benches and runs
=========================

The sign-off benches measure each row of the specification on transistor netlists where the run time allows, and on
the behavioural model with its blocks measured on transistors where it does not. This document gives the method of
the benches whose figures need more than a line of explanation, with the runs recorded for them. Each figure names
the run that made it. The figures of the latest clean-clone sign-off run at every corner are in the generated
``doc/datasheet.rst``, and the figures quoted here from earlier runs were not repeated unless said so.

1. Loop bench
=============

The loop bench cannot run the whole transistor loop for 40 reference cycles within 30 minutes a corner. Its check
run simulates 51.6 ns of the whole loop in about 460 CPU seconds at tt, so 40 cycles from the same start, 172 ns,
would take about 26 minutes standalone and more beside the other benches of a sign-off run. It therefore runs as the
specification allows in that case:

1. The detector run: the pfd bench's own blind-zone searches and lock-pulse measurement (``bench/pfd.sp``) at the
   bench's corner, which give the model's blind zone in each mode and its lock pulse width.
2. A search on the transistor oscillator, dividers, output buffer and bias with their loads. vctl is stepped by a
   bench source, and the band and control voltage where the oscillator runs at 7.0 GHz (fb at 250 MHz) are found
   within 0.1 mV.
3. The check run: the whole loop on transistors, held at that preset until half a cycle before a reference edge
   that leads fb by 20 ps, then closed for ten reference cycles. It shows the count, the correction and its
   direction, and gives the supply power. The oscillator's rising edges are counted in every fb period of the ten
   cycles, and each count must be 28, because ten fb edges alone would also come from a divider that counts 27 or
   29. The error after ten cycles must be within half the step and vctl must rise by at least 0.1 mV, because a
   dead pump leaves the error at about 19.8 ps and vctl where it was. The reference edge before the step lags its
   fb edge by 300 ps, so that fb comes first in one cycle and ref in the next. This leaves the detector idle before
   the step edge whatever state it came out of the supply ramp in, and the step edge pairs with its own fb edge
   (``doc/failures.rst`` 8.15). Each move of the reference's phase holds ref low until just before the planned edge,
   so that a move gives no runt (8.16).
4. The settling run: 40 reference cycles from the same 20 ps step, at the same reference edge as the check run
   and after the same 300 ps pairing edge, with the oscillator and dividers replaced by a phase integrator fitted
   at the preset (7.0 GHz at the preset vctl, Kvco from the search). The detector, pump, filter, bias and monitor
   stay on transistors. lock_err_ps comes from this run. The charge that the pump leaves on C1 and C2 in each
   cycle is read from the two capacitor voltages, and a straight line through the charge against the cycle's
   phase error gives the charge at zero error (settling_charge_zero_fc) and the gain (settling_charge_gain_ua).
   The model's pump gives model_charge_zero_fc and its Icp for the same two figures.
5. The model run: the behavioural loop (``model/model_loop.tcl``) on the same step, with the oscillator fitted as
   in the settling run, the pump current, offset and leakage from operating points of the transistor pump at the
   preset, the lpf cell's values with the corner's rfac and cfac, and the detector's blind zone and lock pulse
   from the detector run in the bench's mode. step_err_settling_pct is the largest difference of the model's
   phase errors from the settling run's over the 40 cycles, and step_err_check_pct that from the check run's over
   its ten cycles, each as a share of the step. The second compares the model's oscillator and dividers with
   transistors, which the settling run, sharing the model's phase integrator, cannot. step_err_pct, which the
   specification's model_agreement row holds, is the larger of the two.

Both the check run and the settling run must start within 10 % of the 20 ps step, or the bench stops without a
lock figure. The bench refuses to run with LASOVA_MODEL set, a variable that once put behavioural stand-ins into
these runs, and refuses a cell netlist whose blocks hold anything but transistors, resistors, capacitors and
instances, or a top level whose instances are not the nine blocks.

The runs with the transistor oscillator use a 2 ps step ceiling, 71 steps a cycle at 7.0 GHz. Against a 1 ps
ceiling the ring ran 0.05 % slower at tt, which the search at the same ceiling takes up in the preset (0.9 mV
higher), and the check run's errors moved by 0.07 ps at most, in 463 CPU seconds against 797. The settling run uses
a 5 ps ceiling, because its fastest signals are the detector's own edges at 250 MHz, which the step control
follows. A 10 ps ceiling gave a singular matrix in the detector during the start-up.

2. Static phase error
=====================

The offset bench (``bench/offset.tcl``) runs the detector, pump, bias and filter on transistors in fast mode, with
the pfd bench's drivers (fb at divn's high time for N = 28). Lock points lie anywhere in the middle half of the
window, so the bench measures at 0.375, 0.5 and 0.625 vdd, with vctl and vc1 started at the level. Every
transistor carries its own threshold offset (mm = 1, vtsig = 10 mV), and seeds 1 to 30 each get their own ngspice
runs. A run holds the phase of ref against fb and starts one transient per phase from the operating point. The
charge left on C1 and C2 0.2 ns after the reference edge is the net charge of that cycle, and the static phase
error of a seed is the phase where it crosses zero. Each pair of phases must rise at half to twice the corner's
pump current (50 uA x vdd/0.7 V / rfac), and every run of a seed at one level must show the same operating point,
or the bench fails.

At each level one run without mismatch first gives the operating point, whose node voltages are the ``.nodeset``
of every later run at that level, so that the transient's operating point takes a few iterations instead of about
500 in gmin stepping. Each seed is then searched at each level as the spur bench searches its nominal offset: -10
and +10 ps, a third phase at their secant, and the zero from the pair that brackets it (failure 10.1). The runs
start 20 ps before the first reference edge and stop 0.2 ns after it. At tt, charges at -10, -2, +2 and +10 ps
moved by under 0.001 fC (about 0.01 ps) against the 0.1 ns start and 0.3 ns window that the spur bench keeps. A
search from two phases near each seed's expected zero would have saved a third of the runs, but its narrow pairs
rose at up to 2.03 times the pump current at ff (failure 10.4).

``spe_3sigma_ps`` and ``spe_worst_ps``, which the specification's rows hold, are the worst of the three levels, and
``spe_3sigma_level`` and ``spe_worst_level`` name the level as a share of vdd. ``spe_mean_ps`` and
``spe_sigma_ps`` are those of the level with the worst 3 sigma. Each level's figures are printed with the suffix
``_vlo``, ``_vmid`` or ``_vhi``, and ``seeds.txt`` lists each seed's error at the three levels with its phases and
charges.

``spe_nominal_ps`` is the offset at 0.5 vdd without mismatch. Whole cycles agree with the 0.3 ns window. Held at the nominal offset, the second of two whole cycles left 0.008,
0.006 and 0.009 fC on the filter at tt, ss and ff (spur bench), about 0.15 ps of phase.

On this release's pump the bench at three levels gives spe_3sigma_ps of 9.693, 12.294 and 7.664 ps and
spe_worst_ps of 6.643, 8.759 and 5.224 ps at tt, ss and ff, each at 0.625 vdd, with worst seed 12, 12 and 9
(runs on the schematic, outside a clean-clone run). Its figures at 0.5 vdd agree with those of the table below
within 0.002 ps.

The table below gives the offset bench's figures from the clean-clone run of commit db47aa5 (phase positive when ref
leads).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - spe_mean_ps
     - 1.959
     - 2.913
     - 1.260
   * - spe_sigma_ps
     - 2.211
     - 2.680
     - 1.767
   * - spe_3sigma_ps (|mean| + 3 sigma)
     - 8.593
     - 10.953
     - 6.561
   * - spe_worst_ps
     - 6.475
     - 8.236
     - 4.822
   * - spe_worst_seed
     - 12
     - 12
     - 12

3. Reference spur
=================

The spur bench (``bench/spur.tcl``) takes the oscillator's gain and the pump's ripple in lock from transistor
runs. The band is found as the controller finds it, by successive approximation at vdd/2, keeping each bit whose
band still runs at 7.0 GHz or faster. The vco then runs with its bias, div2 and output buffer at four control
levels 40 mV apart around the expected 7.0 GHz point, and Kvco is the slope of the pair of levels that brackets
7.0 GHz. The ripple run holds the detector, pump, bias and filter for two reference cycles at the static offset
of the circuit without mismatch, found as in the offset bench. vctl also carries the monitor, clocked by a ref
driver of its own, and a copy of the vco's V-I input branch. The harmonics of vctl from 250 MHz to 1 GHz are taken
over the second cycle, after the straight line between its end values is removed, and each gives a narrow-band
FM sideband of 20 log10(Kvco A / (2 n fref)). spur_dbc is the worst of the four.

The ripple run reads the second reference cycle at one phase. At ff its figure does not hold in steady state with
the monitor on vctl, so the spur bench's figures show the row met but are not a bound.

The table below gives the spur bench's figures from the clean-clone run of commit db47aa5.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band_7g
     - 3
     - 0
     - 4
   * - vctl_7g_mv
     - 346.41
     - 296.40
     - 303.02
   * - kvco_ghz_per_v
     - 4.494
     - 3.795
     - 4.218
   * - offset_nominal_ps
     - 1.839
     - 2.790
     - 1.136
   * - ripple_h1_uv (250 MHz)
     - 6.585
     - 28.665
     - 10.135
   * - spur_h1_dbc
     - -84.56
     - -73.25
     - -81.36
   * - ripple_h2_uv (500 MHz)
     - 7.007
     - 10.870
     - 4.127
   * - ripple_h3_uv (750 MHz)
     - 8.587
     - 14.411
     - 8.891
   * - ripple_h4_uv (1 GHz)
     - 4.611
     - 7.745
     - 4.650
   * - spur_dbc (worst harmonic)
     - -84.56
     - -73.25
     - -81.36
   * - cycle_charge_fc (second cycle)
     - 0.0076
     - 0.0056
     - 0.0092

4. Model bench
==============

The model bench (``bench/model.tcl``) measures at its own corner, on the transistor netlists, what the
open-loop gain needs, and then computes bandwidth and phase margin with ``model/loopgain.tcl``. Its runs are the
following:

1. A DC sweep of pump, filter and bias over the control window gives the up, down and idle currents into vctl
   at each resistor factor of the passive box.
2. The oscillator, with its bias, divider and buffer loads, steps through all 16 bands at vmid.
3. One band is run at vmid and 40 mV either side, which gives the log slope of f(vctl) below and above vmid.
4. For each ratio, the band whose lock point lies nearest vmid is taken, as the band search centres it. That band
   is run 20 mV either side of the estimated lock point, which gives the lock point and the local Kvco. A lock
   point more than 20 mV from its estimate is run again around itself.
5. At each other resistor factor of the box the slope run is repeated. Because the band search re-centres vctl,
   the lock points are kept and Kvco is scaled by the ratio of the slopes.

Bandwidth and margin are computed for every ratio, for the four corners of the box (rfac and cfac at 0.8 and 1.2)
and the corner's own passives, and for the up and the down current, with the detector's sampling delay of half a
reference period. The pump current at each resistor factor is the one measured at that factor, so its tracking
of R1 is measured and not assumed. The bench prints the extremes with the ratio, rfac and cfac of each, and each
ratio's band, lock point, Kvco and pump currents at the corner's own passives.

The table below gives, from the clean-clone run of commit db47aa5, the points where the extremes fell, and the
extremes with Kvco forced to both ends of the plan's budget (in proportion to the output frequency, with the measured pump currents).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - bw_min_mhz: N, rfac, cfac
     - 28, 1.2, 1.2
     - 28, 0.8, 1.2
     - 28, 1.2, 1.2
   * - bw_max_mhz: N, rfac, cfac
     - 14, 0.8, 0.8
     - 14, 1.2, 0.8
     - 14, 0.8, 0.8
   * - pm_min_deg: N, rfac, cfac
     - 28, 0.8, 0.8
     - 28, 0.8, 0.8
     - 28, 0.8, 0.8
   * - Kvco at N = 14 and 28 (GHz/V)
     - 2.42, 4.31
     - 2.47, 4.07
     - 2.35, 4.38
   * - Kvco scale at rfac 0.8 and 1.2
     - 1.049, 0.964
     - 1.080, 1
     - 1, 0.903
   * - Kvco forced to 3.5 and 5 GHz/V at 7 GHz: bandwidth (MHz)
     - 6.80 to 10.03
     - 5.80 to 9.12
     - 7.35 to 10.80
   * - Kvco forced to 3.5 and 5 GHz/V at 7 GHz: least margin (deg)
     - 57.82
     - 55.96
     - 58.61

At ss the least bandwidth falls at rfac 0.8, because the pump's reference gives 52 uA there instead of the 58 uA
that would keep Icp R1 fixed, so the loop gain is lower than at rfac 1.2. R1, C1 and C2 are read from the lpf
subcircuit of the netlist under test, so a wrong filter schematic moves these rows. In the faults check of the
same run, ``tests/faults/lpf_capacitors_swapped.patch`` (C1 and C2 swapped) took pm_min_deg to -3.52 to -3.77
degrees over the three corners.

5. Logic bench
==============

The logic bench (``bench/logic.tcl``) runs the controller's RTL in ngspice through d_cosim, inside the closed-loop
model of ``model/closed_loop.tcl``. The RTL is Verilated once a run into a shared library with the shim of
``model/lasova_cosim.cpp``, which d_cosim loads from each run folder. A gate netlist (section 7) runs in Icarus
instead, because its cell models hold primitives that Verilator cannot read and its unknowns need four states. The oscillator and both dividers are one phase integrator
(``model/oscdiv.va``) with the band table of the model fitted at ss, whose step shrinks toward each fb edge. divn's
registers copy p and band at the first fb edge after a load toggle, and the detector, pump, filter, preset and
vmon are the behavioural blocks with the fitted blind zones, pump current, offset and leakage and preset resistance.

The model is fitted in the bench's own run. The bench first runs the fit bench of ``bench/blocks.toml`` at ss
(``signoff sim bench/blocks.toml fit --corner ss``, into ``fit/`` of its run folder), which makes the measurement of
the relock bench (section 6, ``scripts/relock_fit.tcl``) on transistors and writes it to ``fit.txt``, one name and value a
line. A failed fit fails the bench. The bench prints the folder of the fit and the model figures of section 6.
R1, C1 and C2 are those that the fit read from its netlist, and the bench fails if its own netlist gives others.
The rows of the bench stand at tt, so sign-off runs it at tt, but its model is always the one at ss.

The bench has three runs and two testbenches, listed below with what each checks.

.. list-table::
   :header-rows: 1

   * - Case
     - Run
     - Checks
   * - Reset, req for N = 24 in the bias wait, then the bus at N = 14 and later N = 28 with no req, search of all eight ratios
     - main
     - clk_en low until the first lock, lock at N = 24 with clk_en high and never at another ratio, every code equal to the model's successive approximation, status registers, mode bit
   * - Entry 7 written with code 6 in the bias wait
     - main
     - every entry marked searched, entry 7 holding its own search result
   * - All 56 level changes, 0.8 us apart
     - main
     - no search, lock low from the request until one relock, clk_en after lock, stored codes, no loss
   * - Present code written one band slower while locked, and back three cycles later
     - main
     - clk_en and lock low a cycle or more before the band changes, no preset, one relock, then clk_en, final band the stored code
   * - Two ratios with codes written into the low and high outer quarters, visited twice each
     - main
     - one centring step each on the first visit and none on the second, each without the preset and with clk_en and lock low a cycle or more before the band changes, no other code moved
   * - Oscillator moved by -5 % at the ratio centred high and +5 % at the searched ratio whose lock point the move takes lowest
     - main
     - code refreshed by one band, relock inside the middle half
   * - Code five bands too slow written for N = 18
     - main
     - timeout, one new search, the entry marked searched, every other entry unchanged because the replaced code was written
   * - Target at a band's decision point less half a count at N = 22
     - main
     - lock with vctl inside the middle half
   * - Oscillator slowed after the search of N = 24 until the chosen band is 2 % slow at vdd
     - main
     - timeout, lock in the next faster band, no cal_fail
   * - Oscillator slowed until band 0 is 1 % slow at N = 28
     - main
     - loss reported through the signed sum, cal_fail, clk_en low and busy high after it
   * - fb held low from reset
     - silent
     - cal_fail, clk_en never high, busy high
   * - N = 14 with every band too fast
     - fast
     - cal_fail, clk_en never high
   * - Reset test (Icarus)
     - reset_tb
     - every output at its reset value while rst_n is low, with addr stepped through 0 to 15, from power-up and in one asynchronous reset mid-run, and no unknown output after either release
   * - fb swept over +-100 ps around ref at 1 ps in two cycles
     - sweep_tb
     - lock declared once at the same cycle from either end, never dropped

Every run's controller pins are written to ``ctrl_trace.txt`` by the shim (by the Icarus wrapper for a netlist), and
the inputs are replayed in Verilator with line coverage, where each replay must give the recorded outputs. Both
testbenches are built in one folder without optimisation, which took 15.5 core-seconds with the replays against 26
for two optimised builds, with the same coverage files. A ``make logic`` run of commit 1641927 first ran the fit
bench at ss into its own folder, which fitted the same model as the relock bench (band 0 at 7.154 GHz and band 15 at
3.252 GHz at vmid, blind zones of 32.5 and 35.5 ps, a 42.26 ps lock pulse, 38.73 uA of pump current and a 459.3 ohm
preset switch). Its 39 checks all passed (failures = 0), with a line coverage of ``rtl/`` of 93.46 %. The run took
392 core-seconds, 232 of them in the fit's ngspice runs, among them 15 in charge runs that the fit no longer makes.

A ``make logic`` run of commit d7ac571, with the Verilated controller, passed its 48 checks (failures = 0) with the
same model figures and a line coverage of 93.46 %. The loss of lock at N = 22 came at 107.481 us, as with Icarus
(``doc/failures.rst`` 11.7). The bench took 311 core-seconds (298 user and 13 system, with ``make lint``), of which
ngspice took 284: 197 in the fit and 74, 13 and 1.5 in the main, silent and fast runs. The controller's build took
about 10 core-seconds.

The two controllers were compared on one short run (``scripts/cosim_compare.tcl``, on the fit of that run): reset,
calibration from a request for N = 28 in the bias wait, a step to N = 20 and back with the preset, and the step from
N = 28 to 14 without it, 26 us in all. Every change of every controller pin in the two pin traces agreed to within
1 ps, every recorded control change to within 0.01 ps, and the three steps gave the same relock times, lock flags,
errors and cycles slipped. Icarus takes a d_cosim time down to the whole picosecond below, so an input change can
stand 1 ps earlier in its trace than in the shim's, which rounds. The run took 24.2 ngspice seconds with Icarus and
15.3 with the Verilated controller.

The lines not reached are the centring step after the lock that follows a search, a loss within 16 windows of such
a lock, a pending request for a ratio with no code, the up branch of the band step, and the search of a target
whose code was cleared during calibration. The clamp of the code shift in ``regs.sv`` is not reached either, because
no refresh in the bench moves a searched code past 0 or 15. ``make ctrl-test`` covers the clamp at 0, the centring
step after a search and the cleared target. The bench's log lists every line. With the lock detector's signed sum
removed (``tests/faults/lockdet_no_signed_sum.patch``) the bench of the clean-clone run of commit db47aa5 gave failures = 2
in the faults check, and so did ``make logic`` on a patched copy of commit 87e8f20 with the Verilated controller
(``slow_n28 loss_reported`` and ``cal_fail``, 351 core-seconds). With the reset of the search results
removed (``tests/cases/reset/results_no_reset.patch``, applied to a copy by ``tests/reset_test.test``) the reset test
fails at address 11.

6. Relock bench
===============

The relock bench (``bench/relock.tcl``) first measures the blocks on transistors at ss
(``scripts/relock_fit.tcl``): the 16 bands at 0.375 and 0.625 vdd, the blind zones of both detector modes and the
lock pulse width with pfd.sp's own searches, the pump's current, offset and leakage at vmid, and the preset switch
from the residual on C1 after 32 ns of vset. R1, C1 and C2 come from the netlist. The model's detector carries both
blind zones and takes the one that the controller's pc_en output selects. The bench then Verilates the controller's
RTL once, as the logic bench does (section 5), and runs the closed-loop model with it once in each mode: reset, a request for N = 28 in the bias wait, calibration of all
eight ratios by the model's own search, and the 56 ratio steps chained through every ordered pair, each request
2 us after the last, followed by one step from N = 28 to 14 with the preset held off. Relock time runs from the
reference edge that samples req to the last reference edge whose phase error lies more than 10 ps from the mean of
the dwell's last 32 edges (``scripts/relock_time.tcl``). The phase error counts fb edges, so a slipped cycle adds a
whole period to it, and the cycles slipped in a step are the whole periods between the error at the sampling edge and
the final value. The bench prints them for every step and as ``MODE_no_preset_slips`` for the step without the
preset, and fails where that difference lies more than a quarter period from a whole number.

Two band changes of a running loop follow the steps. A code whose lock point lies in the upper outer quarter of
the window is written with its valid bit for a ratio other than the present one, and that ratio is requested, so
that the monitor steps the code one band toward the faster band after 16 windows. The model's bands lie about
0.12 vdd apart, so no code one band slower than the search result reaches that quarter, and the code is two bands
slower. 4 us after the request, that ratio's own entry is written one band faster than its present band, and the
run ends 2.5 us later. Over each whole run the bench checks two controller outputs, with the figures listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - pc_en_wrong_ns
     - Time after the first reference edge in which pc_en differs from the run's mode (high in fast mode, low in fallback), summed over both runs
   * - clk_period_min_pct
     - Least oscillator period while clk_en is high, as a share of the level's period (14 + 2p reference periods, p the controller's output), over both runs
   * - MODE_clk_period_min_us, MODE_clk_period_min_step
     - Time of the least period's later edge and the step in force (0 before the first request, 58 for the centring, 59 for the write)
   * - MODE_clk_en_intervals, MODE_clk_periods
     - Intervals with clk_en high, and the periods counted in them

The tile clock is the oscillator itself, so the model writes the oscillator's phase in cycles at every time point.
Each whole cycle is an edge, placed by linear interpolation between time points, and a period counts only when
both its edges lie in one interval with clk_en high.

In the clean-clone run of commit db47aa5 the measured model had band 0 at 7.154 GHz and band 15 at 3.252 GHz at vmid,
blind zones of 32.5 and 35.5 ps, a 42.3 ps lock pulse, 38.7 uA of pump current and a 459 ohm preset switch. Every
step relocked within 0.468 us in both modes (the steps to N = 14 from 18, 20 and 26 are the slowest), the lock
flag rose 0.296 us after every request, and vc1 lay within 0.19 mV of vmid at every release. The largest phase
error of a step was 1.28 ns, from N = 24 to 14. The step without the preset relocked in 0.344 us in both modes,
with vc1 37.6 mV below vmid at its release. With stored codes and the preset the two modes relock alike, as the plan expected, and at ss the
precharge shortens the blind zone by only 3 ps, so the step without the preset shows no difference either.

The table below gives the mode and clock figures of a run of ``make relock MODE=`` on commit 159f767 (model measured
at ss, both modes, with the controller that retunes a running loop). Its relock figures equal those of the
clean-clone run.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast
     - fallback
   * - pc_en_wrong_ns
     - 0.000
     - 0.000
   * - clk_period_min_pct
     - 99.624
     - 99.624
   * - Least share at
     - 134.377 us, step 58
     - 134.377 us, step 58
   * - clk_en-high intervals
     - 61
     - 61
   * - Periods counted
     - 572,235
     - 572,235

The least share came 4 ns after clk_en rose at the first lock of the centring visit (N = 16, code 13 with its lock
point at 0.727 vdd), while vctl was still moving toward that point. The centring step to band 12 and the write of
code 11 to the present entry each dropped clk_en before the band reached divn and raised it at the next lock. Two
deliberate test bugs, each applied to a copy of the tree and never part of the product, show that the figures
move. With clk_en held high through a retune (``tests/cases/relock/retune_clk_en_high.patch``, on commit 159f767, fast
mode) clk_period_min_pct fell to 94.723 % at 135.414 us in step 58, the centring step running the clock on the
faster band. With pc_en held high (``tests/cases/relock/pc_en_stuck_high.patch``, on commit ef4edbc, fallback mode)
pc_en_wrong_ns was 140,510 ns, the whole run after the first reference edge, while the relock figures did not move.

The run took 609 core-seconds (496 user and 113 system), of which ngspice took 571: 247 for the block
measurements and 164 and 160 for the closed-loop runs. Each run writes its phase at 3.2 million time points (51 MB)
and simulates 6.5 us more (4.9 %) for the two band changes. Saving the phase showed no cost above the machine's
spread, since two pairs of 22 us runs side by side took 26.8 and 23.7 ngspice seconds with it and 29.6 and 25.1
without. The clock measurement takes about 5 s of Tcl a run. Run side by side on one fit, the fast run of the commit
before took 144 ngspice seconds and 156 in all, and this commit's took 158 and 175, 12 % more.

A ``make relock MODE=`` run of commit b3e6172, with the Verilated controller, gave the relock and lock-flag figures
above in both modes, vc1 within 0.19 mV of vmid at every release, pc_en_wrong_ns = 0 and clk_period_min_pct =
99.624 % at 134.377 us in step 58. It counted 572,236 periods in 61 intervals, one period more than the run of
commit 159f767 with Icarus. No step slipped a cycle in either mode. In the step without the preset, from N = 28 to
14, vc1 started 37.6 mV below vmid and the error peaked at 307.8 ps, under a tenth of a period, so neither blind
zone was reached and the two modes relocked alike in 0.344 us. The run took 415 core-seconds (395 user and 21
system) on a machine shared with other runs. ngspice took 370 of them: 201 for the block measurements and 87 and 82
for the fast and fallback runs, against 164 and 160 with Icarus. The controller's build took about 10. An earlier
run of the same code without the slip count took 401 core-seconds with the same figures.

7. Controller flow
==================

``bench/pnr.tcl`` (the pnr bench, ``make pnr``) takes ``lasova_ctrl`` through the kit's stock OpenROAD flow on the ASAP7
standard cells, with the settings in ``flow/config.mk``. Synthesis maps at the slow corner (CORNER = WC), and
placement, the clock tree and routing repair against the slow and fast libraries together (CORNERS = slow fast),
with 20 ps of setup and hold margin. After the tree the SDC is read again (``flow/post_cts.tcl``), so that port
delays count from the tree's mean arrival, and timing is repaired. The bench then loads each library corner on its
own in OpenSTA with the routed design and the flow's own extraction (``6_final.spef``, the platform's rcx rules) and
a 5 % derate on every delay, and reports the worst setup and hold slack. drc_errors is the detailed router's count
after its last iteration. gate_failures comes from the logic bench run on the routed netlist (``6_final.v``) with the
stock cells' Verilog models and no delays (``bench/logic.tcl -netlist``). That run has the three closed-loop cases
and the reset test of section 5, but no coverage, which is a measure of the RTL. It fits its own model at ss as
the logic bench does, into ``gatesim/fit/`` of the pnr run folder, and takes R1, C1 and C2 from the netlist that the
fit read, because the netlist that signoff gives the pnr bench holds no cells. The bench prints the folder of that
fit. ``make pnr`` on commit 455e91d gave gate_failures = 0, a worst setup slack of 0.2581 ns (slow), a worst hold
slack of 0.025 ns (fast) and drc_errors = 0. The bench took 1,090 core-seconds on a machine shared with other
runs, where the clean-clone run of commit db47aa5 took 660 without the fit, which costs about 230. ``make pnr`` on
commit 87e8f20, whose closed-loop model runs the RTL Verilated and a netlist in Icarus, gave gate_failures = 0 over
44 checks, a worst setup slack of 0.2853 ns (slow), a worst hold slack of 0.0218 ns (fast) and drc_errors = 0 in 943
core-seconds. Its three gate-level runs took 141, 3.5 and 28 ngspice seconds, a quarter of them system time.

The constraints (``flow/constraint.sdc``, in ps and fF) time ref at 250 MHz and fb at 1.4 ns, because a search in a
band that is too fast divides up to about 9 GHz by 14. ref and fb are asynchronous. The Gray bus from the fb
counter into its synchroniser is held to one fb period with no hold check, and rst_n, which passes a two-flop
synchroniser, to half a ref period. Data ports leave 40 % of the ref period to the far side, are driven by a small
buffer and load each output with 5 fF.

The table below gives the bench's figures from the clean-clone run of commit db47aa5. ``make pnr`` on commit 455e91d
gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Worst
     - Limit
   * - setup_slack_ns
     - 0.258
     - 0.544
     - 0.258
     - at least 0
   * - hold_slack_ns
     - 0.037
     - 0.025
     - 0.025
     - at least 0
   * - drc_errors
     - \ 
     - \ 
     - 0
     - 0
   * - gate_failures
     - \ 
     - \ 
     - 0
     - 0

The worst setup path is the combinational path from addr to rdata, and the worst hold path a reset removal at the
fast corner. drc_errors is the detailed router's count, which sees only the rules of the platform's technology LEF.
``make drc`` (``scripts/drc.tcl``, not a sign-off bench) runs the platform's KLayout deck on the routed controller of
``build/pnr`` and on the flow's own gcd example, routed by the same flow into ``build/drc``, and prints the markers by
rule. The table below gives the top-cell markers of both, before the fix below (pnr on commit be2dac3) and after
it (commit fa9148e), with the cause read from the markers.

.. list-table::
   :header-rows: 1

   * - Rule
     - lasova_ctrl before
     - lasova_ctrl after
     - gcd
     - Cause
   * - M1.S.6, M1 corner-to-corner spacing
     - 14
     - 0
     - 0
     - The router lands V1 on the upper tab of Y of AOI21x1 and OAI21x1, whose M1 enclosure comes 19.3 nm from the corner of B, where the technology LEF allows 18 nm and the design rule manual asks for 20 nm. Both cells are kept out of synthesis (``flow/config.mk``)
   * - M1.S.2, M1 spacing next to an edge over 36 nm (no name in the deck)
     - 36
     - 41
     - 9
     - The router's V1 sits 9 nm off the Y pin's vertical leg of AND3x1 and OR3x1, because the M1 tracks are offset from the pin centres, and its pad leaves a 13 nm notch where the manual asks 25 nm. gcd shows the same. The platform's rule-set mismatch on M1 to M3 ("Add fixed ASAP7 1x tech LEF for M1-M3")
   * - V1.S.4, V1 corner spacing at an M2 end-cap
     - 5
     - 3
     - 1
     - Two V1 on neighbouring pins of one cell, diagonal one track apart, about 25 nm corner to corner against 27 nm. gcd shows the same. The same rule-set mismatch
   * - M4.S.5, parallel run of M4 on adjacent tracks
     - 6
     - 34
     - 0
     - Wire ends on adjacent M4 tracks, 24 nm apart, that overlap by 1 nm, a run shorter than the 44 nm that the rule asks. The technology LEF carries no such rule, so the router cannot avoid it. Not fixed, and listed in ``signoff/pending``
   * - GATE.S.1, gate pitch
     - 0
     - 0
     - 22
     - gcd only: the half-site filler's gate is 0.5 nm shorter than its neighbours'

Inside the stock cells the deck gives 25 markers for lasova_ctrl and 9 for gcd (LIG, SDT, V0 and via rules of
the cells' own layouts). The fix also took the detailed router's pin access from global routing and skipped the
flow's metric reports, which brought the pnr bench from 777 to about 600 core-seconds. The M4.S.5 markers grew
from 6 to 34 with the new cell set (the pin access change alone routed the same), and their count stands in ``signoff/pending`` under ``pnr_drc_klayout_m4``. ``make drc``
took 345 s on the routed controller and gcd. The flow's own ``make lvs`` fails as installed and is not run.
With the fb period typed in ns in the ps SDC (``tests/faults/fb_period_in_ns.patch``), the faults check of the same
run gave a setup slack of -0.5343 ns.

8. Doubled wire loads
=====================

No analog block is drawn on this kit, so every netlist carries an estimated wire load of 0.15 fF times the
corner parameter wl on each local net, and the locked corners set wl = 1. Doubled wire loads stand in for layout.
``make wireload CORNER=`` runs every bench that has corners (osc, pfd, start, offset, spur, model, loop, jitter and
relock) at wl = 1 and at wl = 2, and ``scripts/wireload.tcl`` compares the two runs row by row. signoff takes
``--at wl`` only for a deck that names wl itself, so each run uses a copy of the configuration in
``build/wireload_CORNER/`` whose corners carry its wl. Each cell of the tables gives the figure and, in parentheses,
its margin as a percent of the limit (the margin itself where the limit is zero). The margin change is the margin
at wl = 2 less that at wl = 1, so a negative change is lost margin. Rows marked (model) come from the behavioural
model with its blocks measured on transistors at the corner, jitter is an estimate, and every other figure comes
from transistor schematics. The runs were made on commits e09bd91 (tt) and e77173f (ss, ff), in the release of
commit c9f212b, and have not been repeated since.

The table below gives tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - wl = 1 (margin)
     - wl = 2 (margin)
     - Margin change
   * - range_low
     - at most 3.5 GHz
     - 3.041 GHz (13.1 %)
     - 3.04 GHz (13.1 %)
     - +0.00092 GHz
   * - range_high
     - at least 7 GHz
     - 9.313 GHz (33.0 %)
     - 9.307 GHz (33.0 %)
     - -0.00618 GHz
   * - band_overlap
     - at least 15 %
     - 67.96 % (353.1 %)
     - 67.93 % (352.9 %)
     - -0.023 %
   * - blind_zone
     - at most 50 ps
     - 25.5 ps (49.0 %)
     - 28 ps (44.0 %)
     - -2.5 ps
   * - blind_zone_typ
     - at most 35 ps
     - 25.5 ps (27.1 %)
     - 28 ps (20.0 %)
     - -2.5 ps, stretch
   * - blind_zone_fallback
     - none
     - 26 ps
     - 28.5 ps
     - stretch
   * - static_error
     - at most 15 ps
     - 8.593 ps (42.7 %)
     - 10.12 ps (32.5 %)
     - -1.531 ps
   * - static_error_worst
     - at most 15 ps
     - 6.475 ps (56.8 %)
     - 7.727 ps (48.5 %)
     - -1.252 ps
   * - ref_spur
     - at most -32 dBc
     - -84.56 dBc (164.2 %)
     - -85.59 dBc (167.5 %)
     - +1.03 dBc
   * - bandwidth_low (model)
     - at least 5 MHz
     - 8.149 MHz (63.0 %)
     - 8.226 MHz (64.5 %)
     - +0.077 MHz
   * - bandwidth_high (model)
     - at most 15 MHz
     - 10.06 MHz (32.9 %)
     - 9.783 MHz (34.8 %)
     - +0.277 MHz
   * - phase_margin (model)
     - at least 50 deg
     - 59.69 deg (19.4 %)
     - 59.73 deg (19.5 %)
     - +0.04 deg
   * - relock_fast (model)
     - at most 1 us
     - 0.308 us (69.2 %)
     - 0.308 us (69.2 %)
     - +0 us
   * - relock_fallback (model)
     - at most 2 us
     - 0.308 us (84.6 %)
     - 0.308 us (84.6 %)
     - +0 us
   * - relock_fast_stretch (model)
     - at most 0.6 us
     - 0.308 us (48.7 %)
     - 0.308 us (48.7 %)
     - +0 us, stretch
   * - jitter (estimate)
     - at most 5 ps
     - 4.052 ps (19.0 %)
     - 4.051 ps (19.0 %)
     - +0.00054 ps
   * - lock_typ
     - at most 15 ps
     - 0.663 ps (95.6 %)
     - 1.043 ps (93.0 %)
     - -0.38 ps
   * - lock
     - at most 15 ps
     - 0.663 ps (95.6 %)
     - 1.043 ps (93.0 %)
     - -0.38 ps
   * - power
     - at most 13 mW
     - 1.885 mW (85.5 %)
     - 1.898 mW (85.4 %)
     - -0.013 mW
   * - model_agreement
     - at most 20 %
     - 13.44 % (32.8 %)
     - 12.94 % (35.3 %)
     - +0.5 %
   * - band_middle_overlap
     - at least 0 %
     - 38.57 % (38.57)
     - 38.53 % (38.53)
     - -0.0342 %
   * - kvco_second_quarter
     - 3.5 to 5 GHz/V
     - 4.294 GHz/V (14.1 %)
     - 4.291 GHz/V (14.2 %)
     - +0.00352 GHz/V
   * - kvco_third_quarter
     - 3.5 to 5 GHz/V
     - 4.363 GHz/V (12.7 %)
     - 4.357 GHz/V (12.8 %)
     - +0.00581 GHz/V
   * - check_count
     - 10 to 10
     - 10 (0.0 %)
     - 10 (0.0 %)
     - +0
   * - check_direction
     - at least 0 mV
     - 0.255 mV (0.255)
     - 0.273 mV (0.273)
     - +0.018 mV
   * - check_correction
     - at most 20 ps
     - 2.703 ps (86.5 %)
     - 2.962 ps (85.2 %)
     - -0.259 ps
   * - bias_start_iref
     - at most 20 ns
     - 1.198 ns (94.0 %)
     - 1.196 ns (94.0 %)
     - +0.00213 ns
   * - bias_start_ibias
     - at most 20 ns
     - 0.3233 ns (98.4 %)
     - 0.335 ns (98.3 %)
     - -0.01165 ns
   * - bias_settle
     - at most 1024 ns
     - 98.25 ns (90.4 %)
     - 98.28 ns (90.4 %)
     - -0.0271 ns

At tt the detector's blind zone loses the most (2.5 ps), then static_error (1.53 ps) and static_error_worst
(1.25 ps). No row is lost.

The table below gives ss.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - wl = 1 (margin)
     - wl = 2 (margin)
     - Margin change
   * - range_low
     - at most 3.5 GHz
     - 2.91 GHz (16.9 %)
     - 2.909 GHz (16.9 %)
     - +0.00123 GHz
   * - range_high
     - at least 7 GHz
     - 7.804 GHz (11.5 %)
     - 7.798 GHz (11.4 %)
     - -0.0063 GHz
   * - band_overlap
     - at least 15 %
     - 72.7 % (384.7 %)
     - 72.68 % (384.5 %)
     - -0.0243 %
   * - blind_zone
     - at most 50 ps
     - 32.5 ps (35.0 %)
     - 36 ps (28.0 %)
     - -3.5 ps
   * - blind_zone_typ
     - at most 35 ps
     - 32.5 ps (7.1 %)
     - 36 ps (-2.9 %)
     - -3.5 ps, lost, stretch
   * - blind_zone_fallback
     - none
     - 35.5 ps
     - 39.5 ps
     - stretch
   * - static_error
     - at most 15 ps
     - 10.95 ps (27.0 %)
     - 12.98 ps (13.5 %)
     - -2.029 ps
   * - static_error_worst
     - at most 15 ps
     - 8.236 ps (45.1 %)
     - 9.906 ps (34.0 %)
     - -1.67 ps
   * - ref_spur
     - at most -32 dBc
     - -73.25 dBc (128.9 %)
     - -72.97 dBc (128.0 %)
     - -0.28 dBc
   * - bandwidth_low (model)
     - at least 5 MHz
     - 7.15 MHz (43.0 %)
     - 7.152 MHz (43.0 %)
     - +0.002 MHz
   * - bandwidth_high (model)
     - at most 15 MHz
     - 9.001 MHz (40.0 %)
     - 8.983 MHz (40.1 %)
     - +0.018 MHz
   * - phase_margin (model)
     - at least 50 deg
     - 58.31 deg (16.6 %)
     - 58.32 deg (16.6 %)
     - +0.01 deg
   * - relock_fast (model)
     - at most 1 us
     - 0.468 us (53.2 %)
     - 0.492 us (50.8 %)
     - -0.024 us
   * - relock_fallback (model)
     - at most 2 us
     - 0.468 us (76.6 %)
     - 0.492 us (75.4 %)
     - -0.024 us
   * - relock_fast_stretch (model)
     - at most 0.6 us
     - 0.468 us (22.0 %)
     - 0.492 us (18.0 %)
     - -0.024 us, stretch
   * - jitter (estimate)
     - at most 5 ps
     - missing
     - missing
     - missing
   * - lock_typ
     - at most 15 ps
     - 1.683 ps (88.8 %)
     - 1.741 ps (88.4 %)
     - -0.058 ps
   * - lock
     - at most 15 ps
     - 1.683 ps (88.8 %)
     - 1.741 ps (88.4 %)
     - -0.058 ps
   * - power
     - at most 13 mW
     - 1.45 mW (88.8 %)
     - 1.462 mW (88.8 %)
     - -0.012 mW
   * - model_agreement
     - at most 20 %
     - 18.52 % (7.4 %)
     - 19.01 % (4.9 %)
     - -0.49 %
   * - band_middle_overlap
     - at least 0 %
     - 47.35 % (47.35)
     - 47.31 % (47.31)
     - -0.0403 %
   * - kvco_second_quarter
     - 3.5 to 5 GHz/V
     - 4.109 GHz/V (17.4 %)
     - 4.103 GHz/V (17.2 %)
     - -0.00655 GHz/V
   * - kvco_third_quarter
     - 3.5 to 5 GHz/V
     - 4.125 GHz/V (17.9 %)
     - 4.117 GHz/V (17.6 %)
     - -0.0082 GHz/V
   * - check_count
     - 10 to 10
     - 10 (0.0 %)
     - 10 (0.0 %)
     - +0
   * - check_direction
     - at least 0 mV
     - 0.276 mV (0.276)
     - 0.28 mV (0.28)
     - +0.004 mV
   * - check_correction
     - at most 20 ps
     - 1.783 ps (91.1 %)
     - 2.076 ps (89.6 %)
     - -0.293 ps
   * - bias_start_iref
     - at most 20 ns
     - 1.98 ns (90.1 %)
     - 1.977 ns (90.1 %)
     - +0.00236 ns
   * - bias_start_ibias
     - at most 20 ns
     - 0.2762 ns (98.6 %)
     - 0.2916 ns (98.5 %)
     - -0.01538 ns
   * - bias_settle
     - at most 1024 ns
     - 141.1 ns (86.2 %)
     - 141.1 ns (86.2 %)
     - -0.032 ns

At ss static_error loses half of its margin (from 27.0 to 13.5 % of the limit), blind_zone loses 3.5 ps and
model_agreement falls from 7.4 to 4.9 % of its limit. The stretch row blind_zone_typ, which the specification holds
at tt only, would be lost here (36 ps against 35 ps). No binding row is lost.

The table below gives ff.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - wl = 1 (margin)
     - wl = 2 (margin)
     - Margin change
   * - range_low
     - at most 3.5 GHz
     - 3.053 GHz (12.8 %)
     - 3.052 GHz (12.8 %)
     - +0.00061 GHz
   * - range_high
     - at least 7 GHz
     - 10.96 GHz (56.5 %)
     - 10.95 GHz (56.4 %)
     - -0.0056 GHz
   * - band_overlap
     - at least 15 %
     - 61.08 % (307.2 %)
     - 61.05 % (307.0 %)
     - -0.0221 %
   * - blind_zone
     - at most 50 ps
     - 19.5 ps (61.0 %)
     - 21 ps (58.0 %)
     - -1.5 ps
   * - blind_zone_typ
     - at most 35 ps
     - 19.5 ps (44.3 %)
     - 21 ps (40.0 %)
     - -1.5 ps, stretch
   * - blind_zone_fallback
     - none
     - 19.5 ps
     - 21.5 ps
     - stretch
   * - static_error
     - at most 15 ps
     - 6.561 ps (56.3 %)
     - 7.763 ps (48.2 %)
     - -1.202 ps
   * - static_error_worst
     - at most 15 ps
     - 4.822 ps (67.9 %)
     - 5.715 ps (61.9 %)
     - -0.893 ps
   * - ref_spur
     - at most -32 dBc
     - -81.36 dBc (154.2 %)
     - -79.16 dBc (147.4 %)
     - -2.2 dBc
   * - bandwidth_low (model)
     - at least 5 MHz
     - 8.397 MHz (67.9 %)
     - 8.365 MHz (67.3 %)
     - -0.032 MHz
   * - bandwidth_high (model)
     - at most 15 MHz
     - 10.18 MHz (32.1 %)
     - 10.18 MHz (32.1 %)
     - +0.005 MHz
   * - phase_margin (model)
     - at least 50 deg
     - 59.96 deg (19.9 %)
     - 59.95 deg (19.9 %)
     - -0.01 deg
   * - relock_fast (model)
     - at most 1 us
     - 0.196 us (80.4 %)
     - 0.204 us (79.6 %)
     - -0.008 us
   * - relock_fallback (model)
     - at most 2 us
     - 0.196 us (90.2 %)
     - 0.204 us (89.8 %)
     - -0.008 us
   * - relock_fast_stretch (model)
     - at most 0.6 us
     - 0.196 us (67.3 %)
     - 0.204 us (66.0 %)
     - -0.008 us, stretch
   * - jitter (estimate)
     - at most 5 ps
     - missing
     - missing
     - missing
   * - lock_typ
     - at most 15 ps
     - 0.249 ps (98.3 %)
     - 2.158 ps (85.6 %)
     - -1.909 ps
   * - lock
     - at most 15 ps
     - 0.249 ps (98.3 %)
     - 2.158 ps (85.6 %)
     - -1.909 ps
   * - power
     - at most 13 mW
     - 2.682 mW (79.4 %)
     - 2.697 mW (79.3 %)
     - -0.015 mW
   * - model_agreement
     - at most 20 %
     - 7.04 % (64.8 %)
     - 13.67 % (31.6 %)
     - -6.63 %
   * - band_middle_overlap
     - at least 0 %
     - 26.22 % (26.22)
     - 26.19 % (26.19)
     - -0.0292 %
   * - kvco_second_quarter
     - 3.5 to 5 GHz/V
     - 4.119 GHz/V (17.7 %)
     - 4.117 GHz/V (17.6 %)
     - -0.0016 GHz/V
   * - kvco_third_quarter
     - 3.5 to 5 GHz/V
     - 4.425 GHz/V (11.5 %)
     - 4.421 GHz/V (11.6 %)
     - +0.00396 GHz/V
   * - check_count
     - 10 to 10
     - 10 (0.0 %)
     - 10 (0.0 %)
     - +0
   * - check_direction
     - at least 0 mV
     - 0.426 mV (0.426)
     - 0.429 mV (0.429)
     - +0.003 mV
   * - check_correction
     - at most 20 ps
     - 3.012 ps (84.9 %)
     - 3.261 ps (83.7 %)
     - -0.249 ps
   * - bias_start_iref
     - at most 20 ns
     - 0.7833 ns (96.1 %)
     - 0.7833 ns (96.1 %)
     - +3e-06 ns
   * - bias_start_ibias
     - at most 20 ns
     - 0.3149 ns (98.4 %)
     - 0.3213 ns (98.4 %)
     - -0.006414 ns
   * - bias_settle
     - at most 1024 ns
     - 62.9 ns (93.9 %)
     - 62.92 ns (93.9 %)
     - -0.0217 ns

At ff model_agreement loses the most (from 64.8 to 31.6 % of the limit), with the lock error growing from 0.25 to
2.16 ps, ref_spur losing 2.2 dB and static_error 1.2 ps. No row is lost. The jitter bench gives no figure at ss or
ff at either wire load, which the specification does not ask for, because it holds jitter at tt only: at ss the
last 1 ns window of its band search holds fewer than seven rising edges, and at ff the operating point of its
oscillator noise run at -40 C does not converge (``doc/failures.rst`` 12.1).

The three corners took 21,135 core-seconds (6,902 at tt, 6,444 at ss and 7,789 at ff, both wire loads together),
and the comparison is not part of ``.ci/run``.

9. Crossings of the ranges
==========================

The locked corners pair the slow process with low supply, high temperature and high passives, and the fast process
with the opposite. ``make crossings`` runs each block's shortest bench at the four crossings that those pairs leave
out, each written as a corner of a generated configuration (signoff takes ``--at rfac=`` only for a deck that names
rfac itself). The cases are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Process
     - vdd (V)
     - temp (C)
     - rfac, cfac
   * - ss_cold
     - ss
     - 0.665
     - -40
     - 1.2
   * - ff_hot_low
     - ff
     - 0.665
     - 125
     - 0.8
   * - ff_passives_high
     - ff
     - 0.735
     - -40
     - 1.2
   * - ss_passives_low
     - ss
     - 0.665
     - 125
     - 0.8

Each block runs on the bench listed below. lpf and buf have no bench of their own.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Notes
   * - pfd
     - pfd
     - both detector modes in every run, with cp, bias and lpf as its load
   * - cp, lpf
     - cp
     - pump currents over the window, buffers, preset, amplifier margins, filter start charge
   * - vco
     - osc
     - all 16 bands at both ends of the window, with div2 and buf as loads
   * - div2, divn
     - div
     - div2 toggle limit, 28 to 14 and 14 to 28 at 7 GHz
   * - vmon, buf
     - mon
     - trip points and kickback, buf duty at 7.0 and 3.5 GHz, clk_en gating
   * - bias
     - start
     - supply ramp from 0 V with the loop's loads

No row reads a figure of the cp, div or mon bench, so their figures were compared with the same benches at the
locked corners. The table below gives the results of one ``make crossings JOBS=2`` on commit e946d4d, in the release
of commit c9f212b, on transistor schematics. The crossings have not been repeated since. All 24 runs ended with exit status 0.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench
     - Rows judged
     - Rows missed
     - Result
   * - ss_cold
     - osc
     - 6
     - none
     - fmax 7.676 GHz, fmin 2.864 GHz, Kvco 3.94 and 4.38 GHz/V, 7 GHz in band 0
   * - ss_cold
     - pfd
     - 3
     - none
     - blind zone 29.5 ps in both modes, T_res 60.5 ps
   * - ss_cold
     - cp
     - 0
     - none
     - Icp 38.9 uA at vmid, up/down mismatch within 0.4 % over the window
   * - ss_cold
     - div
     - 0
     - none
     - div2 to 24.9 GHz, both ratio changes land in the fb cycle of the band change
   * - ss_cold
     - mon
     - 0
     - none
     - trips 0.50 and 0.53 mV high, duty 48.4 and 46.3 %, no pulse while gated
   * - ss_cold
     - start
     - 3
     - none
     - iref 2.06 ns, ibias 0.35 ns, all outputs 141 ns
   * - ff_hot_low
     - osc
     - 6
     - none
     - fmax 9.725 GHz, fmin 3.037 GHz, Kvco 4.40 and 4.48 GHz/V
   * - ff_hot_low
     - pfd
     - 3
     - none
     - blind zone 23.5 ps fast, 26 ps fallback
   * - ff_hot_low
     - cp
     - 0
     - none
     - Icp 59.9 uA at vmid, mismatch within 0.9 %, leakage 2.2 nA
   * - ff_hot_low
     - div
     - 0
     - none
     - div2 to 29.3 GHz, ratio changes in the same cycle
   * - ff_hot_low
     - mon
     - 0
     - none
     - trips 0.60 and 0.62 mV high, duty 51.3 and 49.6 %, no pulse while gated
   * - ff_hot_low
     - start
     - 3
     - none
     - iref 0.84 ns, ibias 0.24 ns, all outputs 62.9 ns
   * - ff_passives_high
     - osc
     - 6
     - none
     - fmax 9.062 GHz, fmin 2.501 GHz, Kvco 3.75 and 4.02 GHz/V, middle-half overlap 15.8 %
   * - ff_passives_high
     - pfd
     - 3
     - none
     - blind zone 19.5 ps in both modes
   * - ff_passives_high
     - cp
     - 0
     - none
     - Icp 45.9 uA at vmid, mismatch within 0.1 %
   * - ff_passives_high
     - div
     - 0
     - none
     - div2 to 37.9 GHz, ratio changes in the same cycle
   * - ff_passives_high
     - mon
     - 0
     - none
     - trips 0.53 and 0.57 mV high, duty 49.8 and 47.1 %, no pulse while gated
   * - ff_passives_high
     - start
     - 3
     - none
     - iref 1.50 ns, ibias 0.38 ns, all outputs 141 ns
   * - ss_passives_low
     - osc
     - 6
     - none
     - fmax 8.873 GHz, fmin 3.339 GHz, Kvco 4.68 and 4.57 GHz/V
   * - ss_passives_low
     - pfd
     - 3
     - none
     - blind zone 32.5 ps fast, 35.5 ps fallback, T_res 69.6 ps
   * - ss_passives_low
     - cp
     - 0
     - none
     - Icp 51.9 uA at vmid, mismatch -4.7 % at 0.25 vdd and -1.4 % at 0.75 vdd
   * - ss_passives_low
     - div
     - 0
     - none
     - div2 to 21.5 GHz, ratio changes in the same cycle
   * - ss_passives_low
     - mon
     - 0
     - none
     - trips 0.58 and 0.60 mV high, duty 49.8 and 49.0 %, no pulse while gated
   * - ss_passives_low
     - start
     - 3
     - none
     - iref 1.42 ns, ibias 0.18 ns, all outputs 62.6 ns

Every row judged was met and every block works at every crossing, so no case was added as a row. The smallest
margins fall where the passives run against the process: range_low is 3.339 GHz at ss_passives_low, and at
ff_passives_high kvco_second_quarter is 3.75 GHz/V and the middle-half overlap 15.8 %. The pump's up and down
currents differ by -4.7 % at 0.25 vdd and -1.4 % at 0.75 vdd at ss_passives_low, where the pump current is 1.34
times its ss value and the source and sink have less headroom. In the middle half, where the loop locks, they
differ by 0.1 %. Because the pump current at ff_hot_low is 1.55 times that at ss, the model bench was run at the
four crossings as well (``signoff sim build/crossings/corners.toml model``, same commit). It gave bandwidths of 7.52
to 10.24 MHz and a least phase margin of 58.75 deg, within 5 to 15 MHz and 50 deg. The offset, spur, loop and
relock benches were not run at the crossings.

10. Jitter at every corner
==========================

The jitter rows hold tt alone, where the jitter bench runs in CI. ``make jitter CORNER=ss`` and ``CORNER=ff`` give
the figures at the other corners, which the table below records with tt from the same bench code. They are
estimates from transistor ``.noise``, the ring's ISF and transistor transients, and the ss run is of commit 1e6a70d,
whose bench differs from this one only in the operating-point retries that no ss analysis needed
(``doc/jitter.rst``). The supply term assumes 100 nV/rtHz of white noise over 1 to 125 MHz on the supplies of the
oscillator and its bias, and is not part of rj_ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - rj_ps
     - 4.043 ps
     - 4.457 ps
     - 3.689 ps
   * - vco_rj_ps (ring and V-I converter)
     - 3.599 ps
     - 4.030 ps
     - 3.325 ps
   * - rj_supply_ps
     - 7.539 ps
     - 9.878 ps
     - 5.207 ps
   * - supply pushing at the jitter bench's lock point
     - +6.660 GHz/V
     - +8.231 GHz/V
     - +4.807 GHz/V
   * - Icp measured at the lock point
     - 50.40 uA
     - 39.19 uA
     - 66.14 uA
   * - fom_estimate_db (oscillator, bias, div2 and buffer power)
     - -225.45 dB
     - -225.59 dB
     - -224.9 dB



11. Clock enable bench
======================

clk_en comes from the controller in the reference domain and, in lock, reaches buf at a fixed phase to the
oscillator, so at some ratio and corner it can toggle at the same point of every period. buf passes it through two
master-slave flops clocked by the falling edge of its own copy of the oscillator (x2) before the gate. The first
flop samples clk_en and has a whole period to settle before the second takes its output, and the gate's enable
changes just after x2 falls, while x2 holds the gate's output low. A rise of clk_en therefore reaches clk after one
to two periods, and no clk pulse is cut short, wherever clk_en falls in the period.

The clken bench (``bench/clken.tcl``, ``make clken CORNER=``) runs buf on transistors behind a copy of the
oscillator's output stage, driven at 7.0 GHz by the mon bench's trapezoid fitted to r2, with div2 and the wire
loads beside it and 20 fF on clk. clk_en comes through the bench drivers as a pulse train of 241 cycles. Each cycle
lasts 2.75 periods and a 240th of a period (0.595 ps), with equal high and low levels of 1.38 periods, so that each
level is sampled on one or two oscillator edges. Successive rises advance 181 steps of 240 in phase, and since 181
and 240 share no factor, the rises land once on every step of the period, as do the falls. The bench takes each
enable edge's phase at buf's pin against the grid of the oscillator net's falling edges, and the run fails if any
gap between the phases of the rises, or of the falls, exceeds 1 ps. The transient uses a 2 ps largest time step.

Every clk pulse after the first enable edge is measured at half of vdd. A runt, an excursion past 0.2 or 0.8 vdd
that turns back before half of vdd, counts as a pulse of no width. Pulses are grouped into bursts, split at low
pulses longer than a period, and the run fails unless there is exactly one burst for each enable rise. The figures
are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - clk_pulse_min_pct
     - Shortest clk pulse, high or low, as a share of the 7.0 GHz period, 0 with any runt (row ``clken_pulse``, at
       least 40 % at ss and ff)
   * - clk_high_min_pct, clk_low_min_pct
     - Shortest high and shortest low pulse
   * - latency_on_min_periods, latency_on_max_periods
     - Time from an enable rise to its burst's first clk rise, in periods (row ``clken_retiming``, at least 1 at ss
       and ff)
   * - latency_off_min_periods, latency_off_max_periods
     - Time from an enable fall to its burst's last clk fall
   * - sweep_step_ps
     - Largest phase gap between enable edges at buf's pin
   * - clk_pulses, clk_bursts, enable_rises
     - Counts of high pulses, bursts and enable rises
   * - in_rise_ps, in_fall_ps, in_duty_pct, in_period_ps
     - Edges of the oscillator net that clocks buf

The table below gives the runs of ``make clken`` on commit 54d88ed (transistor schematics).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ff
   * - clk_pulse_min_pct
     - 49.250 %
     - 49.386 %
   * - clk_high_min_pct
     - 49.250 %
     - 49.386 %
   * - clk_low_min_pct
     - 50.009 %
     - 50.071 %
   * - runts
     - 0
     - 0
   * - clk_pulses, clk_bursts, enable_rises
     - 339, 241, 241
     - 339, 241, 241
   * - sweep_step_ps
     - 0.757 ps
     - 0.755 ps
   * - latency_on_min_periods to latency_on_max_periods
     - 1.756 to 2.757
     - 1.634 to 2.634
   * - latency_off_min_periods to latency_off_max_periods
     - 1.285 to 2.284
     - 1.163 to 2.158
   * - Core-seconds
     - 54.3
     - 57.4

The shortest pulse is the clock's own high phase in both runs, so the enable's phase moved no pulse. The step
measured at the pin is 0.76 ps against the source's 0.595 ps, because the first master loads clk_en only while it is
open.

The sweep's steps are far wider than the interval of clk_en timings in which the first flop settles late, so
``make clken-window CORNER=`` moves a single clk_en rise by bisection to the flop's threshold. The bracket starts a
period wide and a run counts as early when its gate enable rises within three quarters of a period of the early
bracket's. Each run lasts five periods at reltol = 1e-6, vntol = 1 nV and abstol = 10 fA, and every clk pulse after
the rise is measured. The search stops after 60 runs or at a bracket of 1e-21 s. It prints the shortest pulse of
all runs (window_pulse_min_pct), the largest delay of the gate enable on the early side (window_delay_ps), the
number of runs with a pulse under 40 % of a period (window_short_runs) and the largest distance of such a run from
the bracket (window_short_reach_fs). ``ATTEMPT=one_flop`` runs it on a copy of the tree with the deliberate test
bug ``tests/cases/clken/one_flop.patch``, which restores the single flop of the previous release.

The table below gives the runs on commit e095455 (transistor schematics).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, two flops
     - ss, one flop (test bug)
     - ff, two flops
     - ff, one flop (test bug)
   * - window_pulse_min_pct
     - 49.275 %
     - 25.079 %
     - 49.471 %
     - 42.643 %
   * - window_delay_ps
     - 6.559 ps
     - 49.658 ps
     - 0 ps
     - 59.054 ps
   * - window_short_runs
     - 0 of 40
     - 1 of 40
     - 0 of 40
     - 0 of 40
   * - window_short_reach_fs
     - 0
     - 2.78 fs
     - 0
     - 0
   * - Core-seconds
     - 148
     - 123
     - 224
     - 167

With one flop at ss the clk pulse shortened from 5.5e-14 s before the threshold (46.19 %) to 25.08 % at 2.8e-15 s,
and closer rises gave whole pulses again, since their enable came too late for the high phase. At ff the same
shortening lay nearer the threshold, 42.64 % at 2.3e-18 s, and no run landed under 40 %. With two flops the gate
enable was at most 6.6 ps late at ss and never late at ff, and every pulse was whole. The single-flop copy also
misses the ``clken_retiming`` row in the sweep at ss (latency_on_min_periods 0.785), while its shortest sweep pulse
is 48.775 %, so the sweep alone cannot show the short pulses of a single flop.

An earlier run at ss on commit f5761f5, with abstol = 1 fA, gave a 34.43 % pulse with two flops for a rise 1.3e-19 s
before the threshold. Within 5e-19 s of it the gate enable was 24 to 42 ps late and scattered by 18 ps with no order
by distance, and the same search at 10 fA gave a delay that grew smoothly to 6.6 ps, so that pulse came from the
solver. The single-flop figures of the two tolerances agree within 0.13 of a percentage point. At ff the 1 fA run stopped on a time
step too small.

The mon bench still checks the gating of buf behind the same copy of the output stage, now from three input periods
after each clk_en fall, since a fall also passes both flops. ``make mon`` at tt on commit 54d88ed gave no clk pulse
in any of the eight low windows (gated_pulses 0, gated_clk_max_mv 0.295 mV), a shortest high pulse of 70.557 ps,
duty of 49.76 and 47.72 % at 7.0 and 3.5 GHz, and 113.542 uW of buf power at 7.0 GHz, in 230.9 core-seconds. The
same bench with the single-flop buf of the previous release gave 112.598 uW, so the second flop adds 0.944 uW.
The loop bench at tt in fast mode on commit 3402325 (transistors, check run) gave power_mw of 1.887 mW against the
1.886 mW of the clean-clone run with one flop, and met every row it judges at tt, in 860.8 core-seconds.


12. Dump bench
==============

The dump bench (``bench/dump.sp``) holds one pump at 0.375 vdd and one at 0.625 vdd, each with its own bias cell,
with vctl and vc1 on ideal sources. Both pumps see an up pulse of 2 ns from 0.5 ns and a dn pulse of 2 ns from
4 ns through the bench drivers. While up is high the source array is on vctl and the buffer must source the whole
sink current into the dump node, and while dn is high it must sink the whole source current. The figure of each
pulse is the dump node's largest distance from vctl between the pulse's rising edge and 0.5 ns after its falling
edge, and ``dump_excursion_mv`` is the largest of the four. It includes the buffer's error at rest, which is also
printed at both levels. The run uses the offset bench's tolerances and KLU, with a 10 ps step. Against a 1 ps
step the largest excursion moved by under 1 mV at tt. With the defaults the transient stopped at 42 fs, and an
early version of the deck then printed figures of zero from the stopped run, so the figures now come only from a
run that reached its end. The operating point at ff needs ``.nodeset`` hints on the dump and replica nodes.

The table below gives the dump bench's figures in millivolts from runs on the schematic of this release, whose
buffer is bounded by its tails, and on the best class AB attempt (``make dump-attempt
ATTEMPT=class_ab_loaded_50k``), which is not in the product (``doc/failures.rst`` 1.13 to 1.15).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - dump_excursion_mv, this release
     - 142.25
     - 126.30
     - 153.56
   * - dump_up_mv_vlo, class_ab_loaded_50k
     - 11.14
     - 15.21
     - 8.31
   * - dump_dn_mv_vlo, class_ab_loaded_50k
     - 8.68
     - 12.09
     - 6.99
   * - dump_up_mv_vhi, class_ab_loaded_50k
     - 11.39
     - 16.52
     - 8.98
   * - dump_dn_mv_vhi, class_ab_loaded_50k
     - 7.96
     - 10.00
     - 6.68
   * - dump_excursion_mv, class_ab_loaded_50k
     - 11.39
     - 16.52
     - 8.98

Each run took 7 to 8 CPU seconds.


13. Detector bench
==================

The pfd bench (``bench/pfd.sp``) drives the detector from ideal pulses squared up by two bench inverters, with ref a
50 % square at 250 MHz and fb at the divider's own high time. Its reset timing comes from one run at zero phase on
the pump and filter, with the names below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - td_ps
     - T_D, from the ref pin to the rise of the delayed input refd
   * - reset_release_ps
     - T_res, from the ref pin to the fall of the internal reset
   * - delta_ps
     - T_res - T_D
   * - lock_pulse_ps
     - width of up, the pulse that the model's detector gives at lock
   * - fast_over_delta_ps, fallback_over_delta_ps
     - each mode's worst blind zone less delta_ps

The blind zone is searched on each side (ref late and fb late), in each mode and at the fb high times of N = 14 and
N = 28, eight searches in all, with the pump's input gates as the load. Each point is a run of its own from the
state that a leading edge leaves, judged 0.2 ns after the later falling edge. A search starts from delta in fast mode
and 1.4 delta in fallback, doubles its step from 0.5 ps until it brackets the edge and then bisects to 0.5 ps. The
fb-late side starts from 0.9 times the ref-late zone, and N = 28 from N = 14.

13.1 Time step of the searches
------------------------------

The searches ran at a 1 ps time step until this release. The table below compares them with the 2 ps step now
used, on the trial detector of ``tests/cases/pfd/precharge_window.patch`` with the bench's timing deck (the zero-phase run and the eight searches, as
the loop bench's detector run has them). Every zone moved by 0.5 ps at most, and the worst zone of each mode by
0.5 ps at most. Steps of 5 ps with trtol=1 and reltol=1e-4 moved the ss fallback zone by 1 ps and stopped a run
at ff on a time step too small, and 10 ps steps moved the tt fast zone by 1 ps, so neither was taken.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast zones at 1 ps (ref late N14, N28, fb late N14, N28)
     - Fast zones at 2 ps
     - Fallback zones at 1 ps
     - Fallback zones at 2 ps
     - CPU s at 1 ps
     - CPU s at 2 ps
   * - tt
     - 19.5, 19.5, 17, 17 ps
     - 19.5, 19.5, 17, 17 ps
     - 27.5, 27.5, 25, 25 ps
     - 27.5, 27.5, 25, 25 ps
     - 82.9
     - 41.3
   * - ss
     - 27, 27, 24, 23 ps
     - 27, 27, 24, 23 ps
     - 38, 38, 35, 34.5 ps
     - 38, 38.5, 35, 34.5 ps
     - 105.4
     - 65.2
   * - ff
     - 14.5, 14.5, 12.5, 12.5 ps
     - 14.5, 14.5, 13, 13 ps
     - 20.5, 20.5, 19, 19 ps
     - 21, 21, 19, 19 ps
     - 105.5
     - 58.4

13.2 Recorded runs
------------------

``make pfd`` at each corner on the trial detector of ``tests/cases/pfd/precharge_window.patch`` gave the figures below
(transistors, schematic with junction geometry). That detector is not in the product, because it raised the static
error at ss past its row (``doc/failures.rst`` 6.14). The fast zone lies within 0.71 ps of delta at every corner, against 4.0 to 5.7 ps with the
earlier precharge on n1u (``doc/failures.rst`` 6.5). The whole bench took the CPU seconds in the last line, with
other benches running beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - td_ps
     - 31.87 ps
     - 43.54 ps
     - 24.02 ps
   * - reset_release_ps
     - 51.71 ps
     - 69.83 ps
     - 39.52 ps
   * - delta_ps
     - 19.85 ps
     - 26.29 ps
     - 15.50 ps
   * - lock_pulse_ps
     - 30.20 ps
     - 42.52 ps
     - 22.16 ps
   * - blind_fast_ps
     - 19.5 ps
     - 27 ps
     - 14.5 ps
   * - fast_over_delta_ps
     - -0.35 ps
     - +0.71 ps
     - -1.00 ps
   * - blind_fallback_ps
     - 27.5 ps
     - 38.5 ps
     - 21 ps
   * - fallback_over_delta_ps
     - +7.65 ps
     - +12.21 ps
     - +5.50 ps
   * - static_offset_ps
     - 1.93 ps
     - 2.84 ps
     - 1.30 ps
   * - charge_slope_fc_per_ps
     - 0.0490
     - 0.0385
     - 0.0641
   * - pfd_power_uw
     - 3.28 uW
     - 3.83 uW
     - 3.48 uW
   * - CPU seconds of the bench
     - 163.6
     - 195.3
     - 150.0

The fallback zone grew by 1.5 ps at tt, 3 ps at ss and 1.5 ps at ff against the earlier detector, because the 3-fin
MN1 and the pull-up's drain load the node that MP1 and MP2 recharge in that mode.
