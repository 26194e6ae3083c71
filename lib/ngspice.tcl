# ngspice runs

namespace eval ngspice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable count 0
    # folder under which runs without a folder of their own go; build/run when empty
    variable base ""
}

proc ngspice::run_base {} {
    variable root
    variable base
    return [expr {$base eq "" ? [file join $root build run] : $base}]
}

proc ngspice::kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $kit]} {
        error "the ihp-sg13g2 kit is not under PDK_ROOT ($::env(PDK_ROOT))"
    }
    return $kit
}

# Model sections for one corner: a dict with hbt res cap mos and temp
proc ngspice::corner_lines {corner {mismatch 0}} {
    set suffix [expr {$mismatch ? "_mismatch" : ""}]
    set lines {}
    foreach {part file} {hbt cornerHBT.lib res cornerRES.lib cap cornerCAP.lib mos cornerMOShv.lib} {
        lappend lines ".lib $file ${part}_[dict get $corner $part]$suffix"
    }
    lappend lines ".temp [dict get $corner temp]"
    return [join $lines \n]
}

proc ngspice::typical {} {
    return {name tt hbt typ res typ cap typ mos tt temp 27 vdd 2.5}
}

# Run one deck in its own folder and return its "name = value" lines as a dict
proc ngspice::run {deck {expect {}} {folder ""}} {
    variable root
    variable count
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set kit [kit]
    if {$folder eq ""} {
        file mkdir [run_base]
        set folder [file join [run_base] [pid]-[incr count]]
    }
    file delete -force $folder
    file mkdir $folder
    file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    set handle [open [file join $folder deck.sp] w]
    puts $handle $deck
    close $handle

    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp >& run.log} message]
    cd $here
    return [figures [read_file [file join $folder run.log]] $expect $status $message $folder]
}

# Figures of one finished run, or an error naming its folder
proc ngspice::figures {log expect status message folder} {
    if {$status} {
        error "ngspice failed in $folder: [lindex [split [string trim $message] \n] 0]"
    }
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR)\y} $line] || [string match "*fatal error*" $line]} {
            error "ngspice reported '[string trim $line]' in $folder"
        }
    }
    set values [parse $log]
    foreach name $expect {
        if {![dict exists $values $name]} {
            error "ngspice printed no '$name' in $folder"
        }
    }
    return $values
}

# Read "name = value" lines; a later line overrides an earlier one
proc ngspice::parse {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*(?:at=.*)?$} $line -> name value]
            && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc ngspice::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ngspice::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [string trimright $text \n]\n
    close $handle
}

# Deck of one bench at one corner around a subcircuit, with {vdd} set from the corner
proc ngspice::deck {bench corner subckt args} {
    variable root
    set options [dict merge {-mismatch 0 -seed {}} $args]
    foreach key [dict keys $options] {
        if {$key ni {-mismatch -seed}} {
            error "ngspice::deck: unknown option $key"
        }
    }
    set path [file join $root designs lna9g5 benches $bench.spice]
    if {![file exists $path]} {
        error "no bench $path"
    }
    set lines [split [string map [list {{vdd}} [dict get $corner vdd]] [read_file $path]] \n]
    if {[string index [lindex $lines 0] 0] ne "*"} {
        error "$path does not begin with a title line"
    }

    set head [preamble $corner $subckt [dict get $options -mismatch] [dict get $options -seed]]
    return [join [concat [list [lindex $lines 0]] $head [lrange $lines 1 end]] \n]
}

# Lines that follow a deck's title: the seed, ahead of the models that draw from
# it, the corner's libraries, the inductor model and the block
proc ngspice::preamble {corner subckt mismatch seed} {
    variable root
    set head {}
    if {$seed ne ""} {
        if {![string is integer -strict $seed] || $seed < 1} {
            error "a seed must be a positive integer, not '$seed'"
        }
        lappend head ".option seed=$seed"
    }
    lappend head [corner_lines $corner $mismatch] \
        ".include [file join $root models inductor.spice]" $subckt
    return $head
}

# Figures of finished runs read back from their logs, as key -> figures
proc ngspice::collect {jobs} {
    set results [dict create]
    foreach job $jobs {
        lassign $job key folder expect
        set log [file join $folder run.log]
        if {![file exists $log]} {
            error "no ngspice log in $folder"
        }
        dict set results $key [figures [read_file $log] $expect 0 "" $folder]
    }
    return $results
}

