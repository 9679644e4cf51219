units microns

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cut centred at x y: 0.3 um for via1 to via4, 0.62 um for via5 (TopVia1)
proc cut {layer x y} {
    set half [expr {$layer eq "via5" ? 0.31 : 0.15}]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    paint $layer
}

# a stack of cuts from metal n to metal m at x y (n < m <= 5)
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        cut via$level $x $y
    }
}

# a kit device centred at x y; returns its bounding box
proc device {name generator x y args} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$args]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    set area [box values]
    select clear
    return $area
}

# substrate tie over the box
proc subtie {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::hvsubconn_draw
}

# port label on metal of the current top cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# hold capacitor array, origin at its centre: Csh1 (A) in the middle, Csh2 (B) around it,
# dummies (D) with both plates on vss in the ring
#
#     D D D D D D
#     D B B B B D
#     D B A A B D
#     D B A A B D
#     D B B B B D
#     D D D D D D
#
# the pitch leaves a TopMetal1 channel of 4.92 um (two 1.64 um spaces and a 1.64 um strap),
# so x can leave between two dummies; the Metal5 bridges lie under TopMetal1 bridges of the
# same size, which keeps the wiring capacitance from x to y and z at the 1:3 of the units

set caparray_pitch 17.42
# half sizes of one unit: Metal5 bottom plate, MIM, TopMetal1 top plate
set caparray_m5 7.05
set caparray_tm 6.25
# bridge widths (TopMetal1 and Metal5 alike), the vss Metal5 shield ring, the z strip
set caparray_bridge 2.0
set caparray_shield 2.0
set caparray_zstrip 1.6
# tie ring: the p+ tie between ring_in and ring_in + 0.6, then a Metal1 band out to the cell's edge
set caparray_ring_in 55.0
set caparray_edge 56.6
# y tube: y Metal3 half width, guards, Metal2 and Metal4 shield half width
set caparray_yhalf 0.3
set caparray_guard_in 0.8
set caparray_guard_out 1.4
set caparray_tube 1.8

# centre of unit column or row i (0 .. 5)
proc caparray_at {i} {
    global caparray_pitch
    return [expr {($i - 2.5) * $caparray_pitch}]
}

# the kind of unit at column i, row j: A, B or D
proc caparray_kind {i j} {
    if {$i == 0 || $i == 5 || $j == 0 || $j == 5} { return D }
    if {$i >= 2 && $i <= 3 && $j >= 2 && $j <= 3} { return A }
    return B
}

# a Metal5 and or TopMetal1 bridge between unit (i, j) and its east (dir e) or north (dir n)
# neighbour, at the middle of the shared edge, reaching 0.3 um into each Metal5 plate margin
# and 0.5 um into each top plate
proc caparray_bridge {layer i j dir} {
    global caparray_m5 caparray_tm caparray_bridge caparray_pitch
    set reach [expr {$layer eq "m5" ? $caparray_m5 - 0.3 : $caparray_tm - 0.5}]
    set hw [expr {$caparray_bridge / 2.0}]
    set cx [caparray_at $i]
    set cy [caparray_at $j]
    if {$dir eq "e"} {
        rect $layer [expr {$cx + $reach}] [expr {$cy - $hw}] [expr {$cx + $caparray_pitch - $reach}] [expr {$cy + $hw}]
    } else {
        rect $layer [expr {$cx - $hw}] [expr {$cy + $reach}] [expr {$cx + $hw}] [expr {$cy + $caparray_pitch - $reach}]
    }
}

# half a TopMetal1 bridge: from the top plate of (i, j) towards dir (e w n s) to the middle of the channel
proc caparray_stub {i j dir} {
    global caparray_tm caparray_bridge caparray_pitch caparray_shield
    set in [expr {$caparray_tm - 0.5}]
    set out [expr {$caparray_pitch / 2.0 - $caparray_shield / 2.0}]
    set hw [expr {$caparray_bridge / 2.0}]
    set cx [caparray_at $i]
    set cy [caparray_at $j]
    switch $dir {
        e { rect m6 [expr {$cx + $in}] [expr {$cy - $hw}] [expr {$cx + $out}] [expr {$cy + $hw}] }
        w { rect m6 [expr {$cx - $out}] [expr {$cy - $hw}] [expr {$cx - $in}] [expr {$cy + $hw}] }
        n { rect m6 [expr {$cx - $hw}] [expr {$cy + $in}] [expr {$cx + $hw}] [expr {$cy + $out}] }
        s { rect m6 [expr {$cx - $hw}] [expr {$cy - $out}] [expr {$cx + $hw}] [expr {$cy - $in}] }
    }
}

# two TopVia1 cuts at the middle of the channel between (i, j) and its neighbour
proc caparray_tv1 {i j dir} {
    global caparray_pitch
    set cx [caparray_at $i]
    set cy [caparray_at $j]
    if {$dir eq "e"} {
        set x [expr {$cx + $caparray_pitch / 2.0}]
        cut via5 [expr {$x - 0.42}] $cy
        cut via5 [expr {$x + 0.42}] $cy
    } else {
        set y [expr {$cy + $caparray_pitch / 2.0}]
        cut via5 $cx [expr {$y - 0.42}]
        cut via5 $cx [expr {$y + 0.42}]
    }
}

