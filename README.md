# lasova

lasova is a 3.5 to 7.0 GHz integer-N charge-pump PLL for the per-tile clock of a many-core processor. It multiplies
a 250 MHz reference by an even N from 14 to 28 in 500 MHz steps and is built on ASAP7 low-threshold FinFETs at
0.7 V +-5 % from -40 to 125 C. Its detector is a precharged latch-based phase-frequency detector whose precharge
pull-ups can be turned off by one bit, giving a plain latch-based fallback mode.

## 1. Block diagram

```
 ref ---> pfd ==up/dn==> cp ---vctl---+------> vco ---+---> buf ---> clk (20 fF)
  |      (delay cells,    (steering,  |  |     (3-stage starved ring,
  |       precharge)      replica     | lpf     thermometer cap bank)
  |        ^ pc_en        buffer)     | (R1 C1 | C2)   ^ band (retimed)
  |        +--- fb <--- divn (7..14, loads p and band) <--- div2 (TSPC) <---+
  |                     vmon (vctl window)      bias (beta multiplier, V/R pump reference, ladder)
  +---> controller (not built yet) drives band, p, load, pc_en, cp_en, vset, clk_en; reads fb, vlow, vhigh
```

## 2. Results

RESULTS

## 3. Use

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT`, xschem, OpenVAF, tclsh with
tcllib, and the sign-off command `signoff`. signoff judges every figure against the specification's limits. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | Netlists the cells and runs the whole loop at the typical corner in fast mode (`CORNER=` and `MODE=` select others) |
| `make test` | Netlists the cells, runs the tcltest suites and `signoff run signoff/lasova.toml`, and prints `signoff/pending` |

Other targets are `make osc`, `make pfd`, `make div`, `make cp`, `make mon`, `make model-loop` and
`make preset-check`.

CORESECONDS
