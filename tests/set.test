# The strike study: its summary and its command

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {[file normalize $argv0] eq [file normalize [info script]]} {
    testConstraint full [expr {[info exists env(LAMBDAMATCH_FULL)] && $env(LAMBDAMATCH_FULL) eq "1"}]
}
set scratch [file join $root build test set]
file mkdir $scratch

# Rows of a summary.csv as dicts
proc summary_rows {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines [lsearch -all -inline -not $lines #*]
    set names [split [lindex $lines 0] ,]
    return [lmap line [lrange $lines 1 end] {
        set row [dict create]
        foreach name $names value [split $line ,] { dict set row $name $value }
        set row
    }]
}

proc lambdamatch {args} {
    set status [catch {exec tclsh [file join $::root lambdamatch] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

set summary [file join $root designs lna9g5 set summary.csv]

test set-1 "the committed study holds LET 10, 50 and 80 at 0, 15 and 30 degrees" -body {
    lmap row [summary_rows $summary] {format %s/%s [dict get $row let] [dict get $row angle]}
} -result {10/0 10/15 10/30 50/0 50/15 50/30 80/0 80/15 80/30}

test set-2 "the PWL source's charge is LET x 0.0103 pC/um x the chord within 1 % at every LET and angle" -body {
    set problems {}
    foreach row [summary_rows $summary] {
        if {abs([dict get $row pwl_pc] / [dict get $row deposited_pc] - 1) > 0.01} {
            lappend problems "[dict get $row let]/[dict get $row angle]: [dict get $row pwl_pc] against [dict get $row deposited_pc] pC"
        }
    }
    set problems
} -result {}

# The quiescent collector sits at 1.946 V over the substrate; a collapse takes it down by 0.2 V or more
test set-3 "the coupled charge is under the PWL charge, and the collector collapses, at every LET and angle" -body {
    set problems {}
    foreach row [summary_rows $summary] {
        if {[dict get $row coupled_pc] >= [dict get $row pwl_pc]} {
            lappend problems "[dict get $row let]/[dict get $row angle]: coupled [dict get $row coupled_pc] pC"
        }
        if {[dict get $row c_min_v] > 1.946 - 0.2} {
            lappend problems "[dict get $row let]/[dict get $row angle]: the collector falls only to [dict get $row c_min_v] V"
        }
    }
    set problems
} -result {}

test set-4 "a negative LET, an angle of 90 degrees, an unknown option and a missing folder are refused with one line" -body {
    set design [file join $::root designs lna9g5]
    list [lambdamatch set $design -let -1] [lambdamatch set $design -angle 90] \
        [lambdamatch set $design -let 10 -foo 1] [lambdamatch set -let 10]
} -result {{1 {lambdamatch: set: a LET must be a number of at least 0, not '-1'}} {1 {lambdamatch: set: an angle must be from 0 to under 90 degrees, not '90'}} {1 {lambdamatch: set: unknown option '-foo'}} {1 {lambdamatch: set: the design folder comes first (lambdamatch set DIR ...)}}}

test set-5 "a netlist without Q2 is refused with one line" -body {
    set path [file join $scratch noq2.spice]
    set channel [open $path w]
    puts $channel ".subckt lna9g5 RFIN RFOUT VCC VSS\nr1 RFIN RFOUT 50\n.ends"
    close $channel
    lambdamatch set [file join $::root designs lna9g5] -netlist $path
} -result {1 {lambdamatch: strike: 0 npn13G2 in lna9g5 have a collector coupled to RFOUT by a MIM capacitor, not one (Q2)}}

test set-6 "a run at LET 10 and 0 degrees on a copy of the design repeats the committed row" -constraints full -body {
    set dir [file join $scratch lna9g5]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $root designs lna9g5 sizing.tcl] $dir
    lassign [lambdamatch set $dir -let 10 -angle 0 -j 2] status last
    if {$status} {
        error "set failed: $last"
    }
    set new [lindex [summary_rows [file join $dir set summary.csv]] 0]
    set old [lindex [summary_rows $summary] 0]
    set problems {}
    foreach name {coupled_pc pwl_pc peak_mv duration_ps recovery_ps} {
        if {abs([dict get $new $name] / [dict get $old $name] - 1) > 0.001} {
            lappend problems "$name: [dict get $new $name] against [dict get $old $name]"
        }
    }
    set problems
} -result {}

test set-7 "the set bench without a netlist, and with an OSDI that is not built, is refused with one line" -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
} -body {
    list [lambdamatch set -bench] [lambdamatch set -bench -netlist [file join $::root lambdamatch] -header [file join $::root lambdamatch] -osdi [file join $scratch none.osdi]]
} -cleanup {
    array set ::env $saved
} -match glob -result {{1 {lambdamatch: set: no -netlist given and SIGNOFF_NETLIST is not set}} {1 {lambdamatch: set: cannot read the osdi */none.osdi (run make injector)}}}

# The bench at tt with the project's own corner lines as its header, on the
# extracted block: it repeats the study's LET 10, 0 degree row
test set-8 "the set bench at tt repeats the study's recovery and peak at LET 10 and 0 degrees" -constraints full -body {
    source [file join $::root lib units.tcl]
    source [file join $::root lib ngspice.tcl]
    set header [file join $scratch header.spice]
    set channel [open $header w]
    puts $channel [ngspice::corner_lines [ngspice::typical]]
    puts $channel ".include [file join $::root models inductor.spice]"
    close $channel
    set osdi [file join $::root build set injector set_a0.osdi]
    if {![file exists $osdi]} {
        error "no injector at $osdi (run make injector)"
    }
    set status [catch {exec tclsh [file join $::root lambdamatch] set -bench -netlist [file join $::root build extracted lna9g5.spice] \
        -header $header -dir [file join $scratch bench] 2>@1} output]
    if {$status} {
        error "the bench failed: $output"
    }
    regexp {recovery_ps = (\S+)} $output -> recovery
    regexp {peak_mv = (\S+)} $output -> peak
    set row [lindex [summary_rows $summary] 0]
    list [expr {abs($recovery / [dict get $row recovery_ps] - 1) < 1e-3}] [expr {abs($peak / [dict get $row peak_mv] - 1) < 1e-3}]
} -result {1 1}

cleanupTests
