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

test post-dac {a DAC with one code 0.5 LSB low} -body {
    lassign [runPost [list dac.txt [file join $::caseDir dac_one_low.txt]] dac] code output
    list $code [figureOf $output dnl_lsb] [figureOf $output inl_lsb] [figureOf $output ika_ratio]
} -result {0 0.5 0.5 0.25}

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

test post-startup {a bias rising at 10 us settles 2 us later} -body {
    lassign [runPost [list startup.txt [file join $::caseDir startup_step.txt]] startup 10e-6 1e-7] code output
    list $code [figureOf $output settle_us] [figureOf $output ib_final_ua]
} -result {0 2 5}

test post-startup-stuck {a bias stuck at zero reports the whole window} -body {
    lassign [runPost [list startup.txt [file join $::caseDir startup_stuck.txt]] startup 10e-6 1e-7] code output
    list $code [figureOf $output settle_us]
} -result {0 90}

test post-unknown {an unknown bench name is refused} -body {
    lindex [runPost {} nosuchbench] 0
} -result 1
