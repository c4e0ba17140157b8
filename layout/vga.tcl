# vga cell: degenerated pair, triode shunts, loads and CMFB, from the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vga.tcl

drc off
cellname rename (UNNAMED) vga
load vga
units microns
set geometry [dict create]

# painting
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# The via box is 0.2 um; the cut is drawn 5 nm inside it, and the kit wants 10 nm of metal
# around the cut with a 50 nm end cap, so each via gets pads of its own.
proc via {cut lower upper x y {along x}} {
    lassign [expr {$along eq "x" ? {0.16 0.11} : {0.11 0.16}}] dx dy
    rect $lower [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect $upper [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via1 {x y {along x}} { via via1 m1 m2 $x $y $along }
# Metal1 up to Metal3, with a Metal2 pad large enough for its minimum area
proc stack13 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y}]
    rect via2 [expr {$x - 0.1}] [expr {$y}] [expr {$x + 0.1}] [expr {$y + 0.2}]
}
proc via2 {x y {along x}} { via via2 m2 m3 $x $y $along }
proc via3 {x y {along x}} { via via3 m3 m4 $x $y $along }

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $name c $layer
}

# devices
# Each is placed by its centre. Source and drain strips carry Metal2 from the generator;
# gate bars are Metal1 only, because Metal2 there would sit 0.15 um from the strips.
proc mos {name type w l nf cx cy {extra {}}} {
    global geometry
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 conn_gates 1 viagate 0 {*}$extra
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}] [expr {$cy - ($y2 - $y1) / 2.0}]
    select clear
    dict set geometry $name [list $cx $cy $w $l $nf [expr {$l + 0.38}]]
}

proc strip {name k} {
    lassign [dict get $::geometry $name] cx cy w l nf pitch
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}

proc finger {name k} {
    lassign [dict get $::geometry $name] cx cy w l nf pitch
    return [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
}

proc bar {name side} {
    lassign [dict get $::geometry $name] cx cy w l nf pitch
    return [expr {$side eq "top" ? $cy + $w / 2.0 + 0.22 : $cy - $w / 2.0 - 0.22}]
}

# Gate pickup: via1 on the bar in the middle of finger k, a Metal2 riser away from the
# strips, and via2 to a Metal3 rail at the returned height.
proc gate {name k side} {
    set x [finger $name $k]
    set y [bar $name $side]
    set sign [expr {$side eq "top" ? 1 : -1}]
    rect m1 [expr {$x - 0.11}] [expr {$y - 0.16}] [expr {$x + 0.11}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set rail [expr {$y + $sign * 0.5}]
    rect m2 [expr {$x - 0.1}] [expr {min($y, $rail) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $rail) + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$rail - 0.1}] [expr {$x + 0.1}] [expr {$rail + 0.1}]
    return $rail
}

# Source or drain strip k onto a Metal3 rail at height y
proc tap {name k y} {
    set x [strip $name $k]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Dummy: gate bars and every strip joined in Metal1
proc dummy_short {name} {
    lassign [dict get $::geometry $name] cx cy w l nf pitch
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip $name $k]
        rect m1 [expr {$x - 0.15}] [expr {$cy - $w / 2.0 - 0.3}] [expr {$x + 0.15}] [expr {$cy + $w / 2.0 + 0.3}]
    }
}

# substrate and well ties
# A 0.7 um tap diffusion with a 0.3 um contact strip down its middle
proc ring {tap x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $tap]
    foreach {layer inset width} [list $tap 0 0.7 $contact 0.2 0.3] {
        set a [expr {$x1 + $inset}]
        set b [expr {$y1 + $inset}]
        set c [expr {$x2 - $inset}]
        set d [expr {$y2 - $inset}]
        rect $layer $a $b $c [expr {$b + $width}]
        rect $layer $a [expr {$d - $width}] $c $d
        rect $layer $a $b [expr {$a + $width}] $d
        rect $layer [expr {$c - $width}] $b $c $d
    }
}

