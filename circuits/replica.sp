* replica: copies of the SST unit's pull-up and pull-down legs for impedance calibration
.subckt replica en_pu5 en_pu4 en_pu3 en_pu2 en_pu1 en_pu0 en_pu_b5 en_pu_b4 en_pu_b3 en_pu_b2 en_pu_b1 en_pu_b0
+ en_pd5 en_pd4 en_pd3 en_pd2 en_pd1 en_pd0 en_pd_b5 en_pd_b4 en_pd_b3 en_pd_b2 en_pd_b1 en_pd_b0 node_a node_b rext vdd vss params: nr=2
* nr = 2 units a path: threshold mismatch 0.12 % (pull-up) and 0.16 % (pull-down) rms at ss_cold against
* 0.17 and 0.22 % for one unit, which leaves room in the 1.7 % line for the resistors' own mismatch
* (not in the models); the dc resistance meets the driver's small-signal impedance within 0.41 %
* leg gates come straight from the code pins: the unit's transmission gates pass the same 0 V or vdd
* at dc (node A moves 1.2 uV between the two at ff_hot)

* replica A: the unit pulling up (both sub-legs) into the rext pin
* data line held low as the pre-driver's 8-fin output stage holds it
Natn loa vdd vss vss nmos_lvt l=20n nfin=8 m={nr} asej=7344a adej=7344a psej=760n pdej=760n
Natp loa vdd vdd vdd pmos_lvt l=20n nfin=8 m={nr} asej=7344a adej=7344a psej=760n pdej=760n
Cat loa vss {0.15f*cap_scale*nr}
* msb sub-leg: base leg P8/N6 + 5.8k, bits 5..0 as in the unit
NaPmb axmb loa vdd vdd pmos_lvt l=20n nfin=8 m={nr} asej=7344a adej=7344a psej=760n pdej=760n
NaNmb axmb loa vss vss nmos_lvt l=20n nfin=6 m={nr} asej=5508a adej=5508a psej=570n pdej=570n
Ramb axmb outa {5.8k*res_scale/nr}
Caxmb axmb vss {0.15f*cap_scale*nr}
NaPm5 axm5 en_pu_b5 vdd vdd pmos_lvt l=20n nfin=6 m={nr} asej=5508a adej=5508a psej=570n pdej=570n
NaNm5 axm5 loa vss vss nmos_lvt l=20n nfin=4 m={nr} asej=3672a adej=3672a psej=380n pdej=380n
Ram5 axm5 outa {9.6k*res_scale/nr}
Caxm5 axm5 vss {0.15f*cap_scale*nr}
NaPm4 axm4 en_pu_b4 vdd vdd pmos_lvt l=20n nfin=3 m={nr} asej=2754a adej=2754a psej=285n pdej=285n
NaNm4 axm4 loa vss vss nmos_lvt l=20n nfin=2 m={nr} asej=1836a adej=1836a psej=190n pdej=190n
Ram4 axm4 outa {19.2k*res_scale/nr}
Caxm4 axm4 vss {0.15f*cap_scale*nr}
NaPm3 axm3 en_pu_b3 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NaNm3 axm3 loa vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Ram3 axm3 outa {36.7k*res_scale/nr}
Caxm3 axm3 vss {0.15f*cap_scale*nr}
NaPm2 axm2 en_pu_b2 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NaNm2 axm2 loa vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Ram2 axm2 outa {81.7k*res_scale/nr}
Caxm2 axm2 vss {0.15f*cap_scale*nr}
NaPm1 axm1 en_pu_b1 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NaNm1 axm1 loa vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Ram1 axm1 outa {171.7k*res_scale/nr}
Caxm1 axm1 vss {0.15f*cap_scale*nr}
NaPm0 axm0 en_pu_b0 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NaNm0 axm0 loa vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Ram0 axm0 outa {351.7k*res_scale/nr}
Caxm0 axm0 vss {0.15f*cap_scale*nr}
* lsb sub-leg: base leg P4/N3 + 11.6k, bits 5..0 as in the unit
NaPlb axlb loa vdd vdd pmos_lvt l=20n nfin=4 m={nr} asej=3672a adej=3672a psej=380n pdej=380n
NaNlb axlb loa vss vss nmos_lvt l=20n nfin=3 m={nr} asej=2754a adej=2754a psej=285n pdej=285n
Ralb axlb outa {11.6k*res_scale/nr}
Caxlb axlb vss {0.15f*cap_scale*nr}
NaPl5 axl5 en_pu_b5 vdd vdd pmos_lvt l=20n nfin=3 m={nr} asej=2754a adej=2754a psej=285n pdej=285n
NaNl5 axl5 loa vss vss nmos_lvt l=20n nfin=2 m={nr} asej=1836a adej=1836a psej=190n pdej=190n
Ral5 axl5 outa {19.2k*res_scale/nr}
Caxl5 axl5 vss {0.15f*cap_scale*nr}
NaPl4 axl4 en_pu_b4 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NaNl4 axl4 loa vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Ral4 axl4 outa {36.7k*res_scale/nr}
Caxl4 axl4 vss {0.15f*cap_scale*nr}
NaPl3 axl3 en_pu_b3 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NaNl3 axl3 loa vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Ral3 axl3 outa {81.7k*res_scale/nr}
Caxl3 axl3 vss {0.15f*cap_scale*nr}
NaPl2 axl2 en_pu_b2 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NaNl2 axl2 loa vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Ral2 axl2 outa {171.7k*res_scale/nr}
Caxl2 axl2 vss {0.15f*cap_scale*nr}
NaPl1 axl1 en_pu_b1 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NaNl1 axl1 loa vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Ral1 axl1 outa {351.7k*res_scale/nr}
Caxl1 axl1 vss {0.15f*cap_scale*nr}
NaPl0 axl0 en_pu_b0 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NaNl0 axl0 loa vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Ral0 axl0 outa {711.7k*res_scale/nr}
Caxl0 axl0 vss {0.15f*cap_scale*nr}
Cao outa vss {0.15f*cap_scale*nr}
* strap: the pad's 1 ohm of series metal for 60 units
Rsa outa rext {60*res_scale/nr}
* kelvin sense of the rext pin, no current
Rka rext node_a {20*res_scale}

