# Where a swept figure is least: the sp bench writes its whole sweep to sweep.txt
# (frequency, then S11, S21, S22 and S12 in dB), and the tests read from it where the
# extracted block's S22 is least, against f0.

namespace eval tuning {}

# Rows of a wrdata table with a header line of names: a dict of the header and rows
proc tuning::read_sweep {path} {
    set sweep [ngspice::read_wrdata $path tuning sweep]
    set names [dict get $sweep names]
    if {[llength $names] < 2 || [lindex $names 0] ne "frequency"} {
        error "tuning: $path does not start with a header line of frequency and figures"
    }
    if {[llength [dict get $sweep rows]] < 3} {
        error "tuning: $path holds fewer than three points"
    }
    return $sweep
}

# Frequency and value where the named figure is least over the whole sweep, refined
# by a parabola through the least point and its two neighbours. A least point at
# either end of the sweep is returned as it is.
proc tuning::least {sweep name} {
    set column [lsearch -exact [dict get $sweep names] $name]
    if {$column < 1} {
        error "tuning: the sweep has no figure $name"
    }
    set rows [dict get $sweep rows]
    set at 0
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i $column] < [lindex $rows $at $column]} {
            set at $i
        }
    }
    set f [lindex $rows $at 0]
    set y [lindex $rows $at $column]
    if {$at == 0 || $at == [llength $rows] - 1} {
        return [list $f $y]
    }
    set f1 [lindex $rows [expr {$at - 1}] 0]
    set y1 [lindex $rows [expr {$at - 1}] $column]
    set f3 [lindex $rows [expr {$at + 1}] 0]
    set y3 [lindex $rows [expr {$at + 1}] $column]
    # Vertex of the parabola through the three points
    set num [expr {($f - $f1) ** 2 * ($y - $y3) - ($f - $f3) ** 2 * ($y - $y1)}]
    set den [expr {($f - $f1) * ($y - $y3) - ($f - $f3) * ($y - $y1)}]
    if {$den == 0} {
        return [list $f $y]
    }
    set vertex [expr {$f - 0.5 * $num / $den}]
    # The value there, from the Lagrange form of the same parabola
    set value [expr {$y1 * ($vertex - $f) * ($vertex - $f3) / (($f1 - $f) * ($f1 - $f3))
        + $y * ($vertex - $f1) * ($vertex - $f3) / (($f - $f1) * ($f - $f3))
        + $y3 * ($vertex - $f1) * ($vertex - $f) / (($f3 - $f1) * ($f3 - $f))}]
    return [list $vertex $value]
}
