# Bench posts: read what a deck wrote in its run folder and print figures
#   tclsh tcl/post.tcl BENCH ?ARG ...?

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::post {}

proc ::post::runFolder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc ::post::table {name} {
    return [measure::readTable [file join [runFolder] $name]]
}

proc ::post::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# IN swept or stepped 0 to ID against OUT. IN is the table's first column,
# its scale: a .dc sweep names it i-sweep, the staircase benches in.
proc ::post::transfer {} {
    set data [table transfer.txt]
    set in [lindex [dict keys $data] 0]
    set result [measure::transferError [measure::column $data $in] [measure::column $data out]]
    figure error_pct [dict get $result error_pct]
    figure offset_mv [expr {1000.0 * [dict get $result offset]}]
}

# XP, XN copy and IKA currents by code
proc ::post::dac {} {
    set data [table dac.txt]
    set codes [measure::column $data code]
    set expected 0
    foreach code $codes {
        if {round($code) != $expected} {
            error "dac.txt: codes must run 0, 1, 2 and up, found $code at row $expected"
        }
        incr expected
    }
    if {[llength $codes] != 64} {
        error "dac.txt: expected 64 codes, found [llength $codes]"
    }
    set drive [measure::column $data ix]
    set copy [measure::column $data ixn]

    # each output against its own endpoint line
    set driveLinearity [measure::dacLinearity $drive]
    set copyLinearity [measure::dacLinearity $copy]
    foreach name {dnl_lsb inl_lsb} {
        figure $name [expr {max([dict get $driveLinearity $name], [dict get $copyLinearity $name])}]
    }
    figure dnl_xp_lsb [dict get $driveLinearity dnl_lsb]
    figure inl_xp_lsb [dict get $driveLinearity inl_lsb]
    figure dnl_xn_lsb [dict get $copyLinearity dnl_lsb]
    figure inl_xn_lsb [dict get $copyLinearity inl_lsb]
    figure lsb_ua [expr {1e6 * [dict get $driveLinearity lsb]}]
    set keepAlive [measure::dacLinearity [measure::column $data ika]]
    figure ika_ratio [expr {[dict get $keepAlive lsb] / [dict get $driveLinearity lsb]}]

    # copy ratio over the operating codes
    set ratios {}
    foreach code $codes current $drive copied $copy {
        if {$code >= 8} {
            lappend ratios [expr {$copied / $current}]
        }
    }
    figure copy_ratio [expr {[tcl::mathop::+ {*}$ratios] / double([llength $ratios])}]
    figure copy_spread_pct [measure::spreadPct $ratios]
}

# Drain-matching loop at IN = 0, ID/2 and ID, with the peaking and -3 dB
# frequency of the response from IN to OUT at the same points. Middlebrook's
# T = (Tv Ti - 1)/(Tv + Ti + 2) with Ti = -i2/(i2 + 1), written as in the
# loop bench, from the voltage run's Tv and the current run's i2.
proc ::post::coreloop {} {
    set margins {}
    set peakings {}
    foreach point {0 1 2} name {0 half full} {
        set voltage [table voltage_$point.txt]
        set current [table current_$point.txt]
        set freqs [measure::column $voltage frequency]
        if {$freqs ne [measure::column $current frequency]} {
            error "coreloop: the two injections at point $point have different frequencies"
        }
        set reals {}
        set imags {}
        foreach tr [measure::column $voltage tv_real] ti [measure::column $voltage tv_imag] \
                ir [measure::column $current i2_real] ii [measure::column $current i2_imag] {
            # numerator -Tv i2 - i2 - 1, denominator Tv (i2 + 1) + i2 + 2
            set nr [expr {-($tr * $ir - $ti * $ii) - $ir - 1.0}]
            set ni [expr {-($tr * $ii + $ti * $ir) - $ii}]
            set dr [expr {$tr * ($ir + 1.0) - $ti * $ii + $ir + 2.0}]
            set di [expr {$tr * $ii + $ti * ($ir + 1.0) + $ii}]
            set scale [expr {$dr * $dr + $di * $di}]
            lappend reals [expr {($nr * $dr + $ni * $di) / $scale}]
            lappend imags [expr {($ni * $dr - $nr * $di) / $scale}]
        }
        set loop [measure::phaseMargin $freqs $reals $imags]
        figure hold_margin_${name}_deg [dict get $loop phase_margin]
        figure hold_unity_${name}_mhz [expr {1e-6 * [dict get $loop unity_hz]}]
        lappend margins [dict get $loop phase_margin]

        set response [table response_$point.txt]
        set freqs [measure::column $response frequency]
        set gains [measure::column $response out_db]
        set low [lindex $gains 0]
        set peaking [expr {[tcl::mathfunc::max {*}$gains] - $low}]
        set corner {}
        set previousFreq {}
        foreach freq $freqs gain $gains {
            if {$gain < $low - 3.0} {
                # linear in log frequency from the point before
                set fraction [expr {($previousGain - $low + 3.0) / ($previousGain - $gain)}]
                set corner [expr {exp(log($previousFreq) + $fraction * (log($freq) - log($previousFreq)))}]
                break
            }
            set previousFreq $freq
            set previousGain $gain
        }
        if {$corner eq ""} {
            error "coreloop: the response at point $point never falls 3 dB"
        }
        figure peaking_${name}_db $peaking
        figure bw_${name}_mhz [expr {1e-6 * $corner}]
        lappend peakings $peaking
    }
    figure hold_margin_deg [tcl::mathfunc::min {*}$margins]
    figure peaking_db [tcl::mathfunc::max {*}$peakings]
}

