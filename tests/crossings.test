# Corner crossings

package require tcltest 2.5
namespace import tcltest::*
set crossings_root [file dirname [file dirname [file normalize [info script]]]]
foreach part {units cli spec ngspice topology wires crossings} {
    source [file join $crossings_root lib $part.tcl]
}
if {[file normalize $argv0] eq [file normalize [info script]]} {
    testConstraint full [expr {[info exists env(LAMBDAMATCH_FULL)] && $env(LAMBDAMATCH_FULL) eq "1"}]
}
set crossings_spec [file join $crossings_root signoff lna9g5.limits.toml]
set crossings_scratch [file join $crossings_root build test crossings]

proc crossings_report {text} {
    puts "crossings.test: $text"
    flush stdout
}

# Run folders holding logs from tests/cases/ngspice_logs, "" leaving the log out
proc crossings_runs {name triples} {
    global crossings_root crossings_scratch
    set jobs {}
    foreach {key expect log} $triples {
        set folder [file join $crossings_scratch $name [string map {" " -} $key]]
        file delete -force $folder
        file mkdir $folder
        if {$log ne ""} {
            file copy [file join $crossings_root tests cases ngspice_logs $log] [file join $folder run.log]
        }
        lappend jobs [list $key $folder $expect]
    }
    return $jobs
}

proc crossings_row {name figure bound limit {judged 1}} {
    lassign [split $figure .] bench value
    return [dict create name $name figure $figure bench $bench value $value \
        bound $bound limit $limit unit dB judged $judged vdd 2.5]
}

test crossings-points-1 "eight crossings, slow HBT and MOS cold and fast ones hot" -body {
    set points [crossings::points 2.5]
    crossings_report "crossings: [join [lmap point $points {dict get $point name}] {, }]"
    list [llength $points] [llength [lsort -unique [lmap point $points {dict get $point name}]]] \
        [lsort -unique [lmap point $points {list [dict get $point hbt] [dict get $point mos] [dict get $point temp]}]] \
        [lsort -unique [lmap point $points {list [dict get $point res] [dict get $point cap]}]] \
        [lsort -unique [lmap point $points {dict get $point vdd}]]
} -result {8 8 {{bcs ff 125} {wcs ss -40}} {{bcs bcs} {bcs wcs} {wcs bcs} {wcs wcs}} 2.5}

test crossings-rows-1 "the corner rows of the four benches come from the specification, s12 as a stretch" -body {
    set rows [crossings::rows $crossings_spec 2.5]
    lmap row $rows {list [dict get $row name] [dict get $row figure] [dict get $row bound] \
        [dict get $row limit] [dict get $row judged] [dict get $row vdd]}
} -result {{s21 sp.s21_db min 15 1 2.5} {nf noise.nf_db max 3.5 1 2.5} {s11 sp.s11_max_db max -10 1 2.5} {s22 sp.s22_db max -10 1 2.5} {icc supply.icc_ma max 8 1 2.5} {vce stress.vce_max_v max 1.5 1 2.75} {stability sp.mu_min min 1 1 2.5} {s12 sp.s12_db max -30 0 2.5}}

test crossings-rows-2 "only the stress bench runs at 2.75 V" -body {
    crossings::supplies [crossings::rows $crossings_spec 2.5]
} -result {sp 2.5 noise 2.5 supply 2.5 stress 2.75}

test crossings-worst-1 "the least value is picked for a min row, whichever crossing comes first" -body {
    list [crossings::worst {a {sp.s21_db 17.0} b {sp.s21_db 16.0}} sp.s21_db min] \
        [crossings::worst {a {sp.s21_db 16.0} b {sp.s21_db 17.0}} sp.s21_db min]
} -result {{16.0 b} {16.0 a}}

test crossings-worst-2 "the greatest value is picked for a max row, whichever crossing comes first" -body {
    list [crossings::worst {a {sp.s11_max_db -12.0} b {sp.s11_max_db -11.0}} sp.s11_max_db max] \
        [crossings::worst {a {sp.s11_max_db -11.0} b {sp.s11_max_db -12.0}} sp.s11_max_db max]
} -result {{-11.0 b} {-11.0 a}}

test crossings-worst-3 "a figure missing at one crossing fails" -body {
    crossings::worst {a {sp.s21_db 17.0} b {sp.mu_min 1.2}} sp.s21_db min
} -returnCodes error -result "crossings: no sp.s21_db at b"

