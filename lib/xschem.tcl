# xschem schematic and symbol of the block

namespace eval xschem {
    variable sheet {}
    # Pin places of the kit's symbols, unrotated
    variable pins {
        npn13G2      {C {20 -30} B {-20 0} E {20 30} S {20 0}}
        rppd         {P {0 -30} M {0 30}}
        cap_cmim     {c0 {0 -30} c1 {0 30}}
        inductor     {p {0 -30} m {0 30} XXX {30 30}}
        sg13_hv_nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        sg13_hv_pmos {D {20 30} G {-20 0} S {20 -30} B {20 0}}
    }
    variable header "v {xschem version=3.4.7 file_version=1.2}"
}

proc xschem::number {value} {
    return [format %.6g $value]
}

# Instance attributes in the kit symbols' own names
proc xschem::attributes {name kind params} {
    set n xschem::number
    switch -- $kind {
        npn13G2 {
            return "name=$name model=npn13G2 spiceprefix=X Nx=[dict get $params nx]"
        }
        rppd {
            return "name=$name w=[$n [dict get $params w]] l=[$n [dict get $params l]] model=rppd body=VSS spiceprefix=X b=[dict get $params b] m=1"
        }
        cap_cmim {
            return "name=$name model=cap_cmim w=[$n [dict get $params w]] l=[$n [dict get $params l]] m=1 spiceprefix=X"
        }
        inductor {
            return "name=$name m=1 value=[$n [dict get $params l]] footprint=1206 device=inductor spiceprefix=X w=[$n [dict get $params w]] s=[$n [dict get $params s]] d=[$n [dict get $params d]] nr_r=[dict get $params nr_r]"
        }
        sg13_hv_nmos - sg13_hv_pmos {
            return "name=$name l=[$n [dict get $params l]] w=[$n [dict get $params w]] ng=[dict get $params ng] m=1 model=$kind spiceprefix=X"
        }
    }
    error "no xschem symbol for device kind '$kind'"
}

# Short value shown beside a device
proc xschem::value {kind params} {
    set shown {npn13G2 nx rppd r cap_cmim c inductor l}
    if {[dict exists $shown $kind] && ![dict exists $params [dict get $shown $kind]]} {
        return ""
    }
    switch -- $kind {
        npn13G2 {
            return "Nx=[dict get $params nx]"
        }
        rppd {
            return [units::format [dict get $params r] \u03a9 3]
        }
        cap_cmim {
            return [units::format [dict get $params c] F 3]
        }
        inductor {
            return [units::format [dict get $params l] H 3]
        }
        sg13_hv_nmos - sg13_hv_pmos {
            set w [format %.3g [expr {[dict get $params w] * 1e6}]]
            set l [format %.3g [expr {[dict get $params l] * 1e6}]]
            return "$w/$l ng=[dict get $params ng]"
        }
    }
    return ""
}

# Offset of a pin after the instance's flip and rotation (xschem flips first)
proc xschem::turn {dx dy rot flip} {
    if {$flip} {
        set dx [expr {-$dx}]
    }
    switch -- $rot {
        0 {return [list $dx $dy]}
        1 {return [list [expr {-$dy}] $dx]}
        2 {return [list [expr {-$dx}] [expr {-$dy}]]}
        3 {return [list $dy [expr {-$dx}]]}
    }
    error "rotation $rot is not 0 to 3"
}

# Drawing state of the sheet being written
proc xschem::clear {devices} {
    variable sheet
    set sheet [dict create devices {} placed {} items {} points {} serial 0]
    foreach device $devices {
        lassign $device name kind nets params
        dict set sheet devices $name [list $kind $nets $params]
    }
}

proc xschem::add {line} {
    variable sheet
    dict lappend sheet items $line
}

proc xschem::serial {} {
    variable sheet
    dict incr sheet serial
    return [dict get $sheet serial]
}

proc xschem::touch {point} {
    variable sheet
    dict set sheet points [join $point ,] 1
}

# Place a device of the sizing
proc xschem::put {name x y {rot 0} {flip 0}} {
    variable sheet
    if {![dict exists $sheet devices $name]} {
        error "no device $name to place"
    }
    dict set sheet placed $name [list $x $y $rot $flip]
}