# ---------------------------------------------------------------- tails
# Two rows, common centroid: A is the S1 tail, B the S2 tail, M the bias diode.
# Every unit is two 10 um fingers around its drain strip, so the sources sit at the unit ends.
set tail_rows {
    {0.0  {D A B B A M A B B A D}}
    {11.6 {D B A A B X B A A B D}}
}
set tail_x {-45.61 -36.05 -26.49 -16.93 -7.37 0.0 7.37 16.93 26.49 36.05 45.61}

foreach row $tail_rows {
    lassign $row y pattern
    set ib_rail [expr {$y + 5.72}]
    set vss_rail [expr {$y + 3.0}]
    set s1_rail [expr {$y + 1.0}]
    set s2_rail [expr {$y - 1.0}]
    foreach kind $pattern x $tail_x {
        set name "tail_[string map {. p - m} $x]_[expr {int($y)}]"
        if {$kind in {M X}} {
            mos $name sg13_lv_nmos 10 4 1 $x $y
        } else {
            mos $name sg13_lv_nmos 10 4 2 $x $y
        }
        switch $kind {
            A - B {
                tap $name 0 $vss_rail
                tap $name 2 $vss_rail
                tap $name 1 [expr {$kind eq "A" ? $s1_rail : $s2_rail}]
                gate $name 0 top
                gate $name 1 top
            }
            M {
                # diode: drain strip joined to the gate bar in Metal1
                set sx [strip $name 0]
                rect m1 [expr {$sx - 0.15}] [expr {$y + 4.8}] [expr {$sx + 0.15}] [expr {$y + 5.3}]
                tap $name 1 $vss_rail
                gate $name 0 top
            }
            D - X {
                dummy_short $name
                lassign [dict get $geometry $name] cx cy w l nf
                for {set k 0} {$k <= $nf} {incr k} { tap $name $k $vss_rail }
            }
        }
    }
    hwire m3 $ib_rail -46.5 46.5 0.3
    hwire m3 $vss_rail -51.35 51.35 0.6
    stack13 -51.35 $vss_rail
    stack13 51.35 $vss_rail
    hwire m3 $s1_rail -41 41 0.6
    hwire m3 $s2_rail -41 41 0.6
}
ring psd -51.7 -6.7 51.7 18.8

# ---------------------------------------------------------------- input pair
# A is M1 (INP, S1, OUTN), B is M2 (INN, S2, OUTP); two 8 um fingers a unit.
set pair_y 25.0
set pair_pattern {D A B B A A B B A A B B A A B B A D}
for {set slot 0} {$slot < 18} {incr slot} {
    set kind [lindex $pair_pattern $slot]
    set x [expr {($slot - 8.5) * 2.56}]
    set name "pair_$slot"
    mos $name sg13_lv_nmos 8 0.5 2 $x $pair_y
    switch $kind {
        A {
            tap $name 0 [expr {$pair_y - 1.6}]
            tap $name 2 [expr {$pair_y - 1.6}]
            tap $name 1 [expr {$pair_y + 1.6}]
            gate $name 0 top
            gate $name 1 top
        }
        B {
            tap $name 0 [expr {$pair_y - 2.8}]
            tap $name 2 [expr {$pair_y - 2.8}]
            tap $name 1 [expr {$pair_y + 2.8}]
            gate $name 0 bottom
            gate $name 1 bottom
        }
        D {
            dummy_short $name
        }
    }
}
# dummies to the ring
rect m1 -23.85 [expr {$pair_y - 0.3}] -22.5 [expr {$pair_y + 0.3}]
rect m1 22.5 [expr {$pair_y - 0.3}] 23.85 [expr {$pair_y + 0.3}]
hwire m3 [expr {$pair_y + 2.8}] -21 21 0.5
hwire m3 [expr {$pair_y + 1.6}] -21 21 0.5
hwire m3 [expr {$pair_y - 1.6}] -21 21 0.5
hwire m3 [expr {$pair_y - 2.8}] -21 21 0.5
hwire m3 [expr {$pair_y + 4.72}] -21 21 0.3
hwire m3 [expr {$pair_y - 4.72}] -21 21 0.3
ring psd -24.2 18.1 24.2 32.0

