* rudiv square-law pair, ID into X sets v = X - VREG/2 = ID / (2 K7 (V - VT7))

.subckt rudiv_ivpair VREG VSS X

* upper device in its own p-well, body on X
* The p-well to deep n-well junction (deep n-well on VREG) is left out: the kit's
* diode_pw2dn shifts X by 17 mV at ID = 0 in ngspice with no current through it.
* W/L for 2 K7 (V - VT7) = 311 uA/V at tt, L=16 for square law and matching
XM7 VREG VREG X X sky130_fd_pr__nfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58

* lower device in the substrate
* matched to M7
XM8 X X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends rudiv_ivpair