# Absolute place of NAME.PIN, or an {x y} point as it is
proc xschem::at {point} {
    variable sheet
    variable pins
    if {[llength $point] == 2} {
        return $point
    }
    lassign [split $point .] name pin
    lassign [dict get $sheet devices $name] kind
    lassign [dict get $sheet placed $name] x y rot flip
    lassign [turn {*}[dict get $pins $kind $pin] $rot $flip] dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc xschem::x {point} {
    return [lindex [at $point] 0]
}

proc xschem::y {point} {
    return [lindex [at $point] 1]
}

# Wire through the points in turn, one segment per pair
proc xschem::wire {net args} {
    set points [lmap point $args {at $point}]
    foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
        add "N [join $from] [join $to] {lab=$net}"
        touch $from
        touch $to
    }
}

# Ground and supply marks, net labels and names on wires
proc xschem::ground {point} {
    set point [at $point]
    add "C {gnd.sym} [join $point] 0 0 {name=l[serial] lab=VSS global=false}"
    touch $point
}

proc xschem::supply {point} {
    set point [at $point]
    add "C {vdd.sym} [join $point] 0 0 {name=l[serial] lab=VCC global=false}"
    touch $point
}

proc xschem::label {point net {flip 0}} {
    set point [at $point]
    add "C {lab_pin.sym} [join $point] 0 $flip {name=l[serial] sig_type=std_logic lab=$net}"
    touch $point
}

proc xschem::name {point net} {
    add "C {lab_wire.sym} [join [at $point]] 0 0 {name=l[serial] sig_type=std_logic lab=$net}"
}

proc xschem::port {net symbol point {flip 0}} {
    set point [at $point]
    add "C {$symbol} [join $point] 0 $flip {name=p_$net lab=$net}"
    touch $point
}

# Name and value of a device beside it, right-aligned with flip set
proc xschem::note {name dx dy {flip 0}} {
    variable sheet
    lassign [dict get $sheet devices $name] kind nets params
    lassign [dict get $sheet placed $name] x y
    set x [expr {$x + $dx}]
    set y [expr {$y + $dy}]
    add "T {$name} $x $y 0 $flip 0.2 0.2 {}"
    set value [value $kind $params]
    if {$value ne ""} {
        add "T {$value} $x [expr {$y + 12.5}] 0 $flip 0.2 0.2 {layer=13}"
    }
}

proc xschem::heading {text x y} {
    add "T {$text} $x $y 0 0 0.4 0.4 {}"
}

# Input match, Q1 bank, cascode, load, output and supply decoupling
proc xschem::rf_path {q1 decoupling} {
    set last [expr {100 * ([llength $q1] - 1)}]
    heading "RF path" -340 -540

    # Input match
    put C2 -240 0 3
    put RB1 -180 -30
    put LG -100 0 3 1
    port RFIN ipin.sym {-340 0}
    wire RFIN {-340 0} C2.c0
    wire g1 C2.c1 RB1.M LG.p
    name {-135 0} g1
    wire vb RB1.P {-180 -80} {-220 -80}
    label {-220 -80} vb
    ground LG.XXX
    note C2 -15 -40
    note RB1 12 -10
    note LG -25 22

    # Q1 bank in parallel
    set bases {}
    set collectors {}
    set emitters {}
    set index 0
    foreach name $q1 {
        set x [expr {100 * $index}]
        put $name $x 0
        lappend collectors [list [expr {$x + 20}] -60]
        lappend emitters [list [expr {$x + 20}] 60]
        lappend bases [list [expr {$x - 20}] 120]
        wire x1 $name.C [lindex $collectors end]
        wire e1 $name.E [lindex $emitters end]
        wire b1 $name.B [lindex $bases end]
        wire VSS $name.S [list [expr {$x + 40}] 0]
        ground [list [expr {$x + 40}] 0]
        note $name 25 -35
        incr index
    }
    wire b1 LG.m [lindex $q1 0].B
    name {-25 0} b1

    # Emitter degeneration and base-emitter capacitor
    put CEX [expr {$last + 60}] 90 2
    put LE [expr {$last + 140}] 110
    wire b1 {*}$bases CEX.c0
    wire e1 {*}$emitters CEX.c1 [list [expr {$last + 140}] 60] LE.p
    name [list [expr {$last + 100}] 60] e1
    wire VSS LE.m LE.XXX
    ground LE.m
    note CEX 10 -5
    note LE 12 -15

    # Cascode with its base bypass and the bleed on x1
    put Q2 $last -170
    put CBYP [expr {$last - 80}] -140
    put RBLEED [expr {$last + 100}] -30
    wire x1 {*}$collectors RBLEED.P
    wire x1 Q2.E [lindex $collectors end]
    name [list [expr {$last + 60}] -60] x1
    ground RBLEED.M
    wire VSS Q2.S [list [expr {$last + 40}] -170]
    ground [list [expr {$last + 40}] -170]
    wire b2 Q2.B CBYP.c0 [list [expr {$last - 140}] -170]
    label [list [expr {$last - 140}] -170] b2
    ground CBYP.c1
    note Q2 25 -35
    note CBYP 10 -5
    note RBLEED 12 -10

    # Tuned load and output coupling
    put L1 [expr {$last + 20}] -310 0 1
    put R2 [expr {$last + 100}] -310
    put C1 [expr {$last + 190}] -280 3
    put ROUT [expr {$last + 280}] -250
    put RFEED [expr {$last + 60}] -390
    wire c2 Q2.C L1.m R2.M C1.c0
    name [list [expr {$last + 150}] -280] c2
    wire VSS L1.XXX [list [expr {$last - 40}] -280]
    ground [list [expr {$last - 40}] -280]
    set output [list [expr {$last + 360}] -280]
    wire RFOUT C1.c1 ROUT.P $output
    port RFOUT opin.sym $output
    ground ROUT.M
    note L1 12 -15
    note R2 12 -10
    note C1 -15 -40
    note ROUT 12 -10
    note RFEED 12 -10

    # Supply feed and decoupling of vf
    set left [expr {$last - 100 - 90 * [llength $decoupling]}]
    put CDAMP $left -310
    put RDAMP [expr {$left - 60}] -250
    set plates {}
    set index 0
    foreach name $decoupling {
        put $name [expr {$last - 100 - 90 * $index}] -310
        lappend plates $name.c0
        ground $name.c1
        note $name 10 -5
        incr index
    }
    wire vf CDAMP.c0 {*}[lreverse $plates] L1.p [list [expr {$last + 60}] -340] R2.P
    wire vf RFEED.M [list [expr {$last + 60}] -340]
    name [list [expr {$last + 95}] -340] vf
    wire dmp CDAMP.c1 RDAMP.P
    name [list [expr {$left - 30}] -280] dmp
    ground RDAMP.M
    note CDAMP 10 -5
    note RDAMP 12 -10
    wire VCC {-340 -460} [list [expr {$last + 60}] -460] RFEED.P
    port VCC iopin.sym {-340 -460} 1
}

