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

# Core loop records: i2 = -1 makes the combined loop gain equal to Tv, here
# 100 with one pole at 10 kHz (unity near 1 MHz, 90.6 deg of margin), and a
# response with one pole at 1 MHz and no peaking.
proc coreloopFiles {{shape flat}} {
    set folder [makeDirectory coreloop_$shape]
    set files {}
    foreach point {0 1 2} {
        set voltage " frequency tv_real tv_imag\n"
        set current " frequency i2_real i2_imag\n"
        set response " frequency out_db\n"
        for {set k 0} {$k <= 160} {incr k} {
            set freq [expr {10.0 * 10 ** ($k / 20.0)}]
            set x [expr {$freq / 1e4}]
            set scale [expr {100.0 / (1.0 + $x * $x)}]
            append voltage [format " %.10e %.10e %.10e\n" $freq $scale [expr {-$scale * $x}]]
            append current [format " %.10e -1 0\n" $freq]
        }
        for {set k 0} {$k <= 240} {incr k} {
            set freq [expr {1e3 * 10 ** ($k / 40.0)}]
            set x [expr {$freq / 1e6}]
            set gain [expr {80.0 - 10.0 * log10(1.0 + $x * $x)}]
            if {$shape eq "peaked" && $point == 2} {
                set gain [expr {$gain + 2.0 * exp(-((log10($freq) - 4.0) ** 2) / 0.02)}]
            }
            append response [format " %.10e %.10e\n" $freq $gain]
        }
        foreach {name text} [list voltage $voltage current $current response $response] {
            set path [file join $folder ${name}_$point.txt]
            set channel [open $path w]
            puts -nonewline $channel $text
            close $channel
            lappend files ${name}_$point.txt $path
        }
    }
    return $files
}

test post-coreloop {a one-pole loop of 100 at 10 kHz and a one-pole response at 1 MHz} -body {
    lassign [runPost [coreloopFiles] coreloop] code output
    list $code [near [figureOf $output hold_margin_deg] 90.57 0.05] \
        [near [figureOf $output hold_unity_full_mhz] 1.0 0.01] \
        [figureOf $output peaking_db] [near [figureOf $output bw_half_mhz] 1.0 0.01]
} -cleanup {
    removeDirectory coreloop_flat
} -result {0 1 1 0 1}

test post-coreloop-peaked {a 2 dB bump in one response is its peaking} -body {
    lassign [runPost [coreloopFiles peaked] coreloop] code output
    list $code [near [figureOf $output peaking_full_db] 2.0 0.05] \
        [near [figureOf $output peaking_db] 2.0 0.05] [figureOf $output peaking_0_db]
} -cleanup {
    removeDirectory coreloop_peaked
} -result {0 1 1 0}

test post-coreloop-missing {a missing run fails the post} -body {
    set files [coreloopFiles]
    lindex [runPost [lrange $files 0 end-2] coreloop] 0
} -cleanup {
    removeDirectory coreloop_flat
} -result 1

test post-codestep {OUT running the wrong way after a code change is the excursion} -body {
    lassign [runPost [list codestep.txt [file join $::caseDir codestep_glitch.txt]] codestep 2e-6] code output
    list $code [near [figureOf $output excursion_mv] 57.0 1e-9] [near [figureOf $output excursion_at_us] 0.05 1e-9] \
        [figureOf $output out_before_v] [figureOf $output out_final_v] [near [figureOf $output settle_us] 0.4 1e-9]
} -result {0 1 1 0.083 0.0825 1}

test post-codestep-unsettled {a record that has not settled fails the post} -body {
    lassign [runPost [list codestep.txt [file join $::caseDir codestep_unsettled.txt]] codestep 2e-6] code output
    list $code [string match {*not settled*} $output]
} -result {1 1}

test post-codestep-garbled {a value that is not a number fails the post} -body {
    lindex [runPost [list codestep.txt [file join $::caseDir transfer_garbled.txt]] codestep 2e-6] 0
} -result 1

test post-codestep-missing {no data file fails the post} -body {
    lindex [runPost {} codestep 2e-6] 0
} -result 1
