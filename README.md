# rudiv

rudiv is the photocurrent-to-voltage channel of an ambient-light and
proximity sensor in SKY130. It divides the photodiode current IN by a
denominator current ID from a 6-bit current DAC with a 1 uA LSB, so the DAC
code sets the transresistance from code 8 to code 63 and the range moves
smoothly with the code, with no switched resistor in the signal path.

    OUT = k (IN + ID/2) / ID,    k = K7 (V - VT7) / Kn = 0.167 V

The divider is the triode-pair voltage-controlled resistor of the CMOS
current-mode divider (W. Liu, S.-I. Liu and S.-K. Wei, "CMOS Current-Mode
Divider and Its Applications", IEEE Transactions on Circuits and Systems II,
section II). A matched native triode pair has its drain-source voltages held
equal by a follower pair, so the Vds-squared terms cancel in the difference
current, which carries IN. Two identical square-law NMOS pairs turn ID into
the gate difference of the triode pair: ID flows into the node XP of the
first pair and a matched copy of ID is drawn out of the node XN of the
second, so XP = VREG/2 + v and XN = VREG/2 - v. M2's gate sits on XP and
M1's on XN, so the gate difference is 2v and M1's overdrive falls as the
code rises, which keeps the current that the core carries per unit of
signal low. The keep-alive current ID/2 keeps the followers conducting at
IN = 0, and because it scales with ID its offset is the same at every code.
At tt OUT at IN = ID is 0.25 V at every code. The keep-alive is half of ID, not a
quarter, because at IN = 0 the mirror's ratio error and the followers'
offset take a share of it that varies from sample to sample, and with a
quarter the core was left in deep weak inversion in about one sample in a
hundred at ss_cold, where the code-8 line bows
(`doc/notes/core-keepalive-mismatch.md`).

The keep-alive reaches OUT through `rudiv_keepalive`, a common-gate PMOS
with 5 pF on its source. A code change steers ID/2 to its new value within
a few ns, while the gate difference waits for the copy mirror's gate node,
which carries about 20 pF, and takes about 0.2 us. A keep-alive that
arrived first would push OUT the wrong way
(`doc/notes/codestep-keepalive-early.md`).
The filter's pole, gm/C, falls with the square root of the keep-alive as
the copy mirror's does, so the keep-alive now follows the gate difference.
What is left comes from the core itself, which moves OUT while XN moves
even when the keep-alive follows the gate difference exactly.

The mirror's cascodes end on different nodes (M5C on PG, M6C on G), so
M6's drain would sit a few mV below M5's and the core would add an error
current to IN + ID/2 that moves with OUT. Three fifths of M6C (the slice
M6S) take their gate from a folded-cascode amplifier that holds M6's drain
P6 at M5's drain P5, which brings that error current under 15 nA at every
corner. The slice is large enough that the loop holds in every mismatch
sample, with the amplifier's offset at 4.5 sigma, and a 2 pF capacitor
from HOLD to VBP lets the slice follow the rest of M6C above the loop's
crossover, so the bandwidth holds. The amplifier's output HOLD and the
slice's gate HOLDIN are separate ports of the core, joined at the top
level, so a probe can open that loop.

The remaining error of the gate difference (mirror ratio, threshold
offsets of the pairs) is one offset on 2v, equal at every code. A 6-bit
offset trim removes it: T5 picks XP (low) or XN (high), and T0 to T4 add
a current of 0.25 uA per step into that node, so one step moves the gate
difference by about 0.8 mV and the range is about +-25 mV. The trim is set
once at test, at the typical corner.

The datasheet is `doc/datasheet.md`, with its typical curves in
`doc/datasheet/`.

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

| Cell | Ports | Function |
|---|---|---|
| `rudiv_bias` | VDD VSS VREG IB IREF | beta-multiplier bias with start-up; IREF sinks 8 uA made from VREG across res_high_po |
| `rudiv_ldo` | VDD VSS VREF IB FB FBIN VREG MID | two-stage Miller regulator, VREG = VREF / 0.8, MID = VREG / 2 |
| `rudiv_dac` | VDD VSS D0..D5 T0..T5 IREF XP XN IKA | cascoded PMOS current-steering DAC: ID into XP, a copy of ID out of XN, ID/2 into OUT, the offset trim |
| `rudiv_keepalive` | VSS IKA OUT | common-gate PMOS with 5 pF on its source, which passes the DAC's ID/2 into OUT with a gm/C pole that follows the gate difference after a code change |
| `rudiv_ivpair` | VREG VSS X | square-law pair, v = X - VREG/2 = ID / (2 K7 (V - VT7)); used twice, on XP and on XN |
| `rudiv_core` | VREG VSS MID XP XN OUT HOLD HOLDIN | triode pair M1/M2, follower pair, cascoded mirror with its replica bias, the drain-matching amplifier (output HOLD, slice gate HOLDIN), start-up |
| `rudiv` | VDD VSS VREF D0..D5 T0..T5 OUT VREG | top level, wiring only (`rudiv_probed` holds the wiring with the nets that benches probe brought out) |

