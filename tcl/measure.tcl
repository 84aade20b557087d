# Measurements behind the rudiv bench figures

package require Tcl 8.6
package provide rudiv::measure 1.0

namespace eval ::measure {
    namespace export number readTable column lineFit transferError dacLinearity \
        settleTime phaseMargin spreadPct simulatorErrors printedValues trimSearch \
        slopeThroughZero pairLaw modelError leastMargins leastMargin keepAlive excursion
}

# A number that the simulator printed or wrote, as a double. Anything else,
# nan and inf included, is an error that names what the value was.
proc ::measure::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        error "$what: '$value' is not a number"
    }
    set number [expr {double($value)}]
    if {[string match -nocase *inf* $number]} {
        error "$what: '$value' is not a number"
    }
    return $number
}

# Table written by ngspice's wrdata with wr_vecnames and wr_singlescale set.
# Lines starting with # are comments (a generated test record says so in its
# first line). Returns a dict from column name to a list of numbers.
proc ::measure::readTable {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        error "$path holds no data rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path has no header line"
        }
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $row has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            dict lappend table $name [number $field "$path line $row"]
        }
    }
    return $table
}

proc ::measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Least-squares line, gain and offset free
proc ::measure::lineFit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "line fit: [llength $xs] x values against [llength $ys] y values"
    }
    if {$count < 3} {
        error "line fit needs at least 3 points, got $count"
    }
    set sumX 0.0
    set sumY 0.0
    foreach x $xs y $ys {
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $y}]
    }
    set meanX [expr {$sumX / $count}]
    set meanY [expr {$sumY / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx == 0.0} {
        error "line fit: every x value is the same"
    }
    set gain [expr {$sxy / $sxx}]
    return [list $gain [expr {$meanY - $gain * $meanX}]]
}

# Worst distance from the best-fit line, in % of the fitted full scale
# (the fitted line's rise over the swept range), and the fitted offset.
proc ::measure::transferError {xs ys} {
    lassign [lineFit $xs $ys] gain offset
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    set fullScale [expr {abs($gain * ($high - $low))}]
    if {$fullScale == 0.0} {
        error "transfer: the output does not move over the sweep"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - ($gain * $x + $offset)))}]
    }
    return [dict create error_pct [expr {100.0 * $worst / $fullScale}] \
        offset $offset gain $gain fullscale $fullScale]
}

# DNL and INL against the endpoint line, currents listed by code from 0
proc ::measure::dacLinearity {currents} {
    set count [llength $currents]
    if {$count < 3} {
        error "DAC linearity needs at least 3 codes, got $count"
    }
    set first [lindex $currents 0]
    set lsb [expr {([lindex $currents end] - $first) / ($count - 1)}]
    if {$lsb <= 0.0} {
        error "DAC output does not rise with the code (LSB $lsb)"
    }
    set dnl 0.0
    set inl 0.0
    set dnlCode 0
    set inlCode 0
    for {set code 1} {$code < $count} {incr code} {
        set step [expr {([lindex $currents $code] - [lindex $currents $code-1]) / $lsb - 1.0}]
        set error [expr {([lindex $currents $code] - $first) / $lsb - $code}]
        if {abs($step) > $dnl} {
            set dnl [expr {abs($step)}]
            set dnlCode $code
        }
        if {abs($error) > $inl} {
            set inl [expr {abs($error)}]
            set inlCode $code
        }
    }
    return [dict create dnl_lsb $dnl inl_lsb $inl lsb $lsb \
        dnl_code $dnlCode inl_code $inlCode]
}

