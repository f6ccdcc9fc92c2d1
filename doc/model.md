# Model

The model gives the lane's far-end eyes from the driver's own step response and the channel's network,
in NumPy with scikit-rf. It is linear: one symbol's far-end response, scaled by the symbol's level and
summed over the stream. It runs no circuit simulator. Its one transistor input is the driver's step
response, measured by `benches/blocks/driver_step.py` at the same corner and codes. The code is split
as the equations are: the driver source and far-end pulse in `model/pulse.py`, the FFE in
`model/ffe.py`, and the eyes in `model/eye.py`.

## Inputs

| input | from | used as |
|---|---|---|
| pad P and pad N voltages of a -3 to +3 and a +3 to -3 step, FFE off | driver step bench, transient | the source's rising and falling edges |
| four static levels of each pad | same transient, each level held 300 ps or more | the source levels l(a) |
| each side's output impedance, pull-up and pull-down | same transient, termination stepped by 20 mV | Z |
| each side's pad-node capacitance | the bench's .ac at -3, at 4 GHz | C |
| the 10 dB and 14 dB channels | model/channel.py, `channel_10db()`, `channel_14db()` | ABCD matrix |
| FFE setting, pre and post units | the caller | tap weights |
| the lane's stream | `pam4tx.prbs.lane_stream` | symbols a_n |

The step bench holds every tap unit on main and the corner's first-cut codes (benches/lane_codes.toml).
Each pad is terminated by 50 ohm to vdd/2 beside the pad's own 150 fF, and the streams enter through a
source, 100 ohm and a bench inverter, as in the driver's other benches. Loads added to the pads later
(the calibration selector's off state) go in the bench's `PAD_LOAD`, so the .ac, and with it the model,
takes them up.

## Driver source

Each side of the driver is taken as a source e(t) behind its output impedance Z, with the pad-node
capacitance C to ground. Stepped into the known load R to v_t, the pad voltage v(t) gives the source
back as e = v + Z (C dv/dt + (v - v_t)/R). Z is the mean of the side's pull-up and pull-down
impedances. The differential source e_P - e_N of the rising step and of the falling step, each scaled
from 0 to 1, are the rising and falling edges. The model's edge is their mean, so that the source is
linear in the symbols. The level unit is one sixth of the static source swing, and each symbol's level
l(a) is its static source level in that unit (exactly -3 and +3 at the outer levels). The midpoint of
the outer levels is a constant offset.

## Far end

The far-end voltage over the source voltage of one side is 1 / (A + B Y_l + Z (C' + D' Y_l)), where
[A B; C D] is the channel's ABCD matrix, C' and D' include the pad's shunt C ahead of it, and
Y_l = 1/50 ohm + j w 150 fF. The far end's 100 ohm with 150 fF per side is 50 ohm and 150 fF per side
for the differential signal. The transfer is applied to one symbol's source pulse, edge(t) - edge(t - UI),
by FFT on 65536 points of UI/64 (64 ns, channel evaluated to 200 GHz). The far-end unit step u(t) is the
sum of the pulses of every later symbol. Its final value is the DC gain (0.493 at the 10 dB channel
with a 50 ohm driver).

## FFE

Of the 56 tap units, k_pre carry the pre tap and k_post the post tap, both inverted by the logic. One
symbol's response is h(t) = w_main p(t) + w_pre p(t + UI) + w_post p(t - UI), with
w_pre = -k_pre/56, w_post = -k_post/56 and w_main = 1 - (k_pre + k_post)/56. The four trim units sit on
main and cancel at the neutral code, so the FFE-off level already holds them. The weights come from the
unit counts, not from a measured de-emphasis. The driver's DC table at tt ("Driver DC table (R2)")
measures every de-emphasis within 0.011 dB of the 20 log10(56 / (56 - 2k)) that these weights give.

## Lane-condition eye

The far end of the lane's own stream is v(t) = v_off + sum_n (l(a_n) - l(a_n-1)) u_h(t - n UI), where
u_h is the FFE's sum of u(t) over its taps. The stream is the lane's: 8 idle symbols (-3), the run-in
word, then PRBS7, of which 127 symbols are compared. The waveform is measured by `pam4tx.eye.measure`,
the lane's own measurement (delay from the known start, slicer at the middle eye's centre, thresholds
at the level means). There is no noise and no jitter. This is the eye that the agreement figure
compares with the transistor lane, `model_eye_error_pct = 100 |model - lane| / lane`. There is no figure
when the lane's eye is not open.

What comes before the stream matters, because the cable's step response has a slow tail (3.7 % of its
final value 60 UI after the peak, 1.8 % after 200 UI). By default the source rests at its midpoint
before the stream. Given the lane's pads, the model repeats the lane's own start-up instead
(`startup_history`): the pads' differential voltage at the centre of every UI before the stream, in
FFE-off level units. Before its first launch the lane's pads sit at the full-swing -3 of FFE off
(every unit, pre and post included, pulling as for -3) from the supply's rise on, 1.37 ns at tt, with
one +3 glitch near 0.3 ns. That level, 2.3 times the de-emphasised idle, lowers the far end by about
5 mV at the first compared symbol and 1.3 mV at the last.

