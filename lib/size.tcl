# Sizing of the cascode LNA

namespace eval size {
    variable pi 3.141592653589793
    variable smallest_inductor 33e-12
    variable cmim_area 1.5e-3
    variable cmim_edge 0.04e-9
    variable cmim_side 4e-6
    variable rppd_sheet 260.0
    variable rppd_head 70e-6
    variable min_phase_margin 60.0
    # Q1 and the replica Q3 are drawn as equal instances in parallel, because the
    # kit varies each npn13G2 instance's area by 10 % whatever its Nx
    variable q1_count 5
    variable q3_count 1
    variable q2_nx 10
    # RB1 and RB3 degenerate the bias against HBT mismatch through the base
    # current; CB3 across RB3 keeps Q3's base pole out of the bias loop
    variable rb1_per_rs 180.0
    # Q2's collector is fed through RFEED and decoupled at vf, which lowers its
    # VCE and slows its rise when VCC steps on. RBLEED holds the cascode node
    # down while Q1's base is still charging C2 through RB1. At 2.2 Rs the drive
    # peak of Q2 stays under 1.5 V in the low-current mismatch samples of the
    # fast cold corner, for about 0.5 dB of input P1dB.
    variable rfeed_per_rs 2.2
    # R2 across the output tank sets its loaded Q and, with C1's tap, the gain.
    # With Cex from the sweep tables (6ad0e6e) S21 rose by 0.5 dB at 6 Rs, and
    # with it Q2's peak VCE under drive (1.515 V at worst over 30 mismatch
    # samples at the fast cold corner, make vce-peaks) and the input P1dB fell
    # under -20 dBm; 5.5 Rs takes that gain back
    variable r2_per_rs 5.5
    variable rbleed_per_rs 120.0
    # The Q2 divider carries about 0.5 mA, which the contact bar of a 1 um rppd
    # head cannot take at 125 C, so R1 and R3 are drawn 2 um wide
    variable divider_width 2e-6
    # CDEC is drawn as four instances, because the kit allows at most 5625 um2 a MIM device
    variable cdec 28e-12
    variable cdec_count 4
    variable cb3 0.5e-12
    # Four fingers in the reference PMOS keep its VSG near threshold, so that the
    # MOS corner moves the reference current less
    variable mirror_fingers 4
    # Cex brings the effective fT, from the midpoints of the three table
    # corners' gm and Cpi + Cmu, down to ft_ratio x f0
    variable ft_ratio 10.0
    # Aim of Im(Zin) at typical when Lg is first set; centre_input then sets C2
    # between the specification's corners
    variable input_reactance -3.0
    # The worst S11 over the band at the specification's corners, in the
    # sizing's decks, must keep this much under the specification's limit, or
    # Cex is raised by cex_step and the input sized again, at most cex_raises
    # times. Mismatch took 0.9 dB off the worst corner's S11 after extraction
    # (signoff at 41dfb20: -11.94 dB at the corners, -11.16 dB with mismatch).
    variable s11_margin 1.0
    variable cex_step 1.25
    variable cex_raises 3
    # C2 is searched from this much more series reactance than the typical
    # centring gives to twice that C2, and at most c2_most. C2 is a DC block;
    # a larger plate adds wiring capacitance at g1 and c2, which asks for a
    # still larger C2: without the ceiling three rounds of make parasitics and
    # make design ran C2 from 3.1 to 4.2, 5.8 and 8.0 pF (24 Dec 2026).
    variable c2_span 30.0
    variable c2_most 3e-12
    variable c2_steps 10
    # The worst corner plus three sigma of mismatch, from fixed-seed samples, aims at 97 % of -icc
    variable spread_samples 30
    variable spread_aim 0.97
    # Count of the S11 band runs, for their folders
    variable band_runs 0
}

proc size::help {} {
    lassign [f0_range [dict create rs 50.0]] low high
    return [join [list \
        "usage: lambdamatch size -f0 FREQ ?options?" \
        "" \
        "  -f0 FREQ      centre frequency, required: about [units::format $low Hz] to [units::format $high Hz] with 50 ohm," \
        "                estimated from the first values of L1 and LE against the clean inductor2" \
        "                list; near its ends a later step can still refuse a coil or a capacitor" \
        "  -band LOW:HIGH" \
        "                band of the S11 row (f0 x 0.947 to f0 x 1.053)" \
        "  -rs OHM       source and load resistance, 25 to 100 (50)" \
        "  -vcc VOLT     supply, 2 to 3.3 (2.5)" \
        "  -icc AMP      supply current limit at the worst corner, bias included, 3m to 20m (8m)" \
        "  -nx N         emitter size of each of Q1's five instances, 1 to 10 (chosen from the noise optimum)" \
        "  -sweep DIR    HBT tables of lambdamatch sweep at typ, fast and slow (sweep/ in the tool's folder);" \
        "                they must hold f0 and Q1's Nx" \
        "  -spec FILE    specification with the corners (signoff/lna9g5.limits.toml in the tool's folder)" \
        "  -parasitics FILE" \
        "                wiring capacitance of the tuned nets from an extraction" \
        "                (make parasitics writes designs/lna9g5/parasitics.tcl); LG, L1 and C1" \
        "                are centred with it" \
        "  -o FILE       where the sizing goes (build/sizing.tcl in the tool's folder)" \
        "  -kit NAME     process kit (ihp-sg13g2)" \
    ] \n]
}

# The specification beside the tool, whatever the working folder
proc size::default_spec {} {
    return [file join $::ngspice::root signoff lna9g5.limits.toml]
}

# S11 band around f0 when -band is not given: 9 to 10 GHz at 9.5 GHz
proc size::default_band {f0} {
    return [list [expr {0.947 * $f0}] [expr {1.053 * $f0}]]
}

# The S11 band of -band LOW:HIGH, which must hold f0
proc size::parse_band {text f0} {
    set parts [split $text :]
    if {[llength $parts] != 2} {
        error "size: -band must be LOW:HIGH, not '$text'"
    }
    lassign $parts low high
    set low [units::parse $low "-band low edge"]
    set high [units::parse $high "-band high edge"]
    if {$low >= $high} {
        error "size: -band low edge [units::format $low Hz] is not under its high edge [units::format $high Hz]"
    }
    if {$f0 < $low || $f0 > $high} {
        error "size: -band [units::format $low Hz] to [units::format $high Hz] does not hold f0 ([units::format $f0 Hz])"
    }
    if {$low < 0.5e9 || $high > 30e9} {
        error "size: -band must lie within the sp bench's 0.5 to 30 GHz"
    }
    return [list $low $high]
}

# First estimates of L1 (the output tank with R2 and C1's tap, as output_match
# starts) and LE (Re(Zin) = Rs at an effective fT of ft_ratio x f0), before any run
proc size::first_coils {f0 rs} {
    variable pi
    variable r2_per_rs
    variable ft_ratio
    set w0 [expr {2 * $pi * $f0}]
    set q [expr {sqrt($r2_per_rs - 1)}]
    set c1 [expr {1.0 / ($w0 * $rs * $q)}]
    set parallel [expr {$c1 * $q * $q / (1 + $q * $q)}]
    set l1 [expr {1.0 / ($w0 * $w0 * ($parallel + 60e-15))}]
    set le [expr {$rs / (2 * $pi * $ft_ratio * $f0)}]
    return [dict create l1 $l1 le $le]
}

# Lowest and highest f0 whose first L1 and LE fall within the clean spiral list
proc size::f0_range {target} {
    lassign [spiral::range] smallest largest
    set rs [dict get $target rs]
    set range {}
    foreach {key limit} [list l1 $largest le $smallest] {
        # both estimates fall with f0, so bisect on a log scale
        set low 0.1e9
        set high 100e9
        for {set i 0} {$i < 60} {incr i} {
            set f [expr {sqrt($low * $high)}]
            if {[dict get [first_coils $f $rs] $key] > $limit} {
                set low $f
            } else {
                set high $f
            }
        }
        lappend range [expr {$key eq "l1" ? $high : $low}]
    }
    return $range
}

# Refuse an f0 whose first coils the spiral list cannot draw
proc size::check_f0 {target} {
    lassign [spiral::range] smallest largest
    set f0 [dict get $target f0]
    set coils [first_coils $f0 [dict get $target rs]]
    if {[dict get $coils l1] > $largest} {
        error "size: -f0 [units::format $f0 Hz] needs an L1 of about [spiral::henry [dict get $coils l1]],\
            above the largest DRC-clean inductor2 ([spiral::henry $largest]); the list reaches\
            [join [lmap f [f0_range $target] {units::format $f Hz}] " to "]"
    }
    if {[dict get $coils le] < $smallest} {
        error "size: -f0 [units::format $f0 Hz] needs an LE of about [spiral::henry [dict get $coils le]],\
            under the smallest inductor2 ([spiral::henry $smallest]); the list reaches\
            [join [lmap f [f0_range $target] {units::format $f Hz}] " to "]"
    }
}

