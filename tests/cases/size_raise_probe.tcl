# Probe of size's Cex raise: the committed specification and sizing command
# with the S11 margin set to 3 dB and one raise allowed, so that the raise step
# runs once and the sizing then stops with its refusal line.
# Run as: tclsh tests/cases/size_raise_probe.tcl OUT
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {units cli spec ngspice topology netlist spiral loop parasitics size emit xschem layout sweep} {
    source [file join $root lib $part.tcl]
}
set size::s11_margin 3.0
set size::cex_raises 1
exit [cli::main [list size -f0 9.5G -rs 50 -vcc 2.5 -icc 8m -parasitics [file join $root designs lna9g5 parasitics.tcl] -o [lindex $argv 0]]]
