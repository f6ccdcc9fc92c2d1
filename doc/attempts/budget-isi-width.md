# budget-isi-width: the ISI share of the smallest eye's width

The architecture's timing budget (Budgets) gives ISI 0.40 UI of the smallest eye's width. The Link
budget takes its ISI line as 1 less the width of the model's lane-condition eye and finds 0.617 UI at tt
and 0.636 UI at ss_hot, both on the upper eye, at the codes of the lanes of the CI run of 2fc1f3c and
the lane's FFE setting (pre 1, post 15 units). The lane's own smallest width is 0.350 UI at tt, 0.347 UI
at ss_cold and 0.345 UI at ss_hot, which meets the specification's 0.25 UI. Three attempts were made
with the model to bring the ISI line to 0.40 UI or below. None reaches it, and the third shows that no
transmitter FFE can on this channel with PAM4 levels. The share is out of reach.

## Attempts

| # | what was tried | tt ISI (UI) | ss_hot ISI (UI) | smallest height tt / ss_hot (mV) | result |
|---|---|---|---|---|---|
| - | as built: FFE for the largest smallest eye, pre 1 post 15 | 0.617 | 0.636 | 61.38 / 54.15 | the pending row |
| 1 | FFE for the widest smallest eye over the driver's range (pre 0 to 10, post 0 to 18 units) | 0.580 (pre 2 post 18) | 0.599 (pre 3 post 17) | 24.90 / 25.83 | not met, and more than half the height lost |
| 2 | the width read in five other ways at the lane's setting | 0.541 at best | 0.555 at best | unchanged | not met, and the reading in use is the locked row's |
| 3 | the channel's limit: matched terminations and any T-spaced FFE | 0.518 (9 free taps) | 0.538 (9 free taps) | 30.8 / 30.2 | out of reach for every transmitter FFE found |

