# lasova

lasova is an integer-N charge-pump PLL that clocks one tile of a many-core processor from 3.5 to 7.0 GHz. It
multiplies a 250 MHz reference by an even N from 14 to 28 in 500 MHz steps, and its controller stores a band code
for every ratio, so a change of level relocks within half a microsecond without a new band search. The design is
pre-layout, on ASAP7 low-threshold FinFETs at 0.7 V +-5 % from -40 to 125 C. Its detector is a precharged
latch-based phase-frequency detector whose precharge can be turned off by one bit, which leaves a plain
latch-based fallback mode. The controller is SystemVerilog and goes through the kit's stock OpenROAD flow on the
ASAP7 standard cells.

```
 ref ---> pfd ==up/dn==> cp ---vctl---+------> vco ---+---> buf ---> clk (20 fF)
  |      (delay cells,    (steering,  |  |     (3-stage starved ring,
  |       precharge)      replica     | lpf     thermometer cap bank)
  |        ^ pc_en        buffer)     | (R1 C1 | C2)   ^ band (retimed)
  |        +--- fb <--- divn (7..14, loads p and band) <--- div2 (TSPC) <---+
  |                     vmon (vctl window)      bias (beta multiplier, V/R pump reference, ladder)
  +---> lasova_ctrl (SystemVerilog, clocked by ref) drives band, p, load, pc_en, cp_en, vset, clk_en; reads fb, vlow, vhigh
```

The headline figures below come from the clean-clone sign-off run of section 2 (`signoff run
signoff/lasova.toml`). Each is the worst over the corners where its row applies, and each meets the specification. Section 2 gives
every row at every corner, and `doc/datasheet.rst`, generated from the same report by `make datasheet`, gives the
margin of every figure.

| Figure | Worst | Corner | Limit | Source |
|---|---|---|---|---|
| Lowest frequency, band 15 at the low end of the control window | 3.052 GHz | ff | at most 3.5 GHz | transistors, osc bench |
| Highest frequency, band 0 at the high end of the control window | 7.801 GHz | ss | at least 7.0 GHz | transistors, osc bench |
| Phase error 40 reference cycles after a 20 ps step (lock) | 1.685 ps | ss | at most 15 ps | loop bench settling run, oscillator and dividers fitted, the rest on transistors |
| Relock after any ratio step, fast mode | 0.468 us | ss | at most 1.0 us (stretch 0.6 us) | model with the controller RTL, relock bench |
| Relock after any ratio step, fallback mode | 0.468 us | ss | at most 2.0 us | model with the controller RTL, relock bench |
| Random jitter, 1 to 125 MHz at 7.0 GHz | 4.043 ps | tt | at most 5 ps | estimate from transistor `.noise` and the ring's ISF, jitter bench |
| Reference spur at 7.0 GHz | -73.25 dBc | ss | at most -32 dBc | transistors, spur bench |
| Loop bandwidth, least over ratios and the passive box | 7.150 MHz | ss | at least 5 MHz | model bench, loop gain with Kvco and pump currents from transistors |
| Loop bandwidth, most over ratios and the passive box | 10.19 MHz | ff | at most 15 MHz | model bench, as above |
| Phase margin, least over ratios and the passive box | 58.31 deg | ss | at least 50 deg | model bench, as above |
| Static phase error, \|mean\| + 3 sigma of 30 mismatch seeds | 10.95 ps | ss | at most 15 ps | transistors, offset bench |
| Supply power at 7.0 GHz, output buffer into 20 fF included | 1.886 mW | tt | at most 13 mW | transistors, loop bench check run |
| Controller setup and hold slack after routing, slow and fast corners, 5 % derate | 0.275 and 0.021 ns | slow, fast | at least 0 | OpenROAD flow and OpenSTA, pnr bench |
| Controller routing violations, and logic bench failures on the routed netlist | 0 and 0 | | 0 | pnr bench |

The project needs the sign-off command `signoff`, with ngspice, OpenROAD and the other tools of section 3. signoff
judges every figure against the specification's limits and prints its verdict on its last line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`. Two commands do
all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Netlists the cells and runs the loop bench, the main job, at the typical corner in fast mode (about 15 CPU minutes; `CORNER=` and `MODE=` select others) |
| `make test` | Netlists the cells, runs the tcltest suites and the whole sign-off (`signoff run signoff/lasova.toml`), and prints `signoff/pending` |

## 1. Interface

