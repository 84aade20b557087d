# Runs every *.test file here and prints one summary line
#   tclsh tests/all.tcl
# A failing test fails the run unless tests/known_misses lists it with a reason.

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -verbose {error} -testdir $here
set ::failedTests {}

# wrap test so that failures are known by name
rename ::tcltest::test ::tcltest::PlainTest
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::PlainTest $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failedTests $name
    }
}

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set misses {}
set missFile [file join $here known_misses]
if {[file exists $missFile]} {
    set channel [open $missFile r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend misses [lindex $line 0]
    }
    close $channel
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
set unlisted {}
foreach name $::failedTests {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
foreach name $misses {
    if {$name ni $::failedTests} {
        puts "listed miss now passes, remove it from known_misses: $name"
        lappend unlisted $name
    }
}
if {$skipped > 0} {
    puts "skipped tests count as failures here: $skipped"
}
puts "tcl: $passed passed, $failed failed"
if {[llength $unlisted] > 0 || $skipped > 0 || $passed == 0} {
    puts "unlisted failures: $unlisted"
    exit 1
}
exit 0
