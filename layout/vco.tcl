# SIZES (um), named after the schematic's devices
# RNS takes L 0.51 for 0.3. At the generator's 0.5 minimum its body between the contacts is 0.34 long, which
# Magic flags against the 0.35 width rule (poly.1a).
set RPS {w 2 l 0.8}
set MPS {w 120 l 0.35 nf 12}
set MP  {w 16 l 0.15}
set MN  {w 8 l 0.15}
set MNS {w 24 l 0.3 nf 4}
set RNS {w 2 l 0.51}
set C   {w 1.5 l 1.5 mf {1 2 4 8}}
set MS  {w {0.42 0.56 1.06 2.12} l 0.15}
set RP  {w 0.35 l 34}

# PLAN (um)
set rail 0.6          ;# VDD and VSS rails
set wire 0.3          ;# buses and tracks
set band_pitch 0.6    ;# BAND0 to BAND3
set track_pitch 0.8   ;# S0 to S3
set edge 0.3          ;# devices to the stage's edges
set gap 0.5           ;# between columns
set unit_space 0.84   ;# MiM units of one bit (capm.2a)
set plate_lap 0.14    ;# metal3 plate around a unit (capm.3)
set plate_clear 1.34  ;# a unit to another net's metal3 (capm.11)

# HELPERS
proc ongrid {v} {format %.3f [expr {round($v / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid [expr {min($x1, $x2)}]] [ongrid [expr {min($y1, $y2)}]] \
        [ongrid [expr {max($x1, $x2)}]] [ongrid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {w 0.3}} {rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]}
proc vwire {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}

# Contact cut and the metal overlap below and above it.
array set cut {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
array set lap {mcon {li 0 m1 0.06} via1 {m1 0.03 m2 0.03} via2 {m2 0.045 m3 0.025} via3 {m3 0.03 m4 0.005}}

proc via {type x y} {
    set h [expr {$::cut($type) / 2}]
    foreach {layer e} $::lap($type) {
        rect $layer [expr {$x - $h - $e}] [expr {$y - $h - $e}] [expr {$x + $h + $e}] [expr {$y + $h + $e}]
    }
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# One MiM unit centred on x, y, painted as the kit's generator draws it, with the contact 0.2 inside the cap and
# metal4 0.005 around the contact.
proc unit {x y w l} {
    foreach layer {mimcap mimcc m4} inset {0 0.2 0.195} {
        rect $layer [expr {$x - $w / 2 + $inset}] [expr {$y - $l / 2 + $inset}] [expr {$x + $w / 2 - $inset}] \
            [expr {$y + $l / 2 - $inset}]
    }
}

proc lx {b} {lindex $b 0}
proc ly {b} {lindex $b 1}
proc ux {b} {lindex $b 2}
proc uy {b} {lindex $b 3}
proc cx {b} {expr {([lindex $b 0] + [lindex $b 2]) / 2}}
proc cy {b} {expr {([lindex $b 1] + [lindex $b 3]) / 2}}

# Bounding box of one layer inside a window, placed devices included.
proc extent {layer x1 y1 x2 y2} {
    box values [ongrid $x1] [ongrid $y1] [ongrid $x2] [ongrid $y2]
    select clear
    select area $layer
    set b [select bbox]
    select clear
    if {[ux $b] - [lx $b] < 0.01} {error "no $layer in $x1 $y1 $x2 $y2"}
    return $b
}

# A kit device from its generator, its box (or one layer's) centred on x, or starting at x, with its bottom at y.
# The generators draw in internal units, so the units are switched while they run.
proc device {type params x y {align centre} {layer ""}} {
    units internal
    set cell [magic::gencell_makecell sky130::$type {*}$params]
    units microns
    load vco_stage
    box values 0 0 0 0
    set instance [getcell $cell child 0 0]
    box values {*}[select bbox]
    expand
    set b [expr {$layer eq "" ? [select bbox] : [extent $layer {*}[select bbox]]}]
    set dx [expr {$x - ($align eq "left" ? [lx $b] : [cx $b])}]
    set dy [expr {$y - [ly $b]}]
    select cell $instance
    if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
    if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
    set b [select bbox]
    select clear
    return $b
}

proc fingers {size} {
    dict set size w [expr {double([dict get $size w]) / [dict get $size nf]}]
    return $size
}

# Source and drain contact strips of a device: x centres from the left, and the y range of the cuts.
proc strips {b type nf} {
    set s [extent $type {*}$b]
    set step [expr {([ux $s] - [lx $s] - 0.17) / $nf}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {lappend xs [expr {[lx $s] + 0.085 + $i * $step}]}
    return [list $xs [ly $s] [uy $s]]
}

proc evens {xs} {lmap {even odd} $xs {set even}}
proc odds {xs} {lmap {even odd} $xs {if {$odd eq ""} continue; set odd}}

# Bottom and top contacts of a poly resistor.
proc ends {b} {
    list [extent xpolycontact [lx $b] [ly $b] [ux $b] [cy $b]] [extent xpolycontact [lx $b] [cy $b] [ux $b] [uy $b]]
}

proc pin {name layer x y {port 1}} {
    box values [ongrid $x] [ongrid $y] [ongrid $x] [ongrid $y]
    label $name c $layer
    if {$port} {port make}
}

# Magic goes on at its prompt after a script error and then exits with 0, so errors end the run here.
if {[catch {
    set out [file normalize [file join [file dirname [info script]] .. build layout]]
    file mkdir $out
    cd $out
    # Magic would load an earlier vco_stage.mag and draw over it.
    file delete vco_stage.mag
    load vco_stage
    units microns
    drc off

    # COLUMN A: RING INVERTER, BOTTOM UP ON X = 0
    # MP and MN keep one finger, because the generator staggers the gate contacts of short multi-finger devices. The
    # poly resistors sit 0.4 from a guard ring's well edge, 0.58 from its diffusion (poly.9).
    set rns [device sky130_fd_pr__res_high_po_0p35 [concat $RNS {guard 0}] 0 [expr {$rail + 0.2}]]
    set mns [device sky130_fd_pr__nfet_01v8 [concat [fingers $MNS] {topc 1 botc 0 guard 1}] 0 [expr {[uy $rns] + 0.4}]]
    set mn  [device sky130_fd_pr__nfet_01v8 [concat $MN {nf 1 topc 1 botc 0 guard 1}] 0 [uy $mns]]
    set mp  [device sky130_fd_pr__pfet_01v8 [concat $MP {nf 1 topc 0 botc 1 guard 1}] 0 [uy $mn]]
    set mps [device sky130_fd_pr__pfet_01v8_lvt [concat [fingers $MPS] {topc 0 botc 1 guard 1}] 0 [uy $mp]]
    set rps [device sky130_fd_pr__res_high_po_0p35 [concat $RPS {guard 0}] 0 [expr {[uy $mps] + 0.4}]]

    lassign [strips $mps pdiffc [dict get $MPS nf]] mps_x mps_y1 mps_y2
    lassign [strips $mp pdiffc 1] mp_x mp_y1 mp_y2
    lassign [strips $mn ndiffc 1] mn_x mn_y1 mn_y2
    lassign [strips $mns ndiffc [dict get $MNS nf]] mns_x mns_y1 mns_y2
    set mps_gate [extent polycont {*}$mps]
    set mp_gate [extent polycont {*}$mp]
    set mn_gate [extent polycont {*}$mn]
    set mns_gate [extent polycont {*}$mns]
    lassign [ends $rps] rps_bottom rps_top
    lassign [ends $rns] rns_bottom rns_top

    # PSOURCE: MPS sources joined above the drains, up to RPS.
    set bar [expr {$mps_y2 + 0.2}]
    foreach x [evens $mps_x] {vwire m1 $x $mps_y2 [expr {$bar + 0.23}] 0.23}
    rect m1 [expr {[lindex $mps_x 0] - 0.115}] $bar [expr {[lindex [evens $mps_x] end] + 0.115}] [expr {$bar + 0.23}]
    vwire m1 0 $bar [expr {[ly $rps_bottom] + 0.2}] 0.6

    # PS: MPS drains to the MP source.
    set y [expr {($mps_y1 + $mps_y2) / 2}]
    foreach x [odds $mps_x] {via via1 $x $y}
    hwire m2 [lindex [odds $mps_x] 0] [lindex [odds $mps_x] end] $y 0.32
    set ps_y [expr {$mp_y2 - 0.1}]
    via via1 [lindex $mp_x 0] $ps_y
    vwire m2 [lindex $mp_x 0] [expr {$ps_y - 0.16}] [expr {$y + 0.16}] 0.32

    # OUT: MP and MN drains.
    set top [expr {$mp_y1 + 0.1}]
    set bottom [expr {$mn_y2 - 0.1}]
    via via1 [lindex $mp_x 1] $top
    via via1 [lindex $mn_x 1] $bottom
    vwire m2 [lindex $mp_x 1] [expr {$bottom - 0.16}] [expr {$top + 0.16}] 0.32

    # IN: MP and MN gates, out to the left on metal2.
    set ysig [ongrid [expr {([uy $mn_gate] + [ly $mp_gate]) / 2}]]
    rect m1 -0.145 [expr {[ly $mn_gate] - 0.03}] 0.145 [expr {[uy $mp_gate] + 0.03}]
    hwire m1 -0.96 0 $ysig 0.32
    via via1 -0.8 $ysig

    # NS: MN source to the MNS drains.
    set ns_y [expr {$mn_y1 + 0.1}]
    set y [expr {($mns_y1 + $mns_y2) / 2}]
    via via1 [lindex $mn_x 0] $ns_y
    foreach x [odds $mns_x] {via via1 $x $y}
    vwire m2 [lindex $mn_x 0] [expr {$y - 0.16}] [expr {$ns_y + 0.16}] 0.32
    hwire m2 [expr {min([lindex $mn_x 0], [lindex $mns_x 1])}] [lindex [odds $mns_x] end] $y 0.32

    # NSOURCE: MNS sources joined below the drains, down to RNS.
    set bar [expr {$mns_y1 - 0.2}]
    foreach x [evens $mns_x] {vwire m1 $x [expr {$bar - 0.23}] $mns_y1 0.23}
    rect m1 [expr {[lindex $mns_x 0] - 0.115}] [expr {$bar - 0.23}] [expr {[lindex [evens $mns_x] end] + 0.115}] $bar
    vwire m1 0 [expr {[uy $rns_top] - 0.2}] $bar 0.6

    # COLUMN B: SWITCHES OVER THE BAND BUSES, PLATE TRACKS, BANK
    set xb [expr {[ux $mps] + $gap}]
    set band_y [lmap i {0 1 2 3} {expr {$rail + 0.4 + $i * $band_pitch}}]
    set x $xb
    set switch_top 0
    foreach w [dict get $MS w] {
        set switch [device sky130_fd_pr__nfet_01v8 [list w $w l [dict get $MS l] nf 1 topc 0 botc 1 guard 1] $x \
            [expr {[lindex $band_y end] + $wire / 2 + 0.15}] left]
        lappend switches $switch
        set x [ux $switch]
        set switch_top [expr {max($switch_top, [uy $switch])}]
    }
    set switch_right $x
    set track_y [lmap i {0 1 2 3} {expr {$switch_top + 0.5 + $i * $track_pitch}}]

    # BANK
    # The ring node takes the top plates and S0 to S3 the metal3 bottom plates. The units are painted here, because
    # the kit's generator gives each one its own bottom contact and so a plate four times its MiM area. Each bit is a
    # column of units on one plate, bits 0 to 3 from the left, centred on the OUT wire where the tracks allow.
    set cw [dict get $C w]
    set cl [dict get $C l]
    set unit_pitch [expr {$cl + $unit_space}]
    set row0 [expr {[lindex $track_y end] + $wire / 2 + $plate_clear}]
    if {$ysig < $row0 + $cl / 2} {error "the OUT wire passes below the bank"}
    set pad 0.19          ;# metal3 of a via stack about its centre
    set stack_left $xb
    set x [expr {$stack_left + $pad + $plate_clear + $cw / 2}]
    foreach n [dict get $C mf] {
        set y0 [expr {max($row0 + $cl / 2, $ysig - ($n - 1) * $unit_pitch / 2)}]
        set y1 [expr {$y0 + ($n - 1) * $unit_pitch}]
        for {set i 0} {$i < $n} {incr i} {unit $x [expr {$y0 + $i * $unit_pitch}] $cw $cl}
        rect m3 [expr {$x - $cw / 2 - $plate_lap}] [expr {$y0 - $cl / 2 - $plate_lap}] \
            [expr {$x + $cw / 2 + $plate_lap}] [expr {$y1 + $cl / 2 + $plate_lap}]
        vwire m4 $x [expr {min($y0, $ysig)}] [expr {max($y1, $ysig)}]
        lappend column_x $x
        lappend column_bottom [expr {$y0 - $cl / 2}]
        set x [expr {$x + $cw + $plate_lap + $plate_clear}]
    }
    set bank_right [expr {[lindex $column_x end] + $cw / 2 + $plate_lap}]

    # OUT: up to metal4 on either side of the bank, 1.34 clear of the units (capm.11), and across the top plates.
    set stack_right [expr {[lindex $column_x end] + $cw / 2 + $plate_clear + $pad}]
    # The metal3 between the vias is drawn taller for the minimum area (met3.6).
    foreach x [list $stack_left $stack_right] {
        via via2 $x $ysig
        via via3 $x $ysig
        vwire m3 $x [expr {$ysig - 0.32}] [expr {$ysig + 0.32}] [expr {2 * $pad}]
    }
    hwire m4 $stack_left $stack_right $ysig

    # COLUMN C: PLATE RESISTORS
    set xc [expr {max($switch_right, $bank_right) + $gap}]
    set rp [device sky130_fd_pr__res_xhigh_po_0p35 [concat $RP {nx 4 guard 1}] $xc 0 left]
    set height [expr {max([uy $rp], [uy $rps] + 0.3 + $rail)}]
    lassign [ends $rp] lower upper
    set pitch [expr {([ux $lower] - [lx $lower] - [dict get $RP w]) / 3}]
    set rp_x [lmap i {0 1 2 3} {expr {[lx $lower] + [dict get $RP w] / 2 + $i * $pitch}}]

    # S0 TO S3: SWITCH DRAIN, PLATE AND RESISTOR ON ONE METAL3 TRACK EACH
    # A plate comes down on metal2 from a via2 0.1 below its lowest unit (capm.8). On the way its riser passes the
    # drain risers of the higher bits, so it moves aside within the plate where one is near.
    set drain_x [lmap switch $switches {lindex [lindex [strips $switch ndiffc 1] 0] 1}]
    foreach bit {0 1 2 3} column $column_x {
        set x $column
        foreach drain [lrange $drain_x [expr {$bit + 1}] end] {
            if {abs($drain - $x) < 0.55} {set x [expr {$drain > $column ? $drain - 0.55 : $drain + 0.55}]}
        }
        if {abs($x - $column) > $cw / 2 - 0.05} {error "the riser of bit $bit leaves its plate"}
        lappend riser_x $x
    }
    foreach switch $switches drain $drain_x x $rp_x riser $riser_x bottom $column_bottom y $track_y {
        lassign [strips $switch ndiffc 1] sx sy1 sy2
        via via1 $drain [expr {($sy1 + $sy2) / 2}]
        vwire m2 $drain [expr {($sy1 + $sy2) / 2}] $y 0.37
        via via2 $drain $y
        set tab [expr {$bottom - 0.25}]
        via via2 $riser $tab
        vwire m2 $riser $y $tab 0.37
        via via2 $riser $y
        vwire m1 $x [ly $lower] [expr {$y - 0.29}] 0.32
        via via1 $x [expr {$y - 0.45}]
        vwire m2 $x [expr {$y - 0.45}] $y 0.37
        via via2 $x $y
        hwire m3 [expr {min($drain, $riser)}] $x $y
    }

    # BAND0 TO BAND3: SWITCH GATES, SOURCES TO THE GUARD RINGS
    foreach switch $switches y $band_y {
        set gate [extent polycont {*}$switch]
        set ring [extent psubdiffcont {*}$switch]
        lassign [strips $switch ndiffc 1] sx sy1 sy2
        rect m1 [expr {[cx $gate] - 0.145}] [expr {$y - 0.16}] [expr {[cx $gate] + 0.145}] [expr {[uy $gate] + 0.03}]
        via via1 [cx $gate] $y
        rect li [lx $ring] $sy1 [lindex $sx 0] $sy2
        vwire li [expr {[ux $ring] - 0.085}] [expr {$rail / 2}] [expr {[ly $ring] + 0.17}] 0.17
        via mcon [expr {[ux $ring] - 0.085}] [expr {$rail / 2}]
    }

    # RAILS AND BUSES ACROSS THE STAGE
    # A stage abuts the next one: IN and OUT meet on metal2 at the same height, and every rail and bus runs through.
    set left_edge [expr {[lx $mps] - $edge}]
    set right_edge [expr {[ux $rp] + $edge}]
    rect m1 $left_edge 0 $right_edge $rail
    rect m1 $left_edge [expr {$height - $rail}] $right_edge $height
    rect m1 $left_edge [expr {[ly $mps_gate] - 0.03}] $right_edge [expr {[uy $mps_gate] + 0.03}]
    rect m1 $left_edge [expr {[ly $mns_gate] - 0.03}] $right_edge [expr {[uy $mns_gate] + 0.03}]
    foreach y $band_y {hwire m2 $left_edge $right_edge $y}
    # MID runs on metal3, because metal2 at its height carries PS in column A.
    foreach x $rp_x {
        via via1 $x [cy $upper]
        via via2 $x [cy $upper]
    }
    hwire m3 $left_edge $right_edge [cy $upper]
    hwire m2 $left_edge -0.8 $ysig
    hwire m2 [lindex $mp_x 1] $stack_left $ysig
    hwire m2 $stack_right $right_edge $ysig

    # SUPPLY TIES
    # MPS ring to VDD and MP ring to it, MN ring to the MNS ring and that to VSS, plate resistors' ring to VSS.
    set ring [extent nsubdiffcont {*}$mps]
    foreach x [list [expr {[lx $ring] + 0.085}] [expr {[ux $ring] - 0.085}]] {
        via mcon $x [expr {[uy $ring] - 0.085}]
        vwire m1 $x [expr {[uy $ring] - 0.085}] $height 0.29
    }
    set inner [extent nsubdiffcont {*}$mp]
    vwire li [expr {[lx $inner] + 0.085}] [expr {[uy $inner] - 0.085}] [expr {[ly $ring] + 0.085}] 0.17
    set ring [extent psubdiffcont {*}$mns]
    set inner [extent psubdiffcont {*}$mn]
    vwire li [expr {[lx $inner] + 0.085}] [expr {[ly $inner] + 0.085}] [expr {[uy $ring] - 0.085}] 0.17
    via mcon [expr {[lx $ring] + 0.085}] [expr {[ly $ring] + 0.085}]
    vwire m1 [expr {[lx $ring] + 0.085}] 0 [expr {[ly $ring] + 0.085}] 0.29
    set ring [extent psubdiffcont {*}$rp]
    foreach x [list [expr {[lx $ring] + 0.3}] [cx $ring] [expr {[ux $ring] - 0.3}]] {
        via mcon $x [expr {[ly $ring] + 0.085}]
    }
    vwire m1 0 [expr {[uy $rps_top] - 0.2}] $height 0.6
    vwire m1 0 0 [expr {[ly $rns_bottom] + 0.2}] 0.6

    # PINS
    set pins [list VDD m1 $left_edge [expr {$height - $rail / 2}] VSS m1 $left_edge [expr {$rail / 2}] \
        PB m1 $left_edge [cy $mps_gate] NB m1 $left_edge [cy $mns_gate] IN m2 $left_edge $ysig \
        OUT m2 $right_edge $ysig PS m2 [lindex $mp_x 0] [expr {$ps_y + 0.5}] \
        NS m2 [lindex $mn_x 0] [expr {$ns_y - 0.5}]]
    foreach i {0 1 2 3} {lappend pins S$i m3 [expr {[lindex $rp_x $i] - 0.4}] [lindex $track_y $i]}
    foreach i {0 1 2 3} {lappend pins BAND$i m2 $left_edge [lindex $band_y $i]}
    lappend pins MID m3 $left_edge [cy $upper]
    foreach {name layer x y} $pins {pin $name $layer $x $y}
    pin PSOURCE m1 0 [expr {$mps_y2 + 0.315}] 0
    pin NSOURCE m1 0 [expr {$mns_y1 - 0.315}] 0
    writeall force

    # EXTRACTION, DRC AND GDS
    # Magic's DRC and GDS writer leave the poly resistors out of a later extraction, so extraction comes first.
    extract all
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set report [open drc.txt w]
    puts $report "stage [format %.3f [expr {$right_edge - $left_edge}]] x [format %.3f $height] um"
    puts $report "count [drc list count total]"
    foreach {why boxes} [drc listall why] {puts $report "[llength $boxes] $why"}
    close $report
    gds write vco_stage
}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