# Run ngspice on each {key folder expect}, at most `parallel` at once, one thread each
proc ngspice::run_all {jobs {parallel 2} {label ngspice}} {
    variable state
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![string is integer -strict $parallel] || $parallel < 1} {
        error "the number of parallel runs must be a positive integer, not '$parallel'"
    }
    set init [file join [kit] libs.tech ngspice .spiceinit]
    foreach job $jobs {
        if {![file exists [file join [lindex $job 1] deck.sp]]} {
            error "no deck.sp in [lindex $job 1]"
        }
    }
    array unset state
    set state(waiting) $jobs
    set state(running) 0
    set state(results) {}
    set state(errors) {}
    set state(init) $init
    set state(label) $label

    # ngspice inherits the kit name and one thread from the environment
    set saved {}
    foreach {name value} {PDK ihp-sg13g2 OMP_NUM_THREADS 1} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    try {
        while {[llength $state(waiting)] || $state(running)} {
            while {$state(running) < $parallel && [llength $state(waiting)]} {
                set state(waiting) [lassign $state(waiting) job]
                start $job
            }
            vwait ::ngspice::state(running)
        }
    } finally {
        unset -nocomplain ::env(PDK) ::env(OMP_NUM_THREADS)
        array set ::env $saved
    }
    if {[llength $state(errors)]} {
        error [join $state(errors) \n]
    }
    return $state(results)
}

proc ngspice::start {job} {
    variable state
    lassign $job key folder expect
    file copy -force $state(init) [file join $folder .spiceinit]
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list ngspice -b deck.sp 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    set state(log,$key) ""
    set state(start,$key) [clock milliseconds]
    incr state(running)
    fileevent $channel readable [list ngspice::drain $channel $job]
}

proc ngspice::drain {channel job} {
    variable state
    lassign $job key folder expect
    append state(log,$key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set seconds [expr {([clock milliseconds] - $state(start,$key)) / 1000.0}]

    # Count the run as done whatever happens here, so run_all never waits on it
    try {
        set log $state(log,$key)
        unset state(log,$key)
        write_file [file join $folder run.log] $log
        set values [figures $log $expect $status $message $folder]
        dict set state(results) $key $values
        say [format "%-36s %s (%.1f s)" $key \
            [join [lmap name $expect {format "%s=%.3f" $name [dict get $values $name]}]] $seconds]
    } on error {problem} {
        lappend state(errors) $problem
        say [format "%-36s failed (%.1f s)" $key $seconds]
    } finally {
        incr state(running) -1
    }
}

proc ngspice::say {message} {
    variable state
    if {$state(label) eq ""} {
        return
    }
    puts "$state(label): $message"
    flush stdout
}

# The lines of a SPICE text with "+" continuations joined onto their first line
proc ngspice::joined_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" [string trimleft $line]] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# A table that wrdata writes with wr_vecnames: a header line of names, then rows
# of numbers. Errors start with PREFIX and call the file WHAT.
proc ngspice::read_wrdata {path prefix what} {
    if {![file readable $path]} {
        error "$prefix: no $what at $path"
    }
    set lines [split [string trim [read_file $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$prefix: unreadable line in $path: '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$prefix: unreadable line in $path: '$line'"
            }
        }
        lappend rows $fields
    }
    return [dict create names $names rows $rows]
}

# Columns of a wrdata file as a dict of lists, under NAMES in file order (the
# file's own names when NAMES is empty); a file without rows, or with another
# count of columns, fails
proc ngspice::columns {path prefix what {names {}}} {
    set data [read_wrdata $path $prefix $what]
    if {![llength $names]} {
        set names [dict get $data names]
    }
    if {[llength [dict get $data names]] != [llength $names]} {
        error "$prefix: $path holds [llength [dict get $data names]] columns, not [llength $names]"
    }
    if {![llength [dict get $data rows]]} {
        error "$prefix: no rows in $path"
    }
    set result [dict create]
    foreach name $names {
        dict set result $name {}
    }
    foreach row [dict get $data rows] {
        foreach name $names value $row {
            dict lappend result $name $value
        }
    }
    return $result
}
