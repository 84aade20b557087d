# Gate line of the drawn DAC over its wiring budget

## Cause

The first drawn array ran GATE and CASC on neighbouring metal2 tracks along every row, 0.8 um apart, and took each unit's output up to a metal3 line over the array at the height of the sources. Extracted on its own (the array, switches and inverters, before the filter and copy mirror were added), GATE carried 438 fF of wiring to nets other than VDD against the 200 fF that the whole DAC may put there: 180 fF to CASC from the parallel tracks, and most of the rest to the output groups, whose metal3 lines crossed every GATE track and whose metal2 stubs ran over the source gates.

## Fix

| Change | GATE to nets other than VDD |
|---|---|
| first cut | 438 fF |
| GATE track lowered to just above the source gates, a VDD track between it and CASC | 319 fF |
| output lines on metal4 over a metal3 VDD shield above each GATE track, straps on metal3 between the rows | 229 fF |
| output stubs taken below each row, clear of the source gates | 182 fF |
| GATE column beside VDD and not beside CASC | 173 fF |

With the gate-line filter (15 fF) and the copy mirror placed, GATE carries 182 fF in the whole extracted DAC, of which 16 fF is to CASC and about 25 fF to the two bit-5 groups.
