* TEST STAND-IN, never used by the landed lane deck: behavioural serializer and driver with the ports of
* circuits/top/serializer.sp and of the driver netlist of circuits/top/driver.tcl, so that the lane bench
* (benches/lane.py --standin serializer,driver) can be proven fast, and each transistor block alone.
* benches/lane.py refuses stand-ins under signoff.
*
* serializer: XSPICE flip-flops and gates in the architecture's structure (section 2): clkdiv toggles ck2g
* on CK0 from rstb, sel23 = ck2g re-timed on CK180; each of 24 ser21 captures da, db on ck2g falling,
* re-times db on ck2g rising, selects da while its select is low and db while high (groups 0-1 ck2g,
* 2-3 sel23), and re-times on CK((i+2)*90); mux4 passes d_i while CK(i*90) is high and CK((i+1)*90) low.
* Its contract: d2g launched 0..+200 ps after a ck2g rising edge R leaves as slot j at R + 500 ps +
* 62.5 j ps (+ a few ps); ck2g rises at the CK0 rise that follows rstb's release.
* driver: a Thevenin source per side, vdd * (share of 60 units pulled up), behind 50 ohm, 150 fF pad;
* 56 tap units (pre and post units read from the FFE code pins, the rest main; MSB 2/3 and LSB 1/3 of
* a unit) and 4 trim units held at mid level. Its ports are the driver netlist's; the impedance code and
* trim pins are left unused.
* Each supply port draws a known DC current through its own resistor (vdd^2 / R: 15.31 fJ a bit at
* 32 Gb/s and 0.7 V for 1 kOhm), so the lane's energy by group reads a known figure per group.

.model sb_adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-12 fall_delay=1e-12)
.model sb_dac dac_bridge(out_low=0.0 out_high=0.7 out_undef=0.35 t_rise=15e-12 t_fall=15e-12)
.model sb_dff d_dff(clk_delay=8e-12 set_delay=2e-12 reset_delay=2e-12 rise_delay=1e-12 fall_delay=1e-12)
.model sb_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model sb_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model sb_or d_or(rise_delay=1e-12 fall_delay=1e-12)

* ser21 stand-in, digital nets: capture on ck2g falling, db re-timed on ck2g rising, select, re-time
.subckt sb_ser21 da db ck2g ck2g_b sel ckret q
Acapa da ck2g_b NULL NULL qa NULL sb_dff
Acapb db ck2g_b NULL NULL qb NULL sb_dff
Aretb qb ck2g NULL NULL qb2 NULL sb_dff
Aseln sel seln sb_inv
Aanda [qa seln] ma sb_and
Aandb [qb2 sel] mb sb_and
Aor [ma mb] m sb_or
Aret m ckret NULL NULL q NULL sb_dff
.ends sb_ser21

* mux4 stand-in, digital nets: w0..w3 are the quarter windows CK(i*90) & !CK((i+1)*90)
.subckt sb_mux4 d0 d1 d2 d3 w0 w1 w2 w3 y
Aa0 [d0 w0] a0 sb_and
Aa1 [d1 w1] a1 sb_and
Aa2 [d2 w2] a2 sb_and
Aa3 [d3 w3] a3 sb_and
Ao [a0 a1 a2 a3] y sb_or
.ends sb_mux4

