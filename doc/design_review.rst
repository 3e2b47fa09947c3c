.. ------------------------------------------------------------------------------
.. design_review.rst  --  review findings and the tests that cover them
.. ------------------------------------------------------------------------------

==========================
lasova design review table
==========================

1. Findings of the plan review
==============================

The plan was reviewed before design work. Each finding below was worked through against the plan, and the plan
was fixed. The table gives the failing case, its severity, the fix and the test or run that covers it, with the
status of that test in this release. Open means that the test does not exist yet or does not pass yet, and every
open item is also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - No
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Bandwidth and phase margin leave their limits over corners, because a beta-multiplier pump current
       follows 1/(mu Cox R^2) and Icp R1 moves x1.32 at ss and x0.76 at ff.
     - High
     - Pump reference as a fraction of vdd across a resistor of R1's kind, C1/C2 near 30, Kvco 3.5 to 5 GHz/V.
     - ``model`` bench at ss and ff over the passive box, and a tcltest of the loop gain against a hand-computed
       case (``tests/loopgain.test``).
     - Met. The model bench gives 8.22 to 9.78 MHz and 59.7 degrees at tt, 7.17 to 9.00 MHz and 58.3 degrees
       at ss, and 8.37 to 10.17 MHz and 60.0 degrees at ff, over every ratio and the passive box. With Kvco
       forced to 3.5 and 5 GHz/V at 7 GHz it gives 5.80 to 10.80 MHz and at least 55.9 degrees over the three
       corners. The loop-gain tcltest passes.
   * - 2
     - Static phase error misses 15 ps with mismatch, because sigma (Iup - Idn)/Icp is near 30 % with few pump
       devices at ss.
     - High
     - Pump source, sink and replica of 32 or more unit instances each, T_res of 70 ps or less at ss.
     - ``offset`` bench at tt, ss and ff with 30 seeds.
     - Met. The offset bench gives |mean| + 3 sigma of 8.59, 10.95 and 6.56 ps and a worst seed of 6.48, 8.24
       and 4.82 ps at tt, ss and ff over 30 seeds (transistors). The pump has 48 unit instances each for source,
       sink and replica, and the pfd bench measures T_res of 69.6 ps at ss.
   * - 3
     - Pump amplifiers run out of range at the window ends (vctl 0.166 to 0.499 V at ss).
     - High
     - Complementary input pairs in the replica amplifier and the dump buffer.
     - ``make cp CORNER=ss``: buffer tracking error at vlo and vhi.
     - Met in ``make cp``: 9.8 mV at vlo and -5.8 mV at vhi at ss, with the replica mismatch under 1 %.
   * - 4
     - Band search picks a band that cannot hold the target after a one-count error.
     - High
     - 15 thermometer units of equal frequency ratio (50 % overlap), vmon at 0.375 and 0.625 vdd, one step toward
       the centre after a search.
     - ``osc`` bench overlap for every step, logic bench case at a band decision point.
     - Partly met. The osc bench gives a least overlap of 68.0, 72.7 and 61.1 % at tt, ss and ff and a least
       middle-half overlap of 38.6, 47.3 and 26.3 %, and ``make mon`` trips within 0.6 mV of 0.375 and 0.625 vdd.
       The logic bench (``make logic``, model fitted at ss) puts N = 22 at a band's decision point less half a
       count; the search, lock and centring leave vctl inside the middle half (check decision_point). Its
       centring case steps a low and a high code once each toward the centre.
   * - 5
     - Stale codes leave the loop neither locked nor lost.
     - High
     - Loss of lock on two same-sign windows off by 1, a 4 us wait-for-lock timeout, code refresh.
     - Logic bench cases with the model frequency scaled by +-5 % after lock.
     - Met in the logic bench. A -5 % move at N = 16 and a +5 % move at N = 26, each taking vctl out of the
       middle half, step the code to 11 and 2 and the loop relocks inside the middle half (checks
       frequency_move). A stored code five bands too slow at N = 18 times out, the ratio is searched again and
       every other valid code moves by the difference of the two searches, held at 0 (checks timeout). The 1 %
       slow loop at N = 28 is reported as lost (check slow_n28).
   * - 6
     - Calibration failure runs the tile too fast or never closes.
     - High
     - cal_fail only when fb is silent or no lock in the best band and its neighbour, then clk_en low.
     - Logic bench cases with fb held low and with the target outside every band.
     - Met in the logic bench. With fb silent from reset, cal_fail rises at 2.24 us, at the first search step,
       with clk_en never high. N = 14 with every band too fast, and N = 28 with every band too slow, each end in
       cal_fail with clk_en low and busy high (checks fb_silent, below_every_band, slow_n28). When the band
       found for N = 24 is made 2 % too slow after the search, the loop locks in the next faster band and
       cal_fail stays low (check neighbour_band).
   * - 7
     - A level change trips loss of lock and leaves lock high.
     - High
     - Lock drops and loss of lock is masked from req until lock is declared again.
     - Logic bench over all 56 ratio steps around the model at ss.
     - Met in the logic bench. Over the 56 steps no search starts, lock falls at the request and rises once
       after the release, clk_en follows lock, every step uses its stored code and no loss is reported (checks
       level_changes).
   * - 8
     - The lock flag cannot follow a 1 us relock and races at lock.
     - High
     - Gray count sampled on the falling edge of ref, 16-cycle windows.
     - Logic bench with fb swept +-100 ps around ref, lock-flag times in the relock bench.
     - Met. In ``tests/logic/sweep_tb.sv``, run by the logic bench, lock is declared at the same cycle from
       -100 and +100 ps and never drops while fb sweeps across +-100 ps (check phase_sweep). The relock bench
       prints the lock-flag time of every step (0.296 us, four windows after the 8-cycle preset).
   * - 9
     - The preset error dominates the lock and agreement rows.
     - High
     - vctl is searched on the transistor oscillator and dividers with their real loads until fb is 250 MHz
       within 0.1 mV, and both runs are preset there.
     - ``make loop`` with the preset moved by 2 mV both ways (``make preset-check``).
     - Out of reach. The loop bench searches vctl on the transistor oscillator and dividers until the oscillator is at
       7.0 GHz within 0.1 mV and presets both of its runs there, and the model run beside the settling run is
       fitted there too. Rerun on the loop bench at this release (2 ps step, fitted detector timing),
       ``make preset-check`` gives lock_err_ps of 4.313, 0.807 and 1.842 ps at tt and 7.960, 1.685 and 4.866 ps at
       ss at -2, 0 and +2 mV, which moves by more than its 1 ps. The settling run's filter charge at zero error,
       -0.102 fC a cycle at tt against the model pump's -0.0004 fC, and its gain, 14 % above the operating-point
       Icp, are what separate it from the model. The three attempts rerun on transistors at tt (pump 72 and 92 uA,
       C1 8 pF) move it by 3.08, 3.17 and 1.87 ps (``doc/failures.rst`` 8.14, 8.20). The check stays printed in
       ``signoff/pending`` with its best figure at the design's values, 3.51 ps at tt.
   * - 10
     - CI time two to three times its aim.
     - High
     - One transient per seed, model steps by the 50-steps-a-cycle rule, measured core-seconds in the README.
     - Every bench timed once, recorded in the README.
     - Met, with a thin margin. The README keeps the measured core-seconds of every bench. The offset bench runs
       two or three 0.4 ns transients a seed at vctl = vdd/2 rather than one transient stepping vctl. The
       clean-clone ``.ci/run`` of commit c9f212b, with six benches side by side, took 11,878
       core-seconds and 52.6 minutes on 8 cores, within the 12,000 core-second budget by 1 %, with the flow bench
       (777 s) and four faults. The run of commit 601445d with eight side by side took 12,952 core-seconds with
       the same figures (``doc/failures.rst`` 13.7).
   * - 11
     - The band switches one fb period before the ratio, so 28 to 14 starts 4 ns behind.
     - Medium
     - divn loads p and band together at its terminal count.
     - ``make div``: vco-level clock through div2 and divn over 28 to 14 and 14 to 28.
     - Met in ``make div`` at tt, ss and ff: both changes land at a terminal count, and band changes in the same
       fb cycle as the ratio. The relock model copies p and band at the first fb edge after load, as divn does,
       and the relock bench prints each step's largest phase error. The edge-by-edge comparison of the model's
       divider with the transistor run has not been made.
   * - 12
     - The relock measurement is undefined.
     - Medium
     - Relock time defined from the ref edge that samples req to the last edge more than 10 ps from the final
       value.
     - tcltest of the measurement on synthetic edges.
     - Met. ``scripts/relock_time.tcl`` counts fb edges, so the phase error is unwrapped, and
       ``tests/relock_time.test`` gives a known answer, an early zero crossing, a slip past half a period, a
       short dwell and missing or garbled files. The relock bench uses it over the 56 chained steps at ss.
   * - 13
     - The vset hold cannot preset C1 within 8 cycles.
     - Medium
     - vset ties both vctl and vc1 to vmid through switches with a time constant under 8 ns.
     - ``make cp``: preset error after 32 ns of vset.
     - Met in ``make cp``: vctl and vc1 within 0.2 mV of vmid at tt and 1.3 mV at ss after 32 ns from 0.75 vdd.
       The relock bench prints vc1 at every release: within 0.19 mV of vmid over the 56 steps at ss (``doc/benches.rst``,
       section 6).

