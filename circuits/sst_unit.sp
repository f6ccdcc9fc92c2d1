* sst_unit: one SST unit of one side, MSB and LSB sub-legs
.subckt sst_unit dm dl en_pu5 en_pu4 en_pu3 en_pu2 en_pu1 en_pu0
+ en_pu_b5 en_pu_b4 en_pu_b3 en_pu_b2 en_pu_b1 en_pu_b0
+ en_pd5 en_pd4 en_pd3 en_pd2 en_pd1 en_pd0
+ en_pd_b5 en_pd_b4 en_pd_b3 en_pd_b2 en_pd_b1 en_pd_b0 out vdd vss params: mult=1
* MSB sub-leg, 4.5 kOhm
* devices take only 15-20 % of a big leg to keep the levels linear
* binary legs are gated in their gate path, since a stacked enable would add ~60 fF to the pad
* base leg, 6.98 kOhm (0.645), devices 1.2 kOhm
NPmb xmb dm vdd vdd pmos_lvt l=20n nfin=8 m={mult} asej=7344a adej=7344a psej=760n pdej=760n
NNmb xmb dm vss vss nmos_lvt l=20n nfin=6 m={mult} asej=5508a adej=5508a psej=570n pdej=570n
Rmb xmb out {5.8k*res_scale/mult}
Cxmb xmb vss {0.15f*cap_scale*mult}
* bit 5, 11.25 kOhm (0.4), devices 1.7 kOhm
NTpm5 gpm5 en_pu_b5 dm vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NTnm5 gpm5 en_pu5 dm vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NOpm5 gpm5 en_pu5 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NTpn5 gnm5 en_pd_b5 dm vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NTnn5 gnm5 en_pd5 dm vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NOnm5 gnm5 en_pd_b5 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NPm5 xm5 gpm5 vdd vdd pmos_lvt l=20n nfin=6 m={mult} asej=5508a adej=5508a psej=570n pdej=570n
NNm5 xm5 gnm5 vss vss nmos_lvt l=20n nfin=4 m={mult} asej=3672a adej=3672a psej=380n pdej=380n
Rm5 xm5 out {9.6k*res_scale/mult}
Cgpm5 gpm5 vss {0.15f*cap_scale*mult}
Cgnm5 gnm5 vss {0.15f*cap_scale*mult}
Cxm5 xm5 vss {0.15f*cap_scale*mult}
* bit 4, 22.5 kOhm (0.2), devices 3.3 kOhm
NTpm4 gpm4 en_pu_b4 dm vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NTnm4 gpm4 en_pu4 dm vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NOpm4 gpm4 en_pu4 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NTpn4 gnm4 en_pd_b4 dm vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NTnn4 gnm4 en_pd4 dm vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NOnm4 gnm4 en_pd_b4 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NPm4 xm4 gpm4 vdd vdd pmos_lvt l=20n nfin=3 m={mult} asej=2754a adej=2754a psej=285n pdej=285n
NNm4 xm4 gnm4 vss vss nmos_lvt l=20n nfin=2 m={mult} asej=1836a adej=1836a psej=190n pdej=190n
Rm4 xm4 out {19.2k*res_scale/mult}
Cgpm4 gpm4 vss {0.15f*cap_scale*mult}
Cgnm4 gnm4 vss {0.15f*cap_scale*mult}
Cxm4 xm4 vss {0.15f*cap_scale*mult}
* bit 3, 45 kOhm (0.1), 1-fin devices of 8.3 kOhm
NTpm3 gpm3 en_pu_b3 dm vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NTnm3 gpm3 en_pu3 dm vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NOpm3 gpm3 en_pu3 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NTpn3 gnm3 en_pd_b3 dm vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NTnn3 gnm3 en_pd3 dm vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NOnm3 gnm3 en_pd_b3 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NPm3 xm3 gpm3 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
NNm3 xm3 gnm3 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
Rm3 xm3 out {36.7k*res_scale/mult}
Cgpm3 gpm3 vss {0.15f*cap_scale*mult}
Cgnm3 gnm3 vss {0.15f*cap_scale*mult}
Cxm3 xm3 vss {0.15f*cap_scale*mult}
* bit 2, 90 kOhm (0.05), 1-fin devices
NTpm2 gpm2 en_pu_b2 dm vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NTnm2 gpm2 en_pu2 dm vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NOpm2 gpm2 en_pu2 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NTpn2 gnm2 en_pd_b2 dm vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NTnn2 gnm2 en_pd2 dm vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NOnm2 gnm2 en_pd_b2 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NPm2 xm2 gpm2 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
NNm2 xm2 gnm2 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
Rm2 xm2 out {81.7k*res_scale/mult}
Cgpm2 gpm2 vss {0.15f*cap_scale*mult}
Cgnm2 gnm2 vss {0.15f*cap_scale*mult}
Cxm2 xm2 vss {0.15f*cap_scale*mult}
* bit 1, 180 kOhm (0.025), 1-fin devices
NTpm1 gpm1 en_pu_b1 dm vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NTnm1 gpm1 en_pu1 dm vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NOpm1 gpm1 en_pu1 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NTpn1 gnm1 en_pd_b1 dm vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NTnn1 gnm1 en_pd1 dm vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NOnm1 gnm1 en_pd_b1 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NPm1 xm1 gpm1 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
NNm1 xm1 gnm1 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
Rm1 xm1 out {171.7k*res_scale/mult}
Cgpm1 gpm1 vss {0.15f*cap_scale*mult}
Cgnm1 gnm1 vss {0.15f*cap_scale*mult}
Cxm1 xm1 vss {0.15f*cap_scale*mult}
* bit 0, 360 kOhm (0.0125), 1-fin devices
NTpm0 gpm0 en_pu_b0 dm vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NTnm0 gpm0 en_pu0 dm vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NOpm0 gpm0 en_pu0 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NTpn0 gnm0 en_pd_b0 dm vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NTnn0 gnm0 en_pd0 dm vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NOnm0 gnm0 en_pd_b0 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NPm0 xm0 gpm0 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
NNm0 xm0 gnm0 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
Rm0 xm0 out {351.7k*res_scale/mult}
Cgpm0 gpm0 vss {0.15f*cap_scale*mult}
Cgnm0 gnm0 vss {0.15f*cap_scale*mult}
Cxm0 xm0 vss {0.15f*cap_scale*mult}
* LSB sub-leg, 9 kOhm
* base leg, 13.95 kOhm (0.645), devices 2.35 kOhm
NPlb xlb dl vdd vdd pmos_lvt l=20n nfin=4 m={mult} asej=3672a adej=3672a psej=380n pdej=380n
NNlb xlb dl vss vss nmos_lvt l=20n nfin=3 m={mult} asej=2754a adej=2754a psej=285n pdej=285n
Rlb xlb out {11.6k*res_scale/mult}
Cxlb xlb vss {0.15f*cap_scale*mult}
* bit 5, 22.5 kOhm (0.4), devices 3.3 kOhm
NTpl5 gpl5 en_pu_b5 dl vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NTnl5 gpl5 en_pu5 dl vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NOpl5 gpl5 en_pu5 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NTpo5 gnl5 en_pd_b5 dl vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NTno5 gnl5 en_pd5 dl vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NOnl5 gnl5 en_pd_b5 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NPl5 xl5 gpl5 vdd vdd pmos_lvt l=20n nfin=3 m={mult} asej=2754a adej=2754a psej=285n pdej=285n
NNl5 xl5 gnl5 vss vss nmos_lvt l=20n nfin=2 m={mult} asej=1836a adej=1836a psej=190n pdej=190n
Rl5 xl5 out {19.2k*res_scale/mult}
Cgpl5 gpl5 vss {0.15f*cap_scale*mult}
Cgnl5 gnl5 vss {0.15f*cap_scale*mult}
Cxl5 xl5 vss {0.15f*cap_scale*mult}
* bit 4, 45 kOhm (0.2), 1-fin devices of 8.3 kOhm
NTpl4 gpl4 en_pu_b4 dl vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NTnl4 gpl4 en_pu4 dl vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NOpl4 gpl4 en_pu4 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NTpo4 gnl4 en_pd_b4 dl vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NTno4 gnl4 en_pd4 dl vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NOnl4 gnl4 en_pd_b4 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NPl4 xl4 gpl4 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
NNl4 xl4 gnl4 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
Rl4 xl4 out {36.7k*res_scale/mult}
Cgpl4 gpl4 vss {0.15f*cap_scale*mult}
Cgnl4 gnl4 vss {0.15f*cap_scale*mult}
Cxl4 xl4 vss {0.15f*cap_scale*mult}
* bit 3, 90 kOhm (0.1), 1-fin devices
NTpl3 gpl3 en_pu_b3 dl vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NTnl3 gpl3 en_pu3 dl vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NOpl3 gpl3 en_pu3 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NTpo3 gnl3 en_pd_b3 dl vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NTno3 gnl3 en_pd3 dl vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NOnl3 gnl3 en_pd_b3 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NPl3 xl3 gpl3 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
NNl3 xl3 gnl3 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
Rl3 xl3 out {81.7k*res_scale/mult}
Cgpl3 gpl3 vss {0.15f*cap_scale*mult}
Cgnl3 gnl3 vss {0.15f*cap_scale*mult}
Cxl3 xl3 vss {0.15f*cap_scale*mult}
* bit 2, 180 kOhm (0.05), 1-fin devices
NTpl2 gpl2 en_pu_b2 dl vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NTnl2 gpl2 en_pu2 dl vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NOpl2 gpl2 en_pu2 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NTpo2 gnl2 en_pd_b2 dl vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NTno2 gnl2 en_pd2 dl vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NOnl2 gnl2 en_pd_b2 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NPl2 xl2 gpl2 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
NNl2 xl2 gnl2 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
Rl2 xl2 out {171.7k*res_scale/mult}
Cgpl2 gpl2 vss {0.15f*cap_scale*mult}
Cgnl2 gnl2 vss {0.15f*cap_scale*mult}
Cxl2 xl2 vss {0.15f*cap_scale*mult}
* bit 1, 360 kOhm (0.025), 1-fin devices
NTpl1 gpl1 en_pu_b1 dl vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NTnl1 gpl1 en_pu1 dl vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NOpl1 gpl1 en_pu1 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NTpo1 gnl1 en_pd_b1 dl vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NTno1 gnl1 en_pd1 dl vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NOnl1 gnl1 en_pd_b1 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NPl1 xl1 gpl1 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
NNl1 xl1 gnl1 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
Rl1 xl1 out {351.7k*res_scale/mult}
Cgpl1 gpl1 vss {0.15f*cap_scale*mult}
Cgnl1 gnl1 vss {0.15f*cap_scale*mult}
Cxl1 xl1 vss {0.15f*cap_scale*mult}
* bit 0, 720 kOhm (0.0125), 1-fin devices
NTpl0 gpl0 en_pu_b0 dl vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NTnl0 gpl0 en_pu0 dl vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NOpl0 gpl0 en_pu0 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NTpo0 gnl0 en_pd_b0 dl vdd pmos_lvt l=20n nfin=1 m={mult} asej=459a adej=918a psej=34n pdej=95n
NTno0 gnl0 en_pd0 dl vss nmos_lvt l=20n nfin=1 m={mult} asej=459a adej=459a psej=34n pdej=34n
NOnl0 gnl0 en_pd_b0 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=459a psej=95n pdej=34n
NPl0 xl0 gpl0 vdd vdd pmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
NNl0 xl0 gnl0 vss vss nmos_lvt l=20n nfin=1 m={mult} asej=918a adej=918a psej=95n pdej=95n
Rl0 xl0 out {711.7k*res_scale/mult}
Cgpl0 gpl0 vss {0.15f*cap_scale*mult}
Cgnl0 gnl0 vss {0.15f*cap_scale*mult}
Cxl0 xl0 vss {0.15f*cap_scale*mult}
.ends sst_unit
