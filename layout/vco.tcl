# SIZES (um), named after the schematic's devices
# RNS takes L 0.51 for 0.3. At the generator's 0.5 minimum its body between the contacts is 0.34 long, which
# Magic flags against the 0.35 width rule (poly.1a).
set RPS {w 2 l 0.8}
set MPS {w 120 l 0.35 nf 6}
set MP  {w 16 l 0.15}
set MN  {w 8 l 0.15}
set MNS {w 24 l 0.3 nf 4}
set RNS {w 2 l 0.51}
set C   {w 1.65 l 1.65 mf {1 2 4 8}}
set MS  {w {0.42 0.56 1.06 2.12} l 0.15}
set RP  {w 0.35 l 34}

# Floor, V-to-I and diodes. MPD and MPN take the stage's MPS and RPS, MND and RND its MNS and RNS, so that the
# mirrors match.
set MV  {w 200 l 0.5 nf 20}   ;# fingers of 10, one row high
set RV  {w 2 l 5}             ;# one segment, in the room over MND
set MV2 {w 20 l 6 nf 2}       ;# fingers of 10, as high as MFL
set MFL {w 40 l 1 nf 4}       ;# fingers of 10, as high as MV2
set RFL {w 2 l 9}             ;# one segment, under MFL

# CK buffer and dummy. One column is a pfet over an nfet, one finger each. MB1P/MB1N and MDP/MDN take two columns
# in parallel, MB2P/MB2N one. With several fingers at l 0.15 the generator staggers the gate contacts above and below
# the device, so the wide devices are split into single-finger columns instead.
set column_p {w 4 l 0.15 nf 1}
set column_n {w 2 l 0.15 nf 1}
set inverter_columns 2

# Mid-supply divider. RM1 and RM2 are folded into five series segments each, which keeps the cell under 15 tall. An
# odd count puts each resistor's ends on opposite sides of the row.
set RM {w 1 l 30.5}
set RM_segments 5
set CMID {w 5 l 5}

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
set margin 1.5        ;# devices to a bias cell's edges
set strap 0.8         ;# supply straps in the floor cell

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
    load $::cell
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

# Joins the segments of a generated poly resistor in series on metal1, pairs alternating between the two ends and
# the first pair at the end named by first (bottom or top). Returns the x centres of the segments.
proc series {b w n first} {
    lassign [ends $b] lower upper
    set pitch [expr {([ux $lower] - [lx $lower] - $w) / ($n - 1)}]
    set xs {}
    for {set i 0} {$i < $n} {incr i} {lappend xs [expr {[lx $lower] + $w / 2 + $i * $pitch}]}
    set at [expr {$first eq "bottom" ? 0 : 1}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set head [expr {($i + $at) % 2 == 0 ? $lower : $upper}]
        rect m1 [expr {[lindex $xs $i] - $w / 2}] [ly $head] [expr {[lindex $xs [expr {$i + 1}]] + $w / 2}] [uy $head]
    }
    return $xs
}

# Metal1 to metal3 at one point, with the metal2 between drawn taller for the minimum area (met2.6).
proc metal1_stack {x y {top m3}} {
    via via1 $x $y
    via via2 $x $y
    if {$top eq "m4"} {
        via via3 $x $y
        vwire m3 $x [expr {$y - 0.32}] [expr {$y + 0.32}] 0.38
    }
}

# One side of a device's guard ring contacts (bottom, top, left or right), as a box.
proc ring {b type side} {
    lassign [extent $type {*}$b] x1 y1 x2 y2
    switch $side {
        bottom {list $x1 $y1 $x2 [expr {$y1 + 0.17}]}
        top {list $x1 [expr {$y2 - 0.17}] $x2 $y2}
        left {list $x1 $y1 [expr {$x1 + 0.17}] $y2}
        right {list [expr {$x2 - 0.17}] $y1 $x2 $y2}
    }
}

# An inverter column: pfet at y, nfet above it, gates joined between them. Minimum devices, one finger each, as
# they only drive the bypass gates and the next inverter. Returns the pfet and nfet boxes, the input
# via's x and y, and the output x, with the output's metal2 joining both drains.
proc inverter {x y} {
    set p [device sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 topc 1 botc 0 guard 1} $x $y left]
    set n [device sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 topc 0 botc 1 guard 1} $x [expr {[uy $p] + 0.3}] left]
    set pg [extent polycont {*}$p]
    set ng [extent polycont {*}$n]
    lassign [strips $p pdiffc 1] px py1 py2
    lassign [strips $n ndiffc 1] nx ny1 ny2
    set gx [cx $pg]
    rect m1 [expr {$gx - 0.145}] [expr {[ly $pg] - 0.03}] [expr {$gx + 0.145}] [expr {[uy $ng] + 0.03}]
    set yin [ongrid [expr {([uy $pg] + [ly $ng]) / 2}]]
    set xin [expr {$gx - 0.8}]
    hwire m1 [expr {$xin - 0.16}] $gx $yin 0.32
    via via1 $xin $yin
    set ptop [expr {($py1 + $py2) / 2}]
    set nbottom [expr {($ny1 + $ny2) / 2}]
    via via1 [lindex $px 1] $ptop
    via via1 [lindex $nx 1] $nbottom
    vwire m2 [lindex $px 1] [expr {$ptop - 0.16}] [expr {$nbottom + 0.16}] 0.32
    # Pfet source down to the VDD rail through its ring, nfet source up through its ring.
    set pring [ring $p nsubdiffcont bottom]
    via mcon [lindex $px 0] [cy $pring]
    vwire m1 [lindex $px 0] 0 $py2 0.23
    set nring [ring $n psubdiffcont top]
    via mcon [lindex $nx 0] [cy $nring]
    vwire m1 [lindex $nx 0] $ny1 [expr {[cy $nring] + 0.15}] 0.23
    return [list $p $n $xin $yin [lindex $px 1] [cy $nring]]
}

# Source strips joined by a metal1 bar above (up 1) or below (up 0) the drain strips. Returns the bar's middle.
proc sources {xs y1 y2 up} {
    if {$up} {
        set bar [expr {$y2 + 0.2}]
        foreach x [evens $xs] {vwire m1 $x $y2 [expr {$bar + 0.23}] 0.23}
        rect m1 [expr {[lindex $xs 0] - 0.115}] $bar [expr {[lindex [evens $xs] end] + 0.115}] [expr {$bar + 0.23}]
        set middle [expr {$bar + 0.115}]
    } else {
        set bar [expr {$y1 - 0.2}]
        foreach x [evens $xs] {vwire m1 $x [expr {$bar - 0.23}] $y1 0.23}
        rect m1 [expr {[lindex $xs 0] - 0.115}] [expr {$bar - 0.23}] [expr {[lindex [evens $xs] end] + 0.115}] $bar
        set middle [expr {$bar - 0.115}]
    }
    return $middle
}

# Drain strips to one metal2 wire at their middle height, returned.
proc drains {xs y1 y2} {
    set y [expr {($y1 + $y2) / 2}]
    foreach x [odds $xs] {via via1 $x $y}
    hwire m2 [lindex [odds $xs] 0] [lindex [odds $xs] end] $y 0.32
    return $y
}

# Gate contacts under one metal1 bar, returned.
proc gates {b} {
    set g [extent polycont {*}$b]
    rect m1 [lx $g] [expr {[ly $g] - 0.03}] [ux $g] [expr {[uy $g] + 0.03}]
    return $g
}

# Drain strips of a diode run on metal1 into its gate bar.
proc diode {xs y1 y2 gate} {
    foreach x [odds $xs] {
        if {[cy $gate] < $y1} {vwire m1 $x [cy $gate] $y1 0.23} else {vwire m1 $x $y2 [cy $gate] 0.23}
    }
}

