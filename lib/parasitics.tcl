# Wiring capacitance of the nets that tune the input and the output, read from an
# extracted netlist, so that `lambdamatch size -parasitics FILE` can re-centre LG,
# L1 and C1 with it.
#
#   tclsh lib/parasitics.tcl write EXTRACTED OUT     (make parasitics)
#   tclsh lib/parasitics.tcl check EXTRACTED FILE    (the staleness check)

namespace eval parasitics {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # The input resonance sees RFIN, g1 (between C2 and LG), b1 and e1; the output
    # tank sees c2 and RFOUT
    variable nets {RFIN g1 b1 e1 c2 RFOUT}
    # A committed figure is stale once the extraction differs from it by more than
    # this share or, for small figures, this much
    variable tolerance 0.10
    variable floor 2e-15
}

# Capacitor value as KLayout-PEX and SPICE write it: 3.30164f, 1.2e-15, 4p
proc parasitics::value {text line} {
    if {[catch {units::parse $text capacitance} value] || $value < 0} {
        error "parasitics: unreadable capacitor line '$line'"
    }
    return $value
}

# Wiring capacitance of the nets, from the top cell of an extracted netlist. Each
# capacitor between one of the nets and any other net is summed under the one net,
# as if that other net were ground; a capacitor between two of the nets is summed
# under the pair of them, which the sizing keeps as a capacitor between the two.
# The keys are a net, or two nets in the order of NETS. A net that no line of the
# cell names fails, as does a capacitor line that cannot be read.
proc parasitics::read_netlist {text cell nets} {
    set sums [dict create]
    foreach net $nets {
        dict set sums [list $net] 0.0
    }
    set seen [dict create]
    set inside 0
    set found 0
    foreach line [ngspice::joined_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                foreach port [lrange $words 2 end] {
                    dict set seen $port 1
                }
            }
            continue
        }
        if {[string match .ends* $head]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        foreach word [lrange $words 1 end] {
            dict set seen $word 1
        }
        if {[string index $head 0] ne "c"} {
            continue
        }
        if {[llength $words] < 4 || [string first = [lindex $words 3]] >= 0} {
            error "parasitics: unreadable capacitor line '$line'"
        }
        lassign $words - a b text
        set c [value $text $line]
        set ia [lsearch -exact $nets $a]
        set ib [lsearch -exact $nets $b]
        if {$a eq $b || ($ia < 0 && $ib < 0)} {
            continue
        }
        if {$ia >= 0 && $ib >= 0} {
            set key [expr {$ia < $ib ? [list $a $b] : [list $b $a]}]
        } else {
            set key [list [expr {$ia >= 0 ? $a : $b}]]
        }
        dict set sums $key [expr {([dict exists $sums $key] ? [dict get $sums $key] : 0.0) + $c}]
    }
    if {!$found} {
        error "parasitics: the netlist defines no subcircuit $cell"
    }
    foreach net $nets {
        if {![dict exists $seen $net]} {
            error "parasitics: no line of $cell names the net $net (is it labelled in the top cell?)"
        }
    }
    return $sums
}

# The committed file: a comment line that names what wrote it, then a Tcl dict
proc parasitics::format_file {sums command} {
    set lines [list "# written by: $command" \
        "# Wiring capacitance in farads of the nets that tune the block, from the extracted" \
        "# top cell: a net alone sums its capacitors to every other net, a pair of nets the" \
        "# capacitors between them. lambdamatch size -parasitics reads it; a test in make" \
        "# test fails when the extraction moves past" \
        "# [format %.0f [expr {100 * $parasitics::tolerance}]] % (or [format %.0f [expr {$parasitics::floor * 1e15}]] fF) from it."]
    dict for {key c} $sums {
        lappend lines "[join $key] [format %.4e $c]"
    }
    return "[join $lines \n]\n"
}

# Read the committed file; a line that is not one or two nets and a capacitance fails
proc parasitics::load {path} {
    if {![file readable $path]} {
        error "parasitics: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sums [dict create]
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $trimmed]
        set c [lindex $words end]
        if {[llength $words] ni {2 3} || ![string is double -strict $c] || $c < 0} {
            error "parasitics: unreadable line in $path: '$line'"
        }
        set key [lrange $words 0 end-1]
        if {[dict exists $sums $key]} {
            error "parasitics: $path names [join $key] twice"
        }
        dict set sums $key [expr {double($c)}]
    }
    if {![dict size $sums]} {
        error "parasitics: $path holds no net"
    }
    return $sums
}

# Nets whose committed figure differs from the current one past the tolerance
proc parasitics::stale {committed current} {
    variable tolerance
    variable floor
    set problems {}
    dict for {key c} $current {
        if {![dict exists $committed $key]} {
            if {$c > $floor} {
                lappend problems [format "%s: not in the committed file, extracted %.2f fF" [join $key] [expr {$c * 1e15}]]
            }
            continue
        }
        set was [dict get $committed $key]
        set allowed [expr {max($floor, $tolerance * $c)}]
        if {abs($was - $c) > $allowed} {
            lappend problems [format "%s: committed %.2f fF, extracted %.2f fF (allowed %.2f fF)" \
                [join $key] [expr {$was * 1e15}] [expr {$c * 1e15}] [expr {$allowed * 1e15}]]
        }
    }
    dict for {key c} $committed {
        if {![dict exists $current $key] && $c > $floor} {
            lappend problems [format "%s: committed %.2f fF, but the extraction has none" [join $key] [expr {$c * 1e15}]]
        }
    }
    return $problems
}

proc parasitics::read_extracted {path} {
    variable nets
    if {![file readable $path]} {
        error "parasitics: cannot read the extracted netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [read_netlist $text lna9g5 $nets]
}

proc parasitics::main {argv} {
    if {[llength $argv] != 3 || [lindex $argv 0] ni {write check}} {
        error "usage: tclsh lib/parasitics.tcl write|check EXTRACTED FILE"
    }
    lassign $argv mode extracted path
    set current [read_extracted $extracted]
    if {$mode eq "write"} {
        set handle [open $path w]
        puts -nonewline $handle [format_file $current "tclsh lib/parasitics.tcl write $extracted $path (make parasitics)"]
        close $handle
        dict for {key c} $current {
            puts [format "parasitics: %-12s %7.2f fF" [join $key] [expr {$c * 1e15}]]
        }
        puts "parasitics: wrote $path"
        return
    }
    set problems [stale [load $path] $current]
    if {[llength $problems]} {
        error "parasitics: $path is stale against $extracted (run make parasitics, then make design):\n  [join $problems "\n  "]"
    }
    puts "parasitics: $path matches $extracted"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $parasitics::root lib units.tcl]
    source [file join $parasitics::root lib ngspice.tcl]
    if {[catch {parasitics::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
