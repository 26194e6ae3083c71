# Loop gain by Tian's probe

namespace eval loop {}

# Control block: voltage injection, then current injection, then the loop gain
# T = (Tv Ti - 1) / (Tv + Ti + 2) written as magnitude and phase. The probe is a
# source vprobe from the load side y (+) to the driving side x, and a current
# source iprobe into x; both must be in the deck with ac 1 and ac 0.
proc loop::control {x y fstart fstop file} {
    return [string map [list @X $x @Y $y @START $fstart @STOP $fstop @FILE $file] {.control
set num_threads=1
ac dec 40 @START @STOP
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 @START @STOP
let tv = -ac1.v(@X) / ac1.v(@Y)
let iload = -ac2.i(vprobe)
let ti = (1 - iload) / iload
let t = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(t)
let tphase = 180 / pi * cph(t)
set wr_singlescale
set wr_vecnames
wrdata @FILE tmag tphase
let loop_points = length(tmag)
print loop_points
.endc}]
}

# Read the table that loop::control writes: rows of f, |T| and phase in degrees
proc loop::read_table {path} {
    set table [ngspice::read_wrdata $path loop "loop-gain table"]
    if {[llength [dict get $table names]] != 3} {
        error "loop: $path does not hold f, |T| and phase"
    }
    set rows [dict get $table rows]
    if {[llength $rows] < 2} {
        error "loop: $path holds fewer than two points"
    }
    return $rows
}

# Unity-gain frequency, phase margin and low-frequency gain of a table
proc loop::margin {rows} {
    lassign [lindex $rows 0] - low
    if {$low <= 1} {
        error "loop: |T| is [format %.3g $low] at the lowest frequency, so no crossing can be judged"
    }
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous f1 m1 p1
        lassign $row f2 m2 p2
        if {$m1 >= 1 && $m2 < 1} {
            set share [expr {log($m1) / (log($m1) - log($m2))}]
            set f [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
            set phase [expr {$p1 + $share * ($p2 - $p1)}]
            return [dict create dc_gain $low ugf $f pm [expr {180 + $phase}]]
        }
        set previous $row
    }
    error "loop: |T| stays over 1 up to [format %.3g [lindex $rows end 0]] Hz"
}

# Loop gain of a deck that holds the probe, run in its own folder
proc loop::measure {deck x y fstart fstop {folder ""}} {
    variable count
    if {$folder eq ""} {
        incr count
        set folder [file join [ngspice::run_base] loop-[pid]-$count]
    }
    set text "$deck\n[control $x $y $fstart $fstop loop.txt]\n.end"
    ngspice::run $text {loop_points} $folder
    return [margin [read_table [file join $folder loop.txt]]]
}

# Pins and model of an instance line: the model is the last word before the first
# name=value, or the last word when there is none
proc loop::instance_parts {words} {
    set model_at [expr {[llength $words] - 1}]
    for {set i 1} {$i < [llength $words]} {incr i} {
        if {[string first = [lindex $words $i]] >= 0} {
            set model_at [expr {$i - 1}]
            break
        }
    }
    return [list [lrange $words 1 [expr {$model_at - 1}]] [lindex $words $model_at]]
}

# The cell's netlist with the loop broken at the follower's output. Every instance
# of MODEL (pins drain, gate, source, bulk) whose gate is on GATE is a finger of the
# follower; its drain or source, whichever is on OUT, moves to PROBE. The words of
# the text are kept as they are written (an extracted net can be named \$198).
# Returns the text, the cell's ports with OUT and PROBE added, and the count of
# broken fingers.
proc loop::break_follower {text cell gate out probe {model sg13_hv_nmos}} {
    set result {}
    set ports {}
    set inside 0
    set found 0
    set fingers 0
    set nets {}
    set problems {}
    foreach line [ngspice::joined_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            if {$found} {
                error "loop: $cell is defined twice"
            }
            set found 1
            set inside 1
            set ports [lrange $words 2 end]
            foreach port $ports {
                if {[string first = $port] >= 0} {
                    error "loop: the ports of $cell carry a parameter ('$port')"
                }
            }
            foreach net [list $out $probe] {
                if {$net ni $ports} {
                    lappend ports $net
                }
            }
            lappend result ".subckt $cell [join $ports]"
            continue
        }
        if {$inside && [string match .ends* $head]} {
            set inside 0
            lappend result $line
            continue
        }
        if {!$inside || ![string match {x*} $head]} {
            lappend result $line
            continue
        }
        lassign [instance_parts $words] pins kind
        lappend nets {*}$pins
        if {[string tolower $kind] ne [string tolower $model] || [lindex $pins 1] ne $gate} {
            lappend result $line
            continue
        }
        if {[llength $pins] != 4} {
            error "loop: [lindex $words 0] is $kind with [llength $pins] pins, not drain, gate, source and bulk"
        }
        set drain [expr {[lindex $pins 0] eq $out}]
        set source [expr {[lindex $pins 2] eq $out}]
        if {$drain == $source} {
            lappend problems "loop: [lindex $words 0] has its gate on $gate but [expr {$drain ? "both" : "neither"}] of drain and source on $out"
            lappend result $line
            continue
        }
        set at [expr {$drain ? 1 : 3}]
        lappend result [join [lreplace $words $at $at $probe]]
        incr fingers
    }
    if {!$found} {
        error "loop: the netlist defines no subcircuit $cell"
    }
    if {$inside} {
        error "loop: the subcircuit $cell has no .ends"
    }
    if {$out ni $nets} {
        error "loop: no device of $cell is on the net $out (is it labelled in the top cell?)"
    }
    if {[llength $problems]} {
        error [lindex $problems 0]
    }
    if {$fingers == 0} {
        error "loop: no $model in $cell has its gate on $gate"
    }
    return [list [join $result \n] $ports $fingers]
}