# Bias network: b2 reference, current mirror and the vb loop
proc xschem::bias {} {
    set top 300
    set bottom 720
    heading "Bias" -460 200

    # b2 from the diode stack
    put R1 -360 360
    put R3 -360 460
    put Q4 -380 550
    put Q5 -380 640
    wire b2 R1.M {-360 410} R3.P
    wire b2 {-360 410} {-330 410}
    label {-330 410} b2 1
    wire d4 R3.M {-360 500} Q4.C
    wire d4 {-360 500} {-400 500} Q4.B
    name {-380 500} d4
    wire d5 Q4.E {-360 595} Q5.C
    wire d5 {-360 595} {-400 595} Q5.B
    name {-380 595} d5
    wire VSS Q4.S {-320 550} {-320 640} {-320 720}
    wire VSS Q5.S {-320 640}
    note R1 12 -10
    note R3 12 -10
    note Q4 25 -28
    note Q5 25 -28

    # Current mirror from RREF
    put MP1 -140 360 0 1
    put RREF -160 480
    put MP2 0 360
    wire VCC MP1.B {-190 360} [list -190 $top]
    wire pg MP1.G {-80 360} MP2.G
    wire pg {-80 360} {-80 410} {-160 410}
    wire pg MP1.D {-160 410} RREF.P
    name {-50 360} pg
    wire VCC MP2.B {50 360} [list 50 $top]
    note MP1 -60 -25 1
    note RREF 12 -10
    note MP2 60 -40

    # Replica of the RF stack: Q6 over Q3
    put Q6 0 480
    put Q3 40 600 0 1
    wire c3 MP2.D {20 420} Q6.C
    wire b2 Q6.B {-50 480}
    label {-50 480} b2
    wire VSS Q6.S {50 480}
    ground {50 480}
    wire x3 Q6.E Q3.C
    name {20 540} x3
    wire VSS Q3.S {-10 600} [list -10 $bottom]
    note Q6 25 -28
    note Q3 -25 -28 1

    # vb follower and the loop back to b3
    put CCOMP 140 450
    put MF 240 420
    put RB3 110 560
    put CB3 180 560
    put RF 260 580
    wire c3 {20 420} CCOMP.c0 MF.G
    name {80 420} c3
    ground CCOMP.c1
    wire VSS MF.B {290 420}
    ground {290 420}
    wire b3 Q3.B {110 600} {180 600}
    wire b3 RB3.M {110 600}
    wire b3 CB3.c1 {180 600}
    name {145 600} b3
    wire vb RB3.P CB3.c0 {260 530}
    wire vb MF.S {260 530} RF.P
    wire vb {260 530} {320 530}
    label {320 530} vb 1
    note CCOMP 10 -5
    note MF 30 -45
    note RB3 12 -10
    note CB3 10 -5
    note RF 12 -10

    # Rails
    wire VCC R1.P [list -360 $top]
    wire VCC MP1.S [list -160 $top]
    wire VCC MP2.S [list 20 $top]
    wire VCC MF.D [list 260 $top]
    wire VCC [list -400 $top] [list -360 $top] [list -190 $top] [list -160 $top] [list 20 $top] [list 50 $top] [list 260 $top]
    supply [list -400 $top]
    wire VSS Q5.E [list -360 $bottom]
    wire VSS RREF.M [list -160 $bottom]
    wire VSS Q3.E [list 20 $bottom]
    wire VSS RF.M [list 260 $bottom]
    wire VSS [list -460 $bottom] [list -360 $bottom] [list -320 $bottom] [list -160 $bottom] [list -10 $bottom] [list 20 $bottom] [list 260 $bottom]
    port VSS iopin.sym [list -460 $bottom] 1
}

