* sst_trim: trim segments of one side: a sub-leg whose data is a static choice of the main MSB, the
* main LSB or their inverses, so the differential levels move as V ~ A*m + B*l (m, l = +-1):
* inner levels at +-(A - B), outer at +-(A + B). Per side 4 units of trim in six binary segments
* (2, 1, 1/2, 1/4, 1/8, 1/8 unit), every segment always driving (total conductance constant).
*
* The trim code (also pam4tx/driverdc.py, trim_segments; circuits/top/driver.tcl, the same search):
*   ti, to in -16..16: inner and outer shift in steps of 1/4 unit of the side's sum (0.73 mV single-ended
*   at tt, 0.67 % of a level step); a = ti + to (sum on M, 1/8 units), b = to - ti (sum on L); each
*   segment goes to one of +M, -M, +L, -L (sign in the side's own sense: + follows the side's data) so
*   that the signed sums are a and b, the fewest distinct choices first. Reach: |ti|, |to| <= 16 = 2 units
*   = +-10.7 % of a level step of the 56 tap units. The neutral code (0, 0) is +M: 2 and -M: 1 + 1/2 +
*   1/4 + 1/8 + 1/8, which cancel and move nothing. A constant (no data) choice is not offered: a
*   constant on one side offsets every differential level alike.
* Segments with the same choice are one instance: mult = their weight in units (legs), nseg = their
* count (the front end, which is one per physical segment and sized for the 2-unit segment).
* Impedance: the segment takes the unit's code, its top three bits (en_pu[5:3], en_pd[5:3]): base leg
* 0.689 (0.645 plus half the three dropped bits) and legs 0.4, 0.2, 0.1; the trim is 4/60 of the side,
* so the truncation (+-0.044 of its conductance) moves the side's impedance by <= 0.3 %.
* Designed as one unit of weight (3 kOhm, legs 1.5 x the conductance of the unit's MSB sub-leg), scaled
* by mult (fractional m on the devices stands for the smaller physical devices of 1/8 .. 1/2 segments).
*
* Ports: mm ml     main stream MSB and LSB (the mux4 outputs, shared with the units' predrv)
*        selm sell static: selm = 1 takes MSB, sell = 1 takes LSB (one of them high)
*        pos posb  static: pos = 1 passes the bit (pad up when the bit is 1), pos = 0 its inverse
*        en_pu5..3, en_pu_b5..3, en_pd5..3, en_pd_b5..3: the units' impedance code, top bits, and complements
*        out       the side's output bus
* Front: AOI22 select (2-fin) -> pass gate or inverter (polarity, the same splitter as predrv) ->
* static pick (two pass gates) -> INV 3-fin -> INV 10-fin -> data line d (about 45 fins of leg gates,
* 6 gate nodes, 1 fF wire: ~4 fF per unit of weight). One pass gate more than the units' pre-driver.
* Count: 20 (front) + 2 (base leg) + 3 x 8 (gated legs) = 46 devices.
.subckt sst_trim mm ml selm sell pos posb en_pu5 en_pu4 en_pu3 en_pu_b5 en_pu_b4 en_pu_b3
+ en_pd5 en_pd4 en_pd3 en_pd_b5 en_pd_b4 en_pd_b3 out vdd vss params: mult=1 nseg=1
* ---- front end (m = nseg) ----
NA1 x mm na1 vss nmos_lvt l=20n nfin=2 m={nseg}
NA2 na1 selm vss vss nmos_lvt l=20n nfin=2 m={nseg}
NA3 x ml na2 vss nmos_lvt l=20n nfin=2 m={nseg}
NA4 na2 sell vss vss nmos_lvt l=20n nfin=2 m={nseg}
NA5 x mm pa1 vdd pmos_lvt l=20n nfin=2 m={nseg}
NA6 x selm pa1 vdd pmos_lvt l=20n nfin=2 m={nseg}
NA7 pa1 ml vdd vdd pmos_lvt l=20n nfin=2 m={nseg}
NA8 pa1 sell vdd vdd pmos_lvt l=20n nfin=2 m={nseg}
Cna1 na1 vss {0.15f*cap_scale*nseg}
Cna2 na2 vss {0.15f*cap_scale*nseg}
Cpa1 pa1 vss {0.15f*cap_scale*nseg}
Cx x vss {0.15f*cap_scale*nseg}
* polarity: y1 = x through an always-on pass gate, y2 = !x through an inverter (1-fin, matched)
NT1 y1 vdd x vss nmos_lvt l=20n nfin=1 m={nseg}
NT2 y1 vss x vdd pmos_lvt l=20n nfin=1 m={nseg}
NI0p y2 x vdd vdd pmos_lvt l=20n nfin=1 m={nseg}
NI0n y2 x vss vss nmos_lvt l=20n nfin=1 m={nseg}
Cy1 y1 vss {0.15f*cap_scale*nseg}
Cy2 y2 vss {0.15f*cap_scale*nseg}
* static pick: pos = 1 -> y1 (d = !bit: the leg pulls up when the bit is 1), pos = 0 -> y2
NS1 w pos y1 vss nmos_lvt l=20n nfin=1 m={nseg}
NS2 w posb y1 vdd pmos_lvt l=20n nfin=1 m={nseg}
NS3 w posb y2 vss nmos_lvt l=20n nfin=1 m={nseg}
NS4 w pos y2 vdd pmos_lvt l=20n nfin=1 m={nseg}
Cw w vss {0.15f*cap_scale*nseg}
NI1p z w vdd vdd pmos_lvt l=20n nfin=3 m={nseg}
NI1n z w vss vss nmos_lvt l=20n nfin=3 m={nseg}
Cz z vss {0.15f*cap_scale*nseg}
* last inverter sized for the 2-unit segment's ~8 fF
NI2p d z vdd vdd pmos_lvt l=20n nfin=10 m={nseg}
NI2n d z vss vss nmos_lvt l=20n nfin=10 m={nseg}
* data line to the legs, 5 um (pre-driver wire), per segment
Cwd d vss {1.0f*cap_scale*wire_scale*nseg}
* ---- legs (m = mult, the weight in units) ----
* base leg 0.689 -> 4.35 kOhm: P12/N9 (0.79 kOhm, 18 %) + 3.56 kOhm
NPb xb d vdd vdd pmos_lvt l=20n nfin=12 m={mult}
NNb xb d vss vss nmos_lvt l=20n nfin=9 m={mult}
Rb xb out {3.56k*res_scale/mult}
Cxb xb vss {0.15f*cap_scale*mult}
* bit 5: 0.4 -> 7.5 kOhm: P9/N6 (1.1 kOhm) + 6.4 kOhm
NTp5 gp5 en_pu_b5 d vdd pmos_lvt l=20n nfin=1 m={mult}
NTn5 gp5 en_pu5 d vss nmos_lvt l=20n nfin=1 m={mult}
NOp5 gp5 en_pu5 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTq5 gn5 en_pd_b5 d vdd pmos_lvt l=20n nfin=1 m={mult}
NTo5 gn5 en_pd5 d vss nmos_lvt l=20n nfin=1 m={mult}
NOn5 gn5 en_pd_b5 vss vss nmos_lvt l=20n nfin=1 m={mult}
NP5 x5 gp5 vdd vdd pmos_lvt l=20n nfin=9 m={mult}
NN5 x5 gn5 vss vss nmos_lvt l=20n nfin=6 m={mult}
R5 x5 out {6.4k*res_scale/mult}
Cgp5 gp5 vss {0.15f*cap_scale*mult}
Cgn5 gn5 vss {0.15f*cap_scale*mult}
Cx5 x5 vss {0.15f*cap_scale*mult}
* bit 4: 0.2 -> 15 kOhm: P4/N3 (2.35 kOhm) + 12.65 kOhm
NTp4 gp4 en_pu_b4 d vdd pmos_lvt l=20n nfin=1 m={mult}
NTn4 gp4 en_pu4 d vss nmos_lvt l=20n nfin=1 m={mult}
NOp4 gp4 en_pu4 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTq4 gn4 en_pd_b4 d vdd pmos_lvt l=20n nfin=1 m={mult}
NTo4 gn4 en_pd4 d vss nmos_lvt l=20n nfin=1 m={mult}
NOn4 gn4 en_pd_b4 vss vss nmos_lvt l=20n nfin=1 m={mult}
NP4 x4 gp4 vdd vdd pmos_lvt l=20n nfin=4 m={mult}
NN4 x4 gn4 vss vss nmos_lvt l=20n nfin=3 m={mult}
R4 x4 out {12.65k*res_scale/mult}
Cgp4 gp4 vss {0.15f*cap_scale*mult}
Cgn4 gn4 vss {0.15f*cap_scale*mult}
Cx4 x4 vss {0.15f*cap_scale*mult}
* bit 3: 0.1 -> 30 kOhm: P2/N2 (4.1 kOhm) + 25.9 kOhm
NTp3 gp3 en_pu_b3 d vdd pmos_lvt l=20n nfin=1 m={mult}
NTn3 gp3 en_pu3 d vss nmos_lvt l=20n nfin=1 m={mult}
NOp3 gp3 en_pu3 vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NTq3 gn3 en_pd_b3 d vdd pmos_lvt l=20n nfin=1 m={mult}
NTo3 gn3 en_pd3 d vss nmos_lvt l=20n nfin=1 m={mult}
NOn3 gn3 en_pd_b3 vss vss nmos_lvt l=20n nfin=1 m={mult}
NP3 x3 gp3 vdd vdd pmos_lvt l=20n nfin=2 m={mult}
NN3 x3 gn3 vss vss nmos_lvt l=20n nfin=2 m={mult}
R3 x3 out {25.9k*res_scale/mult}
Cgp3 gp3 vss {0.15f*cap_scale*mult}
Cgn3 gn3 vss {0.15f*cap_scale*mult}
Cx3 x3 vss {0.15f*cap_scale*mult}
.ends sst_trim