# Time from start until the value stays within tolerance (a fraction) of
# its final value, to the first sample back in the band, the mean of the last tenth of the record. A value whose
# final level is below floor never started, and one still moving over the
# last tenth never settled. Both report the whole window after start, which
# is a lower bound of the true settling time.
proc ::measure::settleTime {times values start tolerance floor} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "settling: [llength $times] times against [llength $values] values"
    }
    if {$count < 10} {
        error "settling needs at least 10 samples, got $count"
    }
    set end [lindex $times end]
    if {$start < [lindex $times 0] || $start >= $end} {
        error "settling: start $start lies outside the record"
    }
    set tailStart [expr {$end - 0.1 * ($end - $start)}]
    set tail {}
    foreach time $times value $values {
        if {$time >= $tailStart} {
            lappend tail $value
        }
    }
    set final [expr {[tcl::mathop::+ {*}$tail] / double([llength $tail])}]
    set band [expr {$tolerance * abs($final)}]
    set window [expr {$end - $start}]
    set result [dict create final $final window $window settled 0 settle $window]
    if {abs($final) < $floor} {
        return $result
    }
    foreach value $tail {
        if {abs($value - $final) > $band} {
            return $result
        }
    }

    # first sample back in the band for good
    set settledAt $start
    for {set index 0} {$index < $count - 1} {incr index} {
        if {[lindex $times $index] >= $start
                && abs([lindex $values $index] - $final) > $band} {
            set settledAt [lindex $times $index+1]
        }
    }
    dict set result settled 1
    dict set result settle [expr {$settledAt - $start}]
    return $result
}

# Excursion of a step response beyond the band between its value before the
# step and its final value (the mean of the record's last tenth). The value
# before is the last sample at or before the step. The record must have
# settled to within tolerance of its final value, or the band means nothing.
proc ::measure::excursion {times values step tolerance} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "excursion: $count times against [llength $values] values"
    }
    if {$count < 10} {
        error "excursion needs at least 10 samples, got $count"
    }
    if {$step <= [lindex $times 0] || $step >= [lindex $times end]} {
        error "excursion: step $step lies outside the record"
    }
    set settling [settleTime $times $values $step $tolerance 0.0]
    if {![dict get $settling settled]} {
        error "excursion: the record has not settled to [expr {100.0 * $tolerance}] % by its end"
    }
    set final [dict get $settling final]

    set before {}
    set high -Inf
    set low Inf
    foreach time $times value $values {
        if {$time <= $step} {
            set before $value
            continue
        }
        if {$value > $high} {
            set high $value
            set highTime $time
        }
        if {$value < $low} {
            set low $value
            set lowTime $time
        }
    }
    set above [expr {$high - max($before, $final)}]
    set below [expr {min($before, $final) - $low}]
    if {$above >= $below} {
        set worst $above
        set worstTime $highTime
    } else {
        set worst $below
        set worstTime $lowTime
    }
    return [dict create before $before final $final excursion [expr {max(0.0, $worst)}] \
        at [expr {$worstTime - $step}] settle [dict get $settling settle]]
}

# Phase margin of a loop gain given as real and imaginary parts over a
# rising frequency list. The loop gain must be positive at low frequency.
proc ::measure::phaseMargin {freqs reals imags} {
    set count [llength $freqs]
    if {$count != [llength $reals] || $count != [llength $imags]} {
        error "phase margin: frequency, real and imaginary lists differ in length"
    }
    if {$count < 2} {
        error "phase margin needs at least 2 frequencies"
    }
    set pi [expr {acos(-1.0)}]
    set phases {}
    set mags {}
    set previous 0.0
    set offset 0.0
    foreach re $reals im $imags {
        set mag [expr {hypot($re, $im)}]
        if {$mag == 0.0} {
            error "phase margin: loop gain is zero"
        }
        set phase [expr {atan2($im, $re) * 180.0 / $pi + $offset}]
        if {[llength $phases] > 0} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
                set offset [expr {$offset - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
                set offset [expr {$offset + 360.0}]
            }
        }
        lappend mags $mag
        lappend phases $phase
        set previous $phase
    }
    if {abs([lindex $phases 0]) > 90.0} {
        error "phase margin: loop gain is not positive at low frequency\
            (phase [format %.1f [lindex $phases 0]] deg), so its sign is wrong"
    }
    if {[lindex $mags 0] <= 1.0} {
        error "phase margin: loop gain is below 1 at the lowest frequency"
    }
    for {set index 1} {$index < $count} {incr index} {
        set magHigh [lindex $mags $index-1]
        set magLow [lindex $mags $index]
        if {$magHigh >= 1.0 && $magLow < 1.0} {
            set fraction [expr {log($magHigh) / (log($magHigh) - log($magLow))}]
            set fLow [lindex $freqs $index-1]
            set fHigh [lindex $freqs $index]
            set crossing [expr {exp(log($fLow) + $fraction * (log($fHigh) - log($fLow)))}]
            set phase [expr {[lindex $phases $index-1] + $fraction \
                * ([lindex $phases $index] - [lindex $phases $index-1])}]
            return [dict create phase_margin [expr {180.0 + $phase}] unity_hz $crossing]
        }
    }
    error "phase margin: loop gain never falls through 1"
}

