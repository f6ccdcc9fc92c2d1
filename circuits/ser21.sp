* ser21: 2 GHz -> 4 Gb/s 2:1 stage of the serialiser, one per mux4 input (x24 in the lane).
* Architecture, section 2 (R1): da and db are captured on ck2g falling; db is re-timed once more on the
* next ck2g rising; the select passes da while sel is low and db while sel is high; the retime flop
* samples on ckret = quarter phase (i+2)*90 deg for group i (rising edge).
*
* Structure (35 devices), latches merged where back-to-back latches share a phase:
*   da: C2MOS latch L_H (transparent ck2g high)           -> a1 = ~da
*       select leg A = C2MOS latch L_L gated also by sel low -> x  =  da     (slave of the capture flop)
*   db: transmission-gate latch L_H (ck2g high)           -> b1 =  db     (non-inverting, keeps parity)
*       C2MOS latch L_L (ck2g low)                        -> b2 = ~db     (slave of capture = master of re-time)
*       select leg B = C2MOS latch L_H gated also by sel high -> x = db      (slave of the re-time flop)
*   x: the select node. With sel = ck2g (groups 0-1) one leg always drives it. With sel = sel23
*      (groups 2-3) both legs are off for ~100 ps after each ck2g edge and x holds its value
*      dynamically; the retime flop of group 3 samples in that hold.
*   retime: TSPC positive-edge flop on ckret (Q = ~D), then a static inverter -> q = x (non-inverting
*      overall: q carries the slot as sent).
* Dynamic nodes a1, b1, b2 hold at most 250 ps (one ck2g half period), x about 100 ps. Measured
* on the block bench (benches/blocks/ser21.py: distance from the rail while holding, leakage and
* clock coupling together): <= 31 mV at tt, ss_hot and ff_hot; x of group 2 <= 27 mV. (Off
* current of one fin at ff_hot, Vds = vdd: ~2 nA NMOS, ~3 nA PMOS.)
* Stacks put the data device at the rail; the select legs put sel next to x (see there).
.subckt ser21 da db ck2g ck2g_b sel ckret q vdd vss
* --- local select complement (sel is ck2g or sel23; only one sel port exists)
Nselbp selb sel vdd vdd pmos_lvt l=20n nfin=1   ; drives two gates of 2 fins: 1 fin is enough
Nselbn selb sel vss vss nmos_lvt l=20n nfin=1
* --- da capture master, C2MOS, transparent while ck2g high (closes on ck2g falling)
Na1p1 a1s da vdd vdd pmos_lvt l=20n nfin=1        ; data at the rail; 250 ps to settle, minimum size
Na1p2 a1 ck2g_b a1s vdd pmos_lvt l=20n nfin=1
Na1n2 a1 ck2g a1t vss nmos_lvt l=20n nfin=1
Na1n1 a1t da vss vss nmos_lvt l=20n nfin=1
* --- db capture master: transmission gate, transparent while ck2g high (input is a driven d2g line)
Nb1n db ck2g b1 vss nmos_lvt l=20n nfin=1          ; minimum: b1 only loads two gates of 1 fin
Nb1p db ck2g_b b1 vdd pmos_lvt l=20n nfin=1
* --- db capture slave = re-time master: C2MOS, transparent while ck2g low (closes on ck2g rising)
Nb2p1 b2s b1 vdd vdd pmos_lvt l=20n nfin=1
Nb2p2 b2 ck2g b2s vdd pmos_lvt l=20n nfin=1
Nb2n2 b2 ck2g_b b2t vss nmos_lvt l=20n nfin=1
Nb2n1 b2t b1 vss vss nmos_lvt l=20n nfin=1
* --- select leg A: drives x = ~a1 = da while ck2g low and sel low (3-stack, 2 fins: x must switch
*     within ~15-25 ps of a sel edge, the d of R1 is divider delay + this). The sel devices sit next
*     to x: with sel = sel23 the ck2g edge that ends a leg's drive then moves only the stack's inner
*     node, not x (with ck2g next to x, x lost ~90 mV to charge sharing at each ck2g edge).
NlAp1 lAs1 a1 vdd vdd pmos_lvt l=20n nfin=2
NlAp2 lAs2 ck2g lAs1 vdd pmos_lvt l=20n nfin=2
NlAp3 x sel lAs2 vdd pmos_lvt l=20n nfin=2
NlAn3 x selb lAt2 vss nmos_lvt l=20n nfin=2
NlAn2 lAt2 ck2g_b lAt1 vss nmos_lvt l=20n nfin=2
NlAn1 lAt1 a1 vss vss nmos_lvt l=20n nfin=2
* --- select leg B: drives x = ~b2 = db while ck2g high and sel high
NlBp1 lBs1 b2 vdd vdd pmos_lvt l=20n nfin=2
NlBp2 lBs2 ck2g_b lBs1 vdd pmos_lvt l=20n nfin=2
NlBp3 x selb lBs2 vdd pmos_lvt l=20n nfin=2
NlBn3 x sel lBt2 vss nmos_lvt l=20n nfin=2
NlBn2 lBt2 ck2g lBt1 vss nmos_lvt l=20n nfin=2
NlBn1 lBt1 b2 vss vss nmos_lvt l=20n nfin=2
* --- retime flop, TSPC, rising edge of ckret, rq = ~x
* stage 1 (p-latch, transparent while ckret low)
Nr1p1 r1s x vdd vdd pmos_lvt l=20n nfin=2          ; 2-PMOS stack against 1 NMOS: balanced edges
Nr1p2 rx ckret r1s vdd pmos_lvt l=20n nfin=2
Nr1n1 rx x vss vss nmos_lvt l=20n nfin=1
* stage 2 (precharged while ckret low, evaluates on the rising edge)
Nr2p ry ckret vdd vdd pmos_lvt l=20n nfin=1        ; precharge has 125 ps
Nr2n1 ry rx r2t vss nmos_lvt l=20n nfin=2          ; fast discharge keeps the stage-3 glitch short
Nr2n2 r2t ckret vss vss nmos_lvt l=20n nfin=2
* stage 3 (n-latch, transparent while ckret high)
Nr3p rq ry vdd vdd pmos_lvt l=20n nfin=2
Nr3n1 rq ckret r3t vss nmos_lvt l=20n nfin=1       ; weaker than stage 2: the glitch while ry falls stays small
Nr3n2 r3t ry vss vss nmos_lvt l=20n nfin=1
* --- static output to the mux4 input (2 fF wire + one mux4 data input)
Nqp q rq vdd vdd pmos_lvt l=20n nfin=3
Nqn q rq vss vss nmos_lvt l=20n nfin=2
* --- local nets
C_selb selb vss {0.15f*cap_scale}
C_a1 a1 vss {0.15f*cap_scale}
C_b1 b1 vss {0.15f*cap_scale}
C_b2 b2 vss {0.15f*cap_scale}
C_x x vss {0.15f*cap_scale}
C_rx rx vss {0.15f*cap_scale}
C_ry ry vss {0.15f*cap_scale}
C_rq rq vss {0.15f*cap_scale}
.ends ser21