2. Cases of the second review
=============================

A second reading of the plan and the specification gave five more cases. Each was checked with the shortest
simulation that shows it, or was carried into the part that tests it. The table below gives the case, the
fix and its status.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - No
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - p and bandin cross from the reference domain into the divider clock unsynchronised, and in lock the
       terminal count that samples them sits next to the reference edge that changes them. A change from 20 to 22
       can be caught as 14 or 28, and a band change from 8 to 7 as band 0.
     - High
     - divn copies p and bandin only at the first terminal count after a ``load`` toggle has passed a two-flop
       synchroniser clocked by the divider clock. The logic sets p and bandin and holds them before it toggles
       ``load``.
     - ``make div``: both ratio changes land at a terminal count with no runt, and band changes in the same fb
       cycle as the ratio.
     - Met in ``make div`` at tt, ss and ff. The synchroniser flops are TSPC cells whose metastability has not
       been characterised.
   * - R2
     - A band search runs the enabled tile clock far above its level (about 4.9 GHz at band 8 for a 3.5 GHz level,
       for 288 ns).
     - High
     - clk_en goes low before every search and rises only after lock. buf retimes clk_en on the falling edge of
       the oscillator clock, so gating gives no runt pulse.
     - ``make mon``: clk_en toggled at several phases, shortest clk high time a full half period. The logic part
       stays open.
     - Met. ``make mon`` gives a shortest high time of 71.4 ps at 7 GHz (a full half period) at tt, ss and
       ff. In the logic bench clk_en stays low from reset until the first lock after calibration, falls at every
       request and rises only after the relock, and never rises after cal_fail (checks calibration,
       level_changes, slow_n28, below_every_band).
   * - R3
     - The lock detector accepts a permanent frequency error below 1/32 (a 1 % slow loop slips one cycle in 100
       and never shows two consecutive windows off by one).
     - High
     - The lock detector sums the signed count error from the declaration of lock and reports loss when it reaches
       2 either way. A loss soon after a search counts as a failed lock attempt for cal_fail.
     - Logic bench case with the oscillator 1 % slow at N = 28.
     - Met. The oscillator is slowed over 2 us until band 0 is 1 % slow with vctl at vdd. The loss is reported
       (check slow_n28 loss_reported), the ratio is searched again, the lock that follows is lost within 16
       windows and cal_fail rises. With the signed sum removed (``tests/faults/lockdet_no_signed_sum.patch``,
       the logic fault) the loop stays locked 1 % slow and the check fails.
   * - R4
     - Centring one ratio moves the codes of ratios that were already centred, so a tile alternating between two
       ratios gets a band jump after every change, and codes 0 and 15 can wrap.
     - Medium
     - A vmon step changes only the present ratio's code. Other codes move only by the difference between two
       searches of one ratio, saturating at 0 and 15. The relock dwell runs past the centring time.
     - Logic bench case alternating two ratios whose codes round in opposite directions.
     - Met. Codes whose lock points lie in the low and the high outer quarter are written for N = 14 and
       N = 16. Each is stepped once toward the centre on its first visit and not again on the second, and no
       other code moves (checks centring). The timeout case checks the move of every other code by the
       difference of two searches, held at 0.
   * - R5
     - The bias ladder cannot preset C1 and C2 (14.9 pF at ss) within the 32 ns hold, because a ladder within the
       bias power leaves a time constant of 22 to 88 ns.
     - High
     - vmid drives the filter through a transistor unity-gain buffer in cp, which runs only while vset is high.
     - ``make cp``: preset error after 32 ns of vset from 0.75 vdd.
     - Met in ``make cp`` (see finding 13). The vmid buffer takes about 0.23 mW at tt while vset is high. The
       relock model carries the preset through a switch resistance that the relock bench measures on transistors
       at ss from the residual after 32 ns, and prints vc1 at every release.

