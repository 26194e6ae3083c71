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
    puts "bench.test: pad at 27 C: NF [format %.3f $nf] dB, worked out [format %.3f [pad_nf 27]] dB"
    expr {abs($nf - [pad_nf 27]) < 0.01}
} -result 1

test bench-nf-2 "NF of a 3 dB pad at 125 C is 3.741 dB" -constraints full -body {
    set nf [nf_on $pad 125]
    puts "bench.test: pad at 125 C: NF [format %.3f $nf] dB, worked out [format %.3f [pad_nf 125]] dB"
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
    puts [format "bench.test: RC load: settling error %.3f %%, worked out %.3f %%" [dict get $figures settle_error_pct] $hand]
    expr {abs([dict get $figures settle_error_pct] - $hand) < 0.05 * $hand}
} -result 1

test bench-grid-1 "an f0 off the bench's 0.1 GHz grid is refused" -body {
    emit::sp_measures 9.55e9 {9e9 10e9}
} -returnCodes error -match glob -result "*not on the 0.1 GHz grid*"

test bench-grid-2 "f0 of 9.5 GHz is index 90" -body {
    regexp {s21db\[90\]} [emit::sp_measures 9.5e9 {9e9 10e9}]
} -result 1

test bench-grid-3 "the S11 band takes its indices from the band, 6.6 to 7.4 GHz at 7 GHz" -body {
    regexp -inline {s11db\[\d+,\d+\]} [emit::sp_measures 7e9 [size::default_band 7e9]]
} -result {{s11db[61,69]}}

test bench-grid-4 "a band past the bench's sweep is refused" -body {
    emit::sp_measures 9.5e9 {9e9 31e9}
} -returnCodes error -match glob -result "*does not fit the sp bench's 0.5 to 30 GHz grid*"

# Compression bench around a made-up two-port, at the draft sizing's short settling
proc p1db_on {dut} {
    set sizing [size::read [file join $::root tests cases sizing_draft.tcl]]
    set lines [split [string map {{{vdd}} 2.5} [emit::bench p1db $sizing]] \n]
    set deck [join [linsert $lines 1 $dut] \n]
    return [ngspice::run $deck {gain_ss_db ip1db_dbm vce_peak_v p1db_lo_dbm p1db_hi_dbm vout_lo_v vout_hi_v vout_ss_v}]
}

# Gain in dB of an output amplitude into 50 ohm over an available power in dBm
proc power_gain {amplitude level} {
    return [expr {10 * log10($amplitude ** 2 / 100.0 / (1e-3 * 10 ** ($level / 10.0)))}]
}

# Fundamental of A tanh(k x sin t) by the trapezoid rule over one period
proc tanh_fundamental {gain k x} {
    set steps 4096
    set sum 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set t [expr {2 * 3.141592653589793 * $i / $steps}]
        set sum [expr {$sum + tanh($k * $x * sin($t)) * sin($t)}]
    }
    return [expr {$gain * 2 * $sum / $steps}]
}

# Input amplitude at RFIN where the tanh stage is 1 dB under its small-signal gain, by bisection
proc tanh_p1db_dbm {gain k} {
    set low 1e-4
    set high 1.0
    for {set pass 0} {$pass < 60} {incr pass} {
        set x [expr {sqrt($low * $high)}]
        set ratio [expr {20 * log10([tanh_fundamental $gain $k $x] / ($gain * $k * $x))}]
        if {$ratio > -1} {
            set low $x
        } else {
            set high $x
        }
    }
    # 50 ohm into 50 ohm: EMF twice the amplitude at RFIN, P = EMF^2 / (8 Rs)
    set emf [expr {2 * $x}]
    return [expr {10 * log10($emf ** 2 / 400.0 / 1e-3)}]
}

# Matched input and a tanh output stage, small-signal gain 20 dB into 50 ohm
set tanh_stage ".subckt lna9g5 RFIN RFOUT VCC VSS
rin RFIN VSS 50
bout RFOUT VSS V = tanh(10 * v(RFIN))
$hbt_nodes
.ends"

