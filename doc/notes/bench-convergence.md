# Benches that converge directly

## Cause

signoff runs the kit in ngspice's HSPICE mode (`ngbehavior=hsa`). In that mode every point of a `.dc` sweep and every `op` in a control loop starts from the junction guess, and the channel does not converge from there, so each point went through dynamic gmin stepping: about 1.5 to 2.5 s a point. In the `.ci/run` on a clean clone of 8a70b6b (4,336 s, 8 cores), the run folders under `build/signoff/rudiv/spec/` give these times, from each run's command file to its log:

| Bench | Runs | CPU time | Per run |
|---|---|---|---|
| transfer (65-point `.dc` at codes 8 and 63) | 126 | 21,276 s | 127 to 354 s |
| dac (64 operating points) | 90 | 10,489 s | up to 160 s |
| trim (search by operating points) | 20 | 632 s | up to 37 s |
| model (the transistors' sweep is about 100 s of each) | 3 | 356 s | up to 148 s |
| the other eight benches together | 44 | 520 s | up to 66 s |

The core's own bench (`signoff/rudiv_core.toml`) took 9 to 10 s a run, with gmin stepping at each of its 65 points. The pair's bench converges directly (0.2 s a run) and was left as it was.

## Fix

The benches that repeated operating points now make one operating point and then step their input in a transient, which keeps the circuit's state from step to step, and read each step where it has settled.

- transfer, core, and the model bench's transistor run: IN is a staircase of 64 equal steps from 0 to ID, each rising in 0.2 us and held 4 us, and OUT is read at the end of each hold (`benches/in_staircase.inc`, written by `tcl/staircase.tcl` because ngspice's netlist has no loop). `linearize` puts the transient on a 4 us grid, whose points are corners of the PWL and so time points of the run. The model card's `.dc` sweep now also takes 64 steps, because the model row compares the two point by point.
- dac: one operating point at code 0, then the code pins step through codes 1 to 63 as PWL sources, each code held 10 us, and the ammeters are read at the end of each code. The run uses gear integration.

## Attempts

All on study decks made from the run folders of the `.ci/run` on 8a70b6b (the same extracted core and pairs), with only the control block changed; they were not committed.

- Transfer, hold 1, 2 and 4 us. Against the 65-point sweep the transfer error read +0.106, +0.006 and -0.0001 %FS at tt code 8, +0.095, +0.006 and +0.0002 at ss_cold code 8, and +0.007, +0.002 and +0.0005 at ff_hot code 63. Code 63 moved by at most 0.001 %FS at any hold. The slow settling is at code 8, where the output resistance is largest; 4 us was kept. A first cut read its last point at the very end of the run, where ngspice's `meas` failed and kept the previous step's value; the grid read by `linearize` ends on a PWL corner instead.
- DAC with the trapezoidal rule, 20 ns edges, hold 5, 10 and 20 us. At 5 us the copy current at code 1 was 965 nA short: its mirror's gates charge from no current at code 0. At 10 and 20 us every current carried about 5 nA of point-to-point ringing from the trapezoidal rule, which moved DNL on XP from 0.0623 to 0.0687 and 0.0559 LSB at tt sample 1.
- DAC with gear, hold 5, 7 and 10 us. 5 us left the code-1 copy current 965 nA short and 7 us 33 nA (tt) and 12 nA (ff_hot). At 10 us every current was within 0.42 nA of the operating points at tt sample 1, 0.11 nA at ss_cold and 0.75 nA at ff_hot, and DNL and INL agreed within 0.0001 LSB. The run time hardly depends on the hold (about 54 accepted time points a code, 40 s a run, 28 s of it in device evaluation), so 10 us costs little more than 5 us. Edges of 200 ns and 1 us were slower (50 and 66 s) with the same figures.
- A smaller circuit for the DAC rows: the bias, the regulator, the DAC and the two pairs, with OUT held at 50 mV by a source. Its operating points still went through gmin stepping at 61 of the 64 codes (50 s), and it read DNL 0.086 LSB on XP against 0.062 in the channel at tt sample 1, so its loads were not the channel's. It was dropped.
- Trim search: the search chooses each operating point from the one before, so the points can't be made one transient. In pipe mode, three operating points took 6.2 s with ngspice's defaults, 8.0 s with `noopiter` and 8.9 s with `gminsteps=0` (source stepping), at tt sample 1. The trim bench was left with its operating points: 20 runs of about 32 s, 632 s of CPU time in the run on 8a70b6b.

## Before and after

