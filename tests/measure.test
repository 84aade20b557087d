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

# numbers: the one reader behind tables, printed values and the trim search

test number-good {plain and exponent forms come back as doubles} -body {
    list [measure::number 0.25 v] [measure::number -1.5e-06 v] [measure::number 3 v]
} -result {0.25 -1.5e-6 3.0}

test number-nan {nan is refused, in any case} -body {
    list [catch {measure::number nan v}] [catch {measure::number NaN v}] [catch {measure::number -nan v}]
} -result {1 1 1}

test number-inf {inf is refused, either sign and any spelling} -body {
    list [catch {measure::number inf v}] [catch {measure::number -Inf v}] \
        [catch {measure::number Infinity v}] [catch {measure::number 1e999 v}]
} -result {1 1 1 1}

test number-garbled {a garbled number names what it was} -body {
    measure::number 1.2.3 {v(out)}
} -returnCodes error -result {v(out): '1.2.3' is not a number}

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

test readTable-inf {an inf fails} -body {
    measure::readTable [file join $caseDir transfer_inf.txt]
} -returnCodes error -match glob -result {*'inf' is not a number*}

test readTable-comment {a first line starting with # is a comment} -body {
    set table [measure::readTable [file join $caseDir startup_step.txt]]
    list [dict keys $table] [llength [measure::column $table time]]
} -result {{time ib out} 1001}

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

# trim search: the error is a line through a chosen zero, so the code found
# is the nearest whole code, on either side of zero and for either slope

proc trimLine {slope zero code} {
    expr {$slope * ($code - $zero)}
}

proc trimCounted {slope zero code} {
    incr ::trimCalls
    trimLine $slope $zero $code
}

test trimSearch-positive {a zero at +7.3 on a falling error gives +7} -body {
    set result [measure::trimSearch [list trimLine -2e-3 7.3]]
    list [dict get $result code] [dict get $result crossed] \
        [near [dict get $result residual] 0.6e-3 1e-12]
} -result {7 1 1}

test trimSearch-negative {a zero at -12.6 on a falling error gives -13} -body {
    set result [measure::trimSearch [list trimLine -2e-3 -12.6]]
    list [dict get $result code] [near [dict get $result residual] 0.8e-3 1e-12]
} -result {-13 1}

test trimSearch-rising {a rising error is searched the same way} -body {
    list [dict get [measure::trimSearch [list trimLine 1e-3 7.6]] code] \
        [dict get [measure::trimSearch [list trimLine 1e-3 -12.4]] code] \
        [dict get [measure::trimSearch [list trimLine 1e-3 0.2]] code] \
        [dict get [measure::trimSearch [list trimLine 1e-3 -0.2]] code]
} -result {8 -12 0 0}

test trimSearch-ends {zeros near both ends of the range} -body {
    list [dict get [measure::trimSearch [list trimLine -1e-3 30.8]] code] \
        [dict get [measure::trimSearch [list trimLine -1e-3 -30.8]] code] \
        [dict get [measure::trimSearch [list trimLine -1e-3 31]] code]
} -result {31 -31 31}

test trimSearch-every {every code from -31 to +31 is found} -body {
    set wrong {}
    for {set zero -31} {$zero <= 31} {incr zero} {
        set found [dict get [measure::trimSearch [list trimLine -1e-3 [expr {$zero + 0.1}]]] code]
        if {$found != $zero} {
            lappend wrong "$zero:$found"
        }
    }
    set wrong
} -result {}

test trimSearch-cost {at most nine simulations} -body {
    set ::trimCalls 0
    set result [measure::trimSearch [list trimCounted -1e-3 -21.3]]
    list [dict get $result code] [expr {$::trimCalls <= 9}] \
        [expr {[dict get $result evaluations] == $::trimCalls}]
} -result {-21 1 1}

test trimSearch-never {an error that never crosses zero stops at the nearer end} -body {
    set rising [measure::trimSearch [list trimLine 1e-3 -50]]
    set falling [measure::trimSearch [list trimLine -1e-3 50]]
    list [dict get $rising code] [dict get $rising crossed] \
        [dict get $falling code] [dict get $falling crossed]
} -result {-31 0 31 0}

