# Wiring inductance of the RF wires

namespace eval wires {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Metal thickness in um, from $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf
    # (CONDUCTOR TopMetal2 THICKNESS=3.0, TopMetal1 THICKNESS=2.0, Metal5 THICKNESS=0.490,
    # Metal1 THICKNESS=0.420), the same heights as libs.tech/klayout/tech/d25/sg13g2_beol.lyd25
    variable thickness {Metal1 0.42 Metal5 0.49 TopMetal1 2.0 TopMetal2 3.0}

    # Terminals of each kind ahead of its substrate pin
    variable terminals {npn13G2 3 inductor 2 cap_cmim 2 rppd 2}

    # Where each wire of the layout template sits: the device pins at its far end,
    # each as {kind {nets of its terminals} net of the pin that moves ?every?}, "*"
    # for a net with no label. A joint marked "every" moves the pins of all devices
    # that fit it, for the Q1 instances in parallel, and any other joint must fit
    # exactly one device. Wires are placed in this order, so a wire nearer the rest
    # of its net comes before the ones that continue it towards the device. Q2's base
    # moves off b2 rather than CBYP, because R1, R3 and Q6 reach b2 at CBYP through
    # the channel.
    #
    # The ground bars come first on their joints: each runs from the ground pins
    # beside a port to where a return lands on the ground plane, and the short
    # jumpers of CBYP and CDEC continue it to the plates.
    variable joints {
        {RFIN to C2}            {{cap_cmim {RFIN *} RFIN}}
        {LG LB to C2}           {{cap_cmim {RFIN *} *}}
        {LG LB jumper to C2}    {{cap_cmim {RFIN *} *}}
        {LG LA to Q1 base}      {{inductor {b1 *} b1}}
        {Q1 base bus}           {{npn13G2 {x1 b1 e1} b1 every}}
        {Q1 emitter to LE}      {{inductor {e1 VSS} e1}}
        {Q1 emitter bar}        {{npn13G2 {x1 b1 e1} e1 every}}
        {LE to RFIN ground}     {{inductor {e1 VSS} VSS}}
        {CBYP to RFOUT ground}  {{cap_cmim {b2 VSS} VSS}}
        {CBYP to VSS rail}      {{cap_cmim {b2 VSS} VSS}}
        {Q2 base to CBYP}       {{npn13G2 {c2 b2 x1} b2}}
        {Q2 base strap}         {{npn13G2 {c2 b2 x1} b2}}
        {Q2 collector to L1 LA} {{npn13G2 {c2 b2 x1} c2}}
        {Q2 collector bar}      {{npn13G2 {c2 b2 x1} c2}}
        {L1 LA to c2}           {{inductor {vf c2} c2}}
        {c2 to C1}              {{cap_cmim {c2 RFOUT} c2}}
        {c2 jumper to C1}       {{cap_cmim {c2 RFOUT} c2}}
        {C1 to RFOUT}           {{cap_cmim {c2 RFOUT} RFOUT} {rppd {RFOUT VSS} RFOUT}}
        {RFOUT jumper to C1}    {{cap_cmim {c2 RFOUT} RFOUT}}
        {ROUT to RFOUT ground}  {{rppd {RFOUT VSS} VSS}}
        {L1 LB to CDEC}         {{inductor {vf c2} vf}}
        {CDEC to RFOUT ground}  {{cap_cmim {vf VSS} VSS every}}
        {CDEC to VSS rail}      {{cap_cmim {vf VSS} VSS every}}
        {RDAMP to RFOUT ground} {{rppd {dmp VSS} VSS}}
    }

    # Ports that have ground pins beside them, and the layer of the ground plane
    variable ground_ports {RFIN RFOUT}
    variable ground_layer TopMetal2

    # Specification rows the check judges
    variable rows {s21 s11 s22 stability nf}
}

# Lines and errors that name the tool, from cli
interp alias {} wires::say {} cli::say wires
interp alias {} wires::fail {} cli::fail wires

# Partial self-inductance in H of a straight rectangular bar (Grover), sizes in um
proc wires::bar_inductance {length_um width_um {thickness_um 3.0}} {
    foreach {name value} [list length $length_um width $width_um thickness $thickness_um] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "bar $name must be a positive number of um, not '$value'"
        }
    }
    set length [expr {$length_um * 1e-6}]
    set section [expr {($width_um + $thickness_um) * 1e-6}]
    return [expr {2e-7 * $length * (log(2.0 * $length / $section) + 0.5 + 0.2235 * $section / $length)}]
}