* replica B: the same pull-up copy over a pull-down copy, each through its own strap
Nbtn lob vdd vss vss nmos_lvt l=20n nfin=8 m={nr} asej=7344a adej=7344a psej=760n pdej=760n
Nbtp lob vdd vdd vdd pmos_lvt l=20n nfin=8 m={nr} asej=7344a adej=7344a psej=760n pdej=760n
Cbt lob vss {0.15f*cap_scale*nr}
* msb sub-leg: base leg P8/N6 + 5.8k, bits 5..0 as in the unit
NbPmb bxmb lob vdd vdd pmos_lvt l=20n nfin=8 m={nr} asej=7344a adej=7344a psej=760n pdej=760n
NbNmb bxmb lob vss vss nmos_lvt l=20n nfin=6 m={nr} asej=5508a adej=5508a psej=570n pdej=570n
Rbmb bxmb outb {5.8k*res_scale/nr}
Cbxmb bxmb vss {0.15f*cap_scale*nr}
NbPm5 bxm5 en_pu_b5 vdd vdd pmos_lvt l=20n nfin=6 m={nr} asej=5508a adej=5508a psej=570n pdej=570n
NbNm5 bxm5 lob vss vss nmos_lvt l=20n nfin=4 m={nr} asej=3672a adej=3672a psej=380n pdej=380n
Rbm5 bxm5 outb {9.6k*res_scale/nr}
Cbxm5 bxm5 vss {0.15f*cap_scale*nr}
NbPm4 bxm4 en_pu_b4 vdd vdd pmos_lvt l=20n nfin=3 m={nr} asej=2754a adej=2754a psej=285n pdej=285n
NbNm4 bxm4 lob vss vss nmos_lvt l=20n nfin=2 m={nr} asej=1836a adej=1836a psej=190n pdej=190n
Rbm4 bxm4 outb {19.2k*res_scale/nr}
Cbxm4 bxm4 vss {0.15f*cap_scale*nr}
NbPm3 bxm3 en_pu_b3 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NbNm3 bxm3 lob vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rbm3 bxm3 outb {36.7k*res_scale/nr}
Cbxm3 bxm3 vss {0.15f*cap_scale*nr}
NbPm2 bxm2 en_pu_b2 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NbNm2 bxm2 lob vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rbm2 bxm2 outb {81.7k*res_scale/nr}
Cbxm2 bxm2 vss {0.15f*cap_scale*nr}
NbPm1 bxm1 en_pu_b1 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NbNm1 bxm1 lob vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rbm1 bxm1 outb {171.7k*res_scale/nr}
Cbxm1 bxm1 vss {0.15f*cap_scale*nr}
NbPm0 bxm0 en_pu_b0 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NbNm0 bxm0 lob vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rbm0 bxm0 outb {351.7k*res_scale/nr}
Cbxm0 bxm0 vss {0.15f*cap_scale*nr}
* lsb sub-leg: base leg P4/N3 + 11.6k, bits 5..0 as in the unit
NbPlb bxlb lob vdd vdd pmos_lvt l=20n nfin=4 m={nr} asej=3672a adej=3672a psej=380n pdej=380n
NbNlb bxlb lob vss vss nmos_lvt l=20n nfin=3 m={nr} asej=2754a adej=2754a psej=285n pdej=285n
Rblb bxlb outb {11.6k*res_scale/nr}
Cbxlb bxlb vss {0.15f*cap_scale*nr}
NbPl5 bxl5 en_pu_b5 vdd vdd pmos_lvt l=20n nfin=3 m={nr} asej=2754a adej=2754a psej=285n pdej=285n
NbNl5 bxl5 lob vss vss nmos_lvt l=20n nfin=2 m={nr} asej=1836a adej=1836a psej=190n pdej=190n
Rbl5 bxl5 outb {19.2k*res_scale/nr}
Cbxl5 bxl5 vss {0.15f*cap_scale*nr}
NbPl4 bxl4 en_pu_b4 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NbNl4 bxl4 lob vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rbl4 bxl4 outb {36.7k*res_scale/nr}
Cbxl4 bxl4 vss {0.15f*cap_scale*nr}
NbPl3 bxl3 en_pu_b3 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NbNl3 bxl3 lob vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rbl3 bxl3 outb {81.7k*res_scale/nr}
Cbxl3 bxl3 vss {0.15f*cap_scale*nr}
NbPl2 bxl2 en_pu_b2 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NbNl2 bxl2 lob vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rbl2 bxl2 outb {171.7k*res_scale/nr}
Cbxl2 bxl2 vss {0.15f*cap_scale*nr}
NbPl1 bxl1 en_pu_b1 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NbNl1 bxl1 lob vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rbl1 bxl1 outb {351.7k*res_scale/nr}
Cbxl1 bxl1 vss {0.15f*cap_scale*nr}
NbPl0 bxl0 en_pu_b0 vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NbNl0 bxl0 lob vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rbl0 bxl0 outb {711.7k*res_scale/nr}
Cbxl0 bxl0 vss {0.15f*cap_scale*nr}
Cbo outb vss {0.15f*cap_scale*nr}
Rsb outb node_b {60*res_scale/nr}
* pull-down copy: data line held high
Ndtp hid vss vdd vdd pmos_lvt l=20n nfin=8 m={nr} asej=7344a adej=7344a psej=760n pdej=760n
Ndtn hid vss vss vss nmos_lvt l=20n nfin=8 m={nr} asej=7344a adej=7344a psej=760n pdej=760n
Cdt hid vss {0.15f*cap_scale*nr}
* msb sub-leg: base leg P8/N6 + 5.8k, bits 5..0 as in the unit
NdPmb dxmb hid vdd vdd pmos_lvt l=20n nfin=8 m={nr} asej=7344a adej=7344a psej=760n pdej=760n
NdNmb dxmb hid vss vss nmos_lvt l=20n nfin=6 m={nr} asej=5508a adej=5508a psej=570n pdej=570n
Rdmb dxmb outd {5.8k*res_scale/nr}
Cdxmb dxmb vss {0.15f*cap_scale*nr}
NdPm5 dxm5 hid vdd vdd pmos_lvt l=20n nfin=6 m={nr} asej=5508a adej=5508a psej=570n pdej=570n
NdNm5 dxm5 en_pd5 vss vss nmos_lvt l=20n nfin=4 m={nr} asej=3672a adej=3672a psej=380n pdej=380n
Rdm5 dxm5 outd {9.6k*res_scale/nr}
Cdxm5 dxm5 vss {0.15f*cap_scale*nr}
NdPm4 dxm4 hid vdd vdd pmos_lvt l=20n nfin=3 m={nr} asej=2754a adej=2754a psej=285n pdej=285n
NdNm4 dxm4 en_pd4 vss vss nmos_lvt l=20n nfin=2 m={nr} asej=1836a adej=1836a psej=190n pdej=190n
Rdm4 dxm4 outd {19.2k*res_scale/nr}
Cdxm4 dxm4 vss {0.15f*cap_scale*nr}
NdPm3 dxm3 hid vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NdNm3 dxm3 en_pd3 vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rdm3 dxm3 outd {36.7k*res_scale/nr}
Cdxm3 dxm3 vss {0.15f*cap_scale*nr}
NdPm2 dxm2 hid vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NdNm2 dxm2 en_pd2 vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rdm2 dxm2 outd {81.7k*res_scale/nr}
Cdxm2 dxm2 vss {0.15f*cap_scale*nr}
NdPm1 dxm1 hid vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NdNm1 dxm1 en_pd1 vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rdm1 dxm1 outd {171.7k*res_scale/nr}
Cdxm1 dxm1 vss {0.15f*cap_scale*nr}
NdPm0 dxm0 hid vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NdNm0 dxm0 en_pd0 vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rdm0 dxm0 outd {351.7k*res_scale/nr}
Cdxm0 dxm0 vss {0.15f*cap_scale*nr}
* lsb sub-leg: base leg P4/N3 + 11.6k, bits 5..0 as in the unit
NdPlb dxlb hid vdd vdd pmos_lvt l=20n nfin=4 m={nr} asej=3672a adej=3672a psej=380n pdej=380n
NdNlb dxlb hid vss vss nmos_lvt l=20n nfin=3 m={nr} asej=2754a adej=2754a psej=285n pdej=285n
Rdlb dxlb outd {11.6k*res_scale/nr}
Cdxlb dxlb vss {0.15f*cap_scale*nr}
NdPl5 dxl5 hid vdd vdd pmos_lvt l=20n nfin=3 m={nr} asej=2754a adej=2754a psej=285n pdej=285n
NdNl5 dxl5 en_pd5 vss vss nmos_lvt l=20n nfin=2 m={nr} asej=1836a adej=1836a psej=190n pdej=190n
Rdl5 dxl5 outd {19.2k*res_scale/nr}
Cdxl5 dxl5 vss {0.15f*cap_scale*nr}
NdPl4 dxl4 hid vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NdNl4 dxl4 en_pd4 vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rdl4 dxl4 outd {36.7k*res_scale/nr}
Cdxl4 dxl4 vss {0.15f*cap_scale*nr}
NdPl3 dxl3 hid vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NdNl3 dxl3 en_pd3 vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rdl3 dxl3 outd {81.7k*res_scale/nr}
Cdxl3 dxl3 vss {0.15f*cap_scale*nr}
NdPl2 dxl2 hid vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NdNl2 dxl2 en_pd2 vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rdl2 dxl2 outd {171.7k*res_scale/nr}
Cdxl2 dxl2 vss {0.15f*cap_scale*nr}
NdPl1 dxl1 hid vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NdNl1 dxl1 en_pd1 vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rdl1 dxl1 outd {351.7k*res_scale/nr}
Cdxl1 dxl1 vss {0.15f*cap_scale*nr}
NdPl0 dxl0 hid vdd vdd pmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
NdNl0 dxl0 en_pd0 vss vss nmos_lvt l=20n nfin=1 m={nr} asej=918a adej=918a psej=95n pdej=95n
Rdl0 dxl0 outd {711.7k*res_scale/nr}
Cdxl0 dxl0 vss {0.15f*cap_scale*nr}
Cdo outd vss {0.15f*cap_scale*nr}
Rsd outd node_b {60*res_scale/nr}
.ends replica