test trimSearch-garbled {an error that is not a number fails} -body {
    measure::trimSearch [list apply {{code} {return 1.2.3}}]
} -returnCodes error -match glob -result {*'1.2.3' is not a number*}

test trimSearch-nan {an error of nan fails} -body {
    measure::trimSearch [list apply {{code} {return nan}}]
} -returnCodes error -match glob -result {*not a number*}

# printed values

set printedGood {ngspice 4 -> print v(out) i(vvdd)
v(out) = 1.5225755225e-01
i(vvdd) = -4.639556682e-04
@@done}

test printedValues-good {values come back in the order asked} -body {
    measure::printedValues $printedGood {i(vvdd) v(out)}
} -result {-0.0004639556682 0.15225755225}

test printedValues-missing {a value that was not printed fails} -body {
    measure::printedValues $printedGood {v(out) v(vreg)}
} -returnCodes error -match glob -result {*no value of v(vreg)*}

test printedValues-garbled {a garbled number fails} -body {
    measure::printedValues "v(out) = 1.52257e-0x\n" {v(out)}
} -returnCodes error -match glob -result {*is not a number*}

test printedValues-nan {a nan fails} -body {
    measure::printedValues "v(out) = nan\n" {v(out)}
} -returnCodes error -match glob -result {*is not a number*}

test printedValues-inf {an inf fails} -body {
    measure::printedValues "v(out) = -inf\n" {v(out)}
} -returnCodes error -match glob -result {*is not a number*}

test printedValues-error {a simulator error fails even beside a value} -body {
    measure::printedValues "Error: no convergence in op\nv(out) = 1.5e-01\n" {v(out)}
} -returnCodes error -match glob -result {simulator: Error: no convergence*}

test printedValues-stale {a vector that the op did not make fails} -body {
    measure::printedValues "Warning from checkvalid: vector out is not available or has zero length.\n" {v(out)}
} -returnCodes error -match glob -result {simulator:*not available*}

test printedValues-empty {no output at all fails} -body {
    measure::printedValues "" {v(out)}
} -returnCodes error -match glob -result {*no value of v(out)*}

# slope through zero

test slopeThroughZero-exact {a line through the origin comes back exactly} -body {
    near [measure::slopeThroughZero {8 32 63} {8e-6 32e-6 63e-6}] 1e-6 1e-18
} -result 1

test slopeThroughZero-weighted {the larger codes weigh more} -body {
    # 1 x 1 + 2 x 4 over 1 + 4
    near [measure::slopeThroughZero {1 2} {1 4}] 1.8 1e-12
} -result 1

test slopeThroughZero-zero {an all-zero input is refused} -body {
    measure::slopeThroughZero {0 0} {1 2}
} -returnCodes error -match glob -result {*every x value is zero*}

# square-law pair: K7 = 400 uA/V^2 and V - VT7 = 0.3 V give a standing current
# of 18 uA and a slope of 1 / (2 x 400u x 0.3) = 4166.7 V/A

test pairLaw-known {K7 and VT7 come back from an ideal pair} -body {
    set slope [expr {1.0 / (2.0 * 400e-6 * 0.3)}]
    set law [measure::pairLaw 18e-6 [expr {32e-6 * $slope}] [expr {-32e-6 * $slope}] 32e-6 1.5]
    list [near [dict get $law k7] 400e-6 1e-12] [near [dict get $law vt7] 0.45 1e-12]
} -result {1 1}

test pairLaw-swapped {a pair whose node falls with the current is refused} -body {
    measure::pairLaw 18e-6 -0.1 0.1 32e-6 1.5
} -returnCodes error -match glob -result {*falls as the current rises*}

test pairLaw-dead {a pair with no standing current is refused} -body {
    measure::pairLaw 0 0.1 -0.1 32e-6 1.5
} -returnCodes error -match glob -result {*must be positive*}

# model error against the transistors' OUT at IN = ID

test modelError-known {largest gap over the end value} -body {
    near [measure::modelError {0 1 2} {0.05 0.15 0.25} {0 1 2} {0.05 0.16 0.245}] 4.0 1e-9
} -result 1

