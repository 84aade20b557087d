# Saturation margin of the native diode M4C

## Cause

M4C is diode-connected (gate and drain on G), so its Vds equals its Vgs and its Vds - Vdsat is roughly its own threshold. nfet_05v0_nvt has a threshold near -0.04 V at ff_hot with no body bias, and about +0.03 V with its source on F4. The model's Vdsat at ff_hot sits 25 to 48 mV below Vgs for every size we tried (W from 50 to 100 um, L from 1 to 8 um, 20 to 100 uA), so M4C shows 40 to 85 mV over the sweep at ff_hot and only 40 to 46 mV at IN = 0. At tt it has 128 mV and at ss_cold over 200 mV.

## Status

A diode with a positive threshold is saturated by construction, and F4 is held by M4 and the mirror rather than by M4C's output resistance, so we leave M4C as it is. It misses the 50 mV margin at ff_hot at IN = 0 (40 mV at code 63, 46 mV at code 8). Lifting it would need M4C's drain above G, which needs a level shift with its own bias current at G (a second pole in the equaliser loop) or a matched pair of sinks, whose mismatch adds straight to the signal current.