# a via stack from metal 'from' to metal 'to' at x y, with 0.6 um pads on the metals between
proc caparray_stack {x y from to} {
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        rect m$level [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    stack $x $y $from $to
}

proc caparray_units {} {
    set count [dict create A 0 B 0 D 0]
    set prefix [dict create A csh1_ B csh2_ D dummy_]
    for {set j 0} {$j < 6} {incr j} {
        for {set i 0} {$i < 6} {incr i} {
            set kind [caparray_kind $i $j]
            dict incr count $kind
            device [dict get $prefix $kind][dict get $count $kind] cap_cmim [caparray_at $i] [caparray_at $j] w 12.9 l 12.9
        }
    }
}

# x: TopMetal1 bridges between all neighbouring inner units, and the strap to the south pin
proc caparray_x {} {
    global caparray_edge
    for {set j 1} {$j <= 4} {incr j} {
        for {set i 1} {$i <= 4} {incr i} {
            if {$i < 4} { caparray_bridge m6 $i $j e }
            if {$j < 4} { caparray_bridge m6 $i $j n }
        }
    }
    # a half bridge from each B unit's outer side to the middle of the channel, so that every
    # inner unit carries the same four TopMetal1 arms over its own Metal5 margin
    for {set k 1} {$k <= 4} {incr k} {
        caparray_stub 1 $k w
        caparray_stub 4 $k e
        caparray_stub $k 1 s
        caparray_stub $k 4 n
    }
    # the strap leaves from the bridge between B(2,1) and B(3,1) down the middle channel
    set top [caparray_at 1]
    rect m6 -0.82 -53.6 0.82 $top
    # under the strap, below the z bridge, a vss Metal5 strip down to a bridge between D(2,0) and D(3,0)
    # screens the strap from the z plates on either side
    rect m5 -1.06 [caparray_at 0] 1.06 [expr {$top - 1.0 - 0.6}]
    caparray_bridge m5 2 0 e
    cut via5 0 -51.9
    cut via5 0 -52.74
    rect m5 -0.6 -54.7 0.6 -51.3
    caparray_stack 0 -54.3 3 5
    pin x m3 -0.6 -$caparray_edge 0.6 -54.0
}

# z: the closed loop of Metal5 bridges through the 12 B units, and the strip to the west pin
proc caparray_z {} {
    global caparray_zstrip caparray_edge
    foreach {i j dir} {1 1 e  2 1 e  3 1 e  1 4 e  2 4 e  3 4 e  1 1 n  1 2 n  1 3 n  4 1 n  4 2 n  4 3 n} {
        caparray_bridge m5 $i $j $dir
    }
    set hw [expr {$caparray_zstrip / 2.0}]
    # from the bridge between B(1,2) and B(1,3) west between the dummies D(0,2) and D(0,3)
    rect m5 -54.3 -$hw [caparray_at 1] $hw
    # up beside the y tube and down to Metal3
    rect m5 -54.3 -$hw -52.7 5.2
    caparray_stack -53.5 4.5 3 5
    pin z m3 -$caparray_edge 4.2 -53.2 4.8
}

# y: the A bridges, the vss Metal5 shield ring around them, and the vss tube to the west pin
proc caparray_y {} {
    global caparray_pitch caparray_shield caparray_edge
    global caparray_yhalf caparray_guard_in caparray_guard_out caparray_tube
    foreach {i j dir} {2 2 e  2 3 e  2 2 n  3 2 n} {
        caparray_bridge m5 $i $j $dir
    }
    # vss shield ring in the four A-B channels
    set p $caparray_pitch
    set hs [expr {$caparray_shield / 2.0}]
    set o [expr {$p + $hs}]
    set n [expr {$p - $hs}]
    rect m5 -$o -$o $o -$n
    rect m5 -$o $n $o $o
    rect m5 -$o -$o -$n $o
    rect m5 $n -$o $o $o
    # y goes down at the west A-A bridge
    set xs [caparray_at 2]
    caparray_stack $xs 0 3 5
    set e -$caparray_edge
    rect m3 $e -$caparray_yhalf [expr {$xs + 0.3}] $caparray_yhalf
    pin y m3 $e -$caparray_yhalf [expr {$e + 2.0}] $caparray_yhalf
    # the tube: Metal2 floor, Metal3 guards, Metal4 roof (clear of the y stack's Metal4 pad)
    set t $caparray_tube
    rect m2 $e -$t [expr {$xs + 1.5}] $t
    rect m3 $e $caparray_guard_in [expr {$xs + 1.2}] $caparray_guard_out
    rect m3 $e -$caparray_guard_out [expr {$xs + 1.2}] -$caparray_guard_in
    set roof [expr {$xs - 0.6}]
    rect m4 $e -$t $roof $t
    set g [expr {($caparray_guard_in + $caparray_guard_out) / 2.0}]
    for {set x [expr {$roof - 0.5}]} {$x > $e + 0.5} {set x [expr {$x - 3.0}]} {
        foreach y [list $g -$g] {
            cut via2 $x $y
            cut via3 $x $y
        }
    }
    # the roof joins the shield ring where it passes under it
    foreach y {-1.2 1.2} {
        cut via4 -$p $y
    }
    # the floor joins the tie ring's Metal1 band
    set band [expr {$caparray_edge - 0.5}]
    foreach y {-1.2 1.2} {
        cut via1 -$band $y
    }
}

# vss: dummy bridges in both plates with TopVia1 between them, stacks to the tie ring, the tie ring
proc caparray_vss {} {
    global caparray_edge caparray_ring_in caparray_m5 caparray_pitch
    set e $caparray_edge
    set r $caparray_ring_in
    set band [expr {$e - 0.5}]
    set hw 0.8
    # the ring of dummies: bridges along the south and north rows and the west and east columns
    for {set k 0} {$k < 5} {incr k} {
        foreach {i j dir side} [list $k 0 e s  $k 5 e n  0 $k n w  5 $k n e] {
            # x leaves between D(2,0) and D(3,0) in TopMetal1 (caparray_x draws the Metal5 bridge there),
            # z between D(0,2) and D(0,3) in Metal5
            if {$side eq "s" && $k == 2} { continue }
            if {$side eq "w" && $k == 2} { continue }
            caparray_bridge m5 $i $j $dir
            caparray_bridge m6 $i $j $dir
            caparray_tv1 $i $j $dir
            # a Metal5 strip from the bridge out to the tie ring, and a stack down to its band
            set c [expr {[caparray_at $k] + $caparray_pitch / 2.0}]
            set out [expr {[caparray_at 5]}]
            switch $side {
                s { rect m5 [expr {$c - $hw}] -$band [expr {$c + $hw}] -$out; caparray_stack $c -$band 1 5 }
                n { rect m5 [expr {$c - $hw}] $out [expr {$c + $hw}] $band; caparray_stack $c $band 1 5 }
                w { rect m5 -$band [expr {$c - $hw}] -$out [expr {$c + $hw}]; caparray_stack -$band $c 1 5 }
                e { rect m5 $out [expr {$c - $hw}] $band [expr {$c + $hw}]; caparray_stack $band $c 1 5 }
            }
        }
    }
    # tie ring: p+ tie strips inside a Metal1 band that forms the cell's edge
    set t [expr {$r + 0.6}]
    rect m1 -$e -$e $e -$t
    rect m1 -$e $t $e $e
    rect m1 -$e -$t -$t $t
    rect m1 $t -$t $e $t
    subtie -$t -$t $t -$r
    subtie -$t $r $t $t
    subtie -$t -$r -$r $r
    subtie $r -$r $t $r
    # vss pin on the west edge, south of y
    caparray_stack -$band -4.5 1 3
    pin vss m3 -$e -4.8 [expr {-$band + 0.3}] -4.2
}

proc caparray_draw {} {
    load densh_caparray
    # start from an empty cell, whatever an earlier run left
    select top cell
    catch {select area; delete}
    select clear
    caparray_units
    caparray_x
    caparray_z
    caparray_y
    caparray_vss
}

# densh_bias abuts densh_amp on its west side, so both cells keep the same rows
# (nmos at y 4.4 and 11.2, pmos at 23.0) and meet the bias lines at the same heights

# x of diffusion column i of a device centred at x
proc amp_column {x l nf i} {
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.38)}]
}

# device with Metal1 bars over the top and bottom gate pads
# viagate 0 leaves the gate pads on Metal1, so the Metal2 columns can leave the device either way
proc amp_fet {name generator x y w l nf} {
    device $name $generator $x $y w $w l $l nf $nf viagate 0
    set half [expr {$nf * ($l + 0.38) / 2.0 - 0.19}]
    set x1 [expr {$x - $half}]
    set x2 [expr {$x + $half}]
    set edge [expr {$w / 2.0}]
    rect m1 $x1 [expr {$y + $edge + 0.14}] $x2 [expr {$y + $edge + 0.44}]
    rect m1 $x1 [expr {$y - $edge - 0.44}] $x2 [expr {$y - $edge - 0.14}]
}

# Metal2 column from y1 to y2, ending on a cut
proc amp_lead {x y1 y2 via} {
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
    cut $via $x $y2
}

# Metal1 to Metal3; the Metal2 landing is stretched to meet the minimum area
# leads from every diffusion column of a device, even columns to one end and odd ones to the other
proc amp_fingers {x y l nf even_end even_via odd_end odd_via} {
    for {set i 0} {$i <= $nf} {incr i} {
        set column [amp_column $x $l $nf $i]
        if {$i % 2 == 0} {
            amp_lead $column $y $even_end $even_via
        } else {
            amp_lead $column $y $odd_end $odd_via
        }
    }
}