# Spread (max - min) / mean in %
proc ::measure::spreadPct {values} {
    if {[llength $values] < 2} {
        error "spread needs at least 2 values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean <= 0.0} {
        error "spread: mean $mean is not positive"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    return [expr {100.0 * ($high - $low) / $mean}]
}

# Lines that make a simulator log worthless
proc ::measure::simulatorErrors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small|no such vector|is not available|no such command|undefined parameter|unable to open} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Numbers that ngspice printed as "name = number", in the order asked for.
# A name printed twice keeps its last value.
proc ::measure::printedValues {text names} {
    set errors [simulatorErrors $text]
    if {[llength $errors] > 0} {
        error "simulator: [lindex $errors 0]"
    }
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([^\s=]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set values {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "the simulator printed no value of $name"
        }
        lappend values [number [dict get $found $key] $name]
    }
    return $values
}

# One error of the trim search, each code simulated once
proc ::measure::trimError {evaluate seenName code} {
    upvar 1 $seenName seen
    if {![dict exists $seen $code]} {
        dict set seen $code [number [{*}$evaluate $code] "trim search: the error at code $code"]
    }
    return [dict get $seen $code]
}

# Successive approximation of a signed trim code, sign first, then the
# magnitude from its top bit. evaluate is a command prefix that takes a code
# and returns an error that moves monotonically with it; the code whose
# error is nearest zero is returned. When the error has the same sign at both
# ends of the range, the search reports crossed 0 and the better end.
proc ::measure::trimSearch {evaluate {range 31}} {
    set bits {}
    for {set bit 1} {$bit <= $range} {set bit [expr {2 * $bit}]} {
        set bits [linsert $bits 0 $bit]
    }
    if {$range < 1 || [tcl::mathop::+ {*}$bits] != $range} {
        error "trim search: range $range is not a whole number of bits"
    }
    set seen {}

    # ends of the range
    set low [trimError $evaluate seen -$range]
    set high [trimError $evaluate seen $range]
    if {($low > 0.0 && $high > 0.0) || ($low < 0.0 && $high < 0.0)} {
        set code [expr {abs($low) <= abs($high) ? -$range : $range}]
        return [dict create code $code residual [dict get $seen $code] crossed 0 \
            evaluations [dict size $seen]]
    }
    set rising [expr {$high >= $low ? 1.0 : -1.0}]

    # sign: the crossing lies on the side where the error changes sign
    set below [expr {$rising * [trimError $evaluate seen 0] <= 0.0}]
    set direction [expr {$below ? 1 : -1}]

    # magnitude, keeping each bit that leaves the error on the side of code 0
    set magnitude 0
    foreach bit $bits {
        set trial [expr {$direction * ($magnitude + $bit)}]
        if {($rising * [trimError $evaluate seen $trial] <= 0.0) == $below} {
            incr magnitude $bit
        }
    }

    # the last code before the crossing or the first past it
    set code [expr {$direction * $magnitude}]
    if {$magnitude < $range} {
        set next [expr {$direction * ($magnitude + 1)}]
        if {abs([trimError $evaluate seen $next]) < abs([dict get $seen $code])} {
            set code $next
        }
    }
    return [dict create code $code residual [dict get $seen $code] crossed 1 \
        evaluations [dict size $seen]]
}

# Least-squares slope of a line through the origin
proc ::measure::slopeThroughZero {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 1} {
        error "slope: [llength $xs] x values against [llength $ys] y values"
    }
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + $x * $y}]
        set sxx [expr {$sxx + $x * $x}]
    }
    if {$sxx == 0.0} {
        error "slope: every x value is zero"
    }
    return [expr {$sxy / $sxx}]
}

