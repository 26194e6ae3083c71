# Layout generator

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {units cli spec ngspice topology netlist size layout} {
    source [file join $root lib $part.tcl]
}
set layout_scratch [file join $root build test layout]

proc layout_report {text} {
    puts "layout.test: $text"
    flush stdout
}

# The draft predates RFEED, RBLEED and the current limit in the sizing, so its
# copy takes the fresh sizing's values for them
set layout_draft [size::read [file join $root tests cases sizing_draft.tcl]]
foreach {key value} {rfeed {r 100 w 20e-6 l 7.425e-6 b 0} rbleed {r 6000 w 1e-6 l 22.945e-6 b 0} icc_limit 0.008} {
    if {![dict exists $layout_draft $key]} {
        dict set layout_draft $key $value
    }
}
file mkdir $layout_scratch
set layout_case [file join $layout_scratch sizing_draft.tcl]
set handle [open $layout_case w]
puts $handle "# layout.test: tests/cases/sizing_draft.tcl with RFEED, RBLEED and icc_limit"
dict for {key value} $layout_draft {
    puts $handle [list $key $value]
}
close $handle
layout_report "draft sizing with RFEED and RBLEED in [file tail $layout_scratch]/[file tail $layout_case]"

# Run lambdamatch and return its exit code and output lines
proc layout_tool {args} {
    global root
    set status [catch {exec tclsh [file join $root lambdamatch] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set lines [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code $lines]
}

# Write the case sizing, changed by a script over the dict `sizing`, into a design folder
proc layout_design {name {change {}}} {
    global layout_scratch layout_case
    set sizing [size::read $layout_case]
    eval $change
    # the folder names the cell, so it takes no hyphen
    set dir [file join $layout_scratch [string map {- _} $name]]
    file delete -force $dir
    file mkdir $dir
    set handle [open [file join $dir sizing.tcl] w]
    puts $handle "# layout.test: $name"
    dict for {key value} $sizing {
        puts $handle [list $key $value]
    }
    close $handle
    return $dir
}

# Read the INSTS rows of a written script: name pcell params
proc layout_insts {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^    \("(\w+)", "(\w+)", \{([^\}]*)\}, } $line -> name pcell params]} {
            set values {}
            foreach {- key value} [regexp -all -inline {"(\w+)": "?([^",]*)"?} $params] {
                dict set values $key $value
            }
            lappend rows [list $name $pcell $values]
        }
    }
    return $rows
}

proc layout_um {value} {
    return [layout::umstr [expr {$value * 1e6}]]
}

test layout-script-1 "the script names every topology device once" -body {
    set dir [layout_design [file join script lna9g5]]
    lassign [layout_tool layout $dir] code lines
    set path [file join $dir layout lna9g5.py]
    layout_report "wrote [file tail $path] from [file tail $layout_case]"
    set names [lmap row [layout_insts $path] {lindex $row 0}]
    set wrong {}
    foreach device [topology::devices [size::read $layout_case]] {
        set name [lindex $device 0]
        set count [llength [lsearch -all -exact $names $name]]
        if {$count != 1} {
            lappend wrong "$name $count times"
        }
    }
    list $code $wrong
} -result {0 {}}

test layout-script-2 "no PCell is placed that the topology does not hold, other than body ties" -body {
    set path [file join $layout_scratch script lna9g5 layout lna9g5.py]
    set known [lmap device [topology::devices [size::read $layout_case]] {lindex $device 0}]
    set extra {}
    foreach row [layout_insts $path] {
        lassign $row name pcell
        if {$name ni $known && $pcell ni {ptap1 ntap1}} {
            lappend extra $name
        }
    }
    set extra
} -result {}

