# Cases for tcl/devices.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl devices.tcl]

set schematic {
* a small cell
.subckt cell VDD VSS IN OUT
XM1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1 as=1
+ pd=5 ps=5 $ input
XM2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2 as=2 pd=9 ps=9
R1 MID VDD 10k
.ends cell
}

# fingers in another order, one with drain and source swapped, a dummy
set extracted {
.subckt cell VDD VSS IN OUT
X0 VDD mid OUT VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=1
X1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=1
X2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=1
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=1
.ends
}

test devices-fingers {each schematic device gets its fingers, dummies left out} -body {
    devices::fingers $schematic $extracted cell
} -result {xm2 {x0 x2} xm1 x1}

test devices-same {a schematic against itself gives one finger a device} -body {
    devices::fingers $schematic $schematic cell
} -result {xm1 xm1 xm2 xm2}

test devices-stranger {a finger on nets of no schematic device fails} -body {
    devices::fingers $schematic [string map {"X1 mid IN VSS" "X1 mid OUT VSS"} $extracted] cell
} -returnCodes error -match glob -result {*x1 * matches no schematic device}

test devices-missing {a schematic device with no finger fails} -body {
    devices::fingers $schematic [string map {"X1 mid IN VSS VSS sky130_fd_pr__nfet_01v8" ""} $extracted] cell
} -returnCodes error -match glob -result {*no finger of xm1*}

test devices-no-cell {a netlist without the cell fails} -body {
    devices::fingers $schematic $extracted other
} -returnCodes error -match glob -result {*no subcircuit other*}

test devices-vector {the model instance under a subcircuit path} -body {
    devices::vector xdut.xcore x4 sky130_fd_pr__pfet_01v8_lvt id
} -result {@m.xdut.xcore.x4.msky130_fd_pr__pfet_01v8_lvt[id]}

# saturation margins and diode-connected devices

set biased {
.subckt amp VDD VSS IN OUT BIAS
XM1 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=1 as=1 pd=5 ps=5
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1 as=1 pd=5 ps=5
XM3 VDD OUT OUT VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1 as=1 pd=5 ps=5
XM4 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1 as=1 pd=5 ps=5
.ends amp
}

test devices-diodes {gate on drain, either way round, is diode-connected} -body {
    devices::diodes $biased amp
} -result {xm1 xm3}

test devices-diodes-none {a cell without diodes gives none} -body {
    devices::diodes $schematic cell
} -result {}

test devices-margins {|Vds| - |Vdsat| of each finger left, in that order} -body {
    devices::margins $schematic cell [devices::fingers $schematic $extracted cell] xdut {xm1}
} -result [concat {*}[lmap finger {x0 x2} {
    set vds "@m.xdut.$finger.msky130_fd_pr__pfet_01v8\[vds\]"
    set vdsat "@m.xdut.$finger.msky130_fd_pr__pfet_01v8\[vdsat\]"
    list margin_xm2_$finger [list $vds $vdsat] "abs($vds) - abs($vdsat)"
}]]

test devices-margins-model {each finger takes its own device's model} -body {
    lindex [devices::margins $schematic cell [devices::fingers $schematic $extracted cell] xdut {xm2}] 1
} -result [list {@m.xdut.x1.msky130_fd_pr__nfet_01v8[vds]} {@m.xdut.x1.msky130_fd_pr__nfet_01v8[vdsat]}]

test devices-margins-empty {leaving out every device fails} -body {
    devices::margins $schematic cell [devices::fingers $schematic $extracted cell] xdut {xm1 xm2}
} -returnCodes error -match glob -result {*no saturated finger left*}

test devices-margins-unknown {a finger list naming no schematic device fails} -body {
    devices::margins $schematic cell {xm9 x0} xdut {}
} -returnCodes error -match glob -result {*no device xm9*}
