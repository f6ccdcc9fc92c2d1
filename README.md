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
                 ^   |  zpu, zpd, trim, ffe [ mux4 x6 ] pre/main/post x MSB/LSB @16 GBd
                 |   +-------------------+       v
                 |                       +->[ ffe_decode, predrv + sst_unit x56, sst_trim ]--[ pad ]--> channel --> far end
                 |                                                                             |  P, N
          cmp_out|   ckcal, swap     ladder_code      cal_sel              +-------------------+
                 |      |                 |              |                 v
            [ comparator ]<-- vref --[ refladder ]   [ selector ]<-- node A, node B --[ replica ]--R_ext
                 ^                                        |
                 +------------------- cin ----------------+
```

The blocks and their ports: doc/blocks.md (data path), doc/calibration.md and doc/comparator.md
(calibration path), doc/logic.md (logic and registers).

## Results

Figures from the schematic (transistors, ngspice 45, ASAP7 BSIM-CMG with the junction areas of every
device, ideal resistors and capacitors scaled by the corner, 0.15 fF on every local net and estimated
wire loads; nothing is extracted) or from the model, as marked, made by the CI of commit 58458e3
(`.ci/run` on a clean clone with an empty HOME and nothing else on the machine, 2026-12-23): 92 min
21 s on 8 cores (the tests 96 s, the sign-off's rows 4799 s and its three planted faults 640 s), ending
in `SIGNOFF PASS` with 41 of the 41 spec items and 3 of 3 planted faults passed. That run is past the 60
minutes CI is allowed (signoff/pending, `ci-time`); the last signed-off release is that of commit
5e88bc3. Each bench at each corner runs its own calibration: it
measures the calibration path's curves on transistors (the driver bench with the comparator's offset on
the reference ladder itself), runs the RTL sequencer in Icarus against the model built from them, and
applies the codes found. Each lane run compares 127 PRBS7 symbols (254 bits) at the far end, out of
478-480 bits sent in 16.96 ns of simulated time: a count of bits, not an error rate. The transient has
neither noise nor jitter. The datasheet (doc/datasheet.md) gives minimum, typical and maximum over the
corners and seeds, and the margin of every binding row.

| figure (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| codes found by the logic, zpu/zpd, trim inner/outer (lane) | 27/27, 0/0 | 39/38, 0/0 | 42/40, 0/0 | 15/15, 0/2 | 16/16, 0/0 |
| symbol errors / symbols compared (0 / >= 127), schematic | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 |
| smallest far-end eye height, mV (>= 20 at ss), schematic | 58.66 | 51.87 | 53.33 | 63.58 | 59.62 |
| smallest far-end eye width, UI (>= 0.25 at ss), schematic | 0.349 | 0.347 | 0.368 | 0.353 | 0.351 |
| energy retimer to pad, pJ/bit (<= 0.5 at tt), schematic | 0.3291 | 0.2858 | 0.2825 | 0.3671 | 0.3351 |
| model against lane, smallest eye, % (<= 20) | 1.60 | 4.09 | 0.60 | 3.06 | 3.25 |
| model's lane-condition eye at its FFE, mV (>= 30 at ss_hot) | 59.60 | 53.99 | 53.65 | 65.52 | 61.55 |
| model, 1e-12 eye at 10 dB, estimate, mV (stretch, >= 10) | 31.67 | 23.69 | 25.37 | 33.98 | 28.87 |
| model, 1e-12 eye at 14 dB, estimate, mV (stretch, >= 0) | 12.98 | 10.95 | 9.38 | 14.76 | 14.09 |
| DC swing, FFE off, worst of five seeds, Vppd (>= 0.40 at ss) | 0.6539 | 0.6188 | 0.6170 | 0.6953 | 0.6876 |
| RLM before / after trim, worst of five seeds (after >= 0.95) | 0.9981 / 0.9972 | 0.9975 / 0.9975 | 0.9976 / 0.9975 | 0.9926 / 0.9968 | 0.9957 / 0.9957 |
| least RLM change by trim, five seeds (>= -0.005) | -0.0010 | -0.0001 | -0.0001 | 0.0042 | -0.0000 |
| found code's largest distance from the replica's crossing, five seeds (<= 1) | 1 | 1 | 1 | 1 | 1 |
| output impedance, every level and side, five seeds, ohm (45..55) | 49.63..50.32 | 50.39..51.05 | 50.03..50.96 | 49.46..50.13 | 49.14..50.26 |
| post-cursor range / largest step, dB (>= 7 / <= 1) | 8.931 / 0.827 | 8.930 / 0.827 | 8.925 / 0.827 | 8.870 / 0.818 | 8.933 / 0.828 |
| pre-cursor range / largest step, dB (>= 3 / <= 1) | 3.830 / 0.469 | 3.829 / 0.469 | 3.826 / 0.469 | 3.812 / 0.466 | 3.831 / 0.469 |
| differential return loss to 8 GHz, dB (>= 8) | 11.54 | 11.25 | 11.49 | 11.54 | 11.47 |
| level trim reach, least of inner and outer, % of a level step (>= 8) | 10.76 | 10.35 | 11.00 | 10.20 | 11.26 |
| comparator: wrong decisions on 1 mV at 0.10 and 0.62 V, 65 mV apart (0) | 0 / 36 | 0 / 36 | 0 / 36 | 0 / 36 | 0 / 36 |
| 2:1 stage, least sample-to-edge margin, both ends of the d2g window, ps (>= 40) | 52.0 | 51.3 | 44.0 | 50.2 | 50.1 |
| mux4 delay spread over the slots, ps | 0.4 | 0.6 | 0.8 | 0.3 | 0.4 |
| lane CPU seconds a simulated bit | 1.31 | 1.21 | 1.27 | 1.51 | 1.30 |

The rows from the driver bench are the worst over the five named mismatch seeds (`mc1`..`mc5`,
threshold shifts of 15 mV / sqrt(m)); its FFE and return-loss figures are at the first seed's codes
without mismatch. The comparator row counts its wrong decisions of 36 at each corner. The logic bench
ran 55 cases with no failure but its one listed miss (`trim_outer_1p3`, below) and no unknown output
bit after reset. The lane's CPU seconds a bit are
those of its transient runs over the bits it simulates, eight benches at once on the 8 cores; the lane
deck runs at a 2.4 ps maximum step, which keeps its level means within 0.5 mV and its far-end crossings
within 0.5 ps of a reference deck at ngspice's default tolerances and 0.5 ps (`make lane-reference`,
doc/attempts/lane-cpu-per-bit.md).

- Energy by block at tt (each group on its own supply in the lane deck, the far end's centre held at
  vdd/2 by the receiver's termination supply so that the window sees a running link): output stage
  0.1604 (of which the ideal SST's static current 0.1109, the trim legs' 0.0054, the FFE's 0.0156 and
  switching 0.0286), pre-drivers and trim front ends 0.1297, muxes 0.0141, divider and 2:1 stages
  0.0074, clock buffers 0.0068 pJ/bit, 0.3185 in all, and 0.0106 for the calibration path's bench loads
  on the pads. The pads' common mode stays within 337.5 to 349.0 mV, 0.45 mV drift over the window
  (Blocks of the data path, energy of a running link).
- Wires doubled (the same run, own calibration): smallest eye 52.53 mV (ss_cold) and 50.02 mV (ss_hot),
  width 0.361 and 0.351 UI, energy 0.3036 and 0.3002 pJ/bit; the driver at tt, ss_hot and ff_cold kept
  RLM 0.9926 or more before and 0.9968 or more after trim, impedance 49.46..50.96 ohm and return loss
  11.34 dB or more (doc/wire_study.md, from the same run).
- Link budget (doc/link_budget.md, by hand against the lanes of the release run of commit 5e88bc3,
  at tt, ss_cold and ss_hot; not made again from this run): the budget's smallest eye is 2.60 mV or more below the lane's, the width's terms fixed in time
  add up to 2.60 to 2.88 ps against 6.25 ps, ISI at the model's FFE closes 0.630 to 0.638 UI against
  0.65 UI, and the budget's smallest eye width (0.316 UI at worst) is narrower
  than the lane's at every corner. The crossed corners (doc/corners.md) were not run again with the
  junction areas; their figures are from before them (their runs are named there).

The logic, routed on ASAP7 by the kit's stock OpenROAD flow and timed by OpenSTA one Liberty corner a
session (the `flow` bench, extracted, same run):

| figure (limit) | slow (SS, 0.63 V, 100 C) | fast (FF, 0.77 V, 0 C) |
|---|---|---|
| worst setup slack, 5 % derate, ns (>= 0) | 0.0021 | 0.1444 |
| worst hold slack, 5 % derate, ns (>= 0) | 0.0313 | 0.0074 |
| d2g arrival after the launching ck2g fall F at its port, ps (window F + 60 to F + 400) | 128.1 to 191.0 | 72.4 to 100.6 |

Derate as applied 5.00 %, 0 detailed-route violations, no setup or hold violation, 20040 standard
cells in 2835 um^2 (59 % of the core), 21.5 mW at the typical corner (OpenSTA's estimate with every
input, the register port too, toggling at random once a `ck1g` cycle). The logic launches d2g on the
`ck2g` fall F, one cycle before the serialiser captures it, and the lines land inside the window
F + 60 to F + 400 ps at both corners. The flow took 10216 CPU-s (4719 in the release run, with 16520
cells). The routed layout of that run is doc/plots/logic_layout.png (`make run-plots`).

![routed logic](doc/plots/logic_layout.png)

## The level trim, before and after LEVELS' repeats

Before, the sequencer measured the outer error on levels that LEVELS read four times (inner pads) and
once (outer pads) and held the outer code at 0 within three codes, so the trim never moved where the
levels needed it. Now LEVELS measures each inner pad 16 times and each outer pad twice, every repeat
after a pad's first one a cross pair whose two swapped searches decide at one common mode (so the
comparator's offset slope drops out), the outer code is held only within one code, and the inner code
moves only once the outer one is at its rail (doc/logic.md, Levels and trims; attempts record
trim-never-worsens). Driver bench, five mismatch seeds a corner, schematic:

| corner | codes (inner, outer), before | least RLM untrimmed / trimmed, before | codes (inner, outer) by seed, CI of commit 58458e3 | least RLM untrimmed / trimmed, CI of 58458e3 | `trim_shortfall` (<= 0.005) |
|---|---|---|---|---|---|
| tt | lane (0, 0) | 0.9981 / 0.9981 | (0, 0) (0, 0) (0, 0) (0, 1) (0, 0) | 0.9981 / 0.9972 | 0.0011 |
| ss_cold | lane (0, 0) | 0.9975 / 0.9975 | (0, 0) at every seed | 0.9975 / 0.9975 | 0.0007 |
| ss_hot | lane (0, 0) | 0.9976 / 0.9975 | (0, 0) at every seed | 0.9976 / 0.9975 | 0.0003 |
| ff_cold | lane (0, 0); driver `mc5` (-1, 0) in the CI of 04968fb | 0.9926 / 0.9926 | (0, 1) (0, 1) (0, 2) (0, 2) (0, 2) | 0.9926 / 0.9968 | 0.0020 |
| ff_hot | lane (0, 0) | 0.9957 / 0.9957 | (0, 0) at every seed | 0.9957 / 0.9957 | 0.0040 |

"Before" is the release run of commit 5e88bc3 (this README at that commit: the lane's codes, 0/0 at
every corner, and the worst RLM over the seeds); its driver folders are not kept, so its codes by seed
are not known here; in the CI run of commit 04968fb (the same sequencer) 24 of the 25 driver runs
ended at (0, 0), ff_cold `mc5` at (-1, 0). With the LSB sub-legs' resistors 2 % high and
2 % low at tt (first seed) the trim finds outer +6 and -6 and lifts RLM from 0.9753 to 0.9975 and from
0.9783 to 0.9948 (same run); at ss_hot and ff_cold `make driver-lsb` finds +5/-5 and +7/-5 with RLM
0.9973 or more (by hand, Blocks of the data path, Trim on transistors).

The calibration's decisions and time (logic bench, RTL on the model built from each corner's committed
curves, noise seed 1, `ckcal_half` 4, a `ckcal` period of 8 ns): before, 4930 to 5059 decisions in 6158
to 6305 `ckcal` cycles, 49.3 to 50.4 us (release run of commit 5e88bc3); now 9095 to 9286 decisions in
11418 to 11608 cycles, 91.3 to 92.9 us at the five corners (CI of commit 58458e3), 1.84 times as long.
In the driver bench of the same run the calibrations took 9066 to 9416 decisions. Every calibration of
the run ended READY within its time-outs; at `nvote` 15 and the fastest `ckcal` LEVELS takes 16256 of
its 21504 cycles.

Every locked row and every project row was met in the CI run, and each planted fault of a CI run was
caught: the logic's offset sign (10 failed tests), the pre-driver's one-fin MSB buffer (model eye 8 mV
at ss_hot) and ser21's group 2 on ck2g (28.6 ps of margin at ff_cold); the two layout faults run only
at a release. Still on signoff/pending, none of them a row of the 16 GBd specification: the 25 GBd mode
(not built yet); the lane and model benches' calibration with the comparator's offset on the ladder's
stand-in; the logic case `trim_outer_1p3`, a listed miss of the logic bench (a level error of 1.3 outer
codes under the one-code hold stays untrimmed in two of its three noise seeds, 0.0051 short of the
0.005 allowed) and the hold rule of design review R38 on six of 25 curves; and CI's time, 92 min 21 s,
past the 60 minutes allowed: the flow took 10216 CPU-s against 4719 with the larger sequencer, the
driver runs 1733 to 2024 CPU-s against 1092 to 1256 and the lane 1.21 to 1.51 CPU-s a bit against 0.74
to 0.85 in the runs before (doc/failures.md, CI time).

## Use

Tools the project needs: ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Tcl, GNU make,
Icarus Verilog and Yosys (with `read_slang`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`
(platform asap7) and, for the layout plot only, KLayout's Python module (`$PYTHON_EXE`), Python 3.11 with the packages that `make setup`
installs (NumPy, SciPy, scikit-rf, Matplotlib, pytest, cocotb), and `signoff`, the project's sign-off
command (installed on the machine). Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off, and a release only by that line from `signoff run signoff/pam4tx.toml --release`; `SIGNOFF OPEN`
means that everything that failed is on signoff/pending, and is not a sign-off.

