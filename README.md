# lasova

lasova is an integer-N charge-pump PLL that clocks one tile of a many-core processor from 3.5 to 7.0 GHz. It
multiplies a 250 MHz reference by an even N from 14 to 28 in 500 MHz steps, and its controller stores a band code
for every ratio, so a change of level relocks within half a microsecond without a new band search, with codes
found near the present temperature and supply. After the chip cools far below the temperature of the search, a
stored code can lie outside the control window, and the relock then waits for the centring step. The design is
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
signoff/lasova.toml`). Each is the worst over the corners where its row applies, but for the reference spur,
whose bench shows its row met without bounding it (`doc/benches.rst` 3), and each meets the specification.
Section 2 gives every row at every corner, and `doc/datasheet.rst`, generated from the same report by `make
datasheet`, gives the margin of every figure.

| Figure | Worst | Corner | Limit | Source |
|---|---|---|---|---|
| Lowest frequency, band 15 at the low end of the control window | 3.052 GHz | ff | at most 3.5 GHz | transistors, osc bench |
| Highest frequency, band 0 at the high end of the control window | 7.801 GHz | ss | at least 7.0 GHz | transistors, osc bench |
| Phase error 40 reference cycles after a 20 ps step (lock) | 1.685 ps | ss | at most 15 ps | loop bench settling run, oscillator and dividers fitted, the rest on transistors |
| Relock after any ratio step, fast mode | 0.472 us | ss | at most 1.0 us (stretch 0.6 us) | model with the controller RTL, relock bench |
| Relock after any ratio step, fallback mode | 0.472 us | ss | at most 2.0 us | model with the controller RTL, relock bench |
| Random jitter, 1 to 125 MHz at 7.0 GHz | 4.043 ps | tt | at most 5 ps | estimate from transistor `.noise` and the ring's ISF, jitter bench |
| Reference spur at 7.0 GHz | below -32 dBc | tt, ss and ff | at most -32 dBc | transistors, spur bench |
| Loop bandwidth, least over ratios and the passive box | 7.150 MHz | ss | at least 5 MHz | model bench, loop gain with Kvco and pump currents from transistors |
| Loop bandwidth, most over ratios and the passive box | 10.19 MHz | ff | at most 15 MHz | model bench, as above |
| Phase margin, least over ratios and the passive box | 58.31 deg | ss | at least 50 deg | model bench, as above |
| Static phase error, \|mean\| + 3 sigma of 30 mismatch seeds | 12.29 ps | ss | at most 15 ps | transistors, offset bench |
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
| clk, clk_en | out, in | tile clock into 20 fF, and its enable (through two flops on the oscillator's falling edge) |
| band3..band0 | in | band code, 0 fastest, 15 slowest |
| p2..p0 | in | ratio code, N = 2 (7 + p) |
| load | in | toggle: copy p and band at the next terminal count |
| pc_en | in | 1 for the fast (precharged) detector mode, 0 for the fallback mode |
| cp_en | in | pump enable |
| vset | in | ties vctl and the C1 node to vmid |
| vlow, vhigh | out | vctl below 0.375 vdd or above 0.625 vdd, sampled on ref |

### 1.1 Controller

`lasova_ctrl` (rtl/) is clocked by ref and reset by rst_n, asserted asynchronously and released through two flops.
After reset it waits 256 cycles for the bias, searches the band of all eight ratios with the loop open at vmid, closes
the loop at the target ratio and waits for lock. req samples ratio into the target, and the ratio bus is read at no
other time, so calibration ends at the ratio of the last req (N = 14, the slowest level, if none came). A search is a
4-bit successive approximation with 8 settling cycles and a 64-cycle count of fb edges a step, and it keeps the
slowest band whose count reaches 64. After the lock that follows a search, a vctl outside the middle half of the
window steps the band once toward the centre. A level change (req) loads the stored code and the new p into divn,
holds vset for 8 cycles and releases the loop, so no search runs. A req that arrives during a relock, or during a
search after calibration, sets the target at once and is served at the lock that ends it. At that ref edge the
sequencer loads the requested ratio instead of entering the locked state, so clk_en stays low until the requested
ratio locks. The fb edges are counted by a Gray counter clocked by fb and sampled on the falling edge of ref through
two flops, the only clock crossing.

Lock is declared after four consecutive 16-cycle windows with exactly 16 fb edges. Loss of lock is reported on a
window off by 2 or more, on two consecutive windows off by 1 with the same sign, or when the signed sum of the count
errors since lock reaches 2 either way. A level change drops lock at once and masks loss until lock is declared again.
Codes are refreshed in three ways. A loss of lock, or a wait for lock longer than 1000 cycles (4 us), searches the
present ratio again. If the code that this search replaces was itself found by a search, every other valid code found
by a search moves by the difference between the two searches, held within 0 and 15. A vctl outside the middle half at
the end of 16 consecutive windows steps only the present ratio's code toward the centre. A failed attempt (a timeout,
or a loss within 16 windows of the lock that followed a search) moves to the neighbour band. Each ratio has a searched
bit, set when a search stores its code and cleared by a bus write to it. A code written on the bus is moved by one
refresh alone, the centring step of the present ratio (after the lock that follows a search, or after 16 windows off
centre), and only while its entry is valid. A write of the searched code in the wait for lock after a search leaves
that attempt running, so its failure moves the written code to the neighbour band. A search refresh moves searched
codes only, an invalid entry is never moved, and a write during calibration does not disturb the codes that the
calibration finds. cal_fail is raised when a search counts no fb edge, or when the best band and its neighbour both
fail. clk_en is high only while locked, so it is low before every search and during every relock, and with cal_fail it
stays low and busy stays high until reset. buf passes clk_en through two flops on the oscillator's falling edge before
the gate, so clk starts and stops with whole pulses at any phase of clk_en (`doc/benches.rst` 11).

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

`doc/datasheet.rst`, generated by `make datasheet` from the sign-off report of the clean-clone run, gives every row
at every corner where it applies, with its margin, its bench and whether it comes from transistors, the model or the
routed controller. No figure comes from an extracted layout, because the design is pre-layout. `doc/benches.rst`
gives the method of the loop, offset, spur, model, logic, relock and pnr benches, the runs with doubled wire loads
and at the crossings of the ranges, and the jitter estimate at ss and ff.

The plots below are of the typical corner. The lock transient comes from the release of commit c9f212b and was not
drawn again since.

![Lock transient at tt](doc/plots/lock_tt_fast.png)

![Oscillator bands at tt](doc/plots/tuning_tt.png)

![Phase noise by source at tt (estimate)](doc/plots/phase_noise_tt.png)

## 3. Use

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT`, its d_cosim bridge to Icarus
Verilog and its d_cosim headers (under `share/ngspice/scripts/src`), g++, xschem, OpenVAF, Verilator, Yosys with
read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), tclsh with tcllib,
python3 with numpy and scipy (for the jitter bench, installed by `.ci/run` with pip where missing), and the sign-off
command `signoff`. `make osc`, `make loop` and `make jitter` also draw PNG plots with gnuplot, which they install from
Debian's packages where it is missing. `make loop` and `make test` are the two set-up commands given at the top of
this file.

