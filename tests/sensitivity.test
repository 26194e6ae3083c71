# Mismatch sensitivity

package require tcltest 2.5
namespace import tcltest::*
set sensitivity_root [file dirname [file dirname [file normalize [info script]]]]
foreach part {units cli spec ngspice topology netlist size wires sensitivity} {
    source [file join $sensitivity_root lib $part.tcl]
}
if {[file normalize $argv0] eq [file normalize [info script]]} {
    testConstraint full [expr {[info exists env(LAMBDAMATCH_FULL)] && $env(LAMBDAMATCH_FULL) eq "1"}]
}
set sensitivity_spec [file join $sensitivity_root signoff lna9g5.limits.toml]
set sensitivity_scratch [file join $sensitivity_root build test sensitivity]
set sensitivity_cases [file join $sensitivity_root tests cases]

proc sensitivity_report {text} {
    puts "sensitivity.test: $text"
    flush stdout
}

proc sensitivity_devices {} {
    global sensitivity_root
    return [topology::devices [size::read [file join $sensitivity_root designs lna9g5 sizing.tcl]]]
}

# Run folders holding logs from tests/cases/ngspice_logs, {} leaving the log out
proc sensitivity_runs {name triples} {
    global sensitivity_cases sensitivity_scratch
    set jobs {}
    foreach {key expect log} $triples {
        set folder [file join $sensitivity_scratch $name [string map {" " -} $key]]
        file delete -force $folder
        file mkdir $folder
        if {$log ne ""} {
            file copy [file join $sensitivity_cases ngspice_logs $log] [file join $folder run.log]
        }
        lappend jobs [list $key $folder $expect]
    }
    return $jobs
}

test sensitivity-names-1 "each extracted HBT takes the schematic name whose labelled nets it sits on" -body {
    set text [wires::read_text [file join $sensitivity_cases hbt_extracted.spice]]
    set names [sensitivity::hbt_names $text [sensitivity_devices]]
    sensitivity_report "names: $names"
    set names
} -result {{X$25} Q5 {X$26} Q3 {X$27} Q6 {X$28} Q4 {X$43} Q1A {X$44} Q2}

test sensitivity-names-2 "an HBT that fits no schematic device fails" -body {
    set text [string map {"X\$27 c3 b2 x3" "X\$27 c3 b1 x3"} [wires::read_text [file join $sensitivity_cases hbt_extracted.spice]]]
    sensitivity::hbt_names $text [sensitivity_devices]
} -returnCodes error -result "sensitivity: X\$27 on c3, b1, x3 matches 0 schematic HBTs ()"

test sensitivity-names-3 "an HBT on numbered nets alone fits several devices and fails" -body {
    set text [string map {"X\$25 d5 d5 VSS" "X\$25 \\\$1 \\\$2 \\\$3"} [wires::read_text [file join $sensitivity_cases hbt_extracted.spice]]]
    sensitivity::hbt_names $text [sensitivity_devices]
} -returnCodes error -match glob -result "sensitivity: X\$25 on *matches 10 schematic HBTs (Q1A, Q1B, Q1C, Q1D, Q1E, Q2, Q3, Q6, Q4, Q5)"

test sensitivity-restrict-1 "mm_ok=0 goes on every other device with mismatch, continuation lines joined" -body {
    set text [wires::read_text [file join $sensitivity_cases hbt_extracted.spice]]
    set lines [split [sensitivity::restrict $text {X$26 X$29}] \n]
    list [lmap line $lines {expr {[string match "* mm_ok=0" $line] ? [lindex $line 0] : [continue]}}] \
        [lsearch -inline $lines {X$9 *}] [lsearch -inline $lines {X$37 *}] [lsearch -inline $lines {X$26 *}]
} -result [list {{X$25} {X$27} {X$28} {X$43} {X$44} {X$9} {X$31}} \
    {X$9 VCC c3 \$169 sub! sg13_hv_nmos w=1e-05 l=1e-06 as=3.4e-12 ad=1.9e-12  ps=2.068e-05 pd=1.038e-05 mm_ok=0} \
    {X$37 e1 VSS sub! inductor w=5u s=2.1u d=37u nr_r=1} \
    {X$26 x3 \$209 VSS sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1}]

test sensitivity-restrict-2 "every device keeps its mismatch in the all-on case" -body {
    set text [wires::read_text [file join $sensitivity_cases hbt_extracted.spice]]
    string first mm_ok [sensitivity::restrict $text *]
} -result -1