# ---------------------------------------------------------------- loads
# A is ML1 (OUTN), B is ML2 (OUTP); gates on PG, sources on VDD.
# 1 um fingers at a 3.56 um slot pitch; the row's ends, rails and ring follow the pitch.
set load_y 42.0
set load_l 1.0
set load_pitch 3.56
set load_edge [expr {4.5 * $load_pitch + 2.33}]
set load_pattern {D A B B A A B B A D}
for {set slot 0} {$slot < 10} {incr slot} {
    set kind [lindex $load_pattern $slot]
    set x [expr {($slot - 4.5) * $load_pitch}]
    set name "load_$slot"
    mos $name sg13_lv_pmos 8 $load_l 2 $x $load_y
    if {$kind eq "D"} {
        dummy_short $name
        continue
    }
    tap $name 0 [expr {$load_y + 2.8}]
    tap $name 2 [expr {$load_y + 2.8}]
    tap $name 1 [expr {$load_y - ($kind eq "A" ? 1.6 : 2.8)}]
    gate $name 0 top
    gate $name 1 top
}
set rail_end [expr {3.5 * $load_pitch + 1.5}]
rect m1 [expr {-$load_edge}] [expr {$load_y - 0.3}] [expr {-$load_edge + 1.35}] [expr {$load_y + 0.3}]
rect m1 [expr {$load_edge - 1.35}] [expr {$load_y - 0.3}] $load_edge [expr {$load_y + 0.3}]
hwire m3 [expr {$load_y + 2.8}] [expr {-$load_edge}] $load_edge 0.5
hwire m3 [expr {$load_y - 1.6}] [expr {-$rail_end}] $rail_end 0.5
hwire m3 [expr {$load_y - 2.8}] [expr {-$rail_end}] $rail_end 0.5
hwire m3 [expr {$load_y + 4.72}] [expr {-$rail_end}] $rail_end 0.3
rect nwell [expr {-$load_edge - 0.75}] 35.4 [expr {$load_edge + 0.75}] 48.6
ring nsd [expr {-$load_edge - 0.35}] 35.8 [expr {$load_edge + 0.35}] 48.2
stack13 [expr {-$load_edge}] [expr {$load_y + 2.8}]
stack13 $load_edge [expr {$load_y + 2.8}]

# ---------------------------------------------------------------- load resistors
# 16 segments a side in ABBA order: A is RL2 (OUTN to CT), B is RL1 (OUTP to CT).
# The generator's own guard ring sits 0.2 um from its EXTBlock, under the kit's 0.31 um,
# so the array is drawn bare with a ring of ours around it.
# Neighbours in a chain are bridged in Metal1. The three-pitch hops go over the other
# chain's pads in Metal3, because the generator puts Metal2 on every pad.
set rl_y 71.0
set rl_pitch 1.18
set rl_half 19.2625
box 0 0 0 0
magic::gencell sg13g2::rsil rl w 1 l 38.125 nx 32 guard 0 bar 0
select cell rl
lassign [box values] x1 y1 x2 y2
move to [expr {-($x2 - $x1) / 2.0}] [expr {$rl_y - ($y2 - $y1) / 2.0}]
select clear

proc rl_x {position} { expr {($position - 15.5) * $::rl_pitch} }
proc rl_pad {end} { expr {$end eq "top" ? $::rl_y + $::rl_half : $::rl_y - $::rl_half} }

