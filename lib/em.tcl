# Current density of lna9g5

namespace eval em {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Maximum currents from the SG13G2 Process Specification, Rev. 1.2, section 2.15,
    # rated for 11 years at 105 C. A metal line takes imax mA up to the narrow width and
    # jmax mA/um beyond it; widths are in um. A cut layer takes its value in mA a cut.
    variable limits {
        Metal1    {smallest 0.16 narrow 0.36 imax 0.36 jmax 1.0}
        Metal2    {smallest 0.2 narrow 0.3 imax 0.6 jmax 2.0}
        Metal3    {smallest 0.2 narrow 0.3 imax 0.6 jmax 2.0}
        Metal4    {smallest 0.2 narrow 0.3 imax 0.6 jmax 2.0}
        Metal5    {smallest 0.2 narrow 0.3 imax 0.6 jmax 2.0}
        TopMetal1 {smallest 1.64 jmax 15.0}
        TopMetal2 {smallest 2.0 jmax 16.0}
        Cont      {cut 0.3}
        Via1      {cut 0.4}
        Via2      {cut 0.4}
        Via3      {cut 0.4}
        Via4      {cut 0.4}
        TopVia1   {cut 1.4}
        TopVia2   {cut 10.0}
    }

    # The SG13G2 Process Specification (Rev. 1.2, section 2.15) rates its limits for
    # 11 years at 105 C, but its hot corners run at 125 C. Every limit is derated to
    # 125 C by Black's equation for the same life, with n = 2 and Ea = 0.9 eV, an upper
    # value for Al-Cu lines and W plugs, because the document gives neither.
    variable exponent 2
    variable activation_ev 0.9
    variable boltzmann_ev_per_k 8.617333262e-5
    variable rated_k 378.15
    variable hot_k 398.15

    # Pins that get an ammeter, in netlist order. The bulk pin of rppd and the
    # substrate pin of the inductor come third and are left alone.
    variable pins {
        npn13G2      {C B E S}
        rppd         {P M}
        cap_cmim     {c0 c1}
        inductor     {p m}
        sg13_hv_nmos {D G S B}
        sg13_hv_pmos {D G S B}
    }

    # Nominal supply and 10 % above it
    variable supplies {2.5 2.75}

    # Supply of the mismatch samples
    variable high 2.75
}

# Lines and errors that name the tool, from cli
interp alias {} em::say {} cli::say em
interp alias {} em::fail {} cli::fail em

proc em::derating {} {
    variable exponent
    variable activation_ev
    variable boltzmann_ev_per_k
    variable rated_k
    variable hot_k
    return [expr {exp(-($activation_ev / ($exponent * $boltzmann_ev_per_k)) * (1.0 / $rated_k - 1.0 / $hot_k))}]
}

# Derated limit in A of a strap of `size` um or a stack of `size` cuts
proc em::limit {layer size} {
    variable limits
    if {![dict exists $limits $layer]} {
        fail "no current limit for layer '$layer' (known: [join [dict keys $limits] {, }])"
    }
    set rule [dict get $limits $layer]

    # count the cuts of a contact or via stack
    if {[dict exists $rule cut]} {
        if {![string is double -strict $size] || $size < 1 || $size != floor($size)} {
            fail "a $layer stack needs a whole number of cuts, at least 1, not '$size'"
        }
        return [expr {[dict get $rule cut] * $size * 1e-3 * [derating]}]
    }

    # measure a metal line across the current
    if {![string is double -strict $size]} {
        fail "a $layer line needs a width in um, not '$size'"
    }
    # Allow 1 fm under the smallest width, so that a width computed on the grid still counts
    set smallest [dict get $rule smallest]
    if {$size < $smallest - 1e-9} {
        fail "a $layer line $size um wide is under the smallest drawn width of $smallest um"
    }
    if {[dict exists $rule narrow] && $size <= [dict get $rule narrow]} {
        set milliamps [dict get $rule imax]
    } else {
        set milliamps [expr {[dict get $rule jmax] * $size}]
    }
    return [expr {$milliamps * 1e-3 * [derating]}]
}

