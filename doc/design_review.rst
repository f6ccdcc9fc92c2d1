pam4tx: cases from the second review of the plan
=================================================

The second review read the plan and the specification; nothing was simulated by it. Each case below is
put in the project's own words, with what this project did about it and where that stands. A case that
needs a part not built yet has its rule written into that part's description on the pending list
(signoff/pending), and stays there until the part lands with a test or run that shows it.

1. No path from the four measured nodes to the one comparator
-------------------------------------------------------------
Calibration reads replica node A, replica node B, pad P and pad N against the ladder, one at a time,
through one comparator with one pair of inputs; the plan had no selector and the sequencer no select
lines, so the calibration could only run on the model. A selector added late loads both pads, which
have 130 fF of room beside the 150 fF pad for return loss, and its leakage and settling would be
missing from the model.

Status: not built yet (listed as ``block-selector``). Rule carried into that description: a transistor
selector block from the four nodes to the comparator, select lines from the sequencer, its off-state
capacitance counted in the pad-node budget (the driver keeps its own share at or below 115 fF nominal,
leaving 15 fF for the selector), and the model's node voltages taken through it.

2. Trim codes had no path to the trim segments at 16 GBd
--------------------------------------------------------
The planned trim segment had one data input and enables that carry the impedance code, so no trim code
could choose what data a segment sends; a DC bench that sets each level by hand would still pass the
level-mismatch row while the running lane could not use the code.

Status: fixed in the circuit (sst_trim): each trim segment takes a static, code-set choice of main MSB,
main LSB or their inverses, from the running main streams. The row that shows it with data running
(the driver bench applying one fixed trim code across all four levels) comes with the driver bench and
is listed until then.

3. The outer trim had an inner level's target
---------------------------------------------
Both planned targets, V0 + (V3 - V0)/3 and V0 + 2(V3 - V0)/3, are the positions of the inner levels;
the outer trim would hold a level that it does not move, run to its rail and report compression on a
good part.

Status: not built yet (logic; listed). Rule carried into the sequencer's description: TRIM_OUTER runs
first, with the inner levels V1 and V2 measured and the outer targets one inner spacing beyond them
(V0 = 2 V1 - V2, V3 = 2 V2 - V1); the outer code moves V0 and V3 and leaves V1 and V2 where they are.
Then V0 and V3 are measured again and TRIM_INNER searches against the two one-third points,
V0 + (V3 - V0)/3 and V0 + 2 (V3 - V0)/3.

4. Two units of trim reach only +-5 % of a level step
-----------------------------------------------------
One eighth of a unit moves the pad by 0.73 mV and a level step is 116.7 mV single-ended at typical, so
two units span +-5.8 mV, +-5 %, short of the +-8 % that the plan promises.

Status: fixed in the driver: 56 tap units (28 always main, 18 main or post, 10 main or pre) and four
units of trim. Because each segment chooses M, L, not M or not L, the reachable shifts satisfy
abs(da) + abs(db) <= 4 units, which gives the inner and the outer levels +-2 units each, +-10 % of a
level step, independently, in eighth-unit steps. Run: the driver's DC levels at the four trim extremes
at typical (benches/driver_block.py --trim-range, schematic) moved the inner levels +-10.84 % and the
outer +-10.79 % of a level step, each with the other set unmoved; the project row ``trim_range``
(>= 8 %, the `trim` bench) holds it at every corner: 10.79, 10.70, 10.90, 10.36 and 10.18 % at tt,
ss_cold, ss_hot, ff_cold and ff_hot in the sign-off run of CI.

5. No check times the routed logic's d2g outputs against the half-cycle capture
-------------------------------------------------------------------------------
The 2:1 stage captures d2g on the falling edge of ck2g, 250 ps after the launching rising edge. An
ordinary output constraint to the next rising edge reports slack where the capture has already missed,
and the lane bench launches its own d2g at the planned time, so every row could pass while the assembled
transmitter sends wrong symbols.

Status: not built yet (flow; listed). Rule carried into the flow's description: d2g is constrained to
the falling ck2g edge at the 2:1 stage, with maximum and minimum output delays that include the clock
tree, setup and hold; the lane bench then launches its data at the routed extremes.
