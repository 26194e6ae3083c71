# lambdamatch set: a heavy-ion strike on Q2, coupled through the table and as a PWL source
#
# For each LET and angle it writes the charge table (lib/charge.tcl), compiles
# the angle's injector (lib/injector.tcl), and runs three transients of the
# block at tt with a -40 dBm tone at f0: unstruck, struck through the injector
# between Q2's collector and substrate pins (coupled), and struck by a PWL
# current source that carries the table's row at the quiescent VC (uncoupled).
# It writes DIR/set/summary.csv.

namespace eval set {
    variable tone_dbm -40.0
    # The strike comes after this many periods of the tone, and the run goes on
    # for the last time of the table after it
    variable periods_before 10
    variable step 0.5e-12
    # Whether the uncoupled PWL source runs too
    variable pwl 1
    variable fraction 0.1
}

proc set::help {} {
    return [join {
        "usage: lambdamatch set DIR ?-let {10 50 80}? ?-angle {0 15 30}? ?-radius 0.05? ?-netlist FILE? ?-j N?"
        "       lambdamatch set -bench ?-netlist FILE? ?-header FILE? ?-vdd V? ?-osdi FILE? ?-sizing FILE?"
        ""
        "  DIR         the design folder (its sizing gives f0 and Rs; its set/ folder takes the tables and summary.csv)"
        "  -let L      LETs in MeV cm2/mg, at least 0"
        "  -angle A    angles in degrees from the normal, tilted along the emitter stripe, from 0 to under 90"
        "  -radius R   characteristic radius in um, written into the tables' headers (the model does not use it)"
        "  -netlist F  the block's netlist (build/extracted/lna9g5.spice); Q2's pins are found in it by connectivity"
        "  -j N        ngspice runs at once (the machine's cores)"
        "  -step S     the transients' step and the grid of the waveforms (0.5e-12)"
        "  -summary F  where the summary goes (DIR/set/summary.csv)"
        "  -runs D     the folder of the runs (build/set/runs)"
        "  -pwl 0|1    whether the uncoupled PWL source runs beside the coupled one (1)"
        ""
        "  -bench      the set bench: a LET 10 strike at 0 degrees through the injector on Q2's pins, found"
        "              in the netlist that signoff hands over (SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_VDD,"
        "              SIGNOFF_DIR), beside an unstruck run; prints recovery_ps and peak_mv"
    } \n]
}

proc set::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 2
}

proc set::main {argv} {
    if {[lindex $argv 0] in {-help --help -h}} {
        return -code error -errorcode {LAMBDAMATCH HELP} [help]
    }
    if {[lindex $argv 0] eq "-bench"} {
        return [bench [lrange $argv 1 end]]
    }
    set argv [lassign $argv dir]
    if {$dir eq "" || [string index $dir 0] eq "-"} {
        error "set: the design folder comes first (lambdamatch set DIR ...)"
    }
    set options [cli::options set $argv [list let {10 50 80} angle {0 15 30} radius 0.05 \
        netlist [file join $::ngspice::root build extracted lna9g5.spice] j [cores] \
        step 0.5e-12 summary [file join $dir set summary.csv] runs [file join $::ngspice::root build set runs] pwl 1]]
    if {[dict get $options pwl] ni {0 1}} {
        error "set: -pwl must be 1 (run the uncoupled source) or 0, not '[dict get $options pwl]'"
    }
    set ::set::pwl [dict get $options pwl]
    set step [dict get $options step]
    if {![string is double -strict $step] || $step <= 0 || $step > 5e-12} {
        error "set: -step must be a time in s over 0 and at most 5 ps, not '$step'"
    }
    set ::set::step $step
    foreach let [dict get $options let] {
        if {![string is double -strict $let] || $let < 0} {
            error "set: a LET must be a number of at least 0, not '$let'"
        }
    }
    foreach angle [dict get $options angle] {
        if {![string is double -strict $angle] || $angle < 0 || $angle >= 90} {
            error "set: an angle must be from 0 to under 90 degrees, not '$angle'"
        }
    }
    set radius [dict get $options radius]
    if {![string is double -strict $radius] || $radius <= 0} {
        error "set: -radius must be a positive number of um, not '$radius'"
    }
    set jobs [dict get $options j]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "set: -j must be a positive whole number, not '$jobs'"
    }
    set sizing [size::read [file join $dir sizing.tcl]]
    set cell [cli::cell_name $dir]
    set netlist [dict get $options netlist]
    if {![file exists $netlist]} {
        error "set: no netlist at $netlist (run make all)"
    }
    set text [ngspice::read_file $netlist]
    lassign [strike::q2_pins $text $cell] collector substrate
    cli::say set "Q2's collector $collector, substrate $substrate in $netlist"
    set ported [wires::ported $text [topology::ports]]
    return [run $dir $sizing $cell $ported $collector $substrate \
        [dict get $options let] [dict get $options angle] $radius $jobs \
        [dict get $options summary] [dict get $options runs]]
}