## FFE choice

The FFE setting is the one whose smallest lane-condition eye is largest, over pre 0..10 and post 0..18
units (fewer units on a tie). The lane's far-end waveform is summed once a channel for a single tap,
and each setting is its weighted sum with the waveform shifted by one UI either way, so the 209
settings take about 2 s.

## Eye at 1e-12 (estimate)

Every figure here is an estimate of the model with 1 mV rms Gaussian noise and 0.01 UI rms Gaussian
jitter. At a sampling instant t_s the cursors are c_k = h(t_s + k UI), over the whole 1024 UI of the
response. Given the level l sent, the sample is c_0 l + D + n, where D, the sum over k != 0 of c_k a_k,
has every a_k independent and uniform over the four levels. The distribution of D is the convolution
of the per-cursor distributions (four equal masses at c_k l(a)) on a 10 uV grid, each mass split
between its two neighbouring points. The noise n is added by convolution with the Gaussian's
cumulative distribution, and the tails of D + n are kept separately for each side, so that masses near
1e-12 keep their precision. Eye i, between levels i and i+1, has the height
(c_0 l_i+1 + q_b) - (c_0 l_i + q_1-b) at b = 1e-12, with q the quantiles of D + n. The error rate of
each level against each neighbouring threshold, given that level, is then b.

The jitter moves the sampling instant by a Gaussian offset that is the same for every cursor of one
decision (the slicer clock's jitter). Its distribution is averaged over 16 Gauss-Hermite nodes. At each
node the main cursor and the cursors from -6 to +32 UI are taken at the moved instant, and the tail
beyond at the nominal one, where it moves a few microvolts. The sampling instant is the one, within half
a UI of h's peak, where the smallest eye without jitter is largest (a search on UI/16, then UI/64), and
the eye there is then taken with jitter. The FFE setting of each channel is its own best (previous
section).

With no noise and fewer cursors than make a pattern as rare as 1e-12, the height is the worst
pattern's, c_0 (l_i+1 - l_i) - sum over k != 0 of |c_k| (l_max - l_min). The model also prints that
worst pattern of every cursor.

## What the model leaves out

- The driver's rise and fall differ. The model's edge is their mean. At tt the differential falling
  edge leads the rising one by 6.0 ps at the source. Taken as measured (a term for every transition of
  each stream's bits), it would move the level means by -11 mV and make the lower eye the smallest
  (53.3 mV), neither of which the lane shows. The lane's pre-drivers are driven by mux4, not the bench
  inverter, so their edges differ.
- The pre and post taps pass their own mux4 (edges 18-20 ps against 11-13 ps on main) and pre-drivers,
  with their own delays. The model gives every tap the main path's edge.
- The serialiser's data-dependent delay (mux4 before its resets: 1.6-2.2 ps at tt, 3.4-4.3 ps at ss_hot), the
  quarter-phase skew and the clock's duty cycle.
- The driver's impedance is linear and the same at every level. The measured impedances lie within
  0.6 ohm of their mean at every corner.
- Circuit noise and jitter. The 1e-12 eye has only the stated 1 mV and 0.01 UI.

## Results

In the sign-off (`model` and `lane` benches, CI on a clean clone of commit 2fc1f3c, 2026-12-21) the
model is built at the codes that the logic found and the lane runs at the model's FFE choice (pre 1,
post 15 at every corner). The lane-condition eyes and the agreement with the lane are in the datasheet:
`model_eye_error_pct` 4.68, 2.17, 1.24, 3.11 and 4.75 % at tt, ss_cold, ss_hot, ff_cold and ff_hot,
and the smallest pattern eye at ss_hot 54.15 mV (model). Before the mux4 resets (CI run of commit
c68b64e) the agreement was 5.61 to 10.51 %, the lane's eyes then lying lower by the mux4's
data-dependent delay, which the model does not hold. The rest of this section is the first
comparison, by hand, at the first-cut codes and the lane's earlier FFE setting.

Every row below comes from `make model CORNER=<corner> LANE_MV=<lane>` (benches/blocks/driver_step.py
--model), run by hand at each corner on 2026-12-21: the driver's step from the schematic (transistors,
one ngspice job of 38-50 s), then the model (12-16 s of Python). The lane-condition eye is taken at the
lane's FFE (pre 2, post 14), with the source at rest before the stream. The lane's eyes are those of
the datasheet (the transistor lane, 127 PRBS7 symbols, schematic).

