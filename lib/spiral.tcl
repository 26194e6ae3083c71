# inductor2 spiral model

namespace eval spiral {
    variable mu0 1.25663706212e-6
    variable eps0 8.8541878128e-12
    variable pi 3.14159265358979

    # Modified Wheeler, octagonal coefficients (Mohan et al. 1999)
    variable k1 2.25
    variable k2 3.55

    # TopMetal2 from the kit's typical interconnect technology file
    variable sheet 0.011
    variable thick 3.0e-6

    # Dielectric and substrate estimates
    variable oxide 11.23e-6
    variable oxide_er 4.1
    variable underpass 2.8e-6
    variable silicon_er 11.9
    variable silicon_sigma 2.0
    variable silicon_depth 100e-6

    variable rf_frequency 9.5e9

    # DRC-clean inductor2 geometries in um (w s d nr_r), drawn by the SG13_dev
    # PCell and passed by the kit's KLayout deck: test spiral-5.3 checks all of
    # them on one sheet in each make check, and tests/cases/spiral_drc.tcl
    # checks each alone (106 clean in 9 min on 3 jobs, 24 Dec 2026)
    variable clean_um {
        {2 2.1 15.48 1} {2 2.1 15.98 1} {2 2.1 16.48 1} {2 2.1 16.98 1}
        {2 2.1 17.48 1} {2 2.1 18.48 1}
        {3 2.1 20 1} {3 2.1 21 1} {3 2.1 22 1} {3 2.1 23 1} {3 2.1 24 1}
        {3 2.1 25 1} {3 2.1 26 1} {3 2.1 27 1} {3 2.1 28 1}
        {5 2.1 30 1} {5 2.1 31 1} {5 2.1 32 1} {5 2.1 33 1} {5 2.1 34 1}
        {5 2.1 35 1} {5 2.1 37 1} {5 2.1 39 1} {5 2.1 41 1}
        {8 2.1 44 1} {8 2.1 46 1} {8 2.1 48 1} {8 2.1 50 1} {8 2.1 52 1}
        {8 2.1 54 1} {8 2.1 56 1} {8 2.1 58 1}
        {10 2.1 60 1} {10 2.1 63 1} {10 2.1 66 1} {10 2.1 69 1} {10 2.1 72 1}
        {10 2.1 75 1} {10 2.1 78 1} {10 2.1 81 1} {10 2.1 85 1} {10 2.1 89 1}
        {10 2.1 93 1} {10 2.1 97 1} {10 2.1 101 1} {10 2.1 105 1} {10 2.1 110 1}
        {10 2.1 115 1} {10 2.1 120 1} {10 2.1 125 1} {10 2.1 131 1}
        {10 2.1 137 1} {10 2.1 143 1} {10 2.1 149 1} {10 2.1 156 1}
        {10 2.1 163 1} {10 2.1 170 1} {10 2.1 178 1} {10 2.1 186 1}
        {10 2.1 194 1}
        {5 2.1 61 2} {5 2.1 64 2} {5 2.1 67 2} {5 2.1 70 2}
        {8 2.1 76 2} {8 2.1 79 2} {8 2.1 82 2} {8 2.1 86 2} {8 2.1 90 2}
        {8 2.1 94 2} {8 2.1 98 2} {8 2.1 102 2} {8 2.1 106 2} {8 2.1 111 2}
        {8 2.1 116 2} {8 2.1 121 2} {8 2.1 126 2} {8 2.1 131 2} {8 2.1 137 2}
        {8 2.1 143 2} {8 2.1 149 2} {8 2.1 156 2} {8 2.1 163 2}
        {5 2.1 85 3} {5 2.1 89 3} {5 2.1 93 3} {5 2.1 97 3} {5 2.1 101 3}
        {5 2.1 105 3} {5 2.1 110 3} {5 2.1 115 3}
        {8 2.1 125 3} {8 2.1 130 3} {8 2.1 136 3} {8 2.1 142 3} {8 2.1 148 3}
        {8 2.1 154 3} {8 2.1 160 3}
        {6 2.1 101 4} {6 2.1 106 4} {6 2.1 111 4} {6 2.1 116 4}
        {8 2.1 125 4} {8 2.1 130 4} {8 2.1 135 4} {8 2.1 140 4}
    }
}

# Check one size or turn count and return it as a double
proc spiral::length_arg {name value {limit 1e-3}} {
    if {![string is double -strict $value]} {
        error "spiral: $name must be a number in m, got '$value'"
    }
    if {$value <= 0 || $value > $limit} {
        error "spiral: $name must be over 0 and at most [expr {$limit * 1e3}] mm, got '$value' m"
    }
    return [expr {double($value)}]
}