The top level `spice/lasova_pll.sp` has the ports below. They follow the plan, with one addition: `load` is the
toggle that makes divn copy p and band at its next terminal count.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V +-5 % |
| ref | in | 250 MHz reference |
| fb | out | divided clock to the controller |
| clk, clk_en | out, in | tile clock into 20 fF, and its enable (retimed on the oscillator's falling edge) |
| band3..band0 | in | band code, 0 fastest, 15 slowest |
| p2..p0 | in | ratio code, N = 2 (7 + p) |
| load | in | toggle: copy p and band at the next terminal count |
| pc_en | in | 1 for the fast (precharged) detector mode, 0 for the fallback mode |
| cp_en | in | pump enable |
| vset | in | ties vctl and the C1 node to vmid |
| vlow, vhigh | out | vctl below 0.375 vdd or above 0.625 vdd, sampled on ref |

### 1.1 Controller

`lasova_ctrl` (rtl/) is clocked by ref and reset by rst_n, asserted asynchronously and released through two flops.
After reset it waits 256 cycles for the bias, searches the band of all eight ratios with the loop open at vmid,
closes the loop at the target ratio and waits for lock. req samples ratio into the target, and the ratio bus is read
at no other time, so calibration ends at the ratio of the last req (N = 14, the slowest level, if none came). A
search is a 4-bit successive approximation with 8 settling cycles and a 64-cycle count of fb edges a step, and it
keeps the slowest band whose count reaches 64. After the lock that follows a search, a vctl outside the middle half
of the window steps the band once toward the centre. A level change (req) loads the stored code and the new p into
divn, holds vset for 8 cycles and releases the loop, so no search runs. The fb edges are counted by a Gray counter
clocked by fb and sampled on the falling edge of ref through two flops, the only clock crossing.

Lock is declared after four consecutive 16-cycle windows with exactly 16 fb edges. Loss of lock is reported on a
window off by 2 or more, on two consecutive windows off by 1 with the same sign, or when the signed sum of the count
errors since lock reaches 2 either way. A level change drops lock at once and masks loss until lock is declared
again. Codes are refreshed in three ways. A loss of lock, or a wait for lock longer than 1000 cycles (4 us), searches
the present ratio again. If the code that this search replaces was itself found by a search, every other valid code
found by a search moves by the difference between the two searches, held within 0 and 15. A vctl outside the middle
half at the end of 16 consecutive windows steps only the present ratio's code toward the centre. Each ratio has a
searched bit, set when a search stores its code and cleared by a bus write to it. Codes written on the bus are never
moved by a refresh, and a write during calibration does not disturb the codes that the calibration finds. A failed
attempt (a timeout, or a loss within 16 windows of the lock that followed a search) moves to the neighbour band.
cal_fail is raised when a search counts no fb edge, or when the best band and its neighbour both fail. clk_en is high
only while locked, so it is low before every search and during every relock, and with cal_fail it stays low and busy
stays high until reset. buf retimes clk_en on the oscillator's falling edge.

A band change of a running loop (a centring step, or a bus write to the present ratio's code while the loop runs) is
handled as a level change without the preset. clk_en and lock fall, the stored code is loaded with the same p while
vset stays low and the pump stays on, and the lock detector starts again with loss of lock masked. clk_en falls two
ref cycles before load toggles, so the divider takes the new band with the clock gated, and clk_en rises again at the
next declared lock. The clock therefore never runs faster than its level.

The controller has the ports below. All inputs other than fb are synchronous to ref.

| Port | Direction | Function |
|---|---|---|
| ref | in | 250 MHz reference, the controller's clock (an escaped identifier, because ref is a SystemVerilog keyword) |
| rst_n | in | reset, active low |
| fb | in | divided clock, counted by the Gray counter |
| vlow, vhigh | in | vmon outputs, vctl below 0.375 vdd or above 0.625 vdd |
| req | in | level change, sampled with ratio on the rising edge of ref |
| ratio[2:0] | in | requested ratio, N = 14 + 2 ratio, read only while req is high |
| fast_mode | in | 0 forces the fallback detector mode |
| we, addr[3:0], wdata[7:0] | in | register write |
| band[3:0], p[2:0] | out | band code and ratio code to divn, set and held before load toggles |
| load | out | toggles once for each new band or ratio |
| pc_en | out | detector precharge, mode bit and fast_mode |
| cp_en, vset | out | pump enable, and the preset of vctl and C1 to vmid |
| clk_en | out | tile clock enable |
| lock, lol | out | lock, and loss of lock held until lock is declared again |
| busy, cal_fail | out | searching or relocking, and calibration failure held until reset |
| rdata[7:0] | out | register read, combinational from addr |

The registers are listed below. Reserved bits read 0.

| Address | Bits | Reset | Access | Function |
|---|---|---|---|---|
| 0 to 7 | 7 | 0 | read, write | valid: the ratio (address) has a code |
| 0 to 7 | 6 | 0 | read | searched: the code was stored by a search, cleared by a write |
| 0 to 7 | 3:0 | 0 | read, write | band code of the ratio; a write leaves the stored search result as it was |
| 8 | 0 | 1 | read, write | mode: 1 fast (precharge on), 0 fallback |
| 9 | 3:0 | 0x4 | read | cal_fail, busy, lol, lock |
| 10 | 6:0 | 0x0f | read | p[2:0] and band[3:0] as driven |
| 11 | 3:0 | 0 | read | last search result of the present ratio, moved with the searched codes by a refresh |

## 2. Results

The table below gives every figure that a row of the specification or of the project's configuration reads, at
each corner where the row applies. Every figure comes from one `.ci/run` on a clean clone of commit db47aa5
(`signoff run signoff/lasova.toml`, 2026-12-24), and each says whether it comes from transistors (schematic
netlists with junction geometry and estimated wire loads), from a behavioural model, or from the controller's
routed layout. No figure here comes from an
extracted layout, because the design is pre-layout.

| Row | Limit | tt | ss | ff | Bench and source |
|---|---|---|---|---|---|
| range_low, fmin_ghz | at most 3.5 GHz | 3.042 | 2.910 | 3.052 | osc bench, transistors (band 15 at vlo, band bits through the bench drivers) |
| range_high, fmax_ghz | at least 7.0 GHz | 9.306 | 7.801 | 10.944 | osc bench, transistors (band 0 at vhi) |
| band_overlap, overlap_min_pct | at least 15 % | 68.04 | 72.74 | 61.21 | osc bench, transistors |
| band_middle_overlap (project), mid_overlap_min_pct | at least 0 % | 38.62 | 47.34 | 26.45 | osc bench, transistors |
| kvco_second_quarter (project), kvco_q2 | 3.5 to 5 GHz/V | 4.289 | 4.100 | 4.112 | osc bench, transistors, band nearest 7 GHz |
| kvco_third_quarter (project), kvco_q3 | 3.5 to 5 GHz/V | 4.358 | 4.119 | 4.428 | osc bench, transistors, band nearest 7 GHz |
| supply_pushing (project), supply_pushing_ghz_per_v | at most 1.5 GHz/V | **6.666** | **9.119** | **3.906** | osc bench, transistors, every supply moved by 1 % at the 7.0 GHz lock point, vctl held; not met, pending |
| blind_zone, blind_fast_ps | at most 50 ps | 25.5 | 32.5 | 19.5 | pfd bench, transistors, judged over a whole cycle after both falling edges |
| blind_zone_typ (stretch) | at most 35 ps | 25.5 | | | pfd bench, transistors |
| blind_zone_fallback (stretch), blind_fallback_ps | measured | 26 | 35.5 | 19.5 | pfd bench, transistors |
| static offset of detector and pump, no mismatch (no row) | | 1.84 ps | 2.77 ps | 1.21 ps | pfd bench, transistors, from the small-error points |
| static_error, spe_3sigma_ps | at most 15 ps | 8.593 | 10.953 | 6.561 | offset bench, transistors, 30 mismatch seeds (2.1) |
| static_error_worst, spe_worst_ps | at most 15 ps | 6.475 | 8.236 | 4.822 | offset bench, transistors, 30 mismatch seeds (2.1) |
| ref_spur, spur_dbc | at most -32 dBc | -84.56 | -73.25 | -81.36 | spur bench, transistors (pump ripple with the oscillator's measured gain, 2.2) |
| bandwidth_low, bw_min_mhz | at least 5 MHz | 8.171 | 7.150 | 8.396 | model bench (2.3), loop-gain equations at lock points, Kvco and pump currents from transistors |
| bandwidth_high, bw_max_mhz | at most 15 MHz | 10.059 | 9.001 | 10.188 | model bench (2.3), as above |
| phase_margin, pm_min_deg | at least 50 deg | 59.70 | 58.31 | 59.96 | model bench (2.3), as above |
| lock_typ and lock, lock_err_ps | at most 15 ps | 0.807 | 1.685 | 0.191 | loop bench, settling run (oscillator and dividers fitted at the preset, the rest on transistors) |
| check_count (project), fb edges in ten cycles | 10 | 10 | 10 | 10 | loop bench, check run, transistors |
| check_ratio_low and check_ratio_high (project), oscillator edges in each fb period | 28 | 28 to 28 | 28 to 28 | 28 to 28 | loop bench, check run, transistors |
| check_direction (project), vctl move | at least 0.1 mV | +0.237 | +0.277 | +0.303 | loop bench, check run, transistors |
| check_correction (project), error after ten cycles | at most 10 ps | 2.771 | 1.705 | 3.928 | loop bench, check run, transistors |
| power, power_mw | at most 13 mW | 1.886 | (1.451) | (2.683) | loop bench, check run, transistors, buffer into 20 fF included; the row holds tt only |
| model_agreement, step_err_pct | at most 20 % | 17.39 | 18.44 | 15.77 | loop bench, model run (behavioural, detector timing fitted at the corner) against the settling run (13.93, 18.44, 7.18 %) and the transistor check run (17.39, 18.25, 15.77 %), the larger |
| jitter, rj_ps | at most 5 ps | 4.043 | | | jitter bench, tt only, an estimate from transistor `.noise` and the ring's ISF (`doc/jitter.rst`) |
| jitter_budget (project), rj_ps | at most 3.0 ps | **4.043** | | | jitter bench, as above; not met, pending |
| jitter_oscillator (project), vco_rj_ps | at most 2.0 ps | **3.599** | | | jitter bench, ring and V-I converter; not met, pending |
| supply term (no row), rj_supply_ps | | 7.539 | | | jitter bench, 100 nV/rtHz of white supply noise over 1 to 125 MHz, not in rj_ps |
| bias_start_iref (project), iref_start_ns | at most 20 ns | 1.198 | 1.980 | 0.783 | start bench, transistors, from the supply at 90 % to within 2 % |
| bias_start_ibias (project), ibias_start_ns | at most 20 ns | 0.323 | 0.276 | 0.315 | start bench, transistors |
| bias_settle (project), bias_start_ns | at most 1024 ns | 98.25 | 141.05 | 62.90 | start bench, transistors; vmid through the ladder sets it |
| relock_fast, fast_us | at most 1.0 us | | 0.468 | | relock bench (2.5), model with its blocks measured on transistors at ss, controller RTL in the loop |
| relock_fast_stretch (stretch) | at most 0.6 us | | 0.468 | | relock bench, as above |
| relock_fallback, fallback_us | at most 2.0 us | | 0.468 | | relock bench, as above |
| relock_pc_en (project), pc_en_wrong_ns | at most 0 ns | | 0.000 | | relock bench, model, time in which pc_en differs from the run's mode, both runs |
| clk_period_min_pct (project) | at least 99 % | | 99.624 | | relock bench, model, least oscillator period while clk_en is high as a share of the level's period, over the 56 steps in both modes, a centring step and a write to the present code |
| logic_failures, failures | 0 | 0 | | | logic bench (2.4), RTL around the model that the bench fits on transistors at ss in its own run; the row sits at tt |
| logic_coverage, line_cov_pct | at least 90 % | 93.46 | | | logic bench, line coverage of `rtl/` over every run, replayed in Verilator |
| pnr_setup, setup_slack_ns | at least 0 ns | 0.258 | | | pnr bench (2.6), OpenSTA on the routed controller, worst of the slow and fast corners with a 5 % derate |
| pnr_hold, hold_slack_ns | at least 0 ns | 0.025 | | | pnr bench, as above |
| pnr_drc, drc_errors | 0 | 0 | | | pnr bench, the detailed router's violations after routing |
| pnr_gatesim, gate_failures | 0 | 0 | | | pnr bench, the logic bench's closed-loop cases and reset test on the routed netlist, around a fit of the pnr run's own |

Every row of the specification is met at every corner where it applies. Three rows of the project's own are not
met and stand in `signoff/pending` as out of reach: the oscillator's supply pushing, 6.67, 9.12 and 3.91 GHz/V at
tt, ss and ff against 1.5 GHz/V, and the jitter rows of the plan's budget, rj_ps 4.04 ps against 3.0 ps and the
oscillator's part 3.60 ps against 2.0 ps. The oscillator draws most of its V-I current through MF0, whose gate is on
vdd, and its V-I converter and bias give 90 % of the jitter variance. Three current-fed rings were designed and
measured on transistors (`doc/failures.rst` 4.18 to 4.20), and none kept every oscillator row: the best pushed
+1.58, +1.89 and +1.29 GHz/V and gave rj_ps 2.32 ps at tt, but band 15 at vlo ran at 3.86 GHz at ff, past
range_low. The oscillator is therefore unchanged. The run ended in SIGNOFF OPEN, with every failure on the pending
list and the four planted faults caught (section 5). `signoff/pending` also holds the preset check of design
review item 9, out of reach (`doc/failures.rst` 8.20), the KLayout M4.S.5 markers of the routed controller (2.6),
and the open cases of the review of the signed-off release (`doc/design_review.rst`, section 4). The model's detector takes the blind zone and reset time of the corner's detector run (25.5, 32.5 and
19.5 ps, and 29.71, 42.26 and 21.61 ps at tt, ss and ff). In the settling run the pump leaves -0.102, -0.129 and
-0.056 fC a cycle at zero error, with a gain of 57.4, 46.8 and 69.5 uA, where the model's pump has -0.0004 to
-0.0009 fC and an Icp of 50.4, 38.3 and 68.1 uA.

The jitter rows hold tt alone, where the jitter bench runs in CI. `make jitter CORNER=ss` and `CORNER=ff` give
the figures at the other corners, which the table below records with tt from the same bench code. They are
estimates from transistor `.noise`, the ring's ISF and transistor transients, and the ss run is of commit 1e6a70d,
whose bench differs from this one only in the operating-point retries that no ss analysis needed
(`doc/jitter.rst`). The supply term assumes 100 nV/rtHz of white noise over 1 to 125 MHz on the supplies of the
oscillator and its bias, and is not part of rj_ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps | 4.043 ps | 4.457 ps | 3.689 ps |
| vco_rj_ps (ring and V-I converter) | 3.599 ps | 4.030 ps | 3.325 ps |
| rj_supply_ps | 7.539 ps | 9.878 ps | 5.207 ps |
| supply pushing at the jitter bench's lock point | +6.660 GHz/V | +8.231 GHz/V | +4.807 GHz/V |
| Icp measured at the lock point | 50.40 uA | 39.19 uA | 66.14 uA |
| fom_estimate_db (oscillator, bias, div2 and buffer power) | -225.45 dB | -225.59 dB | -224.9 dB |

The plot of the 20 ps step at tt below comes from the release before (commit c9f212b) and was not drawn again from
this run.

![Lock transient at tt](doc/plots/lock_tt_fast.png)

![Oscillator bands at tt](doc/plots/tuning_tt.png)

![Phase noise by source at tt (estimate)](doc/plots/phase_noise_tt.png)

The loop bench cannot run the whole transistor loop for 40 reference cycles within 30 minutes a corner. Its check
run simulates 51.6 ns of the whole loop in about 460 CPU seconds at tt, so 40 cycles from the same start, 172 ns,
would take about 26 minutes standalone and more beside the other benches of a sign-off run. It therefore runs as the
specification allows in that case:

1. The detector run: the pfd bench's own blind-zone searches and lock-pulse measurement (`bench/pfd.sp`) at the
   bench's corner, which give the model's blind zone in each mode and its reset time.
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
   (`doc/failures.rst` 8.15). Each move of the reference's phase holds ref low until just before the planned edge,
   so that a move gives no runt (8.16).
4. The settling run: 40 reference cycles from the same 20 ps step, at the same reference edge as the check run
   and after the same 300 ps pairing edge, with the oscillator and dividers replaced by a phase integrator fitted
   at the preset (7.0 GHz at the preset vctl, Kvco from the search). The detector, pump, filter, bias and monitor
   stay on transistors. lock_err_ps comes from this run. The charge that the pump leaves on C1 and C2 in each
   cycle is read from the two capacitor voltages, and a straight line through the charge against the cycle's
   phase error gives the charge at zero error (settling_charge_zero_fc) and the gain (settling_charge_gain_ua).
   The model's pump gives model_charge_zero_fc and its Icp for the same two figures.
5. The model run: the behavioural loop (`model/model_loop.tcl`) on the same step, with the oscillator fitted as
   in the settling run, the pump current, offset and leakage from operating points of the transistor pump at the
   preset, the lpf cell's values with the corner's rfac and cfac, and the detector's blind zone and reset time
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

### 2.1 Static phase error

The offset bench (`bench/offset.tcl`) runs the detector, pump, bias and filter on transistors in fast mode, with
vctl at vdd/2 and the pfd bench's drivers (fb at divn's high time for N = 28). Every transistor carries its own
threshold offset (mm = 1, vtsig = 10 mV), and seeds 1 to 30 each get their own ngspice runs. A run holds the phase
of ref against fb and starts one transient per phase from the operating point. The charge left on C1 and C2
0.3 ns after the reference edge is the net charge of that cycle, and the static phase error of a seed is the phase
where it crosses zero. The search runs -10 and +10 ps, then a third phase at their secant, and takes the zero from
the pair that brackets it. Each pair must rise with phase at half to twice the corner's pump current
(50 uA x vdd/0.7 V / rfac), and every run of a seed must show the same operating point, or the bench fails.

Whole cycles agree with the 0.3 ns window. Held at the nominal offset, the second of two whole cycles left 0.008,
0.006 and 0.009 fC on the filter at tt, ss and ff (spur bench), about 0.15 ps of phase. The spur bench finds the
7.0 GHz lock point 4, 36 and 64 mV below vdd/2 at tt, ss and ff. Searches at those points outside the bench moved
the worst seed (12) from 8.24 to 7.80 ps at ss and from 4.82 to 4.47 ps at ff, and the nominal offset by under
0.15 ps, so vdd/2 is the slightly worse point at both corners.

The table below gives the offset bench's figures from the clean-clone run of section 2 (phase positive when ref
leads).

| Figure | tt | ss | ff |
|---|---|---|---|
| spe_mean_ps | 1.959 | 2.913 | 1.260 |
| spe_sigma_ps | 2.211 | 2.680 | 1.767 |
| spe_3sigma_ps (\|mean\| + 3 sigma) | 8.593 | 10.953 | 6.561 |
| spe_worst_ps | 6.475 | 8.236 | 4.822 |
| spe_worst_seed | 12 | 12 | 12 |

### 2.2 Reference spur

The spur bench (`bench/spur.tcl`) takes the oscillator's gain and the pump's ripple in lock from transistor
runs. The band is found as the controller finds it, by successive approximation at vdd/2, keeping each bit whose
band still runs at 7.0 GHz or faster. The vco then runs with its bias, div2 and output buffer at four control
levels 40 mV apart around the expected 7.0 GHz point, and Kvco is the slope of the pair of levels that brackets
7.0 GHz. The ripple run holds the detector, pump, bias and filter for two reference cycles at the static offset
of the circuit without mismatch, found as in the offset bench. vctl also carries the monitor, clocked by a ref
driver of its own, and a copy of the vco's V-I input branch. The harmonics of vctl from 250 MHz to 1 GHz are taken
over the second cycle, after the straight line between its end values is removed, and each gives a narrow-band
FM sideband of 20 log10(Kvco A / (2 n fref)). spur_dbc is the worst of the four.

The table below gives the spur bench's figures from the clean-clone run of section 2.

| Figure | tt | ss | ff |
|---|---|---|---|
| band_7g | 3 | 0 | 4 |
| vctl_7g_mv | 346.41 | 296.40 | 303.02 |
| kvco_ghz_per_v | 4.494 | 3.795 | 4.218 |
| offset_nominal_ps | 1.839 | 2.790 | 1.136 |
| ripple_h1_uv (250 MHz) | 6.585 | 28.665 | 10.135 |
| spur_h1_dbc | -84.56 | -73.25 | -81.36 |
| ripple_h2_uv (500 MHz) | 7.007 | 10.870 | 4.127 |
| ripple_h3_uv (750 MHz) | 8.587 | 14.411 | 8.891 |
| ripple_h4_uv (1 GHz) | 4.611 | 7.745 | 4.650 |
| spur_dbc (worst harmonic) | -84.56 | -73.25 | -81.36 |
| cycle_charge_fc (second cycle) | 0.0076 | 0.0056 | 0.0092 |

### 2.3 Model bench

The model bench (`bench/model.tcl`) measures at its own corner, on the transistor netlists, what the
open-loop gain needs, and then computes bandwidth and phase margin with `model/loopgain.tcl`. Its runs are the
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

The table below gives, from the clean-clone run of section 2, the points where the extremes fell, and the
extremes with Kvco forced to both ends of the plan's budget (in proportion to the output frequency, with the measured pump currents).

| Figure | tt | ss | ff |
|---|---|---|---|
| bw_min_mhz: N, rfac, cfac | 28, 1.2, 1.2 | 28, 0.8, 1.2 | 28, 1.2, 1.2 |
| bw_max_mhz: N, rfac, cfac | 14, 0.8, 0.8 | 14, 1.2, 0.8 | 14, 0.8, 0.8 |
| pm_min_deg: N, rfac, cfac | 28, 0.8, 0.8 | 28, 0.8, 0.8 | 28, 0.8, 0.8 |
| Kvco at N = 14 and 28 (GHz/V) | 2.42, 4.31 | 2.47, 4.07 | 2.35, 4.38 |
| Kvco scale at rfac 0.8 and 1.2 | 1.049, 0.964 | 1.080, 1 | 1, 0.903 |
| Kvco forced to 3.5 and 5 GHz/V at 7 GHz: bandwidth (MHz) | 6.80 to 10.03 | 5.80 to 9.12 | 7.35 to 10.80 |
| Kvco forced to 3.5 and 5 GHz/V at 7 GHz: least margin (deg) | 57.82 | 55.96 | 58.61 |

At ss the least bandwidth falls at rfac 0.8, because the pump's reference gives 52 uA there instead of the 58 uA
that would keep Icp R1 fixed, so the loop gain is lower than at rfac 1.2. R1, C1 and C2 are read from the lpf
subcircuit of the netlist under test, so a wrong filter schematic moves these rows. In the faults check of the
same run, `tests/faults/lpf_capacitors_swapped.patch` (C1 and C2 swapped) took pm_min_deg to -3.52 to -3.77
degrees over the three corners.

### 2.4 Logic bench

The logic bench (`bench/logic.tcl`) runs the controller's RTL in ngspice through d_cosim and Icarus,
inside the closed-loop model of `model/closed_loop.tcl`. The oscillator and both dividers are one phase integrator
(`model/oscdiv.va`) with the band table of the model fitted at ss, whose step shrinks toward each fb edge. divn's
registers copy p and band at the first fb edge after a load toggle, and the detector, pump, filter, preset and
vmon are the behavioural blocks with the fitted blind zones, pump current, offset and leakage and preset resistance.

The model is fitted in the bench's own run. The bench first runs the fit bench of `bench/blocks.toml` at ss
(`signoff sim bench/blocks.toml fit --corner ss`, into `fit/` of its run folder), which makes the measurement of
the relock bench (2.5, `scripts/relock_fit.tcl`) on transistors and writes it to `fit.txt`, one name and value a
line. A failed fit fails the bench. The bench prints the folder of the fit and the model figures of section 2.5.
R1, C1 and C2 are those that the fit read from its netlist, and the bench fails if its own netlist gives others.
The rows of the bench stand at tt, so sign-off runs it at tt, but its model is always the one at ss.

The bench has three runs and two testbenches, listed below with what each checks.

| Case | Run | Checks |
|---|---|---|
| Reset, req for N = 24 in the bias wait, then the bus at N = 14 and later N = 28 with no req, search of all eight ratios | main | clk_en low until the first lock, lock at N = 24 with clk_en high and never at another ratio, every code equal to the model's successive approximation, status registers, mode bit |
| Entry 7 written with code 6 in the bias wait | main | every entry marked searched, entry 7 holding its own search result |
| All 56 level changes, 0.8 us apart | main | no search, lock low from the request until one relock, clk_en after lock, stored codes, no loss |
| Present code written one band slower while locked, and back three cycles later | main | clk_en and lock low a cycle or more before the band changes, no preset, one relock, then clk_en, final band the stored code |
| Two ratios with codes written into the low and high outer quarters, visited twice each | main | one centring step each on the first visit and none on the second, each without the preset and with clk_en and lock low a cycle or more before the band changes, no other code moved |
| Oscillator moved by -5 % at the ratio centred high and +5 % at the searched ratio whose lock point the move takes lowest | main | code refreshed by one band, relock inside the middle half |
| Code five bands too slow written for N = 18 | main | timeout, one new search, the entry marked searched, every other entry unchanged because the replaced code was written |
| Target at a band's decision point less half a count at N = 22 | main | lock with vctl inside the middle half |
| Oscillator slowed after the search of N = 24 until the chosen band is 2 % slow at vdd | main | timeout, lock in the next faster band, no cal_fail |
| Oscillator slowed until band 0 is 1 % slow at N = 28 | main | loss reported through the signed sum, cal_fail, clk_en low and busy high after it |
| fb held low from reset | silent | cal_fail, clk_en never high, busy high |
| N = 14 with every band too fast | fast | cal_fail, clk_en never high |
| Reset test (Icarus) | reset_tb | every output at its reset value while rst_n is low, with addr stepped through 0 to 15, from power-up and in one asynchronous reset mid-run, and no unknown output after either release |
| fb swept over +-100 ps around ref at 1 ps in two cycles | sweep_tb | lock declared once at the same cycle from either end, never dropped |

Every run's controller inputs are written by the d_cosim wrapper and replayed in Verilator with line coverage, and
each replay must give the recorded outputs. Both testbenches are built in one folder without optimisation, which
took 15.5 core-seconds with the replays against 26 for two optimised builds, with the same coverage files.
A `make logic` run of commit 1641927 first ran the fit bench at ss into its own folder, which fitted the same
model as the relock bench (band 0 at 7.154 GHz and band 15 at 3.252 GHz at vmid, blind zones of 32.5 and 35.5 ps, a
42.26 ps lock pulse, 38.73 uA of pump current and a 459.3 ohm preset switch). Its 39 checks all passed
(failures = 0), with a line coverage of `rtl/` of 93.46 %. The run took 392 core-seconds, 232 of them in the fit's
ngspice runs, among them 15 in charge runs that the fit no longer makes. The clean-clone run of section 2 predates
the searched bit, the retune of a running loop and the fit of the bench's own run, and had 35 checks.

The lines not reached are the centring step after the lock that follows a search, a loss within 16 windows of such
a lock, a pending request for a ratio with no code, the up branch of the band step, and the search of a target
whose code was cleared during calibration. The clamp of the code shift in `regs.sv` is not reached either, because
no refresh in the bench moves a searched code past 0 or 15. `make ctrl-test` covers the clamp at 0, the centring
step after a search and the cleared target. The bench's log lists every line. With the lock detector's signed sum
removed (`tests/faults/lockdet_no_signed_sum.patch`) the bench of the clean-clone run of section 2 gave failures = 2
in the faults check. With the reset of the search results
removed (`tests/cases/reset/results_no_reset.patch`, applied to a copy by `tests/reset_test.test`) the reset test
fails at address 11.

### 2.5 Relock bench

The relock bench (`bench/relock.tcl`) first measures the blocks on transistors at ss
(`scripts/relock_fit.tcl`): the 16 bands at 0.375 and 0.625 vdd, the blind zones of both detector modes and the
lock pulse width with pfd.sp's own searches, the pump's current, offset and leakage at vmid, and the preset switch
from the residual on C1 after 32 ns of vset. R1, C1 and C2 come from the netlist. The model's detector carries both
blind zones and takes the one that the controller's pc_en output selects. The bench then runs the closed-loop
model with the controller's RTL once in each mode: reset, a request for N = 28 in the bias wait, calibration of all
eight ratios by the model's own search, and the 56 ratio steps chained through every ordered pair, each request
2 us after the last, followed by one step from N = 28 to 14 with the preset held off. Relock time runs from the
reference edge that samples req to the last reference edge whose phase error lies more than 10 ps from the mean of
the dwell's last 32 edges (`scripts/relock_time.tcl`).

Two band changes of a running loop follow the steps. A code whose lock point lies in the upper outer quarter of
the window is written with its valid bit for a ratio other than the present one, and that ratio is requested, so
that the monitor steps the code one band toward the faster band after 16 windows. The model's bands lie about
0.12 vdd apart, so no code one band slower than the search result reaches that quarter, and the code is two bands
slower. 4 us after the request, that ratio's own entry is written one band faster than its present band, and the
run ends 2.5 us later. Over each whole run the bench checks two controller outputs, with the figures listed below.

| Figure | Definition |
|---|---|
| pc_en_wrong_ns | Time after the first reference edge in which pc_en differs from the run's mode (high in fast mode, low in fallback), summed over both runs |
| clk_period_min_pct | Least oscillator period while clk_en is high, as a share of the level's period (14 + 2p reference periods, p the controller's output), over both runs |
| MODE_clk_period_min_us, MODE_clk_period_min_step | Time of the least period's later edge and the step in force (0 before the first request, 58 for the centring, 59 for the write) |
| MODE_clk_en_intervals, MODE_clk_periods | Intervals with clk_en high, and the periods counted in them |

