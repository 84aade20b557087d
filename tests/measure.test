# Cases for tcl/measure.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc caseFile {name} {
    file join [file dirname [file normalize [info script]]] cases $name
}
set caseDir [file join [file dirname [file normalize [info script]]] cases]

# line fit

test lineFit-exact {a straight line comes back exactly} -body {
    lassign [measure::lineFit {0 1 2 3 4} {3 5 7 9 11}] gain offset
    list [near $gain 2 1e-12] [near $offset 3 1e-12]
} -result {1 1}

test lineFit-short {two points are refused} -body {
    measure::lineFit {0 1} {0 1}
} -returnCodes error -match glob -result {*at least 3*}

test lineFit-ragged {unequal lists are refused} -body {
    measure::lineFit {0 1 2} {0 1}
} -returnCodes error -match glob -result {*3 x values against 2*}

# transfer error: y = x + x^2 on -1, 0, 1 leaves residuals 1/3, -2/3, 1/3
# about the fit y = x + 2/3, against a fitted full scale of 2

test transferError-known {worst residual over fitted full scale} -body {
    set result [measure::transferError {-1 0 1} {0 0 2}]
    list [near [dict get $result error_pct] 33.3333333 1e-6] \
        [near [dict get $result offset] 0.6666667 1e-6]
} -result {1 1}

test transferError-falling {a falling transfer has the same error} -body {
    set result [measure::transferError {-1 0 1} {0 0 -2}]
    near [dict get $result error_pct] 33.3333333 1e-6
} -result 1

test transferError-line {a clean line has no error and keeps its offset} -body {
    set xs {}
    set ys {}
    for {set step 0} {$step <= 64} {incr step} {
        set in [expr {$step * 8e-6 / 64}]
        lappend xs $in
        lappend ys [expr {0.05 + 25000.0 * $in}]
    }
    set result [measure::transferError $xs $ys]
    list [near [dict get $result error_pct] 0 1e-9] \
        [near [dict get $result offset] 0.05 1e-12] \
        [near [dict get $result fullscale] 0.2 1e-12]
} -result {1 1 1}

test transferError-flat {a flat output is refused} -body {
    measure::transferError {0 1 2} {1 1 1}
} -returnCodes error -match glob -result {*does not move*}

# DAC linearity

proc idealDac {} {
    set currents {}
    for {set code 0} {$code < 64} {incr code} {
        lappend currents [expr {$code * 1e-6}]
    }
    return $currents
}

test dacLinearity-ideal {an ideal DAC has no DNL or INL} -body {
    set result [measure::dacLinearity [idealDac]]
    list [near [dict get $result dnl_lsb] 0 1e-9] [near [dict get $result inl_lsb] 0 1e-9] \
        [near [dict get $result lsb] 1e-6 1e-15]
} -result {1 1 1}

test dacLinearity-known {one code 0.3 LSB high} -body {
    set currents [lreplace [idealDac] 32 32 32.3e-6]
    set result [measure::dacLinearity $currents]
    list [near [dict get $result dnl_lsb] 0.3 1e-9] [near [dict get $result inl_lsb] 0.3 1e-9] \
        [dict get $result inl_code]
} -result {1 1 32}

test dacLinearity-worst-order1 {the larger of two errors wins, larger last} -body {
    set currents [lreplace [idealDac] 10 10 10.2e-6]
    set currents [lreplace $currents 40 40 39.6e-6]
    set result [measure::dacLinearity $currents]
    list [near [dict get $result inl_lsb] 0.4 1e-9] [dict get $result inl_code] \
        [near [dict get $result dnl_lsb] 0.4 1e-9]
} -result {1 40 1}

test dacLinearity-worst-order2 {the larger of two errors wins, larger first} -body {
    set currents [lreplace [idealDac] 10 10 9.6e-6]
    set currents [lreplace $currents 40 40 40.2e-6]
    set result [measure::dacLinearity $currents]
    list [near [dict get $result inl_lsb] 0.4 1e-9] [dict get $result inl_code] \
        [near [dict get $result dnl_lsb] 0.4 1e-9]
} -result {1 10 1}

test dacLinearity-falling {a DAC measured with the wrong sign is refused} -body {
    set currents {}
    foreach current [idealDac] {
        lappend currents [expr {-$current}]
    }
    measure::dacLinearity $currents
} -returnCodes error -match glob -result {*does not rise*}

test dacLinearity-endpoint {the endpoint line, not the nominal LSB} -body {
    set currents {}
    for {set code 0} {$code < 64} {incr code} {
        lappend currents [expr {2e-6 + $code * 0.8e-6}]
    }
    set result [measure::dacLinearity $currents]
    list [near [dict get $result inl_lsb] 0 1e-9] [near [dict get $result lsb] 0.8e-6 1e-15]
} -result {1 1}

# settling: 1 - exp(-t/tau) enters the 5 % band at tau ln 20

proc rise {tau start end step final} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $end + 1e-15} {set time [expr {$time + $step}]} {
        lappend times $time
        if {$time <= $start} {
            lappend values 0.0
        } else {
            lappend values [expr {$final * (1.0 - exp(-($time - $start) / $tau))}]
        }
    }
    return [list $times $values]
}

test settleTime-known {exponential rise settles at tau ln 20} -body {
    lassign [rise 2e-6 10e-6 100e-6 1e-8 5e-6] times values
    set result [measure::settleTime $times $values 10e-6 0.05 1e-7]
    list [dict get $result settled] [near [dict get $result settle] [expr {2e-6 * log(20)}] 2e-8]
} -result {1 1}

