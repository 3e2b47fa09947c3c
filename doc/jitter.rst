.. ------------------------------------------------------------------------------
.. jitter.rst  --  random jitter estimate at 7.0 GHz
.. ------------------------------------------------------------------------------

=============================
lasova random jitter estimate
=============================

1. Method
=========

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter of the
loop is an estimate. The jitter bench (``bench/jitter.py``, ``make jitter``) takes the device noise from
``.noise`` analyses at the loop's operating point, takes the ring's sensitivity to that noise from one transient
with charge kicks, and combines both with the loop's transfer functions in numpy and scipy. Every analysis runs on
the schematic netlists with junction geometry and wire loads, at the corner that signoff supplies.

The bench first finds the lock point. The transistor oscillator with its bias cell, div2 and output buffer (the
loads of the osc bench) runs at 0.375, 0.5 and 0.625 vdd in one transient, 1.6 ns at each level, and a quadratic
through the three frequencies gives vctl at 7.0 GHz and Kvco there. A band that does not hold 7.0 GHz within those levels is
replaced by its neighbour. The same run then returns to 0.5 vdd with 2 uA pulled into nbias, which gives the
frequency's sensitivity to nbias alone.

The impulse sensitivity function (ISF) comes from one transient of the same circuit at that vctl. Charge kicks
(Gaussian current pulses, 1.5 ps from peak to 1/e) go into ring node r0 at 24 phases of the cycle, each phase
kicked once with 0.5 fC and once with 1.0 fC, four cycles apart, with a step of at most 0.71 ps (200 steps a
cycle). The crossings of all three ring nodes at vdd/2, both edges, are fitted by least squares to a common
period plus one time shift per kick, leaving out crossings within two cycles after a kick. The ratio of the double kicks' ISF to the single kicks' must lie within 0.8 to 1.25, and the fit residual must stay
below 20 fs, or the bench fails.

2. Noise sources
================

Each source below is an open-loop phase noise at the oscillator output, which the loop shapes by 1/(1 + G), with
G = Icp Z(s) Kvco exp(-sT/2) / (N s), N = 28 and T = 4 ns. The pump's current thus reaches the output through a
low-pass, and the oscillator's own noise (ring, V-I converter and the bias cell through pbias) through a
high-pass. Every term of G comes from the circuit under test at the corner:

- R1, C1 and C2 are read by ngspice from the lpf cell of the netlist (``@r.xlpf.r1[resistance]`` and so on), so
  a change of the filter schematic moves the shaping as well as the filter's noise.
- Icp is the mean magnitude of the transistor pump's up current (up on, dn off) and dn current (dn on, up off),
  each taken as the DC current into vctl held at the lock point. Both are printed. The bench fails when up
  does not flow into vctl, dn does not flow out of it, or the two differ by more than a factor of 2.
- Kvco is the one measured at the lock point.

The operating points of the ``.noise`` analyses use ``.options noopiter`` and a 10 Gohm shunt on every node. At
ff and -40 C the first Newton pass can end in NaN, from which gmin and source stepping fail. An analysis whose
operating point still fails is run again in its own deck, with a ``.nodeset`` of every node taken from a
transient in which the ring is held at that bias point after the bias has started up. A ring bias point is run
again without the divider and buffer on the oscillator's output. They hang behind the held r2 and on their own
supply, so they add nothing at r0 (at ff, the 19th point gave the same ring noise to eight digits with and without
them), but with them ngspice found no operating point at one bias point at ff. A ring bias point whose
run fails too is taken as the mean of its two neighbouring points (the points wrap round the cycle), white and
each device's flicker alike, and the bench prints the count as ring_points_interpolated. The bench fails if more
than one ring point, or either analysis of the V-I converter, is left without a result.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Source
     - Analysis
     - Weight and transfer
   * - pump
     - ``.noise`` of pump, bias and filter at vctl, up and dn both on, vctl held in DC by a 1 H feed
     - times the share of the reference cycle that the pulses last at zero phase error (measured up and dn
       width over 4 ns), then Kvco/f
   * - filter
     - R1 in the same analysis
     - Kvco/f
   * - bias
     - the bias cell in the pump analysis (weighted as the pump) and at the vco's pbias node
     - Kvco/f, referred to vctl
   * - vi
     - ``.noise`` at pbias and nbias, referred to vctl
     - Kvco/f. The devices of the nbias mirror (MP1, MN0) move the NMOS sources alone and go through the measured
       sensitivity to nbias instead
   * - ring
     - ``.noise`` of one stage's devices into a noiseless 1 ohm probe at r0, with r2 and r0 held at 24 bias points
       taken from the ISF run
     - white part through the ISF's rms, summed over the devices at each point. Flicker (BSIM-CMG 1/f
       component) of each device through the ISF's mean with that device's own weight at each point, the
       devices added in power. Times three stages

