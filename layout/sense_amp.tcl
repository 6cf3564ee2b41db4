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

# SENSE AMPLIFIER HALF
# Drawn in its own x, with +x toward the mirror axis and y0 on its vss rail.
# Rows from the bottom: tail, input pair, latch NMOS, PMOS chain, header.
proc sa_half {unit x0 sign y0} {
    global sa_half sa
    frame $x0 $sign
    foreach pair {{M2 M3} {M4 M5}} {
        lassign $pair a b
        if {[lindex $sa_half($a) 2] != 2 || $sa_half($a) ne $sa_half($b)} {
            error "sa_half $a and $b must be a matched pair of two fingers"
        }
    }
    lassign $sa_half(M1) tail_w tail_l
    lassign $sa_half(M2) in_w in_l
    lassign $sa_half(M4) latch_w latch_l
    lassign $sa_half(M6) p_w p_l
    set tail_f [list [expr {$tail_w / 2.0}] $tail_l 1]
    set in_f [expr {$in_w / 2.0}]
    set latch_f [list [expr {$latch_w / 2.0}] $latch_l 1]
    set t_f [expr {$tail_w / 4.0}]

    # LEVELS
    set y_eh [expr {$y0 + 0.54}]
    set y_t [snapped [expr {$y_eh + $t_f + 0.275}]]
    set y_tb [expr {$y_t + $t_f + 0.275}]
    set y_bs [expr {$y_tb + 0.34}]
    set y_h1 [expr {$y_bs + 0.37}]
    set y_i [snapped [expr {$y_h1 + $in_f / 2 + 0.275}]]
    set y_c1 [expr {$y_i + $in_f / 2 + 0.16}]
    set y_c2 [expr {$y_c1 + 0.55}]
    set y_l [snapped [expr {$y_c2 + 0.275 + [lindex $latch_f 0] / 2}]]
    set y_tap [expr {($y_i + $in_f / 2 + $y_l - [lindex $latch_f 0] / 2) / 2}]

    # TAIL, two fingers on a shared tail strip
    fet ${unit}_M1a nfet $tail_f [expr {-$tail_l / 2 - 0.145}] $y_t
    fet ${unit}_M1b nfet $tail_f [expr {$tail_l / 2 + 0.145}] $y_t
    set x_vss [sd ${unit}_M1b 1]
    rect poly [expr {-$x_vss + 0.145}] [expr {$y_eh - 0.165}] [expr {$x_vss - 0.145}] [expr {[bottom ${unit}_M1a] - 0.11}]
    foreach name [list ${unit}_M1a ${unit}_M1b] {
        set x [gate $name 0]
        rect poly [expr {$x - 0.075}] [bottom $name] [expr {$x + 0.075}] [expr {[bottom $name] - 0.13}]
    }
    pcon 0 $y_eh h
    up 0 $y_eh v
    vwire li 0 $y_t $y_tb 0.17

    # SELECT, in series below the tail on the outer side, two fingers on a shared source
    lassign $sa_half(M13) sel_w sel_l
    set sel_f [list [expr {$sel_w / 2.0}] $sel_l 1]
    set sp [expr {$sel_l + 0.29}]
    set x_m [expr {-$x_vss - 0.145 - 0.33 - 1.5 * $sp}]
    set y_m [snapped [expr {$y0 + 0.505 + $sel_w / 4}]]
    fet ${unit}_M13a nfet $sel_f [expr {$x_m - $sp / 2}] $y_m
    fet ${unit}_M13b nfet $sel_f [expr {$x_m + $sp / 2}] $y_m
    set y_sh [expr {[top ${unit}_M13a] + 0.275}]
    rect poly [expr {$x_m - $sp / 2 - $sel_l / 2}] [expr {[top ${unit}_M13a] + 0.11}] [expr {$x_m + $sp / 2 + $sel_l / 2}] [expr {$y_sh + 0.165}]
    foreach name [list ${unit}_M13a ${unit}_M13b] {
        set x [gate $name 0]
        rect poly [expr {$x - $sel_l / 2}] [top $name] [expr {$x + $sel_l / 2}] [expr {[top $name] + 0.13}]
    }
    pcon $x_m $y_sh h
    foreach x [list [sd ${unit}_M13a 0] [sd ${unit}_M13b 1]] { vwire li $x $y0 $y_m 0.17 }
    foreach x [list [expr {-$x_vss}] $x_vss $x_m] { mcon $x $y_t h }
    hwire m1 $y_t $x_m $x_vss 0.23

    # INPUT PAIR, A B B A on one diffusion (A = M2 on inp, B = M3 on inn)
    set row ${unit}_IN
    fet $row nfet [list [expr {4 * $in_f}] $in_l 4] 0 $y_i
    set edge [bottom $row]
    foreach i {1 2} {
        set x [gate $row $i]
        rect poly [expr {$x - $in_l / 2}] $edge [expr {$x + $in_l / 2}] [expr {$edge - 0.13}]
    }
    rect poly [expr {[gate $row 1] - $in_l / 2}] [expr {$y_h1 - 0.165}] [expr {[gate $row 2] + $in_l / 2}] [expr {$edge - 0.11}]
    pcon 0 $y_h1 h
    vwire li 0 $y_h1 $y_bs 0.17
    mcon 0 $y_bs h
    set x_a [expr {[gate $row 3] + 0.165}]
    foreach i {0 3} s {-1 1} {
        head $row $i -1 [expr {$s * 0.165}]
        mcon [expr {$s * $x_a}] $y_h1 h
    }
    hwire m1 $y_h1 [expr {-$x_a}] $x_a 0.23

    # tail strips down to the tail
    foreach j {1 3} {
        set x [sd $row $j]
        vwire li $x $y_tb [bottom $row] 0.17
    }
    hwire li $y_tb [expr {[sd $row 1] - 0.085}] [expr {[sd $row 3] + 0.085}] 0.17

    # INPUT DUMMIES, on their own diffusion, tied with the latch dummies to a tap
    set x_di [expr {[sd $row 4] + 0.145 + 0.27 + $in_l / 2 + 0.29}]
    foreach s {-1 1} {
        set name ${unit}_DI[expr {$s > 0 ? "R" : "L"}]
        fet $name nfet [list $in_f $in_l 1] [expr {$s * $x_di}] $y_i
        set y [head $name 0 -1]
        hwire li $y [expr {[sd $name 0] - 0.085}] [expr {[sd $name 1] + 0.085}] 0.17
        foreach j {0 1} { vwire li [sd $name $j] $y $y_i 0.17 }
        vwire li [sd $name [expr {$s > 0 ? 1 : 0}]] $y $y_tap 0.17
    }

    # LOWER CHANNEL, xn on second metal low and xp on li high
    mcon 0 [expr {$y_i + $in_f / 2 - 0.2}] v
    vwire m1 0 [expr {$y_i + $in_f / 2 - 0.2}] $y_c1 0.23
    via1 0 $y_c1 h
    foreach s {-1 1} {
        vwire li [sd $row [expr {$s > 0 ? 4 : 0}]] [top $row] $y_c2 0.17
    }
    hwire li $y_c2 [expr {[sd $row 0] - 0.085}] [expr {[sd $row 4] + 0.085}] 0.17

    # LATCH NMOS, B | A A | B (A = M4 gated by outp, B = M5 gated by outn)
    fet ${unit}_M4a nfet $latch_f -0.22 $y_l
    fet ${unit}_M4b nfet $latch_f 0.22 $y_l
    set pl [dev ${unit}_M4a pitch]
    set x_s [expr {[sd ${unit}_M4b 1] + 0.145 + 0.27 + $latch_l / 2 + 0.29}]
    fet ${unit}_M5a nfet $latch_f [expr {-$x_s}] $y_l
    fet ${unit}_M5b nfet $latch_f $x_s $y_l
    set x_dl [expr {$x_s + 2 * ($latch_l / 2 + 0.29) + 0.27}]
    set lt [top ${unit}_M4a]
    set lb [bottom ${unit}_M4a]
    set y_h2 [expr {$lt + 0.275}]
    set y_n [expr {$y_h2 + 0.34}]
    set x_xo [expr {$x_s + $pl / 2}]
    set x_oi [expr {$x_s - $pl / 2}]

    # xp up into the shared source, xn up into the outer strips
    vwire li 0 $y_c2 $lb 0.17
    hwire m2 $y_c1 [expr {-$x_xo}] $x_xo 0.26
    foreach s {-1 1} {
        via1 [expr {$s * $x_xo}] $y_c1 h
        vwire m1 [expr {$s * $x_xo}] $y_c1 [expr {$lb + 0.2}] 0.14
        mcon [expr {$s * $x_xo}] [expr {$lb + 0.2}] v
    }

    # M4 gates joined over the shared source, M5 gates bent out over xn
    rect poly -0.295 [expr {$lt + 0.11}] 0.295 [expr {$lt + 0.44}]
    foreach name [list ${unit}_M4a ${unit}_M4b] {
        set x [gate $name 0]
        rect poly [expr {$x - 0.075}] $lt [expr {$x + 0.075}] [expr {$lt + 0.13}]
    }
    pcon 0 $y_h2 h
    mcon 0 $y_h2 h
    foreach s {-1 1} {
        set name ${unit}_M5[expr {$s > 0 ? "b" : "a"}]
        head $name 0 1 [expr {$s * ($x_xo - $x_s)}]
        vwire li [expr {$s * $x_xo}] $y_h2 $y_n 0.17
        # outp strips up to the outp bar, outn strips of M4 up to the outn bar
        vwire li [expr {$s * $x_oi}] $lt $y_h2 0.17
        mcon [expr {$s * $x_oi}] $y_h2 h
        vwire li [expr {$s * $pl}] $lt $y_n 0.17
    }
    hwire m1 $y_h2 [expr {-$x_oi}] $x_oi 0.23
    hwire li $y_n [expr {-$x_xo - 0.085}] [expr {$x_xo + 0.085}] 0.17

    # LATCH DUMMIES
    foreach s {-1 1} {
        set name ${unit}_DL[expr {$s > 0 ? "R" : "L"}]
        fet $name nfet $latch_f [expr {$s * $x_dl}] $y_l
        set y [head $name 0 1]
        hwire li $y [expr {[sd $name 0] - 0.085}] [expr {[sd $name 1] + 0.085}] 0.17
        foreach j {0 1} { vwire li [sd $name $j] $y_l $y 0.17 }
        vwire li [sd $name [expr {$s > 0 ? 1 : 0}]] $y_tap $y 0.17
        set x_tap [expr {$s * ($x_dl + $pl / 2)}]
        ptap $x_tap $y_tap 0.45 0.41
        hwire li $y_tap [expr {$s * ($x_di + 0.21)}] [expr {$s * ($x_dl + $pl / 2 + 0.085)}] 0.25
    }

    # PMOS CHAIN, xp M11 vdd M9 outp M7 hdr M6 outn M10 vdd M12 xn
    set y_7h [expr {$y_h2 + 0.54}]
    set y_p [snapped [expr {$y_7h + 0.52 + $p_w / 2}]]
    set p_f [list $p_w $p_l 1]
    set pp [expr {$p_l + 0.29}]
    foreach m {M11 M9 M7 M6 M10 M12} k {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
        fet ${unit}_$m pfet $sa_half($m) [expr {$k * $pp}] $y_p
    }
    set pt [top ${unit}_M7]
    set pb [bottom ${unit}_M7]

    # M7 gate down to the outn bar, M6 gate down into the M4 gates as one poly line
    set x7 [expr {-0.5 * $pp - 0.015}]
    head ${unit}_M7 0 -1 -0.015 0.2
    rect li [expr {-$pl - 0.085}] [expr {$y_n - 0.085}] [expr {$x7 + 0.165}] [expr {$y_7h + 0.085}]
    vwire poly [gate ${unit}_M6 0] [expr {$lt + 0.3}] $pb $p_l
    strip ${unit}_M6 1 $y_n

    # outp strip down to the outp bar
    mcon [sd ${unit}_M7 0] $y_p v
    vwire m1 [sd ${unit}_M7 0] $y_h2 $y_p 0.23

    # resets: M11 with M9 and M10 with M12 on one poly bar each, contacted over xp and xn
    set y_rh [expr {$pt + 0.32}]
    foreach s {-1 1} {
        set x_e [expr {$s * 3 * $pp}]
        rect poly [expr {$x_e + $s * 0.165}] [expr {$pt + 0.11}] [expr {$s * (1.5 * $pp - $p_l / 2)}] [expr {$pt + 0.26}]
        foreach m [expr {$s < 0 ? {M11 M9} : {M10 M12}}] {
            set x [gate ${unit}_$m 0]
            rect poly [expr {$x - $p_l / 2}] $pt [expr {$x + $p_l / 2}] [expr {$pt + 0.26}]
        }
        pcon $x_e $y_rh h
        up $x_e $y_rh h
    }
    hwire m2 $y_rh [expr {-3 * $pp}] [expr {3 * $pp}] 0.26

    # inner-node resets: xn straight down into the inner M5 strip, xp down
    # over the outer M5 gate to the xp track
    set x_r [expr {3 * $pp}]
    up $x_r $y_p v
    hwire m2 $y_p $x_r $x_xo 0.32
    vwire m2 $x_xo [expr {$lt - 0.2}] $y_p 0.14
    up $x_xo [expr {$lt - 0.2}] v
    set x_xl [expr {-$x_s + 0.17}]
    up [expr {-$x_r}] $y_p v
    hwire m2 $y_p [expr {-$x_r}] $x_xl 0.32
    vwire m2 $x_xl $y_c2 $y_p 0.14
    up $x_xl $y_c2 v

    # HEADER above the chain, on the shared hdr strip
    lassign $sa_half(M8) h_w h_l
    set y_8 [snapped [expr {$pt + 0.47 + $h_w / 2}]]
    fet ${unit}_M8 pfet $sa_half(M8) [expr {$h_l / 2 + 0.145}] $y_8
    vwire li 0 $pt [bottom ${unit}_M8] 0.17
    set y_hb [expr {[top ${unit}_M8] + 0.32}]
    rect poly -0.165 [expr {$y_hb - 0.165}] [expr {[gate ${unit}_M8 0] + $h_l / 2}] [expr {$y_hb + 0.165}]
    vwire poly [gate ${unit}_M8 0] [top ${unit}_M8] $y_hb $h_l
    pcon 0 $y_hb h
    up 0 $y_hb h
    set y_v [expr {$y_hb + 0.165 + 0.3 + 0.205}]
    foreach x [list [expr {-2 * $pp}] [expr {2 * $pp}]] { vwire li $x $pt $y_v 0.17 }
    vwire li [sd ${unit}_M8 1] $y_8 $y_v 0.17

    set sa(y_well) [expr {$pb - 0.3}]
    foreach name {y_eh y_bs y_h1 x_a y_h2 y_n x_oi x_xo y_rh y_hb y_v x_m y_sh} {
        set sa($name) [set $name]
    }
}

