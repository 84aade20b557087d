# Record of signoff sim runs made outside CI: for each run, its command, the
# exit status, the row lines of its log and signoff's own table
# (spec/table.md), quoted whole
#   tclsh tcl/record.tcl FOLDER RUN ...
# FOLDER holds RUN.args (what followed "signoff sim"), RUN.exit, RUN.log and
# RUN.table.md for each run. Which rows are met, missed or not measured is
# signoff's to say. The record fails after it is written when a run left no
# table, log, command or exit status, or stopped with an exit status above 1
# (signoff sim exits 1 for a missed row, which the record shows and does not
# fail on).

namespace eval ::record {}

proc ::record::readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string trim $text]
}

# Lines of a signoff sim log that state a row's verdict
proc ::record::rowLines {log} {
    set lines {}
    foreach line [split $log \n] {
        if {[string match "row *" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Markdown of one run, and the list of what was missing or wrong
proc ::record::run {folder run} {
    set failures {}
    set text {}
    set files {}
    foreach kind {args exit log table.md} {
        set path [file join $folder $run.$kind]
        if {[file exists $path]} {
            dict set files $kind [readFile $path]
        } else {
            lappend failures "$run: no $run.$kind"
        }
    }
    lappend text "### $run" ""
    if {[dict exists $files args]} {
        lappend text "`signoff sim [dict get $files args]`" ""
    }
    if {[dict exists $files exit]} {
        set status [dict get $files exit]
        lappend text "Exit status $status." ""
        if {![string is integer -strict $status]} {
            lappend failures "$run: exit status '$status' is not a number"
        } elseif {$status > 1} {
            lappend failures "$run: signoff sim stopped with exit status $status"
        }
    }
    if {[dict exists $files log]} {
        set rows [rowLines [dict get $files log]]
        if {[llength $rows] == 0} {
            lappend failures "$run: the log holds no row line"
        }
        foreach line $rows {
            lappend text "    $line"
        }
        lappend text ""
    }
    if {[dict exists $files table.md]} {
        lappend text [dict get $files table.md]
    } else {
        lappend text "No table: signoff sim wrote no spec/table.md."
    }
    return [list [join $text \n] $failures]
}

proc ::record::main {argv} {
    lassign $argv folder
    set runs [lrange $argv 1 end]
    if {$folder eq "" || [llength $runs] == 0} {
        puts stderr "usage: tclsh tcl/record.tcl FOLDER RUN ..."
        return 2
    }

    set commit [exec git rev-parse --short HEAD]
    set changed [exec git status --porcelain -- cells layout benches tcl signoff crossings]
    if {$changed ne ""} {
        append commit ", with uncommitted changes to the cells, layout, benches or configuration"
    }
    puts "Run on commit $commit."

    set failures {}
    foreach run $runs {
        lassign [run $folder $run] text missing
        puts ""
        puts $text
        lappend failures {*}$missing
    }
    foreach failure $failures {
        puts stderr "record: $failure"
    }
    return [expr {[llength $failures] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::record::main $argv]
}
