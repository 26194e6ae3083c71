# Corner crossings of lna9g5

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable benches {supply sp noise stress}
}

# Lines and errors that name the tool, from cli
interp alias {} crossings::say {} cli::say crossings
interp alias {} crossings::fail {} cli::fail crossings

# Slow HBT and MOS when cold, fast when hot, with res and cap at both ends
proc crossings::points {vdd} {
    set result {}
    foreach {side hbt mos temp} {slow_cold wcs ss -40 fast_hot bcs ff 125} {
        foreach res {wcs bcs} {
            foreach cap {wcs bcs} {
                lappend result [dict create name ${side}_res_${res}_cap_${cap} \
                    temp $temp vdd $vdd mos $mos hbt $hbt res $res cap $cap]
            }
        }
    }
    return $result
}

# Corner rows fed by the benches: {name figure bench value bound limit unit judged vdd}
proc crossings::rows {path vdd} {
    variable benches
    set result {}
    foreach row [spec::limits $path] {
        foreach key {name figure unit} {
            if {![dict exists $row $key]} {
                fail "$path: a row has no '$key'"
            }
        }
        set name [dict get $row name]
        if {[dict exists $row samples]} {
            continue
        }
        if {![regexp {^([a-z0-9_]+)\.([A-Za-z0-9_]+)$} [dict get $row figure] -> bench value]} {
            fail "$path: row $name has a figure '[dict get $row figure]' that is not bench.value"
        }
        if {$bench ni $benches} {
            continue
        }
        set bounds [lmap key {min max} {expr {[dict exists $row $key] ? $key : [continue]}}]
        if {[llength $bounds] != 1} {
            fail "$path: row $name needs exactly one of min and max"
        }
        set bound [lindex $bounds 0]
        set limit [dict get $row $bound]
        if {![string is double -strict $limit]} {
            fail "$path: row $name has a limit '$limit' that is not a number"
        }
        set judged [expr {!([dict exists $row stretch] && [dict get $row stretch])}]
        set supply $vdd
        if {[dict exists $row at vdd]} {
            set supply [dict get $row at vdd]
        }
        lappend result [dict create name $name figure [dict get $row figure] bench $bench value $value \
            bound $bound limit $limit unit [dict get $row unit] judged $judged vdd $supply]
    }
    if {![llength $result]} {
        fail "$path has no corner row for the benches $benches"
    }
    return $result
}

# Supply of each bench, which every row of that bench must agree on
proc crossings::supplies {rows} {
    set result [dict create]
    foreach row $rows {
        set bench [dict get $row bench]
        set vdd [dict get $row vdd]
        if {[dict exists $result $bench] && [dict get $result $bench] != $vdd} {
            fail "rows of the $bench bench ask for [dict get $result $bench] V and $vdd V"
        }
        dict set result $bench $vdd
    }
    return $result
}

# Write a deck for each bench at each crossing and return the jobs
proc crossings::prepare {subckt points rows folder} {
    set supplies [supplies $rows]
    set jobs {}
    foreach point $points {
        dict for {bench vdd} $supplies {
            set expect [lsort -unique [lmap row $rows {expr {[dict get $row bench] eq $bench ? [dict get $row value] : [continue]}}]]
            set run [file join $folder [dict get $point name]-$bench]
            file delete -force $run
            file mkdir $run
            if {[catch {ngspice::deck $bench [dict replace $point vdd $vdd] $subckt} deck]} {
                fail $deck
            }
            ngspice::write_file [file join $run deck.sp] $deck
            lappend jobs [list "$bench [dict get $point name]" $run $expect]
        }
    }
    return $jobs
}

# Figures of the runs as crossing -> bench.value -> number
proc crossings::figures {jobs} {
    if {[catch {ngspice::collect $jobs} results]} {
        fail $results
    }
    set figures [dict create]
    dict for {key values} $results {
        lassign $key bench point
        dict for {name value} $values {
            dict set figures $point $bench.$name $value
        }
    }
    return $figures
}

