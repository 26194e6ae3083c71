# Drawn schematic against the grid netlist

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {units cli spec ngspice topology netlist spiral size xschem emit} {
    source [file join $root lib $part.tcl]
}
set cases [file join $root tests cases]
set scratch [file join $root build xschem tests]
file mkdir $scratch

if {[file normalize $argv0] eq [file normalize [info script]]} {
    testConstraint full [expr {[info exists env(LAMBDAMATCH_FULL)] && $env(LAMBDAMATCH_FULL) eq "1"}]
}

proc progress {message} {
    puts "xschem.test: $message"
    flush stdout
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Write a schematic of the sizing and netlist it with xschem
proc netlist_of {name text} {
    set schematic [spit [file join $::scratch $name.sch] $text]
    set output [xschem::netlist $schematic [file join $::scratch $name.spice]]
    progress "netlisted $schematic"
    return [slurp $output]
}

# Ports and devices of a SPICE netlist: name -> {model nets params}
proc parse {text} {
    set ports {}
    set devices [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match -nocase .subckt* $line]} {
            set ports [lrange $line 2 end]
        }
        if {![string match {[XxRrCcLlQqMm]*} $line]} {
            continue
        }
        set first [lsearch -glob $line *=*]
        if {$first < 0} {
            set first [llength $line]
        }
        set nets [lrange $line 1 $first-2]
        set model [lindex $line $first-1]
        set params [lsort [lrange $line $first end]]
        dict set devices [lindex $line 0] [list $model $nets $params]
    }
    return [list $ports $devices]
}

# Pins each net joins, as NAME.POSITION
proc joins {devices} {
    set nets [dict create]
    dict for {name device} $devices {
        set position 0
        foreach net [lindex $device 1] {
            dict lappend nets $net $name.[incr position]
        }
    }
    dict for {net pins} $nets {
        dict set nets $net [lsort $pins]
    }
    return $nets
}

