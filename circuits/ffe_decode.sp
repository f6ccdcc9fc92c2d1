* ffe_decode: the FFE codes into the tap selects of the unit groups, static CMOS on the pre-drivers' supply
.subckt ffe_decode pre3 pre2 pre1 pre0 post4 post3 post2 post1 post0
+ sel_po1 selb_po1 sel_po2 selb_po2 sel_po4 selb_po4 sel_po8 selb_po8 sel_po3 selb_po3
+ sel_pr1 selb_pr1 sel_pr2 selb_pr2 sel_pr4 selb_pr4 sel_pr3 selb_pr3 vdd vss
* Post tap, 18 units in groups of 1, 2, 4, 8 and 3. FFE_POST c (0..18): the 3-unit group takes c4, and the
* binary groups c, or c - 3 = 13..15 once c4 is set: b0 = c0 ^ c4, b1 = c1 | c4 c0, b2 = c2 | c4, b3 = c3 | c4.
* Pre tap, 10 units in groups of 1, 2, 4 and 3, the same with FFE_PRE's c3 (8..10 -> 3 + 5..7).
* A group's sel (main) is its bit's inverse and selb (tap) the bit. The selects are static, but each drives
* its group's predrv selects (8 fins of gate a unit, 64 for the 8-unit group) and 4 fF of line: 2-fin
* gates settle them within about 200 ps at ss_hot; the two inner complements (c0b, p0b) are 1-fin.
* post: 3-unit group, sel = !c4 (also c4's complement for the XNOR)
NPa sel_po3 post4 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NNa sel_po3 post4 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NPb selb_po3 sel_po3 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NNb selb_po3 sel_po3 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
* post: c0's complement for the XNOR
NPc c0b post0 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
NNc c0b post0 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Cc0b c0b vss {0.15f*cap_scale}
* post: 8-unit group, sel = !(c3 | c4), NOR2
NPd1 pd1 post3 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPd2 sel_po8 post4 pd1 vdd pmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
NNd1 sel_po8 post3 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NNd2 sel_po8 post4 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPe selb_po8 sel_po8 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NNe selb_po8 sel_po8 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
Cpd1 pd1 vss {0.15f*cap_scale}
* post: 4-unit group, sel = !(c2 | c4), NOR2
NPf1 pf1 post2 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPf2 sel_po4 post4 pf1 vdd pmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
NNf1 sel_po4 post2 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NNf2 sel_po4 post4 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPg selb_po4 sel_po4 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NNg selb_po4 sel_po4 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
Cpf1 pf1 vss {0.15f*cap_scale}
* post: 2-unit group, sel = !(c1 | c4 c0), AOI21
NNh1 sel_po2 post4 nh1 vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NNh2 nh1 post0 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NNh3 sel_po2 post1 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPh1 ph1 post1 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPh2 sel_po2 post4 ph1 vdd pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NPh3 sel_po2 post0 ph1 vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPi selb_po2 sel_po2 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NNi selb_po2 sel_po2 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
Cnh1 nh1 vss {0.15f*cap_scale}
Cph1 ph1 vss {0.15f*cap_scale}
* post: 1-unit group, sel = !(c0 ^ c4) = !(c0 !c4 + !c0 c4), AOI22
NNj1 sel_po1 post0 nj1 vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NNj2 nj1 sel_po3 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NNj3 sel_po1 c0b nj2 vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NNj4 nj2 post4 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPj1 pj1 post0 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPj2 pj1 sel_po3 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPj3 sel_po1 c0b pj1 vdd pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NPj4 sel_po1 post4 pj1 vdd pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NPk selb_po1 sel_po1 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NNk selb_po1 sel_po1 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
Cnj1 nj1 vss {0.15f*cap_scale}
Cnj2 nj2 vss {0.15f*cap_scale}
Cpj1 pj1 vss {0.15f*cap_scale}
* pre: 3-unit group, sel = !c3 (also c3's complement for the XNOR)
NPl sel_pr3 pre3 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NNl sel_pr3 pre3 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NPm selb_pr3 sel_pr3 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NNm selb_pr3 sel_pr3 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
* pre: c0's complement for the XNOR
NPn p0b pre0 vdd vdd pmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
NNn p0b pre0 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=918a psej=95n pdej=95n
Cp0b p0b vss {0.15f*cap_scale}
* pre: 4-unit group, sel = !(c2 | c3), NOR2
NPo1 po1 pre2 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPo2 sel_pr4 pre3 po1 vdd pmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
NNo1 sel_pr4 pre2 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NNo2 sel_pr4 pre3 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPp selb_pr4 sel_pr4 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NNp selb_pr4 sel_pr4 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
Cpo1 po1 vss {0.15f*cap_scale}
* pre: 2-unit group, sel = !(c1 | c3 c0), AOI21
NNq1 sel_pr2 pre3 nq1 vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NNq2 nq1 pre0 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NNq3 sel_pr2 pre1 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPq1 pq1 pre1 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPq2 sel_pr2 pre3 pq1 vdd pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NPq3 sel_pr2 pre0 pq1 vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPr selb_pr2 sel_pr2 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NNr selb_pr2 sel_pr2 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
Cnq1 nq1 vss {0.15f*cap_scale}
Cpq1 pq1 vss {0.15f*cap_scale}
* pre: 1-unit group, sel = !(c0 ^ c3), AOI22
NNs1 sel_pr1 pre0 ns1 vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NNs2 ns1 sel_pr3 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NNs3 sel_pr1 p0b ns2 vss nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NNs4 ns2 pre3 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPs1 ps1 pre0 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPs2 ps1 sel_pr3 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=918a psej=190n pdej=68n
NPs3 sel_pr1 p0b ps1 vdd pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NPs4 sel_pr1 pre3 ps1 vdd pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=68n pdej=68n
NPt selb_pr1 sel_pr1 vdd vdd pmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
NNt selb_pr1 sel_pr1 vss vss nmos_lvt l=20n nfin=2 asej=1836a adej=1836a psej=190n pdej=190n
Cns1 ns1 vss {0.15f*cap_scale}
Cns2 ns2 vss {0.15f*cap_scale}
Cps1 ps1 vss {0.15f*cap_scale}
.ends ffe_decode
