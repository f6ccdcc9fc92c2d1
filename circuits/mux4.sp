* mux4: quarter-rate CMOS 4:1 of one stream, 4 Gb/s x 4 to 16 GBd
.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 y vdd vss params: drive=1
* windows, w_i high and wb_i low while ck(i) is high and ck(i+1) is low
* each window is made here from the phases, so that the device next to m is on for its own 62.5 ps only
Nw0n1 wb0 ck0 u0 vss nmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n   ; the opening edge (ck(i) rise) next to the output
Nw0n2 u0 ck270 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n   ; 2 fins in the stack, 1 in parallel: 12 fins a phase keep clkbuf's edge
Nw0p1 wb0 ck0 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nw0p2 wb0 ck270 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nw0p3 w0 ck180 v0 vdd pmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n   ; the opening edge (ck(i+2) fall) next to the output
Nw0p4 v0 ck90 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
Nw0n3 w0 ck180 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nw0n4 w0 ck90 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nw1n1 wb1 ck90 u1 vss nmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
Nw1n2 u1 ck0 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
Nw1p1 wb1 ck90 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nw1p2 wb1 ck0 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nw1p3 w1 ck270 v1 vdd pmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
Nw1p4 v1 ck180 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
Nw1n3 w1 ck270 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nw1n4 w1 ck180 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nw2n1 wb2 ck180 u2 vss nmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
Nw2n2 u2 ck90 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
Nw2p1 wb2 ck180 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nw2p2 wb2 ck90 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nw2p3 w2 ck0 v2 vdd pmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
Nw2p4 v2 ck270 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
Nw2n3 w2 ck0 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nw2n4 w2 ck270 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nw3n1 wb3 ck270 u3 vss nmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
Nw3n2 u3 ck180 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
Nw3p1 wb3 ck270 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nw3p2 wb3 ck180 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nw3p3 w3 ck90 v3 vdd pmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
Nw3p4 v3 ck0 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
Nw3n3 w3 ck90 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nw3n4 w3 ck0 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
* branches, data device at the rail and window device at m
* outside its window the off side's inner node is reset to its rail, so it brings the same charge to m
* whatever the branch's previous bit was
Nb0p1 p0 d0 vdd vdd pmos_lvt l=20n nfin=4 asej=3672a adej=1836a psej=380n pdej=136n
Nb0p2 m wb0 p0 vdd pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n
Nb0n2 m w0 n0 vss nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n   ; 4 against the data device's 3: equal rise and fall delays of y
Nb0n1 n0 d0 vss vss nmos_lvt l=20n nfin=3 asej=2754a adej=1377a psej=285n pdej=102n
Nb0rp p0 w0 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n   ; 1 fin: it has the rest of the cycle to reset
Nb0rn n0 wb0 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Nb1p1 p1 d1 vdd vdd pmos_lvt l=20n nfin=4 asej=3672a adej=1836a psej=380n pdej=136n
Nb1p2 m wb1 p1 vdd pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n
Nb1n2 m w1 n1 vss nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n
Nb1n1 n1 d1 vss vss nmos_lvt l=20n nfin=3 asej=2754a adej=1377a psej=285n pdej=102n
Nb1rp p1 w1 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Nb1rn n1 wb1 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Nb2p1 p2 d2 vdd vdd pmos_lvt l=20n nfin=4 asej=3672a adej=1836a psej=380n pdej=136n
Nb2p2 m wb2 p2 vdd pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n
Nb2n2 m w2 n2 vss nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n
Nb2n1 n2 d2 vss vss nmos_lvt l=20n nfin=3 asej=2754a adej=1377a psej=285n pdej=102n
Nb2rp p2 w2 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Nb2rn n2 wb2 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Nb3p1 p3 d3 vdd vdd pmos_lvt l=20n nfin=4 asej=3672a adej=1836a psej=380n pdej=136n
Nb3p2 m wb3 p3 vdd pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n
Nb3n2 m w3 n3 vss nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n
Nb3n1 n3 d3 vss vss nmos_lvt l=20n nfin=3 asej=2754a adej=1377a psej=285n pdej=102n
Nb3rp p3 w3 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Nb3rn n3 wb3 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
* output stage
Nop1 o1 m vdd vdd pmos_lvt l=20n nfin=5 asej=4590a adej=4590a psej=475n pdej=475n   ; light load on m
Non1 o1 m vss vss nmos_lvt l=20n nfin=5 asej=4590a adej=4590a psej=475n pdej=475n
Nop2 o2 o1 vdd vdd pmos_lvt l=20n nfin={max(1,nint(20*drive))} asej={918e-18*(max(1,nint(20*drive)))} adej={918e-18*(max(1,nint(20*drive)))} psej={95e-9*(max(1,nint(20*drive)))} pdej={95e-9*(max(1,nint(20*drive)))}   ; 20/18 sets the rise against the fall of y
Non2 o2 o1 vss vss nmos_lvt l=20n nfin={max(1,nint(18*drive))} asej={918e-18*(max(1,nint(18*drive)))} adej={918e-18*(max(1,nint(18*drive)))} psej={95e-9*(max(1,nint(18*drive)))} pdej={95e-9*(max(1,nint(18*drive)))}
Nop3 y o2 vdd vdd pmos_lvt l=20n nfin={max(1,nint(76*drive))} asej={918e-18*(max(1,nint(76*drive)))} adej={918e-18*(max(1,nint(76*drive)))} psej={95e-9*(max(1,nint(76*drive)))} pdej={95e-9*(max(1,nint(76*drive)))}   ; a main stream's 8 fF of wire and 19 fF of predrv inputs in 12 ps at ss_hot
Non3 y o2 vss vss nmos_lvt l=20n nfin={max(1,nint(58*drive))} asej={918e-18*(max(1,nint(58*drive)))} adej={918e-18*(max(1,nint(58*drive)))} psej={95e-9*(max(1,nint(58*drive)))} pdej={95e-9*(max(1,nint(58*drive)))}
* local nets
C_m m vss {0.15f*cap_scale}
C_o1 o1 vss {0.15f*cap_scale}
C_o2 o2 vss {0.15f*cap_scale}
C_wb0 wb0 vss {0.15f*cap_scale}
C_w0 w0 vss {0.15f*cap_scale}
C_u0 u0 vss {0.15f*cap_scale}
C_v0 v0 vss {0.15f*cap_scale}
C_wb1 wb1 vss {0.15f*cap_scale}
C_w1 w1 vss {0.15f*cap_scale}
C_u1 u1 vss {0.15f*cap_scale}
C_v1 v1 vss {0.15f*cap_scale}
C_wb2 wb2 vss {0.15f*cap_scale}
C_w2 w2 vss {0.15f*cap_scale}
C_u2 u2 vss {0.15f*cap_scale}
C_v2 v2 vss {0.15f*cap_scale}
C_wb3 wb3 vss {0.15f*cap_scale}
C_w3 w3 vss {0.15f*cap_scale}
C_u3 u3 vss {0.15f*cap_scale}
C_v3 v3 vss {0.15f*cap_scale}
C_p0 p0 vss {0.15f*cap_scale}
C_n0 n0 vss {0.15f*cap_scale}
C_p1 p1 vss {0.15f*cap_scale}
C_n1 n1 vss {0.15f*cap_scale}
C_p2 p2 vss {0.15f*cap_scale}
C_n2 n2 vss {0.15f*cap_scale}
C_p3 p3 vss {0.15f*cap_scale}
C_n3 n3 vss {0.15f*cap_scale}
.ends mux4
