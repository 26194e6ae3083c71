# Schematic, symbol and benches of the block

namespace eval emit {}

proc emit::help {} {
    return [join {
        "usage: lambdamatch emit -dir DIR ?-from FILE?"
        ""
        "  -dir DIR     design folder (designs/lna9g5)"
        "  -from FILE   sizing to emit (sizing.tcl)"
    } \n]
}

proc emit::main {argv} {
    if {"-help" in $argv} {
        cli::help [help]
    }
    set options [cli::options emit $argv {dir "" from sizing.tcl}]
    set dir [dict get $options dir]
    if {$dir eq ""} {
        error "emit: -dir is required"
    }
    set sizing [size::read [dict get $options from]]
    set written [write $dir $sizing [dict get $options from]]
    foreach path $written {
        puts "wrote $path"
    }
    puts "next: lambdamatch layout $dir"
}

proc emit::save {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    if {[string index $text end] ne "\n"} {
        puts $handle ""
    }
    close $handle
    return $path
}

proc emit::write {dir sizing from} {
    set written {}
    set from_text [ngspice::read_file $from]
    if {[file normalize $from] ne [file normalize [file join $dir sizing.tcl]]} {
        lappend written [save [file join $dir sizing.tcl] $from_text]
    }
    lappend written [save [file join $dir xschem lna9g5.sch] [xschem::schematic $sizing]]
    lappend written [save [file join $dir xschem lna9g5.sym] [xschem::symbol]]
    foreach bench {sp noise supply stress sp_wire noise_wire settle} {
        lappend written [save [file join $dir benches $bench.spice] [bench $bench $sizing]]
    }
    return $written
}

# Plain ngspice decks in the form signoff reads
proc emit::bench {name sizing} {
    set f0 [dict get $sizing f0]
    set rs [dict get $sizing rs]
    set wire 0.5e-9
    switch -- $name {
        sp - sp_wire {
            set feed [supply_feed [expr {$name eq "sp_wire" ? $wire : 0}]]
            return [string map [list @FEED $feed @RS $rs @MEASURES [sp_measures $f0]] {* lna9g5 S parameters from 0.5 to 30 GHz
xdut rfin rfout vcc 0 lna9g5
@FEED
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 @RS
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 @RS
.control
set num_threads=1
sp lin 296 0.5e9 30e9
@MEASURES
.endc
.end}]
        }
        noise - noise_wire {
            set feed [supply_feed [expr {$name eq "noise_wire" ? $wire : 0}]]
            return [string map [list @FEED $feed @RS $rs @F0 $f0] {* lna9g5 noise figure at f0
xdut rfin rfout vcc 0 lna9g5
@FEED
* Noiseless source and load: NF is referred to a 290 K source, whatever the circuit temperature
vs src 0 dc 0 ac 1
rsrc src rfin @RS noisy=0
rload rfout 0 @RS noisy=0
.control
set num_threads=1
noise v(rfout) vs lin 1 @F0 @F0
setplot noise1
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * @RS))
print nf_db
.endc
.end}]
        }
        supply {
            return [string map [list @RS $rs] {* lna9g5 supply current
xdut rfin rfout vcc 0 lna9g5
vcc vcc 0 {vdd}
rin rfin 0 @RS
rout rfout 0 @RS
.control
set num_threads=1
op
let icc_ma = -i(vcc) * 1000
print icc_ma
.endc
.end}]
        }
        stress {
            return [string map [list @RS $rs @VCE [vce_lines point]] {* lna9g5 collector-emitter voltage of every npn13G2
xdut rfin rfout vcc 0 lna9g5
vcc vcc 0 {vdd}
rin rfin 0 @RS
rout rfout 0 @RS
.control
set num_threads=1
op
@VCE
print vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_q6 vce_max_v
.endc
.end}]
        }
        settle {
            set tau [expr {[dict get $sizing rb1 r] * [dict get $sizing c2 c]}]
            # Forty time constants of Rbias x C2, the last ten judged
            set stop [expr {40 * $tau}]
            set from [expr {30 * $tau}]
            set steps [expr {int(round($stop / 20e-12))}]
            set first [expr {int(round($from / 20e-12))}]
            return [string map [list @RS $rs @STOP [netlist::number $stop] @FIRST $first @LAST $steps @VCE [vce_lines peak]] {* lna9g5 bias settling after the supply steps on
xdut rfin rfout vcc 0 lna9g5
vcc vcc 0 dc {vdd} pwl(0 0 1n 0 2n {vdd})
rin rfin 0 @RS
rout rfout 0 @RS
.control
set num_threads=1
op
let icc_op = -i(vcc)
tran 20p @STOP
* Resample on the 20 ps grid so that the judged window is an index range
linearize
let icc = -i(vcc)
let window = icc[@FIRST,@LAST]
let icc_avg = mean(window)
let settle_error_pct = 100 * abs(icc_avg - op1.icc_op) / op1.icc_op
let ripple_pct = 100 * (vecmax(window) - vecmin(window)) / icc_avg
@VCE
print settle_error_pct ripple_pct vce_peak_v
.endc
.end}]
        }
    }
    error "no bench named '$name'"
}

# VCE of every npn13G2 and the largest of them, at an operating point or as
# the peak over a transient
proc emit::vce_lines {mode} {
    set lines {}
    foreach {device collector emitter} {q1 x1 e1 q2 c2 x1 q3 x3 0 q4 d4 d5 q5 d5 0 q6 c3 x3} {
        set vce "v(xdut.$collector)"
        if {$emitter ne "0"} {
            append vce " - v(xdut.$emitter)"
        }
        if {$mode eq "peak"} {
            set vce "vecmax($vce)"
        }
        lappend lines "let vce_$device = $vce"
    }
    set name [expr {$mode eq "peak" ? "vce_peak_v" : "vce_max_v"}]
    lappend lines "let $name = vce_q1"
    foreach device {q2 q3 q4 q5 q6} {
        lappend lines "if vce_$device > $name" "  let $name = vce_$device" "end"
    }
    return [join $lines \n]
}

# VCC straight from the source, or through a bond wire
proc emit::supply_feed {inductance} {
    if {$inductance == 0} {
        return "vcc vcc 0 {vdd}"
    }
    return "* Bond wire of [units::format $inductance H] from the board supply\nvcc vsupply 0 {vdd}\nlwire vsupply vcc $inductance"
}

# Figures of an sp run on 0.5 to 30 GHz in 0.1 GHz steps: f0 and 9 to 10 GHz by index
proc emit::sp_measures {f0} {
    set index [expr {round(($f0 - 0.5e9) / 0.1e9)}]
    if {abs($index * 0.1e9 + 0.5e9 - $f0) > 1e3} {
        error "f0 [units::format $f0 Hz] is not on the 0.1 GHz grid of the sp bench"
    }
    set low [expr {round((9.0e9 - 0.5e9) / 0.1e9)}]
    set high [expr {round((10.0e9 - 0.5e9) / 0.1e9)}]
    return [string map [list @I $index @LOW $low @HIGH $high] {let s11db = db(s_1_1)
let s21db = db(s_2_1)
let s22db = db(s_2_2)
let s12db = db(s_1_2)
let s21_db = s21db[@I]
let s22_db = s22db[@I]
let s12_db = s12db[@I]
let band = s11db[@LOW,@HIGH]
let s11_max_db = vecmax(band)
* Edwards-Sinsky mu over the whole sweep
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * conj(s_1_1)) + mag(s_1_2 * s_2_1))
let mu_min = vecmin(mu)
print s21_db s11_max_db s22_db s12_db mu_min}]
}
