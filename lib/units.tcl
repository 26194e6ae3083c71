# SI values with SPICE suffixes

namespace eval units {
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

# Read "9.5G", "8m", "50" or "1e-3" as a double
proc units::parse {text {what value}} {
    variable scale
    set text [string trim $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $text -> number suffix]} {
        error "$what '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    # Suffixes are read as SPICE reads them, in either case, but a capital M alone,
    # which SPICE takes for milli, is refused because it reads as mega
    if {$suffix eq "M"} {
        error "$what '$text': 'M' is ambiguous, write 'm' for milli or 'meg' for mega"
    }
    set key [string tolower $suffix]
    if {![dict exists $scale $key]} {
        error "$what '$text' has an unknown unit suffix '$suffix' (use f p n u m k meg g t, in either case)"
    }
    return [expr {double($number) * [dict get $scale $key]}]
}

# Write a value with an engineering suffix and a unit
proc units::format {value {unit ""} {digits 4}} {
    if {$value == 0} {
        return "0 $unit"
    }
    set magnitude [expr {abs($value)}]
    foreach {suffix factor} {T 1e12 G 1e9 M 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {$magnitude >= $factor * 0.9995} {
            break
        }
    }
    set scaled [::format %.${digits}g [expr {$value / $factor}]]
    return [string trim "$scaled $suffix$unit"]
}
