# Bus channel under the DAC array

## Cause

Each output group of the array (the X, copy, keep-alive, cascode-bias and trim units of every bit) has its units spread over point-symmetric pairs of slots, so its metal lines over the array reach from one side of the array to the other. In the first cut every line came down to a metal2 bus below the array, and every bus spanned nearly the whole width, so 32 groups needed 32 bus levels: a channel 25.6 um high across the 146 um of the array, about 3,700 um2.

## Fix

The lines of a group are joined by one metal3 strap low in the array, four straps to a row between the rows' own tracks, and only the group's line nearest its switches goes on down. The buses then span only from that line to the switches and the ports, and share levels where they don't overlap. The channel has 16 levels (12.8 um).
