# Command line

namespace eval cli {
    variable commands {
        sweep  {built 1 about "HBT tables from the kit's models"}
        size   {built 1 about "size the LNA from a specification"}
        emit   {built 1 about "write the schematic, symbol and benches"}
        layout {built 1 about "write the KLayout script and, with -run, the GDS"}
        loop   {built 1 about "phase margin of the bias loop in a netlist, by Tian's probe"}
        set    {built 1 about "heavy-ion strike on Q2: charge tables, injector, coupled and PWL strikes"}
    }
}

proc cli::usage {} {
    variable commands
    set lines [list "usage: lambdamatch COMMAND ?options?" "" "commands:"]
    dict for {name info} $commands {
        set note [expr {[dict get $info built] ? "" : " (not built yet)"}]
        lappend lines [::format "  %-7s %s%s" $name [dict get $info about] $note]
    }
    lappend lines "" "lambdamatch COMMAND -help prints the options of one command."
    return [join $lines \n]
}

# Parse "-name value" pairs against a dict of defaults
proc cli::options {command argv defaults {flags {}}} {
    set result $defaults
    foreach flag $flags {
        dict set result $flag 0
    }
    while {[llength $argv]} {
        set argv [lassign $argv option]
        if {![string match -* $option] || [string is double -strict $option]} {
            error "$command: unexpected argument '$option'"
        }
        set name [string range $option 1 end]
        if {$name in $flags} {
            dict set result $name 1
            continue
        }
        if {![dict exists $defaults $name]} {
            error "$command: unknown option '$option'"
        }
        # A value that reads as the next option means that this one has none
        if {![llength $argv] || ([regexp {^-[A-Za-z]} [lindex $argv 0]] && ![string is double -strict [lindex $argv 0]])} {
            error "$command: option '$option' needs a value"
        }
        set argv [lassign $argv value]
        dict set result $name $value
    }
    return $result
}

# The cell that a design folder holds takes the folder's name
proc cli::cell_name {dir} {
    set name [file tail [file normalize $dir]]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "the design folder's name '$name' is no valid cell name (a letter, then letters, digits or _)"
    }
    return $name
}

# A line of a tool's report, and an error that names the tool
proc cli::say {tool message} {
    puts "$tool: $message"
    flush stdout
}

proc cli::fail {tool message} {
    return -code error -errorcode [list LAMBDAMATCH [string toupper $tool]] "$tool: $message"
}

proc cli::help {text} {
    return -code error -errorcode {LAMBDAMATCH HELP} $text
}

proc cli::main {argv} {
    variable commands
    if {![llength $argv] || [lindex $argv 0] in {-help --help -h help}} {
        puts [usage]
        return [expr {[llength $argv] ? 0 : 1}]
    }
    set argv [lassign $argv command]
    if {![dict exists $commands $command]} {
        puts stderr "lambdamatch: unknown command '$command' (try lambdamatch -help)"
        return 1
    }
    if {![dict get $commands $command built]} {
        if {[lindex $argv 0] in {-help --help -h}} {
            puts "lambdamatch $command: [dict get $commands $command about]; this command is not built yet"
            return 0
        }
        puts stderr "lambdamatch: '$command' is not built yet"
        return 1
    }
    if {[catch {${command}::main $argv} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {[dict get $options -errorcode] eq {LAMBDAMATCH HELP}} {
            puts $message
            return 0
        }
        # Plain errors are the user's; anything Tcl raised itself is a bug
        if {$code ni {NONE LAMBDAMATCH}} {
            puts stderr "lambdamatch: internal error in $command: [dict get $options -errorinfo]"
            return 2
        }
        puts stderr "lambdamatch: $message"
        return 1
    }
    return 0
}

# Entry of a script run on its own: the script's main proc on its arguments,
# an error's one line on stderr and exit status 1, else exit status 0
proc cli::standalone {main argv} {
    if {[catch {$main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