proc em::drawn {layer size {count 1}} {
    variable limits
    if {[dict exists $limits $layer] && [dict exists $limits $layer cut]} {
        set text [expr {$size == 1 ? "1 cut" : "[format %g $size] cuts"}]
    } else {
        set text "[format %g $size] um"
    }
    if {$count != 1} {
        set text "$count x $text"
    }
    return $text
}

# Limit of a path, whose count equal straps or stacks share its current
proc em::path_limit {path} {
    set count [expr {[dict exists $path count] ? [dict get $path count] : 1}]
    if {![string is integer -strict $count] || $count < 1} {
        fail "path '[dict get $path name]' has a count '$count' that is not a whole number of at least 1"
    }
    return [expr {$count * [limit [dict get $path layer] [dict get $path size]]}]
}

proc em::milliamps {amperes} {
    return [format %.3g [expr {$amperes * 1e3}]]
}

# Paths the layout records for the sizing
proc em::paths {sizing} {
    unset -nocomplain ::layout::dc_paths
    layout::plan $sizing
    if {![info exists ::layout::dc_paths]} {
        fail "layout::plan sets no layout::dc_paths, so the layout records no DC path to check"
    }
    if {![llength $::layout::dc_paths]} {
        fail "layout::plan recorded no DC path in layout::dc_paths"
    }
    return $::layout::dc_paths
}

# Check each path against the netlist's terminals and the limit table
proc em::check_paths {paths terminals} {
    if {![llength $paths]} {
        fail "no DC path to check"
    }
    set names {}
    foreach path $paths {
        foreach key {name net layer size terminals} {
            if {![dict exists $path $key]} {
                fail "a path has no '$key': $path"
            }
        }
        set name [dict get $path name]
        if {$name in $names} {
            fail "two paths are named '$name'"
        }
        lappend names $name
        if {![llength [dict get $path terminals]]} {
            fail "path '$name' lists no terminal"
        }
        foreach terminal [dict get $path terminals] {
            if {$terminal ni $terminals} {
                fail "path '$name' names $terminal, which is no device terminal of the netlist"
            }
        }
        if {[catch {path_limit $path} problem]} {
            fail "path '$name': [string range $problem 4 end]"
        }
    }
}

# Vector name of a terminal. ngspice folds case and cannot take $ in a name, so any
# character other than a letter or digit is written as _hh, which keeps names apart.
proc em::vector_name {terminal} {
    if {![regexp {^(.+)\.([A-Za-z0-9]+)$} $terminal -> device pin]} {
        fail "'$terminal' is not device.pin"
    }
    set text ""
    foreach char [split [string tolower $device] ""] {
        if {[string match {[a-z0-9]} $char]} {
            append text $char
        } else {
            append text [format _%02x [scan $char %c]]
        }
    }
    return am_${text}_[string tolower $pin]
}

# SPICE text as statements, each the list of its physical lines
proc em::statements {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $result]} {
            lset result end [concat [lindex $result end] [list $line]]
        } else {
            lappend result [list $line]
        }
    }
    return $result
}

