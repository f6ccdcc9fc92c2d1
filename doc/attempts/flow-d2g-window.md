# flow-d2g-window: the d2g launch at the cells' slow corner

The serialiser captures d2g on `ck2g` falling and lets the lines change between R - 60 ps and
R + 140 ps, R being the `ck2g` rise at its port (Data path, serialiser, Timing). The flow's SDC holds
the routed logic to that window with a 10 ps setup uncertainty and the 5 % derate, and the `flow`
bench reads the latest arrival after R off the routed design. At the slow Liberty corner of the cells
(SS, 0.63 V, 100 C) the latest d2g line reaches its pin 135.7 ps after R, inside the window, so the
bench's own row `d2g_window_late` is met. With the 10 ps uncertainty on top the setup slack of the
d2g outputs is -5.7 ps, so `setup_slack_slow` stays unmet. Every other path of the logic meets its
timing at both corners (release run of commit ba36d9e, the `flow` bench, extracted).

## Attempts

| # | what was tried | run | worst d2g arrival after R, slow corner | d2g setup slack |
|---|---|---|---|---|
| 1 | the flow's clock tree on `ck2g` (two levels), outputs buffered, d2g flops as synthesis left them (pre slot j and post slot j + 2 shared one flop) | trial 3, routed | 184.6 ps | -54.6 ps |
| 2 | no tree on `ck2g`: two BUFx24 by its pin, one for the d2g flops; one kept flop a d2g line; outputs unbuffered; the d2g inverter sized by hand | trial e1 after global route (buffers by the pin, 45 ps to the flops); trial f1 after placement, inverter sized and buffers among the flops | 175.7 ps; 145.9 ps | -45.7 ps; -15.9 ps |
| 3 | the d2g flops in four groups of twelve on a BUFx12f among them (latency 28 to 30 ps); launch flops without reset, forced by `rstb` in a NAND2 or an AND2 at the pin; the Q flop (DFFHQx4) not used | trial f3 after the tree; the release run of commit ba36d9e, routed and extracted | 140.5 ps after the tree; 135.7 ps routed | -10.4 ps after the tree; -5.7 ps routed |

Trials are runs of `make flow` by hand in build/flow on 2026-12-21, with the RTL and the configuration
of their time; the figures after the tree are the flow's own timing of its CTS stage (placement
parasitics), the routed ones the `flow` bench's (extracted parasitics).

## What sets the arrival

After attempt 3 the d2g path is the clock buffer and its wire (28 to 30 ps), the launch flop's
clock-to-QN into the gate at the pin (66 to 67 ps for DFFHQNx1, the fastest flop of the library at
that load), and the gate into the 7 fF of wire and the 2:1 stage's input (31 to 38 ps for AND2x4 or
NAND2x2), all with the 5 % late derate. That is 127 to 135 ps against 130 ps (R + 140 ps less the
10 ps uncertainty), and the routed design gives 135.7 ps for its latest line. The library's only flop with a reset (DFFASRHQNx1) is 10 ps slower, and a tree of
any depth on `ck2g` costs 30 to 40 ps more. Driving the launch flops straight from the pin would load
`clkdiv` with about 40 fF, against the 3 fF that the serialiser's benches allow the logic.

The slow Liberty corner is outside the specification's range (0.665 V and 85 C at the lowest supply
and highest temperature). The serialiser itself keeps its margins at later launches: its timing bench
launched at R + 150.6 to R + 156.1 ps at every corner with 87.7 to 95.8 ps of capture margin on the
late side and the least margin unchanged. The window and the uncertainty are held as written, and the
row stays open with its best figure, -5.7 ps.

## Resolved: the launch on the ck2g fall

The revised contract (architecture, section 2; design review R20) launches d2g on the `ck2g` fall F one
whole cycle before its capture on the fall C = F + 500 ps, with the window F + 60 to F + 400 ps. The RTL's
48 launch flops take the fall (synthesis maps them to DFFLQx4), the SDC's d2g output delays are 100 ps
(max) and -60 ps (min) against the fall, and the rest of the flow's configuration is as in attempt 3.
The `flow` bench by hand on that working tree (2026-12-22, routed, extracted): worst setup slack 44.9 ps
at the slow corner and 156.3 ps at the fast one, hold slack 35.8 and 8.5 ps, d2g arrival 129.8 to
194.2 ps after F at the slow corner and 73.5 to 101.3 ps at the fast one, where the flow's hold repair
padded the lines that would have changed before F + 60 ps. `setup_slack_slow` is met.