# SWAP SWITCH
# Four transmission gates in columns, NMOS below PMOS, the straight pair and the
# crossed pair side by side in the order given. a and b run over the NMOS row and
# ya and yb over the PMOS row, each on its own full-width second-metal track
# (t_a and t_y above or below the row centre), so the straight and crossed
# paths see the same wire and the same neighbours.
proc swap_switch {unit x0 sign y_n t_a t_y order} {
    global swap_switch sw
    frame $x0 $sign
    set gates {straight {M1 M2 ya a  M3 M4 b yb} cross {M5 M6 a yb  M7 M8 ya b}}
    set columns [concat [dict get $gates [lindex $order 0]] [dict get $gates [lindex $order 1]]]
    set n_w [lindex $swap_switch(M1) 0]
    set p_w [lindex $swap_switch(M2) 0]
    set y_p [snapped [expr {$y_n + $n_w / 2 + 0.66 + $p_w / 2}]]
    set k 0
    foreach {n p left right} $columns {
        set x [expr {$k - 1.5}]
        fet ${unit}_$n nfet $swap_switch($n) $x $y_n
        fet ${unit}_$p pfet $swap_switch($p) $x $y_p
        set y_nh [head ${unit}_$n 0 -1]
        set y_ph [head ${unit}_$p 0 1]
        foreach net [list $left $right] j {0 1} {
            set xs [sd ${unit}_$n $j]
            mcon $xs $y_n v
            mcon $xs $y_p v
            dict lappend strips $net $xs
        }
        incr k
    }

    # TRACKS, from the bottom
    set reach [tcl::mathfunc::max {*}[concat {*}[dict values $strips]]]
    foreach {net y_t x1 x2} [list a [expr {$y_n + $t_a}] -2.2 $reach b [expr {$y_n - $t_a}] -2.2 $reach \
            ya [expr {$y_p + $t_y}] -$reach 2.2 yb [expr {$y_p - $t_y}] -$reach 2.2] {
        hwire m2 $y_t [expr {$x1 - 0.07}] [expr {$x2 + 0.07}] 0.14
        foreach xs [dict get $strips $net] {
            via1 $xs $y_t h
            vwire m1 $xs [expr {min($y_n, $y_t) - 0.16}] [expr {max($y_p, $y_t) + 0.16}] 0.14
        }
        set sw($unit,$net) $y_t
    }

    # GATES: each pair of heads on one li bar
    foreach {y a b} [list $y_nh M1 M3 $y_ph M2 M4 $y_nh M5 M7 $y_ph M6 M8] {
        hwire li $y [gate ${unit}_$a 0] [gate ${unit}_$b 0] 0.17
    }
    rect nwell -2.05 [expr {$y_p - $p_w / 2 - 0.31}] 2.05 [expr {$y_p + $p_w / 2 + 0.31}]
    set sw($unit,nh) $y_nh
    set sw($unit,ph) $y_ph
    set sw($unit,y_p) $y_p
    frame 0 1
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
# them, the enable and reset row under them and the decode row above.
set x_half 5.55
set x_edge 10.2

cellname rename (UNNAMED) sense_amp
load sense_amp
drc off
snap internal

# SENSE AMPLIFIER
sa_half sa1 [expr {-$x_half}] 1 0
sa_half sa2 $x_half -1 0
frame 0 1
tap p [expr {-$x_edge}] $x_edge 0
tap n [expr {-$x_edge}] $x_edge $sa(y_v)
rect nwell [expr {-$x_edge - 0.3}] $sa(y_well) [expr {$x_edge + 0.3}] [expr {$sa(y_v) + 0.5}]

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

# SWAP SWITCHES
# a and b over the NMOS rows, level with the lines they meet, and ya and yb
# over the PMOS rows with the same jog for both of a pair
set y_inp $sa(y_h1)
set y_inn $sa(y_bs)
set y_outp $sa(y_h2)
set y_outn $sa(y_n)
set y_in [expr {($y_inp + $y_inn) / 2}]
swap_switch swin 0 1 $y_in 0.2 0.2 {cross straight}
swap_switch swout 0 -1 6.055 -0.2 -0.2 {straight cross}

# a sub-unit line out to a switch track, jogging at x_jog
proc exit_to {x_from y_from x_jog y_track x_end} {
    set s [expr {$y_track > $y_from ? 1 : -1}]
    hwire m1 $y_from $x_from $x_jog 0.14
    vwire m1 $x_jog [expr {$y_from - $s * 0.07}] [expr {$y_track + $s * 0.07}] 0.14
    hwire m1 $y_track $x_jog $x_end 0.14
    via1 $x_end $y_track h
}
set x_in [expr {$x_half - $sa(x_a)}]
set x_out [expr {$x_half - $sa(x_oi)}]
set x_n 3.0
foreach s {-1 1} {
    foreach {x_from y_from} [list [expr {$s * $x_half}] $y_inn [expr {$s * $x_in}] $y_inp] \
            net [expr {$s < 0 ? {b a} : {yb ya}}] jog {2.6 2.9} {
        exit_to $x_from $y_from [expr {$s * $jog}] $sw(swin,$net) [expr {$s * 2.2}]
    }
    hwire li $y_outn [expr {$s * ($x_half - $sa(x_xo))}] [expr {$s * $x_n}] 0.17
    mcon [expr {$s * $x_n}] $y_outn h
    foreach {x_from y_from} [list [expr {$s * $x_out}] $y_outp [expr {$s * $x_n}] $y_outn] \
            net [expr {$s < 0 ? {ya yb} : {a b}}] jog [expr {$s < 0 ? {2.6 3.0} : {2.6 2.6}}] {
        exit_to $x_from $y_from [expr {$s * $jog}] $sw(swout,$net) [expr {$s * 2.2}]
    }
}

# RESET
# up from its inverter beside SA2, and over the output switch's gate contacts
set x_rst [lindex [lindex [dict get $gr(links) rst] 0] 0]
foreach end [dict get $gr(links) rst] {
    vwire m2 $x_rst [lindex $end 1] $sa(y_rh) 0.26
}
set y_over [expr {$sw(swout,ph) + 0.5}]
hwire m2 $sa(y_rh) [expr {-$x_half + 1.32}] -2.75 0.26
vwire m2 -2.75 $sa(y_rh) $y_over 0.26
hwire m2 $y_over -2.75 $x_rst 0.26
vwire m2 $x_rst $sa(y_rh) $y_over 0.26
hwire m2 $sa(y_rh) $x_rst [expr {$x_half - 1.32}] 0.26

# SWITCH CONTROLS
# on third metal over the switches: the NMOS gates from below, the PMOS gates from above
proc up3 {x y} {
    up $x $y v
    via2 $x $y
}
foreach {net x side} {cross -0.7 nh straight 0.7 nh cross_b -1.4 ph straight_b 1.4 ph} {
    foreach unit {swin swout} { up3 $x $sw($unit,$side) }
    set control($net) $x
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
proc via3 {x y} {
    pad via3 $x $y 0.32 0.32
    pad m3 $x $y 0.38 0.38
    pad m4 $x $y 0.38 0.38
}
foreach net {cross_b cross straight straight_b} k {0 1 0 1} {
    set y_j [expr {$y_dec - 0.5 - 0.7 * $k}]
    jog $lrow(l1,$net) $lrow(l1,y_n) $y_j $control($net) $sw(swin,[expr {$net in {straight cross} ? "nh" : "ph"}])
}
foreach s {-1 1} hdr {hdr1_b hdr2_b} sel {sel1 sel2} {
    set x_m8 [expr {$s * $x_half}]
    via2 $x_m8 $sa(y_hb)
    jog $lrow(l1,$hdr) $lrow(l1,y_n) [expr {$y_dec - 0.5}] $x_m8 $sa(y_hb)
    set x_m13 [expr {$s * ($x_half - $sa(x_m))}]
    up3 $x_m13 $sa(y_sh)
    jog $lrow(l1,$sel) $lrow(l1,y_n) [expr {$y_dec - 1.2}] $x_m13 $sa(y_sh)
}

# SUPPLIES
# vdd on third metal down the axis side of SA1, which also ties the input
# switch's well; vss beside it
set x_vdd -2.345
set x_vss -4.0
set y_wt [expr {$sw(swin,y_p) - 0.425}]
rect nwell -2.73 [expr {$sw(swin,y_p) - 0.81}] -2.0 [expr {$sw(swin,y_p) + 0.81}]
pad nsd $x_vdd $y_wt 0.41 0.41
pad nsc $x_vdd $y_wt 0.17 0.17
pad li $x_vdd $y_wt 0.17 0.41
foreach y [list $gr(y_vdd) $y_wt $sa(y_v) $lrow(l1,y_vdd)] { up3 $x_vdd $y }
vwire m3 $x_vdd $gr(y_vdd) $lrow(l1,y_vdd) 0.3
foreach y [list 0 $y_dec] { up3 $x_vss $y }
vwire m3 $x_vss 0 $y_dec 0.3

# PORTS
label_at vss m1 [expr {-$x_edge + 0.3}] 0
label_at vdd m1 [expr {-$x_edge + 0.3}] $sa(y_v)
label_at sbl m2 -1.0 $sw(swin,a)
label_at sblb m2 -1.0 $sw(swin,b)
label_at outp m2 -1.0 $sw(swout,ya)
label_at outn m2 -1.0 $sw(swout,yb)
label_at se m1 [lindex [dict get $gr(heads) se] 0] $track(se)
label_at cfg_wl m2 [lindex [dict get $lrow(l1,pins) cfg_wl] 0] $lrow(l1,track,cfg_wl)
foreach net {cfg_bl0 cfg_blb0 cfg_bl1 cfg_blb1} { label_at $net m1 $lrow(l1,$net) $lrow(l1,y_n) }

# OUTPUT
file mkdir build/layout
gds write build/layout/sense_amp.gds
quit -noprompt
