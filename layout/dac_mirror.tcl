# rudiv_dac copy mirror and cascode bias, drawn with the procedures of draw.tcl

# metal1 from the end strip of a device onto the gate beside it, for
# dummies and diode connections
proc dac_mirror_tie {type x y w l nf side} {
    set lift [expr {[string match pfet* $type] ? 0.205 : 0.16}]
    set top [expr {$y + $w}]
    if {$side eq "left"} {
        set x1 [expr {$x + 0.03}]
        set x2 [expr {$x + 0.6}]
    } else {
        set edge [expr {$x + $nf * ($l + 0.29)}]
        set x1 [expr {$edge - 0.3}]
        set x2 [expr {$edge + 0.26}]
    }
    rect m1 $x1 [expr {$top - 0.3}] $x2 [expr {$top + $lift + 0.23}]
}

# rails of net added since the rails list had count entries
proc dac_mirror_rails {net count} {
    global rails
    return [lsearch -all -inline -index 0 [lrange $rails $count end] $net]
}

proc dac_mirror {x0 y0} {
    global terms rails
    set terms {}
    set rails {}

    set xB [expr {$x0 + 0.2}]
    set pitch 16.29
    set xM [expr {$xB + 1.29}]
    set xD [expr {$xM + 8 * $pitch}]
    set xS [expr {$xB + 133.6}]
    set right [expr {$xS + 9.58}]

    # XMNB1/XMNB2 in two rows of eight 14 um fingers, drains ABBA over BAAB
    # The end dummies share the diffusion but are only 1 um long, since
    # full-length ones would take the rows past the 145 um width of the DAC.
    # Each device has two of the four end fingers, which balances any edge
    # effect between them.
    set vss {}
    set index 0
    foreach group {B1 B2} y [list [expr {$y0 + 0.2}] [expr {$y0 + 15.6}]] strips {
        {VSS NB1 VSS NB2 VSS NB2 VSS NB1 VSS}
        {VSS NB2 VSS NB1 VSS NB1 VSS NB2 VSS}
    } {
        device $group MDB_[incr index] nfet_01v8_lvt 14 1 1 $xB $y {VSS VSS} VSS
        dac_mirror_tie nfet $xB $y 14 1 1 left
        device $group MNB_$group nfet_01v8_lvt 14 16 8 $xM $y $strips NC
        device $group MDB_[incr index] nfet_01v8_lvt 14 1 1 $xD $y {VSS VSS} VSS
        dac_mirror_tie nfet $xD $y 14 1 1 right

        # NC gates joined on metal1 over the strips, one via up per half
        set top [expr {$y + 14}]
        rect m1 [expr {$xM + 0.31}] [expr {$top + 0.16}] [expr {$xD - 0.02}] [expr {$top + 0.39}]
        set yNC [expr {$top + 0.275}]
        foreach side {L R} finger {1 6} {
            set x [expr {$xM + 8.29 + $finger * $pitch}]
            square m1 $x $yNC 0.2
            square via1 $x $yNC 0.13
            lappend nc($side) [list NC $yNC track $x]
        }

        set count [llength $rails]
        tracks [expr {$y + 0.6}] {VSS NB1 VSS NB2 VSS} [list $group]
        lappend nb1 {*}[dac_mirror_rails NB1 $count]
        lappend vss {*}[dac_mirror_rails VSS $count]
    }

    # XMNC1/XMNC2 as ABA, XMNC2 whole in the middle to keep XN short
    # 14.29 um fingers fill the width in one row and keep the far edge
    # within 15 um of the tap below.
    set yC [expr {$y0 + 31.0}]
    set wC 14.29
    set half [concat [lrepeat 7 NB1 NC] NB1]
    set x $xB
    foreach unit [list \
        {CD MDC_1 1 {VSS VSS} VSS left} \
        [list L MNC1_1 14 $half ncb {}] \
        [list M MNC2 28 [concat [lrepeat 14 NB2 XN] NB2] ncb {}] \
        [list R MNC1_2 14 $half ncb {}] \
        {CD MDC_2 1 {VSS VSS} VSS right}] {
        lassign $unit group name nf strips gates tie
        set next [device $group $name nfet_01v8 $wC 2 $nf $x $yC $strips $gates]
        if {$tie ne ""} {
            dac_mirror_tie nfet $x $yC $wC 2 1 $tie
        }
        set x [expr {$next + 0.6}]
    }

    # XMBN1 and XMBN2 stacked the same way up, each over its own tap
    device N1 MBN1 nfet_01v8 1 4 2 $xS [expr {$y0 + 0.95}] {VSS VSS nbias} {VSS nbias}
    dac_mirror_tie nfet $xS [expr {$y0 + 0.95}] 1 4 2 left
    dac_mirror_tie nfet $xS [expr {$y0 + 0.95}] 1 4 2 right
    tap p [expr {$y0 + 0.4}] $xS $right {N1}
    track nbias [expr {$y0 + 2.4}] {N1}
    device N2 MBN2 nfet_01v8 1 4 2 $xS [expr {$y0 + 3.85}] {VSS VSS CASC} {VSS nbias}
    dac_mirror_tie nfet $xS [expr {$y0 + 3.85}] 1 4 2 left
    tap p [expr {$y0 + 3.3}] $xS $right {N2}
    track CASC [expr {$y0 + 4.35}] {N2}
    track nbias [expr {$y0 + 5.3}] {N2}

    # cascode gate diode above the middle tap
    set yQ [expr {$y0 + 15.6}]
    device Q MNQ nfet_01v8 4.2 9 1 $xS $yQ {ncb VSS} ncb
    dac_mirror_tie nfet $xS $yQ 4.2 9 1 left
    track ncb [expr {$yQ + 4.6}] {Q}

    # XMBC in its own n-well on VDD, tap below it
    # The CASC strip lines up with that of XMBN2 under one column.
    set xP [expr {$xS + 0.29}]
    set yN [expr {$y0 + 20.9}]
    set yP [expr {$yN + 0.6}]
    device P MBC pfet_01v8_lvt 1.2 8 1 $xP $yP {VDD CASC} CASC
    dac_mirror_tie pfet $xP $yP 1.2 8 1 right
    tap n $yN $xP [expr {$xP + 8.58}] {P} VDD
    rect nwell [expr {$xP - 0.18}] [expr {$yN - 0.45}] [expr {$xP + 8.76}] [expr {$yP + 1.7}]
    track CASC [expr {$yP + 0.3}] {P}

    # substrate taps between the rows
    set count [llength $rails]
    tap p [expr {$y0 + 15.05}] $xB $right {B1 B2 Q}
    tap p [expr {$y0 + 30.45}] $xB $right {B2 CD}
    set taps [dac_mirror_rails VSS $count]

    # tracks of the cascode row
    set tracks {}
    foreach {net dy groups} {NB1 0.6 L  NB1 0.6 R  NC 1.4 L  NC 1.4 R} {
        track $net [expr {$yC + $dy}] $groups
        lappend tracks [lindex $rails end]
    }
    lassign $tracks nb1L nb1R ncL ncR
    track NB2 [expr {$yC + 0.6}] {M}
    track XN [expr {$yC + 7.2}] {M}
    set yTop [expr {$yC + $wC + 0.4}]
    track ncb $yTop {L M R}

    # columns
    # Each XMNC1 half has its own NB1 and NC columns, so that no track of
    # either runs over the XN strips.
    column NB1 [expr {$xB + 19.5}] [concat $nb1 [list $nb1L]]
    column NB1 [expr {$xB + 113.69}] [concat $nb1 [list $nb1R]]
    column NC [expr {$xB + 107.32}] [concat $nc(R) [list $ncR]]
    set xNC [expr {$xB + 25.87}]
    set high(NC) [column NC $xNC [concat $nc(L) [list $ncL]]]
    set columns [list NC $xNC]
    foreach dx {46.0 87.19} {
        column NB2 [expr {$xB + $dx}]
    }

    # VSS columns in mirror pairs about the middle of the rows, so that
    # both halves of the mirror see the same source drop
    foreach {dx port} {4.5 0 62.5 1 70.69 0 128.69 0} {
        set x [expr {$xB + $dx}]
        set end [column VSS $x [concat $vss $taps]]
        if {$port} {
            set high(VSS) $end
            lappend columns VSS $x
        }
    }

    # bias taps joined to the row taps
    # The bias sources reach the VSS tracks through the li of the taps, which
    # their small currents allow.
    column VSS [expr {$xS + 1.6}] [lsearch -all -inline -index 2 $rails tap]

    foreach {net x} [list XN [expr {$xB + 66.595}] VDD [expr {$xS + 2.5}] \
        ncb [expr {$xS + 4.79}] nbias [expr {$xS + 6.58}] CASC [expr {$xS + 8.725}]] {
        set high($net) [column $net $x]
        lappend columns $net $x
    }

    # ports on the top edge
    set y2 [expr {$yTop + 0.3}]
    set ports {}
    foreach {net x} $columns {
        rect m3 [expr {$x - 0.25}] $high($net) [expr {$x + 0.25}] $y2
        dict set ports $net [list [format %.3f $x] [format %.3f [expr {$y2 - 0.25}]]]
    }

    set bbox [list $x0 $y0 [expr {$right + 0.19}] $y2]
    return [dict create bbox [lmap value $bbox {format %.3f $value}] ports $ports]
}