proc wires::layer_thickness {layer} {
    variable thickness
    if {![dict exists $thickness $layer]} {
        fail "no thickness for layer $layer (known: [dict keys $thickness])"
    }
    return [dict get $thickness $layer]
}

# RF wires and ground bars of the layout as {name net layer length_um width_um henry}
proc wires::estimate {sizing} {
    set result {}
    foreach wire [layout::rf_wires $sizing] {
        lassign $wire name net layer length width
        lappend result [list $name $net $layer $length $width \
            [bar_inductance $length $width [layer_thickness $layer]]]
    }
    lassign [layout::ground $sizing] pins returns
    return [concat $result [ground_bars $pins $returns]]
}

# Ground bars from ground pins {port net x y} and returns {name port x y width}:
# each return gets a straight bar on the ground plane, as long as the path along
# x and y from its landing to the nearest ground pin of its port, and as wide as
# the return's TopMetal2, as {name net layer length_um width_um henry}
proc wires::ground_bars {pins returns} {
    variable ground_ports
    variable ground_layer
    set nets [topology::nets]
    set ground {}
    set at [dict create]
    foreach pin $pins {
        if {[llength $pin] != 4} {
            fail "a ground pin must be {port net x y}, not {$pin}"
        }
        lassign $pin port net x y
        if {$port ni $ground_ports} {
            fail "a ground pin stands beside $port, which is not one of [join $ground_ports { and }]"
        }
        if {$net eq "" || $net ni $nets} {
            fail "the ground pin beside $port at ($x, $y) names no net of the block ('$net')"
        }
        foreach value [list $x $y] {
            if {![string is double -strict $value]} {
                fail "the ground pin beside $port has no place ('$x', '$y')"
            }
        }
        lappend ground $net
        dict lappend at $port [list $x $y]
    }
    if {[llength [lsort -unique $ground]] > 1} {
        fail "the ground pins name more than one net ([join [lsort -unique $ground] {, }])"
    }
    set result {}
    foreach return $returns {
        if {[llength $return] != 5} {
            fail "a return must be {name port x y width}, not {$return}"
        }
        lassign $return name port x y width
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            fail "{$name} has no landing on the ground plane ('$x', '$y')"
        }
        if {![dict exists $at $port]} {
            fail "{$name} returns to $port, which has no ground pins"
        }
        set length {}
        foreach place [dict get $at $port] {
            lassign $place px py
            set path [expr {abs($px - $x) + abs($py - $y)}]
            if {$length eq "" || $path < $length} {
                set length $path
            }
        }
        # A landing on the pin itself still has the width of its own pad to cross
        set length [expr {max($length, 1.0)}]
        lappend result [list $name [lindex $ground 0] $ground_layer [format %.1f $length] [format %.2f $width] \
            [bar_inductance $length $width [layer_thickness $ground_layer]]]
    }
    return $result
}

# Netlist text as logical lines: {kind words physical_lines first_line_number}
proc wires::parse {text} {
    set logical {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $logical] || [lindex $logical end 0] ni {head element}} {
                fail "line $number continues nothing: $trimmed"
            }
            set last [lindex $logical end]
            lset last 1 [concat [lindex $last 1] [words [string range $trimmed 1 end]]]
            lset last 2 [concat [lindex $last 2] [list $line]]
            lset logical end $last
            continue
        }
        set first [string tolower [string index $trimmed 0]]
        if {$trimmed eq "" || $first eq "*"} {
            set kind text
        } elseif {[regexp -nocase {^\.subckt\s} $trimmed]} {
            set kind head
        } elseif {[regexp -nocase {^\.ends\y} $trimmed]} {
            set kind end
        } elseif {$first in {x c r l k}} {
            set kind element
        } else {
            fail "line $number cannot be read: $trimmed"
        }
        lappend logical [list $kind [words $trimmed] [list $line] $number]
    }
    set heads [lsearch -all -index 0 $logical head]
    set ends [lsearch -all -index 0 $logical end]
    if {[llength $heads] != 1 || [llength $ends] != 1 || [lindex $ends 0] < [lindex $heads 0]} {
        fail "the netlist must hold exactly one .subckt and its .ends"
    }
    return $logical
}

