# Sizing steps

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {units cli spec ngspice topology netlist spiral size sweep} {
    source [file join $root lib $part.tcl]
}
if {[file normalize $argv0] eq [file normalize [info script]]} {
    testConstraint full [expr {[info exists env(LAMBDAMATCH_FULL)] && $env(LAMBDAMATCH_FULL) eq "1"}]
    testConstraint knownMiss [expr {"misses" in $argv}]
}
set size_sweep [file join $root sweep]

# Re(Zin) = 16.6 ohm + 0.707 ohm/pH x Le reaches 50 ohm at (50 - 16.6) / 0.707 = 47.24 pH
test size-le-1 "Le from a made-up intercept and slope" -body {
    format %.2f [expr {[size::intercept_le 50 16.6 0.707e12] * 1e12}]
} -result 47.24

test size-le-2 "a larger intercept needs less Le" -body {
    expr {[size::intercept_le 50 30 1e12] < [size::intercept_le 50 20 1e12]}
} -result 1

test size-le-3 "an intercept at Rs already is refused" -body {
    size::intercept_le 50 50.0 1e12
} -returnCodes error -match glob -result "*already at or over Rs"

test size-le-4 "a slope that does not rise is refused" -body {
    size::intercept_le 50 20 -1e12
} -returnCodes error -match glob -result "*cannot place Le*"

test size-le-5 "a garbled intercept is refused" -body {
    size::intercept_le 50 abc 1e12
} -returnCodes error -match glob -result "*cannot place Le*"

test size-cap-1 "MIM sides for 1 pF at 1.5 fF/um2 and 0.04 fF/um of edge" -body {
    set cap [size::cap 1e-12]
    set side [dict get $cap w]
    format %.3f [expr {(1.5e-3 * $side * $side + 4 * 0.04e-9 * $side) * 1e12}]
} -result 1.000

test size-res-1 "rppd length for 1.6 kohm at 1 um" -body {
    format %.2f [expr {[dict get [size::res 1600 1e-6] l] * 1e6}]
} -result 5.92

test size-read-1 "a sizing without f0 is refused" -setup {
    file mkdir [file join $root build test]
    set path [file join $root build test no-f0.tcl]
    set handle [open $path w]
    puts $handle "# test\nrs 50 vcc 2.5"
    close $handle
} -body {
    size::read $path
} -returnCodes error -match glob -result "*has no 'f0'"

test size-read-2 "the draft sizing reads back" -body {
    dict get [size::read [file join $root tests cases sizing_draft.tcl]] q1 nx
} -result 8

test spec-1 "nine corners from the locked specification" -body {
    set corners [spec::corners [file join $root signoff lna9g5.limits.toml]]
    list [llength $corners] [dict get [lindex $corners 1] temp] [dict get [lindex $corners 1] mos] [dict get [lindex $corners 5] hbt]
} -result {9 125 ss bcs}

test spec-2 "a garbled line in the specification fails" -setup {
    set path [file join $root build test garbled.toml]
    set handle [open $path w]
    puts $handle "\[\[corner\]\]\nname = \"tt\"\nthis line is garbled"
    close $handle
} -body {
    spec::corners $path
} -returnCodes error -match glob -result "specification *garbled.toml: *line 3*"

test spec-3 "a missing specification fails" -body {
    spec::corners [file join $root build test none.toml]
} -returnCodes error -match glob -result "*does not exist"

test spec-5 "arrays and inline tables of the mismatch rows read" -body {
    foreach row [spec::limits [file join $root signoff lna9g5.limits.toml]] {
        if {[dict get $row name] eq "vce_mismatch"} {
            return [list [llength [dict get $row corners]] [lindex [dict get $row corners] 6] [dict get $row at vdd] [dict get $row samples]]
        }
    }
} -result {9 hbt_bcs_res_wcs_cap_bcs 2.75 30}

test spec-6 "an empty specification has no corner" -setup {
    set path [file join $root build test empty.toml]
    close [open $path w]
} -body {
    spec::corners $path
} -returnCodes error -match glob -result "*no corner"

test spec-4 "a corner without a temperature fails" -setup {
    set path [file join $root build test notemp.toml]
    set handle [open $path w]
    puts $handle "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 2.5"
    close $handle
} -body {
    spec::corners $path
} -returnCodes error -match glob -result "*a corner has no 'temp'"