test settleTime-falling {a falling edge settles the same way} -body {
    lassign [rise 2e-6 10e-6 100e-6 1e-8 5e-6] times values
    set falling {}
    foreach value $values {
        lappend falling [expr {10e-6 - $value}]
    }
    set result [measure::settleTime $times $falling 10e-6 0.05 1e-7]
    near [dict get $result settle] [expr {2e-6 * log(20)}] 2e-8
} -result 1

test settleTime-late {a late excursion counts} -body {
    lassign [rise 1e-6 10e-6 100e-6 1e-7 5e-6] times values
    set index 400
    set values [lreplace $values $index $index 3e-6]
    set result [measure::settleTime $times $values 10e-6 0.05 1e-7]
    near [dict get $result settle] 30.1e-6 1e-9
} -result 1

test settleTime-stuck {a bias stuck at zero reports the whole window} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 1000} {incr step} {
        lappend times [expr {$step * 1e-7}]
        lappend values 1e-13
    }
    set result [measure::settleTime $times $values 10e-6 0.05 1e-7]
    list [dict get $result settled] [near [dict get $result settle] 90e-6 1e-12]
} -result {0 1}

test settleTime-moving {a value still ramping at the end has not settled} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 1000} {incr step} {
        lappend times [expr {$step * 1e-7}]
        lappend values [expr {max(0, $step - 500) * 1e-9}]
    }
    set result [measure::settleTime $times $values 10e-6 0.05 1e-7]
    dict get $result settled
} -result 0

test settleTime-start {a start outside the record is refused} -body {
    lassign [rise 1e-6 10e-6 100e-6 1e-6 5e-6] times values
    measure::settleTime $times $values 200e-6 0.05 1e-7
} -returnCodes error -match glob -result {*outside the record*}

# phase margin: T = A0 / ((1 + jf/100) (1 + jf/1e6)), A0 = 1e4, crosses
# where x sqrt(1 + x^2) = 1 (x = f/1 MHz = 0.786), phase -90 - 38.17 deg

proc twoPole {gain} {
    set freqs {}
    set reals {}
    set imags {}
    for {set index 0} {$index <= 400} {incr index} {
        set freq [expr {10.0 ** (1.0 + $index * 7.0 / 400)}]
        set aRe 1.0
        set aIm [expr {$freq / 100.0}]
        set bRe 1.0
        set bIm [expr {$freq / 1e6}]
        set denRe [expr {$aRe * $bRe - $aIm * $bIm}]
        set denIm [expr {$aRe * $bIm + $aIm * $bRe}]
        set den2 [expr {$denRe ** 2 + $denIm ** 2}]
        lappend freqs $freq
        lappend reals [expr {$gain * $denRe / $den2}]
        lappend imags [expr {-$gain * $denIm / $den2}]
    }
    return [list $freqs $reals $imags]
}

test phaseMargin-known {two-pole loop} -body {
    set result [measure::phaseMargin {*}[twoPole 1e4]]
    set x [expr {sqrt((sqrt(5.0) - 1.0) / 2.0)}]
    set expected [expr {90.0 - atan($x) * 180.0 / acos(-1.0) - atan(1e6 * $x / 100.0) * 180.0 / acos(-1.0) + 90.0}]
    list [near [dict get $result phase_margin] $expected 0.2] \
        [near [dict get $result unity_hz] [expr {1e6 * $x}] 2e4]
} -result {1 1}

test phaseMargin-sign {an inverted loop gain is refused} -body {
    measure::phaseMargin {*}[twoPole -1e4]
} -returnCodes error -match glob -result {*sign is wrong*}

test phaseMargin-nocross {a loop gain that never reaches 1 is refused} -body {
    lassign [twoPole 1e4] freqs reals imags
    measure::phaseMargin [lrange $freqs 0 100] [lrange $reals 0 100] [lrange $imags 0 100]
} -returnCodes error -match glob -result {*never falls*}

# spread

test spreadPct-known {spread over the mean} -body {
    list [near [measure::spreadPct {0.1 0.2 0.3}] 100 1e-9] \
        [near [measure::spreadPct {0.3 0.1 0.2}] 100 1e-9] \
        [near [measure::spreadPct {0.2 0.2 0.25 0.15}] 50 1e-9]
} -result {1 1 1}

test spreadPct-single {one value is refused} -body {
    measure::spreadPct {0.1}
} -returnCodes error -match glob -result {*at least 2*}

# tables

test readTable-good {named columns} -body {
    set table [measure::readTable [file join $caseDir transfer_good.txt]]
    list [llength [measure::column $table in]] [lindex [measure::column $table out] 2]
} -result {5 0.1}

test readTable-missing {a missing file fails} -body {
    measure::readTable [file join $caseDir no_such_file.txt]
} -returnCodes error -match glob -result {no data file*}

test readTable-garbled {a garbled number fails} -body {
    measure::readTable [file join $caseDir transfer_garbled.txt]
} -returnCodes error -match glob -result {*is not a number*}

test readTable-nan {a nan fails} -body {
    measure::readTable [file join $caseDir transfer_nan.txt]
} -returnCodes error -match glob -result {*is not a number*}

test readTable-ragged {a short row fails} -body {
    measure::readTable [file join $caseDir transfer_ragged.txt]
} -returnCodes error -match glob -result {*fields, expected*}

test readTable-headerless {data with no header fails} -body {
    measure::readTable [file join $caseDir transfer_headerless.txt]
} -returnCodes error -match glob -result {*no header*}

test readTable-empty {an empty file fails} -body {
    measure::readTable [file join $caseDir empty.txt]
} -returnCodes error -match glob -result {*no data rows*}

test column-missing {an absent column fails} -body {
    measure::column [measure::readTable [file join $caseDir transfer_good.txt]] current
} -returnCodes error -match glob -result {no column 'current'*}