3. Cases of the review of the first loop
========================================

The first transistor loop was read as at a design review, from its netlists, benches, waveforms and sign-off
figures. The nine cases below were confirmed by short runs or by calculation from the project's own figures. The
table gives each case with its fix and the status of its test in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - No
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - No netlist carries junction capacitance, because the kit's cards leave the junction geometry at zero. With
       a per-fin estimate band 0 at ss fell from 8.07 to 6.84 GHz at vhi, out of reach of 7.0 GHz.
     - High
     - ``scripts/netlist.tcl`` writes asej, adej, psej and pdej on every transistor in proportion to its nfin,
       from one fin's geometry given once with its basis. Every block was rerun and the oscillator rebuilt
       (``doc/failures.rst`` 4.7 to 4.16).
     - ``tests/netlist.test`` fails on a transistor without geometry or with another nfin's. osc bench range rows
       at ss.
     - Met. In the clean-clone run of commit db47aa5 the osc bench gives band 0 at vhi of 9.31, 7.80 and
       10.96 GHz and band 15 at vlo of 3.04, 2.91 and 3.05 GHz at tt, ss and ff.
   * - L2
     - A phase step is first corrected the wrong way. From the 20 ps step at tt the error grew to 43 ps before
       it was pulled in, and at ff the ten-cycle check run slipped.
     - High
     - The pump was unbalanced for 20 to 35 ns after power-up (sink gate capacitor charged slowly, replica
       amplifier slewing its Miller capacitor, dump node far from vctl). The capacitors were cut, and every
       amplifier loop of the pump and bias was then shown stable (``doc/failures.rst`` 1.8 and 1.9).
     - pfd bench charge per cycle on the real filter from -50 to +50 ps in 5 ps steps. Check run at every corner,
       held by the project rows check_count, check_direction and check_correction. cp bench start_gain_pct.
     - Met. No point of the charge curve has the wrong sign at any corner. In the clean-clone run of commit
       db47aa5 the check run goes from 19.75 to -2.70 ps at tt, 19.81 to -1.78 ps at ss and 19.67 to -3.01 ps
       at ff in ten cycles, with 10 fb edges and vctl rising by 0.255, 0.276 and 0.426 mV. Before that, the check
       run at ff lost fb because the detector came out of the supply ramp with dn set; the bench now pairs the
       edge before the step 300 ps after its fb edge (``doc/failures.rst`` 8.15), and every move of the reference's
       phase holds ref low until just before the planned edge, so that no move gives a runt (8.16).
   * - L3
     - The blind-zone bench judged each point before the inputs' falling edges, where a partly charged node flips
       the output, and drove fb as a 50 % square.
     - High
     - Every point is judged after both falling edges, with fb at divn's high time for N = 14 and N = 28, on both
       sides and in both modes.
     - pfd bench, both modes, three corners.
     - Met. In the clean-clone run of commit db47aa5 the fast-mode zone is 25.5, 32.5 and 19.5 ps and the
       fallback zone 26, 35.5 and 19.5 ps at tt, ss and ff. The precharge saves 3 ps at ss and 0.5 ps or less at tt and ff.
   * - L4
     - The middle halves of adjacent bands do not overlap at ss, so a target between two bands settles outside the
       middle half in either and the centring step can alternate.
     - Medium
     - The rebuilt bank has MOS capacitor units whose oxide tracks the reference resistor over corners.
     - osc bench figure mid_overlap_min_pct, held at zero or more by the project row band_middle_overlap.
     - Met: 38.6, 47.4 and 26.2 % at tt, ss and ff in the clean-clone run of commit db47aa5, and 49.7 and 34.8 % at the two crossings.
   * - L5
     - Kvco flattens at the top of the window at ss (1.24 GHz/V over the top quarter), which would put the
       bandwidth near 3 MHz.
     - Medium
     - The V-I converter's mirror diode and starving sources went to 40 nm for headroom, and its input to 128 fins
       so that it still conducts at vlo when cold.
     - Model bench bandwidth at the lock points of every ratio, and the osc bench's gain over the middle
       quarters, held within 3.5 to 5 GHz/V by the project rows kvco_second_quarter and kvco_third_quarter.
     - Met. The model bench measures Kvco at the lock point of every ratio, from 2.35 GHz/V at N = 14 to
       4.38 GHz/V at N = 28 over the three corners, and the least bandwidth is 7.15 MHz (ss), in the clean-clone
       run of commit db47aa5.
   * - L6
     - The oscillator drew about 0.1 mW of its 2 mW budget, fully starved with short mirrors, and its 1/f-squared
       noise alone would take about 3.2 ps of the 5 ps jitter limit.
     - Medium
     - The ring was rebuilt lightly starved with 400-fin switches, 690-fin 40 nm sources and a 48-fin 40 nm
       mirror diode, and draws 1.56 mW at 7 GHz at tt.
     - Jitter estimate with the oscillator's share printed.
     - Partly met. The jitter bench gives rj_ps = 4.05 at tt (estimate, an earlier clean-clone run of commit
       db47aa5), within the 5 ps limit, but the oscillator's part is 3.61 ps against the plan's 2.5 ps, mostly from the V-I converter
       (``doc/failures.rst`` 9.1).
   * - L7
     - The osc bench biased the ring from a 33 k resistor, which gave 8.88 uA where the bias block gives
       10.31 uA at ss.
     - Medium
     - The osc bench biases the vco from the bias cell, with iref loaded by a copy of the pump's reference input.
       The vco now sets its own reference from vdd across a resistor of its V-I resistor's kind and takes a tenth
       of its current from ibias (``doc/failures.rst`` 4.9).
     - osc bench.
     - Met.
   * - L8
     - A clean-clone run took 10,670 core-seconds on 8 cores, about 90 minutes on 2 cores, before the benches
       still to come.
     - High
     - The loop bench searches the preset in one ngspice session stepping band and vctl, fixes it in a second
       short run, and sets the check run's reference phase from fb in the run, with no timing run. The osc bench
       steps all 16 bands within one run per control level.
     - Core-seconds of every bench in the README, and the clean-clone run.
     - Met. The clean-clone ``.ci/run`` of commit c9f212b took 11,878 core-seconds (52.6 minutes on 8
       cores, about 99 minutes on 2), of which the loop bench took 4,452 at three corners. The README's section 5
       gives each bench's seconds.
   * - L9
     - Checks that could not fail: the xschem short test passed with xschem off the path, the test suite rewrote
       a tracked file with a machine path, the loop-gain script accepted a negative period and a misspelt key, and
       the power figure was exempt from signoff's sign guard while a test asserted that a negative power passed.
     - Medium
     - Each check now fails on its bad input. Netlisting checks for xschem first and reports its exit status, a
       failed run leaves no file, the loop-gain parameters are checked for presence, name, number and sign, and
       the loop bench refuses a power that is not positive.
     - ``tests/netlist.test`` (xschem-short, xschem-short-leaves-nothing, xschem-missing),
       ``tests/loopgain.test`` (3.3 to 3.7), ``tests/loop.test`` (power-figure cases).
     - Met.