# Differences between two netlists. Nets are matched by the pins they join; a net
# may change its name only where the old name was made up by xschem (net1, net2).
proc differences {old new} {
    lassign [parse $old] old_ports old_devices
    lassign [parse $new] new_ports new_devices
    set found {}
    if {$old_ports ne $new_ports} {
        lappend found "ports $old_ports became $new_ports"
    }

    # Compare device models and parameters
    foreach name [lsort -unique [concat [dict keys $old_devices] [dict keys $new_devices]]] {
        if {![dict exists $new_devices $name]} {
            lappend found "$name is missing"
        } elseif {![dict exists $old_devices $name]} {
            lappend found "$name is new"
        } else {
            lassign [dict get $old_devices $name] old_model old_nets old_params
            lassign [dict get $new_devices $name] new_model new_nets new_params
            if {$old_model ne $new_model || $old_params ne $new_params} {
                lappend found "$name is $new_model $new_params, was $old_model $old_params"
            }
        }
    }

    # Compare nets by the pins they join
    set old_nets [joins $old_devices]
    set new_nets [joins $new_devices]
    set by_pins [dict create]
    dict for {net pins} $new_nets {
        dict set by_pins $pins $net
    }
    dict for {net pins} $old_nets {
        if {![dict exists $by_pins $pins]} {
            lappend found "net $net no longer joins exactly [join $pins]"
        } elseif {[set name [dict get $by_pins $pins]] ne $net && ![regexp {^#?net\d+$} $net]} {
            lappend found "net $net is now named $name"
        }
    }
    if {[dict size $old_nets] != [dict size $new_nets]} {
        lappend found "[dict size $old_nets] nets became [dict size $new_nets]"
    }
    return $found
}

# The grid netlist keeps the device values of its time, so each device takes the
# values that the committed sizing gives it and keeps the nets it was drawn with
proc with_values {grid sizing} {
    set values [dict create]
    foreach line [split [netlist::spice $sizing] \n] {
        if {[regexp {^(X\S+) .*? (npn13G2|rppd|cap_cmim|inductor|sg13_hv_nmos|sg13_hv_pmos) (.*)$} $line -> name model params]} {
            dict set values $name [list $model $params]
        }
    }
    set lines {}
    foreach line [split $grid \n] {
        if {[regexp {^(X\S+ .*? )(npn13G2|rppd|cap_cmim|inductor|sg13_hv_nmos|sg13_hv_pmos) .*$} $line -> head model]
            && [dict exists $values [lindex $line 0]]} {
            lassign [dict get $values [lindex $line 0]] - params
            set line "$head$model $params"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

set sizing [size::read [file join $root designs lna9g5 sizing.tcl]]
set grid [with_values [slurp [file join $cases lna9g5_grid_netlist.spice]] $sizing]

test xschem-1.1 "the drawn schematic netlists as the grid one: devices, nets and ports" -constraints full -body {
    set drawn [netlist_of lna9g5 [xschem::schematic $sizing]]
    set found [differences $grid $drawn]
    lassign [parse $drawn] ports devices
    progress "[dict size $devices] devices, [dict size [joins $devices]] nets, [llength $found] differences"
    join $found \n
} -result {}

# Shift the wire that leaves LG toward Q1A by 10 units: LG.m is then open
test xschem-2.1 "a moved wire in a copy of the schematic fails the comparison" -constraints full -body {
    set text [xschem::schematic $sizing]
    set start [join [xschem::at LG.m]]
    lassign [xschem::at LG.m] x y
    set moved "N [expr {$x + 10}] $y "
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[string match "N $start *" $line]} {
            set line [string replace $line 0 [string length "N $start"] $moved]
            incr count
        }
        lappend lines $line
    }
    set found [differences $grid [netlist_of lna9g5_moved [join $lines \n]]]
    foreach line $found {
        progress "moved wire: $line"
    }
    list $count [expr {[llength $found] > 0}] [expr {[lsearch -glob $found "net b1 *"] >= 0}]
} -result {1 1 1}

# The draft sizing has one Q1 and one CDEC, which the drawing must take as well
test xschem-3.1 "the draft sizing draws and netlists as netlist::spice writes it" -constraints full -body {
    set draft [size::read [file join $cases sizing_draft.tcl]]
    # the draft predates RFEED and RBLEED, so they are added as layout.test adds them
    foreach {key value} {rfeed {r 100 w 20e-6 l 7.425e-6 b 0} rbleed {r 6000 w 1e-6 l 22.945e-6 b 0}} {
        if {![dict exists $draft $key]} {
            dict set draft $key $value
        }
    }
    set drawn [netlist_of draft [xschem::schematic $draft draft]]
    join [differences [netlist::spice $draft] $drawn] \n
} -result {}

# One Q1 and one CDEC take the single-instance branch of the drawing
test xschem-3.2 "the committed sizing with one Q1 and one CDEC draws and netlists as netlist::spice writes it" -constraints full -body {
    set single $sizing
    dict set single q1 count 1
    dict set single cdec count 1
    set drawn [netlist_of single [xschem::schematic $single single]]
    join [differences [netlist::spice $single] $drawn] \n
} -result {}

test xschem-4.1 "the cell name goes into the title and the symbol" -body {
    set text [xschem::schematic $sizing lna7g0]
    list [regexp {T \{lna7g0 cascode LNA, IHP SG13G2\}} $text] [regexp {T \{lna7g0\}} [xschem::symbol lna7g0]]
} -result {1 1}

test xschem-4.3 "the schematic holds no title symbol that prints the file's path or time" -body {
    set text [xschem::schematic $sizing]
    list [string first title.sym $text] [regexp {@path|@time_last_modified} $text]
} -result {-1 0}

test xschem-4.2 "every device of the sizing is drawn once, with the kit's attributes" -body {
    set text [xschem::schematic $sizing]
    set missing {}
    foreach device [topology::devices $sizing] {
        lassign $device name kind nets params
        set attributes [xschem::attributes $name $kind $params]
        if {[llength [lsearch -all -glob [split $text \n] "C {sg13g2_pr/$kind.sym} * {$attributes hide_texts=true}"]] != 1} {
            lappend missing $name
        }
    }
    set missing
} -result {}

# Testbenches: each committed xschem testbench, netlisted by xschem, against
# the committed plain deck, both on the committed block's schematic netlist at tt

set tb_benches {sp noise supply stress sp_wire noise_wire settle p1db drive}

# Figures of two runs that differ: dB figures by more than 0.01 dB, others by
# more than 0.1 % (or 1e-9 where the plain figure is 0); a figure that only one
# run printed is a difference too
proc tb_differences {plain netlisted} {
    set problems {}
    if {![dict size $plain]} {
        return [list "the plain deck printed no figure"]
    }
    foreach name [lsort -unique [concat [dict keys $plain] [dict keys $netlisted]]] {
        if {![dict exists $plain $name] || ![dict exists $netlisted $name]} {
            lappend problems "$name printed by one run only"
            continue
        }
        set a [dict get $plain $name]
        set b [dict get $netlisted $name]
        if {[regexp {_dbm?$} $name]} {
            set off [expr {abs($a - $b) > 0.01}]
        } elseif {$a == 0} {
            set off [expr {abs($b) > 1e-9}]
        } else {
            set off [expr {abs($b / $a - 1) > 1e-3}]
        }
        if {$off} {
            lappend problems "$name: plain $a, netlisted $b"
        }
    }
    return $problems
}

test xschem-6.1 "the comparison flags a dB figure 0.011 dB off but not 0.009 dB, a ratio just past 0.1 %, and a missing figure" -body {
    list [tb_differences {s21_db 19.0 icc_ma 5.0} {s21_db 19.009 icc_ma 5.0049}] \
        [tb_differences {s21_db 19.0 icc_ma 5.0} {s21_db 19.011 icc_ma 5.0051}] \
        [tb_differences {s21_db 19.0 icc_ma 5.0} {s21_db 19.0}] [tb_differences {} {}]
} -result {{} {{icc_ma: plain 5.0, netlisted 5.0051} {s21_db: plain 19.0, netlisted 19.011}} {{icc_ma printed by one run only}} {{the plain deck printed no figure}}}

test xschem-6.2 "a deck with a three-terminal element or two instances of the block is refused" -body {
    set bad1 "* t\nxdut a b c 0 lna9g5\nq1 a b c npn\n.control\n.endc\n.end"
    set bad2 "* t\nxdut a b c 0 lna9g5\nxdut2 a b c 0 lna9g5\n.control\n.endc\n.end"
    list [catch {xschem::testbench $bad1} a] $a [catch {xschem::testbench $bad2} b] $b
} -result {1 {testbench: no symbol for 'q1 a b c npn'} 1 {testbench: the deck holds 2 instances of lna9g5, not one}}

test xschem-6.3 "every bench's xschem testbench netlists to a deck that prints the plain deck's figures at tt" -constraints full -body {
    set design [file join $::root designs lna9g5]
    set block [file join $::root build netlist lna9g5.spice]
    if {![file exists $block]} {
        error "no schematic netlist at $block (run make netlist)"
    }
    set subckt [slurp $block]
    set corner [ngspice::typical]
    set folder [file join $::scratch tb]
    file delete -force $folder
    file mkdir $folder
    # Netlist each testbench beside copies of the block's schematic and symbol
    foreach name {lna9g5.sch lna9g5.sym} {
        file copy -force [file join $design xschem $name] [file join $folder $name]
    }
    set jobs {}
    foreach bench $::tb_benches {
        set schematic [file join $design xschem tb_$bench.sch]
        if {![file exists $schematic]} {
            error "no testbench $schematic"
        }
        file copy -force $schematic [file join $folder tb_$bench.sch]
        set netlisted [slurp [xschem::netlist [file join $folder tb_$bench.sch] [file join $folder out tb_$bench.spice] 0]]
        set lines [split [string map [list {{vdd}} [dict get $corner vdd]] $netlisted] \n]
        set deck [join [concat [lrange $lines 0 0] [ngspice::preamble $corner "" 0 {}] [lrange $lines 1 end]] \n]
        set run [file join $folder run-xschem-$bench]
        file mkdir $run
        ngspice::write_file [file join $run deck.sp] $deck
        lappend jobs [list xschem-$bench $run {}]
        set run [file join $folder run-plain-$bench]
        file mkdir $run
        ngspice::write_file [file join $run deck.sp] [ngspice::deck $bench $corner $subckt]
        lappend jobs [list plain-$bench $run {}]
    }
    progress "running [llength $jobs] decks, 2 at a time"
    set results [ngspice::run_all $jobs 2 xschem]
    set problems {}
    foreach bench $::tb_benches {
        set plain [dict get $results plain-$bench]
        set netlisted [dict get $results xschem-$bench]
        progress "$bench: [llength [dict keys $plain]] figures, [join [lrange [dict keys $plain] 0 3] {, }]"
        foreach problem [tb_differences $plain $netlisted] {
            lappend problems "$bench $problem"
        }
    }
    set problems
} -result {}

# The CACE datasheet and templates that emit writes
proc cace_views {} {
    return [emit::cace [size::read [file join $::root designs lna9g5 sizing.tcl]]]
}

test cace-1 "the datasheet carries the specification's limits: s11 at most -10, the stress bench at 2.75 V, ip1db as a stretch row that does not fail" -body {
    set yaml [dict get [cace_views] [file join cace lna9g5.yaml]]
    list [regexp {s11_max_db:\n[^\n]*\n[^\n]*\n        maximum:\n          value: -10\n} $yaml] \
        [regexp {  stress:.*?    conditions:\n      vdd:\n        typical: 2.75\n} $yaml] \
        [regexp {ip1db_dbm:\n[^\n]*\n[^\n]*\n        minimum:\n          value: -20\n          fail: false\n} $yaml] \
        [regexp {mismatch} $yaml]
} -result {1 1 1 0}

test cace-2 "a template writes mA figures in A, with no quotes, to CACE's data file" -body {
    set deck [emit::cace_deck "* t\nxdut a b vcc 0 lna9g5\nvcc vcc 0 {vdd}\n.control\nprint icc_ma\n.endc\n.end" {icc_ma nf_db}]
    list [string match "*let icc_ma_in_a = icc_ma / 1000\necho \$&icc_ma_in_a \$&nf_db > CACE{simpath}/CACE{filename}_CACE{N}.data\n.endc*" $deck] \
        [string match {*vcc vcc 0 CACE{vdd}*} $deck] [string first "\"" $deck]
} -result {1 1 -1}

test cace-3 "a deck without .endc is refused" -body {
    emit::cace_deck "* t\nxdut a b vcc 0 lna9g5\n.control\n.end" {nf_db}
} -returnCodes error -result {cace: the bench has no .endc}

test cace-4 "the committed datasheet and templates are what emit writes" -body {
    set problems {}
    dict for {path text} [cace_views] {
        set committed [file join $::root designs lna9g5 $path]
        if {![file exists $committed] || [slurp $committed] ne "$text\n"} {
            lappend problems $path
        }
    }
    set problems
} -result {}

cleanupTests