### Pins of the top level

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VREF | input | 1.2 V reference for the regulator |
| D0..D5 | input | code of ID, 1 uA an LSB, guaranteed from 8 to 63 |
| T0..T4 | input | trim magnitude, 0.25 uA a step |
| T5 | input | trim sign: low into XP (raises the gate difference), high into XN |
| OUT | output | photodiode anode, OUT = k (IN + ID/2) / ID |
| VREG | output | 1.5 V rail, photodiode cathode |

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of
commit 46922dd (2026-12-26), whose `signoff run signoff/rudiv.toml` held
the channel at tt, ss_cold and ff_hot and over the fixed-seed mismatch
samples that the rows name. The core, the two square-law pairs and the DAC
were simulated from their extracted netlists (Magic, C only; the DAC
without its dead dummies, `make extracted`), and the bias, the regulator
and the keep-alive filter from their SPICE schematics, with junction areas
and estimated wire loads. signoff labels such a mixed netlist "schematic"
in its own table. The Worst column is the worst corner or sample. The run
took 1,671 s on 8 cores.

The run ended in SIGNOFF OPEN. Three rows miss, and all three carry their
recorded attempts as out of reach and stay in `signoff/pending`. The
untrimmed division over mismatch reads 22.5 % worst (5 of 20 samples over
10 %), and after the offset trim the same samples spread by 1.23 % at
most. The keep-alive's spread (`keepalive_spread`) reads 17.6, 24.0 and
12.6 % of the keep-alive at tt, ss_cold and ff_hot against 11 %. OUT's
excursion at a code change (`code_step_excursion`) reads 6.8, 10.6 and
10.1 mV at worst against 2.5 mV, on the large steps in the dark. The last
eleven rows are the project's own: the untrimmed and trimmed division over
mismatch, the core's drain error, the spread of the drain-matching
amplifier's output over mismatch, the spread of the error current against
the keep-alive, design rule 3's saturation margin, the recovery from
overrange (two rows), the bandwidth at the slow, hot, low-supply crossing,
and the excursion at a code change. The stability of the core's two loops
and OUT's settling after power-up are held by the specification's own
rows. A start-up time of 0 means that the bias current was within 5 % of
its final value before the supply ramp ended.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Extracted |
|---|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.23629 | %FS | ss_cold code=63 | 0.1564 | 0.23629 | met | core, pairs, DAC |
| transfer error as above, over the fixed-seed mismatch run | at most 1.5 | 0.71442 | %FS | ss_cold code=8 sample 3 | 0.020569 | 0.71442 | met | core, pairs, DAC |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 82.736 | mV | tt code=8 | 66.479 | 102.18 | measured (stretch) | core, pairs, DAC |
| DAC differential nonlinearity over the fixed-seed mismatch run | at most 0.5 | 0.31211 | LSB | ss_cold sample 30 | 0.042985 | 0.31211 | met | core, pairs, DAC |
| DAC integral nonlinearity over the fixed-seed mismatch run | at most 1 | 0.17588 | LSB | ss_cold sample 26 | 0.035112 | 0.17588 | met | core, pairs, DAC |
| input-referred current noise at 100 kHz, ID = 32 uA, IN = 10 uA, DAC included, by .noise | at most 10 | 9.1078 | pA/rtHz | ss_cold | 8.9869 | 9.1078 | met | core, pairs, DAC |
| input-referred current noise at 100 kHz, stretch | at most 5 | 9.1078 | pA/rtHz | ss_cold | 8.9869 | 9.1078 | missed (stretch) | core, pairs, DAC |
| -3 dB bandwidth from IN to OUT, ID = 32 uA, IN = 10 uA | at least 2 | 2.7215 | MHz | ff_hot | 2.7215 | 2.9266 | met | core, pairs, DAC |
| supply ripple rejection from VDD to OUT at 100 kHz, ID = 32 uA, IN = 10 uA | at least 34 | 44.014 | dB | ss_cold | 44.014 | 49.241 | met | core, pairs, DAC |
| power from VDD at code 63 and IN = 63 uA | at most 2.2 | 1.0896 | mW | tt | 1.0896 | 1.0896 | met | core, pairs, DAC |
| THD at 100 kHz, 1 uA tone on 10 uA, ID = 32 uA, stretch | at most 0.25 | 0.045099 | % | tt | 0.045099 | 0.045099 | met (stretch) | core, pairs, DAC |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.25265 | V | tt | 0.25265 | 0.25265 | met | core, pairs, DAC |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 1.0785 | % | ff_hot | 0.26154 | 1.0785 | met | core, pairs, DAC |
| phase margin of the regulator loop, light and heavy load | at least 45 | 72.44 | deg | ff_hot code=8 | 72.44 | 95.862 | met | core, pairs, DAC |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | tt | 0 | 0 | met | core, pairs, DAC |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 4.5735 | us | ss_cold | 2.3444 | 4.5735 | met | core, pairs, DAC |
| phase margin of the core's drain-matching loop, probe between HOLD and HOLDIN, IN = 0, ID/2 and ID | at least 60 | 80.88 | deg | ff_hot code=63 | 80.88 | 92.762 | met | core, pairs, DAC |
| peaking of the response from IN to OUT, the follower and mirror loop, IN = 0, ID/2 and ID | at most 1 | 0 | dB | tt code=8 | 0 | 0 | met | core, pairs, DAC |
| Verilog-A model against the transistors on the transfer sweep, codes 8 and 63 | at most 2 | 0.71106 | %FS | ff_hot | 0.52797 | 0.71106 | met | core, pairs, DAC |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, over the fixed-seed mismatch run | at most 10 | 22.479 | % | tt sample 18 | 1.2516 | 22.479 | missed | core, pairs, DAC |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63 after the offset trim, over the fixed-seed mismatch run | at most 10 | 1.2326 | % | tt sample 20 | 0.21127 | 1.2326 | met | core, pairs, DAC |
| core error current I6 - I5 + g1 (V(D1) - V(OUT)), largest over IN = 0 to ID at codes 8 and 63 | at most 50 | 12.098 | nA | ss_cold | 4.4612 | 12.098 | met | core, pairs, DAC |
| spread (one sigma) of HOLD - VBP at IN = 0 and code 8 over the fixed-seed mismatch run, at most a 4.5th of the drain-matching amplifier's output range about its nominal point | at most 12 | 4.0162 | mV | ss_cold, sigma of 20 samples | 3.7238 | 4.0162 | met | core, pairs, DAC |
| spread (one sigma) of the core's error current I6 - I5 + g1 (V(D1) - V(OUT)) at IN = 0 and code 8, as a share of the keep-alive, over the fixed-seed mismatch run, at most a 4.5th of the half of the keep-alive that the error may take about its nominal point | at most 11 | 24.021 | % | ss_cold, sigma of 20 samples | 12.557 | 24.021 | missed | core, pairs, DAC |
| least Vds - Vdsat over IN = 0 to ID at codes 8 and 63 of every core device that works in saturation and is not diode-connected | at least 50 | 52.09 | mV | ss_cold | 52.09 | 64.948 | met | core, pairs, DAC |
| time from IN falling from twice full scale to ID/2 at code 8 until every saturated core device is back in saturation | at most 0.2 | 0.102 | us | ss_cold | 0.042 | 0.102 | met | core, pairs, DAC |
| time from the same fall until OUT is within 1 % of its final value, over 0.2 us plus 5.5 time constants of the code-8 pole | at most 1 | 0.79112 | x | ff_hot | 0.72813 | 0.79112 | met | core, pairs, DAC |
| -3 dB bandwidth from IN to OUT, ID = 32 uA, IN = 10 uA, slow transistors at 1.7 V and 85 C | at least 2 | 2.4022 | MHz | ss_cold temp=85 | 2.4022 | 2.4022 | met | core, pairs, DAC |
| excursion of OUT beyond the band between its value before a code change and its final value, the channel running, eight code steps (8 to 63 and back at IN = 0 and 4 uA, 16 to 32 at IN = 0, 31 to 32 and back and 8 to 9 at IN = 4 uA) | at most 2.5 | 10.597 | mV | ss_cold step=2 | 0.0052678 | 10.597 | missed | core, pairs, DAC |