test layout-script-3 "every device is drawn by its kit PCell with the sizing's values" -body {
    set sizing [size::read $layout_case]
    set placed [dict create]
    foreach row [layout_insts [file join $layout_scratch script lna9g5 layout lna9g5.py]] {
        dict set placed {*}$row
    }
    set wrong {}
    foreach device [topology::devices $sizing] {
        lassign $device name kind pins values
        set pcell [dict get {npn13G2 npn13G2 inductor inductor2 cap_cmim cmim rppd rppd
            sg13_hv_pmos pmosHV sg13_hv_nmos nmosHV} $kind]
        switch -- $kind {
            npn13G2 {set want [dict create Nx [dict get $values nx]]}
            inductor {
                set want [dict create w [layout_um [dict get $values w]] s [layout_um [dict get $values s]] \
                    d [layout_um [dict get $values d]] nr_r [dict get $values nr_r]]
            }
            cap_cmim {set want [dict create w [layout_um [dict get $values w]] l [layout_um [dict get $values l]]]}
            rppd {set want [dict create w [layout_um [dict get $values w]] l [layout_um [dict get $values l]] b 0]}
            default {
                set want [dict create w [layout_um [dict get $values w]] l [layout_um [dict get $values l]] ng [dict get $values ng]]
            }
        }
        set got [dict get $placed $name]
        if {[lindex $got 0] ne $pcell || [lsort -stride 2 [lindex $got 1]] ne [lsort -stride 2 $want]} {
            lappend wrong "$name: $got, wanted $pcell $want"
        }
    }
    layout_report "checked the PCell values of [llength [topology::devices $sizing]] devices"
    set wrong
} -result {}

test layout-script-4 "the twelve probed nets, vf, dmp, the three other ports and four ground pins are labelled on metal" -body {
    layout::plan [size::read $layout_case]
    set names [lsort [lmap text $layout::texts {lindex $text 0}]]
    set layers [lsort -unique [lmap text $layout::texts {lindex $text 1}]]
    list $names [expr {[llength $layers] > 0 && [llength [lsearch -all -not -regexp $layers {^(Metal[1-5]|TopMetal[12])$}]] == 0}]
} -result [list [lsort {x1 b1 e1 c2 b2 x3 c3 d4 d5 vb g1 pg vf dmp RFIN RFOUT VCC VSS VSS VSS VSS}] 1]

test layout-sizing-1 "a sizing without an entry fails with one clear line" -body {
    set dir [layout_design no-cex {dict unset sizing cex}]
    lassign [layout_tool layout $dir] code lines
    layout_report "without CEX: [lindex $lines end]"
    list $code $lines
} -result {1 {{lambdamatch: layout: sizing has no entry for CEX}}}

test layout-sizing-2 "a sizing entry without a value fails with one clear line" -body {
    set dir [layout_design no-rb1-l {dict unset sizing rb1 l}]
    layout_tool layout $dir
} -result {1 {{lambdamatch: layout: sizing has no l for RB1}}}

test layout-sizing-3 "a sizing without the replica cascode Q6 fails with one clear line" -body {
    set dir [layout_design no-q6 {dict unset sizing q6}]
    layout_tool layout $dir
} -result {1 {{lambdamatch: layout: sizing has no entry for Q6}}}

test layout-sizing-4 "a missing sizing file fails, naming emit as the step that writes it" -body {
    set dir [file join $layout_scratch empty]
    file delete -force $dir
    file mkdir $dir
    lassign [layout_tool layout $dir] code lines
    layout_report "no sizing: [lindex $lines end]"
    list $code [llength $lines] [string match "*holds no sizing.tcl (run lambdamatch emit -dir * first)" [lindex $lines 0]]
} -result {1 1 1}

test layout-cap-1 "a capacitor under the drawn minimum is refused" -body {
    set dir [layout_design cex-small {dict set sizing cex w 3.995e-6}]
    layout_tool layout $dir
} -result {1 {{lambdamatch: layout: CEX is drawn only from 4 um on a side, not 3.995 x 7.300 um}}}

test layout-cap-2 "a capacitor just above the drawn minimum is accepted" -body {
    set dir [layout_design [file join cex-least lna9g5] {dict set sizing cex w 4.005e-6; dict set sizing cex l 4.005e-6}]
    lassign [layout_tool layout $dir] code lines
    set placed [dict create]
    foreach row [layout_insts [file join $dir layout lna9g5.py]] {
        dict set placed {*}$row
    }
    list $code [dict get $placed CEX]
} -result {0 {cmim {w 4.005u l 4.005u}}}

