Design review of the rudiv plan
===============================

The plan was read by reviewers who had no part in it and got only the
requirements and the plan. Each finding below is a case worked through the
plan by hand, with the kit's threshold voltages taken from operating points
of single devices. The fix is in the cells and benches, and the last column
names the row or run that now shows it. Rows are named as in
``signoff/rudiv.toml`` and the locked limits it includes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS square-law pair on the 1.5 V rail has V - \|VTp\| = 0.10 V at
       ss and -20 C (pfet_01v8_lvt \|VTp\| = 0.65 V). M7 turns off from
       code 16 there and from code 50 at tt, and OUT at IN = ID/2 spreads by
       36 to 60 % over the codes.
     - serious
     - The square-law pair is nfet_01v8_lvt, with M7 in its own p-well in a
       deep n-well and its body on X. V - VT stays between 0.23 and 0.36 V
       over the corners, and v is 0.20 V at code 63.
     - ``division`` at every corner, from the ``channel`` bench
   * - R2
     - Full scale moved with V - \|VTp\| (0.4 to 0.5 V at ff and 85 C)
       while an nfet_01v8_lvt triode pair has only 0.36 V of overdrive, so
       M1 saturated at the end of the code-8 sweep. At tt the margin was
       1.18 and Vdseff bent the transfer by 3.4 % of full scale.
     - serious
     - M1's saturation voltage must be at least 1.4 times the largest OUT
       of the sweep at every corner. The triode pair is the native
       nfet_05v0_nvt with L of 4 um, which gives 0.61 to 0.78 V of
       overdrive.
     - ``transfer_error`` at every corner
   * - R3
     - With the equaliser offset negative at IN = 0, the followers carry no
       current and OUT sits on M2 alone until IN exceeds g1 times the
       offset. At code 8 this costs 2.6 % of full scale per mV.
     - serious
     - A keep-alive current into OUT keeps the followers conducting. It is
       now ID/4 from DAC cells (see S2), 2 uA at code 8.
     - ``transfer_error_mismatch``
   * - R4
     - The follower and mirror drains sat at different voltages, so the
       equaliser offset and the mirror ratio moved with IN (16 to 29 mV of
       offset and up to 1.6 % of full scale of bow at code 8).
     - moderate
     - Both follower drains are held at matched voltages by cascodes (see
       S1).
     - ``transfer_error`` at code 8
   * - R5
     - The bandwidth budget ignored the core's inner loop. OUT's
       conductance is g2 - g1 H(s), so every inner pole adds g1/(2 pi p) to
       the 3.2 pF on OUT, which gave 1.2 to 1.7 MHz.
     - serious
     - Inner poles are placed above 40 MHz at ff and 85 C, and the mirror
       runs at a moderate overdrive so that it matches in less area.
     - ``bandwidth`` at every corner
   * - R6
     - DAC reference noise is copied into every active unit. With the gate
       line pole near 300 kHz it gave 5.6 to 8 pA/rtHz at the input at
       code 32, against a budget of 2.
     - moderate
     - An 8 uA reference into 8 unit diodes, and a gate line low-pass at
       30 kHz or below with its capacitor to VDD.
     - ``noise``, with ``noise_stretch`` printed
   * - R7
     - An ideal photocurrent source with 2 pF charges OUT towards the 11.9 V
       breakdown of M2 and M4 before VREG is up, and the same in overrange.
     - moderate
     - The benches use the kit's pd2nw junction, 2 pF at 1.2 V reverse,
       with the photocurrent across it, so OUT clamps near VREG + 0.6 V.
       The power-up benches start the photocurrent at the end of the supply
       ramp, because ngspice stalls with it flowing during the ramp, so a
       photocurrent present at power-up is not simulated yet.
     - ``channel``, ``power`` and ``startup`` benches from power-up
   * - R8
     - A sweep to the DAC's actual ID overdrives the core by 1.25 times with
       a 0.8 uA LSB and skips the top of the range with 1.2 uA.
     - moderate
     - ID in every bench is the nominal code times 1 uA, and the LSB spread
       of +-20 % is counted in the saturation rule of R2.
     - ``transfer`` and ``channel`` benches
   * - R9
     - A transient walk through 64 codes for each of 90 DAC samples takes
       about 180 CPU minutes, far beyond the CI budget.
     - moderate
     - DNL and INL come from one operating point per code, by ``alter``,
       in one run per sample.
     - ``dac_dnl`` and ``dac_inl``, with the CI time printed by
       ``.ci/run``
   * - R10
     - An LSB taken from the constant-gm current moves by -30 to +50 % over
       the corners, which overdrives the triode pair or the DAC's
       compliance.
     - serious
     - The DAC reference is VREG across a res_high_po resistor into an NMOS
       diode, within +-20 %.
     - ``dac_dnl`` (its ``lsb_ua`` figure), ``transfer_error`` at ss_cold
       and ff_hot

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At code 8, IN = ID and ss_cold, a PMOS diode M5 with 0.5 V of
       overdrive puts M3's drain at 0.35 V while its source follows OUT to
       0.3 V, so M3 leaves saturation. At tt the follower drain voltages
       still differ by +0.15 to -0.44 V over the sweep.
     - serious
     - An NMOS level shifter from M3's drain to the mirror gate was tried
       and dropped, because it put the mirror cascode in triode and added a
       pole that needed 15 pF to be stable. The core now holds both follower
       drains together with native self-cascodes on the common gate, and the
       mirror is a cascoded diode at 0.2 V of overdrive. At ss_cold the
       tightest device (M3C) keeps 17 mV above its saturation voltage at
       full scale. At ff_hot the mirror stack has no room at low current
       and the code-8 transfer error is 7 to 8 % of full scale, which stays
       open.
     - ``transfer_error`` at ss_cold and ff_hot, code 8
   * - S2
     - A fixed 2 uA keep-alive adds 0.25 V x 2 uA/ID to OUT, so OUT at
       IN = ID/2 is 188, 156, 141 and 133 mV at codes 8, 16, 32 and 63, a
       spread of 35 % against the 10 % of the division row.
     - serious
     - The keep-alive is ID/4 from DAC cells steered by the same bits, so
       its offset is the same at every code. The gain is re-centred so that
       OUT at IN = ID, offset included, is 0.25 V (k = 0.2 V).
     - ``division`` and ``fullscale``
   * - S3
     - A mirror error e adds e x I1 to IN, so at code 8 the output
       conductance becomes Kn v - e g1. A 1 % error moves the code-8
       transresistance by about 30 % and the code-63 one by 3 %, which no
       row saw, because the mismatch transfer row leaves the gain free and
       the division row has no mismatch.
     - serious
     - A row of our own, ``division_mismatch``, runs the division spread
       over 20 fixed-seed samples at the typical corner with the same 10 %
       limit.
     - ``division_mismatch``

