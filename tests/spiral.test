# Spiral inductor model

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib spiral.tcl]
source [file join $root lib ngspice.tcl]
source [file join $here cases spiral_filament.tcl]
source [file join $here cases spiral_drc.tcl]

proc report {text} {
    puts "spiral.test: $text"
    flush stdout
}

proc near {value reference tolerance} {
    return [expr {abs($value / $reference - 1) <= $tolerance}]
}

proc percent {value reference} {
    return [format %+.1f%% [expr {100 * ($value / $reference - 1)}]]
}

proc si {geometry} {
    lassign $geometry w s d nr
    return [list [expr {$w * 1e-6}] [expr {$s * 1e-6}] [expr {$d * 1e-6}] $nr]
}

# Read a file of the kit, or fail
proc kit_text {args} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 {*}$args]
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The PCell's own defaults and inductance estimates, from its source
proc pcell_estimates {} {
    set folder {libs.tech klayout python sg13g2_pycell_lib ihp}
    set common [kit_text {*}$folder inductors_code.py]
    if {![regexp {defS\s*=\s*'([0-9.]+)u'} $common -> s]
        || ![regexp {defW\s*=\s*'([0-9.]+)u'} $common -> w]} {
        error "no default w or s in the inductor PCell source"
    }
    set turns [regexp -all -inline {defNr_t\s*=\s*(\d+)} $common]
    set values [regexp -all -inline {defL\s*=\s*'([0-9.]+)pH'} $common]
    if {[llength $turns] != 4 || [llength $values] != 4} {
        error "expected two turn counts and two estimates in the inductor PCell source"
    }
    set estimates {}
    foreach {- nr} $turns {- picohenry} $values cell {inductor2 inductor3} {
        if {![regexp {DMIN\s*=\s*'([0-9.]+)u'} [kit_text {*}$folder ${cell}_code.py] -> d]} {
            error "no DMIN in the $cell PCell source"
        }
        dict set estimates $cell [dict create geometry [list $w $s $d $nr] L [expr {$picohenry * 1e-12}]]
    }
    return $estimates
}

