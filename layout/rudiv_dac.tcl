# rudiv_dac layout: unit array, steering switches and bit inverters drawn
# here, copy mirror and gate-line filter from their own scripts

load rudiv_dac -force

set terms {}
set rails {}
source layout/draw.tcl
source layout/dac_filter.tcl
source layout/dac_mirror.tcl

# unit slot and array row, um
set pitch 8.2
set rowpitch 6.9
set rows 13
set cols 15

# pairs of point-symmetric slots each take one group, so every group of an
# even count has its centroid at the centre of the array
# groups: {name pairs}, X and copy units of a bit side by side in the list
set groups {
    x5 16 c5 16 x4 8 c4 8 k5 8 x3 4 c3 4 k4 4 IREF 4
    x2 2 c2 2 k3 2 q5 2 trim4 2 x1 1 c1 1 k2 1 q4 1 trim3 1
}

# the odd units and the stacks sit on the centre row and beside it
set reserved {
    6 0 q1 6 1 q1 6 2 q1 6 3 q1 6 4 k0 6 5 k0 6 6 x0 6 7 ncb 6 8 c0
    6 9 q2 6 10 q2 6 11 trim0 6 12 trim0 6 13 trim0 6 14 trim0
    5 6 trim1 5 7 trim1 5 8 k1 7 6 q3 7 7 trim2 7 8 nbias
}

# slots stacked as half and quarter cells, {group slots W}
set stacks {k0 2 2.63 q2 2 2.63 trim1 2 2.63 q1 4 2.7 trim0 4 2.7}

proc slot_x {c} {
    global pitch
    return [expr {($c + 1) * $pitch}]
}

proc row_y {r} {
    global rowpitch
    return [expr {($r + 1) * $rowpitch}]
}

# groups to slots, column by column, each group as often as its share so far
array set net {}
foreach {r c group} $reserved {
    set net($r,$c) $group
}
set order {}
for {set c 0} {$c < 7} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        lappend order [list $r $c]
    }
}
for {set r 0} {$r < 6} {incr r} {
    lappend order [list $r 7]
}
set total 0
foreach {group count} $groups {
    set given($group) 0
    incr total $count
}
set index 0
foreach position $order {
    lassign $position r c
    if {[info exists net($r,$c)]} continue
    set best ""
    foreach {group count} $groups {
        if {$given($group) >= $count} continue
        set deficit [expr {($index + 1.0) * $count / $total - $given($group)}]
        if {$best eq "" || $deficit > $most + 1e-9} {
            set best $group
            set most $deficit
        }
    }
    incr given($best)
    incr index
    set net($r,$c) $best
    set net([expr {$rows - 1 - $r}],[expr {$cols - 1 - $c}]) $best
}
if {$index != $total} {
    error "array: $index pairs placed for $total"
}

# stacks: the slot's place in its stack, counted from the left
array set stackpos {}
foreach {group size width} $stacks {
    set found {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            if {$net($r,$c) eq $group} {lappend found [list $r $c]}
        }
    }
    if {[llength $found] != $size} {
        error "array: stack $group has [llength $found] slots"
    }
    set k 0
    foreach position $found {
        lassign $position r c
        set stackpos($r,$c) [list $k $size $width]
        incr k
    }
}

# metal4 line of each group in each slot column, at most eleven to a column
array set line {}
array set lines {}
for {set c 0} {$c < $cols} {incr c} {
    set k 0
    for {set r 0} {$r < $rows} {incr r} {
        set group $net($r,$c)
        if {[info exists stackpos($r,$c)]} {
            lassign $stackpos($r,$c) place size
            if {$place < $size - 1} continue
        }
        if {![info exists line($c,$group)]} {
            if {$k > 10} {error "array: slot column $c needs more than eleven lines"}
            set line($c,$group) [expr {[slot_x $c] + 0.35 + 0.74 * $k}]
            incr k
        }
        lappend lines($c,$group) [expr {[row_y $r] - 0.4}]
    }
}

# metal2 to a metal4 line
proc stack {x y} {
    square via2 $x $y 0.15
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.28}] [expr {$x + 0.22}] [expr {$y + 0.28}]
    square via3 $x $y 0.16
}

