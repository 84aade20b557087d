# rudiv datasheet

rudiv is the photocurrent-to-voltage channel of an ambient-light and proximity sensor in SKY130. It divides the photodiode current IN by a denominator current ID from a 6-bit current DAC with a 1 uA LSB:

    OUT = k (IN + ID/2) / ID,    k = K7 (V - VT7) / Kn = 0.167 V at tt

The code therefore sets the transresistance, from 21 kohm at code 8 to 2.6 kohm at code 63, and the range moves smoothly with the code because no resistor is switched in the signal path. At tt OUT at IN = ID is 0.25 V at every code. The divider is the triode-pair voltage-controlled resistor of the CMOS current-mode divider (W. Liu, S.-I. Liu and S.-K. Wei, "CMOS Current-Mode Divider and Its Applications", IEEE Transactions on Circuits and Systems II, section II).

## Features

- Transresistance set by a 6-bit code, guaranteed from code 8 to code 63 (18 dB)
- Full scale 0.25 V at IN = ID at every code, at tt
- 1.5 V internal rail from a 1.2 V reference, supply 1.7 to 1.9 V, -20 to 85 C
- 6-bit offset trim of the divider's gate difference, set once at test
- Input-referred noise 9 pA/rtHz at 100 kHz, bandwidth 2.8 MHz at code 32
- Power 1.1 mW at code 63 and IN = 63 uA
- Verilog-A model (OpenVAF) with its card taken from block runs at each corner

## Block diagram

```
 VDD ──┬───────────────┬──────────────────────────────────┐
       │               │                                  │
  rudiv_bias ──IB──> rudiv_ldo ──VREG 1.5 V──┬────────┬───┼──────────┐
   │    beta           │  MID = VREG/2       │        │   │          │
   │    multiplier  VREF 1.2 V         rudiv_ivpair rudiv_ivpair  photodiode
   IREF 8 uA                                 │ XP     │ XN          (IN)
   │                                         │        │             │
  rudiv_dac ──ID──────────────────────────> XP        │             │
   D0..D5  ──copy of ID drawn out of──────────────── XN             │
   T0..T5  ──trim into XP or XN                                     │
           └─IKA = ID/2 ─> rudiv_keepalive ─> rudiv_core (M1 on XN, M2 on XP)
                                              OUT <─────────────────┘
```

Two square-law NMOS pairs turn ID into the gate difference 2v of the triode pair M1/M2, a follower pair holds their drain voltages equal, and a cascoded PMOS mirror copies M1's current into M2's branch. The difference current then carries IN + ID/2, and OUT = (IN + ID/2) / (Kn 2v). The keep-alive ID/2 keeps the followers and the mirror out of deep weak inversion at IN = 0, where the mirror's ratio error and the followers' offset would otherwise take most of it in the mismatch tail. The keep-alive reaches OUT through a common-gate PMOS with 5 pF on its source, whose gm/C pole lets ID/2 follow the gate difference after a code change instead of arriving first. A small folded-cascode amplifier holds the drains of the mirror's two sides at the same voltage through a slice of the output cascode (three fifths of it), so the mirror adds no error current that moves with OUT, and the slice has the range to do so in every mismatch sample.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VREF | input | 1.2 V reference for the regulator |
| D0..D5 | input | code of ID, 1 uA an LSB, guaranteed from 8 to 63 |
| T0..T4 | input | trim magnitude, 0.25 uA a step into the selected node |
| T5 | input | trim sign: low into XP (raises the gate difference), high into XN |
| OUT | output | photodiode anode, OUT = k (IN + ID/2) / ID |
| VREG | output | 1.5 V rail, photodiode cathode |

## Electrical characteristics

