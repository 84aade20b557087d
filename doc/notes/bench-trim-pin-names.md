# Trim sources tied to the trim pins

## Cause

Inside `rudiv_dac` the outputs of the trim sources are the nets t0 to t4, and the trim pins are the ports T0 to T4. SPICE names are not case sensitive, so each trim source drives its own pin, and the pin, held at 0 or 1.8 V through 1 kohm, is the source of its steering switch. With a bit low nothing shows, which is why every bench at trim = 0 is unaffected. With a bit high the pin pushes tens of microamps through the switch into TR.

The trim bench found this at tt, code 8, IN = 4 uA. Setting T0 alone should add 0.25 uA into XP. It added 74 uA instead (8 to 82 uA), XP rose from 0.776 to 1.014 V and OUT fell from 0.152 to 0.027 V. The search therefore keeps code 0 in every sample, and the trimmed spread over the 20 samples equals the untrimmed one, 0.50 to 38.3 % with 12 samples over 10 %.

## Fix

The internal nets need names of their own. In a scratch copy of the cells with the nets renamed ts0 to ts4 and nothing else changed, T0 adds 0.25 uA and 0.80 mV at XP and T4 adds 3.97 uA and 12.7 mV, as designed. The same 20 samples then trim to codes from -30 to +27 and the trimmed spread is 0.35 to 1.06 %. The rename belongs in `cells/rudiv_dac.spice`, which the committed cells do not have yet.

Note that the codes found have a sigma of 14.6 steps, about 12 mV of gate difference, roughly twice the 5 to 6 mV expected. Three of the 20 samples need more than 26 of the 31 steps, so the trim range has little margin left.