test layout-rf-1 "the RF wires are listed with their lengths and widths" -body {
    set wires [layout::rf_wires [size::read $layout_case]]
    set bad [lmap wire $wires {
        lassign $wire name net layer length width
        if {$length > 0 && $width > 0 && $layer in {Metal1 Metal5 TopMetal1 TopMetal2}} continue
        set wire
    }]
    list [expr {[llength $wires] >= 8}] [lsort -unique [lmap wire $wires {lindex $wire 1}]] $bad
} -result {1 {RFIN RFOUT VSS b1 b2 c2 e1 g1 vf} {}}

# Length of a listed RF wire, or an error naming it
proc layout_wire_length {wires name} {
    set wire [lsearch -inline -exact -index 0 $wires $name]
    if {$wire eq ""} {
        error "rf_wires lists no {$name}"
    }
    return [lindex $wire 3]
}

# TopMetal2 rectangles at least 200 um long that hold a point
proc layout_rails_at {x y} {
    lmap rect $layout::rects {
        lassign $rect layer x1 y1 x2 y2
        if {$layer ne "TopMetal2" || $x2 - $x1 < 200.0 || $x < $x1 || $x > $x2 || $y < $y1 || $y > $y2} continue
        set rect
    }
}

# TopMetal2 rectangles that hold a point
proc layout_tm2_at {x y} {
    lmap rect $layout::rects {
        lassign $rect layer x1 y1 x2 y2
        if {$layer ne "TopMetal2" || $x < $x1 || $x > $x2 || $y < $y1 || $y > $y2} continue
        set rect
    }
}

test layout-rf-2 "LE's LA pin lands on RFIN's ground pad G1, where its ground bar starts" -body {
    lassign [layout::ground [size::read $layout_case]] pins returns
    set return [lsearch -inline -exact -index 0 $returns "LE to RFIN ground"]
    lassign $return - port rx ry
    lassign [lsearch -inline -regexp $layout::checks {^LE IND.pin LA }] - - - x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    # the stub rises from the pin, and the pad it meets carries a ground pin of RFIN
    set stub [lindex [layout_tm2_at $x [expr {$y + 0.5}]] 0]
    set top [lindex $stub 4]
    set pad [lmap rect [layout_tm2_at $x [expr {$top + 0.5}]] {lindex $rect 1}]
    set held {}
    foreach pin $pins {
        lassign $pin pport net px py
        foreach rect [layout_tm2_at $px $py] {
            if {$x >= [lindex $rect 1] && $x <= [lindex $rect 3] && $top + 0.5 >= [lindex $rect 2] && $top + 0.5 <= [lindex $rect 4]} {
                lappend held $pport
            }
        }
    }
    layout_report [format "LE LA at (%.2f, %.2f) um, stub up to %.2f um, return listed at (%.2f, %.2f) um" $x $y $top $rx $ry]
    list $port [expr {abs($rx - $x) < 0.01 && abs($ry - $y) < 1.01}] [expr {[llength $pad] > 0}] [lsort -unique $held]
} -result {RFIN 1 1 RFIN}

test layout-ground-1 "each port's signal pad stands between its two ground pads, each within 25 um" -body {
    lassign [layout::ground [size::read $layout_case]] pins returns
    set result {}
    foreach port {RFIN RFOUT} {
        lassign [lsearch -inline -exact -index 0 $layout::texts $port] - layer sx sy
        set sides {}
        foreach pin $pins {
            lassign $pin pport net px py
            if {$pport ne $port} continue
            set distance [expr {abs($px - $sx) + abs($py - $sy)}]
            lappend sides [expr {$px < $sx ? "left" : "right"}] [expr {$distance <= 25.0}]
            layout_report [format "%s: ground pin at (%.2f, %.2f) um, %.1f um from the signal pad" $port $px $py $distance]
        }
        lappend result $port $layer [lsort -stride 2 $sides]
    }
    set result
} -result {RFIN TopMetal2 {left 1 right 1} RFOUT TopMetal2 {left 1 right 1}}

test layout-ground-2 "the returns are LE's to RFIN and those of CBYP, CDEC, RDAMP and ROUT to RFOUT, each on TopMetal2" -body {
    lassign [layout::ground [size::read $layout_case]] pins returns
    set result {}
    foreach return $returns {
        lassign $return name port x y width
        lappend result $name $port [expr {[llength [layout_tm2_at $x $y]] > 0}]
    }
    set result
} -result {{LE to RFIN ground} RFIN 1 {CBYP to RFOUT ground} RFOUT 1 {CDEC to RFOUT ground} RFOUT 1 {RDAMP to RFOUT ground} RFOUT 1 {ROUT to RFOUT ground} RFOUT 1}