# Linear interpolation between the transient's own timepoints reads a sine about
# 0.04 dB low at 32 points a period, so the gain is held to 0.05 dB
test bench-p1db-1 "the 1 dB point of a tanh stage matches its fundamental computed in Tcl within 0.1 dB" -constraints full -body {
    set figures [p1db_on $tanh_stage]
    set hand [tanh_p1db_dbm 1.0 10]
    puts [format "bench.test: tanh stage: gain %.3f dB (worked out 20.000), ip1db %.3f dBm, worked out %.3f dBm" \
        [dict get $figures gain_ss_db] [dict get $figures ip1db_dbm] $hand]
    list [expr {abs([dict get $figures gain_ss_db] - 20.0) < 0.05}] [expr {abs([dict get $figures ip1db_dbm] - $hand) < 0.1}]
} -result {1 1}

# ip1db recomputed in Tcl from the amplitudes that the run printed at its two bracketing levels
proc recomputed_ip1db {figures} {
    set small [power_gain [dict get $figures vout_ss_v] -40]
    set lo [dict get $figures p1db_lo_dbm]
    set hi [dict get $figures p1db_hi_dbm]
    set gain_lo [power_gain [dict get $figures vout_lo_v] $lo]
    set gain_hi [power_gain [dict get $figures vout_hi_v] $hi]
    return [expr {$lo + ($hi - $lo) * ($gain_lo - ($small - 1)) / ($gain_lo - $gain_hi)}]
}

# Block at tt from the committed sizing, spirals by the project's model
proc block_run {bench expect} {
    set sizing [size::read [file join $::root designs lna9g5 sizing.tcl]]
    set deck [ngspice::deck $bench [ngspice::typical] [netlist::spice $sizing model]]
    return [ngspice::run $deck $expect]
}

test bench-p1db-2 "gain_ss_db of the block at tt is S21 of the sp bench within 0.3 dB" -constraints full -body {
    set p1db [block_run p1db {gain_ss_db ip1db_dbm vce_peak_v p1db_lo_dbm p1db_hi_dbm vout_ss_v vout_lo_v vout_hi_v}]
    set sp [block_run sp {s21_db}]
    set ::block_p1db $p1db
    puts [format "bench.test: block at tt: gain_ss %.3f dB, S21 %.3f dB" [dict get $p1db gain_ss_db] [dict get $sp s21_db]]
    expr {abs([dict get $p1db gain_ss_db] - [dict get $sp s21_db]) < 0.3}
} -result 1

test bench-p1db-3 "ip1db of the block at tt equals the interpolation recomputed from its two bracketing amplitudes" -constraints full -body {
    if {![info exists ::block_p1db]} {
        set ::block_p1db [block_run p1db {gain_ss_db ip1db_dbm vce_peak_v p1db_lo_dbm p1db_hi_dbm vout_ss_v vout_lo_v vout_hi_v}]
    }
    set figures $::block_p1db
    set hand [recomputed_ip1db $figures]
    puts [format "bench.test: block at tt: ip1db %.3f dBm between %.3f and %.3f dBm, worked out %.3f dBm" \
        [dict get $figures ip1db_dbm] [dict get $figures p1db_lo_dbm] [dict get $figures p1db_hi_dbm] $hand]
    list [expr {abs([dict get $figures ip1db_dbm] - $hand) < 0.01}] \
        [expr {[dict get $figures p1db_lo_dbm] < [dict get $figures ip1db_dbm] && [dict get $figures ip1db_dbm] < [dict get $figures p1db_hi_dbm]}]
} -result {1 1}

test bench-p1db-4 "a stage that never compresses reads the top level, 0 dBm" -constraints full -body {
    set linear ".subckt lna9g5 RFIN RFOUT VCC VSS\nrin RFIN VSS 50\nein RFOUT VSS RFIN VSS 10\n$::hbt_nodes\n.ends"
    set figures [p1db_on $linear]
    list [expr {abs([dict get $figures gain_ss_db] - 20.0) < 0.05}] [format %.2f [dict get $figures ip1db_dbm]]
} -result {1 0.00}

