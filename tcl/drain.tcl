# Drain-matching bench: the core's error current over IN = 0 to ID at codes
# 8 and 63, run by signoff as the drain bench
#   tclsh tcl/drain.tcl
#
# The error is I6 - I5 + g1 (V(D1) - V(OUT)): what the mirror and the
# follower offset add to IN + IKA. Currents come from the fingers of M5, M6
# and M1 (and M4 and M1 for the same sum by the other path), found by their
# nets in the netlist that signoff simulates. The same sweep gives the least
# |Vds| - |Vdsat| over the fingers of the saturated devices that are not
# diode-connected, and stderr names the finger that sets it.

source [file join [file dirname [file normalize [info script]]] deck.tcl]
source [file join [file dirname [file normalize [info script]]] devices.tcl]

namespace eval ::drain {
    variable codes {8 63}
    variable core xdut.xwired.xcore
}

# Sum of one quantity over a device's fingers, as an ngspice expression
proc ::drain::sum {fingers model device parameter} {
    variable core
    set terms {}
    foreach finger [dict get $fingers $device] {
        lappend terms "abs([devices::vector $core $finger $model $parameter])"
    }
    return [join $terms " + "]
}

proc ::drain::control {fingers models margins} {
    variable core
    variable codes
    set saves {}
    set sums {}
    set names {}
    foreach {name vectors expression} $margins {
        lappend saves {*}$vectors
        lappend sums "let $name = $expression"
        lappend names $name
    }
    foreach {name device parameter} {i1 xm1 id i2 xm2 id i4 xm4 id i5 xm5 id i6 xm6 id
            g1 xm1 gds g6 xm6 gds} {
        set model [dict get $models $device]
        foreach finger [dict get $fingers $device] {
            lappend saves [devices::vector $core $finger $model $parameter]
        }
        lappend sums "let $name = [sum $fingers $model $device $parameter]"
    }
    # reset drops the save list, so it is given after each reset
    set lines [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "foreach c [join $codes { }]" \
        "  alterparam code = \$c" \
        "  reset" \
        "  save v(out) v($core.d1) v($core.p5) v($core.p6) v(xdut.hold) v($core.vbp) [join $saves { }]" \
        "  option klu" \
        "  tran \$&in_hold \$&in_stop" \
        "  linearize"]
    foreach line $sums {
        lappend lines "  $line"
    }
    lappend lines \
        "  let in = \$c*1e-6*time/in_stop" \
        "  let follower = v($core.d1) - v(out)" \
        "  let hold_vbp = v(xdut.hold) - v($core.vbp)" \
        "  let drains = v($core.p6) - v($core.p5)" \
        "  setscale in" \
        "  wrdata drain_{\$c}.txt i1 i2 i4 i5 i6 g1 g6 follower hold_vbp drains [join $names { }]" \
        "  destroy all" \
        "end" .endc .end
    return [join $lines \n]
}

