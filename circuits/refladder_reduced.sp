* refladder_reduced: the reference ladder at one tap for the comparator's calibration decks (written by scripts/refladder.tcl)
.subckt refladder_reduced code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 code_b9 code_b8 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 vref vdd vss params: tap=512
* a deck holds one code throughout, so the decoders are left out and every switch gate sits on the rail
* its select would hold; the code pins stay for the decks' register stand-ins and are unused here
.param row={floor(tap/32)} col={tap-32*floor(tap/32)}
* string: its Thevenin at the tap
Rlo vss t {5*tap*res_scale}
Rhi t vdd {5*(1024-tap)*res_scale}
Ct t vss {0.15f*cap_scale}
* selected column switch, and the row's other 31 as one copy tied to their mean tap (they leak
* at a few LSB across them, where leakage is linear)
Nsn t vdd b vss nmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
Nsp t vss b vdd pmos_lvt l=20n nfin=2 asej=918a adej=1836a psej=68n pdej=190n
Nsnx tc vss b vss nmos_lvt l=20n nfin=2 m=31 asej=918a adej=1836a psej=68n pdej=190n
Nspx tc vdd b vdd pmos_lvt l=20n nfin=2 m=31 asej=918a adej=1836a psej=68n pdej=190n
Rclo vss tc {5*(32*row+(496-col)/31)*res_scale}
Rchi tc vdd {5*(1024-32*row-(496-col)/31)*res_scale}
Ctc tc vss {0.15f*cap_scale}
Cwb b vss {6.4f*cap_scale}
* selected row switch, and the other 31 one by one, row + d (mod 32) on the tap of the selected column,
* each behind the string's Thevenin there: their leakage, exponential in the bus voltages, moves vref by
* up to 74 uV at ff_hot, and one copy at the buses' mean voltage missed that by up to 42 uV
Nrn b vdd vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp b vss vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn1 u1 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp1 u1 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn2 u2 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp2 u2 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn3 u3 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp3 u3 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn4 u4 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp4 u4 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn5 u5 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp5 u5 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn6 u6 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp6 u6 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn7 u7 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp7 u7 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn8 u8 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp8 u8 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn9 u9 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp9 u9 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn10 u10 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp10 u10 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn11 u11 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp11 u11 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn12 u12 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp12 u12 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn13 u13 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp13 u13 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn14 u14 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp14 u14 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn15 u15 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp15 u15 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn16 u16 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp16 u16 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn17 u17 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp17 u17 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn18 u18 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp18 u18 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn19 u19 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp19 u19 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn20 u20 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp20 u20 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn21 u21 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp21 u21 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn22 u22 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp22 u22 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn23 u23 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp23 u23 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn24 u24 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp24 u24 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn25 u25 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp25 u25 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn26 u26 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp26 u26 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn27 u27 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp27 u27 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn28 u28 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp28 u28 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn29 u29 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp29 u29 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn30 u30 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp30 u30 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrn31 u31 vss vref vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
Nrp31 u31 vdd vref vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
* a bus on vss (column 0 of row 0) sits 50 mOhm above it
Rulo1 vss u1 {5*max((32*(row+1-32*floor((row+1)/32))+col),0.01)*res_scale}
Ruhi1 u1 vdd {5*(1024-(32*(row+1-32*floor((row+1)/32))+col))*res_scale}
Cu1 u1 vss {0.15f*cap_scale}
Rulo2 vss u2 {5*max((32*(row+2-32*floor((row+2)/32))+col),0.01)*res_scale}
Ruhi2 u2 vdd {5*(1024-(32*(row+2-32*floor((row+2)/32))+col))*res_scale}
Cu2 u2 vss {0.15f*cap_scale}
Rulo3 vss u3 {5*max((32*(row+3-32*floor((row+3)/32))+col),0.01)*res_scale}
Ruhi3 u3 vdd {5*(1024-(32*(row+3-32*floor((row+3)/32))+col))*res_scale}
Cu3 u3 vss {0.15f*cap_scale}
Rulo4 vss u4 {5*max((32*(row+4-32*floor((row+4)/32))+col),0.01)*res_scale}
Ruhi4 u4 vdd {5*(1024-(32*(row+4-32*floor((row+4)/32))+col))*res_scale}
Cu4 u4 vss {0.15f*cap_scale}
Rulo5 vss u5 {5*max((32*(row+5-32*floor((row+5)/32))+col),0.01)*res_scale}
Ruhi5 u5 vdd {5*(1024-(32*(row+5-32*floor((row+5)/32))+col))*res_scale}
Cu5 u5 vss {0.15f*cap_scale}
Rulo6 vss u6 {5*max((32*(row+6-32*floor((row+6)/32))+col),0.01)*res_scale}
Ruhi6 u6 vdd {5*(1024-(32*(row+6-32*floor((row+6)/32))+col))*res_scale}
Cu6 u6 vss {0.15f*cap_scale}
Rulo7 vss u7 {5*max((32*(row+7-32*floor((row+7)/32))+col),0.01)*res_scale}
Ruhi7 u7 vdd {5*(1024-(32*(row+7-32*floor((row+7)/32))+col))*res_scale}
Cu7 u7 vss {0.15f*cap_scale}
Rulo8 vss u8 {5*max((32*(row+8-32*floor((row+8)/32))+col),0.01)*res_scale}
Ruhi8 u8 vdd {5*(1024-(32*(row+8-32*floor((row+8)/32))+col))*res_scale}
Cu8 u8 vss {0.15f*cap_scale}
Rulo9 vss u9 {5*max((32*(row+9-32*floor((row+9)/32))+col),0.01)*res_scale}
Ruhi9 u9 vdd {5*(1024-(32*(row+9-32*floor((row+9)/32))+col))*res_scale}
Cu9 u9 vss {0.15f*cap_scale}
Rulo10 vss u10 {5*max((32*(row+10-32*floor((row+10)/32))+col),0.01)*res_scale}
Ruhi10 u10 vdd {5*(1024-(32*(row+10-32*floor((row+10)/32))+col))*res_scale}
Cu10 u10 vss {0.15f*cap_scale}
Rulo11 vss u11 {5*max((32*(row+11-32*floor((row+11)/32))+col),0.01)*res_scale}
Ruhi11 u11 vdd {5*(1024-(32*(row+11-32*floor((row+11)/32))+col))*res_scale}
Cu11 u11 vss {0.15f*cap_scale}
Rulo12 vss u12 {5*max((32*(row+12-32*floor((row+12)/32))+col),0.01)*res_scale}
Ruhi12 u12 vdd {5*(1024-(32*(row+12-32*floor((row+12)/32))+col))*res_scale}
Cu12 u12 vss {0.15f*cap_scale}
Rulo13 vss u13 {5*max((32*(row+13-32*floor((row+13)/32))+col),0.01)*res_scale}
Ruhi13 u13 vdd {5*(1024-(32*(row+13-32*floor((row+13)/32))+col))*res_scale}
Cu13 u13 vss {0.15f*cap_scale}
Rulo14 vss u14 {5*max((32*(row+14-32*floor((row+14)/32))+col),0.01)*res_scale}
Ruhi14 u14 vdd {5*(1024-(32*(row+14-32*floor((row+14)/32))+col))*res_scale}
Cu14 u14 vss {0.15f*cap_scale}
Rulo15 vss u15 {5*max((32*(row+15-32*floor((row+15)/32))+col),0.01)*res_scale}
Ruhi15 u15 vdd {5*(1024-(32*(row+15-32*floor((row+15)/32))+col))*res_scale}
Cu15 u15 vss {0.15f*cap_scale}
Rulo16 vss u16 {5*max((32*(row+16-32*floor((row+16)/32))+col),0.01)*res_scale}
Ruhi16 u16 vdd {5*(1024-(32*(row+16-32*floor((row+16)/32))+col))*res_scale}
Cu16 u16 vss {0.15f*cap_scale}
Rulo17 vss u17 {5*max((32*(row+17-32*floor((row+17)/32))+col),0.01)*res_scale}
Ruhi17 u17 vdd {5*(1024-(32*(row+17-32*floor((row+17)/32))+col))*res_scale}
Cu17 u17 vss {0.15f*cap_scale}
Rulo18 vss u18 {5*max((32*(row+18-32*floor((row+18)/32))+col),0.01)*res_scale}
Ruhi18 u18 vdd {5*(1024-(32*(row+18-32*floor((row+18)/32))+col))*res_scale}
Cu18 u18 vss {0.15f*cap_scale}
Rulo19 vss u19 {5*max((32*(row+19-32*floor((row+19)/32))+col),0.01)*res_scale}
Ruhi19 u19 vdd {5*(1024-(32*(row+19-32*floor((row+19)/32))+col))*res_scale}
Cu19 u19 vss {0.15f*cap_scale}
Rulo20 vss u20 {5*max((32*(row+20-32*floor((row+20)/32))+col),0.01)*res_scale}
Ruhi20 u20 vdd {5*(1024-(32*(row+20-32*floor((row+20)/32))+col))*res_scale}
Cu20 u20 vss {0.15f*cap_scale}
Rulo21 vss u21 {5*max((32*(row+21-32*floor((row+21)/32))+col),0.01)*res_scale}
Ruhi21 u21 vdd {5*(1024-(32*(row+21-32*floor((row+21)/32))+col))*res_scale}
Cu21 u21 vss {0.15f*cap_scale}
Rulo22 vss u22 {5*max((32*(row+22-32*floor((row+22)/32))+col),0.01)*res_scale}
Ruhi22 u22 vdd {5*(1024-(32*(row+22-32*floor((row+22)/32))+col))*res_scale}
Cu22 u22 vss {0.15f*cap_scale}
Rulo23 vss u23 {5*max((32*(row+23-32*floor((row+23)/32))+col),0.01)*res_scale}
Ruhi23 u23 vdd {5*(1024-(32*(row+23-32*floor((row+23)/32))+col))*res_scale}
Cu23 u23 vss {0.15f*cap_scale}
Rulo24 vss u24 {5*max((32*(row+24-32*floor((row+24)/32))+col),0.01)*res_scale}
Ruhi24 u24 vdd {5*(1024-(32*(row+24-32*floor((row+24)/32))+col))*res_scale}
Cu24 u24 vss {0.15f*cap_scale}
Rulo25 vss u25 {5*max((32*(row+25-32*floor((row+25)/32))+col),0.01)*res_scale}
Ruhi25 u25 vdd {5*(1024-(32*(row+25-32*floor((row+25)/32))+col))*res_scale}
Cu25 u25 vss {0.15f*cap_scale}
Rulo26 vss u26 {5*max((32*(row+26-32*floor((row+26)/32))+col),0.01)*res_scale}
Ruhi26 u26 vdd {5*(1024-(32*(row+26-32*floor((row+26)/32))+col))*res_scale}
Cu26 u26 vss {0.15f*cap_scale}
Rulo27 vss u27 {5*max((32*(row+27-32*floor((row+27)/32))+col),0.01)*res_scale}
Ruhi27 u27 vdd {5*(1024-(32*(row+27-32*floor((row+27)/32))+col))*res_scale}
Cu27 u27 vss {0.15f*cap_scale}
Rulo28 vss u28 {5*max((32*(row+28-32*floor((row+28)/32))+col),0.01)*res_scale}
Ruhi28 u28 vdd {5*(1024-(32*(row+28-32*floor((row+28)/32))+col))*res_scale}
Cu28 u28 vss {0.15f*cap_scale}
Rulo29 vss u29 {5*max((32*(row+29-32*floor((row+29)/32))+col),0.01)*res_scale}
Ruhi29 u29 vdd {5*(1024-(32*(row+29-32*floor((row+29)/32))+col))*res_scale}
Cu29 u29 vss {0.15f*cap_scale}
Rulo30 vss u30 {5*max((32*(row+30-32*floor((row+30)/32))+col),0.01)*res_scale}
Ruhi30 u30 vdd {5*(1024-(32*(row+30-32*floor((row+30)/32))+col))*res_scale}
Cu30 u30 vss {0.15f*cap_scale}
Rulo31 vss u31 {5*max((32*(row+31-32*floor((row+31)/32))+col),0.01)*res_scale}
Ruhi31 u31 vdd {5*(1024-(32*(row+31-32*floor((row+31)/32))+col))*res_scale}
Cu31 u31 vss {0.15f*cap_scale}
Cwv vref vss {6.4f*cap_scale}
.ends refladder_reduced
