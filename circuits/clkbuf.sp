* clkbuf: buffer of one 4 GHz quarter phase (x4 in the lane, one per phase).
* out = in (two inverters: NOT inverted). Load: 6 mux4 (2 NMOS gates of 3 fins, 2 PMOS of 4), 6 ser21 retime
* clocks (4 gates, 6 fins), the clkdiv on CK0 and CK180 (TSPC clock gates), and the 12 fF wire
* of the floorplan: ~130 fins of gate, ~21 fF in all (estimate). Target: edge <= 15 ps (20-80 %) into that load at every corner.
.subckt clkbuf in out vdd vss
Ni1p n1 in vdd vdd pmos_lvt l=20n nfin=7      ; input: ~1 fF for the bench's clock source
Ni1n n1 in vss vss nmos_lvt l=20n nfin=6
Ni2p out n1 vdd vdd pmos_lvt l=20n nfin=32    ; ~21 fF + own drains: <= 15 ps at ss_hot (fan-out ~4.5 from n1)
Ni2n out n1 vss vss nmos_lvt l=20n nfin=27
C_n1 n1 vss {0.15f*cap_scale}
.ends clkbuf
