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
     - FIXME
   * - 2
     - Static phase error misses 15 ps with mismatch, because sigma (Iup - Idn)/Icp is near 30 % with few pump
       devices at ss.
     - High
     - Pump source, sink and replica of 32 or more unit instances each, T_res of 70 ps or less at ss.
     - ``offset`` bench at ss and ff with 30 seeds.
     - FIXME
   * - 3
     - Pump amplifiers run out of range at the window ends (vctl 0.166 to 0.499 V at ss).
     - High
     - Complementary input pairs in the replica amplifier and the dump buffer.
     - ``make cp CORNER=ss``: buffer tracking error at vlo and vhi.
     - FIXME
   * - 4
     - Band search picks a band that cannot hold the target after a one-count error.
     - High
     - 15 thermometer units of equal frequency ratio (50 % overlap), vmon at 0.375 and 0.625 vdd, one step toward
       the centre after a search.
     - ``osc`` bench overlap for every step, logic bench case at a band decision point.
     - FIXME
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
     - FIXME
   * - 10
     - CI time two to three times its aim.
     - High
     - One transient per seed, model steps by the 50-steps-a-cycle rule, measured core-seconds in the README.
     - Every bench timed once, recorded in the README.
     - FIXME
   * - 11
     - The band switches one fb period before the ratio, so 28 to 14 starts 4 ns behind.
     - Medium
     - divn loads p and band together at its terminal count.
     - ``make div``: vco-level clock through div2 and divn over 28 to 14 and 14 to 28.
     - FIXME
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
     - FIXME