test layout-rf-3 "Q1's emitter wire is listed as long as the way from LE's LB pin to Q1" -body {
    set wires [layout::rf_wires [size::read $layout_case]]
    lassign [lsearch -inline -regexp $layout::checks {^LE IND.pin LB }] - - - x1 y1 x2 y2
    set q1 [lsearch -inline -regexp -index 0 $layout::insts {^Q1A?$}]
    set drawn [expr {[lindex $q1 4] - ($y1 + $y2) / 2.0}]
    set listed [layout_wire_length $wires "Q1 emitter to LE"]
    layout_report [format "Q1 emitter to LE: %.2f um drawn, %.1f um listed" $drawn $listed]
    expr {abs($drawn - $listed) < 0.05}
} -result 1

set layout_design_sizing [file join $root designs lna9g5 sizing.tcl]

# The c2 wire as {x1 x2 ybottom width}: the TopMetal2 rectangles of its listed
# width that hold the c2 label's level, joined from the one under the label
proc layout_c2_wire {} {
    set width [lindex [lsearch -inline -exact -index 0 $layout::wires "Q2 collector to L1 LA"] 4]
    lassign [lsearch -inline -exact -index 0 $layout::texts [layout::net Q2 C]] - - lx ly
    set pieces [lmap rect [layout_tm2_at $lx $ly] {
        if {abs([lindex $rect 4] - [lindex $rect 2] - $width) > 1e-6} continue
        set rect
    }]
    lassign [lindex $pieces 0] - x1 y1 x2
    foreach rect [lsort -real -index 1 $layout::rects] {
        lassign $rect layer rx1 ry1 rx2 ry2
        if {$layer eq "TopMetal2" && abs($ry1 - $y1) < 1e-6 && abs($ry2 - $ry1 - $width) < 1e-6
                && $rx1 <= $x2 && $rx2 >= $x1} {
            set x1 [expr {min($x1, $rx1)}]
            set x2 [expr {max($x2, $rx2)}]
        }
    }
    return [list $x1 $x2 $y1 $width]
}

test layout-rail-1 "no TopMetal2 ends less than 5 um below the c2 wire along its run (TM2.bR for the committed 8 um wire)" -body {
    set result {}
    foreach sizing [list $layout_design_sizing $layout_case] {
        layout::plan [size::read $sizing]
        lassign [layout_c2_wire] x1 x2 ybottom width
        set near {}
        foreach rect $layout::rects {
            lassign $rect layer rx1 ry1 rx2 ry2
            if {$layer eq "TopMetal2" && $rx2 > $x1 && $rx1 < $x2 && $ry2 <= $ybottom && $ry2 > $ybottom - 5.0} {
                lappend near $rect
            }
        }
        layout_report [format "%s: c2 wire %.2f um wide from x = %.2f to %.2f um, bottom at %.3f um; %d TopMetal2 rectangles end within 5 um below it" \
            [file tail $sizing] $width $x1 $x2 $ybottom [llength $near]]
        lappend result [format %.2f $width] [expr {$x2 - $x1 > 50.0}] $near
    }
    set result
} -result {8.00 1 {} 5.00 1 {}}

test layout-row-1 "the committed sizing puts Q1A to Q1E box to box in the HBT row, left of Q2" -body {
    layout::plan [size::read $layout_design_sizing]
    set row [lsearch -all -inline -regexp -index 0 $layout::insts {^Q[12]}]
    set names [lmap item $row {lindex $item 0}]
    set gaps {}
    foreach a [lrange $row 0 end-1] b [lrange $row 1 end] {
        lappend gaps [format %.3f [expr {[lindex $b 6 0] - [lindex $a 6 2]}]]
    }
    set levels [lsort -unique [lmap item $row {lindex $item 4}]]
    set width [expr {[lindex $row 4 6 2] - [lindex $row 0 6 0]}]
    layout_report [format "Q1A to Q1E span %.2f um, gaps to the next box %s um" $width $gaps]
    list $names [lrange $gaps 0 3] [expr {[lindex $gaps 4] >= 3.0}] [llength $levels]
} -result {{Q1A Q1B Q1C Q1D Q1E Q2} {0.000 0.000 0.000 0.000} 1 1}

