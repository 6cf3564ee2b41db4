# SIZES
# {W L nf} of each schematic device, by cell and instance name
array set sa_half {
    M1 {0.84 0.15 1}
    M2 {2.4 0.3 2}
    M3 {2.4 0.3 2}
    M4 {2.0 0.15 2}
    M5 {2.0 0.15 2}
    M6 {0.42 0.15 1}
    M7 {0.42 0.15 1}
    M8 {1.0 0.15 1}
    M9 {0.42 0.15 1}
    M10 {0.42 0.15 1}
    M11 {0.42 0.15 1}
    M12 {0.42 0.15 1}
    M13 {1.68 0.15 1}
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
    M27 {0.64 0.15 1}
    M28 {0.84 0.15 1}
    M29 {0.84 0.15 1}
    M30 {0.42 0.15 1}
    M31 {0.42 0.15 1}
    M32 {0.42 0.15 1}
    M33 {0.42 0.15 1}
    M34 {1.68 0.15 1}
}
array set cfg_cell {
    M1 {0.64 0.15 1}
    M2 {0.64 0.15 1}
    M3 {0.42 0.15 1}
    M4 {0.42 0.15 1}
    M5 {0.42 0.15 1}
    M6 {0.42 0.15 1}
}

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

proc hwire {layer y x1 x2 {width 0.14}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.14}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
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

# li up to second metal in one place
proc up {x y {along h}} {
    mcon $x $y $along
    via1 $x $y $along
    pad m1 $x $y 0.32 0.32
}