| corner | model eyes, lower, middle, upper (mV) | lane eyes (mV) | model_eye_error_pct | model width (UI) | lane width (UI) |
|---|---|---|---|---|---|
| tt | 61.4, 63.8, 57.4 | 59.2, 61.6, 52.6 | 9.1 | 0.366 | 0.324 |
| ss_cold | 55.8, 60.0, 53.9 | 53.5, 59.5, 47.2 | 14.3 | 0.354 | 0.314 |
| ss_hot | 53.1, 60.1, 53.6 | 52.0, 57.9, 45.9 | 15.6 | 0.349 | 0.312 |
| ff_cold | 63.7, 67.1, 59.4 | 61.7, 63.7, 55.3 | 7.5 | 0.371 | 0.329 |
| ff_hot | 64.4, 67.5, 59.8 | 62.4, 63.7, 55.4 | 8.0 | 0.371 | 0.328 |

With the lane's start-up taken from its pads (benches/lane.py run again at tt and ss_hot on the same
decks, its eyes within 0.05 mV of the datasheet's), the model gives 57.9, 61.6, 54.7 mV at tt (4.0 %)
and 49.2, 58.4, 50.2 mV at ss_hot (7.3 %). The far-end samples at the slicer instant then differ from
the lane's by 1.7 mV rms at tt and 3.4 mV rms at ss_hot. Their mean difference over the first and the
last 16 compared symbols, -5.0 and -1.3 mV at tt with the source at rest, becomes -0.7 and -0.7 mV. At
ss_hot it goes from -3.7 and +1.2 mV to +0.3 and +1.7 mV. The mean of the four level means is -3.3 mV
in the model and -4.1 mV in the lane at tt, while the driver's static levels are symmetric within
0.1 mV, so the lane's offset is the tail of its start-up, not a circuit offset. What is left depends on
the level: the lane's upper eye is 2.1 mV (tt) and 4.3 mV (ss_hot) below the model's, which the items
of the previous section may explain and a linear model cannot.

The best FFE setting for the lane-condition eye is pre 1, post 15 at every corner (61.4 mV smallest
eye at tt against 57.4 mV at the lane's pre 2, post 14). Eye at 1e-12, each channel at its own best
setting, estimates with 1 mV rms noise and 0.01 UI rms jitter:

| corner | 10 dB: smallest eye estimate (mV), FFE | 14 dB: smallest eye estimate (mV), FFE |
|---|---|---|
| tt | 31.8, pre 1 post 15 | 13.6, pre 2 post 17 |
| ss_cold | 29.8, pre 1 post 15 | 11.9, pre 2 post 18 |
| ss_hot | 28.9, pre 1 post 15 | 10.9, pre 3 post 17 |
| ff_cold | 31.1, pre 1 post 15 | 15.7, pre 2 post 17 |
| ff_hot | 29.6, pre 1 post 15 | 15.5, pre 2 post 17 |

The worst pattern of every cursor, with neither noise nor jitter, leaves 19.7 mV at 10 dB and 1.0 mV at
14 dB at tt, below the 1e-12 estimates because so rare a pattern of 1024 cursors never counts at 1e-12.
The bathtub estimate at tt is doc/plots/bathtub_tt.png, drawn by the `model` bench at tt at the codes
the logic found (the CI of commit 58458e3, `make run-plots`); `make model-plot` draws it at the first-cut
codes into build/plots/.

## Interface

| call | returns |
|---|---|
| `driver_step.step_response(workdir, header, cells, vdd, codes, corner="")` | dict: `up`, `down` (`t_s`, `vp_v`, `vn_v`, from the source edge's midpoint), `levels_v`, `levels_p_v`, `levels_n_v`, `zout_p_ohm`, `zout_n_ohm` (`pu`, `pd`), `cpad_p_f`, `cpad_n_f`, `rterm_ohm`, `vterm_v`, `codes`, `corner` |
| `model.eye.build(step, codes, corner, ffe=None, history=None)` | a `LinkModel`; `ffe` (pre, post) units, or None for the best setting; `history` from `startup_history`, or None for a source at rest |
| `model.eye.startup_history(t, v_pads, t_stream, pad_levels)` | the lane's pads before its stream (differential, from its pad delay), FFE-off levels a UI; `pad_levels` is the step's `levels_v` |
| `LinkModel.pattern_eye(ffe=None, channel="10db")` | the lane-condition eye, a `pam4tx.eye.Eye` |
| `LinkModel.best_ffe(channel="10db")` | `FfeChoice` (`pre`, `post`, `eye`, `table`) |
| `LinkModel.eye_1e12(channel="10db" or "14db", ffe=None)` | `StatEye` (`eye_height_min_mv`, `heights_mv`, `phase_ui`, `ffe`, `worst_case_mv`), an estimate |
| `model.eye.model_eye_error_pct(model_mv, lane_mv)` | percent; raises `NoAgreementFigure` when the lane's eye is not positive |
