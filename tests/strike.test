# Q2's pins by connectivity, and recovery and duration from interpolated crossings

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {units cli spec ngspice topology netlist spiral size strike} {
    source [file join $root lib $part.tcl]
}
if {[file normalize $argv0] eq [file normalize [info script]]} {
    testConstraint full [expr {[info exists env(LAMBDAMATCH_FULL)] && $env(LAMBDAMATCH_FULL) eq "1"}]
}

proc schematic_text {} {
    return [netlist::spice [size::read [file join $::root designs lna9g5 sizing.tcl]] model]
}

test strike-pins-1 "Q2's pins in the schematic netlist are c2 and VSS" -body {
    strike::q2_pins [schematic_text] lna9g5
} -result {c2 VSS}

test strike-pins-2 "Q2's pins in the extracted netlist are c2 and sub!" -constraints full -body {
    set path [file join $::root build extracted lna9g5.spice]
    if {![file exists $path]} {
        error "no extracted netlist at $path (run make all)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    strike::q2_pins $text lna9g5
} -result {c2 sub!}

test strike-pins-3 "a netlist without Q2's output capacitor, and one without the cell, fail" -body {
    set text [join [lsearch -all -inline -not [split [schematic_text] \n] "XC1 *"] \n]
    list [catch {strike::q2_pins $text lna9g5} a] $a [catch {strike::q2_pins [schematic_text] nocell} b] $b
} -result {1 {strike: 0 npn13G2 in lna9g5 have a collector coupled to RFOUT by a MIM capacitor, not one (Q2)} 1 {strike: the netlist has no subcircuit nocell}}

# A 1 ps grid and a ramp that crosses 1 at 3.3 ps, then the same ramp 0.25 ps later
proc ramp {shift} {
    set times {}
    set values {}
    for {set k 0} {$k <= 10} {incr k} {
        lappend times [expr {$k * 1e-12}]
        lappend values [expr {($k * 1e-12 - $shift) / 1e-12 - 2.3}]
    }
    return [list $times $values]
}

test strike-cross-1 "a crossing between samples, and one that moves by a quarter of a sample" -body {
    lassign [ramp 0] t v
    lassign [ramp 0.25e-12] t2 v2
    set a [strike::crossing $t $v 1.0]
    set b [strike::crossing $t2 $v2 1.0]
    list [format %.3f [expr {$a * 1e12}]] [format %.3f [expr {($b - $a) * 1e12}]]
} -result {3.300 0.250}

# |difference| over 1 from 1.5 to 3.5 ps, under it to 5.5 ps, over it again to
# 6.5 ps, then under it to the end: the recovery is the last crossing, 6.5 ps,
# and the duration the sum of both stretches, 2 + 1 ps
set wave_t {0 1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 7e-12 8e-12 9e-12}
set wave_v {0 0.5 1.5 1.5 0.5 0.75 1.25 0.75 0.2 0.1}

test strike-recovery-1 "recovery reads the last crossing of a wave that crosses back over the threshold" -body {
    format %.3f [expr {[strike::recovery $wave_t $wave_v 1.0 0.0] * 1e12}]
} -result {6.500}

test strike-duration-1 "duration sums the stretches over the threshold, with a negative swing counted by its size" -body {
    set negative [lmap v $wave_v {expr {-$v}}]
    list [format %.3f [expr {[strike::duration $wave_t $wave_v 1.0] * 1e12}]] \
        [format %.3f [expr {[strike::duration $wave_t $negative 1.0] * 1e12}]]
} -result {3.000 3.000}

test strike-recovery-2 "a wave that never leaves the threshold recovers at once; one still over it at the end fails" -body {
    list [strike::recovery $wave_t [lrepeat 10 0.5] 1.0 0.0] [catch {strike::recovery $wave_t [lrepeat 10 1.5] 1.0 0.0} message] $message
} -result {0.0 1 {strike: the disturbance is still over the threshold at the end of the run}}

test strike-cross-2 "times that do not rise and a waveform of unequal length fail" -body {
    list [catch {strike::crossing {0 2 1} {0 1 2} 0.5} a] $a [catch {strike::crossing {0 1 2} {0 1} 0.5} b] $b
} -result {1 {strike: the times do not rise at 2 s} 1 {strike: a waveform needs two samples or more, with as many values as times}}

cleanupTests