The flicker of the ring devices is weighted one device at a time because a device that conducts on the rising
half of the cycle sees the ISF with the opposite sign to one that conducts on the falling half. Summing their
densities before the weighting would let the two cancel. The unit test feeds two devices on opposite half cycles
of a sine ISF, for which each device's mean is A/pi and the rate is 2 A^2 S / pi^2, and the summed form gives
zero there. The white part has no such sign and is summed at each point as before.

The jitter is rj_ps = sqrt(2 * integral of L(f)) / (2 pi f0) over 1 to 125 MHz, with L(f) half the closed-loop
phase noise density and f0 = 7.0 GHz. The shares are each source's part of that integral.

2.1 Supply noise
----------------

Supply noise is a separate term, kept out of rj_ps and its shares. It assumes 100 nV/rtHz of white noise from
1 to 125 MHz, common to every supply of the oscillator and its bias, and no other noise on the supply. The
oscillator's supply pushing is measured in the bench's own run at the lock point, with vctl held and every
supply of the oscillator set-up (vco, bias cell, div2 and buffer, band drivers) moved by 1 % either way. Each
frequency comes from interpolated crossings over 10 cycles after 3 ns of start-up, with the same 2.5 ps step
ceiling in both runs. The term is S_phi(f) = (K_push * 100 nV)^2 / f^2, shaped by 1/(1 + G) as oscillator noise,
and is printed as rj_supply_ps together with supply_pushing_ghz_per_v (signed).

The same runs give the mean supply power of the oscillator set-up, setup_power_mw. fom_estimate_db is
10 log10 of rj_ps in seconds squared times that power in mW. It is an estimate and leaves out the detector,
pump, divider and monitor, so it is lower than a figure of merit from the whole PLL's power (loop.power_mw).
A [[goal]] formula of signoff holds figures, numbers, + - * / **, min, max and abs but no logarithm, so the
bench prints this figure itself.

3. Results
==========

The table below gives the jitter bench's figures from ``make jitter CORNER=tt``,
``signoff sim signoff/lasova.toml jitter --corner ss`` (on commit 1e6a70d, before the operating-point
retries were added, which that run did not need) and ``make jitter CORNER=ff`` on this bench. They are
estimates from transistor-level ``.noise``, the transistor ring's ISF and transistor transients for the lock
point, pump current and supply pushing, not from a noise transient.

