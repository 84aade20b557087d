# rudiv

rudiv is the photocurrent-to-voltage channel of an ambient-light and
proximity sensor in SKY130. It divides the photodiode current IN by a
denominator current ID from a 6-bit current DAC with a 1 uA LSB, so the DAC
code sets the transresistance from code 8 to code 63 and the range moves
smoothly with the code, with no switched resistor in the signal path.

    OUT = k (IN + ID/4) / ID,    k = 2 K7 (V - VT7) / Kn = 0.2 V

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
signal low. The keep-alive current ID/4 keeps the followers conducting at
IN = 0, and because it scales with ID its offset is the same at every code.
OUT at IN = ID is 0.25 V at every code.

The remaining error of the gate difference (mirror ratio, threshold
offsets of the pairs) is one offset on 2v, equal at every code. A 6-bit
offset trim removes it: T5 picks XP (low) or XN (high), and T0 to T4 add
a current of 0.25 uA per step into that node, so one step moves the gate
difference by about 0.8 mV and the range is about +-25 mV. The trim is set
once at test, at the typical corner.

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
           └─IKA = ID/4 ─────────────> rudiv_core (M1 on XN, M2 on XP)
                                              OUT <─────────────────┘
```

| Cell | Ports | Function |
|---|---|---|
| `rudiv_bias` | VDD VSS VREG IB IREF | beta-multiplier bias with start-up; IREF sinks 8 uA made from VREG across res_high_po |
| `rudiv_ldo` | VDD VSS VREF IB FB FBIN VREG MID | two-stage Miller regulator, VREG = VREF / 0.8, MID = VREG / 2 |
| `rudiv_dac` | VDD VSS D0..D5 T0..T5 IREF XP XN IKA | cascoded PMOS current-steering DAC: ID into XP, a copy of ID out of XN, ID/4 into OUT, the offset trim |
| `rudiv_ivpair` | VREG VSS X | square-law pair, v = X - VREG/2 = ID / (2 K7 (V - VT7)); used twice, on XP and on XN |
| `rudiv_core` | VREG VSS MID XP XN OUT | triode pair M1/M2, follower pair, cascoded mirror with its replica bias, start-up |
| `rudiv` | VDD VSS VREF D0..D5 T0..T5 OUT VREG | top level, wiring only (`rudiv_probed` holds the wiring with the nets that benches probe brought out) |

### Pins of the top level

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VREF | input | 1.2 V reference for the regulator |
| D0..D5 | input | code of ID, 1 uA an LSB, guaranteed from 8 to 63 |
| T0..T4 | input | trim magnitude, 0.25 uA a step |
| T5 | input | trim sign: low into XP (raises the gate difference), high into XN |
| OUT | output | photodiode anode, OUT = k (IN + ID/4) / ID |
| VREG | output | 1.5 V rail, photodiode cathode |

## Results

Every figure below comes from one run, `signoff run signoff/rudiv.toml` on
commit 8b21944 (2026-12-24), made whole by `.ci/run` on a clean clone, at
the corners tt, ss_cold and ff_hot and over the fixed-seed mismatch samples
that the rows name. Every block was simulated from its SPICE schematic, with
junction areas and estimated wire loads, and nothing was extracted from a
layout. The Worst column is the worst corner or sample. The verdict of that
run was SIGNOFF OPEN, with three rows open and listed in `signoff/pending`:
the model row (no model yet), the untrimmed division over mismatch, and the
code-8 transfer error over mismatch at ss_cold, where one of 120 runs
misses. The last two each have three recorded attempts in `doc/notes/`. A
start-up time of 0 means that the bias current was within 5 % of its final
value before the supply ramp ended. The last four rows are the project's
own: the untrimmed and trimmed division over mismatch, OUT's settling
after power-up, and the bandwidth at the slow, hot, low-supply crossing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transfer error from the best-fit line, IN swept 0 to ID, gain and offset free, before trim | at most 1.5 | 0.269 | %FS | ss_cold code=63 | 0.056517 | 0.269 | met on the schematic |
| transfer error as above, over the fixed-seed mismatch run | at most 1.5 | 2.1956 | %FS | ss_cold code=8 sample 7 | 0.0097739 | 2.1956 | missed on the schematic |
| untrimmed output offset at IN = 0, reported and not bound | no limit | 53.545 | mV | tt code=8 | 39.545 | 68.278 | measured on the schematic (stretch) |
| DAC differential nonlinearity over the fixed-seed mismatch run | at most 0.5 | 0.30157 | LSB | ss_cold sample 30 | 0.074646 | 0.30157 | met on the schematic |
| DAC integral nonlinearity over the fixed-seed mismatch run | at most 1 | 0.17531 | LSB | ss_cold sample 20 | 0.049863 | 0.17531 | met on the schematic |
| input-referred current noise at 100 kHz, ID = 32 uA, IN = 10 uA, DAC included, by .noise | at most 10 | 7.6757 | pA/rtHz | ss_cold | 7.6265 | 7.6757 | met on the schematic |
| input-referred current noise at 100 kHz, stretch | at most 5 | 7.6757 | pA/rtHz | ss_cold | 7.6265 | 7.6757 | missed on the schematic (stretch) |
| -3 dB bandwidth from IN to OUT, ID = 32 uA, IN = 10 uA | at least 2 | 2.6678 | MHz | ff_hot | 2.6678 | 2.8877 | met on the schematic |
| supply ripple rejection from VDD to OUT at 100 kHz, ID = 32 uA, IN = 10 uA | at least 34 | 45.02 | dB | ss_cold | 45.02 | 50.31 | met on the schematic |
| power from VDD at code 63 and IN = 63 uA | at most 2.2 | 0.9917 | mW | tt | 0.9917 | 0.9917 | met on the schematic |
| THD at 100 kHz, 1 uA tone on 10 uA, ID = 32 uA, stretch | at most 0.25 | 0.04706 | % | tt | 0.04706 | 0.04706 | met on the schematic (stretch) |
| OUT at code 32 and IN = ID, whole channel from power-up | at least 0.225, at most 0.275 | 0.25191 | V | tt | 0.25191 | 0.25191 | met on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, whole channel from power-up | at most 10 | 4.7338 | % | ff_hot | 0.27953 | 4.7338 | met on the schematic |
| phase margin of the regulator loop, light and heavy load | at least 45 | 69.595 | deg | ff_hot code=8 | 69.595 | 94.979 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 5% of its final value | at most 50 | 0 | us | tt | 0 | 0 | met on the schematic |
| Verilog-A model against the transistors on the transfer sweep, codes 8 and 63 | at most 2 |  | %FS |  |  |  | not measured |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63, over the fixed-seed mismatch run | at most 10 | 32.929 | % | tt sample 7 | 0.63435 | 32.929 | missed on the schematic |
| spread of OUT at IN = ID/2 over codes 8, 16, 32 and 63 after the offset trim, over the fixed-seed mismatch run | at most 10 | 1.2915 | % | tt sample 8 | 0.39419 | 1.2915 | met on the schematic |
| time from the end of the supply ramp until OUT is within 1% of its final value | at most 50 | 3.826 | us | ss_cold | 2.3423 | 3.826 | met on the schematic |
| -3 dB bandwidth from IN to OUT, ID = 32 uA, IN = 10 uA, slow transistors at 1.7 V and 85 C | at least 2 | 2.3382 | MHz | ss_cold temp=85 | 2.3382 | 2.3382 | met on the schematic |

The crossings (slow and hot, fast and cold, fast and hot at 1.7 V, and the
three CI corners with res and cap swapped) are recorded in
`doc/crossings.md`.

## Benches

Each bench is a plain ngspice deck in `benches/` and holds the whole channel.
The photodiode is the kit's pd2nw junction, 2 pF at 1.2 V reverse, with the
photocurrent across it and 1 pF of load on OUT. VREF is driven through
10 kohm and each code pin through 1 kohm. ID always means the nominal code
times 1 uA. Benches that start from an operating point also print VREG and
the supply current (`vreg_v`, `idd_ua`), so a bias stuck at zero shows.

| Bench | What it does | Figures |
|---|---|---|
| transfer | DC sweep of IN from 0 to ID in 64 steps at codes 8 and 63 | `error_pct`, `offset_mv` |
| dac | one operating point per code, 0 to 63, by `alter`, with ammeters on XP, XN and IKA | `dnl_lsb`, `inl_lsb` (the worse of ID and its copy), `dnl_xp_lsb`, `dnl_xn_lsb`, `inl_xp_lsb`, `inl_xn_lsb`, `lsb_ua`, `ika_ratio`, `copy_ratio`, `copy_spread_pct` |
| noise | .noise at code 32, IN = 10 uA, referred to the photocurrent | `in_pa` |
| ac | .ac from the photocurrent to OUT at the same point | `bw_mhz`, `peaking_db` |
| psrr | .ac from VDD to OUT at 100 kHz | `psrr_db` |
| power | power-up transient at code 63, IN = 63 uA | `power_mw` |
| thd | 1 uA at 100 kHz on 10 uA at code 32, four periods from 160 to 200 us (after the gate line and MID settle) read as a DFT | `thd_pct` |
| channel | power-up, then codes 8, 16, 32 and 63 at IN = ID/2 and code 32 at IN = ID | `fullscale_v`, `division_pct` |
| trim | command bench (`tcl/trim.tcl`): for each mismatch sample, a successive-approximation search of T5..T0 by operating points at codes 8 and 63 (IN = ID/2), then the spread over codes 8, 16, 32 and 63 with the code found | `trim_code`, `division_pct`, `residual_mv` |
| loop | regulator loop gain by double injection between FB and FBIN, codes 8 and 63 | `phase_margin_deg` |
| startup | VDD and VREF ramped from 0 in 10 us, ammeter on the bias current, OUT recorded to 200 us | `settle_us` (bias within 5 %), `out_settle_us` (OUT within 1 %), both from the end of the ramp |

The trim pins sit at code 0 in every bench but trim, because the
specification's transfer rows are before trim. The dac, loop and startup
benches use `rudiv_probed`, the top level's wiring with the probed nets
brought out, so they follow the top level.

The planted fault `tests/faults/open_startup.patch` leaves the bias
start-up device's drain open, and the startup row must then fail at every
corner (it reports the whole window after the ramp).

## Use

Two commands do everything on a fresh machine:

    make        # runs every bench at the typical corner and prints every figure
    make test   # what CI runs

`make` fails only when a simulation fails, not when a row misses; the
sign-off judges the rows. `make crossings` (not run by CI) runs each
block's shortest bench at the crossings, recorded in `doc/crossings.md`.
`make test` runs the Tcl measurement tests (`tests/all.tcl`, ending in a line
`tcl: N passed, N failed`), then `signoff run signoff/rudiv.toml` whole, and
prints `signoff/pending`. `.ci/run` installs what it needs and runs
`make test`.

The project needs these tools, which come with the machine: ngspice,
tclsh with tcltest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the
sign-off command (`signoff help`). signoff runs every bench at the typical,
slow-cold and fast-hot corners, with fixed-seed mismatch where matching
matters, and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level |
| `benches/` | ngspice decks, one a bench, and the stimulus they share |
| `tcl/` | measurements (`measure.tcl`), the bench posts (`post.tcl`) and the trim search driver (`trim.tcl`) |
| `tests/` | tcltest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `crossings/` | the corners with res and cap swapped, kept out of `signoff/` so that CI does not run them, and the record writer |
| `doc/` | the review table (`design_review.rst`), the crossings record (`crossings.md`) and design notes (`notes/`) |
