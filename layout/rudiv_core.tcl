# rudiv_core layout, drawn with the kit's device generators and routed by hand

load rudiv_core -force

# terminals of the placed devices and horizontal connections, see draw.tcl
set terms {}
set rails {}
source layout/draw.tcl

# columns, one per net, left of the devices and right of the amplifier
set columns {G -1 PG -2 D1 -3 OUT -4 F3 -5 F4 -6 P5 -7 P6 -8 VBP -9 NCOPY -10
    SENSE -11 XN -12 XP -13 MID -14 VREG -15 VSS -16 HOLDIN -17
    TAIL 55.2 FA 56.0 FB 56.8 NA 57.6 NM 58.4 NO 59.2 HOLD 60.0}
set left -17.6
set right 68.0

# triode pair on one diffusion and one gate pitch, M1 M2 M2 M1 in
# two-finger units with a dummy at each end, and the small NMOS beside it
set yA 3.8
set wA 8.25
set x [device A XM1M2 nfet_05v0_nvt $wA 4 10 0 $yA \
    {VSS VSS D1 VSS OUT VSS OUT VSS D1 VSS VSS} \
    {VSS XN XN XP XP XP XP XN XN VSS}]
set x [expr {$x + 2.0}]
set x [expr {[device S XM12 nfet_01v8 4 2 1 $x $yA {VSS NCOPY} NCOPY] + 1.0}]
set x [expr {[device S XM13 nfet_01v8 4 2 1 $x $yA {VSS VBP} NCOPY] + 1.0}]
device S XMSN nfet_01v8 0.42 10 1 $x $yA {VSS SENSE} MID

tap p 0.4 $left $right {S}
tracks 1.4 {NCOPY VBP SENSE} {S}
tracks [expr {$yA + 0.6}] {VSS D1 OUT} {A}
set y [expr {$yA + $wA + 1.0}]
tracks $y {XN XP} {A}
tracks [expr {$y + 1.6}] {NCOPY MID} {S}
tap p [expr {$y + 3.2}] $left $right {A}

# followers M3/M4, interdigitated with dummies
set yB [expr {$y + 4.7}]
set dummy {XDB 2 {VSS VSS VSS} VSS}
set m3 {XM3 2 {D1 F3 D1} G}
set m4 {XM4 2 {OUT F4 OUT} G}
set wB 25
row B nfet_01v8_lvt $wB 1 0 $yB 0.6 [list $dummy $m3 $m4 $m4 $m3 $m3 $m4 $m4 $m3 $dummy]
tracks [expr {$yB + 0.6}] {VSS D1 OUT F3 F4} {B}
set y [expr {$yB + $wB + 1.0}]
track G $y {B}
tap p [expr {$y + 0.8}] $left $right {B}

# native self-cascodes M3C/M4C
set yC [expr {$y + 2.3}]
set dummy {XDC 2 {VSS VSS VSS} VSS}
set m3c {XM3C 3 {F3 PG F3 PG} G}
set m4c {XM4C 3 {F4 G F4 G} G}
row C nfet_05v0_nvt 25 1.5 0 $yC 0.6 [list $dummy $m3c $m4c $m4c $m3c $dummy]
tracks [expr {$yC + 0.6}] {VSS F3 F4 PG G} {C}
set y [expr {$yC + 25 + 1.0}]
track G $y {C}
tap p [expr {$y + 0.8}] $left $right {C}

# drain-matching amplifier NMOS right of the followers, columns on the right
set xK 35.6
set m29 {XM29 1 {NM NA} NA}
set m30 {XM30 1 {NO HOLD} NA}
row M nfet_01v8_lvt 8 2 $xK $yB 0.6 [list $m29 $m30 $m30 $m29]
tracks [expr {$yB + 0.6}] {NM NA NO HOLD} {M}
track NA [expr {$yB + 9.0}] {M}

# M27/M28 in two rows, AB below BA
set yK [expr {$yB + 12.2}]
device K XM27M28_1 nfet_01v8 1 4 2 $xK $yK {NM VSS NO} NA
tracks [expr {$yK - 2.4}] {NM VSS NO} {K}
track NA [expr {$yK + 1.5}] {K}
set yK [expr {$yK + 4.7}]
device L XM27M28_2 nfet_01v8 1 4 2 $xK $yK {NO VSS NM} NA
tracks [expr {$yK - 2.4}] {NO VSS NM} {L}
track NA [expr {$yK + 1.5}] {L}

# input pair level with the top of the M3C/M4C row, just under the n-well
# edge, so that its gates reach the P5/P6 tracks of the cascode row above on
# short stubs
set yK [expr {$yC + 15.0}]
set x [expr {[device P XM20 nfet_01v8 2 2 1 $xK $yK {VSS TAIL} NCOPY] + 1.0}]
device P XM21M22 nfet_01v8_lvt 10 1 10 $x $yK \
    {TAIL TAIL FA TAIL FB TAIL FB TAIL FA TAIL TAIL} \
    {TAIL P5 P5 P6 P6 P6 P6 P5 P5 TAIL}
tracks [expr {$yK + 0.6}] {VSS TAIL FA FB NCOPY} {P}
track TAIL $y {P}

