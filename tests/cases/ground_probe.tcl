# Probe of the ground returns on the extracted block
#
# Run as: tclsh tests/cases/ground_probe.tcl LE CBYP CDEC ROUT INPUT TAG
# with inductances in pH. The RF wires of `make wires` are put in as usual, and
# each return named here gets one more inductance in series between its device
# and VSS: LE's, CBYP's, the four CDEC instances' and ROUT's. INPUT adds to the
# wire from LG's LA pin to Q1's base. A 0 leaves that return ideal. The sp and
# noise benches then run at the nine corners, and the worst value of each row
# is printed after TAG.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {units cli spec ngspice topology netlist size layout wires} {
    source [file join $root lib $part.tcl]
}
if {[llength $argv] != 6} {
    puts stderr "usage: tclsh tests/cases/ground_probe.tcl LE CBYP CDEC ROUT INPUT TAG (pH)"
    exit 1
}
lassign $argv le cbyp cdec rout input tag

# joins of the extra returns, ahead of the template's own stubs
set returns {
    {LE ground return}   {{inductor {e1 VSS} VSS}}
    {CBYP ground return} {{cap_cmim {b2 VSS} VSS}}
    {CDEC ground return} {{cap_cmim {vf VSS} VSS every}}
    {ROUT ground return} {{rppd {RFOUT VSS} VSS}}
}
set wires::joints [dict merge $returns $wires::joints]

# the template's wires, the input wire lengthened, and the returns
set wire_list {}
foreach wire [wires::estimate [size::read [file join $root designs lna9g5 sizing.tcl]]] {
    if {[lindex $wire 0] eq "LG LA to Q1 base"} {
        lset wire 5 [expr {[lindex $wire 5] + $input * 1e-12}]
    }
    lappend wire_list $wire
}
foreach name {{LE ground return} {CBYP ground return} {CDEC ground return} {ROUT ground return}} value [list $le $cbyp $cdec $rout] {
    if {$value > 0} {
        lappend wire_list [list $name VSS TopMetal2 0 0 [expr {$value * 1e-12}]]
    }
}

# run sp and noise at every corner and print the worst of each row
set bare [wires::read_text [file join $root build extracted lna9g5.spice]]
set wired [wires::insert $bare $wire_list]
set spec [file join $root signoff lna9g5.limits.toml]
set figures [wires::compare $bare $wired [spec::corners $spec] [file join $root build ground_probe $tag]]
foreach row [wires::limits $spec] {
    lassign $row name figure bound limit unit
    lassign [wires::worst $figures wired $figure $bound] value corner
    puts [format "%s %-10s %8.3f %s" $tag $name $value $corner]
}
