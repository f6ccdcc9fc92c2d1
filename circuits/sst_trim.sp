* sst_trim: trim segment of one side, a static pick of M, L, not M or not L
.subckt sst_trim mm ml selm sell pos posb en_pu5 en_pu4 en_pu3 en_pu_b5 en_pu_b4 en_pu_b3
+ en_pd5 en_pd4 en_pd3 en_pd_b5 en_pd_b4 en_pd_b3 out vdd_front vdd vss params: mult=1 nseg=1
* the front end has its own supply, vdd_front, so that its energy is booked with the pre-drivers;
* on chip vdd_front and vdd are the one vdd_tx
* front end, one a segment (m = nseg)
NA1 x mm na1 vss nmos_lvt l=20n nfin=2 m={nseg}
NA2 na1 selm vss vss nmos_lvt l=20n nfin=2 m={nseg}
NA3 x ml na2 vss nmos_lvt l=20n nfin=2 m={nseg}
NA4 na2 sell vss vss nmos_lvt l=20n nfin=2 m={nseg}
NA5 x mm pa1 vdd_front pmos_lvt l=20n nfin=2 m={nseg}
NA6 x selm pa1 vdd_front pmos_lvt l=20n nfin=2 m={nseg}
NA7 pa1 ml vdd_front vdd_front pmos_lvt l=20n nfin=2 m={nseg}
NA8 pa1 sell vdd_front vdd_front pmos_lvt l=20n nfin=2 m={nseg}
Cna1 na1 vss {0.15f*cap_scale*nseg}
Cna2 na2 vss {0.15f*cap_scale*nseg}
Cpa1 pa1 vss {0.15f*cap_scale*nseg}
Cx x vss {0.15f*cap_scale*nseg}
* polarity, pass gate (y1 = x) and matched inverter (y2 = !x)
NT1 y1 vdd_front x vss nmos_lvt l=20n nfin=1 m={nseg}
NT2 y1 vss x vdd_front pmos_lvt l=20n nfin=1 m={nseg}
NI0p y2 x vdd_front vdd_front pmos_lvt l=20n nfin=1 m={nseg}
NI0n y2 x vss vss nmos_lvt l=20n nfin=1 m={nseg}
Cy1 y1 vss {0.15f*cap_scale*nseg}
Cy2 y2 vss {0.15f*cap_scale*nseg}
* static pick, pos high takes y1 and the pad goes up on a 1
NS1 w pos y1 vss nmos_lvt l=20n nfin=1 m={nseg}
NS2 w posb y1 vdd_front pmos_lvt l=20n nfin=1 m={nseg}
NS3 w posb y2 vss nmos_lvt l=20n nfin=1 m={nseg}
NS4 w pos y2 vdd_front pmos_lvt l=20n nfin=1 m={nseg}
Cw w vss {0.15f*cap_scale*nseg}
NI1p z w vdd_front vdd_front pmos_lvt l=20n nfin=3 m={nseg}
NI1n z w vss vss nmos_lvt l=20n nfin=3 m={nseg}
Cz z vss {0.15f*cap_scale*nseg}
* sized for the 2-unit segment, ~8 fF
NI2p d z vdd_front vdd_front pmos_lvt l=20n nfin=10 m={nseg}
NI2n d z vss vss nmos_lvt l=20n nfin=10 m={nseg}
* data line wire, 5 um
Cwd d vss {1.0f*cap_scale*wire_scale*nseg}
* legs, m = mult units
* a fractional m stands for the smaller devices of the 1/8 to 1/2 unit segments
* base leg, 4.35 kOhm (0.689), devices 0.79 kOhm
NPb xb d vdd vdd pmos_lvt l=20n nfin=12 m={mult}
NNb xb d vss vss nmos_lvt l=20n nfin=9 m={mult}
Rb xb out {3.56k*res_scale/mult}
Cxb xb vss {0.15f*cap_scale*mult}
* bit 5, 7.5 kOhm (0.4), devices 1.1 kOhm
NTp5 gp5 en_pu_b5 d vdd pmos_lvt l=20n nfin=1 m={mult}
NTn5 gp5 en_pu5 d vss nmos_lvt l=20n nfin=1 m={mult}
NOp5 gp5 en_pu5 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTq5 gn5 en_pd_b5 d vdd pmos_lvt l=20n nfin=1 m={mult}
NTo5 gn5 en_pd5 d vss nmos_lvt l=20n nfin=1 m={mult}
NOn5 gn5 en_pd_b5 vss vss nmos_lvt l=20n nfin=1 m={mult}
NP5 x5 gp5 vdd vdd pmos_lvt l=20n nfin=9 m={mult}
NN5 x5 gn5 vss vss nmos_lvt l=20n nfin=6 m={mult}
R5 x5 out {6.4k*res_scale/mult}
Cgp5 gp5 vss {0.15f*cap_scale*mult}
Cgn5 gn5 vss {0.15f*cap_scale*mult}
Cx5 x5 vss {0.15f*cap_scale*mult}
* bit 4, 15 kOhm (0.2), devices 2.35 kOhm
NTp4 gp4 en_pu_b4 d vdd pmos_lvt l=20n nfin=1 m={mult}
NTn4 gp4 en_pu4 d vss nmos_lvt l=20n nfin=1 m={mult}
NOp4 gp4 en_pu4 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTq4 gn4 en_pd_b4 d vdd pmos_lvt l=20n nfin=1 m={mult}
NTo4 gn4 en_pd4 d vss nmos_lvt l=20n nfin=1 m={mult}
NOn4 gn4 en_pd_b4 vss vss nmos_lvt l=20n nfin=1 m={mult}
NP4 x4 gp4 vdd vdd pmos_lvt l=20n nfin=4 m={mult}
NN4 x4 gn4 vss vss nmos_lvt l=20n nfin=3 m={mult}
R4 x4 out {12.65k*res_scale/mult}
Cgp4 gp4 vss {0.15f*cap_scale*mult}
Cgn4 gn4 vss {0.15f*cap_scale*mult}
Cx4 x4 vss {0.15f*cap_scale*mult}
* bit 3, 30 kOhm (0.1), devices 4.1 kOhm
NTp3 gp3 en_pu_b3 d vdd pmos_lvt l=20n nfin=1 m={mult}
NTn3 gp3 en_pu3 d vss nmos_lvt l=20n nfin=1 m={mult}
NOp3 gp3 en_pu3 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTq3 gn3 en_pd_b3 d vdd pmos_lvt l=20n nfin=1 m={mult}
NTo3 gn3 en_pd3 d vss nmos_lvt l=20n nfin=1 m={mult}
NOn3 gn3 en_pd_b3 vss vss nmos_lvt l=20n nfin=1 m={mult}
NP3 x3 gp3 vdd vdd pmos_lvt l=20n nfin=2 m={mult}
NN3 x3 gn3 vss vss nmos_lvt l=20n nfin=2 m={mult}
R3 x3 out {25.9k*res_scale/mult}
Cgp3 gp3 vss {0.15f*cap_scale*mult}
Cgn3 gn3 vss {0.15f*cap_scale*mult}
Cx3 x3 vss {0.15f*cap_scale*mult}
.ends sst_trim
