# SPICE netlist of the block

namespace eval netlist {}

proc netlist::number {value} {
    return [format %.6g $value]
}

# One device line in the form xschem writes for the kit's symbols
proc netlist::device_line {name kind pins params {inductors model}} {
    set n netlist::number
    switch -- $kind {
        npn13G2 {
            return "X$name [join $pins] npn13G2 Nx=[dict get $params nx]"
        }
        rppd {
            lassign $pins plus minus
            return "X$name $plus $minus VSS rppd w=[$n [dict get $params w]] l=[$n [dict get $params l]] m=1 b=[dict get $params b]"
        }
        cap_cmim {
            return "X$name [join $pins] cap_cmim w=[$n [dict get $params w]] l=[$n [dict get $params l]] m=1"
        }
        sg13_hv_nmos - sg13_hv_pmos {
            return "X$name [join $pins] $kind w=[$n [dict get $params w]] l=[$n [dict get $params l]] ng=[dict get $params ng] m=1"
        }
        inductor {
            lassign $pins plus minus substrate
            if {$inductors eq "ideal"} {
                # Ideal coil with the series loss of the spiral at its Q
                set l [dict get $params l]
                set r [dict get $params rs]
                return "L$name $plus ${name}_mid [$n $l]\nR$name ${name}_mid $minus [$n $r]"
            }
            return "X$name [join $pins] inductor w=[$n [dict get $params w]] s=[$n [dict get $params s]] d=[$n [dict get $params d]] nr_r=[dict get $params nr_r] m=1"
        }
        default {
            error "no netlist form for device kind '$kind'"
        }
    }
}

# The block as a subcircuit. With wiring set, the sizing's wiring capacitance (from
# size -parasitics) is added, for the sizing's own decks: a capacitor from a net to
# VSS, or between two nets.
proc netlist::spice {sizing {inductors model} {wiring 0}} {
    set lines [list ".subckt lna9g5 [join [topology::ports]]"]
    foreach device [topology::devices $sizing] {
        lassign $device name kind pins params
        lappend lines [device_line $name $kind $pins $params $inductors]
    }
    if {$wiring && [dict exists $sizing wiring]} {
        set index 0
        foreach {nets c} [dict get $sizing wiring] {
            set pins [expr {[llength $nets] == 1 ? [list {*}$nets VSS] : $nets}]
            lappend lines "CW[incr index] [join $pins] [number $c]"
        }
    }
    lappend lines ".ends lna9g5"
    return [join $lines \n]
}
