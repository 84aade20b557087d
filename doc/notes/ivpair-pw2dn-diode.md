# Deep n-well diode of the square-law pair

M7 sits in its own p-well inside a deep n-well, so the p-well to deep n-well junction lies between X and VREG. We first drew it with the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` (area 200 um2, perimeter 60 um). In ngspice this moved X by 17 mV at ID = 0, although the diode itself carried under 1 pA, and a tenth of the area moved X by -2 mV instead. Without the diode the pair is symmetric at ID = 0 and v/ID stays within 0.25 % from code 8 to 63 at every corner.

The diode is therefore left out of `rudiv_ivpair`. Its capacitance (about 0.4 fF/um2, so roughly 0.1 to 0.3 pF for the well of M7) only loads X, which carries the DC denominator, and the extracted layout will bring it back as capacitance.
