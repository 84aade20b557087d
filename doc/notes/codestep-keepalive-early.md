# Keep-alive ahead of the gate difference at a code change

## Cause

The codestep bench changes the code on the running channel (core, pairs and DAC extracted). On 0f55ec8 OUT ran the wrong way by up to 57.7, 44.6 and 75.7 mV at tt, ss_cold and ff_hot, and 18 of its 24 cases were over the 2.5 mV of `code_step_excursion`. In the dark OUT should not move at all, since it is k/2 at every code. At tt, from code 8 to 63, it rose from 83.1 to 140.7 mV 64 ns after the change and fell back to 82.5 mV.

The DAC steered the keep-alive straight into OUT, so IKA reached its new value within 5 ns. The gate difference is slower. XP follows ID with the square-law pair's pole (about 20 ns at tt), but XN waits for the copy mirror, whose gate node carries the gates of XMNB1 and XMNB2, about 20 pF by their area (3,584 um2). XN starts to move only about 40 ns after the change and is within a few mV after about 200 ns. Until then OUT = (IN + IKA) / (Kn 2v) runs ahead of the new gate difference.

A diagnostic run showed how much of the excursion is the keep-alive's. The DAC's keep-alive was dumped into a source, and OUT was fed instead by an ideal current of 77.7 uS times XP - XN, which is ID/2 at every code but follows the gate difference exactly (for diagnosis only, never in the design). The runs were made on 0f55ec8 at tt and on 4d303bd at ss_cold and ff_hot, where the keep-alive filter below then feeds the dump. The excursion reads:

| Step, IN = 0 | tt | ss_cold | ff_hot |
|---|---|---|---|
| 8 to 63 | 6.85 mV | 4.99 mV | 10.1 mV |
| 63 to 8 | 10.1 mV | 7.21 mV | 15.2 mV |

So a keep-alive that follows the gate difference exactly still leaves 5 to 15 mV. In these runs OUT moves the way XN moves (up while XN falls, down while it rises) and peaks when XN moves fastest, about 120 ns after the change. M1's gate is on XN, so M1's current moves by about Kn dXN OUT, about 14 uA at tt from code 8 to 63, and the mirror and the followers must follow it. Which of them lags was not traced.

## Fix

`rudiv_keepalive` sits between the DAC's keep-alive and OUT: a common-gate PMOS (3/1 um lvt, gate on VSS) with 5 pF of MIM capacitance on its source. Its pole is gm/C, so it slows with the square root of the keep-alive, as the copy mirror's gate pole does. The keep-alive now follows the gate difference instead of leading it, and part of the core's own transient is cancelled by the filter's lag. The common gate keeps OUT's load as it was (bandwidth_slow_hot 2.40 MHz against 2.42), and the capacitor goes to VSS so that no supply ripple reaches OUT through it.

`signoff run` on 4d303bd reads 10.6 mV worst (ss_cold, 63 to 8, IN = 0), with 9 of 24 cases over 2.5 mV. The attempts are in `doc/attempts/code_step_excursion/`:

| Attempt | Circuit | Worst |
|---|---|---|
| 1 | res_high_po and MIM from the keep-alive to OUT | 8.3 mV at tt only, dropped because the branch loads OUT |
| 2 | common-gate PMOS with an NMOS gate capacitor | 17.8 mV |
| 3 | common-gate PMOS with a MIM capacitor, kept | 10.6 mV |

The row stays open. The single gm-C pole cannot match both halves of the gate difference (XP's pole does not move with the code, XN's copy-mirror pole does) at all three corners, and even an exact copy of the gate difference would leave 15.2 mV at ff_hot. Capacitors of 10 and 25 pF on XP and XN (ideal ones, for sizing), to slow the gate difference and the core's transient with it, made the worst excursion larger, 19.7 to 40.6 mV with the filter's capacitor at 60 and 75 um, because the pairs' pole then sets the gate difference's shape and does not move with the code.