# Ranges of the numeric options: {option what unit low high}
proc size::ranges {} {
    return {
        rs  resistance ohm 25 100
        vcc supply     V   2.0 3.3
        icc current    A   3e-3 20e-3
    }
}

# The default sizing file, under the tool's build folder
proc size::default_output {} {
    return [file join $::ngspice::root build sizing.tcl]
}

# Refuse an output path that cannot take the sizing, before any run
proc size::check_output {path} {
    if {$path eq ""} {
        error "size: -o needs a file name"
    }
    if {[file isdirectory $path]} {
        error "size: -o $path is a folder; give the name of the sizing file"
    }
    if {[file exists $path] && ![file writable $path]} {
        error "size: -o $path cannot be written"
    }
    set folder [file dirname [file normalize $path]]
    while {![file exists $folder]} {
        set folder [file dirname $folder]
    }
    if {![file isdirectory $folder]} {
        error "size: -o $path lies under $folder, which is a file"
    }

    # A folder can claim to be writable and still refuse a file (/proc), so try one
    set probe [file join $folder .lambdamatch-[pid]]
    if {[catch {open $probe w} handle]} {
        error "size: -o $path cannot be written: $folder takes no new file"
    }
    close $handle
    file delete $probe
}

proc size::main {argv} {
    if {"-help" in $argv} {
        cli::help [help]
    }
    set options [cli::options size $argv [list f0 "" band "" rs 50 vcc 2.5 icc 8m nx auto spec [default_spec] o [default_output] kit ihp-sg13g2 parasitics "" sweep [default_sweep]]]
    if {[dict get $options kit] ne "ihp-sg13g2"} {
        error "size: unknown kit '[dict get $options kit]' (only ihp-sg13g2 is installed)"
    }
    if {[dict get $options f0] eq ""} {
        error "size: -f0 is required"
    }
    set target [dict create]
    set value [units::parse [dict get $options f0] "-f0"]
    if {$value <= 0} {
        error "size: -f0 must be positive"
    }
    dict set target f0 $value
    foreach {key what unit low high} [ranges] {
        set value [units::parse [dict get $options $key] "-$key"]
        if {$value < $low || $value > $high} {
            error "size: -$key [units::format $value $unit] is outside the $what that size draws for,\
                [units::format $low $unit] to [units::format $high $unit]"
        }
        dict set target $key $value
    }
    check_f0 $target
    set band [size::default_band [dict get $target f0]]
    if {[dict get $options band] ne ""} {
        set band [parse_band [dict get $options band] [dict get $target f0]]
    }
    dict set target band $band
    dict set target s11_max [s11_limit [dict get $options spec]]
    set nx [dict get $options nx]
    if {$nx ne "auto" && (![string is integer -strict $nx] || $nx < 1 || $nx > 10)} {
        error "size: -nx must be an integer from 1 to 10"
    }
    set tables [tables [dict get $options sweep] [dict get $target f0]]
    set output [dict get $options o]
    check_output $output
    set corners [spec::corners [dict get $options spec]]
    set wiring {}
    if {[dict get $options parasitics] ne ""} {
        set wiring [wiring [dict get $options parasitics]]
    }

    # Each sizing runs in a folder of its own, which is removed when the sizing
    # succeeds and kept to be read when it fails
    set runs [file join $::ngspice::root build run size-[pid]]
    file delete -force $runs
    set saved $::ngspice::base
    set ::ngspice::base $runs
    try {
        set sizing [run $target $nx $corners $wiring $tables]
    } on error {message options} {
        if {[file isdirectory $runs]} {
            append message "\n(the ngspice runs of this sizing are kept in $runs)"
        }
        return -options $options $message
    } finally {
        set ::ngspice::base $saved
    }
    file delete -force $runs
    dict set sizing band $band

    # Record the command without its output path so that rebuilt copies compare equal
    set recorded {}
    foreach {option value} $argv {
        if {$option ne "-o"} {
            lappend recorded $option $value
        }
    }
    puts ""
    puts [table $sizing]
    write $output $sizing "lambdamatch size [join $recorded]"
    puts ""
    puts "wrote $output"
    puts "next: lambdamatch emit -dir DIR -from $output   (the cell takes DIR's name)"
}

# Closing table of the elements, a line each
proc size::table {sizing} {
    set lines [list [format "%-8s %-14s %s" element value drawn]]
    foreach key {q1 q2 q3 q4 q5 q6} {
        set count [expr {[dict exists $sizing $key count] ? [dict get $sizing $key count] : 1}]
        set nx "Nx [dict get $sizing $key nx]"
        lappend lines [format "%-8s %-14s %s" [string toupper $key] [expr {$count > 1 ? "$count x $nx" : $nx}] \
            [expr {$count > 1 ? "$count npn13G2 in parallel" : "npn13G2"}]]
    }
    foreach key {lg le l1} {
        set coil [dict get $sizing $key]
        lappend lines [format "%-8s %-14s %s" [string toupper $key] [units::format [dict get $coil l] H] [coil_text $coil]]
    }
    foreach key {c2 cex cbyp c1 cdec cdamp ccomp cb3} {
        set cap [dict get $sizing $key]
        set count [expr {[dict exists $cap count] ? [dict get $cap count] : 1}]
        set drawn [format "cmim %s x %s" [units::format [dict get $cap w] m] [units::format [dict get $cap l] m]]
        if {$count > 1} {
            set drawn "$count x $drawn"
        }
        lappend lines [format "%-8s %-14s %s" [string toupper $key] [units::format [expr {$count * [dict get $cap c]}] F] $drawn]
    }
    foreach key {r1 r3 r2 rfeed rbleed rout rdamp rb1 rb3 rref rf} {
        set res [dict get $sizing $key]
        lappend lines [format "%-8s %-14s %s" [string toupper $key] [units::format [dict get $res r] ohm] \
            [format "rppd %s wide, %s long" [units::format [dict get $res w] m] [units::format [dict get $res l] m]]]
    }
    foreach key {mp1 mp2 mf} {
        set mos [dict get $sizing $key]
        lappend lines [format "%-8s %-14s %s" [string toupper $key] \
            "[units::format [dict get $mos w] m] / [units::format [dict get $mos l] m]" "[dict get $mos ng] fingers"]
    }
    return [join $lines \n]
}

# A drawn spiral in words
proc size::coil_text {coil} {
    set turns [dict get $coil nr_r]
    return [format "inductor2 w %s s %s d %s, %d %s" [units::format [dict get $coil w] m] \
        [units::format [dict get $coil s] m] [units::format [dict get $coil d] m] $turns [expr {$turns == 1 ? "turn" : "turns"}]]
}

# Wiring capacitance from a parasitics file, as a flat list of nets and farads;
# a net that the block does not have fails
proc size::wiring {path} {
    set nets [topology::nets]
    set wiring {}
    dict for {key c} [parasitics::load $path] {
        foreach net $key {
            if {$net ni $nets} {
                error "size: $path names the net $net, which lna9g5 does not have"
            }
        }
        lappend wiring $key $c
    }
    return $wiring
}

# The HBT tables: sweep/ beside the tool
proc size::default_sweep {} {
    return [file join $::ngspice::root sweep]
}

# The corners of the sweep tables, as the block's decks run them: the sweep's
# HBT section and temperature, with typical res and cap and the MOS corner that
# the specification pairs with that HBT corner
proc size::table_corners {} {
    set result [dict create]
    foreach {name mos} {typ tt fast ff slow ss} {
        set pair [dict get $::sweep::corners $name]
        dict set result $name [dict create name $name hbt [dict get $pair hbt] res typ cap typ mos $mos \
            temp [dict get $pair temp] vdd 2.5]
    }
    return $result
}

# Rows of the tables at every corner, refused when a table is missing or holds no f0
proc size::tables {dir f0} {
    set tables [dict create]
    dict for {corner spec} [table_corners] {
        set path [file join $dir npn13G2_$corner.csv]
        if {![file exists $path]} {
            error "size: no sweep table $path (run lambdamatch sweep npn13G2 -out [file normalize $dir])"
        }
        if {[catch {sweep::read $path} rows]} {
            error "size: $rows"
        }
        set held [lsort -real -unique [lmap row $rows {dict get $row f_GHz}]]
        set found 0
        foreach f $held {
            if {abs($f * 1e9 / $f0 - 1) < 1e-6} {
                set found 1
            }
        }
        if {!$found} {
            error "size: the sweep tables in $dir hold [join $held {, }] GHz but not f0 = [units::format $f0 Hz];\
                rerun lambdamatch sweep with -f [string map {" " ""} [units::format $f0 {} 6]]"
        }
        dict set tables $corner $rows
    }
    return $tables
}