proc wires::words {text} {
    return [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $text =]]
}

# Nodes and model of an X line: nodes run up to the last word before the parameters
proc wires::instance {words} {
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend positional $word
    }
    if {[llength $positional] < 2} {
        fail "cannot read the instance [join $words]"
    }
    return [list [lrange $positional 0 end-1] [lindex $positional end]]
}

# Terminal positions of a device that match the net patterns, or {} for none
proc wires::assign {nets patterns} {
    set named [lsearch -all -inline -not -exact $patterns *]
    set found {}
    foreach order [permutations [lrange {0 1 2 3 4 5} 0 [llength $nets]-1]] {
        set fits 1
        foreach pattern $patterns position $order {
            set net [lindex $nets $position]
            if {$pattern eq "*" ? $net in $named : $net ne $pattern} {
                set fits 0
                break
            }
        }
        if {$fits && $order ni $found} {
            lappend found $order
        }
    }
    return $found
}

proc wires::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -not -exact $items $item]] {
            lappend result [concat [list $item] $rest]
        }
    }
    return $result
}

# Devices of a joint, as a list of {line_index pin_position}
proc wires::locate {logical joint wire} {
    variable terminals
    lassign $joint kind patterns pin every
    if {$every ni {"" every}} {
        fail "{$wire}: joint {$joint} ends in '$every', not every"
    }
    if {![dict exists $terminals $kind]} {
        fail "{$wire}: no terminal count for kind $kind"
    }
    set count [dict get $terminals $kind]
    if {[llength $patterns] != $count || $pin ni $patterns} {
        fail "{$wire}: joint {$joint} needs $count nets with the moving one among them"
    }
    set matches {}
    set index -1
    foreach line $logical {
        incr index
        lassign $line type words
        if {$type ne "element" || [string tolower [string index [lindex $words 0] 0]] ne "x"} {
            continue
        }
        lassign [instance $words] nets model
        if {![string equal -nocase $model $kind] || [llength $nets] < $count} {
            continue
        }
        set orders [assign [lrange $nets 0 $count-1] $patterns]
        if {[llength $orders]} {
            set positions [lsort -unique [lmap order $orders {lindex $order [lsearch -exact $patterns $pin]}]]
            if {[llength $positions] != 1} {
                fail "{$wire}: cannot tell which pin of [lindex $words 0] is on $pin"
            }
            lappend matches [list $index [lindex $positions 0] [lindex $words 0]]
        }
    }
    set described "$kind on [join $patterns { and }]"
    if {![llength $matches]} {
        fail "{$wire}: no $described in the netlist"
    }
    if {[llength $matches] > 1 && $every eq ""} {
        fail "{$wire}: [llength $matches] devices are $described ([join [lmap match $matches {lindex $match 2}] {, }])"
    }
    return [lmap match $matches {lrange $match 0 1}]
}

