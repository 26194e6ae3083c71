# Wiring capacitance of the tuned nets, and size -parasitics

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {units cli spec ngspice topology netlist spiral loop parasitics size} {
    source [file join $root lib $part.tcl]
}
set scratch [file join $root build tests parasitics]
file mkdir $scratch
set three [ngspice::read_file [file join $root tests cases parasitics_three.spice]]

proc write_scratch {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc femto {sums} {
    set out {}
    dict for {key c} $sums {
        lappend out $key [format %.3f [expr {$c * 1e15}]]
    }
    return $out
}

test parasitics-1 "a three-capacitor case against the sums its comments state, per net and between the nets" -body {
    femto [parasitics::read_netlist $three blk {a b}]
} -result {a 12.500 b 0.000 {a b} 5.000}

test parasitics-2 "a capacitor between two nets is kept under the pair in the order of the nets, whichever way it is written" -body {
    list [femto [parasitics::read_netlist $three blk {b a}]] \
        [femto [parasitics::read_netlist [string map {"C2 b a" "C2 a b"} $three] blk {b a}]]
} -result {{b 0.000 a 12.500 {b a} 5.000} {b 0.000 a 12.500 {b a} 5.000}}

test parasitics-3 "a net that the netlist lacks fails" -body {
    parasitics::read_netlist $three blk {a g1}
} -returnCodes error -match glob -result "*no line of blk names the net g1*"

test parasitics-4 "a garbled capacitor value fails" -body {
    parasitics::read_netlist [string map {"10f" "10q"} $three] blk {a b}
} -returnCodes error -match glob -result "*unreadable capacitor line 'C1 a VSS 10q'*"

test parasitics-5 "a capacitor line without a value fails" -body {
    parasitics::read_netlist [string map {"C4 x VSS 7f" "C4 x VSS"} $three] blk {a b}
} -returnCodes error -match glob -result "*unreadable capacitor line 'C4 x VSS'*"

test parasitics-6 "a netlist without the cell fails" -body {
    parasitics::read_netlist $three lna9g5 {a b}
} -returnCodes error -match glob -result "*defines no subcircuit lna9g5*"

test parasitics-7 "the written file reads back to the same figures" -body {
    set sums [parasitics::read_netlist $three blk {a b}]
    set path [write_scratch round.tcl [parasitics::format_file $sums "parasitics.test"]]
    femto [parasitics::load $path]
} -result {a 12.500 b 0.000 {a b} 5.000}

test parasitics-8 "a garbled line in the committed file fails" -body {
    parasitics::load [write_scratch garbled.tcl "# test\nc2 3.3e-14\nRFOUT 6.6e-14x\n"]
} -returnCodes error -match glob -result "*unreadable line*RFOUT 6.6e-14x*"

test parasitics-9 "a missing committed file fails" -body {
    parasitics::load [file join $scratch none.tcl]
} -returnCodes error -match glob -result "*cannot read*"

test parasitics-10 "a figure just past 10 % is stale, one just inside is not" -body {
    list [parasitics::stale {c2 {45.0e-15}} {c2 {40.9e-15}}] [llength [parasitics::stale {c2 {45.0e-15}} {c2 {41.0e-15}}]]
} -result {{{c2: committed 45.00 fF, extracted 40.90 fF (allowed 4.09 fF)}} 0}

test parasitics-11 "a small figure is judged against 2 fF, in both directions" -body {
    list [llength [parasitics::stale {g1 {3.0e-15}} {g1 {1.1e-15}}]] [llength [parasitics::stale {g1 {1.1e-15}} {g1 {3.0e-15}}]] \
        [llength [parasitics::stale {g1 {3.0e-15}} {g1 {0.9e-15}}]] [llength [parasitics::stale {g1 {0.9e-15}} {g1 {3.0e-15}}]]
} -result {0 0 1 1}

test parasitics-12 "a net dropped from the extraction or missing from the file is stale" -body {
    list [parasitics::stale {c2 {40e-15} RFOUT {60e-15}} {c2 {40e-15}}] [parasitics::stale {c2 {40e-15}} {c2 {40e-15} RFOUT {60e-15}}]
} -result {{{RFOUT: committed 60.00 fF, but the extraction has none}} {{RFOUT: not in the committed file, extracted 60.00 fF}}}

test parasitics-13 "size refuses a parasitics file that names a net lna9g5 lacks" -body {
    size::wiring [write_scratch badnet.tcl "# test\nc2 3.3e-14\nq9 1e-15\n"]
} -returnCodes error -match glob -result "*names the net q9, which lna9g5 does not have*"

test parasitics-14 "the sizing decks carry the wiring, the schematic netlist does not" -body {
    set sizing [size::read [file join $root designs lna9g5 sizing.tcl]]
    dict set sizing wiring {c2 4e-14 {b1 e1} 6e-15}
    set with [lsearch -all -inline -glob [split [netlist::spice $sizing model 1] \n] CW*]
    set without [lsearch -all -inline -glob [split [netlist::spice $sizing model] \n] CW*]
    list $with $without
} -result {{{CW1 c2 VSS 4e-14} {CW2 b1 e1 6e-15}} {}}

# The committed file against the current extraction of the committed layout
test parasitics-15 "designs/lna9g5/parasitics.tcl is not stale against build/extracted/lna9g5.spice" -constraints full -body {
    set committed [parasitics::load [file join $root designs lna9g5 parasitics.tcl]]
    set current [parasitics::read_extracted [file join $root build extracted lna9g5.spice]]
    dict for {key c} $current {
        puts [format "parasitics.test: %-10s committed %6.2f fF, extracted %6.2f fF" [join $key] \
            [expr {[dict exists $committed $key] ? [dict get $committed $key] * 1e15 : 0}] [expr {$c * 1e15}]]
    }
    parasitics::stale $committed $current
} -result {}

test parasitics-16 "the committed sizing was made with the committed parasitics file" -body {
    set sizing [size::read [file join $root designs lna9g5 sizing.tcl]]
    set wiring [size::wiring [file join $root designs lna9g5 parasitics.tcl]]
    expr {[dict exists $sizing wiring] && [dict get $sizing wiring] eq $wiring}
} -result 1

cleanupTests
