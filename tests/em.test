# Current density check

package require tcltest 2.5
namespace import tcltest::*
set em_root [file dirname [file dirname [file normalize [info script]]]]
foreach part {units cli spec ngspice topology netlist size layout wires crossings em} {
    source [file join $em_root lib $part.tcl]
}
if {[file normalize $argv0] eq [file normalize [info script]]} {
    testConstraint full [expr {[info exists env(LAMBDAMATCH_FULL)] && $env(LAMBDAMATCH_FULL) eq "1"}]
    testConstraint knownMiss [expr {"misses" in $argv}]
}
set em_spec [file join $em_root signoff lna9g5.limits.toml]
set em_cases [file join $em_root tests cases]
set em_scratch [file join $em_root build test em]

# Black's factor from 105 C to 125 C at n = 2 and Ea = 0.9 eV, worked out here
set em_factor [expr {exp(-(0.9 / (2 * 8.617333262e-5)) * (1.0 / 378.15 - 1.0 / 398.15))}]

proc em_report {text} {
    puts "em.test: $text"
    flush stdout
}

proc em_path {name layer size {terminals {Q2.C}}} {
    return [dict create name $name net c2 layer $layer size $size terminals $terminals]
}

# Whether a path of one strap or stack is over its limit at a current in mA
proc em_over {layer size milliamps} {
    set cases [dict create a [dict create Q2.C [expr {$milliamps * 1e-3}]]]
    return [dict get [lindex [em::judge [list [em_path strap $layer $size]] $cases] 0] over]
}

# A run folder holding a log from tests/cases, {} leaving the log out
proc em_log {name log} {
    global em_cases em_scratch
    set folder [file join $em_scratch logs $name]
    file delete -force $folder
    file mkdir $folder
    if {$log ne ""} {
        file copy [file join $em_cases $log] [file join $folder run.log]
    }
    return [file join $folder run.log]
}

# Terminal currents of one op run at tt and 2.5 V on a netlist, through em::ammeters
proc em_operating_point {netlist name} {
    global em_scratch
    set subckt [wires::ported [wires::read_text $netlist] [topology::ports]]
    lassign [em::ammeters $subckt] subckt terminals
    set jobs [em::prepare [list [list [ngspice::typical] {}]] $subckt $terminals [file join $em_scratch $name]]
    return [dict get [em::run $jobs $terminals 2] "tt 2.5 V"]
}

proc em_netlist {kind} {
    global em_root
    set path [file join $em_root build $kind lna9g5.spice]
    if {![file exists $path]} {
        error "no $kind netlist $path (run make netlist extract)"
    }
    return $path
}

