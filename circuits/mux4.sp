* mux4: quarter-rate CMOS 4:1, 4 Gb/s x 4 -> 16 GBd, one per stream (x6: pre, main, post x MSB, LSB).
* Architecture, section 2: y = d_i while CK(i*90) is high and CK((i+1)*90) is low; slot j leaves at
* T0 + 62.5 j ps (T0 = the CK0 rise at this block's ck0 pin, plus this block's clock-to-y delay).
* Each branch is a 3-stack clocked inverter onto the shared node m (m = ~d_i in window i):
*   NMOS enable: CK(i) high and CK(i+3) high (= CK(i+1) low); PMOS enable: CK(i+2) low (= CK(i) high)
*   and CK(i+1) low. Each window opens and closes on the same pair of complementary edges.
* The data arrives 125 ps before its window (ser21 retime), so m always switches on a clock edge:
* the data device sits at the rail and the clock devices next to m.
* Output stage: three inverters (y = ~m = d_i), the last two scaled by `drive`:
*   drive = 1 for a main stream (load ~45 fF: predrv inputs of both sides + 8 fF wire),
*   drive = 0.5 for pre/post (~20 fF). Each phase input loads 2 NMOS gates of 3 fins and 2 PMOS
*   gates of 4 fins. P/N ratios were set on the block bench so that y's rising and falling delays
*   agree within ~1.5 ps at tt and ss_hot (benches/blocks/mux4.py).
* 30 devices.
.subckt mux4 d0 d1 d2 d3 ck0 ck90 ck180 ck270 y vdd vss params: drive=1
* branch 0: window CK0 high, CK90 low
Nb0p1 s0a d0 vdd vdd pmos_lvt l=20n nfin=4       ; PMOS 4, NMOS 3 fins: m rises as fast as it falls
Nb0p2 s0b ck90 s0a vdd pmos_lvt l=20n nfin=4
Nb0p3 m ck180 s0b vdd pmos_lvt l=20n nfin=4
Nb0n3 m ck0 t0b vss nmos_lvt l=20n nfin=3
Nb0n2 t0b ck270 t0a vss nmos_lvt l=20n nfin=3
Nb0n1 t0a d0 vss vss nmos_lvt l=20n nfin=3
* branch 1: window CK90 high, CK180 low
Nb1p1 s1a d1 vdd vdd pmos_lvt l=20n nfin=4
Nb1p2 s1b ck180 s1a vdd pmos_lvt l=20n nfin=4
Nb1p3 m ck270 s1b vdd pmos_lvt l=20n nfin=4
Nb1n3 m ck90 t1b vss nmos_lvt l=20n nfin=3
Nb1n2 t1b ck0 t1a vss nmos_lvt l=20n nfin=3
Nb1n1 t1a d1 vss vss nmos_lvt l=20n nfin=3
* branch 2: window CK180 high, CK270 low
Nb2p1 s2a d2 vdd vdd pmos_lvt l=20n nfin=4
Nb2p2 s2b ck270 s2a vdd pmos_lvt l=20n nfin=4
Nb2p3 m ck0 s2b vdd pmos_lvt l=20n nfin=4
Nb2n3 m ck180 t2b vss nmos_lvt l=20n nfin=3
Nb2n2 t2b ck90 t2a vss nmos_lvt l=20n nfin=3
Nb2n1 t2a d2 vss vss nmos_lvt l=20n nfin=3
* branch 3: window CK270 high, CK0 low
Nb3p1 s3a d3 vdd vdd pmos_lvt l=20n nfin=4
Nb3p2 s3b ck0 s3a vdd pmos_lvt l=20n nfin=4
Nb3p3 m ck90 s3b vdd pmos_lvt l=20n nfin=4
Nb3n3 m ck270 t3b vss nmos_lvt l=20n nfin=3
Nb3n2 t3b ck180 t3a vss nmos_lvt l=20n nfin=3
Nb3n1 t3a d3 vss vss nmos_lvt l=20n nfin=3
* output stage, fan-out ~3 a stage
Nop1 o1 m vdd vdd pmos_lvt l=20n nfin=5            ; light load on m keeps the window edge fast
Non1 o1 m vss vss nmos_lvt l=20n nfin=5
Nop2 o2 o1 vdd vdd pmos_lvt l=20n nfin={max(1,nint(17*drive))}
Non2 o2 o1 vss vss nmos_lvt l=20n nfin={max(1,nint(14*drive))}
Nop3 y o2 vdd vdd pmos_lvt l=20n nfin={max(1,nint(60*drive))}  ; 45 fF: 12 ps at tt, 20 ps at ss_hot
Non3 y o2 vss vss nmos_lvt l=20n nfin={max(1,nint(44*drive))}
* local nets
C_m m vss {0.15f*cap_scale}
C_o1 o1 vss {0.15f*cap_scale}
C_o2 o2 vss {0.15f*cap_scale}
.ends mux4
