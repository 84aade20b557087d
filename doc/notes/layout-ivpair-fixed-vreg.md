# Linearity row of the square-law pair refused for an unused supply

## Cause

The first run of the pair's own configuration stopped with an error on the linearity row: the bench never uses {vdd}, although every corner sets it. The bench holds VREG at 1.5 V from an ideal source, which is what the regulator gives at every corner, and the pair has no other supply. signoff takes a corner supply that no deck reads as a sign that the bench does not follow the corners.

## Fix

The row now gives its reason (the pair has no supply of its own, VREG is held at the regulator's output) and names `rudiv_ivpair` as the block its bench must hold. The run then signs off, with the linearity at 0.095 %FS (tt), 0.065 %FS (ss_cold) and 0.126 %FS (ff_hot) on the extracted netlist.
