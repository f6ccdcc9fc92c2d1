* GENERATED FILE -- do not edit. Written by model/channel.py (`make channel-netlist`, i.e.
* `python3 -m model.channel --write-netlists`); the netlist is written in Python because it is a fit.
*
* The bench channel of pam4tx, one side of the differential pair, ground-referenced: the lane
* instantiates one per side (X... pad_p far_p channel_10db, X... pad_n far_n channel_10db).
* Passive and the same at every corner (no res_scale / cap_scale: it is the bench's cable, not IP).
*
* Far-end termination convention (the lane bench writes it, not these subcircuits): 100 ohm
* differential with 150 fF per side, i.e. from each side's `out`: 50 ohm to ground and 150 fF to ground.
*
* Form: each lossy line is a cascade of constant-resistance bridged-T sections holding its loss (a
* vector fit with fixed real poles and non-negative residues of the model's S21, the delay taken out)
* and a lossless T line (rel=10) holding the delay; connectors are their own L and C. No LTRA, TXL or
* CPL, no controlled source. Why not an RLGC ladder: sections short against 62.5 ps with a cut-off above
* ~30 GHz need ~1100 sections (~20,000 elements) a side; this form is ~300 elements a side and costs
* ~1 s of ngspice for 18 ns at 1 ps a side (channel bench), next to the lane's ~15 minutes.
*
* Cable fit: R_dc = 0.8555 ohm/m, R_s = 0.0005184 ohm/(m sqrt(Hz)), tan_d = 0.003425,
* eps_eff = 1.75; 5 m lose 17.000 dB at 2.56 GHz (model).

* ---- channel_10db: trace 6 mm, connector, cable 1.2452 m, connector, trace 6 mm
*      model loss at 8 GHz 10.000 dB; T-line delay end to end 5535.0 ps
*      far-end delay 5589 ps (model: peak of the 62.5 ps pulse response, 50 ohm each end, after the source pulse's centre)
* substrate trace, 6 mm: one of 1 identical constant-resistance bridged-T sections,
* transfer R0/(R0+Za), ports R0 = 50 ohm (Rin, Rout) at every frequency
.subckt channel_10db_trace_sec a b
Rin a m 50
Rout m b 50
* Za, a to b: R_f and the R||L ladder of the skin effect and the dielectric loss
Rf a z1 0.0754256
Ra0 z1 z2 0.0314355
La0 z1 z2 5.00311e-09   $ corner 1 MHz
Ra1 z2 z3 0.00271454
La1 z2 z3 1.3662e-10   $ corner 3.16 MHz
Ra2 z3 z4 0.0555068
La2 z3 z4 8.83418e-10   $ corner 10 MHz
Ra3 z4 z5 0.0513361
La3 z4 z5 2.58371e-10   $ corner 31.6 MHz
Ra4 z5 z6 0.148484
La4 z5 z6 2.3632e-10   $ corner 100 MHz
Ra5 z6 z7 0.182356
La5 z6 z7 9.17782e-11   $ corner 316 MHz
Ra6 z7 z8 0.477247
La6 z7 z8 7.59562e-11   $ corner 1 GHz
Ra7 z8 z9 0.606724
La7 z8 z9 3.05359e-11   $ corner 3.16 GHz
Ra8 z9 z10 1.56115
La8 z9 z10 2.48465e-11   $ corner 10 GHz
Ra9 z10 z11 2.11974
La9 z10 z11 1.06685e-11   $ corner 31.6 GHz
Ra10 z11 b 10.7064
La10 z11 b 1.70398e-11   $ corner 100 GHz
* Zb = R0^2/Za, m to ground: R0^2/R_f and series R-C branches (the dual)
Rbf m 0 33145.2
Rb0 m y0 79528
Cb0 y0 0 2.00124e-12
Rb1 m y1 920968
Cb1 y1 0 5.46482e-14
Rb2 m y2 45039.5
Cb2 y2 0 3.53367e-13
Rb3 m y3 48698.6
Cb3 y3 0 1.03348e-13
Rb4 m y4 16836.8
Cb4 y4 0 9.45282e-14
Rb5 m y5 13709.5
Cb5 y5 0 3.67113e-14
Rb6 m y6 5238.38
Cb6 y6 0 3.03825e-14
Rb7 m y7 4120.49
Cb7 y7 0 1.22144e-14
Rb8 m y8 1601.38
Cb8 y8 0 9.93859e-15
Rb9 m y9 1179.39
Cb9 y9 0 4.26739e-15
Rb10 m y10 233.505
Cb10 y10 0 6.81592e-15
.ends channel_10db_trace_sec

* substrate trace, 6 mm: the loss above, then its delay as a lossless T line
.subckt channel_10db_trace a b
X0 a s1 channel_10db_trace_sec
T1 s1 0 b 0 z0=50 td=3.44685e-11 rel=10
.ends channel_10db_trace

* 34 AWG twin-axial cable, 1.2452 m: one of 4 identical constant-resistance bridged-T sections,
* transfer R0/(R0+Za), ports R0 = 50 ohm (Rin, Rout) at every frequency
.subckt channel_10db_cable_sec a b
Rin a m 50
Rout m b 50
* Za, a to b: R_f and the R||L ladder of the skin effect and the dielectric loss
Rf a z1 0.15537
Ra0 z1 z2 0.105277
La0 z1 z2 1.67553e-08   $ corner 1 MHz
Ra1 z2 z3 0.0200572
La1 z2 z3 1.00946e-09   $ corner 3.16 MHz
Ra2 z3 z4 0.173168
La2 z3 z4 2.75605e-09   $ corner 10 MHz
Ra3 z4 z5 0.208585
La3 z4 z5 1.04979e-09   $ corner 31.6 MHz
Ra4 z5 z6 0.50016
La4 z5 z6 7.96029e-10   $ corner 100 MHz
Ra5 z6 z7 0.900915
La5 z6 z7 4.53423e-10   $ corner 316 MHz
Ra6 z7 z8 1.7573
La6 z7 z8 2.79684e-10   $ corner 1 GHz
Ra7 z8 z9 3.71861
La7 z8 z9 1.87155e-10   $ corner 3.16 GHz
Ra8 z9 z10 7.23757
La8 z9 z10 1.1519e-10   $ corner 10 GHz
Ra9 z10 b 214.866
La9 z10 b 3.4197e-10   $ corner 100 GHz
* Zb = R0^2/Za, m to ground: R0^2/R_f and series R-C branches (the dual)
Rbf m 0 16090.6
Rb0 m y0 23747
Cb0 y0 0 6.70211e-12
Rb1 m y1 124643
Cb1 y1 0 4.03786e-13
Rb2 m y2 14436.9
Cb2 y2 0 1.10242e-12
Rb3 m y3 11985.5
Cb3 y3 0 4.19917e-13
Rb4 m y4 4998.4
Cb4 y4 0 3.18412e-13
Rb5 m y5 2774.96
Cb5 y5 0 1.81369e-13
Rb6 m y6 1422.63
Cb6 y6 0 1.11873e-13
Rb7 m y7 672.295
Cb7 y7 0 7.48618e-14
Rb8 m y8 345.42
Cb8 y8 0 4.60758e-14
Rb9 m y9 11.6352
Cb9 y9 0 1.36788e-13
.ends channel_10db_cable_sec

* 34 AWG twin-axial cable, 1.2452 m: the loss above, then its delay as a lossless T line
.subckt channel_10db_cable a b
X0 a s1 channel_10db_cable_sec
X1 s1 s2 channel_10db_cable_sec
X2 s2 s3 channel_10db_cable_sec
X3 s3 s4 channel_10db_cable_sec
T1 s4 0 b 0 z0=50 td=5.46605e-09 rel=10
.ends channel_10db_cable

* connector: shunt C, series L + R, shunt C
.subckt channel_10db_conn a b
C1 a 0 1e-13
L1 a x 5e-10
R1 x b 0.02
C2 b 0 1e-13
.ends channel_10db_conn

* the channel, one side of the pair, ground-referenced: in (driver's pad) to out (far end)
.subckt channel_10db in out
Xt1 in n1 channel_10db_trace
Xc1 n1 n2 channel_10db_conn
Xcab n2 n3 channel_10db_cable
Xc2 n3 n4 channel_10db_conn
Xt2 n4 out channel_10db_trace
.ends channel_10db

* ---- channel_14db: trace 6 mm, connector, cable 1.787 m, connector, trace 6 mm
*      model loss at 8 GHz 14.000 dB; T-line delay end to end 7914.1 ps
*      far-end delay 7979 ps (model: peak of the 62.5 ps pulse response, 50 ohm each end, after the source pulse's centre)
* substrate trace, 6 mm: one of 1 identical constant-resistance bridged-T sections,
* transfer R0/(R0+Za), ports R0 = 50 ohm (Rin, Rout) at every frequency
.subckt channel_14db_trace_sec a b
Rin a m 50
Rout m b 50
* Za, a to b: R_f and the R||L ladder of the skin effect and the dielectric loss
Rf a z1 0.0754256
Ra0 z1 z2 0.0314355
La0 z1 z2 5.00311e-09   $ corner 1 MHz
Ra1 z2 z3 0.00271454
La1 z2 z3 1.3662e-10   $ corner 3.16 MHz
Ra2 z3 z4 0.0555068
La2 z3 z4 8.83418e-10   $ corner 10 MHz
Ra3 z4 z5 0.0513361
La3 z4 z5 2.58371e-10   $ corner 31.6 MHz
Ra4 z5 z6 0.148484
La4 z5 z6 2.3632e-10   $ corner 100 MHz
Ra5 z6 z7 0.182356
La5 z6 z7 9.17782e-11   $ corner 316 MHz
Ra6 z7 z8 0.477247
La6 z7 z8 7.59562e-11   $ corner 1 GHz
Ra7 z8 z9 0.606724
La7 z8 z9 3.05359e-11   $ corner 3.16 GHz
Ra8 z9 z10 1.56115
La8 z9 z10 2.48465e-11   $ corner 10 GHz
Ra9 z10 z11 2.11974
La9 z10 z11 1.06685e-11   $ corner 31.6 GHz
Ra10 z11 b 10.7064
La10 z11 b 1.70398e-11   $ corner 100 GHz
* Zb = R0^2/Za, m to ground: R0^2/R_f and series R-C branches (the dual)
Rbf m 0 33145.2
Rb0 m y0 79528
Cb0 y0 0 2.00124e-12
Rb1 m y1 920968
Cb1 y1 0 5.46482e-14
Rb2 m y2 45039.5
Cb2 y2 0 3.53367e-13
Rb3 m y3 48698.6
Cb3 y3 0 1.03348e-13
Rb4 m y4 16836.8
Cb4 y4 0 9.45282e-14
Rb5 m y5 13709.5
Cb5 y5 0 3.67113e-14
Rb6 m y6 5238.38
Cb6 y6 0 3.03825e-14
Rb7 m y7 4120.49
Cb7 y7 0 1.22144e-14
Rb8 m y8 1601.38
Cb8 y8 0 9.93859e-15
Rb9 m y9 1179.39
Cb9 y9 0 4.26739e-15
Rb10 m y10 233.505
Cb10 y10 0 6.81592e-15
.ends channel_14db_trace_sec

* substrate trace, 6 mm: the loss above, then its delay as a lossless T line
.subckt channel_14db_trace a b
X0 a s1 channel_14db_trace_sec
T1 s1 0 b 0 z0=50 td=3.44685e-11 rel=10
.ends channel_14db_trace

* 34 AWG twin-axial cable, 1.787 m: one of 5 identical constant-resistance bridged-T sections,
* transfer R0/(R0+Za), ports R0 = 50 ohm (Rin, Rout) at every frequency
.subckt channel_14db_cable_sec a b
Rin a m 50
Rout m b 50
* Za, a to b: R_f and the R||L ladder of the skin effect and the dielectric loss
Rf a z1 0.177982
Ra0 z1 z2 0.118608
La0 z1 z2 1.88771e-08   $ corner 1 MHz
Ra1 z2 z3 0.0290484
La1 z2 z3 1.46198e-09   $ corner 3.16 MHz
Ra2 z3 z4 0.180995
La2 z3 z4 2.88063e-09   $ corner 10 MHz
Ra3 z4 z5 0.258483
La3 z4 z5 1.30093e-09   $ corner 31.6 MHz
Ra4 z5 z6 0.569924
La4 z5 z6 9.07062e-10   $ corner 100 MHz
Ra5 z6 z7 1.02517
La5 z6 z7 5.15962e-10   $ corner 316 MHz
Ra6 z7 z8 2.01827
La6 z7 z8 3.21217e-10   $ corner 1 GHz
Ra7 z8 z9 4.2045
La7 z8 z9 2.11609e-10   $ corner 3.16 GHz
Ra8 z9 z10 7.67972
La8 z9 z10 1.22226e-10   $ corner 10 GHz
Ra9 z10 b 254.893
La9 z10 b 4.05674e-10   $ corner 100 GHz
* Zb = R0^2/Za, m to ground: R0^2/R_f and series R-C branches (the dual)
Rbf m 0 14046.4
Rb0 m y0 21077.8
Cb0 y0 0 7.55082e-12
Rb1 m y1 86063.4
Cb1 y1 0 5.84793e-13
Rb2 m y2 13812.5
Cb2 y2 0 1.15225e-12
Rb3 m y3 9671.81
Cb3 y3 0 5.2037e-13
Rb4 m y4 4386.55
Cb4 y4 0 3.62825e-13
Rb5 m y5 2438.61
Cb5 y5 0 2.06385e-13
Rb6 m y6 1238.69
Cb6 y6 0 1.28487e-13
Rb7 m y7 594.6
Cb7 y7 0 8.46438e-14
Rb8 m y8 325.533
Cb8 y8 0 4.88906e-14
Rb9 m y9 9.80805
Cb9 y9 0 1.6227e-13
.ends channel_14db_cable_sec

* 34 AWG twin-axial cable, 1.787 m: the loss above, then its delay as a lossless T line
.subckt channel_14db_cable a b
X0 a s1 channel_14db_cable_sec
X1 s1 s2 channel_14db_cable_sec
X2 s2 s3 channel_14db_cable_sec
X3 s3 s4 channel_14db_cable_sec
X4 s4 s5 channel_14db_cable_sec
T1 s5 0 b 0 z0=50 td=7.84521e-09 rel=10
.ends channel_14db_cable

* connector: shunt C, series L + R, shunt C
.subckt channel_14db_conn a b
C1 a 0 1e-13
L1 a x 5e-10
R1 x b 0.02
C2 b 0 1e-13
.ends channel_14db_conn

* the channel, one side of the pair, ground-referenced: in (driver's pad) to out (far end)
.subckt channel_14db in out
Xt1 in n1 channel_14db_trace
Xc1 n1 n2 channel_14db_conn
Xcab n2 n3 channel_14db_cable
Xc2 n3 n4 channel_14db_conn
Xt2 n4 out channel_14db_trace
.ends channel_14db
