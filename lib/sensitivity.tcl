# Mismatch sensitivity of lna9g5

namespace eval sensitivity {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Device groups whose kit models draw mismatch and take mm_ok
    variable groups {
        hbt  {npn13G2}
        rppd {rppd}
        mim  {cap_cmim}
        mos  {sg13_hv_nmos sg13_hv_pmos}
    }

    # Bench and figure of each studied quantity
    variable quantities {
        icc {supply icc_ma mA}
        s11 {sp s11_max_db dB}
    }
}

# Lines and errors that name the tool, from cli
interp alias {} sensitivity::say {} cli::say sensitivity
interp alias {} sensitivity::fail {} cli::fail sensitivity

# Netlist lines with their continuations joined
proc sensitivity::logical {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+"} {
            if {![llength $lines]} {
                fail "the netlist begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Name, model and nodes of an X line, or {} for any other line
proc sensitivity::instance {line} {
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [string trim $line] =]]
    if {![string match -nocase x* [lindex $words 0]]} {
        return {}
    }
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend positional $word
    }
    if {[llength $positional] < 2} {
        fail "cannot read the instance [string trim $line]"
    }
    return [list [lindex $words 0] [lindex $positional end] [lrange $positional 0 end-1]]
}

proc sensitivity::kinds {} {
    variable groups
    return [concat {*}[dict values $groups]]
}

# Instances whose models carry mismatch: {name model nodes}
proc sensitivity::instances {text} {
    set found {}
    foreach line [logical $text] {
        set device [instance $line]
        if {[llength $device] && [lindex $device 1] in [kinds]} {
            lappend found $device
        }
    }
    return $found
}