proc spiral::turns_arg {value} {
    if {![string is integer -strict $value] || $value < 1 || $value > 20} {
        error "spiral: nr_r must be a whole number of turns from 1 to 20, got '$value'"
    }
    return $value
}

proc spiral::frequency_arg {value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "spiral: frequency must be a positive number in Hz, got '$value'"
    }
    return [expr {double($value)}]
}

proc spiral::geometry_args {w s d nr} {
    return [list [length_arg w $w] [length_arg s $s] [length_arg d $d] [turns_arg $nr]]
}

# Outer diameter across flats, d being the inner one
proc spiral::outer {w s d nr} {
    return [expr {$d + 2 * $nr * $w + 2 * ($nr - 1) * $s}]
}

proc spiral::inductance {w s d nr} {
    variable mu0
    variable k1
    variable k2
    lassign [geometry_args $w $s $d $nr] w s d nr
    set dout [outer $w $s $d $nr]
    set davg [expr {($d + $dout) / 2.0}]
    set fill [expr {($dout - $d) / ($dout + $d)}]
    return [expr {$k1 * $mu0 * $nr * $nr * $davg / (1 + $k2 * $fill)}]
}

# Centreline length of the turns, leads excluded
proc spiral::winding_length {w s d nr} {
    variable pi
    lassign [geometry_args $w $s $d $nr] w s d nr
    set side [expr {8 * tan($pi / 8)}]
    return [expr {$side * ($nr * ($d + $w) + $nr * ($nr - 1) * ($w + $s))}]
}

proc spiral::skin_depth {f} {
    variable mu0
    variable pi
    variable sheet
    variable thick
    set f [frequency_arg $f]
    return [expr {sqrt($sheet * $thick / ($pi * $f * $mu0))}]
}

# Series resistance at f, current in a skin layer on the top and bottom faces
proc spiral::series_r {w s d nr {f ""}} {
    variable sheet
    variable thick
    variable rf_frequency
    if {$f eq ""} {
        set f $rf_frequency
    }
    lassign [geometry_args $w $s $d $nr] w s d nr
    set dc [expr {$sheet * [winding_length $w $s $d $nr] / $w}]
    set depth [skin_depth $f]
    set carrying [expr {2 * $depth * (1 - exp(-$thick / (2 * $depth)))}]
    return [expr {$dc * $thick / $carrying}]
}

# Element values of the pi model, as the SPICE subcircuit computes them
proc spiral::elements {w s d nr {f ""}} {
    variable eps0
    variable oxide
    variable oxide_er
    variable underpass
    variable silicon_er
    variable silicon_sigma
    variable silicon_depth
    lassign [geometry_args $w $s $d $nr] w s d nr
    set area [expr {[winding_length $w $s $d $nr] * $w}]
    set values [dict create \
        l [inductance $w $s $d $nr] \
        r [series_r $w $s $d $nr $f] \
        cox [expr {0.5 * $area * $oxide_er * $eps0 / $oxide}] \
        csub [expr {0.5 * $area * $silicon_er * $eps0 / $silicon_depth}] \
        rsub [expr {2 * $silicon_depth / ($silicon_sigma * $area)}] \
        cs [expr {$nr > 1 ? $nr * $w * $w * $oxide_er * $eps0 / $underpass : 0.0}]]
    return $values
}

# Q at f from Y11 with the far port and the substrate grounded
proc spiral::q_at {f w s d nr} {
    variable pi
    set f [frequency_arg $f]
    set values [elements $w $s $d $nr $f]
    dict with values {}
    set omega [expr {2 * $pi * $f}]

    # series branch admittance 1/(r + j omega l)
    set magnitude [expr {$r * $r + $omega * $omega * $l * $l}]
    set yre [expr {$r / $magnitude}]
    set yim [expr {-$omega * $l / $magnitude}]

    # shunt branch: cox in series with (rsub parallel csub)
    set gsub [expr {1.0 / $rsub}]
    set bsub [expr {$omega * $csub}]
    set zre [expr {$gsub / ($gsub * $gsub + $bsub * $bsub)}]
    set zim [expr {-$bsub / ($gsub * $gsub + $bsub * $bsub) - 1.0 / ($omega * $cox)}]
    set magnitude [expr {$zre * $zre + $zim * $zim}]
    set yre [expr {$yre + $zre / $magnitude}]
    set yim [expr {$yim - $zim / $magnitude + $omega * $cs}]
    return [expr {-$yim / $yre}]
}

