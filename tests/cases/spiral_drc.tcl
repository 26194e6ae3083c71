# Kit DRC on inductor2 geometries
#
# Run as: tclsh tests/cases/spiral_drc.tcl ?-jobs N? ?-dir DIR? "w s d nr_r" ...
# with sizes in um. Each geometry is drawn alone by the SG13_dev PCell and
# checked by the kit's KLayout deck. spiraldrc::sheet draws a list of them in
# one layout instead and runs the deck once. Sourcing the file only defines
# the procs.

namespace eval spiraldrc {
    variable here [file dirname [file normalize [info script]]]
    variable running 0
    variable results [dict create]
}

proc spiraldrc::name {geometry} {
    lassign $geometry w s d nr
    return "w${w}_s${s}_d${d}_n${nr}"
}

# check the tools before any run
proc spiraldrc::require {} {
    foreach var {PDK_ROOT PYTHON_EXE} {
        if {![info exists ::env($var)] || $::env($var) eq ""} {
            error "spiral_drc: $var is not set"
        }
    }
    set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    if {![file exists $deck]} {
        error "spiral_drc: kit DRC runner not found at $deck"
    }
    if {[auto_execok klayout] eq ""} {
        error "spiral_drc: klayout is not on PATH"
    }
    return $deck
}

proc spiraldrc::command {geometry dir} {
    variable here
    set deck [require]
    lassign $geometry w s d nr
    set gds [file join $dir spiral.gds]
    set klayout [list klayout -zz -rd w=${w}u -rd s=${s}u -rd d=${d}u -rd nr=$nr \
                     -rd out=$gds -r [file join $here spiral_draw.py]]
    set drc [list $::env(PYTHON_EXE) $deck --path=$gds --topcell=TOP \
                 --run_dir=[file join $dir drc] --mp=1 --no_density]
    set kitKlayout [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    # The kit's PCell library writes fixed file names under TMPDIR, so each job gets its own
    return "export TMPDIR=$dir KLAYOUT_PATH=$kitKlayout && [join $klayout] && [join $drc]"
}

# text of the deck's one report database in a run folder
proc spiraldrc::report_text {dir} {
    set reports [glob -nocomplain -directory [file join $dir drc] *_full.lyrdb]
    if {[llength $reports] != 1} {
        error "spiral_drc: no DRC report in $dir (see $dir/run.log)"
    }
    set channel [open [lindex $reports 0]]
    set text [read $channel]
    close $channel
    return $text
}

# count markers by rule in the deck's report database
proc spiraldrc::markers {dir} {
    set text [report_text $dir]
    if {![string match *</report-database>* $text]} {
        error "spiral_drc: truncated DRC report in $dir"
    }
    set counts [dict create]
    set start [string first <items> $text]
    if {$start >= 0} {
        foreach {-> rule} [regexp -all -inline {<item>\s*(?:<tags\s*/>|<tags>[^<]*</tags>)?\s*<category>'?([^<']+)'?</category>} [string range $text $start end]] {
            dict incr counts $rule
        }
        set items [regexp -all {<item>} $text]
        set counted 0
        dict for {rule count} $counts { incr counted $count }
        if {$counted != $items} {
            error "spiral_drc: read $counted of $items markers in $dir"
        }
    }
    return $counts
}

proc spiraldrc::finished {key dir channel} {
    variable running
    variable results
    set log [open [file join $dir run.log] a]
    puts -nonewline $log [read $channel]
    close $log
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    catch {close $channel}
    if {[catch {markers $dir} counts]} {
        dict set results $key [list error $counts]
    } else {
        dict set results $key [list markers $counts]
    }
    set line "spiral_drc: [name $key] "
    lassign [dict get $results $key] kind value
    if {$kind eq "error"} {
        append line "ERROR $value"
    } elseif {[dict size $value] == 0} {
        append line clean
    } else {
        append line "markers $value"
    }
    puts $line
    flush stdout
    incr running -1
}

# draw and check each geometry, at most jobs at a time
proc spiraldrc::run {geometries dir {jobs 4}} {
    variable running
    variable results
    set results [dict create]
    set running 0
    file mkdir $dir
    set queue $geometries
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $jobs} {
            set queue [lassign $queue geometry]
            set runDir [file join $dir [name $geometry]]
            file delete -force $runDir
            file mkdir $runDir
            set channel [open |[list sh -c "[command $geometry $runDir] 2>&1"] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list spiraldrc::finished $geometry $runDir $channel]
            incr running
        }
        vwait ::spiraldrc::running
    }
    return $results
}

