* predrv: the pre-driver of one unit pair (unit i of side P and unit i of side N share it: the tap
* select is the same on both sides). Static tap select of stream a (main) or stream b (pre or post) by
* `sel`, then a splitter into the two sides' polarities and the buffers that drive each side's data
* lines (sst_unit dm, dl). The impedance codes act in sst_unit (per side), not here.
*
* Ports (the driver's own, between predrv and sst_unit):
*   am al    stream a (main), MSB and LSB         bm bl  stream b (pre or post), MSB and LSB
*   sel selb static: sel = 1 takes stream a (main), sel = 0 takes stream b; selb its complement
*   pm pl    side P data lines (MSB, LSB): low = pull up, so the P pad follows the data
*   nm nl    side N data lines: the complement, so the N pad follows the inverted data
* Where the N-side inversion sits: in this block, one inverter (Ni0) per bit after the tap select; the
* P side passes the same node through an always-on transmission gate (Nt0) of the same size, so both
* sides see one stage of equal delay there (the classic inverter / pass-gate splitter). Everything
* after the splitter is alike on both sides.
* Chain per bit: AOI22 (2-fin, the tap select, input 2 fins of gate) -> splitter (1-fin) ->
* INV 3-fin -> INV 8-fin -> data line (one sst_unit sub-leg: about 37 fins of leg gates through the
* gating TGs, 12 gate nodes of 0.15 fF, 1 fF of wire: ~5 fF, stated below).
* Input capacitance (measured by the driver's block bench, printed there): am/al/bm/bl ~0.15 fF each
* per predrv (one per unit pair), so the main stream sees 56 x 0.15 fF + the trim fronts + the wire.
* Count: 2 x (8 + 2 + 2 + 2 + 2 + 2 + 2) = 40 devices a unit pair.
* Units with identical static controls are one instance with mult = count.
.subckt predrv am al bm bl sel selb pm pl nm nl vdd vss params: mult=1
* ---- MSB ----
* AOI22 xm = !(am.sel + bm.selb): 2-fin so it drives the splitter (~0.5 fF) in a few ps
NAm1 xm am nam1 vss nmos_lvt l=20n nfin=2 m={mult}
NAm2 nam1 sel vss vss nmos_lvt l=20n nfin=2 m={mult}
NAm3 xm bm nam2 vss nmos_lvt l=20n nfin=2 m={mult}
NAm4 nam2 selb vss vss nmos_lvt l=20n nfin=2 m={mult}
NAm5 xm am pam1 vdd pmos_lvt l=20n nfin=2 m={mult}
NAm6 xm sel pam1 vdd pmos_lvt l=20n nfin=2 m={mult}
NAm7 pam1 bm vdd vdd pmos_lvt l=20n nfin=2 m={mult}
NAm8 pam1 selb vdd vdd pmos_lvt l=20n nfin=2 m={mult}
Cnam1 nam1 vss {0.15f*cap_scale*mult}
Cnam2 nam2 vss {0.15f*cap_scale*mult}
Cpam1 pam1 vss {0.15f*cap_scale*mult}
Cxm xm vss {0.15f*cap_scale*mult}
* splitter: P side pass gate (always on), N side inverter, both 1-fin
NTm1 ypm vdd xm vss nmos_lvt l=20n nfin=1 m={mult}
NTm2 ypm vss xm vdd pmos_lvt l=20n nfin=1 m={mult}
NIm0p ynm xm vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NIm0n ynm xm vss vss nmos_lvt l=20n nfin=1 m={mult}
Cypm ypm vss {0.15f*cap_scale*mult}
Cynm ynm vss {0.15f*cap_scale*mult}
* P side: INV 3-fin (fan-out ~3) then INV 8-fin into the data line (~5 fF)
NIpm1p zpm ypm vdd vdd pmos_lvt l=20n nfin=3 m={mult}
NIpm1n zpm ypm vss vss nmos_lvt l=20n nfin=3 m={mult}
NIpm2p pm zpm vdd vdd pmos_lvt l=20n nfin=8 m={mult}
NIpm2n pm zpm vss vss nmos_lvt l=20n nfin=8 m={mult}
Czpm zpm vss {0.15f*cap_scale*mult}
* N side: the same two inverters
NInm1p znm ynm vdd vdd pmos_lvt l=20n nfin=3 m={mult}
NInm1n znm ynm vss vss nmos_lvt l=20n nfin=3 m={mult}
NInm2p nm znm vdd vdd pmos_lvt l=20n nfin=8 m={mult}
NInm2n nm znm vss vss nmos_lvt l=20n nfin=8 m={mult}
Cznm znm vss {0.15f*cap_scale*mult}
* data lines to the unit beside the pre-driver: 5 um each (1.0 fF), pre-driver wires
Cwpm pm vss {1.0f*cap_scale*wire_scale*mult}
Cwnm nm vss {1.0f*cap_scale*wire_scale*mult}
* ---- LSB: the same ----
NAl1 xl al nal1 vss nmos_lvt l=20n nfin=2 m={mult}
NAl2 nal1 sel vss vss nmos_lvt l=20n nfin=2 m={mult}
NAl3 xl bl nal2 vss nmos_lvt l=20n nfin=2 m={mult}
NAl4 nal2 selb vss vss nmos_lvt l=20n nfin=2 m={mult}
NAl5 xl al pal1 vdd pmos_lvt l=20n nfin=2 m={mult}
NAl6 xl sel pal1 vdd pmos_lvt l=20n nfin=2 m={mult}
NAl7 pal1 bl vdd vdd pmos_lvt l=20n nfin=2 m={mult}
NAl8 pal1 selb vdd vdd pmos_lvt l=20n nfin=2 m={mult}
Cnal1 nal1 vss {0.15f*cap_scale*mult}
Cnal2 nal2 vss {0.15f*cap_scale*mult}
Cpal1 pal1 vss {0.15f*cap_scale*mult}
Cxl xl vss {0.15f*cap_scale*mult}
NTl1 ypl vdd xl vss nmos_lvt l=20n nfin=1 m={mult}
NTl2 ypl vss xl vdd pmos_lvt l=20n nfin=1 m={mult}
NIl0p ynl xl vdd vdd pmos_lvt l=20n nfin=1 m={mult}
NIl0n ynl xl vss vss nmos_lvt l=20n nfin=1 m={mult}
Cypl ypl vss {0.15f*cap_scale*mult}
Cynl ynl vss {0.15f*cap_scale*mult}
* LSB data line carries ~22 fins of leg gates (~4 fF): same inverters, a little faster than MSB
NIpl1p zpl ypl vdd vdd pmos_lvt l=20n nfin=3 m={mult}
NIpl1n zpl ypl vss vss nmos_lvt l=20n nfin=3 m={mult}
NIpl2p pl zpl vdd vdd pmos_lvt l=20n nfin=8 m={mult}
NIpl2n pl zpl vss vss nmos_lvt l=20n nfin=8 m={mult}
Czpl zpl vss {0.15f*cap_scale*mult}
NInl1p znl ynl vdd vdd pmos_lvt l=20n nfin=3 m={mult}
NInl1n znl ynl vss vss nmos_lvt l=20n nfin=3 m={mult}
NInl2p nl znl vdd vdd pmos_lvt l=20n nfin=8 m={mult}
NInl2n nl znl vss vss nmos_lvt l=20n nfin=8 m={mult}
Cznl znl vss {0.15f*cap_scale*mult}
Cwpl pl vss {1.0f*cap_scale*wire_scale*mult}
Cwnl nl vss {1.0f*cap_scale*wire_scale*mult}
.ends predrv
