# Mirror headroom in the divider core

The PMOS mirror M5/M6 is a cascoded diode: M5C's drain is the mirror gate PG, so PG sits one Vsg5 below VREG and the stack M5 plus M5C has to fit into Vsg5 alone. The follower drains are held together by native self-cascodes (M3C, M4C) whose common gate is G, so M4C costs no headroom. The cascode gate VBP comes from a replica branch. M11 copies a tenth of the mirror current, M12/M13 turn it round, and it flows through M15 (M5C at a tenth) on top of M14, which sits in triode and stands in for M5. VBP therefore follows |VTp|, the cascode's body effect and the mirror's overdrive over the whole sweep, and M14's width sets how the stack's spare voltage is shared between M5 and M5C.

## Why a replica

The first cut set VBP one native Vgs (M10 into a res_high_po load) below PG. That shift does not follow the PMOS threshold. At ff_hot, where pfet_01v8_lvt has |VT| near 0.27 V, Vsg5 is only 0.28 V at code 63 and IN = 0, and the fixed shift of about 0.44 V put M5C 59 to 157 mV into triode (first cut and the first Revision 2 wiring alike). The systematic mirror error reached 2.3 % at code 8 and 4.1 % at code 63 there, which is what made the division at ff_hot 18 to 22 %. Resizing M10 only moved the problem into M5.

## The stack at ff_hot

The spare voltage of the stack is Vsg5 - Vdsat5 - Vdsat5C, and at ff_hot it is about 130 mV at every point of the sweep. Two things make it that large. M5C is wide (W/L = 400), so its Vdsat stays between 90 and 170 mV, and M5 runs at L = 2, where Vdsat grows more slowly than Vsg with current. M14's width decides the split:

| M14 W (um) | M5 at ff_hot (mV) | M5C at ff_hot (mV) |
|---|---|---|
| 3 | 122 | -57 |
| 5.5 | 71 | 52 |
| 6 | 64 | 68 |
| 12 | -22 | 128 |

We use 6 um, which leaves both devices between 62 and 82 mV at every corner. At ss_cold and tt M5C keeps 290 to 500 mV, because the replica only holds M5's Vds.

## The NMOS side at ss_cold

At ss_cold the tight device is M3C, whose margin is PG - G plus the native's own Vgs - Vdsat (about 0.2 V at ss_cold). PG is low there because |VTp| is 0.65 V, and G is high because the lvt followers carry up to 117 uA. M3C keeps 65 mV at code 8 and IN = ID. A narrower M5 (150 um instead of 200 um) would improve noise and bandwidth slightly but leaves M3C at 36 mV, and 120 um leaves 10 mV.

The full table of margins is in the note on saturation margins of the core.
