* photodiode junction and output load
* The pd2nw junction is sized for 2 pF at 1.2 V reverse (61.9 um square),
* anode on OUT and cathode on VREG, so OUT clamps near VREG + 0.6 V in
* overrange and at power-up as it would on silicon. The photocurrent
* source iin of each deck sits across it.
* rs_int=0 drops the kit's series resistance of 600e-12 ohm per unit area.
* On this junction it is 1.6e-13 ohm, whose 6e12 S internal node makes
* Newton accept non-solutions at OUT (see the note on the photodiode).
xpd out vreg sky130_fd_pr__diode_pd2nw_05v5 area=3832 perim=247.6 rs_int=0
cload out 0 1p