.subckt serializer d2g47 d2g46 d2g45 d2g44 d2g43 d2g42 d2g41 d2g40 d2g39 d2g38 d2g37 d2g36 d2g35 d2g34 d2g33 d2g32 d2g31 d2g30 d2g29 d2g28 d2g27 d2g26 d2g25 d2g24 d2g23 d2g22 d2g21 d2g20 d2g19 d2g18 d2g17 d2g16 d2g15 d2g14 d2g13 d2g12 d2g11 d2g10 d2g9 d2g8 d2g7 d2g6 d2g5 d2g4 d2g3 d2g2 d2g1 d2g0 ck0 ck90 ck180 ck270 rstb prem prel mainm mainl postm postl ck2g ck1g vdd_clock vdd_ser vdd_mux vss
Aadc_d [d2g0 d2g1 d2g2 d2g3 d2g4 d2g5 d2g6 d2g7 d2g8 d2g9 d2g10 d2g11 d2g12 d2g13 d2g14 d2g15 d2g16 d2g17 d2g18 d2g19 d2g20 d2g21 d2g22 d2g23 d2g24 d2g25 d2g26 d2g27 d2g28 d2g29 d2g30 d2g31 d2g32 d2g33 d2g34 d2g35 d2g36 d2g37 d2g38 d2g39 d2g40 d2g41 d2g42 d2g43 d2g44 d2g45 d2g46 d2g47] [g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36 g37 g38 g39 g40 g41 g42 g43 g44 g45 g46 g47] sb_adc
Aadc_c [ck0 ck90 ck180 ck270 rstb] [c0 c90 c180 c270 rb] sb_adc
* clkdiv: ck2g toggles on CK0, ck1g on ck2g, both cleared while rstb is low; sel23 = ck2g on CK180
Arst rb rst sb_inv
Adiv2 k2b c0 NULL rst k2 k2b sb_dff
Adiv4 k1b k2 NULL rst k1 k1b sb_dff
Asel k2 c180 NULL NULL s23 NULL sb_dff
* quarter windows
Ainv_w0 c90 nb0 sb_inv
Aw0 [c0 nb0] w0 sb_and
Ainv_w1 c180 nb1 sb_inv
Aw1 [c90 nb1] w1 sb_and
Ainv_w2 c270 nb2 sb_inv
Aw2 [c180 nb2] w2 sb_and
Ainv_w3 c0 nb3 sb_inv
Aw3 [c270 nb3] w3 sb_and
* stream prem: tap 0, bit 1
Xs_prem0 g1 g9 k2 k2b k2 c180 q_prem0 sb_ser21
Xs_prem1 g3 g11 k2 k2b k2 c270 q_prem1 sb_ser21
Xs_prem2 g5 g13 k2 k2b s23 c0 q_prem2 sb_ser21
Xs_prem3 g7 g15 k2 k2b s23 c90 q_prem3 sb_ser21
Xm_prem q_prem0 q_prem1 q_prem2 q_prem3 w0 w1 w2 w3 y_prem sb_mux4
* stream prel: tap 0, bit 0
Xs_prel0 g0 g8 k2 k2b k2 c180 q_prel0 sb_ser21
Xs_prel1 g2 g10 k2 k2b k2 c270 q_prel1 sb_ser21
Xs_prel2 g4 g12 k2 k2b s23 c0 q_prel2 sb_ser21
Xs_prel3 g6 g14 k2 k2b s23 c90 q_prel3 sb_ser21
Xm_prel q_prel0 q_prel1 q_prel2 q_prel3 w0 w1 w2 w3 y_prel sb_mux4
* stream mainm: tap 1, bit 1
Xs_mainm0 g17 g25 k2 k2b k2 c180 q_mainm0 sb_ser21
Xs_mainm1 g19 g27 k2 k2b k2 c270 q_mainm1 sb_ser21
Xs_mainm2 g21 g29 k2 k2b s23 c0 q_mainm2 sb_ser21
Xs_mainm3 g23 g31 k2 k2b s23 c90 q_mainm3 sb_ser21
Xm_mainm q_mainm0 q_mainm1 q_mainm2 q_mainm3 w0 w1 w2 w3 y_mainm sb_mux4
* stream mainl: tap 1, bit 0
Xs_mainl0 g16 g24 k2 k2b k2 c180 q_mainl0 sb_ser21
Xs_mainl1 g18 g26 k2 k2b k2 c270 q_mainl1 sb_ser21
Xs_mainl2 g20 g28 k2 k2b s23 c0 q_mainl2 sb_ser21
Xs_mainl3 g22 g30 k2 k2b s23 c90 q_mainl3 sb_ser21
Xm_mainl q_mainl0 q_mainl1 q_mainl2 q_mainl3 w0 w1 w2 w3 y_mainl sb_mux4
* stream postm: tap 2, bit 1
Xs_postm0 g33 g41 k2 k2b k2 c180 q_postm0 sb_ser21
Xs_postm1 g35 g43 k2 k2b k2 c270 q_postm1 sb_ser21
Xs_postm2 g37 g45 k2 k2b s23 c0 q_postm2 sb_ser21
Xs_postm3 g39 g47 k2 k2b s23 c90 q_postm3 sb_ser21
Xm_postm q_postm0 q_postm1 q_postm2 q_postm3 w0 w1 w2 w3 y_postm sb_mux4
* stream postl: tap 2, bit 0
Xs_postl0 g32 g40 k2 k2b k2 c180 q_postl0 sb_ser21
Xs_postl1 g34 g42 k2 k2b k2 c270 q_postl1 sb_ser21
Xs_postl2 g36 g44 k2 k2b s23 c0 q_postl2 sb_ser21
Xs_postl3 g38 g46 k2 k2b s23 c90 q_postl3 sb_ser21
Xm_postl q_postl0 q_postl1 q_postl2 q_postl3 w0 w1 w2 w3 y_postl sb_mux4
Adac [y_prem y_prel y_mainm y_mainl y_postm y_postl k2 k1] [o_prem o_prel o_mainm o_mainl o_postm o_postl o_ck2g o_ck1g] sb_dac
* 50 ohm output resistance of each stand-in output (an ideal source on a capacitor stalls the solver)
Ro_prem o_prem prem 50
Ro_prel o_prel prel 50
Ro_mainm o_mainm mainm 50
Ro_mainl o_mainl mainl 50
Ro_postm o_postm postm 50
Ro_postl o_postl postl 50
Ro_ck2g o_ck2g ck2g 50
Ro_ck1g o_ck1g ck1g 50
* known supply currents
Rsup_clock vdd_clock vss 2k
Rsup_ser vdd_ser vss 4k
Rsup_mux vdd_mux vss 8k
.ends serializer