test size-greatest-1 "the greatest current wins with the larger value last" -body {
    size::greatest {tt 6.1e-3 hot 5.4e-3 cold 7.2e-3}
} -result {7.2e-3 cold}

test size-greatest-2 "the greatest current wins with the larger value first" -body {
    size::greatest {cold 7.2e-3 hot 5.4e-3 tt 6.1e-3}
} -result {7.2e-3 cold}

test size-greatest-3 "a garbled current fails" -body {
    size::greatest {tt 6.1e-3 hot nan? cold 7.2e-3}
} -returnCodes error -match glob -result "*'nan?' at hot is no number"

test size-greatest-4 "no currents fail" -body {
    size::greatest {}
} -returnCodes error -match glob -result "*no values*"

# 5, 7, 9: mean 7, sample sigma sqrt(((-2)^2 + 0 + 2^2) / 2) = 2, greatest 9
test size-spread-1 "mean, sigma and greatest against a hand calculation" -body {
    lmap value [size::spread {5 9 7}] {format %.6g $value}
} -result {7 2 9}

test size-spread-2 "the greatest sample is found whatever its place" -body {
    list [lindex [size::spread {9 5 7}] 2] [lindex [size::spread {5 7 9}] 2]
} -result {9 9}

test size-spread-3 "a single sample has no spread" -body {
    size::spread {7}
} -returnCodes error -match glob -result "*two samples or more"

test size-spread-4 "a garbled sample fails" -body {
    size::spread {5 x 7}
} -returnCodes error -match glob -result "*'x' is no number"

test size-instances-1 "a device with a count becomes lettered instances" -body {
    list [topology::instances Q1 {nx 2 count 5}] [topology::instances Q3 {nx 1 count 1}] [topology::instances Q2 {nx 10}]
} -result {{Q1A Q1B Q1C Q1D Q1E} Q3 Q2}

test size-instances-2 "a count that is no whole number fails" -body {
    topology::instances Q1 {nx 2 count 2.5}
} -returnCodes error -match glob -result "*not a whole number*"

test size-instances-3 "five Q1 instances and one Q3 give a replica ratio of ten" -body {
    size::replica_ratio {q1 {nx 2 count 5} q3 {nx 1 count 1}}
} -result 10.0

test size-instances-4 "the operating point sums Ic over Q1's instances" -body {
    size::summed {q1 {nx 2 count 2}} Q1 ic
} -result {@q.xdut.xq1a.qnpn13g2[ic] + @q.xdut.xq1b.qnpn13g2[ic]}

# The sweep tables that size reads
test size-tables-1 "the committed tables hold 9.5 GHz at every corner, and 7 GHz is refused with a hint" -body {
    set tables [size::tables $size_sweep 9.5e9]
    list [dict keys $tables] [catch {size::tables $size_sweep 7e9} message] \
        [string match "size: the sweep tables in * hold 5.8, 9.5 GHz but not f0 = 7 GHz; rerun lambdamatch sweep with -f 7G" $message]
} -result {{typ fast slow} 1 1}

test size-tables-2 "a folder without tables is refused" -body {
    size::tables [file join $root build test no-such-sweep] 9.5e9
} -returnCodes error -match glob -result "size: no sweep table */no-such-sweep/npn13G2_typ.csv (run lambdamatch sweep npn13G2 -out *)"

# The table's own rows at 0.999992 and 1.39686 mA/um2 for Nx = 1 at 9.5 GHz (typ);
# at their geometric mean the interpolation gives the mean of their figures
test size-tables-3 "a row's Jc reads back its figures, and log-Jc interpolation halves between two rows" -body {
    set rows [dict get [size::tables $size_sweep 9.5e9] typ]
    set points [lmap row $rows {expr {[dict get $row nx] == 1 && [dict get $row f_GHz] == 9.5 ? $row : [continue]}}]
    set a [lindex $points 9]
    set b [lindex $points 10]
    set at [size::table_figures $rows 1 9.5e9 [dict get $a jc_mA_per_um2]]
    set mid [size::table_figures $rows 1 9.5e9 [expr {sqrt([dict get $a jc_mA_per_um2] * [dict get $b jc_mA_per_um2])}]]
    list [expr {abs([dict get $at ft_GHz] - [dict get $a ft_GHz]) < 1e-9}] \
        [expr {abs([dict get $mid ft_GHz] - ([dict get $a ft_GHz] + [dict get $b ft_GHz]) / 2) < 1e-6}]
} -result {1 1}

