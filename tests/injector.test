# Verilog-A injector from the charge tables

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib injector.tcl]
source [file join $root lib ngspice.tcl]
set scratch [file join $root build test injector]
file mkdir $scratch
if {[file normalize $argv0] eq [file normalize [info script]]} {
    testConstraint full [expr {[info exists env(LAMBDAMATCH_FULL)] && $env(LAMBDAMATCH_FULL) eq "1"}]
}

set injector_table [charge::read_table [file join $root designs lna9g5 set lut let10_angle0.tbl]]

test injector-1 "a table over 1,000 entries, a bad module name and a missing -table are refused" -body {
    lassign $injector_table times vcs rows
    set big [list $times [concat $vcs 7 8] [concat $rows [list [lindex $rows end] [lindex $rows end]]]]
    list [catch {injector::verilog $big m 2e-12} a] $a [catch {injector::main {-table x -module 9m}} b] $b \
        [catch {injector::main {-module m}} c] $c
} -result {1 {injector: a table of 61 times by 17 VC rows holds more than 1000 entries, which a module may hold} 1 {injector: '9m' is no module name} 1 {injector: -table is required}}

test injector-2 "the module holds every time of the table once and drives c into sub" -body {
    set text [injector::verilog $injector_table set_test 2e-12]
    list [regexp -all {end else if \(t < } $text] [string match "*I(c, sub) <+ scale \\* i;*" $text] [string first "\[" $text]
} -result {60 1 -1}

# The compiled module in ngspice, driven at a fixed VC from 0 V at sub, against
# the Tcl lookup: at table times, at midpoints between them, at VC on the grid
# and between rows, with scale 1 and 8
proc injector_run {vc scale times} {
    set osdi [file join $::scratch set_test.osdi]
    if {![file exists $osdi]} {
        set va [file join $::scratch set_test.va]
        set channel [open $va w]
        puts $channel [injector::verilog $::injector_table set_test $charge::t_onset]
        close $channel
        injector::compile $va $osdi
    }
    set lines [list "* injector test" "v1 c 0 dc $vc" "n1 c 0 injmod" ".model injmod set_test scale=$scale tstart=0" \
        ".control" "pre_osdi $osdi" "set num_threads=1" "tran 0.1p 2.1n"]
    set names {}
    foreach t $times {
        set name "i[llength $names]"
        lappend names $name
        lappend lines [format "meas tran %s find i(v1) at=%.6e" $name [expr {$t + $charge::t_onset}]]
    }
    lappend lines ".endc" ".end"
    set figures [ngspice::run [join $lines \n] $names]
    return [lmap name $names {expr {-[dict get $figures $name]}}]
}

test injector-3 "the compiled module reads the table at its grid times and their midpoints within 0.1 %" -constraints full -body {
    lassign $injector_table times vcs rows
    set picks {}
    foreach k {5 15 25 35 45 55} {
        lappend picks [lindex $times $k] [expr {([lindex $times $k] + [lindex $times [expr {$k + 1}]]) / 2}]
    }
    set problems {}
    foreach vc {2.5 2.75 -0.7 6.0} scale {1 8 1 1} {
        foreach t $picks got [injector_run $vc $scale $picks] {
            set want [expr {$scale * [charge::lookup $injector_table $t $vc]}]
            if {abs($got - $want) > 1e-3 * abs($want) + 1e-12} {
                lappend problems [format "VC %g t %.4g s: module %.6g A, table %.6g A" $vc $t $got $want]
            }
        }
    }
    set problems
} -result {}

cleanupTests
