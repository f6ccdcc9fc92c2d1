* ser21: 2:1 stage of the serialiser, 2 GHz to 4 Gb/s
.subckt ser21 da db ck2g ck2g_b sel ckret q vdd vss
* select complement
Nselbp selb sel vdd vdd pmos_lvt l=20n nfin=3 asej=2754a adej=2754a psej=285n pdej=285n   ; 3 fins: in groups 0-1 selb opens a leg at every edge of x
Nselbn selb sel vss vss nmos_lvt l=20n nfin=3 asej=2754a adej=2754a psej=285n pdej=285n
* da capture latch, open while ck2g high
Na1p1 a1s da vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n   ; minimum, 250 ps to settle
Na1p2 a1 ck2g_b a1s vdd pmos_lvt l=20n nfin=1 asej=459a adej=918a psej=34n pdej=95n
Na1n2 a1 ck2g a1t vss nmos_lvt l=20n nfin=1 asej=459a adej=918a psej=34n pdej=95n
Na1n1 a1t da vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
* db capture latch, open while ck2g high
* a non-inverting transmission gate, so db passes as many inversions as da
Nb1n db ck2g b1 vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n   ; b1 loads two 1-fin gates
Nb1p db ck2g_b b1 vdd pmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
* db re-time latch, open while ck2g low
Nb2p1 b2s b1 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nb2p2 b2 ck2g b2s vdd pmos_lvt l=20n nfin=1 asej=459a adej=918a psej=34n pdej=95n
Nb2n2 b2 ck2g_b b2t vss nmos_lvt l=20n nfin=1 asej=459a adej=918a psej=34n pdej=95n
Nb2n1 b2t b1 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
* select leg A, da while ck2g and sel are low
* PMOS 4 fins, NMOS 2, so that x switches within about 20 ps of a sel edge at ss_hot with the
* junctions; 3-fin NMOS loaded selb and x more than they gained. The sel device sits next to x because
* a ck2g device there shared charge with x at every ck2g edge (~90 mV lost on sel23 groups).
NlAp1 lAs1 a1 vdd vdd pmos_lvt l=20n nfin=4 asej=3672a adej=1836a psej=380n pdej=136n
NlAp2 lAs2 ck2g lAs1 vdd pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n
NlAp3 x sel lAs2 vdd pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n
NlAn3 x selb lAt2 vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NlAn2 lAt2 ck2g_b lAt1 vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NlAn1 lAt1 a1 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
* select leg B, db while ck2g and sel are high
NlBp1 lBs1 b2 vdd vdd pmos_lvt l=20n nfin=4 asej=3672a adej=1836a psej=380n pdej=136n
NlBp2 lBs2 ck2g_b lBs1 vdd pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n
NlBp3 x selb lBs2 vdd pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n
NlBn3 x sel lBt2 vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NlBn2 lBt2 ck2g lBt1 vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NlBn1 lBt1 b2 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
* retime flop, TSPC on ckret rising
* stage 1, p-latch
Nr1p1 r1s x vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n   ; 2 PMOS against 1 NMOS, balanced edges
Nr1p2 rx ckret r1s vdd pmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
Nr1n1 rx x vss vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
* stage 2, precharged while ckret low
Nr2p ry ckret vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n   ; precharge has 125 ps
Nr2n1 ry rx r2t vss nmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n   ; fast discharge keeps the stage-3 glitch short
Nr2n2 r2t ckret vss vss nmos_lvt l=20n nfin=3 asej=2754a adej=1377a psej=285n pdej=102n   ; 3 fins with Nr3p's 3 and Nqp's 5: q edges within 1 ps at ss_hot
* stage 3, n-latch
Nr3p rq ry vdd vdd pmos_lvt l=20n nfin=3 asej=2754a adej=2754a psej=285n pdej=285n
Nr3n1 rq ckret r3t vss nmos_lvt l=20n nfin=1 asej=459a adej=918a psej=34n pdej=95n   ; weaker than stage 2, small glitch while ry falls
Nr3n2 r3t ry vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
* output to one mux4 input
Nqp q rq vdd vdd pmos_lvt l=20n nfin=5 asej=4590a adej=4590a psej=475n pdej=475n   ; 5 against 2: rq falls through 1 fin
Nqn q rq vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
* local nets
C_selb selb vss {0.15f*cap_scale}
C_a1 a1 vss {0.15f*cap_scale}
C_b1 b1 vss {0.15f*cap_scale}
C_b2 b2 vss {0.15f*cap_scale}
C_x x vss {0.15f*cap_scale}
C_rx rx vss {0.15f*cap_scale}
C_ry ry vss {0.15f*cap_scale}
C_rq rq vss {0.15f*cap_scale}
* stack and inner nodes
C_a1s a1s vss {0.15f*cap_scale}
C_a1t a1t vss {0.15f*cap_scale}
C_b2s b2s vss {0.15f*cap_scale}
C_b2t b2t vss {0.15f*cap_scale}
C_lAs1 lAs1 vss {0.15f*cap_scale}
C_lAs2 lAs2 vss {0.15f*cap_scale}
C_lAt1 lAt1 vss {0.15f*cap_scale}
C_lAt2 lAt2 vss {0.15f*cap_scale}
C_lBs1 lBs1 vss {0.15f*cap_scale}
C_lBs2 lBs2 vss {0.15f*cap_scale}
C_lBt1 lBt1 vss {0.15f*cap_scale}
C_lBt2 lBt2 vss {0.15f*cap_scale}
C_r1s r1s vss {0.15f*cap_scale}
C_r2t r2t vss {0.15f*cap_scale}
C_r3t r3t vss {0.15f*cap_scale}
.ends ser21