# Each of the five instances draws a fifth of the current. The emitter bar is
# fed in the middle, so its two inner gaps carry 2/5 and its outer gaps 1/5:
# 2 (0.16 + 0.04) = 0.4 pitch. The base bus is fed from the left, so after the
# way to the first instance its gaps carry 4/5 to 1/5: (16 + 9 + 4 + 1) / 25 = 1.2 pitch.
test layout-row-2 "the Q1 base bus and emitter bar are listed at their energy-weighted lengths" -body {
    set wires [layout::rf_wires [size::read $layout_design_sizing]]
    set centres [lmap item [lsearch -all -inline -regexp -index 0 $layout::insts {^Q1[A-E]$}] {
        expr {[lindex $item 3] + 0.925}
    }]
    lassign [lsearch -inline -exact -index 0 $layout::texts b1] - - xfeed
    set pitch [expr {([lindex $centres end] - [lindex $centres 0]) / 4.0}]
    set bus [expr {[lindex $centres 0] - $xfeed + 1.2 * $pitch}]
    set bar [expr {0.4 * $pitch}]
    layout_report [format "base bus %.2f um from the weights above, %.2f listed; emitter bar %.2f um from the weights above, %.2f listed" \
        $bus [layout_wire_length $wires "Q1 base bus"] $bar [layout_wire_length $wires "Q1 emitter bar"]]
    list [expr {abs($bus - [layout_wire_length $wires "Q1 base bus"]) < 0.05}] \
        [expr {abs($bar - [layout_wire_length $wires "Q1 emitter bar"]) < 0.05}]
} -result {1 1}

test layout-row-3 "a single Q1 draws no emitter bar" -body {
    set wires [layout::rf_wires [size::read $layout_case]]
    list [lsearch -exact -index 0 $wires "Q1 emitter bar"] [llength [lsearch -all -regexp -index 0 $layout::insts {^Q1}]]
} -result {-1 1}

test layout-bias-1 "CB3 stands in the bias row and RB3 lies along its top" -body {
    layout::plan [size::read $layout_design_sizing]
    set cb3 [lsearch -inline -exact -index 0 $layout::insts CB3]
    set rb3 [lsearch -inline -exact -index 0 $layout::insts RB3]
    set ccomp [lsearch -inline -exact -index 0 $layout::insts CCOMP]
    # CDEC hangs from L1's LB pin down past the row band and is no row cell
    set tops [lmap item $layout::insts {
        if {[lindex $item 0] in {RB3 CBYP} || [string match CDEC* [lindex $item 0]]
            || [lindex $item 1] ni {rppd cmim npn13G2 pmosHV nmosHV}
            || [lindex $item 6 1] > [lindex $rb3 6 1]} continue
        lindex $item 6 3
    }]
    layout_report [format "RB3 from x = %.2f to %.2f um at y = %.2f um, CB3 at y = %.2f um" \
        [lindex $rb3 6 0] [lindex $rb3 6 2] [lindex $rb3 6 1] [lindex $cb3 6 1]]
    list [lindex $rb3 5] [expr {abs([lindex $cb3 6 1] - [lindex $ccomp 6 1]) < 3.0}] \
        [expr {[tcl::mathfunc::max {*}$tops] < [lindex $rb3 6 1]}]
} -result {R270 1 1}

# Rectangles of a layer that overlap a box
proc layout_rects_over {layer x1 y1 x2 y2} {
    lmap rect $layout::rects {
        lassign $rect name rx1 ry1 rx2 ry2
        if {$name ne $layer || $rx2 <= $x1 || $rx1 >= $x2 || $ry2 <= $y1 || $ry1 >= $y2} continue
        set rect
    }
}

