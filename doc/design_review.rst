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
     - Open. The bias block carries the V/R pump reference (Icp R1/vdd 0.504, 0.489 and 0.513 at tt, ss and ff in
       ``make cp``) and lpf has C1/C2 = 30. The loop-gain tcltest passes. The model bench is not built, and the
       osc bench measures Kvco at 7 GHz of 5.0, 3.3 and 6.1 GHz/V at tt, ss and ff, outside 3.5 to 5 at ss and ff.
   * - 2
     - Static phase error misses 15 ps with mismatch, because sigma (Iup - Idn)/Icp is near 30 % with few pump
       devices at ss.
     - High
     - Pump source, sink and replica of 32 or more unit instances each, T_res of 70 ps or less at ss.
     - ``offset`` bench at ss and ff with 30 seeds.
     - Open: the offset bench is not built. The pump has 48 unit instances each for source, sink and replica, and
       the pfd bench measures T_res of 64.9 ps at ss. A 20-seed pump-only run outside the benches gave sigma
       (Iup - Idn)/Icp of 2.8 to 4.4 %.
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
     - Partly met. The osc bench gives a least overlap of 62, 29 and 77 % at tt, ss and ff (the specification's
       limit is 15 %, the plan's aim 50 %), and ``make mon`` trips within 0.3 mV of 0.375 and 0.625 vdd. The
       logic part is open because the logic is not built.
   * - 5
     - Stale codes leave the loop neither locked nor lost.
     - High
     - Loss of lock on two same-sign windows off by 1, a 4 us wait-for-lock timeout, code refresh.
     - Logic bench cases with the model frequency scaled by +-5 % after lock.
     - Open: the logic is not built yet.
   * - 6
     - Calibration failure runs the tile too fast or never closes.
     - High
     - cal_fail only when fb is silent or no lock in the best band and its neighbour, then clk_en low.
     - Logic bench cases with fb held low and with the target outside every band.
     - Open: the logic is not built yet.
   * - 7
     - A level change trips loss of lock and leaves lock high.
     - High
     - Lock drops and loss of lock is masked from req until lock is declared again.
     - Logic bench over all 56 ratio steps around the model at ss.
     - Open: the logic is not built yet.
   * - 8
     - The lock flag cannot follow a 1 us relock and races at lock.
     - High
     - Gray count sampled on the falling edge of ref, 16-cycle windows.
     - Logic bench with fb swept +-100 ps around ref, lock-flag times in the relock bench.
     - Open: the logic is not built yet.
   * - 9
     - The preset error dominates the lock and agreement rows.
     - High
     - vctl is searched on the transistor oscillator and dividers with their real loads until fb is 250 MHz
       within 0.1 mV, and both runs are preset there.
     - ``make loop`` with the preset moved by 2 mV both ways (``make preset-check``).
     - Open. The loop bench searches vctl on the transistor oscillator and dividers until the oscillator is at
       7.0 GHz within 0.1 mV and presets both of its runs there, and the model run beside the settling run is
       fitted there too (step_err_pct 16.31, 17.89 and 7.72 % at tt, ss and ff). ``make preset-check`` at tt
       gives lock_err_ps of 4.812, 1.234 and 1.458 ps at -2, 0 and +2 mV, which moves by more than its 1 ps,
       and step_err_pct of 8.71, 16.31 and 26.30 % (``doc/failures.rst``, 8.14).
   * - 10
     - CI time two to three times its aim.
     - High
     - One transient per seed, model steps by the 50-steps-a-cycle rule, measured core-seconds in the README.
     - Every bench timed once, recorded in the README.
     - Open. The README keeps the measured core-seconds. The transistor loop alone takes about 35 minutes a
       corner, so CI runs longer than its aim.
   * - 11
     - The band switches one fb period before the ratio, so 28 to 14 starts 4 ns behind.
     - Medium
     - divn loads p and band together at its terminal count.
     - ``make div``: vco-level clock through div2 and divn over 28 to 14 and 14 to 28.
     - Met in ``make div`` at tt, ss and ff: both changes land at a terminal count, and band changes in the same
       fb cycle as the ratio. The edge-by-edge comparison with the model waits for the fitted model.
   * - 12
     - The relock measurement is undefined.
     - Medium
     - Relock time defined from the ref edge that samples req to the last edge more than 10 ps from the final
       value.
     - tcltest of the measurement on synthetic edges.
     - Open: the relock bench is not built yet.
   * - 13
     - The vset hold cannot preset C1 within 8 cycles.
     - Medium
     - vset ties both vctl and vc1 to vmid through switches with a time constant under 8 ns.
     - ``make cp``: preset error after 32 ns of vset.
     - Met in ``make cp``: vctl and vc1 within 0.2 mV of vmid at tt and 1.3 mV at ss after 32 ns from 0.75 vdd.

2. Cases of the second review
=============================

A second reading of the plan and the specification gave five more cases. Each was checked with the shortest
simulation that shows it, or is carried into the part that is not built yet. The table below gives the case, the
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
     - Partly met. ``make mon`` gives a shortest high time of 71.4 ps at 7 GHz (a full half period) at tt, ss and
       ff. The logic part is open because the logic is not built.
   * - R3
     - The lock detector accepts a permanent frequency error below 1/32 (a 1 % slow loop slips one cycle in 100
       and never shows two consecutive windows off by one).
     - High
     - The lock detector sums the signed count error from the declaration of lock and reports loss when it reaches
       2 either way. A loss soon after a search counts as a failed lock attempt for cal_fail.
     - Logic bench case with the oscillator 1 % slow at N = 28.
     - Open: the logic is not built yet.
   * - R4
     - Centring one ratio moves the codes of ratios that were already centred, so a tile alternating between two
       ratios gets a band jump after every change, and codes 0 and 15 can wrap.
     - Medium
     - A vmon step changes only the present ratio's code. Other codes move only by the difference between two
       searches of one ratio, saturating at 0 and 15. The relock dwell runs past the centring time.
     - Logic bench case alternating two ratios whose codes round in opposite directions.
     - Open: the logic is not built yet.
   * - R5
     - The bias ladder cannot preset C1 and C2 (14.9 pF at ss) within the 32 ns hold, because a ladder within the
       bias power leaves a time constant of 22 to 88 ns.
     - High
     - vmid drives the filter through a transistor unity-gain buffer in cp, which runs only while vset is high.
     - ``make cp``: preset error after 32 ns of vset from 0.75 vdd.
     - Met in ``make cp`` (see finding 13). The vmid buffer takes about 0.23 mW at tt while vset is high. The
       relock model does not carry the preset settling yet.
