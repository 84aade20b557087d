# Datasheet curves at the typical corner, run by make datasheet
#   tclsh tcl/curves.tcl FOLDER ?JOBS?

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] sweep.tcl]

namespace eval ::curves {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder {}
    variable running {}
    variable failures {}

    # curve, data files it writes, and the last value of each file's scale
    variable curves {
        transfer {transfer_8.txt 8e-6 transfer_16.txt 16e-6 transfer_32.txt 32e-6 transfer_63.txt 63e-6}
        noise {noise.txt 10e6}
        response {response_8.txt 100e6 response_63.txt 100e6}
        psrr {psrr.txt 10e6}
        powerup {powerup.txt 200e-6}
    }
}

proc ::curves::fail {message} {
    variable failures
    puts stderr "make datasheet: $message"
    lappend failures $message
}

# run deck: title, header, then the deck's own lines
proc ::curves::writeDeck {name} {
    variable root
    variable folder
    set channel [open [file join $root benches curves $name.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list [lindex $lines 0] ".include \"[file join $folder header.spice]\""]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [join [concat $deck [lrange $lines 1 end]] \n]
    close $channel
    return $path
}

# ngspice runs in FOLDER, where wrdata puts its files and where the
# .spiceinit points the includes at the project's root
proc ::curves::start {name} {
    variable folder
    variable running
    variable curves
    foreach {file last} [dict get $curves $name] {
        file delete [file join $folder $file]
    }
    set deck [writeDeck $name]
    set channel [open |[list ngspice -b $deck 2>@1] r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create name $name text {} started [clock milliseconds]]
    fileevent $channel readable [list ::curves::collect $channel]
    puts "ngspice $name"
}

proc ::curves::collect {channel} {
    variable running
    set job [dict get $running $channel]
    dict append job text [read $channel]
    if {![eof $channel]} {
        dict set running $channel $job
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message]} {
        set status 1
        dict append job text $message \n
    }
    dict unset running $channel
    finish [dict get $job name] [dict get $job text] $status \
        [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
}

# log, errors, and every data file present, clean and swept to its end
proc ::curves::finish {name text status seconds} {
    variable folder
    variable curves
    set channel [open [file join $folder $name.log] w]
    puts -nonewline $channel $text
    close $channel
    puts [format "ngspice %s done in %.0f s" $name $seconds]

    if {$status != 0} {
        fail "ngspice $name exited with an error, log in [file join $folder $name.log]"
    }
    set errors [concat [measure::simulatorErrors $text] \
        [regexp -all -inline -line {^.*(?:doAnalyses|iteration limit|stepping failed).*$} $text]]
    if {[llength $errors] > 0} {
        fail "ngspice $name: [lindex $errors 0]"
    }
    foreach {file last} [dict get $curves $name] {
        if {[catch {measure::readTable [file join $folder $file]} table]} {
            fail "$name: $table"
            continue
        }
        set scale [lindex [dict values $table] 0]
        if {abs([lindex $scale end] - $last) > 1e-3 * $last} {
            fail "$name: $file ends at [lindex $scale end], not $last"
        }
    }
}

proc ::curves::runAll {jobs} {
    variable curves
    variable running
    set queue [dict keys $curves]
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $jobs} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait ::curves::running
    }
}

proc ::curves::table {file} {
    variable folder
    return [measure::readTable [file join $folder $file]]
}

