# lna9g5 device list

# Each entry: name kind pins. Pins follow the xschem symbol order,
# kind is the kit's PCell or model name.
namespace eval topology {
    variable table {
        Q1    npn13G2      {x1 b1 e1 VSS}
        Q2    npn13G2      {c2 b2 x1 VSS}
        Q3    npn13G2      {x3 b3 VSS VSS}
        Q6    npn13G2      {c3 b2 x3 VSS}
        Q4    npn13G2      {d4 d4 d5 VSS}
        Q5    npn13G2      {d5 d5 VSS VSS}
        LG    inductor     {g1 b1 VSS}
        LE    inductor     {e1 VSS VSS}
        L1    inductor     {vf c2 VSS}
        C2    cap_cmim     {RFIN g1}
        CEX   cap_cmim     {b1 e1}
        CBYP  cap_cmim     {b2 VSS}
        C1    cap_cmim     {c2 RFOUT}
        CDEC  cap_cmim     {vf VSS}
        CDAMP cap_cmim     {vf dmp}
        RDAMP rppd         {dmp VSS}
        CCOMP cap_cmim     {c3 VSS}
        CB3   cap_cmim     {vb b3}
        R1    rppd         {VCC b2}
        R3    rppd         {b2 d4}
        R2    rppd         {vf c2}
        RFEED rppd         {VCC vf}
        RBLEED rppd        {x1 VSS}
        ROUT  rppd         {RFOUT VSS}
        RB1   rppd         {vb g1}
        RB3   rppd         {vb b3}
        RREF  rppd         {pg VSS}
        RF    rppd         {vb VSS}
        MP1   sg13_hv_pmos {pg pg VCC VCC}
        MP2   sg13_hv_pmos {c3 pg VCC VCC}
        MF    sg13_hv_nmos {VCC c3 vb VSS}
    }
}

# Each device: name kind pins params, with values from the sizing dict
proc topology::devices {sizing} {
    variable table
    set devices {}
    foreach {name kind pins} $table {
        set key [string tolower $name]
        if {![dict exists $sizing $key]} {
            error "sizing has no entry for $name"
        }
        set params [dict get $sizing $key]
        foreach instance [instances $name $params] {
            lappend devices [list $instance $kind $pins [dict remove $params count]]
        }
    }
    return $devices
}

# Names of a device drawn as several equal instances in parallel (Q1A, Q1B, ...)
proc topology::instances {name params} {
    if {![dict exists $params count] || [dict get $params count] == 1} {
        return [list $name]
    }
    set count [dict get $params count]
    if {![string is integer -strict $count] || $count < 1 || $count > 26} {
        error "$name: instance count '$count' is not a whole number from 1 to 26"
    }
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names $name[format %c [expr {65 + $index}]]
    }
    return $names
}

# Every net of the block, in the order the table first names them
proc topology::nets {} {
    variable table
    set nets {}
    foreach {name kind pins} $table {
        foreach pin $pins {
            if {$pin ni $nets} {
                lappend nets $pin
            }
        }
    }
    return $nets
}

# Nets that benches probe and the layout labels in the top cell: vb for the loop
# bench, g1 for the wiring capacitance that size reads, pg so that the mirror's
# fingers can be found after extraction
proc topology::probed_nets {} {
    return {x1 b1 e1 c2 b2 x3 c3 d4 d5 vb g1 pg}
}

proc topology::ports {} {
    return {RFIN RFOUT VCC VSS}
}
