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

# Every command is built since set was (213177a on), so the case registers one
# that is not, in this process, and calls cli::main with it
test cli-4 "a command not built yet says so, and its -help says so too" -setup {
    source [file join $root lib cli.tcl]
    set saved $cli::commands
    dict set cli::commands later {built 0 about "a command for a later issue"}
} -body {
    list [cli::main {later}] [cli::main {later -help}]
} -cleanup {
    set cli::commands $saved
} -output "lambdamatch later: a command for a later issue; this command is not built yet\n" -errorOutput "lambdamatch: 'later' is not built yet\n" -result {1 0}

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
    list $status [string match "*-f0 FREQ      centre frequency, required: about [units::format $low Hz] to [units::format $high Hz] with 50 ohm*" $output] \
        [string match "*estimated*near its ends a later step can still refuse*" $output]
} -result {0 1 1}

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

# Bad input found by a new-user trial: each is refused with one line before any
# run and leaves every file as it was

# Files under some folders, each with its size and time of change
proc snapshot {args} {
    set result {}
    foreach folder $args {
        if {![file exists $folder]} {
            lappend result [list $folder absent]
            continue
        }
        foreach path [lsort [exec find $folder -print]] {
            file stat $path info
            lappend result [list $path $info(size) $info(mtime) $info(type)]
        }
    }
    return $result
}

