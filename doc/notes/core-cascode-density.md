# Self-cascode width at half the current

## Cause

Revision 2 halves the core current, so we first halved the followers and their native self-cascodes as well (M3/M4 to 80 um, M3C/M4C to 40 um at L = 2), to keep the first cut's current density. The bandwidth rose from 2.9 to 3.5 MHz at tt, but the narrower cascodes raised Vdsat3C to 274 mV at ss_cold, code 8 and IN = ID, and M3C kept only 17 mV of Vds - Vdsat there. The diode-connected M4C went down to 32 mV at ff_hot. The follower Vgs also grew, which lifts G and takes headroom from M3C again at ss_cold.

## Fix

The cascodes went the other way, to W = 100 um (the largest bin of nfet_05v0_nvt) at L = 1.5 um, and the followers stay at 160 um but at L = 1. The short followers give back the bandwidth (2.7 MHz at tt with the final mirror) and keep G low, and their offset sigma is about 0.5 mV at WL = 160 um2. M3C then keeps 65 mV at ss_cold and M3/M4 keep 134 mV or more at every corner.
