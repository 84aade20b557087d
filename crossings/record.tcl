# Crossing record from make crossings: for each run, its signoff sim command,
# the exit status and signoff's own table (spec/table.md), quoted whole
#   tclsh crossings/record.tcl build/crossings RUN ...
# Which rows are met, missed or not measured is signoff's to say, in its
# table. The record fails after it is written when a run left no table, no
# exit status, or stopped with an exit status above 1 (signoff sim exits 1
# for a missed row, which the record shows and does not fail on).

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string trim $text]
}

lassign $argv folder
set runs [lrange $argv 1 end]
if {$folder eq "" || [llength $runs] == 0} {
    puts stderr "usage: tclsh crossings/record.tcl FOLDER RUN ..."
    exit 2
}

# commit of the run
set commit [exec git rev-parse --short HEAD]
set changed [exec git status --porcelain -- cells layout benches tcl signoff crossings]
if {$changed ne ""} {
    append commit ", with uncommitted changes to the cells, layout, benches or configuration"
}

puts "Run on commit $commit."
set failures {}
foreach run $runs {
    puts ""
    puts "### $run"
    puts ""
    set files {}
    foreach kind {args exit table.md} {
        set path [file join $folder $run.$kind]
        if {[file exists $path]} {
            dict set files $kind [readFile $path]
        } else {
            lappend failures "$run: no $run.$kind"
        }
    }
    if {[dict exists $files args]} {
        puts "`signoff sim crossings/rudiv.toml [dict get $files args] --samples 0`"
        puts ""
    }
    if {[dict exists $files exit]} {
        set status [dict get $files exit]
        puts "Exit status $status."
        puts ""
        if {![string is integer -strict $status]} {
            lappend failures "$run: exit status '$status' is not a number"
        } elseif {$status > 1} {
            lappend failures "$run: signoff sim stopped with exit status $status"
        }
    }
    if {[dict exists $files table.md]} {
        puts [dict get $files table.md]
    } else {
        puts "No table: signoff sim wrote no spec/table.md."
    }
}

if {[llength $failures] > 0} {
    foreach failure $failures {
        puts stderr "crossings: $failure"
    }
    exit 1
}