# The deck of one transient; strike is "" (unstruck), "coupled LET ANGLE" or "pwl LET ANGLE"
# The corner is {head vdd}: the lines that load the models and set the
# temperature (with the cell's netlist put after them), and the supply
proc set::deck {sizing cell subckt collector substrate strike osdi tables quiescent {corner {}}} {
    if {![llength $corner]} {
        set corner [typical_corner]
    }
    lassign $corner head vdd
    variable tone_dbm
    variable periods_before
    variable step
    set f0 [dict get $sizing f0]
    set rs [dict get $sizing rs]
    set amplitude [expr {sqrt(8 * $rs * 1e-3 * pow(10, $tone_dbm / 10.0))}]
    set tstrike [expr {$periods_before / $f0}]
    set tstop [expr {$tstrike + $charge::t_onset + $charge::t_last}]
    set lines [list "* lambdamatch set: [expr {$strike eq "" ? "unstruck" : $strike}]"]
    set body $subckt
    if {$strike ne ""} {
        lassign $strike kind let angle
        set scale [expr {$let / 10.0}]
        if {$kind eq "coupled"} {
            set element "nset $collector set_probe injmod\nvset_probe set_probe $substrate 0"
            lappend lines ".model injmod set_a[format %g $angle] scale=$scale tstart=$tstrike"
        } else {
            lassign [dict get $tables $angle] times vcs rows
            set points {}
            foreach t $times {
                lappend points [format "%.6e %.6e" [expr {$tstrike + $charge::t_onset + $t}] \
                    [expr {$scale * [charge::lookup [dict get $tables $angle] $t $quiescent]}]]
            }
            set element "iset $collector set_probe pwl(0 0 [join $points { }])\nvset_probe set_probe $substrate 0"
        }
        # The element goes into the cell, on Q2's own pins
        set at [string first "\n.ends" [string tolower $body]]
        if {$at < 0} {
            error "set: the netlist's cell has no .ends"
        }
        set body "[string range $body 0 $at]$element[string range $body $at end]"
    }
    lappend lines $head $body \
        "xdut rfin rfout vcc 0 $cell" "vcc vcc 0 $vdd" \
        [format "vs src 0 dc 0 sin(0 %.6g %.6g)" $amplitude $f0] "rsrc src rfin $rs" "rload rfout 0 $rs" \
        "* Gear integration in every run: the uncoupled source at LET 80 stops the trapezoidal rule" \
        ".option method=gear" ".control" "set num_threads=1"
    if {$strike ne "" && [lindex $strike 0] eq "coupled"} {
        lappend lines "pre_osdi $osdi"
    }
    set probe [expr {$strike eq "" ? "" : "v.xdut.vset_probe#branch"}]
    lappend lines [format "tran %.3e %.6e 0 %.3e" $step $tstop $step] \
        [format "linearize v(rfout) v(xdut.%s) v(xdut.%s) v(xdut.b2) v(xdut.x1) %s" $collector $substrate $probe] \
        "set wr_singlescale" "set wr_vecnames" \
        [format "wrdata wave.txt v(rfout) v(xdut.%s) v(xdut.%s) v(xdut.b2) v(xdut.x1) %s" $collector $substrate $probe] \
        ".endc" ".end"
    return [join $lines \n]
}

# The typical corner as {head vdd}, the project's own corner lines and spiral model
proc set::typical_corner {} {
    return [list [join [ngspice::preamble [ngspice::typical] "" 0 {}] \n] [dict get [ngspice::typical] vdd]]
}

# Quiescent VC of Q2 (collector to substrate) at a corner, tt by default
proc set::quiescent {cell subckt collector substrate folder {corner {}}} {
    if {![llength $corner]} {
        set corner [typical_corner]
    }
    lassign $corner head vdd
    set lines [list "* lambdamatch set: operating point" $head $subckt \
        "xdut rfin rfout vcc 0 $cell" "vcc vcc 0 $vdd" "rin rfin 0 50" "rout rfout 0 50" \
        ".control" "set num_threads=1" "op" "let vq = v(xdut.$collector) - v(xdut.$substrate)" "print vq" ".endc" ".end"]
    return [dict get [ngspice::run [join $lines \n] {vq} $folder] vq]
}