The `hold_spread` row holds the drain-matching loop's range over mismatch.
Its sigma is that of HOLD - VBP at IN = 0 and code 8, where HOLD spreads
most, and its limit is a 4.5th of the 56 mV between the nominal point and
the nearer edge of the amplifier's output range (VBP - 50 mV to
VBP + 100 mV) at ss_cold.

The `keepalive_spread` row holds the share of the keep-alive that the
core's error current takes at IN = 0 and code 8, where the keep-alive is
smallest. Its limit is a 4.5th of half the keep-alive, less the nominal
share (0.2 % at most). The row misses, because the largest term is the
mirror's ratio error, which reaches the keep-alive as Vov1/vg times a
gate-difference offset whatever the keep-alive's size
(`doc/notes/core-keepalive-mismatch.md`). What the row guards against is
the bow of the code-8 line in a sample whose followers are starved.
`make tail` runs the transfer bench at code 8 over 300 samples
(`doc/mismatch-tail.md`, made on 2a5238e, with the core and pairs as now,
the DAC from its schematic and no keep-alive filter): no sample is
over 1.5 %FS at any corner, the worst being 0.94 %FS at tt, 1.28 %FS at
ss_cold and 0.66 %FS at ff_hot. With the keep-alive at ID/4 (e2290e8) the
same bench read 2.77 %FS at ss_cold, with 2 of 300 samples over.

