# Model bench: block runs give the Verilog-A model's card, then the model and
# the transistors sweep IN at codes 8 and 63
#   tclsh tcl/model.tcl

source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval ::model {
    variable codes {8 63}
}

proc ::model::values {log names} {
    return [measure::printedValues $log $names]
}

# LSB, copy and keep-alive ratios, regulator gain and rest current from the
# channel at IN = 0
proc ::model::blocks {folder} {
    set log [deck::run $folder blocks [deck::compose benches/model/blocks.sp]]
    set codes {8 32 63}
    foreach code $codes {
        lassign [values $log [lmap name {ix ixn ika xp xn vreg vref idd} {string cat $name _ $code}]] \
            ix ixn ika xp xn vreg vref idd
        lappend currents $ix
        lappend copies $ixn
        lappend keeps $ika
        dict set gates $code [list $xp $xn]
    }
    set card [dict create \
        lsb [measure::slopeThroughZero $codes $currents] \
        copy [measure::slopeThroughZero $currents $copies] \
        keep [measure::slopeThroughZero $currents $keeps] \
        vreg_gain [expr {$vreg / $vref}]]
    lassign [values $log {ix_32 ika_32 idd_32 vreg_32}] ix ika idd vreg
    dict set card iq [expr {$idd - (1.0 + [dict get $card copy] + [dict get $card keep]) * $ix}]
    return [dict create card $card gates $gates vreg $vreg ika32 $ika]
}

# K7 and VT7 from one square-law pair at the channel's VREG
proc ::model::pair {folder vreg} {
    set current 32e-6
    set text [deck::compose benches/model/pair.sp [list ".param vreg = $vreg" ".param ipair = $current"]]
    lassign [values [deck::run $folder pair $text] {istand vup vdown}] standing up down
    return [measure::pairLaw $standing $up $down $current $vreg]
}

# Kn of the triode pair, the mean over the sweep's Vds range
proc ::model::triode {folder vreg xp xn} {
    set text [deck::compose benches/model/triode.sp \
        [list ".param vreg = $vreg" ".param xp = $xp" ".param xn = $xn"]]
    set log [deck::run $folder triode $text]
    set kns {}
    set points {0.05 0.1 0.15 0.2 0.25}
    foreach vds $points {
        lassign [values $log [list i1_$vds i2_$vds]] i1 i2
        if {$i1 <= 0.0} {
            error "triode pair: no drain current at D1 ($i1 A at Vds = $vds V)"
        }
        lappend kns [expr {($i2 - $i1) / (($xp - $xn) * $vds)}]
    }
    return [expr {[tcl::mathop::+ {*}$kns] / double([llength $kns])}]
}

# -3 dB frequency of the core from IN to OUT, photodiode and load on OUT
proc ::model::pole {folder vreg xp xn ika} {
    set text [deck::compose benches/model/pole.sp \
        [list ".param vreg = $vreg" ".param xp = $xp" ".param xn = $xn" ".param ika = $ika"]]
    return [lindex [values [deck::run $folder pole $text] {bw_hz}] 0]
}

proc ::model::cardLine {card} {
    set line ".model rudiv_card rudiv"
    dict for {name value} $card {
        append line [format " %s=%.8g" $name $value]
    }
    return $line
}

# IN and OUT of each code's sweep, renamed after the run. IN is the first
# column: i-sweep of the model's .dc sweep, in of the transistors' staircase.
proc ::model::sweeps {folder kind} {
    foreach code $::model::codes {
        set from [file join $folder sweep_$code.txt]
        set to [file join $folder ${kind}_$code.txt]
        file rename -force $from $to
        set table [measure::readTable $to]
        set in [lindex [dict keys $table] 0]
        dict set result $code [list [measure::column $table $in] [measure::column $table out]]
    }
    return $result
}

proc ::model::main {} {
    variable codes
    set folder [deck::setting SIGNOFF_DIR]
    set load [deck::modelLines]
    foreach code $codes {
        file delete [file join $folder sweep_$code.txt]
    }

    set blocks [blocks $folder]
    set card [dict get $blocks card]
    set vreg [dict get $blocks vreg]
    lassign [dict get $blocks gates 32] xp xn
    set law [pair $folder $vreg]
    dict set card k7 [dict get $law k7]
    dict set card vt7 [dict get $law vt7]
    dict set card kn [triode $folder $vreg $xp $xn]
    set pole [pole $folder $vreg $xp $xn [dict get $blocks ika32]]

    # transistors, then the model with cout at zero
    deck::run $folder transistors [deck::compose benches/model/transistors.sp]
    set transistors [sweeps $folder transistors]
    dict set card cout 0.0
    set extra [concat $load [list [cardLine $card]]]
    set log [deck::run $folder card [deck::compose benches/model/card.sp $extra]]
    set model [sweeps $folder model]
    lassign [values $log {bw_hz rt_ohm}] bare resistance

    # output capacitance that puts the model's pole on the core's
    set cout [expr {(1.0 / $pole - 1.0 / $bare) / (2.0 * acos(-1.0) * $resistance)}]
    dict set card cout [expr {max($cout, 0.0)}]
    set channel [open [file join $folder model_card.spice] w]
    puts $channel "* rudiv model card at $::env(SIGNOFF_CORNER), from the model bench's block runs"
    puts $channel [cardLine $card]
    close $channel

    set errors {}
    foreach code $codes {
        lassign [dict get $transistors $code] ins outs
        lassign [dict get $model $code] modelIns modelOuts
        set error [measure::modelError $ins $outs $modelIns $modelOuts]
        lappend errors $error
        puts [format "error_%d_pct = %.6g" $code $error]
    }
    puts [format "error_pct = %.6g" [tcl::mathfunc::max {*}$errors]]
    puts [format "lsb_ua = %.6g" [expr {1e6 * [dict get $card lsb]}]]
    puts [format "copy_ratio = %.6g" [dict get $card copy]]
    puts [format "keep_ratio = %.6g" [dict get $card keep]]
    puts [format "k7_ua = %.6g" [expr {1e6 * [dict get $card k7]}]]
    puts [format "vt7_v = %.6g" [dict get $card vt7]]
    puts [format "kn_ma = %.6g" [expr {1e3 * [dict get $card kn]}]]
    puts [format "core_bw_mhz = %.6g" [expr {1e-6 * $pole}]]
    puts [format "cout_pf = %.6g" [expr {1e12 * $cout}]]
}

if {[catch {::model::main} message]} {
    puts stderr "model: $message"
    exit 1
}