# Peak VCE: Q1's nodes follow the input ten times over, so each drive level gives its own peak
set scaled_q1 ".subckt lna9g5 RFIN RFOUT VCC VSS
rin RFIN VSS 50
eout RFOUT VSS RFIN VSS 10
ex1 x1 VSS RFIN VSS 10
ec2 c2 VSS RFIN VSS 10
re1 e1 VSS 1k
rx3 x3 VSS 1k
rd4 d4 VSS 1k
rd5 d5 VSS 1k
rc3 c3 VSS 1k
.ends"

test bench-vce-1 "the p1db bench reads peak VCE at -20 dBm, not at the last level it ran" -constraints full -body {
    set figures [p1db_on $scaled_q1]
    # EMF sqrt(8 x 50 ohm x 10 uW), half of it at RFIN, ten times at x1
    set hand [expr {10 * sqrt(8 * 50 * 1e-5) / 2}]
    puts [format "bench.test: scaled Q1 nodes: vce_peak %.4f V, worked out %.4f V" [dict get $figures vce_peak_v] $hand]
    expr {abs([dict get $figures vce_peak_v] - $hand) < 0.002}
} -result 1

# Nodes held by sources: VCE of Q1 and of Q6 set apart, every other device at 0.5 V
proc held_nodes {q1 q6} {
    return [join [list "vx1 x1 VSS $q1" "ve1 e1 VSS 0" "vc2 c2 x1 0.5" "vx3 x3 VSS 0.5" \
        "vd4 d4 d5 0.5" "vd5 d5 VSS 0.5" "vc3 c3 x3 $q6"] \n]
}

proc settle_peak {q1 q6} {
    set dut ".subckt lna9g5 RFIN RFOUT VCC VSS\nr1 VCC VSS 2.5k\n[held_nodes $q1 $q6]\n.ends"
    set figures [settle_on $dut]
    return [format %.3f [dict get $figures vce_peak_v]]
}

test bench-vce-2 "the settle bench picks the greater of Q1 and Q6 whichever holds it" -constraints full -body {
    list [settle_peak 1.7 1.2] [settle_peak 1.2 1.7]
} -result {1.700 1.700}

test bench-vce-3 "a VCE peak in the first period of the p1db run is read" -constraints full -body {
    # Q1's collector rises to 1.6 V at 26.3 ps, on the bench's grid, and falls back to 1 V
    set dut ".subckt lna9g5 RFIN RFOUT VCC VSS\nrin RFIN VSS 50\nein RFOUT VSS RFIN VSS 10\nvx1 x1 VSS pwl(0 1 26.3158p 1.6 52.6316p 1 1 1)\n[join [lrange [split [held_nodes 0 0.5] \n] 1 end] \n]\n.ends"
    set figures [p1db_on $dut]
    format %.3f [dict get $figures vce_peak_v]
} -result 1.600

# Drive bench: the compression bench's -20 dBm level alone
proc drive_on {dut} {
    set sizing [size::read [file join $::root tests cases sizing_draft.tcl]]
    set lines [split [string map {{{vdd}} 2.5} [emit::bench drive $sizing]] \n]
    return [ngspice::run [join [linsert $lines 1 $dut] \n] {vce_peak_v}]
}

test bench-drive-1 "the drive bench reads the peak VCE of the -20 dBm level" -constraints full -body {
    set figures [drive_on $scaled_q1]
    set hand [expr {10 * sqrt(8 * 50 * 1e-5) / 2}]
    puts [format "bench.test: scaled Q1 nodes, drive bench: vce_peak %.4f V, worked out %.4f V" [dict get $figures vce_peak_v] $hand]
    expr {abs([dict get $figures vce_peak_v] - $hand) < 0.002}
} -result 1

test bench-drive-2 "the drive bench on the block at tt reads the peak VCE that the p1db bench reads at -20 dBm" -constraints full -body {
    if {![info exists ::block_p1db]} {
        set ::block_p1db [block_run p1db {gain_ss_db ip1db_dbm vce_peak_v p1db_lo_dbm p1db_hi_dbm vout_ss_v vout_lo_v vout_hi_v}]
    }
    set drive [block_run drive {vce_peak_v}]
    puts [format "bench.test: block at tt: drive bench %.4f V, p1db bench at -20 dBm %.4f V" \
        [dict get $drive vce_peak_v] [dict get $::block_p1db vce_peak_v]]
    expr {abs([dict get $drive vce_peak_v] - [dict get $::block_p1db vce_peak_v]) < 0.001}
} -result 1