# A deck of the bias loop broken at the follower's output vb, with the RF ports
# terminated in RS and VCC at VDD. HEADER holds the models and temperature.
# Returns the deck and the count of broken fingers.
proc loop::bias_deck {header text cell vdd rs} {
    lassign [break_follower $text $cell c3 vb vb_probe] broken ports fingers
    foreach port {RFIN RFOUT VCC VSS} {
        if {$port ni $ports} {
            error "loop: $cell has no port $port"
        }
    }
    set lines [list "* lambdamatch: bias loop of $cell broken at the follower's output" $header $broken \
        "xdut [join $ports] $cell" "vss VSS 0 0" "vsupply VCC VSS $vdd" "rin RFIN VSS $rs" "rout RFOUT VSS $rs" \
        "vprobe vb vb_probe dc 0 ac 1" "iprobe VSS vb_probe dc 0 ac 0"]
    return [list [join $lines \n] $fingers]
}

# Loop gain of the bias loop in a netlist: unity-gain frequency, phase margin,
# gain at the lowest frequency and the count of broken fingers
proc loop::bias_margin {header text cell vdd rs {folder ""}} {
    lassign [bias_deck $header $text $cell $vdd $rs] deck fingers
    return [dict merge [measure $deck vb_probe vb 1e3 100e9 $folder] [dict create fingers $fingers]]
}

proc loop::help {} {
    return [join {
        "usage: lambdamatch loop ?options?"
        ""
        "Breaks the bias loop of a netlist at the follower's output vb (every sg13_hv_nmos"
        "finger whose gate is on c3), injects Tian's voltage and current probes, and prints"
        "the phase margin, the unity-gain frequency and the count of broken fingers. Run as a"
        "signoff command bench, it reads the netlist, header and supply that signoff hands it."
        ""
        "  -netlist FILE  netlist with the cell (\$SIGNOFF_NETLIST)"
        "  -header FILE   models, corner and temperature, included (\$SIGNOFF_HEADER)"
        "  -vdd VOLT      supply (\$SIGNOFF_VDD, else 2.5)"
        "  -cell NAME     the block (lna9g5)"
        "  -rs OHM        RF terminations (50)"
        "  -dir DIR       run folder (\$SIGNOFF_DIR/loop, else build/run/loop)"
    } \n]
}

proc loop::main {argv} {
    if {"-help" in $argv} {
        cli::help [help]
    }
    set defaults [dict create cell lna9g5 rs 50]
    foreach {key variable fallback} {netlist SIGNOFF_NETLIST "" header SIGNOFF_HEADER "" vdd SIGNOFF_VDD 2.5} {
        dict set defaults $key [expr {[info exists ::env($variable)] ? $::env($variable) : $fallback}]
    }
    dict set defaults dir [expr {[info exists ::env(SIGNOFF_DIR)] ? [file join $::env(SIGNOFF_DIR) loop] \
        : [file join $::ngspice::root build run loop]}]
    set options [cli::options loop $argv $defaults]
    foreach key {netlist header} {
        set path [dict get $options $key]
        if {$path eq ""} {
            error "loop: no -$key given and SIGNOFF_[string toupper $key] is not set"
        }
        if {![file readable $path]} {
            error "loop: cannot read the $key $path"
        }
    }
    set vdd [dict get $options vdd]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "loop: supply '$vdd' is no positive number"
    }
    set header ".include \"[file normalize [dict get $options header]]\""
    set margin [bias_margin $header [ngspice::read_file [dict get $options netlist]] [dict get $options cell] \
        $vdd [dict get $options rs] [file normalize [dict get $options dir]]]
    puts [format "loop_pm_deg = %.4f" [dict get $margin pm]]
    puts [format "loop_ugf_hz = %.6g" [dict get $margin ugf]]
    puts [format "loop_dc_gain = %.6g" [dict get $margin dc_gain]]
    puts "loop_fingers = [dict get $margin fingers]"
}
