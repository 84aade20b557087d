# rudiv_ivpair: M7 in its own p-well inside a deep n-well, M8 below it in the substrate

load rudiv_ivpair -force
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# contact row on a tap or gate strip, with its metal1 cover
proc taps {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect mcon $x1 $y1 $x2 $y2
}

# Each device is nf 4 with 16 um fingers. The two inner fingers are the device
# (drain on the middle strip), the outer two are dummies tied to the source.
# Strips sit at 16.29 um pitch, gate contacts along the top.
set strips {-32.58 -16.29 0 16.29 32.58}

proc device {name x y} {
    box [expr {$x - 33.15}]um [expr {$y - 8.63}]um [expr {$x - 33.15}]um [expr {$y - 8.63}]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name w 16 l 16 nf 4 \
        guard 1 topc 1 botc 0 full_metal 1
}

proc wire_device {x y} {
    global strips

    # source strips down to a bar over the bottom of the guard ring
    foreach index {0 1 3 4} {
        set strip [expr {$x + [lindex $strips $index]}]
        rect metal1 [expr {$strip - 0.115}] [expr {$y - 8.6}] [expr {$strip + 0.115}] [expr {$y - 8.1}]
    }
    taps [expr {$x - 32.5}] [expr {$y - 8.715}] [expr {$x + 32.5}] [expr {$y - 8.545}]
    rect metal1 [expr {$x - 33.1}] [expr {$y - 8.775}] [expr {$x + 33.1}] [expr {$y - 8.485}]

    # dummy gates onto the outer strips
    rect metal1 [expr {$x - 32.695}] [expr {$y + 7.8}] [expr {$x - 32.415}] [expr {$y + 8.235}]
    rect metal1 [expr {$x + 32.415}] [expr {$y + 7.8}] [expr {$x + 32.695}] [expr {$y + 8.235}]

    # both gates onto the drain strip
    rect metal1 [expr {$x - 0.2}] [expr {$y + 7.8}] [expr {$x + 0.2}] [expr {$y + 8.235}]
}

# lower device M8, source and guard ring on VSS
set lower 0
device M8 0 $lower
wire_device 0 $lower

# upper device M7 in the deep n-well, source and guard ring on X
set upper 21.4
box -35.1um 10.8um 35.1um 32.0um
sky130::deep_nwell_draw
device M7 0 $upper
wire_device 0 $upper

# X: M8 drain and gates up to the source bar of M7
rect metal1 -0.2 [expr {$lower + 8.0}] 0.2 [expr {$upper - 8.6}]

# VREG: M7 drain and gates up to the top of the n-well ring
rect metal1 -0.2 [expr {$upper + 8.0}] 0.2 32.1
taps -34.0 31.945 34.0 32.115

# ports
proc pin {name x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal1
    port make
}
pin VREG -1.0 31.885 1.0 32.175
pin VSS -1.0 [expr {$lower - 8.775}] 1.0 [expr {$lower - 8.485}]
pin X -1.0 [expr {$upper - 8.775}] 1.0 [expr {$upper - 8.485}]

select top cell
drc on
drc check
drc catchup
puts "Magic DRC: [drc list count total] errors"

gds write build/gds/rudiv_ivpair.gds
quit -noprompt