# All geometries in one layout (spiral_sheet.py) and one run of the deck.
# Returns a dict from each geometry to its marker counts by rule. A marker is
# the geometry's when the deck reports it in the geometry's cell, or in TOP
# inside the geometry's box; a marker that belongs to no geometry, a geometry
# that the sheet did not draw, or a report that cannot be read fails the run.
proc spiraldrc::sheet {geometries dir} {
    variable here
    set deck [require]
    if {![llength $geometries]} {
        error "spiral_drc: no geometries for the sheet"
    }
    file delete -force $dir
    file mkdir $dir
    set gds [file join $dir sheet.gds]
    set items [join [lmap geometry $geometries {join $geometry ,}] ";"]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    set log [file join $dir run.log]
    set draw [list env TMPDIR=$dir KLAYOUT_PATH=$kit klayout -zz -rd geometries=$items -rd out=$gds \
        -r [file join $here spiral_sheet.py]]
    set check [list env TMPDIR=$dir $::env(PYTHON_EXE) $deck --path=$gds --topcell=TOP \
        --run_dir=[file join $dir drc] --mp=1 --no_density]
    set output ""
    foreach command [list $draw $check] {
        set failed [catch {exec {*}$command 2>@1} text]
        append output $text \n
        # The deck exits with 1 when it finds markers, which the report then holds
        if {$failed && $command eq $check && [string match "*Violations were detected in the layout*" $text]} {
            set failed 0
        }
        if {$failed} {
            set channel [open $log w]
            puts $channel $output
            close $channel
            error "spiral_drc: the sheet's draw or DRC run failed (see $log)"
        }
    }
    set channel [open $log w]
    puts $channel $output
    close $channel
    set cells [sheet_cells $output]
    set drawn [dict create]
    dict for {cell entry} $cells {
        dict set drawn [dict get $entry geometry] $cell
    }
    foreach geometry $geometries {
        if {![dict exists $drawn $geometry]} {
            error "spiral_drc: the sheet did not draw {$geometry}"
        }
    }
    return [sheet_markers [report_text $dir] $cells $geometries]
}

# The "cell" lines of spiral_sheet.py as a dict from cell name to its geometry and box
proc spiraldrc::sheet_cells {output} {
    set cells [dict create]
    foreach line [split $output \n] {
        if {![string match "cell *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 10} {
            error "spiral_drc: unreadable sheet line '$line'"
        }
        lassign $words -> name w s d nr left bottom right top
        foreach number [list $w $s $d $nr $left $bottom $right $top] {
            if {![string is double -strict $number]} {
                error "spiral_drc: unreadable sheet line '$line'"
            }
        }
        dict set cells $name [dict create geometry [list $w $s $d $nr] box [list $left $bottom $right $top]]
    }
    if {![dict size $cells]} {
        error "spiral_drc: the sheet drew no cell"
    }
    return $cells
}

# Marker counts by geometry and rule from the text of a report database
proc spiraldrc::sheet_markers {text cells geometries} {
    if {![string match *</report-database>* $text]} {
        error "spiral_drc: truncated DRC report"
    }
    set results [dict create]
    foreach geometry $geometries {
        dict set results $geometry [dict create]
    }
    set start [string first <items> $text]
    if {$start < 0} {
        error "spiral_drc: the DRC report has no items section"
    }
    set body [string range $text $start end]
    set items [regexp -all -inline {<item>(.*?)</item>} $body]
    if {[llength $items] / 2 != [regexp -all {<item>} $body]} {
        error "spiral_drc: read [expr {[llength $items] / 2}] of [regexp -all {<item>} $body] markers"
    }
    foreach {-> item} $items {
        if {![regexp {<category>'?([^<']+)'?</category>} $item -> rule] || ![regexp {<cell>([^<]+)</cell>} $item -> cell]} {
            error "spiral_drc: a marker without rule or cell: $item"
        }
        if {[dict exists $cells $cell]} {
            set owner [dict get $cells $cell geometry]
        } elseif {$cell eq "TOP"} {
            if {![regexp {<value>[a-z-]+: \(?\(?(-?[0-9.]+),(-?[0-9.]+)} $item -> x y]} {
                error "spiral_drc: a marker in TOP without a place: $item"
            }
            set owner ""
            dict for {name entry} $cells {
                lassign [dict get $entry box] left bottom right top
                if {$x >= $left && $x <= $right && $y >= $bottom && $y <= $top} {
                    set owner [dict get $entry geometry]
                }
            }
            if {$owner eq ""} {
                error "spiral_drc: $rule marker at ($x, $y) in TOP belongs to no geometry"
            }
        } else {
            error "spiral_drc: $rule marker in cell $cell, which the sheet did not draw"
        }
        if {![dict exists $results $owner]} {
            error "spiral_drc: $rule marker on {$owner}, which was not asked for"
        }
        set counts [dict get $results $owner]
        dict incr counts $rule
        dict set results $owner $counts
    }
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set jobs 4
    set dir build/spiral/drc
    set geometries {}
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        switch -- $word {
            -jobs { set argv [lassign $argv jobs] }
            -dir { set argv [lassign $argv dir] }
            default {
                if {[catch {llength $word} count] || $count != 4} {
                    puts stderr "spiral_drc: geometry must be {w s d nr_r} in um, got '$word'"
                    exit 1
                }
                lappend geometries $word
            }
        }
    }
    if {$jobs < 1 || $jobs > 4} {
        puts stderr "spiral_drc: -jobs must be 1 to 4"
        exit 1
    }
    set results [spiraldrc::run $geometries $dir $jobs]

    # Count the outcomes and fail on any marker as well as on a broken run
    set clean 0
    set flagged 0
    set broken 0
    dict for {geometry result} $results {
        lassign $result kind value
        if {$kind eq "error"} {
            incr broken
        } elseif {[dict size $value] == 0} {
            incr clean
        } else {
            incr flagged
        }
    }
    puts "spiral_drc: $clean clean, $flagged with markers, $broken not checked"
    exit [expr {$flagged + $broken > 0}]
}
