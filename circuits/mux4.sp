* mux4: quarter-rate CMOS 4:1 of one stream, 4 Gb/s x 4 to 16 GBd
.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 y vdd vss params: drive=1
* branch 0, window ck0 high and ck90 low
* data settles 125 ps before its window, so the data device sits at the rail and the clocks next to m
* the side whose data device is off meets m with its inner nodes' charge: the resets set s_b to vdd and
* t_b to vss in the two windows before each window, so that charge no longer remembers earlier symbols
Nb0p1 s0a d0 vdd vdd pmos_lvt l=20n nfin=4 asej=3672a adej=1836a psej=380n pdej=136n   ; 4 against 3 fins, equal edges on m
Nb0p2 s0b ck90 s0a vdd pmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=102n pdej=102n   ; one fin less pays for the resets' clock load
Nb0p3 m ck180 s0b vdd pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n
Nb0n3 m ck0 t0b vss nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=102n pdej=102n
Nb0n2 t0b ck270 t0a vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
Nb0n1 t0a d0 vss vss nmos_lvt l=20n nfin=3 asej=2754a adej=1377a psej=285n pdej=102n
Nb0rp s0b ck0 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n   ; 1 fin: the reset has two windows
Nb0rn t0b ck180 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
* branch 1, window ck90 high and ck180 low
Nb1p1 s1a d1 vdd vdd pmos_lvt l=20n nfin=4 asej=3672a adej=1836a psej=380n pdej=136n
Nb1p2 s1b ck180 s1a vdd pmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=102n pdej=102n
Nb1p3 m ck270 s1b vdd pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n
Nb1n3 m ck90 t1b vss nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=102n pdej=102n
Nb1n2 t1b ck0 t1a vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
Nb1n1 t1a d1 vss vss nmos_lvt l=20n nfin=3 asej=2754a adej=1377a psej=285n pdej=102n
Nb1rp s1b ck90 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Nb1rn t1b ck270 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
* branch 2, window ck180 high and ck270 low
Nb2p1 s2a d2 vdd vdd pmos_lvt l=20n nfin=4 asej=3672a adej=1836a psej=380n pdej=136n
Nb2p2 s2b ck270 s2a vdd pmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=102n pdej=102n
Nb2p3 m ck0 s2b vdd pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n
Nb2n3 m ck180 t2b vss nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=102n pdej=102n
Nb2n2 t2b ck90 t2a vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
Nb2n1 t2a d2 vss vss nmos_lvt l=20n nfin=3 asej=2754a adej=1377a psej=285n pdej=102n
Nb2rp s2b ck180 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Nb2rn t2b ck0 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
* branch 3, window ck270 high and ck0 low
Nb3p1 s3a d3 vdd vdd pmos_lvt l=20n nfin=4 asej=3672a adej=1836a psej=380n pdej=136n
Nb3p2 s3b ck0 s3a vdd pmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=102n pdej=102n
Nb3p3 m ck90 s3b vdd pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n
Nb3n3 m ck270 t3b vss nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=102n pdej=102n
Nb3n2 t3b ck180 t3a vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
Nb3n1 t3a d3 vss vss nmos_lvt l=20n nfin=3 asej=2754a adej=1377a psej=285n pdej=102n
Nb3rp s3b ck270 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Nb3rn t3b ck90 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
* output stage, fan-out ~3 a stage
Nop1 o1 m vdd vdd pmos_lvt l=20n nfin=5 asej=4590a adej=4590a psej=475n pdej=475n   ; light load on m keeps the window edge fast
Non1 o1 m vss vss nmos_lvt l=20n nfin=5 asej=4590a adej=4590a psej=475n pdej=475n
Nop2 o2 o1 vdd vdd pmos_lvt l=20n nfin={max(1,nint(16*drive))} asej={918e-18*(max(1,nint(16*drive)))} adej={918e-18*(max(1,nint(16*drive)))} psej={95e-9*(max(1,nint(16*drive)))} pdej={95e-9*(max(1,nint(16*drive)))}
Non2 o2 o1 vss vss nmos_lvt l=20n nfin={max(1,nint(15*drive))} asej={918e-18*(max(1,nint(15*drive)))} adej={918e-18*(max(1,nint(15*drive)))} psej={95e-9*(max(1,nint(15*drive)))} pdej={95e-9*(max(1,nint(15*drive)))}
Nop3 y o2 vdd vdd pmos_lvt l=20n nfin={max(1,nint(60*drive))} asej={918e-18*(max(1,nint(60*drive)))} adej={918e-18*(max(1,nint(60*drive)))} psej={95e-9*(max(1,nint(60*drive)))} pdej={95e-9*(max(1,nint(60*drive)))}   ; a main stream's 8 fF of wire and 19 fF of predrv inputs in 14 ps at ss_hot
Non3 y o2 vss vss nmos_lvt l=20n nfin={max(1,nint(44*drive))} asej={918e-18*(max(1,nint(44*drive)))} adej={918e-18*(max(1,nint(44*drive)))} psej={95e-9*(max(1,nint(44*drive)))} pdej={95e-9*(max(1,nint(44*drive)))}
* local nets
C_m m vss {0.15f*cap_scale}
C_o1 o1 vss {0.15f*cap_scale}
C_o2 o2 vss {0.15f*cap_scale}
* stack and inner nodes
C_s0a s0a vss {0.15f*cap_scale}
C_s0b s0b vss {0.15f*cap_scale}
C_s1a s1a vss {0.15f*cap_scale}
C_s1b s1b vss {0.15f*cap_scale}
C_s2a s2a vss {0.15f*cap_scale}
C_s2b s2b vss {0.15f*cap_scale}
C_s3a s3a vss {0.15f*cap_scale}
C_s3b s3b vss {0.15f*cap_scale}
C_t0a t0a vss {0.15f*cap_scale}
C_t0b t0b vss {0.15f*cap_scale}
C_t1a t1a vss {0.15f*cap_scale}
C_t1b t1b vss {0.15f*cap_scale}
C_t2a t2a vss {0.15f*cap_scale}
C_t2b t2b vss {0.15f*cap_scale}
C_t3a t3a vss {0.15f*cap_scale}
C_t3b t3b vss {0.15f*cap_scale}
.ends mux4
