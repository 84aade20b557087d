# Drawing procedures shared by the layout scripts: kit devices placed by
# their lower-left diffusion corner, metal1 stubs, metal2 tracks, taps and
# metal3 columns. A script sets the two lists below empty, sources this file
# and draws.
#   terms: terminals of the placed devices, {group net kind x y1 y2}
#   rails: horizontal connections for the columns, {net y kind x}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# square of half-width half centred on x y
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# device with its diffusion's lower-left corner at x y, returns the diffusion's right edge
# With below set, the gate contacts sit under the diffusion. The strips then
# reach tracks above the device and the gates tracks below it, so each is
# recorded as the other kind.
proc device {group name type w l nf x y strips gates {below 0}} {
    global terms
    if {[string match pfet* $type]} {
        set dx 0.18; set dy [expr {$below ? 0.5 : 0.31}]; set lift 0.205
    } else {
        set dx 0.0; set dy [expr {$below ? 0.44 : 0.13}]; set lift 0.16
    }
    box [um [expr {$x - $dx}]] [um [expr {$y - $dy}]] [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf \
        guard 0 topc [expr {!$below}] botc $below full_metal 1
    set pitch [expr {$l + 0.29}]
    set top [expr {$y + $w}]
    if {[llength $gates] == 1} {
        set gates [lrepeat $nf $gates]
    }
    if {$below} {
        set stripkind gate; set gatekind strip
        set gatelow [expr {$y - $lift - 0.23}]
    } else {
        set stripkind strip; set gatekind gate
        set gatelow [expr {$top + $lift}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        lappend terms [list $group [lindex $strips $k] $stripkind \
            [expr {$x + 0.145 + $k * $pitch}] $y $top]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend terms [list $group [lindex $gates $k] $gatekind \
            [expr {$x + 0.29 + $l / 2.0 + $k * $pitch}] \
            $gatelow [expr {$gatelow + 0.23}]]
    }
    return [expr {$x + $nf * $pitch + 0.29}]
}

# a row of equal devices, units are {name nf strips gates}
proc row {group type w l x y gap units} {
    set index 0
    foreach unit $units {
        lassign $unit name nf strips gates
        set x [expr {[device $group ${name}_[incr index] $type $w $l $nf $x $y $strips $gates] + $gap}]
    }
    return $x
}

# metal1 stubs from the terminals of net in groups to height y
proc stubs {net y groups} {
    global terms
    set xs {}
    foreach term $terms {
        lassign $term group name kind x y1 y2
        if {$name ne $net || [lsearch -exact $groups $group] < 0} continue
        if {$kind eq "gate"} {
            if {$y < $y2} continue
            rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y
        } elseif {$y < $y1} {
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $y1
        } elseif {$y > $y2} {
            continue
        }
        lappend xs $x
    }
    return $xs
}

# metal2 track of net at height y, with a via on every terminal it reaches
proc track {net y groups} {
    global rails
    set xs [stubs $net $y $groups]
    if {$xs eq {}} return
    foreach x $xs {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
        square via1 $x $y 0.13
    }
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.25}]
    lappend rails [list $net $y track [lindex $xs 0]]
}

# tracks of nets at 0.8 um pitch from height y
proc tracks {y nets groups} {
    foreach net $nets {
        track $net $y $groups
        set y [expr {$y + 0.8}]
    }
}

# substrate or well tap bar in diffusion and li, with stubs of its net
# landing on it; the net is VSS for p and VREG for n unless named
proc tap {kind y x1 x2 groups {net ""}} {
    global rails
    if {$kind eq "p"} {
        set diff psd; set cont psc
        if {$net eq ""} {set net VSS}
    } else {
        set diff nsd; set cont nsc
        if {$net eq ""} {set net VREG}
    }
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li [expr {$x1 + 0.05}] [expr {$y - 0.17}] [expr {$x2 - 0.05}] [expr {$y + 0.17}]
    rect $cont [expr {$x1 + 0.13}] [expr {$y - 0.085}] [expr {$x2 - 0.13}] [expr {$y + 0.085}]
    foreach x [stubs $net $y $groups] {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
        square mcon $x $y 0.085
    }
    lappend rails [list $net $y tap $x1]
}

# metal3 column joining every track and tap of net at x, on either side, or
# only the rails named in only
proc column {net x {only all}} {
    global rails
    set ys {}
    foreach rail [expr {$only eq "all" ? $rails : $only}] {
        lassign $rail name y kind x1
        if {$name ne $net} continue
        if {$kind eq "plate"} {
            rect m4 [expr {min($x - 0.3, $x1)}] [expr {$y - 0.3}] [expr {max($x + 0.3, $x1)}] [expr {$y + 0.3}]
            square via3 $x $y 0.16
            lappend ys $y
            continue
        }
        if {$kind eq "tap"} {
            square m1 $x $y 0.2
            square mcon $x $y 0.085
            square via1 $x $y 0.13
            square m2 $x $y 0.2
        } else {
            rect m2 [expr {min($x - 0.25, $x1)}] [expr {$y - 0.25}] [expr {max($x + 0.25, $x1)}] [expr {$y + 0.25}]
        }
        square via2 $x $y 0.15
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.25}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.25}] [expr {[lindex $ys end] + 0.3}]
    return [lindex $ys end]
}

# metal4 rail from a capacitor plate at x to the net's column
proc plate {net y x} {
    global rails
    lappend rails [list $net $y plate $x]
}

proc pin {net index x y} {
    box [um [expr {$x - 0.25}]] [um [expr {$y - 0.25}]] [um [expr {$x + 0.25}]] [um [expr {$y + 0.25}]]
    label $net center metal3
    port make $index
}
