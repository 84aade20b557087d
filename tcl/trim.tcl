# Offset trim of one mismatch sample, run by signoff as the trim bench
#   tclsh tcl/trim.tcl

source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval ::trim {
    variable pipe {}
    variable log {}
    variable supply 0.0
    variable fallbacks 0
}

# the bench deck behind the header and cells
proc ::trim::writeDeck {folder} {
    set path [file join $folder trim_run.sp]
    set channel [open $path w]
    puts $channel [deck::compose benches/trim.sp]
    close $channel
    return $path
}

# Send commands and read up to a marker echoed after them. ngspice in pipe
# mode prints the prompt and the command, which the value parser skips.
proc ::trim::send {commands} {
    variable pipe
    variable log
    variable fallbacks
    foreach command $commands {
        puts $pipe $command
    }
    puts $pipe "echo @@trim-done"
    flush $pipe
    set text {}
    while {1} {
        if {[gets $pipe line] < 0} {
            error "ngspice ended early: [lindex [split [string trim $text] \n] end]"
        }
        puts $log $line
        if {[string trim $line] eq "@@trim-done"} {
            break
        }
        if {[regexp {^ngspice \d+ ->} $line]} {
            continue
        }
        if {[string match -nocase "*transient op finished*" $line]} {
            incr fallbacks
        }
        append text $line \n
    }
    return $text
}

# One operating point at a code and a signed trim, IN = ID/2. Vectors of
# the last op are destroyed first, so a failed op cannot hand back old values.
proc ::trim::point {code trim} {
    variable supply
    set commands {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {(($code >> $bit) & 1) * $supply}]
        lappend commands "alter vd$bit dc = $level"
    }
    set magnitude [expr {abs($trim)}]
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {(($magnitude >> $bit) & 1) * $supply}]
        lappend commands "alter vt$bit dc = $level"
    }
    lappend commands "alter vt5 dc = [expr {$trim < 0 ? $supply : 0.0}]"
    lappend commands "alter iin dc = [expr {$code * 0.5e-6}]"
    lappend commands "destroy all" "op" "print v(out) v(vreg) i(vvdd)"
    return [measure::printedValues [send $commands] {v(out) v(vreg) i(vvdd)}]
}

# OUT at code 8 less OUT at code 63, the error that the trim nulls
proc ::trim::codeError {trim} {
    set low [lindex [point 8 $trim] 0]
    set high [lindex [point 63 $trim] 0]
    return [expr {$low - $high}]
}

proc ::trim::main {} {
    variable pipe
    variable log
    variable supply
    variable fallbacks
    set folder [deck::setting SIGNOFF_DIR]
    set supply [deck::setting SIGNOFF_VDD]
    set deck [writeDeck $folder]
    set log [open [file join $folder trim_ngspice.log] w]
    cd $folder
    set pipe [open |[list ngspice -p $deck 2>@1] r+]
    fconfigure $pipe -buffering line
    set errors [measure::simulatorErrors [send {}]]
    if {[llength $errors] > 0} {
        error "ngspice could not load the deck: [lindex $errors 0]"
    }

    set search [measure::trimSearch ::trim::codeError]
    set trim [dict get $search code]
    set outputs {}
    foreach code {8 16 32 63} {
        lassign [point $code $trim] out vreg supplyCurrent
        lappend outputs $out
        if {$code == 32} {
            set bias [list $vreg $supplyCurrent]
        }
    }
    puts $pipe quit
    flush $pipe
    catch {close $pipe}
    close $log

    puts [format "trim_code = %d" $trim]
    puts [format "division_pct = %.6g" [measure::spreadPct $outputs]]
    puts [format "residual_mv = %.6g" [expr {1e3 * [dict get $search residual]}]]
    puts [format "trim_crossed = %d" [dict get $search crossed]]
    puts [format "vreg_v = %.6g" [lindex $bias 0]]
    puts [format "idd_ua = %.6g" [expr {-1e6 * [lindex $bias 1]}]]
    puts [format "transient_ops = %d" $fallbacks]
}

if {[catch {::trim::main} message]} {
    puts stderr "trim: $message"
    exit 1
}