# Output lines of a run that should have stopped at once, and the time it took
proc refused {args} {
    global root
    set started [clock milliseconds]
    set status [catch {exec tclsh [file join $root lambdamatch] {*}$args 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    set lines [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code $lines [expr {([clock milliseconds] - $started) / 1000.0}]]
}

set cli_scratch [file join $root build test cli trial]
file mkdir $cli_scratch
set cli_runs [file join $root build run]

test cli-24 "size -o a folder is refused in one line before any run, and writes nothing" -body {
    set before [snapshot $cli_scratch $cli_runs]
    lassign [refused size -f0 9.5G -o $cli_scratch] code lines seconds
    list $code $lines [expr {$seconds < 5}] [expr {[snapshot $cli_scratch $cli_runs] eq $before}]
} -result [list 1 [list "lambdamatch: size: -o $cli_scratch is a folder; give the name of the sizing file"] 1 1]

test cli-25 "size -o a file that cannot be made is refused before any run" -body {
    set before [snapshot $cli_runs]
    lassign [refused size -f0 9.5G -o /proc/x.tcl] code lines seconds
    list $code $lines [expr {$seconds < 5}] [expr {[snapshot $cli_runs] eq $before}] [file exists /proc/x.tcl]
} -result {1 {{lambdamatch: size: -o /proc/x.tcl cannot be written: /proc takes no new file}} 1 1 0}

test cli-26 "a current of 8 A and a supply of 25 V are refused by range, naming the option" -body {
    list [lindex [refused size -f0 9.5G -icc 8] 1] [lindex [refused size -f0 9.5G -vcc 25] 1]
} -result {{{lambdamatch: size: -icc 8 A is outside the current that size draws for, 3 mA to 20 mA}} {{lambdamatch: size: -vcc 25 V is outside the supply that size draws for, 2 V to 3.3 V}}}

test cli-27 "a supply of 250 mV is refused by range, naming -vcc" -body {
    lindex [refused size -f0 9.5G -vcc 250m] 1
} -result {{lambdamatch: size: -vcc 250 mV is outside the supply that size draws for, 2 V to 3.3 V}}

test cli-28 "the ends of each range pass, and just past them is refused" -body {
    # An f0 far over the range stops the run right after the range checks
    set passed {}
    foreach {option inside outside} {-rs 25 24.9 -rs 100 100.1 -vcc 2 1.99 -vcc 3.3 3.31 -icc 3m 2.99m -icc 20m 20.1m} {
        lappend passed [string match "*needs an LE*" [lindex [refused size -f0 90G $option $inside] 1]] \
            [string match "*is outside the*" [lindex [refused size -f0 90G $option $outside] 1]]
    }
    set passed
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test cli-29 "an option followed by another option says that it needs a value" -body {
    lindex [refused size -f0 -rs 50] 1
} -result {{lambdamatch: size: option '-f0' needs a value}}

test cli-30 "suffixes are read as SPICE reads them, in either case" -body {
    lindex [refused size -f0 90g -rs 0.05K] 1
} -match glob -result {{lambdamatch: size: -f0 90 GHz needs an LE of about *}}

test cli-31 "set -help and sweep -help give their usage, and both exit 0" -body {
    list [lindex [refused sweep -help] 0] [string match "usage: lambdamatch sweep DEVICE *" [lindex [refused sweep -help] 1 0]] \
        [lindex [refused set -help] 0] [string match "usage: lambdamatch set DIR *" [lindex [refused set -help] 1 0]]
} -result {0 1 0 1}

test cli-32 "lambdamatch run through a link on PATH finds its lib folder" -setup {
    set bin [file join $cli_scratch bin]
    file delete -force $bin
    file mkdir $bin
    file link -symbolic [file join $bin lambdamatch] [file join $root lambdamatch]
} -body {
    set status [catch {exec env PATH=$bin:$env(PATH) lambdamatch -help} output]
    list $status [string match "usage: lambdamatch COMMAND*" $output]
} -cleanup {
    file delete -force $bin
} -result {0 1}

test cli-33 "emit from a sizing without RDAMP names the file and writes nothing" -setup {
    set sizing [size::read [file join $root designs lna9g5 sizing.tcl]]
    set from [file join $cli_scratch no-rdamp.tcl]
    set handle [open $from w]
    puts $handle "# cli.test: the committed sizing without RDAMP"
    dict for {key value} [dict remove $sizing rdamp] {
        puts $handle [list $key $value]
    }
    close $handle
    set dir [file join $cli_scratch noramp]
    file delete -force $dir
} -body {
    lassign [refused emit -dir $dir -from $from] code lines
    list $code $lines [file exists $dir]
} -result [list 1 [list "lambdamatch: emit: [file join $cli_scratch no-rdamp.tcl]: sizing has no entry for RDAMP"] 0]

test cli-34 "emit -dir an existing file is refused in one line" -setup {
    set path [file join $cli_scratch afile]
    set handle [open $path w]
    close $handle
} -body {
    set before [snapshot $cli_scratch]
    lassign [refused emit -dir $path -from [file join $root designs lna9g5 sizing.tcl]] code lines
    list $code $lines [expr {[snapshot $cli_scratch] eq $before}]
} -result [list 1 [list "lambdamatch: emit: -dir [file join $cli_scratch afile] is a file, not a design folder"] 1]

test cli-35 "layout of a folder without a sizing names emit as the missing step" -body {
    lindex [refused layout designs/nope] 1
} -result {{lambdamatch: layout: designs/nope holds no sizing.tcl (run lambdamatch emit -dir designs/nope first)}}

test cli-36 "size writes to build/sizing.tcl by default, prints one table of the elements in ASCII and its three estimates beside ngspice, and leaves no run folder" -constraints full -setup {
    set default [file join $root build sizing.tcl]
    file delete $default
    set before [glob -nocomplain -directory $cli_runs *]
} -body {
    set here [pwd]
    cd $cli_scratch
    set status [catch {exec env LC_ALL=C tclsh [file join $root lambdamatch] size -f0 9.5G -parasitics [file join $root designs lna9g5 parasitics.tcl] 2>@1} output]
    cd $here
    set lines [split $output \n]
    set start [lsearch $lines "element *"]
    set rows [lmap line [lrange $lines [expr {$start + 1}] end] {expr {[regexp {^([A-Z][A-Z0-9]*) } $line -> name] ? $name : [continue]}}]
    list $status [file exists $default] [file exists [file join $cli_scratch sizing.tcl]] \
        [string match "*next: lambdamatch emit -dir DIR -from $default *" $output] \
        [regexp {[^\x00-\x7f]} $output] $rows [regexp { 1 turns} $output] [llength [lsearch -all $lines {spiral *LE *}]] \
        [expr {[lsort [glob -nocomplain -directory $cli_runs *]] eq [lsort $before]}] \
        [llength [lsearch -all $lines {estimate *Re(Zin) * beside *, NF * beside *, gain * beside S21 *}]]
} -result {0 1 0 1 0 {Q1 Q2 Q3 Q4 Q5 Q6 LG LE L1 C2 CEX CBYP C1 CDEC CDAMP CCOMP CB3 R1 R3 R2 RFEED RBLEED ROUT RDAMP RB1 RB3 RREF RF MP1 MP2 MF} 0 1 1 3}

test cli-37 "a sizing that fails keeps its run folder and names it" -constraints full -setup {
    set parasitics [file join $cli_scratch huge.tcl]
    set handle [open $parasitics w]
    puts $handle "# cli.test: a wiring capacitance at g1 that the input match cannot take\ng1 1e-9"
    close $handle
} -body {
    lassign [refused size -f0 9.5G -parasitics $parasitics -o [file join $cli_scratch huge-sizing.tcl]] code lines
    set kept [lindex [regexp -inline {kept in (\S+)\)} [join $lines \n]] 1]
    set exists [expr {$kept ne "" && [file isdirectory $kept]}]
    file delete -force $kept
    list $code $exists [file exists [file join $cli_scratch huge-sizing.tcl]]
} -result {1 1 0}

test cli-38 "layout -run of a re-sized folder named lna9g5 leaves the flagship's GDS alone" -constraints full -setup {
    set dir [file join $cli_scratch lna9g5]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $root designs lna9g5 sizing.tcl] [file join $dir sizing.tcl]
    set flagship [file join $root build gds lna9g5.gds]
    set before [expr {[file exists $flagship] ? [file mtime $flagship] : "absent"}]
} -body {
    lassign [refused layout $dir -run] code lines
    list $code [file exists [file join $dir build lna9g5.gds]] \
        [expr {([file exists $flagship] ? [file mtime $flagship] : "absent") eq $before}]
} -result {0 1 1}

# Sweep tables at another frequency, for sizings away from the committed ones
proc cli_tables {f} {
    global cli_scratch
    set out [file join $cli_scratch sweep-$f]
    lassign [refused sweep npn13G2 -nx 1:2 -f $f -out $out] code lines
    if {$code != 0} {
        error "sweep at $f failed: [join $lines \n]"
    }
    return $out
}

test cli-42 "an f0 that the sweep tables do not hold is refused with a hint to sweep it" -body {
    lindex [refused size -f0 7G -o [file join $cli_scratch s7.tcl]] 1
} -match glob -result {{lambdamatch: size: the sweep tables in * hold 5.8, 9.5 GHz but not f0 = 7 GHz; rerun lambdamatch sweep with -f 7G}}

test cli-43 "Nx 10 passes the range and is refused by tables that stop at 8; Nx 11 is refused by the range" -constraints full -body {
    list [lindex [refused size -f0 9.5G -nx 10 -o [file join $cli_scratch s10.tcl]] 1] \
        [lindex [refused size -f0 9.5G -nx 11 -o [file join $cli_scratch s11.tcl]] 1]
} -match glob -result {{*size: the sweep tables hold no Nx = 10 at 9.5 GHz; rerun lambdamatch sweep with -nx 1:10 or more*} {{lambdamatch: size: -nx must be an integer from 1 to 10}}}

# Listed miss: at 4 GHz L1 fits once R2 went to 5.5 Rs (b874731), so size
# draws the block there and no refusal comes; cli-40b runs the case at 3.85 GHz
test cli-40 "at 4 GHz the refined L1 is refused by name, and the runs are kept and named" -constraints knownMiss -setup {
    file delete [file join $cli_scratch s4g.tcl]
} -body {
    lassign [refused size -f0 4G -sweep [cli_tables 4G] -o [file join $cli_scratch s4g.tcl]] code lines
    set kept [lindex [regexp -inline {kept in (\S+)\)} [join $lines \n]] 1]
    set exists [expr {$kept ne "" && [file isdirectory $kept]}]
    file delete -force $kept
    list $code [string match "*size: L1 spiral: * is above the largest DRC-clean inductor2*" [join $lines \n]] $exists \
        [file exists [file join $cli_scratch s4g.tcl]]
} -result {1 1 1 0}

