# HBT tables from the kit's models: lambdamatch sweep

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Devices that the sweep knows: the emitter of one Nx and the Nx range of the model
    variable devices {
        npn13G2 {we 0.07 le 0.9 nxmin 1 nxmax 10}
    }

    # The kit whose models are swept
    variable kits {ihp-sg13g2}

    # Corners as the specification pairs them: HBT section and temperature
    variable corners {
        typ  {hbt typ temp 27}
        fast {hbt bcs temp -40}
        slow {hbt wcs temp 125}
    }

    # Collector current density in mA/um2, log-spaced from the low end of the
    # useful range to past the peak of fT (about 48 mA/um2 at typ)
    variable jc_low 0.1
    variable jc_high 80.0
    variable jc_points 21

    # h21 is read over this range, five points a decade, for fT and gm
    variable h21_start 1e7
    variable h21_stop 2e11

    # Columns of a table, with their units in the names
    variable columns {corner nx f_GHz jc_mA_per_um2 ic_mA vbe_V beta gm_mS cpi_fF cmu_fF ft_GHz
        nfmin_dB rn_ohm gopt_mS bopt_mS}
}

interp alias {} sweep::say {} cli::say sweep
interp alias {} sweep::fail {} cli::fail sweep

proc sweep::help {} {
    variable corners
    return [join [list \
        "usage: lambdamatch sweep DEVICE ?-nx A:B? ?-vce V? ?-corners LIST? ?-f LIST? ?-j N? ?-out DIR? ?-kit KIT?" \
        "" \
        "  DEVICE       npn13G2, the kit's HBT" \
        "  -nx A:B      emitter counts from A to B, or one count (1:8; the model takes 1 to 10)" \
        "  -vce V       collector-emitter voltage (1.0)" \
        "  -corners     any of [join [dict keys $corners] {, }] ({typ fast slow}): typ is hbt_typ at 27 C," \
        "               fast hbt_bcs at -40 C, slow hbt_wcs at 125 C" \
        "  -f LIST      frequencies with a unit suffix, written as a column ({5.8G 9.5G})" \
        "  -j N         ngspice jobs at once, one thread each (the number of cores)" \
        "  -out DIR     folder of the tables and plots (build/sweep in the tool's folder)" \
        "  -kit KIT     the kit whose models are swept (ihp-sg13g2)" \
        "" \
        "Writes DIR/DEVICE_CORNER.csv and DIR/DEVICE_CORNER.svg for each corner. Each job is one" \
        "Nx at one corner, with its own run folder under DIR/runs."] \n]
}

# Emitter counts from "A:B" or "N"
proc sweep::nx_range {text device} {
    variable devices
    set info [dict get $devices $device]
    if {[regexp {^\s*([0-9]+)\s*:\s*([0-9]+)\s*$} $text -> low high]} {
    } elseif {[regexp {^\s*([0-9]+)\s*$} $text -> low]} {
        set high $low
    } else {
        fail "-nx '$text' is not a count or a range A:B of whole numbers"
    }
    scan $low %d low
    scan $high %d high
    if {$low > $high} {
        fail "-nx '$text' runs backwards"
    }
    if {$low < [dict get $info nxmin] || $high > [dict get $info nxmax]} {
        fail "-nx '$text' is outside $device's range of [dict get $info nxmin] to [dict get $info nxmax]"
    }
    set result {}
    for {set nx $low} {$nx <= $high} {incr nx} {
        lappend result $nx
    }
    return $result
}

# Frequencies: each a number with a unit suffix (9.5G, 5800meg, 900k)
proc sweep::frequencies {text} {
    if {[catch {llength $text} count] || $count == 0} {
        fail "-f '$text' is no list of frequencies"
    }
    set result {}
    foreach item $text {
        if {![regexp -nocase {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?(k|meg|g|t)(hz)?$} $item -> suffix]} {
            fail "frequency '$item' has no valid suffix (write it as 9.5G, 5800meg or 900k)"
        }
        set value [units::parse [regsub -nocase {hz$} $item ""] frequency]
        if {$value <= 0} {
            fail "frequency '$item' is not positive"
        }
        if {$value in $result} {
            fail "frequency '$item' is given twice"
        }
        lappend result $value
    }
    return $result
}