test modelError-order {the worst gap is found wherever it lies} -body {
    list [near [measure::modelError {0 1 2} {0.05 0.15 0.25} {0 1 2} {0.055 0.15 0.25}] 2.0 1e-9] \
        [near [measure::modelError {0 1 2} {0.05 0.15 0.25} {0 1 2} {0.05 0.15 0.245}] 2.0 1e-9]
} -result {1 1}

test modelError-steps {sweeps that step IN differently are refused} -body {
    measure::modelError {0 1 2} {0.05 0.15 0.25} {0 1.5 2} {0.05 0.15 0.25}
} -returnCodes error -match glob -result {*step IN differently*}

test modelError-short {a model sweep with fewer points is refused} -body {
    measure::modelError {0 1 2} {0.05 0.15 0.25} {0 1} {0.05 0.15}
} -returnCodes error -match glob -result {*3 transistor points against 2*}

# least saturation margin, by row and over a table

test leastMargins-known {the least margin of each row and its column} -body {
    measure::leastMargins [dict create time {0 1 2} margin_a {0.1 0.05 0.2} margin_b {0.08 0.06 -0.01}]
} -result {{0.08 margin_b} {0.05 margin_a} {-0.01 margin_b}}

test leastMargins-order {the same least whichever column comes first} -body {
    measure::leastMargins [dict create margin_b {0.08 0.06 -0.01} margin_a {0.1 0.05 0.2} time {0 1 2}]
} -result {{0.08 margin_b} {0.05 margin_a} {-0.01 margin_b}}

test leastMargins-none {a table without margin columns is refused} -body {
    measure::leastMargins [dict create time {0 1} out {0.1 0.2}]
} -returnCodes error -match glob -result {*no margin columns*}

test leastMargins-ragged {a short margin column is refused} -body {
    measure::leastMargins [dict create margin_a {0.1 0.05} margin_b {0.08}]
} -returnCodes error -match glob -result {*margin_b has 1 rows, expected 2*}

test leastMargins-garbled {a value that is not a number is refused} -body {
    measure::leastMargins [dict create margin_a {0.1 0.05} margin_b {0.08 nan}]
} -returnCodes error -match glob -result {*margin_b row 2*not a number*}

test leastMargin-known {least over the table, with its column and IN} -body {
    measure::leastMargin [dict create in {0 4e-6 8e-6} margin_a {0.1 0.05 0.2} margin_b {0.08 0.06 0.03}] in
} -result {0.03 margin_b 8e-6}

test leastMargin-early {a least in the first row is found as well} -body {
    measure::leastMargin [dict create in {0 4e-6 8e-6} margin_a {0.02 0.05 0.2} margin_b {0.08 0.06 0.03}] in
} -result {0.02 margin_a 0}

test leastMargin-negative {a device out of saturation gives a negative least} -body {
    measure::leastMargin [dict create in {0 1} margin_a {0.05 -0.04} margin_b {-0.02 0.06}] in
} -result {-0.04 margin_a 1}

test leastMargin-no-scale {a missing scale column is refused} -body {
    measure::leastMargin [dict create margin_a {0.1 0.05}] in
} -returnCodes error -match glob -result {*no column 'in'*}

test leastMargin-short-scale {a scale column of another length is refused} -body {
    measure::leastMargin [dict create in {0} margin_a {0.1 0.05}] in
} -returnCodes error -match glob -result {*column in has 1 rows, expected 2*}

test leastMargin-file {margins read from a drain table} -body {
    measure::leastMargin [measure::readTable [caseFile drain_margins.txt]] in
} -result {0.0256 margin_xm23_x34 0.0}

# keep-alive at IN = 0

proc keepTable {args} {
    set table [dict create in {0 1e-6} i2 {10e-6 20e-6} i4 {6e-6 15e-6} \
        i5 {20e-6 40e-6} i6 {20.5e-6 40e-6} g1 {0.6e-3 0.5e-3} follower {-1e-3 0}]
    dict for {name values} $args {
        dict set table $name $values
    }
    return $table
}

test keepAlive-known {terms and share read from the first row} -body {
    set terms [measure::keepAlive [keepTable]]
    list [near [dict get $terms keepalive] 4e-6 1e-15] [near [dict get $terms mirror] 0.5e-6 1e-15] \
        [near [dict get $terms follower] -0.6e-6 1e-15] [near [dict get $terms error] -0.1e-6 1e-15] \
        [near [dict get $terms share] -0.025 1e-12]
} -result {1 1 1 1 1}

