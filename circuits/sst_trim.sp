* sst_trim: trim segment of one side, a static pick of M, L, not M or not L
.subckt sst_trim mm ml selm sell pos posb en_pu5 en_pu4 en_pu3 en_pu_b5 en_pu_b4 en_pu_b3
+ en_pd5 en_pd4 en_pd3 en_pd_b5 en_pd_b4 en_pd_b3 out vdd_front vdd vss params: mult=1 weight=1
* the front end has its own supply, vdd_front, so that its energy is booked with the pre-drivers;
* on chip vdd_front and vdd are the one vdd_tx
* front end, one a segment
NA1 x mm na1 vss nmos_lvt l=20n nfin=2 m={mult} asej=918a adej=918a psej=68n pdej=68n
NA2 na1 selm vss vss nmos_lvt l=20n nfin=2 m={mult} asej=1836a adej=918a psej=190n pdej=68n
NA3 x ml na2 vss nmos_lvt l=20n nfin=2 m={mult} asej=918a adej=918a psej=68n pdej=68n
NA4 na2 sell vss vss nmos_lvt l=20n nfin=2 m={mult} asej=1836a adej=918a psej=190n pdej=68n
NA5 x mm pa1 vdd_front pmos_lvt l=20n nfin=2 m={mult} asej=918a adej=918a psej=68n pdej=68n
NA6 x selm pa1 vdd_front pmos_lvt l=20n nfin=2 m={mult} asej=918a adej=918a psej=68n pdej=68n
NA7 pa1 ml vdd_front vdd_front pmos_lvt l=20n nfin=2 m={mult} asej=1836a adej=918a psej=190n pdej=68n
NA8 pa1 sell vdd_front vdd_front pmos_lvt l=20n nfin=2 m={mult} asej=1836a adej=918a psej=190n pdej=68n
Cna1 na1 vss {0.15f*cap_scale*mult}
Cna2 na2 vss {0.15f*cap_scale*mult}
Cpa1 pa1 vss {0.15f*cap_scale*mult}
Cx x vss {0.15f*cap_scale*mult}
* polarity, pass gate (y1 = x) and matched inverter (y2 = !x)
NT1 y1 vdd_front x vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NT2 y1 vss x vdd_front pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NI0p y2 x vdd_front vdd_front pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NI0n y2 x vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
Cy1 y1 vss {0.15f*cap_scale*mult}
Cy2 y2 vss {0.15f*cap_scale*mult}
* static pick, pos high takes y1 and the pad goes up on a 1
NS1 w pos y1 vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NS2 w posb y1 vdd_front pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NS3 w posb y2 vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NS4 w pos y2 vdd_front pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
Cw w vss {0.15f*cap_scale*mult}
NI1p z w vdd_front vdd_front pmos_lvt l=20n nfin=3 m={mult} asej=2754a adej=2754a psej=285n pdej=285n
NI1n z w vss vss nmos_lvt l=20n nfin=3 m={mult} asej=2754a adej=2754a psej=285n pdej=285n
Cz z vss {0.15f*cap_scale*mult}
* sized for the 2-unit segment, ~8 fF
NI2p d z vdd_front vdd_front pmos_lvt l=20n nfin=10 m={mult} asej=9180a adej=4590a psej=950n pdej=340n
NI2n d z vss vss nmos_lvt l=20n nfin=10 m={mult} asej=9180a adej=4590a psej=950n pdej=340n
* data line wire, 5 um
Cwd d vss {1.0f*cap_scale*wire_scale*mult}
* legs, m = mult units
* weight is the segment's share of a unit; each leg is its unit leg scaled by 1 / weight.
* devices keep whole fins, max(1, nint(fins x weight)), so below one unit they are a little larger
* than their share and the resistor takes the rest: R = leg / weight - mean of the P and N devices.
* base leg, 4.35 kOhm (0.689), devices 0.79 kOhm at 12/9 fins
NPb xb d vdd vdd pmos_lvt l=20n nfin={max(1,nint(12*weight))} m={mult} asej={918e-18*(max(1,nint(12*weight)))} adej={918e-18*(max(1,nint(12*weight)))} psej={95e-9*(max(1,nint(12*weight)))} pdej={95e-9*(max(1,nint(12*weight)))}
NNb xb d vss vss nmos_lvt l=20n nfin={max(1,nint(9*weight))} m={mult} asej={918e-18*(max(1,nint(9*weight)))} adej={918e-18*(max(1,nint(9*weight)))} psej={95e-9*(max(1,nint(9*weight)))} pdej={95e-9*(max(1,nint(9*weight)))}
Rb xb out {(4.35k/weight - 0.395k*(12/max(1,nint(12*weight)) + 9/max(1,nint(9*weight))))*res_scale/mult}
Cxb xb vss {0.15f*cap_scale*mult}
* bit 5, 7.5 kOhm (0.4), devices 1.1 kOhm at 9/6 fins
NTp5 gp5 en_pu_b5 d vdd pmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={459e-18*(max(1,nint(weight)))} adej={459e-18*(max(1,nint(weight)))} psej={34e-9*(max(1,nint(weight)))} pdej={34e-9*(max(1,nint(weight)))}
NTn5 gp5 en_pu5 d vss nmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={459e-18*(max(1,nint(weight)))} adej={918e-18*(max(1,nint(weight)))} psej={34e-9*(max(1,nint(weight)))} pdej={95e-9*(max(1,nint(weight)))}
NOp5 gp5 en_pu5 vdd vdd pmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={918e-18*(max(1,nint(weight)))} adej={459e-18*(max(1,nint(weight)))} psej={95e-9*(max(1,nint(weight)))} pdej={34e-9*(max(1,nint(weight)))}
NTq5 gn5 en_pd_b5 d vdd pmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={459e-18*(max(1,nint(weight)))} adej={918e-18*(max(1,nint(weight)))} psej={34e-9*(max(1,nint(weight)))} pdej={95e-9*(max(1,nint(weight)))}
NTo5 gn5 en_pd5 d vss nmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={459e-18*(max(1,nint(weight)))} adej={459e-18*(max(1,nint(weight)))} psej={34e-9*(max(1,nint(weight)))} pdej={34e-9*(max(1,nint(weight)))}
NOn5 gn5 en_pd_b5 vss vss nmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={918e-18*(max(1,nint(weight)))} adej={459e-18*(max(1,nint(weight)))} psej={95e-9*(max(1,nint(weight)))} pdej={34e-9*(max(1,nint(weight)))}
NP5 x5 gp5 vdd vdd pmos_lvt l=20n nfin={max(1,nint(9*weight))} m={mult} asej={918e-18*(max(1,nint(9*weight)))} adej={918e-18*(max(1,nint(9*weight)))} psej={95e-9*(max(1,nint(9*weight)))} pdej={95e-9*(max(1,nint(9*weight)))}
NN5 x5 gn5 vss vss nmos_lvt l=20n nfin={max(1,nint(6*weight))} m={mult} asej={918e-18*(max(1,nint(6*weight)))} adej={918e-18*(max(1,nint(6*weight)))} psej={95e-9*(max(1,nint(6*weight)))} pdej={95e-9*(max(1,nint(6*weight)))}
R5 x5 out {(7.5k/weight - 0.55k*(9/max(1,nint(9*weight)) + 6/max(1,nint(6*weight))))*res_scale/mult}
Cgp5 gp5 vss {0.15f*cap_scale*mult}
Cgn5 gn5 vss {0.15f*cap_scale*mult}
Cx5 x5 vss {0.15f*cap_scale*mult}
* bit 4, 15 kOhm (0.2), devices 2.35 kOhm at 4/3 fins
NTp4 gp4 en_pu_b4 d vdd pmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={459e-18*(max(1,nint(weight)))} adej={459e-18*(max(1,nint(weight)))} psej={34e-9*(max(1,nint(weight)))} pdej={34e-9*(max(1,nint(weight)))}
NTn4 gp4 en_pu4 d vss nmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={459e-18*(max(1,nint(weight)))} adej={918e-18*(max(1,nint(weight)))} psej={34e-9*(max(1,nint(weight)))} pdej={95e-9*(max(1,nint(weight)))}
NOp4 gp4 en_pu4 vdd vdd pmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={918e-18*(max(1,nint(weight)))} adej={459e-18*(max(1,nint(weight)))} psej={95e-9*(max(1,nint(weight)))} pdej={34e-9*(max(1,nint(weight)))}
NTq4 gn4 en_pd_b4 d vdd pmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={459e-18*(max(1,nint(weight)))} adej={918e-18*(max(1,nint(weight)))} psej={34e-9*(max(1,nint(weight)))} pdej={95e-9*(max(1,nint(weight)))}
NTo4 gn4 en_pd4 d vss nmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={459e-18*(max(1,nint(weight)))} adej={459e-18*(max(1,nint(weight)))} psej={34e-9*(max(1,nint(weight)))} pdej={34e-9*(max(1,nint(weight)))}
NOn4 gn4 en_pd_b4 vss vss nmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={918e-18*(max(1,nint(weight)))} adej={459e-18*(max(1,nint(weight)))} psej={95e-9*(max(1,nint(weight)))} pdej={34e-9*(max(1,nint(weight)))}
NP4 x4 gp4 vdd vdd pmos_lvt l=20n nfin={max(1,nint(4*weight))} m={mult} asej={918e-18*(max(1,nint(4*weight)))} adej={918e-18*(max(1,nint(4*weight)))} psej={95e-9*(max(1,nint(4*weight)))} pdej={95e-9*(max(1,nint(4*weight)))}
NN4 x4 gn4 vss vss nmos_lvt l=20n nfin={max(1,nint(3*weight))} m={mult} asej={918e-18*(max(1,nint(3*weight)))} adej={918e-18*(max(1,nint(3*weight)))} psej={95e-9*(max(1,nint(3*weight)))} pdej={95e-9*(max(1,nint(3*weight)))}
R4 x4 out {(15k/weight - 1.175k*(4/max(1,nint(4*weight)) + 3/max(1,nint(3*weight))))*res_scale/mult}
Cgp4 gp4 vss {0.15f*cap_scale*mult}
Cgn4 gn4 vss {0.15f*cap_scale*mult}
Cx4 x4 vss {0.15f*cap_scale*mult}
* bit 3, 30 kOhm (0.1), devices 4.1 kOhm at 2/2 fins
NTp3 gp3 en_pu_b3 d vdd pmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={459e-18*(max(1,nint(weight)))} adej={459e-18*(max(1,nint(weight)))} psej={34e-9*(max(1,nint(weight)))} pdej={34e-9*(max(1,nint(weight)))}
NTn3 gp3 en_pu3 d vss nmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={459e-18*(max(1,nint(weight)))} adej={918e-18*(max(1,nint(weight)))} psej={34e-9*(max(1,nint(weight)))} pdej={95e-9*(max(1,nint(weight)))}
NOp3 gp3 en_pu3 vdd vdd pmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={918e-18*(max(1,nint(weight)))} adej={459e-18*(max(1,nint(weight)))} psej={95e-9*(max(1,nint(weight)))} pdej={34e-9*(max(1,nint(weight)))}
NTq3 gn3 en_pd_b3 d vdd pmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={918e-18*(max(1,nint(weight)))} adej={918e-18*(max(1,nint(weight)))} psej={95e-9*(max(1,nint(weight)))} pdej={95e-9*(max(1,nint(weight)))}
NTo3 gn3 en_pd3 d vss nmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={918e-18*(max(1,nint(weight)))} adej={459e-18*(max(1,nint(weight)))} psej={95e-9*(max(1,nint(weight)))} pdej={34e-9*(max(1,nint(weight)))}
NOn3 gn3 en_pd_b3 vss vss nmos_lvt l=20n nfin={max(1,nint(weight))} m={mult} asej={918e-18*(max(1,nint(weight)))} adej={459e-18*(max(1,nint(weight)))} psej={95e-9*(max(1,nint(weight)))} pdej={34e-9*(max(1,nint(weight)))}
NP3 x3 gp3 vdd vdd pmos_lvt l=20n nfin={max(1,nint(2*weight))} m={mult} asej={918e-18*(max(1,nint(2*weight)))} adej={918e-18*(max(1,nint(2*weight)))} psej={95e-9*(max(1,nint(2*weight)))} pdej={95e-9*(max(1,nint(2*weight)))}
NN3 x3 gn3 vss vss nmos_lvt l=20n nfin={max(1,nint(2*weight))} m={mult} asej={918e-18*(max(1,nint(2*weight)))} adej={918e-18*(max(1,nint(2*weight)))} psej={95e-9*(max(1,nint(2*weight)))} pdej={95e-9*(max(1,nint(2*weight)))}
R3 x3 out {(30k/weight - 2.05k*(2/max(1,nint(2*weight)) + 2/max(1,nint(2*weight))))*res_scale/mult}
Cgp3 gp3 vss {0.15f*cap_scale*mult}
Cgn3 gn3 vss {0.15f*cap_scale*mult}
Cx3 x3 vss {0.15f*cap_scale*mult}
.ends sst_trim