proc sweep::corner_list {text} {
    variable corners
    if {[catch {llength $text} count] || $count == 0} {
        fail "-corners '$text' is no list of corners"
    }
    set result {}
    foreach name $text {
        if {![dict exists $corners $name]} {
            fail "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
        }
        if {$name ni $result} {
            lappend result $name
        }
    }
    return $result
}

# Log-spaced collector currents in A for one Nx
proc sweep::targets {device nx} {
    variable devices
    variable jc_low
    variable jc_high
    variable jc_points
    set area [area $device $nx]
    set result {}
    for {set k 0} {$k < $jc_points} {incr k} {
        set jc [expr {$jc_low * pow($jc_high / $jc_low, double($k) / ($jc_points - 1))}]
        lappend result [expr {$jc * 1e-3 * $area}]
    }
    return $result
}

# Emitter area in um2
proc sweep::area {device nx} {
    variable devices
    set info [dict get $devices $device]
    return [expr {$nx * [dict get $info we] * [dict get $info le]}]
}

# One job's deck: the HBT between two ideal bias tees at one corner. For each
# target current VBE is found by Newton steps on the simulated slope, then the
# operating point, an sp run with noise at each frequency and an sp sweep for
# h21 are written as tagged lines to points.txt in the run folder, apart from
# ngspice's own messages.
proc sweep::deck {device nx corner vce freqs} {
    variable corners
    variable h21_start
    variable h21_stop
    set info [dict get $corners $corner]
    set lines [list \
        "* lambdamatch sweep: $device Nx=$nx at $corner, VCE = $vce V" \
        ".lib cornerHBT.lib hbt_[dict get $info hbt]" \
        ".temp [dict get $info temp]" \
        "* bias tees: DC through 1 H, the ports through 1 F" \
        "vb bb 0 dc 0.75" \
        "lb bb b 1" \
        "cb p1 b 1" \
        "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50" \
        "vc cc 0 dc $vce" \
        "lc cc c 1" \
        "cc p2 c 1" \
        "vp2 p2 0 dc 0 ac 0 portnum 2 z0 50" \
        "xq c b 0 0 $device Nx=$nx" \
        ".control" \
        "set num_threads=1" \
        "set vbe = 0.75" \
        "let done = 0"]
    set k 0
    foreach target [targets $device $nx] {
        lappend lines \
            "* point $k: $target A" \
            "let n = 0" \
            "while n < 20" \
            "  alter vb dc = \$vbe" \
            "  op" \
            "  let tmp = -i(vc)" \
            "  set ic0 = \"\$&tmp\"" \
            "  destroy all" \
            "  let tmp = \$vbe + 0.001" \
            "  set vup = \"\$&tmp\"" \
            "  alter vb dc = \$vup" \
            "  op" \
            "  let tmp = -i(vc)" \
            "  set ic1 = \"\$&tmp\"" \
            "  destroy all" \
            "  let slope = ln(\$ic1 / \$ic0) / 0.001" \
            "  let step = ln($target / \$ic0) / slope" \
            "  let step = (step gt 0.05) ? 0.05 : ((step lt -0.05) ? -0.05 : step)" \
            "  let tmp = \$vbe + step" \
            "  set vbe = \"\$&tmp\"" \
            "  let n = (abs(ln($target / \$ic0)) lt 1e-4) ? 99 : n + 1" \
            "end" \
            "alter vb dc = \$vbe" \
            "op" \
            "let ic = -i(vc)" \
            "let ib = -i(vb)" \
            "echo \"POINT $k \$&ic \$&ib \$vbe\" >> points.txt" \
            "destroy all"
        foreach f $freqs {
            lappend lines \
                "sp lin 1 $f $f 1" \
                "let w = 2 * pi * $f" \
                "let cpi = imag(Y_1_1 + Y_1_2) / w" \
                "let cmu = -imag(Y_1_2) / w" \
                "let nfmin = real(NFmin)" \
                "let rn = real(Rn)" \
                "let gre = real(SOpt)" \
                "let gim = imag(SOpt)" \
                "echo \"FREQ $k $f \$&cpi \$&cmu \$&nfmin \$&rn \$&gre \$&gim\" >> points.txt" \
                "destroy all"
        }
        lappend lines \
            "sp dec 5 $h21_start $h21_stop 0" \
            "let h21 = mag(Y_2_1 / Y_1_1)" \
            "let gm = real(Y_2_1\[0\])" \
            "echo \"GM $k \$&gm\" >> points.txt" \
            "let j = 0" \
            "while j < length(h21)" \
            "  let hj = h21\[j\]" \
            "  let fj = real(frequency\[j\])" \
            "  echo \"H21 $k \$&fj \$&hj\" >> points.txt" \
            "  let j = j + 1" \
            "end" \
            "destroy all" \
            "let done = done + 1"
        incr k
    }
    lappend lines "print done" ".endc" ".end"
    return [join $lines \n]
}