proc chain {positions first_end} {
    set end $first_end
    for {set k 0} {$k < [llength $positions] - 1} {incr k} {
        set a [lindex $positions $k]
        set b [lindex $positions [expr {$k + 1}]]
        set y [rl_pad $end]
        if {$b - $a == 1} {
            rect m1 [rl_x $a] [expr {$y - 0.105}] [rl_x $b] [expr {$y + 0.105}]
        } else {
            foreach position [list $a $b] {
                set x [rl_x $position]
                rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            }
            rect m3 [expr {[rl_x $a] - 0.18}] [expr {$y - 0.15}] [expr {[rl_x $b] + 0.18}] [expr {$y + 0.15}]
        }
        set end [expr {$end eq "top" ? "bottom" : "top"}]
    }
}
set rl_a {}
set rl_b {}
for {set group 0} {$group < 8} {incr group} {
    lappend rl_a [expr {4 * $group}] [expr {4 * $group + 3}]
    lappend rl_b [expr {4 * $group + 1}] [expr {4 * $group + 2}]
}
chain $rl_a top
chain $rl_b top
# centre tap: the two chains meet at the right-hand bottom pads
set y [rl_pad bottom]
rect m1 [rl_x 30] [expr {$y - 0.105}] [rl_x 31] [expr {$y + 0.105}]
ring psd -20.05 [expr {$rl_y - 20.65}] 20.05 [expr {$rl_y + 20.65}]

# ---------------------------------------------------------------- gain shunts
# Source strips of each shunt rise to S2 and fall to S1 in Metal3; the gates join VC on a
# Metal2 rail. The short devices are too narrow for a riser between strips, so each gate
# bar gets a Metal1 stub straight up.
set shunt_y -14.0
# Placed right to left from shunt_1, each 1 um clear of the next, so that a change of
# length moves the shorter shunts and their rails and ring with it.
set shunts {
    shunt_1 8 6 2
    shunt_2 1 2 1
    shunt_3 0.35 1 1
    shunt_4 0.13 6 1
}
set edge 21.53          ;# right edge of shunt_1, centred at x = 13 um
foreach {name l w nf} $shunts {
    # the generator's device is nf strip pitches plus 0.3 um wide
    set half [expr {($nf * ($l + 0.38) + 0.3) / 2.0}]
    mos $name sg13_lv_nmos $w $l $nf [expr {$edge - $half}] $shunt_y {botc 0}
    set edge [expr {$edge - 2.0 * $half - 1.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip $name $k]
        rect via2 [expr {$sx - 0.1}] [expr {$shunt_y - 0.1}] [expr {$sx + 0.1}] [expr {$shunt_y + 0.1}]
        if {$k % 2 == 0} {
            vwire m3 $sx [expr {$shunt_y + 0.1}] -19.0 0.28
        } else {
            vwire m3 $sx [expr {$shunt_y - 0.1}] -9.0 0.28
        }
    }
    set fx [finger $name 0]
    set top [bar $name top]
    rect m1 [expr {$fx - 0.11}] [expr {$top - 0.1}] [expr {$fx + 0.11}] -9.84
    rect via1 [expr {$fx - 0.1}] -10.1 [expr {$fx + 0.1}] -9.9
}
# the rails start at the left-hand strip of the last (leftmost) shunt
set left [strip shunt_4 0]
hwire m2 -10.0 [finger shunt_4 0] 40.0 0.3
hwire m3 -19.0 $left 21.5 0.5
hwire m3 -9.0 $left 21.5 0.5
set shunt_ring [expr {$edge + 1.0 - 1.2}]
ring psd $shunt_ring -18.3 22.8 -7.9

