# Records too long for CI, made with the Verilog-A model of one corner
#   tclsh tcl/records.tcl CORNER MODEL_RUN_FOLDER WORK_FOLDER COMMIT
# Prints a Markdown section. The card and header come from the model bench's
# run at that corner.

source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval ::records {
    variable amplitudes {0.5e-6 1e-6 2e-6 4e-6 8e-6}
    variable fullScaleBand {0.225 0.275}
    variable divisionLimit 10.0
}

# transfer, transresistance and full scale at every code
proc ::records::codes {folder} {
    deck::run $folder codes [deck::compose benches/records/codes.sp [deck::modelLines]]
    set rows {}
    for {set code 8} {$code <= 63} {incr code} {
        set table [measure::readTable [file join $folder code_$code.txt]]
        set ins [measure::column $table i-sweep]
        set outs [measure::column $table out]
        set fit [measure::transferError $ins $outs]
        set half [lindex $outs [expr {[llength $outs] / 2}]]
        lappend rows [list $code [expr {[dict get $fit gain] / 1e3}] [lindex $outs end] \
            [dict get $fit offset] [dict get $fit error_pct] $half]
    }
    return $rows
}

proc ::records::thd {folder} {
    variable amplitudes
    set rows {}
    set index 0
    foreach amplitude $amplitudes {
        set text [deck::compose benches/records/thd.sp [concat [deck::modelLines] [list ".param amplitude = $amplitude"]]]
        set log [deck::run $folder thd_[incr index] $text]
        lappend rows [list $amplitude {*}[measure::printedValues $log {thd_pct tone_mv}]]
    }
    return $rows
}

proc ::records::main {corner runFolder folder commit} {
    variable fullScaleBand
    variable divisionLimit
    set runFolder [file normalize $runFolder]
    set folder [file normalize $folder]
    set ::env(SIGNOFF_HEADER) [file join $runFolder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $runFolder model_card.spice]
    foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] {
        if {![file readable $path]} {
            error "no $path from the model bench at $corner"
        }
    }
    file mkdir $folder

    # ngspice start-up as in sign-off, so that nested includes resolve
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    puts $channel "setcs sourcepath = ( \$sourcepath '$::deck::root' )"
    close $channel
    set ::env(SPICE_USERINIT_DIR) $folder

    set channel [open $::env(SIGNOFF_NETLIST) r]
    set card [lindex [split [string trim [read $channel]] \n] end]
    close $channel
    set channel [open [file join $runFolder command.log] r]
    set agreement [measure::printedValues [read $channel] {error_8_pct error_63_pct}]
    close $channel

    set codes [codes $folder]
    set tones [thd $folder]

    # transresistance table for the datasheet plot
    set channel [open [file join $folder transresistance.txt] w]
    puts $channel "code transresistance_kohm fullscale_v"
    foreach row $codes {
        lassign $row code kohm fullScale
        puts $channel [format "%d %.6g %.6g" $code $kohm $fullScale]
    }
    close $channel

    lassign $fullScaleBand low high
    set outside {}
    set halves {}
    set worst 0.0
    foreach row $codes {
        lassign $row code kohm fullScale offset error half
        lappend halves $half
        set worst [expr {max($worst, $error)}]
        if {$fullScale < $low || $fullScale > $high} {
            lappend outside $code
        }
    }
    set division [measure::spreadPct $halves]

    puts "## $corner, commit $commit\n"
    puts "Model card from the model bench at $corner:\n"
    puts "    $card\n"
    puts [format "The model bench read the largest gap between the model and the transistors as %.3f %%FS at code 8 and %.3f %%FS at code 63 (the model row allows 2 %%FS)." {*}$agreement]
    puts ""
    puts "### Transfer at every code\n"
    puts "IN swept from 0 to ID (code x 1 uA) in 32 steps. Transresistance and offset are the best-fit line's, and the transfer error is the worst distance from it in % of the fitted rise.\n"
    puts "| Code | Transresistance (kohm) | Code x transresistance (V) | OUT at IN = ID (V) | Offset (mV) | Transfer error (%FS) |"
    puts "|---|---|---|---|---|---|"
    foreach row $codes {
        lassign $row code kohm fullScale offset error
        puts [format "| %d | %.4f | %.4f | %.4f | %.2f | %.4f |" $code $kohm \
            [expr {$code * $kohm * 1e-3}] $fullScale [expr {1e3 * $offset}] $error]
    }
    puts ""
    puts [format "Spread of OUT at IN = ID/2 over all 56 codes: %.3f %% (the division row allows %.0f %% over codes 8, 16, 32 and 63)." $division $divisionLimit]
    puts [format "Worst transfer error: %.4f %%FS. The model holds no bend of its own, so this is the photodiode junction and the solver only." $worst]
    if {[llength $outside] == 0} {
        puts [format "OUT at IN = ID lies within %.3f to %.3f V (the full-scale band of the typical corner) at every code." $low $high]
    } else {
        puts [format "Miss: OUT at IN = ID lies outside %.3f to %.3f V (the full-scale band of the typical corner) at codes %s." $low $high [join $outside ", "]]
    }
    puts "\n### THD at 100 kHz, code 32, 10 uA\n"
    puts "Four whole periods from 40 us, harmonics 2 to 5. The model is linear in IN apart from the photodiode junction, so these figures show the model's own distortion only and bound nothing on the transistors, whose THD the thd bench reads.\n"
    puts "| Tone amplitude (uA) | OUT tone (mV peak to peak) | THD (%) |"
    puts "|---|---|---|"
    foreach row $tones {
        lassign $row amplitude thd tone
        puts [format "| %.2f | %.3f | %.5f |" [expr {1e6 * $amplitude}] $tone $thd]
    }
    puts ""
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh tcl/records.tcl CORNER MODEL_RUN_FOLDER WORK_FOLDER COMMIT"
    exit 2
}
if {[catch {::records::main {*}$argv} message]} {
    puts stderr "records: $message"
    exit 1
}