The tile clock is the oscillator itself, so the model writes the oscillator's phase in cycles at every time point.
Each whole cycle is an edge, placed by linear interpolation between time points, and a period counts only when
both its edges lie in one interval with clk_en high.

In the clean-clone run of section 2 the measured model had band 0 at 7.154 GHz and band 15 at 3.252 GHz at vmid,
blind zones of 32.5 and 35.5 ps, a 42.3 ps lock pulse, 38.7 uA of pump current and a 459 ohm preset switch. Every
step relocked within 0.468 us in both modes (the steps to N = 14 from 18, 20 and 26 are the slowest), the lock
flag rose 0.296 us after every request, and vc1 lay within 0.19 mV of vmid at every release. The largest phase
error of a step was 1.28 ns, from N = 24 to 14. The step without the preset relocked in 0.344 us in both modes,
with vc1 37.6 mV below vmid at its release. With stored codes and the preset the two modes relock alike, as the plan expected, and at ss the
precharge shortens the blind zone by only 3 ps, so the step without the preset shows no difference either.

The table below gives the mode and clock figures of a run of `make relock MODE=` on commit 159f767 (model measured
at ss, both modes, with the controller that retunes a running loop). Its relock figures equal those of the
clean-clone run.

| Figure | fast | fallback |
|---|---|---|
| pc_en_wrong_ns | 0.000 | 0.000 |
| clk_period_min_pct | 99.624 | 99.624 |
| Least share at | 134.377 us, step 58 | 134.377 us, step 58 |
| clk_en-high intervals | 61 | 61 |
| Periods counted | 572,235 | 572,235 |