The crossings (slow and hot, fast and cold, fast and hot at 1.7 V, and the
three CI corners with res and cap swapped) are recorded in
`doc/crossings.md`, made by `make crossings` on 51a0e09 (the core, the
pairs and the DAC extracted). Every row that binds at every corner and is
met at the CI corners holds at every crossing, the core's drain error
(10.5 nA at most) and rule 3's margin (58.0 mV at least) included.
`fullscale`, a typical-corner row, misses there, and
`code_step_excursion`, out of reach at the CI corners, reads 5.6 to
16.6 mV.

## Layout

`rudiv_core`, `rudiv_ivpair` and `rudiv_dac` are drawn, each by a short
Magic script in `layout/` that places the kit's device generators and
wires them by hand, with the procedures they share in `layout/draw.tcl`.
The bias, the regulator and the keep-alive filter are still simulated from
their schematics, and the top level keeps its estimated wire loads between
blocks.
The pictures are generated by `make pictures` (`doc/layout/render.py`)
from the GDS that `make layout` writes.

![rudiv_core](doc/layout/rudiv_core.png)

In the core the triode pair M1/M2 is one native device of ten 8.25 um
fingers on one gate pitch (L = 4 um), in the order dummy, M1 M1, M2 M2 M2
M2, M1 M1, dummy. Both devices then share a centroid and every active
finger has the same neighbours. The followers M3/M4 (two-finger units) and
their native cascodes M3C/M4C (three-finger units) are 25 um fingers in
ABBA order with a dummy unit at each end. The mirror M5/M6 is one
18-finger PMOS with its drains in ABBAABBA order and a dummy finger at
each end, and the mirror cascodes M5C/M6C fill two rows, ABBA below BAAB,
so they are common-centroid in both directions. The slice M6S on HOLDIN is
the first, third and fifth finger of every M6C unit, so it shares that
centroid. The drain-matching amplifier sits right of the follower and
cascode rows: the input pair M21/M22 as one diffusion of 10 um fingers in
AABBBBAA order with dummies on TAIL, level with the top of the M3C/M4C row
just under the n-well so that its gates reach the P5 and P6 tracks on
short stubs, M23/M24 (8 um fingers at L = 4 um) and M25/M26 in ABBA order
beside the lower cascode row, M29/M30 in ABBA order beside the followers
and M27/M28 in two rows, AB below BA. The M23/M24 row is wider than the
room beside the cascodes and runs on under the amplifier's columns. The
capacitor XCHV is a 32 um by 32 um MIM over the cascode rows, clear of the
columns, with VBP on its metal3 bottom plate, and metal4 joins its plates
to the VBP and HOLD columns. Each row carries its nets on metal2 tracks
over the devices, and metal3 columns join the rows and end in the ports
(the amplifier's own nets on columns at its right). Substrate taps run
between the NMOS rows and n-well taps between the PMOS rows, close enough
that no p-diffusion is more than 15 um from an n-tap.

![rudiv_ivpair](doc/layout/rudiv_ivpair.png)

Each device of the square-law pair is an nfet_01v8_lvt of four 16 um by 16 um
fingers in its own guard ring. The two inner fingers are the device and
the outer two are dummies on its source. The upper device M7 sits in its
own p-well inside a deep n-well, whose n-well ring is on VREG, and its
body is tied to its source X through its guard ring. The lower device M8
sits in the substrate beside it, with its ring on VSS.

| Cell | Area | Wiring capacitance | Own row, tt / ss_cold / ff_hot | Verdict of its own configuration |
|---|---|---|---|---|
| `rudiv_core` | 14,415 um2 | 2,112 fF | transfer error with the gates held as at code 8: 0.193 / 0.182 / 0.203 %FS (limit 1.5) | SIGNOFF PASS |
| `rudiv_ivpair` | 2,928 um2 | 383 fF | linearity of X - VREG/2 against ID from 0 to 63 uA: 0.095 / 0.065 / 0.126 %FS (limit 0.5) | SIGNOFF PASS |
| `rudiv_dac` | 34,315 um2 | 6,760 fF | DNL / INL of ID into XP and its copy from XN, XP, XN and IKA held, 30 samples: 0.289 / 0.312 / 0.268 and 0.161 / 0.173 / 0.149 LSB (limits 0.5 and 1) | SIGNOFF PASS |

The wiring capacitance is the sum that Magic extracts (C only). In the
core 927 fF of it lies between VREG and VSS, mostly the n-well, and the
inner nodes G and PG carry 234 and 253 fF in all against the 20 fF each
that the schematic once assumed, small beside their gate capacitance. The
mirror drains P5 and P6, which the amplifier senses, carry 152 and 157 fF,
about 8 fF each of it under the capacitor's bottom plate. VBP carries
353 fF, HOLDIN 74 fF and HOLD 124 fF. Of HOLD's, 93 fF lies against VBP
and is the capacitor's metal4 over its metal3 plate, which Magic counts
as wiring beside the MIM device although the capm plate lies between
them, so the extracted core carries about 4 % more of XCHV than there is.
In the pair it is mostly the deep n-well on VREG, against the p-well on X
(180 fF) and against the substrate (197 fF). In the DAC 2,529 fF lies between VDD and VSS
(its n-well), and GATE and CASC carry 893 and 405 fF to VDD, mostly their
tracks along the rows and GATE's metal3 shield.

![rudiv_dac](doc/layout/rudiv_dac.png)

In the DAC every current source sits on one slot of 8.2 by 6.9 um: the
8 reference diodes, the 63 X units, the 63 copy units, the 31 keep-alive
units and the keep-alive's half cell, the cascode-bias and trim units, and
the cascode-bias reference XMBP. The slots form 13 rows of 15 with a ring
of dummy slots. Each slot holds the source (2.5/5 um) on the left and its
lvt cascode (4/1 um) on the right, with GATE, CASC and VDD tracks along
the row. The groups are placed in point-symmetric pairs of slots, so every
group of an even count has its centroid at the centre of the array, and
the X and copy units of a bit are spread alike. The odd units and the
stacks sit on the centre row and beside it. The half and quarter cells put
each of their stacked sources in a slot of its own, drawn at 2.63 and
2.70 um, with the cascode in the last slot. Each unit's output runs on a
metal4 line over the array, the lines of a group are joined by a metal3
strap low in the array, and one line of each group goes down to its bus
below the array. GATE keeps under a metal3 VDD shield that the metal4
lines cross, so it carries 181 fF of wiring to nets other than VDD
(`doc/notes/layout-dac-gate-coupling.md`). Below the buses the steering
switches stand in groups by bit, with each bit's two inverters under its
group, so the bit lines stay below the switches and away from XP, XN and
IKA. The copy mirror (`layout/dac_mirror.tcl`) fills the bottom: XMNB1/XMNB2
in two rows, ABBA over BAAB, XMNC1/XMNC2 in one row with XMNC2 whole in the
middle, and the cascode bias at the right. The gate-line filter
(`layout/dac_filter.tcl`) fills the top: XMCF as 28 fingers in two rows
over VDD well, and XRF, the start-up bypass and XMCH in a strip below it.

The planted fault `tests/faults/misrouted_follower.patch` draws the
sources of the follower M3 on OUT instead of D1, and LVS in the core's own
configuration must refuse it. The planted fault
`tests/faults/bit5_unit_on_copy.patch` joins one bit-5 X unit's output to
the bit-5 copy line, and LVS in the DAC's own configuration must refuse
it. The figures in the table come from `signoff
run` of each block's own configuration in the `.ci/run` on 46922dd.

With the DAC extracted, the channel's DNL and INL over the 30 samples read
0.312 and 0.176 LSB, against 0.302 and 0.187 LSB with its schematic
(`.ci/run` on dadcf36), within the 0.05 LSB that the plan allows. The
DAC's own rows, with XP, XN and IKA held, read 0.312 and 0.173 LSB. The
drawn DAC puts 50 fF of wiring on XP, 70 fF on XN (against 300 fF each),
181 fF on GATE to nets other than VDD (against 200 fF) and 38 fF on IKA,
which now loads the keep-alive filter's capacitor and not OUT. Its
area is 34,315 um2 against the 0.030 mm2 that the plan budgets for it.

## Benches

Each bench is a plain ngspice deck in `benches/`, and all but dac, core,
ivpair, dac_block and model hold the whole channel. The photodiode is the kit's pd2nw junction, 2 pF
at 1.2 V reverse, with the photocurrent across it and 1 pF of load on OUT. VREF is driven through
10 kohm and each code pin through 1 kohm. ID always means the nominal code
times 1 uA. signoff runs the kit in ngspice's HSPICE mode, where every
`.dc` point and every `op` starts from the junction guess and the channel
goes through gmin stepping at each one, so the transfer, dac, core and
model benches step IN or the code in one transient from one operating
point and read each step where it has settled
(`doc/notes/bench-convergence.md`). Their transients and operating points
use ngspice's KLU solver, which gives the same figures in about two thirds
of the time, and half with the DAC extracted
(`doc/notes/bench-dac-extracted.md`). Benches that start from an operating point also print VREG and
the supply current (`vreg_v`, `idd_ua`), so a bias stuck at zero shows.

| Bench | What it does | Figures |
|---|---|---|
| transfer | transient staircase of IN from 0 to ID in 64 steps held 4 us each (`benches/in_staircase.inc`), OUT read at the end of each step, codes 8 and 63 | `error_pct`, `offset_mv` |
| dac | the DAC with the two square-law pairs that load XP and XN, from VREG held at 1.5 V, IREF sinking 8 uA and IKA on 0.10 V; one operating point at code 0, then the code pins step through codes 1 to 63 (`benches/code_steps.inc`), each held 10 us, with ammeters on XP, XN and IKA read at the end of each code (gear integration, KLU, `doc/notes/bench-dac-extracted.md`) | `dnl_lsb`, `inl_lsb` (the worse of ID and its copy), `dnl_xp_lsb`, `dnl_xn_lsb`, `inl_xp_lsb`, `inl_xn_lsb`, `lsb_ua`, `ika_ratio`, `copy_ratio`, `copy_spread_pct`, `idd_ua` (the DAC's own supply current at code 32) |
| noise | .noise at code 32, IN = 10 uA, referred to the photocurrent | `in_pa` |
| ac | .ac from the photocurrent to OUT at the same point | `bw_mhz`, `peaking_db` |
| psrr | .ac from VDD to OUT at 100 kHz | `psrr_db` |
| power | power-up transient at code 63, IN = 63 uA | `power_mw` |
| thd | 1 uA at 100 kHz on 10 uA at code 32, four periods from 160 to 200 us (after the gate line and MID settle) read as a DFT | `thd_pct` |
| channel | power-up, then codes 8, 16, 32 and 63 at IN = ID/2 and code 32 at IN = ID | `fullscale_v`, `division_pct` |
| trim | command bench (`tcl/trim.tcl`): for each mismatch sample, a successive-approximation search of T5..T0 by operating points at codes 8 and 63 (IN = ID/2), then the spread over codes 8, 16, 32 and 63 with the code found | `trim_code`, `division_pct`, `residual_mv` |
| loop | regulator loop gain by double injection between FB and FBIN, codes 8 and 63 | `phase_margin_deg` |
| startup | VDD and VREF ramped from 0 in 10 us at code 32, IN rising to 16 uA (ID/2) over the 1 us after the ramp, ammeter on the bias current, OUT recorded to 200 us | `settle_us` (bias within 5 %), `out_settle_us` (OUT within 1 %), both from the end of the ramp |
| coreloop | at codes 8 and 63 and IN = 0, ID/2 and ID: the drain-matching loop gain by double injection between HOLD and HOLDIN, and the response from IN to OUT | `hold_margin_deg` (least of the three), `peaking_db` (largest), and at each point `hold_margin_*_deg`, `hold_unity_*_mhz`, `peaking_*_db` and `bw_*_mhz` (the -3 dB frequency from IN to OUT, since the follower and mirror loop has no break point) |
| drain | command bench (`tcl/drain.tcl`): IN on the transfer staircase at codes 8 and 63, with the currents of M1, M2, M4, M5 and M6 and the output conductances of M1 (g1) and M6 read from their fingers, which `tcl/devices.tcl` finds by their nets in the simulated netlist | `error_na` (largest of I6 - I5 + g1 (V(D1) - V(OUT)) over the sweep and both codes), and for each code `error_*_na`, `mirror_*_na` (I6 - I5), `follower_path_*_na` (the same sum with I4 - I1), the range of HOLD - VBP (`hold_vbp_low_*_mv`, `hold_vbp_high_*_mv`) and its values at IN = 0 and ID (`hold_vbp_zero_*_mv`, `hold_vbp_full_*_mv`); `hold_vbp_mv`, HOLD - VBP at IN = 0 and code 8, whose spread over the mismatch run the `hold_spread` row holds; `margin_mv` (and `margin_*_mv` for each code), the least Vds - Vdsat over the sweep of every finger of the core's saturated devices but M1, M2, M14, the start-up devices and the diode-connected ones, with the finger that sets it on stderr; at IN = 0 and code 8, the keep-alive that arrives (`keepalive_ua`, I2 - I4), the error's terms (`zero_mirror_na`, `zero_follower_na` and their sum `zero_error_na`, with `zero_follower_mv`, P6 - P5 in `zero_drains_mv` and its current through M6 in `zero_drains_na`) and `keepalive_error_pct`, the error as a share of the keep-alive, whose spread over the mismatch run the `keepalive_spread` row holds |
| overrange | command bench (`tcl/overrange.tcl`): code 8, IN at twice full scale, then falling to ID/2 in 10 ns, with Vds and Vdsat of every finger of the core's saturated devices (all but M1, M2, M14 and the start-up devices XMSR and XMSU); an ac run at the end point gives the code-8 pole | `saturation_us` (every finger back in saturation), `settle_us` (OUT within 1 %), `settle_limit_us` (0.2 us plus 5.5 time constants of the pole), `settle_ratio`, `hold_settle_us` (HOLD within 2 mV), `pole_mhz` |
| core | the core alone on VREG = 1.5 V and MID = 0.75 V, XP and XN held at the channel's code-8 values at tt (0.7762 and 0.7253 V), 4 uA of keep-alive, IN stepped 0 to 8 uA on the transfer bench's staircase (core configuration) | `error_pct`, `offset_mv`, `ivreg_ua` |
| ivpair | one square-law pair on VREG = 1.5 V, ID swept 0 to 63 uA into X (pair configuration) | `error_pct` |
| dac_block | the DAC alone with XP, XN and IKA held at 0.85, 0.65 and 0.10 V and IREF sinking 8 uA, the code stepped as in the dac bench (DAC configuration) | as the dac bench |
| codestep | the channel from its operating point, then at 2 us the code pins change together (1 ns edges through 1 kohm) and OUT is recorded to 6 us with a 5 ns step; eight cases by `step`: 8 to 63 and 63 to 8 at IN = 0 and 4 uA, 16 to 32 at IN = 0, 31 to 32, 32 to 31 and 8 to 9 at IN = 4 uA | `excursion_mv` (how far OUT leaves the band between its value before the change and its final value, the mean of the last 0.4 us), `excursion_at_us`, `out_before_v`, `out_final_v`, `settle_us` (OUT within 1 % of its final value; the post fails if it never is) |
| model | command bench (`tcl/model.tcl`, decks in `benches/model/`): the channel at codes 8, 32 and 63 gives the LSB, copy and keep-alive ratios and the regulator's gain, one square-law pair gives K7 and VT7, the core with its follower gate held at VSS gives Kn of the triode pair, and the core alone gives the pole. The transistors (on the transfer bench's staircase) and the model card (by .dc) then step IN in 64 steps at codes 8 and 63 | `error_pct` (largest gap in % of the transistors' OUT at IN = ID), `error_8_pct`, `error_63_pct`, the card's values |

The trim pins sit at code 0 in every bench but trim, because the
specification's transfer rows are before trim. The loop and startup
benches use `rudiv_probed`, the top level's wiring with the probed nets
brought out, so they follow the top level.

The planted fault `tests/faults/unequal_core_mirror.patch` gives the
mirror's M6 a 6 um finger more than M5, drawn and netlisted alike, and the
model row must then fail. In the `.ci/run` on 46922dd it read 29.6 to
35.2 %FS over the three corners, against 0.71 %FS at most without it. The
drain-matching amplifier holds M6's drain voltage, not its width, so it
leaves this error in place.

The planted fault `tests/faults/open_startup.patch` leaves the bias
start-up device's drain open, and the startup row must then fail at every
corner (it reports the whole window after the ramp).

## Use

Two commands do everything on a fresh machine:

    make        # runs every bench at the typical corner and prints every figure
    make test   # what CI runs (1,671 s on 8 cores in the .ci/run on 46922dd)

`make` first draws the layouts and compiles the model that
`signoff/rudiv.toml` names, then runs `signoff sim` on every bench at tt,
and its exit status is signoff's: it fails when a simulation fails or a
row at tt misses. It fails now, because `code_step_excursion` misses at
tt (6.8 mV, listed in `signoff/pending`; `make` on a fresh clone of
fe1b907 took 196 s). `make crossings` (not run by CI) runs each block's
shortest bench at the crossings and quotes signoff's table of each run in
its record, `doc/crossings.md`. `make tail` (not run by CI, about 23
minutes with `JOBS=8`) runs the transfer bench at code 8 over 300 mismatch
samples at tt, ss_cold and ff_hot, the first 20 of them the CI's own, and
quotes signoff's row lines and table of each run in `doc/mismatch-tail.md`,
failures too. `make staircase` rewrites
`benches/in_staircase.inc`, the generated photocurrent staircase, from
`tcl/staircase.tcl`.
`make test` runs the Tcl measurement tests (`tests/all.tcl`, ending in a line
`tcl: N passed, N failed`), draws the three layouts (`make layout`, GDS and
Magic logs under `build/gds/`), runs `signoff run` whole on the channel
(`signoff/rudiv.toml`) and on each drawn block (`signoff/rudiv_core.toml`,
`signoff/rudiv_ivpair.toml`, `signoff/rudiv_dac.toml`), and prints
`signoff/pending`. `.ci/run`
installs what it needs and runs `make test`. `make pictures` redraws the
layout pictures under `doc/layout/`.
`make model` compiles `model/rudiv.va` with OpenVAF into `build/model/`.
`make ref-block` (not run by CI, a few seconds) runs `rudiv_ref`, the
input cell of the coming ratiometric mode, alone at the three corners, at
ff, 1.7 V and 85 C and with its bias current IBR at 5 and 10.5 uA
(`records/rudiv_ref.toml`, `doc/notes/ref-block-run.md`). The cell is not
in the channel yet.
`make records` (not run by CI) runs the model bench at each corner and
then the model alone for the transfer at every code and THD over tone
amplitude, and writes `doc/records.md`, failures too.
`make datasheet` (not run by CI, about 7 minutes) draws the typical curves
of the datasheet into `doc/datasheet/` from the decks in `benches/curves/`,
at tt, 1.8 V and 27 C with the core and pairs extracted, and writes the
figures read off them to `build/datasheet/curves.txt`. Each plot names the
commit of the cells in its footer. The target installs gnuplot when it is
missing.

The project needs these tools, which come with the machine: ngspice, OpenVAF,
tclsh with tcltest, Magic, Netgen, KLayout (and its Python module in
`$PYTHON_EXE`, for the pictures), the sky130A kit under `$PDK_ROOT`, and
`signoff`, the sign-off command (`signoff help`). signoff runs DRC (Magic
and KLayout), LVS and extraction on the drawn blocks, runs every bench at
the typical, slow-cold and fast-hot corners on their extracted netlists,
with fixed-seed mismatch where matching matters, and holds each figure to
the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level |
| `benches/` | ngspice decks, one a bench, the stimulus they share, and the datasheet curves (`curves/`) |
| `tcl/` | measurements (`measure.tcl`, `sweep.tcl`), the bench posts (`post.tcl`), the command benches' deck helpers (`deck.tcl`), the trim search and model bench drivers (`trim.tcl`, `model.tcl`), the records driver (`records.tcl`), the record writer of `make crossings` and `make tail` (`record.tcl`) and the datasheet curve driver (`curves.tcl`) |
| `model/` | the Verilog-A model |
| `layout/` | one Magic script a drawn block, which places the kit's devices and wires them, the procedures they share (`draw.tcl`) and the DAC's copy mirror and gate-line filter (`dac_mirror.tcl`, `dac_filter.tcl`), which its script places |
| `tests/` | tcltest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configurations of the channel and of each drawn block, and the pending list |
| `crossings/` | the corners with res and cap swapped, kept out of `signoff/` so that CI does not run them |
| `records/` | the configuration of `make ref-block`, kept out of `signoff/` for the same reason |
| `doc/` | the review table (`design_review.rst`), the crossings record (`crossings.md`), design notes (`notes/`), the layout pictures with their generator (`layout/`) and the datasheet curves with their gnuplot scripts (`datasheet/`) |