test cli-40b "at 3.85 GHz the refined L1 is refused by name, and the runs are kept and named" -constraints full -setup {
    file delete [file join $cli_scratch s4.tcl]
} -body {
    lassign [refused size -f0 3.85G -sweep [cli_tables 3.85G] -o [file join $cli_scratch s4.tcl]] code lines
    set kept [lindex [regexp -inline {kept in (\S+)\)} [join $lines \n]] 1]
    set exists [expr {$kept ne "" && [file isdirectory $kept]}]
    file delete -force $kept
    list $code [string match "*size: L1 spiral: * is above the largest DRC-clean inductor2*" [join $lines \n]] $exists \
        [file exists [file join $cli_scratch s4.tcl]]
} -result {1 1 1 0}

test cli-41 "at 22 GHz Cex is drawn as the smallest MIM, so that layout draws it" -constraints full -body {
    set from [file join $cli_scratch s22.tcl]
    set dir [file join $cli_scratch lna22g]
    file delete -force $dir
    lassign [refused size -f0 22G -sweep [cli_tables 22G] -o $from] code lines
    set cex [dict get [size::read $from] cex]
    lassign [refused emit -dir $dir -from $from] emitted
    lassign [refused layout $dir] drawn
    list $code [expr {abs([dict get $cex w] - 4e-6) < 1e-12}] $emitted $drawn
} -result {0 1 0 0}

test cli-39 "make setup installs the Debian packages that the flow uses" -body {
    set text [ngspice::read_file [file join $root lib packages.sh]]
    regexp {packages=\(([^)]*)\)} $text -> packages
    set make [exec make -C $root -n setup]
    list $packages [string match "*bash lib/packages.sh*" $make]
} -result {{tcl tcllib make rsync python3 python3-tk python3-venv} 1}

cleanupTests