# Worst value of a figure over the crossings: {value crossing}
proc crossings::worst {figures figure bound} {
    if {$bound ni {min max}} {
        fail "a bound is min or max, not '$bound'"
    }
    if {![dict size $figures]} {
        fail "no crossing to judge $figure on"
    }
    set worst {}
    dict for {point values} $figures {
        if {![dict exists $values $figure]} {
            fail "no $figure at $point"
        }
        set value [dict get $values $figure]
        if {![string is double -strict $value]} {
            fail "$figure at $point is '$value', not a number"
        }
        if {$worst eq "" || ($bound eq "min" ? $value < [lindex $worst 0] : $value > [lindex $worst 0])} {
            set worst [list $value $point]
        }
    }
    return $worst
}

proc crossings::meets {value bound limit} {
    return [expr {$bound eq "min" ? $value >= $limit : $value <= $limit}]
}

# Each row's worst crossing: {name value crossing limit_text verdict judged met}
proc crossings::judge {figures rows} {
    set result {}
    foreach row $rows {
        dict with row {}
        lassign [worst $figures $figure $bound] worst point
        set met [meets $worst $bound $limit]
        set sign [expr {$bound eq "min" ? ">=" : "<="}]
        set verdict [expr {$met ? "met" : "missed"}]
        if {!$judged} {
            append verdict " (stretch, not judged)"
        }
        lappend result [list $name [format %.3f $worst] $point [string trim "$sign $limit $unit"] $verdict $judged $met]
    }
    return $result
}

proc crossings::table {verdicts} {
    set lines [list "| Row | Worst | Crossing | Limit | Verdict |" "|---|---:|---|---|---|"]
    foreach verdict $verdicts {
        lassign $verdict name value point limit text
        lappend lines "| $name | $value | $point | $limit | $text |"
    }
    return [join $lines \n]
}

proc crossings::help {} {
    return [join {
        "usage: tclsh lib/crossings.tcl ?-netlist FILE? ?-spec FILE? ?-out DIR? ?-j N?"
        ""
        "  -netlist FILE  extracted netlist (build/extracted/lna9g5.spice)"
        "  -spec FILE     limits (signoff/lna9g5.limits.toml)"
        "  -out DIR       folder for the runs and table.md (build/crossings)"
        "  -j N           ngspice runs at once (2)"
    } \n]
}

proc crossings::main {argv} {
    variable root
    if {[lindex $argv 0] in {-help --help -h}} {
        puts [help]
        return 0
    }
    set options [cli::options crossings $argv [list \
        netlist [file join $root build extracted lna9g5.spice] \
        spec [file join $root signoff lna9g5.limits.toml] \
        out [file join $root build crossings] \
        j 2]]
    set started [clock milliseconds]

    # read the rows and the block
    set spec [dict get $options spec]
    set vdd [dict get [lindex [spec::corners $spec] 0] vdd]
    set rows [rows $spec $vdd]
    set netlist [dict get $options netlist]
    set subckt [wires::ported [wires::read_text $netlist] [topology::ports]]
    set points [points $vdd]
    say "[llength $rows] rows from $spec, [llength $points] crossings, netlist $netlist"

    # run every bench at every crossing
    set folder [file normalize [dict get $options out]]
    set jobs [prepare $subckt $points $rows [file join $folder runs]]
    say "running [llength $jobs] decks, [dict get $options j] at a time"
    if {[catch {ngspice::run_all $jobs [dict get $options j] crossings} problem]} {
        fail $problem
    }

    # judge the rows from the logs and write the table
    set verdicts [judge [figures $jobs] $rows]
    set table [table $verdicts]
    ngspice::write_file [file join $folder table.md] $table
    puts ""
    puts $table
    puts ""
    foreach verdict $verdicts {
        lassign $verdict name value point limit text judged met
        if {$judged && !$met} {
            say "$name missed its limit: $value at $point, limit $limit"
        }
    }
    say "wrote [file join $folder table.md]"
    say [format "took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach part {units cli spec ngspice topology wires} {
        source [file join $crossings::root lib $part.tcl]
    }
    if {[catch {crossings::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
