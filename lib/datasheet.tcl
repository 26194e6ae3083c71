# Datasheet views of the extracted block
#
# Run as: tclsh lib/datasheet.tcl ?-netlist FILE? ?-values FILE? ?-out DIR? ?-commit ID?
# It runs the sp bench and a swept copy of the noise bench at tt on the
# extracted netlist and writes DIR/lna9g5_sparams.svg (S11, S21, S22 and S12
# from 2 to 20 GHz, NF from 6 to 13 GHz), and writes DIR/lna9g5_corners.md,
# the binding rows at every corner, from the values.csv of the last signoff run.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {units cli spec ngspice topology netlist spiral size sweep emit wires} {
    source [file join $root lib $part.tcl]
}

namespace eval datasheet {
    variable root $::root
    # Rows of the corner table: the binding rows without mismatch samples
    variable rows {s21 nf s11 s22 icc vce stability}
    variable noise_from 6e9
    variable noise_to 13e9
    variable noise_points 71
}

# Frequency and dB columns of a wrdata file with a single scale, as a dict of lists
proc datasheet::columns {path what} {
    return [ngspice::columns $path datasheet $what]
}

# The curves at tt: {sp {frequency s11db s21db s22db s12db} noise {frequency nf_db}}
proc datasheet::curves {netlist folder} {
    variable root
    variable noise_from
    variable noise_to
    variable noise_points
    # The extracted cell carries its labelled nets as ports; the benches reach it by its four
    set subckt [wires::ported [wires::read_text $netlist] [topology::ports]]
    set corner [ngspice::typical]
    file delete -force $folder
    set spdir [file join $folder sp]
    ngspice::run [ngspice::deck sp $corner $subckt] {s21_db} $spdir
    set sp [columns [file join $spdir sweep.txt] "sp sweep"]

    set deck [ngspice::deck noise $corner $subckt]
    set sweep [format "noise v(rfout) vs lin %d %.6g %.6g" $noise_points $noise_from $noise_to]
    if {![regsub {noise v\(rfout\) vs lin 1 \S+ \S+} $deck $sweep deck]} {
        error "datasheet: the noise bench has no single-point noise line to sweep"
    }
    set deck [string map [list "print nf_db" "print nf_db\[0\]\nset wr_singlescale\nset wr_vecnames\nwrdata nf.txt nf_db"] $deck]
    set nfdir [file join $folder noise]
    ngspice::run $deck {} $nfdir
    set noise [columns [file join $nfdir nf.txt] "noise sweep"]
    return [dict create sp $sp noise $noise]
}

# Rounded axis limits and a step for a range of values
proc datasheet::axis {low high} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $low > $high} {
        error "datasheet: no axis for '$low' to '$high'"
    }
    if {$low == $high} {
        set low [expr {$low - 1}]
        set high [expr {$high + 1}]
    }
    set span [expr {$high - $low}]
    set step [expr {pow(10, floor(log10($span / 4.0)))}]
    foreach factor {1 2 5 10} {
        if {$span / ($step * $factor) <= 8} {
            set step [expr {$step * $factor}]
            break
        }
    }
    return [list [expr {floor($low / $step) * $step}] [expr {ceil($high / $step) * $step}] $step]
}