# Figures of one Nx at f0 and a current density (mA/um2), interpolated on log Jc
proc size::table_figures {rows nx f0 jc} {
    set points {}
    foreach row $rows {
        if {[dict get $row nx] == $nx && abs([dict get $row f_GHz] * 1e9 / $f0 - 1) < 1e-6} {
            lappend points $row
        }
    }
    if {![llength $points]} {
        error "size: the sweep tables hold no Nx = $nx at [units::format $f0 Hz]; rerun lambdamatch sweep with -nx 1:$nx or more"
    }
    set points [lsort -command [list apply {{a b} {
        expr {[dict get $a jc_mA_per_um2] < [dict get $b jc_mA_per_um2] ? -1 : 1}}}] $points]
    set low [dict get [lindex $points 0] jc_mA_per_um2]
    set high [dict get [lindex $points end] jc_mA_per_um2]
    if {$jc < $low || $jc > $high} {
        error [format "size: Q1 at %.3g mA/um2 is outside the sweep tables' %.3g to %.3g mA/um2 for Nx = %d" $jc $low $high $nx]
    }
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set ja [dict get $a jc_mA_per_um2]
        set jb [dict get $b jc_mA_per_um2]
        if {$jc >= $ja && $jc <= $jb} {
            set t [expr {$jb > $ja ? log($jc / $ja) / log($jb / $ja) : 0.0}]
            set result [dict create jc_mA_per_um2 $jc]
            foreach column {gm_mS cpi_fF cmu_fF ft_GHz nfmin_dB rn_ohm gopt_mS bopt_mS beta} {
                dict set result $column [expr {[dict get $a $column] + $t * ([dict get $b $column] - [dict get $a $column])}]
            }
            return $result
        }
    }
    error "size: no table interval holds $jc mA/um2"
}

# Step 2 from the tables: each Nx that keeps Q1's area at or under Q2's (a lower
# current density costs about 0.7 dB of gain at the slow hot corner), at its
# share of the aimed current at every corner; the one whose worst corner puts
# the optimum source resistance of the five instances nearest Rs
proc size::choose_nx_tables {target ic tables} {
    variable q1_count
    variable q2_nx
    set rs [dict get $target rs]
    set f0 [dict get $target f0]
    set best ""
    for {set nx 1} {$nx * $q1_count <= $q2_nx} {incr nx} {
        set worst ""
        set cells {}
        dict for {corner rows} $tables {
            set jc [expr {$ic / $q1_count * 1e3 / [sweep::area npn13G2 $nx]}]
            set figures [table_figures $rows $nx $f0 $jc]
            set g [expr {[dict get $figures gopt_mS] * 1e-3 * $q1_count}]
            set b [expr {[dict get $figures bopt_mS] * 1e-3 * $q1_count}]
            set ropt [expr {$g / ($g * $g + $b * $b)}]
            set distance [expr {abs(log($ropt / $rs))}]
            lappend cells [format "%s NFmin %.2f dB Ropt %.0f ohm" $corner [dict get $figures nfmin_dB] $ropt]
            if {$worst eq "" || $distance > $worst} {
                set worst $distance
            }
        }
        step "emitter" [format "%d x Nx = %d at %s (%.2f mA/um2): %s" $q1_count $nx [units::format $ic A] $jc [join $cells {; }]]
        if {$best eq "" || $worst < $best_distance} {
            set best $nx
            set best_distance $worst
        }
    }
    step "emitter" "$q1_count x Nx = $best, area [format %.3f [expr {$q1_count * [sweep::area npn13G2 $best]}]] um2, Ropt nearest Rs at the worst corner of the tables"
    return $best
}

# Estimates of Re(Zin), NF and gain from the tables at Q1's current at each
# corner, each beside ngspice's figure on the block with its bias network, its
# spiral models and its wiring capacitance. The input is worked as a network of
# the table's device figures (the five instances in parallel):
#   the device: Zbe + Ze + gm Zbe Ze, Zbe from Cpi and Cex across base and
#   emitter, Ze LE's inductance and loss beside e1's wiring capacitance; at the
#   base Cmu and b1's wiring to ground; then LG with its loss, g1's wiring and C2
#   NF: the five instances' Fmin + Rn / Gs |Ys - Yopt|^2, with Zopt moved by
#   -j w Le (the emitter's lossless feedback) and Ys the source as the base sees
#   it through C2, g1's wiring, LG and b1's wiring, plus LG's loss at the
#   corner's temperature, against a source at 290 K
#   gain: the collector current that the source drives through that network,
#   into R2 || w L1 Q(L1) shared with a matched load, G = |ic / vs|^2 Rs R2'
proc size::estimates {sizing tables} {
    variable pi
    set f0 [dict get $sizing f0]
    set w [expr {2 * $pi * $f0}]
    set rs [dict get $sizing rs]
    set nx [dict get $sizing q1 nx]
    set count [dict get $sizing q1 count]
    set le [dict get $sizing le l]
    set lg [dict get $sizing lg l]
    set l1 [dict get $sizing l1 l]
    set cex [dict get $sizing cex c]
    set c2 [dict get $sizing c2 c]
    set r2 [dict get $sizing r2 r]
    set wiring [dict create b1 0.0 e1 0.0 g1 0.0 {b1 e1} 0.0]
    if {[dict exists $sizing wiring]} {
        foreach {nets c} [dict get $sizing wiring] {
            if {[dict exists $wiring $nets]} {
                dict set wiring $nets $c
            }
        }
    }
    foreach key {lg le l1} {
        set geometry($key) [lmap part {w s d nr_r} {dict get $sizing $key $part}]
    }
    set rlg [spiral::series_r {*}$geometry(lg) $f0]
    set rle [spiral::series_r {*}$geometry(le) $f0]
    set tank [expr {$w * $l1 * [spiral::q_at $f0 {*}$geometry(l1)]}]
    set r2p [expr {$r2 * $tank / ($r2 + $tank)}]
    set corners [table_corners]
    dict for {name rows} $tables {
        set corner [dict get $corners $name]
        set ic1 [dict get [operating_point $sizing $corner "" model] ic1]
        set jc [expr {$ic1 / $count * 1e3 / [sweep::area npn13G2 $nx]}]
        set t [table_figures $rows $nx $f0 $jc]
        set gm [expr {[dict get $t gm_mS] * 1e-3 * $count}]

        # input network
        set zbe [cap_z $w [expr {[dict get $t cpi_fF] * 1e-15 * $count + $cex + [dict get $wiring {b1 e1}]}]]
        set ze [parallel [list $rle [expr {$w * $le}]] [cap_z $w [dict get $wiring e1]]]
        set zdev [cadd [cadd $zbe $ze] [cmul [list $gm 0.0] [cmul $zbe $ze]]]
        set zb [parallel $zdev [cap_z $w [expr {[dict get $t cmu_fF] * 1e-15 * $count + [dict get $wiring b1]}]]]
        set zlg [cadd $zb [list $rlg [expr {$w * $lg}]]]
        set zg [parallel $zlg [cap_z $w [dict get $wiring g1]]]
        set zin [cadd $zg [cap_z $w $c2]]

        # gain: the collector current per volt of the source
        set iport [cdiv {1.0 0.0} [cadd [list $rs 0.0] $zin]]
        set vb [cmul [cdiv [cmul $iport $zg] $zlg] $zb]
        set ic [cmul [list $gm 0.0] [cmul [cdiv $vb $zdev] $zbe]]
        set gain [expr {10 * log10(([lindex $ic 0] ** 2 + [lindex $ic 1] ** 2) * $rs * $r2p)}]

        # noise
        set fmin [expr {pow(10.0, [dict get $t nfmin_dB] / 10.0)}]
        set rn [expr {[dict get $t rn_ohm] / $count}]
        set zopt [cdiv {1.0 0.0} [list [expr {[dict get $t gopt_mS] * 1e-3 * $count}] [expr {[dict get $t bopt_mS] * 1e-3 * $count}]]]
        set yopt [cdiv {1.0 0.0} [cadd $zopt [list 0.0 [expr {-$w * $le}]]]]
        set zsource [parallel [cadd [list $rs 0.0] [cap_z $w $c2]] [cap_z $w [dict get $wiring g1]]]
        set ys [cdiv {1.0 0.0} [parallel [cadd $zsource [list $rlg [expr {$w * $lg}]]] [cap_z $w [dict get $wiring b1]]]]
        set f1 [expr {$fmin + $rn / [lindex $ys 0] * (([lindex $ys 0] - [lindex $yopt 0]) ** 2 + ([lindex $ys 1] - [lindex $yopt 1]) ** 2)}]
        set kelvin [expr {[dict get $corner temp] + 273.15}]
        set rsource [lindex $zsource 0]
        set nf [expr {10 * log10(1 + $rlg * $kelvin / (290.0 * $rsource) + ($f1 - 1) * ($rsource + $rlg) / $rsource)}]

        set sim [ports $sizing model $corner]
        set simnf [noise_figure $sizing model $corner]
        step "estimate" [format "%s: Q1 %s (%.2f mA/um2), Re(Zin) %.1f ohm beside %.1f, NF %.2f dB beside %.2f, gain %.2f dB beside S21 %.2f" \
            $name [units::format $ic1 A] $jc [lindex $zin 0] [dict get $sim rin] $nf $simnf $gain [dict get $sim s21]]
        dict set sizing report estimate_$name [dict create rin [lindex $zin 0] rin_ngspice [dict get $sim rin] nf $nf \
            nf_ngspice $simnf gain $gain s21_ngspice [dict get $sim s21] ic1 $ic1]
    }
    return $sizing
}

