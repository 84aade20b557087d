# Decks of the command benches, behind signoff's header and cells

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable osdi [file join $root build model rudiv.osdi]
}

proc ::deck::readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::deck::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# A bench deck of the project with the header, the cells and extra lines
# ahead of its body. Relative includes are made absolute, so the deck runs
# from any folder.
proc ::deck::compose {bench {extra {}}} {
    variable root
    set channel [open [file join $root $bench] r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list [lindex $lines 0] \
        ".include \"[setting SIGNOFF_HEADER]\"" \
        ".include \"[setting SIGNOFF_NETLIST]\""]
    lappend deck {*}$extra
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> path]
                && [file pathtype $path] eq "relative"} {
            set line ".include \"[file join $root $path]\""
        }
        lappend deck $line
    }
    return [join $deck \n]
}

# Deck lines that load the compiled Verilog-A model
proc ::deck::modelLines {} {
    variable osdi
    if {![file readable $osdi]} {
        error "no compiled model at $osdi (make model builds it)"
    }
    return [list ".control" "pre_osdi $osdi" ".endc"]
}

# Run a deck in batch mode in a folder. A non-zero exit or an error line in
# the log fails, and the log is returned.
proc ::deck::run {folder name text} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set channel [open [file join $folder $name.log] r]
    set log [read $channel]
    close $channel
    if {$failed} {
        error "ngspice failed on $name.sp: [lindex [split [string trim $message] \n] end]"
    }
    set errors [measure::simulatorErrors $log]
    if {[llength $errors] > 0} {
        error "ngspice on $name.sp: [lindex $errors 0]"
    }
    return $log
}