# A metal3 wire between via2s on two metal2 wires.
proc jumper {x y1 y2} {
    via via2 $x $y1
    via via2 $x $y2
    vwire m3 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# One column from x (its left edge, or its centre) and y up: the pfet below the nfet, the gate on metal1 between
# them, the drain on metal2 from the pfet up to the nfet. The sources tie to their guard rings, the pfet's ring to
# the rail at 0. The nfet's ring is tied to the top rail by the caller, once the height is known.
proc clock_column {x y {align centre}} {
    set p [device sky130_fd_pr__pfet_01v8 [concat $::column_p {topc 1 botc 0 guard 1}] $x $y $align]
    set n [device sky130_fd_pr__nfet_01v8 [concat $::column_n {topc 0 botc 1 guard 1}] [cx $p] [uy $p]]
    lassign [strips $p pdiffc 1] p_x p_y1 p_y2
    lassign [strips $n ndiffc 1] n_x n_y1 n_y2
    set p_gate [extent polycont {*}$p]
    set n_gate [extent polycont {*}$n]

    # GATE
    rect m1 [expr {[cx $p_gate] - 0.145}] [expr {[ly $p_gate] - 0.03}] [expr {[cx $n_gate] + 0.145}] \
        [expr {[uy $n_gate] + 0.03}]

    # DRAIN
    set drain [lindex $p_x 1]
    set p_mid [expr {($p_y1 + $p_y2) / 2}]
    set n_mid [expr {($n_y1 + $n_y2) / 2}]
    via via1 $drain $p_mid
    via via1 $drain $n_mid
    vwire m2 $drain [expr {$p_mid - 0.16}] [expr {$n_mid + 0.16}] 0.32

    # SOURCES AND RINGS
    set ring [extent nsubdiffcont {*}$p]
    rect li [lx $ring] $p_y1 [lindex $p_x 0] $p_y2
    via mcon [cx $ring] [expr {[ly $ring] + 0.085}]
    vwire m1 [cx $ring] 0 [expr {[ly $ring] + 0.085}] 0.29
    set ring [extent psubdiffcont {*}$n]
    rect li [lx $ring] $n_y1 [lindex $n_x 0] $n_y2
    via mcon [cx $ring] [expr {[uy $ring] - 0.085}]

    return [dict create gate [cx $p_gate] drain $drain box [list [lx $p] [ly $p] [ux $n] [uy $n]] \
        n_mid $n_mid junction [uy $p] tie [list [cx $ring] [expr {[uy $ring] - 0.085}]]]
}

# Ring node input: metal4 from the top edge, where the node comes down from the ring row, to the gate bar on metal1.
proc node_riser {x y top} {
    vwire m4 $x [expr {$y - 0.165}] $top
    via via1 $x $y
    stack $x $y
}

# An instance of a drawn cell, moved by dx, dy from its own coordinates. Returns its box. The instance is made in
# place, because a second instance made at the same spot as the first merged with it.
proc place {name dx dy} {
    load $::cell
    box values [ongrid $dx] [ongrid $dy] [ongrid $dx] [ongrid $dy]
    set instance [getcell $name child 0 0]
    select cell $instance
    set b [select bbox]
    select clear
    return $b
}

# A via stack from metal2 up to metal4, with metal3 drawn tall enough for its minimum area (met3.6).
proc stack {x y} {
    via via2 $x $y
    via via3 $x $y
    vwire m3 $x [expr {$y - 0.32}] [expr {$y + 0.32}] 0.38
}

# Bounding box of a drawn cell in its own coordinates.
proc bounds {name} {
    load $name
    select top cell
    set b [select bbox]
    select clear
    load $::cell
    return $b
}

# Where a cell's label lies in its own coordinates, or, given its instance's box, in the current cell's. The label is
# read from the cell's saved .mag file, in its 5 nm units, because Magic's findlabel sometimes left the box where it was.
proc at {name label {placed ""}} {
    load $name
    save $name
    load $::cell
    set handle [open $name.mag]
    set text [read $handle]
    close $handle
    if {![string match "*magscale 1 2*" $text]} {error "$name.mag is not in 5 nm units"}
    set found {}
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq "rlabel" && [lindex $line end] eq $label} {
            set found [list [expr {([lindex $line 2] + [lindex $line 4]) * 0.0025}] \
                [expr {([lindex $line 3] + [lindex $line 5]) * 0.0025}]]
        }
    }
    if {$found eq ""} {error "$name has no label $label"}
    if {$placed eq ""} {return $found}
    set own [bounds $name]
    list [expr {[lindex $found 0] - [lx $own] + [lx $placed]}] [expr {[lindex $found 1] - [ly $own] + [ly $placed]}]
}

# A new cell, emptied first, because Magic would load an earlier .mag of that name and draw over it.
proc start {name} {
    set ::cell $name
    file delete $name.mag
    load $name
    units microns
    drc off
}