Revision 2
----------

Revision 2 drives both gates of the triode pair from two square-law pairs
and adds an offset trim to the DAC. It was read by a reviewer who had no
part in it, by hand calculation from the kit's model files, and tried once
on the first cut's devices at the typical corner. V1 to V3 come from the
reading and V4 to V6 from the trial. Figures in the fix column are from
``signoff sim`` on the schematics at commit 4b44b18 unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - OUT follows the DAC gate line, filtered at 30 kHz or below, which
       starts from zero gate drive at the end of the supply ramp. With IREF
       final only 18 to 22 us after the ramp starts, OUT is within 1 % only
       44 to 55 us after the ramp starts. The XN copy and the trim add gate
       capacitance to the same line.
     - serious
     - Measured first at 42.5 us from the end of the ramp (tt). A start-up
       bypass across the gate-line resistor, released by a hold node that
       a tenth of a unit charges from the gate line, now lets the line
       follow the diodes until IREF flows. OUT settles in 2.3 to 3.8 us
       at the corners and crossings.
     - ``out_settle`` (startup bench, every corner)
   * - V2
     - At ss with res and cap low the LSB is 13 % high, and v at code 63
       reaches 0.243 V against V - VT7 = 0.232 V, so the law bends by about
       0.2 %. A full positive trim adds about 8.8 uA and takes XP to
       1.02 to 1.04 V, beyond the DAC's 1.0 V compliance budget, while XN
       falls to 0.495 V.
     - moderate
     - ID into XP moves by at most 376 ppm as XP goes from 0.75 to 1.06 V
       at 1.7 V with the trim at +31, and the copy by at most 565 ppm as XN
       falls to 0.47 V (``doc/notes/dac-compliance-trim.md``). At the
       crossing with the trim at +31 the DAC's INL is 0.009 LSB and the
       code-63 transfer error 0.19 %FS.
     - crossings record (``doc/crossings.md``)
   * - V3
     - The inner pole of the equaliser loop moves down at the lower loop
       current, which leaves about 13 % of bandwidth margin at ss, 1.7 V,
       85 C, where the output resistance is largest. The first cut already
       read 1.97 MHz there.
     - moderate
     - Followers at L = 1 um and the mirror at 200/2 um, the largest that
       holds the PG pole. The crossing reads 2.34 MHz, 17 % of margin, so
       it is kept as a row. With the core and the pairs extracted it reads
       2.30 MHz (``signoff run`` on cf8d22c).
     - ``bandwidth`` at every corner; ``bandwidth_slow_hot``
   * - V4
     - With the mirror kept at its W/L at half the current, its ratio sigma
       rose from 0.85 to 1.09 % and the untrimmed division over 20 samples
       fell only from 54 to 31 %.
     - serious
     - The mirror is 200/2 um (ratio sigma 0.63 to 0.74 % over 20 samples
       at the operating point). The 0.5 % target is not met, because the
       mirror's gate is the inner pole of the equaliser loop: a 400/4 um
       mirror gave 0.42 % and 1.19 MHz (``doc/notes/core-mirror-bandwidth.md``).
       The offset trim, searched per sample, brings the spread to 1.3 %
       worst (1.19 % with the core and the pairs extracted). The untrimmed
       row stays unmet after three attempts
       (``doc/notes/division-mismatch-attempts.md``).
     - ``division_mismatch`` (untrimmed, listed) and ``trim_division``
   * - V5
     - The diode-side mirror cascode M5C sat 93 to 157 mV in triode at
       ff_hot, because its gate was a fixed native shift below PG that does
       not track \|VTp\|. Division there was still 18 %.
     - serious
     - VBP now comes from a replica stack fed by a tenth of the mirror
       current, so it follows \|VTp\| and the mirror's overdrive. Every
       saturated core device keeps at least 62 mV at the three corners and
       the temperature and supply crossings, except the native diode M4C,
       whose margin is its own threshold (40 mV at ff_hot, IN = 0;
       ``doc/notes/core-native-diode-margin.md``). Division at ff_hot is
       4.7 %.
     - ``division`` and ``transfer_error`` at ff_hot; margin table in
       ``doc/notes/core-margins.md``
   * - V6
     - The XN copy mirror of the trial added 2.3 pA/rtHz and a code-dependent
       error of a few percent (division 2.4 % at tt).
     - moderate
     - The copy mirror has lvt bottom devices at L = 16 um and wide
       cascodes on a bias that scales with the code. It adds 1.3 to
       1.4 pA/rtHz, and its ratio to ID moves by 0.04 to 0.06 % over codes
       8 to 63. Under mismatch the two unit arrays differ by 0.4 to 2.4 %
       over the codes, which the trim cannot remove.
     - ``noise``; ``division`` at tt; ``dac_dnl`` and ``dac_inl`` on the
       copy