# Block schematic: RF path on top, bias below, VCC and VSS rails
proc xschem::schematic {sizing {cell lna9g5}} {
    variable sheet
    variable header
    variable pins
    set devices [topology::devices $sizing]
    clear $devices
    set q1 {}
    set decoupling {}
    foreach device $devices {
        set name [lindex $device 0]
        if {[regexp {^Q1[A-Z]?$} $name]} {
            lappend q1 $name
        } elseif {[regexp {^CDEC[A-Z]?$} $name]} {
            lappend decoupling $name
        }
    }
    rf_path $q1 $decoupling
    bias
    # Title block drawn as lines and text: the kit's title.sym prints the file's
    # path and its time of change, so the picture would differ from one machine to another
    add "L 4 -300 860 900 860 {}"
    add "T {$cell cascode LNA, IHP SG13G2} -290 825 0 0 0.5 0.5 {}"

    # Every device placed, every pin on a wire or mark
    set lines [list $header "G {}" "K {}" "V {}" "S {}" "E {}"]
    foreach device $devices {
        lassign $device name kind nets params
        if {![dict exists $sheet placed $name]} {
            error "schematic has no place for $name"
        }
        foreach {pin place} [dict get $pins $kind] {
            if {![dict exists $sheet points [join [at $name.$pin] ,]]} {
                error "pin $name.$pin is not wired"
            }
        }
        lassign [dict get $sheet placed $name] x y rot flip
        lappend lines "C {sg13g2_pr/$kind.sym} $x $y $rot $flip {[attributes $name $kind $params] hide_texts=true}"
    }
    return [join [concat $lines [dict get $sheet items]] \n]
}

# Block symbol: RFIN left, RFOUT right, VCC top, VSS bottom
proc xschem::symbol {{cell lna9g5}} {
    variable header
    set lines [list $header "G {}" "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" "V {}" "S {}" "E {}"]
    lappend lines "B 4 -60 -40 60 40 {}"
    lappend lines "T {$cell} -30 -10 0 0 0.3 0.3 {}"
    foreach {port place stub label} {
        RFIN  {-80 0 in}    {-80 0 -60 0}   {-55 -5}
        RFOUT {80 0 out}    {60 0 80 0}     {20 -5}
        VCC   {0 -60 inout} {0 -60 0 -40}   {5 -38}
        VSS   {0 60 inout}  {0 40 0 60}     {5 25}
    } {
        lassign $place x y direction
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$direction}"
        lappend lines "L 7 $stub {}"
        lappend lines "T {$port} $label 0 0 0.15 0.15 {}"
    }
    return [join $lines \n]
}

