# HBT tables: lambdamatch sweep

package require tcltest 2.5
namespace import tcltest::*
set sweep_root [file dirname [file dirname [file normalize [info script]]]]
foreach part {units cli spec ngspice sweep} {
    source [file join $sweep_root lib $part.tcl]
}
if {[file normalize $argv0] eq [file normalize [info script]]} {
    testConstraint full [expr {[info exists env(LAMBDAMATCH_FULL)] && $env(LAMBDAMATCH_FULL) eq "1"}]
    testConstraint knownMiss [expr {"misses" in $argv}]
}
set sweep_scratch [file join $sweep_root build test sweep]
file mkdir $sweep_scratch

proc sweep_report {text} {
    puts "sweep.test: $text"
    flush stdout
}

# Run lambdamatch sweep and return its exit code and output lines
proc sweep_tool {args} {
    global sweep_root
    set status [catch {exec tclsh [file join $sweep_root lambdamatch] sweep {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set lines [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code $lines]
}

# The committed table of a corner
proc sweep_table {corner} {
    global sweep_root
    return [sweep::read [file join $sweep_root sweep npn13G2_$corner.csv]]
}

# The row of a table nearest a current density, for one Nx and frequency
proc sweep_row {rows nx f jc} {
    set best {}
    foreach row $rows {
        if {[dict get $row nx] != $nx || [dict get $row f_GHz] != $f} {
            continue
        }
        set distance [expr {abs(log([dict get $row jc_mA_per_um2] / $jc))}]
        if {$best eq {} || $distance < [lindex $best 0]} {
            set best [list $distance $row]
        }
    }
    return [lindex $best 1]
}

# A table file written here
proc sweep_case {name text} {
    global sweep_scratch
    set path [file join $sweep_scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set sweep_header "# sweep.test: a made-up table\n[join $sweep::columns ,]\n"
set sweep_good "typ,1,9.5,1.0,0.063,0.82,780,2.4,12.0,1.8,60.0,0.45,190,0.31,-0.18\n"

test sweep-cli-1 "-nx outside the model's 1 to 10 is refused with one line" -body {
    set result {}
    foreach nx {0:4 1:11 4:2 x} {
        lassign [sweep_tool npn13G2 -nx $nx -corners typ -out $sweep_scratch/cli] code lines
        lappend result $code [llength $lines] [lindex $lines 0]
    }
    set result
} -result [list \
    1 1 "lambdamatch: sweep: -nx '0:4' is outside npn13G2's range of 1 to 10" \
    1 1 "lambdamatch: sweep: -nx '1:11' is outside npn13G2's range of 1 to 10" \
    1 1 "lambdamatch: sweep: -nx '4:2' runs backwards" \
    1 1 "lambdamatch: sweep: -nx 'x' is not a count or a range A:B of whole numbers"]

test sweep-cli-2 "an unknown device, corner or kit is refused with one line" -body {
    set result {}
    foreach args {{npn13G9} {npn13G2 -corners {typ hot}} {npn13G2 -kit nokit}} {
        lassign [sweep_tool {*}$args -out $sweep_scratch/cli] code lines
        lappend result $code [llength $lines] [lindex $lines 0]
    }
    set result
} -result [list \
    1 1 "lambdamatch: sweep: unknown device 'npn13G9' (known: npn13G2)" \
    1 1 "lambdamatch: sweep: unknown corner 'hot' (known: typ, fast, slow)" \
    1 1 "lambdamatch: sweep: unknown kit 'nokit' (known: ihp-sg13g2)"]

test sweep-cli-3 "a frequency without a valid suffix is refused with one line" -body {
    set result {}
    foreach f {9.5 9.5X 9.5M {5.8G 9.5}} {
        lassign [sweep_tool npn13G2 -f $f -out $sweep_scratch/cli] code lines
        lappend result $code [llength $lines] [lindex $lines 0]
    }
    set result
} -result [list \
    1 1 "lambdamatch: sweep: frequency '9.5' has no valid suffix (write it as 9.5G, 5800meg or 900k)" \
    1 1 "lambdamatch: sweep: frequency '9.5X' has no valid suffix (write it as 9.5G, 5800meg or 900k)" \
    1 1 "lambdamatch: sweep: frequency '9.5M' has no valid suffix (write it as 9.5G, 5800meg or 900k)" \
    1 1 "lambdamatch: sweep: frequency '9.5' has no valid suffix (write it as 9.5G, 5800meg or 900k)"]

test sweep-args-1 "a range, a single Nx and frequencies with and without Hz are read" -body {
    list [sweep::nx_range 1:8 npn13G2] [sweep::nx_range 10 npn13G2] [sweep::frequencies {5.8G 9500meg 12GHz}] \
        [sweep::corner_list {slow typ slow}]
} -result {{1 2 3 4 5 6 7 8} 10 {5800000000.0 9500000000.0 12000000000.0} {slow typ}}

test sweep-args-2 "the targets are log-spaced from 0.1 to 80 mA/um2 over Nx x 0.063 um2" -body {
    set targets [sweep::targets npn13G2 4]
    set area [expr {4 * 0.07 * 0.9}]
    list [llength $targets] [format %.4f [expr {[lindex $targets 0] * 1e3 / $area}]] \
        [format %.2f [expr {[lindex $targets end] * 1e3 / $area}]] \
        [format %.4f [expr {[lindex $targets 1] / [lindex $targets 0]}]] \
        [format %.4f [expr {[lindex $targets end] / [lindex $targets end-1]}]] [format %.4f [expr {pow(800.0, 1.0 / 20)}]]
} -result {21 0.1000 80.00 1.3969 1.3969 1.3969}

# h21 of a one-pole device: beta / (1 + j f beta / fT), with a floor of 0.4 from
# the feedthrough; |h21| falls at -20 dB per decade from fT / beta to near fT
proc sweep_h21 {ft beta} {
    set points {}
    for {set k 0} {$k <= 22} {incr k} {
        set f [expr {1e7 * pow(10, $k / 5.0)}]
        set h [expr {$beta / sqrt(1.0 + pow($f * $beta / $ft, 2))}]
        lappend points [list $f [expr {max($h, 0.4)}]]
    }
    return $points
}

test sweep-ft-1 "fT is read from the -20 dB per decade region of a one-pole h21" -body {
    set result {}
    foreach {ft beta} {8e9 750 120e9 800 350e9 400} {
        lappend result [format %.3f [expr {[sweep::ft [sweep_h21 $ft $beta]] / $ft}]]
    }
    set result
} -result {1.000 1.000 1.000}

test sweep-ft-2 "an h21 with no -20 dB per decade region fails" -body {
    set flat {}
    foreach f {1e7 1e8 1e9 1e10} {
        lappend flat [list $f 5.0]
    }
    sweep::ft $flat
} -returnCodes error -result "sweep: h21 has no -20 dB per decade region above |h21| = 2"

test sweep-yopt-1 "the optimum admittance from SOpt: 0 is 20 mS, 1/3 is 10 mS, j is -j 20 mS" -body {
    lmap gamma {{0 0} {0.333333333333 0} {0 1}} {
        lmap value [sweep::yopt {*}$gamma] {format %.4f [expr {$value * 1e3}]}
    }
} -result {{20.0000 0.0000} {10.0000 0.0000} {0.0000 -20.0000}}

test sweep-ref-1 "the noise reference scales F - 1 by T over 290 K" -body {
    list [format %.4f [sweep::reference_scale 16.85]] [format %.4f [sweep::reference_scale 125]] \
        [format %.4f [sweep::reference_scale -40]]
} -result {1.0000 1.3729 0.8040}

test sweep-ref-2 "a bad temperature is refused" -body {
    sweep::reference_scale -300
} -returnCodes error -result "sweep: no temperature '-300' C"

# A 50 ohm resistor in series between 50 ohm ports loses half the power: F = 2
# against a source at its own temperature, 1 + (398.15 / 290) x 1 = 2.373
# (3.753 dB) against 290 K at 125 C. ngspice prints the first.
test sweep-ref-3 "ngspice's sp noise figure of a resistor at 125 C is referred to 125 C, not to 290 K" -constraints full -body {
    set folder [file join $sweep_scratch resistor]
    set deck [join {
        "* sweep.test: a 50 ohm series resistor at 125 C"
        ".temp 125"
        "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50"
        "vp2 p2 0 dc 0 ac 0 portnum 2 z0 50"
        "r1 p1 p2 50"
        ".control"
        "sp lin 1 1e9 1e9 1"
        "let nf = real(NF)"
        "print nf"
        ".endc"
        ".end"} \n]
    set printed [dict get [ngspice::run $deck {nf} $folder] nf]
    set referred [expr {10 * log10(1 + (pow(10, $printed / 10) - 1) * [sweep::reference_scale 125])}]
    sweep_report [format "ngspice prints %.4f dB; against 290 K %.4f dB, the formula's 3.753 dB" $printed $referred]
    list [format %.3f $printed] [format %.3f $referred]
} -result {3.010 3.753}

# Noise parameters: a fit to points made from known ones returns them
proc sweep_noise_points {fmin rn gopt bopt} {
    set points {}
    foreach gs {0.5e-3 1e-3 2e-3} {
        foreach bs {-2e-3 -1e-3 0.5e-3} {
            set f [expr {$fmin + $rn / $gs * (pow($gs - $gopt, 2) + pow($bs - $bopt, 2))}]
            lappend points [list $gs $bs $f]
        }
    }
    return $points
}

test sweep-fit-1 "the noise fit returns the Fmin, Rn and Yopt that made its points" -body {
    lmap value [sweep::noise_fit [sweep_noise_points 1.12 48.0 1.2e-3 -0.7e-3]] {format %.6g $value}
} -result {1.12 48 0.0012 -0.0007}

test sweep-fit-2 "a fit with three points, or a point with no conductance, fails" -body {
    set points [sweep_noise_points 1.12 48.0 1.2e-3 -0.7e-3]
    list [catch {sweep::noise_fit [lrange $points 0 2]} a] $a \
        [catch {sweep::noise_fit [concat $points {{0 1e-3 2.0}}]} b] $b
} -result {1 {sweep: a noise fit needs at least four source points, not 3} 1 {sweep: source point {0 1e-3 2.0} is no {Gs Bs F} with Gs above 0}}

test sweep-read-1 "a table reads back row by row, with its comment lines skipped" -body {
    set rows [sweep::read [sweep_case good.csv "$sweep_header$sweep_good"]]
    list [llength $rows] [dict get [lindex $rows 0] corner] [dict get [lindex $rows 0] ft_GHz]
} -result {1 typ 60.0}

test sweep-read-2 "a missing file, an empty file, a short row and a non-number fail" -body {
    set short [string map {",-0.18" ""} $sweep_good]
    set word [string map {",60.0," ",sixty,"} $sweep_good]
    list \
        [catch {sweep::read [file join $sweep_scratch missing.csv]} a] [string match "sweep: no table *missing.csv" $a] \
        [catch {sweep::read [sweep_case empty.csv ""]} b] [string match "sweep: the table *empty.csv is empty" $b] \
        [catch {sweep::read [sweep_case short.csv "$sweep_header$short"]} c] [string match "sweep: row 2 of *short.csv has 14 columns, not 15" $c] \
        [catch {sweep::read [sweep_case word.csv "$sweep_header$word"]} d] [string match "sweep: row 2 of *word.csv has 'sixty' for ft_GHz, which is no number" $d]
} -result {1 1 1 1 1 1 1 1}

test sweep-read-3 "a table with other columns or none of its rows fails" -body {
    list \
        [catch {sweep::read [sweep_case columns.csv "corner,nx\ntyp,1\n"]} a] [string match "sweep: the table *columns.csv has the columns 'corner,nx', not *" $a] \
        [catch {sweep::read [sweep_case header.csv $sweep_header]} b] [string match "sweep: the table *header.csv has no rows" $b]
} -result {1 1 1 1}

test sweep-best-1 "the least NFmin and the peak fT are found in either order of unequal rows" -body {
    set a [dict create nx 1 nfmin_dB 0.52 ft_GHz 300.0]
    set b [dict create nx 2 nfmin_dB 0.48 ft_GHz 310.0]
    list [dict get [sweep::best_nfmin [list $a $b]] nx] [dict get [sweep::best_nfmin [list $b $a]] nx] \
        [dict get [sweep::peak_ft [list $a $b]] nx] [dict get [sweep::peak_ft [list $b $a]] nx]
} -result {2 2 2 2}

test sweep-rows-1 "a job with a point missing fails and gives no rows" -body {
    set points [dict create 0 [dict create ic 1e-3 ib 1e-6 vbe 0.8 gm 0.03 h21 [sweep_h21 100e9 800] \
        freq [dict create 9500000000.0 [dict create cpi 1e-14 cmu 2e-15 nfmin 0.5 rn 50 gre 0.5 gim 0.2]]]]
    sweep::rows typ npn13G2 4 {9500000000.0} $points 1.0
} -returnCodes error -result "sweep: npn13G2 Nx=4 at typ: 1 of 21 points were simulated"

test sweep-parse-1 "a garbled line of a job fails" -body {
    sweep::parse_log "POINT 0 1e-3 1e-6 0.8\nFREQ 0 9.5e9 1e-14 oops 0.5 50 0.5 0.2\n"
} -returnCodes error -result "sweep: cannot read the ngspice line 'FREQ 0 9.5e9 1e-14 oops 0.5 50 0.5 0.2'"

test sweep-run-1 "a failed ngspice job fails the sweep and writes no table" -constraints full -body {
    set bin [file join $sweep_scratch fakebin]
    file mkdir $bin
    set fake [file join $bin ngspice]
    set handle [open $fake w]
    puts $handle "#!/bin/sh\n# sweep.test: an ngspice that fails every run\necho 'fake ngspice fails' >&2\nexit 1"
    close $handle
    file attributes $fake -permissions 0755
    set out [file join $sweep_scratch failed]
    file delete -force $out
    set status [catch {exec env PATH=$bin:$::env(PATH) tclsh [file join $sweep_root lambdamatch] sweep npn13G2 \
        -nx 1:2 -corners typ -out $out 2>@1} output]
    list $status [string match "*a job failed, so no table is written*" $output] [glob -nocomplain -directory $out *.csv]
} -result {1 1 {}}

# The committed tables, as make sweep writes them; make test holds them equal to
# a fresh sweep through signoff's rebuilt check
test sweep-table-1 "each committed table holds Nx 1 to 8 at 5.8 and 9.5 GHz, 21 points each" -body {
    set result {}
    foreach corner {typ fast slow} {
        set rows [sweep_table $corner]
        lappend result $corner [llength $rows] [lsort -integer -unique [lmap row $rows {dict get $row nx}]] \
            [lsort -real -unique [lmap row $rows {dict get $row f_GHz}]]
    }
    set result
} -result {typ 336 {1 2 3 4 5 6 7 8} {5.8 9.5} fast 336 {1 2 3 4 5 6 7 8} {5.8 9.5} slow 336 {1 2 3 4 5 6 7 8} {5.8 9.5}}

# gm at the lowest current against Ic / (kT/q), the ideal junction's formula
test sweep-gm-1 "gm at the lowest current is Ic over kT/q within 10 % at each corner" -body {
    set result {}
    foreach {corner celsius} {typ 27 fast -40 slow 125} {
        set row [sweep_row [sweep_table $corner] 4 9.5 0.1]
        set vt [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
        set ratio [expr {[dict get $row gm_mS] / ([dict get $row ic_mA] / $vt)}]
        sweep_report [format "%s: gm %.4f mS at %.4f mA against Ic / Vt %.4f mS (ratio %.3f)" $corner \
            [dict get $row gm_mS] [dict get $row ic_mA] [expr {[dict get $row ic_mA] / $vt}] $ratio]
        lappend result $corner [expr {abs($ratio - 1) < 0.1}]
    }
    set result
} -result {typ 1 fast 1 slow 1}

# Proof of fT: the quasi-static gm / (2 pi (Cpi + Cmu)) leaves out the collector
# delay and the emitter and base resistance, which grow with current, so the
# point is Nx = 4 near 1 mA/um2, where the formula holds
test sweep-proof-ft "fT from h21 is gm / (2 pi (Cpi + Cmu)) within 10 % at one point per corner" -body {
    set result {}
    foreach corner {typ fast slow} {
        set row [sweep_row [sweep_table $corner] 4 9.5 1.0]
        set estimate [expr {[dict get $row gm_mS] * 1e-3 / (2 * 3.14159265358979 * \
            ([dict get $row cpi_fF] + [dict get $row cmu_fF]) * 1e-15) / 1e9}]
        set ratio [expr {$estimate / [dict get $row ft_GHz]}]
        sweep_report [format "%s Nx 4 at %.3f mA/um2: fT %.2f GHz from h21, %.2f GHz from gm and C (ratio %.3f)" \
            $corner [dict get $row jc_mA_per_um2] [dict get $row ft_GHz] $estimate $ratio]
        lappend result $corner [expr {abs($ratio - 1) < 0.1}]
    }
    set result
} -result {typ 1 fast 1 slow 1}

# Proof of NFmin: .noise runs at nine source admittances around the table's Yopt,
# fitted to F = Fmin + Rn / Gs |Ys - Yopt|^2, against the table's NFmin, which
# comes from .sp with noise. Nx = 8 near 7.7 mA/um2, at the slow corner, where the
# reference temperature (398 K against 290 K) matters most.
test sweep-proof-nfmin "NFmin from sp noise is the source-pull fit's within 0.2 dB at one point" -constraints full -body {
    set row [sweep_row [sweep_table slow] 8 9.5 7.7]
    lassign [sweep::source_pull $row npn13G2 1.0 [sweep::pull_grid $row] [file join $sweep_scratch pull]] \
        fmin rn gopt bopt points
    sweep_report [format "slow Nx 8 at %.2f mA/um2, 9.5 GHz: NFmin %.3f dB from sp, %.3f dB from the fit of %d runs; Rn %.1f against %.1f ohm; Yopt %.3f %+.3fj against %.3f %+.3fj mS" \
        [dict get $row jc_mA_per_um2] [dict get $row nfmin_dB] $fmin [llength $points] [dict get $row rn_ohm] $rn \
        [dict get $row gopt_mS] [dict get $row bopt_mS] [expr {$gopt * 1e3}] [expr {$bopt * 1e3}]]
    list [expr {abs($fmin - [dict get $row nfmin_dB]) < 0.2}] [expr {abs($rn / [dict get $row rn_ohm] - 1) < 0.1}] \
        [expr {abs($gopt * 1e3 / [dict get $row gopt_mS] - 1) < 0.05}]
} -result {1 1 1}

cleanupTests