# The points of one job's points.txt: a dict of dicts, one per target current
proc sweep::parse_log {log} {
    set points [dict create]
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        set tag [lindex $words 0]
        if {$tag ni {POINT FREQ GM H21}} {
            continue
        }
        set numbers [lrange $words 1 end]
        foreach value $numbers {
            if {![string is double -strict $value]} {
                fail "cannot read the ngspice line '$line'"
            }
        }
        set k [lindex $numbers 0]
        switch -- $tag {
            POINT {
                if {[llength $numbers] != 4} {
                    fail "cannot read the ngspice line '$line'"
                }
                lassign $numbers - ic ib vbe
                dict set points $k ic $ic
                dict set points $k ib $ib
                dict set points $k vbe $vbe
            }
            FREQ {
                if {[llength $numbers] != 8} {
                    fail "cannot read the ngspice line '$line'"
                }
                lassign $numbers - f cpi cmu nfmin rn gre gim
                dict set points $k freq $f [dict create cpi $cpi cmu $cmu nfmin $nfmin rn $rn gre $gre gim $gim]
            }
            GM {
                if {[llength $numbers] != 2} {
                    fail "cannot read the ngspice line '$line'"
                }
                dict set points $k gm [lindex $numbers 1]
            }
            H21 {
                if {[llength $numbers] != 3} {
                    fail "cannot read the ngspice line '$line'"
                }
                set h21 [expr {[dict exists $points $k h21] ? [dict get $points $k h21] : {}}]
                lappend h21 [lrange $numbers 1 2]
                dict set points $k h21 $h21
            }
        }
    }
    return $points
}

# fT from |h21| in its -20 dB per decade region: among the points whose slopes to
# both neighbours are within 1.5 dB per decade of -20 and where |h21| is at least
# 2, the one nearest |h21| = 5 (f x |h21| there); an error where there is none
proc sweep::ft {h21} {
    set best {}
    for {set k 1} {$k < [llength $h21] - 1} {incr k} {
        lassign [lindex $h21 [expr {$k - 1}]] f0 h0
        lassign [lindex $h21 $k] f1 h1
        lassign [lindex $h21 [expr {$k + 1}]] f2 h2
        if {$h0 <= 0 || $h1 <= 0 || $h2 <= 0 || $f0 <= 0 || $f1 <= $f0 || $f2 <= $f1} {
            fail "h21 must be positive on rising frequencies"
        }
        set left [expr {20.0 * log10($h1 / $h0) / log10($f1 / $f0)}]
        set right [expr {20.0 * log10($h2 / $h1) / log10($f2 / $f1)}]
        if {abs($left + 20.0) > 1.5 || abs($right + 20.0) > 1.5 || $h1 < 2.0} {
            continue
        }
        set distance [expr {abs(log($h1 / 5.0))}]
        if {$best eq {} || $distance < [lindex $best 0]} {
            set best [list $distance [expr {$f1 * $h1}]]
        }
    }
    if {$best eq {}} {
        fail "h21 has no -20 dB per decade region above |h21| = 2"
    }
    return [lindex $best 1]
}

# ngspice's sp analysis refers NF, NFmin and Rn to the circuit's temperature
# (a 50 ohm series resistor reads 3.01 dB at any temperature), while the noise
# figure is defined against a source at 290 K: F - 1 and Rn scale by T / 290 K
proc sweep::reference_scale {celsius} {
    if {![string is double -strict $celsius] || $celsius <= -273.15} {
        fail "no temperature '$celsius' C"
    }
    return [expr {($celsius + 273.15) / 290.0}]
}

# Optimum source admittance in S from the reflection coefficient SOpt on z0
proc sweep::yopt {gre gim {z0 50.0}} {
    set dre [expr {1.0 + $gre}]
    set dim $gim
    set nre [expr {1.0 - $gre}]
    set nim [expr {-$gim}]
    set mag [expr {$dre * $dre + $dim * $dim}]
    if {$mag == 0} {
        fail "SOpt of -1 has no admittance"
    }
    set yre [expr {($nre * $dre + $nim * $dim) / $mag / $z0}]
    set yim [expr {($nim * $dre - $nre * $dim) / $mag / $z0}]
    return [list $yre $yim]
}