4. Cases of the review of the signed-off release
================================================

The release that first ended in SIGNOFF PASS was read as at a design review, from its netlists, benches, model,
controller, flow and figures. The table below gives each of the 21 cases with its fix and the status of its test in
this release. Every case still open is listed in ``signoff/pending`` under a key of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - No
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - The oscillator follows its supply more than its control: +6.5 GHz/V of pushing at tt, band 3, against a
       Kvco of 4.49 GHz/V, because MF0 has its gate on vdd.
     - High
     - No V-I current from a gate on vdd, and a ring whose frequency is set by currents.
     - osc bench figure ``supply_pushing_ghz_per_v`` at the 7.0 GHz lock point, every supply moved by 1 % with
       vctl held, held to 1.5 GHz/V at every corner by the project row ``supply_pushing``; tcltest
       ``tests/osc.test`` runs the bench on a behavioural oscillator of known pushing, both signs.
     - Out of reach, pending with three attempts. The product's oscillator pushes +6.67, +9.12 and +3.91 GHz/V
       at tt, ss and ff. Three current-fed rings were built and measured (``doc/failures.rst`` 4.18 to 4.20); the
       best pushed +1.58, +1.89 and +1.29 GHz/V but missed range_low at ff. A current-fed ring with a filtered
       reference (``tests/cases/osc/current_fed_filtered.patch``, ``doc/failures.rst`` 4.25) gave +0.17, +0.35 and
       -0.36 GHz/V with every osc row met (osc bench on the patched copy, transistors), but is not adopted until
       the loop and jitter benches run on it, so the product's oscillator is unchanged.
   * - S2
     - The V-I converter and bias give 90 % of the jitter variance at tt, through the 48-fin pbias diode's
       multiplied noise.
     - High
     - A smaller mirror ratio with more reference current, or a V-I converter without the multiplying mirror.
     - Jitter bench, rj_ps at most 3.0 ps and the oscillator's share at most 2.0 ps at tt (project rows
       ``jitter_budget`` and ``jitter_oscillator``).
     - Out of reach, pending with three attempts. The product gives 4.04 and 3.60 ps at tt. The attempts of
       ``doc/failures.rst`` 4.18 to 4.20 gave 22.1, 11.2 and 2.32 ps for rj_ps and 6.23, 1.71 and 2.25 ps for the
       oscillator's share, and none kept every oscillator row.
   * - S3
     - The jitter bench sums the ring's flicker before the ISF weighting and shapes with fixed filter values.
     - Medium
     - Each device through the ISF on its own, the shaping from the netlist and the measured pump current.
     - A test with two devices on opposite half-cycles, jitter at ss and ff recorded.
     - Closed. ``tests/test_jitter.py`` checks the per-device form against the closed form 2 A^2 S / pi^2, which
       the summed form misses by more than a factor of 10^6. The bench reads R1, C1 and C2 from the lpf cell and
       measures Icp at the lock point (50.4 uA at tt), and prints the supply term apart. ``make jitter`` gives
       4.04, 4.46 and 3.69 ps at tt, ss and ff (``doc/jitter.rst``).
   * - S4
     - The precharge acts on a node above a series device that the reset holds off, so fast mode sits 4 to 6 ps
       above T_res - T_D.
     - High
     - A pull-up on the dynamic node itself.
     - pfd bench figure of the fast zone less T_res - T_D, held to 2 ps.
     - Open, one attempt. The product's precharge still acts above MP2, and its fast zone lies 5.5, 5.7 and
       4.0 ps above T_res - T_D at tt, ss and ff, so the project row ``blind_zone_over_delta`` is pending. The
       trial ``tests/cases/pfd/precharge_window.patch`` (``make pfd-attempt``) puts the pull-up on t1u (t1d)
       through a window from the raw input edge to one stage after the delayed input, and gave -0.35, +0.71 and
       -1.00 ps at tt, ss and ff (pfd bench on the patched copy, transistors), but the offset bench at ss gave
       spe_3sigma_ps of 15.37 ps against the 15 ps of static_error, so it is not in the product
       (``doc/failures.rst`` 6.11 to 6.14).
   * - S5
     - clk_en is retimed by a single oscillator flop before the gate.
     - Medium
     - Two flops on the oscillator before the gate.
     - A sweep of clk_en over a whole period in steps of 1 ps or less at ss and ff, every clk pulse measured (clken
       bench, rows ``clken_pulse`` and ``clken_retiming``), and the window search against the one-flop test bug
       (``make clken-window``).
     - Met. buf passes clk_en through two flops on the falling edge of x2. ``make clken`` on commit 54d88ed steps the
       enable by at most 0.757 ps at buf's pin and measures 339 clk pulses in 241 bursts at each corner. The
       shortest pulse is 49.250 % of the period at ss and 49.386 % at ff, and a rise takes at least 1.756 and 1.634
       periods to reach clk. The one-flop test bug misses ``clken_retiming`` at ss (0.785 periods). The window
       search on commit e095455 gave a 25.08 % pulse 2.8 fs from the threshold with one flop at ss, and whole pulses
       with two at ss and ff (at least 49.27 %, gate enable at most 6.6 ps late) (``doc/benches.rst`` 11).
   * - S6
     - The dump buffer cannot absorb a full dump at a window end.
     - Medium
     - An output stage whose current is not bounded by its tail.
     - Dump bench (``bench/dump.sp``): ``dump_excursion_mv``, the dump node's largest distance from vctl
       through 2 ns up and dn pulses at 0.375 and 0.625 vdd, held to 20 mV at every corner by the project row
       ``dump_excursion``; cp bench ``pm_dump_deg``.
     - Open, pending with three attempts. The product's buffer is unchanged and moves 142, 126 and 154 mV at tt,
       ss and ff. Three class AB buffers (``tests/cases/cp/``, ``doc/failures.rst`` 1.13 to 1.15) met the row,
       the best at 11.39, 16.52 and 8.98 mV, but the first kept 10 degrees of phase margin and the other two
       stalled operating points of the cp and offset benches.
   * - S7
     - The static phase error is measured at vmid only.
     - Medium
     - The offset bench at 0.375, 0.5 and 0.625 vdd.
     - Offset bench at every corner; ``tests/offset.test`` checks the pick of the worst level with the worst
       level first, in the middle and last, and fails on a missing or garbled figure.
     - Closed. The rows take the worst of 0.375, 0.5 and 0.625 vdd (``doc/benches.rst`` 2). On this release's
       pump spe_3sigma_ps is 9.69, 12.29 and 7.66 ps and spe_worst_ps 6.64, 8.76 and 5.22 ps at tt, ss and ff, all
       within 15 ps and worst at 0.625 vdd at every corner. At vdd/2 the figures agree with the clean-clone
       run within 0.002 ps. The bench took 426 to 652 CPU seconds a corner, two runs side by side, against 294 at
       vdd/2 alone (``doc/failures.rst`` 10.4).
   * - S8
     - Calibration ends at the ratio bus, not at the ratio that req sampled.
     - High
     - req samples ratio into the target, and the bus is read at no other time. Calibration ends at the
       target of the last req, or at N = 14 when none came.
     - Logic bench case request_in_calibration (req for N = 24 in the bias wait, the bus then at 0 and 7) and
       ``make ctrl-test`` (req during the searches, the bus moved afterwards).
     - Closed. Both pass on the controller of this release (logic bench and directed test).
   * - S9
     - A bus write shifts every other code through the next search refresh.
     - High
     - A searched bit for every ratio (entry bit 6), set by a search and cleared by a write. A search that
       replaces a searched code moves only the other searched codes, and a written code is never moved.
     - Logic bench cases write_in_calibration (entry 7 written in the bias wait) and timeout others_kept, and
       ``make ctrl-test`` (a written and a searched code through one refresh).
     - Closed. The cases pass.
   * - S10
     - The reset test reads one register and checks nothing during reset.
     - Medium
     - The reset test steps addr through 0 to 15, checks every output against its reset value while rst_n
       is low, and asserts rst_n once asynchronously mid-run.
     - ``make reset-test``, and ``tests/reset_test.test``, which applies
       ``tests/cases/reset/results_no_reset.patch`` (a deliberate test bug removing the reset of the search
       results) to a copy and expects the reset test to fail.
     - Closed. The reset test passes, and fails on the patched copy (rdata at address 11 unknown).
   * - S11
     - The model's detector ignores pc_en.
     - Medium
     - The model detector has a pc_en pin, driven by the controller, and a reset path for each mode's fitted
       blind zone.
     - Relock bench figure pc_en_wrong_ns, held at 0 by the project row relock_pc_en, and the detector tests
       of ``tests/closed_loop.test`` (an edge lost or caught by the blind zone that pc_en selects).
     - Closed. ``make relock MODE=`` on commit 159f767 gave 0 ns in both modes (model). With pc_en held high by
       ``tests/cases/relock/pc_en_stuck_high.patch`` on a copy, the fallback run gave 140,510 ns.
   * - S12
     - The loop bench's model used fixed detector timing, a 50 ps reset pulse and blind zones of 30 and 80 ps,
       against 29.8 ps (tt) and 42.3 ps (ss) measured.
     - Medium
     - The loop bench runs the pfd bench's blind-zone searches and lock-pulse measurement at its own corner and
       gives the model both blind zones and the pulse width. The model detector's gate delay became a parameter,
       because the fitted blind zone at ff (19.5 ps) was below what its 5 ps gates could hold
       (``doc/failures.rst`` 8.19).
     - model_lock_pulse_ps and model_blind_ps printed by the loop bench, step_err_pct and model_lock_err_ps with the
       fitted timing at every corner.
     - Closed. In the clean-clone run of commit db47aa5 the model ran with blind zones of 25.5, 32.5
       and 19.5 ps and reset times of 29.71, 42.26 and 21.61 ps at tt, ss and ff, and step_err_pct was 17.39,
       18.44 and 15.77 %.
   * - S13
     - The logic bench runs around a committed fit.
     - High
     - The logic bench runs the fit bench of ``bench/blocks.toml`` at ss into its own run folder, with the
       relock bench's procedure (``scripts/relock_fit.tcl``), and checks R1, C1 and C2 against its own netlist.
       The gate-level run of the pnr bench makes a fit of its own the same way. ``model/fitted_ss.sp`` is
       removed.
     - Logic bench and the pnr bench's gate-level run, each printing the folder of its fit;
       ``tests/relock_fit.test`` and ``tests/logic_bench.test`` (fit file, filter check, a failed fit).
     - Closed. ``make logic`` on commit 1641927 passed its 39 checks around its own fit (model with blocks
       measured on transistors at ss), and ``make pnr`` on commit 455e91d gave gate_failures = 0.
   * - S14
     - The check run cannot tell a dead pump: an error of 20 ps, a vctl move of 0 mV and ten fb edges all passed.
     - High
     - Error after ten cycles at most half the step, vctl move at least 0.1 mV, and the oscillator's edges in
       every fb period counted (``doc/failures.rst`` 8.17).
     - Project rows check_correction (10 ps), check_direction (0.1 mV), check_ratio_low and check_ratio_high
       (28) at every corner.
     - Closed. In the same run the check run ends at 2.771, 1.705 and 3.928 ps with vctl up 0.237, 0.277 and
       0.303 mV and 28 oscillator edges in every fb period at tt, ss and ff.
   * - S15
     - LASOVA_MODEL swapped behavioural blocks into the transistor runs under the same figure names.
     - Medium
     - The swap is gone, and the loop bench fails when LASOVA_MODEL is set, when a block of the cell netlist holds
       anything but transistors, resistors, capacitors and instances, or when the top level instantiates anything
       but the nine blocks.
     - ``tests/loop.test`` (stand-in-variable, stand-in-behavioural, stand-in-missing, top-level-cells).
     - Closed. The tests pass.
   * - S16
     - The model was compared only with the settling run, which shares its oscillator model.
     - Medium
     - The model is compared with the settling run over 40 cycles and with the all-transistor check run over its
       ten, and step_err_pct is the larger.
     - step_err_settling_pct, step_err_check_pct and step_err_pct at every corner.
     - Closed. step_err_settling_pct 13.93, 18.44 and 7.18 % and step_err_check_pct 17.39, 18.25 and 15.77 % at
       tt, ss and ff in the same run, both within 20 %.
   * - S17
     - drc_errors is the router's count alone, and the platform's KLayout deck gave 61 unexamined markers in the
       top cell.
     - High
     - ``make drc`` runs the deck on the routed controller and on the flow's gcd example and prints the top-cell
       markers by rule side by side.
     - ``make drc`` and the table of ``doc/benches.rst`` section 7.
     - Partly closed. The 14 M1.S.6 markers came from AOI21x1 and OAI21x1, which are now kept out of synthesis.
       The M1.S.2 and V1.S.4 markers appear on gcd too and are the platform's rule-set mismatch. 34 M4.S.5
       markers remain, against 0 on gcd, and are listed in ``signoff/pending`` (``doc/failures.rst`` 13.8, 13.9).
   * - S18
     - The preset check's out-of-reach reason rested on model runs, and the charge that separates the transistor
       settling run from the model was never measured.
     - Medium
     - The loop bench prints the settling run's filter charge at zero error and its gain, beside the model's,
       and the three attempts were rerun on the loop bench (``doc/failures.rst`` 8.20).
     - ``make preset-check`` at tt and ss, and with ATTEMPT=pump_75ua, pump_100ua and c1_8pf at tt.
     - Closed: the measurement and the rerun attempts are recorded, and they show the check out of reach
       (finding 9 above, ``doc/failures.rst`` 8.20).
   * - S19
     - A centring step or a write to the present code changes the band of a running loop with clk_en high.
     - High
     - A centring step, the drift step and a write to the present ratio's code go through a retune without
       the preset. clk_en and lock fall two reference cycles before load toggles, and clk_en rises at the next
       declared lock.
     - Relock bench figure clk_period_min_pct over the 56 steps in each mode, a forced centring step toward the
       faster band and a write to the present code, held to 99 % by a project row; ``make ctrl-test`` checks
       that divn never takes a band with clk_en high.
     - Closed. ``make relock MODE=`` on commit 159f767 gave 99.624 % in both modes (model). With clk_en held
       high through a retune by ``tests/cases/relock/retune_clk_en_high.patch`` on a copy, the fast run gave
       94.723 %.
   * - S20
     - CI at its cap: 11,878 core-seconds in the release's own run and 12,228 in a clean-clone run.
     - High
     - The transistor oscillator runs of the loop, osc and model benches at a 2 ps (1.8 ps) step, a cheaper
       pfd start and blind-zone guess, and the flow's pin access reused from global routing
       (``doc/failures.rst`` 8.18).
     - The README's run-time table (section 5).
     - Open again. The clean-clone ``.ci/run`` of commit ce45f82 took 7,229 core-seconds and 30.8 minutes on 8
       cores, with the loop bench at 2,357 and the pnr bench with its fault at 1,069.
       The clean-clone run of f66550e took 9,319 core-seconds, within 9,600, but its loop bench took 3,167, past
       3,000, with the loop bench's code unchanged and the machine slower (README section 5).
       The clean-clone run of db47aa5 took 9,809 core-seconds, past 9,600, since the logic and pnr benches and
       their faults now fit their model at ss in their own runs (``doc/failures.rst`` 13.11), and one of
       74c53f1, the same code, 9,615. The clean-clone run of cfd11db took 11,990, mostly from the offset bench
       at three levels (``doc/failures.rst`` 13.12). The budget is listed in ``signoff/pending`` as
       ``ci_core_seconds``.
   * - S21
     - pfd.sch says that MP2 matches MP1, which has 3 fins to its 2, and the osc bench drives the band bits from
       B-sources onto the decoder gates.
     - Small
     - Reason corrected, band bits through the bench drivers.
     - Reading, and the osc bench figures at tt before and after the drivers (every tuning point within 0.1 %).
     - Closed. The osc bench drives the band bits through the bench drivers. MP2 stays at 2 fins, and pfd.sch
       now gives its reason: it is held off in reset and kept smaller than MP1 so that the reset line stays
       light.