# STAGE
# One ring stage with its bank column. A stage abuts the next one: IN and OUT meet on metal2 at the same height, and
# every rail and bus runs through. The heights of its buses are kept in ::row for the cells that meet them.
proc stage {} {
    foreach name {RPS MPS MP MN MNS RNS C MS RP rail wire band_pitch track_pitch edge gap unit_space plate_lap
            plate_clear} {upvar #0 $name $name}
    start vco_stage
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
    set ::row [dict create left $left_edge right $right_edge height $height signal $ysig pb [cy $mps_gate] \
        nb [cy $mns_gate] band $band_y mid [cy $upper] \
        plates [lmap x $rp_x y $track_y {list [expr {$x - 0.4}] $y}]]
}

# VCO FILTER
# Ring bias reference, its low-pass filter to VG, the bypass gates and their delay chain. VSS runs along the top,
# VDD along the bottom. From the left: CF, RF under the bypass gates, the reference, the delay chain under CD.
proc vco_filter {} {
    foreach name {rail plate_lap plate_clear} {upvar #0 $name $name}
    start vco_filter

    # SIZES
    # RF and RD are drawn as series segments of the schematic's width, so that they fit the cell's height. CF and
    # CD are single plates of the schematic's size.
    set height 50.0
    set cf 45.0
    set cd 20.0
    set rf_n 14
    set rf_l 28.57
    set rd_n 8
    set rd_l 16.25

    # PLAN
    set edge 1.5          ;# devices to the cell's edges
    set track_pitch 0.65  ;# digital tracks on metal3, via2 pads 0.3 apart
    set pad 0.19          ;# metal3 of a via stack about its centre
    set vg_x 0.8          ;# VG's via stack at the left edge
    # Digital tracks under the VSS rail, over the bypass gates and the reference.
    set y [expr {$height - $rail - $track_pitch}]
    foreach net {BYPASSB BYPDN BYPASS BYPD} {
        dict set top $net $y
        set y [expr {$y - $track_pitch}]
    }

    # COLUMN 1: CF
    # The top plate is VG on metal4. The metal3 bottom plate runs up past the cap for its VSS vias, 0.1 clear of it
    # (capm.8), and metal1 stubs take them to the rail.
    set cf_x [expr {$vg_x + $pad + $plate_clear + $cf / 2}]
    set cf_y [expr {$edge + $cf / 2}]
    unit $cf_x $cf_y $cf $cf
    set cf_box [list [expr {$cf_x - $cf / 2}] [expr {$cf_y - $cf / 2}] [expr {$cf_x + $cf / 2}] [expr {$cf_y + $cf / 2}]]
    set tab [expr {[uy $cf_box] + 0.24}]
    rect m3 [expr {[lx $cf_box] - $plate_lap}] [expr {[ly $cf_box] - $plate_lap}] [expr {[ux $cf_box] + $plate_lap}] \
        [expr {$tab + 0.2}]
    for {set x [expr {[lx $cf_box] + 1.5}]} {$x < [ux $cf_box] - 1} {set x [expr {$x + 5}]} {
        metal1_stack $x $tab
        vwire m1 $x $tab $height 0.32
    }

    # VG out to the left edge: metal4 from the top plate down to metal2, its metal3 1.34 clear of the cap (capm.11).
    set vg_y [expr {$height / 2}]
    via via2 $vg_x $vg_y
    via via3 $vg_x $vg_y
    vwire m3 $vg_x [expr {$vg_y - 0.32}] [expr {$vg_y + 0.32}] [expr {2 * $pad}]
    hwire m4 [expr {$vg_x - 0.165}] [expr {[lx $cf_box] + 1}] $vg_y
    hwire m2 0 [expr {$vg_x + 0.185}] $vg_y 0.37

    # COLUMN 2: RF UNDER THE BYPASS GATES
    # RF: 14 segments of 28.57 in series, 400 in all, both ends at the top: VG on the left, VG's via stack on it
    # 1.34 clear of CF, and VREF on the right.
    set x2 [expr {[ux $cf_box] + 0.9}]
    set rf [device sky130_fd_pr__res_xhigh_po_0p35 [list w 0.35 l $rf_l nx $rf_n guard 1] $x2 $edge left]
    set rf_x [series $rf 0.35 $rf_n bottom]
    set rf_top [cy [lindex [ends $rf] 1]]
    if {[lindex $rf_x 0] - $pad < [ux $cf_box] + $plate_clear} {error "VG's via metal1_stack is too close to CF"}

    # Bypass gates, one finger each in their own thick-oxide guard rings, bottoms lined up: MBD1 and MBD2 are the
    # half-width dummies of MBN and MBN2, source and drain on VG, driven by the opposite phase.
    set ys [expr {[uy $rf] + 0.6}]
    set x [expr {$x2 + 0.9}]
    foreach name {MBD1 MBD2 MBN MBN2} w {2 0.42 4 0.84} {
        set b [device sky130_fd_pr__nfet_03v3_nvt [list w $w l 0.5 nf 1 topc 1 botc 0 guard 1] $x $ys left]
        dict set gate $name $b
        lassign [strips $b mvndiffc 1] sx sy1 sy2
        dict set strip $name $sx
        set x [ux $b]
    }
    # VG joins the strips' lowest contacts, which every gate has. VREF joins MBN's halfway up and MBN2's beside VG.
    set vg_bus [expr {$sy1 + 0.16}]
    lassign [strips [dict get $gate MBN] mvndiffc 1] sx sy1 sy2
    set vref_bus [expr {($sy1 + $sy2) / 2}]

    # VG: the top plate over to RF's left end, down to it and up to the gates' VG bus.
    set x [lindex $rf_x 0]
    metal1_stack $x $rf_top m4
    hwire m4 [expr {[ux $cf_box] - 1}] [expr {$x + 0.165}] $rf_top
    vwire m2 $x [expr {$rf_top - 0.185}] [expr {$vg_bus + 0.16}] 0.32
    foreach name {MBD1 MBD2} {foreach s [dict get $strip $name] {via via1 $s $vg_bus}}
    foreach name {MBN MBN2} {via via1 [lindex [dict get $strip $name] 0] $vg_bus}
    hwire m2 [expr {$x - 0.16}] [expr {[lindex [dict get $strip MBN2] 0] + 0.16}] $vg_bus 0.32

    # VREF: MBN and MBN2 drains, RF's right end, over to the reference on metal2.
    set vref_x [expr {[ux $rf] + 0.8}]
    set s [lindex [dict get $strip MBN2] 1]
    via via1 $s $vg_bus
    vwire m2 $s [expr {$vg_bus - 0.16}] [expr {$vref_bus + 0.16}] 0.32
    via via1 [lindex [dict get $strip MBN] 1] $vref_bus
    hwire m2 [expr {[lindex [dict get $strip MBN] 1] - 0.16}] [expr {$vref_x + 0.16}] $vref_bus 0.32
    set x [lindex $rf_x end]
    via via1 $x $rf_top
    hwire m2 [expr {$x - 0.16}] $vref_x $rf_top 0.32

    # Gates up to their tracks.
    foreach name {MBD1 MBD2 MBN MBN2} net {BYPASSB BYPDN BYPASS BYPD} {
        set g [extent polycont {*}[dict get $gate $name]]
        set y [dict get $top $net]
        rect m1 [expr {[cx $g] - 0.145}] [expr {[ly $g] - 0.03}] [expr {[cx $g] + 0.145}] [expr {$y + 0.16}]
        metal1_stack [cx $g] $y
        dict set track_left $net [cx $g]
    }

    # VSS: RF's ring up to the gates' rings, and those up to the rail, in separate pieces so that no VSS crosses
    # the VG bus.
    set rf_ring [ring $rf psubdiffcont top]
    foreach name {MBD2 MBN MBN2 MBN2} side {left left left right} {
        set b [dict get $gate $name]
        set x [cx [ring $b mvpsubdiffcont $side]]
        set lower [ring $b mvpsubdiffcont bottom]
        set upper [ring $b mvpsubdiffcont top]
        foreach y [list [cy $rf_ring] [cy $lower] [cy $upper]] {via mcon $x $y}
        vwire m1 $x [cy $rf_ring] [cy $lower] 0.29
        vwire m1 $x [cy $upper] $height 0.29
    }

    # COLUMN 3: REFERENCE
    # MRN sinks the bias into MRP, MRQ mirrors it 12 to 1 into MFR, and MFR's source sits on RFR. The pfets share
    # the bottom row, their wells abutted, the nfets the row above 0.3 clear of the wells, and RFR tops the column.
    set x3 [expr {$vref_x + 0.9}]
    # MRQ: 8 fingers of 6, as wide as MFR above it, drains out to the sides of its sources.
    set mrq [device sky130_fd_pr__pfet_01v8 {w 6 l 1 nf 8 topc 1 botc 0 guard 1} $x3 $edge left]
    # MRP: one finger. The generator draws it 5.84 tall, so this lines its gate up with MRQ's.
    set mrp [device sky130_fd_pr__pfet_01v8 {w 4 l 1 nf 1 topc 1 botc 0 guard 1} [ux $mrq] \
        [expr {[uy $mrq] - 5.84}] left]
    if {abs([uy $mrp] - [uy $mrq]) > 0.005} {error "MRP's gate is out of line with MRQ's"}
    # MFR: both halves of m=2 as one device of 8 fingers of 10, gates at the bottom to join the drains.
    set y [expr {[uy $mrq] + 0.3}]
    set mfr [device sky130_fd_pr__nfet_01v8 {w 10 l 1 nf 8 topc 0 botc 1 guard 1} $x3 $y left]
    # MRN: one finger, its gate at the top for NBIAS.
    set mrn [device sky130_fd_pr__nfet_01v8 {w 4.6 l 1 nf 1 topc 1 botc 0 guard 1} [ux $mfr] $y left]
    # RFR: the two parallel units side by side in one ring, 0.45 above MFR for the FR bar between.
    set rfr [device sky130_fd_pr__res_high_po_0p35 {w 2 l 9 nx 2 guard 1} $x3 [expr {[uy $mfr] + 0.45}] left]
    set right3 [ux $mrn]

    lassign [strips $mrq pdiffc 8] mrq_x mrq_y1 mrq_y2
    lassign [strips $mrp pdiffc 1] mrp_x mrp_y1 mrp_y2
    lassign [strips $mfr ndiffc 8] mfr_x mfr_y1 mfr_y2
    lassign [strips $mrn ndiffc 1] mrn_x mrn_y1 mrn_y2
    set mrq_gate [extent polycont {*}$mrq]
    set mrp_gate [extent polycont {*}$mrp]
    set mfr_gate [extent polycont {*}$mfr]
    set mrn_gate [extent polycont {*}$mrn]

    # VDD: MRQ and MRP sources and rings down to the rail.
    set r [ring $mrq nsubdiffcont bottom]
    foreach x [evens $mrq_x] {
        via mcon $x [cy $r]
        vwire m1 $x 0 $mrq_y2 0.23
    }
    set r [ring $mrp nsubdiffcont bottom]
    set x [lindex $mrp_x 0]
    via mcon $x [cy $r]
    vwire m1 $x 0 $mrp_y2 0.23

    # VREF: MRQ drains on metal2, out to the left edge, and up the bus to MFR's gate row and the bypass gates.
    set vref_y [expr {($mrq_y1 + $mrq_y2) / 2}]
    foreach x [odds $mrq_x] {via via1 $x $vref_y}
    hwire m2 0 [expr {[lindex [odds $mrq_x] end] + 0.16}] $vref_y 0.32
    vwire m2 $vref_x [expr {$vref_y - 0.16}] [expr {$vref_bus + 0.16}] 0.32
    # Each finger has its own gate contact between two strips, so each drain is drawn wide enough to join the two
    # beside it, and metal2 joins the pairs.
    set y [cy $mfr_gate]
    set half [expr {([lindex $mfr_x 1] - [lindex $mfr_x 0]) / 2}]
    foreach x [evens [lrange $mfr_x 0 end-1]] {via via1 [expr {$x + $half}] $y}
    hwire m2 $vref_x [expr {[lindex $mfr_x end] - $half + 0.16}] $y 0.32
    foreach x [odds $mfr_x] {vwire m1 $x [expr {[ly $mfr_gate] - 0.03}] $mfr_y2 0.35}

    # RP: MRQ's gate row to MRP's gate, MRP's drain and MRN's drain.
    set y [cy $mrq_gate]
    rect m1 [expr {[lx $mrq_gate] - 0.03}] [expr {[ly $mrq_gate] - 0.03}] [expr {[cx $mrp_gate]}] \
        [expr {[uy $mrq_gate] + 0.03}]
    hwire m1 [lindex $mrp_x 0] [expr {[lindex $mrp_x 1] + 0.115}] $y 0.23
    vwire m1 [lindex $mrp_x 1] $mrp_y1 [expr {$y + 0.115}] 0.23
    vwire m1 [lindex $mrn_x 0] [expr {$y - 0.115}] $mrn_y2 0.23

    # NBIAS: MRN's gate down to the bottom edge on metal2.
    set nbias_x [cx $mrn_gate]
    via via1 $nbias_x [cy $mrn_gate]
    vwire m2 $nbias_x 0 [expr {[cy $mrn_gate] + 0.16}] 0.32

    # FR: MFR sources up to RFR's lower ends.
    lassign [ends $rfr] rfr_lower rfr_upper
    set fr_y [expr {([uy $mfr] + [ly $rfr]) / 2}]
    foreach x [evens $mfr_x] {vwire m1 $x $mfr_y1 [expr {$fr_y + 0.15}] 0.23}
    hwire m1 [expr {[lindex $mfr_x 0] - 0.115}] [expr {[lindex $mfr_x end] + 0.115}] $fr_y
    set rfr_x [list [expr {[lx $rfr_lower] + 1}] [expr {[ux $rfr_lower] - 1}]]
    foreach x $rfr_x {vwire m1 $x $fr_y [expr {[cy $rfr_lower]}] 0.6}

    # VSS: RFR's upper ends, MRN's source through its ring, the rings up to the rail.
    foreach x $rfr_x {vwire m1 $x [cy $rfr_upper] $height 0.6}
    rect li [lindex $mrn_x 1] $mrn_y1 [ux [extent psubdiffcont {*}$mrn]] $mrn_y2
    set r [ring $mrn psubdiffcont top]
    set x [expr {[ux $r] - 0.1}]
    via mcon $x [cy $r]
    vwire m1 $x [cy $r] $height 0.29
    set r [ring $rfr psubdiffcont top]
    foreach x [list [expr {[lx $r] + 0.1}] [expr {[ux $r] - 0.1}]] {
        via mcon $x [cy $r]
        vwire m1 $x [cy $r] $height 0.29
    }

    # GAP: DIGITAL RISERS
    # Each digital net rises on metal2 from its metal3 line over the delay chain to its metal3 track over the gates.
    set riser_x [expr {$right3 + 0.55}]
    foreach net {BYPASS BYPASSB BYPD BYPDN} {
        dict set riser $net $riser_x
        set riser_x [expr {$riser_x + 0.6}]
    }

    # COLUMN 4: DELAY CHAIN UNDER CD
    # Inverters, INV0 (MBIP, MBIN) for BYPASSB, then MD1 to MD3, abutted along the VDD rail.
    set x4 [expr {$riser_x + 0.4}]
    set x $x4
    foreach name {INV0 MD1 MD2 MD3} {
        set inv [inverter $x $edge]
        dict set invs $name $inv
        set x [ux [lindex $inv 0]]
    }
    # RD: 8 segments of 16.25 in series, 130 in all, both ends at the bottom: BYPR on the left, BYPASS on the right.
    set rd [device sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rd_l nx $rd_n guard 1] [expr {$x + 0.6}] $edge left]
    set rd_x [series $rd 0.35 $rd_n top]
    set rd_lower [lindex [ends $rd] 0]

    # Lines over the inverters on metal3, well below CD.
    set line_y [expr {[uy [lindex [dict get $invs INV0] 1]] + 0.7}]
    foreach net {BYPASS BYPASSB BYPR BYPD BYPDN} {
        dict set line $net $line_y
        set line_y [expr {$line_y + $track_pitch}]
    }

    # VSS bar over the nfets' rings, up the left side of RD's ring to CD's plate.
    set bar [lindex [dict get $invs INV0] 5]
    hwire m1 [expr {$x4 + 0.3}] [expr {[lx $rd] + 0.35}] $bar
    set rd_ring [ring $rd psubdiffcont left]
    set strap_x [cx $rd_ring]

    # Chain: OUT of one inverter to IN of the next on metal2.
    foreach from {MD1 MD2} to {MD2 MD3} {
        set out [lindex [dict get $invs $from] 4]
        lassign [lrange [dict get $invs $to] 2 3] xin yin
        hwire m2 [expr {$out - 0.16}] [expr {$xin + 0.16}] $yin 0.32
    }

    # BYPASS: pin under RD's right end, up to its line, into INV0 and over to its riser.
    set bypass_x [lindex $rd_x end]
    set y [dict get $line BYPASS]
    via via1 $bypass_x [cy $rd_lower]
    vwire m2 $bypass_x 0 $y 0.32
    via via2 $bypass_x $y
    lassign [lrange [dict get $invs INV0] 2 3] xin yin
    vwire m2 $xin $yin $y 0.32
    via via2 $xin $y
    hwire m3 [dict get $riser BYPASS] $bypass_x $y

    # BYPR: RD's left end to MD1's input and up to CD's top plate on metal4.
    set x [lindex $rd_x 0]
    set y [dict get $line BYPR]
    via via1 $x [cy $rd_lower]
    vwire m2 $x [cy $rd_lower] $y 0.32
    via via2 $x $y
    via via3 $x $y
    lassign [lrange [dict get $invs MD1] 2 3] xin yin
    vwire m2 $xin $yin $y 0.32
    via via2 $xin $y
    hwire m3 $xin $x $y
    set bypr_x $x

    # Outputs up to their lines and over to their risers.
    foreach name {INV0 MD2 MD3} net {BYPASSB BYPD BYPDN} {
        set out [lindex [dict get $invs $name] 4]
        set y [dict get $line $net]
        vwire m2 $out [lindex [lindex [dict get $invs $name] 1] 1] $y 0.32
        via via2 $out $y
        hwire m3 [dict get $riser $net] $out $y
    }

    # Risers and tracks.
    dict for {net x} $riser {
        set y1 [dict get $line $net]
        set y2 [dict get $top $net]
        via via2 $x $y1
        via via2 $x $y2
        vwire m2 $x $y1 $y2 0.32
        hwire m3 [dict get $track_left $net] $x $y2
    }

    # CD over the chain, level with CF's top and 1.34 clear of the risers' tracks, its metal3 plate down to the VSS
    # strap and up to the rail.
    set cd_y [expr {[uy $cf_box] - $cd / 2}]
    set cd_x [expr {[dict get $riser BYPDN] + $pad + $plate_clear + $cd / 2}]
    unit $cd_x $cd_y $cd $cd
    set cd_box [list [expr {$cd_x - $cd / 2}] [expr {$cd_y - $cd / 2}] [expr {$cd_x + $cd / 2}] [expr {$cd_y + $cd / 2}]]
    set low [expr {[ly $cd_box] - 0.24}]
    set tab [expr {[uy $cd_box] + 0.24}]
    rect m3 [expr {[lx $cd_box] - $plate_lap}] [expr {$low - 0.2}] [expr {[ux $cd_box] + $plate_lap}] [expr {$tab + 0.2}]
    for {set x [expr {[lx $cd_box] + 1.5}]} {$x < [ux $cd_box] - 1} {set x [expr {$x + 5}]} {
        metal1_stack $x $tab
        vwire m1 $x $tab $height 0.32
    }
    metal1_stack $strap_x $low
    vwire m1 $strap_x $bar $low 0.29
    for {set y [expr {[ly $rd_ring] + 0.3}]} {$y < [uy $rd_ring] - 0.2} {set y [expr {$y + 2}]} {via mcon $strap_x $y}
    vwire m4 $bypr_x [dict get $line BYPR] [expr {[ly $cd_box] + 1}]

    # RAILS AND PINS
    set width [expr {[ux $cd_box] + $edge}]
    rect m1 0 0 $width $rail
    rect m1 0 [expr {$height - $rail}] $width $height
    foreach {name layer x y} [list VDD m1 0 [expr {$rail / 2}] VSS m1 0 [expr {$height - $rail / 2}] \
            VG m2 0 $vg_y VREF m2 0 $vref_y NBIAS m2 $nbias_x 0 BYPASS m2 $bypass_x 0] {
        pin $name $layer $x $y
    }
    pin RP m1 [cx $mrp_gate] [cy $mrq_gate] 0
    pin FR m1 [lindex $mfr_x 0] $fr_y 0
    pin BYPR m2 $bypr_x [expr {[dict get $line BYPR] - 0.3}] 0
    pin BYPDB m2 [lindex [dict get $invs MD1] 4] [lindex [dict get $invs MD1] 3] 0
    foreach net {BYPASSB BYPD BYPDN} {pin $net m3 [expr {[dict get $riser $net] - 1}] [dict get $top $net] 0}
}

# VCO PBIAS
# Floor, V-to-I and the PB and NB diodes of the ring, in three rows between VDD at the bottom and VSS at the top.
proc vco_pbias {} {
    foreach name {MPS RPS MNS RNS MV RV MV2 MFL RFL rail margin strap} {upvar #0 $name $name}
    start vco_pbias

    # ROW 1: MND, MPD AND MPN SIDE BY SIDE, RV OVER MND
    # They are drawn as the stage draws MNS and MPS, with their resistors on the same sides. MND stands on RND on
    # x = 0, MPD and MPN carry RPD and RPN above them, 1.4 apart for the well spacing (nwell.2a).
    set rnd [device sky130_fd_pr__res_high_po_0p35 [concat $RNS {guard 0}] 0 $margin]
    set mnd [device sky130_fd_pr__nfet_01v8 [concat [fingers $MNS] {topc 1 botc 0 guard 1}] 0 [expr {[uy $rnd] + 0.4}]]
    set rv  [device sky130_fd_pr__res_high_po_0p35 [concat $RV {guard 0}] 0 [expr {[uy $mnd] + 0.4}]]
    set mpd [device sky130_fd_pr__pfet_01v8_lvt [concat [fingers $MPS] {topc 0 botc 1 guard 1}] \
        [expr {[ux $mnd] + 0.6}] $margin left]
    set rpd [device sky130_fd_pr__res_high_po_0p35 [concat $RPS {guard 0}] [cx $mpd] [expr {[uy $mpd] + 0.4}]]
    set mpn [device sky130_fd_pr__pfet_01v8_lvt [concat [fingers $MPS] {topc 0 botc 1 guard 1}] \
        [expr {[ux $mpd] + 1.4}] $margin left]
    set rpn [device sky130_fd_pr__res_high_po_0p35 [concat $RPS {guard 0}] [cx $mpn] [expr {[uy $mpn] + 0.4}]]
    set left [expr {[lx $mnd] - $margin}]

    # ROW 2: MV AND RFL
    # MV has its sources at the bottom, down to RV, and its gates at the top, facing MV2's.
    set y2 [expr {max([uy $rpn], [uy $rpd], [uy $rv]) + 0.6}]
    set mv [device sky130_fd_pr__nfet_01v8_lvt [concat [fingers $MV] {topc 1 botc 0 guard 1}] \
        [expr {$left + $margin}] $y2 left]
    set rfl [device sky130_fd_pr__res_high_po_0p35 [concat $RFL {guard 0}] [expr {[ux $mv] + 0.4}] $y2 left]

    # ROW 3: MV2 AND MFL
    # MV2 has its gates at the bottom, facing MV's, and its sources at the top for the rail. MFL stands over RFL
    # with its gates at the top, so that VG leaves to the right near the rail.
    set y3 [expr {max([uy $mv], [uy $rfl]) + 0.6}]
    set mv2 [device sky130_fd_pr__nfet_01v8 [concat [fingers $MV2] {topc 0 botc 1 guard 1}] \
        [expr {$left + $margin}] $y3 left]
    set mfl [device sky130_fd_pr__nfet_01v8 [concat [fingers $MFL] {topc 1 botc 0 guard 1}] \
        [expr {[ux $mv2] + 0.4}] $y3 left]
    set height [expr {max([uy $mv2], [uy $mfl]) + $margin}]
    set right [expr {max([ux $mpn], [ux $rpn], [ux $rfl], [ux $mfl]) + $margin}]

    foreach name {mnd mpd mpn mv mv2 mfl} type {ndiffc pdiffc pdiffc ndiffc ndiffc ndiffc} \
            size [list $MNS $MPS $MPS $MV $MV2 $MFL] {
        lassign [strips [set $name] $type [dict get $size nf]] ${name}_x ${name}_y1 ${name}_y2
    }
    foreach name {rnd rv rpd rpn rfl} {lassign [ends [set $name]] ${name}_bottom ${name}_top}

    # NDS: MND sources down to RND.
    set nds [sources $mnd_x $mnd_y1 $mnd_y2 0]
    vwire m1 0 [expr {[uy $rnd_top] - 0.2}] $nds 0.6

    # PDS AND PNS: MPD and MPN sources up to RPD and RPN.
    set pds [sources $mpd_x $mpd_y1 $mpd_y2 1]
    vwire m1 [cx $mpd] $pds [expr {[ly $rpd_bottom] + 0.2}] 0.6
    set pns [sources $mpn_x $mpn_y1 $mpn_y2 1]
    vwire m1 [cx $mpn] $pns [expr {[ly $rpn_bottom] + 0.2}] 0.6

    # VR: MV sources down to RV.
    set vr [sources $mv_x $mv_y1 $mv_y2 0]
    vwire m1 0 [expr {[uy $rv_top] - 0.2}] $vr 0.6

    # FS: MFL sources down to RFL.
    set fs [sources $mfl_x $mfl_y1 $mfl_y2 0]
    vwire m1 [cx $rfl] [expr {[uy $rfl_top] - 0.2}] $fs 0.6

    # NB: MND gates and drains, over MPD to the MPN drains.
    set mnd_gate [gates $mnd]
    diode $mnd_x $mnd_y1 $mnd_y2 $mnd_gate
    set nb_low [drains $mnd_x $mnd_y1 $mnd_y2]
    set nb_mirror [drains $mpn_x $mpn_y1 $mpn_y2]
    set x [lindex [odds $mpn_x] 0]
    hwire m2 [lindex [odds $mnd_x] end] $x $nb_low 0.32
    vwire m2 $x $nb_mirror $nb_low 0.32

    # PB: MPD gates and drains, MPN gates, MV, MV2 and MFL drains.
    set mpd_gate [gates $mpd]
    set mpn_gate [gates $mpn]
    diode $mpd_x $mpd_y1 $mpd_y2 $mpd_gate
    set pb_low [drains $mpd_x $mpd_y1 $mpd_y2]
    set pb_middle [drains $mv_x $mv_y1 $mv_y2]
    set pb_high [drains $mv2_x $mv2_y1 $mv2_y2]
    set y [drains $mfl_x $mfl_y1 $mfl_y2]
    set x [expr {([ux $mv2] + [lx $mfl]) / 2}]
    hwire m2 [lindex [odds $mv2_x] end] $x $pb_high 0.32
    vwire m2 $x $pb_high $y 0.32
    hwire m2 $x [lindex [odds $mfl_x] 0] $y 0.32

    # VCTRL: MV and MV2 gates, tied across the rows and out to the left on metal2.
    set mv_gate [gates $mv]
    set mv2_gate [gates $mv2]
    foreach x [list [expr {[lx $mv2_gate] + 0.3}] [expr {[ux $mv2_gate] - 0.3}]] {
        vwire m1 $x [cy $mv_gate] [cy $mv2_gate]
    }
    set vctrl_x [expr {[lx $mv] + 0.3}]
    hwire m1 $vctrl_x [lx $mv_gate] [cy $mv_gate] 0.23
    via via1 $vctrl_x [cy $mv_gate]
    hwire m2 $left $vctrl_x [cy $mv_gate]

    # VG: MFL gates out to the right on metal2.
    set mfl_gate [gates $mfl]
    set vg_x [expr {[ux $mfl] - 0.3}]
    hwire m1 [ux $mfl_gate] $vg_x [cy $mfl_gate] 0.23
    via via1 $vg_x [cy $mfl_gate]
    hwire m2 $vg_x $right [cy $mfl_gate]

    # VSS: RAILS, STRAPS AND TIES
    rect m1 $left 0 $right $rail
    rect m1 $left [expr {$height - $rail}] $right $height
    # A strap down the left margin takes RND, MND, RV and MV. One down the right margin takes RFL.
    set strap_x [expr {$left + 0.5 + $strap / 2}]
    vwire m1 $strap_x [expr {[cy $rnd_bottom] - 0.3}] $height $strap
    foreach resistor [list $rnd_bottom $rv_bottom] {hwire m1 $strap_x [cx $resistor] [cy $resistor] 0.6}
    foreach device [list $mnd $mv] {
        set ring [extent psubdiffcont {*}$device]
        via mcon [expr {[lx $ring] + 0.085}] [expr {[ly $ring] + 0.085}]
        hwire m1 $strap_x [expr {[lx $ring] + 0.085}] [expr {[ly $ring] + 0.085}] 0.29
    }
    set x [expr {$right - 0.5 - $strap / 2}]
    vwire m1 $x [expr {[cy $rfl_bottom] - 0.3}] $height $strap
    hwire m1 [cx $rfl] $x [cy $rfl_bottom] 0.6
    # MV2 sources go straight up to the rail. MFL's ring goes up from its left corner only, because VG leaves over
    # the right one.
    set y [sources $mv2_x $mv2_y1 $mv2_y2 1]
    foreach x [evens $mv2_x] {vwire m1 $x $y $height 0.4}
    set ring [extent psubdiffcont {*}$mv2]
    foreach x [list [expr {[lx $ring] + 0.085}] [expr {[ux $ring] - 0.085}]] {
        via mcon $x [expr {[uy $ring] - 0.085}]
        vwire m1 $x [expr {[uy $ring] - 0.085}] $height 0.29
    }
    set ring [extent psubdiffcont {*}$mfl]
    via mcon [expr {[lx $ring] + 0.085}] [expr {[uy $ring] - 0.085}]
    vwire m1 [expr {[lx $ring] + 0.085}] [expr {[uy $ring] - 0.085}] $height 0.29

    # VDD: RAIL TIES AND STRAP
    # RPD and RPN reach the rail on metal1 only, down the gap between their wells, so that no via sits in series with
    # them. PB crosses the gap on metal2.
    foreach device [list $mpd $mpn] {
        set ring [extent nsubdiffcont {*}$device]
        foreach x [list [expr {[lx $ring] + 0.085}] [expr {[ux $ring] - 0.085}]] {
            via mcon $x [expr {[ly $ring] + 0.085}]
            vwire m1 $x 0 [expr {[ly $ring] + 0.085}] 0.29
        }
    }
    set y [expr {[uy $rpd_top] - 0.3}]
    hwire m1 [cx $rpd] [cx $rpn] $y 0.6
    vwire m1 [expr {([ux $mpd] + [lx $mpn]) / 2}] 0 $y 1.0
    set x1 [expr {[ux $mpd_gate] - 0.16}]
    set x2 [expr {[lx $mpn_gate] + 0.16}]
    via via1 $x1 [cy $mpd_gate]
    via via1 $x2 [cy $mpn_gate]
    hwire m2 $x1 $x2 [cy $mpd_gate] 0.32

    # PB AND NB RISERS ON METAL3
    # PB rises straight from MPD through the MV and MV2 drain wires to its port, NB from MND to its port.
    set pb_x [expr {max([lindex [odds $mpd_x] 0], [lindex [odds $mv_x] 0], [lindex [odds $mv2_x] 0])}]
    if {$pb_x > min([lindex [odds $mpd_x] end], [lindex [odds $mv_x] end], [lindex [odds $mv2_x] end])} {
        error "the PB drain wires do not overlap"
    }
    set top [expr {$height - 0.7}]
    jumper $pb_x $pb_low $top
    via via2 $pb_x $pb_middle
    via via2 $pb_x $pb_high
    vwire m2 $pb_x $top $height
    set nb_x [lindex [odds $mnd_x] 0]
    jumper $nb_x $nb_low $top
    vwire m2 $nb_x $top $height

    # PINS
    foreach {name layer x y} [list VDD m1 $left [expr {$rail / 2}] VSS m1 $left [expr {$height - $rail / 2}] \
            PB m2 $pb_x $height NB m2 $nb_x $height VG m2 $right [cy $mfl_gate] VCTRL m2 $left [cy $mv_gate]] {
        pin $name $layer $x $y
    }
    foreach {name x y} [list PDS [cx $mpd] $pds PNS [cx $mpn] $pns NDS 0 $nds FS [cx $rfl] $fs VR 0 $vr] {
        pin $name m1 $x $y 0
    }
}

# VCO CLOCK
# Restoring CK buffer on R1 and its dummy on R2.
proc vco_clock {} {
    foreach name {rail inverter_columns} {upvar #0 $name $name}
    start vco_clock
    # PLAN
    # R1's riser is the origin and R2's sits one ring stage to the right. MB1 hangs off R1 and MD off R2, mirrored
    # about the cell's centre, so both ring nodes see the same gates and wire. MB2 sits left of MD, 1.5 clear for the
    # nwell spacing (nwell.2a).
    set r2 [expr {[dict get $::row right] - [dict get $::row left]}]
    set margin 1.5
    set left_edge -0.8
    set right_edge [expr {$r2 - $left_edge}]

    # COLUMNS
    set x [expr {$left_edge + $margin}]
    for {set i 0} {$i < $inverter_columns} {incr i} {
        set column [clock_column $x $margin left]
        lappend mb1 $column
        set x [ux [dict get $column box]]
    }
    set column_width [expr {[ux [dict get [lindex $mb1 0] box]] - [lx [dict get [lindex $mb1 0] box]]}]
    foreach column [lreverse $mb1] {
        lappend md [clock_column [expr {$r2 - [dict get $column gate]}] $margin]
    }
    set mb2_x [expr {[lx [dict get [lindex $md 0] box]] - 1.5 - $column_width / 2}]
    if {$mb2_x - $column_width / 2 < $x + 1.5} {error "the ring stage is too narrow for MB2 between MB1 and MD"}
    set mb2 [clock_column $mb2_x $margin]
    set height [expr {[uy [dict get $mb2 box]] + $margin}]
    set junction [dict get $mb2 junction]
    foreach column [concat $mb1 $md [list $mb2]] {
        lassign [dict get $column tie] x y
        vwire m1 $x $y $height 0.29
    }

    # R1 TO MB1, R2 TO MD
    node_riser 0 $junction $height
    node_riser $r2 $junction $height
    hwire m1 0 [dict get [lindex $mb1 end] gate] $junction
    hwire m1 [dict get [lindex $md 0] gate] $r2 $junction

    # CKB: MB1 drains to the MB2 gate, met on metal1 left of MB2's drain. The drain buses run across the nfets,
    # away from the gate bars, so that CKB and DUMMY do not couple onto the ring nodes.
    set bus [dict get $mb2 n_mid]
    set tap [expr {$mb2_x - 0.6}]
    hwire m2 [dict get [lindex $mb1 0] drain] $tap $bus 0.32
    vwire m2 $tap $junction $bus 0.32
    via via1 $tap $junction
    hwire m1 $tap $mb2_x $junction

    # DUMMY: MD drains joined.
    hwire m2 [dict get [lindex $md 0] drain] [dict get [lindex $md end] drain] $bus 0.32

    # CK: MB2 drain over MD to the top edge near the right end.
    set track [expr {$height - $rail - 0.6}]
    set ck_x [expr {$r2 - 1.0}]
    set drain [dict get $mb2 drain]
    vwire m2 $drain [dict get $mb2 n_mid] [expr {$track + 0.16}] 0.32
    hwire m2 $drain $ck_x $track 0.32
    vwire m2 $ck_x [expr {$track - 0.16}] $height 0.32

    # RAILS
    rect m1 $left_edge 0 $right_edge $rail
    rect m1 $left_edge [expr {$height - $rail}] $right_edge $height

    # PINS
    foreach {name layer x y} [list VDD m1 $left_edge [expr {$rail / 2}] VSS m1 $left_edge \
            [expr {$height - $rail / 2}] R1 m4 0 $height R2 m4 $r2 $height CK m2 $ck_x $height] {
        pin $name $layer $x $y
    }
    pin CKB m2 [expr {($tap + [dict get [lindex $mb1 end] drain]) / 2}] $bus 0
    pin DUMMY m2 [expr {([dict get [lindex $md 0] drain] + [dict get [lindex $md end] drain]) / 2}] $bus 0
}

# VCO MID
# Mid-supply divider for the bank plates' resistors.
proc vco_mid {} {
    foreach name {rail RM RM_segments CMID plate_lap plate_clear} {upvar #0 $name $name}
    start vco_mid
    if {$RM_segments % 2 == 0} {error "RM needs an odd number of segments"}
    set margin 1.5

    # DIVIDER
    # Both resistors share one row and one guard ring, RM2 on the left from VSS at the top, RM1 on the right down
    # to VDD at the bottom. They meet at MID in the middle.
    set w [expr {double([dict get $RM w])}]
    set count [expr {2 * $RM_segments}]
    set segment [list w $w l [expr {double([dict get $RM l]) / $RM_segments}] nx $count guard 1]
    set r [device sky130_fd_pr__res_high_po_0p35 $segment $margin $margin left]
    set width [expr {[ux $r] + $margin}]
    set height [expr {[uy $r] + $margin}]
    lassign [ends $r] lower upper
    set pitch [expr {([ux $lower] - [lx $lower] - $w) / ($count - 1)}]
    for {set i 0} {$i < $count} {incr i} {lappend xs [expr {[lx $lower] + $w / 2 + $i * $pitch}]}
    set bottom [cy $lower]
    set top [cy $upper]

    # SERIES JOINTS
    # Within each resistor the joints alternate bottom and top, starting at the bottom.
    foreach first [list 0 $RM_segments] {
        for {set j 0} {$j < $RM_segments - 1} {incr j} {
            set i [expr {$first + $j}]
            hwire m1 [lindex $xs $i] [lindex $xs [expr {$i + 1}]] [expr {$j % 2 ? $top : $bottom}] 0.6
        }
    }

    # VSS AND VDD ENDS, RING TIES
    # Both bulks are VSS through the ring. RM1's VDD end crosses the ring's bottom side on metal1.
    vwire m1 [lindex $xs 0] $top $height 0.6
    vwire m1 [lindex $xs end] 0 $bottom 0.6
    # The middle tie sits under CMID's centre and also takes its plate.
    set cap_x [expr {([lindex $xs $RM_segments] + [lindex $xs end]) / 2}]
    set ring [extent psubdiffcont {*}$r]
    set tie_y [expr {[uy $ring] - 0.085}]
    set ties [list [expr {[lx $ring] + 0.3}] $cap_x [expr {[ux $ring] - 0.3}]]
    foreach x $ties {
        via mcon $x $tie_y
        vwire m1 $x $tie_y $height 0.29
    }

    # MID: RM2's bottom end up to RM1's top end on metal2.
    set left_end [lindex $xs [expr {$RM_segments - 1}]]
    set right_end [lindex $xs $RM_segments]
    via via1 $left_end $bottom
    via via1 $right_end $top
    vwire m2 $left_end [expr {$bottom - 0.185}] [expr {$top + 0.185}] 0.37
    hwire m2 $left_end $right_end $top 0.37

    # CMID
    # The MiM sits over RM1, its metal3 bottom plate on VSS and its top plate on MID. The plate runs up to a via
    # stack on the middle ring tie.
    set cw [expr {double([dict get $CMID w])}]
    set cl [expr {double([dict get $CMID l])}]
    set cap_y [expr {$height / 2}]
    unit $cap_x $cap_y $cw $cl
    set stack_y [expr {$height - $rail - 0.6}]
    rect m3 [expr {$cap_x - $cw / 2 - $plate_lap}] [expr {$cap_y - $cl / 2 - $plate_lap}] \
        [expr {$cap_x + $cw / 2 + $plate_lap}] [expr {$cap_y + $cl / 2 + $plate_lap}]
    vwire m3 $cap_x $cap_y [expr {$stack_y + 0.19}] 0.38
    via via1 $cap_x $stack_y
    via via2 $cap_x $stack_y

    # MID to the top plate on metal4, and out to the left edge on metal3. The stack sits 1.34 clear of the MiM
    # (capm.11).
    set mid_y $cap_y
    if {$cap_x - $cw / 2 - $left_end < $plate_clear + 0.19} {error "the MID stack is too close to CMID"}
    stack $left_end $mid_y
    hwire m4 $left_end $cap_x $mid_y
    hwire m3 0 $left_end $mid_y

    # RAILS
    rect m1 0 0 $width $rail
    rect m1 0 [expr {$height - $rail}] $width $height

    # PINS
    foreach {name layer x y} [list VDD m1 0 [expr {$rail / 2}] VSS m1 0 [expr {$height - $rail / 2}] \
            MID m3 0 $mid_y] {
        pin $name $layer $x $y
    }
}

# VCO
# The ring row holds the three stages and the tap, abutted. The clock cell sits under the row, where R1 and R2 drop
# into it on metal4 at their junctions, and the bias cells under that. R3 rises at the tap's input and comes back on
# metal4 through the row, between the banks and the MID bus, to the first stage's input. The mid-supply cell sits over
# the first stage, and PB and NB come up left of the row to its buses.
proc vco {} {
    foreach name {rail} {upvar #0 $name $name}
    start vco
    set left [dict get $::row left]
    set width [expr {[dict get $::row right] - $left}]
    set height [dict get $::row height]
    set signal [dict get $::row signal]

    # RING ROW
    set nodes {R1 R2 R3 TAP}
    foreach k {0 1 2 3} {place vco_stage [expr {$k * $width}] 0}
    set right [expr {$left + 4 * $width}]
    set junction [lmap k {1 2 3} {expr {$left + $k * $width}}]
    set back [expr {$left - 0.5}]

    # CLOCK CELL
    # Its VSS rail lies on the row's, and its origin is R1's junction.
    set box [bounds vco_clock]
    set clock [place vco_clock [lindex $junction 0] [expr {$rail - [uy $box]}]]

    # BIAS CELLS
    # Under the clock cell, clear of its VDD rail. PB and NB leave the floor cell 2 um left of the row.
    set below [expr {[ly $clock] - 1.5}]
    set box [bounds vco_pbias]
    lassign [at vco_pbias PB] pb_x
    lassign [at vco_pbias NB] nb_x
    set pbias [place vco_pbias [expr {$left - 2 - max($pb_x, $nb_x)}] [expr {$below - [uy $box]}]]
    set box [bounds vco_filter]
    set filter [place vco_filter [expr {[ux $pbias] + 3 - [lx $box]}] [expr {$below - [uy $box]}]]

    # MID-SUPPLY CELL
    # Its VDD rail lies on the row's.
    set box [bounds vco_mid]
    set mid [place vco_mid [expr {$left + 1 - [lx $box]}] [expr {$height - $rail - [ly $box]}]]

    # RING NODES ON METAL4
    # R3 runs 2.9 um under the MID bus, clear of the banks' metal4 and of the stacks at R1's and R2's junctions.
    set return_y [expr {[dict get $::row mid] - 2.9}]
    foreach x $junction {stack $x $signal}
    foreach node {R1 R2} x [lrange $junction 0 1] {
        lassign [at vco_clock $node $clock] pin_x pin_y
        if {abs($pin_x - $x) > 0.01} {error "the clock cell's $node is at $pin_x, not under its junction at $x"}
        vwire m4 $x $pin_y $signal
    }
    vwire m4 [lindex $junction 2] $signal [expr {$return_y + 0.15}]
    hwire m4 $back [lindex $junction 2] $return_y
    vwire m4 $back $signal [expr {$return_y + 0.15}]
    stack $back $signal
    hwire m2 [expr {$back - 0.2}] $left $signal 0.32

    # PB AND NB
    foreach net {PB NB} {
        lassign [at vco_pbias $net $pbias] x y
        set bus [dict get $::row [string tolower $net]]
        vwire m2 $x $y [expr {$bus + 0.16}]
        via via1 $x $bus
        hwire m1 $x [expr {$left + 0.2}] $bus
        pin $net m2 $x [expr {$bus - 0.3}] 0
    }

    # VG
    lassign [at vco_pbias VG $pbias] x1 y1
    lassign [at vco_filter VG $filter] x2 y2
    set x [expr {([ux $pbias] + [lx $filter]) / 2}]
    hwire m2 $x1 [expr {$x + 0.15}] $y1
    vwire m2 $x $y1 $y2
    hwire m2 [expr {$x - 0.15}] $x2 $y2
    pin VG m2 $x [expr {($y1 + $y2) / 2}] 0

    # MID
    # Up on metal3 left of the row, clear of R3's stack, and across to the cell's pin.
    lassign [at vco_mid MID $mid] x y
    set mid_y [dict get $::row mid]
    set mid_x [expr {$left - 1.2}]
    hwire m3 $mid_x [expr {$left + 0.2}] $mid_y
    vwire m3 $mid_x [expr {min($mid_y, $y) - 0.15}] [expr {max($mid_y, $y) + 0.15}]
    hwire m3 $mid_x $x $y
    pin MID m3 [expr {$left - 0.5}] $mid_y 0

    # SUPPLIES
    # VDD comes down the left side from the row's rail to the clock cell's and the bias cells' bottom rails. VSS comes
    # down the right side from the mid-supply cell's top rail, past the row's rail, to the bias cells' top rails.
    set vdd_x [expr {min([lx $pbias], $mid_x) - 2}]
    set bottom [expr {min([ly $pbias], [ly $filter])}]
    rect m1 [ux $pbias] [expr {max([ly $pbias], [ly $filter])}] [lx $filter] $bottom
    foreach cell [list $pbias $filter] {
        rect m1 [expr {[ux $pbias] - 0.1}] [ly $cell] [expr {[lx $filter] + 0.1}] [expr {[ly $cell] + $rail}]
    }
    rect m1 [expr {[ux $pbias] - 0.1}] [expr {$below - $rail}] [expr {[lx $filter] + 0.1}] $below
    rect m1 [expr {$vdd_x - 1}] [ly $pbias] [expr {[lx $pbias] + 0.1}] [expr {[ly $pbias] + $rail}]
    rect m1 [expr {$vdd_x - 1}] [ly $pbias] $vdd_x $height
    rect m1 [expr {$vdd_x - 1}] [expr {$height - $rail}] [expr {$left + 0.1}] $height
    rect m1 [expr {$vdd_x - 1}] [ly $clock] [expr {[lx $clock] + 0.1}] [expr {[ly $clock] + $rail}]
    set vss_x [expr {max($right, [ux $filter]) + 1}]
    rect m1 [expr {[ux $mid] - 0.1}] [expr {[uy $mid] - $rail}] [expr {$vss_x + 1}] [uy $mid]
    rect m1 $vss_x [expr {$below - $rail}] [expr {$vss_x + 1}] [uy $mid]
    rect m1 [expr {$right - 0.1}] 0 [expr {$vss_x + 1}] $rail
    rect m1 [expr {[ux $filter] - 0.1}] [expr {$below - $rail}] [expr {$vss_x + 1}] $below

    # PORTS AND PROBED NETS
    # Ports and the nets that benches probe carry the schematic's names on metal of this cell. The ports are made in
    # the schematic's order, which Magic's extraction keeps.
    dict set ports VDD [list m1 [expr {$vdd_x - 0.5}] [expr {$height / 2}]]
    dict set ports VSS [list m1 [expr {$vss_x + 0.5}] [expr {$height / 2}]]
    foreach {cell net} {vco_pbias VCTRL vco_filter NBIAS vco_filter BYPASS vco_filter VREF} {
        lassign [at $cell $net [set [string range $cell 4 end]]] x y
        hwire m2 [expr {$x - 0.3}] [expr {$x + 0.3}] $y
        dict set ports $net [list m2 $x $y]
    }
    # CK's pin meets the row's edge, so its label sits 0.3 under it, clear of BAND0.
    lassign [at vco_clock CK $clock] x y
    vwire m2 $x [expr {$y - 0.6}] $y
    dict set ports CK [list m2 $x [expr {$y - 0.3}]]
    hwire m2 [expr {$right - 0.4}] $right $signal 0.32
    dict set ports TAP [list m2 [expr {$right - 0.2}] $signal]
    foreach y [dict get $::row band] bit {0 1 2 3} {
        hwire m2 $left [expr {$left + 0.4}] $y
        dict set ports BAND$bit [list m2 [expr {$left + 0.2}] $y]
    }
    foreach net {VDD VSS NBIAS BYPASS VCTRL BAND3 BAND2 BAND1 BAND0 CK TAP} {pin $net {*}[dict get $ports $net]}
    pin VREF {*}[dict get $ports VREF] 0
    foreach node {R1 R2 R3} x [concat [lrange $junction 0 1] [list $back]] {pin $node m2 $x $signal 0}
    foreach node $nodes k {0 1 2 3} {
        foreach plate [dict get $::row plates] bit {0 1 2 3} {
            lassign $plate x y
            set x [expr {$x + $k * $width}]
            hwire m3 [expr {$x - 0.5}] [expr {$x + 0.5}] $y
            pin ${node}S$bit m3 $x $y 0
        }
    }
}

# MAIN
# Magic goes on at its prompt after a script error and then exits with 0, so errors end the run here.
if {[catch {
    set out [file normalize [file join [file dirname [info script]] .. build layout]]
    file mkdir $out
    cd $out
    stage
    vco_filter
    vco_pbias
    vco_clock
    vco_mid
    vco
    writeall force
    # The GDS is for the picture. signoff checks and extracts the .mag files.
    load vco
    gds write vco
}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
