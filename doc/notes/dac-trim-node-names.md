# Trim units wired to the trim pins

## Cause

The trim sources of `rudiv_dac` first drove nodes named t0 to t4. SPICE names are not case-sensitive, so these were the trim pins T0 to T4 themselves. At trim code 0 the pins sit at VSS through 1 kohm and the units simply dumped their current into the pins, so no bench noticed. At code +31 each high pin drove about 38 uA through its own switch into TR and on into XP. XP then took 260 uA at code 63 and tt instead of the 70 uA that ID and the trim make together.

The trim bench showed it first. At tt, code 8 and IN = 4 uA, T0 alone should add 0.25 uA into XP and added 74 uA, so the search kept code 0 in every sample and the trimmed spread equalled the untrimmed one.

## Fix

The unit outputs are now named trim0 to trim4. At code 63 and trim +31 XP takes 70.2 uA at tt (63 LSB plus 7.75 LSB), and every trim bit gives its nominal step (see the note on DAC compliance and trim).