The least share came 4 ns after clk_en rose at the first lock of the centring visit (N = 16, code 13 with its lock
point at 0.727 vdd), while vctl was still moving toward that point. The centring step to band 12 and the write of
code 11 to the present entry each dropped clk_en before the band reached divn and raised it at the next lock. Two
deliberate test bugs, each applied to a copy of the tree and never part of the product, show that the figures
move. With clk_en held high through a retune (`tests/cases/relock/retune_clk_en_high.patch`, on commit 159f767, fast
mode) clk_period_min_pct fell to 94.723 % at 135.414 us in step 58, the centring step running the clock on the
faster band. With pc_en held high (`tests/cases/relock/pc_en_stuck_high.patch`, on commit ef4edbc, fallback mode)
pc_en_wrong_ns was 140,510 ns, the whole run after the first reference edge, while the relock figures did not move.

The run took 609 core-seconds (496 user and 113 system), of which ngspice took 571: 247 for the block
measurements and 164 and 160 for the closed-loop runs. Each run writes its phase at 3.2 million time points (51 MB)
and simulates 6.5 us more (4.9 %) for the two band changes. Saving the phase showed no cost above the machine's
spread, since two pairs of 22 us runs side by side took 26.8 and 23.7 ngspice seconds with it and 29.6 and 25.1
without. The clock measurement takes about 5 s of Tcl a run. Run side by side on one fit, the fast run of the commit
before took 144 ngspice seconds and 156 in all, and this commit's took 158 and 175, 12 % more.

### 2.6 Controller flow

