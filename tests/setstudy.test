# The study's trend checks and its reading of summaries

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib setstudy.tcl]
set scratch [file join $root build test setstudy]
file mkdir $scratch

test setstudy-1 "a trend rises when each step is over the larger half-step change of its ends" -body {
    lindex [setstudy::trend {10 20 31} {10.5 19.0 31.2}] 0
} -result {rises}

test setstudy-2 "a step just under the half-step change at its upper end, and one at its lower end, do not rise" -body {
    list [lindex [setstudy::trend {10 10.9 20} {10 11.9 20}] 0] [lindex [setstudy::trend {10 10.9 20} {9 10.9 20}] 0]
} -result {{does not rise} {does not rise}}

test setstudy-3 "a falling trend and a flat one do not rise; the steps and the changes are returned" -body {
    list [setstudy::trend {30 20} {30 20}] [lindex [setstudy::trend {5 5} {5 5}] 0]
} -result {{{does not rise} -10 {0 0}} {does not rise}}

test setstudy-4 "a trend of one value, and one without its half-step values, fail" -body {
    list [catch {setstudy::trend {1} {1}} a] $a [catch {setstudy::trend {1 2} {1}} b] $b
} -result {1 {setstudy: a trend needs two values or more, each with its half-step value} 1 {setstudy: a trend needs two values or more, each with its half-step value}}

test setstudy-5 "a missing summary, a garbled row and a missing or blank value fail" -body {
    set path [file join $scratch s.csv]
    set channel [open $path w]
    puts $channel "# test\nlet,angle,peak_mv\n10,0,233\n50,0,"
    close $channel
    set rows [setstudy::rows $path]
    set answers [list [setstudy::value $rows 10 0 peak_mv]]
    lappend answers [catch {setstudy::value $rows 50 0 peak_mv} m1] $m1 [catch {setstudy::value $rows 80 0 peak_mv} m2] $m2
    set channel [open $path w]
    puts $channel "let,angle,peak_mv\n10,0"
    close $channel
    lappend answers [catch {setstudy::rows $path}] [catch {setstudy::rows [file join $scratch none.csv]}]
} -result {233 1 {setstudy: peak_mv at LET 50, 0 degrees is no number ('')} 1 {setstudy: no row at LET 80, 0 degrees} 1 1}

cleanupTests
