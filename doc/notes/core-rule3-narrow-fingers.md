# Saturation margin of M23/M24 on narrow fingers

## Cause

Design rule 3 asks every saturated core device for 50 mV of Vds - Vdsat. On the extracted core M23/M24 kept only 25.6 mV at ss_cold (code 8, IN = 0) and 34 mV at tt, against 58 mV on the schematic. The schematic drew each as one 8 um device and the layout as two 4 um fingers, both at L = 2 um. Operating points of the drain bench's deck at ss_cold, schematic against extracted (commit d56a04d):

| | Schematic, 8 um | Extracted, each 4 um finger |
|---|---|---|
| \|VT\| | 0.654 V | 0.614 V |
| Vdsat | 95.7 mV | 107.2 mV |
| Vds | 153.7 mV | 132.8 mV |
| current | 0.97 uA | 2 x 0.65 uA |

The kit's pfet_01v8_lvt loses |VT| on narrow fingers. At L = 2 um and the same Vsg it reads 0.603 V at 2 to 3 um, 0.614 V at 4 um, 0.639 V at 6 um and 0.654 V from 7 um up. The models are continuous across their bins, so this is the kit's narrow-width effect and not a step at a bin edge. M23/M24 therefore carried about I/19.5 where they were meant to carry I/25. The tail fixes the input pair's current, so the surplus went through M25/M26, whose Vsg rose 21 mV and lifted FA = VBP + Vsg25, and M23's own Vdsat rose 11 mV. The two add up to the missing 32 mV. VBP and the replica moved by less than 0.5 mV.

The schematic missed rule 3 too, at ff_hot (M26 at 38.5 mV, code 63, IN = 0), because HOLD sat 150 mV above VBP there. In the layout the surplus current in M26 hid this.

## Fix

The amplifier devices are simulated on their drawn fingers (nf on M21 to M26), so the schematic and the extracted core see the same thresholds. M23/M24 are now drawn on 8 um fingers, clear of the narrow-width effect, and M25/M26 on 4.5 um fingers (18/2 um in two rows, ABBA below BAAB), whose lower |VT| keeps FA low. The larger slice of M6C (see the note on the loop's range over mismatch) brings HOLD to within 25 mV of VBP at IN = 0, which gives M26 its margin back at ff_hot.

The `drain` bench now prints the least Vds - Vdsat over the transfer sweep at codes 8 and 63 of every finger of the core's saturated devices, leaving out M1/M2 and M14 (triode by design), the start-up devices XMSR and XMSU, and the diode-connected devices that it finds in the schematic (M4C, M12, M15, M29). It names the finger that sets the figure on stderr. The row `core_saturation_margin` holds it at 50 mV.

Before the slice and the amplifier were resized, M25/M26 alone were tried on the extracted netlist of d56a04d (least margin at tt, ss_cold and ff_hot):

| M25/M26 | tt | ss_cold | ff_hot |
|---|---|---|---|
| 12/2 um on 6 um fingers, as built | 33.9 mV | 25.6 mV | 38.5 mV |
| 16/2 um on 4 um fingers | 57.8 mV | 48.6 mV | 52.2 mV |
| 18/2 um on 4.5 um fingers, drawn | 60.4 mV | 51.1 mV | 50.6 mV |
| 24/2 um on 4 um fingers | 64.9 mV | 58.7 mV | 39.9 mV |
| 12/1 um, drawn | 64.9 mV | 59.1 mV | 59.1 mV, with the drain error up to 28.5 nA |

With the old slice, M23 at ss_cold and M26 at ff_hot pulled the folding cascodes' Vsg in opposite directions and shared about 108 mV, so no size of M25/M26 alone left both much over 50 mV.

In the `.ci/run` on 174a107 the least margin is 64.9, 58.5 and 63.8 mV at tt, ss_cold and ff_hot, set by M5, M3C and M5 (the drain bench's stderr). M23/M24 keep 78 mV or more (`signoff run` on a77507b, the same cells, each finger's margin read from its run folders).