# Smallest d the PCell draws for w, s and nr_r, in m
proc spiral::min_d {w s nr} {
    lassign [geometry_args $w $s 1e-6 $nr] w s - nr
    set w [expr {$w * 1e6}]
    set s [expr {$s * 1e6}]
    set root2 [expr {sqrt(2.0)}]
    if {$nr == 1} {
        set d [expr {[grid_fix [expr {($s + 2 * $w) * (1 + $root2) / 2 + 0.02}]] * 2}]
    } elseif {$nr == 2} {
        set d [grid_fix [expr {([grid_fix [expr {$w / $root2 + $s / 2}]] + [grid_fix [expr {$s * 0.4143}]] + 0.02 + $w) * 2 * (1 + $root2) + 0.01}]]
    } else {
        set d [grid_fix [expr {(([grid_fix [expr {$w / $root2 + $s / 2}]] + [grid_fix [expr {$s * 0.4143}]]) * 2 + 2 * $s + 4 * $w) * (1 + $root2)}]]
    }
    return [expr {max($d, 15.48) * 1e-6}]
}

# Floor to the kit's 5 nm grid as the PCell code does
proc spiral::grid_fix {value} {
    return [expr {floor($value * 200 + 0.001) / 200.0}]
}

proc spiral::geometries {} {
    variable clean_um
    set list {}
    foreach entry $clean_um {
        # read "2.1e-6" as a literal so the sizes print without rounding noise
        lassign $entry w s d nr
        set w [expr {double("${w}e-6")}]
        set s [expr {double("${s}e-6")}]
        set d [expr {double("${d}e-6")}]
        lappend list [dict create w $w s $s d $d nr_r $nr L [inductance $w $s $d $nr]]
    }
    return [lsort -real -command [list apply {{a b} {
        expr {[dict get $a L] < [dict get $b L] ? -1 : [dict get $a L] > [dict get $b L] ? 1 : 0}
    }}] $list]
}

proc spiral::henry {value} {
    if {abs($value) < 1e-9} {
        return [format "%.1f pH" [expr {$value * 1e12}]]
    }
    return [format "%.3f nH" [expr {$value * 1e9}]]
}

proc spiral::describe {geometry} {
    dict with geometry {}
    return [format "%s at w %g um, s %g um, d %g um, nr_r %d" \
                [henry $L] [expr {$w * 1e6}] [expr {$s * 1e6}] [expr {$d * 1e6}] $nr_r]
}

# Return the smallest and the largest clean L in H
proc spiral::range {} {
    set list [geometries]
    if {[llength $list] == 0} {
        error "spiral: the clean geometry list is empty"
    }
    return [list [dict get [lindex $list 0] L] [dict get [lindex $list end] L]]
}

# The clean list, once the wanted inductance is a number within its top
proc spiral::within_list {wanted} {
    if {![string is double -strict $wanted] || $wanted <= 0} {
        error "spiral: wanted inductance must be a positive number in H, got '$wanted'"
    }
    set list [geometries]
    if {[llength $list] == 0} {
        error "spiral: the clean geometry list is empty"
    }
    set largest [lindex $list end]
    if {$wanted > [dict get $largest L]} {
        error "spiral: [henry $wanted] is above the largest DRC-clean inductor2 ([describe $largest])"
    }
    return $list
}

# The largest clean geometry at or under the wanted inductance, or the smallest
# when every one is over it
proc spiral::pick_under {wanted} {
    set list [within_list $wanted]
    set best {}
    foreach geometry $list {
        if {[dict get $geometry L] <= $wanted && ($best eq {} || [dict get $geometry L] > [dict get $best L])} {
            set best $geometry
        }
    }
    if {$best eq {}} {
        error "spiral: [henry $wanted] is under the smallest inductor2 ([describe [lindex $list 0]])"
    }
    return $best
}

# Clean geometry nearest to a wanted inductance in H
proc spiral::pick {wanted} {
    set list [within_list $wanted]
    set smallest [lindex $list 0]
    if {$wanted < [dict get $smallest L]} {
        error "spiral: [henry $wanted] is under the smallest inductor2 ([describe $smallest])"
    }
    set best $smallest
    foreach geometry $list {
        if {abs([dict get $geometry L] - $wanted) < abs([dict get $best L] - $wanted)} {
            set best $geometry
        }
    }
    return $best
}