Before: the `.ci/run` on 8a70b6b (8 jobs). After: `signoff sim signoff/rudiv.toml transfer dac --corner tt --samples 2 -j 4`, `signoff sim signoff/rudiv.toml model --corner tt` and `signoff sim signoff/rudiv_core.toml core` on a8815d7, with a `make` on a fresh clone (2 jobs) sharing the machine. Times are per run, from the run folders.

| Bench | Run | Transfer error before | After | Change | Offset before (mV) | After (mV) | Time before (s) | After (s) |
|---|---|---|---|---|---|---|---|---|
| transfer | tt code 8 | 0.2385 | 0.2384 | -0.0001 | 49.438 | 49.438 | 141 | 9 |
| transfer | tt code 63 | 0.2472 | 0.2474 | +0.0002 | 48.991 | 48.990 | 143 | 8 |
| transfer | tt code 8 sample 1 | 0.2449 | 0.2448 | -0.0002 | 57.881 | 57.881 | 145 | 9 |
| transfer | tt code 63 sample 1 | 0.2584 | 0.2586 | +0.0002 | 49.974 | 49.972 | 156 | 10 |
| transfer | tt code 8 sample 2 | 0.0300 | 0.0300 | -0.0000 | 59.965 | 59.965 | 155 | 7 |
| transfer | tt code 63 sample 2 | 0.2249 | 0.2251 | +0.0002 | 50.136 | 50.135 | 142 | 11 |
| core | tt | 0.2426 | 0.2424 | -0.0003 | 49.822 | 49.822 | 8.9 | 1.7 |
| core | ss_cold | 0.2376 | 0.2373 | -0.0003 | 37.049 | 37.049 | 10.4 | 1.9 |
| core | ff_hot | 0.2628 | 0.2627 | -0.0002 | 67.928 | 67.929 | 9.7 | 1.8 |

Transfer errors in %FS. The dac bench has no run without mismatch in the sign-off, so its before and after are mismatch samples:

| Run | DNL XP (LSB) | INL XP | DNL XN | INL XN | LSB (uA) | IKA ratio | Copy ratio | Time before (s) | After (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt sample 1, before / after | 0.0623 / 0.0623 | 0.0542 / 0.0542 | 0.1823 / 0.1823 | 0.1379 / 0.1378 | 0.9428 / 0.9428 | 0.2520 / 0.2520 | 1.0035 / 1.0035 | 158 | 44 |
| tt sample 2, before / after | 0.0975 / 0.0976 | 0.1079 / 0.1078 | 0.0925 / 0.0924 | 0.0820 / 0.0819 | 0.9940 / 0.9940 | 0.2516 / 0.2516 | 1.0074 / 1.0074 | 144 | 53 |

The model bench at tt read 0.6168 and 0.3327 %FS at codes 8 and 63 before, and 0.6160 and 0.3335 after, in 112 and 26 s. Every change is within the tolerances set for this change (0.02 %FS for the transfer and model errors, 0.01 LSB for DNL and INL). The trimmed division is unchanged by construction, since the trim bench was not changed.

## The whole run

The `.ci/run` on a clean clone of cf40deb took 1,003 s on 8 cores, against 4,336 s on 8a70b6b, and ended as before: rudiv SIGNOFF OPEN (spec 16 of 17, with division_mismatch listed, faults 2 of 2), rudiv_core and rudiv_ivpair SIGNOFF PASS. The spec check took 940 s of it. CPU time by bench, from its run folders:

| Bench | Runs | CPU time before | After | Longest run after |
|---|---|---|---|---|
| transfer | 126 | 21,276 s | 1,432 s | 17 s |
| dac | 90 | 10,489 s | 4,053 s | 62 s |
| trim | 20 | 632 s | 1,017 s | 65 s |
| channel | 23 | 289 s | 422 s | 25 s |
| model | 3 | 356 s | 124 s | 42 s |
| the other seven | 21 | 231 s | 289 s | 90 s (thd) |

The benches that were not changed took longer per run than before, because in the new run they shared the 8 cores with the DAC runs instead of waiting behind the transfer runs. Against the run on 8a70b6b (the README's results, made on 7b1de61 with the same cells), every row moved by less than the tolerances: transfer error 0.28393 to 0.28372 %FS worst, over mismatch 1.1735 to 1.1732 %FS, DNL 0.30158 to 0.30154 LSB, INL 0.17497 to 0.17500 LSB, model agreement 0.64184 to 0.64036 %FS, and the trimmed division unchanged at 1.3426 %.

The `.ci/run` on 78e9021, with the core's three new benches (coreloop, drain and overrange, 154 s of CPU time together in 12 runs) and nothing else on the machine, took 829 s. The DAC bench was 3,531 s of CPU time in 90 runs (52 s at most), the transfer bench 1,239 s in 126 (19 s at most) and the trim bench 638 s in 20.