# Copy of an extracted netlist with each wire's inductance in series at its device end
proc wires::insert {text wire_list} {
    variable joints
    set logical [parse $text]

    # refuse a netlist that holds wire inductance already
    foreach line $logical {
        lassign $line type words - number
        if {$type eq "element" && [string tolower [string index [lindex $words 0] 0]] in {l k}} {
            fail "line $number already holds [lindex $words 0]; give the netlist without wire inductance"
        }
    }

    # check the wires and put them in the order of the template
    set order [dict keys $joints]
    set known {}
    foreach wire $wire_list {
        if {[llength $wire] != 6} {
            fail "a wire must be {name net layer length_um width_um henry}, not {$wire}"
        }
        lassign $wire name net layer length width henry
        if {![dict exists $joints $name]} {
            fail "{$name} on $net has no joint in the template, so it cannot be placed"
        }
        if {![string is double -strict $henry] || $henry <= 0} {
            fail "{$name} has no positive inductance ($henry)"
        }
        if {[dict exists $known $name]} {
            fail "{$name} is given twice"
        }
        foreach joint [dict get $joints $name] {
            set pin [lindex $joint 2]
            if {$pin ne "*" && $pin ne $net} {
                fail "{$name} is on net $net, but its joint moves a pin on $pin"
            }
        }
        dict set known $name $wire
    }
    set placed [lsort -command [list wires::by_order $order] [dict keys $known]]

    # every net in use, so a new one never lands on an old name
    set taken {}
    foreach line $logical {
        lassign $line type words
        if {$type eq "head"} {
            foreach net [lrange $words 2 end] {
                dict set taken $net 1
            }
        } elseif {$type eq "element"} {
            set first [string tolower [string index [lindex $words 0] 0]]
            set nets [expr {$first eq "x" ? [lindex [instance $words] 0] : [lrange $words 1 2]}]
            foreach net $nets {
                dict set taken $net 1
            }
        }
    }

    # move the device pins onto a new net and join it to the old one; devices are
    # found by the nets they had before any wire was placed
    set original $logical
    set added {}
    set count 0
    foreach name $placed {
        lassign [dict get $known $name] - net layer length width henry
        incr count
        set fresh wire$count
        while {[dict exists $taken $fresh]} {
            append fresh _
        }
        dict set taken $fresh 1
        set from {}
        foreach joint [dict get $joints $name] {
            foreach device [locate $original $joint $name] {
                lassign $device index position
                set words [lindex $logical $index 1]
                set current [lindex $words [expr {$position + 1}]]
                lappend from $current
                lset logical $index 1 [lreplace $words [expr {$position + 1}] [expr {$position + 1}] $fresh]
                lset logical $index 2 {}
            }
        }
        if {[llength [lsort -unique $from]] != 1} {
            fail "{$name}: its device pins sit on different nets ([join [lsort -unique $from] {, }]), so one wire cannot join them"
        }
        set element Lwire$count
        lappend added [format "* %s: %s %.1f um x %.2f um" $name $layer $length $width]
        lappend added [format "%s %s %s %.4gp" $element $fresh [lindex $from 0] [expr {$henry * 1e12}]]
    }

    # write the netlist back, with the wires ahead of .ends
    set lines {}
    foreach line $logical {
        lassign $line type words physical
        if {$type eq "end"} {
            lappend lines "* RF wire inductance, partial self-inductance of straight bars" {*}$added
        }
        if {[llength $physical]} {
            lappend lines {*}$physical
        } else {
            lappend lines [join $words]
        }
    }
    return [join $lines \n]
}

proc wires::by_order {order a b} {
    return [expr {[lsearch -exact $order $a] - [lsearch -exact $order $b]}]
}

# Subcircuit text with the schematic's ports alone; the other pins become inner nets
proc wires::ported {text ports} {
    set lines {}
    foreach line [parse $text] {
        lassign $line type words physical
        if {$type eq "head"} {
            set pins [lrange $words 2 end]
            foreach port $ports {
                if {$port ni $pins} {
                    fail "the subcircuit [lindex $words 1] has no port $port"
                }
            }
            lappend lines [join [list [lindex $words 0] [lindex $words 1] {*}$ports]]
        } else {
            lappend lines {*}$physical
        }
    }
    return [join $lines \n]
}

# One ngspice deck: the bench's title, the corner, the models and the block
proc wires::deck {bench corner subckt} {
    if {[catch {ngspice::deck $bench $corner $subckt} deck]} {
        fail $deck
    }
    return $deck
}

