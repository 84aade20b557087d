# Core transistors in a netlist, schematic or extracted, found by their nets
#
# An extracted netlist names its fingers X0, X1 and so on, in no fixed
# order, so benches that read a device's current or saturation find its
# fingers by model, gate and channel nets, which the layout labels. Drain
# and source may come swapped in a finger, so the channel nets are a set.

namespace eval ::devices {
    # triode by design (M1/M2, M14) or off in operation (start-up)
    variable unsaturated {xm1 xm2 xm14 xmsr xmsu}
}

# Element lines of one subcircuit, continuation lines joined, comments and
# trailing $ remarks left out
proc ::devices::subcircuit {text cell} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] > 0} {
                lset joined end "[lindex $joined end] [string range $line 1 end]"
            }
            continue
        }
        lappend joined $line
    }
    set inside 0
    set found 0
    set lines {}
    foreach line $joined {
        set line [string trim [lindex [split $line \$] 0]]
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && $line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    if {!$found} {
        error "devices: no subcircuit $cell in the netlist"
    }
    return $lines
}

# The kit's MOS instances of a subcircuit: name, model, gate and the set of
# channel nets, all in lower case
proc ::devices::transistors {text cell} {
    set result {}
    foreach line [subcircuit $text $cell] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string index [lindex $words 0] 0] ne "x"} {
            continue
        }
        set nodes {}
        set model {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nodes $word
        }
        set model [lindex $nodes end]
        if {![regexp {^sky130_fd_pr__[np]fet_} $model] || [llength $nodes] != 5} {
            continue
        }
        lassign $nodes drain gate source
        if {$drain eq $gate && $gate eq $source} {
            # dummy finger at the end of a row
            continue
        }
        lappend result [dict create name [lindex $words 0] model $model gate $gate \
            channel [lsort [list $drain $source]]]
    }
    return $result
}

proc ::devices::signature {device} {
    list [dict get $device model] [dict get $device gate] {*}[dict get $device channel]
}

# Fingers of each schematic device: a dict from the schematic name (xm1 and
# so on) to the instance names in the other netlist. Every schematic device
# must have at least one finger, and every finger a schematic device.
proc ::devices::fingers {schematicText otherText cell} {
    set owners {}
    foreach device [transistors $schematicText $cell] {
        set key [signature $device]
        if {[dict exists $owners $key]} {
            error "devices: [dict get $device name] and [dict get $owners $key] share model and nets"
        }
        dict set owners $key [dict get $device name]
    }
    set result {}
    foreach device [transistors $otherText $cell] {
        set key [signature $device]
        if {![dict exists $owners $key]} {
            error "devices: [dict get $device name] ([join $key { }]) matches no schematic device"
        }
        dict lappend result [dict get $owners $key] [dict get $device name]
    }
    dict for {key name} $owners {
        if {![dict exists $result $name]} {
            error "devices: no finger of $name ([join $key { }])"
        }
    }
    return $result
}

# ngspice's name of a finger's model instance, for @...[id] and the like,
# under an instance path such as xdut.xwired.xcore
proc ::devices::vector {path finger model parameter} {
    return "@m.$path.$finger.m$model\[$parameter\]"
}

# Model of a schematic device
proc ::devices::model {schematicText cell name} {
    foreach device [transistors $schematicText $cell] {
        if {[dict get $device name] eq $name} {
            return [dict get $device model]
        }
    }
    error "devices: no device $name in $cell"
}

# Schematic devices with the gate on a channel net (diode-connected)
proc ::devices::diodes {schematicText cell} {
    set result {}
    foreach device [transistors $schematicText $cell] {
        if {[dict get $device gate] in [dict get $device channel]} {
            lappend result [dict get $device name]
        }
    }
    return $result
}

# Saturation margin |Vds| - |Vdsat| of every finger of the devices not in
# skip: three items a finger, the column name, the two vectors to save and
# the expression
proc ::devices::margins {schematicText cell fingers path skip} {
    set result {}
    dict for {device list} $fingers {
        if {$device in $skip} {
            continue
        }
        set model [model $schematicText $cell $device]
        foreach finger $list {
            set vds [vector $path $finger $model vds]
            set vdsat [vector $path $finger $model vdsat]
            lappend result margin_${device}_$finger [list $vds $vdsat] "abs($vds) - abs($vdsat)"
        }
    }
    if {[llength $result] == 0} {
        error "devices: no saturated finger left in $cell"
    }
    return $result
}