# Columns of a run's wave.txt as a dict of lists, named time, out, c, sub, b, x, i
proc set::wave {folder struck} {
    set names {time out c sub b x}
    if {$struck} {
        lappend names i
    }
    return [ngspice::columns [file join $folder wave.txt] set "waveform" $names]
}

# Figures of one strike against the unstruck run, on their common time grid
proc set::measure {struck unstruck tstrike} {
    variable fraction
    set times [dict get $struck time]
    set count [expr {min([llength $times], [llength [dict get $unstruck time]])}]
    set times [lrange $times 0 $count-1]
    set difference {}
    set amplitude 0.0
    foreach t $times s [lrange [dict get $struck out] 0 $count-1] u [lrange [dict get $unstruck out] 0 $count-1] {
        lappend difference [expr {$s - $u}]
        if {$t < $tstrike} {
            set amplitude [expr {max($amplitude, abs($u))}]
        }
    }
    if {$amplitude <= 0} {
        error "set: the unstruck output has no amplitude before the strike"
    }
    set threshold [expr {$fraction * $amplitude}]
    set peak 0.0
    foreach d $difference { set peak [expr {max($peak, abs($d))}] }
    set charge [charge::integral [dict get $struck time] [dict get $struck i]]
    set subpeak [tcl::mathfunc::max {*}[dict get $struck sub]]
    set vcb [tcl::mathfunc::max {*}[lmap c [dict get $struck c] b [dict get $struck b] {expr {$c - $b}}]]
    set vce [tcl::mathfunc::max {*}[lmap c [dict get $struck c] x [dict get $struck x] {expr {$c - $x}}]]
    set cmin [tcl::mathfunc::min {*}[dict get $struck c]]
    return [dict create charge $charge peak $peak amplitude $amplitude threshold $threshold \
        duration [strike::duration $times $difference $threshold] \
        recovery [strike::recovery $times $difference $threshold $tstrike] \
        sub_peak $subpeak vcb_peak $vcb vce_peak $vce c_min $cmin]
}

proc set::run {dir sizing cell subckt collector substrate lets angles radius jobs summary folder} {
    variable periods_before
    set started [clock milliseconds]
    file delete -force $folder
    file mkdir $folder

    # Tables, at every LET and angle, and the injector of each angle from its LET 10 table
    set lut [file join $dir set lut]
    file mkdir $lut
    set tables [dict create]
    foreach angle $angles {
        foreach let $lets {
            ngspice::write_file [file join $lut [format "let%g_angle%g.tbl" $let $angle]] [charge::text $let $angle $radius]
        }
        dict set tables $angle [charge::table 10 $angle $radius]
        set module set_a[format %g $angle]
        set va [file join $::ngspice::root build set injector $module.va]
        ngspice::write_file $va [injector::verilog [dict get $tables $angle] $module $charge::t_onset]
        set osdi($angle) [injector::compile $va [file rootname $va].osdi]
    }
    cli::say set "tables and [llength $angles] injectors in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

    set quiescent [quiescent $cell $subckt $collector $substrate [file join $folder op]]
    cli::say set [format "quiescent VC of Q2 %.4f V" $quiescent]

    set runs [list unstruck {}]
    foreach let $lets {
        foreach angle $angles {
            lappend runs "coupled $let $angle" [list coupled $let $angle]
            if {$::set::pwl} {
                lappend runs "pwl $let $angle" [list pwl $let $angle]
            }
        }
    }
    set list {}
    foreach {key strike} $runs {
        set run [file join $folder [string map {" " _} $key]]
        file mkdir $run
        set angle [lindex $strike 2]
        ngspice::write_file [file join $run deck.sp] \
            [deck $sizing $cell $subckt $collector $substrate $strike [expr {$angle eq "" ? "" : $osdi($angle)}] $tables $quiescent]
        lappend list [list $key $run {}]
    }
    cli::say set "[llength $list] transients, $jobs at once"
    ngspice::run_all $list $jobs set

    set tstrike [expr {$periods_before / [dict get $sizing f0]}]
    set unstruck [wave [file join $folder unstruck] 0]
    set lines [list [format "# written by: lambdamatch set %s -let {%s} -angle {%s} -radius %g%s; quiescent VC of Q2 %.4f V; threshold %.0f %% of the unstruck output's amplitude" \
        $cell [join $lets] [join $angles] $radius [expr {$::set::step == 0.5e-12 ? "" : [format " -step %g" $::set::step]}][expr {$::set::pwl ? "" : " -pwl 0"}] \
        $quiescent [expr {$::set::fraction * 100}]] \
        "let,angle,deposited_pc,coupled_pc,pwl_pc,peak_mv,duration_ps,recovery_ps,sub_peak_v,vcb_peak_v,vce_peak_v,c_min_v,pwl_peak_mv"]
    foreach let $lets {
        foreach angle $angles {
            set coupled [measure [wave [file join $folder [string map {" " _} "coupled $let $angle"]] 1] $unstruck $tstrike]
            if {$::set::pwl} {
                set pwl [measure [wave [file join $folder [string map {" " _} "pwl $let $angle"]] 1] $unstruck $tstrike]
            } else {
                set pwl {}
            }
            set deposited [charge::collected $let $quiescent $angle]
            set pwl_pc ""
            set pwl_mv ""
            if {[llength $pwl]} {
                set pwl_pc [format %.4f [expr {[dict get $pwl charge] * 1e12}]]
                set pwl_mv [format %.2f [expr {[dict get $pwl peak] * 1e3}]]
            }
            lappend lines [format "%g,%g,%.4f,%.4f,%s,%.2f,%.2f,%.2f,%.4f,%.4f,%.4f,%.4f,%s" $let $angle \
                [expr {$deposited * 1e12}] [expr {[dict get $coupled charge] * 1e12}] $pwl_pc \
                [expr {[dict get $coupled peak] * 1e3}] [expr {[dict get $coupled duration] * 1e12}] \
                [expr {[dict get $coupled recovery] * 1e12}] [dict get $coupled sub_peak] [dict get $coupled vcb_peak] \
                [dict get $coupled vce_peak] [dict get $coupled c_min] $pwl_mv]
            cli::say set [lindex $lines end]
        }
    }
    ngspice::write_file $summary [join $lines \n]
    cli::say set "wrote $summary in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return 0
}

