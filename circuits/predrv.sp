* predrv: pre-driver of one unit pair, tap select and buffers for both sides
.subckt predrv am al bm bl sel selb pm pl nm nl vdd vss params: mult=1
* MSB path
* tap select, xm = !(am.sel + bm.selb)
NAm1 xm am nam1 vss nmos_lvt l=20n nfin=2 m={mult} asej=918a adej=918a psej=68n pdej=68n
NAm2 nam1 sel vss vss nmos_lvt l=20n nfin=2 m={mult} asej=1836a adej=918a psej=190n pdej=68n
NAm3 xm bm nam2 vss nmos_lvt l=20n nfin=2 m={mult} asej=918a adej=918a psej=68n pdej=68n
NAm4 nam2 selb vss vss nmos_lvt l=20n nfin=2 m={mult} asej=1836a adej=918a psej=190n pdej=68n
NAm5 xm am pam1 vdd pmos_lvt l=20n nfin=2 m={mult} asej=918a adej=918a psej=68n pdej=68n
NAm6 xm sel pam1 vdd pmos_lvt l=20n nfin=2 m={mult} asej=918a adej=918a psej=68n pdej=68n
NAm7 pam1 bm vdd vdd pmos_lvt l=20n nfin=2 m={mult} asej=1836a adej=918a psej=190n pdej=68n
NAm8 pam1 selb vdd vdd pmos_lvt l=20n nfin=2 m={mult} asej=1836a adej=918a psej=190n pdej=68n
Cnam1 nam1 vss {0.15f*cap_scale*mult}
Cnam2 nam2 vss {0.15f*cap_scale*mult}
Cpam1 pam1 vss {0.15f*cap_scale*mult}
Cxm xm vss {0.15f*cap_scale*mult}
* splitter, pass gate to P and inverter to N at equal delay
NTm1 ypm vdd xm vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
NTm2 ypm vss xm vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
NIm0p ynm xm vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
NIm0n ynm xm vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
Cypm ypm vss {0.15f*cap_scale*mult}
Cynm ynm vss {0.15f*cap_scale*mult}
* P side buffer, ~5 fF of data line
NIpm1p zpm ypm vdd vdd pmos_lvt l=20n nfin=3 m={mult} asej=2754a adej=2754a psej=285n pdej=285n
NIpm1n zpm ypm vss vss nmos_lvt l=20n nfin=3 m={mult} asej=2754a adej=2754a psej=285n pdej=285n
NIpm2p pm zpm vdd vdd pmos_lvt l=20n nfin=8 m={mult} asej=7344a adej=7344a psej=760n pdej=760n
NIpm2n pm zpm vss vss nmos_lvt l=20n nfin=8 m={mult} asej=7344a adej=7344a psej=760n pdej=760n
Czpm zpm vss {0.15f*cap_scale*mult}
* N side buffer
NInm1p znm ynm vdd vdd pmos_lvt l=20n nfin=3 m={mult} asej=2754a adej=2754a psej=285n pdej=285n
NInm1n znm ynm vss vss nmos_lvt l=20n nfin=3 m={mult} asej=2754a adej=2754a psej=285n pdej=285n
NInm2p nm znm vdd vdd pmos_lvt l=20n nfin=8 m={mult} asej=7344a adej=7344a psej=760n pdej=760n
NInm2n nm znm vss vss nmos_lvt l=20n nfin=8 m={mult} asej=7344a adej=7344a psej=760n pdej=760n
Cznm znm vss {0.15f*cap_scale*mult}
* data line wires, 5 um each
Cwpm pm vss {1.0f*cap_scale*wire_scale*mult}
Cwnm nm vss {1.0f*cap_scale*wire_scale*mult}
* LSB path
NAl1 xl al nal1 vss nmos_lvt l=20n nfin=2 m={mult} asej=918a adej=918a psej=68n pdej=68n
NAl2 nal1 sel vss vss nmos_lvt l=20n nfin=2 m={mult} asej=1836a adej=918a psej=190n pdej=68n
NAl3 xl bl nal2 vss nmos_lvt l=20n nfin=2 m={mult} asej=918a adej=918a psej=68n pdej=68n
NAl4 nal2 selb vss vss nmos_lvt l=20n nfin=2 m={mult} asej=1836a adej=918a psej=190n pdej=68n
NAl5 xl al pal1 vdd pmos_lvt l=20n nfin=2 m={mult} asej=918a adej=918a psej=68n pdej=68n
NAl6 xl sel pal1 vdd pmos_lvt l=20n nfin=2 m={mult} asej=918a adej=918a psej=68n pdej=68n
NAl7 pal1 bl vdd vdd pmos_lvt l=20n nfin=2 m={mult} asej=1836a adej=918a psej=190n pdej=68n
NAl8 pal1 selb vdd vdd pmos_lvt l=20n nfin=2 m={mult} asej=1836a adej=918a psej=190n pdej=68n
Cnal1 nal1 vss {0.15f*cap_scale*mult}
Cnal2 nal2 vss {0.15f*cap_scale*mult}
Cpal1 pal1 vss {0.15f*cap_scale*mult}
Cxl xl vss {0.15f*cap_scale*mult}
NTl1 ypl vdd xl vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
NTl2 ypl vss xl vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
NIl0p ynl xl vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
NIl0n ynl xl vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
Cypl ypl vss {0.15f*cap_scale*mult}
Cynl ynl vss {0.15f*cap_scale*mult}
* buffers as for MSB, ~4 fF of data line
NIpl1p zpl ypl vdd vdd pmos_lvt l=20n nfin=3 m={mult} asej=2754a adej=2754a psej=285n pdej=285n
NIpl1n zpl ypl vss vss nmos_lvt l=20n nfin=3 m={mult} asej=2754a adej=2754a psej=285n pdej=285n
NIpl2p pl zpl vdd vdd pmos_lvt l=20n nfin=8 m={mult} asej=7344a adej=7344a psej=760n pdej=760n
NIpl2n pl zpl vss vss nmos_lvt l=20n nfin=8 m={mult} asej=7344a adej=7344a psej=760n pdej=760n
Czpl zpl vss {0.15f*cap_scale*mult}
NInl1p znl ynl vdd vdd pmos_lvt l=20n nfin=3 m={mult} asej=2754a adej=2754a psej=285n pdej=285n
NInl1n znl ynl vss vss nmos_lvt l=20n nfin=3 m={mult} asej=2754a adej=2754a psej=285n pdej=285n
NInl2p nl znl vdd vdd pmos_lvt l=20n nfin=8 m={mult} asej=7344a adej=7344a psej=760n pdej=760n
NInl2n nl znl vss vss nmos_lvt l=20n nfin=8 m={mult} asej=7344a adej=7344a psej=760n pdej=760n
Cznl znl vss {0.15f*cap_scale*mult}
Cwpl pl vss {1.0f*cap_scale*wire_scale*mult}
Cwnl nl vss {1.0f*cap_scale*wire_scale*mult}
.ends predrv
