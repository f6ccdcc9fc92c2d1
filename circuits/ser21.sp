* ser21: 2:1 stage of the serialiser, 2 GHz to 4 Gb/s
.subckt ser21 da db ck2g ck2g_b sel ckret q vdd vss
* select complement
Nselbp selb sel vdd vdd pmos_lvt l=20n nfin=1   ; two 2-fin gates
Nselbn selb sel vss vss nmos_lvt l=20n nfin=1
* da capture latch, open while ck2g high
Na1p1 a1s da vdd vdd pmos_lvt l=20n nfin=1        ; minimum, 250 ps to settle
Na1p2 a1 ck2g_b a1s vdd pmos_lvt l=20n nfin=1
Na1n2 a1 ck2g a1t vss nmos_lvt l=20n nfin=1
Na1n1 a1t da vss vss nmos_lvt l=20n nfin=1
* db capture latch, open while ck2g high
* a non-inverting transmission gate, so db passes as many inversions as da
Nb1n db ck2g b1 vss nmos_lvt l=20n nfin=1          ; b1 loads two 1-fin gates
Nb1p db ck2g_b b1 vdd pmos_lvt l=20n nfin=1
* db re-time latch, open while ck2g low
Nb2p1 b2s b1 vdd vdd pmos_lvt l=20n nfin=1
Nb2p2 b2 ck2g b2s vdd pmos_lvt l=20n nfin=1
Nb2n2 b2 ck2g_b b2t vss nmos_lvt l=20n nfin=1
Nb2n1 b2t b1 vss vss nmos_lvt l=20n nfin=1
* select leg A, da while ck2g and sel are low
* 2 fins so that x switches within 15-25 ps of a sel edge. The sel device sits next to x because a
* ck2g device there shared charge with x at every ck2g edge (~90 mV lost on sel23 groups).
NlAp1 lAs1 a1 vdd vdd pmos_lvt l=20n nfin=2
NlAp2 lAs2 ck2g lAs1 vdd pmos_lvt l=20n nfin=2
NlAp3 x sel lAs2 vdd pmos_lvt l=20n nfin=2
NlAn3 x selb lAt2 vss nmos_lvt l=20n nfin=2
NlAn2 lAt2 ck2g_b lAt1 vss nmos_lvt l=20n nfin=2
NlAn1 lAt1 a1 vss vss nmos_lvt l=20n nfin=2
* select leg B, db while ck2g and sel are high
NlBp1 lBs1 b2 vdd vdd pmos_lvt l=20n nfin=2
NlBp2 lBs2 ck2g_b lBs1 vdd pmos_lvt l=20n nfin=2
NlBp3 x selb lBs2 vdd pmos_lvt l=20n nfin=2
NlBn3 x sel lBt2 vss nmos_lvt l=20n nfin=2
NlBn2 lBt2 ck2g lBt1 vss nmos_lvt l=20n nfin=2
NlBn1 lBt1 b2 vss vss nmos_lvt l=20n nfin=2
* retime flop, TSPC on ckret rising
* stage 1, p-latch
Nr1p1 r1s x vdd vdd pmos_lvt l=20n nfin=2          ; 2 PMOS against 1 NMOS, balanced edges
Nr1p2 rx ckret r1s vdd pmos_lvt l=20n nfin=2
Nr1n1 rx x vss vss nmos_lvt l=20n nfin=1
* stage 2, precharged while ckret low
Nr2p ry ckret vdd vdd pmos_lvt l=20n nfin=1        ; precharge has 125 ps
Nr2n1 ry rx r2t vss nmos_lvt l=20n nfin=2          ; fast discharge keeps the stage-3 glitch short
Nr2n2 r2t ckret vss vss nmos_lvt l=20n nfin=2
* stage 3, n-latch
Nr3p rq ry vdd vdd pmos_lvt l=20n nfin=2
Nr3n1 rq ckret r3t vss nmos_lvt l=20n nfin=1       ; weaker than stage 2, small glitch while ry falls
Nr3n2 r3t ry vss vss nmos_lvt l=20n nfin=1
* output to one mux4 input
Nqp q rq vdd vdd pmos_lvt l=20n nfin=4          ; 4 against 2, equal q edges: rq falls through 1 fin
Nqn q rq vss vss nmos_lvt l=20n nfin=2
* local nets
C_selb selb vss {0.15f*cap_scale}
C_a1 a1 vss {0.15f*cap_scale}
C_b1 b1 vss {0.15f*cap_scale}
C_b2 b2 vss {0.15f*cap_scale}
C_x x vss {0.15f*cap_scale}
C_rx rx vss {0.15f*cap_scale}
C_ry ry vss {0.15f*cap_scale}
C_rq rq vss {0.15f*cap_scale}
.ends ser21