The figures come from one run, `.ci/run` on a clean clone of commit 46922dd, whose `signoff run signoff/rudiv.toml` held the channel at tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C, res and cap high) and ff_hot (1.9 V, 85 C, res and cap low). In that run the core, the square-law pairs and the DAC were extracted (Magic, C only), and the bias, the regulator and the keep-alive filter were simulated from their schematics. The From column says which netlist each figure rests on. The model row compares the Verilog-A model, with its card from block runs at the same corner, against the same netlists. The photodiode is the kit's pd2nw junction (2 pF at 1.2 V reverse) with 1 pF on OUT.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | From |
|---|---|---|---|---|---|---|
| Full scale, OUT at IN = ID | code 32, tt | 0.225 | 0.253 | 0.275 | V | core, pairs and DAC extracted |
| Full scale over process, supply and temperature | code 32; ss, tt and ff with res and cap high or low, 1.7 to 1.9 V, -20 to 85 C | 0.185 | | 0.334 | V | `make crossings` on 51a0e09, core, pairs and DAC extracted |
| Transfer error from the best-fit line | codes 8 and 63, every corner | | 0.21 | 0.24 (limit 1.5) | %FS | core, pairs and DAC extracted |
| Transfer error over mismatch | 20 samples | | | 0.71 (limit 1.5) | %FS | core, pairs and DAC extracted |
| Untrimmed offset at IN = 0 | codes 8 and 63 | 66 | 83 | 102 | mV | core, pairs and DAC extracted |
| Spread of OUT at IN = ID/2, codes 8 to 63 | every corner | | 0.50 | 1.08 (limit 10) | % | core, pairs and DAC extracted |
| Same after trim | 20 samples, tt | | | 1.23 (limit 10) | % | core, pairs and DAC extracted |
| Same before trim | 20 samples, tt | | | 22.5 (limit 10, not met) | % | core, pairs and DAC extracted |
| DAC DNL / INL | 30 samples | | | 0.31 / 0.18 | LSB | DAC extracted |
| Input-referred noise at 100 kHz | code 32, IN = 10 uA | | 8.99 | 9.11 (limit 10) | pA/rtHz | core, pairs and DAC extracted |
| Bandwidth, IN to OUT | code 32, IN = 10 uA | 2.72 (limit 2) | 2.78 | | MHz | core, pairs and DAC extracted |
| Same, ss at 1.7 V and 85 C | | 2.40 (limit 2) | | | MHz | core, pairs and DAC extracted |
| Supply rejection at 100 kHz | code 32, IN = 10 uA | 44.0 (limit 34) | 46.5 | | dB | core, pairs and DAC extracted |
| Power | code 63, IN = 63 uA, tt | | 1.09 | 2.2 | mW | core, pairs and DAC extracted |
| THD at 100 kHz | 1 uA on 10 uA, code 32, tt | | 0.045 | 0.25 (stretch) | % | core, pairs and DAC extracted |
| OUT excursion beyond its old and new values at a code change | eight steps, IN = 0 and 4 uA | | 6.8 | 10.6 (limit 2.5, not met) | mV | core, pairs and DAC extracted |
| OUT settling after power-up | code 32, IN = ID/2, to 1 % | | 2.4 | 4.6 (limit 50) | us | core, pairs and DAC extracted |
| Regulator phase margin | light and heavy load | 72.4 (limit 45) | 80.3 | | deg | regulator schematic |
| Drain-matching loop phase margin | codes 8 and 63, IN = 0 to ID | 80.9 (limit 60) | 81.0 | | deg | core extracted |
| Peaking from IN to OUT | codes 8 and 63, IN = 0 to ID | | 0 | 0 (limit 1) | dB | core extracted |
| Core drain error | codes 8 and 63, IN = 0 to ID | | 4.5 | 12.1 (limit 50) | nA | core extracted |
| Spread of the drain-matching amplifier's output, HOLD - VBP | IN = 0, code 8, one sigma over 20 samples | | 3.8 | 4.0 (limit 12) | mV | core extracted |
| Spread of the error current's share of the keep-alive | IN = 0, code 8, one sigma over 20 samples | | 17.6 | 24.0 (limit 11, not met) | % | core extracted |
| Least saturation margin of the core's devices | codes 8 and 63, IN = 0 to ID | 52.1 (limit 50) | 64.9 | | mV | core extracted |
| Overrange recovery, back in saturation | code 8, 2 x full scale to ID/2 | | 0.042 | 0.102 (limit 0.2) | us | core extracted |
| Same, OUT within 1 % | against 0.2 us + 5.5 tau | | 0.74 | 0.79 (limit 1) | x | core extracted |
| Model against transistors | codes 8 and 63 | | 0.71 | 0.71 at ff_hot (limit 2) | %FS | model against core, pairs and DAC extracted |

## Typical curves

Drawn by `make datasheet` at tt, 1.8 V and 27 C with the core and pairs extracted and the DAC from its schematic, on the cells of c1fee97 (the same cells as dadcf36, before the DAC was drawn), which each plot names in its footer. The transresistance curve is drawn by `make records` from the model card of the same corner.

![Transfer](datasheet/transfer.png)

![Transresistance against code](datasheet/transresistance.png)

![Input-referred noise](datasheet/noise.png)

![Response from IN to OUT](datasheet/response.png)

![Supply rejection](datasheet/psrr.png)

![Power-up](datasheet/powerup.png)