`bench/pnr.tcl` (the pnr bench, `make pnr`) takes `lasova_ctrl` through the kit's stock OpenROAD flow on the ASAP7
standard cells, with the settings in `flow/config.mk`. Synthesis maps at the slow corner (CORNER = WC), and
placement, the clock tree and routing repair against the slow and fast libraries together (CORNERS = slow fast),
with 20 ps of setup and hold margin. After the tree the SDC is read again (`flow/post_cts.tcl`), so that port
delays count from the tree's mean arrival, and timing is repaired. The bench then loads each library corner on its
own in OpenSTA with the routed design and the flow's own extraction (`6_final.spef`, the platform's rcx rules) and
a 5 % derate on every delay, and reports the worst setup and hold slack. drc_errors is the detailed router's count
after its last iteration. gate_failures comes from the logic bench run on the routed netlist (`6_final.v`) with the
stock cells' Verilog models and no delays (`bench/logic.tcl -netlist`). That run has the three closed-loop cases
and the reset test of section 2.4, but no coverage, which is a measure of the RTL. It fits its own model at ss as
the logic bench does, into `gatesim/fit/` of the pnr run folder, and takes R1, C1 and C2 from the netlist that the
fit read, because the netlist that signoff gives the pnr bench holds no cells. The bench prints the folder of that
fit. `make pnr` on commit 455e91d gave gate_failures = 0, a worst setup slack of 0.2581 ns (slow), a worst hold
slack of 0.025 ns (fast) and drc_errors = 0. The bench took 1,090 core-seconds on a machine shared with other
runs, where the clean-clone run of section 2 took 660 without the fit, which costs about 230.

The constraints (`flow/constraint.sdc`, in ps and fF) time ref at 250 MHz and fb at 1.4 ns, because a search in a
band that is too fast divides up to about 9 GHz by 14. ref and fb are asynchronous. The Gray bus from the fb
counter into its synchroniser is held to one fb period with no hold check, and rst_n, which passes a two-flop
synchroniser, to half a ref period. Data ports leave 40 % of the ref period to the far side, are driven by a small
buffer and load each output with 5 fF.

The table below gives the bench's figures from the clean-clone run of section 2. `make pnr` on commit 455e91d
gave the same figures.

| Figure | Slow | Fast | Worst | Limit |
|---|---|---|---|---|
| setup_slack_ns | 0.258 | 0.544 | 0.258 | at least 0 |
| hold_slack_ns | 0.037 | 0.025 | 0.025 | at least 0 |
| drc_errors | | | 0 | 0 |
| gate_failures | | | 0 | 0 |

The worst setup path is the combinational path from addr to rdata, and the worst hold path a reset removal at the
fast corner. drc_errors is the detailed router's count, which sees only the rules of the platform's technology LEF.
`make drc` (`scripts/drc.tcl`, not a sign-off bench) runs the platform's KLayout deck on the routed controller of
`build/pnr` and on the flow's own gcd example, routed by the same flow into `build/drc`, and prints the markers by
rule. The table below gives the top-cell markers of both, before the fix below (pnr on commit be2dac3) and after
it (commit fa9148e), with the cause read from the markers.

| Rule | lasova_ctrl before | lasova_ctrl after | gcd | Cause |
|---|---|---|---|---|
| M1.S.6, M1 corner-to-corner spacing | 14 | 0 | 0 | The router lands V1 on the upper tab of Y of AOI21x1 and OAI21x1, whose M1 enclosure comes 19.3 nm from the corner of B, where the technology LEF allows 18 nm and the design rule manual asks for 20 nm. Both cells are kept out of synthesis (`flow/config.mk`) |
| M1.S.2, M1 spacing next to an edge over 36 nm (no name in the deck) | 36 | 41 | 9 | The router's V1 sits 9 nm off the Y pin's vertical leg of AND3x1 and OR3x1, because the M1 tracks are offset from the pin centres, and its pad leaves a 13 nm notch where the manual asks 25 nm. gcd shows the same. The platform's rule-set mismatch on M1 to M3 ("Add fixed ASAP7 1x tech LEF for M1-M3") |
| V1.S.4, V1 corner spacing at an M2 end-cap | 5 | 3 | 1 | Two V1 on neighbouring pins of one cell, diagonal one track apart, about 25 nm corner to corner against 27 nm. gcd shows the same. The same rule-set mismatch |
| M4.S.5, parallel run of M4 on adjacent tracks | 6 | 34 | 0 | Wire ends on adjacent M4 tracks, 24 nm apart, that overlap by 1 nm, a run shorter than the 44 nm that the rule asks. The technology LEF carries no such rule, so the router cannot avoid it. Not fixed, and listed in `signoff/pending` |
| GATE.S.1, gate pitch | 0 | 0 | 22 | gcd only: the half-site filler's gate is 0.5 nm shorter than its neighbours' |