test keepAlive-mirror-sign {M5 above M6 turns the mirror term negative} -body {
    set terms [measure::keepAlive [keepTable i5 {20.5e-6 40e-6} i6 {20e-6 40e-6}]]
    list [near [dict get $terms mirror] -0.5e-6 1e-15] [near [dict get $terms share] -0.275 1e-12]
} -result {1 1}

test keepAlive-none {no current left for the keep-alive is refused} -body {
    measure::keepAlive [keepTable i4 {10e-6 15e-6}]
} -returnCodes error -match glob -result {*no keep-alive at IN = 0*}

test keepAlive-missing {a missing column is refused} -body {
    measure::keepAlive [dict remove [keepTable] follower]
} -returnCodes error -match glob -result {*no column 'follower'*}

test keepAlive-garbled {a value that is not a number is refused} -body {
    measure::keepAlive [keepTable g1 {nan 0.5e-3}]
} -returnCodes error -match glob -result {*g1 at IN = 0*not a number*}

# excursion beyond the band between the values before and after a step at
# 1 us, on a 10 ns grid to 10 us; bumps are 50 ns wide at 1.1 us and 1.3 us

proc stepRecord {before final first second} {
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        set time [expr {$index * 1e-8}]
        lappend times $time
        if {$time <= 1e-6 + 1e-12} {
            lappend values $before
        } elseif {$time >= 1.1e-6 - 1e-12 && $time < 1.15e-6 - 1e-12} {
            lappend values [expr {$final + $first}]
        } elseif {$time >= 1.3e-6 - 1e-12 && $time < 1.35e-6 - 1e-12} {
            lappend values [expr {$final + $second}]
        } else {
            lappend values $final
        }
    }
    return [list $times $values]
}

test excursion-rising {an overshoot above a rising step} -body {
    lassign [stepRecord 1.0 2.0 0.3 0.0] times values
    set result [measure::excursion $times $values 1e-6 0.01]
    list [near [dict get $result excursion] 0.3 1e-12] [near [dict get $result at] 0.1e-6 1e-12] \
        [dict get $result before] [dict get $result final]
} -result {1 1 1.0 2.0}

test excursion-falling {an undershoot below a falling step} -body {
    lassign [stepRecord 2.0 1.0 -0.4 0.0] times values
    near [dict get [measure::excursion $times $values 1e-6 0.01] excursion] 0.4 1e-12
} -result 1

test excursion-inside {a move inside the band is no excursion} -body {
    lassign [stepRecord 1.0 2.0 -0.5 0.0] times values
    dict get [measure::excursion $times $values 1e-6 0.01] excursion
} -result 0.0

test excursion-up-first {the larger of a rise and a dip, the rise first} -body {
    lassign [stepRecord 1.0 1.0 0.2 -0.1] times values
    set result [measure::excursion $times $values 1e-6 0.01]
    list [near [dict get $result excursion] 0.2 1e-12] [near [dict get $result at] 0.1e-6 1e-12]
} -result {1 1}

test excursion-down-second {the larger of a rise and a dip, the dip second} -body {
    lassign [stepRecord 1.0 1.0 0.1 -0.2] times values
    set result [measure::excursion $times $values 1e-6 0.01]
    list [near [dict get $result excursion] 0.2 1e-12] [near [dict get $result at] 0.3e-6 1e-12]
} -result {1 1}

test excursion-unsettled {a record still moving at its end is refused} -body {
    lassign [stepRecord 1.0 2.0 0.0 0.0] times values
    lset values end 2.5
    measure::excursion $times $values 1e-6 0.01
} -returnCodes error -match glob -result {*not settled*}

test excursion-outside {a step outside the record is refused} -body {
    lassign [stepRecord 1.0 2.0 0.0 0.0] times values
    measure::excursion $times $values 20e-6 0.01
} -returnCodes error -match glob -result {*outside the record*}

test excursion-ragged {unequal lists are refused} -body {
    lassign [stepRecord 1.0 2.0 0.0 0.0] times values
    measure::excursion $times [lrange $values 1 end] 1e-6 0.01
} -returnCodes error -match glob -result {*1001 times against 1000*}
