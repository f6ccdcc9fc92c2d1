* clkbuf: buffer of one 4 GHz quarter phase
.subckt clkbuf in out vdd vss
Ni1p n1 in vdd vdd pmos_lvt l=20n nfin=7 asej=6426a adej=6426a psej=665n pdej=665n   ; ~1 fF on the clock source
Ni1n n1 in vss vss nmos_lvt l=20n nfin=6 asej=5508a adej=5508a psej=570n pdej=570n
Ni2p out n1 vdd vdd pmos_lvt l=20n nfin=32 asej=29376a adej=29376a psej=3040n pdej=3040n   ; 15 ps into ~21 fF at ss_hot, fan-out ~4.5
Ni2n out n1 vss vss nmos_lvt l=20n nfin=27 asej=24786a adej=24786a psej=2565n pdej=2565n
C_n1 n1 vss {0.15f*cap_scale}
.ends clkbuf