test bench-vce-4 "a bench whose HBT node is missing from the block fails" -constraints full -body {
    set dut ".subckt lna9g5 RFIN RFOUT VCC VSS\nr1 VCC VSS 2.5k\n[join [lsearch -all -inline -not -regexp [split [held_nodes 1.0 1.0] \n] {^v(x3|c3) }] \n]\n.ends"
    settle_on $dut
} -returnCodes error -match glob -result "*ngspice*"

# Proof of the sp bench: S parameters at f0 from the port voltages of two AC
# runs, one port driven each by a 2 V EMF behind 50 ohm and the other loaded
# by 50 ohm, so that the incident wave is 1 V: with port 1 driven S11 = V1 - 1
# and S21 = V2, with port 2 driven S22 = V2 - 1 and S12 = V1

# The emitted sp bench, printing S11 at f0 and the four phases at f0 as well
proc sp_with_phases {subckt} {
    set extra [join {
        "let f_at = real(frequency[90])"
        "let s11_db = s11db[90]"
        "let p11 = cph(s_1_1) * 180 / pi"
        "let p21 = cph(s_2_1) * 180 / pi"
        "let p12 = cph(s_1_2) * 180 / pi"
        "let p22 = cph(s_2_2) * 180 / pi"
        "let s11_deg = p11[90]"
        "let s21_deg = p21[90]"
        "let s12_deg = p12[90]"
        "let s22_deg = p22[90]"
        "print f_at s11_db s11_deg s21_deg s12_deg s22_deg"
    } \n]
    set deck [ngspice::deck sp [ngspice::typical] $subckt]
    if {![string match "*\nprint s21_db s11_max_db*" $deck]} {
        error "the sp bench no longer prints its figures where this proof adds its own"
    }
    set deck [string map [list "\nprint s21_db s11_max_db" "\n$extra\nprint s21_db s11_max_db"] $deck]
    return [ngspice::run $deck {f_at s11_db s11_deg s21_deg s12_deg s22_deg s21_db s12_db s22_db}]
}

# Port voltages at 9.5 GHz with one port driven: {v1re v1im v2re v2im}
proc ac_ports {subckt driven} {
    set here [expr {$driven == 1 ? "rfin" : "rfout"}]
    set there [expr {$driven == 1 ? "rfout" : "rfin"}]
    set lines [list "* sp proof: port $driven driven" {*}[ngspice::preamble [ngspice::typical] $subckt 0 {}] \
        "xdut rfin rfout vcc 0 lna9g5" "vcc vcc 0 2.5" "vs src 0 dc 0 ac 2" "rsrc src $here 50" "rload $there 0 50" \
        ".control" "set num_threads=1" "ac lin 1 9.5e9 9.5e9" \
        "let v1re = real(v(rfin))" "let v1im = imag(v(rfin))" "let v2re = real(v(rfout))" "let v2im = imag(v(rfout))" \
        "print v1re v1im v2re v2im" ".endc" ".end"]
    set figures [ngspice::run [join $lines \n] {v1re v1im v2re v2im}]
    return [lmap key {v1re v1im v2re v2im} {dict get $figures $key}]
}

# dB and degrees of a complex number {re im}
proc db_deg {c} {
    lassign $c re im
    return [list [expr {10 * log10($re * $re + $im * $im)}] [expr {atan2($im, $re) * 180 / 3.141592653589793}]]
}

# Difference of two angles in degrees, within -180 to 180
proc angle_diff {a b} {
    set d [expr {fmod($a - $b, 360.0)}]
    if {$d > 180} { set d [expr {$d - 360}] }
    if {$d < -180} { set d [expr {$d + 360}] }
    return $d
}