# one slot: source (XMS) on the left, cascode (XMC) on the right
proc slot {r c kind group {place 0} {size 1} {width 2.5}} {
    global line
    set x [slot_x $c]
    set y [row_y $r]
    set row R$r
    set name U${r}_$c
    set xs [expr {$x + 0.3}]
    set xc [expr {$x + 6.28}]
    set sl "VDD"
    set sr "s$name"
    set gate GATE
    switch $kind {
        dummy {
            set sr VDD; set gate VDD
        }
        diode {
            set sr $group; set gate $group
        }
        single {
            set sr $group
        }
        stack {
            if {$place > 0} {set sl "sU${r}_[expr {$c - 1}]"}
        }
    }
    device $row ${name}S pfet_01v8 $width 5 1 $xs $y [list $sl $sr] $gate
    if {$kind in {unit stack} && $place == $size - 1} {
        device $row ${name}C pfet_01v8_lvt 4 1 1 $xc $y [list $sr $group] CASC
        set out [expr {$xc + 0.145 + 1.29}]
    } else {
        device $row ${name}C pfet_01v8_lvt 4 1 1 $xc $y {VDD VDD} VDD
        set out [expr {$xs + 0.145 + 5.29}]
    }

    # diode: gate contact to drain strip
    if {$kind eq "diode"} {
        set top [expr {$y + $width}]
        rect m1 [expr {$xs + 3.09 - 0.115}] [expr {$top + 0.205}] [expr {$out + 0.115}] [expr {$top + 0.435}]
        rect m1 [expr {$out - 0.115}] [expr {$top - 0.1}] [expr {$out + 0.115}] [expr {$top + 0.435}]
    }

    # output below the row, up to its metal4 line
    if {$kind ne "dummy" && ($kind ne "stack" || $place == $size - 1)} {
        set ly [expr {$y - 0.4}]
        set lx $line($c,$group)
        rect m1 [expr {$out - 0.16}] [expr {$ly - 0.2}] [expr {$out + 0.16}] [expr {$y + 0.2}]
        square via1 $out $ly 0.13
        rect m2 [expr {min($lx, $out) - 0.25}] [expr {$ly - 0.25}] [expr {max($lx, $out) + 0.25}] [expr {$ly + 0.25}]
        stack $lx $ly
    }
}

# array with a ring of dummy slots
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $cols} {incr c} {
        if {$r < 0 || $c < 0 || $r == $rows || $c == $cols} {
            slot $r $c dummy VDD
            continue
        }
        set group $net($r,$c)
        if {[info exists stackpos($r,$c)]} {
            slot $r $c stack $group {*}$stackpos($r,$c)
        } elseif {$group eq "IREF"} {
            slot $r $c diode $group
        } elseif {$group eq "nbias"} {
            slot $r $c single $group
        } else {
            slot $r $c unit $group
        }
    }
}

# row tracks and n-tap bars
set left -3.0
set right [slot_x [expr {$cols + 1}]]
for {set r -1} {$r <= $rows} {incr r} {
    set y [row_y $r]
    track VDD [expr {$y + 0.5}] R$r
    for {set c -1} {$c <= $cols} {incr c} {
        track sU${r}_$c [expr {$y + 1.3}] R$r
    }
    track GATE [expr {$y + 3.5}] R$r
    track VDD [expr {$y + 4.25}] R$r
    track CASC [expr {$y + 5.0}] R$r

    # VDD shield over GATE, under the output lines
    rect m3 [expr {[slot_x -1] + 0.3}] [expr {$y + 3.1}] [expr {$right - 0.3}] [expr {$y + 4.52}]
    for {set c 0} {$c < $cols} {incr c} {
        square via2 [expr {[slot_x $c] + 3.39}] [expr {$y + 4.25}] 0.15
    }
    tap n [expr {$y + 6.0}] [expr {$left + 0.8}] [expr {$right - 0.2}] R$r VDD
}
set arraybottom [expr {[row_y -1] - 0.6}]
set arraytop [expr {[row_y [expr {$rows + 1}]] - 0.4}]
rect nwell [expr {$left + 0.4}] [expr {$arraybottom - 0.4}] [expr {$right + 0.2}] [expr {$arraytop + 0.3}]

# strips of a finger count alternating drain and source
proc fingers {drain source nf} {
    set strips [list $drain]
    for {set k 0} {$k < $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : $source}]
    }
    return $strips
}

# steering switches by bit, each group with its inverters below it
# bit {drain source finger-width fingers ...}: the X, copy, keep-alive and
# bias switches, each beside its dump to VSS
set switches {
    5 {XP x5 4 4 NC c5 4 4 IKA k5 4 1 ncb q5 1 1}
    4 {XP x4 4 2 NC c4 4 2 IKA k4 2 1 ncb q4 1 1}
    3 {XP x3 4 1 NC c3 4 1 IKA k3 1 1 ncb q3 1 1}
    2 {XP x2 2 1 NC c2 2 1 IKA k2 1 1 ncb q2 1 1}
    1 {XP x1 1 1 NC c1 1 1 IKA k1 1 1 ncb q1 1 1}
    0 {XP x0 1 1 NC c0 1 1 IKA k0 1 1}
}

