# Loop gain by Tian's probe

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {units cli spec ngspice topology netlist spiral loop size} {
    source [file join $root lib $part.tcl]
}
set scratch [file join $root build tests loop]
file mkdir $scratch

proc write_table {name rows} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle " frequency tmag tphase"
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

# Driver of gain -100 with a pole at 15.92 MHz and 1 kohm out, into 1 kohm || 1 nF
set two_pole {* two-pole loop
e1 a 0 y 0 -100
r2 a b 1k
c2 b 0 10p
e2 xd 0 b 0 1
ro xd x 1k
rl y 0 1k
cl y 0 1n
vprobe y x dc 0 ac 1
iprobe 0 x dc 0 ac 0}

# T = 50 / ((1 + jf/f1)(1 + jf/f2)) solved for |T| = 1 by bisection
proc two_pole_hand {} {
    set pi 3.14159265358979
    set f1 [expr {1 / (2 * $pi * 500 * 1e-9)}]
    set f2 [expr {1 / (2 * $pi * 1e3 * 10e-12)}]
    set low 1e5
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {50 / sqrt((1 + ($f / $f1) ** 2) * (1 + ($f / $f2) ** 2)) > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    return [list $f [expr {180 - (atan($f / $f1) + atan($f / $f2)) * 180 / $pi}]]
}

test loop-1 "two-pole loop against the hand calculation, loading included" -constraints full -body {
    set measured [loop::measure $two_pole x y 1e3 10e9]
    lassign [two_pole_hand] ugf pm
    puts [format "loop.test: unity %.4g Hz (hand %.4g), phase margin %.2f deg (hand %.2f), T at DC %.2f (hand 50)" \
        [dict get $measured ugf] $ugf [dict get $measured pm] $pm [dict get $measured dc_gain]]
    list [expr {abs([dict get $measured ugf] / $ugf - 1) < 0.005}] [expr {abs([dict get $measured pm] - $pm) < 0.5}] \
        [expr {abs([dict get $measured dc_gain] - 50) < 0.05}]
} -result {1 1 1}

test loop-2 "the probe turned round does not read the same loop" -constraints full -body {
    set turned [string map {"vprobe y x" "vprobe x y"} $two_pole]
    set measured [catch {loop::measure $turned x y 1e3 10e9} result]
    expr {$measured || abs([dict get $result pm] - [lindex [two_pole_hand] 1]) > 5}
} -result 1

test loop-3 "the first fall through 1 is taken, with log interpolation" -body {
    set margin [loop::margin {{1e3 10 -10} {1e6 2 -100} {1e7 0.5 -140} {1e8 2 -150} {1e9 0.1 -200}}]
    list [format %.4g [dict get $margin ugf]] [format %.2f [dict get $margin pm]]
} -result {3.162e+06 60.00}

test loop-4 "a fall between the last two points is found" -body {
    set margin [loop::margin {{1e3 10 -10} {1e6 1.5 -100} {1e7 1.2 -110} {1e8 0.6 -170}}]
    list [format %.4g [dict get $margin ugf]] [format %.2f [dict get $margin pm]]
} -result {1.832e+07 54.22}

test loop-5 "a gain under 1 at the lowest frequency is refused" -body {
    loop::margin {{1e3 0.9 0} {1e6 0.5 -90}}
} -returnCodes error -match glob -result "*no crossing can be judged*"

test loop-6 "a gain that never falls through 1 is refused" -body {
    loop::margin {{1e3 10 0} {1e6 2 -90}}
} -returnCodes error -match glob -result "*stays over 1*"

test loop-7 "a missing table fails" -body {
    loop::read_table [file join $scratch none.txt]
} -returnCodes error -match glob -result "*no loop-gain table*"

test loop-8 "a garbled line fails" -body {
    loop::read_table [write_table garbled.txt {{1e3 10 -10} {1e6 2.0.1 -100}}]
} -returnCodes error -match glob -result "*unreadable line*"

test loop-9 "a short line fails" -body {
    loop::read_table [write_table short.txt {{1e3 10 -10} {1e6 2}}]
} -returnCodes error -match glob -result "*unreadable line*"

test loop-10 "the least margin is picked whichever corner comes first" -body {
    list [size::least_margin {tt 70.0 cold 59.9}] [size::least_margin {cold 59.9 tt 70.0}]
} -result {{cold 59.9} {cold 59.9}}

test loop-11 "a margin that is no number fails" -body {
    size::least_margin {tt 70.0 cold nan?}
} -returnCodes error -match glob -result "*is no number*"

test loop-12 "an empty list of margins fails" -body {
    size::least_margin {}
} -returnCodes error -match glob -result "*no phase margins*"

# The follower broken by connectivity: a hand netlist with two fingers, one of them
# with drain and source swapped, and a third NMOS whose gate is elsewhere
set fingers_cell {* hand cell
.subckt blk RFIN RFOUT VCC VSS
X1 VCC c3 vb VSS sg13_hv_nmos w=1e-05 l=1e-06
X2 vb c3 VCC VSS sg13_hv_nmos w=1e-05
+ l=1e-06
X3 vb other VCC VSS sg13_hv_nmos w=1e-05 l=1e-06
R1 vb VSS 10k
.ends blk}

test loop-13 "every finger with its gate on c3 is broken on its vb pin, whichever of drain and source it is" -body {
    lassign [loop::break_follower $fingers_cell blk c3 vb vb_probe] text ports count
    set lines [lsearch -all -inline -regexp [split $text \n] {^X}]
    list $count $ports $lines
} -result {2 {RFIN RFOUT VCC VSS vb vb_probe} {{X1 VCC c3 vb_probe VSS sg13_hv_nmos w=1e-05 l=1e-06} {X2 vb_probe c3 VCC VSS sg13_hv_nmos w=1e-05 l=1e-06} {X3 vb other VCC VSS sg13_hv_nmos w=1e-05 l=1e-06}}}

test loop-14 "a finger on c3 with neither drain nor source on vb fails" -body {
    loop::break_follower [string map {"X1 VCC c3 vb VSS" "X1 VCC c3 vx VSS"} $fingers_cell] blk c3 vb vb_probe
} -returnCodes error -match glob -result "*X1 has its gate on c3 but neither of drain and source on vb*"

test loop-15 "a netlist without the follower's output net fails" -body {
    loop::break_follower [string map {vb vq} $fingers_cell] blk c3 vb vb_probe
} -returnCodes error -match glob -result "*no device of blk is on the net vb*"

test loop-16 "a netlist without the cell fails" -body {
    loop::break_follower $fingers_cell lna9g5 c3 vb vb_probe
} -returnCodes error -match glob -result "*defines no subcircuit lna9g5*"

test loop-17 "a netlist where no NMOS has its gate on c3 fails" -body {
    loop::break_follower [string map {" c3 " " c4 "} $fingers_cell] blk c3 vb vb_probe
} -returnCodes error -match glob -result "*no sg13_hv_nmos in blk has its gate on c3*"

# On the extracted block: MF is four fingers, two of them with drain and source swapped
test loop-18 "the four fingers of MF are broken in the extracted netlist" -constraints full -body {
    set text [ngspice::read_file [file join $root build extracted lna9g5.spice]]
    lassign [loop::break_follower $text lna9g5 c3 vb vb_probe] broken ports count
    set drains 0
    set sources 0
    foreach line [ngspice::joined_lines $broken] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 5] eq "sg13_hv_nmos" && [lindex $words 2] eq "c3"} {
            incr drains [expr {[lindex $words 1] eq "vb_probe"}]
            incr sources [expr {[lindex $words 3] eq "vb_probe"}]
            if {"vb" in [lrange $words 1 4]} {
                error "a finger is still on vb: $line"
            }
        }
    }
    list $count $drains $sources
} -result {4 2 2}

# The schematic through signoff's own header against the figure that size printed
test loop-19 "the loop bench on the schematic gives size's least phase margin" -constraints full -body {
    set sizing [size::read [file join $root designs lna9g5 sizing.tcl]]
    set printed [dict get $sizing report loop_pm]
    set here [pwd]
    cd $root
    set log [exec signoff sim signoff/lna9g5.toml loop --schematic 2>@1]
    cd $here
    set margins {}
    foreach {- corner pm} [regexp -all -inline -line {^loop (\S+): loop_pm_deg=(\S+),} $log] {
        lappend margins $corner $pm
    }
    if {[llength $margins] != 18} {
        error "signoff sim printed [expr {[llength $margins] / 2}] corners, not 9:\n$log"
    }
    lassign [size::least_margin $margins] corner least
    puts [format "loop.test: signoff sim on the schematic %.3f deg at %s, size printed %.3f deg" $least $corner $printed]
    expr {abs($least - $printed) < 0.01}
} -result 1

test loop-20 "lambdamatch loop without a netlist fails" -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {loop::main {-header /dev/null}} message]
    array set ::env $saved
    list $code $message
} -result {1 {loop: no -netlist given and SIGNOFF_NETLIST is not set}}

cleanupTests
