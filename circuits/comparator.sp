* comparator: input swap, complementary dynamic preamplifier, double-tail latch and SR latch
.subckt comparator inp inn swap swap_b clk outp outn vdd vss

* input swap
NTa1n pos swap_b inp vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NTa1p pos swap inp vdd pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NTa2n neg swap_b inn vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NTa2p neg swap inn vdd pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NTb1n pos swap inn vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NTb1p pos swap_b inn vdd pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NTb2n neg swap inp vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NTb2p neg swap_b inp vdd pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n

* kickback: the StrongARM's inputs hold their charge through the decision, so the
* unequal source impedances of inp and inn see the same kick
Ckp pos vss {30f*cap_scale}                       ; differential kick at the decision below 0.3 mV
Ckn neg vss {30f*cap_scale}

* clock
NCkp clkb clk vdd vdd pmos_lvt l=20n nfin=4 asej=3672a adej=3672a psej=380n pdej=380n
NCkn clkb clk vss vss nmos_lvt l=20n nfin=3 asej=2754a adej=2754a psej=285n pdej=285n

* nmos preamplifier: dp and dn fall from vdd
NNi1 dp pos tn vss nmos_lvt l=20n nfin=4 m=8 asej=1836a adej=1836a psej=136n pdej=136n   ; carries the decision from 0.3 V up; m=8 for the offset's slope
NNi2 dn neg tn vss nmos_lvt l=20n nfin=4 m=8 asej=1836a adej=1836a psej=136n pdej=136n
NNt tn clk vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n   ; slower at high common mode: 0.7 mV rms at 0.62 V, 0.9 with 4 (tt)
NNr1 dp clk vdd vdd pmos_lvt l=20n nfin=8 asej=7344a adej=7344a psej=760n pdej=760n   ; precharges the d node (100 fF) in the reset half
NNr2 dn clk vdd vdd pmos_lvt l=20n nfin=8 asej=7344a adej=7344a psej=760n pdej=760n

* pmos preamplifier: ep and en rise from vss
NPi1 ep pos tp vdd pmos_lvt l=20n nfin=4 m=8 asej=1836a adej=3672a psej=136n pdej=380n   ; carries it from 0.4 V down, m=8 as the n pair
NPi2 en neg tp vdd pmos_lvt l=20n nfin=4 m=8 asej=1836a adej=3672a psej=136n pdej=380n
NPt tp clkb vdd vdd pmos_lvt l=20n nfin=6 asej=5508a adej=5508a psej=570n pdej=570n
NPr1 ep clkb vss vss nmos_lvt l=20n nfin=6 asej=5508a adej=5508a psej=570n pdej=570n   ; resets the e node (80 fF) in the reset half
NPr2 en clkb vss vss nmos_lvt l=20n nfin=6 asej=5508a adej=5508a psej=570n pdej=570n

* integration: 100 and 80 fF set its time and so the noise; with the m=8 pairs, 50 and 40 fF
* gave 2.05 mV rms at tt and these 1.49 (20 fF with the first m=2 pairs: 1.3-1.5 times 50 fF's)
Cdp dp vss {100f*cap_scale}
Cdn dn vss {100f*cap_scale}
Cep ep vss {80f*cap_scale}
Cen en vss {80f*cap_scale}

* pmos side onto the d nodes, crossed so that both sides add
NX1 dp en vss vss nmos_lvt l=20n nfin=6 asej=5508a adej=2754a psej=570n pdej=204n   ; with 2 fins the p side's noise at 0.10 V was 1.4 mV rms, with 6 0.8 mV (tt)
NX2 dn ep vss vss nmos_lvt l=20n nfin=6 asej=5508a adej=2754a psej=570n pdej=204n

* latch: lp and ln held low until their d node falls
NLt lt clkb vdd vdd pmos_lvt l=20n nfin=4 asej=3672a adej=1836a psej=380n pdej=136n   ; loses to the holds until a d node falls to about 0.45 V
NLp1 lp ln lt vdd pmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
NLp2 ln lp lt vdd pmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NLn1 lp ln vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NLn2 ln lp vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NH1 lp dp vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NH2 ln dn vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n

* sr latch (nor): holds the decision while lp and ln are reset low
NS1pa s1 ln vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NS1pb q qb s1 vdd pmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
NS1na q ln vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
NS1nb q qb vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
NS2pa s2 lp vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NS2pb qb q s2 vdd pmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
NS2na qb lp vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
NS2nb qb q vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n

* output drivers for the wire to the logic
NOpp outp qb vdd vdd pmos_lvt l=20n nfin=3 asej=2754a adej=2754a psej=285n pdej=285n   ; 20 fF of wire to the logic in about 40 ps
NOpn outp qb vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NOnp outn q vdd vdd pmos_lvt l=20n nfin=3 asej=2754a adej=2754a psej=285n pdej=285n
NOnn outn q vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n

* local nets
Cclkb clkb vss {0.15f*cap_scale}
Ctn tn vss {0.15f*cap_scale}
Ctp tp vss {0.15f*cap_scale}
Clt lt vss {0.15f*cap_scale}
Clp lp vss {0.15f*cap_scale}
Cln ln vss {0.15f*cap_scale}
Cs1 s1 vss {0.15f*cap_scale}
Cs2 s2 vss {0.15f*cap_scale}
Cq q vss {0.15f*cap_scale}
Cqb qb vss {0.15f*cap_scale}
.ends comparator