test sensitivity-cases-1 "cases are all on, the four groups, then each HBT by name" -body {
    set text [wires::read_text [file join $sensitivity_cases hbt_extracted.spice]]
    set cases [sensitivity::cases $text [sensitivity::hbt_names $text [sensitivity_devices]]]
    lmap case $cases {lrange $case 0 1}
} -result {{all {every device}} {hbt {6 npn13G2}} {rppd {1 rppd}} {mim {1 cap_cmim}} {mos {1 sg13_hv_nmos and sg13_hv_pmos}} {Q1A {X$43}} {Q2 {X$44}} {Q3 {X$26}} {Q4 {X$28}} {Q5 {X$25}} {Q6 {X$27}}}

# mean 2.5, sigma sqrt(((1.5^2 + 0.5^2) * 2) / 3) = 1.290994
test sensitivity-spread-1 "mean and sample standard deviation of four values" -body {
    lassign [sensitivity::spread {1 2 3 4}] mean sigma
    list $mean [format %.6f $sigma]
} -result {2.5 1.290994}

test sensitivity-summary-1 "a share is the case variance over the all-on variance" -body {
    set summary [sensitivity::summary {all {icc_ma {1 3}} rppd {icc_ma {1 2}}} icc_ma]
    list [lmap value [dict get $summary all icc_ma] {format %.4f $value}] \
        [lmap value [dict get $summary rppd icc_ma] {format %.4f $value}]
} -result {{2.0000 1.4142 1.0000} {1.5000 0.7071 0.2500}}

test sensitivity-summary-2 "an all-on case without spread fails" -body {
    sensitivity::summary {all {icc_ma {2 2 2}} rppd {icc_ma {1 2}}} icc_ma
} -returnCodes error -result "sensitivity: icc_ma does not vary with every mismatch on"

test sensitivity-logs-1 "a sample without its ngspice log fails" -body {
    sensitivity::samples [sensitivity_runs missing {
        {all supply 1} icc_ma icc_good.txt
        {all supply 2} icc_ma {}
    }]
} -returnCodes error -match glob -result "sensitivity: no ngspice log in */missing/all-supply-2"

test sensitivity-logs-2 "a figure that is not a number fails" -body {
    sensitivity::samples [sensitivity_runs garbled {
        {all supply 1} icc_ma icc_good.txt
        {all supply 2} icc_ma icc_garbled.txt
    }]
} -returnCodes error -match glob -result "sensitivity: ngspice printed no 'icc_ma' in */garbled/all-supply-2"

test sensitivity-logs-3 "a log without the figure fails" -body {
    sensitivity::samples [sensitivity_runs none {{all supply 1} icc_ma icc_none.txt}]
} -returnCodes error -match glob -result "sensitivity: ngspice printed no 'icc_ma' in */none/all-supply-1"

test sensitivity-logs-4 "good logs give the samples in seed order" -body {
    sensitivity::samples [sensitivity_runs good {
        {all supply 1} icc_ma icc_good.txt
        {all supply 2} icc_ma icc_good.txt
    }]
} -result {all {icc_ma {9.547941e-01 9.547941e-01}}}

# Shares of two rppd in series (tests/cases/two_rppd.spice), calculated from the kit's formula.
# resistors_mod_mismatch.lib runs each rppd's r3_cmc with sw_mman=1, nsmm_* of one
# sigma each, smm_rsh = 1.5 % um, smm_w = smm_l = 0.01 um^1.5. r3_cmc.va (sw_mmgeo = 0)
# then gives the relative variance of R as
#   (0.015)^2 / (W L) + (0.01 / sqrt(L))^2 / Weff^2 + (0.01 / sqrt(W))^2 / L^2
# with W = w + 0.006 um and L = l as the subcircuit passes them, Weff = W + 0.006 um.
# R1 (2 x 10 um) gives 1.418e-5 and R2 (4 x 20 um) 3.18e-6. Both bodies are about
# five squares and the supply current is VCC / (R1 + R2), so each share is its own
# variance over the sum: 0.817 for R1 and 0.183 for R2. With 800 seeds a share is
# known to about 7 %, and each must lie within 25 % of its hand value. A factor of 2 on
# either variance moves R2's share to 0.10 or 0.31, and unsquared sigmas give 0.43.
proc sensitivity_rppd_variance {w_um l_um} {
    set width [expr {$w_um + 0.006}]
    set length $l_um
    return [expr {0.015 ** 2 / ($width * $length) + (0.01 / sqrt($length)) ** 2 / ($width + 0.006) ** 2
        + (0.01 / sqrt($width)) ** 2 / $length ** 2}]
}

