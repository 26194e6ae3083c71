# Charge-collection model of a heavy-ion strike on Q2 and its 2-D table
#
# Run as: tclsh lib/charge.tcl ?-let {10 50 80}? ?-angle {0 15 30}? ?-radius 0.05? ?-out DIR?
# It writes DIR/let<L>_angle<A>.tbl (designs/lna9g5/set/lut by default): the
# current I_SET that the strike drives from Q2's collector into its substrate,
# against the time since the strike and the collector-substrate voltage VC.
# This is a stated model, not silicon; doc/set-model.md gives each constant, its
# source and what the model leaves out.

source [file join [file dirname [file normalize [info script]]] cli.tcl]

namespace eval charge {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Physical constants
    variable q 1.602176634e-19          ;# C, elementary charge (SI, exact)
    variable eps0 8.8541878128e-12      ;# F/m, vacuum permittivity (CODATA 2018)
    variable eps_si 11.7                ;# relative permittivity of silicon
    variable rho_si 2329.0              ;# mg/cm3, density of silicon (2.329 g/cm3)
    variable e_pair 3.6                 ;# eV for one electron-hole pair in silicon
    variable mu_n 0.135                 ;# m2/Vs, electron mobility in lightly doped silicon at 300 K
    variable mu_p 0.048                 ;# m2/Vs, hole mobility in lightly doped silicon at 300 K
    variable v_sat 1.0e5                ;# m/s, electron saturation velocity in silicon

    # The substrate and the junction. The substrate resistivity is the target
    # of RSBLK, 50 ohm cm (37.5 to 62.5), in the kit's SG13G2 Process
    # Specification, Rev. 1.2, section 2.13. NA = 1 / (q mu_p rho).
    variable rho_sub 0.5                ;# ohm m, 50 ohm cm
    variable vbi 0.8                    ;# V, built-in potential of the collector-substrate junction

    # The sensitive volume: Q2's collector-substrate junction under its drawn box
    # (Nx = 10) and the substrate below it to the collection depth
    variable box_length 21.6e-6         ;# m, along the emitter stripe
    variable box_width 5.3e-6           ;# m, across it

    # Time shape: the paper's incidence time of 2 ps as the onset and its
    # characteristic delay time of 1 ps as the rise (section 3), and a fall
    # time of the collection depth over the saturation velocity
    variable t_onset 2e-12              ;# s
    variable tau_rise 1e-12             ;# s

    # Table axes: log-spaced time after the onset, and VC rows from just above
    # -Vbi, where no charge is collected, to 6 V, since the output rings above
    # VCC after a strike
    variable t_first 0.1e-12            ;# s after the onset
    variable t_last 2e-9                ;# s after the onset
    variable t_points 60
    variable vc_rows {-0.8 -0.6 -0.4 -0.2 0.0 0.25 0.5 0.75 1.0 1.5 2.0 2.5 3.0 4.5 6.0}
    variable most_entries 1000
}

# A number in a range, or a clear refusal
proc charge::number {name value low high {open_high 0}} {
    if {![string is double -strict $value]} {
        error "charge: $name must be a number, not '$value'"
    }
    if {$value < $low || ($open_high ? $value >= $high : $value > $high)} {
        error "charge: $name $value is outside [expr {$open_high ? "\[$low, $high)" : "\[$low, $high\]"}]"
    }
    return [expr {double($value)}]
}

# Charge per metre of track in C/m for a LET in MeV cm2/mg:
# LET x rho_Si gives MeV/cm, over E_pair the pairs per cm, times q the charge
proc charge::per_metre {let} {
    variable q
    variable rho_si
    variable e_pair
    set let [number LET $let 0 200]
    set ev_per_cm [expr {$let * 1e6 * $rho_si}]
    return [expr {$ev_per_cm / $e_pair * $q * 100.0}]
}

# Substrate acceptor density in 1/m3
proc charge::acceptors {} {
    variable q
    variable mu_p
    variable rho_sub
    return [expr {1.0 / ($q * $mu_p * $rho_sub)}]
}