proc amp_stack {x y} {
    stack $x $y 1 3
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# n-well tie under a Metal1 strip
proc amp_ntap {x1 y1 x2 y2} {
    rect hvnsc $x1 $y1 $x2 $y2
    rect hvnsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# a kit device with its bounding box's west edge at xl and its active's lower edge at yb;
# returns the device's centre x
proc amp_place {name generator xl yb w l nf} {
    set margin [expr {[string match *pmos $generator] ? 0.77 : 0.15}]
    set xc [expr {$xl + $nf * ($l + 0.38) / 2.0 + $margin}]
    device $name $generator $xc [expr {$yb + $w / 2.0}] w $w l $l nf $nf viagate 0
    amp_bar $xc $yb $w $l $nf b
    amp_bar $xc $yb $w $l $nf t
    return $xc
}

# Metal1 bar over the gate pads below (side b) or above (side t) the active from yb to yb + w
proc amp_bar {xc yb w l nf side {x1 ""} {x2 ""}} {
    set half [expr {$nf * ($l + 0.38) / 2.0 - 0.19}]
    if {$x1 eq ""} { set x1 [expr {$xc - $half}] }
    if {$x2 eq ""} { set x2 [expr {$xc + $half}] }
    if {$side eq "b"} {
        rect m1 $x1 [expr {$yb - 0.44}] $x2 [expr {$yb - 0.14}]
        return [expr {$yb - 0.29}]
    }
    rect m1 $x1 [expr {$yb + $w + 0.14}] $x2 [expr {$yb + $w + 0.44}]
    return [expr {$yb + $w + 0.29}]
}

# Metal3 track from x1 to x2 at height y
proc amp_track {x1 x2 y} {
    rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Metal2 from a gate bar at ybar to a track at y, with the cuts at both ends
proc amp_gate {x ybar y} {
    cut via1 $x $ybar
    rect m2 [expr {$x - 0.15}] [expr {min($ybar, $y)}] [expr {$x + 0.15}] [expr {max($ybar, $y)}]
    cut via2 $x $y
}

# a stack of cuts with 0.4 um pads on every metal it touches, for the minimum areas
proc amp_stack_pads {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    stack $x $y $from $to
}

# Metal4 riser from a track at y1 to a track at y2
proc amp_riser {x y1 y2} {
    cut via3 $x $y1
    cut via3 $x $y2
    rect m4 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# Metal2 column extended from a device edge at y to y2, ending on a cut
proc amp_extend {x y y2 via} {
    rect m2 [expr {$x - 0.1}] [expr {min($y, $y2)}] [expr {$x + 0.1}] [expr {max($y, $y2)}]
    cut $via $x $y2
}

# the amplifier: pmos row on vdd at the bottom with the input pair in its own well at the
# east end, nmos cascodes above it, nmos mirrors under the vss rail, and the 4 pF load on z
# over the west of the cell
proc amp_draw {} {
    load densh_amp
    set yp 3.2
    set yb 16.0
    set ya 55.0

    # rails, ties and wells
    rect m1 0 0.4 59.3 1.4
    amp_ntap 0.7 0.75 58.6 1.05
    rect nwell 0 0 59.3 12.9
    rect m1 60.8 0.4 74.4 1.4
    amp_ntap 62.5 0.75 73.8 1.05
    rect nwell 61.8 0 74.5 8.3
    rect m1 0 56.0 75.5 57.0
    subtie 0.5 56.35 75.0 56.65
    rect m1 0.15 13.85 70.0 14.45
    subtie 0.7 14.0 69.8 14.3
    rect m1 0.15 38.7 69.5 39.3
    subtie 0.7 38.85 69.3 39.15
    rect m2 0.2 14.15 0.4 56.5
    cut via1 0.3 14.15
    cut via1 0.3 39.0
    cut via1 0.3 56.5

    # pmos row, active from yp
    set p1 [amp_place xsink_gate_src sg13_hv_pmos 2.0 $yp 3 2 1]
    set p2 [amp_place xsink_gate_cas sg13_hv_pmos 5.92 $yp 3 1 1]
    set p3 [amp_place xcascode_gate_src sg13_hv_pmos 8.84 $yp 3 2 1]
    set p4 [amp_place xcascode_gate_cas sg13_hv_pmos 12.76 $yp 3 1 1]
    set p5 [amp_place xtail sg13_hv_pmos 15.68 $yp 8.5 2 4]
    set p6 [amp_place xtail_cas sg13_hv_pmos 26.74 $yp 8.5 1 4]
    set p7 [amp_place xturn sg13_hv_pmos 33.80 $yp 4.5 1 1]
    set p8 [amp_place xturn_cas sg13_hv_pmos 36.72 $yp 9 1 1]
    set p9 [amp_place xsource sg13_hv_pmos 39.64 $yp 4.5 1 6]
    set p10 [amp_place xsource_cas sg13_hv_pmos 49.46 $yp 9 1 6]

    # pmos gates: vbp at 3.65, vbpc at 4.35, turn at 5.05
    set vbp 3.65
    set vbpc 4.35
    set turn 5.05
    set local 5.75
    foreach {xc w l nf track} [list $p1 3 2 1 $vbp $p2 3 1 1 $vbpc $p3 3 2 1 $vbp $p4 3 1 1 $vbpc \
            $p5 8.5 2 4 $vbp $p6 8.5 1 4 $vbpc $p7 4.5 1 1 $turn $p8 9 1 1 $vbpc \
            $p9 4.5 1 6 $turn $p10 9 1 6 $vbpc] {
        set bar [amp_bar $xc $yp $w $l $nf b]
        amp_gate [expr {[amp_column $xc $l $nf 0] + ($l + 0.38) / 2.0}] $bar $track
    }
    amp_track 1.65 [expr {$p5 + 0.5}] $vbp
    amp_track 1.05 [expr {$p10 - 3.2}] $vbpc
    amp_track [expr {$p7 - 0.2}] [expr {$p9 - 3.2}] $turn

    # pmos sources on vdd
    foreach {xc l nf columns} [list $p1 2 1 {0} $p3 2 1 {0} $p5 2 4 {0 2 4} $p7 1 1 {0} $p9 1 6 {0 2 4 6}] {
        foreach i $columns {
            amp_lead [amp_column $xc $l $nf $i] [expr {$yp + 0.5}] 0.9 via1
        }
    }

    # source to cascode nodes at 5.75
    foreach {xa la na ia xb lb nb ib} [list $p1 2 1 1 $p2 1 1 0  $p3 2 1 1 $p4 1 1 0 \
            $p5 2 4 1 $p6 1 4 4  $p7 1 1 1 $p8 1 1 0  $p9 1 6 1 $p10 1 6 6] {
        set x1 [amp_column $xa $la $na $ia]
        set x2 [amp_column $xb $lb $nb $ib]
        amp_track [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $local
    }
    foreach {xc l nf columns} [list $p1 2 1 {1} $p2 1 1 {0} $p3 2 1 {1} $p4 1 1 {0} \
            $p5 2 4 {1 3} $p6 1 4 {0 2 4} $p7 1 1 {1} $p8 1 1 {0} $p9 1 6 {1 3 5} $p10 1 6 {0 2 4 6}] {
        foreach i $columns {
            cut via2 [amp_column $xc $l $nf $i] $local
        }
    }

    # turn, sink_gate and cascode_gate on the turn track height, tail at 6.45, z at 11.0
    cut via2 [amp_column $p8 1 1 1] $turn
    set sinkgate [amp_column $p2 1 1 1]
    set cascodegate [amp_column $p4 1 1 1]
    foreach x [list $sinkgate $cascodegate] {
        cut via2 $x $turn
        rect m3 [expr {$x - 0.2}] [expr {$turn - 0.2}] [expr {$x + 0.2}] [expr {$turn + 0.2}]
    }
    foreach i {1 3} {
        cut via2 [amp_column $p6 1 4 $i] 6.45
    }
    amp_track [expr {[amp_column $p6 1 4 1] - 0.15}] 61.15 6.45
    foreach i {1 3 5} {
        cut via2 [amp_column $p10 1 6 $i] 11.0
    }
    amp_track [expr {[amp_column $p10 1 6 1] - 0.15}] 75.5 11.0

    # input pair, y outside and vref inside, in the well on the tail
    set i1 [amp_place xin_y_1 sg13_hv_pmos 61.8 $yp 4 0.45 2]
    set i2 [amp_place xin_ref_1 sg13_hv_pmos 65.0 $yp 4 0.45 2]
    set i3 [amp_place xin_ref_2 sg13_hv_pmos 68.2 $yp 4 0.45 2]
    set i4 [amp_place xin_y_2 sg13_hv_pmos 71.4 $yp 4 0.45 2]
    foreach xc [list $i1 $i2 $i3 $i4] {
        foreach i {0 2} {
            amp_lead [amp_column $xc 0.45 2 $i] [expr {$yp + 0.5}] 0.9 via1
        }
    }
    amp_extend 61.0 6.45 0.9 via1
    cut via2 61.0 6.45

    # y: the outer gates' top bars, stretched clear of the columns, on one Metal3 line to the east edge
    amp_bar $i1 $yp 4 0.45 2 t 61.85
    amp_bar $i4 $yp 4 0.45 2 t "" 74.65
    foreach x {62.0 74.5} {
        amp_stack_pads $x 7.49 1 3
    }
    amp_track 61.85 75.5 7.5

    # vref: the inner gates' bottom bars, joined, down to a track at 2.0
    amp_bar $i2 $yp 4 0.45 2 b "" [expr {$i3 + 0.64}]
    amp_gate 68.2 2.91 2.0
    set vref_x 55.3
    amp_track [expr {$vref_x - 0.15}] 68.35 2.0

    # left on 4.2 and right on 5.2, each up to its own channel track under the cascodes
    foreach xc [list $i1 $i4] {
        cut via2 $xc 4.2
    }
    amp_track [expr {$i1 - 0.15}] [expr {$i4 + 0.15}] 4.2
    foreach xc [list $i2 $i3] {
        cut via2 $xc 5.2
    }
    amp_track [expr {$i2 - 0.15}] [expr {$i3 + 0.15}] 5.2
    amp_riser $i1 4.2 13.2
    amp_riser 68.2 5.2 13.9

    # nmos cascodes, active from yb, every gate on cascode_gate through one bar
    set b0 [amp_place xcascode_gate_diode sg13_hv_nmos 1.0 $yb 3 2 1]
    set b1 [amp_place xleft_cas sg13_hv_nmos 4.28 $yb 22 1.5 6]
    set b2 [amp_place xcross_cas sg13_hv_nmos 16.46 $yb 22 1.5 3]
    set b3 [amp_place xright_cas sg13_hv_nmos 23.0 $yb 22 1.5 6]
    set b4 [amp_place xsink_cas sg13_hv_nmos 35.18 $yb 22 1.5 18]
    amp_bar $b0 $yb 3 2 1 b [expr {$b0 - 0.75}] [expr {$b4 + 16.73}]

    # drains on 17.0, sources on 37.0
    set drain 17.0
    set source 37.0
    foreach {xc nf} [list $b1 6 $b2 3 $b3 6 $b4 18] {
        set first [amp_column $xc 1.5 $nf 1]
        set last [amp_column $xc 1.5 $nf [expr {$nf % 2 ? $nf : $nf - 1}]]
        amp_track [expr {$first - 0.15}] [expr {$last + 0.15}] $drain
        set first [amp_column $xc 1.5 $nf 0]
        set last [amp_column $xc 1.5 $nf [expr {$nf % 2 ? $nf - 1 : $nf}]]
        amp_track [expr {$first - 0.15}] [expr {$last + 0.15}] $source
        for {set i 0} {$i <= $nf} {incr i} {
            cut via2 [amp_column $xc 1.5 $nf $i] [expr {$i % 2 ? $drain : $source}]
        }
    }
    # the left segment reaches on to the riser to the mirror gates
    amp_track [amp_column $b1 1.5 6 5] 14.35 $drain

    # left, turn and right from the channel tracks into one drain column each
    amp_track [expr {[amp_column $b1 1.5 6 1] - 0.15}] [expr {$i1 + 0.15}] 13.2
    amp_extend [amp_column $b1 1.5 6 1] [expr {$yb + 0.5}] 13.2 via2
    amp_track [expr {[amp_column $b3 1.5 6 1] - 0.15}] 68.35 13.9
    amp_extend [amp_column $b3 1.5 6 1] [expr {$yb + 0.5}] 13.9 via2
    cut via3 38.5 $turn
    rect m4 38.35 $turn 38.65 12.6
    cut via3 38.5 12.6
    amp_track [expr {[amp_column $b2 1.5 3 1] - 0.15}] 38.65 12.6
    amp_extend [amp_column $b2 1.5 3 1] [expr {$yb + 0.5}] 12.6 via2

    # z from the source cascodes up to the sink cascode's drains
    amp_riser 57.0 11.0 $drain

    # cascode_gate: the diode's drain onto the bar, and the pmos branch in at 15.0
    set cg [amp_column $b0 2 1 1]
    amp_extend $cg [expr {$yb + 0.5}] 15.71 via1
    cut via3 $cascodegate $turn
    rect m4 [expr {$cascodegate - 0.15}] $turn [expr {$cascodegate + 0.15}] 15.0
    cut via3 $cascodegate 15.0
    amp_track [expr {$cg - 0.15}] [expr {$cascodegate + 0.15}] 15.0
    rect m2 [expr {$cg - 0.1}] 15.0 [expr {$cg + 0.1}] 15.71
    cut via2 $cg 15.0

    # replica: the diode's source up to the replica sink
    set rep [amp_column $b0 2 1 0]
    cut via2 $rep 17.7
    rect m3 [expr {$rep - 0.2}] 17.5 [expr {$rep + 0.2}] 17.9

    # nmos mirrors under the vss rail, active tops at ya
    set a0 [amp_place xreplica sg13_hv_nmos 1.0 [expr {$ya - 10.5}] 10.5 1.5 1]
    set a1 [amp_place xsink_gate_diode sg13_hv_nmos 3.78 [expr {$ya - 7.5}] 7.5 1.5 1]
    set a2 [amp_place xleft sg13_hv_nmos 6.56 [expr {$ya - 15}] 15 1.5 3]
    set a3 [amp_place xcross sg13_hv_nmos 13.10 [expr {$ya - 11.25}] 11.25 1.5 2]
    set a4 [amp_place xright sg13_hv_nmos 17.76 [expr {$ya - 15}] 15 1.5 3]
    set a5 [amp_place xsink sg13_hv_nmos 24.30 [expr {$ya - 15}] 15 1.5 9]

    # mirror sources up to the rail
    foreach {xc nf columns} [list $a0 1 {1} $a1 1 {0} $a2 3 {0 2} $a3 2 {0 2} $a4 3 {0 2} $a5 9 {0 2 4 6 8}] {
        foreach i $columns {
            amp_lead [amp_column $xc 1.5 $nf $i] [expr {$ya - 0.5}] 56.5 via1
        }
    }

    # mirror drains on 41.0, each up from the cascode sources on its own riser
    set mirror 41.0
    foreach {xc nf columns x1 x2} [list $a2 3 {1 3} 8.44 12.50 $a4 3 {1 3} 19.64 23.70 \
            $a5 9 {1 3 5 7 9} 26.18 41.52] {
        foreach i $columns {
            cut via2 [amp_column $xc 1.5 $nf $i] $mirror
        }
        amp_track $x1 $x2 $mirror
    }
    foreach x {11.0 23.35 36.5 40.5} {
        amp_riser $x $source $mirror
    }
    # the cross device is shorter, so its drain meets its riser higher up
    cut via2 [amp_column $a3 1.5 2 1] 44.5
    amp_track 14.98 16.75 44.5
    amp_riser 16.6 $source 44.5
    cut via2 $rep 45.5
    rect m3 [expr {$rep - 0.2}] 45.3 [expr {$rep + 0.2}] 45.7
    amp_riser $rep 17.7 45.5

    # mirror gates on their top bars: sink_gate, left and right
    amp_bar $a0 [expr {$ya - 10.5}] 10.5 1.5 1 t "" 5.62
    amp_bar $a2 [expr {$ya - 15}] 15 1.5 3 t "" 16.82
    amp_bar $a4 [expr {$ya - 15}] 15 1.5 3 t "" 41.18
    # the diode's drain joins its gate through a Metal2 run over its own gate finger
    cut via2 [amp_column $a1 1.5 1 1] 48.5
    rect m3 [expr {$a1 - 0.15}] 48.35 [expr {[amp_column $a1 1.5 1 1] + 0.15}] 48.65
    cut via2 $a1 48.5
    rect m2 [expr {$a1 - 0.15}] 48.5 [expr {$a1 + 0.15}] 55.29
    cut via1 $a1 55.29
    cut via3 [amp_column $a1 1.5 1 1] 48.5
    rect m4 [expr {[amp_column $a1 1.5 1 1] - 0.15}] 48.35 [expr {$sinkgate + 0.15}] 48.65
    cut via3 $sinkgate $turn
    rect m4 [expr {$sinkgate - 0.15}] $turn [expr {$sinkgate + 0.15}] 48.65
    foreach {x y} [list 14.2 $drain 29.1 $drain] {
        cut via3 $x $y
        rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] 55.29
        amp_stack_pads $x 55.29 1 4
    }

    # load on z over the west of the cell: vss plate down to the rail, z plate out to the z line
    device xcomp cap_cmim 27.4 29.4 w 51.6 l 51.6
    foreach x {45.0 50.0} {
        rect m5 [expr {$x - 0.6}] 54.0 [expr {$x + 0.6}] 57.0
        amp_stack_pads $x 56.5 1 5
    }
    rect m6 51.0 10.0 58.2 12.0
    rect m5 56.6 10.3 58.0 11.7
    cut via5 57.3 11.0
    cut via4 57.0 11.0

    # pins
    rect m3 0 14.45 1.35 14.75
    amp_extend 1.2 14.6 4.35 via2
    cut via2 1.2 14.6
    rect m3 0 15.55 1.95 15.85
    amp_extend 1.8 15.7 3.65 via2
    cut via2 1.8 15.7
    pin vbpc m3 0 14.45 0.6 14.75
    pin vbp m3 0 15.55 0.6 15.85
    pin y m3 74.9 7.35 75.5 7.65
    pin z m3 74.9 10.85 75.5 11.15
    amp_stack_pads 74.0 56.5 1 3
    pin vss m3 73.7 56.2 75.5 56.8
    amp_stack_pads 0.6 0.9 1 3
    pin vdd m3 0.3 0.6 0.9 1.2
    pin vref m3 [expr {$vref_x - 0.15}] 1.85 [expr {$vref_x + 0.15}] 2.15
}

proc bias_draw {} {
    load densh_bias

    # supplies
    rect m1 0 0.2 20.8 1.2
    subtie 0.5 0.55 20.3 0.85
    rect nwell 5.6 16.3 19.5 31.6
    amp_ntap 6.3 30.6 18.8 30.9
    rect m1 6.1 30.4 19.0 31.1

    # sinks, matched to the amplifier tail
    amp_fet xvbnc_diode sg13_hv_nmos 4.23 4.4 1 5.5 1
    amp_fet xvbpc_sink sg13_hv_nmos 9.96 4.4 2 2 1
    amp_fet xpref_sink sg13_hv_nmos 13.96 4.4 4 2 1
    amp_fet xnref sg13_hv_nmos 17.96 4.4 4 2 1

    # cascode and tap
    amp_fet xvbn_tap sg13_hv_nmos 10.21 11.2 1 10 1
    amp_fet xnref_cas sg13_hv_nmos 17.96 11.2 4 1 1

    # pmos
    amp_fet xvbpc_diode sg13_hv_pmos 7.52 23.0 1 1.8 1
    amp_fet xvbnc_src sg13_hv_pmos 11.10 23.0 6 2 1
    amp_fet xpref sg13_hv_pmos 14.78 23.0 12 2 1
    amp_fet xpref_cas sg13_hv_pmos 17.96 23.0 12 1 1

    # vss and vdd
    foreach x {7.17 11.15 15.15 19.15} {
        amp_lead $x 4.4 0.7 via1
    }
    foreach x {8.61 12.29 13.59} {
        amp_lead $x 23.0 30.75 via1
    }

    # the tap gate takes vdd from the xpref source column
    amp_lead 13.59 23.0 11.99 via1

    # vbn
    amp_lead 5.02 11.2 6.69 via2
    cut via1 9.96 5.69
    rect m2 9.81 5.54 10.11 6.84
    cut via2 9.96 6.69
    amp_stack 13.96 6.69
    rect m3 4.87 6.39 20.8 6.99

    # nref
    rect m2 16.67 4.4 16.87 8.15
    rect m2 17.17 7.85 17.37 11.2
    rect m2 16.67 7.85 17.37 8.15

    # ibias, down to the south edge and the reference gate
    amp_lead 15.40 11.2 12.6 via2
    amp_lead 18.65 11.2 12.6 via2
    rect m3 15.25 12.45 18.80 12.75
    rect m2 15.91 0.35 16.21 12.75
    cut via2 16.06 12.6
    rect m1 15.91 1.96 17.2 2.26
    cut via1 16.06 2.11
    cut via2 16.06 0.5

    # vbnc
    amp_lead 1.29 4.4 13.49 via2
    rect m1 1.14 5.04 2.0 5.34
    cut via1 1.29 5.19
    amp_stack 17.96 13.49
    amp_lead 9.91 23.0 13.49 via2
    rect m3 1.14 13.19 20.8 13.79

    # vbpc
    amp_lead 8.77 4.4 14.6 via2
    amp_lead 6.43 23.0 14.6 via2
    rect m1 6.28 22.06 7.0 22.36
    cut via1 6.43 22.21
    cut via1 17.96 16.71
    rect m2 17.81 14.45 18.11 16.86
    cut via2 17.96 14.6
    rect m3 6.28 14.3 20.8 14.9

    # vbp
    amp_lead 12.77 4.4 15.7 via2
    cut via1 14.78 16.71
    rect m2 14.63 15.55 14.93 16.86
    cut via2 14.78 15.7
    cut via1 11.10 19.71
    rect m2 10.95 15.55 11.25 19.86
    cut via2 11.10 15.7
    amp_lead 18.65 23.0 15.7 via2
    rect m3 10.95 15.4 20.8 16.0

    # pref
    rect m2 15.87 23.0 16.07 30.0
    rect m2 17.17 23.0 17.37 30.0
    rect m2 15.87 29.7 17.37 30.0

    # pins
    pin vbn m3 19.7 6.39 20.8 6.99
    pin vbnc m3 19.7 13.19 20.8 13.79
    pin vbpc m3 19.7 14.3 20.8 14.9
    pin vbp m3 19.7 15.4 20.8 16.0
    pin ibias m3 15.76 0 16.36 0.8
    amp_stack 3.0 0.7
    pin vss m3 2.5 0 3.5 1.0
    amp_stack 10.5 30.75
    pin vdd m3 10.0 30.45 11.0 31.8
}

# generator cells carry no vias of their own, so metal 2 stays free over them.
# with one gate contact the generator moves the origin 0.095 um towards it.
proc lvlshift_nmos {name generator x top w l nf} {
    device $name $generator $x [expr {$top - $w / 2.0 + 0.095}] w $w l $l nf $nf \
        topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
}

proc switches_nmos {name generator x bottom w l nf} {
    device $name $generator $x [expr {$bottom + $w / 2.0 - 0.095}] w $w l $l nf $nf \
        topc 0 botc 1 viagate 0 viasrc 0 viadrn 0
}

proc switches_pmos {name generator x bottom w l nf} {
    device $name $generator $x [expr {$bottom + $w / 2.0}] w $w l $l nf $nf \
        viagate 0 viasrc 0 viadrn 0
}

# vertical metal 2 line, 0.3 um wide
proc switches_line {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# horizontal metal 1 bar or track, 0.3 um high from y
proc switches_bar {x1 x2 y} {
    rect metal1 $x1 $y $x2 [expr {$y + 0.3}]
}

# metal 1 strip from a source column down to a rail
proc switches_drop {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# via1 on the given columns of a multi-finger device of 0.45 um gates
proc switches_vias {center nf columns y} {
    foreach column $columns {
        cut via1 [expr {$center + ($column - $nf / 2.0) * 0.83}] $y
    }
}

# metal 1 to metal 3; the landing pad is widened for the metal 2 area rule
proc switches_stack {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack $x $y 1 3
}

proc lvlshift_draw {} {
    load densh_lvlshift
    set width 25.0
    set height 11.2

    # rows: nmos tops, pmos bottoms, gate bars and tracks
    set ntop 3.4
    set pbot 6.63
    set nbar 3.54
    set pbar 6.19
    set t1 4.04
    set t2 4.59
    set t3 5.14
    set t4 5.69

    # rails, taps and wells
    subtie 0.5 0.25 [expr {$width - 0.5}] 0.55
    rect metal1 0 0 $width 0.8
    rect metal1 0 9.3 $width 9.75
    rect metal1 0 10.0 $width 10.7
    rect nwell 1.0 6.3 2.6 10.1
    rect nsd 1.33 9.33 2.27 9.77
    rect nsc 1.4 9.4 2.2 9.7
    rect nwell 4.4 6.0 24.2 $height
    rect hvnsd 5.13 10.13 23.47 10.57
    rect hvnsc 5.2 10.2 23.4 10.5

    # input inverter on vddl
    lvlshift_nmos xinv_n sg13_lv_nmos 1.8 $ntop 0.5 0.13 1
    switches_pmos xinv_p sg13_lv_pmos 1.8 $pbot 1 0.13 1
    switches_drop 1.545 0.8 3.0
    switches_bar 1.35 1.93 $nbar
    switches_bar 1.35 1.93 $pbar
    switches_bar 1.6 2.0 7.77
    switches_line 1.5 3.54 6.49
    cut via1 1.5 3.69
    cut via1 1.5 4.19
    cut via1 1.5 6.34
    switches_line 2.055 3.0 7.03
    cut via1 2.055 3.15
    cut via1 2.055 4.74
    cut via1 2.055 6.88
    switches_line 1.545 7.23 9.7
    cut via1 1.545 7.38
    cut via1 1.545 9.55

    # pull-down pair and cross-coupled loads
    lvlshift_nmos xpd_set sg13_hv_nmos 6.2 $ntop 2 0.45 2
    lvlshift_nmos xpd_reset sg13_hv_nmos 8.5 $ntop 2 0.45 2
    switches_pmos xload_1 sg13_hv_pmos 5.71 $pbot 0.5 0.6 1
    switches_pmos xload_2 sg13_hv_pmos 8.01 $pbot 0.5 0.6 1
    foreach x {5.37 7.03 7.67 9.33} {
        switches_drop $x 0.8 1.5
    }
    switches_bar 5.22 6.82 $nbar
    switches_bar 7.52 9.12 $nbar
    switches_bar 5.07 5.99 $pbar
    switches_bar 7.37 8.29 $pbar
    switches_bar 5.43 5.99 7.27
    switches_bar 7.73 8.29 7.27
    switches_line 5.37 0 4.34
    cut via1 5.37 3.69
    cut via1 5.37 4.19
    switches_line 7.67 3.54 4.89
    cut via1 7.67 3.69
    cut via1 7.67 4.74
    foreach {x track} [list 6.2 $t4 8.5 $t3] {
        switches_line $x 3.0 7.03
        cut via1 $x 3.0
        cut via1 $x [expr {$track + 0.15}]
        cut via1 $x 6.88
    }
    foreach {x track} [list 5.22 $t3 7.52 $t4] {
        switches_line $x $track 6.49
        cut via1 $x [expr {$track + 0.15}]
        cut via1 $x 6.34
        switches_line $x 6.73 10.5
        cut via1 $x 6.88
        cut via1 $x 10.35
    }

    # keeper and the pull that opens the switch without vddl
    lvlshift_nmos xkeep sg13_hv_nmos 10.3 $ntop 0.5 0.45 1
    switches_drop 9.885 0.8 3.0
    switches_bar 9.735 10.505 $nbar
    switches_line 9.885 3.54 5.99
    cut via1 9.885 3.69
    cut via1 9.885 5.84
    switches_line 10.715 3.0 5.44
    cut via1 10.715 3.15
    cut via1 10.715 5.29
    switches_pmos xpull_diode sg13_hv_pmos 10.8 $pbot 0.3 2 1
    switches_pmos xpull sg13_hv_pmos 13.78 $pbot 0.3 2 1
    rect metal1 9.0 6.7 9.74 6.86
    cut via1 9.15 6.78
    switches_line 9.15 6.63 10.5
    cut via1 9.15 10.35
    rect metal1 11.6 6.7 12.72 6.86
    rect metal1 11.6 6.86 12.12 7.23
    rect metal1 13.58 7.07 13.98 9.75
    rect metal1 14.84 6.7 15.58 6.86
    cut via1 15.43 6.78
    switches_line 15.43 5.69 6.93
    cut via1 15.43 5.84

    # output chains
    foreach {name x track gate} [list out 16.6 $t1 $t3 outb 20.5 $t2 $t4] {
        set source [expr {$x - 0.415}]
        set drain [expr {$x + 0.415}]
        lvlshift_nmos x${name}_a_n sg13_hv_nmos $x $ntop 0.5 0.45 1
        switches_pmos x${name}_a_p sg13_hv_pmos $x $pbot 1 0.45 1
        switches_drop $source 0.8 3.0
        switches_bar [expr {$x - 0.565}] [expr {$x + 0.205}] $nbar
        switches_bar [expr {$x - 0.565}] [expr {$x + 0.205}] $pbar
        switches_bar [expr {$x - 0.205}] [expr {$x + 0.205}] 7.77
        switches_line $source 3.54 6.49
        cut via1 $source 3.69
        cut via1 $source [expr {$gate + 0.15}]
        cut via1 $source 6.34
        switches_line $source 7.23 10.5
        cut via1 $source 7.38
        cut via1 $source 10.35
        switches_line $drain 3.0 7.03
        cut via1 $drain 3.15
        cut via1 $drain [expr {$track + 0.15}]
        cut via1 $drain 6.88
        switches_bar [expr {$drain - 0.15}] [expr {$x + 1.635}] $track

        set x [expr {$x + 1.9}]
        set left [expr {$x - 0.83}]
        set right [expr {$x + 0.83}]
        lvlshift_nmos x${name}_n sg13_hv_nmos [expr {$x + 0.415}] $ntop 2 0.45 1
        switches_pmos x${name}_p sg13_hv_pmos $x $pbot 2 0.45 2
        switches_drop $x 0.8 1.5
        switches_bar [expr {$x - 0.565}] [expr {$x + 0.62}] $nbar
        switches_bar [expr {$x - 0.62}] [expr {$x + 0.62}] $pbar
        switches_bar [expr {$x - 0.62}] [expr {$x + 0.62}] 8.77
        switches_line [expr {$x - 0.415}] 3.54 6.49
        cut via1 [expr {$x - 0.415}] 3.69
        cut via1 [expr {$x - 0.415}] [expr {$track + 0.15}]
        cut via1 [expr {$x - 0.415}] 6.34
        rect metal2 [expr {$left - 0.15}] 6.75 [expr {$right + 0.15}] 7.05
        cut via1 $left 6.9
        cut via1 $right 6.9
        cut via1 $right 8.3
        switches_line $right 2.85 $height
        cut via1 $right 3.0
        switches_line $x 8.15 10.5
        cut via1 $x 8.3
        cut via1 $x 10.35
        rect metal3 [expr {$right - 0.3}] 10.3 [expr {$right + 0.3}] $height
        cut via2 $right 10.9
        pin $name metal3 [expr {$right - 0.3}] 10.3 [expr {$right + 0.3}] $height
    }

    # tracks across the gap, then ports
    switches_bar 1.35 5.52 $t1
    switches_bar 1.905 7.82 $t2
    switches_bar 5.07 16.335 $t3
    switches_bar 6.05 20.235 $t4
    rect metal3 5.07 0 5.67 0.9
    cut via2 5.37 0.45
    pin in metal3 5.07 0 5.67 0.9
    pin vss metal1 0 0 $width 0.8
    pin vddl metal1 0 9.3 $width 9.75
    pin vdd metal1 0 10.0 $width 10.7
}

proc switches_draw {} {
    load densh_switches
    set height 21.2
    set bottom 13.6
    set bar 13.16
    set low 14.0
    set high 16.6

    # level shifters, one row
    foreach {name x} {xls_smp 0 xls_rd 25 xls_rst 50 xls_az 75} {
        getcell densh_lvlshift child 0 0 parent ${x}um 0um
        identify $name
    }

    # substrate ties under the switches, clear of the az group
    subtie 0.5 11.95 91.5 12.25

    # smp switch
    switches_nmos xsmp_n sg13_hv_nmos 16.0 $bottom 7 0.45 8
    switches_pmos xsmp_p sg13_hv_pmos 24.4 $bottom 5 0.45 8
    switches_bar 12.89 19.48 $bar
    switches_bar 21.08 27.52 $bar
    switches_bar 21.29 27.51 18.74
    switches_vias 16.0 8 {0 2 4 6 8} 14.3
    switches_vias 16.0 8 {1 3 5 7} 16.9
    switches_vias 24.4 8 {0 2 4 6 8} 14.3
    switches_vias 24.4 8 {1 3 5 7} 16.9
    rect metal2 12.53 $low 27.87 [expr {$low + 0.6}]
    rect nwell 20.31 12.98 28.49 20.3
    rect hvnsd 20.95 19.23 27.85 19.67
    rect hvnsc 21.02 19.3 27.78 19.6
    rect metal1 20.97 19.3 27.83 19.6

    # rd switch
    switches_nmos xrd_n sg13_hv_nmos 42.8 $bottom 5 0.45 4
    switches_pmos xrd_p sg13_hv_pmos 47.9 $bottom 4 0.45 4
    switches_bar 41.35 44.48 $bar
    switches_bar 46.45 49.35 $bar
    switches_bar 46.45 49.35 17.74
    switches_vias 42.8 4 {0 2 4} 14.3
    switches_vias 42.8 4 {1 3} 16.9
    switches_vias 47.9 4 {0 2 4} 14.3
    switches_vias 47.9 4 {1 3} 16.9
    rect nwell 45.47 12.98 50.33 19.3
    rect hvnsd 46.1 18.23 49.7 18.67
    rect hvnsc 46.17 18.3 49.63 18.6
    rect metal1 46.12 18.3 49.68 18.6

    # rst
    switches_nmos xrst sg13_hv_nmos 69.5 $bottom 2 0.45 1
    switches_bar 69.18 69.705 $bar
    cut via1 69.085 14.3
    cut via1 69.915 15.2
    rect metal2 69.765 15.05 71.25 15.35

    # x strap, then bus from rd to rst
    rect metal2 13.36 $high 48.88 [expr {$high + 0.6}]
    rect metal2 40.99 $low 69.235 [expr {$low + 0.6}]

    # az, one nmos at the place of the old nmos half; no n-well and no dummy near y
    switches_nmos xaz sg13_hv_nmos 98.9 $bottom 0.5 0.45 1

    # gate stem down to the az_n line
    rect metal1 98.695 $bar 99.105 13.46
    rect metal1 98.75 11.45 99.05 $bar
    switches_bar 94.18 99.05 11.45
    cut via1 94.33 11.6

    # vss shield under y and between the z and y lines, tied to the substrate ties
    rect metal1 91.2 12.68 98.57 12.98
    foreach x {92.0 93.9 96.0 98.1} {
        cut via1 $x 12.83
    }
    rect metal1 91.2 12.0 91.5 12.98
    rect metal2 91.8 12.68 99.36 13.45
    rect metal3 93.8 12.85 94.4 $height
    cut via2 94.1 13.0

    # y on one short strap
    cut via1 98.485 13.85
    rect metal2 96.05 13.7 98.635 14.0
    cut via2 96.2 13.85

    # z: east strip back under the gate to its line
    cut via1 99.315 13.85
    rect metal2 99.165 13.7 99.9 14.0
    rect metal2 99.6 10.95 99.9 14.0
    cut via1 99.75 11.1
    rect metal1 91.85 10.95 99.9 11.25
    switches_stack 92.0 11.1

    # gates from the level shifter outputs
    foreach {net x top} {smp_n 19.33 13.46 smp_p 23.23 13.46 rd_n 44.33 13.46 rd_p 48.23 13.46
            rst_n 69.33 13.46 az_n 94.33 11.75} {
        switches_line $x 11.0 $top
        if {$top > 13} {
            cut via1 $x 13.31
        }
        box values [expr {$x - 0.15}]um 11.4um [expr {$x + 0.15}]um 11.7um
        label $net c metal2
    }

    # supplies down to the level shifter rails
    rect metal3 3.2 0 3.8 12.25
    switches_stack 3.5 0.4
    switches_stack 3.5 12.1
    rect metal3 27.7 0 28.3 9.75
    switches_stack 28.0 9.525
    rect metal3 25.7 0 26.3 19.6
    switches_stack 26.0 10.35
    switches_stack 26.0 19.45
    rect metal3 46.1 10.2 46.7 18.6
    switches_stack 46.4 10.35
    switches_stack 46.4 18.45

    # signal lines to the edges
    rect metal3 14.7 0 15.3 14.6
    cut via2 15.0 14.3
    rect metal3 59.7 0 60.3 14.6
    cut via2 60.0 14.3
    rect metal3 70.7 0 71.3 15.35
    cut via2 71.0 15.2
    rect metal3 33.7 16.6 34.3 $height
    cut via2 34.0 16.9
    rect metal3 95.9 13.7 96.5 $height
    rect metal3 91.7 10.9 92.3 $height

    # pins
    foreach {name x} {smp 5.37 rd 30.37 rst 55.37 az 80.37 vss 3.5 vin 15.0 vdd 26.0 vddl 28.0 bus 60.0 vref 71.0} {
        pin $name metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.9
    }
    foreach {name x} {x 34.0 z 92.0 y 96.2} {
        pin $name metal3 [expr {$x - 0.3}] [expr {$height - 0.9}] [expr {$x + 0.3}] $height
    }
}

# floorplan: the array on the east, the amplifier on its west with y in line, the bias west
# of the amplifier, the switches under the amplifier, and a channel between them for x and ibias
set core_switches_x 9.5
set core_east [expr {$core_switches_x + 91.2}]
set core_array_x [expr {$core_east + 66.6}]
set core_y 62.0
set core_row [expr {$core_y - 7.5}]
set core_amp_width 75.5
set core_switches_y [expr {$core_row - 4.0 - 21.2}]

# place a drawn cell with the lower-left corner of its bounding box at x y
proc core_place {cell name x y} {
    getcell $cell child ll parent ${x}um ${y}um
    identify $name
    select clear
}

# a metal3 wire from a pin straight down to the core's south edge, labelled as the port
proc core_port_down {name x top} {
    rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $top
    pin $name metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.9
}

proc core_draw {} {
    global core_switches_x core_east core_array_x core_y core_row core_switches_y core_amp_width
    set east $core_east
    set y0 $core_y
    set ampx [expr {$east - $core_amp_width}]
    set biasx [expr {$ampx - 24.3}]

    load densh_core
    core_place densh_caparray xcaps [expr {$core_array_x - 56.6}] [expr {$y0 - 56.6}]
    core_place densh_amp xamp $ampx $core_row
    core_place densh_bias xbias $biasx $core_row
    core_place densh_switches xswitches $core_switches_x $core_switches_y
    set top [expr {$core_switches_y + 21.2}]

    # y: amplifier to array in line, the az switch from below, over a vss floor and under a vss roof
    rect metal3 $east [expr {$y0 - 0.3}] [expr {$east + 10.0}] [expr {$y0 + 0.3}]
    rect metal3 [expr {$east + 4.7}] $top [expr {$east + 5.3}] [expr {$y0 + 0.3}]
    rect metal2 [expr {$east + 0.2}] [expr {$y0 - 1.8}] [expr {$east + 10.0}] [expr {$y0 + 1.8}]
    rect metal2 [expr {$east + 4.0}] [expr {$top + 0.2}] [expr {$east + 6.0}] [expr {$y0 - 1.8}]
    rect metal4 [expr {$east + 1.7}] [expr {$y0 - 1.8}] [expr {$east + 10.0}] [expr {$y0 + 1.8}]
    rect metal4 [expr {$east + 0.2}] [expr {$y0 - 0.5}] [expr {$east + 1.7}] [expr {$y0 + 0.5}]
    rect metal3 [expr {$east + 5.9}] [expr {$y0 - 1.4}] [expr {$east + 10.0}] [expr {$y0 - 0.8}]
    rect metal3 [expr {$east + 1.7}] [expr {$y0 + 0.8}] [expr {$east + 10.0}] [expr {$y0 + 1.4}]

    # vss line between the z and y risers, down onto the floor
    rect metal3 [expr {$east + 2.6}] $top [expr {$east + 3.2}] [expr {$y0 - 1.05}]
    cut via2 [expr {$east + 2.9}] [expr {$y0 - 1.3}]

    # z: switch below y, amplifier and array above it; the crossing hops over a vss patch on metal5
    set zx [expr {$east + 0.8}]
    rect metal3 [expr {$zx - 0.3}] $top [expr {$zx + 0.3}] [expr {$y0 - 0.95}]
    rect metal3 [expr {$east - 0.3}] [expr {$y0 + 3.35}] [expr {$zx + 0.3}] [expr {$y0 + 3.65}]
    foreach side {-1 1} {
        set hop [expr {$y0 + $side * 1.25}]
        stack $zx $hop 3 5
        rect metal4 [expr {$zx - 0.2}] [expr {$hop - 0.2}] [expr {$zx + 0.2}] [expr {$hop + 0.2}]
    }
    rect metal5 [expr {$zx - 0.3}] [expr {$y0 - 1.55}] [expr {$zx + 0.3}] [expr {$y0 + 1.55}]
    rect metal3 [expr {$zx - 0.3}] [expr {$y0 + 1.0}] [expr {$zx + 0.3}] [expr {$y0 + 4.8}]
    rect metal3 [expr {$zx - 0.3}] [expr {$y0 + 4.2}] [expr {$east + 10.0}] [expr {$y0 + 4.8}]

    # x: up into the channel, east on metal4, down past the array and under it to its pin
    set xx [expr {$core_switches_x + 34.0}]
    set xy [expr {$core_row - 2.5}]
    rect metal3 [expr {$xx - 0.3}] $top [expr {$xx + 0.3}] [expr {$xy + 0.3}]
    cut via3 $xx $xy
    rect metal4 [expr {$xx - 0.3}] [expr {$xy - 0.3}] [expr {$east + 9.7}] [expr {$xy + 0.3}]
    rect metal4 [expr {$east + 9.1}] 2.7 [expr {$east + 9.7}] [expr {$xy + 0.3}]
    rect metal4 [expr {$east + 9.1}] 2.7 [expr {$core_array_x + 0.3}] 3.3
    rect metal4 [expr {$core_array_x - 0.3}] 2.7 [expr {$core_array_x + 0.3}] [expr {$y0 - 55.3}]
    cut via3 $core_array_x [expr {$y0 - 55.8}]

    # vss: amplifier rail to the array's west tie band, bias and switches to the array's south band
    set vss_y [expr {$core_row + 56.5}]
    rect metal2 [expr {$east - 1.7}] [expr {$vss_y - 0.3}] [expr {$east + 10.8}] [expr {$vss_y + 0.3}]
    cut via2 [expr {$east - 1.0}] $vss_y
    cut via1 [expr {$east + 10.5}] $vss_y
    set band [expr {$core_array_x - 50.0}]
    rect metal2 [expr {$biasx + 2.7}] 1.7 [expr {$band + 0.3}] 2.3
    rect metal2 [expr {$biasx + 2.85}] 1.7 [expr {$biasx + 3.15}] [expr {$core_row + 0.7}]
    cut via2 [expr {$biasx + 3.0}] [expr {$core_row + 0.7}]
    rect metal2 [expr {$band - 0.3}] 1.7 [expr {$band + 0.3}] [expr {$y0 - 55.5}]
    cut via1 $band [expr {$y0 - 55.8}]
    cut via2 [expr {$core_switches_x + 3.5}] 2.0

    # ibias: from the bias down into the channel and west to the core's edge
    set ibx [expr {$biasx + 16.06}]
    set iby [expr {$core_row - 1.0}]
    rect metal3 [expr {$ibx - 0.3}] [expr {$iby - 0.3}] [expr {$ibx + 0.3}] [expr {$core_row + 0.4}]
    rect metal3 0 [expr {$iby - 0.3}] [expr {$ibx + 0.3}] [expr {$iby + 0.3}]
    pin ibias metal3 0 [expr {$iby - 0.3}] 0.9 [expr {$iby + 0.3}]

    # vdd: bias rail over its top and amplifier rail along its foot to the west edge, down it
    # and east to the switches
    set vdd_y [expr {$core_row + 32.8}]
    set biasvdd [expr {$biasx + 10.5}]
    rect metal3 [expr {$biasvdd - 0.3}] [expr {$core_row + 31.3}] [expr {$biasvdd + 0.3}] [expr {$vdd_y + 0.3}]
    rect metal3 0.7 [expr {$vdd_y - 0.3}] [expr {$biasvdd + 0.3}] [expr {$vdd_y + 0.3}]
    cut via3 1.0 $vdd_y
    rect metal4 0.7 9.7 1.3 [expr {$vdd_y + 0.3}]
    set ampvdd [expr {$ampx + 0.6}]
    cut via3 $ampvdd [expr {$core_row + 0.9}]
    rect metal4 0.7 [expr {$core_row + 0.6}] [expr {$ampvdd + 0.15}] [expr {$core_row + 1.2}]
    set switchvdd [expr {$core_switches_x + 26.0}]
    rect metal4 0.7 9.7 [expr {$switchvdd + 0.3}] 10.3
    cut via3 $switchvdd 10.0

    # vbp and vbpc across the gap into the amplifier
    foreach height {14.6 15.7} {
        set py [expr {$core_row + $height}]
        rect metal3 [expr {$biasx + 20.0}] [expr {$py - 0.15}] [expr {$ampx + 0.3}] [expr {$py + 0.15}]
    }

    # vref from its port up to the amplifier's input pair on metal5, over the x line
    set refx [expr {$core_switches_x + 71.0}]
    stack $refx 3.0 3 5
    rect metal4 [expr {$refx - 0.2}] 2.8 [expr {$refx + 0.2}] 3.2
    rect metal5 [expr {$refx - 0.3}] 2.7 [expr {$refx + 0.3}] [expr {$core_row + 2.3}]
    stack $refx [expr {$core_row + 2.0}] 3 5
    rect metal4 [expr {$refx - 0.2}] [expr {$core_row + 1.8}] [expr {$refx + 0.2}] [expr {$core_row + 2.2}]

    # bias lines to the buffer, up through the gap west of the amplifier to the north edge
    set north [expr {$y0 + 56.6}]
    set edge [expr {$biasx + 20.25}]
    foreach {name height column} {vbp 15.7 0.6 vbpc 14.6 1.5 vbn 6.69 2.4} {
        set py [expr {$core_row + $height}]
        set px [expr {$biasx + 20.8 + $column}]
        cut via3 $edge $py
        rect metal4 [expr {$edge - 0.3}] [expr {$py - 0.3}] [expr {$px + 0.3}] [expr {$py + 0.3}]
        rect metal4 [expr {$px - 0.3}] [expr {$py - 0.3}] [expr {$px + 0.3}] $north
        pin $name metal4 [expr {$px - 0.3}] [expr {$north - 0.9}] [expr {$px + 0.3}] $north
    }

    # switch ports to the south edge
    foreach {name x} {vss 3.5 smp 5.37 vin 15.0 vdd 26.0 vddl 28.0 rd 30.37 rst 55.37 bus 60.0 vref 71.0 az 80.37} {
        core_port_down $name [expr {$core_switches_x + $x}] [expr {$core_switches_y + 0.9}]
    }
}

# draw the parts, then the core
caparray_draw
amp_draw
bias_draw
lvlshift_draw
switches_draw
core_draw

select top cell
writeall force
gds write densh_core.gds
quit -noprompt