Other targets are listed below.

| Target | Bench | Figures |
|---|---|---|
| `make osc` | all 16 bands at four control levels, band bits through the bench drivers, with div2 and buf as loads; the band nearest 7.0 GHz at its lock point with every supply moved by 1 % either way | fmin_ghz, fmax_ghz, overlap_min_pct, Kvco per band, supply_pushing_ghz_per_v, `doc/plots/tuning_CORNER.png` |
| `make pfd` | detector with the phase swept near +-2 pi on both sides in both modes, pump gain points | blind_fast_ps, blind_fallback_ps, reset_release_ps, delta_ps and each zone less it, lock_pulse_ps, gain curve, static_offset_ps |
| `make offset` | detector, pump, bias and filter with mismatch, 30 seeds at 0.375, 0.5 and 0.625 vdd, phase held near zero | spe_3sigma_ps and spe_worst_ps at the worst level, each level's figures, per-seed errors in `seeds.txt` |
| `make spur` | band and Kvco near 7.0 GHz on the vco, pump ripple in lock | spur_dbc, Kvco, ripple harmonics |
| `make div` | div2's highest toggle rate behind a copy of the oscillator's output stage, div2 and divn at 7 GHz through 28 to 14 and 14 to 28 | div2_fmax, fb periods, shortest high time, band timing |
| `make cp` | pump, filter and bias | pump currents and mismatch over the window, buffer tracking, vset preset, leakage, bias start-up |
| `make clken` | buf behind a copy of the oscillator's output stage at 7.0 GHz, clk_en walked over a whole period in 0.6 ps steps, every clk pulse measured (`doc/benches.rst` 11) | clk_pulse_min_pct, latency_on_min_periods |
| `make clken-window` | a single clk_en rise bisected into the first flop's sampling window, `ATTEMPT=one_flop` for the single-flop test bug | window_pulse_min_pct, window_short_runs, window_short_reach_fs |
| `make mon` | vmon trip points and kickback, buf behind a copy of the oscillator's output stage at 7.0 and 3.5 GHz, clk_en gating | trip points, kickback_mv, duty_hi_pct, duty_lo_pct, min_high_ps |
| `make jitter` | lock point, ISF of the ring from 48 charge kicks, `.noise` of pump, filter, bias, V-I converter and ring (each ring device's flicker through the ISF on its own), R1, C1 and C2 from the netlist and Icp measured at the lock point for the loop's transfer, and the supply pushing at the lock point | rj_ps and vco_rj_ps (estimates), the share of each source, rj_supply_ps for 100 nV/rtHz of supply noise (not in rj_ps), fom_estimate_db, `doc/plots/phase_noise_CORNER.png` |
| `make model` | oscillator lock points and gain, and pump currents, on transistors (`doc/benches.rst` 4) | bw_min_mhz, bw_max_mhz, pm_min_deg and where each falls |
| `make fit` | the osc, pfd and cp benches at `CORNER`, then `scripts/fit.tcl` | `build/fit/CORNER/model.sp`: band table, blind zones, lock pulse width, pump gain and offset, preset switch |
| `make dump` | the pump at 0.375 and 0.625 vdd through 2 ns up and dn pulses, vctl held | dump_excursion_mv and each pulse's excursion of the dump node from vctl |
| `make start` | bias cell from a supply ramp, with the loads of the loop on its outputs | iref_start_ns, ibias_start_ns, bias_start_ns (vmid included) |
| `make model-loop` | the behavioural model loop from the 20 ps step | phase error at each reference edge |
| `make lint` | `verilator --lint-only -Wall` and a Yosys read_slang synthesis of `rtl/` | warnings, cell count |
| `make reset-test`, `make ctrl-test` | Icarus reset test (every output at its reset value while rst_n is low, no unknown output after release) and a directed test of the controller's sequences | verdict lines |
| `make logic` | the model's blocks measured on transistors at ss by the fit bench, then the controller's RTL through d_cosim around that model, the reset test, a phase sweep around lock, and every run replayed in Verilator for line coverage (`doc/benches.rst` 5) | the fit's folder and model figures, failures, line_cov_pct and one line for each check |
| `make relock MODE=` | block measurements on transistors at ss, then the 56 ratio steps chained on the model with the RTL in the loop, in one mode or in both when MODE is empty (`doc/benches.rst` 6) | fast_us, fallback_us, the worst step, each step's relock and lock-flag time, vc1 at release and cycles slipped, one large step without the preset |
| `make cosim-compare` | one 26 us closed-loop run with the controller in Icarus and Verilated, around the fit of `make logic` (`doc/benches.rst` 5) | each pin's changes in both pin traces, each step's relock figures, failures |
| `make pnr` | `lasova_ctrl` through the stock OpenROAD flow, OpenSTA at the slow and fast corners one at a time with a 5 % derate, and the logic bench on the routed netlist (`doc/benches.rst` 7) | setup_slack_ns, hold_slack_ns, drc_errors, gate_failures |
| `make wireload CORNER=` | every bench with corners, at wl = 1 and wl = 2, then `scripts/wireload.tcl` (`doc/benches.rst` 8) | each row's figure and margin at both wire loads and the change of margin |
| `make crossings` | each block's shortest bench at the four crossings of the supply, temperature and passive ranges (`doc/benches.rst` 9) | the rows of those benches at each crossing |
| `make datasheet` | `scripts/datasheet.tcl` on the last sign-off report (`REPORT=` names another folder) | `doc/datasheet.rst` |
| `make preset-check` | the loop bench with the preset moved by -2, 0 and +2 mV (`make -j3` runs the three at once); `ATTEMPT=` applies a design trial of `tests/cases/preset/` to a copy first | lock_err_ps and the settling run's filter charge of each run, failing when lock_err_ps spreads by more than 1 ps |
| `make drc` | the platform's KLayout deck on the routed controller of `make pnr` and on the flow's gcd example (`doc/benches.rst` 7) | top-cell and in-cell markers by rule for both |

`CORNER=tt|ss|ff` selects the corner and `MODE=fast|fallback` the detector mode. The loop at a corner takes about
15 CPU minutes.

## 4. Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (one schematic each, with the reason for every size beside the device) and the two ASAP7 device symbols |
| `spice/` | `lasova_pll.sp`, the top level, and `loop_values.sp`, the pump current and filter values that the lpf cell, the behavioural blocks and the loop-gain script read |
| `bench/` | every sign-off bench under its own name: the ngspice decks (`osc.sp`, `pfd.sp`, `start.sp`) and the drivers of the command benches (`loop.tcl`, `model.tcl`, `offset.tcl`, `spur.tcl`, `relock.tcl`, `logic.tcl`, `pnr.tcl`, `jitter.py`), with `blocks.toml`, the configuration of the block benches that sign-off does not run |
| `rtl/` | the controller `lasova_ctrl` in SystemVerilog (fbcount, bandsearch, lockdet, regs, sequencer) |
| `model/` | behavioural blocks, the Verilog-A oscillators, the model loop and the closed loop around the controller (`closed_loop.tcl`, `control.sp`, `oscdiv.va`, the d_cosim wrapper for Icarus and the shim for the Verilated RTL) |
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

The table below gives the seconds of each bench at each corner in the clean-clone `.ci/run` of commit cfd11db, on an
8-core machine with up to six benches side by side (`make test` gives signoff `-j 6`). Every bench runs one
single-threaded ngspice, python or OpenROAD process at a time, so its wall time, taken from the first and last files
of its run folder, is its CPU time to within a few seconds. The faults rerun their rows in folders of their own,
timed the same way. The whole run's figure is the `/usr/bin/time` total of `.ci/run`.

| Bench | tt | ss | ff | Notes |
|---|---|---|---|---|
| osc | 290 | 283 | 326 | 32 points of a few ns each, then the 7.0 GHz band at vmid and at the lock point with every supply 1 % low and high |
| pfd | 183 | 189 | 204 | blind-zone searches at a 2 ps step in both modes, reset release and lock pulse, charge curve, gain points |
| start | 2 | 2 | 2 | bias from a supply ramp |
| offset | 595 | 625 | 615 | 30 seeds at each of 0.375, 0.5 and 0.625 vdd |
| dump | 15 | 12 | 13 | one transient, two pumps |
| spur | 198 | 205 | 207 | five oscillator runs, three charge runs and two reference cycles |
| model | 191 | 180 | 180 | oscillator lock points and pump currents on transistors |
| clken | | 65 | 75 | ss and ff only; one transient of 241 enable cycles |
| relock | | 473 | | ss only; block measurements, then each mode's run with the Verilated controller |
| jitter | 337 | | | tt only |
| loop | 1,244 | 1,220 | 1,311 | detector run, search, check run, settling run, model run |
| logic | 392 | | | the fit at ss, three closed-loop runs with the Verilated controller, replays |
| pnr | 1,001 | | | no corner; flow, STA at two corners, the fit at ss and the gate-level runs in Icarus |
| faults | 1,303 | | | the flow fault 513, the lpf fault 444 (model bench at three corners), the logic fault 339, the bias fault 7 |
| **whole `.ci/run`** | **11,990 core-seconds** | | | **44.4 minutes on 8 cores** |

The whole run took 11,990 core-seconds (11,770 user and 219 system), 25 % past the 9,600 core-second budget, so the
budget is not met and stands in `signoff/pending` (`doc/failures.rst` 13.12). Against the run of commit 74c53f1
(9,615 core-seconds) the offset bench at three levels added about 950, the clken and dump benches about 190, and
the same benches took 15 to 45 % longer each (loop 3,775 against 3,068, osc 899 against 636, spur 610 against 400),
which the Verilated controller's saving in the relock and logic benches did not offset. The clean-clone runs of
commit 81e75e8, whose decks and netlists are those of cfd11db, took 17,162 and 17,181 core-seconds, every bench 23
to 74 % longer on the machine they had (`doc/failures.rst` 13.12). The block benches that
sign-off does not run (`make div`, `make cp`, `make mon`, `make clken-window`, and `fit`, configured in
`bench/blocks.toml`) are not part of `.ci/run` except as the fit that the logic and pnr benches call.

## 6. Status

The clean-clone run of commit cfd11db (section 5) ended in SIGNOFF OPEN with 38 of 43 rows met and 4 of 4 planted
faults caught, and `make test` passed. The five rows that fail are listed in `signoff/pending` with their best
figures: supply_pushing and the two jitter rows (the product's oscillator, S1 and S2), blind_zone_over_delta (S4) and
dump_excursion (S6). A current-fed ring with a filtered reference meets every osc row and the pushing row as a
trial patch (`make osc ATTEMPT=current_fed_filtered`, `doc/failures.rst` 4.25), but the loop and jitter benches do
not run on it yet. A detector with its precharge on the dynamic node meets blind_zone_over_delta as a trial patch
(`make pfd-attempt ATTEMPT=precharge_window`) but raised the static error at ss past 15 ps (`doc/failures.rst`
6.14). Three class AB dump buffers met the dump row but stalled operating points of other benches
(`doc/failures.rst` 1.13 to 1.15). The CI budget of 9,600 core-seconds is not met (section 5).

Closed in this release: clk_en through two oscillator flops with the clken bench (S5), the offset bench at three
control levels (S7), the pfd bench's reset release and lock pulse under their own names (D1), the reason for MP2
(S21), clk_en falling with lock (H1) and the centring step only on valid entries (H2). `doc/design_review.rst`
gives the status of every review case, and `doc/datasheet.rst` is generated from the run's report by
`make datasheet`.