.. list-table::
   :header-rows: 1
   :widths: 28 11 11 11 39

   * - Figure
     - tt
     - ss
     - ff
     - Meaning
   * - rj_ps
     - 4.04
     - 4.46
     - 3.69
     - integrated jitter, 1 to 125 MHz, supply left out (limit 5 ps, project row 3 ps)
   * - vco_rj_ps
     - 3.60
     - 4.03
     - 3.33
     - part of rj_ps due to the ring and the V-I converter (project row 2 ps)
   * - share_vi_pct
     - 71.3
     - 69.4
     - 75.3
     - V-I converter of the vco
   * - share_bias_pct
     - 19.1
     - 16.0
     - 17.5
     - bias cell
   * - share_ring_pct
     - 8.0
     - 12.4
     - 5.9
     - ring devices through the ISF
   * - share_filter_pct
     - 1.5
     - 2.0
     - 1.1
     - filter resistor R1
   * - share_pump_pct
     - 0.15
     - 0.22
     - 0.11
     - pump
   * - rj_supply_ps
     - 7.54
     - 9.88
     - 5.21
     - supply term alone, 100 nV/rtHz white over the band
   * - supply_pushing_ghz_per_v
     - +6.66
     - +8.23
     - +4.81
     - frequency per volt of every supply together, vctl held
   * - r1_kohm, c1_pf, c2_pf
     - 7, 12, 0.4
     - 8.4, 14.4, 0.48
     - 5.6, 9.6, 0.32
     - filter read from the netlist at the corner
   * - icp_up_ua, icp_dn_ua, icp_ua
     - 50.40, 50.40, 50.40
     - 39.20, 39.18, 39.19
     - 66.14, 66.15, 66.14
     - pump current into vctl at the lock point
   * - loop_bandwidth_mhz
     - 8.32
     - 7.41
     - 9.19
     - unity-gain frequency of G
   * - jitter_band, jitter_vctl_mv
     - 3, 347.4
     - 1, 387.9
     - 4, 301.8
     - lock point at 7.0 GHz
   * - jitter_kvco_ghz_per_v
     - 4.22
     - 4.09
     - 4.32
     - oscillator gain at the lock point
   * - setup_power_mw
     - 1.74
     - 1.39
     - 2.36
     - supply power of the oscillator set-up in the pushing runs
   * - fom_estimate_db
     - -225.5
     - -225.6
     - -224.9
     - 10 log10 of rj_ps squared (s^2) times setup_power_mw
   * - vco_pn_1mhz_dbc
     - -71.8
     - -71.5
     - -72.1
     - free-running phase noise of ring and V-I converter at 1 MHz

The bench took 232 CPU seconds at tt, of which the ISF transient took 149, the lock-point search 32, the
oscillator's noise analyses 30 and the two pushing runs 14. At ss it took 300, with three band searches. The plot
``doc/plots/phase_noise_tt.png`` (and ``phase_noise_ff.png`` for ff) shows the closed-loop L(f) of each source
and, dashed, the supply term.

The V-I converter dominates rj_ps. Its mirror diode carries a fourteenth of each stage's source current, and pbias
moves only 0.057 V per volt of vctl. The supply term is larger than rj_ps itself at every corner, because the
oscillator follows its supply by more than its Kvco. Weighting each ring device's flicker on its own leaves the
ring's share at 8.0 % at tt, since white noise sets the ring's part here.

At ff the ring held at the 21st bias point (r2 0.383 V, r0 0.026 V) found no operating point with the divider and
buffer in the deck. It failed in the shared deck, on its own, from the held transient's ``.nodeset``, with a
larger gmin or shunt, without the shunt or noopiter, with more gmin and source steps, with r2 held through 1 ohm
instead of an ideal source, and with the held pair or vctl moved slightly, while a transient held at the same pair
ran. Without the divider and buffer it converges, so the ff figures above carry ring_points_interpolated = 0. An
earlier ff run that filled this point from its neighbours instead gave rj_ps 3.6884 ps and a ring share of 5.90 %,
against 3.6888 ps and 5.93 % here. The ff run took 445 CPU seconds beside a tt run, with two band searches and
three noise analyses run again on their own.

4. Limits of the estimate
=========================

The estimate leaves out the following:

- The reference clock, the edge noise of the detector and dividers and the output buffer. Supply noise is given
  apart (section 2.1) and is not part of rj_ps.
- V-I converter noise near the harmonics of the oscillator. Only its low-frequency part, which modulates the
  frequency, is counted.
- The transient bias of the ring's internal source nodes, which the ``.noise`` bias points take at their DC
  values for each held pair of r2 and r0.
- The pump's off-state leakage noise and the settling of its current within the 30 ps pulses. The pump's flicker
  is weighted by the pulse share like its white noise, which overstates it.
- Mismatch. The specification's jitter row and the project rows are held at tt only. ``make jitter CORNER=ss``
  and ``CORNER=ff`` give figures (section 3).