The best figure is 0.518 UI at tt and 0.538 UI at ss_hot (model, matched terminations, nine free taps,
beyond the driver's hardware). Within the driver's range and with its real terminations the best is
0.580 and 0.599 UI, at a height of 25 mV. No transistor lane was run, because no attempt came within
0.1 UI of the share. No change is proposed.

## Runs

Every run was made by hand on 2026-12-21 in build/isi_width, at most two at a time, one ngspice thread
each. The project's code was exported from git HEAD 44f3ed9 into build/isi_width/head, so that edits
elsewhere in the tree did not enter. Every file these runs use is the same at 2fc1f3c. The model is
built as the Link budget builds it: the driver's step at the codes of the lane run of the CI run of
2fc1f3c (build/signoff/pam4tx/spec/lane), with the calibration path on the pads, the source at rest
before the stream, and 127 PRBS7 symbols measured by the lane's own eye measurement. At tt and ss_hot it
repeats the Link budget's smallest eyes exactly (61.38 mV and 0.383 UI, 54.15 mV and 0.364 UI), and at
ss_cold the lane run's own model (57.05 mV and 0.373 UI).

| script | what | kind | folder | CPU (s) |
|---|---|---|---|---|
| step.py, tt, ss_cold, ss_hot | driver step bench at the lane's codes | schematic | build/isi_width/{tt,ss_cold,ss_hot}/step | 40, 39, 46 |
| scan_ffe.py | attempt 1, pattern eyes at the 209 settings, three corners | model | build/isi_width/a | 4 |
| plot_a.py | attempt 1, figure and 1e-12 estimates | model | build/isi_width/a | 34 |
| defs.py | attempt 2, widths read in four ways, model and lane | model, schematic (lane read, not run) | build/isi_width/b | 2 |
| defs.py --stat, tt, ss_hot | attempt 2, widths of the 1e-12 estimate | model | build/isi_width/b | 84, 81 |
| plot_b.py | attempt 2, figure | model, schematic | build/isi_width/b | 5 |
| channel_limit.py, tt, ss_hot | attempt 3, matched terminations and references | model | build/isi_width/c | 35, 24 |
| limit_search.py, tt, ss_hot | attempt 3, 3-tap grid and 9-tap differential evolution (seed 1) | model | build/isi_width/c | 318, 309 |
| edges.py, spectra.py, loss.py, plot_c.py | attempt 3, references and figure | model | build/isi_width/c | 14 |

limit_search.py was run three times at ss_hot and twice at tt, the last time to print the heights with
the taps scaled to the driver's 56 units. Every run gave the same taps and widths.

## Attempt 1: FFE chosen for width

The model's pattern eye was measured at each of the 209 settings at tt, ss_cold and ss_hot
(a/scan_<corner>.txt). The table gives the setting each rule picks.

| corner | chosen for | setting | smallest height (mV) | smallest width (UI) | ISI (UI) | 1e-12 estimate (mV) |
|---|---|---|---|---|---|---|
| tt | height (as built) | pre 1 post 15 | 61.38 | 0.383 | 0.617 | 31.72 |
| tt | width | pre 2 post 18 | 24.90 | 0.420 | 0.580 | 3.10 |
| ss_cold | height (as built) | pre 1 post 15 | 57.05 | 0.373 | 0.627 | 27.83 |
| ss_cold | width | pre 2 post 18 | 24.79 | 0.409 | 0.591 | 3.39 |
| ss_hot | height (as built) | pre 1 post 15 | 54.15 | 0.364 | 0.636 | 28.89 |
| ss_hot | width | pre 3 post 17 | 25.83 | 0.401 | 0.599 | 1.59 |
| ss_hot | height times width | pre 1 post 16 | 53.86 | 0.379 | 0.621 | 25.85 |

At tt and ss_cold the product of height and width picks pre 1, post 15 again. No setting gives 0.40 UI
or less at any of the three corners. The widest settings sit at or next to the top of the post tap and
over-equalise, so they give up more than half the height, and their 1e-12 estimates (1.6 to 3.4 mV) fall
below the stretch row's 10 mV. Kept to 40 mV of height, the widest setting is pre 2, post 16 at every
corner, with 0.595, 0.604 and 0.612 UI of ISI at tt, ss_cold and ss_hot. The choice of FFE moves the
width by 0.037 UI at most, where 0.22 to 0.24 UI is missing.

Figure: build/isi_width/a/ffe_width_height.png (model, smallest height against the ISI line for every
setting, tt, ss_cold and ss_hot, codes of the lanes of the CI run of 2fc1f3c).

## Attempt 2: how the width is read

The model's width is read exactly as the lane's. The slicer instant is the centre of the middle eye's open
range and serves all three eyes. Each eye's threshold is the mean of its two level means at that
instant, and its width is the range of phases around the instant over which every sample of its upper
level lies above the threshold and every sample of its lower level below it. The smallest of the three
is taken. This is the locked row's "width at its centre threshold", and the Link budget's ISI line and
the lane's figure read it the same way, so model and lane compare like for like. The table gives five
other readings at the lane's setting (defs.py). The lane's columns are read from the far-end waveform of
the CI run of 2fc1f3c.

| reading of the smallest eye's width (UI) | model tt | model ss_hot | lane tt | lane ss_hot |
|---|---|---|---|---|
| as built, threshold at the level-mean midpoint | 0.383 | 0.364 | 0.350 | 0.345 |
| threshold at the eye's vertical centre at the slicer instant | 0.387 | 0.383 | 0.363 | 0.372 |
| each eye at its widest threshold | 0.459 | 0.445 | 0.405 | 0.388 |
| twice the shorter side about the shared slicer instant | 0.344 | 0.337 | 0.306 | 0.284 |
| every pattern of all cursors at 1e-12, no noise, no jitter | 0.336 | 0.311 | | |
| 1e-12 with 1 mV rms noise and 0.01 UI rms jitter | 0.264 | 0.239 | | |

The most lenient reading, each eye at its widest threshold, still leaves 0.541 UI of ISI at tt and
0.555 UI at ss_hot. The statistical readings close the eye further, so the 127-symbol pattern eye is
already the lenient side.

Two properties of the reading were found, neither of which changes the row. The outer eyes are widest
with their thresholds 8.5 to 10.1 mV nearer the middle of the constellation than the level-mean
midpoint (4.9 to 8.1 mV in the lane). A full-swing transition reaches an outer threshold late when it
arrives at the outer level and leaves it early when it departs, and a threshold nearer the middle
shortens both. Using that threshold would need a reading other than the locked one. The outer eyes'
open ranges are also centred 0.014 to 0.030 UI after the shared slicer instant, so the lane's upper eye
at ss_hot keeps only 0.142 UI on its early side. Jitter of the sampling instant closes such an eye from
its shorter side first, so a width budget read on the eye as built overstates its margin by twice the
offset (0.061 UI for that eye). The specification places the slicers at the eye centre, and the lane
bench uses the middle eye's centre for all three.

Figure: build/isi_width/b/width_threshold.png (model and lane, each eye's width against its threshold,
tt and ss_hot, FFE pre 1 post 15, CI run of 2fc1f3c).

## Attempt 3: the channel's limit

The same source was taken through the channel with matched terminations (the driver at the network's
50 ohm, no pad capacitance at either end, the Link budget's reference for residual ISI), and with tap
weights beyond the driver's range (channel_limit.py, limit_search.py). Three free taps were searched
on a grid of 0.01 of the main tap, and nine taps (-2 to +6 UI) by differential evolution with seed 1,
polished by a simplex search. Width does not depend on the scale of the taps, so their sum is not
limited there. Two references without a channel are given, and the smallest eye's width is the lane's
reading throughout.

| case | tt width (ISI), UI | ss_hot width (ISI), UI |
|---|---|---|
| real terminations, the lane's FFE, pre 1 post 15 | 0.383 (0.617) | 0.364 (0.636) |
| real terminations, widest setting of the range | 0.420 (0.580) | 0.401 (0.599) |
| real terminations, any 3-tap weights | 0.420 (0.580) | 0.402 (0.598) |
| matched terminations, widest setting of the range (pre 2 post 18) | 0.446 (0.554) | 0.424 (0.576) |
| matched terminations, any 3-tap weights | 0.446 (0.554) | 0.424 (0.576) |
| real terminations, 9 free taps | 0.462 (0.538) | 0.442 (0.558) |
| matched terminations, 9 free taps | 0.482 (0.518) | 0.462 (0.538) |
| raised-cosine pulse of roll-off 1, no ISI at the symbol centres, no channel | 0.481 (0.519) | 0.482 (0.518) |
| the driver's own source edges into a matched load, no channel | 0.853 (0.147) | 0.744 (0.256) |

Matched terminations gain 0.023 to 0.026 UI. Free weights on three taps add nothing to the driver's
range, and nine free taps add 0.036 to 0.038 UI more, with about 30 mV of height once the taps are
scaled to the driver's 56 units. The best case still leaves 0.518 UI at tt and 0.538 UI at ss_hot.

PAM4 transitions cross each threshold at instants that depend on the levels they join, and that spread
is set by how fast the far end's edge is, not by the ISI at the symbol centres. A pulse with no ISI at
the centres, a raised cosine of roll-off 1 with its spectrum ending at 16 GHz, closes 0.519 UI. An
ISI-free source behind a Gaussian filter needs a 20-80 % step of 22 ps (0.35 UI) or less to keep 0.60 UI
(edges.py gives 0.636, 0.604 and 0.561 UI at 20, 22 and 25 ps). The model's far-end step at tt takes
194 ps from 20 to 80 % without FFE and 39 ps with pre 1 post 15. A T-spaced FFE cannot speed the far end
beyond what the channel passes above the Nyquist frequency. Its response repeats every 16 GHz and has
the same magnitude at f and at 16 GHz less f, so the ratio of the far-end pulse's spectrum at 12 GHz to
that at 4 GHz is the channel's and driver's whatever the taps are. That ratio is -17.9 dB at tt and
-18.9 dB at ss_hot (-17.3 dB with matched terminations), the same with and without FFE (spectra.py).
The 22 ps Gaussian edge has -13.3 dB there, the raised cosine -15.3 dB. The cable alone loses 13.4 dB at
12 GHz and 6.3 dB at 4 GHz (loss.py). The ratio alone does not bound the width, but together with the
searches it shows that 0.60 UI needs more of the spectrum above 8 GHz than this cable passes, and no
transmitter FFE restores it.

Figure: build/isi_width/c/channel_limit.png (model, ISI line of the smallest eye for each case, tt and
ss_hot, codes of the lanes of the CI run of 2fc1f3c). This is the record's best figure.

## Outcome

The ISI share of 0.40 UI is out of reach for a transmitter of this kind on the 10 dB channel. The
driver's FFE range already holds the widest three-tap setting, and even nine free taps with matched
terminations leave 0.52 to 0.54 UI. The share would fit an ISI-free far end with edges of about 22 ps,
which the cable does not pass. The locked width row is a different figure and holds, at 0.345 UI at
ss_hot and 0.347 UI at ss_cold in the lane. The FFE choice stays with the largest smallest eye, because
every setting that gains width loses height. The share itself is the architecture's. With ISI at the
reachable 0.62 to 0.64 UI and its other two shares at their limits (0.03 and 0.05 UI), the sum leaves
0.28 to 0.30 UI against the 0.25 UI limit.

## Resolved: the revised width budget

The architecture's revised Budgets (design review R17 and R21) give the width's terms fixed in time in
ps (quarter-phase skew 0.6, clkbuf duty-cycle distortion 1.7, ser21 data-dependent delay 1.0, mux4
data-dependent delay 1.7, start-up through the cable's tail 1.25, 6.25 ps in all) and let ISI take the
rest, at most 0.65 UI at 16 GBd. The link budget books them so (benches/budget.py, `make link-budget`,
by hand on 2026-12-22 against the lanes of the CI run of commit b6eee53): at tt, ss_cold and ss_hot the
fixed terms add up to 2.60, 2.88 and 2.88 ps, ISI at the model's FFE closes 0.630, 0.638 and 0.630 UI,
and the budget's smallest eye width, 0.329, 0.316 and 0.324 UI, is narrower than the lane's 0.349, 0.346
and 0.369 UI. Every share holds and the budget adds up at all three corners (Link budget, Width at
every corner).