proc label_at {net layer x y} {
    pad $layer $x $y 0.14 0.14
    set x [snapped [X $x]]
    set y [snapped $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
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

# a small substrate tap on li only
proc ptap {x y width height} {
    pad psd $x $y $width $height
    pad psc $x $y [expr {$width - 0.24}] [expr {$height - 0.24}]
    pad li $x $y [expr {$width - 0.08}] [expr {$height - 0.16}]
}

# FINGERS
# One kit device of nf fingers, centred at x y, with no gate contacts and its
# source and drain on li only; the script draws every gate and metal contact.
proc fet {name kind size x y} {
    global device
    lassign $size width length fingers
    set finger [expr {double($width) / $fingers}]
    set params [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set params w $finger
    dict set params l $length
    dict set params nf $fingers
    foreach key {guard topc botc viasrc viadrn viagate} { dict set params $key 0 }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 {*}$params]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snapped [X $x]]um [snapped $y]um
    identify $name
    set device($name) [dict create x $x y $y w $finger l $length nf $fingers pitch [expr {$length + 0.29}] \
        contact [expr {$kind eq "pfet" ? 0.32 : 0.275}]]
}

proc dev {name key} {
    global device
    return [dict get $device($name) $key]
}

# x of source/drain strip j (0 .. nf) and of gate i (0 .. nf-1)
proc sd {name j} {
    return [expr {[dev $name x] + ($j - [dev $name nf] / 2.0) * [dev $name pitch]}]
}

proc gate {name i} {
    return [expr {[dev $name x] + ($i - ([dev $name nf] - 1) / 2.0) * [dev $name pitch]}]
}

proc top {name} { return [expr {[dev $name y] + [dev $name w] / 2}] }
proc bottom {name} { return [expr {[dev $name y] - [dev $name w] / 2}] }

# a gate contact of finger i, above (side 1) or below (side -1) the diffusion,
# moved along x by shift and further out by drop
proc head {name i side {shift 0} {drop 0} {along h}} {
    set x [gate $name $i]
    set edge [expr {$side > 0 ? [top $name] : [bottom $name]}]
    set y [expr {$edge + $side * ([dev $name contact] + $drop)}]
    set half [expr {[dev $name l] / 2}]
    rect poly [expr {$x - $half}] $edge [expr {$x + $half}] $y
    pcon [expr {$x + $shift}] $y $along
    if {$shift != 0} {
        rect poly [expr {$x - $half}] [expr {$y - 0.165}] [expr {$x + $shift}] [expr {$y + 0.165}]
    }
    return $y
}

# li along a strip, from the diffusion to y
proc strip {name j y} {
    vwire li [sd $name $j] [dev $name y] $y 0.17
}

# a poly head for a gate at x whose diffusion edge is at edge, contacted at xh y
proc gate_head {x length edge xh y} {
    set half [expr {$length / 2}]
    rect poly [expr {$x - $half}] $edge [expr {$x + $half}] $y
    rect poly [expr {min($x - $half, $xh)}] [expr {$y - 0.165}] [expr {max($x + $half, $xh)}] [expr {$y + 0.165}]
    pcon $xh $y
}

# TWISTED PAIRS
# Two second-metal tracks whose nets swap at every x in twists. low names the
# net on the low track before the first twist. At each twist the net named in
# bridges crosses on third metal from xt - g to xt + g, and the other one
# turns on second metal at xt under the crossing. Returns the net on each track, segment by segment.
proc pair_bus {low high y_low y_high x1 x2 twists bridges g} {
    set start_low $x1
    set start_high $x1
    set segments [list [list $x1 $low $high]]
    foreach xt $twists bridge $bridges {
        if {$bridge eq $high} {
            # low turns up at xt, high bridges down
            hwire m2 $y_low [expr {$start_low - 0.07}] [expr {$xt + 0.07}]
            vwire m2 $xt $y_low $y_high
            hwire m2 $y_high [expr {$start_high - 0.07}] [expr {$xt - $g}]
            via2 [expr {$xt - $g}] $y_high
            hwire m3 $y_high [expr {$xt - $g - 0.19}] [expr {$xt + 0.19}] 0.38
            vwire m3 $xt [expr {$y_low - 0.19}] [expr {$y_high + 0.19}] 0.38
            hwire m3 $y_low [expr {$xt - 0.19}] [expr {$xt + $g + 0.19}] 0.38
            via2 [expr {$xt + $g}] $y_low
            set start_high $xt
            set start_low [expr {$xt + $g}]
        } else {
            # high turns down at xt, low bridges up
            hwire m2 $y_high [expr {$start_high - 0.07}] [expr {$xt + 0.07}]
            vwire m2 $xt $y_low $y_high
            hwire m2 $y_low [expr {$start_low - 0.07}] [expr {$xt - $g}]
            via2 [expr {$xt - $g}] $y_low
            hwire m3 $y_low [expr {$xt - $g - 0.19}] [expr {$xt + 0.19}] 0.38
            vwire m3 $xt [expr {$y_low - 0.19}] [expr {$y_high + 0.19}] 0.38
            hwire m3 $y_high [expr {$xt - 0.19}] [expr {$xt + $g + 0.19}] 0.38
            via2 [expr {$xt + $g}] $y_high
            set start_low $xt
            set start_high [expr {$xt + $g}]
        }
        lassign [list $high $low] low high
        lappend segments [list $xt $low $high]
    }
    hwire m2 $y_low [expr {$start_low - 0.07}] [expr {$x2 + 0.07}]
    hwire m2 $y_high [expr {$start_high - 0.07}] [expr {$x2 + 0.07}]
    return $segments
}

# SENSE AMPLIFIER HALF
# Drawn in its own x with +x toward the mirror axis and y0 on its vss rail.
# The sub-unit is two columns centred on x = -c and x = +c. In each column every
# row holds one finger of both devices of a pair, drawn as mirror images about
# the column's centre line with p and n swapped, and the pair lines cross the
# sub-unit on twisted tracks that swap on each centre line. Within a column u
# is the distance from the centre line toward x = 0.
set c 1.5
set pitch 0.8 ;# track to track within a pair

proc cu {side u} {
    global c
    return [expr {$side * ($c - $u)}]
}

proc sa_half {unit x0 sign y0} {
    global sa_half sa c pitch
    frame $x0 $sign
    foreach pair {{M2 M3} {M4 M5} {M6 M7} {M9 M10} {M11 M12}} {
        lassign $pair a b
        if {$sa_half($a) ne $sa_half($b)} { error "sa_half $a and $b must be a matched pair" }
    }
    if {[lindex $sa_half(M2) 2] != 2 || [lindex $sa_half(M4) 2] != 2} {
        error "sa_half input and latch pairs must have two fingers"
    }
    lassign $sa_half(M2) in_w in_l
    lassign $sa_half(M4) latch_w latch_l
    lassign $sa_half(M6) p_w p_l
    set in_f [expr {$in_w / 2.0}]
    set latch_f [expr {$latch_w / 2.0}]
    set x_edge [expr {2 * $c}]
    set x_in [expr {$in_l + 0.29}]
    set x_lt [expr {($latch_l + 0.29) / 2}]

    # LEVELS
    set y_eh [expr {$y0 + 0.54}]
    set y_t [expr {$y_eh + 0.485}]
    set y_m [expr {$y0 + 0.925}]
    set y_sh [expr {$y_m + 0.42 + 0.275}]
    set t_in [list 2.1 [expr {2.1 + $pitch}]]
    set y_tb [expr {[lindex $t_in 1] + 0.4}]
    set y_ih [expr {$y_tb + 0.35}]
    set y_i [expr {$y_ih + 0.275 + $in_f / 2}]
    set t_x [list [expr {$y_i + $in_f / 2 + 0.525}] [expr {$y_i + $in_f / 2 + 0.525 + $pitch}]]
    set y_tap [expr {$y_i + $in_f / 2 + 0.8}]
    set y_l [expr {$y_i + $in_f / 2 + 1.6 + $latch_f / 2}]
    set y_lh [expr {$y_l + $latch_f / 2 + 0.525}]
    set t_out [list [expr {$y_lh + 0.425}] [expr {$y_lh + 0.425 + $pitch}]]
    set y_p [snapped [expr {[lindex $t_out 1] + 0.4 + $p_w / 2}]]
    set p_top [expr {$y_p + $p_w / 2}]
    set y_rh [expr {$p_top + 0.505}]

    # TAIL AND SELECT, mirror images about x = 0
    lassign $sa_half(M1) tail_w tail_l
    lassign $sa_half(M13) sel_w sel_l
    set tail_f [list [expr {$tail_w / 2.0}] $tail_l 1]
    set sel_f [list [expr {$sel_w / 2.0}] $sel_l 1]
    set x_t [expr {($tail_l + 0.29) / 2}]
    fet ${unit}_M1a nfet $tail_f [expr {-$x_t}] $y_t
    fet ${unit}_M1b nfet $tail_f $x_t $y_t
    rect poly [expr {-$x_t - $tail_l / 2}] [expr {$y_eh - 0.165}] [expr {$x_t + $tail_l / 2}] [expr {[bottom ${unit}_M1a] - 0.11}]
    pcon 0 $y_eh h
    up 0 $y_eh v
    set x_s [expr {2 * $x_t + 0.145 + 0.27 + $sel_l / 2 + 0.29}]
    foreach s {-1 1} {
        set name ${unit}_M13[expr {$s < 0 ? "a" : "b"}]
        fet $name nfet $sel_f [expr {$s * $x_s}] $y_m
        gate_head [expr {$s * $x_s}] $sel_l [top $name] [expr {$s * $x_s}] $y_sh
        mcon [expr {$s * $x_s}] $y_sh h
        set x_out [expr {$s * ($x_s + $x_t)}]
        set x_in_s [expr {$s * ($x_s - $x_t)}]
        vwire li $x_out $y0 $y_m 0.17
        hwire li $y_t $x_in_s [expr {$s * 2 * $x_t}] 0.17
        mcon [expr {$s * ($x_s - $x_t - 0.28)}] $y_t h
    }
    hwire m1 $y_t [expr {-($x_s - $x_t - 0.28)}] [expr {$x_s - $x_t - 0.28}] 0.14
    hwire m1 $y_sh [expr {-$x_edge}] $x_edge 0.23
    foreach s {-1 1} { via1 [expr {$s * $x_edge}] $y_sh h; via2 [expr {$s * $x_edge}] $y_sh }
    vwire li 0 [top ${unit}_M1a] $y_tb 0.17

    # INPUT PAIR, A B | B A on two diffusions with dummies at both ends and
    # between (A = M2 on inp, B = M3 on inn)
    foreach s {-1 1} t {L R} {
        fet ${unit}_IN$t nfet [list $in_w $in_l 2] [cu $s 0] $y_i
        vwire li [cu $s 0] $y_tb [bottom ${unit}_IN$t] 0.17
        foreach u [list [expr {-$x_in / 2}] [expr {$x_in / 2}]] k {-1 1} {
            set xh [cu $s [expr {$k * 0.45}]]
            gate_head [cu $s $u] $in_l [bottom ${unit}_IN$t] $xh $y_ih
            mcon $xh $y_ih h
            vwire m1 $xh [lindex $t_in 1] $y_ih 0.14
            via1 $xh [lindex $t_in 1] h
        }
    }
    hwire li $y_tb [expr {-$x_edge}] $x_edge 0.17
    set inputs [pair_bus inn inp {*}$t_in [expr {-$x_edge - 0.15}] [expr {$x_edge + 0.45}] [list [expr {-$c}] $c] {inn inp} 0.45]

    # DUMMIES, tied on li to a tap between the input and latch rows
    foreach x [list [expr {-$x_edge}] 0 $x_edge] k {0 1 2} {
        set name ${unit}_DI$k
        fet $name nfet [list $in_f $in_l 1] $x $y_i
        set y [expr {[top $name] + 0.275}]
        gate_head $x $in_l [top $name] $x $y
        hwire li $y [expr {[sd $name 0] - 0.085}] [expr {[sd $name 1] + 0.085}] 0.17
        foreach j {0 1} { vwire li [sd $name $j] $y_i $y 0.17 }
        vwire li $x $y $y_tap 0.17
        ptap $x $y_tap 0.41 0.41
        set name ${unit}_DL$k
        fet $name nfet [list $latch_f $latch_l 1] $x $y_l
        set y [expr {[bottom $name] - 0.275}]
        gate_head $x $latch_l [bottom $name] $x $y
        hwire li $y [expr {[sd $name 0] - 0.085}] [expr {[sd $name 1] + 0.085}] 0.17
        foreach j {0 1} { vwire li [sd $name $j] $y $y_l 0.17 }
        vwire li $x $y_tap $y 0.17
    }

    # LATCH NMOS, A B | B A (A = M4 gated by outp, B = M5 gated by outn), one
    # finger a diffusion
    set latch [list $latch_f $latch_l 1]
    set u_l [expr {$x_lt + 0.135 + 0.145}]
    foreach s {-1 1} t {L R} {
        fet ${unit}_M4$t nfet $latch [cu $s [expr {-$u_l}]] $y_l
        fet ${unit}_M5$t nfet $latch [cu $s $u_l] $y_l
        set top [top ${unit}_M4$t]

        # xp and xn down to the input pair, over the link track
        foreach k {-1 1} {
            set u_in [expr {$k * $x_in}]
            set u_lt [expr {$k * ($u_l - $x_lt)}]
            set y_j [lindex $t_x 0]
            vwire li [cu $s $u_in] [top ${unit}_IN$t] $y_j 0.17
            hwire li $y_j [expr {min([cu $s $u_in], [cu $s $u_lt]) - 0.085}] [expr {max([cu $s $u_in], [cu $s $u_lt]) + 0.085}] 0.17
            vwire li [cu $s $u_lt] $y_j [bottom ${unit}_M4$t] 0.17
            up [cu $s [expr {$k * 0.45}]] $y_j h
        }

        # gates out past the drains, drains up to the upper output track
        foreach k {-1 1} name [list ${unit}_M4$t ${unit}_M5$t] {
            set xh [cu $s [expr {$k * 1.14}]]
            gate_head [cu $s [expr {$k * $u_l}]] $latch_l $top $xh $y_lh
            mcon $xh $y_lh h
            vwire m1 $xh $y_lh [lindex $t_out 0] 0.14
            via1 $xh [lindex $t_out 0] h
            set xd [cu $s [expr {$k * ($u_l + $x_lt)}]]
            vwire li $xd $top [lindex $t_out 1] 0.17
            up $xd [lindex $t_out 1] h
        }
    }
    set links [pair_bus xp xn {*}$t_x [expr {-$x_edge - 0.15}] [expr {$x_edge + 0.15}] [list [expr {-$c}] $c] {xn xp} 0.45]
    set outputs [pair_bus outp outn {*}$t_out [expr {-$x_edge - 0.15}] [expr {$x_edge + 0.45}] [list [expr {-$c}] $c] {outn outp} 0.4]

    # OUTER COLUMN PMOS, vdd M10 outn M6 hdr M7 outp M9 vdd on one diffusion
    set pp [expr {$p_l + 0.29}]
    foreach m {M10 M6 M7 M9} k {-1.5 -0.5 0.5 1.5} {
        fet ${unit}_$m pfet $sa_half($m) [cu -1 [expr {$k * $pp}]] $y_p
    }
    set p_bottom [bottom ${unit}_M6]

    # latch PMOS gates down into the latch NMOS gates
    set y_pj [expr {([lindex $t_out 0] + [lindex $t_out 1]) / 2}]
    foreach k {-1 1} {
        set x_p [cu -1 [expr {$k * $pp / 2}]]
        set x_n [cu -1 [expr {$k * $u_l}]]
        vwire poly $x_n $top [expr {$y_pj + 0.075}] $latch_l
        hwire poly $y_pj [expr {min($x_p, $x_n) - 0.075}] [expr {max($x_p, $x_n) + 0.075}] 0.15
        vwire poly $x_p [expr {$y_pj - 0.075}] $p_bottom $p_l
    }

    # drains joined to the latch drains below the upper output track
    foreach k {-1 1} {
        set xd [cu -1 [expr {$k * ($u_l + $x_lt)}]]
        set xp [cu -1 [expr {$k * $pp}]]
        set y_j [expr {$p_bottom - 0.275}]
        vwire li $xd [lindex $t_out 1] $y_j 0.17
        hwire li $y_j [expr {min($xd, $xp) - 0.085}] [expr {max($xd, $xp) + 0.085}] 0.17
        vwire li $xp $y_j $y_p 0.17
    }

    # resets, contacted inward of the vdd strips over the latch PMOS
    foreach k {-1 1} m {M10 M9} {
        gate_head [cu -1 [expr {$k * 1.5 * $pp}]] $p_l $p_top [cu -1 [expr {$k * 0.45}]] $y_rh
        up [cu -1 [expr {$k * 0.45}]] $y_rh h
    }
    hwire m1 $y_rh [cu -1 -0.45] [cu -1 0.45] 0.23

    # INNER COLUMN PMOS, the inner-node resets facing each other
    foreach m {M11 M12} k {-1 1} {
        fet ${unit}_$m pfet $sa_half($m) [cu 1 [expr {$k * $u_l}]] $y_p
        vwire li [cu 1 [expr {$k * ($u_l - $x_lt)}]] $top $y_p 0.17
        vwire poly [cu 1 [expr {$k * $u_l}]] $p_top [expr {$y_rh + 0.165}] $p_l
    }
    rect poly [cu 1 [expr {-$u_l - $p_l / 2}]] [expr {$y_rh - 0.165}] [cu 1 [expr {$u_l + $p_l / 2}]] [expr {$y_rh + 0.165}]
    pcon $c $y_rh h
    up $c $y_rh h
    hwire m2 $y_rh [expr {-$x_edge - 0.15}] [expr {$x_edge + 0.15}] 0.26

    # HEADER, two fingers over the outer column on the hdr strip
    lassign $sa_half(M8) h_w h_l
    set header [list [expr {$h_w / 2.0}] $h_l 1]
    set x_h [expr {($h_l + 0.29) / 2}]
    set y_8 [expr {$y_rh + 0.165 + 0.34 + $h_w / 4}]
    foreach k {-1 1} t {a b} {
        fet ${unit}_M8$t pfet $header [cu -1 [expr {$k * $x_h}]] $y_8
    }
    vwire li [expr {-$c}] $p_top [bottom ${unit}_M8a] 0.17
    set y_hb [expr {[top ${unit}_M8a] + 0.32}]
    foreach k {-1 1} {
        set x [cu -1 [expr {$k * $x_h}]]
        rect poly [expr {$x - $h_l / 2}] [top ${unit}_M8a] [expr {$x + $h_l / 2}] $y_hb
    }
    rect poly [cu -1 [expr {-$x_h - $h_l / 2}]] [expr {$y_hb - 0.165}] [cu -1 [expr {$x_h + $h_l / 2}]] [expr {$y_hb + 0.165}]
    pcon [expr {-$c}] $y_hb h
    set y_v [expr {$y_hb + 0.165 + 0.3 + 0.205}]

    # vdd strips up to the rail
    foreach k {-1 1} { vwire li [cu -1 [expr {$k * 2 * $x_h}]] $y_8 $y_v 0.17 }
    foreach k {-2 2} { vwire li [cu -1 [expr {$k * $pp}]] $y_p $y_v 0.17 }
    foreach k {-1 1} { vwire li [cu 1 [expr {$k * ($u_l + $x_lt)}]] $y_p $y_v 0.17 }
    rect nwell [expr {-$x_edge + 0.1}] [expr {$p_bottom - 0.35}] [expr {$x_edge - 0.1}] [expr {$y_v + 0.5}]

    set sa(y_well) [expr {$p_bottom - 0.35}]
    set sa(t_in) $t_in
    set sa(t_out) $t_out
    set sa(inputs) $inputs
    set sa(outputs) $outputs
    set sa(x_edge) $x_edge
    foreach name {y_eh y_sh y_rh y_hb y_v} {
        set sa($name) [set $name]
    }
    frame 0 1
}
# SWAP SWITCH
# Four transmission gates in columns about x = 0, the straight pair outside and
# the crossed pair inside, so that each column is the mirror image of another
# with a and b and ya and yb swapped. Each pair runs on two second-metal tracks
# that swap at x = 0, over the NMOS row at y_n and the PMOS row at y_p, and the
# gate heads are outside the rows.
proc swap_switch {unit y_n y_p t_ab t_y} {
    global swap_switch sw
    frame 0 1
    set columns {M1 M2 ya a  M5 M6 a yb  M7 M8 ya b  M3 M4 b yb}
    set side_n [expr {$y_n < $y_p ? -1 : 1}]
    set k 0
    foreach {n p left right} $columns x {-1.75 -0.75 0.75 1.75} {
        fet ${unit}_$n nfet $swap_switch($n) $x $y_n
        fet ${unit}_$p pfet $swap_switch($p) $x $y_p
        foreach net [list $left $right] j {0 1} {
            set xs [sd ${unit}_$n $j]
            mcon $xs $y_n v
            mcon $xs $y_p v
            vwire m1 $xs [tcl::mathfunc::min $y_n $y_p {*}$t_ab {*}$t_y] [tcl::mathfunc::max $y_n $y_p {*}$t_ab {*}$t_y] 0.26
            dict lappend strips $net $xs
        }
        incr k
    }

    # TRACKS
    set tracks [dict create]
    foreach {low high t g bridge} [list b a $t_ab 0.4 a ya yb $t_y 0.53 ya] {
        pair_bus $low $high {*}$t -2.2 2.2 0 $bridge $g
        lassign $t y_low y_high
        dict set tracks $low [list $y_low $y_high]
        dict set tracks $high [list $y_high $y_low]
        set sw($unit,$low) $y_low
        set sw($unit,$high) $y_high
    }
    dict for {net xs} $strips {
        foreach xs $xs {
            lassign [dict get $tracks $net] y_left y_right
            via1 $xs [expr {$xs < 0 ? $y_left : $y_right}] v
        }
    }

    # GATES, two heads a bar; the bars reach the control drops
    set edge_n [expr {$y_n + $side_n * [lindex $swap_switch(M1) 0] / 2}]
    set edge_p [expr {$y_p - $side_n * [lindex $swap_switch(M2) 0] / 2}]
    set ys [concat $t_ab $t_y]
    set y_c [expr {$side_n > 0 ? max($edge_n + 0.275, [tcl::mathfunc::max {*}$ys] + 0.5) : min($edge_n - 0.275, [tcl::mathfunc::min {*}$ys] - 0.5)}]
    set y_s [expr {$y_c + $side_n * 0.34}]
    set y_sb [expr {$side_n > 0 ? min($edge_p - 0.32, [tcl::mathfunc::min {*}$ys] - 0.5) : max($edge_p + 0.32, [tcl::mathfunc::max {*}$ys] + 0.5)}]
    set y_cb [expr {$y_sb - $side_n * 0.34}]
    foreach {a b y edge reach} [list M5 M7 $y_c $edge_n 1.2 M1 M3 $y_s $edge_n 1.75 \
            M6 M8 $y_cb $edge_p 1.9 M2 M4 $y_sb $edge_p 1.9] {
        foreach m [list $a $b] {
            set x [gate ${unit}_$m 0]
            gate_head $x 0.15 $edge $x $y
        }
        hwire li $y [expr {-$reach}] $reach 0.17
    }
    foreach net {cross straight cross_b straight_b} y [list $y_c $y_s $y_cb $y_sb] {
        set sw($unit,$net) $y
    }
    set sw($unit,edge_p) $edge_p
}

# ENABLE AND RESET ROW
# One row under the sub-units on the axis, NMOS at the shared vss rail and PMOS
# below. Every column is one gate net on a poly line, contacted on its net's
# first-metal track between the rows; outputs cross the tracks on second metal.
proc gate_row {y0} {
    global sense_gate gr
    frame 0 1
    # {nmos pmos x gate {nmos left right} {pmos left right}}
    set columns {
        {M25 M26 -1.5 se {vss se_b} {vdd se_b}}
        {M27 M28 -0.5 se_b {vss en} {vdd en}}
        {M30 M31 0.5 en {vss rst_b} {vdd r1}}
        {M29 M32 1.5 se {rst_b vss} {r1 rst_b}}
        {M33 M34 2.5 rst_b {vss rst} {vdd rst}}
    }
    set y_ntop [expr {$y0 - 0.505}]
    set n_max 0
    set p_max 0
    foreach column $columns {
        lassign $column n p
        set n_max [expr {max($n_max, [lindex $sense_gate($n) 0])}]
        set p_max [expr {max($p_max, [lindex $sense_gate($p) 0])}]
    }
    set t1 [expr {$y_ntop - $n_max - 0.275}]
    foreach net {en se se_b rst_b} k {0 1 2 3} {
        set track($net) [expr {$t1 - 0.45 * $k}]
    }
    set y_ptop [expr {$t1 - 3 * 0.45 - 0.32}]
    set y_vdd [expr {$y_ptop - $p_max - 0.3 - 0.205}]

    # DEVICES, POLY LINES, CONTACTS
    foreach column $columns {
        lassign $column n p x net n_nets p_nets
        lassign $sense_gate($n) wn ln
        lassign $sense_gate($p) wp lp
        fet gate_$n nfet $sense_gate($n) $x [expr {$y_ntop - $wn / 2}]
        fet gate_$p pfet $sense_gate($p) $x [expr {$y_ptop - $wp / 2}]
        vwire poly $x $y_ptop [expr {$y_ntop - $wn}] $ln
        pcon $x $track($net) h
        mcon $x $track($net) h
        dict lappend heads $net $x
        foreach side {n p} nets [list $n_nets $p_nets] name [list gate_$n gate_$p] {
            foreach net $nets j {0 1} {
                set xs [sd $name $j]
                if {$net eq "vss"} {
                    vwire li $xs $y0 [dev $name y] 0.17
                } elseif {$net eq "vdd"} {
                    vwire li $xs $y_vdd [dev $name y] 0.17
                } else {
                    dict lappend strips($side) $net $xs
                }
            }
        }
    }

    # STRIPS: neighbours of one net joined on li in their row
    foreach side {n p} y [list [expr {$y_ntop - 0.21}] [expr {$y_ptop - 0.21}]] {
        dict for {net xs} $strips($side) {
            if {[llength $xs] > 1} {
                set xs [lsort -real $xs]
                hwire li $y [lindex $xs 0] [lindex $xs 1] 0.17
                set strips($side) [dict replace $strips($side) $net [list [expr {([lindex $xs 0] + [lindex $xs 1]) / 2}] {*}[lrange $xs 2 end]]]
            }
        }
    }

    # OUTPUTS: one second-metal link from each strip group to the net's track
    set links {}
    foreach side {n p} y [list [expr {$y_ntop - 0.21}] [expr {$y_ptop - 0.21}]] {
        dict for {net xs} $strips($side) {
            if {$net eq "r1"} { continue }
            foreach x $xs {
                up $x $y v
                dict lappend links $net [list $x $y]
            }
        }
    }
    dict for {net ends} $links {
        if {![info exists track($net)]} { continue }
        foreach end $ends {
            lassign $end x y
            vwire m2 $x $y $track($net) 0.26
            via1 $x $track($net) v
            dict lappend heads $net $x
        }
    }
    dict for {net xs} $heads {
        if {[llength $xs] > 1} {
            hwire m1 $track($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.14
        }
    }
    set gr(links) $links
    set gr(track) [array get track]
    set gr(heads) $heads
    set gr(y_ntop) $y_ntop
    set gr(y_ptop) $y_ptop
    set gr(y_vdd) $y_vdd
    set gr(nwell) [expr {$y_ptop + 0.35}]
}

# KIT DEVICES WITH CONTACTS, for the static rows
# A kit device centred on its gate (or its middle finger) at x y, with its size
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
proc gy {name side} {
    set offset [expr {[dev $name w] / 2 + [dev $name contact]}]
    return [expr {$side eq "top" ? [dev $name y] + $offset : [dev $name y] - $offset}]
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
            foreach x $xs { via1 $x $y v }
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
                via1 $x $y v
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
# SA1 and SA2 are mirror images about x = 0, with both swap switches between
# them at the heights of the lines they meet, the enable and reset row under
# them and the decode row above.
set x_half 7.0
set x_edge 10.9

cellname rename (UNNAMED) sense_amp
load sense_amp
drc off
snap internal

proc up3 {x y} {
    up $x $y v
    via2 $x $y
}

proc via3 {x y} {
    pad via3 $x $y 0.32 0.32
    pad m3 $x $y 0.38 0.38
    pad m4 $x $y 0.38 0.38
}

# first metal to third metal
proc m1m3 {x y} {
    via1 $x $y v
    via2 $x $y
}

# SENSE AMPLIFIER
sa_half sa1 [expr {-$x_half}] 1 0
sa_half sa2 $x_half -1 0
set x_sa [expr {$sa(x_edge) - 0.35}]
tap p [expr {-$x_edge}] $x_edge 0
hwire m1 $sa(y_v) [expr {-$x_edge}] $x_edge 0.48
foreach s {-1 1} {
    set x0 [expr {$s * $x_half}]
    tap n [expr {$x0 - $x_sa}] [expr {$x0 + $x_sa}] $sa(y_v)

    # sel on third metal over both ends of the sub-unit, vss between them
    # under the reset drop, so that both columns see the same shapes above
    foreach k {-1 1} {
        vwire m3 [expr {$x0 + $k * $sa(x_edge)}] $sa(y_sh) [expr {$sa(y_rh) + 0.5}] 0.3
    }
    vwire m3 $x0 0 [expr {$sa(y_rh) - 0.55}] 0.6
    hwire m3 0 [expr {$x0 - 0.5}] [expr {$x0 + 0.5}] 0.38
    foreach k {-1 1} { m1m3 [expr {$x0 + $k * 0.5}] 0 }
}

# ENABLE AND RESET ROW
gate_row 0
tap n [expr {-$x_edge}] $x_edge $gr(y_vdd)
rect nwell [expr {-$x_edge - 0.3}] [expr {$gr(y_vdd) - 0.5}] [expr {$x_edge + 0.3}] $gr(nwell)
array set track $gr(track)
hwire m1 $track(en) [expr {-$x_half}] $x_half 0.14
foreach s {-1 1} {
    vwire m2 [expr {$s * $x_half}] $track(en) $sa(y_eh) 0.26
    via1 [expr {$s * $x_half}] $track(en) h
}

# RESET
# On fourth metal from its inverter along the vss rail and up the middle of
# each sub-unit over the vss shield, into the reset bar over the PMOS.
set y_r -0.3
set x_rst [lindex [lindex [dict get $gr(links) rst] 0] 0]
foreach end [dict get $gr(links) rst] {
    vwire m2 $x_rst [lindex $end 1] $y_r 0.26
}
via2 $x_rst $y_r
via3 $x_rst $y_r
pad m3 $x_rst $y_r 0.5 0.5
hwire m4 $y_r [expr {-$x_half - 0.19}] [expr {$x_half + 0.19}] 0.38
foreach s {-1 1} {
    set x0 [expr {$s * $x_half}]
    vwire m4 $x0 $y_r $sa(y_rh) 0.3
    via3 $x0 $sa(y_rh)
    via2 $x0 $sa(y_rh)
    pad m3 $x0 $sa(y_rh) 0.5 0.5
}

# SWAP SWITCHES
set t_in $sa(t_in)
set t_out $sa(t_out)
set t_in2 [list [expr {[lindex $t_in 0] + 1.6}] [expr {[lindex $t_in 1] + 1.6}]]
set t_out2 [list [expr {[lindex $t_out 0] + 1.5}] [expr {[lindex $t_out 1] + 1.5}]]
swap_switch swin [expr {[lindex $t_in 0] + 0.4}] [expr {[lindex $t_in2 0] + 0.4}] $t_in $t_in2
swap_switch swout [expr {[lindex $t_out2 0] + 0.4}] [expr {[lindex $t_out 0] + 0.4}] $t_out2 $t_out
set x_exit [expr {$x_half - $sa(x_edge) - 0.45}]

# SA1 straight in, SA2 up to the upper pair of tracks, the upper line first
foreach t [list $t_in $t_out] t2 [list $t_in2 $t_out2] {
    foreach y $t { hwire m2 $y [expr {-$x_exit - 0.07}] -2.13 }
    lassign $t y_low y_high
    lassign $t2 y_low2 y_high2
    hwire m2 $y_high 3.23 [expr {$x_exit + 0.07}]
    vwire m2 3.3 [expr {$y_high - 0.07}] [expr {$y_high2 + 0.07}]
    hwire m2 $y_high2 2.13 3.37
    hwire m2 $y_low 2.88 [expr {$x_exit + 0.07}]
    vwire m2 2.95 [expr {$y_low - 0.07}] [expr {$y_low2 + 0.07}]
    hwire m2 $y_low2 2.13 3.02
}

# switch well, tied between the two PMOS rows and up to the vdd rail on first metal
set y_tie [expr {($sw(swin,cross_b) + $sw(swout,cross_b)) / 2}]
rect nwell -2.8 [expr {$sw(swin,edge_p) - [lindex $swap_switch(M2) 0] - 0.31}] 2.8 [expr {$sw(swout,edge_p) + [lindex $swap_switch(M2) 0] + 0.31}]
foreach s {-1 1} {
    set x [expr {$s * 2.4}]
    pad nsd $x $y_tie 0.41 0.41
    pad nsc $x $y_tie 0.17 0.17
    pad li $x $y_tie 0.25 0.33
    mcon $x $y_tie v
    vwire m1 $x $y_tie $sa(y_v) 0.14
}

# DECODE AND CONFIGURATION ROW
set y_dec [expr {$sa(y_v) + 0.9}]
set decode [concat \
    [pass {cfg_cell M5 0} cfg_wl cfg_bl0 q0] \
    [inv_flipped {cfg_cell M1 0} {cfg_cell M3 0} q0b q0] \
    [inv {cfg_cell M2 0} {cfg_cell M4 0} q0 q0b] \
    [pass {cfg_cell M6 0} cfg_wl q0b cfg_blb0] \
    [inv {sense_gate M5} {sense_gate M6} sel1 hdr1_b] \
    [nand2 {sense_gate M2} {sense_gate M4} q0 {sense_gate M1} {sense_gate M3} q1 sel1 n1s] \
    [nand2 {sense_gate M14} {sense_gate M16} q0 {sense_gate M13} {sense_gate M15} q1b cross_b c1s] \
    [inv {sense_gate M17} {sense_gate M18} cross_b cross] \
    [nor2 {sense_gate M19} {sense_gate M21} cross {sense_gate M20} {sense_gate M22} hdr2_b straight st1] \
    [inv {sense_gate M23} {sense_gate M24} straight straight_b] \
    [nand2 {sense_gate M8} {sense_gate M10} q0b {sense_gate M7} {sense_gate M9} q1 sel2 n2s] \
    [inv {sense_gate M11} {sense_gate M12} sel2 hdr2_b] \
    [pass {cfg_cell M5 1} cfg_wl cfg_bl1 q1] \
    [inv_flipped {cfg_cell M1 1} {cfg_cell M3 1} q1b q1] \
    [inv {cfg_cell M2 1} {cfg_cell M4 1} q1 q1b] \
    [pass {cfg_cell M6 1} cfg_wl q1b cfg_blb1]]
logic_row l1 [expr {-([llength $decode] - 1) / 2.0}] $y_dec $decode \
    {q0 0 q1b 0 q0b 1 q1 2 cfg_wl 3 sel1 4 cross_b 4 straight 4 sel2 4 cross 5 hdr2_b 5}

# decode outputs down to their users, jogging on fourth metal
proc jog {x_from y_from y_jog x_to y_to} {
    vwire m3 $x_from $y_jog $y_from 0.3
    if {abs($x_from - $x_to) < 0.8} {
        hwire m3 $y_jog [expr {min($x_from, $x_to) - 0.19}] [expr {max($x_from, $x_to) + 0.19}] 0.38
    } else {
        via3 $x_from $y_jog
        hwire m4 $y_jog [expr {min($x_from, $x_to) - 0.19}] [expr {max($x_from, $x_to) + 0.19}] 0.38
        via3 $x_to $y_jog
    }
    vwire m3 $x_to $y_to $y_jog 0.3
}

# switch controls: the NMOS gates inside, the PMOS gates outside, dropped on
# fourth metal so that they stay clear of the third-metal crossings of the tracks
foreach net {cross_b cross straight straight_b} x {-1.9 -1.2 1.2 1.9} k {0 1 0 1} {
    foreach unit {swin swout} {
        up3 $x $sw($unit,$net)
        via3 $x $sw($unit,$net)
        pad m3 $x $sw($unit,$net) 0.5 0.5
    }
    set y_j [expr {$y_dec - 0.5 - 0.7 * $k}]
    set x_from $lrow(l1,$net)
    vwire m3 $x_from $y_j $lrow(l1,y_n) 0.3
    via3 $x_from $y_j
    hwire m4 $y_j [expr {min($x_from, $x) - 0.19}] [expr {max($x_from, $x) + 0.19}] 0.38
    vwire m4 $x [expr {min($sw(swin,$net), $sw(swout,$net))}] $y_j 0.38
}
foreach s {-1 1} hdr {hdr1_b hdr2_b} sel {sel1 sel2} {
    set x_m8 [expr {$s * ($x_half + $c)}]
    up3 $x_m8 $sa(y_hb)
    jog $lrow(l1,$hdr) $lrow(l1,y_n) [expr {$y_dec - 0.5}] $x_m8 $sa(y_hb)
    jog $lrow(l1,$sel) $lrow(l1,y_n) [expr {$y_dec - 1.2}] [expr {$s * ($x_half + $sa(x_edge))}] $sa(y_sh)
}

# SUPPLIES
# vss on second metal along the SA1 edge, vdd on third metal along the SA2 edge
set x_supply [expr {$x_edge - 0.1}]
foreach y [list $y_dec $lrow(l1,y_vdd)] {
    hwire m1 $y [expr {-$x_supply}] [expr {-$lrow(l1,x1) - 0.7}] 0.48
    hwire m1 $y [expr {$lrow(l1,x1) + 0.7}] $x_supply 0.48
}
foreach y [list 0 $y_dec] { via1 [expr {-$x_supply}] $y v }
vwire m2 [expr {-$x_supply}] 0 $y_dec 0.26
foreach y [list $gr(y_vdd) $sa(y_v) $lrow(l1,y_vdd)] { m1m3 $x_supply $y }
vwire m3 $x_supply $gr(y_vdd) $lrow(l1,y_vdd) 0.3

# PORTS
label_at vss m1 [expr {-$x_edge + 0.3}] 0
label_at vdd m1 [expr {-$x_edge + 0.3}] $sa(y_v)
label_at sbl m2 [expr {-$x_exit + 0.2}] [lindex $t_in 1]
label_at sblb m2 [expr {-$x_exit + 0.2}] [lindex $t_in 0]
label_at outp m2 [expr {-$x_exit + 0.2}] [lindex $t_out 0]
label_at outn m2 [expr {-$x_exit + 0.2}] [lindex $t_out 1]
label_at se m1 [lindex [dict get $gr(heads) se] 0] $track(se)
label_at cfg_wl m2 [lindex [dict get $lrow(l1,pins) cfg_wl] 0] $lrow(l1,track,cfg_wl)
foreach net {cfg_bl0 cfg_blb0 cfg_bl1 cfg_blb1} { label_at $net m1 $lrow(l1,$net) $lrow(l1,y_n) }

# OUTPUT
file mkdir build/layout
gds write build/layout/sense_amp.gds
quit -noprompt
