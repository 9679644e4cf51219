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

proc amp_draw {} {
    load densh_amp

    # supplies
    rect m1 0 0.2 32.8 1.2
    subtie 0.5 0.55 32.5 0.85
    rect nwell 14.5 16.3 32.4 31.6
    amp_ntap 15.2 30.6 31.7 30.9
    rect m1 14.8 30.4 32.1 31.1

    # devices
    amp_fet xntail sg13_hv_nmos 7.6 4.4 4 2 5
    amp_fet xncas sg13_hv_nmos 15.45 11.2 4 1 20
    amp_fet xnin sg13_hv_nmos 31.0 11.2 2 0.5 1
    amp_fet xpcas sg13_hv_pmos 22.26 23.0 12 1 10
    amp_fet xpin sg13_hv_pmos 31.0 23.0 8 0.7 1

    # tail
    amp_fingers 7.6 4.4 2 5 0.7 via1 7.35 via2
    amp_lead 31.44 11.2 7.35 via2
    rect m3 3.88 7.2 31.59 7.5

    # nmos cascode, source c below and drain z above
    amp_fingers 15.45 11.2 1 20 8.25 via2 14.25 via2
    amp_lead 30.56 11.2 8.25 via2
    rect m3 1.5 8.1 30.71 8.4

    # pmos cascode, source a above and drain z below
    amp_fingers 22.26 23.0 1 10 29.85 via2 14.25 via2
    amp_lead 30.46 23.0 29.85 via2
    amp_lead 31.54 23.0 30.75 via1
    rect m3 15.21 29.7 30.61 30.0
    rect m3 2.88 14.1 33.0 14.4

    # input y, one Metal1 run between the two gates
    rect m1 30.85 12.34 31.15 18.86
    amp_stack 31.0 15.5

    # bias gates out to the west edge
    rect m1 0.6 6.54 2.0 6.84
    amp_stack 0.75 6.69
    rect m1 0.6 13.34 2.5 13.64
    amp_stack 0.75 13.49
    rect m1 0.6 16.56 16.0 16.86
    cut via1 0.75 16.71
    rect m2 0.6 14.45 0.9 16.86
    cut via2 0.75 14.6

    # pins
    pin vbn m3 0 6.39 1.1 6.99
    pin vbnc m3 0 13.19 1.1 13.79
    pin vbpc m3 0 14.3 1.1 14.9
    pin vbp m3 0 15.4 1.1 16.0
    pin z m3 31.6 13.95 33.0 14.55
    pin y m3 30.85 15.2 33.0 15.8
    amp_stack 16.7 0.7
    pin vss m3 16.2 0 17.2 1.0
    amp_stack 22.5 30.75
    pin vdd m3 22.0 30.45 23.0 31.8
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

    # az halves, each beside its dummy and mirrored about x 96.0 with the phases swapped,
    # which keeps the az_n and az_p couplings to y equal. the y strap crosses both dummy
    # gates, so the nmos dummy gets a top gate contact like the pmos dummy's
    switches_pmos xaz_p sg13_hv_pmos 93.1 $bottom 1 0.45 1
    switches_pmos xaz_p_dummy sg13_hv_pmos 94.8 $bottom 0.5 0.45 1
    device xaz_n_dummy sg13_hv_nmos 97.2 [expr {$bottom + 0.25}] w 0.5 l 0.45 nf 1 \
        topc 1 botc 1 viagate 0 viasrc 0 viadrn 0
    switches_nmos xaz_n sg13_hv_nmos 98.9 $bottom 1 0.45 1
    switches_bar 92.895 93.305 14.74
    switches_bar 94.595 95.005 14.24
    switches_bar 96.995 97.405 14.24
    rect nwell 91.915 12.98 95.985 16.3
    rect hvnsd 92.6 15.23 95.3 15.67
    rect hvnsc 92.67 15.3 95.23 15.6
    rect metal1 92.62 15.3 95.28 15.6

    # gate stems, az_p joined on metal 2 and az_n on metal 1 under it
    foreach {x foot} {93.1 12.05 94.8 11.45 97.2 12.05 98.9 11.45} {
        rect metal1 [expr {$x - 0.205}] $bar [expr {$x + 0.205}] 13.46
        rect metal1 [expr {$x - 0.15}] $foot [expr {$x + 0.15}] $bar
    }
    cut via1 93.1 12.2
    cut via1 97.2 12.2
    rect metal2 92.95 12.05 98.38 12.35
    switches_bar 94.18 99.05 11.45
    cut via1 94.33 11.6

    # vss shield under y and between the z and y lines, tied to the substrate ties
    foreach {x1 x2} {91.2 92.77 93.43 94.47 95.13 96.87 97.53 98.57} {
        rect metal1 $x1 12.68 $x2 12.98
        cut via1 [expr {($x1 + $x2) / 2.0}] 12.83
    }
    rect metal1 91.2 12.0 91.5 12.98
    rect metal2 91.8 12.68 99.36 13.45
    rect metal2 98.85 12.68 99.36 14.0
    rect metal3 93.8 12.85 94.4 $height
    cut via2 94.1 13.0

    # y on one short strap
    foreach x {93.515 94.385 95.215 96.785 97.615 98.485} {
        cut via1 $x 13.85
    }
    rect metal2 93.365 13.7 98.635 14.0
    cut via2 96.2 13.85

    # z: west strip straight to its line, east strip back under the gates
    rect metal1 91.85 14.23 92.815 14.53
    switches_stack 92.0 14.38
    cut via1 99.315 14.38
    rect metal2 99.165 14.23 99.9 14.53
    rect metal2 99.6 10.95 99.9 14.53
    cut via1 99.75 11.1
    rect metal1 91.85 10.95 99.9 11.25
    switches_stack 92.0 11.1

    # gates from the level shifter outputs
    foreach {net x top} {smp_n 19.33 13.46 smp_p 23.23 13.46 rd_n 44.33 13.46 rd_p 48.23 13.46
            rst_n 69.33 13.46 az_n 94.33 11.75 az_p 98.23 12.35} {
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
    rect metal3 92.6 10.2 93.2 15.6
    switches_stack 92.9 10.35
    switches_stack 92.9 15.45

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

# floorplan: the array on the east, the amplifier and bias on its west with y in line,
# the switches under the amplifier, and a channel between them for x and ibias
set core_switches_x 3.0
set core_east [expr {$core_switches_x + 91.2}]
set core_array_x [expr {$core_east + 66.6}]
set core_y 62.0
set core_row [expr {$core_y - 15.5}]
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
    global core_switches_x core_east core_array_x core_y core_row core_switches_y
    set east $core_east
    set y0 $core_y

    load densh_core
    core_place densh_caparray xcaps [expr {$core_array_x - 56.6}] [expr {$y0 - 56.6}]
    core_place densh_amp xamp [expr {$east - 33.0}] $core_row
    core_place densh_bias xbias [expr {$east - 53.8}] $core_row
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

    # z: switch and amplifier below y, array above it; the crossing hops over a vss patch on metal5
    set zx [expr {$east + 0.8}]
    rect metal3 [expr {$zx - 0.3}] $top [expr {$zx + 0.3}] [expr {$y0 - 0.95}]
    rect metal3 [expr {$east - 0.1}] [expr {$y0 - 1.55}] [expr {$zx + 0.3}] [expr {$y0 - 0.95}]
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

    # vss: amplifier rail to the array's west tie band, switches to the array's south band
    set vss_y [expr {$core_row - 1.0}]
    set ampvss [expr {$east - 16.3}]
    rect metal3 [expr {$ampvss - 0.3}] [expr {$vss_y - 0.3}] [expr {$ampvss + 0.3}] [expr {$core_row + 0.5}]
    cut via2 $ampvss $vss_y
    rect metal2 [expr {$ampvss - 0.3}] [expr {$vss_y - 0.3}] [expr {$east + 10.8}] [expr {$vss_y + 0.3}]
    cut via1 [expr {$east + 10.5}] $vss_y
    set band [expr {$core_array_x - 50.0}]
    rect metal2 [expr {$core_switches_x + 3.2}] 1.7 [expr {$band + 0.3}] 2.3
    rect metal2 [expr {$band - 0.3}] 1.7 [expr {$band + 0.3}] [expr {$y0 - 55.5}]
    cut via1 $band [expr {$y0 - 55.8}]
    cut via2 [expr {$core_switches_x + 3.5}] 2.0

    # ibias: from the bias down into the channel and west to the core's edge
    set ibx [expr {$east - 53.8 + 16.06}]
    set iby [expr {$core_row - 1.0}]
    rect metal3 [expr {$ibx - 0.3}] [expr {$iby - 0.3}] [expr {$ibx + 0.3}] [expr {$core_row + 0.4}]
    rect metal3 0 [expr {$iby - 0.3}] [expr {$ibx + 0.3}] [expr {$iby + 0.3}]
    pin ibias metal3 0 [expr {$iby - 0.3}] 0.9 [expr {$iby + 0.3}]

    # vdd: amplifier and bias rails joined over the row, down the west edge and east to the switches
    set rowtop [expr {$core_row + 31.8}]
    set vdd_y [expr {$rowtop + 1.0}]
    set biasvdd [expr {$east - 53.8 + 10.5}]
    set ampvdd [expr {$east - 33.0 + 22.5}]
    foreach vx [list $biasvdd $ampvdd] {
        rect metal3 [expr {$vx - 0.3}] [expr {$rowtop - 0.5}] [expr {$vx + 0.3}] [expr {$vdd_y + 0.3}]
    }
    rect metal3 0.7 [expr {$vdd_y - 0.3}] [expr {$ampvdd + 0.3}] [expr {$vdd_y + 0.3}]
    cut via3 1.0 $vdd_y
    rect metal4 0.7 9.7 1.3 [expr {$vdd_y + 0.3}]
    set switchvdd [expr {$core_switches_x + 26.0}]
    rect metal4 0.7 9.7 [expr {$switchvdd + 0.3}] 10.3
    cut via3 $switchvdd 10.0

    # bias lines to the buffer, up over the bias to the north edge
    set north [expr {$y0 + 56.6}]
    set edge [expr {$east - 33.55}]
    foreach {name height column} {vbp 15.7 -36.0 vbpc 14.6 -38.0 vbn 6.69 -40.0} {
        set py [expr {$core_row + $height}]
        set px [expr {$east + $column}]
        cut via3 $edge $py
        rect metal4 [expr {$px - 0.3}] [expr {$py - 0.3}] [expr {$edge + 0.3}] [expr {$py + 0.3}]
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
