# Cases for tcl/extracted.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl extracted.tcl]

set netlist [join {
    {.subckt cell VDD VSS A}
    {X0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=533.9 ps=3.98k w=4 l=1}
    {X1 A VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=5}
    {X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4}
    {X3 VDD A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10}
    {X4 VDD VDD VDD sky130_fd_pr__res_high_po_0p35 l=10}
    {C0 VDD VDD 1f}
    {.ends cell}
} \n]

test extracted-dead {a transistor with every terminal on one net is dropped} -body {
    lassign [extracted::strip $netlist] text dropped
    list $dropped [regexp -line {^X0 } $text] [regexp -line {^X2 } $text]
} -result {2 0 0}

test extracted-kept {transistors with a terminal elsewhere, resistors and capacitors stay} -body {
    lassign [extracted::strip $netlist] text dropped
    list [regexp -line {^X1 } $text] [regexp -line {^X3 } $text] [regexp -line {^X4 } $text] [regexp -line {^C0 } $text]
} -result {1 1 1 1}

test extracted-unchanged {a netlist with no dead transistor comes back as it was} -body {
    set text [join [lreplace [split $netlist \n] 1 1] \n]
    set text [join [lsearch -all -inline -not [split $text \n] {X2 *}] \n]
    lindex [extracted::strip $text] 0
} -result [join [lsearch -all -inline -not [lreplace [split $netlist \n] 1 1] {X2 *}] \n]

test extracted-no-subckt {a file with no subcircuit is refused} -setup {
    set from [makeFile "* nothing here" empty.spice]
    set to [file join [temporaryDirectory] out.spice]
} -body {
    extracted::main [list $from $to]
} -returnCodes error -match glob -result {*no .subckt}