proc ::drain::main {} {
    variable codes
    variable core
    set folder [deck::setting SIGNOFF_DIR]
    set schematic [deck::readFile [file join $deck::root cells rudiv_core.spice]]
    set fingers [devices::fingers $schematic [deck::readFile [deck::setting SIGNOFF_NETLIST]] rudiv_core]
    foreach device {xm1 xm2 xm4 xm5 xm6} {
        dict set models $device [devices::model $schematic rudiv_core $device]
    }
    set skip [concat $devices::unsaturated [devices::diodes $schematic rudiv_core]]
    set margins [devices::margins $schematic rudiv_core $fingers $core $skip]
    foreach code $codes {
        file delete [file join $folder drain_$code.txt]
    }
    deck::run $folder drain "[deck::compose benches/drain.sp]\n[control $fingers $models $margins]"

    set worst {}
    set least {}
    set zero {}
    set tables {}
    foreach code $codes {
        set table [measure::readTable [file join $folder drain_$code.txt]]
        dict set tables $code $table
        set mirror 0.0
        set error 0.0
        set total 0.0
        set low Inf
        set high -Inf
        foreach i1 [measure::column $table i1] i4 [measure::column $table i4] \
                i5 [measure::column $table i5] i6 [measure::column $table i6] \
                g1 [measure::column $table g1] follower [measure::column $table follower] \
                holdVbp [measure::column $table hold_vbp] {
            set here [expr {$i6 - $i5 + $g1 * $follower}]
            set mirror [expr {abs($i6 - $i5) > abs($mirror) ? $i6 - $i5 : $mirror}]
            set error [expr {abs($here) > abs($error) ? $here : $error}]
            set other [expr {$i4 - $i1 + $g1 * $follower}]
            set total [expr {abs($other) > abs($total) ? $other : $total}]
            set low [expr {min($low, $holdVbp)}]
            set high [expr {max($high, $holdVbp)}]
        }
        puts [format "error_%d_na = %.6g" $code [expr {1e9 * $error}]]
        puts [format "mirror_%d_na = %.6g" $code [expr {1e9 * $mirror}]]
        puts [format "follower_path_%d_na = %.6g" $code [expr {1e9 * $total}]]
        puts [format "hold_vbp_low_%d_mv = %.6g" $code [expr {1e3 * $low}]]
        puts [format "hold_vbp_high_%d_mv = %.6g" $code [expr {1e3 * $high}]]
        set holds [measure::column $table hold_vbp]
        dict set zero $code [lindex $holds 0]
        puts [format "hold_vbp_zero_%d_mv = %.6g" $code [expr {1e3 * [lindex $holds 0]}]]
        puts [format "hold_vbp_full_%d_mv = %.6g" $code [expr {1e3 * [lindex $holds end]}]]
        lappend worst [expr {abs($error)}]

        # least saturation margin over the sweep, and where
        lassign [measure::leastMargin $table in] value name in
        puts [format "margin_%d_mv = %.6g" $code [expr {1e3 * $value}]]
        puts stderr [format "drain: code %d, least margin %.1f mV in %s at IN = %.3g uA" \
            $code [expr {1e3 * $value}] [string range $name 7 end] [expr {1e6 * $in}]]
        lappend least $value
    }
    puts [format "error_na = %.6g" [expr {1e9 * [tcl::mathfunc::max {*}$worst]}]]
    puts [format "margin_mv = %.6g" [expr {1e3 * [tcl::mathfunc::min {*}$least]}]]

    # The loop's range over mismatch is judged at IN = 0 and code 8, where
    # HOLD spreads most from sample to sample.
    puts [format "hold_vbp_mv = %.6g" [expr {1e3 * [dict get $zero 8]}]]

    # terms of the error at IN = 0 and code 8, where the keep-alive is smallest
    set table [dict get $tables 8]
    set terms [measure::keepAlive $table]
    set drains [lindex [measure::column $table drains] 0]
    puts [format "keepalive_ua = %.6g" [expr {1e6 * [dict get $terms keepalive]}]]
    puts [format "zero_mirror_na = %.6g" [expr {1e9 * [dict get $terms mirror]}]]
    puts [format "zero_drains_mv = %.6g" [expr {1e3 * $drains}]]
    puts [format "zero_drains_na = %.6g" \
        [expr {1e9 * [lindex [measure::column $table g6] 0] * $drains}]]
    puts [format "zero_follower_na = %.6g" [expr {1e9 * [dict get $terms follower]}]]
    puts [format "zero_follower_mv = %.6g" \
        [expr {1e3 * [lindex [measure::column $table follower] 0]}]]
    puts [format "zero_error_na = %.6g" [expr {1e9 * [dict get $terms error]}]]
    puts [format "keepalive_error_pct = %.6g" [expr {100 * [dict get $terms share]}]]
}

if {[catch {::drain::main} message]} {
    puts stderr "drain: $message"
    exit 1
}