# The set bench, as signoff's command bench: the corner's header and the netlist
# that signoff hands over, the injector that make builds (set_a0, LET 10 by scale 1)
proc set::bench {argv} {
    set defaults [dict create cell lna9g5 osdi [file join $::ngspice::root build set injector set_a0.osdi] \
        sizing [file join $::ngspice::root designs lna9g5 sizing.tcl]]
    foreach {key variable fallback} {netlist SIGNOFF_NETLIST "" header SIGNOFF_HEADER "" vdd SIGNOFF_VDD 2.5} {
        dict set defaults $key [expr {[info exists ::env($variable)] ? $::env($variable) : $fallback}]
    }
    dict set defaults dir [expr {[info exists ::env(SIGNOFF_DIR)] ? [file join $::env(SIGNOFF_DIR) set] \
        : [file join $::ngspice::root build run setbench]}]
    set options [cli::options set $argv $defaults]
    foreach key {netlist header osdi sizing} {
        set path [dict get $options $key]
        if {$path eq ""} {
            error "set: no -$key given[expr {$key in {netlist header} ? " and SIGNOFF_[string toupper $key] is not set" : ""}]"
        }
        if {![file readable $path]} {
            error "set: cannot read the $key $path[expr {$key eq "osdi" ? " (run make injector)" : ""}]"
        }
    }
    set vdd [dict get $options vdd]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "set: supply '$vdd' is no positive number"
    }
    set cell [dict get $options cell]
    set sizing [size::read [dict get $options sizing]]
    set text [ngspice::read_file [dict get $options netlist]]
    lassign [strike::q2_pins $text $cell] collector substrate
    set subckt [wires::ported $text [topology::ports]]
    set corner [list ".include \"[file normalize [dict get $options header]]\"" $vdd]
    set folder [file normalize [dict get $options dir]]
    file delete -force $folder
    file mkdir $folder
    set quiescent [quiescent $cell $subckt $collector $substrate [file join $folder op] $corner]
    set tables [dict create 0 [charge::table 10 0]]
    set osdi [file normalize [dict get $options osdi]]
    set jobs {}
    foreach {key strike} [list unstruck {} coupled {coupled 10 0}] {
        set run [file join $folder $key]
        file mkdir $run
        ngspice::write_file [file join $run deck.sp] \
            [deck $sizing $cell $subckt $collector $substrate $strike $osdi $tables $quiescent $corner]
        lappend jobs [list $key $run {}]
    }
    ngspice::run_all $jobs 1 ""
    variable periods_before
    set tstrike [expr {$periods_before / [dict get $sizing f0]}]
    set figures [measure [wave [file join $folder coupled] 1] [wave [file join $folder unstruck] 0] $tstrike]
    puts [format "recovery_ps = %.3f" [expr {[dict get $figures recovery] * 1e12}]]
    puts [format "peak_mv = %.3f" [expr {[dict get $figures peak] * 1e3}]]
    puts [format "set_charge_pc = %.4f" [expr {[dict get $figures charge] * 1e12}]]
    puts [format "set_vc_quiescent_v = %.4f" $quiescent]
    return 0
}
