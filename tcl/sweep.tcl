# Measurements on frequency sweeps, for the datasheet curves

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]
package provide rudiv::sweep 1.0

namespace eval ::sweep {
    namespace export checkSweep valueAt bandwidth
}

# Frequencies must rise and every value must be a number.
proc ::sweep::checkSweep {freqs values} {
    set count [llength $freqs]
    if {$count != [llength $values]} {
        error "sweep: $count frequencies against [llength $values] values"
    }
    if {$count < 2} {
        error "sweep needs at least 2 frequencies, got $count"
    }
    set previous 0.0
    foreach freq $freqs value $values {
        foreach number [list $freq $value] {
            measure::number $number sweep
        }
        if {$freq <= $previous} {
            error "sweep: frequencies must be positive and rise, found $freq after $previous"
        }
        set previous $freq
    }
}

# Value at one frequency, linear in log frequency between the two
# neighbouring points
proc ::sweep::valueAt {freqs values freq} {
    checkSweep $freqs $values
    if {$freq < [lindex $freqs 0] || $freq > [lindex $freqs end]} {
        error "sweep: $freq Hz lies outside [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set fHigh [lindex $freqs $index]
        if {$freq <= $fHigh} {
            set fLow [lindex $freqs $index-1]
            set low [lindex $values $index-1]
            set high [lindex $values $index]
            set fraction [expr {log($freq / $fLow) / log($fHigh / $fLow)}]
            return [expr {$low + $fraction * ($high - $low)}]
        }
    }
}

# -3 dB frequency of a magnitude against its value at the lowest frequency,
# the first fall through, interpolated in dB on log frequency. Peaking is
# the highest point above the low-frequency value, in dB.
proc ::sweep::bandwidth {freqs mags} {
    checkSweep $freqs $mags
    set decibels {}
    foreach mag $mags {
        if {$mag <= 0.0} {
            error "bandwidth: magnitude $mag is not positive"
        }
        lappend decibels [expr {20.0 * log10($mag)}]
    }
    set reference [lindex $decibels 0]
    set corner [expr {$reference - 3.0}]
    set peak [tcl::mathfunc::max {*}$decibels]
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set high [lindex $decibels $index-1]
        set low [lindex $decibels $index]
        if {$high >= $corner && $low < $corner} {
            set fraction [expr {($high - $corner) / ($high - $low)}]
            set fLow [lindex $freqs $index-1]
            set fHigh [lindex $freqs $index]
            set crossing [expr {$fLow * ($fHigh / $fLow) ** $fraction}]
            return [dict create bandwidth $crossing low [lindex $mags 0] \
                peaking [expr {$peak - $reference}]]
        }
    }
    error "bandwidth: the magnitude never falls 3 dB below its low-frequency value"
}