# figures a datasheet quotes, one line or two a curve
proc ::curves::figures {} {
    set lines {}

    foreach code {8 16 32 63} {
        set data [table transfer_$code.txt]
        set in [measure::column $data i-sweep]
        set out [measure::column $data out]
        set fit [measure::transferError $in $out]
        lappend lines [format "transfer, code %d: OUT %.4f V at IN = 0 and %.4f V at IN = ID,\
            slope %.2f kohm, %.3f %%FS from the best-fit line" $code [lindex $out 0] [lindex $out end] \
            [expr {[dict get $fit gain] / 1000.0}] [dict get $fit error_pct]]
    }

    set data [table noise.txt]
    set freqs [measure::column $data frequency]
    set noise [measure::column $data in_pa]
    set points {}
    foreach {freq label} {1e3 "1 kHz" 1e5 "100 kHz" 1e6 "1 MHz" 1e7 "10 MHz"} {
        lappend points [format "%.2f at %s" [sweep::valueAt $freqs $noise $freq] $label]
    }
    lappend lines "noise, code 32, IN = 10 uA: [join $points {, }] (pA/rtHz, input-referred)"

    foreach code {8 63} {
        set data [table response_$code.txt]
        set result [sweep::bandwidth [measure::column $data frequency] [measure::column $data rt_kohm]]
        lappend lines [format "response, code %d, IN = %g uA: %.3f kohm at 1 kHz, -3 dB at %.3f MHz,\
            peaking %.2f dB" $code [expr {$code / 2.0}] [dict get $result low] \
            [expr {[dict get $result bandwidth] / 1e6}] [dict get $result peaking]]
    }

    set data [table psrr.txt]
    set freqs [measure::column $data frequency]
    set rejection [measure::column $data psrr_db]
    set points {}
    foreach {freq label} {100 "100 Hz" 1e5 "100 kHz" 1e6 "1 MHz" 1e7 "10 MHz"} {
        lappend points [format "%.1f dB at %s" [sweep::valueAt $freqs $rejection $freq] $label]
    }
    lappend lines "psrr, code 32, IN = 10 uA: [join $points {, }]"

    # the ramp ends at 10 us, as in benches/supply_ramp.inc
    set data [table powerup.txt]
    set times [measure::column $data time]
    set out [measure::settleTime $times [measure::column $data out] 10e-6 0.01 0.01]
    set vreg [measure::settleTime $times [measure::column $data vreg] 10e-6 0.01 0.1]
    if {![dict get $out settled] || ![dict get $vreg settled]} {
        fail "powerup: OUT or VREG has not settled by 200 us"
    }
    lappend lines [format "powerup, code 32, IN = 16 uA: OUT within 1 %% of %.4f V %.2f us after the\
        ramp ends, VREG within 1 %% of %.4f V after %.2f us" [dict get $out final] \
        [expr {1e6 * [dict get $out settle]}] [dict get $vreg final] [expr {1e6 * [dict get $vreg settle]}]]
    return $lines
}

# footer of every plot: the commit of the cells and whether they are edited
proc ::curves::footer {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[catch {exec git -C $root diff --quiet HEAD -- cells benches layout}]} {
        append commit -dirty
    }
    return "make datasheet, cells of commit $commit, tt 1.8 V 27 C, core and pairs extracted"
}

# gnuplot exits 0 after a warning such as an empty data file, so its
# messages are read as well
proc ::curves::plot {name footer} {
    variable root
    variable folder
    set output [file join $root doc datasheet $name.png]
    file delete $output
    set settings "data='$folder'; output='$output'; footer='$footer'"
    set script [file join $root doc datasheet $name.gp]
    if {[catch {exec gnuplot -e $settings $script 2>@1} message]} {
        fail "gnuplot $name: $message"
        return
    }
    if {[regexp -nocase {warning|error} $message]} {
        fail "gnuplot $name: $message"
        return
    }
    if {![file exists $output] || [file size $output] == 0} {
        fail "gnuplot $name wrote no $output"
        return
    }
    puts [format "%s, %.1f kB" [file join doc datasheet $name.png] [expr {[file size $output] / 1024.0}]]
}

proc ::curves::main {argv} {
    variable folder
    variable curves
    variable failures
    lassign $argv folder jobs
    if {$folder eq ""} {
        puts stderr "usage: tclsh tcl/curves.tcl FOLDER ?JOBS?"
        exit 2
    }
    if {$jobs eq ""} {
        set jobs 2
    }
    set folder [file normalize $folder]
    foreach file {header.spice .spiceinit} {
        if {![file exists [file join $folder $file]]} {
            puts stderr "make datasheet: no [file join $folder $file]"
            exit 1
        }
    }
    set ::env(SPICE_USERINIT_DIR) $folder
    cd $folder

    set started [clock seconds]
    runAll $jobs
    if {[llength $failures] > 0} {
        puts stderr "make datasheet: [llength $failures] simulation checks failed, so no plot was drawn"
        exit 1
    }

    if {[catch {figures} lines]} {
        fail "figures: $lines"
    } else {
        set channel [open [file join $folder curves.txt] w]
        puts $channel [join $lines \n]
        close $channel
        puts [join $lines \n]
    }

    set footer [footer]
    foreach name [dict keys $curves] {
        plot $name $footer
    }
    if {[llength $failures] > 0} {
        exit 1
    }
    puts "make datasheet: [dict size $curves] curves in [expr {[clock seconds] - $started}] s,\
        figures in [file join $folder curves.txt]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::curves::main $argv
}