test size-tables-4 "a Jc past the tables and an Nx that they do not hold are refused" -body {
    set rows [dict get [size::tables $size_sweep 9.5e9] typ]
    list [catch {size::table_figures $rows 2 9.5e9 81.0} a] [string match "size: Q1 at 81 mA/um2 is outside the sweep tables' 0.1 to 80 mA/um2 for Nx = 2" $a] \
        [catch {size::table_figures $rows 9 9.5e9 1.0} b] $b
} -result {1 1 1 {size: the sweep tables hold no Nx = 9 at 9.5 GHz; rerun lambdamatch sweep with -nx 1:9 or more}}

test size-tables-5 "from the tables at the three corners Nx = 2 puts the five instances' Ropt nearest 50 ohm" -body {
    size::choose_nx_tables {rs 50.0 f0 9.5e9} 5.28e-3 [size::tables $size_sweep 9.5e9]
} -result 2

test size-complex-1 "the network helpers: 50 ohm parallel 50 ohm, a capacitor's impedance and an open" -body {
    list [size::parallel {50.0 0.0} {50.0 0.0}] [lmap v [size::cap_z [expr {2 * 3.14159265358979 * 1e9}] 1e-12] {format %.3f $v}] \
        [size::parallel {50.0 0.0} [size::cap_z 1e9 0.0]]
} -result {{25.0 0.0} {0.000 -159.155} {50.0 0.0}}

# Cex between the corners: midpoints of the least and greatest gm and Cin
test size-mid-1 "midpoints of gm and Cin, with the greatest corner first and last" -body {
    set first [size::corner_mid [dict create fast {gm 0.12 cin 60e-15} typ {gm 0.10 cin 70e-15} slow {gm 0.08 cin 80e-15}]]
    set last [size::corner_mid [dict create slow {gm 0.08 cin 80e-15} typ {gm 0.10 cin 70e-15} fast {gm 0.12 cin 60e-15}]]
    list [lmap v $first {format %.4g $v}] [lmap v $last {format %.4g $v}]
} -result {{0.1 7e-14} {0.1 7e-14}}

test size-mid-2 "the midpoint is of the extremes, not the mean" -body {
    lmap v [size::corner_mid [dict create a {gm 0.1 cin 60e-15} b {gm 0.1 cin 61e-15} c {gm 0.1 cin 100e-15}]] {format %.4g $v}
} -result {0.1 8e-14}

test size-mid-3 "no corners, a garbled gm and a missing Cin fail" -body {
    list [catch {size::corner_mid {}} a] $a [catch {size::corner_mid {typ {gm x cin 1e-13}}} b] $b \
        [catch {size::corner_mid {typ {gm 0.1}}} c] $c
} -result {1 {size: no corners to centre between} 1 {size: gm at the typ corner is no positive number} 1 {size: cin at the typ corner is no positive number}}

test size-lowq-1 "the input Q is lowered just over the aim, not just under it" -body {
    list [size::needs_lower_q -11.99 -12.0] [size::needs_lower_q -12.01 -12.0] [size::needs_lower_q -12.0 -12.0]
} -result {1 0 0}

test size-lowq-2 "a garbled S11 fails" -body {
    size::needs_lower_q nan -12.0
} -returnCodes error -result {size: worst S11 'nan' is no number}

test size-golden-1 "golden-section search finds a least left and right of the middle" -body {
    set left [size::golden {apply {x {expr {($x + 7.0) ** 2 + 1.0}}}} -30.0 4.0 20]
    set right [size::golden {apply {x {expr {($x - 3.0) ** 2}}}} -30.0 4.0 20]
    list [format %.2f [lindex $left 0]] [format %.2f [lindex $left 1]] [format %.2f [lindex $right 0]]
} -result {-7.00 1.00 3.00}

