# rudiv_dac gate-line filter XRF/XMCF and the start-up bypass of XRF

# res_high_po_0p35 snake with the lower-left corner of its poly at x y,
# both ends at the bottom, returns the poly's right edge
# It has no guard ring: the kit's ring sits 0.525 um from the bends, which
# Magic's full rules flag, and the VDD well around it is tapped by the
# capacitor's bottom bar.
# Magic reports the snake's l as segments * length - 4.16 + 0.13 per bend,
# so 32 segments of 5.63 um extract as 180.03 um.
proc dac_filter_snake {group name x y segments length ends} {
    global terms
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length nx $segments \
        snake 1 guard 0 full_metal 1
    set last [expr {($segments - 1) * 0.83}]
    set top [expr {$y + 2.16}]
    foreach net $ends offset [list 0 $last] {
        set xc [expr {$x + 0.175 + $offset}]
        rect m1 [expr {$xc - 0.145}] $y [expr {$xc + 0.145}] $top
        rect mcon [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$top - 0.06}]
        lappend terms [list $group $net strip $xc $y $top]
    }
    return [expr {$x + $last + 0.35}]
}

# metal1 from the top of every strip of group up to height y, registered as
# terminals of group above so that a tap or track there lands on them
proc dac_filter_rise {group above y} {
    global terms
    set raised {}
    foreach term $terms {
        lassign $term name net kind x y1 y2
        if {$name ne $group || $kind ne "strip"} continue
        rect m1 [expr {$x - 0.115}] $y2 [expr {$x + 0.115}] $y
        lappend raised [list $above $net strip $x $y $y]
    }
    lappend terms {*}$raised
}

# column of net built from its rails between heights low and high only,
# returns the lowest of them
proc dac_filter_column {net x low high} {
    global rails
    set picked {}
    set ys {}
    foreach rail $rails {
        lassign $rail name y
        if {$name eq $net && $y >= $low && $y <= $high} {
            lappend picked $rail
            lappend ys $y
        }
    }
    column $net $x $picked
    return [tcl::mathfunc::min {*}$ys]
}