# Complex numbers as {re im}
proc size::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc size::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc size::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set m [expr {$br * $br + $bi * $bi}]
    if {$m == 0} {
        error "size: division by a zero impedance"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $m}] [expr {($ai * $br - $ar * $bi) / $m}]]
}

# Two impedances in parallel; an open (a capacitance of 0) leaves the other
proc size::parallel {a b} {
    if {$b eq "open"} {
        return $a
    }
    return [cdiv [cmul $a $b] [cadd $a $b]]
}

proc size::cap_z {w c} {
    if {$c <= 0} {
        return open
    }
    return [list 0.0 [expr {-1.0 / ($w * $c)}]]
}

# Steps of the sizing
proc size::run {target nx corners {wiring {}} {tables {}}} {
    variable pi
    set f0 [dict get $target f0]
    set w0 [expr {2 * $pi * $f0}]
    set rs [dict get $target rs]
    report_header $target
    if {[llength $wiring]} {
        foreach {nets c} $wiring {
            step "wiring" [format "%-12s %s" [join $nets " to "] [units::format $c F]]
        }
    } else {
        step "wiring" "none: the tuned nets carry the devices' capacitance alone"
    }

    # Choose the emitter from the noise optimum
    set ic_target [expr {0.66 * [dict get $target icc]}]
    if {$nx eq "auto" && ![dict size $tables]} {
        error "size: choosing Q1's Nx needs the sweep tables"
    } elseif {$nx eq "auto"} {
        set nx [choose_nx_tables $target $ic_target $tables]
    } else {
        step "emitter" "Nx = $nx given"
    }
    if {[dict size $tables]} {
        foreach corner [dict keys $tables] {
            table_figures [dict get $tables $corner] $nx [dict get $target f0] 1.0
        }
    }
    set sizing [initial $target $nx]
    if {[llength $wiring]} {
        dict set sizing wiring $wiring
    }

    # Set the bias so that the worst corner keeps within the current limit
    set sizing [bias $sizing $target $corners]

    # Lower the input Q with Cex, from the tables between the corners
    if {![dict size $tables]} {
        error "size: Cex and the input's centring need the sweep tables"
    }
    set sizing [input_capacitance $sizing $target $tables]

    # Le from the simulated Re(Zin), Lg from the resonance; the output tank and
    # match; the coils on drawn spirals; LE and C2 centred between the table
    # corners. Where the worst corner's S11 keeps too little margin, Cex lowers
    # the input Q further and the steps run again.
    variable cex_raises
    variable cex_step
    variable s11_margin
    set base $sizing
    for {set raise 0} {1} {incr raise} {
        set sizing [input_match $base $target]
        set sizing [output_match $sizing $target]
        set sizing [spirals $sizing $target]
        set sizing [centre_input $sizing $target $corners]
        lassign [dict get $sizing report corner_s11] worst corner
        set aim [expr {[dict get $target s11_max] - $s11_margin}]
        if {![needs_lower_q $worst $aim]} {
            break
        }
        if {$raise == $cex_raises} {
            error [format "size: S11 at the %s corner is %.2f dB over the band with Cex raised %d times, over the aim of %.1f dB" \
                $corner $worst $raise $aim]
        }
        set cex [expr {$cex_step * [dict get $base cex c]}]
        step "input" [format "worst S11 %.2f dB at %s is over the aim of %.1f dB: Cex raised to %s" $worst $corner $aim [units::format $cex F]]
        dict set base cex [cap $cex Cex]
    }
    set tau [expr {[dict get $sizing rb1 r] * [dict get $sizing c2 c]}]
    step "input" "Rbias x C2 = [units::format $tau s]; benches settle for a count of it"
    dict set sizing report tau $tau

    # Compensate the bias loop, then check the whole block
    set sizing [compensation $sizing $corners]
    set sizing [check $sizing $target $corners]
    if {[dict size $tables]} {
        set sizing [estimates $sizing $tables]
    }
    return $sizing
}

proc size::step {name text} {
    puts [format "%-10s %s" $name $text]
}

proc size::report_header {target} {
    puts "lambdamatch size: [units::format [dict get $target f0] Hz], Rs [units::format [dict get $target rs] ohm],\
        VCC [units::format [dict get $target vcc] V], current limit [units::format [dict get $target icc] A]"
    puts "Q1's figures (Nx, Cex and the estimates) come from the sweep tables at typ, fast and slow;\
        Le, Lg, C2, the output and the bias from ngspice runs of the whole block on the kit's models."
    puts ""
}

# Cap sides for a value, square, on a 5 nm grid
proc size::cap {value {name ""}} {
    variable cmim_area
    variable cmim_edge
    variable cmim_side
    # Solve a*s^2 + 4*p*s = C for the side s
    set a $cmim_area
    set p $cmim_edge
    set side [expr {(-4 * $p + sqrt(16 * $p * $p + 4 * $a * $value)) / (2 * $a)}]
    set side [grid $side]

    # A named capacitor is final, so one that the layout cannot draw is refused here
    if {$name ne "" && $side < $cmim_side - 1e-12} {
        set least [expr {$a * $cmim_side * $cmim_side + 4 * $p * $cmim_side}]
        error "size: $name of [units::format $value F] is under the smallest MIM that the layout draws\
            ([units::format $cmim_side m] a side, [units::format $least F])"
    }
    return [dict create c $value w $side l $side]
}

# Resistor body for a value at a width, straight
proc size::res {value width} {
    variable rppd_sheet
    variable rppd_head
    set length [expr {($value - $rppd_head / $width) * ($width + 6e-9) / $rppd_sheet}]
    if {$length < 0.5e-6} {
        error "size: $value ohm at width [units::format $width m] is under the shortest rppd"
    }
    return [dict create r $value w $width l [grid $length] b 0]
}

proc size::grid {value} {
    return [expr {round($value / 5e-9) * 5e-9}]
}