# switch row plan, {group name strips gate finger-width x}
set plan {}
set clusters {}
set x [slot_x 0]
foreach {bit list} $switches {
    set start $x
    foreach {drain source width nf} $list {
        foreach {name to gate} [list SW$source $drain Dn$bit SD$source VSS Dp$bit] {
            lappend plan [list W$bit $name [fingers $to $source $nf] $gate $width $x]
            set x [expr {$x + $nf * 0.64 + 0.29 + 0.6}]
        }
    }
    lappend clusters D$bit $start
    set x [expr {max($x, $start + 4.0) + 1.2}]
}
set start $x
for {set bit 0} {$bit < 5} {incr bit} {
    foreach {name to gate} [list SWtrim$bit TR Tn$bit SDtrim$bit VSS Tp$bit] {
        lappend plan [list WT $name [list $to trim$bit] $gate 1 $x]
        set x [expr {$x + 1.53}]
    }
}
lappend plan [list WT SWtrimXP {XP TR} Tp5 2 $x]
set x [expr {$x + 1.53}]
lappend plan [list WT SWtrimXN {XN TR} Tn5 2 $x]
set x [expr {$x + 1.53}]
for {set bit 0} {$bit < 6} {incr bit} {
    lappend clusters T$bit [expr {$start + 3.0 * $bit}]
}
set switchright [expr {max($x, $start + 18.0)}]

# exits on the right of the array, one metal3 column a net
set exits {XP XN IKA NC ncb nbias VSS}
set xexit [expr {$right + 1.0}]
foreach name $exits {
    set exit($name) $xexit
    set xexit [expr {$xexit + 0.8}]
}

# bus of each net below the array: the x it must span
array set span {}
proc reach {name x} {
    global span
    if {[info exists span($name)]} {
        lassign $span($name) lo hi
        set span($name) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set span($name) [list $x $x]
    }
}
foreach device $plan {
    lassign $device group name strips gate width x
    set k 0
    foreach strip $strips {
        reach $strip [expr {$x + 0.145 + 0.64 * $k}]
        incr k
    }
}
foreach name $exits {
    reach $name $exit($name)
}

# one line of each group goes down to its bus, the one nearest its switches
array set drop {}
foreach key [array names line] {
    lassign [split $key ,] c name
    if {$name eq "IREF"} continue
    lassign $span($name) lo hi
    set distance [expr {abs($line($key) - ($lo + $hi) / 2.0)}]
    if {![info exists drop($name)] || $distance < [lindex $drop($name) 1]} {
        set drop($name) [list $line($key) $distance]
    }
}
foreach name [array names drop] {
    set drop($name) [lindex $drop($name) 0]
    reach $name $drop($name)
}

# bus levels, shared by nets that don't overlap
set levels {}
foreach item [lsort -real -index 1 [lmap name [array names span] {list $name {*}$span($name)}]] {
    lassign $item name lo hi
    set level 0
    while {$level < [llength $levels] && [lindex $levels $level] > $lo - 1.2} {
        incr level
    }
    if {$level == [llength $levels]} {
        lappend levels $hi
    } else {
        lset levels $level $hi
    }
    set bus($name) [expr {[row_y -1] - 1.0 - 0.8 * $level}]
}
set channel [expr {[row_y -1] - 1.0 - 0.8 * [llength $levels]}]

# heights below the channel
set ytapswitch [expr {$channel - 0.2}]
set yswitch [expr {$ytapswitch - 0.8 - 4.0}]
set yon [expr {$yswitch - 1.1}]
set yoff [expr {$yswitch - 1.9}]
set yonp [expr {$yswitch - 2.7}]
set yoffp [expr {$yswitch - 3.5}]
set ysupply [expr {$yswitch - 4.3}]
set yinvp [expr {$ysupply - 0.7 - 0.84}]
set yin [expr {$yinvp - 1.1}]
set yinb [expr {$yinvp - 1.9}]
set yinvn [expr {$yinb - 1.5}]
set yon2 [expr {$yinvn - 0.6}]
set yoff2 [expr {$yinvn - 1.4}]
set yground [expr {$yinvn - 2.2}]
set ytapground [expr {$yinvn - 3.0}]
set bottom [expr {$ytapground - 0.6}]

