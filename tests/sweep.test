# Cases for tcl/sweep.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl sweep.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# 40 points a decade from 1 kHz to 100 MHz, as the response curve sweeps
proc decades {} {
    set freqs {}
    for {set index 0} {$index <= 200} {incr index} {
        lappend freqs [expr {1e3 * 10.0 ** ($index / 40.0)}]
    }
    return $freqs
}

# |H| of a pole at corner, times gain
proc onePole {freqs corner gain} {
    set mags {}
    foreach freq $freqs {
        lappend mags [expr {$gain / sqrt(1.0 + ($freq / $corner) ** 2)}]
    }
    return $mags
}

# |H| of two poles at corner with quality factor q
proc twoPoles {freqs corner q} {
    set mags {}
    foreach freq $freqs {
        set x [expr {$freq / $corner}]
        lappend mags [expr {1.0 / sqrt((1.0 - $x ** 2) ** 2 + ($x / $q) ** 2)}]
    }
    return $mags
}

# value at a frequency

test valueAt-log {linear in log frequency between points} -body {
    list [near [sweep::valueAt {1e3 1e4 1e5} {0 10 20} [expr {1e3 * sqrt(10.0)}]] 5 1e-9] \
        [near [sweep::valueAt {1e3 1e4 1e5} {0 10 20} 1e4] 10 1e-12] \
        [near [sweep::valueAt {1e3 1e4 1e5} {0 10 20} 1e5] 20 1e-12] \
        [near [sweep::valueAt {1e3 1e4 1e5} {0 10 20} 1e3] 0 1e-12]
} -result {1 1 1 1}

test valueAt-outside {a frequency outside the sweep is refused} -body {
    sweep::valueAt {1e3 1e4 1e5} {0 10 20} 2e5
} -returnCodes error -match glob -result {*outside*}

test valueAt-garbled {a garbled value fails} -body {
    sweep::valueAt {1e3 1e4 1e5} {0 1O 20} 2e3
} -returnCodes error -match glob -result {*'1O' is not a number*}

test valueAt-nan {a nan fails} -body {
    sweep::valueAt {1e3 1e4 1e5} {0 nan 20} 2e3
} -returnCodes error -match glob -result {*'nan' is not a number*}

test valueAt-order {frequencies that do not rise are refused} -body {
    sweep::valueAt {1e3 1e5 1e4} {0 10 20} 2e3
} -returnCodes error -match glob -result {*must be positive and rise*}

test valueAt-ragged {unequal lists are refused} -body {
    sweep::valueAt {1e3 1e4 1e5} {0 10} 2e3
} -returnCodes error -match glob -result {*3 frequencies against 2*}

# bandwidth: one pole at 1 MHz falls 3 dB at 1 MHz sqrt(10^0.3 - 1)

test bandwidth-pole {one pole, transresistance kept} -body {
    set result [sweep::bandwidth [decades] [onePole [decades] 1e6 25.0]]
    list [near [dict get $result bandwidth] [expr {1e6 * sqrt(10.0 ** 0.3 - 1.0)}] 2e3] \
        [near [dict get $result low] 25.0 1e-4] \
        [near [dict get $result peaking] 0 1e-9]
} -result {1 1 1}

test bandwidth-peaking {two poles at Q = 1 peak by 1.25 dB} -body {
    set result [sweep::bandwidth [decades] [twoPoles [decades] 1e6 1.0]]
    set peak [expr {20.0 * log10(1.0 / sqrt(0.75))}]
    set x [expr {sqrt((1.0 + sqrt(1.0 + 4.0 * (10.0 ** 0.3 - 1.0))) / 2.0)}]
    list [near [dict get $result peaking] $peak 0.02] \
        [near [dict get $result bandwidth] [expr {1e6 * $x}] 1e4]
} -result {1 1}

test bandwidth-flat {a magnitude that never falls 3 dB is refused} -body {
    sweep::bandwidth [decades] [onePole [decades] 1e9 1.0]
} -returnCodes error -match glob -result {*never falls 3 dB*}

test bandwidth-garbled {a garbled magnitude fails} -body {
    set mags [lreplace [onePole [decades] 1e6 1.0] 50 50 "0.9x"]
    sweep::bandwidth [decades] $mags
} -returnCodes error -match glob -result {*'0.9x' is not a number*}

test bandwidth-negative {a magnitude below zero is refused} -body {
    set mags [lreplace [onePole [decades] 1e6 1.0] 10 10 -0.5]
    sweep::bandwidth [decades] $mags
} -returnCodes error -match glob -result {*not positive*}