# Rule-of-thumb start that the later steps refine
proc size::initial {target nx} {
    variable pi
    set f0 [dict get $target f0]
    set w0 [expr {2 * $pi * $f0}]
    set rs [dict get $target rs]
    set vcc [dict get $target vcc]

    set sizing [dict create f0 $f0 rs $rs vcc $vcc icc_limit [dict get $target icc]]
    variable q1_count
    variable q2_nx
    variable q3_count
    dict set sizing q1 [dict create nx $nx count $q1_count]
    dict set sizing q2 [dict create nx $q2_nx]
    dict set sizing q3 [dict create nx 1 count $q3_count]
    foreach key {q4 q5 q6} {
        dict set sizing $key [dict create nx 1]
    }
    set q [spiral_q]
    dict set sizing lg [coil 1.5e-9 $w0 $q]
    dict set sizing le [coil 60e-12 $w0 $q]
    dict set sizing l1 [coil 1.5e-9 $w0 $q]

    # DC blocks a fifth of Rs at f0, bypass and decoupling far lower
    dict set sizing c2 [cap [expr {5.0 / ($w0 * $rs)}]]
    dict set sizing cbyp [cap 4e-12]
    dict set sizing c1 [cap 200e-15]
    dict set sizing cex [cap 50e-15]
    variable cdec
    variable cdec_count
    dict set sizing cdec [dict merge [cap [expr {$cdec / $cdec_count}]] [dict create count $cdec_count]]
    dict set sizing cdamp [cap 4e-12]
    dict set sizing ccomp [cap 1e-12]
    variable cb3
    dict set sizing cb3 [cap $cb3]
    dict set sizing rdamp [res 10 20e-6]

    variable r2_per_rs
    dict set sizing r2 [res [expr {$r2_per_rs * $rs}] 2e-6]
    variable rfeed_per_rs
    variable rbleed_per_rs
    dict set sizing rfeed [res [expr {$rfeed_per_rs * $rs}] 20e-6]
    dict set sizing rbleed [res [expr {$rbleed_per_rs * $rs}] 1e-6]
    dict set sizing rout [res [expr {20 * $rs}] 1e-6]
    variable divider_width
    dict set sizing r1 [res 1600 $divider_width]
    dict set sizing r3 [res 1600 $divider_width]

    variable rb1_per_rs
    set rb1 [expr {$rb1_per_rs * $rs}]
    dict set sizing rb1 [res $rb1 0.5e-6]
    dict set sizing rb3 [res [expr {$rb1 * [replica_ratio $sizing]}] 0.5e-6]
    dict set sizing rref [res 15e3 1e-6]
    dict set sizing rf [res 17e3 1e-6]
    variable mirror_fingers
    dict set sizing mp1 [dict create w [expr {$mirror_fingers * 10e-6}] l 1e-6 ng $mirror_fingers]
    dict set sizing mp2 [dict create w [expr {12 * $mirror_fingers * 10e-6}] l 1e-6 ng [expr {12 * $mirror_fingers}]]
    dict set sizing mf [dict create w 40e-6 l 1e-6 ng 4]
    return $sizing
}

# Emitter area of a transistor over all its instances, in Nx units
proc size::area {sizing key} {
    set params [dict get $sizing $key]
    set count [expr {[dict exists $params count] ? [dict get $params count] : 1}]
    return [expr {$count * [dict get $params nx]}]
}

# Q1 area over the replica's, which the base resistors follow
proc size::replica_ratio {sizing} {
    return [expr {double([area $sizing q1]) / [area $sizing q3]}]
}

# Sum of one operating-point figure over a device's instances
proc size::summed {sizing name figure} {
    set parts {}
    foreach instance [topology::instances $name [dict get $sizing [string tolower $name]]] {
        lappend parts "@q.xdut.x[string tolower $instance].qnpn13g2\[$figure\]"
    }
    return [join $parts " + "]
}

proc size::spiral_q {} {
    if {[info commands ::spiral::q_typical] ne ""} {
        return [spiral::q_typical]
    }
    return 12.0
}

proc size::coil {l w0 q} {
    return [dict create l $l rs [expr {$w0 * $l / $q}] q $q]
}

# Deck around the block at one corner
proc size::deck {title sizing corner body {inductors ideal} {vcc ""}} {
    variable ::ngspice::root
    if {$vcc eq ""} {
        set vcc [dict get $sizing vcc]
    }
    set lines [list "* lambdamatch size: $title" [ngspice::corner_lines $corner]]
    if {$inductors eq "model"} {
        lappend lines ".include [file join $::ngspice::root models inductor.spice]"
    }
    lappend lines [netlist::spice $sizing $inductors 1]
    lappend lines "vcc vcc 0 $vcc" "xdut in out vcc 0 lna9g5" $body ".end"
    return [join $lines \n]
}

# Operating point: currents and voltages that the bias steps need
proc size::operating_point {sizing corner {vcc ""} {inductors ideal}} {
    set body [string map [list @IC1 [summed $sizing Q1 ic] @IC3 [summed $sizing Q3 ic]] {
rin in 0 50
rout out 0 50
.control
set num_threads=1
op
let icc = -i(vcc)
let ic1 = @IC1
let ic3 = @IC3
let ib2 = @q.xdut.xq2.qnpn13g2[ib]
let idiv = @q.xdut.xq5.qnpn13g2[ic] + @q.xdut.xq5.qnpn13g2[ib]
let vce1 = v(xdut.x1) - v(xdut.e1)
let vce2 = v(xdut.c2) - v(xdut.x1)
let vsg = v(vcc) - v(xdut.pg)
let vd = v(xdut.d4)
print icc ic1 ic3 ib2 idiv vce1 vce2 vsg vd
.endc}]
    return [ngspice::run [deck "operating point" $sizing $corner $body $inductors $vcc] {icc ic1 ic3 ib2 idiv vce1 vce2 vsg vd}]
}

# Ports at f0: Zin, Zout and the S parameters
proc size::ports {sizing {inductors ideal} {corner ""}} {
    if {$corner eq ""} {
        set corner [ngspice::typical]
    }
    set f0 [dict get $sizing f0]
    set body [string map [list @F0 $f0] {
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 1 @F0 @F0
let zin = 50 * (1 + s_1_1) / (1 - s_1_1)
let zout = 50 * (1 + s_2_2) / (1 - s_2_2)
let rin = real(zin)
let xin = imag(zin)
let rout = real(zout)
let xout = imag(zout)
let s21 = db(s_2_1)
let s11 = db(s_1_1)
let s22 = db(s_2_2)
print rin xin rout xout s21 s11 s22
.endc}]
    return [ngspice::run [deck "ports" $sizing $corner $body $inductors] {rin xin rout xout s21 s11 s22}]
}

# Noise figure at f0 from a noiseless source resistor
proc size::noise_figure {sizing {inductors ideal} {corner ""}} {
    if {$corner eq ""} {
        set corner [ngspice::typical]
    }
    set f0 [dict get $sizing f0]
    set rs [dict get $sizing rs]
    set body [string map [list @F0 $f0 @RS $rs] {
vs src 0 dc 0 ac 1
rsrc src in @RS noisy=0
rload out 0 @RS noisy=0
.control
set num_threads=1
noise v(out) vs lin 1 @F0 @F0
setplot noise1
let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * @RS))
print nf
.endc}]
    return [dict get [ngspice::run [deck "noise" $sizing $corner $body $inductors] {nf}] nf]
}

# Steps 6 and 7: mirror ratio for the current limit, divider for the hot corner
proc size::bias {sizing target corners} {
    set limit [dict get $target icc]
    # Aim the worst corner at 85 % of the limit to leave room for mismatch
    set aim [expr {0.85 * $limit}]
    for {set pass 1} {$pass <= 4} {incr pass} {
        set worst 0
        set ib2 0
        foreach corner $corners {
            set point [operating_point $sizing $corner]
            set worst [expr {max($worst, [dict get $point icc])}]
            set ib2 [expr {max($ib2, abs([dict get $point ib2]))}]
            set idiv [dict get $point idiv]
        }
        set fingers [dict get $sizing mp2 ng]
        set next [expr {max(1, int(round($fingers * $aim / $worst)))}]
        set changed [expr {$next != $fingers}]
        dict set sizing mp2 ng $next
        dict set sizing mp2 w [expr {$next * [dict get $sizing mp1 w] / [dict get $sizing mp1 ng]}]

        # Divider at ten to fifteen times the largest base current of Q2
        set typical [operating_point $sizing [lindex $corners 0]]
        set idiv [dict get $typical idiv]
        if {$idiv < 10 * $ib2 || $idiv > 15 * $ib2} {
            set scale [expr {$idiv / (12.0 * $ib2)}]
            set r [expr {[dict get $sizing r1 r] * $scale}]
            variable divider_width
            dict set sizing r1 [res $r $divider_width]
            dict set sizing r3 [res $r $divider_width]
            set changed 1
        }
        step "bias" [format "pass %d: worst corner %s, mirror 1:%d, divider %s against 10 Ib2 = %s" \
            $pass [units::format $worst A] $next [units::format $idiv A] [units::format [expr {10 * $ib2}] A]]
        if {!$changed} {
            break
        }
    }

    # Trim RREF until the worst corner plus three sigma of mismatch sits at the aim
    variable spread_samples
    variable spread_aim
    for {set pass 1} {$pass <= 4} {incr pass} {
        lassign [worst_current $sizing $corners] worst worst_name
        foreach corner $corners {
            if {[dict get $corner name] eq $worst_name} {
                break
            }
        }
        lassign [current_spread $sizing $corner $spread_samples] mean sigma greatest
        set bound [expr {$worst + 3 * $sigma}]
        step "bias" [format "trim %d: RREF %s, worst corner %s at %s, %d mismatch samples there: sigma %s, greatest %s, worst + 3 sigma %s" \
            $pass [units::format [dict get $sizing rref r] ohm] [units::format $worst A] $worst_name $spread_samples \
            [units::format $sigma A] [units::format $greatest A] [units::format $bound A]]
        set target [expr {$spread_aim * $limit}]
        if {abs($bound - $target) < 0.005 * $limit} {
            break
        }
        dict set sizing rref [res [expr {[dict get $sizing rref r] * $bound / $target}] [dict get $sizing rref w]]
    }
    if {$bound > $limit || $greatest > $limit} {
        error "size: the worst corner draws [units::format $worst A] at $worst_name and [units::format $bound A] with three sigma of mismatch, over the [units::format $limit A] limit"
    }

    # Currents and the stress point at every corner
    set worst_vce 0
    foreach corner $corners {
        set point [operating_point $sizing $corner]
        set stress [operating_point $sizing $corner 2.75]
        set vce [expr {max([dict get $stress vce1], [dict get $stress vce2])}]
        puts [format "           %-26s Icc %-9s Ic1 %-9s VCE at 2.75 V %.3f V" [dict get $corner name] \
            [units::format [dict get $point icc] A] [units::format [dict get $point ic1] A] $vce]
        set worst_vce [expr {max($worst_vce, $vce)}]
    }
    step "bias" [format "worst-corner current %s at %s, %s with three sigma of mismatch (limit %s)" \
        [units::format $worst A] $worst_name [units::format $bound A] [units::format $limit A]]
    dict set sizing report icc_sigma $sigma
    dict set sizing report icc_bound $bound
    dict set sizing report icc_worst $worst
    dict set sizing report vce_worst $worst_vce
    set typical [operating_point $sizing [lindex $corners 0]]
    dict set sizing report ic1 [dict get $typical ic1]
    return $sizing
}

