# DRAWING FRAME
# Every shape goes through the frame, which maps a block's own x to the cell:
# x0 + sign * x. Mirrored blocks are drawn once, with sign -1.
set frame_x0 0
set frame_sign 1

proc frame {x0 sign} {
    global frame_x0 frame_sign
    set frame_x0 $x0
    set frame_sign $sign
}

proc X {x} {
    global frame_x0 frame_sign
    return [expr {$frame_x0 + $frame_sign * $x}]
}

proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [X $x1]
    set x2 [X $x2]
    set left [snapped [expr {min($x1, $x2)}]]
    set right [snapped [expr {max($x1, $x2)}]]
    set bottom [snapped [expr {min($y1, $y2)}]]
    set top [snapped [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# wires with square ends, half a width past each end point
proc hwire {layer y x1 x2 {width 0.14}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.14}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# CONTACTS
# along names the axis of the longer enclosure
proc pcon {x y {along h}} {
    pad poly $x $y 0.33 0.33
    pad polycont $x $y 0.17 0.17
    if {$along eq "h"} { pad li $x $y 0.33 0.17 } else { pad li $x $y 0.17 0.33 }
}

proc mcon {x y {along h}} {
    pad li $x $y 0.17 0.17
    pad mcon $x $y 0.17 0.17
    if {$along eq "h"} { pad m1 $x $y 0.29 0.23 } else { pad m1 $x $y 0.23 0.29 }
}

proc via1 {x y {along h}} {
    pad via1 $x $y 0.26 0.26
    if {$along eq "h"} {
        pad m1 $x $y 0.32 0.26
        pad m2 $x $y 0.32 0.26
    } else {
        pad m1 $x $y 0.26 0.32
        pad m2 $x $y 0.26 0.32
    }
}

proc via2 {x y {along h}} {
    pad via2 $x $y 0.28 0.28
    if {$along eq "h"} { pad m2 $x $y 0.38 0.28 } else { pad m2 $x $y 0.28 0.38 }
    pad m3 $x $y 0.38 0.38
}

proc via3 {x y} {
    pad via3 $x $y 0.32 0.32
    pad m3 $x $y 0.38 0.38
    pad m4 $x $y 0.38 0.38
}

# li up to second metal in one place
proc up {x y {along h}} {
    mcon $x $y $along
    via1 $x $y $along
}

# first metal up to third or fourth metal in one place
proc stack {x y top} {
    via1 $x $y h
    via2 $x $y
    if {$top eq "m4"} { via3 $x $y }
}

proc label_at {net layer x y} {
    pad $layer $x $y 0.14 0.14
    set x [snapped [X $x]]
    set y [snapped $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}

# TAPS
# a rail: a row of tap contacts under a first-metal strip
proc rail {kind x1 x2 y} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}

# DEVICES
# One kit device of one finger centred at x y, with no gate contacts and its
# source and drain on li only. Devices whose strips coincide share diffusion.
proc mos {name kind width length x y {orient 0}} {
    set params [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set params w $width
    dict set params l $length
    dict set params nf 1
    foreach key {guard topc botc viasrc viadrn viagate} { dict set params $key 0 }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 {*}$params]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [snapped [X $x]]um [snapped $y]um
    identify $name
}

# a row of devices on one diffusion: gate k of the list sits at x0 + (k + 1/2) pitch
proc chain {prefix kind width length x0 y names} {
    set pitch [expr {$length + 0.29}]
    set k 0
    foreach name $names {
        mos ${prefix}_$name $kind $width $length [expr {$x0 + ($k + 0.5) * $pitch}] $y
        incr k
    }
}

# a gate contact at xh y, with poly from the gate at x (edge is the diffusion edge)
proc gate_pad {x length edge xh y {along h}} {
    set half [expr {$length / 2}]
    rect poly [expr {$x - $half}] $edge [expr {$x + $half}] $y
    rect poly [expr {min($x - $half, $xh - 0.165)}] [expr {$y - 0.165}] [expr {max($x + $half, $xh + 0.165)}] [expr {$y + 0.165}]
    pcon $xh $y $along
}

# DUMMY
# one input-size device with its gate and both strips tied, contacted at y_pad
# and joined to the tie on its outer strip (out is -1 or 1)
proc dummy {name x y width length y_pad out} {
    mos $name nfet $width $length $x $y
    set edge [expr {$y_pad < $y ? $y - $width / 2 : $y + $width / 2}]
    set s [expr {$length / 2 + 0.145}]
    set x_out [expr {$x + $out * $s}]
    gate_pad $x $length $edge $x $y_pad
    hwire li $y [expr {$x - $s}] [expr {$x + $s}] 0.17
    hwire li $y_pad $x $x_out 0.17
    vwire li $x_out $y $y_pad 0.17
}

# SENSE AMPLIFIER HALF
# Drawn in its own x, mirror-symmetric about x = 0 with the p and n nets
# swapped; +x is toward the cell's axis, and y = 0 is the vss rail.
#
#   pmos     outp M7 hdr | vdd M8 hdr M8 vdd | hdr M6 outn
#   latch    xp A outn | outp B xn | xn M12 vdd M11 xp | xp A outn | outp B xn
#   input a  D | xp A tail B xn | D
#   input b  D | xn B tail A xp | D
#   tail     M1 on the axis, turned, over vss M13 tail_s M13 vss
#
# A is M2 or M4, B is M3 or M5. The input pair is a common-centroid quad, and
# the latch NMOS are interdigitated A B A B around the inner-node resets M11
# and M12, which are PMOS in a well that reaches up to the PMOS row's. Every
# pair crosses the axis once, one net bridging on third metal over the other's
# second-metal turn.
#
# out_bridge names the output that bridges (outp or outn), so that each line of
# a shared output pair bridges once, here or in the output switch. xn_stub is
# the length of a li stub on xn that matches the extra wiring of xp's bridge;
# it differs between the sub-units because the middle column's wiring sits on
# the +x side of each.
proc sa_half {unit x0 sign out_bridge xn_stub} {
    global y_en_tail y_en_bar
    frame $x0 $sign
    set edge 3.0

    # LATCH COLUMNS
    # The inner and outer fingers start at x_in and x_out, far enough out for
    # the reset well's spacing to the inner ones.
    set x_in 1.25
    set x_out 2.25

    # LEVELS
    set y_sp 0.53
    set y_S 1.23
    set y_1 [expr {$y_S + 1.055}]
    set y_b [expr {$y_1 + 1.135}]
    set y_pb [expr {$y_b + 0.775}]
    set y_pa [expr {$y_pb + 0.54}]
    set y_a [expr {$y_pa + 0.775}]
    set y_x [expr {$y_a + 0.775}]
    set y_x2 [expr {$y_x + 0.5}]
    set y_r [expr {$y_x2 + 0.235}] ;# reset gate contact, clear of the p+ diffusion
    set y_L [expr {$y_x2 + 0.77}]
    set y_ap [expr {$y_L - 0.725}]
    set y_br [expr {$y_L - 0.65}]
    set y_c [expr {$y_L + 0.725}]
    set y_3 [expr {$y_c + 0.45}]
    set y_vb [expr {$y_c + 0.05}]
    set y_P [expr {$y_L + 1.35}]
    set y_hb [expr {$y_P + 0.57}]
    set y_V [expr {$y_P + 1.05}]

    # RAILS
    rail p -$edge $edge 0
    rail n -$edge [expr {$edge - 0.18}] $y_V
    rect m1 [expr {$edge - 0.18}] [expr {$y_V - 0.17}] $edge [expr {$y_V + 0.17}]
    # the well steps back from +x below the rail, to keep its spacing from the
    # output switch's PMOS well
    set x_well [expr {$x_in + 0.765}]
    rect nwell [expr {-$edge - 0.18}] [expr {$y_P - 0.56}] $x_well [expr {$y_V + 0.4}]
    rect nwell $x_well [expr {$y_V - 0.45}] $edge [expr {$y_V + 0.4}]

    # SELECT, two fingers on the tail_s strip, joined below
    chain $unit nfet 0.84 0.15 -0.44 $y_S {M13a M13b}
    rect poly -0.295 [expr {$y_sp - 0.165}] 0.295 [expr {$y_sp + 0.165}]
    pcon 0 $y_sp h
    mcon 0 $y_sp h
    hwire m1 $y_sp 0 -0.7 0.23
    via1 -0.7 $y_sp h
    via2 -0.7 $y_sp
    foreach s {-1 1} { vwire li [expr {$s * 0.44}] 0 $y_S 0.17 }
    vwire li 0 $y_S [expr {$y_1 - 0.22}] 0.17

    # TAIL, turned so that its gate runs across the axis, contacted at both ends
    mos ${unit}_M1 nfet 0.54 0.15 0 $y_1 90
    rect poly -0.55 [expr {$y_1 - 0.075}] 0.55 [expr {$y_1 + 0.075}]
    foreach s {-1 1} {
        pcon [expr {$s * 0.55}] $y_1 v
        mcon [expr {$s * 0.55}] $y_1 v
    }
    hwire m1 $y_1 -0.55 0.55 0.23
    vwire li 0 [expr {$y_1 + 0.22}] $y_b 0.17

    # en from the middle column on second metal, up to both tail contacts. The
    # bar spans the whole sub-unit, so that it passes under as much of inp's
    # row b device as of inn's; half a bar couples 0.04 fF more to one input.
    foreach s {-1 1} {
        via1 [expr {$s * 0.55}] $y_en_tail v
        vwire m1 [expr {$s * 0.55}] $y_en_tail $y_1
    }
    hwire m2 $y_en_tail -$edge $edge

    # INPUT ROWS
    foreach {y row names y_pad y_dummy} [list $y_b b {Bb Ab} $y_pb [expr {$y_b - 0.775}] $y_a a {Aa Ba} $y_pa $y_pa] {
        chain $unit nfet 1.0 0.3 -0.59 $y $names
        set inner [expr {$y < $y_pad ? $y + 0.5 : $y - 0.5}]
        foreach s {-1 1} side {l r} {
            gate_pad [expr {$s * 0.295}] 0.3 $inner [expr {$s * 0.95}] $y_pad h
            dummy ${unit}_D$row$side [expr {$s * 1.495}] $y 1.0 0.3 $y_dummy $s
        }
    }
    foreach s {-1 1} { vwire li [expr {$s * 1.79}] 0 $y_a 0.17 }
    vwire li 0 $y_b $y_a 0.17

    # inp and inn cross the axis in a twist: inp bridges on third metal, inn
    # turns on second metal, and both leave toward +x
    foreach s {-1 1} { foreach y [list $y_pa $y_pb] { up [expr {$s * 0.95}] $y h } }
    via2 -0.35 $y_pa v
    hwire m3 $y_pa -0.35 0 0.38
    vwire m3 0 $y_pa $y_pb 0.38
    hwire m3 $y_pb 0 0.35 0.38
    via2 0.35 $y_pb v
    hwire m2 $y_pb 0.35 $edge
    hwire m2 $y_pb -$edge 0
    vwire m2 0 $y_pb $y_pa
    hwire m2 $y_pa 0 $edge
    hwire m2 $y_pa -$edge -0.35

    # LATCH NMOS AND INNER-NODE RESETS
    set x_i [expr {$x_in + 0.44}]
    set x_o [expr {$x_out + 0.44}]
    chain $unit nfet 0.9 0.15 -$x_o $y_L M4a
    chain $unit nfet 0.9 0.15 -$x_i $y_L M5a
    chain $unit pfet 0.42 0.15 -0.44 $y_L {M12 M11}
    chain $unit nfet 0.9 0.15 $x_in $y_L M4b
    chain $unit nfet 0.9 0.15 $x_out $y_L M5b
    rect nwell -0.765 [expr {$y_L - 0.52}] 0.765 [expr {$y_P - 0.3}] ;# reset well, joined to the PMOS row's

    # en on both reset gates, from the fourth-metal bar that crosses the cell
    # over the latch rows
    rect poly -0.295 [expr {$y_r - 0.165}] 0.295 [expr {$y_L - 0.3}]
    pcon 0 $y_r h
    mcon 0 $y_r h
    vwire m1 0 $y_r $y_en_bar
    stack 0 $y_en_bar m4
    pad m3 0 $y_en_bar 0.66 0.38

    foreach s {-1 1} {
        # inner nodes: the row a drain and the outer latch finger on li,
        # the row b drain on first metal up to the reset and the inner finger
        vwire li [expr {$s * 0.59}] $y_a $y_x 0.17
        hwire li $y_x [expr {$s * 0.59}] [expr {$s * $x_o}] 0.17
        vwire li [expr {$s * $x_o}] $y_x $y_L 0.17
        mcon [expr {$s * 0.59}] [expr {$y_b + 0.25}] v
        vwire m1 [expr {$s * 0.58}] [expr {$y_b + 0.25}] $y_br
        hwire li $y_br [expr {$s * 0.44}] [expr {$s * $x_in}] 0.17
        foreach x [list 0.44 $x_in] { vwire li [expr {$s * $x}] $y_br $y_L 0.17 }
        mcon [expr {$s * 0.58}] $y_br v

        # cross-coupling: the outer finger's gate from the inner finger's
        # drain below the row, the inner gate from the outer drain above it
        gate_pad [expr {$s * ($x_out + 0.22)}] 0.15 [expr {$y_L - 0.45}] [expr {$s * $x_out}] $y_ap h
        vwire li [expr {$s * $x_i}] $y_ap $y_L 0.17
        hwire li $y_ap [expr {$s * $x_i}] [expr {$s * $x_out}] 0.17
        vwire li [expr {$s * $x_out}] $y_L $y_c 0.17
        mcon [expr {$s * $x_out}] $y_c h
        vwire poly [expr {$s * ($x_in + 0.22)}] [expr {$y_L + 0.45}] [expr {$y_P - 0.21}] 0.15
        gate_pad [expr {$s * ($x_in + 0.22)}] 0.15 [expr {$y_L + 0.45}] [expr {$s * ($x_in - 0.05)}] $y_c h
        mcon [expr {$s * ($x_in - 0.05)}] $y_c h
        hwire m1 $y_c [expr {$s * ($x_in - 0.05)}] [expr {$s * $x_out}] 0.23
        vwire li [expr {$s * $x_i}] $y_L $y_P 0.17
    }

    # xn's li reaches in over the inn gate and down from the outer finger, to
    # carry as much wiring as xp with its bridge
    hwire li $y_x 0.25 0.59 0.17
    if {$xn_stub > 0} { vwire li $x_o $y_x [expr {$y_x - $xn_stub}] 0.17 }

    # xp and xn cross the axis in a twist: xp bridges on third metal, xn
    # turns on second metal, each half on either track
    foreach s {-1 1} {
        up [expr {$s * 1.0}] $y_x v
        via1 [expr {$s * 0.58}] $y_x2 v
    }
    hwire m2 $y_x -1.0 -0.35
    via2 -0.35 $y_x v
    hwire m3 $y_x -0.35 0 0.38
    vwire m3 0 $y_x $y_x2 0.38
    hwire m3 $y_x2 0 0.35 0.38
    via2 0.35 $y_x2 v
    hwire m2 $y_x2 0.35 0.58
    hwire m2 $y_x 0 1.0
    vwire m2 0 $y_x $y_x2
    hwire m2 $y_x2 -0.58 0

    # OUTPUT PMOS AND HEADER
    # The output resets sit in the output switch, next to the shared outputs.
    chain $unit pfet 0.42 0.15 -$x_i $y_P M7
    chain $unit pfet 0.5 0.15 -0.44 $y_P {M8a M8b}
    chain $unit pfet 0.42 0.15 $x_in $y_P M6

    # hdr on first metal, vdd of the inner-node resets up to the header's vdd strips
    foreach x [list -$x_in 0 $x_in] { mcon $x $y_P v }
    hwire m1 $y_P -$x_in $x_in 0.23
    vwire li 0 $y_L $y_vb 0.17
    hwire li $y_vb -0.44 0.44 0.17
    foreach s {-1 1} { vwire li [expr {$s * 0.44}] $y_vb $y_V 0.17 }

    # hdr_b above the header, up on third metal
    foreach x {-0.22 0.22} { vwire poly $x [expr {$y_P + 0.25}] $y_hb 0.15 }
    rect poly -0.295 [expr {$y_hb - 0.165}] 0.295 [expr {$y_hb + 0.165}]
    pcon 0 $y_hb h
    up 0 $y_hb h
    via2 0 $y_hb
    vwire m3 0 $y_hb 10.5 0.3
    via3 0 10.5

    # OUTPUTS
    # outp and outn cross the axis in a twist: out_bridge bridges on third
    # metal, the other turns on second metal, and both leave toward +x
    foreach s {-1 1} {
        up [expr {$s * ($x_in - 0.05)}] $y_c h
        up [expr {$s * $x_i}] $y_3 h
    }
    frame $x0 [expr {$out_bridge eq "outn" ? $sign : -$sign}]
    via2 -0.35 $y_c v
    hwire m3 $y_c -0.35 0 0.38
    vwire m3 0 $y_c $y_3 0.38
    hwire m3 $y_3 0 0.35 0.38
    via2 0.35 $y_3 v
    hwire m2 $y_3 0.35 $edge
    hwire m2 $y_3 -$edge 0
    vwire m2 0 $y_c $y_3
    hwire m2 $y_c 0 $edge
    hwire m2 $y_c -$edge -0.35

    frame 0 1
}

# SWAP SWITCH
# Two islands, ya M1 a M5 yb and ya M7 b M3 yb, mirror images about x = 0 with
# a and b and ya and yb swapped, so the straight gates are outside and the
# crossed gates inside. The a and b pair enters from -x on tracks t_ab, the
# ya and yb pair from +x on tracks t_y; each pair swaps tracks at x = 0. The
# gates are contacted on the far side of their row from the other row, each
# pair of gates on one poly bar, and each bar reaches its control on second
# metal at the x given in controls. The second-metal line runs as far the
# other way, so that both strips of a pair see the same control wiring. The
# tracks run from x_in to x_out, given in ends for the a and b pair and then
# for the ya and yb pair.
#
# bridges names the line of each pair that crosses on third metal, a or b
# and then ya or yb; that line picks up more of the wiring around the twist.
#
# With x_en set, the PMOS row also holds both sub-units' output resets, one
# more island end each side: a R vdd R ya M2 a M6 yb, and its mirror. Their
# gates share a poly bar on the near side of the row, contacted at x_en y_en.
proc swap_switch {unit x0 sign y_n y_p t_ab t_y controls p_width ends bridges {x_en {}} {y_en {}}} {
    frame $x0 $sign
    set strips {-1.325 -0.885 -0.445 0.445 0.885 1.325}
    set nets {ya a yb ya b yb}
    chain $unit nfet 0.42 0.15 -1.325 $y_n {M1 M5}
    chain $unit nfet 0.42 0.15 0.445 $y_n {M7 M3}
    if {$x_en eq {}} {
        chain $unit pfet $p_width 0.15 -1.325 $y_p {M2 M6}
        chain $unit pfet $p_width 0.15 0.445 $y_p {M8 M4}
    } else {
        chain $unit pfet $p_width 0.15 -2.205 $y_p {Ra2 Ra1 M2 M6}
        chain $unit pfet $p_width 0.15 0.445 $y_p {M8 M4 Rb1 Rb2}
    }

    # strips on li from row to row, up to their track in one place; a net's
    # track depends on its side of x = 0. li keeps the neighbouring strips of
    # opposite nets further apart than first metal would.
    lassign $t_ab ab_low ab_high
    lassign $t_y y_low y_high
    lassign $bridges ab_bridge y_bridge
    foreach x $strips net $nets {
        vwire li $x $y_n $y_p 0.17
        if {$net in {a b}} {
            set y [expr {($net eq $ab_bridge) == ($x < 0) ? $ab_low : $ab_high}]
        } else {
            set y [expr {($net eq $y_bridge) == ($x < 0) ? $y_low : $y_high}]
        }
        up $x $y v
    }

    # TRACKS
    # the bridging line (low, -x) crosses to high on third metal, the other
    # turns on second metal
    lassign $ends ab_in ab_out y_in y_out
    foreach {low high x_in x_out} [list $ab_low $ab_high $ab_in $ab_out $y_low $y_high $y_in $y_out] {
        hwire m2 $low $x_in -0.4
        via2 -0.4 $low
        hwire m3 $low -0.4 0 0.38
        vwire m3 0 $low $high 0.38
        hwire m3 $high 0 0.4 0.38
        via2 0.4 $high
        hwire m2 $high 0.4 $x_out
        hwire m2 $high $x_in 0
        vwire m2 0 $low $high
        hwire m2 $low 0 $x_out
    }

    # GATES
    lassign $controls x_cross x_straight x_cross_b x_straight_b
    set below [expr {$y_n < $y_p ? -1 : 1}]
    foreach row [list $y_n $y_p] side [list $below [expr {-$below}]] offset {0.485 0.6} \
            width [list 0.42 $p_width] xs [list [list $x_cross $x_straight] [list $x_cross_b $x_straight_b]] {
        set edge [expr {$row + $side * $width / 2}]
        set inner [expr {$edge + $side * ($offset - 0.21)}]
        set outer [expr {$inner + $side * 0.54}]
        foreach x {0.665 1.105} y [list $inner $outer] x_to $xs {
            foreach s {-1 1} { vwire poly [expr {$s * $x}] $edge $y 0.15 }
            rect poly [expr {-$x - 0.075}] [expr {$y - 0.165}] [expr {$x + 0.075}] [expr {$y + 0.165}]
            pcon 0 $y h
            up 0 $y h
            hwire m2 $y [expr {-abs($x_to)}] [expr {abs($x_to)}]
            via2 $x_to $y
        }
    }
    if {$x_en eq {}} {
        frame 0 1
        return
    }

    # OUTPUT RESETS
    # a and b strips up to their track, vdd strips to the vdd trunks
    set y [expr {$ab_bridge eq "a" ? $ab_low : $ab_high}]
    foreach x {-2.205 2.205} {
        vwire li $x $y_p $y 0.17
        up $x $y v
    }
    foreach x {-1.765 1.765} { mcon $x $y_p v }

    # en bar over the inner gates' ends, clear of the tracks' vias
    set edge [expr {$y_p + $below * $p_width / 2}]
    set y_bar [expr {$edge + $below * 0.415}]
    foreach x {-1.985 -1.545 1.545 1.985} { vwire poly $x $edge $y_bar 0.15 }
    hwire poly $y_bar -1.985 $x_en 0.15
    vwire poly $x_en $y_bar $y_en 0.15
    rect poly [expr {$x_en - 0.165}] [expr {$y_en - 0.165}] [expr {$x_en + 0.165}] [expr {$y_en + 0.165}]
    pcon $x_en $y_en h
    mcon $x_en $y_en h
    via1 $x_en $y_en v
    frame 0 1
}

# ENABLE
# se -> rst_b -> en under the input switch, between the tails. The devices
# are turned so that their gates run across from NMOS to PMOS: en PMOS, en
# NMOS, rst_b NMOS and rst_b PMOS from left to right. All but the rst_b PMOS
# are folded about their output strip to halve its drain junction.
proc enable_gates {} {
    frame 0 1
    set g1 0.88
    set g2 1.32
    foreach name {M28 M27 M25} kind {pfet nfet nfet} width {1.0 0.42 0.63} x {-2.36 -0.995 0.42} {
        mos gate_${name}a $kind $width 0.15 $x $g1 90
        mos gate_${name}b $kind $width 0.15 $x $g2 90
    }
    mos gate_M26 pfet 0.84 0.15 1.915 $g1 90

    # rst_b gates from the en PMOS to a contact between the NMOS, se gates
    # to a contact below the row
    foreach g [list $g1 $g2] { hwire poly $g -2.18 -0.51 0.15 }
    vwire poly -0.51 $g1 $g2 0.15
    gcon -0.51 1.1
    hwire poly $g1 0.42 1.915 0.15
    hwire poly $g2 0.42 1.145 0.15
    rect poly 0.98 0.385 1.31 [expr {$g2 + 0.075}]
    pcon 1.145 0.55 v
    mcon 1.145 0.55 v
    pad m1 1.145 0.55 0.29 0.29

    # outputs on li along the strips at 1.1: en up to the tail bar, rst_b
    # back to the en gates
    hwire li 1.1 -2.18 -0.995 0.17
    up -1.38 1.1 v
    vwire m2 -1.38 1.1 1.64
    hwire li 1.1 -0.51 1.915 0.17

    # vss strips down to the rail
    foreach x {-0.995 0.42} {
        vwire li $x 0 0.66 0.17
        mcon $x 1.54 v
        vwire m1 $x 0 1.54
    }

    # vdd strips to the trunks, and well ties above the rows. Both wells reach
    # up into the input switch's well, because apart they would be closer to it
    # than the well spacing.
    foreach y {0.66 1.54} {
        mcon -2.0 $y h
        hwire m1 $y -2.0 -1.765 0.23
    }
    mcon 1.765 0.66 v
    foreach x {-2.35 2.35} to {-1.765 1.765} {
        pad nsd $x 2.2 0.41 0.41
        pad nsc $x 2.2 0.17 0.17
        pad li $x 2.2 0.33 0.17
        mcon $x 2.2 h
        hwire m1 2.2 $x $to 0.23
    }
    rect nwell -3.17 0.335 -1.55 1.865
    rect nwell -2.81 1.865 -1.86 4.2
    rect nwell 1.185 0.335 2.85 1.5
    rect nwell 1.9 1.5 2.85 4.2
}

# LOGIC ROW
# Under the vss rail at y = 0: NMOS with their tops at y_nt, gate contacts at
# y_gc, output joins at y_jn, PMOS with their tops at y_pt and the vdd rail at
# y_vr. Gate pins are first-metal contacts, recorded in pins by net.
array set lg {y_nt -0.475 y_mn -0.7 y_jn -1.08 y_gc -1.47 y_pt -1.83 y_vr -3.545}

proc pin {net x y} {
    global pins
    dict lappend pins $net [list $x $y]
}

# a gate contact narrow enough for gates 0.44 apart
proc gcon {x y} {
    pad poly $x $y 0.27 0.33
    pad polycont $x $y 0.17 0.17
    pad li $x $y 0.17 0.33
}

proc n_at {width} { global lg; return [expr {$lg(y_nt) - $width / 2}] }
proc p_at {width} { global lg; return [expr {$lg(y_pt) - $width / 2}] }

# supply strips: NMOS up to the vss rail, PMOS down to the vdd rail
proc to_vss {x} { global lg; vwire li $x $lg(y_mn) 0 0.17 }
proc to_vdd {x width} { global lg; vwire li $x [p_at $width] $lg(y_vr) 0.17 }

# an output strip pair joined on first metal
proc out_strip {x n_width p_width} {
    global lg
    mcon $x $lg(y_mn) v
    mcon $x [p_at $p_width] v
    vwire m1 $x $lg(y_mn) [p_at $p_width]
}

# input on li from the contact at xg to a first-metal pin at xp
proc in_pin {net xg xp} {
    global lg
    hwire li $lg(y_gc) $xg $xp 0.17
    mcon $xp $lg(y_gc) v
    pin $net $xp $lg(y_gc)
}

# one gate line from the NMOS to the PMOS (or to the contact row only)
proc gate_line {x n_width p_width} {
    global lg
    set y2 [expr {$p_width > 0 ? $lg(y_pt) : $lg(y_gc)}]
    rect poly [expr {$x - 0.075}] [expr {$lg(y_nt) - $n_width}] [expr {$x + 0.075}] $y2
}

# inverter at column c; side 1 puts the output strip at c + 0.22
proc l_inv {name c side wn wp in out} {
    mos ${name}n nfet $wn 0.15 $c [n_at $wn]
    mos ${name}p pfet $wp 0.15 $c [p_at $wp]
    gate_line $c $wn $wp
    global lg
    gcon $c $lg(y_gc)
    to_vss [expr {$c - $side * 0.22}]
    to_vdd [expr {$c - $side * 0.22}] $wp
    out_strip [expr {$c + $side * 0.22}] $wn $wp
    pin $out [expr {$c + $side * 0.22}] $lg(y_jn)
    in_pin $in $c [expr {$c - $side * 0.35}]
}

# two-input NAND (nor 0) or NOR (nor 1), inputs a at c and b at c + 0.44
proc l_gate2 {name c nor wp a b out} {
    global lg
    set x0 [expr {$c - 0.22}]
    chain $name nfet 0.42 0.15 $x0 [n_at 0.42] {na nb}
    chain $name pfet $wp 0.15 $x0 [p_at $wp] {pa pb}
    foreach x [list $c [expr {$c + 0.44}]] { gate_line $x 0.42 $wp }
    gcon [expr {$c - 0.02}] $lg(y_gc)
    gcon [expr {$c + 0.46}] $lg(y_gc)
    set xn [expr {$c + 0.66}]
    set xp [expr {$nor ? $c + 0.66 : $c + 0.22}]
    if {$nor} {
        to_vss [expr {$c + 0.22}]
        to_vdd [expr {$c - 0.22}] $wp
        mcon [expr {$c - 0.22}] $lg(y_mn) v
        vwire m1 [expr {$c - 0.22}] $lg(y_mn) $lg(y_jn)
        hwire m1 $lg(y_jn) [expr {$c - 0.22}] $xn
    } else {
        to_vss [expr {$c - 0.22}]
        foreach x [list [expr {$c - 0.22}] [expr {$c + 0.66}]] { to_vdd $x $wp }
    }
    mcon $xn $lg(y_mn) v
    mcon $xp [p_at $wp] v
    vwire m1 $xn $lg(y_mn) $lg(y_jn)
    hwire m1 $lg(y_jn) $xp $xn
    vwire m1 $xp $lg(y_jn) [p_at $wp]
    pin $out $xn $lg(y_jn)
    in_pin $a [expr {$c - 0.02}] [expr {$c - 0.35}]
    in_pin $b [expr {$c + 0.46}] [expr {$c + ($nor ? 1.0 : 0.79)}]
}

# configuration cell: pass gate, two inverters and pass gate at columns
# c, c + 1, c + 2 and c + 3; q is the first inverter's output
proc l_cfg {name c wl bl blb q qb} {
    global lg
    set c1 [expr {$c + 1.0}]
    set c2 [expr {$c + 2.0}]
    set c3 [expr {$c + 3.0}]
    mos ${name}M5 nfet 0.42 0.15 $c [n_at 0.42]
    mos ${name}M6 nfet 0.42 0.15 $c3 [n_at 0.42]
    mos ${name}M1 nfet 0.64 0.15 $c1 [n_at 0.64]
    mos ${name}M2 nfet 0.64 0.15 $c2 [n_at 0.64]
    mos ${name}M3 pfet 0.42 0.15 $c1 [p_at 0.42]
    mos ${name}M4 pfet 0.42 0.15 $c2 [p_at 0.42]
    foreach x [list $c $c3] { gate_line $x 0.42 0; gcon $x $lg(y_gc) }
    foreach x [list $c1 $c2] { gate_line $x 0.64 0.42 }
    gcon [expr {$c1 - 0.12}] $lg(y_gc)
    rect poly [expr {$c1 - 0.255}] [expr {$lg(y_gc) - 0.165}] $c1 [expr {$lg(y_gc) + 0.165}]
    gcon $c2 $lg(y_gc)
    foreach x [list [expr {$c1 - 0.22}] [expr {$c2 + 0.22}]] { to_vss $x; to_vdd $x 0.42 }

    # q on li into the second gate; qb on first metal into the first
    vwire li [expr {$c1 + 0.22}] $lg(y_mn) [p_at 0.42] 0.17
    hwire li $lg(y_gc) [expr {$c1 + 0.22}] $c2 0.17
    out_strip [expr {$c2 - 0.22}] 0.64 0.42
    hwire m1 $lg(y_jn) [expr {$c1 - 0.12}] [expr {$c2 - 0.22}]
    vwire m1 [expr {$c1 - 0.12}] $lg(y_jn) $lg(y_gc)
    mcon [expr {$c1 - 0.12}] $lg(y_gc) v

    # pass gates onto q and qb, bit lines out on first metal
    foreach {xs xd} [list [expr {$c + 0.22}] [expr {$c1 + 0.22}] [expr {$c3 - 0.22}] [expr {$c2 - 0.22}]] {
        mcon $xs $lg(y_mn) v
        mcon $xd $lg(y_mn) v
        rect m1 [expr {min($xs, $xd) - 0.115}] [expr {$lg(y_mn) - 0.145}] [expr {max($xs, $xd) + 0.115}] [expr {$lg(y_mn) + 0.145}]
    }
    pin $q [expr {$c + 0.45}] $lg(y_mn)
    pin $qb [expr {$c3 - 0.45}] $lg(y_mn)
    foreach x [list [expr {$c - 0.22}] [expr {$c3 + 0.22}]] net [list $bl $blb] {
        mcon $x $lg(y_mn) v
        pad m1 $x $lg(y_mn) 0.23 0.37
        pin $net $x $lg(y_mn)
    }
    foreach x [list $c $c3] {
        mcon $x $lg(y_gc) v
        pin $wl $x $lg(y_gc)
    }
}

# FLOOR PLAN
set x_half 5.85
set x_edge [expr {$x_half - 3.0}]
set y_en_tail 1.64
set y_en_bar 7.6
set x_en -2.65
set y_en_reset 7.4 ;# as far from the end of SA2's lower output track as from the upper

cellname rename (UNNAMED) sense_amp
load sense_amp
drc off
snap internal

# xn stubs set on the extracted trips without mismatch at the five corners
sa_half sa1 [expr {-$x_half}] 1 outp 1.1
sa_half sa2 $x_half -1 outn 0.85

# SWAP SWITCHES
# Both switches take SA1's lines straight in and SA2's jogged down to their
# lower tracks, so the left of the middle column is free for en. Both PMOS
# rows share one well and the straight_b gate bar. The output switch's PMOS
# row also holds the output resets of both sub-units. Each pair runs about as
# far either side of its twist as the other pair's jogs leave room for.
#
# The bridging lines were chosen on the extracted trips without mismatch:
# each choice moves one or two configurations by 1.5 to 10 mV at tt. In the
# output switch outn bridges, and outp in SA1, so that each shared output
# bridges once.
set bridges_in {b ya}
set bridges_out {a yb}
set t_in [expr {[lindex $bridges_in 0] eq "a" ? {4.195 4.735} : {4.735 4.195}}]
set t_in2 [expr {[lindex $bridges_in 1] eq "ya" ? {3.51 2.97} : {2.97 3.51}}]
set t_out2 [expr {[lindex $bridges_out 0] eq "a" ? {7.08 7.53} : {7.53 7.08}}]
set t_out [expr {[lindex $bridges_out 1] eq "ya" ? {8.73 8.28} : {8.28 8.73}}]
swap_switch swin 0 1 3.02 4.38 $t_in $t_in2 {-1.25 1.25 -1.9 1.9} 1.0 \
    [list -$x_edge 2.0 -$x_edge 2.0] $bridges_in
swap_switch swout 0 -1 8.89 6.95 $t_out2 $t_out {1.25 -1.25 1.9 -1.9} 0.42 \
    [list -2.0 2.205 -2.0 $x_edge] $bridges_out [expr {-$x_en}] $y_en_reset
foreach y_low {4.195 8.28} y_high {4.735 8.73} t_low {2.97 7.08} t_high {3.51 7.53} {
    # lower line of a pair outside, upper inside, so the jogs do not cross
    vwire m2 2.8 $t_low $y_low
    hwire m2 $t_low 2.0 2.8
    vwire m2 2.3 $t_high $y_high
    hwire m2 $t_high 2.0 2.3
    hwire m2 $y_high 2.3 2.8
}
foreach s {-1 1} {
    frame 0 $s

    # well tie of the shared PMOS well, and vdd down to the enable gates and
    # up through the vdd strips of the output resets
    pad nsd 1.765 5.81 0.41 0.41
    pad nsc 1.765 5.81 0.17 0.17
    pad li 1.765 5.81 0.17 0.33
    mcon 1.765 5.81 v
    vwire m1 1.765 0.66 10.36
    rect nwell -2.2 5.31 2.2 6.31
}
frame 0 1
rect nwell -2.53 3.57 2.53 7.47
enable_gates

# RAILS
# vdd over the middle column runs higher, clear of the output switch's gate contacts
set x_rail [expr {$x_edge + 0.15}]
rect m1 -$x_rail 10.19 $x_rail 10.53
foreach s {-1 1} { rect m1 [expr {$s * ($x_edge - 0.2)}] 9.785 [expr {$s * $x_rail}] 10.53 }
foreach s {-1 1} {
    frame 0 $s
    rect m1 7.9 9.785 9.265 10.125
    via1 9.2 9.955 v
    via2 9.2 9.955
    vwire m3 9.2 $lg(y_vr) 9.955 0.3
    via1 9.2 $lg(y_vr) h
    via2 9.2 $lg(y_vr)
}
frame 0 1

# EN
# on second metal under the tails, and up the left of the middle column to the
# output resets' gate bar. The trunk steps down to third metal below the
# output switch: fourth metal beside SA1's latch coupled 0.02 fF more to one
# inner node than to the other.
set y_en_m3 6.2
hwire m2 $y_en_tail -$x_edge $x_edge
vwire m4 $x_en $y_en_tail $y_en_m3 0.3
via2 $x_en $y_en_tail v
via3 $x_en $y_en_tail
pad m3 $x_en $y_en_tail 0.38 0.66
via3 $x_en $y_en_m3
vwire m3 $x_en $y_en_m3 $y_en_reset 0.3
via2 $x_en $y_en_reset v
pad m3 $x_en $y_en_reset 0.38 0.66

# across the cell on fourth metal, over the latch rows, to the inner resets on
# both sub-units' axes. The inner nodes and outputs fall as en rises, so en's
# coupling to them costs twice its charge. A second-metal bar across each
# sub-unit cost 4 to 7 fJ more a decision.
via3 $x_en $y_en_bar
hwire m4 $y_en_bar -$x_half $x_half 0.3

# LOGIC
set pins {}
set x -8.9
foreach {kind name args} {
    cfg cfg0_ {cfg_wl cfg_bl0 cfg_blb0 q0 q0b}
    gate2 gs1 {0 0.42 q0 q1 sel1}
    inv gh1 {1 0.42 0.84 sel1 hdr1_b}
    gate2 gc {0 0.42 q0 q1b cross_b}
    inv gx {1 0.42 0.84 cross_b cross}
    gate2 gst {1 0.84 cross hdr2_b straight}
    inv gsb {1 0.42 0.84 straight straight_b}
    gate2 gs2 {0 0.42 q0b q1 sel2}
    inv gh2 {1 0.42 0.84 sel2 hdr2_b}
    cfg cfg1_ {cfg_wl cfg_bl1 cfg_blb1 q1 q1b}
} {
    l_$kind $name $x {*}$args
    set lx($name) $x
    set x [expr {$x + [dict get {cfg 4.0 gate2 1.6 inv 1.05} $kind]}]
    if {$name eq "gst"} { set x [expr {$x + 0.2}] }
}
rail n -9.265 9.265 $lg(y_vr)
rect nwell -9.445 [expr {$lg(y_vr) - 0.385}] 9.445 [expr {$lg(y_pt) + 0.33}]
rail p -9.265 9.265 0

# outputs into the next gate
foreach {from to} {gs1 gh1 gc gx gs2 gh2} {
    set x_in [expr {$lx($to) - 0.35}]
    hwire m1 $lg(y_jn) [expr {$lx($from) + 0.66}] $x_in
    vwire m1 $x_in $lg(y_jn) $lg(y_gc)
}
set x_in [expr {$lx(gsb) - 0.35}]
hwire m1 $lg(y_jn) [expr {$lx(gst) + 0.66}] $x_in
vwire m1 $x_in $lg(y_jn) $lg(y_gc)
hwire m1 $lg(y_gc) [expr {$lx(gx) + 0.22}] [expr {$lx(gst) - 0.35}]

# long nets on second-metal tracks, reached on first metal from their pins
set tracks {q1 -1.47 q0 -1.95 q1b -1.95 q0b -2.33 hdr2_b -2.71 cfg_wl -3.09}
pin hdr2_b [expr {$lx(gh2) + 0.22}] -2.71
dict for {net y} $tracks {
    set xs {}
    foreach p [dict get $pins $net] {
        lassign $p xp yp
        if {$yp != $y} { vwire m1 $xp $yp $y }
        via1 $xp $y h
        lappend xs $xp
    }
    hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# outputs up on third metal: selects to the tails' select contacts, switch
# controls to their trunks, headers on fourth metal round the outside
foreach {gate dx y x_to} [list gs1 0.66 -0.45 [expr {-$x_half - 0.7}] gs2 0.66 -0.45 [expr {$x_half + 0.7}] gx 0.22 -0.45 -1.25] {
    set x [expr {$lx($gate) + $dx}]
    vwire m1 $x $lg(y_mn) $y
    stack $x $y m3
    hwire m3 $y $x $x_to 0.38
}
foreach {gate dx x_to} {gc 0.22 -1.9 gst 0.2 1.25 gsb 0.22 1.9} {
    set x [expr {$lx($gate) + $dx}]
    stack $x -1.1 m3
    rect m3 [expr {min($x, $x_to)}] -1.29 [expr {max($x, $x_to)}] -0.91
}
# the straight_b stack sits under its own output contact
set x [expr {$lx(gsb) + 0.22}]
rect m1 [expr {$x - 0.16}] -1.23 [expr {$x + 0.16}] -0.555
foreach s {-1 1} { vwire m3 [expr {$s * ($x_half + 0.7)}] -0.45 0.53 0.3 }
foreach x {-1.25 1.25} y_from {-0.45 -1.1} y_top {9.375 9.915} { vwire m3 $x $y_from $y_top 0.3 }
foreach x {-1.9 1.9} y_top {6.35 5.81} { vwire m3 $x -1.1 $y_top 0.3 }
foreach gate {gh1 gh2} s {-1 1} {
    set x [expr {$lx($gate) + 0.22}]
    vwire m1 $x $lg(y_jn) -2.71
    stack $x -2.71 m4
    pad m3 $x -2.71 0.66 0.38
    hwire m4 -2.71 $x [expr {$s * 9.2}] 0.3
    vwire m4 [expr {$s * 9.2}] -2.71 10.5 0.3
    hwire m4 10.5 [expr {$s * 9.2}] [expr {$s * $x_half}] 0.3
}

# PORTS
label_at vss m1 -8.0 0
label_at vdd m1 -8.0 9.955
label_at se m1 1.145 0.55
label_at sbl m2 -2.3 4.195
label_at sblb m2 -2.3 4.735
label_at outp m2 -2.9 8.28
label_at outn m2 -2.9 8.73
label_at cfg_wl m2 0 -3.09
foreach net {cfg_bl0 cfg_blb0 cfg_bl1 cfg_blb1} {
    lassign [lindex [dict get $pins $net] 0] x y
    label_at $net m1 $x $y
}

# OUTPUT
file mkdir build/layout
gds write build/layout/sense_amp.gds
quit -noprompt
