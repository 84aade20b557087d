# Power-up transients stalling in the photodiode

## Cause

The first power-up benches ramped the photocurrent together with VDD. Near 1 to 2 us into the ramp, with VDD around 0.2 to 0.4 V and nothing biased, the photocurrent could only flow forward through the pd2nw junction into the unpowered VREG node. ngspice then cut its timestep to 2.5e-20 s and stopped with "timestep too small" at tt. With gear integration the run did not stall but crawled, and did not reach 5 us in 500 s. Removing the photodiode or the photocurrent let the same deck run.

## Fix

Every power-up bench now starts its photocurrent at the end of the 10 us supply ramp and raises it over 1 us. The photodiode junction itself stays in every bench, so OUT still clamps near VREG + 0.6 V in overrange. Note that a photocurrent present during the ramp is therefore not simulated.
