# Overrange bench: recovery of the core after IN falls from twice full scale
# to ID/2 at code 8, run by signoff as the overrange bench
#   tclsh tcl/overrange.tcl
#
# Prints the time from the fall until every core device that works in
# saturation is back there (Vds at least Vdsat in every finger), until
# HOLD is within 2 mV and OUT within 1 % of their final values, and the
# code-8 pole from an ac run at the end point. M1 and M2 (the triode pair),
# M14 (triode by design) and the start-up devices XMSR and XMSU are left out.

source [file join [file dirname [file normalize [info script]]] deck.tcl]
source [file join [file dirname [file normalize [info script]]] devices.tcl]

namespace eval ::overrange {
    variable core xdut.xwired.xcore
    variable after 5e-6
}

proc ::overrange::control {fingers schematic} {
    variable core
    variable after
    set saves {}
    set margins {}
    set names {}
    foreach {name vectors expression} [devices::margins $schematic rudiv_core $fingers $core $devices::unsaturated] {
        lappend saves {*}$vectors
        lappend margins "let $name = $expression"
        lappend names $name
    }
    set lines [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(out) v(xdut.hold) [join $saves { }]" \
        "let stop = fall + $after" \
        "tran 10n \$&stop" \
        {*}$margins \
        "let hold = v(xdut.hold)" \
        "wrdata overrange.txt v(out) hold [join $names { }]" \
        "ac dec 40 1k 1g" \
        "meas ac gain_low find vdb(out) at=1k" \
        "let corner = gain_low - 3" \
        "meas ac bw when vdb(out)=\$&corner fall=1" \
        "echo \"pole_hz = \$&bw\"" \
        .endc .end]
    return [join $lines \n]
}

# Last time a condition held, counted from the fall, or 0 if it never did
# after the fall
proc ::overrange::lastTime {times flags fall} {
    set last $fall
    foreach time $times flag $flags {
        if {$time > $fall && $flag} {
            set last $time
        }
    }
    return [expr {$last - $fall}]
}

proc ::overrange::main {} {
    set folder [deck::setting SIGNOFF_DIR]
    set schematic [deck::readFile [file join $deck::root cells rudiv_core.spice]]
    set fingers [devices::fingers $schematic [deck::readFile [deck::setting SIGNOFF_NETLIST]] rudiv_core]
    file delete [file join $folder overrange.txt]
    set log [deck::run $folder overrange "[deck::compose benches/overrange.sp]\n[control $fingers $schematic]"]
    set pole [lindex [measure::printedValues $log {pole_hz}] 0]

    set fall 0.5e-6
    set table [measure::readTable [file join $folder overrange.txt]]
    set times [measure::column $table time]
    set outs [measure::column $table v(out)]
    set holds [measure::column $table hold]
    set outFinal [lindex $outs end]
    set holdFinal [lindex $holds end]

    # worst margin at each time, and the device that sets it
    set worst {}
    set culprit {}
    foreach pair [measure::leastMargins $table] {
        lassign $pair margin name
        lappend worst $margin
        lappend culprit $name
    }

    set saturation [lastTime $times [lmap margin $worst {expr {$margin < 0.0}}] $fall]
    set settle [lastTime $times [lmap out $outs {expr {abs($out - $outFinal) > 0.01 * abs($outFinal)}}] $fall]
    set holdSettle [lastTime $times [lmap hold $holds {expr {abs($hold - $holdFinal) > 2e-3}}] $fall]
    set limit [expr {0.2e-6 + 5.5 / (2.0 * acos(-1.0) * $pole)}]

    # the device that left saturation last, and the least margin during overload
    set overload Inf
    set overloadDevice {}
    foreach time $times margin $worst name $culprit {
        if {$time <= $fall && $margin < $overload} {
            set overload $margin
            set overloadDevice $name
        }
    }
    puts [format "saturation_us = %.6g" [expr {1e6 * $saturation}]]
    puts [format "settle_us = %.6g" [expr {1e6 * $settle}]]
    puts [format "settle_limit_us = %.6g" [expr {1e6 * $limit}]]
    puts [format "settle_ratio = %.6g" [expr {$settle / $limit}]]
    puts [format "hold_settle_us = %.6g" [expr {1e6 * $holdSettle}]]
    puts [format "pole_mhz = %.6g" [expr {1e-6 * $pole}]]
    puts [format "overload_margin_mv = %.6g" [expr {1e3 * $overload}]]
    puts [format "final_margin_mv = %.6g" [expr {1e3 * [lindex $worst end]}]]
    puts [format "out_final_v = %.6g" $outFinal]
    puts stderr "least margin in overload: $overloadDevice, at the end: [lindex $culprit end]"
}

if {[catch {::overrange::main} message]} {
    puts stderr "overrange: $message"
    exit 1
}
