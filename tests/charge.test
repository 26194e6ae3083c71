# Charge-collection model and its table

package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib charge.tcl]
set scratch [file join $root build test charge]
file mkdir $scratch

proc near {value reference tolerance} {
    return [expr {abs($value / $reference - 1) <= $tolerance}]
}

# LET 10 MeV cm2/mg x 2329 mg/cm3 = 23,290 MeV/cm = 2.329 MeV/um; over 3.6 eV
# a pair that is 646,944 pairs/um, times 1.602e-19 C: 0.10365 pC/um
test charge-1 "charge per micron at LET 10 is 0.1036 pC within 1 %" -body {
    set hand [expr {10 * 2329.0 * 1e6 * 1e-4 / 3.6 * 1.602176634e-19 * 1e12}]
    set model [expr {[charge::per_metre 10] * 1e-6 * 1e12}]
    list [format %.5f $hand] [near $model $hand 0.01] [near $model 0.103 0.01]
} -result {0.10365 1 1}

test charge-2 "the table's row at 2.5 V integrates to LET x 0.0103 pC/um x the chord within 1 %" -body {
    lassign [charge::table 10 0] times vcs rows
    set row [lindex $rows [lsearch -exact -real $vcs 2.5]]
    set chord [expr {[charge::chord 2.5 0] * 1e6}]
    set hand [expr {10 * 0.010365 * $chord}]
    set integral [expr {[charge::integral $times $row] * 1e12}]
    puts [format "charge.test: chord %.2f um, integral %.4f pC, hand %.4f pC" $chord $integral $hand]
    near $integral $hand 0.01
} -result 1

test charge-3 "the chord does not shrink from 0 to 15 to 30 degrees" -body {
    set chords [lmap angle {0 15 30} {charge::chord 2.5 $angle}]
    list [expr {[lindex $chords 1] >= [lindex $chords 0]}] [expr {[lindex $chords 2] >= [lindex $chords 1]}]
} -result {1 1}

# At VC = 0 the depth keeps the built-in potential: sqrt(Vbi / (Vbi + 2.5 V)) of
# the depth at 2.5 V, and no charge at VC = -Vbi
test charge-4 "the law at VC = 0 V gives sqrt(0.8 / 3.3) of the charge at 2.5 V, and none at -0.8 V" -body {
    set ratio [expr {[charge::collected 10 0 0] / [charge::collected 10 2.5 0]}]
    list [format %.4f $ratio] [format %.4f [expr {sqrt(0.8 / 3.3)}]] [charge::collected 10 -0.8 0]
} -result {0.4924 0.4924 0.0}

test charge-5 "the collection depth at 2.5 V lies in the plan's 13 to 18 um" -body {
    set depth [expr {[charge::depth 2.5] * 1e6}]
    expr {$depth > 13 && $depth < 18}
} -result 1

test charge-6 "a negative LET, an angle of 90 degrees, one just under it that passes, and an unknown option" -body {
    list [catch {charge::per_metre -1} a] $a [catch {charge::chord 2.5 90} b] $b \
        [expr {[charge::chord 2.5 89.9] > 0}] [catch {charge::main {-lets 10}} c] $c
} -result {1 {charge: LET -1 is outside [0, 200]} 1 {charge: angle 90 is outside [0, 90)} 1 1 {charge: unknown option '-lets'}}

test charge-7 "a table over 1,000 entries is refused with one line" -body {
    set saved $charge::vc_rows
    set charge::vc_rows [lrepeat 17 1.0]
    set status [catch {charge::table 10 0} message]
    set charge::vc_rows $saved
    list $status $message
} -result {1 {charge: a table of 61 times by 17 VC rows holds more than 1000 entries, which a module may hold}}

test charge-8 "a written table reads back, and the lookup returns its grid points and the mean at a midpoint" -body {
    set path [file join $scratch let10_angle0.tbl]
    set channel [open $path w]
    puts $channel [charge::text 10 0 0.05]
    close $channel
    set table [charge::read_table $path]
    lassign $table times vcs rows
    set grid [charge::lookup $table [lindex $times 20] [lindex $vcs 11]]
    set mid [charge::lookup $table [expr {([lindex $times 20] + [lindex $times 21]) / 2}] [lindex $vcs 11]]
    set mean [expr {([lindex $rows 11 20] + [lindex $rows 11 21]) / 2}]
    list [llength $times] [llength $vcs] [near $grid [lindex $rows 11 20] 1e-5] [near $mid $mean 1e-5]
} -result {61 15 1 1}

test charge-9 "a missing table, a garbled value and a short row fail" -body {
    set good [charge::text 10 0 0.05]
    set garbled [string map {"vc=0 0 " "vc=0 x "} $good]
    set short [regsub -line {^(vc=0 \S+ \S+).*$} $good {\1}]
    set answers [list [catch {charge::read_table [file join $scratch none.tbl]}]]
    foreach {name text} [list garbled.tbl $garbled short.tbl $short] {
        set path [file join $scratch $name]
        set channel [open $path w]
        puts $channel $text
        close $channel
        catch {charge::read_table $path} message
        lappend answers [regsub { in \S+} $message { in FILE}]
    }
    set answers
} -result {1 {charge: unreadable value 'x' in FILE} {charge: row vc=0 in FILE holds 2 values for 61 times}}

cleanupTests