# ---------------------------------------------------------------- degeneration resistor
# 20 segments in one chain from S1 at the left to S2 at the right, both ends at the bottom
set rd_x -35.0
set rd_y -31.0
box 0 0 0 0
magic::gencell sg13g2::rsil rd w 0.5 l 43 nx 20 guard 0 bar 0
select cell rd
lassign [box values] x1 y1 x2 y2
move to [expr {$rd_x - ($x2 - $x1) / 2.0}] [expr {$rd_y - ($y2 - $y1) / 2.0}]
select clear
proc rd_x {segment} { expr {$::rd_x + ($segment - 9.5) * 0.68} }
for {set k 0} {$k < 19} {incr k} {
    set y [expr {$k % 2 == 0 ? $rd_y + 21.7 : $rd_y - 21.7}]
    rect m1 [rd_x $k] [expr {$y - 0.105}] [rd_x [expr {$k + 1}]] [expr {$y + 0.105}]
}
# The generator's Metal2 on each pad is under the minimum area.
for {set k 0} {$k < 20} {incr k} {
    foreach y [list [expr {$rd_y + 21.7}] [expr {$rd_y - 21.7}]] {
        rect m2 [expr {[rd_x $k] - 0.18}] [expr {$y - 0.21}] [expr {[rd_x $k] + 0.18}] [expr {$y + 0.21}]
    }
}
ring psd [expr {$rd_x - 7.95}] [expr {$rd_y - 23.1}] [expr {$rd_x + 7.95}] [expr {$rd_y + 23.1}]
set pad [expr {$rd_y - 21.7}]
rect via2 [expr {[rd_x 0] - 0.1}] [expr {$pad - 0.1}] [expr {[rd_x 0] + 0.1}] [expr {$pad + 0.1}]
rect via2 [expr {[rd_x 19] - 0.1}] [expr {$pad - 0.1}] [expr {[rd_x 19] + 0.1}] [expr {$pad + 0.1}]
vwire m3 [rd_x 0] $pad -56.0 0.3
hwire m3 -56.0 [rd_x 0] -1.2 0.5
vwire m3 [rd_x 19] $pad -55.0 0.3
hwire m3 -55.0 [rd_x 19] 1.2 0.5

# ---------------------------------------------------------------- core trunks
# S1 and S2 run up the middle in Metal4, the outputs beside them.
vwire m4 -1.2 -56.0 23.4 0.6
vwire m4 1.2 -55.0 22.2 0.6
foreach y {-56.0 -19.0 1.0 12.6 23.4} { via3 -1.2 $y }
foreach y {-55.0 -9.0 -1.0 10.6 22.2} { via3 1.2 $y }

set rl_bottom [expr {$rl_y - $rl_half}]
foreach {position net rise} {0 outn 49.2 1 outp 50.0} {
    set x [rl_x $position]
    rect via2 [expr {$x - 0.1}] [expr {$rl_bottom - 0.1}] [expr {$x + 0.1}] [expr {$rl_bottom + 0.1}]
    vwire m3 $x $rl_bottom $rise 0.3
}
hwire m3 49.2 [rl_x 0] -3.0 0.5
hwire m3 50.0 [rl_x 1] 3.0 0.5
vwire m4 -3.0 26.6 49.2 0.6
vwire m4 3.0 27.8 50.0 0.6
foreach y {26.6 40.4 49.2} { via3 -3.0 $y }
foreach y {27.8 39.2 50.0} { via3 3.0 $y }

# centre tap to the CMFB
set x [rl_x 31]
rect via2 [expr {$x - 0.1}] [expr {$rl_bottom - 0.1}] [expr {$x + 0.1}] [expr {$rl_bottom + 0.1}]
vwire m3 $x $rl_bottom 49.2 0.3
hwire m3 49.2 $x 22.0 0.5
vwire m4 22.0 49.2 104.72 0.6
via3 22.0 49.2

# supplies and bias
vwire m4 -49.0 -13.0 96.0 0.8
foreach y {-13.0 3.0 14.6 71.0 96.0} { via3 -49.0 $y }
hwire m3 -13.0 -49.0 [expr {$shunt_ring + 0.35}] 0.5
stack13 [expr {$shunt_ring + 0.35}] -13.0
stack13 [expr {$rd_x - 7.6}] -13.0
hwire m3 71.0 -49.0 -19.7 0.5
stack13 -19.7 71.0
vwire m4 46.0 5.72 115.18 0.6
foreach y {5.72 17.32 115.18} { via3 46.0 $y }

