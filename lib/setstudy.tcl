# The LET and angle study of lambdamatch set: trends, breakdown and plots
#
# Run as: tclsh lib/setstudy.tcl ?-commit ID? ?-j N?
# It runs `lambdamatch set designs/lna9g5` at the 0.5 ps step (the committed
# summary) and again at 0.25 ps without the PWL source, checks that the peak
# disturbance and the duration rise with LET and with angle by more than
# halving the step moves them, and writes designs/lna9g5/set/report.md with an
# SVG for each LET and angle (designs/lna9g5/set/plots/).

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib datasheet.tcl]
foreach part {charge injector strike loop set} {
    source [file join $root lib $part.tcl]
}

namespace eval setstudy {
    variable root $::root
    # Breakdown minima of npn13G2 (SG13G2 Process Specification, Rev. 1.2, section 3.1)
    variable bvceo 1.4
    variable bvcbo 3.8
    # The plots' window around the strike, and their grid
    variable before 0.1e-9
    variable after 1.0e-9
    variable every 4e-12
}

# Rows of a summary.csv as dicts; a missing file or a garbled row fails
proc setstudy::rows {path} {
    if {![file readable $path]} {
        error "setstudy: no summary at $path"
    }
    set lines [lsearch -all -inline -not [split [string trim [ngspice::read_file $path]] \n] #*]
    set names [split [lindex $lines 0] ,]
    if {"let" ni $names || "angle" ni $names} {
        error "setstudy: $path has no let and angle columns"
    }
    set result {}
    foreach line [lrange $lines 1 end] {
        set values [split $line ,]
        if {[llength $values] != [llength $names]} {
            error "setstudy: unreadable row in $path: '$line'"
        }
        set row [dict create]
        foreach name $names value $values {
            dict set row $name $value
        }
        lappend result $row
    }
    return $result
}

proc setstudy::value {rows let angle name} {
    foreach row $rows {
        if {[dict get $row let] == $let && [dict get $row angle] == $angle} {
            set value [dict get $row $name]
            if {![string is double -strict $value]} {
                error "setstudy: $name at LET $let, $angle degrees is no number ('$value')"
            }
            return $value
        }
    }
    error "setstudy: no row at LET $let, $angle degrees"
}

# A trend over an ordered list of values, against the numerical change of each
# (|value at the step - value at half the step|): it rises when every step up
# is larger than the larger numerical change of its two ends. Returns
# {verdict steps noise}, verdict "rises" or "does not rise".
proc setstudy::trend {values halves} {
    if {[llength $values] < 2 || [llength $values] != [llength $halves]} {
        error "setstudy: a trend needs two values or more, each with its half-step value"
    }
    set noise [lmap v $values h $halves {expr {abs($v - $h)}}]
    set steps {}
    set verdict rises
    for {set k 1} {$k < [llength $values]} {incr k} {
        set step [expr {[lindex $values $k] - [lindex $values [expr {$k - 1}]]}]
        lappend steps $step
        set bound [expr {max([lindex $noise $k], [lindex $noise [expr {$k - 1}]])}]
        if {$step <= $bound} {
            set verdict "does not rise"
        }
    }
    return [list $verdict $steps $noise]
}

# A row of the trend table and its verdict: {line verdict}
proc setstudy::trend_row {name unit held over values halves} {
    lassign [trend $values $halves] verdict steps noise
    set line [format "| %s | %s | %s | %s %s | %s | %s | %s |" $name $held $over \
        [join [lmap v $values {format %.2f $v}] ", "] $unit [join [lmap v $steps {format %+.2f $v}] ", "] \
        [join [lmap v $noise {format %.2f $v}] ", "] $verdict]
    return [list $line $verdict]
}

# An SVG of one strike: the output disturbance, the collector and the
# substrate, coupled against PWL, in a window around the strike
proc setstudy::plot {runs let angle tstrike command} {
    variable before
    variable after
    variable every
    set unstruck [set::wave [file join $runs unstruck] 0]
    set coupled [set::wave [file join $runs [format "coupled_%g_%g" $let $angle]] 1]
    set pwl [set::wave [file join $runs [format "pwl_%g_%g" $let $angle]] 1]
    set keep {}
    set last -1
    foreach t [dict get $unstruck time] {
        set inside [expr {$t >= $tstrike - $before && $t <= $tstrike + $after}]
        set due [expr {$last < 0 || $t - $last >= $every - 1e-18}]
        lappend keep [expr {$inside && $due}]
        if {$inside && $due} {
            set last $t
        }
    }
    proc pick {values keep} {
        return [lmap v $values k $keep {expr {$k ? $v : [continue]}}]
    }
    set count [expr {min([llength $keep], [llength [dict get $coupled time]], [llength [dict get $pwl time]])}]
    set keep [lrange $keep 0 $count-1]
    set ps [lmap t [pick [dict get $unstruck time] $keep] {expr {($t - $tstrike) * 1e12}}]
    set out_u [pick [dict get $unstruck out] $keep]
    set diff_c [lmap s [pick [dict get $coupled out] $keep] u $out_u {expr {($s - $u) * 1e3}}]
    set diff_p [lmap s [pick [dict get $pwl out] $keep] u $out_u {expr {($s - $u) * 1e3}}]
    set lines [list "<!-- generated by: [datasheet::xml $command] -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"640\" height=\"880\" font-family=\"sans-serif\" font-size=\"11\">" \
        "<rect width=\"640\" height=\"880\" fill=\"white\"/>" \
        "<text x=\"20\" y=\"24\" font-size=\"14\">[format "LET %g MeV cm2/mg, %g degrees: coupled against PWL, tt" $let $angle]</text>"]
    lappend lines {*}[datasheet::panel 40 "output disturbance (mV)" [list \
        [list coupled #1f77b4 $ps $diff_c] [list PWL #d62728 $ps $diff_p]] "" "" "time after the strike (ps)"]
    lappend lines {*}[datasheet::panel 320 "Q2 collector (V)" [list \
        [list coupled #1f77b4 $ps [pick [dict get $coupled c] $keep]] [list PWL #d62728 $ps [pick [dict get $pwl c] $keep]] \
        [list unstruck #7f7f7f $ps [pick [dict get $unstruck c] $keep]]] "" "" "time after the strike (ps)"]
    lappend lines {*}[datasheet::panel 600 "substrate, sub! (V)" [list \
        [list coupled #1f77b4 $ps [pick [dict get $coupled sub] $keep]] [list PWL #d62728 $ps [pick [dict get $pwl sub] $keep]]] \
        "" "" "time after the strike (ps)"]
    lappend lines "</svg>"
    return [join $lines \n]
}

proc setstudy::main {argv} {
    variable root
    variable bvceo
    variable bvcbo
    set options [cli::options setstudy $argv [list commit "" j 2]]
    set commit [dict get $options commit]
    if {$commit eq ""} {
        set commit [exec git -C $root rev-parse --short HEAD]
    }
    set design [file join $root designs lna9g5]
    set lets {10 50 80}
    set angles {0 15 30}
    set started [clock milliseconds]
    set lambdamatch [file join $root lambdamatch]
    exec tclsh $lambdamatch set $design -j [dict get $options j] >@ stdout 2>@ stderr
    set half [file join $root build set summary_half.csv]
    exec tclsh $lambdamatch set $design -j [dict get $options j] -step 0.25e-12 -pwl 0 -summary $half \
        -runs [file join $root build set runs-half] >@ stdout 2>@ stderr
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set main [rows [file join $design set summary.csv]]
    set fine [rows $half]

    set report [list "<!-- generated by: tclsh lib/setstudy.tcl at commit $commit -->" "" \
        "# Heavy-ion strikes on lna9g5" "" \
        "The strikes of \`lambdamatch set designs/lna9g5\` on the extracted block at tt, at commit $commit, with a -40 dBm tone at f0; the tables come from the charge-collection model of doc/set-model.md, which is a model and not silicon. \`tclsh lib/setstudy.tcl\` ran the study at the 0.5 ps step (designs/lna9g5/set/summary.csv) and again at 0.25 ps without the PWL source, in [format %.0f $seconds] s with [dict get $options j] runs at once." ""]

    # Trends
    set unmet {}
    lappend report "## Trends" "" "Each step up must be larger than the larger change that halving the time step makes at its two ends." "" \
        "| figure | held | over | values | steps | change at half the step | verdict |" "|---|---|---|---|---|---|---|"
    foreach {name unit} {peak_mv mV duration_ps ps} {
        foreach angle $angles {
            lassign [trend_row $name $unit [format "%g degrees" $angle] "LET 10, 50, 80" \
                [lmap let $lets {value $main $let $angle $name}] [lmap let $lets {value $fine $let $angle $name}]] line verdict
            lappend report $line
            if {$verdict ne "rises"} { lappend unmet "$name against LET at $angle degrees" }
        }
        foreach let $lets {
            lassign [trend_row $name $unit [format "LET %g" $let] "0, 15, 30 degrees" \
                [lmap angle $angles {value $main $let $angle $name}] [lmap angle $angles {value $fine $let $angle $name}]] line verdict
            lappend report $line
            if {$verdict ne "rises"} { lappend unmet "$name against angle at LET $let" }
        }
    }
    lappend report "" [expr {[llength $unmet] ? "Unmet: [join $unmet {; }]." : "Every trend rises by more than the change from halving the step."}] ""

    # Breakdown
    lappend report "## Q2 under a strike" "" \
        "Q2's peak VCB and VCE in the coupled runs, against the breakdown minima of npn13G2 in the *SG13G2 Process Specification*, Rev. 1.2, section 3.1 (BVCBO 3.8 V, BVCEO 1.4 V, both for the minimum device of 0.07 x 0.9 um2). Q2 is one device of ten times that emitter length (Nx = 10). A probe of the design review read 4.1 V of VCB at LET 80 (finding R45) with another charge model; this model keeps VCB far under BVCBO, and it is VCE that goes past its minimum." "" \
        "| LET | angle | peak VCB | against BVCBO | peak VCE | against BVCEO | collector's least | substrate's peak |" "|---|---|---|---|---|---|---|---|"
    foreach let $lets {
        foreach angle $angles {
            set vcb [value $main $let $angle vcb_peak_v]
            set vce [value $main $let $angle vce_peak_v]
            lappend report [format "| %g | %g | %.3f V | %s | %.3f V | %s | %.3f V | %.3f V |" $let $angle $vcb \
                [expr {$vcb < $bvcbo ? "under" : "over"}] $vce [expr {$vce < $bvceo ? "under" : "over"}] \
                [value $main $let $angle c_min_v] [value $main $let $angle sub_peak_v]]
        }
    }

    # Radius and the plots
    lappend report "" "## Characteristic radius" "" \
        "The paper (*Modeling Single-Event Transients in SiGe HBT Low-Noise Amplifiers Incorporating a Look-Up Table Approach*, section 4.C) compares 0.05 and 0.1 um at LET 10: the smaller radius gives a slightly higher first peak of the output current and a lower tail, through Auger recombination in the denser track. This model has no radius in it: \`-radius\` is written into the tables' headers and changes nothing else, so runs at 0.05 and 0.1 um are the same, and the model can show no effect of the radius. Showing one needs a recombination term that depends on the track's density, which the model leaves out (doc/set-model.md)." "" \
        "## Waveforms" ""
    set tstrike [expr {$::set::periods_before / [dict get [size::read [file join $design sizing.tcl]] f0]}]
    set plots [file join $design set plots]
    file mkdir $plots
    foreach let $lets {
        foreach angle $angles {
            set name [format "let%g_angle%g.svg" $let $angle]
            ngspice::write_file [file join $plots $name] [plot [file join $root build set runs] $let $angle $tstrike \
                "tclsh lib/setstudy.tcl at commit $commit"]
            lappend report [format "!\[LET %g, %g degrees\](plots/%s)" $let $angle $name] ""
        }
    }
    ngspice::write_file [file join $design set report.md] [join $report \n]
    puts "setstudy: wrote [file join $design set report.md] after [format %.0f $seconds] s of runs"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cli::standalone setstudy::main $argv
}