5. Cases of the review of the controller release
================================================

The review of the controller release ran the controller against a random protocol bench and found two faults of
the sequencer (H1, H2), which are repaired in the RTL, and the tests named beside them fail on a copy of the RTL
with the old behaviour. It also read the loop bench's check run (C1) and measured the detector's blind zones with a
slip sweep of its own (D1).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - No
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - H1
     - clk_en stays high one reference cycle after lock falls, because it was registered from the sequencer's
       next state, which saw the registered loss a cycle late. Every loss of lock did it.
     - Low
     - The lock detector hands the sequencer the window result that drops lock, so clk_en and busy change at the
       edge where lock falls (``doc/failures.rst`` 11.7).
     - Logic bench checks ``loss_of_lock clk_en_with_lock`` (a loss at N = 22) and ``clock_gating every_edge``
       (clk_en against lock at every reference edge of the main run); ``make ctrl-test`` checks the same at every
       edge, and ``tests/ctrl_test.test`` runs it on a copy with ``tests/cases/ctrl/clk_en_after_loss.patch``.
     - Closed. ``make logic`` with the Verilated controller gave failures = 0 over 48 checks (model). The patched
       copy fails with clk_en high and lock low.
   * - H2
     - A centring step wrote an invalid entry. Entry 3 written invalid with code 5 while the loop ran at ratio 3 on
       a searched code 10, then a drift to vlow stored 11 in entry 3.
     - Low
     - A centring step or a neighbour band moves a stored code only where the entry is valid, and a timeout or an
       early loss on an invalid entry searches again (``doc/failures.rst`` 11.8). README 1.1 states that the
       centring step of the present ratio is the only refresh that moves a written code, and that a request
       during a relock or a search is served at the lock that ends it.
     - Logic bench check ``invalid_entry no_centring``; ``make ctrl-test`` steps for the invalid entry, the drift
       step on a written code, the neighbour band after the searched code is written again, and requests during a
       relock and a search; ``tests/ctrl_test.test`` runs it on
       copies with ``centring_invalid_entry``, ``retry_invalid_entry``, ``drift_written_code_kept``,
       ``request_after_relock_lock`` and ``request_after_search_lock`` from ``tests/cases/ctrl/``.
     - Closed. The logic bench run above passed the check (model), ``make ctrl-test`` passes, and each patched
       copy fails its step.
   * - C1
     - The transistor loop corrects a phase step faster than the fitted loop, which leaves the model's
       agreement within 2 points of its 20 % limit at ss.
     - Medium
     - Find the oscillator or divider term that the model lacks and fit it; print a zero-step check run's drift.
     - Loop bench at every corner.
     - Open. It is measured again on the current-fed oscillator in the release after it.
   * - D1
     - Two meanings of the reset time: the lock pulse width and the reset release time.
     - Low
     - The pfd bench prints each under its own name, and delta_ps uses the release time.
     - pfd bench and README.
     - Closed. The pfd bench prints reset_release_ps and lock_pulse_ps, delta_ps is reset_release_ps less
       td_ps, and the fit and the loop bench read lock_pulse_ps for the model's pulse (``doc/failures.rst``
       6.13). ``tests/pfd.test`` runs the bench's figure section on set zones and timing, with a lock pulse
       below T_D so that a delta taken from it would show.
   * - E1
     - README and datasheet claimed more than the circuit does: the precharge's effect, relock on codes found at
       another temperature, a spur bound at ff.
     - Low
     - Statements narrowed.
     - README, datasheet, ``doc/benches.rst`` 3.
     - Closed.

