# Trial of RFEED and RBLEED on the extracted block
#
# Run as: tclsh tests/cases/vce_mend_probe.tcl RFEED_L RBLEED_L TAG
# with the lengths in um. RFEED (VCC to vf, 20 um wide) and RBLEED (x1 to VSS,
# 1 um wide) take these lengths in a copy of build/extracted/lna9g5.spice, and
# the drive bench (seed 30), the settle bench (seed 28), sp, supply and stress run
# at the corners where R30's peaks and the binding rows were worst, with p1db at
# the two corners of the least input P1dB. The figures print after TAG.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {units cli spec ngspice topology netlist size wires} {
    source [file join $root lib $part.tcl]
}
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tests/cases/vce_mend_probe.tcl RFEED_L RBLEED_L TAG (um)"
    exit 1
}
lassign $argv rfeed_l rbleed_l tag

# change the two resistors in a copy of the extraction
set text [wires::read_text [file join $root build extracted lna9g5.spice]]
set text [regsub -line {^(X\S+ VCC vf sub! rppd w=2e-05) l=\S+} $text "\\1 l=${rfeed_l}e-06"]
set text [regsub -line {^(X\S+ x1 VSS sub! rppd w=1e-06) l=\S+} $text "\\1 l=${rbleed_l}e-06"]
set subckt [wires::ported $text [topology::ports]]
set corners [dict create]
foreach corner [spec::corners [file join $root signoff lna9g5.limits.toml]] {
    dict set corners [dict get $corner name] $corner
}

# one job a bench and corner
set jobs {}
foreach {key bench corner vdd seed expect} {
    drive30    drive  hbt_bcs_res_wcs_cap_bcs 2.75 30 vce_peak_v
    drive      drive  hbt_bcs_res_wcs_cap_bcs 2.75 {} vce_peak_v
    settle28   settle hbt_wcs_res_bcs_cap_bcs 2.75 28 vce_peak_v
    sp_slow    sp     hbt_wcs_res_bcs_cap_wcs 2.5  {} {s21_db s11_max_db}
    sp_s11     sp     hbt_wcs_res_wcs_cap_wcs 2.5  {} {s21_db s11_max_db}
    icc        supply hbt_bcs_res_bcs_cap_wcs 2.5  {} icc_ma
    vce        stress hbt_bcs_res_wcs_cap_wcs 2.75 {} vce_max_v
    p1db_wcs   p1db   hbt_bcs_res_wcs_cap_wcs 2.5  {} ip1db_dbm
    p1db_bcs   p1db   hbt_bcs_res_wcs_cap_bcs 2.5  {} ip1db_dbm
} {
    set point [dict replace [dict get $corners $corner] vdd $vdd]
    set options [expr {$seed eq "" ? {} : [list -mismatch 1 -seed $seed]}]
    set run [file join $root build vce_mend_probe $tag $key]
    file delete -force $run
    file mkdir $run
    ngspice::write_file [file join $run deck.sp] [ngspice::deck $bench $point $subckt {*}$options]
    lappend jobs [list $key $run $expect]
}
dict for {key values} [ngspice::run_all $jobs 2 vce_mend_probe] {
    puts "$tag $key $values"
}
