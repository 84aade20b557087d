# Cases for tcl/record.tcl, the record of runs made outside CI

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl record.tcl]
set cases [file join $root tests cases record]

test record-quotes {a whole run is quoted: command, status, row lines and table} -body {
    lassign [record::run $cases tail_ss_cold] text failures
    list [llength $failures] \
        [string match "*`signoff sim rudiv.toml transfer --corner ss_cold --at code=8 --samples 200 -j 8`*" $text] \
        [string match "*Exit status 1.*" $text] \
        [string match "*    row transfer_error_mismatch, missed on the schematic: 2.28 %FS*1 outside*" $text] \
        [string match "*| ss_cold code=8 sample 55 |*" $text]
} -result {0 1 1 1 1}

test record-row-lines {only the verdict lines of a log are kept, in order} -body {
    record::rowLines "transfer tt: error_pct=0.2\nrow b, met\nnote: x\nrow a, missed\n"
} -result {{row b, met} {row a, missed}}

test record-no-table {a run with no table is written and fails} -body {
    lassign [record::run $cases no_table] text failures
    list [string match "*No table*" $text] $failures
} -result {1 {{no_table: no no_table.table.md}}}

test record-crash {an exit status above 1 fails} -body {
    lindex [record::run $cases crashed] 1
} -match glob -result {*crashed: signoff sim stopped with exit status 2*}

test record-no-rows {a log without a row line fails} -body {
    lindex [record::run $cases no_rows] 1
} -result {{no_rows: the log holds no row line}}

test record-garbled-exit {an exit status that is not a number fails} -body {
    lindex [record::run $cases bad_exit] 1
} -result {{bad_exit: exit status 'x' is not a number}}

test record-missing-run {a run with no files fails on each} -body {
    llength [lindex [record::run $cases nothing] 1]
} -result 4