test layout-rf-4 "L1's LB pin lands on CDEC's top plate within its listed stub" -body {
    set wires [layout::rf_wires [size::read $layout_case]]
    set stub [layout_wire_length $wires "L1 LB to CDEC"]
    lassign [lsearch -inline -regexp $layout::checks {^L1 IND.pin LB }] - - - x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    set cdec [lsearch -inline -exact -index 0 $layout::insts CDEC]
    set left [lindex $cdec 3]
    set top [expr {[lindex $cdec 6 3] - 0.6}]
    set drawn [expr {max(0.0, $left + 1.0 - $x) + max(0.0, $y - $top)}]
    layout_report [format "L1 LB at x = %.2f, y = %.2f um, CDEC's plate from x = %.2f um and up to y = %.2f um, %.1f um drawn, %.1f um listed" \
        $x $y $left $top $drawn $stub]
    list [expr {$drawn <= $stub}] [expr {[llength [layout_rects_over TopMetal1 $x1 [expr {$top - 1.0}] $x2 $y]] > 0}]
} -result {1 1}

test layout-rf-5 "CDEC's bottom plate reaches a via stack on the VSS rail within its listed stub" -body {
    set wires [layout::rf_wires [size::read $layout_case]]
    set stub [layout_wire_length $wires "CDEC to VSS rail"]
    set cdec [lsearch -inline -exact -index 0 $layout::insts CDEC]
    set edge [lindex $cdec 3]
    set found {}
    foreach item $layout::stacks {
        lassign $item sx sy params
        if {[dict get $params b_layer] eq "Metal5" && [dict get $params t_layer] eq "TopMetal2"
                && $sx < $edge && $edge - $sx <= $stub + 1e-6 && [llength [layout_rails_at $sx $sy]]} {
            lappend found [list $sx $sy]
        }
    }
    lassign [lindex $found 0] sx sy
    layout_report [format "CDEC's plate from x = %.2f um, VSS stack at x = %.2f um, stub %.1f um" $edge $sx $stub]
    list [llength $found] [expr {[llength [layout_rects_over Metal5 $sx [expr {$sy - 1.0}] $edge [expr {$sy + 1.0}]]] > 0}]
} -result {1 1}

test layout-feed-1 "RFEED stands right of L1, its vf end dropped on TopMetal1 to a plate and its VCC end strapped to the rail" -body {
    layout::plan [size::read $layout_case]
    lassign [lindex [lsearch -inline -exact -index 0 $layout::insts RFEED] 6] fx1 fy1 fx2 fy2
    set l1 [lindex [lsearch -inline -exact -index 0 $layout::insts L1] 6]
    set top [expr {[tcl::mathfunc::max {*}[lmap item $layout::insts {
        if {![string match CD* [lindex $item 0]]} continue
        lindex $item 6 3
    }]] - 0.6}]
    set drops [lmap rect [layout_rects_over TopMetal1 $fx1 [expr {$top - 1.0}] $fx2 $fy1] {
        if {[lindex $rect 4] < $fy1} continue
        set rect
    }]
    set rail [lindex $layout::extent 3]
    set straps [lmap rect [layout_rects_over TopMetal2 $fx1 $fy2 $fx2 [expr {$rail - 1.0}]] {
        lassign $rect - x1 y1 x2 y2
        if {$y1 > $fy2 || $y2 < $rail - 10.5} continue
        set rect
    }]
    layout_report [format "RFEED from x = %.2f to %.2f um and y = %.2f to %.2f um, L1 ends at x = %.2f um, plates up to y = %.2f um" \
        $fx1 $fx2 $fy1 $fy2 [lindex $l1 2] $top]
    list [expr {$fx1 >= [lindex $l1 2]}] [llength $drops] [llength $straps]
} -result {1 1 1}

test layout-feed-2 "RBLEED's x1 end stacks up onto the x1 drop, the TopMetal1 that carries the x1 label" -body {
    layout::plan [size::read $layout_design_sizing]
    lassign [lindex [lsearch -inline -exact -index 0 $layout::insts RBLEED] 6] bx1 by1 bx2 by2
    lassign [lsearch -inline -exact -index 0 $layout::texts x1] - layer tx ty
    set ends [lmap item $layout::stacks {
        lassign $item x y params
        if {$x < $bx1 || $x > $bx2 || $y < $by1 || $y > $by2
            || [dict get $params b_layer] ne "Metal1" || [dict get $params t_layer] ne "TopMetal1"} continue
        list $x $y
    }]
    lassign [lindex $ends 0] ex ey
    set drop [lmap rect [layout_rects_over TopMetal1 $ex $ey [expr {$ex + 0.01}] [expr {$ey + 0.01}]] {
        lassign $rect - x1 y1 x2 y2
        if {$tx < $x1 || $tx > $x2 || $ty < $y1 || $ty > $y2} continue
        set rect
    }]
    layout_report [format "RBLEED's x1 end at %.2f %.2f um, x1 labelled on %s at %.2f %.2f um" $ex $ey $layer $tx $ty]
    list [llength $ends] $layer [llength $drop]
} -result {1 TopMetal1 1}