# Table rows of one job: one dict per point and frequency, with the columns' values
proc sweep::rows {corner device nx freqs points vce} {
    variable jc_points
    variable corners
    set rows {}
    set scale [reference_scale [dict get $corners $corner temp]]
    if {[dict size $points] != $jc_points} {
        fail "$device Nx=$nx at $corner: [dict size $points] of $jc_points points were simulated"
    }
    set area [area $device $nx]
    foreach f $freqs {
        dict for {k point} $points {
            foreach key {ic ib vbe gm h21 freq} {
                if {![dict exists $point $key]} {
                    fail "$device Nx=$nx at $corner: point $k has no $key"
                }
            }
            if {![dict exists $point freq $f]} {
                fail "$device Nx=$nx at $corner: point $k has no run at [units::format $f Hz]"
            }
            set at [dict get $point freq $f]
            set ic [dict get $point ic]
            set ib [dict get $point ib]
            if {$ic <= 0 || $ib <= 0} {
                fail "$device Nx=$nx at $corner: point $k draws no forward current"
            }
            lassign [yopt [dict get $at gre] [dict get $at gim]] gopt bopt
            lappend rows [dict create corner $corner nx $nx f_GHz [expr {$f / 1e9}] \
                jc_mA_per_um2 [expr {$ic * 1e3 / $area}] ic_mA [expr {$ic * 1e3}] vbe_V [dict get $point vbe] \
                beta [expr {$ic / $ib}] gm_mS [expr {[dict get $point gm] * 1e3}] \
                cpi_fF [expr {[dict get $at cpi] * 1e15}] cmu_fF [expr {[dict get $at cmu] * 1e15}] \
                ft_GHz [expr {[ft [dict get $point h21]] / 1e9}] \
                nfmin_dB [expr {10.0 * log10(1.0 + (pow(10.0, [dict get $at nfmin] / 10.0) - 1.0) * $scale)}] \
                rn_ohm [expr {[dict get $at rn] * $scale}] gopt_mS [expr {$gopt * 1e3}] bopt_mS [expr {$bopt * 1e3}]]
        }
    }
    return $rows
}

# CSV text of a table, its generating command in the first line
proc sweep::csv {command rows} {
    variable columns
    set lines [list "# generated by: $command" \
        "# nfmin_dB and rn_ohm are referred to a source at 290 K; Jc is over Nx x 0.07 um x 0.9 um" \
        [join $columns ,]]
    foreach row $rows {
        set cells {}
        foreach column $columns {
            set value [dict get $row $column]
            lappend cells [expr {$column in {corner nx} ? $value : [format %.6g $value]}]
        }
        lappend lines [join $cells ,]
    }
    return [join $lines \n]
}

