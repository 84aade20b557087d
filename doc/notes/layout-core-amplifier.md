# Core layout: the drain-matching amplifier

The amplifier of Revision 3 sits right of the follower and cascode rows, in space the Revision 2 cell left empty, with its own nets on columns at its right edge. Three failures were met while drawing it.

## Dummies left in LVS

The first dummies of the input pair and of M23/M24 had their diffusion on a signal net (FA) and their gate on a rail. The sign-off's LVS drops only a dummy whose drain, gate and source are on one net, so they showed up as extra devices. The input pair's dummies now share the TAIL diffusion and take TAIL on the gate, and the M23/M24 dummies are separate units with every terminal on VREG.

## Metal1 notch on M27/M28

The NA gate track of the 0.5 um fingers of M27/M28 was first placed 0.7 um above the devices, which left a thin metal1 notch between its pad and the generator's gate-contact bar (met1.2). The gate tracks now sit 1.0 um above the devices, as in the other rows.

## A reused script variable

The M23/M24 row set the script's `dummy` variable before the mirror-cascode loop, so the 25 um cascode rows drew 4 um dummies under the same cell names and DRC failed in many places. The amplifier's PMOS are now placed after that loop.

## Larger input pair and M23/M24

The input pair on 10 um fingers keeps its top edge and grows down into the free room above M27/M28, so its gate stubs to P5 and P6 are as short as before. M23/M24 on 8 um fingers at L = 4 um make a row 27.8 um wide, against the 15.8 um between the cascode rows and the amplifier's columns. The row therefore runs on under the columns, which cross it on metal3 and land only on FA and FB, and the cell grows 6 um to the right (13,865 um2 against 13,026 um2).

Moving M23/M24 down and M25/M26 up gave two metal2 spacing errors (met2.2) where the amplifier's rails run left over the lower cascode row. The lower VREG track of M23/M24 came 0.1 um from that row's G track, and the VBP track of the upper M25/M26 row 0.1 um from that row's VBP track. Each now lies on the cascode row's track of the same net.

## The MIM capacitor

The kit's generator clips w and l of a MIM at 30 um unless wmax and lmax are passed, so the script raises both to 32 um. The capacitor is flipped so that its bottom plate's contact faces the VBP column on the left. Magic counts the top plate's metal4 over the bottom plate's metal3 as wiring between HOLD and VBP, 93 fF on top of the MIM device. A lone generated MIM of the same size extracts the same way (90 fF).
