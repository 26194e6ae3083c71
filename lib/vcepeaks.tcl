# Peak VCE of lna9g5 under mismatch and combined stress

namespace eval vcepeaks {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Each case: name bench corner seeds; seeds 0 is the nominal run alone
    variable cases {
        startup_slow_hot  settle      hbt_wcs_res_bcs_cap_bcs 30
        drive_fast_cold   drive       hbt_bcs_res_wcs_cap_bcs 30
        startup_tone_slow settle_tone hbt_wcs_res_bcs_cap_bcs 0
        startup_tone_fast settle_tone hbt_bcs_res_wcs_cap_bcs 0
    }
    variable vdd 2.75

    # Row of the specification whose maximum a peak is counted against
    variable row vce_drive
}

# Lines and errors that name the tool, from cli
interp alias {} vcepeaks::say {} cli::say vcepeaks
interp alias {} vcepeaks::fail {} cli::fail vcepeaks

# The settle bench with a -20 dBm tone at f0 from the 50 ohm source. The step is
# bounded so that every period of the tone holds 32 points.
proc vcepeaks::tone_deck {deck f0 rs level} {
    set emf [expr {sqrt(8 * $rs * 1e-3 * 10 ** ($level / 10.0))}]
    set source "vs src 0 dc 0 sin(0 [netlist::number $emf] [netlist::number $f0])\nrsrc src rfin $rs"
    set count 0
    set lines {}
    foreach line [split $deck \n] {
        if {[regexp {^rin rfin 0 } $line]} {
            lappend lines $source
            incr count
        } elseif {[regexp {^tran 20p (\S+)$} $line -> stop]} {
            lappend lines "tran 20p $stop 0 [netlist::number [expr {1.0 / (32 * $f0)}]]"
            incr count
        } else {
            lappend lines $line
        }
    }
    if {$count != 2} {
        fail "the settle bench has no 'rin rfin 0' line or no 'tran 20p' line to put the tone into"
    }
    return [join $lines \n]
}

# Write one deck a run and return the jobs {key folder expect}
proc vcepeaks::prepare {subckt corners sizing folder} {
    variable cases
    variable vdd
    set jobs {}
    foreach {name bench corner samples} $cases {
        if {![dict exists $corners $corner]} {
            fail "the specification has no corner $corner"
        }
        set point [dict replace [dict get $corners $corner] vdd $vdd]
        set seeds {""}
        if {$samples} {
            set seeds {}
            for {set seed 1} {$seed <= $samples} {incr seed} {
                lappend seeds $seed
            }
        }
        foreach seed $seeds {
            set source [expr {$bench eq "settle_tone" ? "settle" : $bench}]
            set options [expr {$seed eq "" ? {} : [list -mismatch 1 -seed $seed]}]
            if {[catch {ngspice::deck $source $point $subckt {*}$options} deck]} {
                fail $deck
            }
            if {$bench eq "settle_tone"} {
                set deck [tone_deck $deck [dict get $sizing f0] [dict get $sizing rs] -20]
            }

            # print each device's peak as well, which the settle bench leaves out
            if {![regexp {\nprint vce_q1 } $deck]} {
                set deck [string map [list "\n.endc" "\nprint vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_q6\n.endc"] $deck]
            }
            set key [expr {$seed eq "" ? "$name nominal" : "$name $seed"}]
            set run [file join $folder [string map {" " -} $key]]
            file delete -force $run
            file mkdir $run
            ngspice::write_file [file join $run deck.sp] $deck
            lappend jobs [list $key $run {vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_q6 vce_peak_v}]
        }
    }
    return $jobs
}

# Limit in V of the specification's peak VCE row
proc vcepeaks::spec_limit {path} {
    variable row
    foreach entry [spec::limits $path] {
        if {[dict exists $entry name] && [dict get $entry name] eq $row} {
            if {![dict exists $entry max] || ![string is double -strict [dict get $entry max]]} {
                fail "$path: row $row has no number under max"
            }
            return [dict get $entry max]
        }
    }
    fail "$path has no row $row"
}