Review of the landed work: CI time, ``make`` and the records
------------------------------------------------------------

One reviewer read the landed project on 3608fd9: the benches' run times
from the run folders, the README's commands on a fresh clone, and the
datasheet against the records.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - CI took 3,306 s on 3608fd9 and 4,336 s on 8a70b6b, against the
       specification's 30 minutes. signoff runs the kit in ngspice's HSPICE
       mode, where every ``.dc`` point and every ``op`` starts from the
       junction guess, and each of the channel's went through gmin
       stepping: the transfer bench took 21,276 s of CPU time in 126 runs
       and the DAC bench 10,489 s in 90.
     - serious
     - The transfer, core and model benches step IN, and the DAC bench the
       code, in one transient from one operating point, and read each step
       where it has settled: 141 to 9 s a transfer run and 158 to 44 s a
       DAC run at tt, with the transfer error within 0.0003 %FS and DNL and
       INL within 0.0001 LSB (``doc/notes/bench-convergence.md``). The trim
       search keeps its operating points.
     - the ``.ci/run`` on a clean clone of cf40deb, 1,003 s; the
       before-and-after table of the note
   * - L2
     - ``make``, the README's first command, exited 2 on a fresh clone: its
       ``sim`` target did not build the layouts and the model that
       ``signoff/rudiv.toml`` names, so every row read "not measured".
     - moderate
     - ``sim`` depends on ``layout`` and ``model``, as ``test`` does, and
       its exit status is ``signoff sim``'s.
     - ``make`` on a fresh clone of a8815d7: exit 0 in 153 s, every row at
       tt met but the noise stretch goal
   * - L3
     - ``make sim`` and the crossings record told a failed run from a
       missed row by patterns of their own over signoff's log, written
       twice.
     - minor
     - ``make sim`` passes signoff's exit status on, and the crossings
       record quotes signoff's own table of each run with its exit status.
     - ``make sim``; ``make crossings``
   * - L4
     - Printed numbers were read three ways in ``tcl/measure.tcl``, and the
       table reader let ``inf`` through.
     - minor
     - One reader, ``measure::number``, behind tables, printed values, the
       trim search and the frequency sweeps, refusing nan and inf (an
       overflow such as 1e999 too).
     - ``tests/measure.test``: ``number-*``, ``readTable-inf``,
       ``printedValues-inf``
   * - L5
     - The start-up test records in ``tests/cases/`` were computed but had
       no generator and did not say they were generated.
     - minor
     - ``tests/cases/startup_cases.tcl`` writes them, each with a first
       line naming it; the table reader skips lines starting with ``#``.
       The rewritten records hold the same rows.
     - ``tests/post.test``: ``post-startup*``; ``readTable-comment``
   * - L6
     - The datasheet's DAC row said "extracted" while the DAC is simulated
       from its schematic, and the curves' footers named another commit
       than the table.
     - minor
     - The table, the curves and the records were made again from one
       commit, 7b1de61, and each names its view.
     - ``make records`` and ``make datasheet`` on 7b1de61
   * - L7
     - ``division_mismatch`` named its three attempts in words under
       ``out_of_reach``, where signoff expects the path of each attempt's
       record, so the entry was refused ("there is no file") and the row
       was only open through ``signoff/pending``.
     - minor
     - One record a file in ``doc/attempts/division_mismatch/``.
     - the row's note in ``signoff run``, "unmet and recorded as out of
       reach"