```
make setup && make lane      # install the Python packages, then the lane at typical: calibration, PRBS, eye PNG
make test                    # the tests: pytest, the serialiser's and driver's block benches, synthesis of the RTL
```

`make lane` takes about 16 minutes of one core at typical (15 min 30 s and 18 min in two runs by hand
at commits 362a72c and 782363f, with other benches running on the machine). Its figures go to stdout as
`name = value` lines and its files to build/lane/<corner>/, nothing outside build/. While it runs it
reports each phase on stderr with the elapsed time: the block curves with each deck as it is done, the
RTL calibration, the model, the clock and flight runs, and the lane's transient as simulated time
against its stop time in steps of 5 %. A bench run by signoff prints no progress.

Other targets: `make model-bench CORNER=ss_hot` (the model bench), `make driver-bench CORNER=ss_cold`,
`make comparator`, `make logic-bench`, `make logic-trace`, `make channel`, `make timing CORNER=ss_hot`,
`make curves-cases` (the logic bench's committed curves), `make blocks`, `make signoff`,
`make link-budget`, `make crossed JOBS=3` (the crossed corners, by hand), `make flow` (the logic through
the stock flow into build/flow/run, about 20 minutes on 8 threads), `make flow-sta` (its timing) and
`make flow-plot`, and, from a sign-off run in
`SIGNOFF_RUN`, `make datasheet-table`, `make results-table`, `make margin-table`, `make trim-table`,
`make wire-study` and `make run-plots` (every plot of doc/plots from that run, titled with `RUN_NAME`). CI is `.ci/run`; after the sign-off it
lists every bench run of it, spec rows and planted faults, by CPU time with the sums
(`python3 -m pam4tx.runcost build/signoff/pam4tx`), then prints signoff/pending and its own time. The
CPU time is the figure each bench prints (`cpu_seconds`, or `cpu_s` and `flow_cpu_s` for the logic,
comparator and flow benches), and the wall time runs from the run folder's command.log.cmd to the last
write of its command.log. A run folder without its log or figure fails CI.

## Layout of the repository

- `circuits/` one leaf block a file; `circuits/top/` the wiring above them (driver and lane netlisters in
  Tcl, the serialiser wiring); `circuits/wires.md` the floorplan and wire loads.
- `rtl/` the logic in SystemVerilog, one module a file; `flow/` its configuration, constraints and
  scripts for the kit's stock OpenROAD flow.
- `benches/` command benches (`lane`, `driver`, `comparator`, `logic`, `timing`, `channel`, `flow`) and block
  benches under `benches/blocks/`; `pam4tx/` the measurements, stimulus and calibration driver,
  the bench's progress report and the reader of a sign-off's run costs (Python); `model/` the channel model, the link model and the calibration plant (NumPy, scikit-rf).
- `tests/` pytest, the logic's cocotb cases, committed curves under `tests/cases/` (generated by
  `make curves-cases`) and the planted faults under `tests/faults/`.
- `signoff/` the locked limits (copied unchanged), the configuration and the pending list.
- `doc/` the datasheet, the blocks (data path, calibration path, comparator and selector, ladder and
  replica, logic, model), the link budget, the wire-load study, the corners and crossings,
  conventions, the design review table, design failures, the attempts on open rows (`doc/attempts/`)
  and plots.
- `scripts/` the serialiser's netlister and the generators of the datasheet's tables and wire-study
  plot.