# Depletion width of the collector-substrate junction into the substrate at a
# reverse voltage VC (collector to substrate), one-sided abrupt junction; zero
# at and below -Vbi
proc charge::depletion {vc} {
    variable eps0
    variable eps_si
    variable q
    variable vbi
    set vc [number VC $vc -10 20]
    if {$vc <= -$vbi} {
        return 0.0
    }
    return [expr {sqrt(2 * $eps0 * $eps_si * ($vbi + $vc) / ($q * [acceptors]))}]
}

# Collection depth: the depletion width and the funnel below it, the funnel
# taken as mu_n / mu_p times the depletion width (Hu's funnel length), so
# d_c = (1 + mu_n / mu_p) W(VC). This is the one law of charge against VC: the
# collected charge is the track's charge over the chord of this depth.
proc charge::depth {vc} {
    variable mu_n
    variable mu_p
    return [expr {(1 + $mu_n / $mu_p) * [depletion $vc]}]
}

# Track length through the collection depth for an angle in degrees from the
# normal, tilted along the emitter stripe: d_c / cos(angle). SG13G2 has shallow
# trench isolation only, so no deep trench bounds the chord.
proc charge::chord {vc angle} {
    set angle [number angle $angle 0 90 1]
    return [expr {[depth $vc] / cos($angle * acos(-1) / 180.0)}]
}

# Collected charge in C
proc charge::collected {let vc angle} {
    return [expr {[per_metre $let] * [chord $vc $angle]}]
}

# Fall time in s: the collection depth over the saturation velocity, at least
# five times the rise so that the double exponential keeps its shape
proc charge::tau_fall {vc} {
    variable v_sat
    variable tau_rise
    return [expr {max(5 * $tau_rise, [depth $vc] / $v_sat)}]
}

# Current in A at a time t (s, since the strike's onset) for a collected charge
# Q and a fall time: Q (exp(-t/tf) - exp(-t/tr)) / (tf - tr), whose integral
# from 0 is Q
proc charge::shape {t charge fall} {
    variable tau_rise
    if {$t <= 0} {
        return 0.0
    }
    return [expr {$charge * (exp(-$t / $fall) - exp(-$t / $tau_rise)) / ($fall - $tau_rise)}]
}

# Time axis in s after the onset, log-spaced, with 0 in front
proc charge::times {} {
    variable t_first
    variable t_last
    variable t_points
    set result {0.0}
    set ratio [expr {pow($t_last / $t_first, 1.0 / ($t_points - 1))}]
    for {set i 0} {$i < $t_points} {incr i} {
        lappend result [expr {$t_first * pow($ratio, $i)}]
    }
    return $result
}

# The table: {times vcs rows}, a row of currents (A) for each VC
proc charge::table {let angle {radius 0.05}} {
    variable vc_rows
    variable most_entries
    set let [number LET $let 0 200]
    set angle [number angle $angle 0 90 1]
    number radius $radius 0.001 10
    set times [times]
    if {[llength $times] * [llength $vc_rows] > $most_entries} {
        error "charge: a table of [llength $times] times by [llength $vc_rows] VC rows holds more than $most_entries entries, which a module may hold"
    }
    set rows {}
    foreach vc $vc_rows {
        set charge [collected $let $vc $angle]
        set fall [tau_fall $vc]
        lappend rows [lmap t $times {shape $t $charge $fall}]
    }
    return [list $times $vc_rows $rows]
}

