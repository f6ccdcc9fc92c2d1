* selector: one of replica node A, replica node B, pad P and pad N onto the comparator input
.subckt selector node_a node_b padp padn s3 s2 s1 s0 s_b3 s_b2 s_b1 s_b0 cin vdd vss

* wires from the nodes to their switches (circuits/wires.md)
Cwa node_a vss {4f*cap_scale}
Cwb node_b vss {4f*cap_scale}
Cwp padp vss {2f*cap_scale}
Cwn padn vss {2f*cap_scale}

* transmission gates: 4 + 4 fins put cin within 2.4 kohm of the node from 0.10 to 0.62 V (tt);
* off, one adds 0.43 fF to its node beside the 2 fF wire, mostly its drain junctions (ss_cold)
NAn node_a s0 cin vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
NAp node_a s_b0 cin vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
NBn node_b s1 cin vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
NBp node_b s_b1 cin vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
NPn padp s2 cin vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
NPp padp s_b2 cin vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
NNn padn s3 cin vss nmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n
NNp padn s_b3 cin vdd pmos_lvt l=20n nfin=4 asej=1836a adej=3672a psej=136n pdej=380n

* park: with no node selected every s_b is high and the stack holds cin at vss, so the comparator's
* input never floats in mission mode; four off devices in series leak nothing measurable
NK3 cin s_b3 k2 vss nmos_lvt l=20n nfin=1 asej=459a adej=918a psej=34n pdej=95n
NK2 k2 s_b2 k1 vss nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=34n pdej=34n
NK1 k1 s_b1 k0 vss nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=34n pdej=34n
NK0 k0 s_b0 vss vss nmos_lvt l=20n nfin=1 asej=918a adej=459a psej=95n pdej=34n
Ck2 k2 vss {0.15f*cap_scale}
Ck1 k1 vss {0.15f*cap_scale}
Ck0 k0 vss {0.15f*cap_scale}

Ccin cin vss {0.15f*cap_scale}
.ends selector