# OUT around a code change at time step, while the channel runs
proc ::post::codestep {step} {
    set data [table codestep.txt]
    set result [measure::excursion [measure::column $data time] [measure::column $data out] $step 0.01]
    figure excursion_mv [expr {1e3 * [dict get $result excursion]}]
    figure excursion_at_us [expr {1e6 * [dict get $result at]}]
    figure out_before_v [dict get $result before]
    figure out_final_v [dict get $result final]
    figure settle_us [expr {1e6 * [dict get $result settle]}]
}

# Bias current and OUT after the supply ramp
# OUT below outFloor at the end never came up, and reports the whole window.
proc ::post::startup {rampEnd floor {outFloor 0.01}} {
    set data [table startup.txt]
    set times [measure::column $data time]
    set bias [measure::column $data ib]
    set out [measure::column $data out]
    set result [measure::settleTime $times $bias $rampEnd 0.05 $floor]
    figure settle_us [expr {1e6 * [dict get $result settle]}]
    figure ib_final_ua [expr {1e6 * [dict get $result final]}]

    set output [measure::settleTime $times $out $rampEnd 0.01 $outFloor]
    figure out_settle_us [expr {1e6 * [dict get $output settle]}]
    figure out_final_v [dict get $output final]
}

# Loop gain from the Tian probe
proc ::post::loop {} {
    set data [table loop.txt]
    set result [measure::phaseMargin [measure::column $data frequency] \
        [measure::column $data gain_real] [measure::column $data gain_imag]]
    figure phase_margin_deg [dict get $result phase_margin]
    figure unity_mhz [expr {1e-6 * [dict get $result unity_hz]}]
}

# OUT at IN = ID/2 by code, and at IN = ID at code 32
proc ::post::channel {} {
    set data [table channel.txt]
    set codes [measure::column $data code]
    set outputs [measure::column $data out]
    set halves {}
    set fullScale {}
    foreach code $codes out $outputs share [measure::column $data share] {
        if {$share == 0.5} {
            lappend halves $out
        } elseif {$share == 1.0 && round($code) == 32} {
            lappend fullScale $out
        } else {
            error "channel.txt: unexpected row code $code share $share"
        }
    }
    if {[llength $halves] != 4 || [llength $fullScale] != 1} {
        error "channel.txt: expected four half-scale rows and one full-scale row"
    }
    figure fullscale_v [lindex $fullScale 0]
    figure division_pct [measure::spreadPct $halves]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set bench [lindex $argv 0]
    if {$bench eq "" || [info commands ::post::$bench] eq ""} {
        puts stderr "usage: tclsh tcl/post.tcl transfer|dac|startup|loop|channel|coreloop|codestep ?ARG ...?"
        exit 2
    }
    if {[catch {::post::$bench {*}[lrange $argv 1 end]} message]} {
        puts stderr "post $bench: $message"
        exit 1
    }
}
