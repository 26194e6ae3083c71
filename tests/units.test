# Unit suffixes

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] lib units.tcl]

test units-1 "every suffix" -body {
    lmap text {1f 1p 1n 1u 1m 1k 1meg 1G 1T 2.5 1e-3 .5n} {units::parse $text}
} -result {1e-15 1e-12 1e-9 1e-6 0.001 1000.0 1000000.0 1000000000.0 1000000000000.0 2.5 0.001 5e-10}

test units-2 "9.5G and 8m as the size command gets them" -body {
    list [units::parse 9.5G] [units::parse 8m]
} -result {9500000000.0 0.008}

test units-3 "capital M is refused with a hint" -body {
    units::parse 8M
} -returnCodes error -match glob -result "*'M' is ambiguous, write 'm' for milli or 'meg' for mega"

test units-4 "an unknown suffix is refused" -body {
    units::parse 9.5GHz
} -returnCodes error -match glob -result "*unknown unit suffix 'GHz'*"

test units-5 "a garbled number is refused" -body {
    units::parse 9..5G
} -returnCodes error -match glob -result "*is not a number"

test units-6 "an empty value is refused" -body {
    units::parse ""
} -returnCodes error -match glob -result "*is not a number"

test units-8 "suffixes are read in either case, as SPICE reads them" -body {
    lmap text {9.5g 0.05K 1MEG 1Meg 2T 3N 4P 5U 6F} {format %.6g [units::parse $text]}
} -result {9.5e+09 50 1e+06 1e+06 2e+12 3e-09 4e-12 5e-06 6e-15}

test units-9 "a capital M stays refused whatever follows in other suffixes" -body {
    list [catch {units::parse 1M}] [units::parse 1m] [catch {units::parse 1Mx}]
} -result {1 0.001 1}

test units-10 "format writes ASCII, u for micro" -body {
    units::format 4.5e-6 m
} -result {4.5 um}

test units-7 "format picks the suffix" -body {
    list [units::format 8e-3 A] [units::format 9.5e9 Hz] [units::format 33e-12 H]
} -result {{8 mA} {9.5 GHz} {33 pH}}

cleanupTests