# ---------------------------------------------------------------- CMFB, NMOS side
# Input pair in ABBA order with dummies: A is MC1 (CT, FA), B is MC2 (VCM, FB).
set cm_y 99.0
foreach {kind x} {D -22.95 A -13.77 B -4.59 B 4.59 A 13.77 D 22.95} {
    set name "cmfb_pair_[string map {. p - m} $x]"
    mos $name sg13_lv_nmos 10 8 1 $x $cm_y
    switch $kind {
        A {
            tap $name 0 [expr {$cm_y + 3.0}]
            tap $name 1 [expr {$cm_y - 1.5}]
            gate $name 0 top
        }
        B {
            tap $name 0 [expr {$cm_y + 1.5}]
            tap $name 1 [expr {$cm_y - 1.5}]
            gate $name 0 bottom
        }
        D {
            dummy_short $name
        }
    }
}
rect m1 -44.15 [expr {$cm_y - 0.3}] -27.0 [expr {$cm_y + 0.3}]
rect m1 27.0 [expr {$cm_y - 0.3}] 44.15 [expr {$cm_y + 0.3}]
hwire m3 [expr {$cm_y + 3.0}] -30.0 17.96 0.5
hwire m3 [expr {$cm_y + 1.5}] -8.78 30.0 0.5
hwire m3 [expr {$cm_y - 1.5}] -20.0 40.0 0.5
hwire m3 [expr {$cm_y + 5.72}] -13.77 22.0 0.3
hwire m3 [expr {$cm_y - 5.72}] -60.0 4.59 0.3

# Mirror bottoms: two stacks of four 2/10 um devices, sources at the row ends
set stack_y 108.5
mos stack_a sg13_lv_nmos 2 10 4 -21.2 $stack_y
mos stack_b sg13_lv_nmos 2 10 4 21.2 $stack_y
gate stack_a 1 bottom
gate stack_b 2 bottom
hwire m3 [expr {$stack_y - 1.72}] [finger stack_a 1] 26.39 0.3
rect m1 -44.15 [expr {$stack_y - 0.3}] [expr {[strip stack_a 0] + 0.1}] [expr {$stack_y + 0.3}]
rect m1 [expr {[strip stack_b 4] - 0.1}] [expr {$stack_y - 0.3}] 44.15 [expr {$stack_y + 0.3}]
foreach {name k} {stack_a 4 stack_b 0} {
    set sx [strip $name $k]
    rect via2 [expr {$sx - 0.1}] [expr {$stack_y - 0.1}] [expr {$sx + 0.1}] [expr {$stack_y + 0.1}]
    vwire m3 $sx [expr {$stack_y - 0.1}] 112.5 0.28
}

# Mirror tops MC7 (diode) and MC8, the CMFB tail MC0 and the PB sink MC12
set top_y 116.5
mos mirror_a sg13_lv_nmos 10 2 2 -3.5 $top_y
mos mirror_b sg13_lv_nmos 10 2 2 3.5 $top_y
tap mirror_a 0 112.5
tap mirror_a 2 112.5
tap mirror_b 0 112.5
tap mirror_b 2 112.5
hwire m3 112.5 [strip mirror_a 0] [strip stack_a 4] 0.5
hwire m3 112.5 [strip stack_b 0] [strip mirror_b 2] 0.5
tap mirror_a 1 120.0
tap mirror_b 1 120.0
set sx [strip mirror_a 1]
rect m1 [expr {$sx - 0.15}] [expr {$top_y + 4.8}] [expr {$sx + 0.15}] [expr {$top_y + 5.3}]
gate mirror_a 0 top
gate mirror_b 0 top
gate mirror_b 1 top
hwire m3 122.22 [finger mirror_a 0] [finger mirror_b 1] 0.3
hwire m3 120.0 -8.0 [strip mirror_a 1] 0.5
hwire m3 120.0 [strip mirror_b 1] 8.0 0.5