# Run the tool with the paths of a file in place of the layout's
proc em_tool {paths out args} {
    global em_root em_scratch
    set driver [file join $em_scratch driver.tcl]
    ngspice::write_file $driver [join [list \
        "foreach part {units cli spec ngspice topology netlist size layout wires crossings em} {" \
        "    source [list [file join $em_root lib]]/\$part.tcl" \
        "}" \
        "source [list $paths]" \
        "proc em::paths {sizing} {return \$::em_paths}" \
        "if {\[catch {em::main \$argv} status\]} {" \
        "    puts stderr \$status" \
        "    exit 1" \
        "}" \
        "exit \$status"] \n]
    set status [catch {exec tclsh $driver -out $out {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $status [split [string trim $output] \n]]
}

em_report "derating factor worked out here: [format %.6f $em_factor]"

test em-derating-1 "the derating factor is Black's closed form for 105 C to 125 C, about one half" -body {
    em_report "em::derating gives [format %.6f [em::derating]]"
    list [expr {abs([em::derating] - $em_factor) < 1e-12}] [expr {abs([em::derating] - 0.4997) < 1e-3}]
} -result {1 1}

test em-metal-1 "a wide line passes just under its derated limit and fails just over it" -body {
    set result {}
    foreach {layer width jmax} {
        Metal1 1.0 1 Metal2 0.8 2 Metal3 1.5 2 Metal4 3.0 2 Metal5 10.0 2 TopMetal1 5.0 15 TopMetal2 10.0 16
    } {
        set milliamps [expr {$jmax * $width * $em_factor}]
        lappend result $layer [em_over $layer $width [expr {0.999 * $milliamps}]] \
            [em_over $layer $width [expr {1.001 * $milliamps}]]
    }
    em_report "wide lines, over at 0.999 and 1.001 of the limit: $result"
    set result
} -result {Metal1 0 1 Metal2 0 1 Metal3 0 1 Metal4 0 1 Metal5 0 1 TopMetal1 0 1 TopMetal2 0 1}

test em-metal-2 "Metal1 takes 0.36 mA up to 0.36 um and 1 mA/um beyond" -body {
    set current [expr {0.365 * $em_factor}]
    list [em_over Metal1 0.36 $current] [em_over Metal1 0.37 $current] \
        [em_over Metal1 0.16 [expr {0.359 * $em_factor}]] [em_over Metal1 0.16 [expr {0.361 * $em_factor}]] \
        [expr {abs([em::limit Metal1 0.36] / (0.36e-3 * $em_factor) - 1) < 1e-12}] \
        [expr {abs([em::limit Metal1 0.37] / (0.37e-3 * $em_factor) - 1) < 1e-12}]
} -result {1 0 0 1 1 1}

test em-metal-3 "Metal2 takes 0.6 mA up to 0.3 um and 2 mA/um beyond" -body {
    set current [expr {0.61 * $em_factor}]
    list [em_over Metal2 0.3 $current] [em_over Metal2 0.31 $current] \
        [em_over Metal2 0.2 [expr {0.599 * $em_factor}]] [em_over Metal2 0.2 [expr {0.601 * $em_factor}]] \
        [expr {abs([em::limit Metal2 0.3] / (0.6e-3 * $em_factor) - 1) < 1e-12}] \
        [expr {abs([em::limit Metal2 0.31] / (0.62e-3 * $em_factor) - 1) < 1e-12}]
} -result {1 0 0 1 1 1}

test em-cut-1 "a stack passes just under the limit of its cuts, fails just over, and fails with one cut fewer" -body {
    set result {}
    foreach {layer each} {Cont 0.3 Via1 0.4 Via2 0.4 Via3 0.4 Via4 0.4 TopVia1 1.4 TopVia2 10} {
        set milliamps [expr {4 * $each * $em_factor}]
        lappend result $layer [em_over $layer 4 [expr {0.999 * $milliamps}]] \
            [em_over $layer 4 [expr {1.001 * $milliamps}]] [em_over $layer 3 [expr {0.999 * $milliamps}]]
    }
    em_report "stacks of 4 cuts at 0.999 and 1.001 of the limit, 3 cuts at 0.999: $result"
    set result
} -result {Cont 0 1 1 Via1 0 1 1 Via2 0 1 1 Via3 0 1 1 Via4 0 1 1 TopVia1 0 1 1 TopVia2 0 1 1}

test em-limit-1 "a line under the smallest drawn width of its layer has no limit" -body {
    set result {}
    foreach {layer smallest under} {Metal1 0.16 0.155 Metal3 0.2 0.19 TopMetal1 1.64 1.6 TopMetal2 2.0 1.95} {
        lappend result [catch {em::limit $layer $smallest}] [catch {em::limit $layer $under} problem]
    }
    lappend result $problem
} -result {0 1 0 1 0 1 0 1 {em: a TopMetal2 line 1.95 um wide is under the smallest drawn width of 2.0 um}}

test em-limit-2 "a stack of no cuts or of part of a cut has no limit" -body {
    set result {}
    foreach count {0 -2 2.5 four} {
        catch {em::limit Via2 $count} problem
        lappend result $problem
    }
    set result
} -result {{em: a Via2 stack needs a whole number of cuts, at least 1, not '0'} {em: a Via2 stack needs a whole number of cuts, at least 1, not '-2'} {em: a Via2 stack needs a whole number of cuts, at least 1, not '2.5'} {em: a Via2 stack needs a whole number of cuts, at least 1, not 'four'}}

test em-limit-3 "a layer that the table does not hold has no limit" -body {
    em::limit GatPoly 1.0
} -returnCodes error -match glob -result "em: no current limit for layer 'GatPoly' (known: Metal1, Metal2, *, TopVia2)"

test em-limit-4 "a path on a layer with no limit fails the check of the paths" -body {
    em::check_paths [list [em_path {Q2 poly} GatPoly 1.0]] {Q2.C}
} -returnCodes error -match glob -result "em: path 'Q2 poly': no current limit for layer 'GatPoly' *"

test em-limit-5 "equal straps in parallel share a current, and a count under one fails" -body {
    set path [dict replace [em_path {MP2 source legs} Metal1 0.16] count 10]
    list [expr {abs([em::path_limit $path] - 10 * [em::limit Metal1 0.16]) < 1e-12}] \
        [catch {em::path_limit [dict replace $path count 0]} problem] $problem
} -result {1 1 {em: path 'MP2 source legs' has a count '0' that is not a whole number of at least 1}}

test em-worst-1 "the largest current is picked, whichever case comes first" -body {
    set path [em_path strap Metal1 1.0]
    list [em::worst $path {a {Q2.C 1e-3} b {Q2.C 2e-3}}] [em::worst $path {b {Q2.C 2e-3} a {Q2.C 1e-3}}] \
        [em::worst $path {a {Q2.C -3e-3} b {Q2.C 2e-3}}]
} -result {{0.002 b} {0.002 b} {0.003 a}}

test em-worst-2 "a path carries the sum of its terminal currents, in magnitude" -body {
    set path [em_path bus Metal2 1.0 {Q1A.C Q1B.C Q1C.C}]
    list [em::current $path {Q1A.C 1e-3 Q1B.C 2e-3 Q1C.C 4e-3 Q1A.B 1e-2}] \
        [em::current $path {Q1A.C -1e-3 Q1B.C -2e-3 Q1C.C 1e-3}]
} -result {0.007 0.002}

test em-rank-1 "the path with the least margin comes first, whichever path comes first" -body {
    set wide [em_path wide Metal1 2.0]
    set narrow [em_path narrow Metal1 1.0]
    set cases {a {Q2.C 0.4e-3}}
    list [lmap row [em::rank [em::judge [list $wide $narrow] $cases]] {dict get $row name}] \
        [lmap row [em::rank [em::judge [list $narrow $wide] $cases]] {dict get $row name}]
} -result {{narrow wide} {narrow wide}}

test em-rank-2 "each path is judged on its own worst case" -body {
    set one [em_path one Metal1 1.0 {Q2.C}]
    set two [em_path two Metal1 1.0 {Q2.E}]
    set cases {a {Q2.C 0.3e-3 Q2.E -0.1e-3} b {Q2.C 0.1e-3 Q2.E -0.46e-3}}
    lmap row [em::rank [em::judge [list $one $two] $cases]] {
        list [dict get $row name] [dict get $row case] [format %.1f [expr {[dict get $row margin] * 100}]] [dict get $row over]
    }
} -result {{two b 8.0 0} {one a 40.0 0}}

test em-verdict-1 "the last line counts the paths over their limits, or names the least margin" -body {
    set cases {hot {Q2.C 0.6e-3 Q2.E -0.1e-3}}
    set rows [em::judge [list [em_path strap Metal1 1.0] [em_path stack Via1 1 {Q2.E}]] $cases]
    set over [lindex [em::rank $rows] 0]
    list [em::verdict $rows] [em::over_line $over] \
        [em::verdict [em::judge [list [em_path strap Metal1 2.0]] $cases]]
} -result {{1 of 2 paths over their limits} {strap on c2 carries 0.6 mA, over its limit of 0.5 mA (Metal1 1 um), at hot} {all 1 paths within their limits, least margin 40.0 % (strap, hot)}}

test em-read-1 "a log gives each terminal's current in A" -body {
    em::read_currents [em_log good em_currents_good.txt] {Q2.C Q2.E {$15.D}}
} -result {Q2.C 4.864968908045e-03 Q2.E -4.87165689120e-03 {$15.D} -2.38145220235e-05}

test em-read-2 "a terminal with no operating point in the log fails" -body {
    em::read_currents [em_log short em_currents_good.txt] {Q2.C Q2.B}
} -returnCodes error -match glob -result "em: ngspice printed no current of Q2.B (am_q2_b) in */logs/short"

test em-read-3 "a garbled current fails" -body {
    em::read_currents [em_log garbled em_currents_garbled.txt] {Q2.C Q2.E}
} -returnCodes error -match glob -result "em: the current of Q2.E (am_q2_e) in */logs/garbled is 'nan', not a number"

test em-read-4 "a log that reports an ngspice error fails" -body {
    em::read_currents [em_log error em_currents_error.txt] {Q2.C}
} -returnCodes error -match glob -result "em: ngspice reported 'Error: unknown subckt: xdut' in */logs/error"

test em-read-5 "a run without its log fails" -body {
    em::read_currents [em_log missing {}] {Q2.C}
} -returnCodes error -match glob -result "em: no ngspice log in */logs/missing"

test em-paths-1 "a path whose terminal names no device of the netlist fails" -body {
    em::check_paths [list [em_path {Q2 strap} Metal1 1.0 {Q2.C}] [em_path {Q9 strap} Metal1 1.0 {Q2.C Q9.C}]] {Q2.C Q2.B Q2.E Q2.S}
} -returnCodes error -result "em: path 'Q9 strap' names Q9.C, which is no device terminal of the netlist"

test em-paths-2 "an empty list of paths fails" -body {
    em::check_paths {} {Q2.C}
} -returnCodes error -result "em: no DC path to check"

test em-paths-3 "the paths come from layout::plan, which must record some" -setup {
    rename layout::plan em_saved_plan
} -body {
    set result {}
    proc layout::plan {sizing} {}
    lappend result [catch {em::paths {}} problem] $problem
    proc layout::plan {sizing} {set ::layout::dc_paths {}}
    lappend result [catch {em::paths {}} problem] $problem
    proc layout::plan {sizing} {set ::layout::dc_paths [list [dict create name strap net c2 layer Metal1 size 0.5 terminals Q2.C]]}
    lappend result [em::paths {}]
} -cleanup {
    rename layout::plan {}
    rename em_saved_plan layout::plan
    unset -nocomplain ::layout::dc_paths
} -result {1 {em: layout::plan sets no layout::dc_paths, so the layout records no DC path to check} 1 {em: layout::plan recorded no DC path in layout::dc_paths} {{name strap net c2 layer Metal1 size 0.5 terminals Q2.C}}}

test em-ammeters-1 "every pin of a known device gets a 0 V source from its net, and other lines pass" -body {
    lassign [em::ammeters [wires::read_text [file join $em_cases em_block.spice]]] text terminals
    em_report "terminals of em_block.spice: $terminals"
    set lines [split [string trimright $text] \n]
    list $terminals [lrange $lines 2 6] [lsearch -inline -glob $lines {X$15 *}] [lsearch -all -inline -glob $lines {vam__2415_*}] \
        [lsearch -all -inline -glob $lines {vam__2457_*}] [lsearch -inline -glob $lines {XR1 *}] \
        [lsearch -inline -glob $lines {X$14 *}] [lsearch -inline -glob $lines {Cext_1 *}] [lindex $lines end]
} -result {{Q2.C Q2.B Q2.E Q2.S {$15.D} {$15.G} {$15.S} {$15.B} {$57.p} {$57.m} R1.P R1.M C1.c0 C1.c1} {{XQ2 nam_q2_c nam_q2_b nam_q2_e nam_q2_s npn13G2 Nx=10} {vam_q2_c c2 nam_q2_c 0} {vam_q2_b b2 nam_q2_b 0} {vam_q2_e x1 nam_q2_e 0} {vam_q2_s VSS nam_q2_s 0}} {X$15 nam__2415_d nam__2415_g nam__2415_s nam__2415_b sg13_hv_pmos w=1e-05 l=1e-06 as=3.4e-12 ad=1.9e-12 ps=2.068e-05 pd=1.038e-05} {{vam__2415_d c3 nam__2415_d 0} {vam__2415_g \$276 nam__2415_g 0} {vam__2415_s VCC nam__2415_s 0} {vam__2415_b \$290 nam__2415_b 0}} {{vam__2457_p e1 nam__2457_p 0} {vam__2457_m VSS nam__2457_m 0}} {XR1 nam_r1_p nam_r1_m VSS rppd w=1e-06 l=4.88e-06 m=1 b=0} {X$14 VCC \$290 ntap1} {Cext_1 \$276 c3 8.69835f} {XQ9 a b c d npn13G2 Nx=1}}

test em-ammeters-2 "names stay apart after the characters that ngspice cannot take are escaped" -body {
    list [em::vector_name {$15.D}] [em::vector_name a\$1.C] [em::vector_name a_241.C] [em::vector_name Q1A.c0]
} -result {am__2415_d am_a_241_c am_a_5f241_c am_q1a_c0}

test em-ammeters-3 "two devices that differ only in case fail" -body {
    em::ammeters ".subckt block a b\nXq2 a b a b npn13G2\nXQ2 b a b a npn13G2\n.ends"
} -returnCodes error -result "em: two devices are named Q2"

test em-deck-1 "a mismatch deck has its seed under the title and the mismatch model sections" -body {
    set corner [dict replace [ngspice::typical] name hbt_bcs_res_bcs_cap_wcs hbt bcs res bcs cap wcs mos ff temp -40 vdd 2.75]
    set lines [split [em::deck $corner ".subckt lna9g5 RFIN RFOUT VCC VSS\n.ends" {Q2.C} 17] \n]
    list [em::case_name $corner 17] [lrange $lines 0 5] [lsearch -inline $lines {vcc *}] \
        [lsearch -inline $lines {set num_threads*}] [lrange $lines end-3 end]
} -result {{hbt_bcs_res_bcs_cap_wcs 2.75 V seed 17} {{* lna9g5 terminal currents} {.option seed=17} {.lib cornerHBT.lib hbt_bcs_mismatch} {.lib cornerRES.lib res_bcs_mismatch} {.lib cornerCAP.lib cap_wcs_mismatch} {.lib cornerMOShv.lib mos_ff_mismatch}} {vcc vcc 0 2.75} {set num_threads=1} {{let am_q2_c = i(v.xdut.vam_q2_c)} {print am_q2_c} .endc .end}}

test em-cases-1 "the nine corners and the eight crossings run at 2.5 V and at 2.75 V" -body {
    set names [lmap case [em::cases $em_spec] {em::case_name {*}$case}]
    em_report "[llength $names] cases, e.g. [lindex $names 12], [lindex $names 24]"
    list [llength $names] [llength [lsort -unique $names]] [llength [lsearch -all $names "* 2.5 V"]] \
        [llength [lsearch -all $names "* 2.75 V"]] [lindex $names 12] [lindex $names 24]
} -result {34 34 17 17 {hbt_wcs_res_bcs_cap_wcs 2.75 V} {fast_hot_res_bcs_cap_wcs 2.5 V}}

test em-help-1 "the tool prints its options" -body {
    exec tclsh [file join $em_root lib em.tcl] -help
} -match glob -result "usage: tclsh lib/em.tcl ?-netlist FILE? *-samples N*"

test em-kcl-1 "the Q1 collector bus carries what leaves x1 through Q2's emitter and the bleeder, read by a deck of its own" -constraints full -body {
    set netlist [em_netlist netlist]
    set currents [em_operating_point $netlist kcl-em]

    # measure Q2's emitter and the bleeder by sources written into the netlist here
    set subckt [wires::ported [wires::read_text $netlist] [topology::ports]]
    set edited [regsub -line {^XQ2 c2 b2 x1 } $subckt "XQ2 c2 b2 q2e "]
    set edited [regsub -line {^XRBLEED x1 } $edited "XRBLEED rbp "]
    set edited [regsub -line {^\.ends} $edited "vq2e x1 q2e 0\nvbleed x1 rbp 0\n.ends"]
    if {[llength [regexp -all -inline -line {^v(q2e|bleed) } $edited]] != 4 || [string first "XQ2 c2 b2 q2e " $edited] < 0} {
        error "the string edit of $netlist missed XQ2 or XRBLEED"
    }
    set folder [file join $em_scratch kcl-own]
    file delete -force $folder
    ngspice::write_file [file join $folder deck.sp] [join [list "* lna9g5 Q2 emitter" \
        [ngspice::corner_lines [ngspice::typical]] ".include [file join $em_root models inductor.spice]" $edited \
        "xdut rfin rfout vcc 0 lna9g5" "vcc vcc 0 2.5" "rin rfin 0 50.0" "rout rfout 0 50.0" \
        ".control" "set num_threads=1" "set numdgt=12" "op" \
        "let q2e = i(v.xdut.vq2e)" "let bleed = i(v.xdut.vbleed)" "print q2e bleed" ".endc" ".end"] \n]
    set own [dict get [ngspice::run_all [list [list own $folder {q2e bleed}]] 1 em.test] own]
    set expected [expr {abs([dict get $own q2e] + [dict get $own bleed])}]

    # compare the bus, and the bus with one collector swapped for a base
    set bus [em_path {Q1 collector bus} Metal2 4.0 {Q1A.C Q1B.C Q1C.C Q1D.C Q1E.C}]
    set swapped [dict replace $bus terminals {Q1A.B Q1B.C Q1C.C Q1D.C Q1E.C}]
    set error [expr {abs([em::current $bus $currents] / $expected - 1)}]
    set swap_error [expr {abs([em::current $swapped $currents] / $expected - 1)}]
    em_report [format "Q1 collectors %.9e A, Q2 emitter and bleeder %.9e A, relative error %.1e, %.1e with Q1A.B" \
        [em::current $bus $currents] $expected $error $swap_error]
    list [expr {$error < 1e-6}] [expr {$swap_error < 1e-6}] [expr {abs(2 * [em::current $bus $currents] / $expected - 1) < 1e-6}]
} -result {1 0 0}

test em-mp2-1 "MP2's drain current is the sum over its fingers in the extracted netlist" -constraints full -body {
    set schematic [em_operating_point [em_netlist netlist] mp2-schematic]
    set extracted [em_netlist extracted]
    set layout [em_operating_point $extracted mp2-extracted]

    # pick the fingers between c3 and VCC with their gate on pg, each at its pin on c3
    set fingers {}
    set drains 0
    foreach line [ngspice::joined_lines [wires::read_text $extracted]] {
        if {[regexp {^X(\S+) (\S+) (\S+) (\S+) \S+ sg13_hv_pmos\y} $line -> device drain gate source]
            && [lsort [list $drain $source]] eq {VCC c3} && $gate eq "pg"} {
            if {$drain eq "c3"} {
                lappend fingers $device.D
                incr drains
            } else {
                lappend fingers $device.S
            }
        }
    }
    set sum 0.0
    foreach terminal $fingers {
        set sum [expr {$sum + [dict get $layout $terminal]}]
    }
    set drain [dict get $schematic MP2.D]
    set ng [dict get [size::read [file join $em_root designs lna9g5 sizing.tcl]] mp2 ng]
    em_report [format "MP2.D %.6e A in the schematic, %d fingers sum to %.6e A in the extraction" $drain [llength $fingers] $sum]
    list [expr {[llength $fingers] == $ng}] [expr {$drains > 0 && $drains < $ng}] [expr {abs($sum / $drain - 1) < 0.01}]
} -result {1 1 1}

test em-tool-1 "the tool runs every case, names the path over its limit and exits 1" -constraints full -body {
    em_netlist netlist
    set out [file join $em_scratch tool-over]
    lassign [em_tool [file join $em_cases em_paths.tcl] $out -j 2 -samples 30] status lines
    em_report "over and last lines:\n[join [lsearch -all -inline $lines {*over their limit*}] \n]\n[join [lsearch -all -inline $lines {*over its limit*}] \n]"
    list $status [llength [glob -directory [file join $out runs] -type d *]] \
        [llength [lsearch -all $lines {em: * over its limit of *}]] \
        [regexp {^em: Q2 collector strap on c2 carries [0-9.]+ mA, over its limit of 0.18 mA \(Metal1 0.23 um\), at \S+ 2.75 V} \
            [lsearch -inline $lines {*over its limit*}]] \
        [lindex $lines end] [file exists [file join $out report.md]]
} -result {1 304 1 1 {em: 1 of 12 paths over their limits} 1}

test em-tool-2 "with every path within its limit the tool names the least margin and exits 0" -constraints full -body {
    em_netlist netlist
    source [file join $em_cases em_paths.tcl]
    set paths [file join $em_scratch within.tcl]
    ngspice::write_file $paths "set em_paths [list [lrange $em_paths 1 end]]"
    lassign [em_tool $paths [file join $em_scratch tool-within] -j 2 -samples 2] status lines
    em_report "last line: [lindex $lines end]"
    list $status [regexp {^em: all 11 paths within their limits, least margin [0-9.]+ % \([^,]+, [^)]+\)$} [lindex $lines end]]
} -result {0 1}

cleanupTests
