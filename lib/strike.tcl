# Parts of the strike study that read netlists and waveforms
#
# Q2's collector and substrate pins, found by connectivity in the netlist that
# is handed over, and the recovery and duration of a disturbance, read from
# crossings interpolated between samples.

source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval strike {}

# Instances of a cell's subcircuit as {name pins model}, continuation lines
# joined; the words are kept as written (an extracted net can be named \$198)
proc strike::instances {text cell} {
    set inside 0
    set found 0
    set result {}
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[string equal -nocase [lindex $words 1] $cell]}]
            incr found $inside
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && [string index $head 0] eq "x"} {
            lassign [loop::instance_parts $words] pins model
            lappend result [list [lindex $words 0] $pins $model]
        }
    }
    if {!$found} {
        error "strike: the netlist has no subcircuit $cell"
    }
    return $result
}

# Q2's collector and substrate nets: the one npn13G2 (pins C B E S) whose
# collector is a plate of a cap_cmim whose other plate is the output port
proc strike::q2_pins {text cell {output RFOUT}} {
    set instances [instances $text $cell]
    set coupled {}
    foreach instance $instances {
        lassign $instance name pins model
        if {$model eq "cap_cmim" && [llength $pins] == 2 && $output in $pins} {
            lappend coupled [lindex $pins [expr {[lindex $pins 0] eq $output ? 1 : 0}]]
        }
    }
    set found {}
    foreach instance $instances {
        lassign $instance name pins model
        if {$model eq "npn13G2" && [llength $pins] == 4 && [lindex $pins 0] in $coupled} {
            lappend found [list $name [lindex $pins 0] [lindex $pins 3]]
        }
    }
    if {[llength $found] != 1} {
        error "strike: [llength $found] npn13G2 in $cell have a collector coupled to $output by a MIM capacitor, not one (Q2)"
    }
    return [lrange [lindex $found 0] 1 2]
}

# Time at which a sampled signal crosses a level, interpolated linearly between
# the two samples around it; the first crossing at or after a time, or "" if none
proc strike::crossing {times values level {after ""}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "strike: a waveform needs two samples or more, with as many values as times"
    }
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
        if {$t1 <= $t0} {
            error "strike: the times do not rise at $t0 s"
        }
    }
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$after ne "" && $t1 < $after} {
            continue
        }
        if {($v0 - $level) * ($v1 - $level) <= 0 && $v0 != $v1} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$after eq "" || $t >= $after} {
                return $t
            }
        }
    }
    return ""
}

# Recovery: the time after the strike beyond which |difference| stays within
# the threshold, from the last crossing of the threshold; 0 if it never leaves
# it, and an error if it is still outside at the end
proc strike::recovery {times difference threshold strike} {
    set magnitude [lmap v $difference {expr {abs($v)}}]
    if {[lindex $magnitude end] > $threshold} {
        error "strike: the disturbance is still over the threshold at the end of the run"
    }
    set last ""
    set t ""
    while {[set t [crossing $times $magnitude $threshold [expr {$t eq "" ? $strike : $t + 1e-18}]]] ne ""} {
        set last $t
    }
    if {$last eq ""} {
        return 0.0
    }
    return [expr {$last - $strike}]
}

# Duration: the total time that |difference| stays above the threshold, summed
# over every stretch between interpolated crossings
proc strike::duration {times difference threshold} {
    set magnitude [lmap v $difference {expr {abs($v)}}]
    set total 0.0
    set inside [expr {[lindex $magnitude 0] > $threshold}]
    set start [lindex $times 0]
    set t ""
    while {[set t [crossing $times $magnitude $threshold [expr {$t eq "" ? [lindex $times 0] : $t + 1e-18}]]] ne ""} {
        if {$inside} {
            set total [expr {$total + $t - $start}]
        } else {
            set start $t
        }
        set inside [expr {!$inside}]
    }
    if {$inside} {
        set total [expr {$total + [lindex $times end] - $start}]
    }
    return $total
}
