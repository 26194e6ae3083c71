# lna9g5 layout generator

namespace eval layout {
    variable libdir [file dirname [file normalize [info script]]]
    variable cell lna9g5

    # spacing around spirals and block edges, um
    variable clear 10.0
    variable mgap 3.0
    variable edge 5.0
    variable rail 12.0

    # drawing accumulated by layout::plan
    variable insts {}
    variable stacks {}
    variable rects {}
    variable texts {}
    variable wires {}
    variable ground_pins {}
    variable ground_returns {}
    variable checks {}
    variable risers {}
    variable extent {}

    # DC paths of the drawing for the current-density check: name net layer size terminals count
    variable dc_paths {}

    # Design currents that straps and stacks are drawn for, in A. The cascode is
    # drawn for the specification's supply limit, a Q1 instance for its share of
    # it. The mirror, replica and divider branches carry up to about 0.65 mA, and
    # the bias row's VCC and VSS tracks carry two of them; every other bias
    # terminal carries a base current or the reference, under 0.15 mA, but for
    # the bleeder on the cascode node, under 0.35 mA.
    variable branch_current 0.75e-3
    variable rail_current 1.5e-3
    variable bleed_current 0.4e-3
    variable small_current 0.15e-3
    variable branch_terminals {MP2.S MP2.D Q6.C Q6.E Q3.C Q3.E R1.P R1.M R3.P R3.M
        Q4.C Q4.E Q5.C Q5.E}
    variable bleed_terminals {RBLEED.P RBLEED.M}
}

if {[namespace which -command topology::devices] eq ""} {
    source [file join $layout::libdir topology.tcl]
}
if {[namespace which -command em::limit] eq ""} {
    source [file join $layout::libdir em.tcl]
}

# Grid and number formatting

