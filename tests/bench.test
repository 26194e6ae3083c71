# Bench measurements

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {units cli spec ngspice topology netlist size xschem emit} {
    source [file join $root lib $part.tcl]
}

# Run the sp bench on a made-up two-port in place of the block
proc sp_on {dut} {
    set sizing [size::read [file join $::root tests cases sizing_draft.tcl]]
    set deck [string map {{{vdd}} 2.5} [emit::bench sp $sizing]]
    set lines [split $deck \n]
    set deck [join [linsert $lines 1 $dut] \n]
    return [ngspice::run $deck {s11_max_db s21_db mu_min}]
}

# 50 ohm plus 0.5 nH: |S11| rises with frequency, worst at 10 GHz is -10.47 dB
set rising {.subckt lna9g5 RFIN RFOUT VCC VSS
r1 RFIN a 50
l1 a VSS 0.5n
rc RFIN RFOUT 1meg
r2 RFOUT VSS 50
.ends}

# 50 ohm plus 0.5 pF: |S11| falls with frequency, worst at 9 GHz is -9.54 dB
set falling {.subckt lna9g5 RFIN RFOUT VCC VSS
r1 RFIN a 50
c1 a VSS 0.5p
rc RFIN RFOUT 1meg
r2 RFOUT VSS 50
.ends}

test bench-s11-1 "worst S11 at the upper edge of 9 to 10 GHz" -constraints full -body {
    format %.2f [dict get [sp_on $rising] s11_max_db]
} -result -10.47

test bench-s11-2 "worst S11 at the lower edge of 9 to 10 GHz" -constraints full -body {
    format %.2f [dict get [sp_on $falling] s11_max_db]
} -result -9.54

# Matched 3 dB pi pad: F = 1 + (L - 1) T / 290 K with L = 10^0.3
set pad {.subckt lna9g5 RFIN RFOUT VCC VSS
rp1 RFIN VSS 292.4
rs1 RFIN RFOUT 17.615
rp2 RFOUT VSS 292.4
.ends}

proc nf_on {dut temp} {
    set sizing [size::read [file join $::root tests cases sizing_draft.tcl]]
    set lines [split [string map {{{vdd}} 2.5} [emit::bench noise $sizing]] \n]
    set deck [join [linsert $lines 1 $dut ".temp $temp"] \n]
    return [dict get [ngspice::run $deck {nf_db}] nf_db]
}

proc pad_nf {temp} {
    set loss [expr {pow(10, 0.3)}]
    return [expr {10 * log10(1 + ($loss - 1) * ($temp + 273.15) / 290.0)}]
}

test bench-nf-1 "NF of a 3 dB pad at 27 C is 3.075 dB, not 3.01 dB" -constraints full -body {
    set nf [nf_on $pad 27]
    puts "bench.test: pad at 27 C: NF [format %.3f $nf] dB, hand [format %.3f [pad_nf 27]] dB"
    expr {abs($nf - [pad_nf 27]) < 0.01}
} -result 1

test bench-nf-2 "NF of a 3 dB pad at 125 C is 3.741 dB" -constraints full -body {
    set nf [nf_on $pad 125]
    puts "bench.test: pad at 125 C: NF [format %.3f $nf] dB, hand [format %.3f [pad_nf 125]] dB"
    expr {abs($nf - [pad_nf 125]) < 0.01}
} -result 1

# Settle bench on made-up loads: window from 30 to 40 Rb1 C2 of the draft sizing
proc settle_on {dut} {
    set sizing [size::read [file join $::root tests cases sizing_draft.tcl]]
    set lines [split [string map {{{vdd}} 2.5} [emit::bench settle $sizing]] \n]
    set deck [join [linsert $lines 1 $dut] \n]
    return [ngspice::run $deck {settle_error_pct ripple_pct}]
}

proc draft_tau {} {
    set sizing [size::read [file join $::root tests cases sizing_draft.tcl]]
    return [expr {[dict get $sizing rb1 r] * [dict get $sizing c2 c]}]
}

# 1 mA of resistor current and 10 uA of 1 GHz sine: 2 % peak to peak
# The HBT nodes that the bench reads for its peak VCE, on a divider
set hbt_nodes "rn1 VCC x1 1meg\nrn2 x1 e1 1meg\nrn3 e1 VSS 1meg\nrn4 VCC c2 1meg\nrn5 c2 VSS 1meg\nrn6 VCC x3 1meg\nrn7 x3 VSS 1meg\nrn8 VCC d4 1meg\nrn9 d4 d5 1meg\nrn10 d5 VSS 1meg\nrn11 VCC c3 1meg\nrn12 c3 VSS 1meg"

set rippling ".subckt lna9g5 RFIN RFOUT VCC VSS
r1 VCC VSS 2.5k
i1 VCC VSS sin(0 10u 1g)
$hbt_nodes
.ends"

# 1 mA plus an RC charging current that is still flowing in the window
proc charging {c} {
    return ".subckt lna9g5 RFIN RFOUT VCC VSS\nr1 VCC VSS 2.5k\nr2 VCC a 2.5k\nc1 a VSS $c\n$::hbt_nodes\n.ends"
}

# Mean of (V/R) exp(-t/RC) over the window, against the 1 mA of r1
proc charging_error {c} {
    set tau [draft_tau]
    set rc [expr {2.5e3 * $c}]
    set start [expr {30 * $tau - 2e-9}]
    set stop [expr {40 * $tau - 2e-9}]
    set mean [expr {1e-3 * $rc / ($stop - $start) * (exp(-$start / $rc) - exp(-$stop / $rc))}]
    return [expr {100 * $mean / 1e-3}]
}

test bench-settle-1 "a 10 uA sine on 1 mA reads 2 % of ripple and no settling error" -constraints full -body {
    set figures [settle_on $rippling]
    puts [format "bench.test: sine load: ripple %.3f %%, settling error %.4f %%" \
        [dict get $figures ripple_pct] [dict get $figures settle_error_pct]]
    list [expr {abs([dict get $figures ripple_pct] - 2.0) < 0.05}] [expr {[dict get $figures settle_error_pct] < 0.01}]
} -result {1 1}

test bench-settle-2 "a charging current still flowing in the window reads as a settling error" -constraints full -body {
    set c [expr {[draft_tau] * 30 / 3.6 / 2.5e3}]
    set figures [settle_on [charging $c]]
    set hand [charging_error $c]
    puts [format "bench.test: RC load: settling error %.3f %%, hand %.3f %%" [dict get $figures settle_error_pct] $hand]
    expr {abs([dict get $figures settle_error_pct] - $hand) < 0.05 * $hand}
} -result 1

test bench-grid-1 "an f0 off the bench's 0.1 GHz grid is refused" -body {
    emit::sp_measures 9.55e9
} -returnCodes error -match glob -result "*not on the 0.1 GHz grid*"

test bench-grid-2 "f0 of 9.5 GHz is index 90" -body {
    regexp {s21db\[90\]} [emit::sp_measures 9.5e9]
} -result 1

cleanupTests