# Rows of a table file; a missing or empty file, a short row or a non-number fails
proc sweep::read {path} {
    variable columns
    if {![file exists $path]} {
        fail "no table $path"
    }
    set lines {}
    foreach line [split [ngspice::read_file $path] \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        lappend lines $line
    }
    if {![llength $lines]} {
        fail "the table $path is empty"
    }
    set header [split [lindex $lines 0] ,]
    if {[join $header ,] ne [join $columns ,]} {
        fail "the table $path has the columns '[join $header ,]', not '[join $columns ,]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set cells [split $line ,]
        if {[llength $cells] != [llength $columns]} {
            fail "row $number of $path has [llength $cells] columns, not [llength $columns]"
        }
        set row [dict create]
        foreach column $columns cell $cells {
            if {$column ne "corner" && ![string is double -strict $cell]} {
                fail "row $number of $path has '$cell' for $column, which is no number"
            }
            dict set row $column $cell
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        fail "the table $path has no rows"
    }
    return $rows
}

# The row with the least NFmin, and the row with the greatest fT
proc sweep::least {rows column} {
    set best {}
    foreach row $rows {
        if {$best eq {} || [dict get $row $column] < [dict get $best $column]} {
            set best $row
        }
    }
    return $best
}

proc sweep::greatest {rows column} {
    set best {}
    foreach row $rows {
        if {$best eq {} || [dict get $row $column] > [dict get $best $column]} {
            set best $row
        }
    }
    return $best
}

proc sweep::best_nfmin {rows} {
    return [least $rows nfmin_dB]
}

proc sweep::peak_ft {rows} {
    return [greatest $rows ft_GHz]
}

# SVG plot of one corner: fT against Jc, then NFmin against Jc at each frequency,
# one line for each Nx, on a log Jc axis
proc sweep::svg {command title rows} {
    set freqs [lsort -real -unique [lmap row $rows {dict get $row f_GHz}]]
    set nxs [lsort -integer -unique [lmap row $rows {dict get $row nx}]]
    set panels [list [list ft_GHz "fT (GHz)" [lindex $freqs 0]]]
    foreach f $freqs {
        lappend panels [list nfmin_dB "NFmin at $f GHz (dB)" $f]
    }
    set width 640
    set height [expr {60 + 260 * [llength $panels]}]
    set colors {#1f77b4 #ff7f0e #2ca02c #d62728 #9467bd #8c564b #e377c2 #7f7f7f #bcbd22 #17becf}
    set jcs [lmap row $rows {dict get $row jc_mA_per_um2}]
    set xmin [expr {floor(log10([tcl::mathfunc::min {*}$jcs]) + 1e-3)}]
    set xmax [expr {ceil(log10([tcl::mathfunc::max {*}$jcs]) - 1e-3)}]
    set out [list "<!-- generated by: [xml $command] -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"11\">" \
        "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>" \
        "<text x=\"20\" y=\"24\" font-size=\"14\">[xml $title]</text>"]
    set top 50
    foreach panel $panels {
        lassign $panel column label f
        set x0 70; set x1 [expr {$width - 110}]
        set y0 [expr {$top + 10}]; set y1 [expr {$top + 210}]
        set values [lmap row $rows {expr {[dict get $row f_GHz] == $f ? [dict get $row $column] : [continue]}}]
        set ymin [tcl::mathfunc::min {*}$values]
        set ymax [tcl::mathfunc::max {*}$values]
        lassign [axis $ymin $ymax] ymin ymax ystep
        lappend out "<rect x=\"$x0\" y=\"$y0\" width=\"[expr {$x1 - $x0}]\" height=\"[expr {$y1 - $y0}]\" fill=\"none\" stroke=\"black\"/>"
        for {set e $xmin} {$e <= $xmax} {set e [expr {$e + 1}]} {
            set x [expr {$x0 + ($x1 - $x0) * ($e - $xmin) / ($xmax - $xmin)}]
            lappend out [format "<line x1=\"%.1f\" y1=\"%d\" x2=\"%.1f\" y2=\"%d\" stroke=\"#ccc\"/>" $x $y0 $x $y1]
            lappend out [format "<text x=\"%.1f\" y=\"%d\" text-anchor=\"middle\">%s</text>" $x [expr {$y1 + 14}] [format %g [expr {pow(10, $e)}]]]
        }
        for {set v $ymin} {$v <= $ymax + 1e-9} {set v [expr {$v + $ystep}]} {
            set y [expr {$y1 - ($y1 - $y0) * ($v - $ymin) / ($ymax - $ymin)}]
            lappend out [format "<line x1=\"%d\" y1=\"%.1f\" x2=\"%d\" y2=\"%.1f\" stroke=\"#ccc\"/>" $x0 $y $x1 $y]
            lappend out [format "<text x=\"%d\" y=\"%.1f\" text-anchor=\"end\">%s</text>" [expr {$x0 - 4}] [expr {$y + 4}] [format %g $v]]
        }
        lappend out "<text x=\"[expr {($x0 + $x1) / 2}]\" y=\"[expr {$y1 + 30}]\" text-anchor=\"middle\">Jc (mA/um2)</text>"
        lappend out "<text x=\"16\" y=\"[expr {($y0 + $y1) / 2}]\" transform=\"rotate(-90 16 [expr {($y0 + $y1) / 2}])\" text-anchor=\"middle\">[xml $label]</text>"
        set index 0
        foreach nx $nxs {
            set color [lindex $colors [expr {$index % [llength $colors]}]]
            set points {}
            foreach row $rows {
                if {[dict get $row nx] != $nx || [dict get $row f_GHz] != $f} {
                    continue
                }
                set x [expr {$x0 + ($x1 - $x0) * (log10([dict get $row jc_mA_per_um2]) - $xmin) / ($xmax - $xmin)}]
                set y [expr {$y1 - ($y1 - $y0) * ([dict get $row $column] - $ymin) / ($ymax - $ymin)}]
                lappend points [format %.1f,%.1f $x $y]
            }
            lappend out "<polyline points=\"[join $points { }]\" fill=\"none\" stroke=\"$color\" stroke-width=\"1.5\"/>"
            set ly [expr {$y0 + 12 + 14 * $index}]
            lappend out "<line x1=\"[expr {$x1 + 10}]\" y1=\"$ly\" x2=\"[expr {$x1 + 30}]\" y2=\"$ly\" stroke=\"$color\" stroke-width=\"1.5\"/>"
            lappend out "<text x=\"[expr {$x1 + 34}]\" y=\"[expr {$ly + 4}]\">Nx = $nx</text>"
            incr index
        }
        set top [expr {$top + 260}]
    }
    lappend out "</svg>"
    return [join $out \n]
}

# Axis ends and step for a range of values
proc sweep::axis {low high} {
    if {$high <= $low} {
        set high [expr {$low + 1.0}]
    }
    set raw [expr {($high - $low) / 5.0}]
    set magnitude [expr {pow(10, floor(log10($raw)))}]
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $magnitude}]
        if {$step >= $raw} {
            break
        }
    }
    return [list [expr {floor($low / $step) * $step}] [expr {ceil($high / $step) * $step}] $step]
}

