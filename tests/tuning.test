# Where S22 is least on the extracted block, from the sp bench's whole sweep

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {units ngspice tuning} {
    source [file join $root lib $part.tcl]
}
set scratch [file join $root build tests tuning]
file mkdir $scratch
testConstraint knownMiss [expr {"misses" in $argv}]

proc write_sweep {name rows {header " frequency s11db s21db s22db s12db"}} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle $header
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

# y = (f - 9.43 GHz)^2 / GHz^2 - 30, sampled on a 0.1 GHz grid: the vertex is 9.43 GHz, -30
proc parabola_rows {} {
    set rows {}
    for {set i 0} {$i <= 20} {incr i} {
        set f [expr {8.5e9 + $i * 0.1e9}]
        lappend rows [list $f 0 0 [expr {(($f - 9.43e9) / 1e9) ** 2 - 30}] 0]
    }
    return $rows
}

test tuning-1 "the vertex of a sampled parabola is found between the grid points" -body {
    lassign [tuning::least [tuning::read_sweep [write_sweep parabola.txt [parabola_rows]]] s22db] f y
    list [format %.4f [expr {$f / 1e9}]] [format %.4f $y]
} -result {9.4300 -30.0000}

test tuning-2 "the lower of two unequal dips is taken, in both orders" -body {
    set first {{8e9 0 0 -5 0} {9e9 0 0 -20 0} {10e9 0 0 -5 0} {11e9 0 0 -25 0} {12e9 0 0 -5 0}}
    set second {{8e9 0 0 -5 0} {9e9 0 0 -25 0} {10e9 0 0 -5 0} {11e9 0 0 -20 0} {12e9 0 0 -5 0}}
    list [format %.3g [lindex [tuning::least [tuning::read_sweep [write_sweep first.txt $first]] s22db] 0]] \
        [format %.3g [lindex [tuning::least [tuning::read_sweep [write_sweep second.txt $second]] s22db] 0]]
} -result {1.1e+10 9e+09}

test tuning-3 "a least point at the end of the sweep is returned as it is" -body {
    tuning::least [tuning::read_sweep [write_sweep edge.txt {{8e9 0 0 -5 0} {9e9 0 0 -6 0} {10e9 0 0 -7 0}}]] s22db
} -result {10e9 -7}

test tuning-4 "a garbled line fails" -body {
    tuning::read_sweep [write_sweep garbled.txt {{8e9 0 0 -5 0} {9e9 0 0 -6.x 0} {10e9 0 0 -7 0}}]
} -returnCodes error -match glob -result "*unreadable line*"

test tuning-5 "a missing sweep fails" -body {
    tuning::read_sweep [file join $scratch none.txt]
} -returnCodes error -match glob -result "*no sweep at*"

test tuning-6 "a sweep without S22 fails" -body {
    tuning::least [tuning::read_sweep [write_sweep nos22.txt {{8e9 0} {9e9 1} {10e9 2}} " frequency s11db"]] s22db
} -returnCodes error -match glob -result "*no figure s22db*"

# The extracted block at tt, through signoff's own sp bench
proc least_s22_extracted {} {
    set here [pwd]
    cd $::root
    set status [catch {exec signoff sim signoff/lna9g5.toml sp --corner tt 2>@1} log]
    cd $here
    if {$status} {
        error "signoff sim failed:\n$log"
    }
    set sweep [tuning::read_sweep [file join $::root build signoff lna9g5.sim.sp spec sp tt sweep.txt]]
    lassign [tuning::least $sweep s22db] f y
    puts [format "tuning.test: extracted S22 at tt is least at %.3f GHz (%.2f dB)" [expr {$f / 1e9}] $y]
    return $f
}

test tuning-7 "the extracted block's S22 at tt is least within 0.2 GHz of f0" -constraints full -body {
    expr {abs([least_s22_extracted] - 9.5e9) <= 0.2e9}
} -result 1

cleanupTests
