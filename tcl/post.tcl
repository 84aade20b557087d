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
        puts stderr "usage: tclsh tcl/post.tcl transfer|dac|startup|loop|channel ?ARG ...?"
        exit 2
    }
    if {[catch {::post::$bench {*}[lrange $argv 1 end]} message]} {
        puts stderr "post $bench: $message"
        exit 1
    }
}
