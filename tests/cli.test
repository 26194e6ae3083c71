# Command line

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

proc lambdamatch {args} {
    global root
    set status [catch {exec tclsh [file join $root lambdamatch] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set lines [lsearch -all -inline -not [split $output \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

test cli-1 "no command prints the usage and fails" -body {
    lindex [lambdamatch] 0
} -result 1

test cli-2 "-help lists the commands" -body {
    set status [catch {exec tclsh [file join $root lambdamatch] -help} output]
    list $status [regexp {sweep.*size.*emit.*layout.*set} $output]
} -result {0 1}

test cli-3 "an unknown command" -body {
    lambdamatch frobnicate
} -result {1 {lambdamatch: unknown command 'frobnicate' (try lambdamatch -help)}}

test cli-4 "a command not built yet says so" -body {
    lambdamatch sweep npn13G2
} -result {1 {lambdamatch: 'sweep' is not built yet}}

test cli-5 "an unknown option" -body {
    lambdamatch size -f0 9.5G -gain 20
} -result {1 {lambdamatch: size: unknown option '-gain'}}

test cli-6 "a missing value" -body {
    lambdamatch size -f0
} -result {1 {lambdamatch: size: option '-f0' needs a value}}

test cli-7 "an unknown kit" -body {
    lambdamatch size -f0 9.5G -kit nokit
} -result {1 {lambdamatch: size: unknown kit 'nokit' (only ihp-sg13g2 is installed)}}

test cli-8 "capital M in a current" -body {
    lambdamatch size -f0 9.5G -icc 8M
} -result {1 {lambdamatch: -icc '8M': 'M' is ambiguous, write 'm' for milli or 'meg' for mega}}

test cli-9 "a missing sizing file fails with one line" -body {
    lambdamatch emit -dir [file join $root build test emit] -from [file join $root build no-such-sizing.tcl]
} -match glob -result {1 {lambdamatch: sizing file '*no-such-sizing.tcl' does not exist (run lambdamatch size first)}}

test cli-10 "a garbled sizing file fails with one line" -setup {
    file mkdir [file join $root build test]
    set path [file join $root build test garbled-sizing.tcl]
    set handle [open $path w]
    puts $handle "# garbled\nf0 9.5e9 rs"
    close $handle
} -body {
    lambdamatch emit -dir [file join $root build test emit] -from $path
} -match glob -result {1 {lambdamatch: sizing file '*garbled-sizing.tcl' is empty or not a Tcl dict}}

test cli-11 "an f0 far over the range names the spiral that limits it" -body {
    lambdamatch size -f0 90G
} -match glob -result {1 {lambdamatch: size: -f0 90 GHz needs an LE of about * under the smallest inductor2 *}}

# The range comes from the same first estimates, so a step just past its ends is refused
foreach part {units cli spec ngspice topology netlist spiral loop parasitics size} {
    source [file join $root lib $part.tcl]
}
lassign [size::f0_range {rs 50.0}] low high

test cli-12 "an f0 just under the range is refused before any run, naming L1" -body {
    lambdamatch size -f0 [format %.6g [expr {0.995 * $low}]] -o [file join $root build test cli low.tcl]
} -match glob -result {1 {lambdamatch: size: -f0 * needs an L1 of about * above the largest DRC-clean inductor2 *; the list reaches * to *}}

test cli-13 "an f0 just over the range is refused, naming LE" -body {
    lambdamatch size -f0 [format %.6g [expr {1.005 * $high}]] -o [file join $root build test cli high.tcl]
} -match glob -result {1 {lambdamatch: size: -f0 * needs an LE of about * under the smallest inductor2 *}}

test cli-14 "size -help gives the f0 range that the spiral list reaches" -body {
    set status [catch {exec tclsh [file join $root lambdamatch] size -help} output]
    list $status [string match "*-f0 FREQ      centre frequency, required: [units::format $low Hz] to [units::format $high Hz] with 50 ohm*" $output]
} -result {0 1}

test cli-15 "a band with its low edge over its high edge is refused" -body {
    lambdamatch size -f0 9.5G -band 10G:9G
} -result {1 {lambdamatch: size: -band low edge 10 GHz is not under its high edge 9 GHz}}

test cli-16 "a band that misses f0 is refused" -body {
    lambdamatch size -f0 9.5G -band 8G:9G
} -result {1 {lambdamatch: size: -band 8 GHz to 9 GHz does not hold f0 (9.5 GHz)}}

test cli-17 "a band without its colon is refused" -body {
    lambdamatch size -f0 9.5G -band 9G
} -result {1 {lambdamatch: size: -band must be LOW:HIGH, not '9G'}}

test cli-18 "the default band is 9 to 10 GHz at 9.5 GHz, and scales with f0" -body {
    lmap f [concat [size::default_band 9.5e9] [size::default_band 7e9]] {format %.1f [expr {$f / 1e6}]}
} -result {8996.5 10003.5 6629.0 7371.0}

test cli-19 "a design folder whose name is no cell name is refused" -setup {
    set dir [file join $root build test cli {lna 7g}]
    file mkdir $dir
} -body {
    lambdamatch emit -dir $dir -from [file join $root designs lna9g5 sizing.tcl]
} -result {1 {lambdamatch: the design folder's name 'lna 7g' is no valid cell name (a letter, then letters, digits or _)}}

test cli-20 "the cell name must start with a letter" -body {
    list [catch {cli::cell_name designs/7g} message] $message [cli::cell_name designs/lna7g0/]
} -result {1 {the design folder's name '7g' is no valid cell name (a letter, then letters, digits or _)} lna7g0}

test cli-21 "layout -gds without -run is refused" -body {
    lambdamatch layout [file join $root designs lna9g5] -gds [file join $root build test cli x.gds]
} -result {1 {lambdamatch: layout: -gds names the GDS that -run writes, and -run is not given}}

test cli-22 "emit without -dir is refused, and its help shows no default for -dir" -body {
    set status [catch {exec tclsh [file join $root lambdamatch] emit -help} output]
    list [lambdamatch emit -from x.tcl] [string match "*-dir DIR     design folder, required*" $output] [string match "*(designs/lna9g5)*" $output]
} -result {{1 {lambdamatch: emit: -dir is required}} 1 0}

test cli-23 "size's default specification is found from another folder" -body {
    set here [pwd]
    cd /tmp
    set status [catch {llength [spec::corners [size::default_spec]]} count]
    cd $here
    list $status $count
} -result {0 9}

cleanupTests