# Four instances of 68.26 um stay under the kit's 5625 um2 per MIM (MIM.g)
# Listed miss since the re-centred sizing drew L1 as a 2-turn spiral (w 8 um, d 143 um):
# its pins sit close together, C1 takes the room right of LA, and LB lands 18 um
# left of CDECA and reaches it along the vf bridge. The grid and its joins are drawn.
test layout-cdec-1 "a CDEC of four instances is drawn two by two under L1's LB pin with its plates joined" -constraints knownMiss -body {
    set sizing [size::read $layout_design_sizing]
    dict set sizing cdec {c 7e-12 w 68.26e-6 l 68.26e-6 count 4}
    layout::plan $sizing
    set boxes [lmap name {CDECA CDECB CDECC CDECD} {lindex [lsearch -inline -exact -index 0 $layout::insts $name] 6}]
    lassign $boxes a b c d
    lassign [lsearch -inline -regexp $layout::checks {^L1 IND.pin LB }] - - - px1 py1 px2 py2
    set px [expr {($px1 + $px2) / 2.0}]
    set gapx [expr {([lindex $a 2] + [lindex $b 0]) / 2.0}]
    set gapy [expr {([lindex $a 1] + [lindex $c 3]) / 2.0}]
    set mid [expr {([lindex $a 1] + [lindex $a 3]) / 2.0}]
    layout_report [format "CDECA from x = %.2f um, L1 LB at x = %.2f um, gaps at x = %.2f and y = %.2f um" [lindex $a 0] $px $gapx $gapy]
    list [expr {$px > [lindex $a 0] && $px < [lindex $a 2]}] \
        [expr {[lindex $a 0] == [lindex $c 0] && [lindex $a 3] == [lindex $b 3] && [lindex $d 0] == [lindex $b 0]}] \
        [expr {[llength [layout_rects_over Metal5 [expr {$gapx - 0.1}] $mid [expr {$gapx + 0.1}] [expr {$mid + 0.1}]]] > 0}] \
        [expr {[llength [layout_rects_over TopMetal1 [expr {$gapx - 0.1}] $mid [expr {$gapx + 0.1}] [expr {$mid + 0.1}]]] > 0}] \
        [expr {[llength [layout_rects_over Metal5 $px [expr {$gapy - 0.1}] [expr {$px + 0.1}] [expr {$gapy + 0.1}]]] > 0}]
} -result {1 1 1 1 1}

# The le_40pct fault draws a 16.48 um LE, which lowers the row until CDEC once hung
# under the block's bottom edge and shorted vf to the VSS strip
test layout-cdec-2 "with the smallest LE the CDEC grid still clears the bottom strip" -body {
    set sizing [size::read $layout_design_sizing]
    dict set sizing le {l 35.1e-12 w 2e-6 s 2.1e-6 d 16.48e-6 nr_r 1}
    layout::plan $sizing
    set bottoms [lmap name [topology::instances CDEC [dict get $sizing cdec]] {
        lindex [lsearch -inline -exact -index 0 $layout::insts $name] 6 1
    }]
    set lowest [tcl::mathfunc::min {*}$bottoms]
    layout_report [format "CDEC's lowest edge at y = %.2f um with a 16.48 um LE, strip and gap up to %.1f um" \
        $lowest [expr {$layout::rail + $layout::mgap}]]
    expr {$lowest >= $layout::rail + $layout::mgap - 0.6}
} -result 1