Revision 3
----------

Revision 3 holds the core mirror's output drain P6 at its input's P5 with a
folded-cascode amplifier on a slice of M6C. One reviewer read it before it
was built. The amplifier took the plan's form, so each finding maps onto it
directly.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At ss_cold, code 8, IN = ID, VBP is about 0.48 V while P5 and P6 sit
       near 1.24 V. An NMOS-input stage's output stops near 0.6 V, so the
       slice is nearly off and I6 - I5 is about -0.8 uA, 16 times the 50 nA
       budget. A simple stage also rests about 5 mV off balance at tt.
     - serious
     - NMOS-input folded cascode whose folding cascodes sit on VBP and whose
       output branch ends in a self-cascoded NMOS mirror, so HOLD reaches
       below VBP. Its first output mirror (M27/M28 at 1/8 um) put HOLD's
       floor above VBP at ss_cold near IN = ID; at 2/4 um HOLD stays 10 mV
       below to 151 mV above VBP over the sweep at every corner, and the
       error is 22.7 nA at worst
       (``doc/notes/core-amplifier-output-floor.md``).
     - ``drain_error`` at every corner; the ``drain`` bench at the
       crossings
   * - W2
     - OUT within 1 % in 1 us after 2 x full scale at code 8 can't be met by
       the core's own pole: linear settling takes 5.3 time constants,
       1.03 us at tt.
     - moderate
     - The overload part is bounded: every saturated core device back in
       saturation within 0.2 us (0.052 to 0.102 us), and OUT within 1 % by
       0.2 us plus 5.5 time constants of the code-8 pole (0.73 to 0.74 of
       that time).
     - ``overrange_saturation`` and ``overrange_settle`` at every corner
   * - W3
     - A unity-gain target of three times the core's output pole is out of
       reach at code 63 and aims at the wrong cost. What costs bandwidth is
       capacitance on P5 and P6.
     - moderate
     - The amplifier adds about 86 fF to each of P5 and P6 (75 fF of input
       gate and 10 to 12 fF of wiring). The larger cost turned out to be
       the loop itself, whose doublet near its crossover takes about 10 % at
       ss, 1.7 V and 85 C (``doc/notes/core-revision3-loops.md``). Both
       bandwidth rows are met.
     - ``bandwidth``, ``bandwidth_slow_hot``; ``hold_phase_margin``
   * - W4
     - The new loop had no break point, so its phase margin could be taken
       only on an edited copy, never on the extracted cell.
     - moderate
     - HOLD (amplifier output) and HOLDIN (slice gate) are two ports and two
       pins, joined at the top level as FB and FBIN are.
     - ``hold_phase_margin`` (77.5 deg at worst) and ``core_peaking``
       (0 dB) at every corner, codes 8 and 63, IN = 0, ID/2 and ID
   * - W5
     - Found after the build, by a 60-sample run of the transfer bench:
       sample 55 reads 2.28 %FS at ss_cold, code 8, while the row's 20
       samples pass. Its amplifier rails (HOLD 590 mV above VBP), the slice
       turns off and P6 stays 4 mV above P5. The slice at a fifth of M6C
       could not lift P6 past P5 at ff_hot, code 63, IN = 0 at all, and the
       amplifier's offset was 3 mV (one sigma), not the 2 mV budgeted.
     - serious
     - The slice is three fifths of M6C, a 2 pF MIM ties HOLD to VBP above
       the loop's crossover so that the bandwidth holds, and M23/M24 and
       M21/M22 have four and two times their area. HOLD - VBP at IN = 0,
       code 8 spreads by 5.5 mV at worst, against 12 mV for 4.5 sigma inside
       VBP - 50 mV to VBP + 100 mV
       (``doc/notes/core-loop-range-mismatch.md``).
     - ``hold_spread`` (one sigma over the 20 samples) at every corner;
       ``make tail``, the transfer bench over 200 samples at code 8
       (``doc/mismatch-tail.md``)
   * - W6
     - Found after W5 was mended, by the transfer bench at ss_cold, code 8,
       over samples 201 to 300 (e2290e8): two samples read 2.77 and
       1.75 %FS, while the 20 fixed samples read 1.23 %FS at worst. The
       loop holds in both. At IN = 0 the core's error current takes most of
       the 2 uA keep-alive, OUT sits at 10 to 12 mV against 40 mV and the
       line bows. The plan put the error down to the amplifier's and the
       followers' offsets. The drain bench shows the mirror's ratio error
       as the larger term, which reaches the keep-alive scaled by Vov1/vg
       and is not made smaller by a larger keep-alive.
     - serious
     - The keep-alive is ID/2 (k = 0.167 V, M1/M2 33/4 um), the followers
       200/1 um and their cascodes 150/1.5 um. The core runs at twice the
       current at IN = 0 and leaves deep weak inversion. No sample of 300
       is over 1.5 %FS at any corner. The plan's line (a sigma of 11 % of
       the keep-alive) is missed at 12.6 to 24.0 % in the ``.ci/run`` on
       46922dd (12.8 to 24.0 % on dadcf36, before the DAC was extracted and
       its devices changed the draw) and recorded as out of reach
       (``doc/notes/core-keepalive-mismatch.md``).
     - ``keepalive_spread`` (one sigma over the 20 samples, unmet);
       ``make tail``, the transfer bench over 300 samples at code 8
       (``doc/mismatch-tail.md``)
   * - W7
     - Found by the codestep bench: the keep-alive stepped within 5 ns and
       the gate difference within 0.2 us, so OUT ran the wrong way at a
       code change.
     - serious
     - Keep-alive through a gm-C filter (``rudiv_keepalive``); the core's
       own transient remains, out of reach
       (``doc/notes/codestep-keepalive-early.md``).
     - ``code_step_excursion`` (unmet)

