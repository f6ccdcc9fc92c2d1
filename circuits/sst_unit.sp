* sst_unit: one SST unit of one side, 3 kOhm (1/60 of the 50 ohm side), carrying both bits at 2:1:
* an MSB sub-leg of 4.5 kOhm and an LSB sub-leg of 9 kOhm. Each sub-leg has an always-on base leg
* (0.645 of its conductance) and six binary calibration legs (0.0125 .. 0.4 of it), each leg a CMOS
* pair with its own series resistor, so the conductance is linear in the code: range 0.645 .. 1.432 of
* nominal (impedance +55 % .. -30 %), LSB 1.25 % of nominal.
*
* Ports (the driver's own, between predrv and sst_unit):
*   dm dl          MSB and LSB data lines from predrv (leg gates; high = pull down, an inverter leg)
*   en_pu[5:0]     pull-up code, true;      en_pu_b[5:0] its complement (static, from the code register)
*   en_pd[5:0]     pull-down code, true;    en_pd_b[5:0] its complement
*   out            to the side's output bus (pad block)
* Gating: a binary leg's gate is fed from the data line through a static transmission gate and pulled
* off when its bit is 0 (TG + one pull-off device per gate). This was chosen over (a) a static enable
* device stacked in each leg, which costs fewer devices (4 a leg against 8) but adds a stack node of
* 0.15 fF behind every data device that the pad sees through the leg resistor (about +60 fF on the pad
* node, against the budget of the architecture, section 4), and (b) a NAND/NOR gate per leg (10 a leg).
* Count: 2 x (2 base + 6 x 8) = 100 devices a unit.
* Units with identical static controls are one instance with mult = count (m on devices, R/mult, C*mult).
* Sizes: device on-resistance (tt, 1 fin, Vds 0.05..0.35 V) N 5.4..9.3 kOhm, P 7.4..11.6 kOhm; the
* big legs keep the devices at 15-20 % of the leg so the leg is mostly resistor (level linearity).
.subckt sst_unit dm dl en_pu5 en_pu4 en_pu3 en_pu2 en_pu1 en_pu0
+ en_pu_b5 en_pu_b4 en_pu_b3 en_pu_b2 en_pu_b1 en_pu_b0
+ en_pd5 en_pd4 en_pd3 en_pd2 en_pd1 en_pd0
+ en_pd_b5 en_pd_b4 en_pd_b3 en_pd_b2 en_pd_b1 en_pd_b0 out vdd vss params: mult=1
* ---- MSB sub-leg, 4.5 kOhm ----
* base leg 0.645 -> 6.98 kOhm: P8/N6 (1.2 kOhm, 17 %) + 5.8 kOhm
NPmb xmb dm vdd vdd pmos_lvt l=20n nfin=8 m={mult}
NNmb xmb dm vss vss nmos_lvt l=20n nfin=6 m={mult}
Rmb xmb out {5.8k*res_scale/mult}
Cxmb xmb vss {0.15f*cap_scale*mult}
* bit 5: 0.4 -> 11.25 kOhm: P6/N4 (1.7 kOhm) + 9.6 kOhm
NTpm5 gpm5 en_pu_b5 dm vdd pmos_lvt l=20n nfin=1 m={mult}
NTnm5 gpm5 en_pu5 dm vss nmos_lvt l=20n nfin=1 m={mult}
NOpm5 gpm5 en_pu5 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTpn5 gnm5 en_pd_b5 dm vdd pmos_lvt l=20n nfin=1 m={mult}
NTnn5 gnm5 en_pd5 dm vss nmos_lvt l=20n nfin=1 m={mult}
NOnm5 gnm5 en_pd_b5 vss vss nmos_lvt l=20n nfin=1 m={mult}
NPm5 xm5 gpm5 vdd vdd pmos_lvt l=20n nfin=6 m={mult}
NNm5 xm5 gnm5 vss vss nmos_lvt l=20n nfin=4 m={mult}
Rm5 xm5 out {9.6k*res_scale/mult}
Cgpm5 gpm5 vss {0.15f*cap_scale*mult}
Cgnm5 gnm5 vss {0.15f*cap_scale*mult}
Cxm5 xm5 vss {0.15f*cap_scale*mult}
* bit 4: 0.2 -> 22.5 kOhm: P3/N2 (3.3 kOhm) + 19.2 kOhm
NTpm4 gpm4 en_pu_b4 dm vdd pmos_lvt l=20n nfin=1 m={mult}
NTnm4 gpm4 en_pu4 dm vss nmos_lvt l=20n nfin=1 m={mult}
NOpm4 gpm4 en_pu4 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTpn4 gnm4 en_pd_b4 dm vdd pmos_lvt l=20n nfin=1 m={mult}
NTnn4 gnm4 en_pd4 dm vss nmos_lvt l=20n nfin=1 m={mult}
NOnm4 gnm4 en_pd_b4 vss vss nmos_lvt l=20n nfin=1 m={mult}
NPm4 xm4 gpm4 vdd vdd pmos_lvt l=20n nfin=3 m={mult}
NNm4 xm4 gnm4 vss vss nmos_lvt l=20n nfin=2 m={mult}
Rm4 xm4 out {19.2k*res_scale/mult}
Cgpm4 gpm4 vss {0.15f*cap_scale*mult}
Cgnm4 gnm4 vss {0.15f*cap_scale*mult}
Cxm4 xm4 vss {0.15f*cap_scale*mult}
* bit 3: 0.1 -> 45 kOhm: P1/N1 (8.3 kOhm) + 36.7 kOhm
NTpm3 gpm3 en_pu_b3 dm vdd pmos_lvt l=20n nfin=1 m={mult}
NTnm3 gpm3 en_pu3 dm vss nmos_lvt l=20n nfin=1 m={mult}
NOpm3 gpm3 en_pu3 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTpn3 gnm3 en_pd_b3 dm vdd pmos_lvt l=20n nfin=1 m={mult}
NTnn3 gnm3 en_pd3 dm vss nmos_lvt l=20n nfin=1 m={mult}
NOnm3 gnm3 en_pd_b3 vss vss nmos_lvt l=20n nfin=1 m={mult}
NPm3 xm3 gpm3 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NNm3 xm3 gnm3 vss vss nmos_lvt l=20n nfin=1 m={mult}
Rm3 xm3 out {36.7k*res_scale/mult}
Cgpm3 gpm3 vss {0.15f*cap_scale*mult}
Cgnm3 gnm3 vss {0.15f*cap_scale*mult}
Cxm3 xm3 vss {0.15f*cap_scale*mult}
* bit 2: 0.05 -> 90 kOhm: P1/N1 + 81.7 kOhm (smallest devices; the resistor dominates)
NTpm2 gpm2 en_pu_b2 dm vdd pmos_lvt l=20n nfin=1 m={mult}
NTnm2 gpm2 en_pu2 dm vss nmos_lvt l=20n nfin=1 m={mult}
NOpm2 gpm2 en_pu2 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTpn2 gnm2 en_pd_b2 dm vdd pmos_lvt l=20n nfin=1 m={mult}
NTnn2 gnm2 en_pd2 dm vss nmos_lvt l=20n nfin=1 m={mult}
NOnm2 gnm2 en_pd_b2 vss vss nmos_lvt l=20n nfin=1 m={mult}
NPm2 xm2 gpm2 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NNm2 xm2 gnm2 vss vss nmos_lvt l=20n nfin=1 m={mult}
Rm2 xm2 out {81.7k*res_scale/mult}
Cgpm2 gpm2 vss {0.15f*cap_scale*mult}
Cgnm2 gnm2 vss {0.15f*cap_scale*mult}
Cxm2 xm2 vss {0.15f*cap_scale*mult}
* bit 1: 0.025 -> 180 kOhm: P1/N1 + 171.7 kOhm
NTpm1 gpm1 en_pu_b1 dm vdd pmos_lvt l=20n nfin=1 m={mult}
NTnm1 gpm1 en_pu1 dm vss nmos_lvt l=20n nfin=1 m={mult}
NOpm1 gpm1 en_pu1 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTpn1 gnm1 en_pd_b1 dm vdd pmos_lvt l=20n nfin=1 m={mult}
NTnn1 gnm1 en_pd1 dm vss nmos_lvt l=20n nfin=1 m={mult}
NOnm1 gnm1 en_pd_b1 vss vss nmos_lvt l=20n nfin=1 m={mult}
NPm1 xm1 gpm1 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NNm1 xm1 gnm1 vss vss nmos_lvt l=20n nfin=1 m={mult}
Rm1 xm1 out {171.7k*res_scale/mult}
Cgpm1 gpm1 vss {0.15f*cap_scale*mult}
Cgnm1 gnm1 vss {0.15f*cap_scale*mult}
Cxm1 xm1 vss {0.15f*cap_scale*mult}
* bit 0: 0.0125 -> 360 kOhm: P1/N1 + 351.7 kOhm
NTpm0 gpm0 en_pu_b0 dm vdd pmos_lvt l=20n nfin=1 m={mult}
NTnm0 gpm0 en_pu0 dm vss nmos_lvt l=20n nfin=1 m={mult}
NOpm0 gpm0 en_pu0 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTpn0 gnm0 en_pd_b0 dm vdd pmos_lvt l=20n nfin=1 m={mult}
NTnn0 gnm0 en_pd0 dm vss nmos_lvt l=20n nfin=1 m={mult}
NOnm0 gnm0 en_pd_b0 vss vss nmos_lvt l=20n nfin=1 m={mult}
NPm0 xm0 gpm0 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NNm0 xm0 gnm0 vss vss nmos_lvt l=20n nfin=1 m={mult}
Rm0 xm0 out {351.7k*res_scale/mult}
Cgpm0 gpm0 vss {0.15f*cap_scale*mult}
Cgnm0 gnm0 vss {0.15f*cap_scale*mult}
Cxm0 xm0 vss {0.15f*cap_scale*mult}
* ---- LSB sub-leg, 9 kOhm: the MSB sub-leg at half the conductance ----
* base leg 0.645 -> 13.95 kOhm: P4/N3 (2.35 kOhm) + 11.6 kOhm
NPlb xlb dl vdd vdd pmos_lvt l=20n nfin=4 m={mult}
NNlb xlb dl vss vss nmos_lvt l=20n nfin=3 m={mult}
Rlb xlb out {11.6k*res_scale/mult}
Cxlb xlb vss {0.15f*cap_scale*mult}
* bit 5: 0.4 -> 22.5 kOhm: P3/N2 (3.3 kOhm) + 19.2 kOhm
NTpl5 gpl5 en_pu_b5 dl vdd pmos_lvt l=20n nfin=1 m={mult}
NTnl5 gpl5 en_pu5 dl vss nmos_lvt l=20n nfin=1 m={mult}
NOpl5 gpl5 en_pu5 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTpo5 gnl5 en_pd_b5 dl vdd pmos_lvt l=20n nfin=1 m={mult}
NTno5 gnl5 en_pd5 dl vss nmos_lvt l=20n nfin=1 m={mult}
NOnl5 gnl5 en_pd_b5 vss vss nmos_lvt l=20n nfin=1 m={mult}
NPl5 xl5 gpl5 vdd vdd pmos_lvt l=20n nfin=3 m={mult}
NNl5 xl5 gnl5 vss vss nmos_lvt l=20n nfin=2 m={mult}
Rl5 xl5 out {19.2k*res_scale/mult}
Cgpl5 gpl5 vss {0.15f*cap_scale*mult}
Cgnl5 gnl5 vss {0.15f*cap_scale*mult}
Cxl5 xl5 vss {0.15f*cap_scale*mult}
* bit 4: 0.2 -> 45 kOhm: P1/N1 (8.3 kOhm) + 36.7 kOhm
NTpl4 gpl4 en_pu_b4 dl vdd pmos_lvt l=20n nfin=1 m={mult}
NTnl4 gpl4 en_pu4 dl vss nmos_lvt l=20n nfin=1 m={mult}
NOpl4 gpl4 en_pu4 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTpo4 gnl4 en_pd_b4 dl vdd pmos_lvt l=20n nfin=1 m={mult}
NTno4 gnl4 en_pd4 dl vss nmos_lvt l=20n nfin=1 m={mult}
NOnl4 gnl4 en_pd_b4 vss vss nmos_lvt l=20n nfin=1 m={mult}
NPl4 xl4 gpl4 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NNl4 xl4 gnl4 vss vss nmos_lvt l=20n nfin=1 m={mult}
Rl4 xl4 out {36.7k*res_scale/mult}
Cgpl4 gpl4 vss {0.15f*cap_scale*mult}
Cgnl4 gnl4 vss {0.15f*cap_scale*mult}
Cxl4 xl4 vss {0.15f*cap_scale*mult}
* bit 3: 0.1 -> 90 kOhm: P1/N1 + 81.7 kOhm
NTpl3 gpl3 en_pu_b3 dl vdd pmos_lvt l=20n nfin=1 m={mult}
NTnl3 gpl3 en_pu3 dl vss nmos_lvt l=20n nfin=1 m={mult}
NOpl3 gpl3 en_pu3 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTpo3 gnl3 en_pd_b3 dl vdd pmos_lvt l=20n nfin=1 m={mult}
NTno3 gnl3 en_pd3 dl vss nmos_lvt l=20n nfin=1 m={mult}
NOnl3 gnl3 en_pd_b3 vss vss nmos_lvt l=20n nfin=1 m={mult}
NPl3 xl3 gpl3 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NNl3 xl3 gnl3 vss vss nmos_lvt l=20n nfin=1 m={mult}
Rl3 xl3 out {81.7k*res_scale/mult}
Cgpl3 gpl3 vss {0.15f*cap_scale*mult}
Cgnl3 gnl3 vss {0.15f*cap_scale*mult}
Cxl3 xl3 vss {0.15f*cap_scale*mult}
* bit 2: 0.05 -> 180 kOhm: P1/N1 + 171.7 kOhm
NTpl2 gpl2 en_pu_b2 dl vdd pmos_lvt l=20n nfin=1 m={mult}
NTnl2 gpl2 en_pu2 dl vss nmos_lvt l=20n nfin=1 m={mult}
NOpl2 gpl2 en_pu2 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTpo2 gnl2 en_pd_b2 dl vdd pmos_lvt l=20n nfin=1 m={mult}
NTno2 gnl2 en_pd2 dl vss nmos_lvt l=20n nfin=1 m={mult}
NOnl2 gnl2 en_pd_b2 vss vss nmos_lvt l=20n nfin=1 m={mult}
NPl2 xl2 gpl2 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NNl2 xl2 gnl2 vss vss nmos_lvt l=20n nfin=1 m={mult}
Rl2 xl2 out {171.7k*res_scale/mult}
Cgpl2 gpl2 vss {0.15f*cap_scale*mult}
Cgnl2 gnl2 vss {0.15f*cap_scale*mult}
Cxl2 xl2 vss {0.15f*cap_scale*mult}
* bit 1: 0.025 -> 360 kOhm: P1/N1 + 351.7 kOhm
NTpl1 gpl1 en_pu_b1 dl vdd pmos_lvt l=20n nfin=1 m={mult}
NTnl1 gpl1 en_pu1 dl vss nmos_lvt l=20n nfin=1 m={mult}
NOpl1 gpl1 en_pu1 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTpo1 gnl1 en_pd_b1 dl vdd pmos_lvt l=20n nfin=1 m={mult}
NTno1 gnl1 en_pd1 dl vss nmos_lvt l=20n nfin=1 m={mult}
NOnl1 gnl1 en_pd_b1 vss vss nmos_lvt l=20n nfin=1 m={mult}
NPl1 xl1 gpl1 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NNl1 xl1 gnl1 vss vss nmos_lvt l=20n nfin=1 m={mult}
Rl1 xl1 out {351.7k*res_scale/mult}
Cgpl1 gpl1 vss {0.15f*cap_scale*mult}
Cgnl1 gnl1 vss {0.15f*cap_scale*mult}
Cxl1 xl1 vss {0.15f*cap_scale*mult}
* bit 0: 0.0125 -> 720 kOhm: P1/N1 + 711.7 kOhm
NTpl0 gpl0 en_pu_b0 dl vdd pmos_lvt l=20n nfin=1 m={mult}
NTnl0 gpl0 en_pu0 dl vss nmos_lvt l=20n nfin=1 m={mult}
NOpl0 gpl0 en_pu0 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTpo0 gnl0 en_pd_b0 dl vdd pmos_lvt l=20n nfin=1 m={mult}
NTno0 gnl0 en_pd0 dl vss nmos_lvt l=20n nfin=1 m={mult}
NOnl0 gnl0 en_pd_b0 vss vss nmos_lvt l=20n nfin=1 m={mult}
NPl0 xl0 gpl0 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NNl0 xl0 gnl0 vss vss nmos_lvt l=20n nfin=1 m={mult}
Rl0 xl0 out {711.7k*res_scale/mult}
Cgpl0 gpl0 vss {0.15f*cap_scale*mult}
Cgnl0 gnl0 vss {0.15f*cap_scale*mult}
Cxl0 xl0 vss {0.15f*cap_scale*mult}
.ends sst_unit