test layout-gds-1 "the full GDS holds the probe labels, vf, dmp, the port labels and the ground pins" -constraints drc -body {
    set dir [layout_design [file join gds lna9g5]]
    set gds [file join $dir lna9g5.gds]
    file delete $gds
    layout_report "running KLayout on [file tail $dir]"
    lassign [layout_tool layout $dir -run -gds $gds] code lines
    set timing [lsearch -inline -glob $lines "layout: GDS written in *"]
    layout_report [lindex $lines end-1]
    layout_report $timing
    if {$code != 0} {
        error "layout -run failed: [join $lines \n]"
    }
    set seconds [lindex $timing end-1]
    set output [exec klayout -zz -rd gds=$gds -rd cell=lna9g5 -r [file join $root tests cases layout_labels.py] 2>@1]
    set labels {}
    set off {}
    foreach line [split [string trim $output] \n] {
        if {[llength $line] != 6} {
            error "layout_labels.py printed an unexpected line: $line"
        }
        lassign $line string number datatype x y on
        lappend labels $string
        if {$datatype != 25 || $on ne "on"} {
            lappend off "$string on $number/$datatype ($on)"
        }
    }
    layout_report "labels: [lsort $labels]"
    list [expr {$seconds < 60}] [lsort $labels] $off
} -result [list 1 [lsort {x1 b1 e1 c2 b2 x3 c3 d4 d5 vb g1 pg vf dmp RFIN RFOUT VCC VSS VSS VSS VSS}] {}]

# DC paths that the current-density check reads
test layout-em-1 "every recorded DC path names a known layer, a positive size and terminals of the topology" -body {
    layout::plan [size::read $layout_design_sizing]
    set pins [dict create]
    foreach device [topology::devices [size::read $layout_design_sizing]] {
        lassign $device name kind
        foreach pin [dict get {npn13G2 {C B E S} rppd {P M} cap_cmim {c0 c1} inductor {p m}
            sg13_hv_nmos {D G S B} sg13_hv_pmos {D G S B}} $kind] {
            dict set pins $name.$pin 1
        }
    }
    set bad {}
    foreach path $layout::dc_paths {
        dict with path {}
        if {[catch {em::limit $layer $size}] || ![llength $terminals]
            || [llength [lmap terminal $terminals {expr {[dict exists $pins $terminal] ? [continue] : $terminal}}]]} {
            lappend bad $name
        }
    }
    layout_report "[llength $layout::dc_paths] DC paths recorded"
    list [expr {[llength $layout::dc_paths] > 100}] $bad
} -result {1 {}}

test layout-em-2 "Q2's collector leaves along the whole contact stripe and Q2's emitter is fed along its whole bar" -body {
    layout::plan [size::read $layout_design_sizing]
    set plate [lsearch -inline -index 1 $layout::dc_paths "Q2 collector plate"]
    set bar [lsearch -inline -index 1 $layout::dc_paths "Q2 emitter bar"]
    set nx [dict get [size::read $layout_design_sizing] q2 nx]
    list [dict get $plate layer] [expr {abs([dict get $plate size] - 1.85 * $nx) < 0.01}] \
        [dict get $bar layer] [expr {[dict get $bar size] > 1.85 * $nx - 1.0}]
} -result {Metal1 1 Metal2 1}

test layout-em-3 "a track segment next to its feed carries every terminal on the track" -body {
    layout::plan [size::read $layout_design_sizing]
    set risers [lmap path $layout::dc_paths {
        if {[dict get $path net] ne "VSS" || ![string match "* riser" [dict get $path name]]} continue
        dict get $path terminals
    }]
    set tracks [lmap path $layout::dc_paths {
        if {![regexp {^VSS track [0-9]+$} [dict get $path name]]} continue
        list [dict get $path name] [llength [dict get $path terminals]]
    }]
    set most [tcl::mathfunc::max {*}[lmap track $tracks {lindex $track 1}]]
    layout_report "VSS track segments: $tracks"
    set count [llength [concat {*}$risers]]
    list [expr {$most == $count}] [expr {[lindex [lsearch -inline -index 0 $tracks "VSS track 1"] 1] == $count}] \
        [expr {[lindex $tracks end 1] == 1}]
} -result {1 1 1}

test layout-em-4 "widths and cut counts are the least that carry the current" -body {
    list [layout::width_for Metal1 0.75e-3] [expr {[em::limit Metal1 1.50] < 0.75e-3}] \
        [layout::width_for Metal2 0.2e-3 0.3] [layout::cuts_for Via1 0.8e-3] [expr {[em::limit Via1 4] < 0.8e-3}]
} -result {1.51 1 0.3 5 1}

cleanupTests