test size-golden-2 "a least at the high end is approached, not passed" -body {
    set found [size::golden {apply {x {expr {-$x}}}} 0.0 1.0 10]
    list [expr {[lindex $found 0] > 0.98 && [lindex $found 0] <= 1.0}]
} -result {1}

test size-golden-3 "a reversed range and a zero step count fail" -body {
    list [catch {size::golden {apply {x {expr {$x}}}} 1.0 0.0 5} a] $a [catch {size::golden {apply {x {expr {$x}}}} 0.0 1.0 0} b] $b
} -result {1 {size: golden-section search needs low under high, not '1.0' and '0.0'} 1 {size: golden-section search needs a positive step count, not '0'}}

test size-s11-1 "the s11 limit is read from the locked specification" -body {
    size::s11_limit [file join $root signoff lna9g5.limits.toml]
} -result {-10}

test size-s11-2 "a specification without an s11 row fails" -setup {
    set path [file join [makeDirectory size-s11] nos11.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"s21\"\nmin = 15\n"
    close $channel
} -body {
    size::s11_limit $path
} -cleanup {
    removeDirectory size-s11
} -returnCodes error -match glob -result {size: the specification */nos11.toml has no s11 row}

test size-centre-1 "the committed sizing centred C2 between the nine corners no worse than at typical" -body {
    set report [dict get [size::read [file join $root designs lna9g5 sizing.tcl]] report]
    lassign [dict get $report corner_s11] worst corner
    lassign [dict get $report corner_s11_typical] start
    puts [format "size.test: worst S11 over the band at the nine corners %.2f dB at %s, %.2f dB centred at typical" $worst $corner $start]
    expr {$worst <= $start}
} -result {1}

# The proofs: each estimate of size beside ngspice on the committed block, with
# its bias network, spiral models and wiring capacitance, at the three corners
# of the tables
set size_estimates {}
proc size_estimates {} {
    global root size_sweep size_estimates
    if {[llength $size_estimates]} {
        return $size_estimates
    }
    set sizing [size::read [file join $root designs lna9g5 sizing.tcl]]
    set saved $::ngspice::base
    set ::ngspice::base [file join $root build test size]
    try {
        set sizing [size::estimates $sizing [size::tables $size_sweep [dict get $sizing f0]]]
    } finally {
        set ::ngspice::base $saved
    }
    set size_estimates [dict get $sizing report]
    return $size_estimates
}

test size-proof-zin "Re(Zin) from the tables is ngspice's AC input resistance within 15 % at each corner" -constraints full -body {
    set result {}
    foreach corner {typ fast slow} {
        set e [dict get [size_estimates] estimate_$corner]
        set ratio [expr {[dict get $e rin] / [dict get $e rin_ngspice]}]
        puts [format "size.test: %s Re(Zin) %.1f ohm, ngspice %.1f ohm (%.3f)" $corner [dict get $e rin] [dict get $e rin_ngspice] $ratio]
        lappend result $corner [expr {abs($ratio - 1) < 0.15}]
    }
    set result
} -result {typ 1 fast 1 slow 1}

test size-proof-nf "NF from the tables is ngspice's .noise within 0.5 dB at each corner" -constraints full -body {
    set result {}
    foreach corner {typ fast slow} {
        set e [dict get [size_estimates] estimate_$corner]
        puts [format "size.test: %s NF %.2f dB, ngspice %.2f dB" $corner [dict get $e nf] [dict get $e nf_ngspice]]
        lappend result $corner [expr {abs([dict get $e nf] - [dict get $e nf_ngspice]) < 0.5}]
    }
    set result
} -result {typ 1 fast 1 slow 1}

test size-proof-gain "the gain from the tables is ngspice's S21 within 2 dB at each corner" -constraints full -body {
    set result {}
    foreach corner {typ fast slow} {
        set e [dict get [size_estimates] estimate_$corner]
        puts [format "size.test: %s gain %.2f dB, ngspice S21 %.2f dB" $corner [dict get $e gain] [dict get $e s21_ngspice]]
        lappend result $corner [expr {abs([dict get $e gain] - [dict get $e s21_ngspice]) < 2.0}]
    }
    set result
} -result {typ 1 fast 1 slow 1}

cleanupTests
