# Keep-alive margin over mismatch

## Cause

At IN = 0 the core carries only the keep-alive and the error current that the mirror and the followers add to it, I6 - I5 + g1 (V(D1) - V(OUT)). OUT at IN = 0 is that sum over Kn vg, and M1, the mirror and the followers all carry about Vov1/vg times it. When the error takes most of the keep-alive, the followers and the mirror fall deep into weak inversion, and the code-8 line bows at its lower end.

The transfer bench at ss_cold, code 8, over 300 samples on e2290e8 had two samples over 1.5 %FS. The worse one (sample 232, 2.77 %FS) sits at OUT = 10.5 mV at IN = 0 against 40 mV nominal, its full scale is 151 mV against 226 mV, and its slope rises from 11.5 to 19.2 kohm over the sweep. The drain bench of 872a797 over the same 300 samples gives the error's share of the keep-alive in each sample, and the transfer error follows it:

| Share of the keep-alive taken at IN = 0 | Samples | Transfer error, mean | Worst |
|---|---|---|---|
| more than 60 % | 5 | 1.80 %FS | 2.77 %FS |
| 40 to 60 % | 11 | 0.98 %FS | 1.38 %FS |
| 20 to 40 % | 51 | 0.73 %FS | 1.37 %FS |
| less than 20 %, or a gain | 233 | 0.33 %FS | 1.11 %FS |

The plan took the error to be the amplifier's offset copied onto P6 - P5 plus the follower pair's offset. Splitting it in the drain bench shows otherwise. Over the 20 fixed samples at ss_cold the amplifier's share, gds6 times P6 - P5, spreads by only 61 nA, because M6 has about 17 uS of output conductance. The mirror's ratio error does the rest. At IN = 0 M5 carries about 25 uA and its ratio to M6 spreads by 1.09 % (one sigma), which gives 319 nA of I6 - I5. The followers turn that current difference into a gate-source difference too, so the follower term is 1.09 times the mirror's term plus a part of its own of 206 nA (0.34 mV of threshold offset). Together they spread by 700 nA on a keep-alive of 1.77 uA.

To first order the mirror's part of the share is e (1 + g1/gm4) Vov1/vg, the same gate-difference offset that the trim removes, and it does not depend on the size of the keep-alive, since the current that the ratio error acts on grows with it. At code 8 Vov1/vg is about 12, so the ratio sigma alone puts the share's sigma near 20 %. The plan's line (the error at 4.5 sigma takes at most half of the keep-alive, a sigma of 11 %) asks for a ratio sigma near 0.4 %, which the mirror can't reach within PG's pole, noise and headroom (see the notes on mirror area and mirror mismatch). The distribution is also skewed. An error that adds current raises the core current that the ratio error acts on, and one that takes current lowers it, so the share runs further on the harmless side.

## Fix

The keep-alive is now ID/2. What it buys is current at IN = 0, not a smaller share from the ratio error. M1, the mirror and the followers run at about twice their current there, so they leave deep weak inversion, the ratio error and g1/gm4 fall, and the follower pair's own offset is half as large against the keep-alive. With the followers at 200 um (attempt 3) the share's sigma at ss_cold fell from 33.4 % (300 samples, attempt 1) to 23.8 % (100 samples, attempt 3), and the transfer bench over 300 samples at ss_cold had none over 1.5 %FS (1.18 %FS worst).

| Change | Why |
|---|---|
| DAC keep-alive units: 16, 8, 4, 2, 1 and a half cell on bits 5 to 0 (31.5 units) | IKA = ID/2 |
| M1/M2 33/4 um (was 27.5/4 um) | Kn 20 % higher, so that OUT at IN = ID stays 0.25 V at tt (k = 0.167 V) |
| M3/M4 200/1 um on 25 um fingers (was 160/1 um) | less offset, and a lower Vgs at the largest current, which gives M3C headroom |
| M3C/M4C 150/1.5 um in two units of three 25 um fingers (was 100/1.5 um in four fingers) | M3C keeps 50 mV of Vds - Vdsat at ss_cold, code 8, IN = ID, where the core now carries about 126 uA |

The largest core current rises by 20 % with Kn. At ss_cold this left M3C at 34.5 mV of margin, and the followers alone only brought it to 43.7 mV. Nominal runs of the schematic core at ss_cold showed which way M3C had to go:

| M3C/M4C W (um) | M3C margin | M3 margin | bandwidth at ss, 1.7 V, 85 C |
|---|---|---|---|
| 40 | 22 mV | 76 mV | 2.65 MHz |
| 60 | 33 mV | 108 mV | 2.63 MHz |
| 100 | 46 mV | 138 mV | 2.58 MHz |
| 150 | 54 mV | 156 mV | 2.51 MHz |
| 200 | 59 mV | 168 mV | 2.45 MHz |

In this range the cascode's saturation voltage falls faster than its Vgs as W grows, so a wider M3C gains margin. 150 um is what fits beside the amplifier in the drawn row.

A wider mirror was tried as well (schematic, nominal, ss_cold). M5/M6 at 240/2 um read 9.52 pA/rtHz of noise, and 300/2 um read 10.23 pA/rtHz, over the limit, with M6 down to 43.9 mV of margin because the replica and the amplifier's loads would have to be rescaled with it. The mirror stays at 200/2 um.

## Result

`signoff run signoff/rudiv.toml` on the cells of 4b12176 (core and pairs extracted) meets every row that was met before:

| Row | Before (.ci/run on 174a107) | Now |
|---|---|---|
| transfer error over mismatch, worst | 1.23 %FS | 0.71 %FS |
| noise at 100 kHz, worst corner | 8.14 pA/rtHz | 9.11 pA/rtHz |
| bandwidth, worst corner | 2.31 MHz | 2.79 MHz |
| bandwidth at ss, 1.7 V, 85 C | 2.08 MHz | 2.43 MHz |
| power | 1.00 mW | 1.09 mW |
| least Vds - Vdsat of the saturated core devices | 58.5 mV | 52.1 mV |
| spread of HOLD - VBP, worst corner | 5.5 mV | 4.6 mV |
| model against transistors | 0.71 %FS | 0.71 %FS |
| untrimmed offset at tt, code 8 | 49 mV | 83 mV |

The higher Kn lowers the output resistance, which is where the bandwidth comes from, and bandwidth_slow_hot now leaves room for far more than the 250 fF that the drawn blocks may add on OUT. The extra core current costs about 1 pA/rtHz of noise.

The keep-alive's share still spreads by 17.8, 24.0 and 12.8 % at tt, ss_cold and ff_hot over the 20 fixed samples, against 11 % for the plan's line, so `keepalive_spread` stays unmet and out of reach with its four attempts in `doc/attempts/keepalive_spread/`. The tail that the line was meant to guard is gone from the 300-sample record (`doc/mismatch-tail.md`).

With the DAC extracted (the `.ci/run` on 3ccd5c8) the same row reads 15.4, 20.4 and 11.3 %. The core is unchanged, but with the DAC's extracted devices in the netlist each core device gets another draw of the same fixed seeds. A sigma over 20 samples moves by this much from one draw to the next.