test sensitivity-share-1 "shares of two rppd in series agree with the kit's mismatch formula" -constraints full -body {
    set text [wires::read_text [file join $sensitivity_cases two_rppd.spice]]
    set corner [sensitivity::corner $sensitivity_spec tt]
    set cases {{all "every device" *} {R1 XR1 XR1} {R2 XR2 XR2}}
    set jobs [sensitivity::prepare $text $cases [list [list supply $corner icc_ma]] 800 [file join $sensitivity_scratch share]]
    sensitivity_report "running [llength $jobs] supply decks"
    ngspice::run_all $jobs 4 sensitivity.test
    set summary [sensitivity::summary [sensitivity::samples $jobs] icc_ma]
    set first [sensitivity_rppd_variance 2 10]
    set second [sensitivity_rppd_variance 4 20]
    set hand [dict create R1 [expr {$first / ($first + $second)}] R2 [expr {$second / ($first + $second)}]]
    set result {}
    foreach name {R1 R2} {
        set share [lindex [dict get $summary $name icc_ma] 2]
        sensitivity_report [format "%s: simulated share %.3f, hand calculation %.3f" $name $share [dict get $hand $name]]
        lappend result $name [expr {abs($share / [dict get $hand $name] - 1) < 0.25}]
    }
    lassign [dict get $summary all icc_ma] mean sigma
    sensitivity_report [format "all on: icc %.5f mA, sigma %.3f %%, hand calculation %.3f %%" $mean \
        [expr {100 * $sigma / $mean}] [expr {100 * sqrt($first + $second) / 2}]]
    set result
} -result {R1 1 R2 1}

test sensitivity-run-1 "the tool runs a small cell through every case in seconds" -constraints full -body {
    set out [file join $sensitivity_scratch tool]
    set status [catch {exec tclsh [file join $sensitivity_root lib sensitivity.tcl] \
        -netlist [file join $sensitivity_cases two_rppd.spice] -samples 8 -j 4 -out $out 2>@1} output]
    if {$status} {
        error $output
    }
    set table [wires::read_text [file join $out table.md]]
    sensitivity_report "table:\n$table"
    set rows {}
    foreach line [lrange [split [string trim $table] \n] 2 end] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        lappend rows [lindex $cells 0] [list [lindex $cells 4] [lindex $cells 7]]
    }
    list [dict keys $rows] [dict get $rows all] [dict get $rows hbt] [dict get $rows mos] \
        [expr {[lindex [dict get $rows rppd] 0] > 0.5}]
} -result {{all hbt rppd mim mos} {1.000 1.000} {0.000 0.000} {0.000 0.000} 1}

test sensitivity-run-2 "an unknown corner makes the tool exit non-zero" -body {
    set status [catch {exec tclsh [file join $sensitivity_root lib sensitivity.tcl] \
        -netlist [file join $sensitivity_cases two_rppd.spice] -corner nowhere -samples 2 \
        -out [file join $sensitivity_scratch nowhere]} output]
    list $status [lindex [split [string trim $output] \n] end]
} -match glob -result {1 {sensitivity: * has no corner nowhere}}

test sensitivity-names-4 "instances in parallel share out the schematic's lettered names in netlist order" -body {
    set text [wires::read_text [file join $sensitivity_cases hbt_extracted.spice]]
    set extra [join [lmap index {90 91 92 93} {format "X\$%d x1 b1 e1 sub! npn13G2 le=9e-07 we=7e-08 Nx=2 m=1" $index}] \n]
    set text [string map [list ".ENDS" "$extra\n.ENDS" ".ends" "$extra\n.ends"] $text]
    lmap {instance name} [sensitivity::hbt_names $text [sensitivity_devices]] {expr {[string match Q1* $name] ? "$instance=$name" : [continue]}}
} -result {{X$43=Q1A} {X$90=Q1B} {X$91=Q1C} {X$92=Q1D} {X$93=Q1E}}

test sensitivity-names-5 "one instance more than the schematic holds fails" -body {
    set text [wires::read_text [file join $sensitivity_cases hbt_extracted.spice]]
    set extra [join [lmap index {90 91 92 93 94} {format "X\$%d x1 b1 e1 sub! npn13G2 le=9e-07 we=7e-08 Nx=2 m=1" $index}] \n]
    set text [string map [list ".ENDS" "$extra\n.ENDS" ".ends" "$extra\n.ends"] $text]
    sensitivity::hbt_names $text [sensitivity_devices]
} -returnCodes error -match glob -result "*X\$94 is one more instance on x1, b1, e1*"

cleanupTests