# The four S parameters of the bench beside those of the AC runs, as a list of
# problems: more than 0.05 dB or 1 degree apart
proc sp_proof {subckt label} {
    set bench [sp_with_phases $subckt]
    if {abs([dict get $bench f_at] - 9.5e9) > 1.0} {
        error "the sp bench's index 90 is at [dict get $bench f_at] Hz, not 9.5 GHz"
    }
    lassign [ac_ports $subckt 1] v1re v1im v2re v2im
    set ac(11) [list [expr {$v1re - 1.0}] $v1im]
    set ac(21) [list $v2re $v2im]
    lassign [ac_ports $subckt 2] v1re v1im v2re v2im
    set ac(22) [list [expr {$v2re - 1.0}] $v2im]
    set ac(12) [list $v1re $v1im]
    set problems {}
    foreach s {11 21 12 22} {
        lassign [db_deg $ac($s)] db deg
        set bdb [dict get $bench s${s}_db]
        set bdeg [dict get $bench s${s}_deg]
        puts [format "bench.test: %s S%s: sp %.3f dB %.2f deg, AC %.3f dB %.2f deg" $label $s $bdb $bdeg $db $deg]
        if {abs($bdb - $db) > 0.05 || abs([angle_diff $bdeg $deg]) > 1.0} {
            lappend problems "S$s: sp $bdb dB $bdeg deg, AC $db dB $deg deg"
        }
    }
    return $problems
}

test bench-sp-proof-1 "the block's S parameters at 9.5 GHz at tt from the sp bench are those from the AC port voltages within 0.05 dB and 1 degree" -constraints full -body {
    set sizing [size::read [file join $::root designs lna9g5 sizing.tcl]]
    sp_proof [netlist::spice $sizing model] "block at tt"
} -result {}

# A made-up non-reciprocal two-port: 50 ohm at each port, 0.1 S forward and
# 1 mS reverse transconductance. Its S matrix, worked out in the test as S = (I - Z0 Y)(I + Z0 Y)^-1
# with Y = [[0.02 0.001] [0.1 0.02]], is [[0.25 -0.1] [-10 0.25]] / 3.75:
# S21 8.52 dB at 180 degrees, S12 -31.48 dB at 180 degrees, S11 = S22 -23.52 dB
set one_way {.subckt lna9g5 RFIN RFOUT VCC VSS
r1 RFIN VSS 50
r2 RFOUT VSS 50
g21 RFOUT VSS RFIN VSS 0.1
g12 RFIN VSS RFOUT VSS 0.001
.ends}

proc s_worked_out {y11 y12 y21 y22} {
    set a11 [expr {1 - 50 * $y11}]; set a12 [expr {-50 * $y12}]
    set a21 [expr {-50 * $y21}]; set a22 [expr {1 - 50 * $y22}]
    set b11 [expr {1 + 50 * $y11}]; set b12 [expr {50 * $y12}]
    set b21 [expr {50 * $y21}]; set b22 [expr {1 + 50 * $y22}]
    set det [expr {$b11 * $b22 - $b12 * $b21}]
    set i11 [expr {$b22 / $det}]; set i12 [expr {-$b12 / $det}]
    set i21 [expr {-$b21 / $det}]; set i22 [expr {$b11 / $det}]
    return [list [expr {$a11 * $i11 + $a12 * $i21}] [expr {$a11 * $i12 + $a12 * $i22}] \
        [expr {$a21 * $i11 + $a22 * $i21}] [expr {$a21 * $i12 + $a22 * $i22}]]
}

test bench-sp-proof-2 "on a one-way two-port the sp bench reads S21 and S12 as the test works them out, not swapped" -constraints full -body {
    lassign [s_worked_out 0.02 0.001 0.1 0.02] s11 s12 s21 s22
    set bench [sp_with_phases $one_way]
    set result {}
    foreach name {s21 s12 s22} value [list $s21 $s12 $s22] {
        set hand [expr {20 * log10(abs($value))}]
        puts [format "bench.test: one-way two-port %s: bench %.3f dB, worked out %.3f dB" $name [dict get $bench ${name}_db] $hand]
        lappend result $name [expr {abs([dict get $bench ${name}_db] - $hand) < 0.05}]
    }
    lappend result s21_deg [expr {abs([angle_diff [dict get $bench s21_deg] 180.0]) < 1.0}]
    set result
} -result {s21 1 s12 1 s22 1 s21_deg 1}

