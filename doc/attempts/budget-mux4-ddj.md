# budget-mux4-ddj: mux4 data-dependent delay at ss_hot

The timing budget of the architecture gives the data-dependent delay of mux4 0.05 UI (3.1 ps). The mux4
block bench (benches/blocks/mux4.py, schematic) measured 3.4 ps on a main output and 4.3 ps on a pre/post
output at ss_hot. The figure is the spread of clock-to-y over every edge of 48 PRBS7 symbols: rise and fall,
every branch, every preceding pattern.

## Attempts

| # | what was tried | ss_hot main / pre-post (ps) | result |
|---|---|---|---|
| 1 | sizing round: PMOS stacks 4 fins against NMOS 3, o1 5/5, o2 17/14, y 60/44 fins times `drive` | 3.4 / 4.3 (tt 1.6 / 2.2) | recorded in the failure note "mux4 data-dependent delay above 0.05 UI" |
| 2 | drive 1.25 on the main stream, 0.55 on pre/post | no better | recorded in the failure note "mux4 data-dependent delay at ss_hot (open)" |
| 3 | resets on the stacks' inner nodes, load-neutral (below) | 1.08 / 1.65 | meets 3.1 ps at every corner on a copy of the cell; proposed, not adopted |

## Attempt 3

### Runs

All runs were made by hand on git HEAD 14ef006 (the tree's project code exported to
build/attempts/head, so that work in progress elsewhere in the tree did not enter), with a copy of the
cell. The bench copy build/attempts/mux4/mux4_bench.py is benches/blocks/mux4.py with the cell taken from
a file, the run folder from an option, and a breakdown of the delays added. Sized copies of the cell are
written by build/attempts/mux4/variant.py. The serialiser's timing bench ran through
build/attempts/mux4/timing_copy.py, which is benches/timing.py of HEAD with the mux4 subcircuit replaced.

### What sets the spread

With 48 symbols each branch sees only 12 bits, so the breakdown of the open failure note (branch to branch
about 1 ps) mixed branch and pattern. A run of 127 symbols at ss_hot (build/attempts/mux4/s/base_long) was
fitted with a linear model of the delay against the edge direction, the branch and whether each of the
bits n-2 to n-6 and n+1, n+2 equals bit n:

| term | main (ps) | pre/post (ps) |
|---|---|---|
| rise against fall | -0.82 | -1.97 |
| bit n-2 equal to bit n | -0.89 | -0.67 |
| bit n-3 equal to bit n | -0.69 | -0.68 |
| bit n-4 equal to bit n | -0.80 | -0.79 |
| bit n-5 equal to bit n | -0.25 | -0.24 |
| bits n-6, n+1, n+2, branch | within 0.16 | within 0.16 |
| residual spread | 0.67 | 0.66 |

The branch plays no part. The delay remembers four to five symbols, far longer than the 20 to 26 ps edges
of m, o1, o2 and y could. The memory sits in the inner nodes of each branch's stack. In window i both clock
devices of a branch are on, so the side whose data device is off (the PMOS stack for a 1, the NMOS stack
for a 0) joins its inner nodes to m just as m starts to move. Those nodes float between windows and hold
whatever they last shared with m or the rail. Sampled 2 ps before the CK0 edge at ss_hot, s0a and s0b
ranged from 0 to 0.30 V when the PMOS side was off, and t0a and t0b from 0.31 to 0.65 V when the NMOS side
was off, depending on bits n-1 to n-4.

Sizing alone does not reach this. Wider rail-side devices (taper 6/6/4 and 5/5/3 fins) made m faster but
added inner-node charge, for 4.05 / 4.93 and 3.47 / 4.41 ps. Narrower ones (reverse taper) slowed m: 4.89 /
4.24 ps. Moving the data device next to m isolates the off side's inner nodes, but the data of window i+2
then switches next to m during window i, and the on side's data node shares the previous symbol with m:
5.68 / 5.25 ps.

### The change

Each branch gets two 1-fin reset devices: t_b (NMOS inner node next to m) to vss on CK(i+2), and s_b (PMOS
inner node next to m) to vdd while CK(i) is low. Both conduct in the two windows before the branch's own,
and are off while the branch's m-side devices can reach m. The off side then meets m with the same charge
in every window. Both resets are needed: the NMOS one alone gave 6.21 / 7.08 ps and the PMOS one alone
5.14 / 3.62 ps, each leaving one edge direction unbalanced.

The first version (1-fin resets added to the cell as it was) gave 0.83 / 1.51 ps at ss_hot, but added two
fins of gate to each quarter phase in each mux4. In the timing bench at ss_hot that took the slowest
buffered clock edge from 14.61 to 15.08 ps (20-80 %), over the 15 ps the clkbuf must keep. The proposed
version keeps the phase load at 14 fins a mux4: the middle clock devices lose one fin each (NMOS 3 to 2,
PMOS 4 to 3), and o2 goes from 17/14 to 16/15 fins to restore the rise/fall balance. Data input load and
the load on o1 are unchanged.