# Square-law pair from its standing current at ID = 0 and X - VREG/2 at
# +-current. Each device carries K7/2 (V - VT7)^2 at rest and the slope is
# 1 / (2 K7 (V - VT7)), so V - VT7 = 4 Istand dv/dI.
proc ::measure::pairLaw {standing up down current vreg} {
    if {$current <= 0.0 || $standing <= 0.0} {
        error "pair law: current $current and standing current $standing must be positive"
    }
    set slope [expr {($up - $down) / (2.0 * $current)}]
    if {$slope <= 0.0} {
        error "pair law: X falls as the current rises ($up at +$current, $down at -$current)"
    }
    set headroom [expr {4.0 * $standing * $slope}]
    set k7 [expr {1.0 / (2.0 * $slope * $headroom)}]
    return [dict create k7 $k7 vt7 [expr {$vreg / 2.0 - $headroom}] headroom $headroom]
}

# Largest gap between the model and the transistors on one sweep, in % of
# full scale, the transistors' OUT at the sweep's end (IN = ID). Both sweeps
# must step IN alike.
proc ::measure::modelError {ins transistors modelIns model} {
    if {[llength $transistors] != [llength $ins] || [llength $model] != [llength $modelIns]} {
        error "model error: each sweep needs as many inputs as outputs"
    }
    if {[llength $modelIns] != [llength $ins]} {
        error "model error: [llength $ins] transistor points against [llength $modelIns] model points"
    }
    if {[llength $ins] < 2} {
        error "model error: a sweep needs at least 2 points"
    }
    set fullScale [expr {abs([lindex $transistors end])}]
    if {$fullScale == 0.0} {
        error "model error: the transistors' full scale is zero"
    }
    set span [expr {abs([lindex $ins end] - [lindex $ins 0])}]
    set worst 0.0
    foreach in $ins modelIn $modelIns reference $transistors value $model {
        if {abs($in - $modelIn) > 1e-6 * $span} {
            error "model error: the sweeps step IN differently ($in against $modelIn)"
        }
        set worst [expr {max($worst, abs($value - $reference))}]
    }
    return [expr {100.0 * $worst / $fullScale}]
}

# Least of a table's margin_* columns at each row, as pairs of the value and
# the column that holds it
proc ::measure::leastMargins {table} {
    set columns [lsearch -all -inline -glob [dict keys $table] margin_*]
    if {[llength $columns] == 0} {
        error "no margin columns (have [dict keys $table])"
    }
    set rows [llength [dict get $table [lindex $columns 0]]]
    if {$rows == 0} {
        error "margin columns hold no rows"
    }
    foreach column $columns {
        if {[llength [dict get $table $column]] != $rows} {
            error "column $column has [llength [dict get $table $column]] rows, expected $rows"
        }
    }
    set result {}
    for {set index 0} {$index < $rows} {incr index} {
        set least Inf
        set name {}
        foreach column $columns {
            set margin [number [lindex [dict get $table $column] $index] "$column row [expr {$index + 1}]"]
            if {$margin < $least} {
                set least $margin
                set name $column
            }
        }
        lappend result [list $least $name]
    }
    return $result
}

# Least margin of a whole table: the value, its column and the scale value
# of its row
proc ::measure::leastMargin {table scale} {
    set rows [leastMargins $table]
    set scales [column $table $scale]
    if {[llength $scales] != [llength $rows]} {
        error "column $scale has [llength $scales] rows, expected [llength $rows]"
    }
    set least [list Inf {} {}]
    foreach pair $rows at $scales {
        if {[lindex $pair 0] < [lindex $least 0]} {
            set least [list {*}$pair $at]
        }
    }
    return $least
}

# The core's error current at the first row of a drain table (IN = 0) and the
# keep-alive it eats into. By KCL at OUT, I2 - I4 is IN + IKA, so at IN = 0
# it is the keep-alive that arrives, leakage included. The error is the
# mirror's I6 - I5 plus g1 times the follower offset V(D1) - V(OUT), and
# share is its signed fraction of the keep-alive.
proc ::measure::keepAlive {table} {
    foreach name {i2 i4 i5 i6 g1 follower} {
        set $name [number [lindex [column $table $name] 0] "$name at IN = 0"]
    }
    set keepAlive [expr {$i2 - $i4}]
    if {$keepAlive <= 0} {
        error "no keep-alive at IN = 0: I2 - I4 is $keepAlive A"
    }
    set mirror [expr {$i6 - $i5}]
    set offset [expr {$g1 * $follower}]
    set error [expr {$mirror + $offset}]
    dict create keepalive $keepAlive mirror $mirror follower $offset \
        error $error share [expr {$error / $keepAlive}]
}