Inside the stock cells the deck gives 25 markers for lasova_ctrl and 9 for gcd (LIG, SDT, V0 and via rules of
the cells' own layouts). The fix also took the detailed router's pin access from global routing and skipped the
flow's metric reports, which brought the pnr bench from 777 to about 600 core-seconds. The M4.S.5 markers grew
from 6 to 34 with the new cell set (the pin access change alone routed the same), and their count stands in `signoff/pending` under `pnr_drc_klayout_m4`. `make drc`
took 345 s on the routed controller and gcd. The flow's own `make lvs` fails as installed and is not run.
With the fb period typed in ns in the ps SDC (`tests/faults/fb_period_in_ns.patch`), the faults check of the same
run gave a setup slack of -0.5343 ns.

### 2.7 Doubled wire loads

No analog block is drawn on this kit, so every netlist carries an estimated wire load of 0.15 fF times the
corner parameter wl on each local net, and the locked corners set wl = 1. Doubled wire loads stand in for layout.
`make wireload CORNER=` runs every bench that has corners (osc, pfd, start, offset, spur, model, loop, jitter and
relock) at wl = 1 and at wl = 2, and `scripts/wireload.tcl` compares the two runs row by row. signoff takes
`--at wl` only for a deck that names wl itself, so each run uses a copy of the configuration in
`build/wireload_CORNER/` whose corners carry its wl. Each cell of the tables gives the figure and, in parentheses,
its margin as a percent of the limit (the margin itself where the limit is zero). The margin change is the margin
at wl = 2 less that at wl = 1, so a negative change is lost margin. Rows marked (model) come from the behavioural
model with its blocks measured on transistors at the corner, jitter is an estimate, and every other figure comes
from transistor schematics. The runs were made on commits e09bd91 (tt) and e77173f (ss, ff), whose benches,
schematics and bench scripts are those of the sign-off run of section 2.

The table below gives tt.

| Row | Limit | wl = 1 (margin) | wl = 2 (margin) | Margin change |
|---|---|---|---|---|
| range_low | at most 3.5 GHz | 3.041 GHz (13.1 %) | 3.04 GHz (13.1 %) | +0.00092 GHz |
| range_high | at least 7 GHz | 9.313 GHz (33.0 %) | 9.307 GHz (33.0 %) | -0.00618 GHz |
| band_overlap | at least 15 % | 67.96 % (353.1 %) | 67.93 % (352.9 %) | -0.023 % |
| blind_zone | at most 50 ps | 25.5 ps (49.0 %) | 28 ps (44.0 %) | -2.5 ps |
| blind_zone_typ | at most 35 ps | 25.5 ps (27.1 %) | 28 ps (20.0 %) | -2.5 ps, stretch |
| blind_zone_fallback | none | 26 ps | 28.5 ps | stretch |
| static_error | at most 15 ps | 8.593 ps (42.7 %) | 10.12 ps (32.5 %) | -1.531 ps |
| static_error_worst | at most 15 ps | 6.475 ps (56.8 %) | 7.727 ps (48.5 %) | -1.252 ps |
| ref_spur | at most -32 dBc | -84.56 dBc (164.2 %) | -85.59 dBc (167.5 %) | +1.03 dBc |
| bandwidth_low (model) | at least 5 MHz | 8.149 MHz (63.0 %) | 8.226 MHz (64.5 %) | +0.077 MHz |
| bandwidth_high (model) | at most 15 MHz | 10.06 MHz (32.9 %) | 9.783 MHz (34.8 %) | +0.277 MHz |
| phase_margin (model) | at least 50 deg | 59.69 deg (19.4 %) | 59.73 deg (19.5 %) | +0.04 deg |
| relock_fast (model) | at most 1 us | 0.308 us (69.2 %) | 0.308 us (69.2 %) | +0 us |
| relock_fallback (model) | at most 2 us | 0.308 us (84.6 %) | 0.308 us (84.6 %) | +0 us |
| relock_fast_stretch (model) | at most 0.6 us | 0.308 us (48.7 %) | 0.308 us (48.7 %) | +0 us, stretch |
| jitter (estimate) | at most 5 ps | 4.052 ps (19.0 %) | 4.051 ps (19.0 %) | +0.00054 ps |
| lock_typ | at most 15 ps | 0.663 ps (95.6 %) | 1.043 ps (93.0 %) | -0.38 ps |
| lock | at most 15 ps | 0.663 ps (95.6 %) | 1.043 ps (93.0 %) | -0.38 ps |
| power | at most 13 mW | 1.885 mW (85.5 %) | 1.898 mW (85.4 %) | -0.013 mW |
| model_agreement | at most 20 % | 13.44 % (32.8 %) | 12.94 % (35.3 %) | +0.5 % |
| band_middle_overlap | at least 0 % | 38.57 % (38.57) | 38.53 % (38.53) | -0.0342 % |
| kvco_second_quarter | 3.5 to 5 GHz/V | 4.294 GHz/V (14.1 %) | 4.291 GHz/V (14.2 %) | +0.00352 GHz/V |
| kvco_third_quarter | 3.5 to 5 GHz/V | 4.363 GHz/V (12.7 %) | 4.357 GHz/V (12.8 %) | +0.00581 GHz/V |
| check_count | 10 to 10 | 10 (0.0 %) | 10 (0.0 %) | +0 |
| check_direction | at least 0 mV | 0.255 mV (0.255) | 0.273 mV (0.273) | +0.018 mV |
| check_correction | at most 20 ps | 2.703 ps (86.5 %) | 2.962 ps (85.2 %) | -0.259 ps |
| bias_start_iref | at most 20 ns | 1.198 ns (94.0 %) | 1.196 ns (94.0 %) | +0.00213 ns |
| bias_start_ibias | at most 20 ns | 0.3233 ns (98.4 %) | 0.335 ns (98.3 %) | -0.01165 ns |
| bias_settle | at most 1024 ns | 98.25 ns (90.4 %) | 98.28 ns (90.4 %) | -0.0271 ns |

At tt the detector's blind zone loses the most (2.5 ps), then static_error (1.53 ps) and static_error_worst
(1.25 ps). No row is lost.

The table below gives ss.

| Row | Limit | wl = 1 (margin) | wl = 2 (margin) | Margin change |
|---|---|---|---|---|
| range_low | at most 3.5 GHz | 2.91 GHz (16.9 %) | 2.909 GHz (16.9 %) | +0.00123 GHz |
| range_high | at least 7 GHz | 7.804 GHz (11.5 %) | 7.798 GHz (11.4 %) | -0.0063 GHz |
| band_overlap | at least 15 % | 72.7 % (384.7 %) | 72.68 % (384.5 %) | -0.0243 % |
| blind_zone | at most 50 ps | 32.5 ps (35.0 %) | 36 ps (28.0 %) | -3.5 ps |
| blind_zone_typ | at most 35 ps | 32.5 ps (7.1 %) | 36 ps (-2.9 %) | -3.5 ps, lost, stretch |
| blind_zone_fallback | none | 35.5 ps | 39.5 ps | stretch |
| static_error | at most 15 ps | 10.95 ps (27.0 %) | 12.98 ps (13.5 %) | -2.029 ps |
| static_error_worst | at most 15 ps | 8.236 ps (45.1 %) | 9.906 ps (34.0 %) | -1.67 ps |
| ref_spur | at most -32 dBc | -73.25 dBc (128.9 %) | -72.97 dBc (128.0 %) | -0.28 dBc |
| bandwidth_low (model) | at least 5 MHz | 7.15 MHz (43.0 %) | 7.152 MHz (43.0 %) | +0.002 MHz |
| bandwidth_high (model) | at most 15 MHz | 9.001 MHz (40.0 %) | 8.983 MHz (40.1 %) | +0.018 MHz |
| phase_margin (model) | at least 50 deg | 58.31 deg (16.6 %) | 58.32 deg (16.6 %) | +0.01 deg |
| relock_fast (model) | at most 1 us | 0.468 us (53.2 %) | 0.492 us (50.8 %) | -0.024 us |
| relock_fallback (model) | at most 2 us | 0.468 us (76.6 %) | 0.492 us (75.4 %) | -0.024 us |
| relock_fast_stretch (model) | at most 0.6 us | 0.468 us (22.0 %) | 0.492 us (18.0 %) | -0.024 us, stretch |
| jitter (estimate) | at most 5 ps | missing | missing | missing |
| lock_typ | at most 15 ps | 1.683 ps (88.8 %) | 1.741 ps (88.4 %) | -0.058 ps |
| lock | at most 15 ps | 1.683 ps (88.8 %) | 1.741 ps (88.4 %) | -0.058 ps |
| power | at most 13 mW | 1.45 mW (88.8 %) | 1.462 mW (88.8 %) | -0.012 mW |
| model_agreement | at most 20 % | 18.52 % (7.4 %) | 19.01 % (4.9 %) | -0.49 % |
| band_middle_overlap | at least 0 % | 47.35 % (47.35) | 47.31 % (47.31) | -0.0403 % |
| kvco_second_quarter | 3.5 to 5 GHz/V | 4.109 GHz/V (17.4 %) | 4.103 GHz/V (17.2 %) | -0.00655 GHz/V |
| kvco_third_quarter | 3.5 to 5 GHz/V | 4.125 GHz/V (17.9 %) | 4.117 GHz/V (17.6 %) | -0.0082 GHz/V |
| check_count | 10 to 10 | 10 (0.0 %) | 10 (0.0 %) | +0 |
| check_direction | at least 0 mV | 0.276 mV (0.276) | 0.28 mV (0.28) | +0.004 mV |
| check_correction | at most 20 ps | 1.783 ps (91.1 %) | 2.076 ps (89.6 %) | -0.293 ps |
| bias_start_iref | at most 20 ns | 1.98 ns (90.1 %) | 1.977 ns (90.1 %) | +0.00236 ns |
| bias_start_ibias | at most 20 ns | 0.2762 ns (98.6 %) | 0.2916 ns (98.5 %) | -0.01538 ns |
| bias_settle | at most 1024 ns | 141.1 ns (86.2 %) | 141.1 ns (86.2 %) | -0.032 ns |

At ss static_error loses half of its margin (from 27.0 to 13.5 % of the limit), blind_zone loses 3.5 ps and
model_agreement falls from 7.4 to 4.9 % of its limit. The stretch row blind_zone_typ, which the specification holds
at tt only, would be lost here (36 ps against 35 ps). No binding row is lost.

The table below gives ff.

| Row | Limit | wl = 1 (margin) | wl = 2 (margin) | Margin change |
|---|---|---|---|---|
| range_low | at most 3.5 GHz | 3.053 GHz (12.8 %) | 3.052 GHz (12.8 %) | +0.00061 GHz |
| range_high | at least 7 GHz | 10.96 GHz (56.5 %) | 10.95 GHz (56.4 %) | -0.0056 GHz |
| band_overlap | at least 15 % | 61.08 % (307.2 %) | 61.05 % (307.0 %) | -0.0221 % |
| blind_zone | at most 50 ps | 19.5 ps (61.0 %) | 21 ps (58.0 %) | -1.5 ps |
| blind_zone_typ | at most 35 ps | 19.5 ps (44.3 %) | 21 ps (40.0 %) | -1.5 ps, stretch |
| blind_zone_fallback | none | 19.5 ps | 21.5 ps | stretch |
| static_error | at most 15 ps | 6.561 ps (56.3 %) | 7.763 ps (48.2 %) | -1.202 ps |
| static_error_worst | at most 15 ps | 4.822 ps (67.9 %) | 5.715 ps (61.9 %) | -0.893 ps |
| ref_spur | at most -32 dBc | -81.36 dBc (154.2 %) | -79.16 dBc (147.4 %) | -2.2 dBc |
| bandwidth_low (model) | at least 5 MHz | 8.397 MHz (67.9 %) | 8.365 MHz (67.3 %) | -0.032 MHz |
| bandwidth_high (model) | at most 15 MHz | 10.18 MHz (32.1 %) | 10.18 MHz (32.1 %) | +0.005 MHz |
| phase_margin (model) | at least 50 deg | 59.96 deg (19.9 %) | 59.95 deg (19.9 %) | -0.01 deg |
| relock_fast (model) | at most 1 us | 0.196 us (80.4 %) | 0.204 us (79.6 %) | -0.008 us |
| relock_fallback (model) | at most 2 us | 0.196 us (90.2 %) | 0.204 us (89.8 %) | -0.008 us |
| relock_fast_stretch (model) | at most 0.6 us | 0.196 us (67.3 %) | 0.204 us (66.0 %) | -0.008 us, stretch |
| jitter (estimate) | at most 5 ps | missing | missing | missing |
| lock_typ | at most 15 ps | 0.249 ps (98.3 %) | 2.158 ps (85.6 %) | -1.909 ps |
| lock | at most 15 ps | 0.249 ps (98.3 %) | 2.158 ps (85.6 %) | -1.909 ps |
| power | at most 13 mW | 2.682 mW (79.4 %) | 2.697 mW (79.3 %) | -0.015 mW |
| model_agreement | at most 20 % | 7.04 % (64.8 %) | 13.67 % (31.6 %) | -6.63 % |
| band_middle_overlap | at least 0 % | 26.22 % (26.22) | 26.19 % (26.19) | -0.0292 % |
| kvco_second_quarter | 3.5 to 5 GHz/V | 4.119 GHz/V (17.7 %) | 4.117 GHz/V (17.6 %) | -0.0016 GHz/V |
| kvco_third_quarter | 3.5 to 5 GHz/V | 4.425 GHz/V (11.5 %) | 4.421 GHz/V (11.6 %) | +0.00396 GHz/V |
| check_count | 10 to 10 | 10 (0.0 %) | 10 (0.0 %) | +0 |
| check_direction | at least 0 mV | 0.426 mV (0.426) | 0.429 mV (0.429) | +0.003 mV |
| check_correction | at most 20 ps | 3.012 ps (84.9 %) | 3.261 ps (83.7 %) | -0.249 ps |
| bias_start_iref | at most 20 ns | 0.7833 ns (96.1 %) | 0.7833 ns (96.1 %) | +3e-06 ns |
| bias_start_ibias | at most 20 ns | 0.3149 ns (98.4 %) | 0.3213 ns (98.4 %) | -0.006414 ns |
| bias_settle | at most 1024 ns | 62.9 ns (93.9 %) | 62.92 ns (93.9 %) | -0.0217 ns |

At ff model_agreement loses the most (from 64.8 to 31.6 % of the limit), with the lock error growing from 0.25 to
2.16 ps, ref_spur losing 2.2 dB and static_error 1.2 ps. No row is lost. The jitter bench gives no figure at ss or
ff at either wire load, which the specification does not ask for, because it holds jitter at tt only: at ss the
last 1 ns window of its band search holds fewer than seven rising edges, and at ff the operating point of its
oscillator noise run at -40 C does not converge (`doc/failures.rst` 12.1).

The three corners took 21,135 core-seconds (6,902 at tt, 6,444 at ss and 7,789 at ff, both wire loads together),
and the comparison is not part of `.ci/run`.

### 2.8 Crossings of the ranges

The locked corners pair the slow process with low supply, high temperature and high passives, and the fast process
with the opposite. `make crossings` runs each block's shortest bench at the four crossings that those pairs leave
out, each written as a corner of a generated configuration (signoff takes `--at rfac=` only for a deck that names
rfac itself). The cases are listed below.

| Case | Process | vdd (V) | temp (C) | rfac, cfac |
|---|---|---|---|---|
| ss_cold | ss | 0.665 | -40 | 1.2 |
| ff_hot_low | ff | 0.665 | 125 | 0.8 |
| ff_passives_high | ff | 0.735 | -40 | 1.2 |
| ss_passives_low | ss | 0.665 | 125 | 0.8 |

Each block runs on the bench listed below. lpf and buf have no bench of their own.

| Block | Bench | Notes |
|---|---|---|
| pfd | pfd | both detector modes in every run, with cp, bias and lpf as its load |
| cp, lpf | cp | pump currents over the window, buffers, preset, amplifier margins, filter start charge |
| vco | osc | all 16 bands at both ends of the window, with div2 and buf as loads |
| div2, divn | div | div2 toggle limit, 28 to 14 and 14 to 28 at 7 GHz |
| vmon, buf | mon | trip points and kickback, buf duty at 7.0 and 3.5 GHz, clk_en gating |
| bias | start | supply ramp from 0 V with the loop's loads |

No row reads a figure of the cp, div or mon bench, so their figures were compared with the same benches at the
locked corners. The table below gives the results of one `make crossings JOBS=2` on commit e946d4d, whose benches
and schematics are those of section 2, on transistor schematics. All 24 runs ended with exit status 0.

| Case | Bench | Rows judged | Rows missed | Result |
|---|---|---|---|---|
| ss_cold | osc | 6 | none | fmax 7.676 GHz, fmin 2.864 GHz, Kvco 3.94 and 4.38 GHz/V, 7 GHz in band 0 |
| ss_cold | pfd | 3 | none | blind zone 29.5 ps in both modes, T_res 60.5 ps |
| ss_cold | cp | 0 | none | Icp 38.9 uA at vmid, up/down mismatch within 0.4 % over the window |
| ss_cold | div | 0 | none | div2 to 24.9 GHz, both ratio changes land in the fb cycle of the band change |
| ss_cold | mon | 0 | none | trips 0.50 and 0.53 mV high, duty 48.4 and 46.3 %, no pulse while gated |
| ss_cold | start | 3 | none | iref 2.06 ns, ibias 0.35 ns, all outputs 141 ns |
| ff_hot_low | osc | 6 | none | fmax 9.725 GHz, fmin 3.037 GHz, Kvco 4.40 and 4.48 GHz/V |
| ff_hot_low | pfd | 3 | none | blind zone 23.5 ps fast, 26 ps fallback |
| ff_hot_low | cp | 0 | none | Icp 59.9 uA at vmid, mismatch within 0.9 %, leakage 2.2 nA |
| ff_hot_low | div | 0 | none | div2 to 29.3 GHz, ratio changes in the same cycle |
| ff_hot_low | mon | 0 | none | trips 0.60 and 0.62 mV high, duty 51.3 and 49.6 %, no pulse while gated |
| ff_hot_low | start | 3 | none | iref 0.84 ns, ibias 0.24 ns, all outputs 62.9 ns |
| ff_passives_high | osc | 6 | none | fmax 9.062 GHz, fmin 2.501 GHz, Kvco 3.75 and 4.02 GHz/V, middle-half overlap 15.8 % |
| ff_passives_high | pfd | 3 | none | blind zone 19.5 ps in both modes |
| ff_passives_high | cp | 0 | none | Icp 45.9 uA at vmid, mismatch within 0.1 % |
| ff_passives_high | div | 0 | none | div2 to 37.9 GHz, ratio changes in the same cycle |
| ff_passives_high | mon | 0 | none | trips 0.53 and 0.57 mV high, duty 49.8 and 47.1 %, no pulse while gated |
| ff_passives_high | start | 3 | none | iref 1.50 ns, ibias 0.38 ns, all outputs 141 ns |
| ss_passives_low | osc | 6 | none | fmax 8.873 GHz, fmin 3.339 GHz, Kvco 4.68 and 4.57 GHz/V |
| ss_passives_low | pfd | 3 | none | blind zone 32.5 ps fast, 35.5 ps fallback, T_res 69.6 ps |
| ss_passives_low | cp | 0 | none | Icp 51.9 uA at vmid, mismatch -4.7 % at 0.25 vdd and -1.4 % at 0.75 vdd |
| ss_passives_low | div | 0 | none | div2 to 21.5 GHz, ratio changes in the same cycle |
| ss_passives_low | mon | 0 | none | trips 0.58 and 0.60 mV high, duty 49.8 and 49.0 %, no pulse while gated |
| ss_passives_low | start | 3 | none | iref 1.42 ns, ibias 0.18 ns, all outputs 62.6 ns |

Every row judged was met and every block works at every crossing, so no case was added as a row. The smallest
margins fall where the passives run against the process: range_low is 3.339 GHz at ss_passives_low, and at
ff_passives_high kvco_second_quarter is 3.75 GHz/V and the middle-half overlap 15.8 %. The pump's up and down
currents differ by -4.7 % at 0.25 vdd and -1.4 % at 0.75 vdd at ss_passives_low, where the pump current is 1.34
times its ss value and the source and sink have less headroom. In the middle half, where the loop locks, they
differ by 0.1 %. Because the pump current at ff_hot_low is 1.55 times that at ss, the model bench was run at the
four crossings as well (`signoff sim build/crossings/corners.toml model`, same commit). It gave bandwidths of 7.52
to 10.24 MHz and a least phase margin of 58.75 deg, within 5 to 15 MHz and 50 deg. The offset, spur, loop and
relock benches were not run at the crossings.

## 3. Use

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT` and its d_cosim bridge to
Icarus Verilog, xschem, OpenVAF, Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), tclsh with tcllib, python3 with numpy and scipy (for the
jitter bench, installed by `.ci/run` with pip where missing), and the sign-off command `signoff`. `make osc`,
`make loop` and `make jitter` also draw PNG plots with gnuplot, which they install from Debian's packages where it
is missing. `make loop` and `make test` are the two set-up commands given at the top of this file.

Other targets are listed below.

| Target | Bench | Figures |
|---|---|---|
| `make osc` | all 16 bands at four control levels, band bits through the bench drivers, with div2 and buf as loads; the band nearest 7.0 GHz at its lock point with every supply moved by 1 % either way | fmin_ghz, fmax_ghz, overlap_min_pct, Kvco per band, supply_pushing_ghz_per_v, `doc/plots/tuning_CORNER.png` |
| `make pfd` | detector with the phase swept near +-2 pi on both sides in both modes, pump gain points | blind_fast_ps, blind_fallback_ps, gain curve, static_offset_ps |
| `make offset` | detector, pump, bias and filter with mismatch, 30 seeds, phase held near zero | spe_mean_ps, spe_sigma_ps, spe_3sigma_ps, spe_worst_ps, per-seed errors in `seeds.txt` |
| `make spur` | band and Kvco near 7.0 GHz on the vco, pump ripple in lock | spur_dbc, Kvco, ripple harmonics |
| `make div` | div2's highest toggle rate behind a copy of the oscillator's output stage, div2 and divn at 7 GHz through 28 to 14 and 14 to 28 | div2_fmax, fb periods, shortest high time, band timing |
| `make cp` | pump, filter and bias | pump currents and mismatch over the window, buffer tracking, vset preset, leakage, bias start-up |
| `make mon` | vmon trip points and kickback, buf behind a copy of the oscillator's output stage at 7.0 and 3.5 GHz, clk_en gating | trip points, kickback_mv, duty_hi_pct, duty_lo_pct, min_high_ps |
| `make jitter` | lock point, ISF of the ring from 48 charge kicks, `.noise` of pump, filter, bias, V-I converter and ring (each ring device's flicker through the ISF on its own), R1, C1 and C2 from the netlist and Icp measured at the lock point for the loop's transfer, and the supply pushing at the lock point | rj_ps and vco_rj_ps (estimates), the share of each source, rj_supply_ps for 100 nV/rtHz of supply noise (not in rj_ps), fom_estimate_db, `doc/plots/phase_noise_CORNER.png` |
| `make model` | oscillator lock points and gain, and pump currents, on transistors (2.3) | bw_min_mhz, bw_max_mhz, pm_min_deg and where each falls |
| `make fit` | the osc, pfd and cp benches at `CORNER`, then `scripts/fit.tcl` | `build/fit/CORNER/model.sp`: band table, blind zones, lock pulse width, pump gain and offset, preset switch |
| `make start` | bias cell from a supply ramp, with the loads of the loop on its outputs | iref_start_ns, ibias_start_ns, bias_start_ns (vmid included) |
| `make model-loop` | the behavioural model loop from the 20 ps step | phase error at each reference edge |
| `make lint` | `verilator --lint-only -Wall` and a Yosys read_slang synthesis of `rtl/` | warnings, cell count |
| `make reset-test`, `make ctrl-test` | Icarus reset test (every output at its reset value while rst_n is low, no unknown output after release) and a directed test of the controller's sequences | verdict lines |
| `make logic` | the model's blocks measured on transistors at ss by the fit bench, then the controller's RTL through d_cosim around that model, the reset test, a phase sweep around lock, and every run replayed in Verilator for line coverage (2.4) | the fit's folder and model figures, failures, line_cov_pct and one line for each check |
| `make relock MODE=` | block measurements on transistors at ss, then the 56 ratio steps chained on the model with the RTL in the loop, in one mode or in both when MODE is empty (2.5) | fast_us, fallback_us, the worst step, each step's relock and lock-flag time and vc1 at release, one large step without the preset |
| `make pnr` | `lasova_ctrl` through the stock OpenROAD flow, OpenSTA at the slow and fast corners one at a time with a 5 % derate, and the logic bench on the routed netlist (2.6) | setup_slack_ns, hold_slack_ns, drc_errors, gate_failures |
| `make wireload CORNER=` | every bench with corners, at wl = 1 and wl = 2, then `scripts/wireload.tcl` (2.7) | each row's figure and margin at both wire loads and the change of margin |
| `make crossings` | each block's shortest bench at the four crossings of the supply, temperature and passive ranges (2.8) | the rows of those benches at each crossing |
| `make datasheet` | `scripts/datasheet.tcl` on the last sign-off report (`REPORT=` names another folder) | `doc/datasheet.rst` |
| `make preset-check` | the loop bench with the preset moved by -2, 0 and +2 mV (`make -j3` runs the three at once); `ATTEMPT=` applies a design trial of `tests/cases/preset/` to a copy first | lock_err_ps and the settling run's filter charge of each run, failing when lock_err_ps spreads by more than 1 ps |
| `make drc` | the platform's KLayout deck on the routed controller of `make pnr` and on the flow's gcd example (2.6) | top-cell and in-cell markers by rule for both |

`CORNER=tt|ss|ff` selects the corner and `MODE=fast|fallback` the detector mode. The loop at a corner takes about
15 CPU minutes.

## 4. Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (one schematic each, with the reason for every size beside the device) and the two ASAP7 device symbols |
| `spice/` | `lasova_pll.sp`, the top level, and `loop_values.sp`, the pump current and filter values that the lpf cell, the behavioural blocks and the loop-gain script read |
| `bench/` | every sign-off bench under its own name: the ngspice decks (`osc.sp`, `pfd.sp`, `start.sp`) and the drivers of the command benches (`loop.tcl`, `model.tcl`, `offset.tcl`, `spur.tcl`, `relock.tcl`, `logic.tcl`, `pnr.tcl`, `jitter.py`), with `blocks.toml`, the configuration of the block benches that sign-off does not run |
| `rtl/` | the controller `lasova_ctrl` in SystemVerilog (fbcount, bandsearch, lockdet, regs, sequencer) |
| `model/` | behavioural blocks, the Verilog-A oscillators, the model loop and the closed loop around the controller (`closed_loop.tcl`, `control.sp`, `oscdiv.va`, the d_cosim wrapper) |
| `scripts/` | Tcl: netlisting with wire loads, the measurement procedures that the benches share (phase, charge, fit, relock time), the wire-load comparison, the preset check, the datasheet, plots |
| `tests/` | tcltest suites and the jitter bench's unittest file; `tests/cases/` holds inputs written for them, `tests/logic/` the Verilog testbenches and `tests/faults/` the patches of the planted faults |
| `signoff/` | `lasova.toml`, the locked `lasova.limits.toml` and `pending` |
| `flow/` | the controller's OpenROAD flow settings, its SDC and the step after the clock tree |
| `doc/` | datasheet (generated), design review table, design failures, jitter estimate, plots |

`make netlist` writes every cell's netlist to `build/netlist/`, adding 0.15 fF x wl on every net that is not a port
or a supply and keeping `delvtrand={agauss(0,mm*vtsig,1)}` on every transistor. `tests/netlist.test` fails if a
netlist is missing or empty, a local net lacks its load, a transistor lacks its mismatch or a subcircuit carries
`m=`.

## 5. Run time

The table below gives the seconds of each bench at each corner in the clean-clone `.ci/run` of section 2, on an
8-core machine with up to six benches side by side (`make test` gives signoff `-j 6`). Every bench runs one
single-threaded ngspice, python or OpenROAD process at a time, so its wall time, taken from the first and last files
of its run folder, is its CPU time to within a few seconds. The faults rerun their rows in folders of their own,
timed the same way. The whole run's figure is the `/usr/bin/time` total of `.ci/run`.

| Bench | tt | ss | ff | Notes |
|---|---|---|---|---|
| osc | 214 | 203 | 219 | 32 points of a few ns each at 1/50 of the fastest expected period and 2 ps at most, then the 7.0 GHz band at vmid and at the lock point with every supply 1 % low and 1 % high |
| pfd | 166 | 177 | 175 | blind-zone bisection in both modes over whole cycles, each point a run of its own, charge curve, gain points |
| start | 1 | 1 | 1 | bias from a supply ramp |
| offset | 294 | 286 | 301 | 30 seeds of two or three held phases |
| spur | 134 | 130 | 136 | five oscillator runs, three charge runs and two reference cycles |
| model | 136 | 111 | 124 | oscillator lock points at a 1.8 ps step and pump currents on transistors |
| relock | | 534 | | ss only; block measurements, then each mode's 143 us run with its clock periods |
| jitter | 256 | | | tt only; band search, ISF, noise, pump current and pulse, supply pushing runs |
| loop | 1,013 | 973 | 1,082 | detector run, search, check run at a 2 ps step, settling run, model run |
| logic | 356 | | | the row's tt only; the fit at ss (about 230), three closed-loop runs, then the Verilator builds and replays |
| pnr | 1,027 | | | no corner; the flow on one thread, STA at two corners, the fit at ss and the logic bench's runs on the routed netlist |
| faults | 924 | | | side by side: the flow fault reruns the pnr bench (924 s), the lpf fault the model bench at three corners (414 s wall), the logic fault the logic bench (374 s), the bias fault the start bench (6 s) |
| **whole `.ci/run`** | **9,809 core-seconds** | | | **44.7 minutes on 8 cores** |

The whole run (clean clone of commit db47aa5, `bash .ci/run` with an empty HOME) took 9,809 core-seconds (9,403
user and 407 system), 2 % past the 9,600 core-second budget, so on a 2-core machine it would take about 82 minutes
of the 120. The budget is therefore not met and stands in `signoff/pending` (`doc/failures.rst` 13.11). The logic
bench and the pnr bench's gate-level run now fit their model on transistors at ss in their own runs, and each
fault that reruns them fits again, which adds about 920 core-seconds. Against that the fit dropped its charge
runs, which no model used (about 15 core-seconds a fit), and the logic bench builds its two Verilator testbenches
in one folder without optimisation (about 10 a run). A run with four benches side by side instead of six
(commit fabac9b, the same figures) took 10,388 core-seconds and 60 minutes, so six are kept. A third clean-clone
run, of commit 74c53f1 (the same code as db47aa5 with documents changed), gave the same figures and verdict and took
9,615 core-seconds (9,220 user and 395 system) and 42.8 minutes, still 15 core-seconds past the budget. The two runs differ
by 6 % with the same work, the offset bench alone by 29 %, so one run's total carries about that spread. The block
benches that sign-off does not run (`make div`, `make cp`, `make mon`, and `fit`, configured in
`bench/blocks.toml`) are not part of `.ci/run` except as the fit that the logic and pnr benches call.

## 6. Status

Every row of the specification has a figure at every corner where it applies, and all are met (section 2): the
transistor rows (range, overlap, blind zone, static error, spur, lock, power, bias start-up), the model rows
(bandwidth, phase margin, model agreement, relock in both modes), the jitter estimate, the logic bench with line
coverage above 90 % (2.4), and the controller's routed layout (2.6). Of the project's own rows, all are met except
the oscillator's supply pushing and the two jitter rows of the plan's budget, which three recorded attempts show
out of reach for now (section 2, `doc/failures.rst` 4.18 to 4.20). The clean-clone run of section 2 therefore
ended in SIGNOFF OPEN, with only those rows failing, and each is listed in `signoff/pending`. Four planted faults
come with the parts they guard: C1 and C2 swapped in the filter schematic (caught by the model bench's phase
margin), the bias start-up device's drain on vss (caught by the start bench at ff, where the multiplier then stays
off), the lock detector without its signed sum (caught by the logic bench) and the fb clock's period typed in ns
in the controller's SDC (caught by the pnr bench's setup slack). With doubled wire loads no binding row is lost at
tt, ss or ff (2.7), and every block works and meets its rows at the four crossings of the ranges (2.8). The
wire-load and crossing runs were made on an earlier release (c9f212b) and have not been repeated on this one.

`signoff/pending` lists the three unmet project rows above and the project's own open items. The preset check of
design review item 9 is shown out of reach by analysis and three attempts rerun on transistors
(`doc/failures.rst` 8.20). The platform's KLayout deck gives 34 M4.S.5 markers in the routed controller that the
router does not see and that router settings were not found to avoid (2.6, `doc/failures.rst` 13.8). The cases of
the review of the signed-off release that this release does not close (S4 to S7 and the pfd.sch reason of S21, for
the detector, the pump and the clock enable) are listed one by one, and S1 and S2 stand as the three unmet rows.
The controller's cases are closed. req alone sets the target (S8), a searched bit keeps written codes out of
refreshes (S9), the reset test steps every address and fails on a copy without the reset of the search results
(S10), the model's detector takes its blind zone from the controller's pc_en (S11), the logic bench and the
gate-level run fit their model at ss in their own runs (S13), and a band change of a running loop is a retune with
clk_en low, held by the relock bench's clk_period_min_pct (S19). S3 is closed: the jitter bench puts each ring device's flicker through the ISF on its
own, takes R1, C1 and C2 from the netlist and Icp from the lock point, and gives figures at ss and ff. The osc
bench drives the band bits through the bench drivers. The clean-clone run took 9,809 core-seconds, 2 % past the
9,600 of its budget, because the logic and pnr benches and their faults now fit their model at ss in their own
runs, and the budget stands in `signoff/pending` (section 5). `doc/design_review.rst` gives the status of every review
finding, and the design failures met, with cause and fix, are in `doc/failures.rst`. `doc/datasheet.rst` is
generated from the sign-off report of section 2 by `make datasheet`.