proc wires::read_text {path} {
    if {![file exists $path]} {
        fail "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc wires::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [string trimright $text \n]\n
    close $handle
}

# Judged rows of the specification: {name figure bound limit unit}
proc wires::limits {path} {
    variable rows
    set found {}
    foreach row [spec::limits $path] {
        dict set found [dict get $row name] $row
    }
    set result {}
    foreach name $rows {
        if {![dict exists $found $name]} {
            fail "$path has no row $name"
        }
        set row [dict get $found $name]
        set bound [expr {[dict exists $row min] ? "min" : "max"}]
        lappend result [list $name [dict get $row figure] $bound [dict get $row $bound] [dict get $row unit]]
    }
    return $result
}

# Run sp and noise on the bare and the wired netlist at each corner
proc wires::compare {bare wired corners folder} {
    set subckts [dict create bare [ported $bare [topology::ports]] wired [ported $wired [topology::ports]]]
    set jobs {}
    foreach corner $corners {
        foreach variant {bare wired} {
            foreach {bench expect} {sp {s21_db s11_max_db s22_db mu_min} noise {nf_db}} {
                set key "$variant $bench [dict get $corner name]"
                set run [file join $folder $variant-$bench-[dict get $corner name]]
                file delete -force $run
                file mkdir $run
                write_text [file join $run deck.sp] [deck $bench $corner [dict get $subckts $variant]]
                lappend jobs [list $key $run $expect]
            }
        }
    }
    if {[catch {ngspice::run_all $jobs 2 wires} results]} {
        fail $results
    }
    set figures [dict create]
    dict for {key values} $results {
        lassign $key variant bench corner
        dict for {name value} $values {
            dict set figures $variant $corner $bench.$name $value
        }
    }
    return $figures
}

# Worst value of a row over the corners: {value corner}
proc wires::worst {figures variant figure bound} {
    set best {}
    dict for {corner values} [dict get $figures $variant] {
        if {![dict exists $values $figure]} {
            fail "no $figure at $corner ($variant)"
        }
        set value [dict get $values $figure]
        if {$best eq "" || ($bound eq "min" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
            set best [list $value $corner]
        }
    }
    return $best
}

proc wires::meets {value bound limit} {
    return [expr {$bound eq "min" ? $value >= $limit : $value <= $limit}]
}

proc wires::help {} {
    return [join {
        "usage: tclsh lib/wires.tcl estimate ?-sizing FILE?"
        "       tclsh lib/wires.tcl check ?-sizing FILE? ?-netlist FILE? ?-out DIR?"
        ""
        "  -sizing FILE   sizing of the block (designs/lna9g5/sizing.tcl)"
        "  -netlist FILE  extracted netlist (build/extracted/lna9g5.spice)"
        "  -out DIR       folder for the wired netlist and the runs (build/wires)"
    } \n]
}

proc wires::show {estimate} {
    foreach wire $estimate {
        lassign $wire name net layer length width henry
        say [format "%-22s %-6s %-9s %6.1f um x %5.2f um  %6.1f pH" $name $net $layer $length $width [expr {$henry * 1e12}]]
    }
}

proc wires::main {argv} {
    variable root
    set command [lindex $argv 0]
    if {$command ni {estimate check}} {
        puts stderr [help]
        return 2
    }
    set options [cli::options wires [lrange $argv 1 end] [list \
        sizing [file join $root designs lna9g5 sizing.tcl] \
        netlist [file join $root build extracted lna9g5.spice] \
        out [file join $root build wires]]]
    set sizing [size::read [dict get $options sizing]]
    set estimate [estimate $sizing]
    show $estimate
    if {$command eq "estimate"} {
        return 0
    }

    # write the wired copy of the extracted netlist
    set started [clock milliseconds]
    set source [dict get $options netlist]
    set bare [read_text $source]
    set wired [insert $bare $estimate]
    set folder [file normalize [dict get $options out]]
    set copy [file join $folder lna9g5.spice]
    write_text $copy $wired
    say "wrote $copy from $source with [llength $estimate] wires"

    # run sp and noise at every corner, with and without the wires
    set spec [file join $root signoff lna9g5.limits.toml]
    set limits [limits $spec]
    set corners [spec::corners $spec]
    say "running sp and noise at [llength $corners] corners, bare and wired, 2 at a time"
    set figures [compare $bare $wired $corners [file join $folder runs]]

    # print the worst value of each row
    set failed {}
    puts ""
    say [format "%-10s %-14s %-34s %-34s %s" row limit "worst without wires" "worst with wires" verdict]
    foreach row $limits {
        lassign $row name figure bound limit unit
        set sign [expr {$bound eq "min" ? ">=" : "<="}]
        set cells {}
        foreach variant {bare wired} {
            lassign [worst $figures $variant $figure $bound] value corner
            lappend cells [format "%8.3f %s" $value $corner]
            set pass($variant) [meets $value $bound $limit]
        }
        set verdict [expr {$pass(wired) ? "pass" : "FAIL"}]
        if {!$pass(bare)} {
            append verdict " (fails without wires too)"
        }
        if {!$pass(wired)} {
            lappend failed $name
        }
        say [format "%-10s %-14s %-34s %-34s %s" $name "$sign $limit $unit" {*}$cells $verdict]
    }
    say [format "check took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {[llength $failed]} {
        say "FAIL: with the wires, [join $failed {, }] miss the limits"
        return 1
    }
    say "pass: every row meets its limit with the wires"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach part {units cli spec ngspice topology netlist size layout} {
        source [file join $wires::root lib $part.tcl]
    }
    if {[catch {wires::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
