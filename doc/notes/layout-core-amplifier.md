# Core layout: the drain-matching amplifier

The amplifier of Revision 3 sits right of the follower and cascode rows, in space the Revision 2 cell left empty, with its own nets on columns at its right edge. Three failures were met while drawing it.

## Dummies left in LVS

The first dummies of the input pair and of M23/M24 had their diffusion on a signal net (FA) and their gate on a rail. The sign-off's LVS drops only a dummy whose drain, gate and source are on one net, so they showed up as extra devices. The input pair's dummies now share the TAIL diffusion and take TAIL on the gate, and the M23/M24 dummies are separate units with every terminal on VREG.

## Metal1 notch on M27/M28

The NA gate track of the 0.5 um fingers of M27/M28 was first placed 0.7 um above the devices, which left a thin metal1 notch between its pad and the generator's gate-contact bar (met1.2). The gate tracks now sit 1.0 um above the devices, as in the other rows.

## A reused script variable

The M23/M24 row set the script's `dummy` variable before the mirror-cascode loop, so the 25 um cascode rows drew 4 um dummies under the same cell names and DRC failed in many places. The amplifier's PMOS are now placed after that loop.
