# Core mirror drains held equal

## Cause

In Revision 2 the mirror cascodes end on different nodes: M5C on PG (about 0.94 V) and M6C on G (about 0.52 V at tt, code 8, IN = 0). M6C's finite gain then leaves P6 a few mV below P5, so M6 copies M5's current a little high, and the follower stacks see the same difference through M3C and M4C. The core adds this error current to IN + ID/4. It moves with OUT over the sweep, and no block parameter of the model holds it, so the model row missed at ff_hot (2.70 %FS at code 8).

## Fix

A fifth of M6C (XM6S, 100 um of its 500 um) takes its gate from a compare amplifier that senses P5 and P6, so P6 follows P5 whatever G does. The rest of M6C stays on VBP, so a dead amplifier leaves an ordinary cascode. The inputs sit 0.16 to 0.26 V below VREG while the slice's gate must rest near VBP, which falls to about 0.5 V at ss_cold, so the amplifier is an NMOS-input folded cascode. Its sources and tail are scaled copies of the running mirror (M23/M24 at I/25 from PG, the tail at I/20 from NCOPY), and the folding cascodes sit on the mirror's own VBP, so M23/M24 see M5's drain voltage. The output branch ends in a self-cascoded NMOS mirror (M27 to M30), which keeps the output resistance high down to about 0.3 V. The amplifier draws 8 % of the mirror current, at most about 10 uA (ff_hot, code 8, IN = ID). The amplifier's output HOLD and the slice's gate HOLDIN are separate ports, joined at the top level, so a probe can open this loop on the extracted core.

Operating points of the core alone at tt's code-8 gate voltages (XP 0.7762 V, XN 0.7253 V) give the error current, I4 - I1 plus g1 times V(D1) - V(OUT), against the Revision 2 core in the same deck (schematic, `signoff sim` at each corner with the final sizes):

| Corner | IN = 0 | IN = ID/2 | IN = ID | Revision 2 at the same points |
|---|---|---|---|---|
| tt | 6.3 nA | -0.2 nA | -6.0 nA | 171, 98, -2 nA |
| ss_cold | 1.6 nA | -5.9 nA | -12.2 nA | 112, 22, -80 nA |
| ff_hot | 13.7 nA | 5.5 nA | -1.6 nA | 275, 249, 148 nA |

The rest is the amplifier's built-in offset, -0.15 to 0.19 mV of P5 - P6. It comes from the folding nodes, whose voltages follow the two output branches. The first cut of the amplifier (folding cascodes at 8/1.25 um, a regular-VT self-cascode at 4/1 um over 1/8 um) left up to 0.34 mV and 24 nA at ss_cold, and it had M27/M28 at the edge of triode (down to -70 mV of margin at ff_hot, IN = ID). Folding cascodes at 12/2 um and an lvt self-cascode at 16/2 um, whose lower threshold lifts NM by about 0.15 V, give the figures above and keep every amplifier device at least 54 mV into saturation at the three corners (M23/M24 at ss_cold, IN = ID, which sit at M5's own margin). These figures are for the schematic with M27/M28 at 1/8 um. The drawn core left M30 in triode at ss_cold near IN = ID, and M27/M28 are now 2/4 um (see the note on the amplifier's output floor).

At ff_hot and IN = 0 the slice's gate rests about 0.10 V above VBP, and at ss_cold and IN = ID about 6 mV below it. The amplifier's output reaches from about 0.3 V to 1.1 V, so both sit well inside its range.

## Cost

The channel on the schematic core (`signoff sim` at tt, ss_cold and ff_hot, no mismatch, on fefb9fd) keeps every row. Against the Revision 2 schematic:

| Figure | Revision 2 | Revision 3 |
|---|---|---|
| model row, worst corner | 2.70 %FS (extracted) | 0.66 %FS (tt) |
| division, worst corner | 4.73 % (ff_hot) | 1.18 % (ff_hot) |
| noise at 100 kHz, worst corner | 7.68 pA/rtHz | 8.14 pA/rtHz (ss_cold) |
| bandwidth, worst corner | 2.67 MHz | 2.51 MHz (tt) |
| bandwidth at ss, 1.7 V, 85 C | 2.34 MHz | 2.17 MHz |
| THD at tt | 0.047 % | 0.064 % |
| power at tt | 0.99 mW | 1.00 mW |

The slow-hot bandwidth keeps 8 % of margin, so that crossing stays a row.