proc sweep::xml {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

# Source pull: the noise figure of one bias point for each source impedance
# {R X} in ohm, from .noise runs with a noiseless source resistor, a noiseless
# series reactance and a noiseless 50 ohm load, F = 1 + vn^2 / (4 k 290 K Rs)
proc sweep::pull_deck {device nx corner vce vbe f impedances} {
    variable corners
    set info [dict get $corners $corner]
    set w [expr {2 * 3.14159265358979 * $f}]
    set lines [list \
        "* lambdamatch sweep: source pull of $device Nx=$nx at $corner, VBE = $vbe V, VCE = $vce V" \
        ".lib cornerHBT.lib hbt_[dict get $info hbt]" \
        ".temp [dict get $info temp]" \
        "vb bb 0 dc $vbe" \
        "lb bb b 1" \
        "vc cc 0 dc $vce" \
        "lc cc c 1" \
        "cout c out 1" \
        "rload out 0 50 noisy=0" \
        "xq c b 0 0 $device Nx=$nx" \
        "* the source: a noiseless resistor and reactance, altered for each impedance" \
        "vs src 0 dc 0 ac 1" \
        "rs src n1 50 noisy=0" \
        "ls n1 n2 1e-15" \
        "cin n2 b 1" \
        ".control" \
        "set num_threads=1" \
        "* an operating point first: without it the first noise run reads wrong" \
        "op" \
        "destroy all"]
    set k 0
    foreach zs $impedances {
        lassign $zs r x
        if {![string is double -strict $r] || $r <= 0 || ![string is double -strict $x]} {
            fail "source impedance {$zs} needs a positive R and a number X"
        }
        incr k
        # X above 0 is the inductor, below 0 the DC block itself; the other one
        # stays a short
        set l [expr {$x > 0 ? $x / $w : 1e-15}]
        set c [expr {$x < 0 ? -1.0 / ($w * $x) : 1.0}]
        lappend lines \
            "alter rs = $r" \
            "alter ls = $l" \
            "alter cin = $c" \
            "noise v(out) vs lin 1 $f $f" \
            "setplot noise1" \
            "let fnoise = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * $r)" \
            "echo \"PULL $k $r $x \$&fnoise\" >> pull.txt" \
            "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Noise parameters fitted to source-pull points {Gs Bs F} (S, S, ratio):
# F Gs = (Fmin - 2 Rn Gopt) Gs + Rn (Gs^2 + Bs^2) - 2 Rn Bopt Bs + Rn |Yopt|^2,
# linear in four unknowns, solved by least squares. Returns {Fmin Rn Gopt Bopt}.
proc sweep::noise_fit {points} {
    if {[llength $points] < 4} {
        fail "a noise fit needs at least four source points, not [llength $points]"
    }
    set ata [lrepeat 4 [lrepeat 4 0.0]]
    set atb [lrepeat 4 0.0]
    foreach point $points {
        lassign $point gs bs f
        if {![string is double -strict $gs] || $gs <= 0 || ![string is double -strict $bs] || ![string is double -strict $f]} {
            fail "source point {$point} is no {Gs Bs F} with Gs above 0"
        }
        set row [list $gs [expr {$gs * $gs + $bs * $bs}] $bs 1.0]
        set y [expr {$f * $gs}]
        for {set i 0} {$i < 4} {incr i} {
            lset atb $i [expr {[lindex $atb $i] + [lindex $row $i] * $y}]
            for {set j 0} {$j < 4} {incr j} {
                lset ata $i $j [expr {[lindex $ata $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    lassign [solve $ata $atb] p1 p2 p3 p4
    set rn $p2
    if {$rn <= 0} {
        fail "the noise fit gives no positive Rn ($rn ohm)"
    }
    set bopt [expr {-$p3 / (2.0 * $rn)}]
    set square [expr {$p4 / $rn - $bopt * $bopt}]
    if {$square <= 0} {
        fail "the noise fit gives no positive Gopt"
    }
    set gopt [expr {sqrt($square)}]
    return [list [expr {$p1 + 2.0 * $rn * $gopt}] $rn $gopt $bopt]
}

# Gaussian elimination with partial pivoting
proc sweep::solve {a b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $a $r $i]) > abs([lindex $a $pivot $i])} {
                set pivot $r
            }
        }
        if {abs([lindex $a $pivot $i]) < 1e-300} {
            fail "the noise fit is singular; the source points do not span the four unknowns"
        }
        if {$pivot != $i} {
            set row [lindex $a $i]; lset a $i [lindex $a $pivot]; lset a $pivot $row
            set value [lindex $b $i]; lset b $i [lindex $b $pivot]; lset b $pivot $value
        }
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} {
            set factor [expr {[lindex $a $r $i] / [lindex $a $i $i]}]
            for {set c $i} {$c < $n} {incr c} {
                lset a $r $c [expr {[lindex $a $r $c] - $factor * [lindex $a $i $c]}]
            }
            lset b $r [expr {[lindex $b $r] - $factor * [lindex $b $i]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set c [expr {$i + 1}]} {$c < $n} {incr c} {
            set sum [expr {$sum - [lindex $a $i $c] * [lindex $x $c]}]
        }
        lset x $i [expr {$sum / [lindex $a $i $i]}]
    }
    return $x
}

# Source impedances {R X} around a row's optimum admittance: Gs at half, once
# and twice Gopt, Bs at Bopt and Gopt either side of it
proc sweep::pull_grid {row} {
    set gopt [expr {[dict get $row gopt_mS] * 1e-3}]
    set bopt [expr {[dict get $row bopt_mS] * 1e-3}]
    if {$gopt <= 0} {
        fail "the row has no positive Gopt"
    }
    set result {}
    foreach gs [list [expr {0.5 * $gopt}] $gopt [expr {2.0 * $gopt}]] {
        foreach bs [list [expr {$bopt - $gopt}] $bopt [expr {$bopt + $gopt}]] {
            set mag [expr {$gs * $gs + $bs * $bs}]
            lappend result [list [expr {$gs / $mag}] [expr {-$bs / $mag}]]
        }
    }
    return $result
}

# Source pull of one table row in its own folder: {Fmin_dB Rn Gopt Bopt points}
proc sweep::source_pull {row device vce impedances folder} {
    foreach key {corner nx vbe_V f_GHz} {
        if {![dict exists $row $key]} {
            fail "the row has no $key"
        }
    }
    set f [expr {[dict get $row f_GHz] * 1e9}]
    file delete -force $folder
    file mkdir $folder
    ngspice::write_file [file join $folder deck.sp] \
        [pull_deck $device [dict get $row nx] [dict get $row corner] $vce [dict get $row vbe_V] $f $impedances]
    if {[catch {ngspice::run_all [list [list pull $folder {}]] 1 ""} problem]} {
        fail "the source-pull run failed: $problem"
    }
    set points {}
    foreach line [split [ngspice::read_file [file join $folder pull.txt]] \n] {
        if {![regexp {^PULL (\S+) (\S+) (\S+) (\S+)$} $line -> k r x fnoise]} {
            continue
        }
        foreach value [list $r $x $fnoise] {
            if {![string is double -strict $value]} {
                fail "cannot read the source-pull line '$line'"
            }
        }
        set mag [expr {double($r) * $r + double($x) * $x}]
        lappend points [list [expr {$r / $mag}] [expr {-$x / $mag}] $fnoise]
    }
    if {[llength $points] != [llength $impedances]} {
        fail "the source-pull run gave [llength $points] of [llength $impedances] points"
    }
    lassign [noise_fit $points] fmin rn gopt bopt
    return [list [expr {10.0 * log10($fmin)}] $rn $gopt $bopt $points]
}

proc sweep::jobs_default {} {
    if {![catch {exec nproc} count] && [string is integer -strict [string trim $count]]} {
        return [string trim $count]
    }
    return 2
}

proc sweep::main {argv} {
    variable root
    variable devices
    variable kits
    if {[lindex $argv 0] in {-help --help -h}} {
        cli::help [help]
    }
    if {![llength $argv] || [string match -* [lindex $argv 0]]} {
        fail "name the device to sweep first (npn13G2)"
    }
    set argv [lassign $argv device]
    set options [cli::options sweep $argv [list nx 1:8 vce 1.0 corners {typ fast slow} f {5.8G 9.5G} \
        j [jobs_default] out [file join $root build sweep] kit ihp-sg13g2]]
    if {[dict get $options kit] ni $kits} {
        fail "unknown kit '[dict get $options kit]' (known: [join $kits {, }])"
    }
    if {![dict exists $devices $device]} {
        fail "unknown device '$device' (known: [join [dict keys $devices] {, }])"
    }
    set nxs [nx_range [dict get $options nx] $device]
    set corners [corner_list [dict get $options corners]]
    set freqs [frequencies [dict get $options f]]
    set vce [dict get $options vce]
    if {![string is double -strict $vce] || $vce <= 0 || $vce > 3.0} {
        fail "-vce '$vce' is not a voltage from 0 to 3 V"
    }
    set parallel [dict get $options j]
    if {![string is integer -strict $parallel] || $parallel < 1} {
        fail "-j '$parallel' is not a positive whole number"
    }
    set out [file normalize [dict get $options out]]
    set command [list lambdamatch sweep $device -nx [dict get $options nx] -vce $vce -corners $corners \
        -f [dict get $options f]]

    # one job per corner and Nx, each in its own folder
    set started [clock milliseconds]
    set jobs {}
    foreach corner $corners {
        foreach nx $nxs {
            set folder [file join $out runs $device-$corner-nx$nx]
            file delete -force $folder
            file mkdir $folder
            ngspice::write_file [file join $folder deck.sp] [deck $device $nx $corner $vce $freqs]
            lappend jobs [list [list $corner $nx] $folder {done}]
        }
    }
    say "[llength $jobs] jobs ([llength $corners] corners x [llength $nxs] Nx), $parallel at a time, in $out/runs"
    if {[catch {ngspice::run_all $jobs $parallel sweep} problem]} {
        fail "a job failed, so no table is written:\n$problem"
    }

    # tables and plots, written only once every job has read back whole
    set tables [dict create]
    foreach job $jobs {
        lassign $job key folder
        lassign $key corner nx
        set points [parse_log [ngspice::read_file [file join $folder points.txt]]]
        dict lappend tables $corner {*}[rows $corner $device $nx $freqs $points $vce]
    }
    file mkdir $out
    foreach corner $corners {
        set rows [dict get $tables $corner]
        set csv [file join $out ${device}_$corner.csv]
        ngspice::write_file $csv [csv $command $rows]
        set plot [file join $out ${device}_$corner.svg]
        ngspice::write_file $plot [svg $command "$device at $corner, VCE = $vce V" $rows]
        set peak [peak_ft $rows]
        set quiet [best_nfmin $rows]
        say [format "%s: %d rows in %s; peak fT %.1f GHz (Nx = %d, %.3g mA/um2), least NFmin %.3f dB (Nx = %d, %.3g mA/um2, %g GHz)" \
            $corner [llength $rows] [file tail $csv] [dict get $peak ft_GHz] [dict get $peak nx] \
            [dict get $peak jc_mA_per_um2] [dict get $quiet nfmin_dB] [dict get $quiet nx] \
            [dict get $quiet jc_mA_per_um2] [dict get $quiet f_GHz]]
    }
    say [format "took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return 0
}
