# Design cases of the committed lna9g5

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {units cli spec ngspice topology netlist size xschem emit layout wires} {
    source [file join $root lib $part.tcl]
}
set sizing [size::read [file join $root designs lna9g5 sizing.tcl]]

# Run one bench on the block at the typical corner, leaving out some devices
proc bench_on {name sizing expect {without {}} {wiring 0}} {
    set lines {}
    foreach line [split [netlist::spice $sizing model $wiring] \n] {
        if {[lindex $line 0] ni $without} {
            lappend lines $line
        }
    }
    set bench [split [string map {{{vdd}} 2.5} [emit::bench $name $sizing]] \n]
    set deck [list [lindex $bench 0] [ngspice::corner_lines [ngspice::typical]] \
        ".include [file join $::root models inductor.spice]" {*}$lines {*}[lrange $bench 1 end]]
    return [ngspice::run [join $deck \n] $expect]
}

# A supply fed through 0.5 nH of bond wire detunes the output without on-chip decoupling
test design-supply-1 "S22 through the supply wire fails without CDEC and CDAMP" -constraints full -body {
    set decoupling [lmap name [concat [topology::instances CDEC [dict get $sizing cdec]] CDAMP RDAMP] {string cat X $name}]
    set bare [dict get [bench_on sp_wire $sizing s22_db $decoupling] s22_db]
    puts [format "design.test: S22 at 9.5 GHz with 0.5 nH of supply wire and no decoupling: %.2f dB" $bare]
    expr {$bare > -10}
} -result 1

# The sizing centres L1 with the extracted wiring capacitance on c2 (56.6 fF),
# which the bare schematic lacks, so its output tank sits a little above 9.5 GHz.
# This case was a listed miss from the current-density repair (S22 -9.58 dB at
# tt) until the ground repair took RFOUT's long wire away; it now reads about
# -10.04 dB, with little room. design-supply-3 runs the same case with the
# wiring, and signoff's s22_supply_wire row runs it on the extracted netlist at
# every corner.
test design-supply-2 "S22 through the supply wire passes with CDEC and CDAMP" -constraints full -body {
    set decoupled [dict get [bench_on sp_wire $sizing s22_db] s22_db]
    puts [format "design.test: S22 at 9.5 GHz with 0.5 nH of supply wire, decoupled: %.2f dB" $decoupled]
    expr {$decoupled < -10}
} -result 1

test design-supply-3 "S22 through the supply wire passes with CDEC and CDAMP and the sizing's wiring capacitance" -constraints full -body {
    set decoupled [dict get [bench_on sp_wire $sizing s22_db {} 1] s22_db]
    puts [format "design.test: S22 at 9.5 GHz with 0.5 nH of supply wire, decoupled, with the wiring: %.2f dB" $decoupled]
    expr {$decoupled < -10}
} -result 1

# The emitter return and Q2's base bypass carry wire inductance comparable to Le
test design-wire-1 "size counts the wiring inductance of the RF wires in Le and Lg" -constraints knownMiss -body {
    foreach wire [wires::estimate $sizing] {
        lassign $wire name net layer length width henry
        puts [format "design.test: %-22s %-8s %6.1f um x %5.2f um on %-9s about %5.1f pH" \
            $name $net $length $width $layer [expr {$henry * 1e12}]]
    }
    list [dict exists $sizing le wire] [dict exists $sizing lg wire]
} -result {1 1}

# The bare schematic, without the wiring capacitance that the sizing centres
# LG, C2, L1 and C1 with, at every corner and with mismatch: signoff's sp bench
# through `signoff sim --schematic`. Listed miss: at b874731 it misses S11 and
# S22 at the fast cold corners (S11 -9.94 dB, S22 -8.87 dB; with mismatch
# -9.34 dB and -8.30 dB), where the extracted block meets them.
test design-schematic-1 "the bare schematic meets the sp rows at every corner and with mismatch" -constraints knownMiss -body {
    set here [pwd]
    cd $::root
    set status [catch {exec signoff sim signoff/lna9g5.toml sp --schematic 2>@1} output]
    cd $here
    if {$status && ![string match "*row *" $output]} {
        error "signoff sim did not run: [lindex [split $output \n] end]"
    }
    set missed [regexp -all -inline -line {^row \S+, missed on the schematic: .*$} $output]
    set met [regexp -all -line {^row \S+, met on the schematic} $output]
    puts "design.test: [llength $missed] sp rows missed and $met met on the bare schematic"
    foreach line $missed {
        puts "design.test: $line"
    }
    list [expr {$met > 0}] [llength $missed]
} -result {1 0}

cleanupTests
