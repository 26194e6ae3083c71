# Schematic, symbol and benches of the block

namespace eval emit {
    # Compression bench: levels in dBm of available power, settling in Rbias x C2
    variable p1db {points 32 periods 16 settle_taus 4 small_dbm -40 drive_dbm -20 step_db 5 top_dbm 0 bisections 4}
}

proc emit::help {} {
    return [join {
        "usage: lambdamatch emit -dir DIR ?-from FILE?"
        ""
        "  -dir DIR     design folder, required; the cell takes its name (designs/lna7g0 makes lna7g0)"
        "  -from FILE   sizing to emit (build/sizing.tcl in the tool's folder, where size writes)"
    } \n]
}

proc emit::main {argv} {
    if {"-help" in $argv} {
        cli::help [help]
    }
    set options [cli::options emit $argv [list dir "" from [size::default_output]]]
    set dir [dict get $options dir]
    if {$dir eq ""} {
        error "emit: -dir is required"
    }
    if {[file exists $dir] && ![file isdirectory $dir]} {
        error "emit: -dir $dir is a file, not a design folder"
    }
    set cell [cli::cell_name $dir]
    set from [dict get $options from]
    set sizing [size::read $from]
    set written [write $dir $sizing $from $cell]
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

proc emit::write {dir sizing from {cell lna9g5}} {
    # make every view first, so that a sizing that cannot be drawn writes nothing
    set views {}
    if {[catch {
        dict set views [file join xschem $cell.sch] [xschem::schematic $sizing $cell]
        dict set views [file join xschem $cell.sym] [xschem::symbol $cell]
        foreach bench {sp noise supply stress sp_wire noise_wire settle p1db drive} {
            set text [bench $bench $sizing $cell]
            dict set views [file join benches $bench.spice] $text
            dict set views [file join xschem tb_$bench.sch] [xschem::testbench $text $cell $bench]
        }
    } problem]} {
        error "emit: $from: $problem"
    }

    if {[catch {
        dict for {path text} [cace $sizing $cell] {
            dict set views $path $text
        }
    } problem]} {
        error "emit: $from: $problem"
    }

    set written {}
    if {[file normalize $from] ne [file normalize [file join $dir sizing.tcl]]} {
        lappend written [save [file join $dir sizing.tcl] [ngspice::read_file $from]]
    }
    dict for {path text} $views {
        lappend written [save [file join $dir $path] $text]
    }
    return $written
}

# Plain ngspice decks in the form signoff reads
proc emit::bench {name sizing {cell lna9g5}} {
    return [string map [list @CELL $cell] [bench_text $name $sizing]]
}

# Bench text with @CELL for the block's name
proc emit::bench_text {name sizing} {
    set f0 [dict get $sizing f0]
    set rs [dict get $sizing rs]
    set wire 0.5e-9
    switch -- $name {
        sp - sp_wire {
            set feed [supply_feed [expr {$name eq "sp_wire" ? $wire : 0}]]
            return [string map [list @FEED $feed @RS $rs @MEASURES [sp_measures $f0 [band $sizing]]] {* @CELL S parameters from 0.5 to 30 GHz
xdut rfin rfout vcc 0 @CELL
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
            return [string map [list @FEED $feed @RS $rs @F0 $f0] {* @CELL noise figure at f0
xdut rfin rfout vcc 0 @CELL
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
            return [string map [list @RS $rs] {* @CELL supply current
xdut rfin rfout vcc 0 @CELL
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
            return [string map [list @RS $rs @VCE [vce_lines point]] {* @CELL collector-emitter voltage of every npn13G2
xdut rfin rfout vcc 0 @CELL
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
            return [string map [list @RS $rs @STOP [netlist::number $stop] @FIRST $first @LAST $steps @VCE [vce_lines peak]] {* @CELL bias settling after the supply steps on
xdut rfin rfout vcc 0 @CELL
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
        p1db {
            return [p1db $sizing]
        }
        drive {
            return [drive $sizing]
        }
    }
    error "no bench named '$name'"
}

# Points a period and the first and last sample that a drive level is read on,
# after a fixed count of Rbias x C2 of settling
proc emit::window {sizing} {
    variable p1db
    set tau [expr {[dict get $sizing rb1 r] * [dict get $sizing c2 c]}]
    set points [dict get $p1db points]
    set first [expr {$points * int(ceil([dict get $p1db settle_taus] * $tau * [dict get $sizing f0]))}]
    set last [expr {$first + $points * [dict get $p1db periods] - 1}]
    return [list $points $first $last]
}

# Vectors that the drive and compression benches keep: the output and every
# node that a peak VCE is read on
proc emit::saves {} {
    set nets [lsort -unique [concat rfout [lmap net [vce_nets] {string cat xdut. $net}]]]
    return [join [lmap net $nets {string cat v( $net )}]]
}

# Drive bench: the compression bench's drive level alone, settled as it settles
# a level, for the peak VCE of every npn13G2 under that drive
proc emit::drive {sizing} {
    variable p1db
    set f0 [dict get $sizing f0]
    set rs [dict get $sizing rs]
    lassign [window $sizing] points first last
    set level [dict get $p1db drive_dbm]
    set emf [expr {sqrt(8 * $rs * 1e-3 * 10 ** ($level / 10.0))}]
    return [string map [list @RS $rs @F0 [netlist::number $f0] @POINTS $points @LAST $last \
        @LEVEL $level @EMF [netlist::number $emf] \
        @SAVE [saves] @VCE [vce_lines peak]] {* @CELL peak VCE under a drive of @LEVEL dBm at f0
xdut rfin rfout vcc 0 @CELL
vcc vcc 0 {vdd}
* Available power @LEVEL dBm from the source: EMF amplitude sqrt(8 Rs P)
vs src 0 dc 0 sin(0 @EMF @F0)
rsrc src rfin @RS
rload rfout 0 @RS
.control
set num_threads=1
save @SAVE
let tstep = 1 / (@POINTS * @F0)
let tstop = (@LAST + 1) * tstep
tran $&tstep $&tstop 0 $&tstep
@VCE
print vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_q6 vce_peak_v
.endc
.end}]
}

# Compression bench: each level restarts from the operating point and settles
# for a fixed count of Rbias x C2 before 16 periods are read by Fourier
proc emit::p1db {sizing} {
    variable p1db
    set f0 [dict get $sizing f0]
    set rs [dict get $sizing rs]
    lassign [window $sizing] points first last
    return [string map [list @RS $rs @F0 [netlist::number $f0] @POINTS $points @FIRST $first @LAST $last \
        @SMALL [dict get $p1db small_dbm] @DRIVE [dict get $p1db drive_dbm] @STEP [dict get $p1db step_db] \
        @TOP [dict get $p1db top_dbm] @BISECT [dict get $p1db bisections] \
        @SAVE [saves] @VCE [vce_lines peak vce_level_v]] {* @CELL input 1 dB compression and peak VCE under drive at f0
xdut rfin rfout vcc 0 @CELL
vcc vcc 0 {vdd}
* Available power P from the source: EMF amplitude sqrt(8 Rs P)
vs src 0 dc 0 sin(0 1e-4 @F0)
rsrc src rfin @RS
rload rfout 0 @RS
.control
set num_threads=1
save @SAVE
setplot const
let rs = @RS
let f0 = @F0
let tstep = 1 / (@POINTS * f0)
let first = @FIRST
let last = @LAST
let tstop = (last + 1) * tstep
* stage 0 small signal, 1 drive level, 2 stepping up, 3 bisecting, 4 done
let stage = 0
let level = @SMALL
let bisections = 0
let lo = @SMALL
let hi = 99
let gain_lo_db = 0
let gain_hi_db = 0
let gain_ss_db = 0
let vout_ss_v = 0
let vout_lo_v = 0
let vout_hi_v = 0
let vce_peak_v = 0
let p1db_levels = 0
while stage < 4
  let emf = sqrt(8 * rs * 1e-3 * 10^(level / 10))
  alter @vs[sin] = [ 0 $&emf $&f0 ]
  destroy all
  tran $&tstep $&tstop 0 $&tstep
  * linearize writes a second plot, tran2, which the const plot reads below.
  * A let in tran2 of a name that const holds would overwrite const's vector.
  linearize
  let wt = 2 * pi * f0 * time[$&first,$&last]
  let vo = v(rfout)[$&first,$&last]
  let cosine = 2 * mean(vo * cos(wt))
  let sine = 2 * mean(vo * sin(wt))
  let amplitude = sqrt(cosine^2 + sine^2)
  let gain = 10 * log10(amplitude^2 / (2 * rs) / (1e-3 * 10^(level / 10)))
@VCE
  setplot const
  let p1db_levels = p1db_levels + 1
  let g = tran2.gain
  let vout = tran2.amplitude
  echo p1db: level $&level dBm output $&vout V gain $&g dB
  if stage = 0
    let gain_ss_db = g
    let vout_ss_v = vout
    let gain_lo_db = g
    let vout_lo_v = vout
    let level = @DRIVE
    let stage = 1
  else
    if stage = 1
      let vce_peak_v = tran2.vce_level_v
    end
    if g > gain_ss_db - 1
      let lo = level
      let gain_lo_db = g
      let vout_lo_v = vout
    else
      let hi = level
      let gain_hi_db = g
      let vout_hi_v = vout
    end
    if stage < 3
      if hi > 90
        if level < @TOP
          let level = level + @STEP
          let stage = 2
        else
          let stage = 4
        end
      else
        let stage = 3
      end
    end
    if stage = 3
      if bisections < @BISECT
        let level = (lo + hi) / 2
        let bisections = bisections + 1
      else
        let stage = 4
      end
    end
  end
end
* Interpolate in dB between the last level under compression and the first past it
if hi > 90
  echo p1db: no compression up to @TOP dBm, ip1db_dbm is printed as @TOP
  let ip1db_dbm = @TOP
else
  let ip1db_dbm = lo + (hi - lo) * (gain_lo_db - (gain_ss_db - 1)) / (gain_lo_db - gain_hi_db)
end
let p1db_lo_dbm = lo
let p1db_hi_dbm = hi
print gain_ss_db ip1db_dbm vce_peak_v p1db_lo_dbm p1db_hi_dbm vout_ss_v vout_lo_v vout_hi_v p1db_levels
.endc
.end}]
}

# Collector and emitter net of every npn13G2, 0 for ground
proc emit::vce_terminals {} {
    return {q1 x1 e1 q2 c2 x1 q3 x3 0 q4 d4 d5 q5 d5 0 q6 c3 x3}
}

proc emit::vce_nets {} {
    set nets {}
    foreach {device collector emitter} [vce_terminals] {
        lappend nets $collector
        if {$emitter ne "0"} {
            lappend nets $emitter
        }
    }
    return [lsort -unique $nets]
}

# VCE of every npn13G2 and the largest of them, at an operating point or as
# the peak over a transient
proc emit::vce_lines {mode {name ""}} {
    set lines {}
    foreach {device collector emitter} [vce_terminals] {
        set vce "v(xdut.$collector)"
        if {$emitter ne "0"} {
            append vce " - v(xdut.$emitter)"
        }
        if {$mode eq "peak"} {
            set vce "vecmax($vce)"
        }
        lappend lines "let vce_$device = $vce"
    }
    if {$name eq ""} {
        set name [expr {$mode eq "peak" ? "vce_peak_v" : "vce_max_v"}]
    }
    lappend lines "let $name = vce_q1"
    foreach device {q2 q3 q4 q5 q6} {
        lappend lines "if vce_$device > $name" "  let $name = vce_$device" "end"
    }
    return [join $lines \n]
}

# S11 band of a sizing; a sizing written before -band takes the default
proc emit::band {sizing} {
    if {[dict exists $sizing band]} {
        return [dict get $sizing band]
    }
    return [size::default_band [dict get $sizing f0]]
}

# VCC straight from the source, or through a bond wire
proc emit::supply_feed {inductance} {
    if {$inductance == 0} {
        return "vcc vcc 0 {vdd}"
    }
    return "* Bond wire of [units::format $inductance H] from the board supply\nvcc vsupply 0 {vdd}\nlwire vsupply vcc $inductance"
}

# Figures of an sp run on 0.5 to 30 GHz in 0.1 GHz steps: f0 and the S11 band by
# index, and the whole sweep written to sweep.txt in the run's folder
proc emit::sp_measures {f0 band} {
    set index [expr {round(($f0 - 0.5e9) / 0.1e9)}]
    if {abs($index * 0.1e9 + 0.5e9 - $f0) > 1e3} {
        error "f0 [units::format $f0 Hz] is not on the 0.1 GHz grid of the sp bench"
    }
    lassign $band from to
    set low [expr {round(($from - 0.5e9) / 0.1e9)}]
    set high [expr {round(($to - 0.5e9) / 0.1e9)}]
    if {$low < 0 || $high > 295 || $low >= $high} {
        error "the S11 band [units::format $from Hz] to [units::format $to Hz] does not fit the sp bench's 0.5 to 30 GHz grid"
    }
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
print s21_db s11_max_db s22_db s12_db mu_min
* The whole sweep in dB, for the tests that read where S22 is least
set wr_singlescale
set wr_vecnames
wrdata sweep.txt s11db s21db s22db s12db}]
}

# The CACE datasheet and its xschem templates, one parameter for each bench
# that carries a row of the specification, with the rows' limits (mismatch
# rows left out: CACE runs the typical condition set here). Each template is
# the bench's testbench with the corner, the spiral model and the block's
# netlist as CACE conditions and includes, and the bench's figures written to
# CACE's data file. Returns a dict from path (under the design folder) to text.
proc emit::cace {sizing {cell lna9g5}} {
    set figures {
        sp {s21_db s11_max_db s22_db s12_db mu_min}
        noise {nf_db}
        supply {icc_ma}
        stress {vce_max_v}
        p1db {gain_ss_db ip1db_dbm}
    }
    set limits [spec::limits [size::default_spec]]
    set views [dict create]
    set lines [list "# written by lambdamatch emit: the CACE datasheet of $cell, limits from the specification's rows" \
        "name: $cell" "description: cascode LNA at [format %g [expr {[dict get $sizing f0] / 1e9}]] GHz on IHP SG13G2" \
        "PDK: ihp-sg13g2" "cace_format: 5.2" "authorship:" "  designer: lambdamatch emit" "  license: Apache 2.0" \
        "paths:" "  root: .." "  schematic: xschem" "  templates: cace/templates" \
        "  netlist: ../../build/cace/netlist" "  runs: ../../build/cace/runs" "  documentation: ../../build/cace/doc" \
        "pins:"]
    foreach {pin direction type} {RFIN input signal RFOUT output signal VCC inout power VSS inout ground} {
        lappend lines "  $pin:" "    description: $pin of the block" "    direction: $direction" "    type: $type"
    }
    lappend lines "default_conditions:"
    foreach {name value} {corner_hbt hbt_typ corner_res res_typ corner_cap cap_typ corner_mos mos_tt temperature 27 vdd 2.5} {
        lappend lines "  $name:" "    typical: $value"
    }
    lappend lines "parameters:"
    dict for {bench names} $figures {
        set rows {}
        set vdd ""
        foreach row $limits {
            if {[dict exists $row samples] || ![dict exists $row figure]} {
                continue
            }
            lassign [split [dict get $row figure] .] on figure
            if {$on ne $bench} {
                continue
            }
            if {$figure ni $names} {
                error "cace: the row [dict get $row name] reads $figure, which the $bench bench does not write"
            }
            lappend rows $figure $row
            if {[dict exists $row at vdd]} {
                set vdd [dict get $row at vdd]
            }
        }
        lappend lines "  $bench:" "    display: $bench bench" "    spec:"
        foreach figure $names {
            lappend lines "      $figure:"
            if {[dict exists $rows $figure]} {
                set row [dict get $rows $figure]
                lappend lines "        description: [dict get $row about]" "        unit: '[dict get $row unit]'"
                foreach {key word} {min minimum max maximum} {
                    if {[dict exists $row $key]} {
                        lappend lines "        $word:" "          value: [dict get $row $key]"
                        if {[dict exists $row stretch] && [dict get $row stretch]} {
                            lappend lines "          fail: false"
                        }
                    }
                }
            } else {
                lappend lines "        typical:" "          value: any"
            }
        }
        lappend lines "    tool:" "      ngspice:" "        template: tb_$bench.sch" "        format: ascii" \
            "        suffix: .data" "        variables: \[[join $names {, }]\]"
        if {$vdd ne ""} {
            lappend lines "    conditions:" "      vdd:" "        typical: $vdd"
        }
        dict set views [file join cace templates tb_$bench.sch] [xschem::testbench [cace_deck [bench $bench $sizing $cell] $names] $cell $bench]
    }
    dict set views [file join cace $cell.yaml] [join $lines \n]
    return $views
}

# A plain bench deck as a CACE template deck
proc emit::cace_deck {deck names} {
    set lines [split [string map {{{vdd}} CACE{vdd}} $deck] \n]
    set models CACE{PDK_ROOT}/CACE{PDK}/libs.tech/ngspice/models
    set head [list ".lib $models/cornerHBT.lib CACE{corner_hbt}" ".lib $models/cornerRES.lib CACE{corner_res}" \
        ".lib $models/cornerCAP.lib CACE{corner_cap}" ".lib $models/cornerMOShv.lib CACE{corner_mos}" \
        ".temp CACE{temperature}" ".include CACE{root}/../../models/inductor.spice" ".include CACE{DUT_path}"]
    set end [lsearch -exact $lines .endc]
    if {$end < 0} {
        error "cace: the bench has no .endc"
    }
    # CACE reads a result in the base unit and shows it in the row's unit, so
    # a figure in mA goes to the data file in A; the line carries no quotes,
    # which the template's substitution does not keep
    set written {}
    set added {}
    foreach name $names {
        if {[string match *_ma $name]} {
            lappend added "let ${name}_in_a = $name / 1000"
            lappend written "\$&${name}_in_a"
        } else {
            lappend written "\$&$name"
        }
    }
    set lines [linsert $lines $end {*}$added "echo [join $written] > CACE{simpath}/CACE{filename}_CACE{N}.data"]
    return [join [linsert $lines 1 {*}$head] \n]
}