### Figures

mux4 block bench copy, 48 symbols, schematic (folders build/attempts/mux4/s/base and s/n5, one per corner):

| corner | data-dependent delay main / pre-post, HEAD (ps) | proposed (ps) | y edge main rise/fall, HEAD and proposed (ps) | clock-to-y main, HEAD and proposed (ps) | power each, HEAD and proposed (uW) |
|---|---|---|---|---|---|
| ss_hot | 3.39 / 4.29 | 1.08 / 1.65 | 20.3/20.5, 20.2/20.5 | 54.1, 59.1 | 93, 94 |
| ss_cold | 2.53 / 3.13 | 0.63 / 0.62 | 17.3/18.5, 17.2/18.6 | 48.7, 53.1 | 92, 93 |
| tt | 1.59 / 2.23 | 0.92 / 0.31 | 12.4/13.3, 12.3/13.3 | 39.4, 43.5 | 95, 96 |
| ff_hot | 1.57 / 1.32 | 1.57 / 1.03 | 8.9/9.6, 8.9/9.7 | 33.2, 37.5 | 98, 100 |
| ff_cold | 1.51 / 1.12 | 1.54 / 1.17 | 7.7/8.6, 7.7/8.6 | 30.0, 33.9 | 96, 97 |

Note that HEAD's pre/post output is also over 3.1 ps at ss_cold (3.13 ps), which the pending row did not
list. The slot order was right in every run.

Serialiser timing bench (benches/timing.py of HEAD, cell copy; folders build/attempts/mux4/t/n5_tt and
t/n5_ss_hot; the HEAD figures are those of the CI run of 14ef006, and a HEAD run by hand at tt matched them):

| figure | tt HEAD | tt proposed | ss_hot HEAD | ss_hot proposed |
|---|---|---|---|---|
| ser21_margin_min_ps | 68.8 | 68.8 | 47.6 | 47.6 |
| mux4_delay_spread_ps | 3.0 | 1.6 | 5.1 | 2.1 |
| mux4_delay_ps | 36.3 | 39.7 | 50.1 | 54.2 |
| quarter_phase_skew_ps | 0.58 | 0.53 | 0.67 | 0.59 |
| slot0_after_r_ps | 499.8 | 502.9 | 500.4 | 504.2 |
| serializer_power_uw | 798 | 815 | 767 | 779 |
| slowest buffered phase edge, 20-80 % (ps, from timing.dat) | 9.72 | 9.80 | 14.61 | 14.72 |

The extra 17 uW at tt is 0.0005 pJ/bit at 32 Gb/s.

Not run: the timing bench at ss_cold and the ff corners, the clkbuf block bench (its mux4 stand-ins are
the cell itself, so it would see the new cell), and the lane with this exact version. The lane at ff_cold
was run with the first version of the change (1-fin resets without the load-neutral sizing); see the
record of lane-cpu-per-bit. There its smallest far-end eye went from 61.57 to 63.12 mV (trapezoidal) and
63.25 mV (gear), widths from 0.349 to 0.353 and 0.354 UI.

### Conclusion

The data-dependent delay of mux4 is set by the charge that the off side's inner nodes keep from earlier
windows. Resetting them in the two windows before each window removes the memory of bits n-3 to n-5 and
leaves the one-symbol settling of m and the rise/fall balance: 1.08 / 1.65 ps at ss_hot and at most
1.65 ps at every corner, against 3.1 ps, with the clock load, the 2:1 stage's margins and the phase skew
kept. The change is the diff below, adopted as recorded at the end. The
documents that describe the cell (mux4 and clkbuf in Blocks of the data path: the gates each phase loads
and the device count, 30 to 38) would change with it.

