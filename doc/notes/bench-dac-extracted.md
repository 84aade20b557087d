# DAC benches on the extracted array

## Cause

With the DAC drawn, the dac bench simulated the whole channel with about 740 extracted transistors in the DAC and 3,160 coupling capacitors. One run at tt took 98 s against about 40 s on the schematic (the note on bench convergence), so the bench's 90 runs would have taken about 18 minutes of the 25 that CI may use on 8 cores, and the DAC's own row adds 90 runs of the DAC alone.

## Fix

- Both DAC benches and the transfer, drain, channel, trim and model benches use ngspice's KLU solver in their transients and operating points. On the extracted DAC alone at tt one run took 32 s against 56 s, with the same currents to 0.1 pA and 3,232 time points in both. With the DAC extracted the trim search took 107 s for two samples at tt and the model bench 69 s, and with KLU 45 and 40 s, with the same figures to the digit. The transfer bench's two runs at tt took 36 s of CPU against 55 s, also with the same figures. KLU is not used in `.noise`, which it breaks, nor in the small-signal benches.
- The DAC is simulated from `build/extracted/rudiv_dac.spice` (`make extracted`): Magic's extraction through signoff without the 146 transistors whose every terminal is on one net, the dummy slots of the array and the copy mirror's dummy fingers (`tcl/extracted.tcl`). They carry no current and no charge that another net sees, and dropping them saved 23 % of the time with the same currents to 0.1 pA. LVS still runs on the layout.
- The channel's dac bench runs the DAC with the square-law pairs that load XP and XN, from VREG held at 1.5 V, with IREF sinking 8 uA and IKA on 0.10 V. XP and XN move with the code as in the channel. At tt DNL and INL read 0.0049 and 0.0110 LSB against 0.0049 and 0.0107 LSB with the whole channel, and a run takes 32 s against 59 s for the whole channel with KLU.
- Both DAC benches set the charge tolerance of the time-step control to 1e-13 C, ten times ngspice's default. On the DAC alone at tt (dummies dropped, KLU) a run took 16 s against 27 s, with 1,769 time points against 3,232, and no current moved by more than 0.05 nA. Every current is read where its code has settled, so the coarser steps on the way there do not reach the figures. In the transfer bench the same tolerance saved only 12 % (OUT within 1 uV), and it was left at the default there.

## Attempts

- Shorter holds. At 5 us a code the copy current at code 1 was 1 uA short, as on the schematic (the note on bench convergence).
- A looser local truncation tolerance (trtol = 20) saved under 1 % of the time points, and trtol = 50 saved as much as the charge tolerance but moved the copy current by 1.4 nA.
- The four configurations side by side in `make signoff`, so that the blocks' runs would fill the cores that the channel's last runs leave idle. The `.ci/run` on f81a53b took 1,757 s: with twice as many processes as cores every run took twice as long, and the channel's run ended later than before.

## Result

The `.ci/run` on 8ccd8e4, with KLU but with Magic's netlist and the configurations run one after another, took 1,546 s, over the 25 minutes. The channel's spec check took 1,014 s of it and the DAC's own configuration about 460 s, while the channel's last long runs left cores idle. Its dac bench spent about 3,400 s of CPU over 90 runs.

The `.ci/run` on 3ccd5c8, with all of the above and the configurations one after another, took 1,033 s: 732 s for the channel's spec check and 187 s for the DAC's own.