# Put a 0 V source in series with every pin of every known device: {text terminals}
proc em::ammeters {text} {
    variable pins
    set models [dict create]
    dict for {model names} $pins {
        dict set models [string tolower $model] $names
    }
    set taken [dict create]
    foreach word [regexp -all -inline {\S+} [string tolower $text]] {
        dict set taken $word 1
    }

    set lines {}
    set terminals {}
    set devices {}
    set inside 0
    set subckts 0
    foreach statement [statements $text] {
        set words {}
        foreach line $statement {
            set line [string trimleft $line]
            if {[string index $line 0] eq "+"} {
                set line [string range $line 1 end]
            }
            lappend words {*}[regexp -all -inline {\S+} $line]
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside 1
            incr subckts
        } elseif {$first eq ".ends"} {
            set inside 0
        }
        if {!$inside || [string index $first 0] ne "x"} {
            lappend lines {*}$statement
            continue
        }

        # split the words into nodes, model and parameters
        set head {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend head $word
        }
        set model [string tolower [lindex $head end]]
        if {![dict exists $models $model]} {
            lappend lines {*}$statement
            continue
        }
        set nodes [lrange $head 0 end-1]
        set names [dict get $models $model]
        set device [string range [lindex $words 0] 1 end]
        if {[llength $nodes] < [llength $names]} {
            fail "[lindex $words 0] has [llength $nodes] nodes, a [lindex $head end] has [llength $names] pins"
        }
        if {[string tolower $device] in $devices} {
            fail "two devices are named $device"
        }
        lappend devices [string tolower $device]

        # Run each source from the net to the pin's new node, so that its branch
        # current is the current into the pin
        set sources {}
        set index 0
        foreach pin $names net [lrange $nodes 0 [llength $names]-1] {
            incr index
            set terminal $device.$pin
            set name [vector_name $terminal]
            if {[dict exists $taken n$name] || [dict exists $taken v$name]} {
                fail "the netlist already uses n$name or v$name"
            }
            dict set taken n$name 1
            dict set taken v$name 1
            lappend terminals $terminal
            lappend sources "v$name $net n$name 0"
            lset words $index n$name
        }
        lappend lines [join $words] {*}$sources
    }
    if {!$subckts} {
        fail "the netlist has no .subckt"
    }
    if {![llength $terminals]} {
        fail "the netlist has no device with a known model ([join [dict keys $pins] {, }])"
    }
    return [list [join $lines \n] $terminals]
}

# Corners of the specification and crossings, each at both supplies, as {corner seed}
proc em::cases {spec} {
    variable supplies
    set result {}
    foreach vdd $supplies {
        foreach corner [spec::corners $spec] {
            lappend result [list [dict replace $corner vdd $vdd] {}]
        }
    }
    foreach vdd $supplies {
        foreach point [crossings::points $vdd] {
            lappend result [list $point {}]
        }
    }
    return $result
}

proc em::case_name {corner {seed ""}} {
    set name "[dict get $corner name] [dict get $corner vdd] V"
    if {$seed ne ""} {
        append name " seed $seed"
    }
    return $name
}