# Integral of a sampled current by the trapezoid rule, in C
proc charge::integral {times currents} {
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        set sum [expr {$sum + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    return $sum
}

# Bilinear interpolation in the table at a time and a VC, held at the edges
proc charge::lookup {table t vc} {
    lassign $table times vcs rows
    set i [bracket $times $t]
    set j [bracket $vcs $vc]
    lassign $i i u
    lassign $j j v
    set a [lindex $rows $j $i]
    set b [lindex $rows $j [expr {$i + 1}]]
    set c [lindex $rows [expr {$j + 1}] $i]
    set d [lindex $rows [expr {$j + 1}] [expr {$i + 1}]]
    return [expr {(1 - $v) * ((1 - $u) * $a + $u * $b) + $v * ((1 - $u) * $c + $u * $d)}]
}

# Index of the interval that holds x in an ascending axis and the fraction across it
proc charge::bracket {axis x} {
    set last [expr {[llength $axis] - 2}]
    if {$x <= [lindex $axis 0]} {
        return {0 0.0}
    }
    if {$x >= [lindex $axis end]} {
        return [list $last 1.0]
    }
    for {set k 0} {$k <= $last} {incr k} {
        set x0 [lindex $axis $k]
        set x1 [lindex $axis [expr {$k + 1}]]
        if {$x >= $x0 && $x <= $x1} {
            return [list $k [expr {($x - $x0) / ($x1 - $x0)}]]
        }
    }
    error "charge: $x is not on the axis"
}

# Text of a table file: a header naming the model and the strike, the time axis,
# then one line for each VC row
proc charge::text {let angle radius} {
    variable t_onset
    lassign [table $let $angle $radius] times vcs rows
    set lines [list "# written by: tclsh lib/charge.tcl -let $let -angle $angle -radius $radius" \
        "# I_SET in A from Q2's collector into its substrate; the charge-collection model of doc/set-model.md, not silicon" \
        [format "# LET %g MeV cm2/mg, angle %g degrees along the emitter stripe, radius %g um (not used by the model)" $let $angle $radius] \
        [format "# time in s after the onset, which is %g s after the strike's start; VC in V, collector to substrate" $t_onset] \
        [format "# charge per micron %.5g pC; charge at VC 2.5 V %.5g pC" [expr {[per_metre $let] * 1e-6 * 1e12}] \
            [expr {[collected $let 2.5 $angle] * 1e12}]] \
        "time [join [lmap t $times {format %.6g $t}]]"]
    foreach vc $vcs row $rows {
        lappend lines "vc=[format %g $vc] [join [lmap i $row {format %.6g $i}]]"
    }
    return [join $lines \n]
}

# A table file back as {times vcs rows}, refusing a file that it cannot read
proc charge::read_table {path} {
    if {![file readable $path]} {
        error "charge: no table at $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set times {}
    set vcs {}
    set rows {}
    foreach line $lines {
        if {[string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set values [lrange $words 1 end]
        foreach value $values {
            if {![string is double -strict $value]} {
                error "charge: unreadable value '$value' in $path"
            }
        }
        if {[lindex $words 0] eq "time"} {
            set times $values
        } elseif {[regexp {^vc=(-?[0-9.]+)$} [lindex $words 0] -> vc]} {
            if {[llength $values] != [llength $times]} {
                error "charge: row vc=$vc in $path holds [llength $values] values for [llength $times] times"
            }
            lappend vcs $vc
            lappend rows $values
        } else {
            error "charge: unreadable line in $path: '$line'"
        }
    }
    if {![llength $times] || ![llength $rows]} {
        error "charge: $path holds no table"
    }
    return [list $times $vcs $rows]
}

proc charge::main {argv} {
    variable root
    set options [cli::options charge $argv [list let {10 50 80} angle {0 15 30} radius 0.05 out [file join $root designs lna9g5 set lut]]]
    set radius [number radius [dict get $options radius] 0.001 10]
    set out [dict get $options out]
    file mkdir $out
    foreach let [dict get $options let] {
        number LET $let 0 200
        foreach angle [dict get $options angle] {
            number angle $angle 0 90 1
            set path [file join $out [format "let%g_angle%g.tbl" $let $angle]]
            set channel [open $path w]
            puts $channel [text $let $angle $radius]
            close $channel
            puts "charge: wrote $path"
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cli::standalone charge::main $argv
}