# switches
set groups_switch {}
foreach device $plan {
    lassign $device group name strips gate width x
    device $group $name pfet_01v8_lvt $width 0.35 [expr {[llength $strips] - 1}] $x $yswitch $strips $gate 1
    if {$group ni $groups_switch} {lappend groups_switch $group}
}

# bit inverters, the first makes the on gate and the second the dump gate
set groups_up {}
set groups_down {}
foreach {cluster cx} $clusters {
    set bit [string range $cluster 1 end]
    if {[string index $cluster 0] eq "D"} {
        set in D$bit; set on Dn$bit; set off Dp$bit
    } else {
        set in T$bit; set on Tn$bit; set off Tp$bit
    }
    device P$cluster IA${cluster}P pfet_01v8 0.84 0.15 1 $cx $yinvp [list VDD $on] $in 1
    device P$cluster IB${cluster}P pfet_01v8 0.84 0.15 1 [expr {$cx + 1.6}] $yinvp [list VDD $off] $on 1
    device N$cluster IA${cluster}N nfet_01v8 0.42 0.15 1 $cx $yinvn [list VSS $on] $in
    device N$cluster IB${cluster}N nfet_01v8 0.42 0.15 1 [expr {$cx + 1.6}] $yinvn [list VSS $off] $on
    lappend groups_up P$cluster
    lappend groups_down N$cluster
    set bitcolumns($cluster) [list $in [expr {$cx + 0.365}] $on [expr {$cx + 1.2}] $off [expr {$cx + 2.45}]]
}

# array lines on metal4, clear of GATE under its metal3 shield. The lines of
# a group are joined by a metal3 strap low in the array, and only the dropped
# one goes on down to the group's bus.
set straps {}
for {set r 0} {$r < $rows} {incr r} {
    foreach offset {0.45 1.3 2.2 5.1} {
        lappend straps [expr {[row_y $r] + $offset}]
    }
}
array set xs {}
foreach key [array names line] {
    lassign [split $key ,] c name
    lappend xs($name) $line($key)
}
set index 0
foreach name [lsort [array names xs]] {
    if {$name eq "IREF" || [llength $xs($name)] < 2} continue
    set strap($name) [lindex $straps $index]
    incr index
    set sorted [lsort -real $xs($name)]
    rect m3 [expr {[lindex $sorted 0] - 0.3}] [expr {$strap($name) - 0.25}] [expr {[lindex $sorted end] + 0.3}] [expr {$strap($name) + 0.25}]
}
set top [expr {[row_y [expr {$rows + 1}]] + 0.4}]
set irefs {}
foreach key [array names line] {
    lassign [split $key ,] c name
    set x $line($key)
    set ys [lsort -real $lines($key)]
    if {$name eq "IREF"} {
        rect m4 [expr {$x - 0.22}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.22}] $top
        lappend irefs $x
        continue
    }
    set low [lindex $ys 0]
    set high [lindex $ys end]
    if {[info exists strap($name)]} {
        set low [expr {min($low, $strap($name))}]
        set high [expr {max($high, $strap($name))}]
        square via3 $x $strap($name) 0.16
    }
    if {$x == $drop($name)} {
        set low $bus($name)
        stack $x $bus($name)
    }
    rect m4 [expr {$x - 0.22}] [expr {$low - 0.3}] [expr {$x + 0.22}] [expr {$high + 0.3}]
}

# IREF's lines end on a bus above the array
set irefs [lsort -real $irefs]
set ytop [expr {$top - 0.3}]
rect m3 [expr {[lindex $irefs 0] - 0.3}] [expr {$ytop - 0.25}] [expr {[lindex $irefs end] + 0.3}] [expr {$ytop + 0.25}]
foreach x $irefs {
    square via3 $x $ytop 0.16
}

# buses, with the switch strips landing on them
foreach name [array names span] {
    lassign $span($name) lo hi
    set y $bus($name)
    rect m2 [expr {$lo - 0.3}] [expr {$y - 0.25}] [expr {$hi + 0.3}] [expr {$y + 0.25}]
    lappend rails [list $name $y track $lo]
    track $name $y $groups_switch
}

