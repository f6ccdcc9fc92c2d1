# pam4tx

pam4tx is a PAM4 transmitter slice, product IP: 16 GBd (32 Gb/s) on ASAP7 LVT FinFETs at 0.7 V, for
the uplink of a pixel-detector front-end aggregator, driving a 34 AWG twin-axial cable (about 1.2 m,
two substrate traces and two connectors, 10 dB at 8 GHz) to the optical box. Parallel 32-bit words on a
1 GHz word clock go through the logic's serialiser to 2 GHz, a transistor 2:1 stage to 4 Gb/s,
quarter-rate 4:1 CMOS muxes to 16 GBd, and a segmented source-series-terminated (SST) driver with a
three-tap FFE. The slice trains itself: a sequencer in the logic measures a replica and both pads
through one comparator against a 1024-tap ladder, and sets the driver's impedance code and its inner
and outer level trim. It is a pre-layout design (schematic, predictive ASAP7 models); no layout of
the analog blocks is drawn.

What sets it apart: every unit slice carries both bits at 2:1 and its own 6-bit calibration legs, and
trim segments, each choosing main MSB, main LSB or their inverses, move the inner and outer levels
independently, so level mismatch and impedance are trimmed per part and per corner rather than hoped for
from sizing.

## Block diagram

```
            1 GHz word clock                 4 GHz quarter phases CK0/90/180/270
                 |                                   |
  word[31:0] ->[ logic (SV) ]  d2g[47:0] @2 GHz  [ clkbuf x4 ]--+------------------+
   regs  <---->[ PRBS, serialiser,  ]---------->[ ser21 x24 ]   |  [ clkdiv ]-> ck2g, sel23, ck1g
               [ taps, registers,   ]            | q[23:0] @4 Gb/s
               [ sequencer          ]            v
                 ^   |  zpu, zpd, trim      [ mux4 x6 ] pre/main/post x MSB/LSB @16 GBd
                 |   +-------------------+       v
                 |                       +->[ predrv + sst_unit x56, sst_trim ]--[ pad ]--> channel --> far end
                 |                                                                 |  P, N
          cmp_out|   ckcal, swap     ladder_code      cal_sel              +-------+
                 |      |                 |              |                 v
            [ comparator ]<-- vref --[ refladder ]   [ selector ]<-- node A, node B --[ replica ]--R_ext
                 ^                                        |
                 +------------------- cin ----------------+
```

The blocks and their ports: doc/blocks.md (data path), doc/calibration.md and doc/comparator.md
(calibration path), doc/logic.md (logic and registers).

## Results

Figures from the schematic (transistors, ngspice 45, ASAP7 BSIM-CMG, ideal resistors and capacitors
scaled by the corner, estimated wire loads; nothing is extracted) or from the model, as marked, made by
`signoff run signoff/pam4tx.toml --release` by hand on a clean clone of commit ba36d9e (2026-12-21). Each bench at
each corner runs its own calibration: it measures the calibration path's curves on transistors, runs
the RTL sequencer in Icarus against the model built from them, and applies the codes found. Each lane
run compares 127 PRBS7 symbols (254 bits) at the far end, out of 478-480 bits sent in 16.95 ns of
simulated time: a count of bits, not an error rate. The transient has neither noise nor jitter. The
datasheet (doc/datasheet.md) gives minimum, typical and maximum over the corners and seeds.

