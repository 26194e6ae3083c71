# Verilog-A injector of a strike's current, from a table of lib/charge.tcl
#
# Run as: tclsh lib/injector.tcl -table FILE ?-module NAME? ?-out DIR?
# It writes DIR/NAME.va and compiles it with OpenVAF into DIR/NAME.osdi. The
# module sits between Q2's collector c and Q2's own substrate pin sub, reads
# V(c, sub) and the time since the strike, interpolates the table bilinearly
# and drives that current from c into sub. OpenVAF has no table model and
# crashes on arrays, so the table is written into the module as constants in
# chains of conditions.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib charge.tcl]

namespace eval injector {
    variable root $::root
    # The step during the pulse: at most this fraction of the time since the onset
    variable step_fraction 0.02
    variable step_least 0.01e-12
}

proc injector::real {value} {
    return [format %.9e $value]
}

# Verilog-A text of a table {times vcs rows}. Parameters: scale multiplies the
# current (LET over the table's LET), tstart is the strike's start and onset
# the table's onset after it.
proc injector::verilog {table module onset} {
    variable step_fraction
    variable step_least
    lassign $table times vcs rows
    if {[llength $times] < 2 || [llength $vcs] < 2} {
        error "injector: the table needs two times and two VC rows at least"
    }
    if {[llength $times] * [llength $vcs] > $charge::most_entries} {
        error "injector: a table of [llength $times] times by [llength $vcs] VC rows holds more than $charge::most_entries entries, which a module may hold"
    }
    set lines [list "// written by lambdamatch (lib/injector.tcl) from a table of lib/charge.tcl; edits are overwritten" \
        "`include \"disciplines.vams\"" "" "module ${module}(c, sub);" "    inout c, sub;" "    electrical c, sub;" \
        "    parameter real scale = 1.0;" "    parameter real tstart = 0.0;" \
        "    real vc, t, u, w, a, b, i;" "    analog begin" "        vc = V(c, sub);" \
        "        t = \$abstime - tstart - [real $onset];" "        i = 0.0;"]
    lappend lines "        if (t > 0.0 && t < [real [lindex $times end]]) begin" \
        "            \$bound_step(max([real $step_least], [real $step_fraction] * t));" "        end"
    lappend lines "        if (t <= 0.0) begin" "            i = 0.0;"
    set last [expr {[llength $times] - 2}]
    for {set k 0} {$k <= $last} {incr k} {
        set t0 [lindex $times $k]
        set t1 [lindex $times [expr {$k + 1}]]
        lappend lines "        end else if (t < [real $t1]) begin" \
            "            u = (t - [real $t0]) / [real [expr {$t1 - $t0}]];"
        lappend lines {*}[vc_chain $vcs $rows $k [expr {$k + 1}] "            "]
        lappend lines "            i = a + u * (b - a);"
    }
    # After the last time the current holds the last column, which is near zero
    lappend lines "        end else begin"
    lappend lines {*}[vc_chain $vcs $rows end end "            "]
    lappend lines "            i = a;" "        end"
    lappend lines "        I(c, sub) <+ scale * i;" "    end" "endmodule"
    return [join $lines \n]
}

# Lines that set a and b to the rows' values at columns k0 and k1, interpolated
# linearly in VC and held at the ends of the VC axis
proc injector::vc_chain {vcs rows k0 k1 indent} {
    set lines {}
    set first [lindex $rows 0]
    lappend lines "${indent}if (vc <= [real [lindex $vcs 0]]) begin" \
        "${indent}    a = [real [lindex $first $k0]]; b = [real [lindex $first $k1]];"
    for {set j 0} {$j < [llength $vcs] - 1} {incr j} {
        set v0 [lindex $vcs $j]
        set v1 [lindex $vcs [expr {$j + 1}]]
        set r0 [lindex $rows $j]
        set r1 [lindex $rows [expr {$j + 1}]]
        set a0 [lindex $r0 $k0]; set a1 [lindex $r1 $k0]
        set b0 [lindex $r0 $k1]; set b1 [lindex $r1 $k1]
        lappend lines "${indent}end else if (vc < [real $v1]) begin" \
            "${indent}    w = (vc - [real $v0]) / [real [expr {$v1 - $v0}]];" \
            "${indent}    a = [real $a0] + w * [real [expr {$a1 - $a0}]]; b = [real $b0] + w * [real [expr {$b1 - $b0}]];"
    }
    set top [lindex $rows end]
    lappend lines "${indent}end else begin" \
        "${indent}    a = [real [lindex $top $k0]]; b = [real [lindex $top $k1]];" "${indent}end"
    return $lines
}

# Compile a module with OpenVAF; a missing tool or a failed build fails
proc injector::compile {va osdi} {
    if {[auto_execok openvaf] eq ""} {
        error "injector: openvaf is not on PATH"
    }
    file delete $osdi
    if {[catch {exec openvaf $va -o $osdi 2>@1} output] || ![file exists $osdi]} {
        error "injector: openvaf did not compile $va: [lindex [split [string trim $output] \n] end]"
    }
    return $osdi
}

proc injector::main {argv} {
    variable root
    set options [cli::options injector $argv [list table "" module set_injector out [file join $root build set injector]]]
    if {[dict get $options table] eq ""} {
        error "injector: -table is required"
    }
    set module [dict get $options module]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $module]} {
        error "injector: '$module' is no module name"
    }
    set table [charge::read_table [dict get $options table]]
    set out [dict get $options out]
    file mkdir $out
    set va [file join $out $module.va]
    set channel [open $va w]
    puts $channel [verilog $table $module $charge::t_onset]
    close $channel
    set started [clock milliseconds]
    compile $va [file join $out $module.osdi]
    puts [format "injector: compiled %s in %.1f s" [file join $out $module.osdi] [expr {([clock milliseconds] - $started) / 1000.0}]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cli::standalone injector::main $argv
}