test bench-sp-proof-3 "the AC proof itself catches S21 and S12 swapped: one-way two-port, its reverse as the reference" -constraints full -body {
    set reverse [string map {"g21 RFOUT VSS RFIN VSS 0.1" "g21 RFOUT VSS RFIN VSS 0.001" "g12 RFIN VSS RFOUT VSS 0.001" "g12 RFIN VSS RFOUT VSS 0.1"} $one_way]
    set bench [sp_with_phases $one_way]
    lassign [ac_ports $reverse 1] v1re v1im v2re v2im
    lassign [db_deg [list $v2re $v2im]] swapped
    expr {abs([dict get $bench s21_db] - $swapped) > 30}
} -result 1

# Proof of the noise bench on the block: .sp noise's NF at 50 ohm is referred
# to the circuit's temperature (300.15 K at tt), the bench's to 290 K, so the
# two differ by the factor on F - 1 at most
test bench-noise-proof-1 "the block's nf_db at tt is .sp noise's NF at 50 ohm within 0.2 dB" -constraints full -body {
    set sizing [size::read [file join $::root designs lna9g5 sizing.tcl]]
    set subckt [netlist::spice $sizing model]
    set bench [dict get [ngspice::run [ngspice::deck noise [ngspice::typical] $subckt] {nf_db}] nf_db]
    set lines [list "* noise proof: sp noise" {*}[ngspice::preamble [ngspice::typical] $subckt 0 {}] \
        "xdut rfin rfout vcc 0 lna9g5" "vcc vcc 0 2.5" \
        "vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50" "vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" "set num_threads=1" "sp lin 1 9.5e9 9.5e9 1" "let nf_sp = real(NF)" "print nf_sp" ".endc" ".end"]
    set sp [dict get [ngspice::run [join $lines \n] {nf_sp}] nf_sp]
    puts [format "bench.test: block at tt: noise bench %.3f dB, .sp noise %.3f dB" $bench $sp]
    expr {abs($bench - $sp) < 0.2}
} -result 1

# Proof of the supply bench: icc_ma against the branch currents of every DC
# path from VCC, each read by a 0 V source put in series in a copy of the block
test bench-supply-proof-1 "the block's icc_ma at tt is the sum of its five VCC branch currents within 0.1 %" -constraints full -body {
    set sizing [size::read [file join $::root designs lna9g5 sizing.tcl]]
    set subckt [netlist::spice $sizing model]
    set icc [dict get [ngspice::run [ngspice::deck supply [ngspice::typical] $subckt] {icc_ma}] icc_ma]
    set lines {}
    set meters {}
    set others {}
    foreach line [split $subckt \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {[string match .* $name] || "VCC" ni [lrange $words 1 end]} {
            lappend lines $line
        } elseif {$name in {xr1 xrfeed xmp1 xmp2 xmf}} {
            lappend lines [regsub -all {(^|\s)VCC(?=\s|$)} $line "\\1vcc_$name"] "vam_$name VCC vcc_$name 0"
            lappend meters $name
        } else {
            lappend lines $line
            lappend others [lindex $words 0]
        }
    }
    # Any other element on VCC must be a capacitor, which carries no current at DC
    set stray [lsearch -all -inline -not -nocase -glob $others xc*]
    if {[llength $stray]} {
        error "elements on VCC that the proof does not meter: $stray"
    }
    set body [list "* supply proof" {*}[ngspice::preamble [ngspice::typical] [join $lines \n] 0 {}] \
        "xdut rfin rfout vcc 0 lna9g5" "vcc vcc 0 2.5" "rin rfin 0 50" "rout rfout 0 50" \
        ".control" "set num_threads=1" "op"]
    foreach name $meters {
        lappend body "let i_$name = i(v.xdut.vam_$name) * 1000"
    }
    set names [lmap name $meters {string cat i_ $name}]
    lappend body "print [join $names]" ".endc" ".end"
    set branches [ngspice::run [join $body \n] $names]
    set sum 0.0
    dict for {name value} $branches {
        set sum [expr {$sum + $value}]
    }
    puts [format "bench.test: block at tt: icc_ma %.4f, branches %s, sum %.4f mA" $icc \
        [join [lmap {name value} $branches {format "%s %.4f" $name $value}] ", "] $sum]
    list [llength $meters] [expr {abs($sum / $icc - 1) < 1e-3}]
} -result {5 1}

