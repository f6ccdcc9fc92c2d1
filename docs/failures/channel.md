# Channel: failures and fixes

- **The first bridged-T fit came out empty (no branches, 0 dB realised).** Symptom: `fit_line` returned
  no R-L branches and the realised channel lost nothing. Cause: two slips. The phase of S21 was unwrapped on
  the fit's log-spaced grid, where 5.5 ns of delay turns by ~80 rad between points at 100 GHz, so the
  unwrap was garbage; and the section target was R0 (S21^(+1/n) - 1), negative, which non-negative least
  squares can only meet with zeros. Fix: take the bulk delay out before unwrapping, and use
  Za = R0 (S21^(-1/n) exp(-j w tau / n) - 1); the test `test_fit_follows_the_model` now holds the realised
  loss within 0.1 dB of the model at six frequencies from 1 MHz to 16 GHz.
- **`ac lin 2 f1 f2` gives one point in ngspice 45.** Symptom: the bench failed with "simulation output
  empty" on the 5 m cable. Cause: ngspice wrote a single row for a two-point linear sweep. Fix: `ac lin 3`,
  and the bench picks the row at the wanted frequency (it fails if that row is missing).
- **The channel first looked to add ~13 % to a transistor deck.** Symptom: 200 ASAP7 transistors took
  71 s for 18 ns at 1 ps alone and 80 s with two channel_10db instances. Cause: the two extra PULSE
  sources that drove the channels, not the channels: their breakpoints added 8 % time points (20448 against
  18869; the same sources into plain resistors gave the same count). Fix: measure with the channels driven
  by the transistors (as in the lane): 75 s, the same 18869 points, +4 s for both sides.
- **A test's 1 ns reference line moved the pulse by 47 ps.** Cause: scikit-rf's `DefinedGammaZ0` defaults
  to gamma = 1j (1 rad/m), not the speed of light. Fix: the test gives gamma = j w / c0.