6. Cases of the review of the fractional-N plan
===============================================

The fractional-N plan was reviewed once, with small numpy models of an ideal MASH 1-1 behind the loop and one
short ngspice probe of XSPICE edge timing. The fractional mode is not built yet, so no case below has its test,
and each is listed in ``signoff/pending`` under a key of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - No
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - Stored band codes do not fit fractional targets: p = 0 with a = 0.99 needs vctl beyond vhi, so the loop
       times out and a search shifts every searched code.
     - High
     - Start from code(p) + round(a (code(p+1) - code(p))), a = 0 only at p = 7, and a search for a fractional
       target moves no other code.
     - Logic bench at fractions near 0, 0.37, 0.68 and 0.99 of several ratios.
     - Open, not built yet.
   * - F2
     - Plain rounding of the dtc word leaves near-integer spurs of -36.2 to -35.1 dBc.
     - High
     - Requantise to 9 bits with first-order error feedback.
     - Spur estimate at near-integer fractions, dtc bench INL.
     - Open, not built yet.
   * - F3
     - Sign-LMS needs exact alignment of the sample, the update and the code register.
     - High
     - Sample, LMS and code register clocked by fb with the modulator, the code launched after its edge has left
       the dtc, the LMS frozen while lock is low.
     - Logic bench with a dtc gain error of each sign, checking the sign of the first updates.
     - Open, not built yet.
   * - F4
     - divn must count 16 at p = 7 with a step of +2.
     - Medium
     - a = 0 only at p = 7, and the modulator and its error cleared at every level change.
     - Logic bench cases of a write of a > 0 at p = 7 and a level change from p = 6 with a = 0.9.
     - Open, not built yet.
   * - F5
     - An ngspice spur bench cannot resolve -45 dBc, because XSPICE edges land on the analog step grid.
     - Medium
     - Spurs and quantisation jitter from a numpy model at the reference rate, labelled an estimate, with one
       short ngspice run that must agree with it on the phase-error sequence.
     - Spur estimate and its agreement run.
     - Open, not built yet.