# One-port impedance deck, far port and substrate grounded
proc impedance_deck {instances} {
    set lines [list "* spiral impedance" \
                   ".include [file join $::root models inductor.spice]" \
                   ".lib cornerHBT.lib hbt_typ"]
    set prints {}
    foreach {name pins params} $instances {
        lappend lines "I$name 0 $name dc 0 ac 1" "X$name $pins inductor $params"
    }
    lappend lines .control "set num_threads=1" "ac lin 1 1e9 1e9"
    foreach {name pins params} $instances {
        lappend lines "let l_$name = imag(v($name))/(2*pi*1e9)" "print l_$name"
    }
    lappend lines "ac lin 1 9.5e9 9.5e9"
    foreach {name pins params} $instances {
        lappend lines "let q_$name = imag(v($name))/real(v($name))" "print q_$name"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

proc spice_params {geometry} {
    lassign $geometry w s d nr
    return "w=${w}u s=${s}u d=${d}u nr_r=$nr"
}

set single {10 2.1 149 1}
set double {8 2.1 106 2}

# Run the subcircuit once for the ngspice proofs
proc ngspice_figures {} {
    variable ::spiral_figures
    if {![info exists ::spiral_figures]} {
        report "running ngspice on models/inductor.spice"
        set deck [impedance_deck [list \
            a "a 0 0" [spice_params $::single] \
            aswap "0 aswap 0" [spice_params $::single] \
            b "b 0 0" [spice_params $::double] \
            bm "bm 0 0" "[spice_params $::double] m=2"]]
        set ::spiral_figures [ngspice::run $deck {l_a l_aswap l_b l_bm q_a q_b} [file join $::root build spiral ngspice]]
    }
    return $::spiral_figures
}

# ngspice against the Tcl formulas

test spiral-1.1 {ngspice Im(Z)/w at 1 GHz matches spiral::inductance within 2 %} -body {
    set figures [ngspice_figures]
    set failed {}
    foreach {key geometry} [list a $::single b $::double] {
        set model [spiral::inductance {*}[si $geometry]]
        set simulated [dict get $figures l_$key]
        report "{$geometry}: ngspice [format %.2f [expr {$simulated * 1e12}]] pH, Tcl [format %.2f [expr {$model * 1e12}]] pH ([percent $simulated $model])"
        if {![near $simulated $model 0.02]} {
            lappend failed $geometry
        }
    }
    set failed
} -result {}

test spiral-1.2 {the pins can be swapped} -body {
    set figures [ngspice_figures]
    near [dict get $figures l_aswap] [dict get $figures l_a] 1e-6
} -result 1

test spiral-1.3 {m=2 from the xschem symbol halves the inductance} -body {
    set figures [ngspice_figures]
    set ratio [expr {[dict get $figures l_b] / [dict get $figures l_bm]}]
    report "m=1 over m=2: [format %.4f $ratio]"
    near $ratio 2.0 0.01
} -result 1

test spiral-1.4 {ngspice Q at 9.5 GHz matches spiral::q_at within 2 %} -body {
    set figures [ngspice_figures]
    set failed {}
    foreach {key geometry} [list a $::single b $::double] {
        set model [spiral::q_at 9.5e9 {*}[si $geometry]]
        set simulated [dict get $figures q_$key]
        report "{$geometry}: Q ngspice [format %.2f $simulated], Tcl [format %.2f $model]"
        if {![near $simulated $model 0.02]} {
            lappend failed $geometry
        }
    }
    set failed
} -result {}

test spiral-1.5 {skin depth at 9.5 GHz is about 0.9 um and R falls to the sheet value at DC} -body {
    set depth [spiral::skin_depth 9.5e9]
    set geometry [si $::double]
    set squares [expr {[spiral::winding_length {*}$geometry] / [lindex $geometry 0]}]
    set dc [spiral::series_r {*}$geometry 1.0]
    report "skin depth [format %.3f [expr {$depth * 1e6}]] um, R [format %.3f $dc] ohm at DC,\
        [format %.3f [spiral::series_r {*}$geometry]] ohm at 9.5 GHz"
    list [expr {$depth > 0.85e-6 && $depth < 0.95e-6}] [near $dc [expr {0.011 * $squares}] 1e-3]
} -result {1 1}

# The PCell's own estimates and a filament sum

test spiral-2.1 {model within 15 % of the PCell's estimate at its default geometry} -body {
    set estimate [dict get [pcell_estimates] inductor2]
    set geometry [dict get $estimate geometry]
    set model [spiral::inductance {*}[si $geometry]]
    report "inductor2 default {$geometry}: model [format %.2f [expr {$model * 1e12}]] pH,\
        PCell [format %.3f [expr {[dict get $estimate L] * 1e12}]] pH ([percent $model [dict get $estimate L]])"
    near $model [dict get $estimate L] 0.15
} -result 1

test spiral-2.2 {square coefficients or a factor of 2 would fail spiral-2.1} -body {
    set estimate [dict get [pcell_estimates] inductor2]
    set geometry [si [dict get $estimate geometry]]
    set octagon [spiral::inductance {*}$geometry]
    set spiral::k1 2.34
    set spiral::k2 2.75
    set square [spiral::inductance {*}$geometry]
    report "square coefficients read [percent $square [dict get $estimate L]] against the PCell"
    list [near $square [dict get $estimate L] 0.15] \
        [near [expr {2 * $octagon}] [dict get $estimate L] 0.15] \
        [near [expr {$octagon / 2}] [dict get $estimate L] 0.15]
} -cleanup {
    set spiral::k1 2.25
    set spiral::k2 3.55
} -result {0 0 0}

test spiral-2.3 {model within 15 % of the PCell's two-turn estimate (inductor3 default winding)} -body {
    set estimate [dict get [pcell_estimates] inductor3]
    set geometry [dict get $estimate geometry]
    set model [spiral::inductance {*}[si $geometry]]
    report "two-turn default {$geometry}: model [format %.2f [expr {$model * 1e12}]] pH,\
        PCell [format %.1f [expr {[dict get $estimate L] * 1e12}]] pH ([percent $model [dict get $estimate L]])"
    near $model [dict get $estimate L] 0.15
} -result 1

test spiral-2.4 {model within 5 % of a filament sum near Lg, where square coefficients miss} -body {
    set geometry [si $::double]
    set model [spiral::inductance {*}$geometry]
    set sheet [filament::inductance {*}$geometry 0.0]
    set thick [filament::inductance {*}$geometry 3e-6]
    set spiral::k1 2.34
    set spiral::k2 2.75
    set square [spiral::inductance {*}$geometry]
    report "{$::double}: model [format %.1f [expr {$model * 1e12}]] pH, filament thin sheet\
        [format %.1f [expr {$sheet * 1e12}]] pH ([percent $model $sheet]), 3 um metal\
        [format %.1f [expr {$thick * 1e12}]] pH, square coefficients [percent $square $sheet]"
    list [near $model $sheet 0.05] [near $square $sheet 0.05] [near [expr {2 * $model}] $sheet 0.05]
} -cleanup {
    set spiral::k1 2.25
    set spiral::k2 3.55
} -result {1 0 0}

# Picking a clean geometry

test spiral-3.1 {an inductance just under the floor is refused with one line} -body {
    set floor [dict get [lindex [spiral::geometries] 0] L]
    set status [catch {spiral::pick [expr {0.99 * $floor}]} message]
    report "refused: $message"
    list $status [string match "*under the smallest inductor2*" $message] [string first \n $message]
} -result {1 1 -1}

test spiral-3.2 {an inductance just above the floor gets the PCell's default geometry} -body {
    set floor [dict get [lindex [spiral::geometries] 0] L]
    set picked [spiral::pick [expr {1.01 * $floor}]]
    report "picked [spiral::describe $picked]"
    set drawn {}
    foreach key {w s d} {
        lappend drawn [format %.2f [expr {[dict get $picked $key] * 1e6}]]
    }
    lappend drawn [dict get $picked nr_r]
} -result {2.00 2.10 15.48 1}

test spiral-3.3 {above the largest clean geometry is refused, just under it is accepted} -body {
    set top [lindex [spiral::geometries] end]
    set status [catch {spiral::pick [expr {1.01 * [dict get $top L]}]} message]
    report "refused: $message"
    set picked [spiral::pick [expr {0.999 * [dict get $top L]}]]
    list $status [string match "*above the largest*" $message] [expr {$picked eq $top}]
} -result {1 1 1}

test spiral-3.4 {between two neighbours the nearer one is picked, from below and from above} -body {
    set list [spiral::geometries]
    set wrong {}
    foreach lower [lrange $list 0 end-1] upper [lrange $list 1 end] {
        set a [dict get $lower L]
        set b [dict get $upper L]
        if {[spiral::pick [expr {$a + 0.3 * ($b - $a)}]] ne $lower} {
            lappend wrong [spiral::describe $lower]
        }
        if {[spiral::pick [expr {$a + 0.7 * ($b - $a)}]] ne $upper} {
            lappend wrong [spiral::describe $upper]
        }
    }
    report "checked [expr {[llength $list] - 1}] neighbouring pairs both ways"
    set wrong
} -result {}

test spiral-3.4.1 {pick_under takes the largest geometry at or under the wanted value} -body {
    set list [spiral::geometries]
    set a [lindex $list 10]
    set b [lindex $list 11]
    set wrong {}
    foreach {wanted expected} [list [dict get $a L] $a [expr {0.999 * [dict get $b L]}] $a [dict get $b L] $b \
        [expr {[dict get $a L] + 0.9 * ([dict get $b L] - [dict get $a L])}] $a] {
        if {[spiral::pick_under $wanted] ne $expected} {
            lappend wrong $wanted
        }
    }
    set wrong
} -result {}

test spiral-3.4.2 {pick_under refuses a value under the smallest or over the largest geometry} -body {
    set list [spiral::geometries]
    list [catch {spiral::pick_under [expr {0.99 * [dict get [lindex $list 0] L]}]} first] \
        [catch {spiral::pick_under [expr {1.01 * [dict get [lindex $list end] L]}]} second] \
        [string match "*under the smallest*" $first] [string match "*above the largest*" $second]
} -result {1 1 1 1}

test spiral-3.5 {pick returns w s d nr_r L, with L from the model} -body {
    set picked [spiral::pick 1e-9]
    report "1 nH: [spiral::describe $picked]"
    list [lsort [dict keys $picked]] \
        [near [dict get $picked L] [spiral::inductance {*}[dict values [dict remove $picked L]]] 1e-12]
} -result {{L d nr_r s w} 1}

test spiral-3.6 {every clean geometry is drawn as listed, on the grid, with distinct L} -body {
    set problems {}
    set seen {}
    foreach geometry [spiral::geometries] {
        dict with geometry {}
        set label [spiral::describe $geometry]
        if {$d < [spiral::min_d $w $s $nr_r] - 1e-12} {
            lappend problems "$label: d under the PCell minimum"
        }
        foreach value [list $w $s $d] {
            if {abs($value / 10e-9 - round($value / 10e-9)) > 1e-6} {
                lappend problems "$label: off the 10 nm grid"
            }
        }
        if {$w < 2e-6 || $s < 2.1e-6} {
            lappend problems "$label: under the PCell's Wmin or Smin"
        }
        set key [format %.4g $L]
        if {$key in $seen} {
            lappend problems "$label: L repeats"
        }
        lappend seen $key
    }
    set list [spiral::geometries]
    report "[llength $list] clean geometries from [spiral::describe [lindex $list 0]] to [spiral::describe [lindex $list end]]"
    set problems
} -result {}

test spiral-3.7 {range gives the smallest and the largest clean L in H} -body {
    set list [spiral::geometries]
    lassign [spiral::range] low high
    report "clean range [spiral::henry $low] to [spiral::henry $high]"
    list [llength [spiral::range]] [expr {$low == [dict get [lindex $list 0] L]}] \
        [expr {$high == [dict get [lindex $list end] L]}] [expr {$low > 1e-11 && $high < 1e-8}] \
        [catch {spiral::pick $low}] [catch {spiral::pick $high}]
} -result {2 1 1 1 0 0}

# Bad arguments

test spiral-4.1 {a non-number size is refused} -body {
    spiral::inductance abc 2.1e-6 100e-6 2
} -returnCodes error -result {spiral: w must be a number in m, got 'abc'}

test spiral-4.2 {a negative width is refused} -body {
    spiral::series_r -5e-6 2.1e-6 100e-6 2
} -returnCodes error -match glob -result {spiral: w must be over 0*}

test spiral-4.3 {a size in um instead of m is refused} -body {
    spiral::inductance 5 2.1 100 2
} -returnCodes error -match glob -result {spiral: w must be over 0 and at most 1.0 mm*}

test spiral-4.4 {a fractional or zero turn count is refused} -body {
    list [catch {spiral::inductance 5e-6 2.1e-6 100e-6 1.5} first] [catch {spiral::inductance 5e-6 2.1e-6 100e-6 0} second] $first
} -result {1 1 {spiral: nr_r must be a whole number of turns from 1 to 20, got '1.5'}}

test spiral-4.5 {pick refuses a SPICE suffix and a negative value} -body {
    list [catch {spiral::pick 1n} first] [catch {spiral::pick -1e-9} second] $first
} -result {1 1 {spiral: wanted inductance must be a positive number in H, got '1n'}}

test spiral-4.6 {q_at refuses a frequency with a suffix} -body {
    spiral::q_at 9.5G 5e-6 2.1e-6 100e-6 2
} -returnCodes error -result {spiral: frequency must be a positive number in Hz, got '9.5G'}

# Kit DRC and LVS on a few clean entries

set drc_samples [list {2 2.1 15.48 1} $double {8 2.1 148 3} {8 2.1 140 4}]
set drc_refused {5 2.1 50 2}
set drc_dir [file join $root build spiral drc-test]

test spiral-5.1 {kit DRC passes sample entries and flags a refused geometry} -constraints drc -body {
    set started [clock milliseconds]
    report "kit DRC on [llength $drc_samples] entries and one refused geometry, 4 jobs"
    set results [spiraldrc::run [list {*}$drc_samples $drc_refused] $drc_dir 4]
    report "kit DRC took [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    set problems {}
    foreach geometry $drc_samples {
        if {[dict get $results $geometry] ne {markers {}}} {
            lappend problems "{$geometry}: [dict get $results $geometry]"
        }
    }
    lassign [dict get $results $drc_refused] kind counts
    if {$kind ne "markers" || ![dict exists $counts topmetal2_drw_Angle45] || ![dict exists $counts topmetal2_drw_Offgrid]} {
        lappend problems "{$drc_refused}: expected Angle45 and Offgrid markers, got [dict get $results $drc_refused]"
    }
    set problems
} -result {}

test spiral-5.2 {the kit's LVS deck reads w, s, d and nr_r back within 1 %} -constraints drc -body {
    set runner [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
    set problems {}
    foreach geometry $drc_samples {
        set folder [file join $drc_dir [spiraldrc::name $geometry]]
        set gds [file join $folder spiral.gds]
        if {![file exists $gds]} {
            error "no layout from spiral-5.1 at $gds"
        }
        file delete -force [file join $folder lvs]
        exec $::env(PYTHON_EXE) $runner --layout=$gds --topcell=TOP --run_dir=[file join $folder lvs] --net_only >& [file join $folder lvs.log]
        set netlists [glob -nocomplain -directory [file join $folder lvs] *_extracted.cir]
        if {[llength $netlists] != 1} {
            error "no extracted netlist for {$geometry}"
        }
        set channel [open [lindex $netlists 0]]
        set text [read $channel]
        close $channel
        if {![regexp {\sinductor\s+w=([0-9.]+)u\s+s=([0-9.]+)u\s+d=([0-9.]+)u\s+nr_r=(\d+)} $text -> w s d nr]} {
            error "no inductor line for {$geometry} in [lindex $netlists 0]"
        }
        report "{$geometry}: kit deck reads w=$w s=$s d=$d nr_r=$nr"
        foreach read [list $w $s $d] drawn [lrange $geometry 0 2] {
            if {![near $read $drawn 0.01]} {
                lappend problems "{$geometry}: read $read for $drawn"
            }
        }
        if {$nr != [lindex $geometry 3]} {
            lappend problems "{$geometry}: read nr_r $nr"
        }
    }
    set problems
} -result {}

# Kit DRC on every listed geometry, in one layout and one run of the deck, with
# the refused geometry among them so that the run shows it sees markers

proc listed_um {} {
    return $::spiral::clean_um
}

test spiral-5.3 {kit DRC on one sheet passes every listed geometry and flags the refused one in its own cell} -constraints drc -body {
    set started [clock milliseconds]
    set listed [listed_um]
    report "kit DRC on a sheet of [llength $listed] listed geometries and one refused"
    set results [spiraldrc::sheet [list {*}$listed $drc_refused] [file join $root build spiral drc-sheet]]
    report "sheet drawn and checked in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    set problems {}
    foreach geometry $listed {
        if {[dict size [dict get $results $geometry]]} {
            lappend problems "{$geometry}: [dict get $results $geometry]"
        }
    }
    set counts [dict get $results $drc_refused]
    if {![dict exists $counts topmetal2_drw_Angle45] || ![dict exists $counts topmetal2_drw_Offgrid]} {
        lappend problems "{$drc_refused}: expected Angle45 and Offgrid markers, got $counts"
    }
    list [llength $listed] $problems
} -result {106 {}}

# Attribution of the sheet's markers, on written report text
set sheet_cells [dict create \
    G001_a [dict create geometry {3 2.1 20 1} box {0 0 86 87}] \
    G002_b [dict create geometry {5 2.1 50 2} box {150 0 290 140}]]

proc sheet_item {cell rule {value "edge-pair: (10,20;10,20)/(10,20;10,20)"}} {
    return "  <item>\n   <tags />\n   <category>$rule</category>\n   <cell>$cell</cell>\n   <values>\n    <value>$value</value>\n   </values>\n  </item>\n"
}

proc sheet_report {items} {
    return "<report-database>\n <items>\n[join $items {}] </items>\n</report-database>\n"
}

test spiral-5.4 {markers go to their own cell's geometry, with unequal counts in both orders} -body {
    set text [sheet_report [list [sheet_item G002_b r_Offgrid] [sheet_item G001_a r_Angle45] [sheet_item G002_b r_Offgrid]]]
    set first [spiraldrc::sheet_markers $text $sheet_cells {{3 2.1 20 1} {5 2.1 50 2}}]
    set text [sheet_report [list [sheet_item G001_a r_Offgrid] [sheet_item G002_b r_Angle45] [sheet_item G001_a r_Offgrid]]]
    set second [spiraldrc::sheet_markers $text $sheet_cells {{3 2.1 20 1} {5 2.1 50 2}}]
    list $first $second
} -result {{{3 2.1 20 1} {r_Angle45 1} {5 2.1 50 2} {r_Offgrid 2}} {{3 2.1 20 1} {r_Offgrid 2} {5 2.1 50 2} {r_Angle45 1}}}

test spiral-5.5 {a marker in TOP goes to the geometry whose box holds it, just inside the edge} -body {
    set text [sheet_report [list [sheet_item TOP r_Space "edge-pair: (150.0,139.9;151,139.9)/(150,1;151,1)"]]]
    spiraldrc::sheet_markers $text $sheet_cells {{3 2.1 20 1} {5 2.1 50 2}}
} -result {{3 2.1 20 1} {} {5 2.1 50 2} {r_Space 1}}

test spiral-5.6 {a marker in TOP just outside every box fails} -body {
    set text [sheet_report [list [sheet_item TOP r_Space "polygon: (149.9,10;149.9,12;149,12)"]]]
    spiraldrc::sheet_markers $text $sheet_cells {{3 2.1 20 1} {5 2.1 50 2}}
} -returnCodes error -result {spiral_drc: r_Space marker at (149.9, 10) in TOP belongs to no geometry}

test spiral-5.7 {a marker in a cell that the sheet did not draw fails} -body {
    spiraldrc::sheet_markers [sheet_report [list [sheet_item inductor2 r_Offgrid]]] $sheet_cells {{3 2.1 20 1} {5 2.1 50 2}}
} -returnCodes error -result {spiral_drc: r_Offgrid marker in cell inductor2, which the sheet did not draw}

test spiral-5.8 {a truncated report, a report without items and a marker without a rule fail} -body {
    set text [sheet_report [list [sheet_item G001_a r_Offgrid]]]
    set answers {}
    foreach bad [list [string range $text 0 end-25] "<report-database>\n</report-database>\n" \
        [string map {<category>r_Offgrid</category> {}} $text]] {
        catch {spiraldrc::sheet_markers $bad $sheet_cells {{3 2.1 20 1}}} message
        lappend answers [string range $message 0 40]
    }
    set answers
} -result {{spiral_drc: truncated DRC report} {spiral_drc: the DRC report has no items s} {spiral_drc: a marker without rule or cell}}

test spiral-5.9 {an unreadable line of the sheet fails, and so does a sheet that drew nothing} -body {
    list [catch {spiraldrc::sheet_cells "cell G001 3 2.1 20 1 0 0 86"} first] $first \
        [catch {spiraldrc::sheet_cells "spiral_sheet: nothing"} second] $second
} -result {1 {spiral_drc: unreadable sheet line 'cell G001 3 2.1 20 1 0 0 86'} 1 {spiral_drc: the sheet drew no cell}}

cleanupTests
