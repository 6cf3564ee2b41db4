# SIZES
# {W L nf} of each schematic device, by cell and instance name
array set sa_half {
    M1 {0.84 0.15 1}
    M2 {2.4 0.3 2}
    M3 {2.4 0.3 2}
    M4 {1.6 0.3 2}
    M5 {1.6 0.3 2}
    M6 {0.42 0.15 1}
    M7 {0.42 0.15 1}
    M8 {1.0 0.15 1}
    M9 {0.42 0.15 1}
    M10 {0.42 0.15 1}
    M11 {0.42 0.15 1}
    M12 {0.42 0.15 1}
}
array set swap_switch {
    M1 {0.64 0.15 1}
    M2 {1.0 0.15 1}
    M3 {0.64 0.15 1}
    M4 {1.0 0.15 1}
    M5 {0.64 0.15 1}
    M6 {1.0 0.15 1}
    M7 {0.64 0.15 1}
    M8 {1.0 0.15 1}
}
array set sense_gate {
    M1 {0.42 0.15 1}
    M2 {0.42 0.15 1}
    M3 {0.42 0.15 1}
    M4 {0.42 0.15 1}
    M5 {0.42 0.15 1}
    M6 {0.84 0.15 1}
    M7 {0.42 0.15 1}
    M8 {0.42 0.15 1}
    M9 {0.42 0.15 1}
    M10 {0.42 0.15 1}
    M11 {0.42 0.15 1}
    M12 {0.84 0.15 1}
    M13 {0.42 0.15 1}
    M14 {0.42 0.15 1}
    M15 {0.42 0.15 1}
    M16 {0.42 0.15 1}
    M17 {0.42 0.15 1}
    M18 {0.84 0.15 1}
    M19 {0.42 0.15 1}
    M20 {0.42 0.15 1}
    M21 {0.84 0.15 1}
    M22 {0.84 0.15 1}
    M23 {0.42 0.15 1}
    M24 {0.84 0.15 1}
    M25 {0.42 0.15 1}
    M26 {0.42 0.15 1}
    M27 {0.42 0.15 1}
    M28 {0.42 0.15 1}
    M29 {0.84 0.15 1}
    M30 {0.84 0.15 1}
    M31 {0.42 0.15 1}
    M32 {0.42 0.15 1}
    M33 {0.84 0.15 1}
    M34 {0.84 0.15 1}
    M35 {0.42 0.15 1}
    M36 {0.42 0.15 1}
    M37 {0.42 0.15 1}
    M38 {0.42 0.15 1}
    M39 {0.42 0.15 1}
    M40 {0.42 0.15 1}
    M41 {0.42 0.15 1}
    M42 {0.84 0.15 1}
}
array set cfg_cell {
    M1 {0.64 0.15 1}
    M2 {0.64 0.15 1}
    M3 {0.42 0.15 1}
    M4 {0.42 0.15 1}
    M5 {0.42 0.15 1}
    M6 {0.42 0.15 1}
}

# HELPERS
proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snapped [expr {min($x1, $x2)}]]
    set right [snapped [expr {max($x1, $x2)}]]
    set bottom [snapped [expr {min($y1, $y2)}]]
    set top [snapped [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.14}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.14}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# contacts, each with the extra enclosure along one axis (h or v)
proc mcon {x y {along h}} {
    pad li $x $y 0.17 0.17
    pad mcon $x $y 0.17 0.17
    if {$along eq "h"} { pad m1 $x $y 0.29 0.23 } else { pad m1 $x $y 0.23 0.29 }
}

proc via1 {x y {m1along v} {m2along h}} {
    pad via1 $x $y 0.26 0.26
    if {$m1along eq "h"} { pad m1 $x $y 0.36 0.26 } else { pad m1 $x $y 0.26 0.36 }
    if {$m2along eq "h"} { pad m2 $x $y 0.36 0.26 } else { pad m2 $x $y 0.26 0.36 }
}

proc via2 {x y {m2along h}} {
    pad via2 $x $y 0.28 0.28
    if {$m2along eq "h"} { pad m2 $x $y 0.38 0.28 } else { pad m2 $x $y 0.28 0.38 }
    pad m3 $x $y 0.38 0.38
}

proc stack {x y {m1along v}} {
    via1 $x $y $m1along h
    via2 $x $y h
}