test crossings-judge-1 "a value just past a limit is missed, one on the limit is met" -body {
    set rows [list [crossings_row s21 sp.s21_db min 15] [crossings_row s11 sp.s11_max_db max -10]]
    set past [crossings::judge {a {sp.s21_db 14.999 sp.s11_max_db -9.999}} $rows]
    set on [crossings::judge {a {sp.s21_db 15.0 sp.s11_max_db -10.0}} $rows]
    list [lmap verdict $past {lindex $verdict 4}] [lmap verdict $on {lindex $verdict 4}]
} -result {{missed missed} {met met}}

test crossings-judge-2 "a stretch row past its limit is shown but not judged" -body {
    lindex [crossings::judge {a {sp.s12_db -29.0}} [list [crossings_row s12 sp.s12_db max -30 0]]] 0
} -result {s12 -29.000 a {<= -30 dB} {missed (stretch, not judged)} 0 0}

test crossings-logs-1 "runs with good logs give their figures per crossing" -body {
    set jobs [crossings_runs good {
        {sp slow} {s21_db} s21_17.txt
        {sp fast} {s21_db} s21_16.txt
    }]
    crossings::figures $jobs
} -result {slow {sp.s21_db 1.700000e+01} fast {sp.s21_db 1.600000e+01}}

test crossings-logs-2 "a run without its ngspice log fails" -body {
    set jobs [crossings_runs missing {
        {sp slow} {s21_db} s21_17.txt
        {sp fast} {s21_db} {}
    }]
    crossings::figures $jobs
} -returnCodes error -match glob -result "crossings: no ngspice log in */missing/sp-fast"

test crossings-logs-3 "a figure that is not a number fails" -body {
    set jobs [crossings_runs garbled {{sp slow} {s21_db} s21_nan.txt}]
    crossings::figures $jobs
} -returnCodes error -match glob -result "crossings: ngspice printed no 's21_db' in */garbled/sp-slow"

test crossings-logs-4 "a figure missing from the log fails" -body {
    set jobs [crossings_runs short {{sp slow} {s21_db mu_min} s21_17.txt}]
    crossings::figures $jobs
} -returnCodes error -match glob -result "crossings: ngspice printed no 'mu_min' in */short/sp-slow"

test crossings-logs-5 "a log that reports an error fails" -body {
    set jobs [crossings_runs error {{sp slow} {s21_db} s21_error.txt}]
    crossings::figures $jobs
} -returnCodes error -match glob -result "crossings: ngspice reported 'Error: unknown subckt: xdut' in *"

test crossings-run-1 "the tool runs every bench at every crossing on the extracted netlist" -constraints full -body {
    set netlist [file join $crossings_root build extracted lna9g5.spice]
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist (run make all)"
    }
    set out [file join $crossings_scratch tool]
    set status [catch {exec tclsh [file join $crossings_root lib crossings.tcl] -out $out -j 4 2>@1} output]
    set table [wires::read_text [file join $out table.md]]
    crossings_report "table:\n$table"
    list $status [llength [glob -directory [file join $out runs] -type d *]] \
        [lmap line [lrange [split [string trim $table] \n] 2 end] {lindex [split $line |] 1}]
} -result {0 32 {{ s21 } { nf } { s11 } { s22 } { icc } { vce } { stability } { s12 }}}

test crossings-run-2 "a netlist that ngspice cannot run makes the tool exit non-zero" -constraints full -body {
    set status [catch {exec tclsh [file join $crossings_root lib crossings.tcl] \
        -netlist [file join $crossings_root tests cases unknown_model.spice] \
        -out [file join $crossings_scratch broken] -j 4 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    crossings_report "last line: [lindex [split [string trim $output] \n] end]"
    list $status [regexp {ngspice (failed|reported)} $output]
} -result {1 1}

test crossings-run-3 "a missing netlist makes the tool exit non-zero" -body {
    set status [catch {exec tclsh [file join $crossings_root lib crossings.tcl] \
        -netlist [file join $crossings_scratch missing.spice] -out [file join $crossings_scratch missing]} output]
    list $status [lindex [split [string trim $output] \n] end]
} -match glob -result {1 {wires: no file */missing.spice}}

cleanupTests