proc layout::snap {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc layout::num {v} {
    set text [format %.3f [snap $v]]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

# Round down to the kit's 5 nm grid the way its PCells do
proc layout::gridfix {v} {
    return [expr {int($v * 200.0 + 0.001) * 0.005}]
}

proc layout::umstr {v} {
    return "[string trimright [string trimright [format %.4f $v] 0] .]u"
}

# Sizing access

proc layout::need {sizing key field} {
    if {![dict exists $sizing $key]} {
        error "layout: sizing has no entry for [string toupper $key]"
    }
    if {![dict exists $sizing $key $field]} {
        error "layout: sizing has no $field for [string toupper $key]"
    }
    set value [dict get $sizing $key $field]
    if {![string is double -strict $value]} {
        error "layout: [string toupper $key] $field is not a number: $value"
    }
    return $value
}

proc layout::micron {sizing key field} {
    return [expr {[need $sizing $key $field] * 1e6}]
}

# Net of a device pin as the topology names it
proc layout::net {device pin} {
    variable netof
    if {![dict exists $netof $device $pin]} {
        error "layout: topology has no pin $pin on $device"
    }
    return [dict get $netof $device $pin]
}

proc layout::joined {net args} {
    foreach {device pin} $args {
        if {[net $device $pin] ne $net} {
            error "layout: template joins $device $pin to $net, topology has [net $device $pin]"
        }
    }
}

# Orientation codes as KLayout numbers them
proc layout::xform {orient x y} {
    switch -- $orient {
        R0   {return [list $x $y]}
        R90  {return [list [expr {-$y}] $x]}
        R180 {return [list [expr {-$x}] [expr {-$y}]]}
        R270 {return [list $y [expr {-$x}]]}
        M0   {return [list $x [expr {-$y}]]}
        M45  {return [list $y $x]}
        M90  {return [list [expr {-$x}] $y]}
        M135 {return [list [expr {-$y}] [expr {-$x}]]}
    }
    error "layout: unknown orientation $orient"
}

proc layout::xbox {orient ox oy box} {
    lassign $box x1 y1 x2 y2
    lassign [xform $orient $x1 $y1] ax ay
    lassign [xform $orient $x2 $y2] bx by
    return [list [expr {min($ax, $bx) + $ox}] [expr {min($ay, $by) + $oy}] \
                 [expr {max($ax, $bx) + $ox}] [expr {max($ay, $by) + $oy}]]
}

# Device models in the PCells' own frames, um

proc layout::spiral_model {w s d nr} {
    set w [expr {[gridfix [expr {$w / 2.0}]] * 2}]
    set s [gridfix $s]
    set d [expr {[gridfix [expr {$d / 2.0}]] * 2}]
    set r2 [expr {sqrt(2.0)}]
    set var [expr {1.0 + $r2}]
    set cross [gridfix [expr {$w / $r2 + $s / 2.0}]]
    set viacross [gridfix [expr {$s * 0.4143}]]
    if {$nr == 1} {
        set dmin [expr {[gridfix [expr {($s + 2 * $w) * $var / 2.0 + 0.02}]] * 2}]
    } elseif {$nr == 2} {
        set dmin [gridfix [expr {($cross + $viacross + 0.02 + $w) * 2 * $var + 0.01}]]
    } else {
        set dmin [gridfix [expr {(($cross + $viacross) * 2 + 2 * $s + 4 * $w) * $var}]]
    }
    set size [expr {max($d, $dmin) + $nr * 2 * ($s + $w + 0.01) - 2 * $s + 60}]
    if {$nr <= 2} {
        set pin [expr {($w + $s) / 2.0}]
    } else {
        set pin [expr {$cross + $viacross + 0.02 + $w / 2.0 + $s + $w}]
    }
    set layer [expr {$nr == 1 ? "TopMetal2" : "TopMetal1"}]
    return [dict create w $w s $s d $d dmin $dmin size $size pin $pin layer $layer nr $nr]
}

proc layout::npn_model {nx} {
    set span [expr {1.85 * ($nx - 1)}]
    return [dict create \
        bbox [list -3.35 -3.33 [expr {$span + 3.35}] 3.78] \
        c [list -0.925 1.02 [expr {$span + 0.925}] 1.25] \
        b [list -0.975 -1.26 [expr {$span + 0.975}] -1.02] \
        e [list -0.925 -0.785 [expr {$span + 0.925}] 0.77] \
        ex [expr {$span / 2.0}]]
}

proc layout::rppd_model {w l} {
    return [dict create \
        bbox [list -0.2 -0.61 [expr {$w + 0.2}] [expr {$l + 0.61}]] \
        bottom [list 0.02 -0.43 [expr {$w - 0.02}] -0.13] \
        top [list 0.02 [expr {$l + 0.13}] [expr {$w - 0.02}] [expr {$l + 0.43}]]]
}

proc layout::cmim_model {w l} {
    return [dict create bbox [list -0.6 -0.6 [expr {$w + 0.6}] [expr {$l + 0.6}]] \
        mim [list 0 0 $w $l]]
}

proc layout::mos_model {type w l ng} {
    set pitch [expr {$l + 0.38}]
    set wf [expr {$w / $ng}]
    set active [expr {$ng * $pitch + 0.3}]
    if {$type eq "pmos"} {
        set bbox [list -0.62 -0.62 [expr {$active + 0.62}] [expr {$wf + 0.62}]]
    } else {
        set bbox [list -0.27 -0.52 [expr {$active + 0.27}] [expr {$wf + 0.52}]]
    }
    return [dict create pitch $pitch wf $wf active $active bbox $bbox]
}

# Footprint of the kit's via_stack on each metal it draws
proc layout::stack_model {bottom top cols rows t1cols t1rows t2cols t2rows} {
    set metals {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    set minwidth {Metal1 0.16 Metal2 0.2 Metal3 0.2 Metal4 0.2 Metal5 0.2 TopMetal1 1.64 TopMetal2 2.0}
    set lo [lsearch $metals $bottom]
    set hi [lsearch $metals $top]
    if {$lo < 0 || $hi <= $lo} {
        error "layout: no via stack from $bottom to $top"
    }
    set boxes [dict create]
    for {set i $lo} {$i < $hi} {incr i} {
        set lower [lindex $metals $i]
        set upper [lindex $metals [expr {$i + 1}]]
        switch -- $upper {
            TopMetal1 {
                set nx $t1cols; set ny $t1rows; set size 0.42; set space 0.42
                set below {0.1 0.1}; set above {0.42 0.42}
            }
            TopMetal2 {
                set nx $t2cols; set ny $t2rows; set size 0.9; set space 1.06
                set below {0.5 0.5}; set above {0.5 0.5}
            }
            default {
                set nx $cols; set ny $rows; set size 0.19; set space 0.22
                set below [expr {$lower eq "Metal1" ? {0.05 0.01} : {0.05 0.005}}]
                set above {0.05 0.005}
            }
        }

        # The kit puts the wide end caps on the ends of the array's longer side,
        # and widens only the column pitch once both sides pass three cuts.
        if {$nx < $ny} {
            set below [lreverse $below]
            set above [lreverse $above]
        }
        set spacex $space
        if {$size == 0.19 && $nx > 3 && $ny > 3} {
            set spacex 0.29
        }
        set hx [expr {($nx * $size + ($nx - 1) * $spacex) / 2.0}]
        set hy [expr {($ny * $size + ($ny - 1) * $space) / 2.0}]
        foreach {metal enclosure} [list $lower $below $upper $above] {
            lassign $enclosure ex ey
            set half [expr {[dict get $minwidth $metal] / 2.0}]
            set bx [expr {max($hx + $ex, $half)}]
            set by [expr {max($hy + $ey, $half)}]
            if {[dict exists $boxes $metal]} {
                lassign [dict get $boxes $metal] ox oy
                set bx [expr {max($bx, $ox)}]
                set by [expr {max($by, $oy)}]
            }
            dict set boxes $metal [list $bx $by]
        }
    }
    return $boxes
}

# Drawing primitives

proc layout::reset {} {
    foreach var {insts stacks rects texts wires ground_pins ground_returns checks risers dc_paths} {
        variable $var
        set $var {}
    }
}

proc layout::rect {layer x1 y1 x2 y2} {
    variable rects
    lappend rects [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc layout::text {string layer x y} {
    variable texts
    lappend texts [list $string $layer $x $y]
}

proc layout::labelled {string} {
    variable texts
    return [expr {[lsearch -exact -index 0 $texts $string] >= 0}]
}

proc layout::inst {name pcell params x y orient bbox} {
    variable insts
    set placed [xbox $orient $x $y $bbox]
    lappend insts [list $name $pcell $params $x $y $orient $placed]
    return $placed
}

proc layout::stack {x y bottom top {cols 2} {rows 2} {t1cols 1} {t1rows 1} {t2cols 1} {t2rows 1}} {
    variable stacks
    set boxes [stack_model $bottom $top $cols $rows $t1cols $t1rows $t2cols $t2rows]
    set bx 0; set by 0
    dict for {metal half} $boxes {
        lassign $half hx hy
        set bx [expr {max($bx, $hx)}]
        set by [expr {max($by, $hy)}]
    }
    set params [dict create b_layer $bottom t_layer $top vn_columns $cols vn_rows $rows \
        vt1_columns $t1cols vt1_rows $t1rows vt2_columns $t2cols vt2_rows $t2rows]
    lappend stacks [list $x $y $params [list [expr {$x - $bx}] [expr {$y - $by}] \
        [expr {$x + $bx}] [expr {$y + $by}]]]

    # pad the inner metals, which the kit leaves under the 0.144 um2 minimum area
    dict for {metal half} $boxes {
        if {$metal in [list $bottom $top] || $metal ni {Metal2 Metal3 Metal4 Metal5}} {
            continue
        }
        lassign [area_pad {*}$half] hx hy
        if {$hx > [lindex $half 0] || $hy > [lindex $half 1]} {
            rect $metal [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
            dict set boxes $metal [list $hx $hy]
        }
    }
    return $boxes
}

# Half sides of a pad of at least 0.16 um2, widened across its short side
proc layout::area_pad {hx hy} {
    set area 0.16
    if {4 * $hx * $hy >= $area} {
        return [list $hx $hy]
    }
    set long [expr {max($hx, $hy)}]
    set short [expr {ceil($area / (4.0 * $long) / 0.005 - 1e-6) * 0.005}]
    if {$short > $long} {
        set long [expr {max($long, 0.2)}]
        set short $long
    }
    return [expr {$hx >= $hy ? [list $long $short] : [list $short $long]}]
}

# Largest via stack that fits a width on its narrowest metal
proc layout::columns {width {size 0.19} {space 0.22} {enclosure 0.05}} {
    return [expr {max(1, int(($width - 2 * $enclosure + $space) / ($size + $space) + 1e-9))}]
}

# Current density: design currents, widths and cut counts from the check's limits

proc layout::terminal_current {terminal} {
    variable branch_current
    variable bleed_current
    variable small_current
    variable branch_terminals
    variable bleed_terminals
    if {$terminal in $branch_terminals} {
        return $branch_current
    }
    return [expr {$terminal in $bleed_terminals ? $bleed_current : $small_current}]
}

# Narrowest width on the 10 nm grid that carries a current
proc layout::width_for {layer current {least 0}} {
    set width [expr {max([dict get $em::limits $layer smallest], $least)}]
    while {[em::limit $layer $width] < $current} {
        set width [expr {round($width * 100 + 1) / 100.0}]
    }
    return $width
}

proc layout::cuts_for {layer current} {
    set cuts 1
    while {[em::limit $layer $cuts] < $current} {
        incr cuts
    }
    return $cuts
}

# Record a strap (size in um across the current) or stack level (size in cuts);
# count equal straps in parallel share the current
proc layout::dc {name net layer size terminals {count 1}} {
    variable dc_paths
    lappend dc_paths [dict create name $name net $net layer $layer size $size \
        terminals $terminals count $count]
}

# Record every via level of a stack
proc layout::dc_stack {name net terminals bottom top {cols 2} {rows 2} {t1cols 1} {t1rows 1} {t2cols 1} {t2rows 1}} {
    set metals {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    set vias {Via1 Via2 Via3 Via4 TopVia1 TopVia2}
    set lo [lsearch $metals $bottom]
    set hi [lsearch $metals $top]
    for {set i $lo} {$i < $hi} {incr i} {
        set via [lindex $vias $i]
        switch -- $via {
            TopVia1 {set cuts [expr {$t1cols * $t1rows}]}
            TopVia2 {set cuts [expr {$t2cols * $t2rows}]}
            default {set cuts [expr {$cols * $rows}]}
        }
        dc "$name $via" $net $via $cuts $terminals
    }
}

# A via stack that is drawn and recorded as a DC path
proc layout::dstack {name net terminals x y bottom top {cols 2} {rows 2} {t1cols 1} {t1rows 1} {t2cols 1} {t2rows 1}} {
    dc_stack $name $net $terminals $bottom $top $cols $rows $t1cols $t1rows $t2cols $t2rows
    return [stack $x $y $bottom $top $cols $rows $t1cols $t1rows $t2cols $t2rows]
}

# Stack of at least a number of cuts on the lower via levels, about square
proc layout::grid_for {cuts {most 4}} {
    set cols [expr {min($most, int(ceil(sqrt($cuts))))}]
    set rows [expr {int(ceil(double($cuts) / $cols))}]
    return [list $cols $rows]
}

# Contacts that fit along a contact bar of a PCell, at the kit's size and spacing
proc layout::bar_contacts {length} {
    return [expr {max(1, int(($length + 0.18) / 0.34 + 1e-9))}]
}

# A wire of rectangles along a Manhattan path; RF wires are also listed
proc layout::path {layer width points {net ""} {name ""} {startext 1}} {
    variable wires
    set half [expr {$width / 2.0}]
    set length 0.0
    set count [expr {[llength $points] / 2 - 1}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "layout: path $name bends off the axes at $x1 $y1 to $x2 $y2"
        }
        set a [expr {($i == 0 && !$startext) ? 0.0 : $half}]
        if {$x1 == $x2} {
            set lo [expr {$y1 < $y2 ? $y1 - $a : $y2 - $half}]
            set hi [expr {$y1 < $y2 ? $y2 + $half : $y1 + $a}]
            rect $layer [expr {$x1 - $half}] $lo [expr {$x1 + $half}] $hi
        } else {
            set lo [expr {$x1 < $x2 ? $x1 - $a : $x2 - $half}]
            set hi [expr {$x1 < $x2 ? $x2 + $half : $x1 + $a}]
            rect $layer $lo [expr {$y1 - $half}] $hi [expr {$y1 + $half}]
        }
        set length [expr {$length + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    if {$net ne ""} {
        lappend wires [list $name $net $layer [format %.1f $length] [format %.2f $width]]
    }
    return $length
}

# List an RF wire drawn as plain rectangles
proc layout::rf_wire {name net layer length width} {
    variable wires
    lappend wires [list $name $net $layer [format %.1f $length] [format %.2f $width]]
}

# A ground pin beside a port: a VSS label on TopMetal2 that the port's source or
# load is referenced to
proc layout::ground_pin {port net x y} {
    variable ground_pins
    text $net TopMetal2 $x $y
    lappend ground_pins [list $port $net [format %.3f $x] [format %.3f $y]]
}

# Where a return lands on the ground plane, the port whose ground pins it
# returns to, and the width of TopMetal2 that carries it there
proc layout::ground_return {name port x y width} {
    variable ground_returns
    lappend ground_returns [list $name $port [format %.3f $x] [format %.3f $y] [format %.2f $width]]
}

# The top of the VSS rail over x0 to x1: notch is {xn0 xn1 ynotch yrail1}, the
# span under the c2 wire where the rail stops at ynotch, and yrail1 elsewhere
proc layout::rail_top {x0 x1 notch} {
    lassign $notch xn0 xn1 ynotch yrail1
    return [expr {$x1 > $xn0 && $x0 < $xn1 ? $ynotch : $yrail1}]
}

# Inductor pins are reached from outside the IND marker
proc layout::spiral_stub {model orient x0 y0 side length} {
    set pin [dict get $model pin]
    set w [dict get $model w]
    set local [expr {$side eq "LB" ? $pin : -$pin}]
    lassign [xbox $orient $x0 $y0 [list [expr {$local - $w / 2.0}] [expr {-$length}] \
        [expr {$local + $w / 2.0}] 0]] x1 y1 x2 y2
    rect TopMetal2 $x1 $y1 $x2 $y2
    if {[dict get $model layer] eq "TopMetal1"} {
        # Even-turn spirals end on TopMetal1, and the kit deck joins the pin to
        # TopMetal2 alone, so both layers are drawn outside the marker with vias.
        rect TopMetal1 $x1 $y1 $x2 $y2
        set n [columns $w 0.9 1.06 0.5]
        set span [expr {$n * 0.9 + ($n - 1) * 1.06}]
        lassign [xform $orient $local [expr {-$length / 2.0}]] cx cy
        set cx [expr {$cx + $x0}]
        set cy [expr {$cy + $y0}]
        if {$orient in {R0 R180 M0 M90}} {
            set vx [expr {$span / 2.0}]; set vy 0.45
            set step {1.96 0}
        } else {
            set vx 0.45; set vy [expr {$span / 2.0}]
            set step {0 1.96}
        }
        set sx [expr {$cx - $vx + 0.45}]
        set sy [expr {$cy - $vy + 0.45}]
        for {set i 0} {$i < $n} {incr i} {
            # snap the centre, so that each cut keeps its 0.9 um on the grid (TV2.a)
            set px [snap [expr {$sx + $i * [lindex $step 0]}]]
            set py [snap [expr {$sy + $i * [lindex $step 1]}]]
            rect TopVia2 [expr {$px - 0.45}] [expr {$py - 0.45}] [expr {$px + 0.45}] [expr {$py + 0.45}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

proc layout::pin_point {model orient x0 y0 side} {
    set pin [dict get $model pin]
    set local [expr {$side eq "LB" ? $pin : -$pin}]
    lassign [xform $orient $local 0] px py
    return [list [expr {$px + $x0}] [expr {$py + $y0}]]
}

# Place an inductor2 and note its pin boxes for the script's own check
proc layout::place_spiral {name model x0 y0 orient} {
    variable checks
    set size [dict get $model size]
    set half [expr {$size / 2.0}]
    set params [dict create w [umstr [dict get $model w]] s [umstr [dict get $model s]] \
        d [umstr [dict get $model d]] nr_r [dict get $model nr]]
    set box [inst $name inductor2 $params $x0 $y0 $orient [list -$half -1 $half $size]]
    set pin [dict get $model pin]
    set w [dict get $model w]
    foreach side {LB LA} local [list $pin -$pin] {
        lassign [xbox $orient $x0 $y0 [list [expr {$local - $w / 2.0}] -1 [expr {$local + $w / 2.0}] 1]] x1 y1 x2 y2
        lappend checks [list $name IND.pin $side $x1 $y1 $x2 $y2]
    }
    return [xbox $orient $x0 $y0 [list -$half 0 $half $size]]
}

# ptap1 strip with its Metal1 and a VSS tap list
proc layout::ptap_strip {name x y w {l 1.0}} {
    set params [dict create w [umstr $w] l [umstr $l]]
    inst $name ptap1 $params $x $y R0 [list -0.03 -0.03 [expr {$w + 0.03}] [expr {$l + 0.03}]]
    return [list [expr {$x + 0.23}] [expr {$y + 0.08}] [expr {$x + $w - 0.23}] [expr {$y + $l - 0.08}]]
}

# Row cells of the bias block; each draws at x y (its lower left) when
# asked and returns its width, height and the risers it needs

proc layout::riser {net x y terminals} {
    return [list $net $x $y $terminals]
}

# Cuts and Metal2 width of a riser for the current of its terminals
proc layout::riser_current {terminals} {
    set current 0.0
    foreach terminal $terminals {
        set current [expr {max($current, [terminal_current $terminal])}]
    }
    return $current
}

proc layout::riser_width {terminals} {
    return [width_for Metal2 [riser_current $terminals] 0.3]
}

# Metal1 to Metal2 stack of a cell terminal, sized for its current
proc layout::cell_stack {name net terminals x y {most 4}} {
    set current [riser_current $terminals]
    lassign [grid_for [cuts_for Via1 $current] $most] cols rows
    return [dstack $name $net $terminals $x $y Metal1 Metal2 $cols $rows]
}

proc layout::cell_rppd {name w l pnet mnet x y draw} {
    set current [terminal_current $name.P]
    set wide [riser_width $name.M]
    set width [expr {$w + 1.3 + $wide}]
    set height [expr {$l + 1.22}]
    if {!$draw} {
        return [list $width $height {}]
    }
    set ox [expr {$x + 0.2}]
    set oy [expr {$y + 0.61}]
    set model [rppd_model $w $l]
    inst $name rppd [dict create w [umstr $w] l [umstr $l] b 0] $ox $oy R0 [dict get $model bbox]
    set cx [expr {$ox + $w / 2.0}]
    set yb [expr {$oy - 0.28}]
    set yt [expr {$oy + $l + 0.28}]
    set xr [expr {$ox + $w + 0.5 + $wide / 2.0}]

    # Each head takes a row of vias along its contact bar
    set cols [expr {min([columns [expr {$w - 0.04}]], max(1, [cuts_for Via1 $current]))}]
    set span [expr {0.41 * $cols - 0.22 + 0.1}]
    foreach end {P M} yh [list $yb $yt] net [list $pnet $mnet] {
        dc "$name $end contacts" $net Cont [bar_contacts [expr {$w - 0.14}]] $name.$end
        dc "$name $end head" $net Metal1 [format %.2f [expr {min($span, $w - 0.04)}]] $name.$end
        dstack "$name $end stack" $net $name.$end $cx $yh Metal1 Metal2 $cols 1
    }
    set half [expr {max(0.15, $wide / 2.0)}]
    rect Metal2 [expr {$cx - 0.145}] [expr {$yt - $half}] [expr {$xr + $wide / 2.0}] [expr {$yt + $half}]
    dc "$name M strap" $mnet Metal2 [format %.2f [expr {2 * $half}]] $name.M
    return [list $width $height [list [riser $pnet $cx $yb $name.P] [riser $mnet $xr $yt $name.M]]]
}

proc layout::cell_npn {name nx cnet bnet enet x y draw} {
    set model [npn_model $nx]
    lassign [dict get $model bbox] bx1 by1 bx2 by2
    set dw [expr {$bx2 - $bx1}]
    set we [riser_width $name.E]
    set wc [riser_width $name.C]
    set gapx [expr {0.6 + ($we - 0.3) / 2.0}]
    set xe_off [expr {1.2 + $dw + $gapx}]
    set xc_off [expr {$xe_off + ($we + $wc) / 2.0 + 0.6}]
    set xt_off [expr {$xc_off + ($wc + 0.3) / 2.0 + 0.7}]
    set width [expr {$xt_off + 0.5}]
    set height [expr {2.5 + ($by2 - $by1)}]
    if {!$draw} {
        return [list $width $height {}]
    }
    set ox [expr {$x + 1.2 - $bx1}]
    set oy [expr {$y + 2.5 - $by1}]
    inst $name npn13G2 [dict create Nx $nx] $ox $oy R0 [dict get $model bbox]
    lassign [dict get $model b] b1 b2 b3 b4
    lassign [dict get $model c] c1 c2 c3 c4
    lassign [dict get $model e] e1 e2 e3 e4
    set xb [expr {$x + 0.5}]
    set xe [expr {$x + $xe_off}]
    set xc [expr {$x + $xc_off}]
    set xt [expr {$x + $xt_off}]
    rect Metal1 [expr {$xb - 0.145}] [expr {$oy + $b2}] [expr {$ox + $b1 + 0.1}] [expr {$oy + $b4}]
    cell_stack "$name base" $bnet $name.B $xb [expr {$oy - 1.14}]

    # emitter strap on Metal2 from the device's emitter bar
    set he [expr {max(0.4, [width_for Metal2 [terminal_current $name.E]])}]
    rect Metal2 [expr {$ox + $e3 - 0.1}] [expr {$oy - $he / 2.0}] [expr {$xe + $we / 2.0}] [expr {$oy + $he / 2.0}]
    dc "$name emitter strap" $enet Metal2 [format %.2f $he] $name.E

    # collector strap on Metal1 up from the whole contact stripe
    set hc [expr {max(0.23, [width_for Metal1 [terminal_current $name.C]])}]
    set yc [expr {$oy + $c2 + $hc / 2.0}]
    rect Metal1 [expr {$ox + $c1}] [expr {$oy + $c2}] [expr {$xc + 0.145}] [expr {$oy + $c2 + $hc}]
    dc "$name collector strap" $cnet Metal1 [format %.2f $hc] $name.C
    cell_stack "$name collector" $cnet $name.C $xc $yc 2
    set tap [ptap_strip ${name}_tap [expr {$x + 0.2}] $y [expr {$width - 0.4}]]
    stack $xt [expr {$y + 0.5}] Metal1 Metal2 1 1
    return [list $width $height [list [riser $bnet $xb [expr {$oy - 1.14}] $name.B] \
        [riser $enet $xe $oy $name.E] [riser $cnet $xc $yc $name.C] \
        [riser [net $name S] $xt [expr {$y + 0.5}] $name.S]]]
}

# HV MOS with its fingers joined: gate bar on top, sources below, drains on Metal2
proc layout::cell_mos {name type w l ng x y draw} {
    set model [mos_model $type $w $l $ng]
    set pitch [dict get $model pitch]
    set wf [dict get $model wf]
    set active [dict get $model active]
    lassign [dict get $model bbox] bx1 by1 bx2 by2
    set wd [riser_width $name.D]
    set left 2.0
    set right [expr {2.2 + $wd}]
    set below 4.6
    if {$type eq "pmos"} {
        set below 5.6
    }
    set width [expr {$left + ($bx2 - $bx1) + $right}]
    set height [expr {$below + $wf + 1.0}]
    if {!$draw} {
        return [list $width $height {}]
    }
    set ox [expr {$x + $left - $bx1}]
    set oy [expr {$y + $below}]
    set pcell [expr {$type eq "pmos" ? "pmosHV" : "nmosHV"}]
    inst $name $pcell [dict create w [umstr $w] l [umstr $l] ng $ng] $ox $oy R0 [dict get $model bbox]

    # join the gates above the active area
    set gx1 [expr {$ox + 0.34}]
    set gx2 [expr {$ox + 0.34 + ($ng - 1) * $pitch + $l}]
    rect GatPoly $gx1 [expr {$oy + $wf + 0.18}] $gx2 [expr {$oy + $wf + 0.58}]
    for {set j 0} {$j < $ng} {incr j} {
        set cx [expr {$ox + 0.34 + $j * $pitch + $l / 2.0}]
        rect Cont [expr {$cx - 0.08}] [expr {$oy + $wf + 0.30}] [expr {$cx + 0.08}] [expr {$oy + $wf + 0.46}]
    }
    set xg [expr {$ox + $bx1 - 1.5}]
    rect Metal1 [expr {$xg - 0.145}] [expr {$oy + $wf + 0.25}] $gx2 [expr {$oy + $wf + 0.51}]
    stack $xg [expr {$oy + $wf + 0.38}] Metal1 Metal2 1 1
    if {$type eq "pmos"} {
        set tgo [list [expr {$ox - 0.62}] [expr {$oy - 0.62}] [expr {$ox + $active + 0.62}] [expr {$oy + $wf + 0.92}]]
    } else {
        set tgo [list [expr {$ox - 0.27}] [expr {$oy - 0.52}] [expr {$ox + $active + 0.27}] [expr {$oy + $wf + 0.92}]]
    }
    rect ThickGateOx {*}$tgo

    # Sources on a Metal1 bar below, drains on a Metal2 bar across. Equal fingers
    # share the current, and an inner source or drain serves two of them.
    set shares [expr {max(1, $ng / 2)}]
    set xs [expr {$ox + $bx1 - 0.6}]
    set last [expr {$ng % 2 == 0 ? $ng : $ng - 1}]
    for {set i 0} {$i <= $ng} {incr i 2} {
        set sx [expr {$ox + $i * $pitch + 0.07}]
        rect Metal1 $sx [expr {$oy - 0.6}] [expr {$sx + 0.16}] [expr {$oy + 0.05}]
    }
    dc "$name source legs" [net $name S] Metal1 0.16 $name.S $shares
    set hs [expr {max(0.24, [width_for Metal1 [terminal_current $name.S]])}]
    set ys [expr {$oy - 0.6 - $hs / 2.0}]
    rect Metal1 [expr {$xs - 0.145}] [expr {$oy - 0.6 - $hs}] [expr {$ox + $last * $pitch + 0.23}] [expr {$oy - 0.6}]
    dc "$name source bar" [net $name S] Metal1 [format %.2f $hs] $name.S
    cell_stack "$name source" [net $name S] $name.S $xs $ys 2
    set xd [expr {$ox + $bx2 + 0.3 + $wd / 2.0}]
    set dy [expr {$oy + $wf / 2.0}]
    for {set i 1} {$i <= $ng} {incr i 2} {
        stack [expr {$ox + $i * $pitch + 0.15}] $dy Metal1 Metal2 1 1
    }
    dc "$name drain fingers Via1" [net $name D] Via1 1 $name.D $shares
    set hd [expr {max(0.3, [width_for Metal2 [terminal_current $name.D]])}]
    rect Metal2 [expr {$ox + $pitch + 0.005}] [expr {$dy - $hd / 2.0}] [expr {$xd + $wd / 2.0}] [expr {$dy + $hd / 2.0}]
    dc "$name drain bar" [net $name D] Metal2 [format %.2f $hd] $name.D

    set risers [list [riser [net $name G] $xg [expr {$oy + $wf + 0.38}] $name.G] \
        [riser [net $name S] $xs $ys $name.S] [riser [net $name D] $xd $dy $name.D]]

    # body tie below the sources
    set xt [expr {$ox + $bx2 + 1.5}]
    if {$type eq "pmos"} {
        set ty [expr {$oy - 3.4}]
        set params [dict create w [umstr $active] l 1u]
        inst ${name}_tap ntap1 $params $ox $ty R0 [list -0.24 -0.24 [expr {$active + 0.24}] 1.24]
        rect NWell [expr {$ox - 1.24}] [expr {$ty - 1.24}] [expr {$ox + $active + 1.24}] [expr {$oy + $wf + 0.62}]
        if {[net $name B] eq [net $name S]} {
            rect Metal1 [expr {$ox + 0.07}] [expr {$ty + 0.5}] [expr {$ox + 0.39}] [expr {$oy - 0.6}]
        } else {
            rect Metal1 [expr {$ox + $active - 0.5}] [expr {$ty + 0.2}] [expr {$xt + 0.145}] [expr {$ty + 0.8}]
            stack $xt [expr {$ty + 0.5}] Metal1 Metal2 1 1
            lappend risers [riser [net $name B] $xt [expr {$ty + 0.5}] $name.B]
        }
    } else {
        set ty [expr {$oy - 3.0}]
        set tw [expr {$xt + 0.6 - ($ox + $bx1)}]
        ptap_strip ${name}_tap [expr {$ox + $bx1}] $ty $tw
        stack $xt [expr {$ty + 0.5}] Metal1 Metal2 1 1
        lappend risers [riser [net $name B] $xt [expr {$ty + 0.5}] $name.B]
    }
    return [list $width $height $risers]
}

# MIM with both plates brought down to Metal2 below it
proc layout::cell_cmim {name w l x y draw} {
    set width [expr {$w + 1.2}]
    set height [expr {$l + 3.4}]
    if {!$draw} {
        return [list $width $height {}]
    }
    set ox [expr {$x + 0.6}]
    set oy [expr {$y + 2.8}]
    inst $name cmim [dict create w [umstr $w] l [umstr $l]] $ox $oy R0 [dict get [cmim_model $w $l] bbox]
    set xt [expr {$ox + 1.5}]
    set xm [expr {$ox + $w - 1.0}]
    set ys [expr {$oy - 1.9}]

    # CBYP's top plate also takes Q2's base current on to the divider
    set top $name.c0
    if {$name eq "CBYP"} {
        lappend top Q2.B
    }
    rect TopMetal1 [expr {$xt - 0.95}] [expr {$ys - 0.82}] [expr {$xt + 0.95}] [expr {$oy + min(3.0, $l / 2.0)}]
    dstack "$name top plate" [net $name c0] $top $xt $ys Metal2 TopMetal1 1 1
    rect Metal5 [expr {$xm - 0.5}] [expr {$ys - 0.31}] [expr {$xm + 0.5}] $oy
    stack $xm $ys Metal2 Metal5 1 1
    return [list $width $height [list [riser [net $name c0] $xt $ys $top] [riser [net $name c1] $xm $ys $name.c1]]]
}

# TopMetal1 drop that brings VCC from the top wiring into the channel
proc layout::cell_feed {x y draw} {
    return [list 4.0 1.0 {}]
}

proc layout::cell {kind args} {
    return [cell_$kind {*}$args]
}

# Floorplan of the block, in um with the origin at its lower left corner.
# LG sits above the HBT row with its pins down, LE below the Q1 instances with
# its pins up, L1 to the right of LG, and the bias block under L1 beside LE.
# L1 turns its LA pin towards Q2 and lands its LB pin on CDEC, which decouples
# it at the pin. RFEED, right of L1, feeds that node (vf) from the VCC rail.
# The VSS rail runs between LE and the HBT row. The ports' reference planes are
# at the core: RFIN's signal pad stands between two ground pads on the rail's
# level left of LE's pins, with LE's LA pin landing on the right-hand one, and
# RFOUT's just past C1, between two ground pads dropped onto the rail. Right of
# LE the rail tops a ground plane that fills the bottom of the block, on which
# CBYP, CDEC, RDAMP and ROUT land; the strip along the bottom edge ties the
# substrate and joins the plane to the strap left of LE.
proc layout::plan {sizing} {
    variable rail_current
    variable clear
    variable mgap
    variable edge
    variable rail
    variable netof
    variable extent
    reset

    # nets and kinds from the topology
    set pinorder {npn13G2 {C B E S} rppd {P M} cap_cmim {c0 c1} inductor {p m}
        sg13_hv_nmos {D G S B} sg13_hv_pmos {D G S B}}
    set netof [dict create]
    set kindof [dict create]
    if {[catch {topology::devices $sizing} devices]} {
        error "layout: $devices"
    }
    foreach device $devices {
        lassign $device name kind pins
        if {![dict exists $pinorder $kind]} {
            error "layout: no template for $kind ($name)"
        }
        foreach pin [dict get $pinorder $kind] node $pins {
            dict set netof $name $pin $node
        }
        dict set kindof $name $kind
    }
    if {![dict exists $sizing q1]} {
        error "layout: sizing has no entry for Q1"
    }
    if {[catch {topology::instances Q1 [dict get $sizing q1]} q1s]} {
        error "layout: $q1s"
    }
    if {[catch {topology::instances CDEC [dict get $sizing cdec]} cdecs]} {
        error "layout: $cdecs"
    }
    set expected {}
    foreach q $q1s {
        dict set expected $q npn13G2
    }
    foreach c $cdecs {
        dict set expected $c cap_cmim
    }
    lappend expected Q2 npn13G2 Q3 npn13G2 Q4 npn13G2 Q5 npn13G2 Q6 npn13G2 \
        LG inductor LE inductor L1 inductor \
        C2 cap_cmim CEX cap_cmim CBYP cap_cmim C1 cap_cmim CDAMP cap_cmim CCOMP cap_cmim CB3 cap_cmim \
        R1 rppd R3 rppd R2 rppd RFEED rppd RBLEED rppd ROUT rppd RDAMP rppd RB1 rppd RB3 rppd RREF rppd RF rppd \
        MP1 sg13_hv_pmos MP2 sg13_hv_pmos MF sg13_hv_nmos
    dict for {name kind} $expected {
        if {![dict exists $kindof $name] || [dict get $kindof $name] ne $kind} {
            error "layout: template expects $name as $kind"
        }
    }
    if {[dict size $kindof] != [dict size $expected]} {
        error "layout: topology has devices the template does not place"
    }

    # sizes in um
    foreach q {Q1 Q2 Q3 Q4 Q5 Q6} {
        set n [need $sizing [string tolower $q] nx]
        if {$n != int($n) || $n < 1} {
            error "layout: $q nx must be a whole number of at least 1, not $n"
        }
        set nx($q) [expr {int($n)}]
    }
    foreach c {C2 CEX CBYP C1 CDEC CDAMP CCOMP CB3} {
        set key [string tolower $c]
        set cw($c) [micron $sizing $key w]
        set cl($c) [micron $sizing $key l]
        if {$cw($c) < 4.0 - 1e-6 || $cl($c) < 4.0 - 1e-6} {
            error "layout: $c is drawn only from 4 um on a side, not [format %.3f $cw($c)] x [format %.3f $cl($c)] um"
        }
    }
    # CDEC as equal instances in a near-square grid, first at the top left
    set cdcount [llength $cdecs]
    set cdcols [expr {int(ceil(sqrt($cdcount)))}]
    set cdrows [expr {($cdcount + $cdcols - 1) / $cdcols}]
    set cdgap 3.0
    set cdw [expr {$cdcols * $cw(CDEC) + ($cdcols - 1) * $cdgap}]
    set cdh [expr {$cdrows * $cl(CDEC) + ($cdrows - 1) * $cdgap}]
    foreach r {R1 R3 R2 RFEED RBLEED ROUT RDAMP RB1 RB3 RREF RF} {
        set key [string tolower $r]
        set rw($r) [micron $sizing $key w]
        set rl($r) [micron $sizing $key l]
        if {[need $sizing $key b] != 0} {
            error "layout: $r has bends; the template draws straight rppd only"
        }
    }
    foreach m {MP1 MP2 MF} {
        set key [string tolower $m]
        set mw($m) [micron $sizing $key w]
        set ml($m) [micron $sizing $key l]
        set n [need $sizing $key ng]
        if {$n != int($n) || $n < 1} {
            error "layout: $m ng must be a whole number of at least 1, not $n"
        }
        set mng($m) [expr {int($n)}]
    }
    foreach {name key} {LG lg LE le L1 l1} {
        set nr [need $sizing $key nr_r]
        if {$nr != int($nr) || $nr < 1} {
            error "layout: $name nr_r must be a whole number of at least 1, not $nr"
        }
        set model [spiral_model [micron $sizing $key w] [micron $sizing $key s] [micron $sizing $key d] [expr {int($nr)}]]
        if {[dict get $model d] < [dict get $model dmin] - 1e-6} {
            error [format "layout: %s d = %.2f um is under the inductor2 minimum of %.2f um for w = %.2f um and %d turns" \
                $name [dict get $model d] [dict get $model dmin] [dict get $model w] [expr {int($nr)}]]
        }
        set sp($name) $model
    }
    set DG [dict get $sp(LG) size]; set pgl [dict get $sp(LG) pin]; set wg [dict get $sp(LG) w]
    set DE [dict get $sp(LE) size]; set pel [dict get $sp(LE) pin]; set we [dict get $sp(LE) w]
    set DO [dict get $sp(L1) size]; set pol [dict get $sp(L1) pin]; set wo [dict get $sp(L1) w]

    # the template's own joints, checked against the topology
    set q1 [lindex $q1s 0]
    foreach q $q1s {
        joined [net LG m] $q B
        joined [net LE p] $q E
        joined [net Q2 E] $q C
        joined [net LE m] $q S
    }
    joined [net LG m] CEX c0
    joined [net LG p] C2 c1 RB1 M
    joined [net LE p] CEX c1
    joined [net Q2 B] CBYP c0
    joined [net L1 m] Q2 C C1 c0 R2 M
    set vf [net L1 p]
    joined $vf R2 P CDAMP c0 RFEED M
    joined [net C1 c1] ROUT P
    joined [net C2 c0]
    set vss [net LE m]
    joined $vss CBYP c1 ROUT M Q2 S RDAMP M RBLEED M
    foreach c $cdecs {
        joined $vf $c c0
        joined $vss $c c1
    }
    joined [net Q2 E] RBLEED P
    set vcc [net RFEED P]
    joined $vcc R1 P MP1 S MP2 S MF D
    if {$vcc eq $vf} {
        error "layout: RFEED has both ends on $vcc"
    }

    # columns, left to right; the Q1 instances abut box to box
    set q1m [npn_model $nx(Q1)]
    set q2m [npn_model $nx(Q2)]
    set span1 [expr {1.85 * ($nx(Q1) - 1)}]
    set q1pitch [expr {$span1 + 6.7}]
    set q1row [expr {([llength $q1s] - 1) * $q1pitch + $span1}]
    set span2 [expr {1.85 * ($nx(Q2) - 1)}]
    set shift 0.0
    for {set pass 0} {$pass < 2} {incr pass} {
        set xlg [expr {$edge + $DG / 2.0 + $shift}]
        set xb1 [expr {$xlg + $pgl}]
        set xlb [expr {$xlg - $pgl}]
        set xq1 [expr {$xb1 + 4.0 + 3.35}]
        set ex1 [expr {$xq1 + $q1row / 2.0}]
        set xle [expr {$ex1 - $pel}]
        set le_left [expr {$xle - $DE / 2.0}]
        set le_right [expr {$xle + $DE / 2.0}]
        set vl1 [expr {$le_left - $mgap - 10.0}]
        set xrb1 [expr {$vl1 - 2.0 - $rw(RB1) - 0.2}]
        set c2right [expr {$xrb1 - 0.2 - 3.0}]
        set xc2 [expr {$c2right - 0.6 - $cw(C2)}]
        set deficit [expr {$edge + 8.0 - ($xc2 - 0.6)}]
        if {$deficit <= 0} {
            break
        }
        set shift $deficit
    }
    set xq2 [expr {$xq1 + $q1row + 3.35 + 3.0 + 3.35}]
    set ex2 [expr {$xq2 + $span2 / 2.0}]
    set fx0 [expr {$xq1 - 3.35 - 1.8}]
    set fx1 [expr {$xq2 + $span2 + 3.35 + 1.8}]
    set xj [expr {$xq1 + $q1row + 3.35 + 1.5}]
    set xb2 [expr {$fx1 + 2.5}]
    set xc2s [expr {$xb2 + 5.0}]
    set cexright [expr {$xb1 - 1.5}]
    set xcex [expr {$cexright - 0.6 - $cw(CEX)}]
    set xvs [expr {$xlg + $DG / 2.0 + $clear}]
    set xlo [expr {$xvs + 10.0 + $clear + $DO / 2.0}]
    set xolb [expr {$xlo + $pol}]
    set xola [expr {$xlo - $pol}]
    set xs1 [expr {$xola + $wo / 2.0 + 4.0}]
    set xc1 [expr {$xs1 + 3.0}]
    # C1's bottom plate reaches RFOUT's signal pad at xc1m, past a ground pad of
    # at least 4 um over C1, so a small C1 takes a longer jumper
    set xc1m [expr {max($xc1 + $cw(C1) + 2.8, $xs1 + $wo / 2.0 + 2.2 + 4.0 + 2.5 + 1.2)}]
    set xcd [expr {$xc1m + 3.0}]
    set xcp [expr {$xcd + $cdw + 3.0}]

    # bias row widths decide how tall the row band must be
    set rowcells [list \
        CBYP [list cmim CBYP $cw(CBYP) $cl(CBYP)] \
        FEED [list feed] \
        R1 [list rppd R1 $rw(R1) $rl(R1) [net R1 P] [net R1 M]] \
        R3 [list rppd R3 $rw(R3) $rl(R3) [net R3 P] [net R3 M]] \
        Q4 [list npn Q4 $nx(Q4) [net Q4 C] [net Q4 B] [net Q4 E]] \
        Q5 [list npn Q5 $nx(Q5) [net Q5 C] [net Q5 B] [net Q5 E]] \
        Q3 [list npn Q3 $nx(Q3) [net Q3 C] [net Q3 B] [net Q3 E]] \
        Q6 [list npn Q6 $nx(Q6) [net Q6 C] [net Q6 B] [net Q6 E]] \
        CB3 [list cmim CB3 $cw(CB3) $cl(CB3)] \
        CCOMP [list cmim CCOMP $cw(CCOMP) $cl(CCOMP)] \
        MP1 [list mos MP1 pmos $mw(MP1) $ml(MP1) $mng(MP1)] \
        MP2 [list mos MP2 pmos $mw(MP2) $ml(MP2) $mng(MP2)] \
        MF [list mos MF nmos $mw(MF) $ml(MF) $mng(MF)] \
        RREF [list rppd RREF $rw(RREF) $rl(RREF) [net RREF P] [net RREF M]] \
        RF [list rppd RF $rw(RF) $rl(RF) [net RF P] [net RF M]]]
    # RB3 is too long to stand in the row, so it lies along the top of the
    # cells right of CBYP and the row band grows by its height alone
    set tallest 0.0
    set rb3base 0.0
    dict for {key spec} $rowcells {
        lassign [cell {*}$spec 0 0 0] cw_ ch_
        set tallest [expr {max($tallest, $ch_)}]
        if {$key ne "CBYP"} {
            set rb3base [expr {max($rb3base, $ch_ + 1.0)}]
        }
    }
    set tallest [expr {max($tallest, $rb3base + $rw(RB3) + 0.4)}]

    # channel tracks, one per bias net
    set prefer [list $vss [net RB1 P] [net MP1 G] [net Q3 C] [net Q3 B] [net Q4 E] [net Q4 C] [net R1 M] $vcc]
    set tracknets {}
    set terminalsof [dict create]
    foreach key [concat [dict keys $rowcells] RB3] {
        if {$key eq "FEED"} {
            continue
        }
        foreach pin [dict get $pinorder [dict get $kindof $key]] {
            set node [net $key $pin]
            if {$node ni $tracknets} {
                lappend tracknets $node
            }
            dict lappend terminalsof $node $key.$pin
        }
    }
    dict lappend terminalsof [net CBYP c0] Q2.B
    lappend tracknets $vcc
    set ordered {}
    foreach node [concat $prefer $tracknets] {
        if {$node in $tracknets && $node ni $ordered} {
            lappend ordered $node
        }
    }
    # Each track is as wide as the larger of its largest terminal current and
    # half the sum of them; the VCC and VSS tracks take the rail current
    set ych0 [expr {$rail + 2.0}]
    set trackof [dict create]
    set trackwidth [dict create]
    set y $ych0
    foreach node $ordered {
        if {$node in [list $vss $vcc]} {
            set current $rail_current
        } else {
            set sum 0.0
            set most 0.0
            foreach terminal [dict get $terminalsof $node] {
                set sum [expr {$sum + [terminal_current $terminal]}]
                set most [expr {max($most, [terminal_current $terminal])}]
            }
            set current [expr {max($most, $sum / 2.0)}]
        }
        set width [width_for Metal3 $current 0.4]
        dict set trackwidth $node $width
        dict set trackof $node [expr {$y + $width / 2.0}]
        set y [expr {$y + $width + 0.5}]
    }
    set rowy0 [expr {$y + 1.5}]

    # heights: the HBT row sits where LE, the bias row and C2 all fit
    set r2h [expr {$rl(R2) + 1.22}]
    set c1half [expr {$cl(C1) / 2.0 + 0.6}]
    set yq [expr {max($rail + $mgap + $DE + 15.5, $rowy0 + $tallest + 8.0 + 1.0)}]
    set ylg [expr {max($yq + 5.78 + $clear, $yq + 4.1 + $r2h + $clear, $yq + 1.135 + $c1half + $clear)}]
    set yg1 [expr {$ylg - $mgap - $wg / 2.0 - 1.0}]
    set c2top [expr {$yg1 - $wg / 2.0 - 2.7}]
    set c2bottom [expr {$c2top - $cl(C2) - 0.6}]
    if {$c2bottom < $rail + $mgap} {
        set yq [expr {$yq + $rail + $mgap - $c2bottom}]
        set ylg [expr {max($yq + 5.78 + $clear, $yq + 4.1 + $r2h + $clear, $yq + 1.135 + $c1half + $clear)}]
        set yg1 [expr {$ylg - $mgap - $wg / 2.0 - 1.0}]
        set c2top [expr {$yg1 - $wg / 2.0 - 2.7}]
    }

    # raise the row until the CDEC grid under L1's LB pin clears the bottom strip
    set cdbottom [expr {$ylg - $mgap + 1.0 - $cdh - 0.6}]
    if {$cdbottom < $rail + $mgap} {
        set yq [expr {$yq + $rail + $mgap - $cdbottom}]
        set ylg [expr {max($yq + 5.78 + $clear, $yq + 4.1 + $r2h + $clear, $yq + 1.135 + $c1half + $clear)}]
        set yg1 [expr {$ylg - $mgap - $wg / 2.0 - 1.0}]
        set c2top [expr {$yg1 - $wg / 2.0 - 2.7}]
    }
    set yle [expr {$yq - 15.5}]
    set rowy1 [expr {$yq - 8.0}]
    set ytop [expr {$ylg + max($DG, $DO) + $mgap}]
    set ycdtop [expr {$ylg - $mgap + 1.0}]
    set ycd [expr {$ycdtop - $cdh}]
    set ycp [expr {$ycdtop - $cl(CDAMP)}]

    # spirals, with p on the PCell's LB pin and LB first in the kit deck's order
    place_spiral LG $sp(LG) $xlg $ylg M90
    place_spiral LE $sp(LE) $xle $yle M0
    place_spiral L1 $sp(L1) $xlo $ylg R0

    # HBT row with its substrate ties
    set q1x {}
    foreach q $q1s {
        set x [expr {$xq1 + [llength $q1x] * $q1pitch}]
        inst $q npn13G2 [dict create Nx $nx(Q1)] $x $yq R0 [dict get $q1m bbox]
        lappend q1x [expr {$x + $span1 / 2.0}]
    }
    set q1first [lindex $q1x 0]
    set q1last [lindex $q1x end]
    set busright [expr {$q1last + 1.05}]
    inst Q2 npn13G2 [dict create Nx $nx(Q2)] $xq2 $yq R0 [dict get $q2m bbox]
    set fw [expr {$fx1 - $fx0}]
    ptap_strip QTAPB $fx0 [expr {$yq - 6.0}] $fw
    ptap_strip QTAPT $fx0 [expr {$yq + 4.78}] $fw
    # The tie strips also return RBLEED's current, so the ends that join them
    # are drawn for it
    set ibleed [terminal_current RBLEED.M]
    set wend [width_for Metal2 $ibleed 0.3]
    set endcuts [cuts_for Via1 $ibleed]
    foreach tx [list [expr {$fx0 + 0.7}] [expr {$fx1 - 0.7}]] {
        stack $tx [expr {$yq - 5.5}] Metal1 Metal2 1 $endcuts
        stack $tx [expr {$yq + 5.28}] Metal1 Metal2 1 $endcuts
        rect Metal2 [expr {$tx - $wend / 2.0}] [expr {$yq - 5.6}] [expr {$tx + $wend / 2.0}] [expr {$yq + 5.38}]
    }
    dc "row tie strips" $vss Metal1 0.84 RBLEED.M
    dc "row end strap" $vss Metal2 $wend RBLEED.M
    dc "row end stacks Via1" $vss Via1 $endcuts RBLEED.M
    # LE is mirrored, so that its LA pin lands left of the emitter wire, beside
    # RFIN's ground pins, and the rail right of that wire starts 2.1 um from it
    set xla [expr {$xle - $pel}]
    set xrail [expr {$ex1 + $we / 2.0 + 2.1}]

    # Keep the ties to the rail clear of the base bus on TopMetal1
    set tx0 [expr {max($xrail + 1.5, $busright + 1.64 + 1.0)}]
    for {set tx $tx0} {$tx < $fx1 - 2.5} {set tx [expr {$tx + 5.0}]} {
        stack $tx [expr {$yq - 5.5}] Metal1 TopMetal2 2 1
    }
    dc_stack "row tie to rail" $vss RBLEED.M Metal1 TopMetal2 2 1

    # Cascode current: the specification's supply limit through Q2, a share of
    # it through each Q1 instance
    if {![dict exists $sizing icc_limit] || ![string is double -strict [dict get $sizing icc_limit]]} {
        error "layout: sizing has no icc_limit"
    }
    set icas [dict get $sizing icc_limit]
    set ishare [expr {$icas / [llength $q1s]}]
    set x1 [net $q1 C]
    set q1c [lmap q $q1s {string cat $q .C}]

    # Q1 collectors: a Metal1 plate up from each contact stripe into a stack,
    # and a TopMetal1 bus above the row. The bus keeps 1.64 um (TM1.b) from the
    # emitter stacks' TopMetal1 at the row's centre line.
    set ycs1 [expr {$yq + 3.45}]
    set c1cols [columns [expr {1.85 * $nx(Q1)}]]
    set c1rows [expr {max(2, int(ceil(double([cuts_for Via1 $ishare]) / $c1cols)))}]
    set c1t1 [cuts_for TopVia1 $ishare]
    foreach q $q1s x $q1x {
        rect Metal1 [expr {$x - $span1 / 2.0 - 0.925}] [expr {$yq + 1.02}] \
            [expr {$x + $span1 / 2.0 + 0.925}] [expr {$ycs1 + 0.31}]
        dc "$q collector plate" $x1 Metal1 [format %.2f [expr {$span1 + 1.85}]] $q.C
        dstack "$q collector stack" $x1 $q.C $x $ycs1 Metal1 TopMetal1 $c1cols $c1rows $c1t1 1
    }
    set wbus [width_for TopMetal1 $icas]
    rect TopMetal1 [expr {$q1first - 2.0}] [expr {$ycs1 - $wbus / 2.0}] [expr {$xj + 1.0}] [expr {$ycs1 + $wbus / 2.0}]
    dc "x1 bus over Q1" $x1 TopMetal1 $wbus $q1c

    # The bus drops between Q1 and Q2 and runs over Q2's emitter, which takes it
    # along its whole length
    set ybl [expr {$yq + 7.0 + $rw(RBLEED) / 2.0}]
    rect TopMetal1 [expr {$xj - 1.0}] [expr {$yq - $wbus / 2.0}] [expr {$xj + 1.0}] [expr {$ybl + 0.82}]
    dc "x1 drop to Q2" $x1 TopMetal1 2.0 $q1c
    set e2cols [columns [expr {1.85 * $nx(Q2) - 0.3}]]
    set e2t1 [columns [expr {1.85 * $nx(Q2) - 0.3}] 0.42 0.42 0.1]
    rect TopMetal1 [expr {$xj - 1.0}] [expr {$yq - $wbus / 2.0}] $ex2 [expr {$yq + $wbus / 2.0}]
    dc "x1 bus to Q2 emitter" $x1 TopMetal1 $wbus Q2.E
    dc "Q2 emitter bar" $x1 Metal2 [format %.2f [expr {0.41 * $e2cols - 0.12}]] Q2.E
    dstack "Q2 emitter stack" $x1 Q2.E $ex2 $yq Metal2 TopMetal1 $e2cols 3 $e2t1 1
    text $x1 TopMetal1 $xj [expr {$yq + 1.5}]

    # Q2 collector: a Metal1 plate up from the contact stripe into a stack to
    # TopMetal2, clear of the x1 TopMetal1 below it
    set ycs2 [expr {$yq + 3.45}]
    set c2cols [columns [expr {1.85 * $nx(Q2) - 2.0}]]
    set c2t1 [columns [expr {0.41 * $c2cols - 0.12}] 0.42 0.42 0.1]
    set c2t2 [columns [expr {0.84 * $c2t1 + 0.42}] 0.9 1.06 0.5]
    rect Metal1 [expr {$xq2 - 0.925}] [expr {$yq + 1.02}] [expr {$xq2 + $span2 + 0.925}] [expr {$ycs2 + 0.31}]
    dc "Q2 collector plate" [net Q2 C] Metal1 [format %.2f [expr {$span2 + 1.85}]] Q2.C
    dstack "Q2 collector stack" [net Q2 C] Q2.C $ex2 $ycs2 Metal1 TopMetal2 $c2cols 2 $c2t1 1 $c2t2 1

    # RBLEED lies along the row above its top ties, with its x1 end on the drop.
    # Its VSS end drops on Metal1 into the tie strip, over Q1 unless the strip is
    # longer towards Q2, and the drop stays off the resistor's body.
    set params [dict create w [umstr $rw(RBLEED)] l [umstr $rl(RBLEED)] b 0]
    set bbox [dict get [rppd_model $rw(RBLEED) $rl(RBLEED)] bbox]
    set reach [expr {$rl(RBLEED) + 0.56 + 0.15}]
    set wdrop [width_for Metal1 $ibleed 0.3]
    if {$xj - $reach >= $fx0 + 0.23 || $xj - $fx0 >= $fx1 - $xj} {
        set xbm [expr {$xj - $rl(RBLEED) - 0.56}]
        set xland [expr {max($xbm, $fx0 + 0.5)}]
        set drop [list [expr {$xbm + 0.15 - $wdrop}] [expr {$xbm + 0.15}]]
        inst RBLEED rppd $params [expr {$xj - 0.28}] [expr {$ybl - $rw(RBLEED) / 2.0}] R90 $bbox
    } else {
        set xbm [expr {$xj + $rl(RBLEED) + 0.56}]
        set xland [expr {min($xbm, $fx1 - 0.5)}]
        set drop [list [expr {$xbm - 0.15}] [expr {$xbm - 0.15 + $wdrop}]]
        inst RBLEED rppd $params [expr {$xj + 0.28}] [expr {$ybl + $rw(RBLEED) / 2.0}] R270 $bbox
    }
    foreach end {P M} {
        dc "RBLEED $end contacts" [net RBLEED $end] Cont [bar_contacts [expr {$rw(RBLEED) - 0.14}]] RBLEED.$end
    }
    dstack "RBLEED x1 end" $x1 RBLEED.P $xj $ybl Metal1 TopMetal1 1 [cuts_for Via1 $ibleed]
    rect Metal1 [lindex $drop 0] [expr {$yq + 5.2}] [lindex $drop 1] [expr {$ybl + 0.48}]
    dc "RBLEED VSS drop" $vss Metal1 $wdrop RBLEED.M

    # A row shorter than RBLEED takes the drop back along the strip's edge
    if {$xland != $xbm} {
        rect Metal1 [expr {min($xbm, $xland) - $wdrop / 2.0}] [expr {$yq + 5.2}] \
            [expr {max($xbm, $xland) + $wdrop / 2.0}] [expr {$yq + 5.5}]
    }

    # Q1 emitters onto a TopMetal2 bar, and the bar down to LE
    set ecols [columns [expr {1.85 * $nx(Q1) - 0.3}]]
    set ewidth [expr {0.41 * $ecols - 0.22 + 0.1}]
    set t1cols [expr {min(max(2, [cuts_for TopVia1 $ishare]), [columns $ewidth 0.42 0.42 0.1])}]
    set t2cols [columns [expr {0.84 * $t1cols + 0.42}] 0.9 1.06 0.5]
    foreach q $q1s x $q1x {
        dc "$q emitter bar" [net $q E] Metal2 [format %.2f $ewidth] $q.E
        dstack "$q emitter stack" [net $q E] $q.E $x $yq Metal2 TopMetal2 $ecols 3 $t1cols 1 $t2cols 1
    }
    rect TopMetal2 [expr {$q1first - 1.0}] $yq [expr {$q1last + 1.0}] [expr {$yq + 5.0}]
    dc "Q1 emitter bar" [net $q1 E] TopMetal2 5.0 [lmap q $q1s {string cat $q .E}]
    path TopMetal2 $we [list $ex1 $yle $ex1 $yq] [net $q1 E] "Q1 emitter to LE" 0
    dc "Q1 emitter to LE" [net $q1 E] TopMetal2 $we LE.p

    # Each instance draws its own share along the bar, so the bar is listed as
    # one pitch weighted by the squared share of the current in each gap, the
    # energy-equivalent length seen from LE's wire
    if {[llength $q1s] > 1} {
        set weight 0.0
        set count [llength $q1x]
        foreach left [lrange $q1x 0 end-1] right [lrange $q1x 1 end] {
            set beyond [expr {$right <= $ex1 ? [llength [lmap x $q1x {expr {$x <= $left ? $x : [continue]}}]] \
                : [llength [lmap x $q1x {expr {$x >= $right ? $x : [continue]}}]]}]
            set weight [expr {$weight + ($beyond / double($count)) ** 2}]
        }
        rf_wire "Q1 emitter bar" [net $q1 E] TopMetal2 [expr {$weight * ($q1last - $q1first) / ($count - 1)}] 5.0
    }

    # LE's pins up to the level of the VSS rail under the HBT row; LA lands on
    # RFIN's ground pins, drawn with the input below
    spiral_stub $sp(LE) M0 $xle $yle LB 3.0
    spiral_stub $sp(LE) M0 $xle $yle LA $mgap
    set yrail0 [expr {$yle + $mgap}]
    set yrail1 [expr {$yq - 6.5}]
    # The c2 wire, wo wide, runs along the rail at yc2l. From its left end to
    # RFOUT's ground pad G1 past its right end, the TopMetal2 of VSS below it
    # keeps its top at ynotch, 5 um under the wire (TM2.bR: 5 um beside a line
    # wider than 5 um over a run of more than 50 um).
    set yc2l [expr {$yq + 1.135}]
    set xn0 [expr {$xc2s - $wo / 2.0}]
    set xn1 [expr {$xs1 + $wo / 2.0 + 2.2}]
    set ynotch [expr {min($yrail1, $yc2l - $wo / 2.0 - 5.0)}]
    if {$fx1 > $xn0} {
        error [format "layout: the VSS rail's rise under the HBT ties ends at x = %.2f um, under the c2 wire from %.2f um" $fx1 $xn0]
    }
    if {$ynotch - $yrail0 < 3.0} {
        error [format "layout: the VSS rail under the c2 wire is only %.2f um tall" [expr {$ynotch - $yrail0}]]
    }
    set notch [list $xn0 $xn1 $ynotch $yrail1]
    dc "LE LA to VSS rail" $vss TopMetal2 $we LE.m
    text [net $q1 E] TopMetal2 $ex1 [expr {$yq - 12.0}]

    # VSS straps from the rail down to the substrate tie strip; the left one
    # also takes LE's current from RFIN's ground pins to the bottom strip
    set vr0 [expr {$le_right + $mgap}]
    rect TopMetal2 $vr0 0 [expr {$vr0 + 10.0}] [rail_top $vr0 [expr {$vr0 + 10.0}] $notch]
    rect TopMetal2 $vl1 0 [expr {$vl1 + 10.0}] $yrail1
    dc "VSS strap left of LE" $vss TopMetal2 10.0 LE.m

    # Q1 bases dropped from a TopMetal1 bus under the row. The bus keeps 1.64 um
    # (TM1.b) below the emitter stacks' TopMetal1 and stays narrow and off the
    # VSS rail, because every fF on b1 lowers the real part of the input.
    set ydrop [expr {$yq - 4.1}]
    foreach x $q1x {
        rect Metal1 [expr {$x - 0.76}] [expr {$ydrop - 0.35}] [expr {$x + 0.76}] [expr {$yq - 1.02}]
        stack $x $ydrop Metal1 TopMetal1 4 2 2 1
    }
    set ycex [expr {$yq - 1.14 - $cl(CEX) / 2.0}]
    inst CEX cmim [dict create w [umstr $cw(CEX)] l [umstr $cl(CEX)]] $xcex $ycex R0 [dict get [cmim_model $cw(CEX) $cl(CEX)] bbox]
    rect TopMetal1 [expr {$xcex + $cw(CEX) / 2.0}] [expr {$ydrop - 0.85}] $busright [expr {$ydrop + 0.9}]
    rect TopMetal1 [expr {$xcex + $cw(CEX) / 2.0}] [expr {$ydrop + 0.8}] [expr {$xb1 + 2.91}] [expr {$yq - 1.14 + 0.95}]

    # LG's LA pin onto CEX's top plate and the bus
    set b1pad [stack $xb1 [expr {$yq - 1.14}] TopMetal1 TopMetal2 1 1 1 1 3 1]
    set yb1 [expr {$yq - 1.14 - max([lindex [dict get $b1pad TopMetal2] 1], $wg / 2.0)}]
    spiral_stub $sp(LG) M90 $xlg $ylg LA 3.0
    path TopMetal2 $wg [list $xb1 $ylg $xb1 [expr {$yq - 1.14}]] [net $q1 B] "LG LA to Q1 base" 0
    # The bus feeds the instances from its left end, weighted as the emitter bar
    set length [expr {[lindex $q1x 0] - $xb1}]
    set count [llength $q1x]
    foreach left [lrange $q1x 0 end-1] right [lrange $q1x 1 end] {
        set beyond [llength [lmap x $q1x {expr {$x >= $right ? $x : [continue]}}]]
        set length [expr {$length + ($right - $left) * ($beyond / double($count)) ** 2}]
    }
    rf_wire "Q1 base bus" [net $q1 B] TopMetal1 $length 1.75
    text [net $q1 B] TopMetal2 $xb1 [expr {$yq + 6.0}]
    set ym5 [expr {$yq - 10.0}]
    set cx [expr {$xcex + $cw(CEX) / 2.0}]
    rect Metal5 [expr {$cx - 0.5}] [expr {$ym5 - 0.5}] [expr {$cx + 0.5}] $ycex
    rect Metal5 [expr {$cx - 0.5}] [expr {$ym5 - 0.5}] [expr {$ex1 + 0.5}] [expr {$ym5 + 0.5}]
    stack $ex1 $ym5 Metal5 TopMetal2 1 1 1 1 1 1

    # input: RFIN, C2, LG LB and RB1
    set yc2 [expr {$c2top - 0.6 - $cl(C2)}]
    inst C2 cmim [dict create w [umstr $cw(C2)] l [umstr $cl(C2)]] $xc2 $yc2 R0 [dict get [cmim_model $cw(C2) $cl(C2)] bbox]
    set xc2c [expr {$xc2 + $cw(C2) / 2.0}]
    set yg1s [expr {$yg1 - $wg / 2.0}]
    rect Metal5 [expr {$xc2c - 1.0}] [expr {$yc2 + $cl(C2)}] [expr {$xc2c + 1.0}] $yg1s
    stack $xc2c $yg1s Metal5 TopMetal2 1 1 2 2 1 1
    spiral_stub $sp(LG) M90 $xlg $ylg LB 3.0
    path TopMetal2 $wg [list $xlb $ylg $xlb $yg1 $xc2c $yg1] [net C2 c1] "LG LB to C2" 0
    # The label names g1 in the extracted netlist, for the wiring capacitance that size reads
    text [net C2 c1] TopMetal2 $xc2c $yg1
    rf_wire "LG LB jumper to C2" [net C2 c1] Metal5 [expr {$yg1s - $c2top}] 2.0

    # RFIN's pins on the level of the VSS rail: a signal pad S between two ground
    # pads, G1 on which LE's LA pin lands and G2 on the left strap. The ground
    # pads join on TopMetal2 below S, left of where LE's marker rises to its top
    # edge, and S reaches C2's top plate on TopMetal1 under G2.
    set cut [expr {$DE / (2.0 + sqrt(2.0))}]
    set yj1 [expr {$yrail0 - 2.1}]
    set yj0 [expr {$yj1 - 3.0}]
    set xg1l [expr {$yj0 - 2.0 - ($yle - $cut - $le_left) - 2.5}]
    set xg1r [expr {$xla + $we / 2.0}]
    set xsr [expr {$xg1l - 2.5}]
    set xsl [expr {$xsr - 8.0}]
    set xg2r [expr {$xsl - 2.5}]
    set ytopg1 [expr {min($yrail1, $yb1 - 2.0)}]
    if {$xg1r - $xg1l < 8.0 || $xg2r - ($vl1 + 10.0) < 2.5 || $ytopg1 - $yrail0 < 4.0} {
        error [format "layout: RFIN's pins do not fit between the left strap at %.2f um and LA at %.2f um" $vl1 $xla]
    }
    rect TopMetal2 $vl1 $yrail0 $xg2r $yrail1
    rect TopMetal2 $xsl $yrail0 $xsr $yrail1
    rect TopMetal2 $xg1l $yrail0 $xg1r $ytopg1
    rect TopMetal2 [expr {$xg2r - 2.5}] $yj0 [expr {$xg1l + 2.5}] $yj1
    rect TopMetal2 [expr {$xg2r - 2.5}] $yj0 $xg2r $yrail0
    rect TopMetal2 $xg1l $yj0 [expr {$xg1l + 2.5}] $yrail0
    dc "RFIN ground pad G1" $vss TopMetal2 [format %.2f [expr {$ytopg1 - $yrail0}]] LE.m
    dc "RFIN ground pads joined below S" $vss TopMetal2 2.5 LE.m
    dc "RFIN ground pad G2" $vss TopMetal2 [format %.2f [expr {$yrail1 - $yrail0}]] LE.m
    set yg [expr {($yrail0 + $ytopg1) / 2.0}]
    ground_pin RFIN $vss [expr {($xg1l + $xg1r) / 2.0}] $yg
    ground_pin RFIN $vss [expr {($vl1 + $xg2r) / 2.0}] [expr {($yrail0 + $yrail1) / 2.0}]
    ground_return "LE to RFIN ground" RFIN $xla $yle [expr {min($we, $ytopg1 - $yrail0)}]
    set xsc [expr {($xsl + $xsr) / 2.0}]
    set ysc [expr {($yrail0 + $yrail1) / 2.0}]
    stack $xsc $ysc TopMetal1 TopMetal2 1 1 1 1 2 2
    rect TopMetal1 [expr {$xc2 + $cw(C2) - min(3.0, $cw(C2) / 2.0)}] [expr {$ysc - 1.93}] [expr {$xsc + 1.5}] [expr {$ysc + 1.93}]
    if {$ysc - 1.93 < $yc2 + 1.0 || $ysc + 1.93 > $yc2 + $cl(C2) - 1.0} {
        error "layout: RFIN's TopMetal1 feed misses C2's top plate"
    }
    rf_wire "RFIN to C2" [net C2 c0] TopMetal1 [expr {$xsc - ($xc2 + $cw(C2))}] 3.86
    text [net C2 c0] TopMetal2 $xsc $ysc
    set yrb1 [expr {$yg1s - $rl(RB1) - 0.28}]
    inst RB1 rppd [dict create w [umstr $rw(RB1)] l [umstr $rl(RB1)] b 0] $xrb1 $yrb1 R0 [dict get [rppd_model $rw(RB1) $rl(RB1)] bbox]
    set xrbc [expr {$xrb1 + $rw(RB1) / 2.0}]
    stack $xrbc $yg1s Metal1 TopMetal2 2 1
    stack $xrbc [expr {$yrb1 - 0.28}] Metal1 Metal2 1 1
    set yvb [expr {$rail / 2.0 + 2.0}]
    rect Metal2 [expr {$xrbc - 0.15}] [expr {$yvb - 0.1}] [expr {$xrbc + 0.15}] [expr {$yrb1 - 0.28}]
    stack $xrbc $yvb Metal2 Metal3 1 1

    # Q2 base to CBYP, collector to L1 and C1
    rect Metal1 [expr {$xq2 + $span2 + 0.8}] [expr {$yq - 1.26}] [expr {$xb2 + 0.76}] [expr {$yq - 1.02}]
    dc "Q2 base strap" [net Q2 B] Metal1 0.24 Q2.B
    dstack "Q2 base stack" [net Q2 B] Q2.B $xb2 [expr {$yq - 1.14}] Metal1 TopMetal1 4 1
    set wbar [width_for TopMetal2 $icas]
    rect TopMetal2 $ex2 [expr {$ycs2 - $wbar / 2.0}] $xc2s [expr {$ycs2 + $wbar / 2.0}]
    dc "Q2 collector bar" [net Q2 C] TopMetal2 $wbar Q2.C
    rf_wire "Q2 base strap" [net Q2 B] Metal1 [expr {$xb2 - ($xq2 + $span2 + 0.975)}] 0.24
    rf_wire "Q2 collector bar" [net Q2 C] TopMetal2 [expr {$xc2s - $ex2}] $wbar

    # bias row, left to right
    set x [expr {$vr0 + 10.0 + 3.0}]
    set allrisers {}
    set xfeed 0.0
    set cbyp {}
    set gaps {}
    set under {}
    set cdleft [expr {$xcd - 2.6}]
    set cdright [expr {$xcd + $cdw + 2.6}]
    dict for {key spec} $rowcells {
        lassign [cell {*}$spec 0 0 0] width height
        if {$key eq "CBYP"} {
            set y [expr {$rowy1 - $height}]
        } else {
            set y $rowy0
        }

        # A tall CDEC reaches down into the row. Resistors may lie under it as
        # RB3 does, and the other cells go on beyond its right edge.
        set kind [lindex $spec 0]
        if {$kind ne "rppd" && $x + $width > $cdleft && $x < $cdright && $y + $height > $ycd - 0.6} {
            set under [list [expr {$x - 1.0}] [expr {$cdright - 1.0}]]
            set x $cdright
        }
        if {$kind ne "rppd" && $x + $width > $xcp - 2.6 && $x < $xcp + $cw(CDAMP) + 2.6 && $y + $height > $ycp - 2.6} {
            error [format "layout: %s is %.2f um tall and does not fit under CDAMP" $key $height]
        }
        if {$key eq "FEED"} {
            set xfeed [expr {$x + 2.0}]
        } else {
            lassign [cell {*}$spec $x $y 1] width height risers
            lappend allrisers {*}$risers
        }
        if {$key eq "CBYP"} {
            set cbyp [list [expr {$x + 0.6}] [expr {$y + 2.8}]]
        }
        lappend gaps [expr {$x + $width + 1.0}]
        set x [expr {$x + $width + 2.0}]
    }
    set rowright $x

    # RB3 along the top of the row, its P end over the gap after CBYP and its M
    # end jogged on Metal2 to the nearest gap, so both risers drop between cells
    set xrb3 [expr {[lindex $gaps 0] + 0.28}]
    set yrb3 [expr {$rowy0 + $rb3base + $rw(RB3) + 0.2}]
    inst RB3 rppd [dict create w [umstr $rw(RB3)] l [umstr $rl(RB3)] b 0] $xrb3 $yrb3 R270 \
        [dict get [rppd_model $rw(RB3) $rl(RB3)] bbox]
    set yrb3c [expr {$yrb3 - $rw(RB3) / 2.0}]
    set xrb3m [expr {$xrb3 + $rl(RB3) + 0.28}]
    set xgap [lindex $gaps 0]
    foreach gap $gaps {
        if {abs($gap - $xrb3m) < abs($xgap - $xrb3m)} {
            set xgap $gap
        }
    }
    if {[llength $under] && $xrb3m > [lindex $under 0] + 1.0 && $xrb3m < [lindex $under 1] - 1.0} {
        set xgap $xrb3m
    }
    stack [lindex $gaps 0] $yrb3c Metal1 Metal2 1 1
    stack $xrb3m $yrb3c Metal1 Metal2 1 1
    rect Metal2 [expr {min($xrb3m, $xgap) - 0.15}] [expr {$yrb3c - 0.15}] [expr {max($xrb3m, $xgap) + 0.15}] [expr {$yrb3c + 0.15}]
    lappend allrisers [riser [net RB3 P] [lindex $gaps 0] $yrb3c RB3.P] [riser [net RB3 M] $xgap $yrb3c RB3.M]

    # b2 from Q2 into the near corner of CBYP's top plate
    lassign $cbyp xcb ycb
    set ycbtop [expr {$ycb + $cl(CBYP)}]
    set xcbin [expr {$xcb + 2.5}]
    path TopMetal1 3.0 [list $xb2 [expr {$yq - 1.14}] $xb2 [expr {$yq - 5.0}] $xcbin [expr {$yq - 5.0}] \
        $xcbin [expr {$ycbtop - 3.0}]] [net Q2 B] "Q2 base to CBYP"
    text [net Q2 B] TopMetal1 $xb2 [expr {$yq - 4.0}]

    # CBYP's bottom plate up into the rail beside its top corner
    set xcbg [expr {$xcb - 3.0}]
    set ycbg [expr {$ycbtop - 1.5}]
    rect Metal5 [expr {$xcbg - 1.0}] [expr {$ycbg - 1.5}] [expr {$xcb + 1.0}] [expr {$ycbg + 1.5}]
    stack $xcbg $ycbg Metal5 TopMetal2 1 1 1 1 1 1
    rf_wire "CBYP to VSS rail" $vss Metal5 [expr {$xcb - 0.6 - $xcbg}] 3.0
    ground_return "CBYP to RFOUT ground" RFOUT $xcbg $ycbg [rail_top $xcbg $xcbg $notch]

    # output: R2, C1, RFOUT and ROUT
    set xr2 [expr {$xola - $wo / 2.0 - 8.0 - $rw(R2)}]
    set yr2 [expr {$yq + 1.135 + $wo / 2.0 + 1.1}]
    inst R2 rppd [dict create w [umstr $rw(R2)] l [umstr $rl(R2)] b 0] $xr2 $yr2 R0 [dict get [rppd_model $rw(R2) $rl(R2)] bbox]
    set xr2c [expr {$xr2 + $rw(R2) / 2.0}]
    set xr2j [expr {$xr2 + $rw(R2) + 2.5}]
    stack $xr2c [expr {$yr2 - 0.28}] Metal1 Metal2 1 1
    rect Metal2 [expr {$xr2c - 0.15}] $yc2l [expr {$xr2c + 0.15}] [expr {$yr2 - 0.28}]
    stack $xr2c $yc2l Metal2 TopMetal2 1 1
    set yr2t [expr {$yr2 + $rl(R2) + 0.28}]
    set yvcc [expr {$ylg - $mgap - 2.5}]
    set yc1 [expr {$yc2l - $cl(C1) / 2.0}]
    set ybr [expr {$yc1 + $cl(C1) + 1.8}]
    stack $xr2c $yr2t Metal1 Metal2 1 1
    rect Metal2 [expr {$xr2c - 0.15}] [expr {$yr2t - 0.15}] [expr {$xr2j + 0.15}] [expr {$yr2t + 0.15}]
    rect Metal2 [expr {$xr2j - 0.15}] [expr {$yr2t - 0.15}] [expr {$xr2j + 0.15}] [expr {$ybr + 2.0}]
    stack $xr2j [expr {$ybr + 2.0}] Metal2 TopMetal1 1 1
    foreach end {M P} {
        dc "R2 $end contacts" [net R2 $end] Cont [bar_contacts [expr {$rw(R2) - 0.14}]] R2.$end
        dc_stack "R2 $end stack" [net R2 $end] R2.$end Metal1 Metal2 1 1
        dc "R2 $end strap" [net R2 $end] Metal2 0.3 R2.$end
    }
    dc_stack "R2 M to c2" [net R2 M] R2.M Metal2 TopMetal2 1 1
    dc_stack "R2 P to vf" [net R2 P] R2.P Metal2 TopMetal1 1 1

    path TopMetal2 $wo [list $xc2s $yc2l $xola $yc2l] [net Q2 C] "Q2 collector to L1 LA"
    dc "Q2 collector to L1 LA" [net Q2 C] TopMetal2 $wo Q2.C
    spiral_stub $sp(L1) R0 $xlo $ylg LA 3.0
    if {[dict get $sp(L1) layer] eq "TopMetal1"} {
        foreach side {LA LB} pin {m p} {
            dc "L1 $side stub TopVia2" [net L1 $pin] TopVia2 [columns $wo 0.9 1.06 0.5] L1.$pin
        }
    }
    path TopMetal2 $wo [list $xola $ylg $xola $yc2l] [net L1 m] "L1 LA to c2" 0
    dc "L1 LA to c2" [net L1 m] TopMetal2 $wo L1.m
    path TopMetal2 $wo [list $xola $yc2l $xs1 $yc2l] [net C1 c0] "c2 to C1"
    text [net Q2 C] TopMetal2 [expr {$xc2s + 8.0}] $yc2l
    stack $xs1 $yc2l TopMetal1 TopMetal2 1 1 1 1 1 1
    inst C1 cmim [dict create w [umstr $cw(C1)] l [umstr $cl(C1)]] $xc1 $yc1 R0 [dict get [cmim_model $cw(C1) $cl(C1)] bbox]
    rect TopMetal1 [expr {$xs1 - 0.95}] [expr {$yc2l - 0.95}] [expr {$xc1 + $cw(C1) / 2.0}] [expr {$yc2l + 0.95}]
    rf_wire "c2 jumper to C1" [net C1 c0] TopMetal1 [expr {$xc1 - $xs1}] 1.9
    rect Metal5 [expr {$xc1 + $cw(C1)}] [expr {$yc2l - 1.0}] [expr {$xc1m + 0.5}] [expr {$yc2l + 1.0}]
    stack $xc1m $yc2l Metal5 TopMetal2 1 1 1 1 1 1
    rf_wire "RFOUT jumper to C1" [net C1 c1] Metal5 [expr {$xc1m - ($xc1 + $cw(C1) + 0.6)}] 2.0

    # CDEC under L1's LB pin, with its bottom plate stacked up into the VSS rail
    # at its left edge. RFOUT and the rail run over CDEC and CDAMP on TopMetal2.
    set params [dict create w [umstr $cw(CDEC)] l [umstr $cl(CDEC)]]
    set bbox [dict get [cmim_model $cw(CDEC) $cl(CDEC)] bbox]
    set index 0
    foreach c $cdecs {
        set x [expr {$xcd + ($index % $cdcols) * ($cw(CDEC) + $cdgap)}]
        set y [expr {$ycdtop - ($index / $cdcols + 1) * $cl(CDEC) - ($index / $cdcols) * $cdgap}]
        inst $c cmim $params $x $y R0 $bbox
        incr index
    }

    # join the instances' bottom plates along every gap, their top plates across it
    set inset [expr {min(10.0, $cl(CDEC) / 4.0, $cw(CDEC) / 4.0)}]
    for {set col 1} {$col < $cdcols} {incr col} {
        set x [expr {$xcd + $col * ($cw(CDEC) + $cdgap)}]
        rect Metal5 [expr {$x - $cdgap - 0.1}] [expr {$ycd - 0.6}] [expr {$x + 0.1}] [expr {$ycdtop + 0.6}]
        for {set row 0} {$row < $cdrows} {incr row} {
            set y [expr {$ycdtop - $row * ($cl(CDEC) + $cdgap)}]
            rect TopMetal1 [expr {$x - $cdgap - 4.0}] [expr {$y - $cl(CDEC) + $inset}] [expr {$x + 4.0}] [expr {$y - $inset}]
        }
    }
    for {set row 1} {$row < $cdrows} {incr row} {
        set y [expr {$ycdtop - $row * ($cl(CDEC) + $cdgap) + $cdgap}]
        rect Metal5 [expr {$xcd - 0.6}] [expr {$y - $cdgap - 0.1}] [expr {$xcd + $cdw + 0.6}] [expr {$y + 0.1}]
        for {set col 0} {$col < $cdcols} {incr col} {
            set x [expr {$xcd + $col * ($cw(CDEC) + $cdgap)}]
            rect TopMetal1 [expr {$x + $inset}] [expr {$y - $cdgap - 4.0}] [expr {$x + $cw(CDEC) - $inset}] [expr {$y + 4.0}]
        }
    }
    spiral_stub $sp(L1) R0 $xlo $ylg LB $mgap
    rect TopMetal1 [expr {$xolb - $wo / 2.0}] $ybr [expr {$xolb + $wo / 2.0}] [expr {$ylg - $mgap}]
    dc "L1 LB drop" $vf TopMetal1 $wo L1.p
    dc "vf bridge" $vf TopMetal1 4.0 L1.p
    dc "CDEC top plate joints" $vf TopMetal1 [format %.2f [expr {$cl(CDEC) - 2 * $inset}]] RFEED.M

    # A spiral with its pins close together leaves no room for C1 between them,
    # so its LB pin comes down to the vf bridge and along it to CDEC.
    if {$xolb - $wo / 2.0 >= $xcd + 1.0} {
        rf_wire "L1 LB to CDEC" $vf TopMetal1 $mgap $wo
    } else {
        rf_wire "L1 LB to CDEC" $vf TopMetal1 [expr {$ylg - $ybr - 2.0 + $xcd + 1.0 - $xolb}] 4.0
    }
    set yrailc [expr {$yrail1 - $rail / 2.0}]
    set xcdg [expr {$xcd - 0.6 - 3.5}]
    rect Metal5 [expr {$xcd - 0.6 - 6.0}] [expr {$yrailc - 5.0}] [expr {$xcd - 0.5}] [expr {$yrailc + 5.0}]
    stack $xcdg $yrailc Metal5 TopMetal2 1 1 4 12 2 5
    rf_wire "CDEC to VSS rail" $vss Metal5 [expr {$xcd - $xcdg}] 10.0
    ground_return "CDEC to RFOUT ground" RFOUT $xcdg $yrailc 10.0

    # place CDAMP and RDAMP beside CDEC, CDAMP level with its top
    inst CDAMP cmim [dict create w [umstr $cw(CDAMP)] l [umstr $cl(CDAMP)]] $xcp $ycp R0 [dict get [cmim_model $cw(CDAMP) $cl(CDAMP)] bbox]
    rect TopMetal1 [expr {$xcd + $cdw - 4.0}] [expr {max($ycdtop - $cl(CDEC), $ycp) + 10.0}] [expr {$xcp + 4.0}] [expr {$ycdtop - 10.0}]
    set xrd [expr {$xcp + $cw(CDAMP) + 0.6 + 3.2}]
    set yrd [expr {$yrailc - $rl(RDAMP) / 2.0}]
    inst RDAMP rppd [dict create w [umstr $rw(RDAMP)] l [umstr $rl(RDAMP)] b 0] $xrd $yrd R0 [dict get [rppd_model $rw(RDAMP) $rl(RDAMP)] bbox]
    set xrdc [expr {$xrd + $rw(RDAMP) / 2.0}]
    set rdcols [columns [expr {min(8.0, $rw(RDAMP) - 0.1)}]]
    stack $xrdc [expr {$yrd + $rl(RDAMP) + 0.28}] Metal1 TopMetal2 $rdcols 1 [columns [expr {min(6.5, $rw(RDAMP) - 0.1)}] 0.42 0.42 0.1] 1 \
        [columns [expr {min(7.0, $rw(RDAMP))}] 0.9 1.06 0.5] 1
    set ydamp [expr {$yrd - 0.28}]
    stack $xrdc $ydamp Metal1 Metal5 $rdcols 1
    rect Metal5 [expr {$xcp + $cw(CDAMP) + 0.5}] [expr {$ydamp - 4.0}] [expr {$xrdc + 4.1}] [expr {$ydamp + 0.1}]
    # The label names dmp in the extracted netlist, for RDAMP's ground bar in make wires
    text [net RDAMP P] Metal5 [expr {$xcp + $cw(CDAMP) + 1.5}] [expr {$ydamp - 2.0}]

    ground_return "RDAMP to RFOUT ground" RFOUT $xrdc [expr {$yrd + $rl(RDAMP) + 0.28}] $yrail1

    # RFEED right of L1, just above the plates. Its vf end drops on TopMetal1
    # onto the plate below, its VCC end is strapped up to the rail, and both
    # ends take a via row across the full width for Q2's collector current.
    set xfe [expr {$xlo + $DO / 2.0 + $clear}]
    set xfc [expr {$xfe + 0.2 + $rw(RFEED) / 2.0}]
    set yfm [expr {$ycdtop + 3.0}]
    set yfp [expr {$yfm + $rl(RFEED) + 0.56}]
    if {$xfc + $rw(RFEED) / 2.0 > $xcp + $cw(CDAMP) - 1.0 || $xfc - $rw(RFEED) / 2.0 < $xcd + 1.0} {
        error "layout: RFEED right of L1 is over neither CDEC nor CDAMP"
    }
    inst RFEED rppd [dict create w [umstr $rw(RFEED)] l [umstr $rl(RFEED)] b 0] \
        [expr {$xfc + $rw(RFEED) / 2.0}] [expr {$yfm + $rl(RFEED) + 0.28}] R180 \
        [dict get [rppd_model $rw(RFEED) $rl(RFEED)] bbox]
    set fcols [columns [expr {$rw(RFEED) - 0.1}]]
    set ft1 [columns [expr {$rw(RFEED) - 0.5}] 0.42 0.42 0.1]
    set ft2 [columns [expr {$rw(RFEED) - 0.5}] 0.9 1.06 0.5]
    foreach end {M P} {
        dc "RFEED $end contacts" [net RFEED $end] Cont [bar_contacts [expr {$rw(RFEED) - 0.14}]] RFEED.$end
        dc "RFEED $end head" [net RFEED $end] Metal1 [format %.2f [expr {$rw(RFEED) - 0.04}]] RFEED.$end
    }
    dstack "RFEED vf end" $vf RFEED.M $xfc $yfm Metal1 TopMetal1 $fcols 1 $ft1 1
    rect TopMetal1 [expr {$xfc - $rw(RFEED) / 2.0}] [expr {$ycdtop - 4.0}] [expr {$xfc + $rw(RFEED) / 2.0}] $yfm
    dc "RFEED drop to CDEC" $vf TopMetal1 $rw(RFEED) RFEED.M
    dstack "RFEED VCC end" $vcc RFEED.P $xfc $yfp Metal1 TopMetal2 $fcols 1 $ft1 1 $ft2 1

    # right edge, with a VSS strap down to the bottom strip
    set xright [expr {max($rowright + $edge + 10.0, $xrd + $rw(RDAMP) + 18.0, $xlo + $DO / 2.0 + $mgap + $edge,
        $xfe + $rw(RFEED) + 0.4 + $edge)}]
    set xvv [expr {$xright - $edge - 10.0}]
    rect TopMetal2 $xvv 0 [expr {$xvv + 10.0}] $yrail1

    # RFOUT's pins just past C1: a signal pad S on C1's bottom plate between two
    # ground pads, G1 over C1 and G2 beyond S, both dropped onto the VSS rail
    # below. The pads are short, so 2 um from the rail is enough (TM2.bR asks 5 um
    # of runs over 50 um only).
    set yo0 [expr {$yc2l - 2.5}]
    set yo1 [expr {$yc2l + 7.5}]
    set xos0 [expr {$xc1m - 1.2}]
    set xos1 [expr {$xc1m + 8.8}]
    set xog1l $xn1
    set xog1r [expr {$xos0 - 2.5}]
    set xog2l [expr {$xos1 + 2.5}]
    set xog2r [expr {$xog2l + 10.0}]
    if {$xog1r - $xog1l < 4.0} {
        error [format "layout: RFOUT's ground pad over C1 is only %.2f um wide" [expr {$xog1r - $xog1l}]]
    }
    rect TopMetal2 $xos0 $yo0 $xos1 $yo1
    rect TopMetal2 $xog1l [expr {$yrail1 - 1.0}] $xog1r $yo1
    rect TopMetal2 $xog2l [expr {$yrail1 - 1.0}] $xog2r $yo1
    set xosc [expr {($xos0 + $xos1) / 2.0}]
    set yoc [expr {($yo0 + $yo1) / 2.0}]
    rf_wire "C1 to RFOUT" [net C1 c1] TopMetal2 [expr {$xosc - $xc1m}] 10.0
    text [net C1 c1] TopMetal2 $xosc $yoc
    ground_pin RFOUT $vss [expr {($xog1l + $xog1r) / 2.0}] $yoc
    ground_pin RFOUT $vss [expr {($xog2l + $xog2r) / 2.0}] $yoc

    # ROUT stands between CDEC's ground plate below and C1's jumper above: its
    # VSS end on the plate, its RFOUT end on the jumper, both on Metal5
    set xroc [expr {$xc1m - 0.5}]
    set yrout [expr {$yrailc + 5.0 - 1.2 + 0.28}]
    set yrtop [expr {$yrout + $rl(ROUT) + 0.28}]
    if {$yrtop + 0.5 > $yc2l - 1.5} {
        error "layout: ROUT does not fit between CDEC's ground plate and C1's jumper"
    }
    inst ROUT rppd [dict create w [umstr $rw(ROUT)] l [umstr $rl(ROUT)] b 0] \
        [expr {$xroc - $rw(ROUT) / 2.0}] $yrout R0 [dict get [rppd_model $rw(ROUT) $rl(ROUT)] bbox]
    stack $xroc [expr {$yrout - 0.28}] Metal1 Metal5 1 1
    rect Metal1 [expr {$xroc - 0.3}] $yrtop [expr {$xroc + 0.3}] $yc2l
    stack $xroc $yc2l Metal1 Metal5 1 1
    ground_return "ROUT to RFOUT ground" RFOUT $xroc [expr {$yrout - 0.28}] 6.0

    # VCC: rail on top, strap down to RFEED, and a second strap between the
    # spirals with a bar to the bias feed
    set yvtop [expr {$ytop + 10.0}]
    rect TopMetal2 0 $ytop $xright $yvtop
    text $vcc TopMetal2 [expr {$xright / 2.0}] [expr {$ytop + 5.0}]
    rect TopMetal2 [expr {$xfc - 5.0}] $yfp [expr {$xfc + 5.0}] $ytop
    dc "VCC strap to RFEED" $vcc TopMetal2 10.0 RFEED.P
    set biasvcc {R1.P MP1.S MP2.S MF.D}
    dc "VCC rail" $vcc TopMetal2 10.0 [concat RFEED.P $biasvcc]
    # The bar to the bias feed keeps 5 um from the c2 wire below it, which is
    # wider than 2.5 um and may run beside it for more than 50 um (TM2.bR)
    set ybar0 [expr {max($yvcc - 2.5, $yc2l + $wo / 2.0 + 5.0)}]
    if {$yvcc + 2.5 - $ybar0 < 3.0} {
        error [format "layout: the VCC bar under LG is only %.2f um tall beside the c2 wire" [expr {$yvcc + 2.5 - $ybar0}]]
    }
    rect TopMetal2 $xvs $ybar0 [expr {$xvs + 10.0}] $ytop
    set xv0 [expr {min($xvs, $xfeed - 2.5)}]
    set xv1 [expr {max($xvs + 10.0, $xfeed + 2.5)}]
    rect TopMetal2 $xv0 $ybar0 $xv1 [expr {$yvcc + 2.5}]
    dc "bias VCC bar" $vcc TopMetal2 [format %.2f [expr {$yvcc + 2.5 - $ybar0}]] $biasvcc
    dstack "bias VCC feed top" $vcc $biasvcc $xfeed $yvcc TopMetal1 TopMetal2 1 1 1 1 1 1
    dc "bias VCC strap" $vcc TopMetal2 10.0 $biasvcc
    set yfeed [expr {$rowy0 + 0.5}]
    lassign [grid_for [cuts_for Via2 $rail_current] 3] fcols frows
    set boxes [dstack "bias VCC feed" $vcc $biasvcc $xfeed $yfeed Metal2 TopMetal1 $fcols $frows \
        [cuts_for TopVia1 $rail_current] 1]
    set half [expr {max(1.0, [lindex [dict get $boxes TopMetal1] 0])}]
    rect TopMetal1 [expr {$xfeed - $half}] [expr {$yfeed - [lindex [dict get $boxes TopMetal1] 1]}] [expr {$xfeed + $half}] $yvcc
    dc "bias VCC drop" $vcc TopMetal1 [format %.2f [expr {2 * $half}]] $biasvcc
    lappend allrisers [riser $vcc $xfeed $yfeed {}]

    # vf: TopMetal1 bridge under the c2 wire from R2's top on to CDEC's top
    # plate. The label lets the RF wire check find vf in the extracted netlist.
    rect TopMetal1 [expr {$xr2j - 1.5}] $ybr [expr {$xcd + 4.0}] [expr {$ybr + 4.0}]
    text $vf TopMetal1 [expr {$xr2j + 3.0}] [expr {$ybr + 2.0}]

    # VSS rail under the HBT row, from LE's emitter wire to the right edge. It
    # steps down to ynotch under the c2 wire, 5 um below it (TM2.bR), and rises
    # only under the HBT ties.
    # Right of LE it is the top of a ground plane that fills the bottom of the
    # block under the bias row, CBYP and CDEC down to the substrate tie strip.
    # The plane is a mesh: no piece of TopMetal2 may be wider than 30 um both
    # ways without slits (Slt.c), and wide bars side by side over 50 um keep
    # 5 um apart (TM2.bR).
    rect TopMetal2 $xrail $yrail0 $xn0 $yrail1
    rect TopMetal2 $xn0 $yrail0 $xn1 $ynotch
    rect TopMetal2 $xn1 $yrail0 $xright $yrail1
    rect TopMetal2 [expr {max($xrail, $tx0 - 1.5)}] $yrail1 $fx1 [expr {$yq - 4.5}]
    rect TopMetal2 $vr0 [expr {$yrail1 - $rail}] $xright $yrail0
    set gap 5.0
    set span [expr {$yrail1 - $rail - $gap - ($rail + $gap)}]
    set count [expr {int(ceil(($span + $gap) / (24.0 + $gap)))}]
    set height [expr {($span - ($count - 1) * $gap) / $count}]
    for {set k 0} {$k < $count} {incr k} {
        set y0 [expr {$rail + $gap + $k * ($height + $gap)}]
        rect TopMetal2 $vr0 $y0 $xright [expr {$y0 + $height}]
    }
    set joins [expr {int(ceil(($xvv - $vr0) / 60.0))}]
    for {set k 1} {$k < $joins} {incr k} {
        set x0 [expr {$vr0 + $k * ($xvv - $vr0) / double($joins)}]
        rect TopMetal2 $x0 0 [expr {$x0 + 10.0}] [rail_top $x0 [expr {$x0 + 10.0}] $notch]
    }

    # substrate tie strip at the bottom
    rect TopMetal2 0 0 $xright $rail
    set tap [ptap_strip VSSTAP 1.0 1.0 [expr {$xright - 2.0}]]
    set xd [expr {$vr0 + 12.0}]
    for {set tx 4.0} {$tx < $xright - 3.0} {set tx [expr {$tx + 10.0}]} {
        if {abs($tx - $xd) > 1.5} {
            stack $tx 1.5 Metal1 TopMetal2 2 1
        }
    }

    # channel: one Metal3 track per net, Metal2 risers down from the row, each
    # riser and its stack drawn for the current of its terminals; the feed's
    # riser has none and takes the rail current
    set used [dict create]
    set riserwidth {}
    foreach r $allrisers {
        lassign $r node rx ry terminals
        if {![dict exists $trackof $node]} {
            error "layout: no channel track for $node"
        }
        set ty [dict get $trackof $node]
        if {[llength $terminals]} {
            set current [riser_current $terminals]
            set name "[join $terminals {, }] riser"
        } else {
            set current $rail_current
            set name "$node feed riser"
        }
        set width [width_for Metal2 $current 0.3]
        set needed [cuts_for Via2 $current]
        set cols [expr {min($needed, [columns $width])}]
        set rows [expr {int(ceil(double($needed) / $cols))}]
        if {0.41 * $rows - 0.21 > [dict get $trackwidth $node]} {
            error "layout: the $node track is too narrow for the stack of $name"
        }
        rect Metal2 [expr {$rx - $width / 2.0}] [expr {$ty - 0.205 * $rows}] [expr {$rx + $width / 2.0}] $ry
        dc $name $node Metal2 $width [expr {[llength $terminals] ? $terminals : [dict get $terminalsof $node]}]
        dstack "$name track" $node [expr {[llength $terminals] ? $terminals : [dict get $terminalsof $node]}] \
            $rx $ty Metal2 Metal3 $cols $rows
        dict lappend used $node [list $rx $terminals]
        lappend riserwidth [list $rx $width]
    }
    set riserwidth [lsort -real -index 0 $riserwidth]
    foreach a [lrange $riserwidth 0 end-1] b [lrange $riserwidth 1 end] {
        lassign $a xa wa
        lassign $b xb wb
        if {$xb - $xa < ($wa + $wb) / 2.0 + 0.3} {
            error "layout: bias risers at $xa and $xb um are too close"
        }
    }

    # VSS track down to the bottom rail, vb track down and along the rail to RB1
    set tvss [dict get $trackof $vss]
    lassign [grid_for [cuts_for Via3 $rail_current] 4] vcols vrows
    set boxes [dstack "VSS track to rail" $vss [dict get $terminalsof $vss] $xd $tvss Metal3 TopMetal2 \
        $vcols $vrows [cuts_for TopVia1 $rail_current] 1]
    lassign [dict get $boxes TopMetal2] hx hy
    # up into the ground plane's lowest bar, which starts 5 um above the strip
    rect TopMetal2 [expr {$vr0 + 9.0}] 0 [expr {$xd + $hx}] [expr {max($tvss + $hy, $rail + 5.0)}]
    dict lappend used $vss [list $xd {}]
    set tvb [dict get $trackof [net RB1 P]]
    set xd2 [expr {$xd + 2.0}]
    stack $xd2 $tvb Metal2 Metal3 1 1
    rect Metal2 [expr {$xd2 - 0.15}] $yvb [expr {$xd2 + 0.15}] $tvb
    stack $xd2 $yvb Metal2 Metal3 1 1
    rect Metal3 [expr {$xrbc - 0.2}] [expr {$yvb - 0.2}] [expr {$xd2 + 0.2}] [expr {$yvb + 0.2}]
    dc "RB1 feed" [net RB1 P] Metal3 0.4 RB1.P
    dc "RB1 feed riser" [net RB1 P] Metal2 0.3 RB1.P
    dc_stack "RB1 feed stack" [net RB1 P] RB1.P Metal2 Metal3 1 1
    dc_stack "RB1 stack" [net RB1 P] RB1.P Metal1 Metal2 1 1
    dict lappend used [net RB1 P] [list $xd2 RB1.P]

    # Each track segment carries the terminals on its side away from the feed
    dict for {node points} $used {
        set ty [dict get $trackof $node]
        set width [dict get $trackwidth $node]
        set points [lsort -real -index 0 $points]
        set xlist [lmap point $points {lindex $point 0}]
        set x1 [expr {[tcl::mathfunc::min {*}$xlist] - 0.8}]
        set x2 [expr {[tcl::mathfunc::max {*}$xlist] + 0.8}]
        rect Metal3 $x1 [expr {$ty - $width / 2.0}] $x2 [expr {$ty + $width / 2.0}]
        for {set k 0} {$k < [llength $points] - 1} {incr k} {
            set left [lrange $points 0 $k]
            set right [lrange $points [expr {$k + 1}] end]
            set fed [lmap point $left {expr {[llength [lindex $point 1]] ? [continue] : 1}}]
            set side [expr {[llength $fed] ? $right : $left}]
            set terminals [concat {*}[lmap point $side {lindex $point 1}]]
            if {[llength $fed] && [llength [lmap point $right {expr {[llength [lindex $point 1]] ? [continue] : 1}}]]} {
                error "layout: the $node track is fed from two places"
            }
            if {[llength $terminals]} {
                dc "$node track [expr {$k + 1}]" $node Metal3 $width $terminals
            }
        }
        if {$node in [topology::probed_nets] && ![labelled $node]} {
            text $node Metal3 [expr {($x1 + $x2) / 2.0}] $ty
        }
    }

    # every port and probed net must carry a label
    foreach node [concat [topology::ports] [topology::probed_nets]] {
        if {![labelled $node]} {
            error "layout: template draws no label for $node"
        }
    }

    set extent [list 0 0 $xright $yvtop]
    return
}

# Python text of the script

proc layout::pyvalue {key value} {
    if {$key in {Nx nr_r vn_columns vn_rows vt1_columns vt1_rows vt2_columns vt2_rows}} {
        return [expr {int($value)}]
    }
    return "\"$value\""
}

proc layout::pydict {params} {
    set items {}
    dict for {key value} $params {
        lappend items "\"$key\": [pyvalue $key $value]"
    }
    return "\{[join $items {, }]\}"
}

proc layout::pybox {box} {
    return "([join [lmap v $box {num $v}] {, }])"
}

proc layout::script {sizing} {
    variable cell
    variable libdir
    variable insts
    variable stacks
    variable rects
    variable texts
    variable checks
    plan $sizing

    set lines [list \
        "# generated by `lambdamatch layout` from the sizing of $cell; edits are overwritten" \
        "# Run: klayout -zz -rd out=FILE.gds -r THIS_FILE with KLAYOUT_PATH set to the kit's klayout folder" \
        "# (or set LAMBDAMATCH_GDS instead of -rd out)." \
        "import os" \
        "" \
        "import pya" \
        "" \
        "CELL = \"$cell\"" \
        ""]
    lappend lines "INSTS = \["
    foreach item $insts {
        lassign $item name pcell params x y orient box
        lappend lines "    (\"$name\", \"$pcell\", [pydict $params], [num $x], [num $y], \"$orient\", [pybox $box]),"
    }
    lappend lines "\]" "" "STACKS = \["
    foreach item $stacks {
        lassign $item x y params box
        set params [dict map {key value} $params {set value}]
        lappend lines "    ([num $x], [num $y], [pydict $params], [pybox $box]),"
    }
    lappend lines "\]" "" "RECTS = \["
    foreach item $rects {
        lassign $item layer x1 y1 x2 y2
        if {[snap $x2] - [snap $x1] < 0.004 || [snap $y2] - [snap $y1] < 0.004} {
            continue
        }
        lappend lines "    (\"$layer\", [num $x1], [num $y1], [num $x2], [num $y2]),"
    }
    lappend lines "\]" "" "TEXTS = \["
    foreach item $texts {
        lassign $item string layer x y
        lappend lines "    (\"$string\", \"$layer\", [num $x], [num $y]),"
    }
    lappend lines "\]" "" "CHECKS = \["
    foreach item $checks {
        lassign $item name layer side x1 y1 x2 y2
        lappend lines "    (\"$name\", \"$layer\", \"$side\", [num $x1], [num $y1], [num $x2], [num $y2]),"
    }
    lappend lines "\]"
    set handle [open [file join $libdir layout_template body.py]]
    set body [read $handle]
    close $handle
    return "[join $lines \n]\n$body"
}

proc layout::write {dir sizing} {
    variable cell
    set text [script $sizing]
    set folder [file join $dir layout]
    file mkdir $folder
    set path [file join $folder $cell.py]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Run the script in KLayout with the kit's PCells
proc layout::run {script gds} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "layout: PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    if {![file isdirectory $kit]} {
        error "layout: no KLayout folder of ihp-sg13g2 at $kit"
    }
    if {[auto_execok klayout] eq ""} {
        error "layout: klayout is not on PATH"
    }
    file mkdir [file dirname [file normalize $gds]]
    set saved [array get ::env KLAYOUT_PATH]
    set saved_tmp [array get ::env TMPDIR]
    set ::env(KLAYOUT_PATH) $kit

    # The kit's PCell library writes fixed file names under TMPDIR, so this run gets its own
    set ::env(TMPDIR) [file join [file dirname [file normalize $gds]] tmp-[pid]]
    file mkdir $::env(TMPDIR)
    try {
        set log [exec klayout -zz -rd out=[file normalize $gds] -r [file normalize $script] 2>@1]
    } trap CHILDSTATUS {message} {
        error "layout: klayout failed on $script:\n$message"
    } finally {
        file delete -force $::env(TMPDIR)
        if {[llength $saved]} {
            set ::env(KLAYOUT_PATH) [lindex $saved 1]
        } else {
            unset ::env(KLAYOUT_PATH)
        }
        if {[llength $saved_tmp]} {
            set ::env(TMPDIR) [lindex $saved_tmp 1]
        } else {
            unset ::env(TMPDIR)
        }
    }
    if {![file exists $gds]} {
        error "layout: klayout wrote no $gds:\n$log"
    }
    return $log
}

# RF wires of the template: {path net layer length_um width_um}, the jumpers
# from the bottom plates of CBYP and CDEC onto the VSS rail included; the ground
# bars are in layout::ground
proc layout::rf_wires {sizing} {
    variable wires
    plan $sizing
    return $wires
}

# Ground pins and returns of the layout template: {pins returns}, each pin
# {port net x y} and each return {name port x y width}, in um
proc layout::ground {sizing} {
    variable ground_pins
    variable ground_returns
    plan $sizing
    return [list $ground_pins $ground_returns]
}

proc layout::help {} {
    return [join {
        "usage: lambdamatch layout DIR ?-run? ?-gds FILE?"
        ""
        "  DIR         design folder holding sizing.tcl; the script goes to DIR/layout"
        "  -run        run the script in KLayout and write the GDS"
        "  -gds FILE   GDS to write, only with -run: build/gds/CELL.gds for designs/CELL in the"
        "              tool's folder, else DIR/build/CELL.gds, CELL being DIR's name"
    } \n]
}

# Only the tool's own design folder of a cell draws into build/gds, so that a
# re-sized copy never lands on the flagship's GDS
proc layout::default_gds {dir cell} {
    variable libdir
    set root [file dirname $libdir]
    if {[file normalize $dir] eq [file normalize [file join $root designs $cell]]} {
        return [file join $root build gds $cell.gds]
    }
    return [file join $dir build $cell.gds]
}

proc layout::main {argv} {
    variable cell
    if {"-help" in $argv} {
        cli::help [help]
    }
    set dir [lindex $argv 0]
    if {$dir eq "" || [string match -* $dir]} {
        error "layout: give the design folder first (lambdamatch layout DIR)"
    }
    set cell [cli::cell_name $dir]
    set options [cli::options layout [lrange $argv 1 end] [list gds ""] {run}]
    if {[dict get $options gds] ne "" && ![dict get $options run]} {
        error "layout: -gds names the GDS that -run writes, and -run is not given"
    }
    if {[dict get $options gds] eq ""} {
        dict set options gds [default_gds $dir $cell]
    }
    if {![file exists [file join $dir sizing.tcl]]} {
        error "layout: $dir holds no sizing.tcl (run lambdamatch emit -dir $dir first)"
    }
    set sizing [size::read [file join $dir sizing.tcl]]
    set script [write $dir $sizing]
    puts "wrote $script"
    if {[dict get $options run]} {
        set started [clock milliseconds]
        set log [run $script [dict get $options gds]]
        puts [string trim $log]
        puts [format "layout: GDS written in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
}