proc label_at {net layer x y} {
    pad $layer $x $y 0.14 0.14
    box values [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    label $net c $layer
}

# DEVICES
# A kit device, centred on its gate (or its middle finger) at x y, with its size
# as {W L nf} and its poly contacts on top, bottom or both.
proc mos {name kind size x y pads} {
    global device
    lassign $size width length fingers
    set finger [expr {double($width) / $fingers}]
    set params [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set params w $finger
    dict set params l $length
    dict set params nf $fingers
    dict set params guard 0
    dict set params viagate 0
    dict set params topc [expr {$pads ne "bottom"}]
    dict set params botc [expr {$pads ne "top"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 {*}$params]

    # Shift the cell by half the missing contact row, because the generator centres
    # the cell's box and not the gate when one row of poly contacts is left out.
    set contact [expr {$kind eq "pfet" ? 0.32 : 0.275}]
    set reach [expr {$contact + 0.165 - 0.13}]
    set half [expr {ceil($reach * 100 - 1e-6) / 200.0}]
    set shift [expr {$pads eq "top" ? $half : ($pads eq "bottom" ? -$half : 0)}]
    set y [snapped $y]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snapped $x]um [snapped [expr {$y + $shift}]]um
    identify $name

    set half [expr {($fingers == 1) ? $length / 2.0 : max($length / 2.0, 0.0925)}]
    dict set device($name) x $x
    dict set device($name) y $y
    dict set device($name) w $finger
    dict set device($name) nf $fingers
    dict set device($name) pitch [expr {2 * $half + 0.29}]
    dict set device($name) contact $contact
}

proc dev {name key} {
    global device
    return [dict get $device($name) $key]
}

# x of diffusion strip j (0 .. nf) and of gate i (0 .. nf-1)
proc sd {name j} {
    return [expr {[dev $name x] + ($j - [dev $name nf] / 2.0) * [dev $name pitch]}]
}

proc gate {name i} {
    return [expr {[dev $name x] + ($i - ([dev $name nf] - 1) / 2.0) * [dev $name pitch]}]
}

# y of the poly contact row on one side, and of the strip ends
proc gy {name side} {
    set offset [expr {[dev $name w] / 2 + [dev $name contact]}]
    return [expr {$side eq "top" ? [dev $name y] + $offset : [dev $name y] - $offset}]
}

proc top {name} { return [expr {[dev $name y] + [dev $name w] / 2}] }
proc bottom {name} { return [expr {[dev $name y] - [dev $name w] / 2}] }

# a gate contact brought up to first metal
proc gpad {name i side {along h}} {
    mcon [gate $name $i] [gy $name $side] $along
}

# TAPS
proc tap {kind x1 x2 y} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    hwire m1 $y $x1 $x2 0.48
}

# MIRRORED FRAMES
# Blocks are drawn in their own x, which frame maps to the cell: x0 + sign * x.
proc frame {x0 sign} {
    global frame_x0 frame_sign
    set frame_x0 $x0
    set frame_sign $sign
}

proc X {x} {
    global frame_x0 frame_sign
    return [expr {$frame_x0 + $frame_sign * $x}]
}

proc lrect {layer x1 y1 x2 y2} { rect $layer [X $x1] $y1 [X $x2] $y2 }
proc lh {layer y x1 x2 {width 0.14}} { hwire $layer $y [X $x1] [X $x2] $width }
proc lv {layer x y1 y2 {width 0.14}} { vwire $layer [X $x] $y1 $y2 $width }
proc lmos {name kind size x y pads} {
    global device
    mos $name $kind $size [X $x] $y $pads
    dict set device($name) lx $x
}
proc lsd {name j} {
    return [expr {[dev $name lx] + ($j - [dev $name nf] / 2.0) * [dev $name pitch]}]
}
proc lgate {name i} {
    return [expr {[dev $name lx] + ($i - ([dev $name nf] - 1) / 2.0) * [dev $name pitch]}]
}
proc lgpad {name i side {along h}} { lmcon [lgate $name $i] [gy $name $side] $along }
proc lmcon {x y {along h}} { mcon [X $x] $y $along }
proc lvia1 {x y {m1along v} {m2along h}} { via1 [X $x] $y $m1along $m2along }
proc lvia2 {x y {m2along h}} { via2 [X $x] $y $m2along }
proc lstack {x y {m1along v}} { stack [X $x] $y $m1along }

# A dummy finger on its own diffusion, gate and both sides tied to a substrate tap
# beside it, so that it loads no signal node.
proc ldummy {name size x y side} {
    lmos $name nfet $size $x $y top
    set outer [lsd $name [expr {$side < 0 ? 0 : 1}]]
    set inner [lsd $name [expr {$side < 0 ? 1 : 0}]]
    set reach [expr {[dev $name w] / 2}]
    lrect m1 [expr {$outer - 0.115}] [expr {$y - 0.13}] [expr {$inner + 0.115}] [expr {$y + 0.13}]
    lgpad $name 0 top
    set pad [gy $name top]
    lv m1 $outer $y [expr {$pad + 0.115}] 0.23
    lh m1 $pad $outer [lgate $name 0] 0.23
    set edge [expr {$outer + $side * 0.445}]
    set far [expr {$edge + $side * 0.41}]
    lrect psd $edge [expr {$y - $reach}] $far [expr {$y + $reach}]
    set mid [expr {($edge + $far) / 2}]
    lrect psc [expr {$mid - 0.085}] [expr {$y - $reach + 0.12}] [expr {$mid + 0.085}] [expr {$y + $reach - 0.12}]
    lrect li [expr {$mid - 0.085}] [expr {$y - $reach + 0.04}] [expr {$mid + 0.085}] [expr {$y + $reach - 0.04}]
    lmcon $mid $y v
    lh m1 $y $outer $mid 0.26
}

proc via3 {x y} {
    pad via3 $x $y 0.32 0.32
    pad m3 $x $y 0.38 0.38
    pad m4 $x $y 0.38 0.38
}

# SENSE AMPLIFIER HALF
# Drawn in its own x: the input and latch rows are symmetric about x = 0, and the
# p side (outp, xp) of the PMOS row lies at negative x, which is the outer side.
proc sa_half {unit x0 sign y0} {
    global sa_half sa
    frame $x0 $sign

    lassign $sa_half(M1) tail_w tail_l tail_nf
    lassign $sa_half(M2) in_w in_l in_nf
    lassign $sa_half(M4) latch_w latch_l latch_nf
    if {$in_nf != 2 || $latch_nf != 2 || $sa_half(M3) ne $sa_half(M2) || $sa_half(M5) ne $sa_half(M4)} {
        error "the common-centroid rows need matched pairs of two fingers"
    }
    set in_f [expr {$in_w / 2.0}]
    set latch_f [expr {$latch_w / 2.0}]

    # TAIL
    set tail_f [expr {double($tail_w) / $tail_nf}]
    set y_t [snapped [expr {$y0 + 0.5 + $tail_f / 2}]]
    lmos ${unit}_M1 nfet $sa_half(M1) 0 $y_t top
    set y_tpad [gy ${unit}_M1 top]
    set y_tb [expr {$y_tpad + 0.385}]
    for {set j 0} {$j <= $tail_nf} {incr j} {
        set x [lsd ${unit}_M1 $j]
        if {$j % 2 == 0} {
            lv m1 $x $y0 $y_t 0.23
        } else {
            lvia1 $x $y_t v v
            lv m2 $x $y_t $y_tb 0.26
            lvia1 $x $y_tb h v
        }
    }
    for {set i 0} {$i < $tail_nf} {incr i} { lgpad ${unit}_M1 $i top }
    lh m1 $y_tpad $sa(x_en) [lgate ${unit}_M1 [expr {$tail_nf - 1}]] 0.23
    lstack $sa(x_en) $y_tpad h

    # INPUT PAIR, A B B A (A = M2 on inp, B = M3 on inn), dummies apart
    set y_i [snapped [expr {$y_tb + 0.27 + $in_f / 2}]]
    set row ${unit}_IN
    lmos $row nfet [list [expr {4 * $in_f}] $in_l 4] 0 $y_i top
    set pi [dev $row pitch]
    set x_dummy [expr {2.5 * $pi + 0.56}]
    ldummy ${unit}_DIL [list $in_f $in_l 1] [expr {-$x_dummy}] $y_i -1
    ldummy ${unit}_DIR [list $in_f $in_l 1] $x_dummy $y_i 1
    set y_ipad [gy $row top]
    foreach j {1 3} { lv m1 [lsd $row $j] $y_tb $y_i 0.23 }
    lh m1 $y_tb [expr {[lsd $row 1] - 0.115}] [expr {[lsd $row 3] + 0.115}] 0.26
    foreach g {0 1 2 3} { lgpad $row $g top }
    lh m1 $y_ipad [lgate $row 1] [lgate $row 2] 0.23

    set y_inp [expr {$y_ipad + 0.38}]
    set y_inn [expr {$y_inp + 0.55}]
    foreach g {0 3} { lv m1 [lgate $row $g] $y_ipad $y_inp 0.2 }
    lh m1 $y_inp [lgate $row 0] $sa(x_inp) 0.2
    lstack $sa(x_inp) $y_inp h
    lvia1 0 $y_ipad h v
    lv m2 0 $y_ipad $y_inn 0.26
    lh m2 $y_inn 0 $sa(x_inn) 0.26
    lvia2 $sa(x_inn) $y_inn

    # INNER NODES
    # xp sits at the ends of the input row and in the middle of the latch row,
    # xn the other way round, so both nodes carry the same diffusion.
    set y_c1 [expr {$y_inn + 0.9}]
    set y_c2 [expr {$y_c1 + 0.7}]
    set y_l [snapped [expr {$y_c2 + $latch_f / 2 + 0.5}]]
    set left ${unit}_LL
    set middle ${unit}_LM
    set right ${unit}_LR
    lmos $middle nfet [list [expr {2 * $latch_f}] $latch_l 2] 0 $y_l top
    set pl [dev $middle pitch]
    set x_e [expr {max(1.5 * $pl + 0.56, 2 * $pi + 0.64 - $pl / 2)}]
    set single [list $latch_f $latch_l 1]
    lmos $left nfet $single [expr {-$x_e}] $y_l top
    lmos $right nfet $single $x_e $y_l top
    set x_q [expr {$x_e + $pl / 2}]
    set x_qv [expr {$x_q + 0.36}]
    set x_ld [expr {$x_q + 0.56 + $pl / 2}]
    ldummy ${unit}_DLL $single [expr {-$x_ld}] $y_l -1
    ldummy ${unit}_DLR $single $x_ld $y_l 1
    set y_lpad [gy $middle top]

    lstack 0 $y_i
    lv m3 0 $y_i $y_c1 0.3
    lh m2 $y_c1 [expr {-$x_qv}] $x_qv 0.28
    foreach x [list 0 [expr {-$x_qv}] $x_qv] { lvia2 $x $y_c1 }
    foreach x [list [expr {-$x_q}] $x_q] v [list [expr {-$x_qv}] $x_qv] {
        lvia1 $x $y_l v h
        lh m2 $y_l $x $v 0.26
        lvia2 $v $y_l
        lv m3 $v $y_c1 $y_l 0.3
    }
    foreach j {0 4} {
        set x [lsd $row $j]
        lstack $x $y_i
        lv m3 $x $y_i $y_c2 0.3
        lvia2 $x $y_c2
    }
    lh m2 $y_c2 [lsd $row 0] [lsd $row 4] 0.28
    lvia2 0 $y_c2
    lstack 0 $y_l

    # LATCH NMOS, B | A A | B (A = M4 gated by outp, B = M5 gated by outn)
    lgpad $middle 0 top
    lgpad $middle 1 top
    lh m1 $y_lpad [lgate $middle 0] [lgate $middle 1] 0.23
    lgpad $left 0 top
    lgpad $right 0 top

    set y_o1 [expr {$y_lpad + 0.45}]
    set y_o2 [expr {$y_o1 + 0.9}]
    set x_b $x_e
    set x_out [expr {$x_e - $pl / 2}]
    foreach x [list [lsd $middle 0] [lsd $middle 2]] {
        lvia1 $x $y_l v v
        lv m2 $x $y_l $y_o1 0.26
    }
    foreach x [list [expr {-$x_b}] $x_b] {
        lv m1 $x $y_lpad $y_o1 0.26
        lvia1 $x $y_o1 v h
    }
    lh m2 $y_o1 [expr {-$x_b}] $x_b 0.26
    foreach x [list [expr {-$x_out}] $x_out] {
        lstack $x $y_l
        lv m3 $x $y_l $y_o2 0.3
        lvia2 $x $y_o2
    }
    lv m1 0 $y_lpad $y_o2 0.2
    lvia1 0 $y_o2 v h
    lh m2 $y_o2 [expr {-$x_out}] $x_out 0.26
    lv m3 0 $y_c2 $y_l 0.3

    # PMOS ROW, M11 M9 M7 M6 M10 M12 with the resets outside the latch pair
    set p_f 0
    set p_l 0
    foreach m {M6 M7 M9 M10 M11 M12} {
        lassign $sa_half($m) w l nf
        if {$nf != 1} { error "sa_half $m is drawn with one finger" }
        set p_f [expr {max($p_f, $w)}]
        set p_l [expr {max($p_l, $l)}]
    }
    set p [expr {$p_l + 0.58 + 0.27}]
    set y_p [snapped [expr {$y_o2 + 0.55 + $p_f / 2}]]
    # the inner-node resets sit further out, so that their drops clear the latch row
    set k 0
    foreach {m pads} {M11 top M9 top M7 bottom M6 bottom M10 top M12 top} {
        set x [expr {($k - 2.5) * $p}]
        if {$m in {M11 M12}} { set x [expr {$x + ($x < 0 ? -0.4 : 0.4)}] }
        lmos ${unit}_$m pfet $sa_half($m) $x $y_p $pads
        incr k
    }
    set bars [list M11 1 M9 0 vdd  M9 1 M7 0 outp  M7 1 M6 0 hdr  M6 1 M10 0 outn  M10 1 M12 0 vdd]
    foreach {a ja b jb net} $bars {
        set reach [expr {min([dev ${unit}_$a w], [dev ${unit}_$b w]) / 2}]
        lrect m1 [lsd ${unit}_$a $ja] [expr {$y_p - $reach}] [lsd ${unit}_$b $jb] [expr {$y_p + $reach}]
    }

    # outputs leave upwards at -p (outp) and +p (outn)
    lstack [expr {-$p}] $y_p h
    lstack $p $y_p h
    lv m1 [expr {-$p}] $y_o2 $y_p 0.23
    lvia1 [expr {-$p}] $y_o2 v h
    lv m1 $p $y_o1 $y_p 0.23
    lvia1 $p $y_o1 v h
    lgpad ${unit}_M7 0 bottom
    lv m1 [lgate ${unit}_M7 0] [gy ${unit}_M7 bottom] $y_o1 0.2
    lvia1 [lgate ${unit}_M7 0] $y_o1 v h
    lgpad ${unit}_M6 0 bottom
    lv m1 [lgate ${unit}_M6 0] [gy ${unit}_M6 bottom] $y_o2 0.2
    lvia1 [lgate ${unit}_M6 0] $y_o2 v h

    # resets of the inner nodes, each down to its node's track
    set x_rp [lsd ${unit}_M11 0]
    lstack $x_rp $y_p
    lv m3 $x_rp $y_c2 $y_p 0.3
    lvia2 $x_rp $y_c2
    lh m2 $y_c2 $x_rp [lsd $row 0] 0.28
    set x_rn [lsd ${unit}_M12 1]
    lstack $x_rn $y_p
    lv m3 $x_rn $y_c1 $y_p 0.3
    lvia2 $x_rn $y_c1
    lh m2 $y_c1 $x_qv $x_rn 0.28

    # header in its own row above the latch pair
    lassign $sa_half(M8) w8 l8 nf8
    if {$nf8 != 1} { error "sa_half M8 is drawn with one finger" }
    set y_rst [expr {$y_p + $p_f / 2 + 0.32}]
    set y_p2 [snapped [expr {$y_p + $p_f / 2 + 0.3 + $w8 / 2.0}]]
    lmos ${unit}_M8 pfet $sa_half(M8) 0 $y_p2 top
    set y_hb [gy ${unit}_M8 top]
    set y_vdd [expr {$y_hb + 0.52}]
    lv m1 [lsd ${unit}_M8 0] $y_p [bottom ${unit}_M8] 0.23
    set x_v [expr {[lsd ${unit}_M8 1] + 0.53}]
    lh m1 $y_p2 [lsd ${unit}_M8 1] $x_v 0.23
    lv m1 $x_v $y_p2 $y_vdd 0.23
    foreach x [list [expr {-2 * $p}] [expr {2 * $p}]] { lv m1 $x $y_p $y_vdd 0.23 }

    # reset gates to the middle, header gate to the outer column
    foreach m {M11 M9 M10 M12} {
        lgpad ${unit}_$m 0 top
        lv m1 [lgate ${unit}_$m 0] [gy ${unit}_$m top] $y_rst 0.2
        lvia1 [lgate ${unit}_$m 0] $y_rst h h
    }
    lh m2 $y_rst [lgate ${unit}_M11 0] $sa(x_rst) 0.14
    lgpad ${unit}_M8 0 top
    lvia1 [lgate ${unit}_M8 0] $y_hb h h
    lh m2 $y_hb $sa(x_hdr) 0 0.26
    lvia2 $sa(x_hdr) $y_hb

    # nwell over both PMOS rows
    lrect nwell [expr {-3 * $p - 0.5}] [expr {$y_p - $p_f / 2 - 0.6}] [expr {3 * $p + 0.5}] [expr {$y_vdd + 0.5}]

    foreach name {y_t y_tpad y_i y_inp y_inn y_l y_p y_rst y_hb y_vdd x_q p} {
        set sa($name) [set $name]
    }
    set sa(x_outp) [expr {-$p}]
    set sa(x_outn) $p
}

# SWAP SWITCH
# Four transmission gates in columns, PMOS below NMOS: a-ya, a-yb | b-ya, b-yb.
# ya and yb each join two columns one group apart, so the straight and the
# crossed paths have the same length. The control lines are drawn by the caller.
proc swap_switch {unit x0 sign y_sp} {
    global swap_switch sw
    frame $x0 $sign
    set gates {T1 M1 M2 -1.5 ya a  T2 M5 M6 -0.5 a yb  T3 M7 M8 0.5 ya b  T4 M3 M4 1.5 b yb}
    set n_w 0
    set p_w 0
    foreach {t n p x left right} $gates {
        foreach m [list $n $p] {
            if {[lindex $swap_switch($m) 2] != 1} { error "swap_switch $m is drawn with one finger" }
        }
        set n_w [expr {max($n_w, [lindex $swap_switch($n) 0])}]
        set p_w [expr {max($p_w, [lindex $swap_switch($p) 0])}]
    }
    set y_ya [expr {$y_sp + $p_w / 2 + 0.3}]
    set y_yb [expr {$y_ya + 0.45}]
    set y_sn [snapped [expr {$y_yb + 0.3 + $n_w / 2}]]
    foreach {t n p x left right} $gates {
        lmos ${unit}_$p pfet $swap_switch($p) $x $y_sp bottom
        lmos ${unit}_$n nfet $swap_switch($n) $x $y_sn top
        foreach j {0 1} {
            set xs [lsd ${unit}_$n $j]
            lv m1 $xs [bottom ${unit}_$p] [top ${unit}_$n] 0.23
        }
        lgpad ${unit}_$p 0 bottom
        lgpad ${unit}_$n 0 top
    }

    # a and b between their columns, ya and yb on second metal
    foreach {one other} {M2 M6 M8 M4} {
        lrect m1 [lsd ${unit}_$one 1] [bottom ${unit}_$one] [lsd ${unit}_$other 0] [top ${unit}_[expr {$one eq "M2" ? "M5" : "M7"}]]
    }
    set x_a [expr {([lsd ${unit}_M2 1] + [lsd ${unit}_M6 0]) / 2}]
    set x_b [expr {([lsd ${unit}_M8 1] + [lsd ${unit}_M4 0]) / 2}]
    lstack $x_a $y_sp h
    lstack $x_b $y_sp h
    lvia1 [lsd ${unit}_M1 0] $y_ya v h
    lvia1 [lsd ${unit}_M7 0] $y_ya v h
    lh m2 $y_ya [lsd ${unit}_M1 0] [lsd ${unit}_M7 0] 0.26
    lvia1 [lsd ${unit}_M5 1] $y_yb v h
    lvia1 [lsd ${unit}_M3 1] $y_yb v h
    lh m2 $y_yb [lsd ${unit}_M5 1] [lsd ${unit}_M3 1] 0.26
    set sw($unit,ya) [list [lsd ${unit}_M1 0] [lsd ${unit}_M7 0] $y_ya]
    set sw($unit,yb) [list [lsd ${unit}_M5 1] [lsd ${unit}_M3 1] $y_yb]

    # straight gates on the outer columns, crossed on the inner two
    set y_ppad [gy ${unit}_M2 bottom]
    set y_npad [gy ${unit}_M1 top]
    foreach {one two} {M2 M4 M1 M3} { foreach m [list $one $two] { lvia1 [lgate ${unit}_$m 0] [gy ${unit}_$m [expr {$m in {M2 M4} ? "bottom" : "top"}]] h h } }
    lh m1 $y_ppad [lgate ${unit}_M6 0] [lgate ${unit}_M8 0] 0.23
    lh m1 $y_npad [lgate ${unit}_M5 0] [lgate ${unit}_M7 0] 0.23
    set sw(y_ppad) $y_ppad
    set sw(y_npad) $y_npad
    set sw(y_sn) $y_sn
    set sw(n_w) $n_w
    set sw($unit,a) $x_a
    set sw($unit,b) $x_b
}

# LOGIC ROWS
# A row of columns, each an NMOS below a PMOS on one gate wire. Every column
# carries {nmos pmos gate {nmos strips} {pmos strips}}, where a device is a key
# of the size arrays ("" for none) and the strips name the nets left and right.
proc inv {n p in out} { return [list [list $n $p $in [list vss $out] [list vdd $out]]] }
proc inv_flipped {n p in out} { return [list [list $n $p $in [list $out vss] [list $out vdd]]] }
proc nand2 {na pa ina nb pb inb out mid} {
    return [list [list $na $pa $ina [list vss $mid] [list vdd $out]] \
                 [list $nb $pb $inb [list $mid $out] [list $out vdd]]]
}
proc nor2 {na pa ina nb pb inb out mid} {
    return [list [list $na $pa $ina [list vss $out] [list vdd $mid]] \
                 [list $nb $pb $inb [list $out vss] [list $mid $out]]]
}
proc nor3 {na pa ina nb pb inb nc pc inc out mid1 mid2} {
    return [list [list $na $pa $ina [list vss $out] [list vdd $mid1]] \
                 [list $nb $pb $inb [list $out vss] [list $mid1 $mid2]] \
                 [list $nc $pc $inc [list vss $out] [list $mid2 $out]]]
}
proc pass {n gate left right} { return [list [list $n "" $gate [list $left $right] {}]] }

proc size_of {key} {
    upvar #0 [lindex $key 0] sizes
    return $sizes([lindex $key 1])
}

# Draws the row with its first column at x0 and its vss rail at y0. tracks maps
# each net that needs a horizontal wire to its track, counted upwards, and the
# tracks are spacing apart.
proc logic_row {unit x0 y0 columns tracks {spacing 0.45}} {
    global lrow
    frame 0 1
    set pitch 1.0
    set n_w 0
    set p_w 0
    foreach column $columns {
        lassign $column n p
        if {$n ne ""} { set n_w [expr {max($n_w, [lindex [size_of $n] 0])}] }
        if {$p ne ""} { set p_w [expr {max($p_w, [lindex [size_of $p] 0])}] }
    }
    set y_n [snapped [expr {$y0 + 0.5 + $n_w / 2}]]
    set y_track0 [expr {$y_n + $n_w / 2 + 0.275 + 0.115 + 0.14 + 0.14}]
    set count [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
    set lrow($unit,x1) [expr {$x0 + ([llength $columns] - 1) * $pitch}]
    set y_p [snapped [expr {$y_track0 + ($count - 1) * $spacing + 0.14 + 0.14 + 0.115 + 0.32 + $p_w / 2}]]
    set y_vdd [expr {$y_p + $p_w / 2 + 0.5}]

    # DEVICES AND GATE WIRES
    set k 0
    set strips {}
    foreach column $columns {
        lassign $column n p gate n_nets p_nets
        set x [expr {$x0 + $k * $pitch}]
        set top_y ""
        set bottom_y ""
        if {$n ne ""} {
            set name ${unit}_[string map {" " _} $n]
            mos $name nfet [size_of $n] $x $y_n top
            mcon $x [gy $name top]
            set bottom_y [gy $name top]
            foreach net $n_nets j {0 1} { lappend strips [list n $k [sd $name $j] $net [dev $name w]] }
        }
        if {$p ne ""} {
            set name ${unit}_[string map {" " _} $p]
            mos $name pfet [size_of $p] $x $y_p bottom
            mcon $x [gy $name bottom]
            set top_y [gy $name bottom]
            foreach net $p_nets j {0 1} { lappend strips [list p $k [sd $name $j] $net [dev $name w]] }
        }
        if {$top_y eq ""} { set top_y [expr {$y_track0 + [dict get $tracks $gate] * $spacing}] }
        vwire m1 $x $bottom_y $top_y 0.29
        dict lappend pins $gate $x
        incr k
    }

    # STRIPS
    # Neighbouring strips of one net are joined by a bar, supplies go to their
    # rails, and the other nets meet in second metal along their own row.
    foreach side {n p} {
        set y [expr {$side eq "n" ? $y_n : $y_p}]
        set rail [expr {$side eq "n" ? $y0 : $y_vdd}]
        set row_strips [lsort -real -index 2 [lsearch -all -inline -index 0 $strips $side]]
        set points {}
        for {set i 0} {$i < [llength $row_strips]} {incr i} {
            lassign [lindex $row_strips $i] s k x net w
            set next [lindex $row_strips [expr {$i + 1}]]
            if {$next ne "" && [lindex $next 3] eq $net && [lindex $next 1] == $k + 1} {
                set reach [expr {min($w, [lindex $next 4]) / 2}]
                rect m1 [expr {$x - 0.115}] [expr {$y - $reach}] [expr {[lindex $next 2] + 0.115}] [expr {$y + $reach}]
                if {$net in {vss vdd}} { rect m1 [expr {$x - 0.115}] $y [expr {[lindex $next 2] + 0.115}] $rail }
                set x [expr {($x + [lindex $next 2]) / 2}]
                incr i
            } elseif {$net in {vss vdd}} {
                vwire m1 $x $y $rail 0.23
            }
            if {$net ni {vss vdd}} {
                dict lappend points $net $x
            }
        }
        dict for {net xs} $points {
            dict set joins $net $side $xs
        }
    }

    # NETS
    set ends {}
    foreach net [dict keys $joins] {
        set n_xs [expr {[dict exists $joins $net n] ? [dict get $joins $net n] : {}}]
        set p_xs [expr {[dict exists $joins $net p] ? [dict get $joins $net p] : {}}]
        set x_v [expr {[llength $n_xs] ? [lindex $n_xs end] : [lindex $p_xs end]}]
        set lrow($unit,$net) $x_v
        if {[llength $n_xs] + [llength $p_xs] == 1 && ![dict exists $tracks $net]} { continue }
        set ys {}
        foreach {xs y} [list $n_xs $y_n $p_xs $y_p] {
            if {![llength $xs]} { continue }
            foreach x $xs { via1 $x $y v h }
            hwire m2 $y [tcl::mathfunc::min $x_v {*}$xs] [tcl::mathfunc::max $x_v {*}$xs] 0.26
            via2 $x_v $y
            lappend ys $y
        }
        dict set ends $net [list $x_v $ys]
    }
    dict for {net track} $tracks {
        set y [expr {$y_track0 + $track * $spacing}]
        set xs {}
        set ys [list $y]
        if {[dict exists $ends $net]} {
            lassign [dict get $ends $net] x_v row_ys
            via2 $x_v $y
            lappend xs $x_v
            set ys [concat $ys $row_ys]
        }
        if {[dict exists $pins $net]} {
            foreach x [dict get $pins $net] {
                via1 $x $y v h
                lappend xs $x
            }
        }
        hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.28
        set lrow($unit,track,$net) $y
        dict unset ends $net
        if {[info exists x_v]} { vwire m3 $x_v [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3 }
        unset -nocomplain x_v
    }
    dict for {net end} $ends {
        lassign $end x_v ys
        if {[llength $ys] > 1} { vwire m3 $x_v [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3 }
    }

    # RAILS
    tap p [expr {$x0 - 0.7}] [expr {$lrow($unit,x1) + 0.7}] $y0
    tap n [expr {$x0 - 0.7}] [expr {$lrow($unit,x1) + 0.7}] $y_vdd
    rect nwell [expr {$x0 - 1.0}] [expr {$y_p - $p_w / 2 - 0.6}] [expr {$lrow($unit,x1) + 1.0}] [expr {$y_vdd + 0.5}]

    set lrow($unit,y_n) $y_n
    set lrow($unit,y_p) $y_p
    set lrow($unit,y_vdd) $y_vdd
    set lrow($unit,pins) $pins
}

# FLOOR PLAN
# SA1 and SA2 are mirror images about x = 0, with the sense lines between them.
# The gates that switch in every read (se_b, en1, en2, rst) sit in a row under
# the amplifier, next to the tails. Decode and configuration cells sit above.
set x_half 4.8
set x_sbl -1.0
set x_sblb -0.35
set x_inn2 0.35
set x_inp2 1.0
set x_hdr [expr {$x_half + 4.6}]
set x_vss [expr {-$x_half - 5.6}]
set x_vdd [expr {$x_vss - 0.6}]
set x_right [expr {$x_half + 5.3}]
set x_rst [expr {$x_half - 2.1}]
set x_cross -6.7
set x_straight 6.5
set x_straight_b 7.2
set x_l1 -7.3
set sa(x_rst) $x_half
set sa(x_hdr) [expr {$x_half - $x_hdr}]
set sa(x_en) -1.0
set sa(x_inp) [expr {$x_half + $x_sbl}]
set sa(x_inn) [expr {$x_half + $x_sblb}]

cellname rename (UNNAMED) sense_amp
load sense_amp
drc off
snap internal

# ENABLE AND RESET ROW
set l0 [concat \
    [nor2 {sense_gate M28} {sense_gate M29} hdr1_b {sense_gate M27} {sense_gate M30} se_b en1 e1p] \
    [inv {sense_gate M25} {sense_gate M26} se se_b] \
    [inv {sense_gate M17} {sense_gate M18} cross_b cross] \
    [nor3 {sense_gate M36} {sense_gate M38} en1 {sense_gate M37} {sense_gate M39} en2 {sense_gate M35} {sense_gate M40} se rst_b r1 r2] \
    [inv {sense_gate M41} {sense_gate M42} rst_b rst] \
    [nor2 {sense_gate M32} {sense_gate M33} hdr2_b {sense_gate M31} {sense_gate M34} se_b en2 e2p] \
    [nor2 {sense_gate M19} {sense_gate M21} cross {sense_gate M20} {sense_gate M22} hdr2_b straight st1] \
    [inv {sense_gate M23} {sense_gate M24} straight straight_b]]
logic_row l0 [expr {-$x_half + $sa(x_en) - 0.5}] 0 $l0 {en1 0 rst_b 0 straight 0 se 1 hdr2_b 1 hdr1_b 2 en2 2 cross 3 cross_b 4 se_b 5} 0.6
set y_je [expr {$lrow(l0,y_vdd) + 0.45}]
set y_ja [expr {$y_je + 0.7}]
set y_jb [expr {$y_ja + 0.7}]
set y_jd [expr {$y_jb + 0.7}]
set y_sa [expr {$y_jd + 0.6}]

# SENSE AMPLIFIER
sa_half sa1 [expr {-$x_half}] 1 $y_sa
sa_half sa2 $x_half -1 $y_sa
frame 0 1
tap p [expr {$x_vdd - 0.2}] $x_right $y_sa
hwire m1 $sa(y_vdd) [expr {$x_vdd - 0.2}] $x_right 0.48
foreach x0 [list [expr {-$x_half}] $x_half] {
    tap n [expr {$x0 - 2.9}] [expr {$x0 + 2.9}] $sa(y_vdd)
}

# SWITCH BAND
set y_cbl [expr {$sa(y_vdd) + 0.55}]
set y_ppad [expr {$y_cbl + 0.45}]
set p_w [lindex $swap_switch(M2) 0]
set y_sp [expr {$y_ppad + 0.32 + $p_w / 2.0}]
swap_switch swin 0 1 $y_sp
swap_switch swout $x_half -1 $y_sp
frame 0 1
set y_cl [expr {$sw(y_npad) + 0.45}]
hwire m2 $y_ppad -2.1 [expr {$x_straight_b + 0.3}] 0.26
hwire m1 $y_cbl -2.1 8.2 0.23
hwire m2 $sw(y_npad) -2.1 [expr {$x_straight + 0.3}] 0.26
hwire m1 $y_cl [expr {$x_cross - 0.3}] [expr {$x_half + 0.5}] 0.23
foreach x0 [list 0 $x_half] {
    vwire m1 $x0 $y_cbl $y_ppad 0.23
    vwire m1 $x0 $sw(y_npad) $y_cl 0.23
}
rect nwell [expr {-$x_half - 3.5}] [expr {$sa(y_vdd) - 0.5}] [expr {$x_half + 3.5}] [expr {$y_sp + $p_w / 2 + 0.4}]

# sense lines and SA2's inputs
set y_j2 $sa(y_vdd)
set y_j1 [expr {$y_j2 + 0.7}]
vwire m3 $x_sbl $sa(y_inp) $y_sp 0.3
vwire m3 $x_sblb $sa(y_inn) $y_j1 0.3
via3 $x_sblb $y_j1
hwire m4 $y_j1 $x_sblb $sw(swin,b) 0.3
via3 $sw(swin,b) $y_j1
vwire m3 $sw(swin,b) $y_j1 $y_sp 0.3
lassign $sw(swin,yb) one two y_yb
vwire m3 $x_inn2 $sa(y_inn) $y_yb 0.3
via2 $x_inn2 $y_yb
lassign $sw(swin,ya) one two y_ya
set x_ya -1.65
vwire m3 $x_inp2 $sa(y_inp) $y_j2 0.3
via3 $x_inp2 $y_j2
hwire m4 $y_j2 $x_ya $x_inp2 0.3
via3 $x_ya $y_j2
vwire m3 $x_ya $y_j2 $y_ya 0.3
via2 $x_ya $y_ya

# SA2's outputs into its switch, SA1's to the output bus
foreach x [list [expr {$x_half - $sa(x_outp)}] [expr {$x_half - $sa(x_outn)}]] {
    vwire m3 $x $sa(y_p) $y_sp 0.3
}
# The two bus lines run 2.4 um apart, outn over the amplifier and outp under the
# switches, so that they see almost no coupling between them. outn runs on past
# its tap, up to the straight control drop, to come near the length of outp.
set y_busn [expr {$sa(y_vdd) - 1.0}]
set y_busp [expr {$y_ppad + 0.45}]
set x_busp [expr {-$x_half + $sa(x_outp)}]
set x_busn [expr {-$x_half + $sa(x_outn)}]
vwire m3 $x_busp $sa(y_p) $y_busp 0.3
vwire m3 $x_busn $sa(y_p) $y_busn 0.3
via3 $x_busp $y_busp
via3 $x_busn $y_busn
set x_tapp [expr {$x_half + 0.1}]
set x_tapn [expr {$x_half - 1.7}]
lassign $sw(swout,ya) one two y_ya
vwire m3 $x_tapp $y_busp $y_ya 0.3
via2 $x_tapp $y_ya
via3 $x_tapp $y_busp
lassign $sw(swout,yb) one two y_yb
vwire m3 $x_tapn $y_busn $y_yb 0.3
via2 $x_tapn $y_yb
via3 $x_tapn $y_busn
hwire m4 $y_busp [expr {$x_busp - 0.19}] [expr {$x_tapp + 0.19}] 0.3
hwire m4 $y_busn [expr {$x_busn - 0.19}] [expr {$x_straight - 0.64}] 0.3

# DECODE AND CONFIGURATION ROW
set y_l1 [expr {$y_cl + 0.6}]
set l1 [concat \
    [pass {cfg_cell M5 0} cfg_wl cfg_bl0 q0] \
    [inv_flipped {cfg_cell M1 0} {cfg_cell M3 0} q0b q0] \
    [inv {cfg_cell M2 0} {cfg_cell M4 0} q0 q0b] \
    [pass {cfg_cell M6 0} cfg_wl q0b cfg_blb0] \
    [pass {cfg_cell M5 1} cfg_wl cfg_bl1 q1] \
    [inv_flipped {cfg_cell M1 1} {cfg_cell M3 1} q1b q1] \
    [inv {cfg_cell M2 1} {cfg_cell M4 1} q1 q1b] \
    [pass {cfg_cell M6 1} cfg_wl q1b cfg_blb1] \
    [nand2 {sense_gate M2} {sense_gate M4} q0 {sense_gate M1} {sense_gate M3} q1 n1 n1s] \
    [inv {sense_gate M5} {sense_gate M6} n1 hdr1_b] \
    [nand2 {sense_gate M8} {sense_gate M10} q0b {sense_gate M7} {sense_gate M9} q1 n2 n2s] \
    [inv {sense_gate M11} {sense_gate M12} n2 hdr2_b] \
    [nand2 {sense_gate M14} {sense_gate M16} q0 {sense_gate M13} {sense_gate M15} q1b cross_b c1s]]
logic_row l1 $x_l1 $y_l1 $l1 {q0 0 q0b 1 q1 2 q1b 3 cfg_wl 4 n1 4 n2 4}

# BETWEEN THE ROWS
# Long runs that pass over the amplifier go on fourth metal.
proc jog {x_from y_from y_jog x_to} {
    vwire m3 $x_from $y_from $y_jog 0.3
    via3 $x_from $y_jog
    hwire m4 $y_jog [expr {min($x_from, $x_to) - 0.19}] [expr {max($x_from, $x_to) + 0.19}] 0.38
}

# a fourth-metal wire landing on second metal
proc land {x y} {
    via3 $x $y
    via2 $x $y
    pad m3 $x $y 0.38 0.64
}

# enables and reset, up from the row below
vwire m3 $lrow(l0,en1) $lrow(l0,y_p) $sa(y_tpad) 0.3
jog $lrow(l0,en2) $lrow(l0,y_p) $y_ja [expr {$x_half - $sa(x_en)}]
via3 [expr {$x_half - $sa(x_en)}] $y_ja
vwire m3 [expr {$x_half - $sa(x_en)}] $y_ja $sa(y_tpad) 0.3
jog $lrow(l0,rst) $lrow(l0,y_p) $y_jb $x_rst
vwire m4 $x_rst [expr {$y_jb - 0.15}] $sa(y_rst) 0.3
land $x_rst $sa(y_rst)

# switch controls, cross_b from the decode row and the others from below
jog $lrow(l0,straight) $lrow(l0,y_p) $y_jd $x_straight
vwire m4 $x_straight [expr {$y_jd - 0.15}] $sw(y_npad) 0.3
land $x_straight $sw(y_npad)
jog $lrow(l0,straight_b) $lrow(l0,y_p) $y_je $x_straight_b
vwire m4 $x_straight_b [expr {$y_je - 0.15}] $y_ppad 0.3
land $x_straight_b $y_ppad
jog $lrow(l0,cross) $lrow(l0,y_p) $y_ja $x_cross
vwire m4 $x_cross [expr {$y_ja - 0.15}] $y_cl 0.3
land $x_cross $y_cl
via1 $x_cross $y_cl h h
set x_cross_b $lrow(l1,cross_b)
vwire m3 $x_cross_b $y_cbl $lrow(l1,y_n) 0.3
stack $x_cross_b $y_cbl h
via3 $x_cross_b $y_cbl
vwire m4 $x_cross_b $lrow(l0,track,cross_b) $y_cbl 0.3
land $x_cross_b $lrow(l0,track,cross_b)
hwire m2 $lrow(l0,track,cross_b) [lindex [dict get $lrow(l0,pins) cross_b] 0] $x_cross_b 0.28

# header controls down the outer columns
set y_jt [expr {$lrow(l1,y_vdd) + 0.5}]
foreach {net x track} [list hdr1_b [expr {-$x_hdr}] hdr1_b hdr2_b $x_hdr hdr2_b] {
    jog $lrow(l1,$net) $lrow(l1,y_p) $y_jt $x
    via3 $x $y_jt
    set y $lrow(l0,track,$track)
    vwire m3 $x $y $y_jt 0.3
    via2 $x $y
    set pins [dict get $lrow(l0,pins) $net]
    hwire m2 $y $x [expr {$x < 0 ? [lindex $pins 0] : [lindex $pins end]}] 0.28
}

# SUPPLIES
foreach {net x rails} [list vss $x_vss [list 0 $y_sa $y_l1] vdd $x_vdd [list $lrow(l0,y_vdd) $sa(y_vdd) $lrow(l1,y_vdd)]] {
    vwire m2 $x [lindex $rails 0] [lindex $rails end] 0.4
    foreach y $rails {
        hwire m1 $y [expr {$x_vdd - 0.2}] -6.0 0.48
        via1 $x $y v v
    }
    label_at $net m2 $x [lindex $rails 1]
}

# PORTS
label_at sbl m3 $x_sbl [expr {$sa(y_inp) + 0.5}]
label_at sblb m3 $x_sblb [expr {$sa(y_inn) + 0.5}]
label_at outp m4 [expr {$x_busp + 0.5}] $y_busp
label_at outn m4 [expr {$x_busn + 0.5}] $y_busn
label_at se m2 [lindex [dict get $lrow(l0,pins) se] 0] $lrow(l0,track,se)
label_at cfg_wl m2 [lindex [dict get $lrow(l1,pins) cfg_wl] 0] $lrow(l1,track,cfg_wl)
foreach net {cfg_bl0 cfg_blb0 cfg_bl1 cfg_blb1} { label_at $net m1 $lrow(l1,$net) $lrow(l1,y_n) }

# OUTPUT
file mkdir build/layout
gds write build/layout/sense_amp.gds
quit -noprompt