* driver stand-in: Thevenin source per side behind 50 ohm, 150 fF pad per side
.subckt driver prem prel mainm mainl postm postl padp padn ffe_pre3 ffe_pre2 ffe_pre1 ffe_pre0 ffe_post4 ffe_post3 ffe_post2 ffe_post1 ffe_post0
+ en_pu_p5 en_pu_p4 en_pu_p3 en_pu_p2 en_pu_p1 en_pu_p0 en_pu_b_p5 en_pu_b_p4 en_pu_b_p3 en_pu_b_p2 en_pu_b_p1 en_pu_b_p0 en_pd_p5 en_pd_p4 en_pd_p3 en_pd_p2
+ en_pd_p1 en_pd_p0 en_pd_b_p5 en_pd_b_p4 en_pd_b_p3 en_pd_b_p2 en_pd_b_p1 en_pd_b_p0 en_pu_n5 en_pu_n4 en_pu_n3 en_pu_n2 en_pu_n1 en_pu_n0 en_pu_b_n5 en_pu_b_n4
+ en_pu_b_n3 en_pu_b_n2 en_pu_b_n1 en_pu_b_n0 en_pd_n5 en_pd_n4 en_pd_n3 en_pd_n2 en_pd_n1 en_pd_n0 en_pd_b_n5 en_pd_b_n4 en_pd_b_n3 en_pd_b_n2 en_pd_b_n1 en_pd_b_n0
+ tselm_p0 tsell_p0 tpos_p0 tposb_p0 tselm_p1 tsell_p1 tpos_p1 tposb_p1 tselm_p2 tsell_p2 tpos_p2 tposb_p2 tselm_p3 tsell_p3 tpos_p3 tposb_p3
+ tselm_p4 tsell_p4 tpos_p4 tposb_p4 tselm_p5 tsell_p5 tpos_p5 tposb_p5 tselm_n0 tsell_n0 tpos_n0 tposb_n0 tselm_n1 tsell_n1 tpos_n1 tposb_n1
+ tselm_n2 tsell_n2 tpos_n2 tposb_n2 tselm_n3 tsell_n3 tpos_n3 tposb_n3 tselm_n4 tsell_n4 tpos_n4 tposb_n4 tselm_n5 tsell_n5 tpos_n5 tposb_n5
+ vdd_predrv vdd_out vss
* pre and post unit counts (volts = units) from the FFE code pins, each bit high above vdd/2
Bnpre npre vss V = (v(ffe_pre3,vss) > {vdd/2} ? 8 : 0) + (v(ffe_pre2,vss) > {vdd/2} ? 4 : 0)
+    + (v(ffe_pre1,vss) > {vdd/2} ? 2 : 0) + (v(ffe_pre0,vss) > {vdd/2} ? 1 : 0)
Bnpost npost vss V = (v(ffe_post4,vss) > {vdd/2} ? 16 : 0) + (v(ffe_post3,vss) > {vdd/2} ? 8 : 0)
+    + (v(ffe_post2,vss) > {vdd/2} ? 4 : 0) + (v(ffe_post1,vss) > {vdd/2} ? 2 : 0)
+    + (v(ffe_post0,vss) > {vdd/2} ? 1 : 0)
Bthp thp vss V = v(vdd_out,vss) * (2 + (56-v(npre,vss)-v(npost,vss))*(2*v(mainm,vss) + v(mainl,vss))/(3*v(vdd_out,vss))
+    + v(npre,vss)*(2*v(prem,vss) + v(prel,vss))/(3*v(vdd_out,vss)) + v(npost,vss)*(2*v(postm,vss) + v(postl,vss))/(3*v(vdd_out,vss))) / 60
Bthn thn vss V = v(vdd_out,vss) - v(thp,vss)
Rsp thp padp 50
Rsn thn padn 50
Cpp padp vss 150f
Cpn padn vss 150f
Ctap1 prem vss 2f
Ctap2 prel vss 2f
Ctap3 mainm vss 2f
Ctap4 mainl vss 2f
Ctap5 postm vss 2f
Ctap6 postl vss 2f
* known supply currents
Rsup_predrv vdd_predrv vss 16k
Rsup_out vdd_out vss 1k
.ends driver