At tt the -3 dB bandwidth is 0.74 MHz at code 8 and 6.3 MHz at code 63 (IN = ID/2), because the core's pole scales with the gate difference. Noise is 9.0 pA/rtHz at 100 kHz and rises to 28 pA/rtHz at 1 kHz. Supply rejection is 62 dB at 100 Hz, 46 dB at 100 kHz and 27 dB at 1 MHz. OUT settles within 1 % 2.9 us after the supply ramp ends (code 32, IN = ID/2). These figures are read off the curves by `make datasheet` on c1fee97.

## Layout

| Cell | Area | Wiring capacitance |
|---|---|---|
| `rudiv_core` | 14,415 um2 | 2,112 fF |
| `rudiv_ivpair` (two in the channel) | 2,928 um2 | 383 fF |
| `rudiv_dac` | 34,315 um2 | 6,760 fF |

![rudiv_core](layout/rudiv_core.png)

![rudiv_ivpair](layout/rudiv_ivpair.png)

![rudiv_dac](layout/rudiv_dac.png)

The bias, the regulator and the keep-alive filter are not drawn yet.

## Use

**Setting the code.** The code on D0..D5 sets ID = code x 1 uA and the transresistance k / ID, about 167 kohm uA divided by the code. Pick the lowest code whose full scale (IN = ID) covers the largest photocurrent expected. Full scale follows k and the DAC's LSB, which move with the threshold voltages, so it is 0.25 V only at tt. The resistor corner moves it too, because the LSB comes from VREG across res_high_po. Size the next stage's input range for the largest full scale in the table. Codes below 8 are not guaranteed.

**Changing range.** The code may change while the channel runs, and nothing switches in the signal path. The keep-alive follows the gate difference through its filter, and OUT is within 1 % of its new value about 0.4 us after a step up and 1.5 us after a step down. On the way OUT can leave the band between its old and its new value. Over the eight steps of the codestep bench (8 to 63 and back at IN = 0 and 4 uA, 16 to 32 in the dark, 31 to 32 and back and 8 to 9 at 4 uA) it runs the wrong way by up to 6.8 mV at tt, 10.6 mV at ss_cold and 10.1 mV at ff_hot, all on the large steps in the dark, where OUT should not move at all (63 to 8 at ss_cold takes OUT from 67 mV up to 78 mV after 0.3 us and back within 1.5 us). This misses the 2.5 mV (1 % of full scale) of the project's own row `code_step_excursion`. Steps of one code stay within 1.9 mV. A system that must not see the excursion can ignore OUT for 2 us after a large range change. The DAC's gate line is filtered near 23 kHz, but only ID's steering moves at a code change. These figures come from the `.ci/run` on 46922dd.

**Trimming.** The untrimmed spread of OUT between codes over mismatch reaches 22.5 %, and it is one offset on the gate difference. At test, at the typical corner, set IN = ID/2 and search T5..T0 for the trim that makes OUT equal at codes 8 and 63 (a successive-approximation search of six steps does it), then store the trim code. One step moves the gate difference by about 0.8 mV and the range is about +-25 mV. After trim the spread is 1.23 % worst over the 20 samples (both from the table's run).

**Power-up.** Apply VDD and VREF together. The bias starts by itself and VREG settles within 2 us of the end of a 10 us ramp. At code 32 with IN = ID/2, OUT is within 1 % of its final value within 5 us. At code 8 in the dark it takes longer than 5 us, about 5.4 us at tt and 8.5 us at the slow, cold corner (the startup bench at code 8 with IN = 0, `signoff sim` on e5f63cd, core, pairs and DAC extracted), because XP and XN wait for the DAC's gate line to start and OUT then waits for the keep-alive through its filter. The DAC's gate line and MID keep drifting slowly for tens of microseconds, so read precision figures after about 150 us.

## Model

`model/rudiv.va` is compiled by `make model` with OpenVAF into `build/model/rudiv.osdi`. It reads the pins with a smooth threshold at VDD/2 and writes the equations above with the square-law pairs' law, one output capacitance that sets the pole, and the trim as a current into XP or XN. It sets the keep-alive and the gate difference from the code at once, so it does not show OUT's excursion at a code change. The model bench writes a card for each corner into its run folder (`model_card.spice`), and `make records` uses these cards for the transfer at every code and THD over amplitude, recorded in `doc/records.md`. The model follows the transistors within 0.70 %FS at tt, 0.52 %FS at ss_cold and 0.71 %FS at ff_hot over codes 8 and 63 (`make records` on 8f48a82, core and pairs extracted), against the 2 %FS of the model row.