# Netlist with mm_ok=0 on every instance with mismatch except those kept ("*" keeps all)
proc sensitivity::restrict {text keep} {
    set lines {}
    foreach line [logical $text] {
        set device [instance $line]
        if {[llength $device] && [lindex $device 1] in [kinds] && $keep ne "*" && [lindex $device 0] ni $keep} {
            if {[regexp -nocase {\ymm_ok\s*=} $line]} {
                fail "[lindex $device 0] sets mm_ok already"
            }
            append line " mm_ok=0"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Schematic name of each npn13G2 instance, matched on its labelled c, b and e nets
proc sensitivity::hbt_names {text devices} {
    set schematic {}
    foreach device $devices {
        lassign $device name kind pins
        if {$kind eq "npn13G2"} {
            lappend schematic $name [lrange $pins 0 2]
        }
    }
    set names [dict create]
    foreach device [instances $text] {
        lassign $device instance model nodes
        if {$model ne "npn13G2"} {
            continue
        }
        set candidates {}
        dict for {name pins} $schematic {
            set fits 1
            foreach net [lrange $nodes 0 2] pin $pins {
                # Nets that KLayout numbered ($209, \$209) carry no label, so they match any pin
                if {![string match {[$\\]*} $net] && ![string equal -nocase $net $pin]} {
                    set fits 0
                    break
                }
            }
            if {$fits} {
                lappend candidates $name
            }
        }
        # Instances in parallel (Q1A to Q1E) sit on the same nets and share out their names in order
        set groups [lsort -unique [lmap name $candidates {dict get $schematic $name}]]
        if {[llength $groups] != 1} {
            fail "$instance on [join [lrange $nodes 0 2] {, }] matches [llength $candidates] schematic HBTs ([join $candidates {, }])"
        }
        set free [lmap name $candidates {expr {$name in [dict values $names] ? [continue] : $name}}]
        if {![llength $free]} {
            fail "$instance is one more instance on [join [lrange $nodes 0 2] {, }] than the schematic's [join $candidates {, }]"
        }
        set name [lindex $free 0]
        dict set names $instance $name
    }
    return $names
}

# Cases as {name devices keep}: all on, each group alone, each HBT alone
proc sensitivity::cases {text hbts} {
    variable groups
    set devices [instances $text]
    set cases [list [list all "every device" *]]
    dict for {group models} $groups {
        set keep [lmap device $devices {expr {[lindex $device 1] in $models ? [lindex $device 0] : [continue]}}]
        lappend cases [list $group "[llength $keep] [join $models { and }]" $keep]
    }
    foreach instance [lsort -command [list sensitivity::by_name $hbts] [dict keys $hbts]] {
        lappend cases [list [dict get $hbts $instance] $instance [list $instance]]
    }
    return $cases
}

proc sensitivity::by_name {hbts a b} {
    return [string compare [dict get $hbts $a] [dict get $hbts $b]]
}

# Decks for every case, bench and seed; plan holds {bench corner figure} entries
proc sensitivity::prepare {subckt cases plan samples folder} {
    if {![string is integer -strict $samples] || $samples < 2} {
        fail "the sample count must be an integer of 2 or more, not '$samples'"
    }
    set jobs {}
    foreach case $cases {
        lassign $case name - keep
        set text [restrict $subckt $keep]
        foreach entry $plan {
            lassign $entry bench corner figure
            for {set seed 1} {$seed <= $samples} {incr seed} {
                set run [file join $folder $name $bench-$seed]
                file delete -force $run
                file mkdir $run
                if {[catch {ngspice::deck $bench $corner $text -mismatch 1 -seed $seed} deck]} {
                    fail $deck
                }
                ngspice::write_file [file join $run deck.sp] $deck
                lappend jobs [list "$name $bench $seed" $run [list $figure]]
            }
        }
    }
    return $jobs
}

# Samples read back from the logs as case -> figure -> values in seed order
proc sensitivity::samples {jobs} {
    if {[catch {ngspice::collect $jobs} results]} {
        fail $results
    }
    set samples [dict create]
    foreach job $jobs {
        lassign $job key - expect
        lassign $key name bench seed
        set figure [lindex $expect 0]
        set values {}
        if {[dict exists $samples $name $figure]} {
            set values [dict get $samples $name $figure]
        }
        lappend values [dict get $results $key $figure]
        dict set samples $name $figure $values
    }
    return $samples
}

# Mean and standard deviation (N - 1) of a list of numbers
proc sensitivity::spread {values} {
    if {[catch {size::spread $values} result]} {
        fail [regsub {^size: } $result ""]
    }
    return [lrange $result 0 1]
}

# Per case and figure: {mean sigma share}, the share being sigma^2 over the all-on sigma^2
proc sensitivity::summary {samples figures} {
    if {![dict exists $samples all]} {
        fail "no all-on case to share the variance of"
    }
    set result [dict create]
    foreach figure $figures {
        if {![dict exists $samples all $figure]} {
            fail "the all-on case has no $figure"
        }
        set total [lindex [spread [dict get $samples all $figure]] 1]
        if {$total <= 0} {
            fail "$figure does not vary with every mismatch on"
        }
        dict for {name values} $samples {
            if {![dict exists $values $figure]} {
                fail "case $name has no $figure"
            }
            lassign [spread [dict get $values $figure]] mean sigma
            dict set result $name $figure [list $mean $sigma [expr {($sigma / $total) ** 2}]]
        }
    }
    return $result
}

proc sensitivity::table {cases summary columns} {
    set head "| Case | Devices |"
    set rule "|---|---|"
    foreach column $columns {
        lassign $column figure label unit
        append head " $label mean ($unit) | $label sigma ($unit) | $label share |"
        append rule "---:|---:|---:|"
    }
    set lines [list $head $rule]
    foreach case $cases {
        lassign $case name devices
        set line "| $name | $devices |"
        foreach column $columns {
            lassign [dict get $summary $name [lindex $column 0]] mean sigma share
            append line [format " %.4f | %.4f | %.3f |" $mean $sigma $share]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc sensitivity::corner {spec name} {
    foreach corner [spec::corners $spec] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "$spec has no corner $name"
}

proc sensitivity::help {} {
    return [join {
        "usage: tclsh lib/sensitivity.tcl ?-netlist FILE? ?-corner NAME? ?-samples N? ?-j N? ?-out DIR?"
        ""
        "  -netlist FILE        build/extracted/lna9g5.spice, or build/netlist/lna9g5.spice"
        "  -corner NAME         corner of the specification for both benches (tt)"
        "  -supply-corner NAME  corner of the supply bench, over -corner"
        "  -sp-corner NAME      corner of the sp bench, over -corner"
        "  -samples N           seeds 1 to N in every case (60)"
        "  -j N                 ngspice runs at once (2)"
        "  -out DIR             folder for the runs and table.md (build/sensitivity)"
    } \n]
}

proc sensitivity::main {argv} {
    variable root
    variable quantities
    if {[lindex $argv 0] in {-help --help -h}} {
        puts [help]
        return 0
    }
    set options [cli::options sensitivity $argv [list \
        netlist [file join $root build extracted lna9g5.spice] \
        spec [file join $root signoff lna9g5.limits.toml] \
        sizing [file join $root designs lna9g5 sizing.tcl] \
        corner tt supply-corner "" sp-corner "" samples 60 j 2 \
        out [file join $root build sensitivity]]]
    set started [clock milliseconds]

    # read the block and name its HBTs after the schematic
    set netlist [dict get $options netlist]
    set subckt [wires::ported [wires::read_text $netlist] [topology::ports]]
    set hbts [hbt_names $subckt [topology::devices [size::read [dict get $options sizing]]]]
    dict for {instance name} $hbts {
        say "$instance is $name"
    }
    set cases [cases $subckt $hbts]

    # pick each bench's corner
    set spec [dict get $options spec]
    set plan {}
    set columns {}
    dict for {quantity entry} $quantities {
        lassign $entry bench figure unit
        set name [dict get $options $bench-corner]
        if {$name eq ""} {
            set name [dict get $options corner]
        }
        lappend plan [list $bench [corner $spec $name] $figure]
        lappend columns [list $figure $quantity $unit]
        say "$bench bench at $name for $figure"
    }

    # run every case with seeds 1 to N
    set samples [dict get $options samples]
    set folder [file normalize [dict get $options out]]
    set jobs [prepare $subckt $cases $plan $samples [file join $folder runs]]
    say "running [llength $jobs] decks, [llength $cases] cases of $samples samples, [dict get $options j] at a time"
    if {[catch {ngspice::run_all $jobs [dict get $options j] sensitivity} problem]} {
        fail $problem
    }

    # share each case's variance out of the all-on variance
    set summary [summary [samples $jobs] [lmap column $columns {lindex $column 0}]]
    set table [table $cases $summary $columns]
    ngspice::write_file [file join $folder table.md] $table
    puts ""
    puts $table
    puts ""
    foreach column $columns {
        lassign $column figure quantity
        set total 0.0
        foreach group {hbt rppd mim mos} {
            set total [expr {$total + [lindex [dict get $summary $group $figure] 2]}]
        }
        say [format "%s: the four groups alone add up to %.3f of the all-on variance" $quantity $total]
    }
    say "netlist $netlist, $samples samples per case"
    say "wrote [file join $folder table.md]"
    say [format "took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach part {units cli spec ngspice topology netlist size wires} {
        source [file join $sensitivity::root lib $part.tcl]
    }
    if {[catch {sensitivity::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
