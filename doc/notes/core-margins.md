# Saturation margins of the divider core

Every saturated device of the core is meant to keep Vds - Vdsat of at least 50 mV from IN = 0 to IN = ID at codes 8 and 63. The followers M3/M4 get their Vds from the threshold difference between the lvt followers and the native cascodes, M3C from PG - G, and the mirror stack M5/M5C from Vsg5 through the replica bias on VBP (see the note on mirror headroom in the divider core). M1 and M2 work in triode by design and are held by the rule on their saturation voltage instead. M14 in the replica branch is a triode device by design, and the start-up devices sit at Vsd near zero (XMSR) or off (XMSU).

The figures below are operating points of the whole channel on commit 5ff48f1, with the photodiode and the supplies of the transfer bench. They were read from a deck made of a transfer run folder's run.sp, as `@m.xdut.xwired.xcore.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]` and `[vdsat]` and likewise for every core device, one operating point for each code and photocurrent. All values are Vds - Vdsat in mV, in magnitude for PMOS.

## tt (1.8 V, 27 C)

| Device | Code 8, IN = 0 | Code 8, IN = ID | Code 63, IN = 0 | Code 63, IN = ID |
|---|---|---|---|---|
| M3 | 177 | 140 | 181 | 151 |
| M4 | 176 | 140 | 180 | 151 |
| M3C | 553 | 164 | 597 | 228 |
| M4C | 132 | 164 | 128 | 168 |
| M5 | 65 | 70 | 65 | 67 |
| M6 | 70 | 70 | 71 | 68 |
| M5C | 302 | 293 | 297 | 300 |
| M6C | 720 | 293 | 763 | 359 |
| M11 | 720 | 521 | 758 | 588 |
| M12 | 551 | 578 | 543 | 570 |
| M13 | 705 | 420 | 761 | 515 |
| M15 | 432 | 497 | 414 | 479 |
| I1 (uA) | 28 | 111 | 19 | 76 |

## ss_cold (1.7 V, -20 C, res and cap high)

| Device | Code 8, IN = 0 | Code 8, IN = ID | Code 63, IN = 0 | Code 63, IN = ID |
|---|---|---|---|---|
| M3 | 178 | 147 | 180 | 156 |
| M4 | 178 | 148 | 180 | 157 |
| M3C | 426 | 65 | 458 | 112 |
| M4C | 206 | 235 | 203 | 239 |
| M5 | 62 | 67 | 63 | 64 |
| M6 | 64 | 65 | 66 | 63 |
| M5C | 502 | 497 | 497 | 503 |
| M6C | 720 | 328 | 750 | 377 |
| M11 | 700 | 512 | 729 | 565 |
| M12 | 608 | 638 | 602 | 631 |
| M13 | 582 | 315 | 623 | 389 |
| M15 | 610 | 675 | 596 | 660 |
| I1 (uA) | 27 | 117 | 19 | 84 |

## ff_hot (1.9 V, 85 C, res and cap low)

| Device | Code 8, IN = 0 | Code 8, IN = ID | Code 63, IN = 0 | Code 63, IN = ID |
|---|---|---|---|---|
| M3 | 177 | 135 | 184 | 152 |
| M4 | 176 | 134 | 182 | 151 |
| M3C | 689 | 284 | 752 | 376 |
| M4C | 46 | 81 | 40 | 85 |
| M5 | 64 | 69 | 64 | 66 |
| M6 | 73 | 74 | 75 | 72 |
| M5C | 82 | 68 | 78 | 78 |
| M6C | 720 | 269 | 784 | 367 |
| M11 | 741 | 538 | 797 | 627 |
| M12 | 487 | 510 | 476 | 501 |
| M13 | 842 | 546 | 922 | 675 |
| M15 | 236 | 300 | 212 | 275 |
| I1 (uA) | 30 | 103 | 18 | 64 |

The tight devices are M5 and M5C at ff_hot, which share about 130 mV of spare voltage, and M3C at ss_cold, code 8 and IN = ID. The one miss is M4C at ff_hot and IN = 0, a native diode whose margin is its own threshold (see the note on the native diode M4C).

## Crossings

The crossings were run the same way from their CI corner. The table gives the smallest margin of each device over the two codes and the two photocurrents, in mV. The supply crossing at ff changes nothing in the core, because VREG is regulated to 1.5 V from 1.7 V up.

| Device | ss, 1.7 V, 85 C | ff, 1.9 V, -20 C | ff, 1.7 V, 85 C |
|---|---|---|---|
| M3 | 131 | 150 | 135 |
| M4 | 131 | 150 | 134 |
| M3C | 104 | 223 | 283 |
| M4C | 80 | 162 | 40 |
| M5 | 65 | 62 | 64 |
| M6 | 69 | 66 | 72 |
| M5C | 254 | 308 | 68 |
| M6C | 230 | 342 | 268 |
| M11 | 524 | 517 | 537 |
| M12 | 506 | 573 | 476 |
| M13 | 406 | 444 | 546 |
| M15 | 375 | 435 | 213 |

## Triode pair

M1's saturation voltage stays at least 1.8 times the largest OUT of the sweep, against the 1.4 that the design rules ask for. Code 63 is the worst case, because M1's gate is on XN.

| Corner | Vdsat1 at code 63 (mV) | Largest OUT at code 63 (V) | Ratio |
|---|---|---|---|
| tt | 508 | 0.251 | 2.03 |
| ss_cold | 461 | 0.223 | 2.07 |
| ff_hot | 546 | 0.271 | 2.01 |
| ss, 1.7 V, 85 C | 543 | 0.302 | 1.80 |
| ff, 1.9 V, -20 C | 480 | 0.209 | 2.30 |