# mirror cascodes M5C/M6C in the n-well, common centroid over two rows
# Fingers stay at 25 um so that no p-diffusion is more than 15 um from an n-tap.
set ywell [expr {$y + 2.0}]
tap n [expr {$y + 3.0}] $left $right {}
set dummy {XDE 1 {VREG VREG} VREG}
set m5c {XM5C 5 {P5 PG P5 PG P5 PG} VBP}
# fingers 1, 3 and 5 of every M6C unit are the slice M6S
set m6c {XM6C 5 {P6 G P6 G P6 G} {HOLDIN VBP HOLDIN VBP HOLDIN}}
set yE [expr {$y + 4.0}]
foreach group {E1 E2} order [list [list $m5c $m6c $m6c $m5c] [list $m6c $m5c $m5c $m6c]] {
    row $group pfet_01v8_lvt 25 1.25 0 $yE 0.6 [concat [list $dummy] $order [list $dummy]]
    tracks [expr {$yE + 0.6}] {P5 P6 PG G VREG} $group
    set y [expr {$yE + 25 + 1.0}]
    tracks $y {VBP HOLDIN} $group
    set y [expr {$y + 0.8}]
    tap n [expr {$y + 0.8}] $left $right $group
    set yE [expr {$y + 2.0}]
}

# amplifier inputs on the P5/P6 tracks of the lower cascode row
track P5 [expr {$ywell + 2.6}] {P}
track P6 [expr {$ywell + 3.4}] {P}

# amplifier PMOS beside the lower cascode row, M23/M24 with dummies
# The row runs on under the amplifier's columns, which pass over it on
# metal3. Its lower VREG track lines up with the cascode row's, to keep
# the metal2 spacing where they meet.
set xQ 39.4
set yQ [expr {$ywell + 4.4}]
set dummy {XDQ 1 {VREG VREG} VREG}
set m2324 {XM23M24 4 {FA VREG FB VREG FA} PG}
row Q pfet_01v8_lvt 8 4 $xQ $yQ 0.6 [list $dummy $m2324 $dummy]
tracks [expr {$yQ + 0.6}] {FA VREG FB} {Q}
tracks [expr {$yQ + 9.0}] {PG VREG} {Q}

# M25/M26 in two rows, ABBA below BAAB
# The 4.5 um fingers are deliberate: the kit gives narrow PMOS fingers a
# lower |VT|, which keeps FA low enough for the Vds margin of M23/M24. Wider
# fingers cost that margin at ss_cold and narrower ones cost M26's at ff_hot.
# R2's VBP track lines up with that of the lower cascode row.
set yR [expr {$ywell + 16.0}]
set m25 {XM25 1 {FA NA} VBP}
set m26 {XM26 1 {FB HOLD} VBP}
foreach group {R1 R2} order [list [list $m25 $m26 $m26 $m25] [list $m26 $m25 $m25 $m26]] {
    row $group pfet_01v8_lvt 4.5 2 $xQ $yR 0.6 $order
    tracks [expr {$yR + 0.6}] {FA NA FB HOLD} $group
    track VBP [expr {$yR + 5.5}] $group
    set yR [expr {$yR + 6.5}]
}

# HOLD to VBP capacitor over the cascode rows, VBP on the bottom plate
# The generator clips w and l at 30 um unless wmax and lmax are raised.
# Flipped, it puts the bottom plate's contact 1.4 um left of capm, whose
# lower-left corner is xcap ycap, facing the VBP column. capm must keep
# 1.34 um from unrelated metal3 such as the columns. The plate rails meet
# the columns between the vias of the M25/M26 rows.
set xcap 3.3
set ycap [expr {$ywell + 14.8}]
box [um [expr {$xcap - 1.66}]] [um [expr {$ycap - 0.2}]] [um [expr {$xcap - 1.66}]] [um [expr {$ycap - 0.2}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCHV w 32 l 32 wmax 32 lmax 32
select cell XCHV
sideways
plate VBP [expr {$ycap + 8.5}] [expr {$xcap - 1.4}]
plate HOLD [expr {$ycap + 8.5}] [expr {$xcap + 31.5}]

# mirror M5/M6 as one multi-finger device, drains ABBAABBA, dummy at each end
set yD [expr {$y + 6.6}]
set x [device D XM56 pfet_01v8_lvt 25 2 18 0 $yD \
    {VREG VREG P5 VREG P6 VREG P6 VREG P5 VREG P5 VREG P6 VREG P6 VREG P5 VREG VREG} \
    [concat VREG [lrepeat 16 PG] VREG]]

# cascode bias and start-up PMOS beside the mirror
set x [expr {[device F XM11 pfet_01v8_lvt 20 2 1 [expr {$x + 1.0}] $yD {VREG NCOPY} PG] + 1.0}]
set x [expr {[device F XMSR pfet_01v8_lvt 10 2 1 $x $yD {VREG SENSE} PG] + 1.0}]
set x [expr {[device F XM14 pfet_01v8_lvt 6 2 1 $x $yD {VREG RTOP} VBP] + 1.0}]
set x [expr {[device F XM15 pfet_01v8_lvt 25 1.25 2 $x $yD {RTOP VBP RTOP} VBP] + 1.5}]
device F XMSU pfet_01v8 0.42 1.5 1 $x $yD {VREG G} SENSE

tracks [expr {$y + 1.6}] {VBP NCOPY SENSE RTOP G} {F}
tap n [expr {$y + 5.6}] $left $right {F}
tracks [expr {$yD + 0.6}] {VREG P5 P6} {D}
set y [expr {$yD + 25 + 1.0}]
tap n $y $left $right {D}
track PG [expr {$y + 0.8}] {D F}
tracks [expr {$y + 1.6}] {VBP SENSE} {F}
rect nwell [expr {$left - 0.3}] $ywell [expr {$right + 0.3}] [expr {$y + 3.0}]

# columns and ports
foreach {net x} $columns {
    set top($net) [column $net $x]
}
set index 1
foreach net {VREG VSS MID XP XN OUT HOLD HOLDIN} {
    pin $net $index [dict get $columns $net] $top($net)
    incr index
}

select top cell
gds write build/gds/rudiv_core.gds
quit -noprompt