# Greatest supply current over the corners: {current name}
proc size::worst_current {sizing corners} {
    set currents {}
    foreach corner $corners {
        lappend currents [dict get $corner name] [dict get [operating_point $sizing $corner] icc]
    }
    return [greatest $currents]
}

# Name and value of the greatest in a list of names and values
proc size::greatest {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "size: no values to compare"
    }
    set best {}
    foreach {name value} $pairs {
        if {![string is double -strict $value]} {
            error "size: value '$value' at $name is no number"
        }
        if {$best eq {} || $value > [lindex $best 0]} {
            set best [list $value $name]
        }
    }
    return $best
}

# Mean, standard deviation (N - 1) and greatest of a list of samples
proc size::spread {values} {
    if {[llength $values] < 2} {
        error "size: a spread needs two samples or more"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "size: sample '$value' is no number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ([llength $values] - 1))}] [tcl::mathfunc::max {*}$values]]
}

# Supply current with mismatch at one corner over seeds 1 to count: {mean sigma greatest}
proc size::current_spread {sizing corner count} {
    variable ::ngspice::root
    set jobs {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set folder [file join [ngspice::run_base] size-spread-[pid]-$seed]
        file delete -force $folder
        file mkdir $folder
        ngspice::write_file [file join $folder deck.sp] [join [list "* lambdamatch size: supply current, mismatch sample $seed" \
            ".option seed=$seed" [ngspice::corner_lines $corner 1] [netlist::spice $sizing ideal] \
            "vcc vcc 0 [dict get $sizing vcc]" "xdut in out vcc 0 lna9g5" "rin in 0 50" "rout out 0 50" \
            ".control" "set num_threads=1" "op" "let icc = -i(vcc)" "print icc" ".endc" ".end"] \n]
        lappend jobs [list $seed $folder {icc}]
    }
    set results [ngspice::run_all $jobs 2 ""]
    return [spread [lmap job $jobs {dict get $results [lindex $job 0] icc}]]
}

# Q1 at each table corner, at that corner's own Ic1 under the sized bias:
# a dict from corner to {ic1 jc gm cin}, cin being Cpi + Cmu of the instances
proc size::corner_devices {sizing tables} {
    set f0 [dict get $sizing f0]
    set nx [dict get $sizing q1 nx]
    set count [dict get $sizing q1 count]
    set corners [table_corners]
    set result [dict create]
    dict for {name rows} $tables {
        set ic1 [dict get [operating_point $sizing [dict get $corners $name]] ic1]
        set jc [expr {$ic1 / $count * 1e3 / [sweep::area npn13G2 $nx]}]
        set t [table_figures $rows $nx $f0 $jc]
        dict set result $name [dict create ic1 $ic1 jc $jc gm [expr {[dict get $t gm_mS] * 1e-3 * $count}] \
            cin [expr {([dict get $t cpi_fF] + [dict get $t cmu_fF]) * 1e-15 * $count}]]
    }
    return $result
}

# Midpoints between the least and the greatest gm and Cin over the corners: {gm cin}
proc size::corner_mid {devices} {
    if {![dict size $devices]} {
        error "size: no corners to centre between"
    }
    foreach key {gm cin} {
        set values {}
        dict for {name figures} $devices {
            if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]] || [dict get $figures $key] <= 0} {
                error "size: $key at the $name corner is no positive number"
            }
            lappend values [dict get $figures $key]
        }
        set mid($key) [expr {([tcl::mathfunc::min {*}$values] + [tcl::mathfunc::max {*}$values]) / 2.0}]
    }
    return [list $mid(gm) $mid(cin)]
}

# Cex brings the effective fT down to ft_ratio x f0 between the corners, from
# the midpoints of the table corners' gm and Cpi + Cmu at Q1's current there.
# The lower input Q widens the match over corners and keeps Le above the
# smallest spiral.
proc size::input_capacitance {sizing target tables} {
    variable pi
    variable ft_ratio
    set f0 [dict get $target f0]
    set devices [corner_devices $sizing $tables]
    dict for {name figures} $devices {
        dict with figures {
            step "input" [format "%-4s Q1 at %s (%.2f mA/um2): gm %s, Cpi + Cmu %s, fT %s" $name [units::format $ic1 A] $jc \
                [units::format $gm S] [units::format $cin F] [units::format [expr {$gm / (2 * $pi * $cin)}] Hz]]
        }
    }
    lassign [corner_mid $devices] gm cin
    set wanted [expr {$gm / (2 * $pi * $ft_ratio * $f0) - $cin}]
    step "input" [format "between the corners: gm %s, Cpi + Cmu %s" [units::format $gm S] [units::format $cin F]]
    variable cmim_area
    variable cmim_edge
    variable cmim_side
    set least [expr {$cmim_area * $cmim_side * $cmim_side + 4 * $cmim_edge * $cmim_side}]
    if {$wanted < $least} {
        step "input" "Cex not needed; drawn as the smallest MIM, [units::format $least F]"
        dict set sizing cex [cap $least Cex]
    } else {
        dict set sizing cex [cap $wanted Cex]
        step "input" "Cex [units::format $wanted F] for an effective fT of [units::format [expr {$ft_ratio * $f0}] Hz] between the corners"
    }
    set cex [dict get $sizing cex c]
    step "input" "effective fT with Cex: [join [lmap {name figures} $devices {
        format {%s %s} $name [units::format [expr {[dict get $figures gm] / (2 * $pi * ([dict get $figures cin] + $cex))}] Hz]}] {, }]"
    dict set sizing report gm $gm
    dict set sizing report cin $cin
    return $sizing
}

# Whether the worst S11 over the corners and the band is over its aim
proc size::needs_lower_q {worst aim} {
    foreach {name value} [list "worst S11" $worst "S11 aim" $aim] {
        if {![string is double -strict $value] || [catch {expr {$value + 0.0}}]} {
            error "size: $name '$value' is no number"
        }
    }
    return [expr {$worst > $aim}]
}

# The s11 row's limit in the specification
proc size::s11_limit {path} {
    foreach row [spec::limits $path] {
        if {[dict exists $row name] && [dict get $row name] eq "s11"} {
            if {![dict exists $row max] || ![string is double -strict [dict get $row max]]} {
                error "size: the specification's s11 row has no numeric max"
            }
            return [dict get $row max]
        }
    }
    error "size: the specification $path has no s11 row"
}

proc size::set_coil {sizing key l} {
    variable pi
    set w0 [expr {2 * $pi * [dict get $sizing f0]}]
    dict set sizing $key [coil $l $w0 [dict get $sizing $key q]]
    return $sizing
}