# gate lines of the switches, and the inverters' own tracks
tap n $ytapswitch [expr {$left + 0.8}] [expr {$xexit + 0.5}] {} VDD
foreach {cluster cx} $clusters {
    lassign $bitcolumns($cluster) in xin on xon off xoff
    track $on $yon $groups_switch
    track $off $yoff $groups_switch
    track $on $yonp P$cluster
    track $off $yoffp P$cluster
    track $in $yin [list P$cluster N$cluster]
    track $on $yinb [list P$cluster N$cluster]
    track $on $yon2 N$cluster
    track $off $yoff2 N$cluster
}
track VDD $ysupply $groups_up
track VSS $yground $groups_down
set tapright [expr {$xexit + 0.5}]
tap p $ytapground [expr {$left + 0.8}] $tapright $groups_down
rect nwell [expr {$left + 0.4}] [expr {$yinvp - 0.6}] [expr {$tapright + 0.4}] [expr {$arraybottom - 0.3}]

# columns
foreach {cluster cx} $clusters {
    lassign $bitcolumns($cluster) in xin on xon off xoff
    column $on $xon
    column $off $xoff
    rect m3 [expr {$xin - 0.25}] [expr {$bottom - 0.58}] [expr {$xin + 0.25}] [expr {$yin + 0.3}]
    square via2 $xin $yin 0.15
    square via3 $xin [expr {$bottom - 0.3}] 0.16
    set pinx($in) $xin
}
foreach {name x} {GATE -1.0 VDD -1.8 CASC -2.6} {
    set columntop($name) [column $name $x]
}
foreach name $exits {
    column $name $exit($name)
}

# metal3 from x1 y1 down or up to a metal2 jog at y, then to x2 y2
proc jog {x1 y1 y x2 y2} {
    rect m3 [expr {$x1 - 0.25}] [expr {min($y1, $y) - 0.25}] [expr {$x1 + 0.25}] [expr {max($y1, $y) + 0.25}]
    square via2 $x1 $y 0.15
    rect m2 [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.25}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.25}]
    square via2 $x2 $y 0.15
    rect m3 [expr {$x2 - 0.25}] [expr {min($y2, $y) - 0.25}] [expr {$x2 + 0.25}] [expr {max($y2, $y) + 0.25}]
}

# copy mirror below, its ports on its top edge
set mirrortop [expr {$bottom - 6.6}]
set mirror [dac_mirror -2.0 [expr {$mirrortop - 45.99}]]
set mirrorports [dict get $mirror ports]
set y [expr {$bottom - 1.2}]
foreach name {XN NC ncb nbias VSS VDD CASC} {
    lassign [dict get $mirrorports $name] px py
    if {$name in $exits} {
        jog $exit($name) $bus($name) $y $px $py
    } else {
        set x [dict get {VDD -1.8 CASC -2.6} $name]
        set reach [dict get [list VDD $ysupply CASC [expr {[row_y 0] + 5.0}]] $name]
        jog $x $reach $y $px $py
    }
    set y [expr {$y - 0.8}]
}
set cellbottom [lindex [dict get $mirror bbox] 1]

# gate-line filter above, its ports on its bottom edge
set filterbottom [expr {$top + 3.1}]
set filter [dac_filter 2.0 $filterbottom]
set filterports [dict get $filter ports]
lassign [dict get $filterports IREF] px py
rect m3 [expr {min($px, [lindex $irefs 0]) - 0.3}] [expr {$ytop - 0.25}] [expr {max($px, [lindex $irefs end]) + 0.3}] [expr {$ytop + 0.25}]
rect m3 [expr {$px - 0.25}] [expr {$ytop - 0.25}] [expr {$px + 0.25}] [expr {$py + 0.25}]
set irefpin [list $px $ytop]
set y [expr {$top + 0.7}]
foreach {name x} {GATE -1.0 VDD -1.8} {
    lassign [dict get $filterports $name] px py
    jog $x $columntop($name) $y $px $py
    set y [expr {$y + 0.8}]
}
lassign [dict get $filterports VSS] px py
jog $exit(VSS) $ytapground $y $px $py

# pins, in the schematic's order
set index 1
pin VDD $index -1.8 [row_y 5]
pin VSS [incr index] $exit(VSS) $bus(VSS)
foreach name {D0 D1 D2 D3 D4 D5 T0 T1 T2 T3 T4 T5} {
    set x $pinx($name)
    rect m4 [expr {$x - 0.25}] $cellbottom [expr {$x + 0.25}] [expr {$bottom - 0.05}]
    box [um [expr {$x - 0.25}]] [um $cellbottom] [um [expr {$x + 0.25}]] [um [expr {$cellbottom + 0.5}]]
    label $name center metal4
    port make [incr index]
}
pin IREF [incr index] {*}$irefpin
foreach name {XP XN IKA} {
    pin $name [incr index] $exit($name) $bus($name)
}

select top cell
gds write build/gds/rudiv_dac.gds
quit -noprompt