Beyond the specification
------------------------

The plan's section on drawing the rest of the channel, the regulator's
capacitors and the ratiometric mode was read by one reviewer before any of
it was built. The DAC is drawn so far, and the ratiometric mode's input
cell exists at schematic level outside the channel; the other parts come
later.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - ``rudiv_ref`` had no current but IR. Stacked diodes put REF at
       2 VT = 1.04 V at ss_cold even at zero overdrive (about 1.34 V at
       63 uA), leave the XN copy 0.28 V into triode at XN = 0.535 V and let
       the PMOS copies reach only 0.75 V against XP = 0.97 V. Cascodes
       biased from copies of IR are off at IR = 0, so in the LED pulse from
       dark REF forward-biases the reference photodiode. A standing current
       in the input diode enters the denominator (0.3 uA spreads OUT by
       2.1 % over IR = 8 to 63 uA).
     - serious
     - Low-voltage cascodes on both sides, biased from a fixed current IBR
       of the bias block; IBR never enters a copy and the input diode
       carries IR alone. At schematic level, REF reads 0.61 to 0.67 V at
       63 uA and peaks at 0.71 V at most in the step from dark
       (``doc/notes/ref-block-run.md``).
     - the block run, ``make ref-block``; the cell is not in the channel
       yet and its rows are not built yet
   * - X2
     - The copies' budget bounded the ratio of the XP copy to the XN copy,
       which the divider ignores. OUT at IN = IR/2 is k (0.5 + c/4)/m, so a
       common droop of both copies passes that budget and fails the
       tracking row at ff_hot.
     - moderate
     - Each of the three gains, and c/m, moves by at most 0.2 % over
       IR = 8 to 63 uA at their own node voltages. They move by 0.136 %
       at most with IBR at 7 uA, but by up to 0.244 % at the ff corners
       with IBR at 5 or 10.5 uA, which is still open.
     - the block run, ``make ref-block``; ``ratio_tracking`` not built yet
   * - X3
     - A string of at most 300 kohm with a fifth of the FB capacitors moves
       the string's noise corner from 27 kHz to about 410 kHz and doubles
       its noise on VREG at 100 kHz.
     - moderate
     - The string and its FB filter stay; only MID's 58 pF filter goes, and
       the regulator's MIM budget is 45 pF.
     - not built yet
   * - X4
     - The area budget counted the core, the pairs, the DAC array and the
       regulator only, and left too little for the copy mirror, the
       switches, ``rudiv_ref``, the bias and the top level.
     - moderate
     - A budget for every block, summed with 10 % for the top level, at
       most 0.085 mm2. The drawn DAC takes 34,315 um2 against its
       0.030 mm2: the unit array with its dummy ring is 139 by 104 um, and
       the copy mirror (5,184 um2 of gate) and the 30 pF gate-line
       capacitor are each as wide as the array.
     - the DAC's area figure in its own configuration; the top cell's area
       is not built yet
   * - X5
     - The plan drew the half and quarter cells in the unit's source
       geometry, but the schematic widens their stacked sources to 2.63 and
       2.70 um. LVS holds every width to 1 %, so it would fail.
     - moderate
     - Each source of a stack sits in a slot of its own on the unit pitch,
       drawn at the stack's width, with the cascode in the last slot.
     - LVS of ``rudiv_dac``; ``ika_ratio`` of both DAC benches
   * - X6
     - The plan allowed 300 fF of IKA wiring in the DAC and 200 fF more on
       OUT at the top level, while about 190 fF more than the extracted
       core's load takes bandwidth_slow_hot under 2 MHz.
     - moderate
     - One budget of 250 fF on OUT beyond the extracted core, for both IKA
       paths and the top level together. The drawn DAC puts 37.5 fF of
       wiring on IKA, which the keep-alive filter now holds off OUT, and
       bandwidth_slow_hot reads 2.40 MHz (``.ci/run`` on 46922dd).
     - ``bandwidth_slow_hot`` with the DAC extracted; on the whole top cell
       not built yet
