# Cases for tcl/post.tcl, run as the benches run it

package require tcltest 2.5
namespace import -force ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set postScript [file join [file dirname $testsDir] tcl post.tcl]
set caseDir [file join $testsDir cases]

# run a post in a fresh folder holding the given files
proc runPost {files bench args} {
    set folder [makeDirectory post_run_[incr ::postRuns]]
    foreach {name source} $files {
        file copy -force $source [file join $folder $name]
    }
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] $::postScript $bench {*}$args 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory $folder
    return [list $code $output]
}
set ::postRuns 0

proc figureOf {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "missing $name"
    }
    return $value
}

test post-transfer {a straight transfer has no error and 50 mV offset} -body {
    lassign [runPost [list transfer.txt [file join $::caseDir transfer_good.txt]] transfer] code output
    list $code [expr {abs([figureOf $output error_pct]) < 1e-6}] [figureOf $output offset_mv]
} -result {0 1 50}

test post-transfer-missing {no data file fails the post} -body {
    lindex [runPost {} transfer] 0
} -result 1

test post-transfer-garbled {a garbled data file fails the post} -body {
    lindex [runPost [list transfer.txt [file join $::caseDir transfer_garbled.txt]] transfer] 0
} -result 1

proc near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return "not a number: $value"
    }
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc dacFigures {case} {
    lassign [runPost [list dac.txt [file join $::caseDir $case]] dac] code output
    set figures [list $code]
    foreach name {dnl_lsb inl_lsb dnl_xp_lsb inl_xp_lsb dnl_xn_lsb inl_xn_lsb
            lsb_ua ika_ratio copy_ratio copy_spread_pct} {
        lappend figures $name [figureOf $output $name]
    }
    return $figures
}

test post-dac {XP code 40 is 0.5 LSB low and the copy code 20 0.2 LSB low, so the worst is XP's} -body {
    set figures [lassign [dacFigures dac_one_low.txt] code]
    list $code [near [dict get $figures dnl_lsb] 0.5 1e-6] [near [dict get $figures inl_lsb] 0.5 1e-6] \
        [near [dict get $figures dnl_xp_lsb] 0.5 1e-6] [near [dict get $figures dnl_xn_lsb] 0.2 1e-6] \
        [near [dict get $figures inl_xn_lsb] 0.2 1e-6] [near [dict get $figures lsb_ua] 1.0 1e-9] \
        [near [dict get $figures ika_ratio] 0.25 1e-9] [near [dict get $figures copy_ratio] 0.980047 1e-5]
} -result {0 1 1 1 1 1 1 1 1}

test post-dac-copy-worse {only the copy is bad, 0.6 LSB low at code 20, and the figure takes it} -body {
    set figures [lassign [dacFigures dac_copy_low.txt] code]
    list $code [near [dict get $figures dnl_lsb] 0.6 1e-6] [near [dict get $figures inl_lsb] 0.6 1e-6] \
        [near [dict get $figures dnl_xp_lsb] 0.25 1e-6] [near [dict get $figures dnl_xn_lsb] 0.6 1e-6] \
        [expr {[dict get $figures dnl_lsb] > 0.5}]
} -result {0 1 1 1 1 1}

test post-dac-copy-offset {a copy 20 nA above ID has a code-dependent ratio} -body {
    set figures [lassign [dacFigures dac_copy_offset.txt] code]
    list $code [near [dict get $figures copy_spread_pct] 0.218088 1e-5] \
        [near [dict get $figures copy_ratio] 1.000763 1e-5] [near [dict get $figures dnl_xp_lsb] 0.0 1e-9]
} -result {0 1 1 1}

test post-dac-copy-reversed {a copy of the wrong sign fails the post} -body {
    lindex [runPost [list dac.txt [file join $::caseDir dac_copy_reversed.txt]] dac] 0
} -result 1

test post-dac-no-copy {a table without the copy column fails the post} -body {
    lassign [runPost [list dac.txt [file join $::caseDir dac_no_copy.txt]] dac] code output
    list $code [string match {*no column 'ixn'*} $output]
} -result {1 1}

test post-dac-order {codes out of order fail the post} -body {
    lassign [runPost [list dac.txt [file join $::caseDir dac_out_of_order.txt]] dac] code output
    list $code [string match {*codes must run*} $output]
} -result {1 1}

test post-channel {full scale and division spread} -body {
    lassign [runPost [list channel.txt [file join $::caseDir channel_good.txt]] channel] code output
    list $code [figureOf $output fullscale_v] [figureOf $output division_pct]
} -result {0 0.25 10}

test post-channel-short {a missing code row fails the post} -body {
    lindex [runPost [list channel.txt [file join $::caseDir channel_short.txt]] channel] 0
} -result 1

test post-startup {a bias rising at 10 us settles 2 us later, OUT stepping at 30 us 20 us after the ramp} -body {
    lassign [runPost [list startup.txt [file join $::caseDir startup_step.txt]] startup 10e-6 1e-7] code output
    list $code [figureOf $output settle_us] [figureOf $output ib_final_ua] \
        [figureOf $output out_settle_us] [figureOf $output out_final_v]
} -result {0 2 5 20 0.15}

test post-startup-stuck {a bias stuck at zero and OUT left at 5 mV report the whole window} -body {
    lassign [runPost [list startup.txt [file join $::caseDir startup_stuck.txt]] startup 10e-6 1e-7] code output
    list $code [figureOf $output settle_us] [figureOf $output out_settle_us]
} -result {0 90 90}

test post-startup-out-slow {OUT still rising over the last tenth of the record reports the whole window} -body {
    lassign [runPost [list startup.txt [file join $::caseDir startup_out_slow.txt]] startup 10e-6 1e-7] code output
    list $code [figureOf $output settle_us] [figureOf $output out_settle_us]
} -result {0 2 90}

test post-startup-no-out {a record without OUT fails the post and prints no figure} -body {
    lassign [runPost [list startup.txt [file join $::caseDir startup_no_out.txt]] startup 10e-6 1e-7] code output
    list $code [figureOf $output settle_us] [string match {*no column 'out'*} $output]
} -result {1 {missing settle_us} 1}

test post-unknown {an unknown bench name is refused} -body {
    lindex [runPost {} nosuchbench] 0
} -result 1