# Netlist a schematic with the kit's xschemrc into one SPICE file
proc xschem::netlist {schematic output {subckt 1}} {
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH"
    }
    set rc [file join [ngspice::kit] libs.tech xschem xschemrc]
    if {[info exists ::env(HOME)]} {
        file mkdir [file join $::env(HOME) .xschem]
    }
    set folder [file dirname [file normalize $output]]
    file mkdir $folder
    set ::env(PDK) ihp-sg13g2
    # The kit's xschemrc adds this folder to the symbol path, so that a
    # testbench finds the block's symbol beside it
    set ::env(XSCHEM_USER_LIBRARY_PATH) [file dirname [file normalize $schematic]]
    set status [catch {exec xschem -q -x -n -s --rcfile $rc --tcl "set undo_type memory; set top_is_subckt $subckt" \
        -o $folder --netlist_filename [file tail $output] [file normalize $schematic] >& $output.log} message]
    if {$status || ![file exists $output] || [file size $output] == 0} {
        error "xschem did not netlist $schematic (see $output.log)"
    }
    return $output
}

# Escape a text for an xschem attribute value in double quotes
proc xschem::quoted {text} {
    return [string map [list "\\" "\\\\" "\"" "\\\"" "\{" "\\\{" "\}" "\\\}"] $text]
}

# Testbench schematic of a plain bench deck: the block's symbol as xdut, each
# two-terminal element of the deck as a devices/ symbol with net labels on its
# pins, the deck's comments as texts, its dot lines (models, options) in one
# code block and its control section in another,
# so that the netlist that xschem writes runs as the plain deck does
proc xschem::testbench {deck {cell lna9g5} {bench ""}} {
    variable header
    set lines [split [string trimright $deck \n] \n]
    set title [string trimleft [lindex $lines 0] "* "]
    set start [lsearch -exact $lines .control]
    set stop [lsearch -exact $lines .end]
    if {$start < 1 || $stop < $start} {
        error "testbench: the deck has no .control section before .end"
    }
    set sheet [list $header "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend sheet "T {[quoted $title]} -200 -300 0 0 0.5 0.5 {}"
    if {$bench ne ""} {
        lappend sheet "T {written by lambdamatch emit from benches/$bench.spice, which it runs as} -200 -330 0 0 0.3 0.3 {}"
    }
    set x 300
    set y -150
    set dut 0
    set labels 0
    set dots {}
    foreach line [lrange $lines 1 [expr {$start - 1}]] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set name [lindex $words 0]
        if {[string index $name 0] eq "."} {
            lappend dots $line
            continue
        }
        if {[string index $name 0] eq "*"} {
            lappend sheet "T {[quoted [string trimleft $line {* }]]} -200 [expr {-260 + 20 * [llength $sheet]}] 0 0 0.3 0.3 {}"
            continue
        }
        set kind [string tolower [string index $name 0]]
        if {$kind eq "x"} {
            if {[llength $words] != 6 || [lindex $words 5] ne $cell} {
                error "testbench: '$line' is not the block's instance"
            }
            incr dut
            lappend sheet "C {$cell.sym} 0 0 0 0 {name=$name}"
            foreach {pin dx dy} {1 -80 0 2 80 0 3 0 -60 4 0 60} {
                lappend sheet "C {devices/lab_pin.sym} $dx $dy 0 0 {name=l[incr labels] sig_type=std_logic lab=[lindex $words $pin]}"
            }
            continue
        }
        set symbols {v vsource r res c capa l ind i isource}
        if {![dict exists $symbols $kind] || [llength $words] < 4} {
            error "testbench: no symbol for '$line'"
        }
        set symbol [dict get $symbols $kind]
        set value [join [lrange $words 3 end]]
        set extra [expr {$kind in {r c l} ? " m=1" : ""}]
        lappend sheet "C {devices/$symbol.sym} $x $y 0 0 {name=$name value=\"[quoted $value]\"$extra}"
        lappend sheet "C {devices/lab_pin.sym} $x [expr {$y - 30}] 0 0 {name=l[incr labels] sig_type=std_logic lab=[lindex $words 1]}"
        lappend sheet "C {devices/lab_pin.sym} $x [expr {$y + 30}] 0 0 {name=l[incr labels] sig_type=std_logic lab=[lindex $words 2]}"
        incr x 120
    }
    if {$dut != 1} {
        error "testbench: the deck holds $dut instances of $cell, not one"
    }
    if {[llength $dots]} {
        lappend sheet "C {devices/code_shown.sym} -200 100 0 0 {name=models only_toplevel=false value=\"[quoted [join $dots \n]]\"}"
    }
    set code [join [lrange $lines $start [expr {$stop - 1}]] \n]
    lappend sheet "C {devices/code_shown.sym} -200 200 0 0 {name=control only_toplevel=false value=\"[quoted $code]\"}"
    return [join $sheet \n]
}
