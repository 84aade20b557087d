# Start-up of the divider core

The follower loop has a second resting state with almost no current in it. G sits near 0.2 V, the mirror and the followers are off, and M2 alone carries IN and IKA, so OUT stays near 5 mV at code 8. At a few nA the mirror hands G only about 15 % more current than M4 takes, so the loop barely leaves that state by itself. In a power-up transient without a start-up, G had crept only from 0.20 to 0.26 V by 20 us after the ramp.

The start-up senses the mirror current rather than G. XMSR is a 1/20 copy of M5 and works against the long sink XMSN, whose gate is on MID. While the copy delivers less than the sink, SENSE is low and XMSU feeds about 3.5 uA (tt) into G. The start-up current acts like extra input current, so the loop settles towards a conducting state, and SENSE rises to VREG once the mirror carries 2.5 to 6 uA. In operation the mirror carries at least 54 uA (code 8, IN = 0, ss_cold), so XMSU sits at Vsg near zero and leaks less than 0.01 pA into G at every corner.

We first sensed G with an inverter. That does not work because G is only 0.57 V at tt with IN = 0, right at the inverter threshold, so the start-up chattered in every transient. At ff_hot, where G is lower still, it would have stayed on.

## Operating point, code 8

Whole channel, photodiode with its series resistance removed.

| Corner | IN (uA) | OUT (V) | G (V) | I1 (uA) | Sink (uA) | Supply (uA) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.0537 | 0.566 | 59.0 | 0.20 | 330 |
| ss_cold | 0 | 0.0415 | 0.595 | 54.6 | 0.12 | 286 |
| ff_hot | 0 | 0.108 | 0.612 | 95.8 | 0.30 | 456 |
| tt | 4 | 0.1537 | 0.744 | 155 | 0.20 | 524 |
| ss_cold | 4 | 0.1302 | 0.759 | 158 | 0.12 | 494 |
| ff_hot | 4 | 0.2203 | 0.792 | 179 | 0.30 | 625 |

From power-up (10 us ramp, IN = 4 uA from 10 us) OUT at 50 us is within 2.5 % (tt), 4 % (ss_cold) and 1.2 % (ff_hot) of these values and still closing.

## Photodiode model

These figures were taken with the photodiode's series resistance removed. With the kit's default the false operating point and the erratic transients return whatever the core contains (see the note on the photodiode's series resistance).
