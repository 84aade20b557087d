# Regulator losing regulation at light load, ff_hot

## Cause

At ff_hot and 40 uA of load, VREG sat at 1.543 V and the DC loop gain fell to 31 dB. The 1200 um pass device conducts the light-load current with only 0.18 V of Vsg at 85 C, so GATE had to sit within 0.18 V of VDD. There the 4 um PMOS mirror load was out of saturation and the first stage had little gain left.

## Fix

The pass device is 520 um wide, the smallest width that still keeps it saturated (Vdsat 0.13 V against Vsd 0.20 V) at ss_cold, 1.7 V and 600 uA. The mirror load is 40/2 um, which puts it in weak inversion with a lower Vdsat, and the minimum load is 4 x IB. Light-load VREG at ff_hot is now 1.508 V against 1.501 V at 600 uA. This 7 mV step is still the largest of the three corners (1.6 mV at tt, 1.4 mV at ss_cold).