mos cmfb_tail sg13_lv_nmos 1.2 4 2 -20.0 $top_y {topc 0}
mos pb_sink sg13_lv_nmos 1.2 4 1 20.0 $top_y {topc 0}
gate cmfb_tail 0 bottom
gate cmfb_tail 1 bottom
gate pb_sink 0 bottom
hwire m3 115.18 [finger cmfb_tail 0] 46.0 0.3
tap cmfb_tail 0 $top_y
tap cmfb_tail 2 $top_y
hwire m3 $top_y [strip cmfb_tail 0] [strip cmfb_tail 2] 0.3
foreach {name k side} {cmfb_tail 1 -1 pb_sink 1 1} {
    set sx [strip $name $k]
    rect m1 [expr {$sx - 0.15}] [expr {$top_y + 0.4}] [expr {$sx + 0.15}] 118.6
    rect m1 [expr {$side < 0 ? -44.15 : $sx - 0.15}] 118.3 [expr {$side < 0 ? $sx + 0.15 : 44.15}] 118.6
}
via3 -20.0 $top_y
vwire m4 -20.0 [expr {$cm_y - 1.5}] $top_y 0.6
via3 -20.0 [expr {$cm_y - 1.5}]
tap pb_sink 0 $top_y
via3 [strip pb_sink 0] $top_y
rect m3 [expr {[strip pb_sink 0] - 0.15}] [expr {$top_y - 0.25}] [expr {[strip pb_sink 0] + 0.15}] [expr {$top_y + 0.25}]

ring psd -44.5 92.3 44.5 123.4
stack13 -44.15 96.0
hwire m3 96.0 -49.0 -44.15 0.5

# ---------------------------------------------------------------- CMFB, PMOS side
# Row 2: MC5 (DA, FA), the PB reference stack MC11, MC6 (CMO, FB)
set p2_y 131.5
mos fold_cas_a sg13_lv_pmos 10 0.5 4 -27.0 $p2_y
mos pb_ref sg13_lv_pmos 10 10 4 0.0 $p2_y
mos fold_cas_b sg13_lv_pmos 10 0.5 4 27.0 $p2_y
foreach k {0 2 4} {
    tap fold_cas_a $k 129.0
    tap fold_cas_b $k 133.5
    tap pb_ref $k 130.5
}
foreach k {1 3} {
    tap fold_cas_a $k 127.5
    tap fold_cas_b $k 135.0
}
tap pb_ref 1 132.0
set sx [strip pb_ref 3]
rect m1 [expr {$sx - 0.15}] [expr {$p2_y + 4.8}] [expr {$sx + 0.15}] [expr {$p2_y + 5.3}]
foreach name {fold_cas_a fold_cas_b} { foreach k {0 1 2 3} { gate $name $k top } }
foreach k {0 1 2 3} { gate pb_ref $k top }
hwire m3 137.22 [finger fold_cas_a 0] [finger fold_cas_b 3] 0.3
hwire m3 127.5 -30.0 [strip fold_cas_a 3] 0.5
hwire m3 129.0 [strip fold_cas_a 0] -8.0 0.5
hwire m3 130.5 [strip pb_ref 0] [strip pb_ref 4] 0.5
hwire m3 132.0 -74.55 [strip pb_ref 1] 0.5
hwire m3 133.5 8.0 [strip fold_cas_b 4] 0.5
hwire m3 135.0 [strip fold_cas_b 1] 30.0 0.5

# Row 1: fold sources MC3A, MC3B, MC4B, MC4A in one diffusion of twelve 10/10 um fingers
set p1_y 145.0
mos fold_src sg13_lv_pmos 10 10 12 0.0 $p1_y
foreach {k y} {0 141.0 2 141.0 1 142.5 3 142.5 5 142.5 4 144.0 6 144.0 8 144.0 7 145.5 9 145.5 11 145.5 10 147.0 12 147.0} {
    tap fold_src $k $y
}
for {set k 0} {$k < 12} {incr k} { gate fold_src $k bottom }
hwire m3 141.0 [strip fold_src 0] -30.0 0.5
hwire m3 142.5 [strip fold_src 1] [strip fold_src 5] 0.5
hwire m3 144.0 -74.55 74.55 0.5
hwire m3 145.5 [strip fold_src 7] [strip fold_src 11] 0.5
hwire m3 147.0 30.0 [strip fold_src 12] 0.5
hwire m3 139.28 [finger fold_src 0] [finger fold_src 11] 0.3
foreach x {-68.27 68.27} {
    set name "fold_dummy_[string map {. p - m} $x]"
    mos $name sg13_lv_pmos 10 10 1 $x $p1_y
    dummy_short $name
}
rect m1 -74.75 [expr {$p1_y - 0.3}] -73.0 [expr {$p1_y + 0.3}]
rect m1 73.0 [expr {$p1_y - 0.3}] 74.75 [expr {$p1_y + 0.3}]
rect nwell -75.3 124.2 75.3 152.0
ring nsd -74.9 124.6 74.9 151.6
stack13 -74.55 132.0
stack13 -74.55 144.0
stack13 74.55 144.0