proc datasheet::xml {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

# One panel of curves, each curve {label color xs ys}, x in GHz unless named
proc datasheet::panel {top label curves {xmin ""} {xmax ""} {xlabel "frequency (GHz)"}} {
    set x0 70; set x1 530
    set y0 [expr {$top + 10}]; set y1 [expr {$top + 230}]
    set xs {}; set ys {}
    foreach curve $curves {
        lassign $curve - - cx cy
        lappend xs {*}$cx
        lappend ys {*}$cy
    }
    if {$xmin eq ""} {
        lassign [axis [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] xmin xmax xstep
    } else {
        lassign [axis $xmin $xmax] xmin xmax xstep
    }
    lassign [axis [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]] ymin ymax ystep
    set out [list "<rect x=\"$x0\" y=\"$y0\" width=\"[expr {$x1 - $x0}]\" height=\"[expr {$y1 - $y0}]\" fill=\"none\" stroke=\"black\"/>"]
    for {set v $xmin} {$v <= $xmax + 1e-9} {set v [expr {$v + $xstep}]} {
        set x [expr {$x0 + ($x1 - $x0) * ($v - $xmin) / ($xmax - $xmin)}]
        lappend out [format "<line x1=\"%.1f\" y1=\"%d\" x2=\"%.1f\" y2=\"%d\" stroke=\"#ccc\"/>" $x $y0 $x $y1]
        lappend out [format "<text x=\"%.1f\" y=\"%d\" text-anchor=\"middle\">%g</text>" $x [expr {$y1 + 14}] $v]
    }
    for {set v $ymin} {$v <= $ymax + 1e-9} {set v [expr {$v + $ystep}]} {
        set y [expr {$y1 - ($y1 - $y0) * ($v - $ymin) / ($ymax - $ymin)}]
        lappend out [format "<line x1=\"%d\" y1=\"%.1f\" x2=\"%d\" y2=\"%.1f\" stroke=\"#ccc\"/>" $x0 $y $x1 $y]
        lappend out [format "<text x=\"%d\" y=\"%.1f\" text-anchor=\"end\">%g</text>" [expr {$x0 - 4}] [expr {$y + 4}] $v]
    }
    lappend out "<text x=\"[expr {($x0 + $x1) / 2}]\" y=\"[expr {$y1 + 30}]\" text-anchor=\"middle\">[xml $xlabel]</text>"
    lappend out "<text x=\"16\" y=\"[expr {($y0 + $y1) / 2}]\" transform=\"rotate(-90 16 [expr {($y0 + $y1) / 2}])\" text-anchor=\"middle\">[xml $label]</text>"
    set index 0
    foreach curve $curves {
        lassign $curve name color cx cy
        set points {}
        foreach x $cx y $cy {
            lappend points [format %.1f,%.1f [expr {$x0 + ($x1 - $x0) * ($x - $xmin) / ($xmax - $xmin)}] \
                [expr {$y1 - ($y1 - $y0) * ($y - $ymin) / ($ymax - $ymin)}]]
        }
        lappend out "<polyline points=\"[join $points { }]\" fill=\"none\" stroke=\"$color\" stroke-width=\"1.5\"/>"
        set ly [expr {$y0 + 12 + 14 * $index}]
        lappend out "<line x1=\"[expr {$x1 + 10}]\" y1=\"$ly\" x2=\"[expr {$x1 + 30}]\" y2=\"$ly\" stroke=\"$color\" stroke-width=\"1.5\"/>"
        lappend out "<text x=\"[expr {$x1 + 34}]\" y=\"[expr {$ly + 4}]\">[xml $name]</text>"
        incr index
    }
    return $out
}

proc datasheet::ghz {values} {
    return [lmap f $values {expr {$f / 1e9}}]
}

proc datasheet::svg {command curves} {
    set sp [dict get $curves sp]
    set noise [dict get $curves noise]
    foreach name {frequency s11db s21db s22db s12db} {
        if {![dict exists $sp $name]} {
            error "datasheet: the sp sweep has no $name column"
        }
    }
    foreach name {frequency nf_db} {
        if {![dict exists $noise $name]} {
            error "datasheet: the noise sweep has no $name column"
        }
    }
    # S parameters from 2 to 20 GHz, where S12 stays within a readable range
    set keep {}
    foreach value [dict get $sp frequency] {
        lappend keep [expr {$value >= 2e9 - 1 && $value <= 20e9 + 1}]
    }
    foreach name {frequency s11db s21db s22db s12db} {
        dict set sp $name [lmap value [dict get $sp $name] flag $keep {expr {$flag ? $value : [continue]}}]
    }
    if {![llength [dict get $sp frequency]]} {
        error "datasheet: the sp sweep holds no point from 2 to 20 GHz"
    }
    set f [ghz [dict get $sp frequency]]
    set out [list "<!-- generated by: [xml $command] -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"640\" height=\"600\" font-family=\"sans-serif\" font-size=\"11\">" \
        "<rect width=\"640\" height=\"600\" fill=\"white\"/>" \
        "<text x=\"20\" y=\"24\" font-size=\"14\">lna9g5 extracted, tt: S parameters and noise figure</text>"]
    lappend out {*}[panel 40 "S parameters (dB)" [list \
        [list S21 #1f77b4 $f [dict get $sp s21db]] [list S11 #d62728 $f [dict get $sp s11db]] \
        [list S22 #2ca02c $f [dict get $sp s22db]] [list S12 #7f7f7f $f [dict get $sp s12db]]]]
    lappend out {*}[panel 320 "NF, 290 K source (dB)" [list [list NF #9467bd [ghz [dict get $noise frequency]] [dict get $noise nf_db]]]]
    lappend out "</svg>"
    return [join $out \n]
}

# Column heading of a row: its name, with its unit and supply where it has them
proc datasheet::heading {row units ats} {
    set parts {}
    if {[dict exists $units $row] && [dict get $units $row] ne ""} {
        lappend parts [dict get $units $row]
    }
    if {[dict exists $ats $row]} {
        lappend parts [dict get $ats $row]
    }
    return [expr {[llength $parts] ? "$row ([join $parts {, }])" : $row}]
}

# Values of the binding rows at every corner from signoff's values.csv
proc datasheet::corner_table {path commit} {
    variable rows
    if {![file readable $path]} {
        error "datasheet: no sign-off values at $path (run signoff run signoff/lna9g5.toml)"
    }
    set lines [split [string trim [ngspice::read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not begin with row,where,value,unit,netlist"
    }
    set values [dict create]
    set units [dict create]
    set ats [dict create]
    set corners {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "datasheet: unreadable line in $path: '$line'"
        }
        lassign $fields row where value unit netlist
        # A mismatch sample names its seed after the corner; a row run at
        # another supply names it there (vce at vdd=2.75)
        set at [lrange $where 1 end]
        set where [lindex $where 0]
        if {$row ni $rows || [string match *sample* $at]} {
            continue
        }
        if {[llength $at]} {
            dict set ats $row [join $at]
        }
        if {![string is double -strict $value]} {
            error "datasheet: value '$value' of $row at $where is no number"
        }
        if {$netlist ne "layout"} {
            error "datasheet: $row at $where was run on the $netlist netlist, not the extracted one"
        }
        dict set values $row $where $value
        dict set units $row $unit
        if {$where ni $corners} {
            lappend corners $where
        }
    }
    set shown $path
    if {[string first $::datasheet::root/ [file normalize $path]] == 0} {
        set shown [string range [file normalize $path] [string length $::datasheet::root/] end]
    }
    set out [list "<!-- generated by: tclsh lib/datasheet.tcl, from $shown of the sign-off run at commit $commit -->" "" \
        "| corner | [join [lmap row $rows {heading $row $units $ats}] { | }] |" \
        "|---|[string repeat ---| [llength $rows]]"]
    foreach corner $corners {
        set cells {}
        foreach row $rows {
            if {![dict exists $values $row $corner]} {
                error "datasheet: no $row at $corner in $path"
            }
            lappend cells [format %.4g [dict get $values $row $corner]]
        }
        lappend out "| $corner | [join $cells { | }] |"
    }
    return [join $out \n]
}

proc datasheet::main {argv} {
    variable root
    set options [cli::options datasheet $argv [list \
        netlist [file join $root build extracted lna9g5.spice] \
        values [file join $root build signoff lna9g5 spec values.csv] \
        out [file join $root doc] commit ""]]
    set commit [dict get $options commit]
    if {$commit eq ""} {
        set commit [exec git -C $root rev-parse --short HEAD]
    }
    set folder [file join $root build datasheet]
    set curves [curves [dict get $options netlist] $folder]
    set command "tclsh lib/datasheet.tcl at commit $commit, on [file tail [dict get $options netlist]] at tt"
    set svg [file join [dict get $options out] lna9g5_sparams.svg]
    ngspice::write_file $svg [svg $command $curves]
    puts "datasheet: wrote $svg"
    set table [file join [dict get $options out] lna9g5_corners.md]
    ngspice::write_file $table [corner_table [dict get $options values] $commit]
    puts "datasheet: wrote $table"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cli::standalone datasheet::main $argv
}
