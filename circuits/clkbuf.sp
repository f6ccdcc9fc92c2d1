* clkbuf: buffer of one 4 GHz quarter phase
.subckt clkbuf in out vdd vss
Ni1p n1 in vdd vdd pmos_lvt l=20n nfin=8 asej=7344a adej=7344a psej=760n pdej=760n   ; ~1 fF on the clock source, 8/6 for a balanced duty cycle
Ni1n n1 in vss vss nmos_lvt l=20n nfin=6 asej=5508a adej=5508a psej=570n pdej=570n
Ni2p out n1 vdd vdd pmos_lvt l=20n nfin=40 asej=36720a adej=36720a psej=3800n pdej=3800n   ; 14 ps into ~25 fF at ss_hot with the junctions, fan-out ~5
Ni2n out n1 vss vss nmos_lvt l=20n nfin=34 asej=31212a adej=31212a psej=3230n pdej=3230n
C_n1 n1 vss {0.15f*cap_scale}
.ends clkbuf
