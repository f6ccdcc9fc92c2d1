* serializer: wiring of the serialiser, clkbuf x4, clkdiv, ser21 x24 and mux4 x6
* written by scripts/serializer.tcl (make serializer-netlist), do not edit
* supplies: vdd_clock clkbuf, vdd_ser clkdiv and ser21, vdd_mux mux4 (one vdd_tx on chip)
* the six stream wires to the pre-drivers belong to the driver (circuits/top/driver.tcl)
.subckt serializer d2g47 d2g46 d2g45 d2g44 d2g43 d2g42 d2g41 d2g40 d2g39 d2g38 d2g37 d2g36 d2g35 d2g34 d2g33 d2g32 d2g31 d2g30 d2g29 d2g28 d2g27 d2g26 d2g25 d2g24 d2g23 d2g22 d2g21 d2g20 d2g19 d2g18 d2g17 d2g16 d2g15 d2g14 d2g13 d2g12 d2g11 d2g10 d2g9 d2g8 d2g7 d2g6 d2g5 d2g4 d2g3 d2g2 d2g1 d2g0 ck0 ck90 ck180 ck270 rstb prem prel mainm mainl postm postl ck2g ck1g vdd_clock vdd_ser vdd_mux vss
* clock buffers
xcb0 ck0 ckb0 vdd_clock vss clkbuf
Cw_ckb0 ckb0 vss {12f*cap_scale}
xcb90 ck90 ckb90 vdd_clock vss clkbuf
Cw_ckb90 ckb90 vss {12f*cap_scale}
xcb180 ck180 ckb180 vdd_clock vss clkbuf
Cw_ckb180 ckb180 vss {12f*cap_scale}
xcb270 ck270 ckb270 vdd_clock vss clkbuf
Cw_ckb270 ckb270 vss {12f*cap_scale}
* divider
xdiv ckb0 ckb180 rstb ck2g ck2g_b sel23 ck1g vdd_ser vss clkdiv
Cw_ck2g ck2g vss {16f*cap_scale}
Cw_ck2g_b ck2g_b vss {16f*cap_scale}
Cw_sel23 sel23 vss {8f*cap_scale}
* d2g wires
Cw_d2g47 d2g47 vss {6f*cap_scale}
Cw_d2g46 d2g46 vss {6f*cap_scale}
Cw_d2g45 d2g45 vss {6f*cap_scale}
Cw_d2g44 d2g44 vss {6f*cap_scale}
Cw_d2g43 d2g43 vss {6f*cap_scale}
Cw_d2g42 d2g42 vss {6f*cap_scale}
Cw_d2g41 d2g41 vss {6f*cap_scale}
Cw_d2g40 d2g40 vss {6f*cap_scale}
Cw_d2g39 d2g39 vss {6f*cap_scale}
Cw_d2g38 d2g38 vss {6f*cap_scale}
Cw_d2g37 d2g37 vss {6f*cap_scale}
Cw_d2g36 d2g36 vss {6f*cap_scale}
Cw_d2g35 d2g35 vss {6f*cap_scale}
Cw_d2g34 d2g34 vss {6f*cap_scale}
Cw_d2g33 d2g33 vss {6f*cap_scale}
Cw_d2g32 d2g32 vss {6f*cap_scale}
Cw_d2g31 d2g31 vss {6f*cap_scale}
Cw_d2g30 d2g30 vss {6f*cap_scale}
Cw_d2g29 d2g29 vss {6f*cap_scale}
Cw_d2g28 d2g28 vss {6f*cap_scale}
Cw_d2g27 d2g27 vss {6f*cap_scale}
Cw_d2g26 d2g26 vss {6f*cap_scale}
Cw_d2g25 d2g25 vss {6f*cap_scale}
Cw_d2g24 d2g24 vss {6f*cap_scale}
Cw_d2g23 d2g23 vss {6f*cap_scale}
Cw_d2g22 d2g22 vss {6f*cap_scale}
Cw_d2g21 d2g21 vss {6f*cap_scale}
Cw_d2g20 d2g20 vss {6f*cap_scale}
Cw_d2g19 d2g19 vss {6f*cap_scale}
Cw_d2g18 d2g18 vss {6f*cap_scale}
Cw_d2g17 d2g17 vss {6f*cap_scale}
Cw_d2g16 d2g16 vss {6f*cap_scale}
Cw_d2g15 d2g15 vss {6f*cap_scale}
Cw_d2g14 d2g14 vss {6f*cap_scale}
Cw_d2g13 d2g13 vss {6f*cap_scale}
Cw_d2g12 d2g12 vss {6f*cap_scale}
Cw_d2g11 d2g11 vss {6f*cap_scale}
Cw_d2g10 d2g10 vss {6f*cap_scale}
Cw_d2g9 d2g9 vss {6f*cap_scale}
Cw_d2g8 d2g8 vss {6f*cap_scale}
Cw_d2g7 d2g7 vss {6f*cap_scale}
Cw_d2g6 d2g6 vss {6f*cap_scale}
Cw_d2g5 d2g5 vss {6f*cap_scale}
Cw_d2g4 d2g4 vss {6f*cap_scale}
Cw_d2g3 d2g3 vss {6f*cap_scale}
Cw_d2g2 d2g2 vss {6f*cap_scale}
Cw_d2g1 d2g1 vss {6f*cap_scale}
Cw_d2g0 d2g0 vss {6f*cap_scale}
* stream prem
xs0_1_0 d2g1 d2g9 ck2g ck2g_b ck2g ckb180 q0_1_0 vdd_ser vss ser21 ; group 0: slots 0 and 4, select on ck2g, retime on ckb180
Cw_q0_1_0 q0_1_0 vss {2f*cap_scale}
xs0_1_1 d2g3 d2g11 ck2g ck2g_b ck2g ckb270 q0_1_1 vdd_ser vss ser21 ; group 1: slots 1 and 5, select on ck2g, retime on ckb270
Cw_q0_1_1 q0_1_1 vss {2f*cap_scale}
xs0_1_2 d2g5 d2g13 ck2g ck2g_b sel23 ckb0 q0_1_2 vdd_ser vss ser21 ; group 2: slots 2 and 6, select on sel23, retime on ckb0
Cw_q0_1_2 q0_1_2 vss {2f*cap_scale}
xs0_1_3 d2g7 d2g15 ck2g ck2g_b sel23 ckb90 q0_1_3 vdd_ser vss ser21 ; group 3: slots 3 and 7, select on sel23, retime on ckb90
Cw_q0_1_3 q0_1_3 vss {2f*cap_scale}
xm0_1 q0_1_0 q0_1_1 q0_1_2 q0_1_3 ckb0 ckb90 ckb180 ckb270 prem vdd_mux vss mux4 drive=0.5
* stream prel
xs0_0_0 d2g0 d2g8 ck2g ck2g_b ck2g ckb180 q0_0_0 vdd_ser vss ser21 ; group 0: slots 0 and 4, select on ck2g, retime on ckb180
Cw_q0_0_0 q0_0_0 vss {2f*cap_scale}
xs0_0_1 d2g2 d2g10 ck2g ck2g_b ck2g ckb270 q0_0_1 vdd_ser vss ser21 ; group 1: slots 1 and 5, select on ck2g, retime on ckb270
Cw_q0_0_1 q0_0_1 vss {2f*cap_scale}
xs0_0_2 d2g4 d2g12 ck2g ck2g_b sel23 ckb0 q0_0_2 vdd_ser vss ser21 ; group 2: slots 2 and 6, select on sel23, retime on ckb0
Cw_q0_0_2 q0_0_2 vss {2f*cap_scale}
xs0_0_3 d2g6 d2g14 ck2g ck2g_b sel23 ckb90 q0_0_3 vdd_ser vss ser21 ; group 3: slots 3 and 7, select on sel23, retime on ckb90
Cw_q0_0_3 q0_0_3 vss {2f*cap_scale}
xm0_0 q0_0_0 q0_0_1 q0_0_2 q0_0_3 ckb0 ckb90 ckb180 ckb270 prel vdd_mux vss mux4 drive=0.5
* stream mainm
xs1_1_0 d2g17 d2g25 ck2g ck2g_b ck2g ckb180 q1_1_0 vdd_ser vss ser21 ; group 0: slots 0 and 4, select on ck2g, retime on ckb180
Cw_q1_1_0 q1_1_0 vss {2f*cap_scale}
xs1_1_1 d2g19 d2g27 ck2g ck2g_b ck2g ckb270 q1_1_1 vdd_ser vss ser21 ; group 1: slots 1 and 5, select on ck2g, retime on ckb270
Cw_q1_1_1 q1_1_1 vss {2f*cap_scale}
xs1_1_2 d2g21 d2g29 ck2g ck2g_b sel23 ckb0 q1_1_2 vdd_ser vss ser21 ; group 2: slots 2 and 6, select on sel23, retime on ckb0
Cw_q1_1_2 q1_1_2 vss {2f*cap_scale}
xs1_1_3 d2g23 d2g31 ck2g ck2g_b sel23 ckb90 q1_1_3 vdd_ser vss ser21 ; group 3: slots 3 and 7, select on sel23, retime on ckb90
Cw_q1_1_3 q1_1_3 vss {2f*cap_scale}
xm1_1 q1_1_0 q1_1_1 q1_1_2 q1_1_3 ckb0 ckb90 ckb180 ckb270 mainm vdd_mux vss mux4 drive=1
* stream mainl
xs1_0_0 d2g16 d2g24 ck2g ck2g_b ck2g ckb180 q1_0_0 vdd_ser vss ser21 ; group 0: slots 0 and 4, select on ck2g, retime on ckb180
Cw_q1_0_0 q1_0_0 vss {2f*cap_scale}
xs1_0_1 d2g18 d2g26 ck2g ck2g_b ck2g ckb270 q1_0_1 vdd_ser vss ser21 ; group 1: slots 1 and 5, select on ck2g, retime on ckb270
Cw_q1_0_1 q1_0_1 vss {2f*cap_scale}
xs1_0_2 d2g20 d2g28 ck2g ck2g_b sel23 ckb0 q1_0_2 vdd_ser vss ser21 ; group 2: slots 2 and 6, select on sel23, retime on ckb0
Cw_q1_0_2 q1_0_2 vss {2f*cap_scale}
xs1_0_3 d2g22 d2g30 ck2g ck2g_b sel23 ckb90 q1_0_3 vdd_ser vss ser21 ; group 3: slots 3 and 7, select on sel23, retime on ckb90
Cw_q1_0_3 q1_0_3 vss {2f*cap_scale}
xm1_0 q1_0_0 q1_0_1 q1_0_2 q1_0_3 ckb0 ckb90 ckb180 ckb270 mainl vdd_mux vss mux4 drive=1
* stream postm
xs2_1_0 d2g33 d2g41 ck2g ck2g_b ck2g ckb180 q2_1_0 vdd_ser vss ser21 ; group 0: slots 0 and 4, select on ck2g, retime on ckb180
Cw_q2_1_0 q2_1_0 vss {2f*cap_scale}
xs2_1_1 d2g35 d2g43 ck2g ck2g_b ck2g ckb270 q2_1_1 vdd_ser vss ser21 ; group 1: slots 1 and 5, select on ck2g, retime on ckb270
Cw_q2_1_1 q2_1_1 vss {2f*cap_scale}
xs2_1_2 d2g37 d2g45 ck2g ck2g_b sel23 ckb0 q2_1_2 vdd_ser vss ser21 ; group 2: slots 2 and 6, select on sel23, retime on ckb0
Cw_q2_1_2 q2_1_2 vss {2f*cap_scale}
xs2_1_3 d2g39 d2g47 ck2g ck2g_b sel23 ckb90 q2_1_3 vdd_ser vss ser21 ; group 3: slots 3 and 7, select on sel23, retime on ckb90
Cw_q2_1_3 q2_1_3 vss {2f*cap_scale}
xm2_1 q2_1_0 q2_1_1 q2_1_2 q2_1_3 ckb0 ckb90 ckb180 ckb270 postm vdd_mux vss mux4 drive=0.5
* stream postl
xs2_0_0 d2g32 d2g40 ck2g ck2g_b ck2g ckb180 q2_0_0 vdd_ser vss ser21 ; group 0: slots 0 and 4, select on ck2g, retime on ckb180
Cw_q2_0_0 q2_0_0 vss {2f*cap_scale}
xs2_0_1 d2g34 d2g42 ck2g ck2g_b ck2g ckb270 q2_0_1 vdd_ser vss ser21 ; group 1: slots 1 and 5, select on ck2g, retime on ckb270
Cw_q2_0_1 q2_0_1 vss {2f*cap_scale}
xs2_0_2 d2g36 d2g44 ck2g ck2g_b sel23 ckb0 q2_0_2 vdd_ser vss ser21 ; group 2: slots 2 and 6, select on sel23, retime on ckb0
Cw_q2_0_2 q2_0_2 vss {2f*cap_scale}
xs2_0_3 d2g38 d2g46 ck2g ck2g_b sel23 ckb90 q2_0_3 vdd_ser vss ser21 ; group 3: slots 3 and 7, select on sel23, retime on ckb90
Cw_q2_0_3 q2_0_3 vss {2f*cap_scale}
xm2_0 q2_0_0 q2_0_1 q2_0_2 q2_0_3 ckb0 ckb90 ckb180 ckb270 postl vdd_mux vss mux4 drive=0.5
.ends serializer