# Worst run of each case against the limit: {case runs worst_v device run over}
proc vcepeaks::summary {results limit} {
    set cases [dict create]
    dict for {key values} $results {
        set name [lindex $key 0]
        foreach figure {vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_q6 vce_peak_v} {
            if {![dict exists $values $figure] || ![string is double -strict [dict get $values $figure]]
                || [catch {expr {[dict get $values $figure] + 0}}]} {
                fail "$key printed no number for $figure"
            }
        }
        set peak [dict get $values vce_peak_v]
        set device ""
        foreach figure {vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_q6} {
            if {$device eq "" || [dict get $values $figure] > [dict get $values $device]} {
                set device $figure
            }
        }
        dict lappend cases $name [list $peak [string toupper [string range $device 4 end]] [lrange $key 1 end]]
    }
    set rows {}
    dict for {name runs} $cases {
        set worst [lindex [lsort -real -decreasing -index 0 $runs] 0]
        set over [llength [lmap run $runs {expr {[lindex $run 0] > $limit ? 1 : [continue]}}]]
        lappend rows [list $name [llength $runs] {*}$worst $over]
    }
    return $rows
}

proc vcepeaks::table {rows limit} {
    variable cases
    set lines [list "| case | bench | corner | runs | worst peak VCE | device | run | runs over $limit V |" \
        "|---|---|---|---:|---:|---|---|---:|"]
    foreach row $rows {
        lassign $row name runs peak device run over
        set index [lsearch -exact $cases $name]
        lassign [lrange $cases [expr {$index + 1}] [expr {$index + 2}]] bench corner
        lappend lines [format "| %s | %s | %s | %d | %.4f V | %s | %s | %d |" \
            $name $bench $corner $runs $peak $device $run $over]
    }
    return [join $lines \n]
}

proc vcepeaks::help {} {
    return [join {
        "usage: tclsh lib/vcepeaks.tcl ?-netlist FILE? ?-spec FILE? ?-sizing FILE? ?-out DIR? ?-j N?"
        ""
        "  -netlist FILE  extracted netlist (build/extracted/lna9g5.spice)"
        "  -spec FILE     limits with the corners (signoff/lna9g5.limits.toml)"
        "  -sizing FILE   sizing, for f0 and Rs (designs/lna9g5/sizing.tcl)"
        "  -out DIR       folder for the runs and table.md (build/vcepeaks)"
        "  -j N           ngspice runs at once (2)"
    } \n]
}

proc vcepeaks::main {argv} {
    variable root
    if {[lindex $argv 0] in {-help --help -h}} {
        puts [help]
        return 0
    }
    set options [cli::options vcepeaks $argv [list \
        netlist [file join $root build extracted lna9g5.spice] \
        spec [file join $root signoff lna9g5.limits.toml] \
        sizing [file join $root designs lna9g5 sizing.tcl] \
        out [file join $root build vcepeaks] \
        j 2]]
    set started [clock milliseconds]

    # read the corners, the sizing and the block
    set corners [dict create]
    foreach corner [spec::corners [dict get $options spec]] {
        dict set corners [dict get $corner name] $corner
    }
    set sizing [size::read [dict get $options sizing]]
    set netlist [dict get $options netlist]
    set subckt [wires::ported [wires::read_text $netlist] [topology::ports]]
    set limit [spec_limit [dict get $options spec]]

    # run every case
    set folder [file normalize [dict get $options out]]
    set jobs [prepare $subckt $corners $sizing [file join $folder runs]]
    say "running [llength $jobs] decks on $netlist, [dict get $options j] at a time"
    if {[catch {ngspice::run_all $jobs [dict get $options j] vcepeaks} results]} {
        fail $results
    }

    # write the table
    set table [table [summary $results $limit] $limit]
    ngspice::write_file [file join $folder table.md] $table
    puts ""
    puts $table
    puts ""
    say "wrote [file join $folder table.md]"
    say [format "took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach part {units cli spec ngspice topology netlist size wires} {
        source [file join $vcepeaks::root lib $part.tcl]
    }
    if {[catch {vcepeaks::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
