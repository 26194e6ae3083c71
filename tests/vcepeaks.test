# Peak VCE characterisation

package require tcltest 2.5
namespace import tcltest::*
set vp_root [file dirname [file dirname [file normalize [info script]]]]
foreach part {units cli spec ngspice topology netlist size wires vcepeaks} {
    source [file join $vp_root lib $part.tcl]
}

proc vp_report {text} {
    puts "vcepeaks.test: $text"
    flush stdout
}

# Figures of one run with Q1 and Q2 given, every other device at 0.5 V
proc vp_run {q1 q2} {
    set peak [expr {max($q1, $q2, 0.5)}]
    return [dict create vce_q1 $q1 vce_q2 $q2 vce_q3 0.5 vce_q4 0.5 vce_q5 0.5 vce_q6 0.5 vce_peak_v $peak]
}

test vcepeaks-1 "the worst run of a case is picked, whichever run comes first, with its device" -body {
    set one [dict create {startup_slow_hot 1} [vp_run 1.49 1.2] {startup_slow_hot 2} [vp_run 1.2 1.51]]
    set two [dict create {startup_slow_hot 2} [vp_run 1.2 1.51] {startup_slow_hot 1} [vp_run 1.49 1.2]]
    list [vcepeaks::summary $one 1.5] [vcepeaks::summary $two 1.5]
} -result {{{startup_slow_hot 2 1.51 Q2 2 1}} {{startup_slow_hot 2 1.51 Q2 2 1}}}

test vcepeaks-2 "a peak of exactly 1.5 V is not counted over the limit, 1.5001 V is" -body {
    set runs [dict create {drive_fast_cold 1} [vp_run 1.5 1.2] {drive_fast_cold 2} [vp_run 1.5001 1.2]]
    lindex [vcepeaks::summary $runs 1.5] 0 end
} -result 1

test vcepeaks-3 "a run without a device's peak fails" -body {
    vcepeaks::summary [dict create {drive_fast_cold 1} [dict remove [vp_run 1.4 1.2] vce_q6]] 1.5
} -returnCodes error -result {vcepeaks: drive_fast_cold 1 printed no number for vce_q6}

test vcepeaks-4 "a garbled peak fails" -body {
    vcepeaks::summary [dict create {drive_fast_cold 1} [dict replace [vp_run 1.4 1.2] vce_peak_v nan]] 1.5
} -returnCodes error -result {vcepeaks: drive_fast_cold 1 printed no number for vce_peak_v}

test vcepeaks-5 "the tone replaces the source resistor with -20 dBm from 50 ohm and bounds the step to 32 points a period" -body {
    set deck "* t\nxdut rfin rfout vcc 0 lna9g5\nrin rfin 0 50\n.control\ntran 20p 8.7e-07\n.endc"
    set toned [vcepeaks::tone_deck $deck 9.5e9 50 -20]
    regexp {sin\(0 (\S+) } $toned -> emf
    regexp {tran 20p 8.7e-07 0 (\S+)} $toned -> step
    # EMF sqrt(8 x 50 ohm x 10 uW), worked out here
    set hand [expr {sqrt(8 * 50 * 1e-5)}]
    vp_report [format "EMF %s V against %.6f V, step %s s against %.4e s" $emf $hand $step [expr {1 / (32 * 9.5e9)}]]
    list [expr {abs($emf / $hand - 1) < 1e-5}] [expr {abs($step * 32 * 9.5e9 - 1) < 1e-5}] \
        [regexp {\nrin rfin 0 } $toned] [regexp {\nrsrc src rfin 50\n} $toned]
} -result {1 1 0 1}

test vcepeaks-6 "a settle bench without its source resistor cannot take the tone" -body {
    vcepeaks::tone_deck "* t\n.control\ntran 20p 8.7e-07\n.endc" 9.5e9 50 -20
} -returnCodes error -match glob -result {vcepeaks: the settle bench has no*}

test vcepeaks-7 "the limit is the specification's vce_drive maximum" -body {
    vcepeaks::spec_limit [file join $vp_root signoff lna9g5.limits.toml]
} -result 1.5

test vcepeaks-8 "a specification without the vce_drive row fails" -body {
    vcepeaks::spec_limit [file join $vp_root tests cases vcepeaks_no_row.toml]
} -returnCodes error -match glob -result {vcepeaks: *vcepeaks_no_row.toml has no row vce_drive}

test vcepeaks-9 "a vce_drive row whose maximum is no number fails" -body {
    vcepeaks::spec_limit [file join $vp_root tests cases vcepeaks_garbled_row.toml]
} -returnCodes error -match glob -result {vcepeaks: *row vce_drive has no number under max}

cleanupTests
