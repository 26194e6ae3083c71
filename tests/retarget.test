# The tool on another design folder and another f0

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests retarget]
file delete -force $scratch
file mkdir $scratch

proc tool {folder args} {
    global root
    set here [pwd]
    cd $folder
    set status [catch {exec tclsh [file join $root lambdamatch] {*}$args 2>@1} output]
    cd $here
    if {$status} {
        error "lambdamatch $args failed:\n$output"
    }
    puts "retarget.test: lambdamatch [lindex $args 0]: [lindex [split [string trim $output] \n] end]"
    return $output
}

# Checksums of the flagship's committed design and GDS
proc flagship_sums {} {
    global root
    set files [concat [glob -directory [file join $root designs lna9g5] -- * */*] [list [file join $root build gds lna9g5.gds]]]
    set sums {}
    foreach path [lsort $files] {
        if {[file isfile $path]} {
            lappend sums $path [exec sha256sum $path]
        }
    }
    return $sums
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test retarget-1 "a 7 GHz block sized, emitted and drawn elsewhere carries its own name and band" -constraints full -body {
    set before [flagship_sums]
    tool $scratch sweep npn13G2 -nx 1:2 -f 7G -out sweep7
    tool $scratch size -f0 7G -rs 50 -vcc 2.5 -icc 8m -sweep sweep7 -o s7.tcl
    tool $scratch emit -dir lna7g0 -from s7.tcl
    tool $scratch layout lna7g0 -run
    set design [file join $scratch lna7g0]
    set wrong {}
    foreach path [concat [glob -directory $design xschem/* benches/*] [list [file join $design layout lna7g0.py]]] {
        set text [read_text $path]
        if {[string first lna9g5 $text] >= 0 || [string first lna7g0 $text] < 0} {
            lappend wrong [file tail $path]
        }
    }
    set files [lsort [lmap path [glob -directory $design xschem/* layout/*] {file tail $path}]]
    set gds [file exists [file join $design build lna7g0.gds]]

    # first and last frequency of the S11 band on the sp bench's 0.5 to 30 GHz grid
    regexp {let band = s11db\[(\d+),(\d+)\]} [read_text [file join $design benches sp.spice]] - first last
    set band [list [expr {0.5 + 0.1 * $first}] [expr {0.5 + 0.1 * $last}]]
    puts "retarget.test: 7 GHz S11 band from $first to $last, [lindex $band 0] to [lindex $band 1] GHz"
    set after [flagship_sums]
    list $wrong $files $gds [format "%.1f %.1f" {*}$band] [expr {$before eq $after}]
} -result {{} {lna7g0.py lna7g0.sch lna7g0.sym tb_drive.sch tb_noise.sch tb_noise_wire.sch tb_p1db.sch tb_settle.sch tb_sp.sch tb_sp_wire.sch tb_stress.sch tb_supply.sch} 1 {6.6 7.4} 1}

test retarget-2 "the next release's 5.8 GHz block sizes" -constraints full -body {
    set output [tool $scratch size -f0 5.8G -rs 50 -vcc 2.5 -icc 8m -o s58.tcl]
    foreach line [split $output \n] {
        if {[string match "spiral *" $line]} {
            puts "retarget.test: $line"
        }
    }
    file exists [file join $scratch s58.tcl]
} -result 1

cleanupTests