7. Cases of the review of the current-fed oscillator plan
=========================================================

The plan's oscillator row was reviewed with the trial notes of ``doc/failures.rst`` 4.18 to 4.20 and one
numerical integral of the loop's noise transfer. The table below gives each case with its test and status.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - No
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - O1
     - The filter resistor's own noise reaches the fixed source's gate, which moves the frequency about 13
       times as much as vctl does.
     - High
     - Filter resistor of 5 k or less with 33 pF or more; the reference, its filter resistor and the fixed
       source among the jitter bench's sources.
     - Jitter bench source table at tt.
     - Open. The current-fed oscillator is not in the product yet. MF0's gate is behind 5 k and 100 pF with a
       bias_fast bypass on the trial ring of ``doc/failures.rst`` 4.25; the jitter bench does not yet take the
       reference, its resistor and the fixed source.
   * - O2
     - Benches that start from uic cannot settle the filtered reference within their run.
     - High
     - Every transistor bench that holds the vco starts the reference and filter from their DC operating point
       with bias_fast low, and prints the fixed current's drift.
     - ``ref_drift_ppm`` in the osc, loop, spur, model and jitter benches, held to 20 ppm.
     - Open. The current-fed oscillator is not in the product yet. On the trial ring the osc and start benches start
       from the operating point, and ref_drift_ppm is 72, 80 and 99 ppm at tt, ss and ff against 20; the loop and
       jitter benches still start from uic.
   * - O3
     - A plain mirror output on the rail adds pushing that the budget has no room for.
     - Medium
     - The V-I sinks from the rail directly, or its mirror's output device is degenerated; pushing printed per
       part.
     - osc bench at every corner.
     - Open. The current-fed oscillator is not in the product yet. The trial ring's V-I sinks from the rail directly,
       and the osc bench on it prints the pushing per part (-0.48, +0.55 and +0.06 GHz/V for reference, fixed source
       and V-I at tt).

