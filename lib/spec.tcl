# Corners and limits from the specification

package require json

namespace eval spec {}

# Python that carries tomllib; the Debian one first, so that a pyenv shim is only the fallback
proc spec::python {} {
    foreach candidate {/usr/bin/python3 python3} {
        set path [auto_execok $candidate]
        if {$path ne "" && ![catch {exec {*}$path -c "import tomllib"}]} {
            return $path
        }
    }
    error "spec: no python3 with tomllib (Python 3.11 or later) to read the specification"
}

# The whole file as a Tcl dict, parsed by tomllib and handed over as JSON
proc spec::read {path} {
    if {![file exists $path]} {
        error "specification '$path' does not exist"
    }
    set script {
import json, sys, tomllib
try:
    with open(sys.argv[1], "rb") as handle:
        data = tomllib.load(handle)
except tomllib.TOMLDecodeError as problem:
    sys.exit(f"{sys.argv[1]}: {problem}")
json.dump(data, sys.stdout)
}
    if {[catch {exec {*}[python] -c $script $path 2>@1} text]} {
        regsub {\n?child process exited abnormally$} $text "" text
        error "specification [lindex [split [string trim $text] \n] end]"
    }
    return [json::json2dict $text]
}

# Corners as ngspice model sections and temperatures
proc spec::corners {path} {
    set data [read $path]
    set corners {}
    if {[dict exists $data corner]} {
        set tables [dict get $data corner]
    } else {
        set tables {}
    }
    foreach table $tables {
        foreach key {name process temp vdd} {
            if {![dict exists $table $key]} {
                error "$path: a corner has no '$key'"
            }
        }
        set corner [dict create name [dict get $table name] temp [dict get $table temp] vdd [dict get $table vdd]]
        dict set corner mos [dict get $table process]
        foreach part {hbt res cap} {
            dict set corner $part [expr {[dict exists $table $part] ? [dict get $table $part] : "typ"}]
        }
        lappend corners $corner
    }
    if {![llength $corners]} {
        error "$path: no corner"
    }
    return $corners
}

# Limit rows, each a dict of the row's keys
proc spec::limits {path} {
    set data [read $path]
    if {![dict exists $data spec]} {
        return {}
    }
    return [dict get $data spec]
}