# Proof of the stress bench. On the block: Q2's base from the divider R1, R3
# over the Q4 and Q5 diodes, less the base currents of Q2 and Q6 through R1 || R3,
# then VCE of Q1 = Vb2 - VBE2 - Ve1 and of Q3 = Vb2 - VBE6, each VBE from the
# operating point; the bench's vce_max_v must be the greater of the two
test bench-stress-proof-1 "the block's vce_max_v at tt is the greater VCE worked from the divider ratio and the VBEs within 5 mV" -constraints full -body {
    set sizing [size::read [file join $::root designs lna9g5 sizing.tcl]]
    set deck [ngspice::deck stress [ngspice::typical] [netlist::spice $sizing model]]
    set extra [join {
        "let vd4 = v(xdut.d4)"
        "let vbe2 = v(xdut.b2) - v(xdut.x1)"
        "let vbe6 = v(xdut.b2) - v(xdut.x3)"
        "let ve1 = v(xdut.e1)"
        "let ib = @q.xdut.xq2.qnpn13g2[ib] + @q.xdut.xq6.qnpn13g2[ib]"
        "print vd4 vbe2 vbe6 ve1 ib"
    } \n]
    set deck [string map [list "\nprint vce_q1" "\n$extra\nprint vce_q1"] $deck]
    set op [ngspice::run $deck {vd4 vbe2 vbe6 ve1 ib vce_q1 vce_q3 vce_max_v}]
    set r1 [dict get $sizing r1 r]
    set r3 [dict get $sizing r3 r]
    set vcc 2.5
    dict with op {
        set vb2 [expr {$vd4 + ($vcc - $vd4) * $r3 / ($r1 + $r3) - $ib * $r1 * $r3 / ($r1 + $r3)}]
        set q1 [expr {$vb2 - $vbe2 - $ve1}]
        set q3 [expr {$vb2 - $vbe6}]
    }
    set hand [expr {max($q1, $q3)}]
    puts [format "bench.test: block at tt: Vb2 from the divider %.4f V, VCE Q1 %.4f (bench %.4f), Q3 %.4f (bench %.4f), vce_max_v %.4f, worked out %.4f V" \
        $vb2 $q1 [dict get $op vce_q1] $q3 [dict get $op vce_q3] [dict get $op vce_max_v] $hand]
    expr {abs([dict get $op vce_max_v] - $hand) < 0.005}
} -result 1

# HBT nodes held by sources: VCE of Q1 = a, of Q2 0.25, of Q3 0.3, of Q4 and
# Q5 0.2, of Q6 = b
proc held_vce {a b} {
    return [join [list ".subckt lna9g5 RFIN RFOUT VCC VSS" "r1 VCC VSS 2.5k" \
        "ve1 e1 VSS 0.1" "vx1 x1 VSS [expr {0.1 + $a}]" "vc2 c2 VSS [expr {0.35 + $a}]" \
        "vx3 x3 VSS 0.3" "vd4 d4 VSS 0.4" "vd5 d5 VSS 0.2" "vc3 c3 VSS [expr {0.3 + $b}]" ".ends"] \n]
}

proc stress_on {dut} {
    set sizing [size::read [file join $::root tests cases sizing_draft.tcl]]
    set lines [split [string map {{{vdd}} 2.5} [emit::bench stress $sizing]] \n]
    return [ngspice::run [join [linsert $lines 1 $dut] \n] {vce_q1 vce_q6 vce_max_v}]
}

test bench-stress-pick-1 "the stress bench picks the greatest VCE with the greater first (Q1) and last (Q6)" -constraints full -body {
    set first [stress_on [held_vce 1.0 0.5]]
    set last [stress_on [held_vce 0.5 1.0]]
    lmap figures [list $first $last] {format %.3f [dict get $figures vce_max_v]}
} -result {1.000 1.000}

test bench-stress-pick-2 "a VCE just over another is picked, and just under it is not" -constraints full -body {
    set over [stress_on [held_vce 0.5 0.501]]
    set under [stress_on [held_vce 0.5 0.499]]
    lmap figures [list $over $under] {format %.3f [dict get $figures vce_max_v]}
} -result {0.501 0.500}

cleanupTests