| figure (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| codes found by the logic, zpu/zpd, trim inner/outer (lane) | 27/27, -1/0 | 38/39, 0/1 | 41/40, 0/1 | 15/15, 0/1 | 16/16, 0/-1 |
| symbol errors / symbols compared (0 / >= 127), schematic | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 |
| smallest far-end eye height, mV (>= 20 at ss), schematic | 58.98 | 56.27 | 53.31 | 62.60 | 60.31 |
| smallest far-end eye width, UI (>= 0.25 at ss), schematic | 0.356 | 0.347 | 0.345 | 0.353 | 0.347 |
| energy retimer to pad, pJ/bit (<= 0.5 at tt), schematic | 0.3530 | 0.3096 | 0.3073 | 0.3940 | 0.3704 |
| model against lane, smallest eye, % (<= 20) | 4.81 | 2.50 | 1.09 | 3.79 | 5.77 |
| model's lane-condition eye at its FFE, mV (>= 30 at ss_hot) | 61.82 | 57.67 | 53.89 | 64.98 | 63.79 |
| model, 1e-12 eye at 10 dB, estimate, mV (stretch, >= 10) | 29.55 | 29.76 | 28.86 | 30.66 | 32.83 |
| model, 1e-12 eye at 14 dB, estimate, mV (stretch, >= 0) | 13.74 | 12.16 | 11.52 | 15.85 | 14.67 |
| DC swing, FFE off, worst of five seeds, Vppd (>= 0.40 at ss) | 0.654 | 0.612 | 0.616 | 0.695 | 0.686 |
| RLM after trim, worst of five seeds (>= 0.95) | 0.9881 | 0.9878 | 0.9939 | 0.9819 | 0.9744 |
| output impedance, every level and side, five seeds, ohm (45..55) | 49.76..51.37 | 48.50..53.48 | 47.46..51.80 | 49.45..49.68 | 48.75..50.27 |
| post-cursor range / largest step, dB (>= 7 / <= 1) | 8.86 / 0.82 | 8.93 / 0.83 | 8.85 / 0.82 | 8.80 / 0.81 | 8.87 / 0.82 |
| pre-cursor range / largest step, dB (>= 3 / <= 1) | 3.81 / 0.47 | 3.83 / 0.47 | 3.80 / 0.47 | 3.79 / 0.46 | 3.81 / 0.47 |
| differential return loss to 8 GHz, dB (>= 8) | 12.68 | 11.67 | 11.86 | 13.39 | 13.16 |
| level trim reach, least of inner and outer, % of a level step (>= 8) | 10.77 | 10.29 | 10.90 | 10.20 | 11.24 |
| comparator: wrong decisions on 1 mV at 0.10 and 0.62 V, 65 mV apart (0) | 0 / 36 | 0 / 36 | 0 / 36 | 0 / 36 | 0 / 36 |
| 2:1 stage, least sample-to-edge margin, both ends of the d2g window, ps (>= 40) | 68.8 | 54.4 | 47.7 | 81.8 | 78.2 |
| lane CPU seconds a simulated bit | 1.46 | 1.38 | 1.37 | 1.51 | 1.40 |

The rows from the driver bench are the worst over the five named mismatch seeds (`mc1`..`mc5`,
threshold shifts of 15 mV / sqrt(m)); its FFE and return-loss figures are at the first seed's codes
without mismatch. The logic bench ran 33 cases with no failure and no unknown output bit after reset.

- Energy by block at tt (each group on its own supply in the lane deck): output stage 0.2231,
  pre-drivers and trim front ends 0.0982, muxes 0.0112, clock buffers 0.0054, divider and 2:1 stages
  0.0045 pJ/bit, 0.3424 in all, and 0.0106 for the calibration path's bench loads on the pads.
- Link budget (doc/link_budget.md, model and block benches against the lane): budget eye 55.16 mV
  against the lane's 58.98 mV at tt, and 43.83 against 53.31 mV at ss_hot; the data-dependent delay of
  ser21 and mux4 takes 0.042 UI at ss_hot against the budget's 0.05 UI.
- Wires doubled (doc/wire_study.md, own calibration, the CI run of commit 2fc1f3c): smallest eye 54.11 mV (ss_cold) and 52.40 mV
  (ss_hot), energy +0.020 pJ/bit, return loss -0.17 dB at most, impedance 46.83..53.35 ohm.
- Crossed corners (doc/corners.md, by hand on every block's shortest bench at seven crossings): every
  sign-off row and first-cut constraint met.

The logic, routed on ASAP7 by the kit's stock OpenROAD flow and timed by OpenSTA one Liberty corner a
session (the `flow` bench, extracted, same run):

| figure (limit) | slow (SS, 0.63 V, 100 C) | fast (FF, 0.77 V, 0 C) |
|---|---|---|
| worst setup slack, 5 % derate, ns (>= 0) | -0.0057 | 0.0546 |
| worst hold slack, 5 % derate, ns (>= 0) | 0.0321 | 0.0152 |
| d2g arrival after the ck2g rise R at its port, ps (window R - 60 to R + 140) | 97.4 to 135.7 | 55.2 to 75.4 |

Derate as applied 5.00 %, 0 detailed-route violations, 10319 standard cells in 1500 um^2
(59 % of the core), 10.2 mW at the typical corner (OpenSTA's estimate with every input, the register port too, toggling at
random once a `ck1g` cycle). The routed layout is doc/plots/logic_layout.png (`make flow-plot`).

![routed logic](doc/plots/logic_layout.png)

Not met, each on signoff/pending with its attempts under doc/attempts/: the setup slack of the d2g
outputs at the cells' slow corner, -5.7 ps, where the latest line reaches its pin 135.7 ps after R,
inside the serialiser's R + 140 ps but not with the 10 ps uncertainty on top; the found pull-up code
two codes from the replica's crossing for one seed at ss_cold; and the ISI share of the architecture's
timing budget, which is out of reach on this channel with PAM4.

The release run (`signoff run signoff/pam4tx.toml --release`, by hand, the run above) ended with
`SIGNOFF FAIL pam4tx (not signed off)`, failed: spec and faults. Its spec check passed 34 of 36 items,
and the two that failed were `setup_slack_slow` (on signoff/pending) and the pending list's own row for
`d2g_window_late`, under which nothing failed any more (removed since). Its faults check caught three of
the four planted faults. The fourth, the release-only layout fault, gave no value: its rerun of the flow
shared the machine with a CI run started by hand at the same time and passed the bench's time-out of
45 minutes in detailed routing (90 minutes since). Run again by hand on a copy of commit ba36d9e with the patch applied (the `flow` bench alone on the machine, 8 threads, 31 minutes), the fault is caught: the latest d2g line reached its pin 378.3 ps after R at the slow corner against R + 140 ps, so `d2g_window_late` fails, and the hold slack at the fast corner was -51.8 ps, while the slow corner's setup slack read +1.7 ps against the wrong edge. The rows still open,
each with three recorded attempts and its best figure: `setup_slack_slow` (-5.7 ps), `r4-found-code`
(37 against 39 for seed mc4 at ss_cold) and `budget-isi-width` (0.613 and 0.636 UI against 0.40 UI).
None of them carries `out_of_reach` in the locked file, so no release can be cut while they stand.

## Use

Tools the project needs: ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Tcl, GNU make,
Icarus Verilog and Yosys (with `read_slang`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`
(platform asap7) and, for the layout plot only, KLayout's Python module (`$PYTHON_EXE`), Python 3.11 with the packages that `make setup`
installs (NumPy, SciPy, scikit-rf, Matplotlib, pytest, cocotb), and `signoff`, the project's sign-off
command (installed on the machine). Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; `SIGNOFF OPEN` means that everything that failed is on signoff/pending, and is not a sign-off.

```
make setup && make lane      # install the Python packages, then the lane at typical: calibration, PRBS, eye PNG
make test                    # the tests: pytest, the serialiser's and driver's block benches, synthesis of the RTL
```

Other targets: `make model-bench CORNER=ss_hot` (the model bench), `make driver-bench CORNER=ss_cold`,
`make comparator`, `make logic-bench`, `make logic-trace`, `make channel`, `make timing CORNER=ss_hot`,
`make curves-cases` (the logic bench's committed curves), `make blocks`, `make signoff`,
`make link-budget`, `make crossed JOBS=3` (the crossed corners, by hand), `make flow` (the logic through
the stock flow into build/flow/run, about 20 minutes on 8 threads), `make flow-sta` (its timing) and
`make flow-plot`, and, from a sign-off run in
`SIGNOFF_RUN`, `make datasheet-table`, `make wire-study` and `make datasheet-plots`. CI is `.ci/run`; it prints signoff/pending
and its own time.

## Layout of the repository

- `circuits/` one leaf block a file; `circuits/top/` the wiring above them (driver and lane netlisters in
  Tcl, the serialiser wiring); `circuits/wires.md` the floorplan and wire loads.
- `rtl/` the logic in SystemVerilog, one module a file; `flow/` its configuration, constraints and
  scripts for the kit's stock OpenROAD flow.
- `benches/` command benches (`lane`, `driver`, `comparator`, `logic`, `timing`, `channel`, `flow`) and block
  benches under `benches/blocks/`; `pam4tx/` the measurements, stimulus and calibration driver
  (Python); `model/` the channel model, the link model and the calibration plant (NumPy, scikit-rf).
- `tests/` pytest, the logic's cocotb cases, committed curves under `tests/cases/` (generated by
  `make curves-cases`) and the planted faults under `tests/faults/`.
- `signoff/` the locked limits (copied unchanged), the configuration and the pending list.
- `doc/` the datasheet, the blocks (data path, calibration path, comparator and selector, ladder and
  replica, logic, model), the link budget, the wire-load study, the corners and crossings,
  conventions, the design review table, design failures, the attempts on open rows (`doc/attempts/`)
  and plots.
- `scripts/` the serialiser's netlister and the generators of the datasheet's tables and wire-study
  plot.
