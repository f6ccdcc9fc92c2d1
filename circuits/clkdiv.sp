* clkdiv: divider of CK0 for the 2:1 stage and the logic
.subckt clkdiv ck0 ck180 rstb ck2g ck2g_b sel23 ck1g vdd vss
* reset complement
Nrsp rst rstb vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Nrsn rst rstb vss vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
* ck0 divide-by-2, on the select's critical path
Nt1a q1s q1 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
Nt1b x1 ck0 q1s vdd pmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
Nt1c x1 q1 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Nt1d y1 ck0 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n   ; precharge in 125 ps of ck0 low
Nt1e y1 rstb vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n   ; reset holds y1 high
Nt1f y1 x1 y1a vss nmos_lvt l=20n nfin=3 asej=1377a adej=2754a psej=102n pdej=285n   ; 3 fins for a fast y1 fall
Nt1g y1a ck0 y1b vss nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=102n pdej=102n
Nt1h y1b rstb vss vss nmos_lvt l=20n nfin=3 asej=2754a adej=1377a psej=285n pdej=102n
Nt1i q1 y1 vdd vdd pmos_lvt l=20n nfin=6 asej=5508a adej=5508a psej=570n pdej=570n   ; 6 fins: q1's rise starts the ck2g rise, the select's critical path
Nt1j q1 ck0 q1a vss nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=136n pdej=136n   ; 4 fins for the larger buffers on q1
Nt1k q1a y1 vss vss nmos_lvt l=20n nfin=4 asej=3672a adej=1836a psej=380n pdej=136n
Nt1r q1 rst vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n   ; reset holds ck2g low
* ck2g buffer
NA1p nA q1 vdd vdd pmos_lvt l=20n nfin=10 asej=9180a adej=9180a psej=950n pdej=950n   ; fan-out ~6
NA1n nA q1 vss vss nmos_lvt l=20n nfin=9 asej=8262a adej=8262a psej=855n pdej=855n
NA2p ck2g nA vdd vdd pmos_lvt l=20n nfin=64 asej=58752a adej=58752a psej=6080n pdej=6080n   ; ~45 fF with the ser21 junctions, 16 ps at ss_hot
NA2n ck2g nA vss vss nmos_lvt l=20n nfin=54 asej=49572a adej=49572a psej=5130n pdej=5130n
* ck2g_b buffer, three lighter stages to arrive with ck2g
NB1p nB1 q1 vdd vdd pmos_lvt l=20n nfin=4 asej=3672a adej=3672a psej=380n pdej=380n
NB1n nB1 q1 vss vss nmos_lvt l=20n nfin=4 asej=3672a adej=3672a psej=380n pdej=380n
NB2p nB2 nB1 vdd vdd pmos_lvt l=20n nfin=16 asej=14688a adej=14688a psej=1520n pdej=1520n
NB2n nB2 nB1 vss vss nmos_lvt l=20n nfin=14 asej=12852a adej=12852a psej=1330n pdej=1330n
NB3p ck2g_b nB2 vdd vdd pmos_lvt l=20n nfin=54 asej=49572a adej=49572a psej=5130n pdej=5130n   ; ~35 fF, falls with the ck2g rise
NB3n ck2g_b nB2 vss vss nmos_lvt l=20n nfin=46 asej=42228a adej=42228a psej=4370n pdej=4370n
* sel23 flop on ck180
Nsa ss1 ck2g_b vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
Nsb sx ck180 ss1 vdd pmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
Nsc sx ck2g_b vss vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Nsd sy ck180 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Nse sy sx sy1 vss nmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
Nsf sy1 ck180 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
Nsg sq sy vdd vdd pmos_lvt l=20n nfin=3 asej=2754a adej=2754a psej=285n pdej=285n
Nsh sq ck180 sq1 vss nmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
Nsi sq1 sy vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
* sel23 buffer, ~20 fF
NS1p nS sq vdd vdd pmos_lvt l=20n nfin=5 asej=4590a adej=4590a psej=475n pdej=475n
NS1n nS sq vss vss nmos_lvt l=20n nfin=4 asej=3672a adej=3672a psej=380n pdej=380n
NS2p sel23 nS vdd vdd pmos_lvt l=20n nfin=20 asej=18360a adej=18360a psej=1900n pdej=1900n
NS2n sel23 nS vss vss nmos_lvt l=20n nfin=17 asej=15606a adej=15606a psej=1615n pdej=1615n
* ck2g divide-by-2, not critical
Nt4a q4s q4 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nt4b x4 ck2g q4s vdd pmos_lvt l=20n nfin=1 asej=459a adej=918a psej=34n pdej=95n
Nt4c x4 q4 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Nt4d y4 ck2g vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nt4e y4 rstb vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Nt4f y4 x4 y4a vss nmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
Nt4g y4a ck2g y4b vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
Nt4h y4b rstb vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
Nt4i q4 y4 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
Nt4j q4 ck2g q4a vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
Nt4k q4a y4 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
Nt4r q4 rst vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
* ck1g buffer
NC1p nC q4 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NC1n nC q4 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NC2p ck1g nC vdd vdd pmos_lvt l=20n nfin=6 asej=5508a adej=5508a psej=570n pdej=570n
NC2n ck1g nC vss vss nmos_lvt l=20n nfin=5 asej=4590a adej=4590a psej=475n pdej=475n
* local nets
C_rst rst vss {0.15f*cap_scale}
C_x1 x1 vss {0.15f*cap_scale}
C_y1 y1 vss {0.15f*cap_scale}
C_q1 q1 vss {0.15f*cap_scale}
C_nA nA vss {0.15f*cap_scale}
C_nB1 nB1 vss {0.15f*cap_scale}
C_nB2 nB2 vss {0.15f*cap_scale}
C_sx sx vss {0.15f*cap_scale}
C_sy sy vss {0.15f*cap_scale}
C_sq sq vss {0.15f*cap_scale}
C_nS nS vss {0.15f*cap_scale}
C_x4 x4 vss {0.15f*cap_scale}
C_y4 y4 vss {0.15f*cap_scale}
C_q4 q4 vss {0.15f*cap_scale}
C_nC nC vss {0.15f*cap_scale}
* stack and inner nodes
C_q1a q1a vss {0.15f*cap_scale}
C_q1s q1s vss {0.15f*cap_scale}
C_q4a q4a vss {0.15f*cap_scale}
C_q4s q4s vss {0.15f*cap_scale}
C_sq1 sq1 vss {0.15f*cap_scale}
C_ss1 ss1 vss {0.15f*cap_scale}
C_sy1 sy1 vss {0.15f*cap_scale}
C_y1a y1a vss {0.15f*cap_scale}
C_y1b y1b vss {0.15f*cap_scale}
C_y4a y4a vss {0.15f*cap_scale}
C_y4b y4b vss {0.15f*cap_scale}
.ends clkdiv
