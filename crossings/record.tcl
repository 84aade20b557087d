# Crossing record from the logs of make crossings, as Markdown tables
#   tclsh crossings/record.tcl build/crossings RUN ...
# Exits 1 after writing the record when any simulation failed.

set figurePattern {^[a-z_][a-z0-9_]*=[^,]*(, [a-z_][a-z0-9_]*=[^,]*)*( and [0-9]+ more)?$}

proc cell {text} {
    string map {| \\|} $text
}

proc readLog {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

lassign $argv folder
set runs [lrange $argv 1 end]
if {$folder eq "" || [llength $runs] == 0} {
    puts stderr "usage: tclsh crossings/record.tcl FOLDER RUN ..."
    exit 2
}

# commit of the run
set commit [exec git rev-parse --short HEAD]
set changed [exec git status --porcelain -- cells benches tcl signoff crossings]
if {$changed ne ""} {
    append commit ", with uncommitted changes to the cells, benches or configuration"
}

set figures {}
set rows {}
set failures {}
foreach run $runs {
    set path [file join $folder $run.log]
    if {![file exists $path]} {
        lappend failures "$run: no log"
        continue
    }
    set text [readLog $path]
    if {![regexp -line {^exit (\d+)$} $text -> status]} {
        lappend failures "$run: signoff sim did not finish"
    } elseif {$status > 1} {
        lappend failures "$run: signoff sim stopped with exit code $status"
    }
    set printed 0
    foreach line [split $text \n] {
        if {[regexp {^row ([^,]+), ([^:]+): (.*)$} $line -> row status detail]} {
            lappend rows [list $run $row $status $detail]
            if {[string match "not measured*" $status]} {
                lappend failures "$run: row $row not measured"
            }
        } elseif {[regexp {^(\w[\w-]*) (\w[\w.+-]*(?: [a-z_]\w*=\S+)*): (.*)$} $line -> bench point summary]} {
            incr printed
            set failed [expr {![regexp $figurePattern $summary]}]
            lappend figures [list $point $bench $summary $failed]
            if {$failed} {
                lappend failures "$run: $bench at $point failed"
            }
        }
    }
    if {$printed == 0} {
        lappend failures "$run: no bench printed anything"
    }
}

puts "Run on commit $commit."
puts ""
puts "| Point | Bench | Figures |"
puts "|---|---|---|"
foreach entry $figures {
    lassign $entry point bench summary failed
    if {$failed} {
        set summary "run failed: $summary"
    }
    puts "| [cell $point] | $bench | [cell $summary] |"
}
puts ""
puts "| Run | Row | Status | Worst and spread |"
puts "|---|---|---|---|"
foreach entry $rows {
    lassign $entry run row status detail
    puts "| $run | $row | $status | [cell $detail] |"
}

if {[llength $failures] > 0} {
    foreach failure $failures {
        puts stderr "crossings: $failure"
    }
    exit 1
}