# CMFB trunks
vwire m4 -30.0 [expr {$cm_y + 3.0}] 141.0 0.6
foreach y [list [expr {$cm_y + 3.0}] 127.5 141.0] { via3 -30.0 $y }
vwire m4 30.0 [expr {$cm_y + 1.5}] 147.0 0.6
foreach y [list [expr {$cm_y + 1.5}] 135.0 147.0] { via3 30.0 $y }
vwire m4 -8.0 [expr {$stack_y - 1.72}] 129.0 0.6
foreach y [list [expr {$stack_y - 1.72}] 120.0 129.0] { via3 -8.0 $y }
vwire m4 8.0 120.0 133.5 0.6
foreach y {120.0 133.5} { via3 8.0 $y }
vwire m4 [strip pb_sink 0] $top_y 139.28 0.6
foreach y {137.22 139.28} { via3 [strip pb_sink 0] $y }
via3 22.0 104.72
vwire m4 49.0 44.8 144.0 0.8
foreach y {44.8 144.0} { via3 49.0 $y }
hwire m3 44.8 13.85 49.0 0.5

# ---------------------------------------------------------------- capacitors
proc cap {name side cx cy} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}] [expr {$cy - ($y2 - $y1) / 2.0}]
    select clear
}

# TopMetal1 down to Metal4 beside a plate
proc top_via {x y} {
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
proc via4 {x y} { via via4 m4 m5 $x $y }

# feed-forward capacitor: CT on the top plate, CS below
cap cap_ff 20 34.0 64.0
rect m6 21.0 63.0 25.0 65.0
top_via 22.0 64.0
via4 22.0 64.0
via4 40.0 64.0
vwire m4 40.0 64.0 97.5 0.6
via3 40.0 97.5

# Miller capacitors: PG on the top plates, CT below
cap cap_miller_1 13 -30.6 84.6
cap cap_miller_2 13 -45.5 84.6
rect m5 -38.4 80.0 -37.7 89.0
rect m6 -44.0 83.6 -32.0 85.6
rect m5 -24.3 84.0 -23.0 85.2
via4 -24.0 84.6
hwire m3 104.72 -24.0 -13.77 0.3
vwire m4 -24.0 84.6 104.72 0.6
via3 -24.0 104.72
rect m6 -27.0 75.0 -25.0 78.5
top_via -26.0 75.5
via4 -26.0 75.5
vwire m4 -26.0 46.72 75.5 0.6
hwire m3 46.72 -26.0 -12.0 0.3
via3 -26.0 46.72

# ---------------------------------------------------------------- ports
pin INP m3 -30.0 29.57 -29.0 29.87
hwire m3 29.72 -30.0 -21.0 0.3
pin INN m3 -30.0 20.13 -29.0 20.43
hwire m3 20.28 -30.0 -21.0 0.3
pin OUTN m4 -3.3 34.0 -2.7 35.0
pin OUTP m4 2.7 34.0 3.3 35.0
pin VC m2 39.0 -10.15 40.0 -9.85
pin VCM m3 -60.0 93.13 -59.0 93.43
pin IB m4 45.7 30.0 46.3 31.0
pin CMO m4 7.7 125.0 8.3 126.0
pin PG m4 -26.3 60.0 -25.7 61.0
pin VDD m4 48.6 100.0 49.4 101.0
pin VSS m4 -49.4 30.0 -48.6 31.0

select top cell
gds write build/layout/vga.gds
quit -noprompt