# Bias loop broken at the follower's output, with the RF ports terminated: the
# code that the loop bench runs on the netlist that signoff hands over
proc size::bias_loop {sizing corner} {
    set header [join [list [ngspice::corner_lines $corner] \
        ".include [file join $::ngspice::root models inductor.spice]"] \n]
    return [loop::bias_margin $header [netlist::spice $sizing model] lna9g5 [dict get $corner vdd] [dict get $sizing rs]]
}

# Corner and margin of the least phase margin in a list of corner names and margins
proc size::least_margin {margins} {
    if {[llength $margins] == 0 || [llength $margins] % 2} {
        error "size: no phase margins to compare"
    }
    set worst {}
    foreach {name pm} $margins {
        if {![string is double -strict $pm]} {
            error "size: phase margin '$pm' at $name is no number"
        }
        if {$worst eq {} || $pm < [lindex $worst 1]} {
            set worst [list $name $pm]
        }
    }
    return $worst
}

# CCOMP doubles from 1 pF until the loop keeps 60 degrees of phase margin at every corner
proc size::compensation {sizing corners} {
    variable min_phase_margin
    set ccomp 1e-12
    while 1 {
        dict set sizing ccomp [cap $ccomp CCOMP]
        set margins {}
        set lines {}
        foreach corner $corners {
            set loop [bias_loop $sizing $corner]
            lappend lines [format "           %-26s T at DC %6.1f, unity at %s, phase margin %.1f deg" \
                [dict get $corner name] [dict get $loop dc_gain] [units::format [dict get $loop ugf] Hz] [dict get $loop pm]]
            lappend margins [dict get $corner name] [dict get $loop pm]
        }
        set worst [least_margin $margins]
        step "loop" [format "CCOMP %s: worst phase margin %.1f deg at %s" [units::format $ccomp F] [lindex $worst 1] [lindex $worst 0]]
        if {[lindex $worst 1] >= $min_phase_margin} {
            break
        }
        if {$ccomp >= 16e-12} {
            error "size: the bias loop keeps only [format %.1f [lindex $worst 1]] degrees of phase margin with CCOMP of 16 pF"
        }
        set ccomp [expr {2 * $ccomp}]
    }
    foreach line $lines {
        puts $line
    }
    dict set sizing report loop_pm [lindex $worst 1]
    return $sizing
}

# Steps 3 and 4: Le from the intercept and slope of Re(Zin), Lg from Im(Zin)
proc size::input_match {sizing target} {
    variable pi
    variable smallest_inductor
    set rs [dict get $target rs]
    set w0 [expr {2 * $pi * [dict get $target f0]}]
    set probe 60e-12
    for {set pass 1} {$pass <= 4} {incr pass} {
        set base [ports [set_coil $sizing le 1e-15]]
        set tilted [ports [set_coil $sizing le $probe]]
        set intercept [dict get $base rin]
        set slope [expr {([dict get $tilted rin] - $intercept) / $probe}]
        if {$slope <= 0} {
            error "size: Re(Zin) does not rise with Le (slope [format %.3g $slope] ohm/H)"
        }
        set le [intercept_le $rs $intercept $slope]
        set sizing [set_coil $sizing le $le]
        set flat [ports [set_coil $sizing lg 1e-15]]
        variable input_reactance
        set lg [expr {($input_reactance - [dict get $flat xin]) / $w0}]
        if {$lg <= 0} {
            error "size: the input is inductive without Lg ([format %.1f [dict get $flat xin]] ohm)"
        }
        set sizing [set_coil $sizing lg $lg]
        # Wiring capacitance at g1 and b1 shunts the coil, so Im(Zin) is not a straight
        # line in Lg: Newton steps with a 2 % difference bring it to the aim
        for {set step 1} {$step <= 6} {incr step} {
            set xin [dict get [ports $sizing] xin]
            if {abs($xin - $input_reactance) < 0.2} {
                break
            }
            set along [dict get [ports [set_coil $sizing lg [expr {1.02 * $lg}]]] xin]
            set slope [expr {($along - $xin) / (0.02 * $lg)}]
            if {$slope <= 0} {
                error "size: Im(Zin) does not rise with Lg"
            }
            set lg [expr {$lg + ($input_reactance - $xin) / $slope}]
            if {$lg <= 0} {
                error "size: no Lg brings Im(Zin) to [format %.1f $input_reactance] ohm"
            }
            set sizing [set_coil $sizing lg $lg]
        }
        set probe $le
        step "input" [format "pass %d: Re(Zin) at Le = 0 is %.1f ohm, slope %.3g ohm/pH, Le %s, Lg %s" \
            $pass $intercept [expr {$slope * 1e-12}] [units::format $le H] [units::format $lg H]]
    }
    set wt [expr {[dict get $sizing report gm] / ([dict get $sizing report cin] + [dict get $sizing cex c])}]
    step "input" [format "Re(Zin) = wT x Le gives %.1f ohm beside the simulated %.1f ohm (intercept %.1f ohm)" \
        [expr {$wt * $le}] $rs $intercept]
    set final [ports $sizing]
    step "input" [format "Zin at f0: %.1f %+.1fj ohm" [dict get $final rin] [dict get $final xin]]
    if {$le < $smallest_inductor} {
        error "size: Le of [units::format $le H] is under the smallest inductor2 ([units::format $smallest_inductor H])"
    }
    return $sizing
}

# Le that brings Re(Zin) to Rs on a straight line
proc size::intercept_le {rs intercept slope} {
    if {![string is double -strict $intercept] || ![string is double -strict $slope] || $slope <= 0} {
        error "size: cannot place Le from intercept '$intercept' and slope '$slope'"
    }
    if {$intercept >= $rs} {
        error "size: Re(Zin) is [format %.1f $intercept] ohm at Le = 0, already at or over Rs"
    }
    return [expr {($rs - $intercept) / $slope}]
}

# Step 5: L1 and C1 by Newton steps on Zout, R2 fixed at 4 Rs
proc size::output_match {sizing target} {
    variable pi
    set rs [dict get $target rs]
    set w0 [expr {2 * $pi * [dict get $target f0]}]
    set r2 [dict get $sizing r2 r]
    set q [expr {sqrt($r2 / $rs - 1)}]
    set c1 [expr {1.0 / ($w0 * $rs * $q)}]
    set parallel [expr {$c1 * $q * $q / (1 + $q * $q)}]
    set l1 [expr {1.0 / ($w0 * $w0 * ($parallel + 60e-15))}]
    for {set pass 1} {$pass <= 5} {incr pass} {
        set trial [set_coil $sizing l1 $l1]
        dict set trial c1 [cap $c1]
        set here [ports $trial]
        set error_r [expr {[dict get $here rout] - $rs}]
        set error_x [dict get $here xout]
        step "output" [format "pass %d: L1 %s, C1 %s, Zout %.1f %+.1fj ohm" $pass [units::format $l1 H] \
            [units::format $c1 F] [dict get $here rout] $error_x]
        if {abs($error_r) < 1.0 && abs($error_x) < 1.0} {
            break
        }
        set along_l [ports [set_coil $trial l1 [expr {$l1 * 1.02}]]]
        set along_c $trial
        dict set along_c c1 [cap [expr {$c1 * 1.02}]]
        set along_c [ports $along_c]
        set a [expr {([dict get $along_l rout] - [dict get $here rout]) / 0.02}]
        set b [expr {([dict get $along_c rout] - [dict get $here rout]) / 0.02}]
        set c [expr {([dict get $along_l xout] - [dict get $here xout]) / 0.02}]
        set d [expr {([dict get $along_c xout] - [dict get $here xout]) / 0.02}]
        set det [expr {$a * $d - $b * $c}]
        if {$det == 0} {
            error "size: the output match does not move with L1 and C1"
        }
        set dl [expr {-($d * $error_r - $b * $error_x) / $det}]
        set dc [expr {-(-$c * $error_r + $a * $error_x) / $det}]
        set dl [expr {max(-0.3, min(0.3, $dl))}]
        set dc [expr {max(-0.3, min(0.3, $dc))}]
        set l1 [expr {$l1 * (1 + $dl)}]
        set c1 [expr {$c1 * (1 + $dc)}]
    }
    set sizing [set_coil $sizing l1 $l1]
    dict set sizing c1 [cap $c1 C1]
    return $sizing
}