proc dac_filter {x0 y0} {
    global terms rails
    set terms {}
    set rails {}

    # strip under the capacitor
    set ytap [expr {$y0 + 0.43}]
    set ylow [expr {$ytap + 0.7}]

    # resistor, IREF end on the left
    # Short segments keep the snake no taller than the hold capacitor.
    set xres [dac_filter_snake S FRF [expr {$x0 + 0.6}] [expr {$y0 + 0.5}] 32 5.63 {IREF GATE}]
    set xwellres [expr {$xres + 0.64}]

    # start-up switch, alone in the substrate between the resistor's well and XMHC's
    set xsu [expr {$xwellres + 0.34}]
    device S FMSU nfet_01v8 2 0.15 1 $xsu $ylow {IREF GATE} bypass

    # gate-line copy and inverter
    # XMHC's gate is GATE, so it sits next to XMSU to keep the GATE track
    # short. The inverter's NMOS sits 0.3 um higher than the rest, to keep its implant
    # 0.5 um from the substrate tap's.
    set xhc [expr {$xsu + 0.73 + 0.34 + 0.18}]
    set x [device S FMHC pfet_01v8 0.42 8.4 1 $xhc $ylow {VDD hold} GATE]
    set xp [expr {$x + 0.62}]
    set x [device P FIH_P pfet_01v8 0.84 0.15 1 $xp $ylow {VDD bypass} hold]
    set xwell [expr {$x + 0.18}]
    set xn [expr {$xwell + 0.39}]
    set x [device N FIH_N nfet_01v8 0.42 0.15 1 $xn [expr {$ylow + 0.3}] {bypass VSS} hold]

    # inverter drains joined in metal1
    rect m1 [expr {$xp + 0.47}] [expr {$ylow + 0.15}] [expr {$xn + 0.26}] [expr {$ylow + 0.45}]

    # hold capacitor, pfet in accumulation in its own n-well on VSS
    # Ten 4 um fingers take the rest of the strip's width. Their height,
    # with the tap below and the well spacing above, sets the strip's.
    set xvss [expr {$x + 0.6}]
    set xch [expr {$xvss + 0.18}]
    set ycap [expr {$ytap + 0.52}]
    set x [device C FMCH pfet_01v8 4 10 10 $xch $ycap [lrepeat 11 VSS] hold]
    set xright [expr {$x + 0.18}]
    set ywell [expr {$ycap + 4.5}]
    rect nwell $xvss $y0 $xright $ywell

    # substrate and well ties on VSS, one li bar
    tap p $ytap [expr {$xn - 0.2}] [expr {$xn + 0.85}] {N} VSS
    tap n $ytap $xch $x {C} VSS
    rect li [expr {$xn + 0.75}] [expr {$ytap - 0.17}] [expr {$xch + 0.05}] [expr {$ytap + 0.17}]

    # strip tracks
    track VDD [expr {$ylow + 0.2}] {S P}
    track IREF [expr {$ylow + 0.4}] {S}
    track GATE [expr {$ylow + 1.2}] {S}
    track bypass [expr {$ylow + 2.55}] {S}
    track hold [expr {$ylow - 0.6}] {S}
    track bypass [expr {$ylow - 0.6}] {P}
    track hold [expr {$ylow + 1.45}] {P N}
    track hold [expr {$ywell + 0.1}] {C}

    # VDD well over the resistor, XMSU and the small PMOS, up to the capacitor
    set ymain [expr {$ywell + 1.27}]
    rect nwell [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] $xwellres $ymain
    rect nwell $xwellres [expr {$ylow + 2.4}] [expr {$xhc - 0.18}] $ymain
    rect nwell [expr {$xhc - 0.18}] [expr {$ylow - 0.31}] $xwell $ymain

    # filter capacitor XMCF, 28 fingers of 14.29 um in two rows of 14
    # Row B has no gate contacts of its own: its gates run on in poly to
    # those of row A just below, so one GATE track serves both rows and each
    # row has a tap bar on its outer side only. Magic measures the latch-up
    # distance from the tap's contacts, which reach 15 um, so the fingers can
    # be at most about 14.4 um long.
    set w 14.29
    set xrow [expr {$x0 + 0.18}]
    set xend [expr {$xrow + 14 * 10.29 + 0.29}]
    set ybottom [expr {$ymain + 0.43}]
    set yrow [expr {$ybottom + 0.52}]
    device A FMCF_A pfet_01v8_lvt $w 10 14 $xrow $yrow [lrepeat 15 VDD] GATE
    set ygate [expr {$yrow + $w + 0.32}]
    set yrow [expr {$yrow + $w + 0.64}]
    box [um [expr {$xrow - 0.18}]] [um [expr {$yrow - 0.31}]] [um [expr {$xrow - 0.18}]] [um [expr {$yrow - 0.31}]]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt FMCF_B w $w l 10 nf 14 \
        guard 0 topc 0 botc 0 full_metal 1
    set gates {}
    foreach term $terms {
        lassign $term group net kind x
        if {$group ne "A"} continue
        if {$kind eq "strip"} {
            lappend terms [list B $net strip $x $yrow [expr {$yrow + $w}]]
        } else {
            rect poly [expr {$x - 5}] [expr {$ygate + 0.08}] [expr {$x + 5}] [expr {$yrow - 0.1}]
            lappend gates $x
        }
    }
    set ytop [expr {$yrow + $w + 0.52}]

    # taps with VDD rails, row B's strips raised to the top one
    tap n $ybottom $xrow $xend {A} VDD
    track VDD $ybottom {A}
    dac_filter_rise B T $ytop
    tap n $ytop $xrow $xend {T} VDD
    track VDD $ytop {T}

    # GATE track on row A's gate contacts
    foreach x $gates {
        square m1 $x $ygate 0.2
        square via1 $x $ygate 0.13
    }
    rect m2 [expr {[lindex $gates 0] - 0.3}] [expr {$ygate - 0.25}] \
        [expr {[lindex $gates end] + 0.3}] [expr {$ygate + 0.25}]
    lappend rails [list GATE $ygate track [lindex $gates 0]]

    set x2 [expr {$xend + 0.18}]
    set y2 [expr {$ytop + 0.43}]
    rect nwell $x0 $ymain $x2 $y2

    # columns, VDD beside GATE to shield it, the port nets down to the bottom edge
    # The VDD port column takes only the capacitor's rails, because the
    # strip's VDD track would cross IREF's on the way to it. A second column
    # over XMHC joins that track to the bottom rail.
    set columns [list IREF [expr {$x0 + 0.775}] GATE [expr {$x0 + 23.4}] \
        VDD [expr {$x0 + 24.4}] VSS [expr {$xch + 2.2}]]
    set ports {}
    foreach net {IREF GATE VDD VSS} {
        set x [dict get $columns $net]
        set low [expr {$net eq "VDD" ? $ybottom - 0.01 : $y0}]
        set bottom [dac_filter_column $net $x $low $y2]
        rect m3 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $bottom
        lappend ports $net [list [format %.3f $x] [format %.3f [expr {$y0 + 0.25}]]]
    }
    dac_filter_column VDD [expr {$xhc + 0.75}] $y0 [expr {$ybottom + 0.01}]
    column hold [expr {$xp - 0.3}]
    column bypass [expr {$xn - 0.3}]

    set bbox [lmap value [list $x0 $y0 $x2 $y2] {format %.3f $value}]
    return [dict create bbox $bbox ports $ports]
}
