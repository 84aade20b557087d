# Start-up of the divider core

The follower loop has a second resting state with almost no current in it. G sits near 0.2 V, the mirror and the followers are off, and M2 alone carries IN and IKA, so OUT stays near 5 mV at code 8. At a few nA the mirror hands G only about 15 % more current than M4 takes, so the loop barely leaves that state by itself. In a power-up transient without a start-up, G had crept only from 0.20 to 0.26 V by 20 us after the ramp.

The start-up senses the mirror current rather than G. XMSR is a 1/20 copy of M5 (same L) and works against the long sink XMSN, whose gate is on MID. While the copy delivers less than the sink, SENSE is low and XMSU feeds about 3.5 uA (tt) into G. The start-up current acts like extra input current, so the loop settles towards a conducting state, and SENSE rises to VREG once the mirror carries 2.5 to 6 uA. In operation the mirror carries at least 18 uA (code 63, IN = 0, ff_hot), three times the largest threshold, so SENSE stays within 26 mV of VREG and XMSU leaks about 5 fA into G.

We first sensed G with an inverter. That does not work because G is only 0.57 V at tt with IN = 0, right at the inverter threshold, so the start-up chattered in every transient. At ff_hot, where G is lower still, it would have stayed on.

## Operating point, code 8

Whole channel, photodiode with its series resistance removed, commit 5ff48f1.

| Corner | IN (uA) | OUT (V) | G (V) | I1 (uA) | Sink (uA) | Supply (uA) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.0536 | 0.523 | 28.3 | 0.20 | 355 |
| ss_cold | 0 | 0.0423 | 0.562 | 26.8 | 0.12 | 312 |
| ff_hot | 0 | 0.0682 | 0.483 | 29.7 | 0.30 | 418 |
| tt | 8 | 0.2515 | 0.820 | 111.5 | 0.20 | 546 |
| ss_cold | 8 | 0.2202 | 0.834 | 117.0 | 0.12 | 519 |
| ff_hot | 8 | 0.2785 | 0.794 | 102.8 | 0.30 | 586 |

The channel bench starts from power-up, and its OUT at code 8 and IN = 4 uA comes within 0.4 % (tt), 0.7 % (ss_cold) and 0.2 % (ff_hot) of the operating point, still closing with the DAC gate line.

## Photodiode model

These figures were taken with the photodiode's series resistance removed. With the kit's default the false operating point and the erratic transients return whatever the core contains (see the note on the photodiode's series resistance).