# Step 8: each coil on a drawn spiral from the clean list
proc size::spirals {sizing target} {
    if {[info commands ::spiral::pick] eq ""} {
        error "size: the spiral model (lib/spiral.tcl) is not loaded"
    }
    foreach key {lg le l1} {
        set wanted [dict get $sizing $key l]
        # LG is drawn at or under the wanted value and C2 grows to take up the
        # rest. The nearest pick could flip between the 2-turn and the 3-turn
        # families with a few fF of wiring at g1, and with it the drawn wiring, so
        # that the sizing and its extraction never agreed.
        set pick [expr {$key eq "lg" ? "spiral::pick_under" : "spiral::pick"}]
        if {[catch {$pick $wanted} geometry]} {
            error "size: [string toupper $key] $geometry"
        }
        set entry [dict create l [dict get $geometry L]]
        foreach part {w s d nr_r} {
            dict set entry $part [dict get $geometry $part]
        }
        dict set entry wanted $wanted
        dict set sizing $key $entry

        # LE is picked again in the next step, and reported there
        if {$key ne "le"} {
            step "spiral" [format "%-3s %s wanted, drawn as %s: %s" [string toupper $key] \
                [units::format $wanted H] [coil_text $entry] [units::format [dict get $entry l] H]]
        }
    }
    return $sizing
}

# {worst corner} of S11 in dB over the band at each of the corners, with the
# spiral model, two runs at a time
proc size::corner_s11 {sizing corners band} {
    lassign $band low high
    set body [string map [list @LOW $low @HIGH $high] {
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 11 @LOW @HIGH
let s11 = db(s_1_1)
let worst = vecmax(s11)
print worst
.endc}]
    variable band_runs
    set jobs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set folder [file join [ngspice::run_base] size-band-[pid]-[incr band_runs]]
        file delete -force $folder
        file mkdir $folder
        ngspice::write_file [file join $folder deck.sp] [deck "S11 over the band" $sizing $corner $body model]
        lappend jobs [list $name $folder {worst}]
    }
    set results [ngspice::run_all $jobs 2 ""]
    set pairs {}
    foreach job $jobs {
        lappend pairs [lindex $job 0] [dict get $results [lindex $job 0] worst]
    }
    return [greatest $pairs]
}

# Least of a function of one variable on [low, high] by golden-section
# search, count steps: {x value}. The function must have one least there.
proc size::golden {function low high count} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        error "size: golden-section search needs low under high, not '$low' and '$high'"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "size: golden-section search needs a positive step count, not '$count'"
    }
    set r [expr {(sqrt(5.0) - 1) / 2}]
    set a $low
    set b $high
    set c [expr {$b - $r * ($b - $a)}]
    set d [expr {$a + $r * ($b - $a)}]
    set fc [{*}$function $c]
    set fd [{*}$function $d]
    for {set step 1} {$step <= $count} {incr step} {
        if {$fc <= $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $r * ($b - $a)}]
            set fc [{*}$function $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $r * ($b - $a)}]
            set fd [{*}$function $d]
        }
    }
    return [expr {$fc <= $fd ? [list $c $fc] : [list $d $fd]}]
}

# The drawn spirals carry less loss than the ideal coils, so LE is picked
# again from the clean spirals with the spiral model, and C2 takes up the
# reactance, both between the specification's corners: LE for the least
# worst-corner mismatch of Re(Zin) to Rs at f0, then C2, first with Im(Zin) at
# the aim at typical, then searched for the least worst S11 over the band at
# any corner
proc size::centre_input {sizing target corners} {
    variable pi
    variable input_reactance
    variable c2_span
    variable c2_steps
    set rs [dict get $sizing rs]
    set band [dict get $target band]
    set wanted [dict get $sizing le wanted]
    set best {}
    foreach geometry [spiral::geometries] {
        if {[dict get $geometry L] < 0.8 * $wanted || [dict get $geometry L] > 1.5 * $wanted} {
            continue
        }
        set trial $sizing
        foreach part {w s d nr_r} {
            dict set trial le $part [dict get $geometry $part]
        }
        dict set trial le l [dict get $geometry L]
        set pairs {}
        set rins {}
        foreach corner $corners {
            set name [dict get $corner name]
            set rin [dict get [ports $trial model $corner] rin]
            lappend pairs $name [expr {abs($rin - $rs) / ($rin + $rs)}]
            lappend rins $name $rin
        }
        lassign [greatest $pairs] gamma
        if {$best eq {} || $gamma < [lindex $best 0]} {
            set best [list $gamma $trial $rins]
        }
    }
    if {$best eq {}} {
        error "size: no clean spiral within 0.8 to 1.5 times the wanted Le of [units::format $wanted H]"
    }
    lassign $best gamma sizing rins
    set sorted [lsort -real -stride 2 -index 1 $rins]
    step "spiral" [format "LE  %s wanted, drawn as %s: %s, for Re(Zin) from %.1f ohm at %s to %.1f ohm at %s with the spiral model" \
        [units::format $wanted H] [coil_text [dict get $sizing le]] [units::format [dict get $sizing le l] H] \
        [lindex $sorted 1] [lindex $sorted 0] [lindex $sorted end] [lindex $sorted end-1]]

    set w0 [expr {2 * $pi * [dict get $sizing f0]}]
    for {set pass 1} {$pass <= 3} {incr pass} {
        set here [ports $sizing model]
        set xc2 [expr {-1.0 / ($w0 * [dict get $sizing c2 c])}]
        set aim [expr {$xc2 + $input_reactance - [dict get $here xin]}]
        if {$aim >= 0} {
            error "size: C2 cannot bring the input reactance to [format %.1f $input_reactance] ohm"
        }
        step "input" [format "pass %d with the spirals: Zin %.1f %+.1fj ohm at typical, C2 %s to %s" $pass \
            [dict get $here rin] [dict get $here xin] [units::format [dict get $sizing c2 c] F] [units::format [expr {-1.0 / ($w0 * $aim)}] F]]
        dict set sizing c2 [cap [expr {-1.0 / ($w0 * $aim)}] C2]
    }

    # C2's reactance moved by dx ohm, searched for the least worst S11, from
    # c2_span ohm more capacitive to C2 doubled or c2_most
    variable c2_most
    set xc2 [expr {-1.0 / ($w0 * [dict get $sizing c2 c])}]
    set high [expr {min(-0.5 * $xc2, -1.0 / ($w0 * $c2_most) - $xc2)}]
    if {$high <= -$c2_span} {
        error "size: C2 of [units::format [dict get $sizing c2 c] F] at typical leaves no room under its ceiling of [units::format $c2_most F]"
    }
    set start [corner_s11 $sizing $corners $band]
    set function [list apply {{sizing corners band w0 xc2 dx} {
        dict set sizing c2 [size::cap [expr {-1.0 / ($w0 * ($xc2 + $dx))}]]
        return [lindex [size::corner_s11 $sizing $corners $band] 0]
    }} $sizing $corners $band $w0 $xc2]
    lassign [golden $function -$c2_span $high $c2_steps] dx worst
    if {$worst < [lindex $start 0]} {
        dict set sizing c2 [cap [expr {-1.0 / ($w0 * ($xc2 + $dx))}] C2]
    }
    set result [corner_s11 $sizing $corners $band]
    step "input" [format "C2 %s between the corners: worst S11 over %s to %s %.2f dB at %s (%.2f dB at %s centred at typical)" \
        [units::format [dict get $sizing c2 c] F] [units::format [lindex $band 0] Hz] [units::format [lindex $band 1] Hz] \
        {*}$result {*}$start]
    dict set sizing report corner_s11 $result
    dict set sizing report corner_s11_typical $start
    return $sizing
}

# Whole block with the spiral model at the typical corner
proc size::check {sizing target corners} {
    set figures [ports $sizing model]
    set nf [noise_figure $sizing model]
    step "check" [format "typical, spiral model: S21 %.2f dB, S11 %.2f dB, S22 %.2f dB, NF %.2f dB" \
        [dict get $figures s21] [dict get $figures s11] [dict get $figures s22] $nf]
    dict set sizing report s21_db [dict get $figures s21]
    dict set sizing report s11_db [dict get $figures s11]
    dict set sizing report s22_db [dict get $figures s22]
    dict set sizing report nf_db $nf
    return $sizing
}

# Write the sizing as a Tcl dict whose first line names the command
proc size::write {path sizing command} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# written by: $command"
    dict for {key value} $sizing {
        puts $handle [list $key $value]
    }
    close $handle
}

# Read a sizing file back
proc size::read {path} {
    if {![file exists $path]} {
        error "sizing file '$path' does not exist (run lambdamatch size first)"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            append body $line \n
        }
    }
    if {[catch {dict size $body} count] || $count == 0} {
        error "sizing file '$path' is empty or not a Tcl dict"
    }
    foreach key {f0 rs vcc q1 lg le l1} {
        if {![dict exists $body $key]} {
            error "sizing file '$path' has no '$key'"
        }
    }
    return $body
}