```diff
--- a/circuits/mux4.sp
+++ b/circuits/mux4.sp
@@ -2,38 +2,48 @@
 .subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 y vdd vss params: drive=1
 * branch 0, window ck0 high and ck90 low
 * data settles 125 ps before its window, so the data device sits at the rail and the clocks next to m
+* the side whose data device is off meets m with its inner nodes' charge: the resets set s_b to vdd and
+* t_b to vss in the two windows before each window, so that charge no longer remembers earlier symbols
 Nb0p1 s0a d0 vdd vdd pmos_lvt l=20n nfin=4       ; 4 against 3 fins, equal edges on m
-Nb0p2 s0b ck90 s0a vdd pmos_lvt l=20n nfin=4
+Nb0p2 s0b ck90 s0a vdd pmos_lvt l=20n nfin=3    ; one fin less pays for the resets' clock load
 Nb0p3 m ck180 s0b vdd pmos_lvt l=20n nfin=4
 Nb0n3 m ck0 t0b vss nmos_lvt l=20n nfin=3
-Nb0n2 t0b ck270 t0a vss nmos_lvt l=20n nfin=3
+Nb0n2 t0b ck270 t0a vss nmos_lvt l=20n nfin=2
 Nb0n1 t0a d0 vss vss nmos_lvt l=20n nfin=3
+Nb0rp s0b ck0 vdd vdd pmos_lvt l=20n nfin=1     ; 1 fin: the reset has two windows
+Nb0rn t0b ck180 vss vss nmos_lvt l=20n nfin=1
 * branch 1, window ck90 high and ck180 low
 Nb1p1 s1a d1 vdd vdd pmos_lvt l=20n nfin=4
-Nb1p2 s1b ck180 s1a vdd pmos_lvt l=20n nfin=4
+Nb1p2 s1b ck180 s1a vdd pmos_lvt l=20n nfin=3
 Nb1p3 m ck270 s1b vdd pmos_lvt l=20n nfin=4
 Nb1n3 m ck90 t1b vss nmos_lvt l=20n nfin=3
-Nb1n2 t1b ck0 t1a vss nmos_lvt l=20n nfin=3
+Nb1n2 t1b ck0 t1a vss nmos_lvt l=20n nfin=2
 Nb1n1 t1a d1 vss vss nmos_lvt l=20n nfin=3
+Nb1rp s1b ck90 vdd vdd pmos_lvt l=20n nfin=1
+Nb1rn t1b ck270 vss vss nmos_lvt l=20n nfin=1
 * branch 2, window ck180 high and ck270 low
 Nb2p1 s2a d2 vdd vdd pmos_lvt l=20n nfin=4
-Nb2p2 s2b ck270 s2a vdd pmos_lvt l=20n nfin=4
+Nb2p2 s2b ck270 s2a vdd pmos_lvt l=20n nfin=3
 Nb2p3 m ck0 s2b vdd pmos_lvt l=20n nfin=4
 Nb2n3 m ck180 t2b vss nmos_lvt l=20n nfin=3
-Nb2n2 t2b ck90 t2a vss nmos_lvt l=20n nfin=3
+Nb2n2 t2b ck90 t2a vss nmos_lvt l=20n nfin=2
 Nb2n1 t2a d2 vss vss nmos_lvt l=20n nfin=3
+Nb2rp s2b ck180 vdd vdd pmos_lvt l=20n nfin=1
+Nb2rn t2b ck0 vss vss nmos_lvt l=20n nfin=1
 * branch 3, window ck270 high and ck0 low
 Nb3p1 s3a d3 vdd vdd pmos_lvt l=20n nfin=4
-Nb3p2 s3b ck0 s3a vdd pmos_lvt l=20n nfin=4
+Nb3p2 s3b ck0 s3a vdd pmos_lvt l=20n nfin=3
 Nb3p3 m ck90 s3b vdd pmos_lvt l=20n nfin=4
 Nb3n3 m ck270 t3b vss nmos_lvt l=20n nfin=3
-Nb3n2 t3b ck180 t3a vss nmos_lvt l=20n nfin=3
+Nb3n2 t3b ck180 t3a vss nmos_lvt l=20n nfin=2
 Nb3n1 t3a d3 vss vss nmos_lvt l=20n nfin=3
+Nb3rp s3b ck270 vdd vdd pmos_lvt l=20n nfin=1
+Nb3rn t3b ck90 vss vss nmos_lvt l=20n nfin=1
 * output stage, fan-out ~3 a stage
 Nop1 o1 m vdd vdd pmos_lvt l=20n nfin=5            ; light load on m keeps the window edge fast
 Non1 o1 m vss vss nmos_lvt l=20n nfin=5
-Nop2 o2 o1 vdd vdd pmos_lvt l=20n nfin={max(1,nint(17*drive))}
-Non2 o2 o1 vss vss nmos_lvt l=20n nfin={max(1,nint(14*drive))}
+Nop2 o2 o1 vdd vdd pmos_lvt l=20n nfin={max(1,nint(16*drive))}
+Non2 o2 o1 vss vss nmos_lvt l=20n nfin={max(1,nint(15*drive))}
 Nop3 y o2 vdd vdd pmos_lvt l=20n nfin={max(1,nint(60*drive))}  ; 45 fF in 12 ps at tt, 20 ps at ss_hot
 Non3 y o2 vss vss nmos_lvt l=20n nfin={max(1,nint(44*drive))}
 * local nets
```

## Adopted

The proposed cell is in circuits/mux4.sp. After adopting it, the mux4 block bench and the timing bench
ran by hand at all five corners on the tree (folders build/mux4v/, schematic): data-dependent delay
main / pre-post 0.92 / 0.31 (tt), 0.63 / 0.62 (ss_cold), 1.08 / 1.65 (ss_hot), 1.54 / 1.17 (ff_cold) and
1.57 / 1.03 ps (ff_hot), slot order right at both outputs; timing bench margins 68.8, 54.4, 47.6, 81.8
and 78.2 ps as before, mux4 delay spread 1.3-2.2 ps, quarter-phase skew 0.50-0.59 ps; clkbuf edge 13.3
ps at ss_hot. The row is met and leaves the pending list. The lane figures with the new cell are those of
the sign-off run named in the datasheet.