# One op run that prints the current of every terminal
proc em::deck {corner subckt terminals {seed ""}} {
    if {[catch {ngspice::preamble $corner $subckt [expr {$seed ne ""}] $seed} head]} {
        fail $head
    }
    set lines [list "* lna9g5 terminal currents" {*}$head \
        "xdut rfin rfout vcc 0 lna9g5" \
        "vcc vcc 0 [dict get $corner vdd]" \
        "rin rfin 0 50.0" \
        "rout rfout 0 50.0" \
        ".control" \
        "set num_threads=1"]

    # Print twelve digits instead of six, because a path can sum terminal currents
    # that nearly cancel. A source inside xdut is named v.xdut.NAME after flattening.
    lappend lines "set numdgt=12" "op" "let icc_ma = -i(vcc) * 1000" "print icc_ma"
    foreach terminal $terminals {
        set name [vector_name $terminal]
        lappend lines "let $name = i(v.xdut.v$name)" "print $name"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Write a deck for each case and return the jobs: {case folder {icc_ma}}
proc em::prepare {cases subckt terminals folder} {
    set jobs {}
    foreach case $cases {
        lassign $case corner seed
        set name [case_name $corner $seed]
        set run [file join $folder [string map {" " -} $name]]
        file delete -force $run
        file mkdir $run
        ngspice::write_file [file join $run deck.sp] [deck $corner $subckt $terminals $seed]
        lappend jobs [list $name $run {icc_ma}]
    }
    return $jobs
}

# Terminal currents in A of one finished run, positive into the pin
proc em::read_currents {log terminals} {
    set folder [file dirname $log]
    if {![file exists $log]} {
        fail "no ngspice log in $folder"
    }
    set text [ngspice::read_file $log]
    if {[catch {ngspice::figures $text {} 0 "" $folder} values]} {
        fail $values
    }
    set currents [dict create]
    foreach terminal $terminals {
        set name [vector_name $terminal]
        if {[dict exists $values $name]} {
            dict set currents $terminal [dict get $values $name]
        } elseif {[regexp -line "^\\s*$name\\s*=\\s*(\\S*)" $text -> value]} {
            fail "the current of $terminal ($name) in $folder is '$value', not a number"
        } else {
            fail "ngspice printed no current of $terminal ($name) in $folder"
        }
    }
    return $currents
}

# Run the jobs and read back case -> terminal -> A
proc em::run {jobs terminals parallel} {
    if {[catch {ngspice::run_all $jobs $parallel em} problem]} {
        fail $problem
    }
    set cases [dict create]
    foreach job $jobs {
        lassign $job name folder
        dict set cases $name [read_currents [file join $folder run.log] $terminals]
    }
    return $cases
}

proc em::current {path currents} {
    set sum 0.0
    foreach terminal [dict get $path terminals] {
        if {![dict exists $currents $terminal]} {
            fail "no current of $terminal for path '[dict get $path name]'"
        }
        set sum [expr {$sum + [dict get $currents $terminal]}]
    }
    return [expr {abs($sum)}]
}

# Largest current of one path over the cases: {A case}
proc em::worst {path cases} {
    if {![dict size $cases]} {
        fail "no case to judge path '[dict get $path name]' on"
    }
    set worst {}
    dict for {case currents} $cases {
        set amperes [current $path $currents]
        if {$worst eq "" || $amperes > [lindex $worst 0]} {
            set worst [list $amperes $case]
        }
    }
    return $worst
}

# Each path's worst case against its limit, one row a path
proc em::judge {paths cases} {
    set rows {}
    foreach path $paths {
        set layer [dict get $path layer]
        set size [dict get $path size]
        set count [expr {[dict exists $path count] ? [dict get $path count] : 1}]
        set allowed [path_limit $path]
        lassign [worst $path $cases] amperes case
        lappend rows [dict create name [dict get $path name] net [dict get $path net] \
            layer $layer size $size count $count limit $allowed current $amperes case $case \
            margin [expr {($allowed - $amperes) / $allowed}] over [expr {$amperes > $allowed}]]
    }
    return $rows
}

proc em::rank {rows} {
    return [lsort -increasing -command [list em::by_margin] $rows]
}

proc em::by_margin {a b} {
    set difference [expr {[dict get $a margin] - [dict get $b margin]}]
    return [expr {$difference < 0 ? -1 : ($difference > 0 ? 1 : 0)}]
}

# Case whose least margin over the paths is smallest: {case margin}
proc em::tightest {paths cases} {
    set result {}
    dict for {case currents} $cases {
        set rows [judge $paths [dict create $case $currents]]
        set least [dict get [lindex [rank $rows] 0] margin]
        if {$result eq "" || $least < [lindex $result 1]} {
            set result [list $case $least]
        }
    }
    return $result
}

proc em::table {rows} {
    set lines [list "| Path | Net | Layer | Drawn | Limit mA | Worst mA | Margin % | Case |" \
        "|---|---|---|---:|---:|---:|---:|---|"]
    foreach row $rows {
        dict with row {}
        lappend lines [format "| %s | %s | %s | %s | %.3f | %.3f | %.1f | %s |" $name $net $layer \
            [drawn $layer $size $count] [expr {$limit * 1e3}] [expr {$current * 1e3}] [expr {$margin * 100}] $case]
    }
    return [join $lines \n]
}

proc em::verdict {rows} {
    set over [lmap row $rows {expr {[dict get $row over] ? $row : [continue]}}]
    if {[llength $over]} {
        return "[llength $over] of [llength $rows] paths over their limits"
    }
    set least [lindex [rank $rows] 0]
    return [format "all %d paths within their limits, least margin %.1f %% (%s, %s)" \
        [llength $rows] [expr {[dict get $least margin] * 100}] [dict get $least name] [dict get $least case]]
}

proc em::over_line {row} {
    dict with row {}
    return "$name on $net carries [milliamps $current] mA, over its limit of\
        [milliamps $limit] mA ($layer [drawn $layer $size $count]), at $case"
}

proc em::help {} {
    return [join {
        "usage: tclsh lib/em.tcl ?-netlist FILE? ?-sizing FILE? ?-spec FILE? ?-out DIR? ?-j N? ?-samples N?"
        ""
        "  -netlist FILE  netlist whose operating points give the currents (build/netlist/lna9g5.spice)"
        "  -sizing FILE   sizing that the layout is planned from (designs/lna9g5/sizing.tcl)"
        "  -spec FILE     limits with the corners (signoff/lna9g5.limits.toml)"
        "  -out DIR       folder for the runs and report.md (build/em)"
        "  -j N           ngspice runs at once (2)"
        "  -samples N     mismatch samples at each corner at 2.75 V (30)"
    } \n]
}

proc em::main {argv} {
    variable root
    variable high
    if {[lindex $argv 0] in {-help --help -h}} {
        puts [help]
        return 0
    }
    set options [cli::options em $argv [list \
        netlist [file join $root build netlist lna9g5.spice] \
        sizing [file join $root designs lna9g5 sizing.tcl] \
        spec [file join $root signoff lna9g5.limits.toml] \
        out [file join $root build em] \
        j 2 \
        samples 30]]
    set samples [dict get $options samples]
    if {![string is integer -strict $samples] || $samples < 0} {
        fail "-samples takes a whole number, not '$samples'"
    }
    set started [clock milliseconds]

    # read the paths and put ammeters into the block
    set paths [paths [size::read [dict get $options sizing]]]
    set netlist [dict get $options netlist]
    set ported [wires::ported [wires::read_text $netlist] [topology::ports]]
    lassign [ammeters $ported] subckt terminals
    check_paths $paths $terminals
    say "[llength $paths] DC paths, [llength $terminals] terminals in $netlist"
    say [format "limits derated to 125 C by a factor of %.4f" [derating]]

    # run every corner and crossing at both supplies
    set spec [dict get $options spec]
    set folder [file normalize [dict get $options out]]
    set jobs [prepare [cases $spec] $subckt $terminals [file join $folder runs]]
    say "running [llength $jobs] operating points, [dict get $options j] at a time"
    set currents [run $jobs $terminals [dict get $options j]]

    # Add the mismatch samples at every corner at the high supply, so that each
    # path meets them at its own worst corner
    if {$samples} {
        set nominal [dict create]
        foreach corner [spec::corners $spec] {
            set corner [dict replace $corner vdd $high]
            dict set nominal [case_name $corner] $corner
        }
        lassign [tightest $paths [dict map {name corner} $nominal {dict get $currents $name}]] worst margin
        say [format "least margin %.1f %% at %s, %d mismatch samples at each of the %d corners" \
            [expr {$margin * 100}] $worst $samples [dict size $nominal]]
        set cases {}
        dict for {name corner} $nominal {
            for {set seed 1} {$seed <= $samples} {incr seed} {
                lappend cases [list $corner $seed]
            }
        }
        set jobs [prepare $cases $subckt $terminals [file join $folder runs]]
        set currents [dict merge $currents [run $jobs $terminals [dict get $options j]]]
    }

    # judge every path on its worst case and write the table
    set rows [rank [judge $paths $currents]]
    set table [table $rows]
    set verdict [verdict $rows]
    ngspice::write_file [file join $folder report.md] [join [list \
        "# Current density of lna9g5" "" \
        "Each path is judged on its largest current over [dict size $currents] operating points of $netlist." \
        [format "The limits of the process specification are derated to 125 C by a factor of %.4f." [derating]] "" \
        $table "" $verdict] \n]
    puts ""
    puts $table
    puts ""
    set over 0
    foreach row $rows {
        if {[dict get $row over]} {
            say [over_line $row]
            incr over
        }
    }
    say "wrote [file join $folder report.md]"
    say [format "took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    say $verdict
    return [expr {$over ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach part {units cli spec ngspice topology netlist size layout wires crossings} {
        source [file join $em::root lib $part.tcl]
    }
    if {[catch {em::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