8. Planted cases
================

Each planted fault is a patch in ``tests/faults/`` that signoff applies to a copy, whose first lines say that it is
a deliberate test bug. The table below gives each with the part it guards and what the clean-clone run of commit
ce45f82 gave.

.. list-table::
   :header-rows: 1
   :widths: 24 24 20 32

   * - Patch
     - Part guarded
     - Row that must fail
     - Result
   * - ``lpf_capacitors_swapped.patch``
     - Filter schematic, and the model bench reading the filter from the netlist
     - phase_margin
     - Caught: -3.52 to -3.78 deg at the three corners.
   * - ``bias_startup_open.patch``
     - Bias start-up device
     - bias_start_iref
     - Caught: at ff the multiplier stays off and the start bench finds no bias current.
   * - ``lockdet_no_signed_sum.patch``
     - Lock detector's signed sum
     - logic_failures
     - Caught: 2 failures in the logic bench.
   * - ``fb_period_in_ns.patch``
     - Controller SDC
     - pnr_setup
     - Caught: setup slack -0.5318 ns.

The test bugs below are patches that a test or a make target applies to a copy, and each first line says that it
is a deliberate test bug. They gate no sign-off row. The table gives each with the part it guards and what its
test or run gave.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Patch
     - Part guarded
     - Test or run, and result
   * - ``tests/cases/reset/results_no_reset.patch``
     - Reset of the search results
     - ``tests/reset_test.test``: the reset test fails on the copy (S10).
   * - ``tests/cases/ctrl/clk_en_after_loss.patch``
     - clk_en falling at the edge where lock falls
     - ``tests/ctrl_test.test``: the directed test fails on the copy (H1).
   * - ``tests/cases/ctrl/centring_invalid_entry.patch``, ``retry_invalid_entry.patch``
     - Centring and retries only on valid entries
     - ``tests/ctrl_test.test``: the directed test fails on each copy (H2).
   * - ``tests/cases/ctrl/drift_written_code_kept.patch``, ``request_after_relock_lock.patch``,
       ``request_after_search_lock.patch``
     - The refresh that may move a written code, and requests served at the lock that ends a relock or search
     - ``tests/ctrl_test.test``: the directed test fails on each copy.
   * - ``tests/cases/ctrl/bias_fast_whole_wait.patch``
     - bias_fast high for the first 128 cycles of the bias wait only
     - ``tests/ctrl_test.test``: the directed test fails on the copy.
   * - ``tests/cases/relock/pc_en_stuck_high.patch``
     - The model detector's pc_en pin
     - Relock bench on a copy (commit ef4edbc): pc_en_wrong_ns 140,510 ns in the fallback run (S11).
   * - ``tests/cases/relock/retune_clk_en_high.patch``
     - clk_en low through a retune of a running loop
     - Relock bench on a copy (commit 159f767): clk_period_min_pct 94.723 % in the fast run (S19).
   * - ``tests/cases/clken/one_flop.patch``
     - Two oscillator flops before the clock gate
     - ``make clken ATTEMPT=one_flop`` at ss: clken_retiming missed at 0.785 periods; ``make clken-window`` gave a
       25.08 % pulse at ss (S5).

The patches in ``tests/cases/preset/``, ``tests/cases/cp/``, ``tests/cases/pfd/`` and ``tests/cases/osc/`` are not
planted faults. They are design trials for ``make preset-check ATTEMPT=`` (``doc/failures.rst`` 8.20),
``make dump-attempt ATTEMPT=`` (1.13 to 1.15), ``make pfd-attempt ATTEMPT=`` (6.11 to 6.14) and ``make osc
ATTEMPT=`` (4.22 to 4.25), and gate nothing. The planted faults' results above are from the clean-clone run of
commit ce45f82. In the run of commit cfd11db all four were caught again.
