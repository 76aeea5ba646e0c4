# Kit devices and wiring

namespace eval bamres::device {
    # Lengths are in nm, every coordinate a multiple of 5. The transistor and
    # resistor geometry follows the kit's Magic generators, so that a device
    # drawn here extracts as the same device.

    # MOS, one finger
    variable sd_reach 290
    variable contact_gap 60
    variable contact 170
    variable diff_inset 60
    variable li_reach 80
    variable m1_side 30
    variable m1_end 60
    variable endcap 130
    variable pad 330
    variable pad_gap [dict create nfet 110 pfet 155]
    variable nwell_surround 180
    variable diff_space 270

    # Taps: a contact strip 170 tall in a tap 410 tall
    variable tap_height 410
    variable tap_inset 120

    # Channel tracks on metal2
    variable track_width 280
    variable track_pitch 420
    variable m1_stub 260
    variable m3_stub 340

    # res_xhigh_po: each end is a 2.16 um poly contact, and the model's l is
    # the drawn body plus 0.16 um
    variable xpc_length 2160
    variable body_offset 160
    variable xres_space 210

    # res_iso_pw, after the kit's generator with its n-well ring
    variable pw_cap 790
    variable pw_contact 530
    variable pw_contact_inset 320
    variable pw_space 1400
    variable dnw_side 1030
    variable dnw_end 1820
    variable nw_outside 400
}

proc bamres::device::box {layer x0 y0 x1 y1} {
    return [list $layer $x0 $y0 $x1 $y1]
}

# Centre of a span, on the 5 nm grid
proc bamres::device::mid {a b} {
    return [expr {(($a + $b) / 10) * 5}]
}

# One-finger MOS. xg is the left edge of the gate, yd the bottom edge of the
# diffusion. The gate pad sits on the side given (up or down) at the height
# reach from the diffusion edge, which may be more than the kit's minimum.
# Returns shapes and the contact and pad boxes.
proc bamres::device::mos {kind xg yd w l side {reach {}} {metal {left right}}} {
    variable sd_reach
    variable contact_gap
    variable contact
    variable diff_inset
    variable li_reach
    variable m1_side
    variable m1_end
    variable endcap
    variable pad
    variable pad_gap

    set diff [dict get {nfet ndiff pfet pdiff} $kind]
    set cut [dict get {nfet ndc pfet pdc} $kind]
    if {$reach eq ""} {set reach [dict get $pad_gap $kind]}
    set shapes {}
    set xd0 [expr {$xg - $sd_reach}]
    set xd1 [expr {$xg + $l + $sd_reach}]
    set yd1 [expr {$yd + $w}]
    lappend shapes [box $diff $xd0 $yd $xd1 $yd1]

    # Diffusion contacts
    set contacts [dict create]
    set cy0 [expr {$yd + $diff_inset}]
    set cy1 [expr {$yd1 - $diff_inset}]
    foreach name {left right} cx0 [list [expr {$xg - $contact_gap - $contact}] [expr {$xg + $l + $contact_gap}]] {
        set cx1 [expr {$cx0 + $contact}]
        lappend shapes [box locali $cx0 [expr {$cy0 - $li_reach}] $cx1 [expr {$cy1 + $li_reach}]]
        lappend shapes [box $cut $cx0 $cy0 $cx1 $cy1]
        if {$name in $metal} {
            lappend shapes [box mcon $cx0 $cy0 $cx1 $cy1]
            lappend shapes [box metal1 [expr {$cx0 - $m1_side}] [expr {$cy0 - $m1_end}] \
                    [expr {$cx1 + $m1_side}] [expr {$cy1 + $m1_end}]]
        }
        dict set contacts $name [list $cx0 $cy0 $cx1 $cy1]
    }

    # Gate with its pad and poly contact
    set xm [mid $xg [expr {$xg + $l}]]
    set half [expr {$pad / 2}]
    set px0 [expr {min($xg, $xm - $half)}]
    set px1 [expr {max($xg + $l, $xm + $half)}]
    if {$side eq "up"} {
        set py0 [expr {$yd1 + $reach}]
        set py1 [expr {$py0 + $pad}]
        lappend shapes [box poly $xg [expr {$yd - $endcap}] [expr {$xg + $l}] $py0]
    } else {
        set py1 [expr {$yd - $reach}]
        set py0 [expr {$py1 - $pad}]
        lappend shapes [box poly $xg $py1 [expr {$xg + $l}] [expr {$yd1 + $endcap}]]
    }
    lappend shapes [box poly $px0 $py0 $px1 $py1]
    set pc [list [expr {$xm - $contact / 2}] [expr {$py0 + $li_reach}] \
            [expr {$xm + $contact / 2}] [expr {$py1 - $li_reach}]]
    lassign $pc qx0 qy0 qx1 qy1
    lappend shapes [box locali $px0 $qy0 $px1 $qy1]
    lappend shapes [box pc {*}$pc]

    return [dict create shapes $shapes left [dict get $contacts left] right [dict get $contacts right] \
            pad [list $px0 $qy0 $px1 $qy1] gate [list $xg $yd [expr {$xg + $l}] $yd1] \
            diff [list $xd0 $yd $xd1 $yd1]]
}

# Tap strip from x0 to x1 with its bottom at y0: kind ptap or ntap. The
# contact carries li along its length, and mcon with metal1 where asked.
proc bamres::device::tap {kind x0 y0 x1} {
    variable tap_height
    variable tap_inset
    variable contact
    set diff [dict get {ptap psd ntap nsd} $kind]
    set cut [dict get {ptap psc ntap nsc} $kind]
    set shapes {}
    lappend shapes [box $diff $x0 $y0 $x1 [expr {$y0 + $tap_height}]]
    set cy0 [expr {$y0 + $tap_inset}]
    set cy1 [expr {$cy0 + $contact}]
    lappend shapes [box locali [expr {$x0 + $tap_inset - 80}] $cy0 [expr {$x1 - $tap_inset + 80}] $cy1]
    lappend shapes [box $cut [expr {$x0 + $tap_inset}] $cy0 [expr {$x1 - $tap_inset}] $cy1]
    return $shapes
}

# li to metal1 at a point on a tap or li strip: mcon 170 square centred
# on x, within the li band y0..y1
proc bamres::device::li_m1 {x y0 y1} {
    set shapes {}
    set cy0 [mid $y0 $y1]
    set cy0 [expr {$cy0 - 85}]
    set cy1 [expr {$cy0 + 170}]
    lappend shapes [box mcon [expr {$x - 85}] $cy0 [expr {$x + 85}] $cy1]
    lappend shapes [box metal1 [expr {$x - 145}] [expr {$cy0 - 60}] [expr {$x + 145}] [expr {$cy1 + 60}]]
    return $shapes
}

# via1 centred at x, y with metal1 and metal2 pads
proc bamres::device::via1 {x y} {
    set shapes {}
    lappend shapes [box metal1 [expr {$x - 130}] [expr {$y - 160}] [expr {$x + 130}] [expr {$y + 160}]]
    lappend shapes [box metal2 [expr {$x - 160}] [expr {$y - 130}] [expr {$x + 160}] [expr {$y + 130}]]
    lappend shapes [box via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]]
    return $shapes
}

# via2 centred at x, y with metal2 and metal3 pads
proc bamres::device::via2 {x y} {
    set shapes {}
    lappend shapes [box metal2 [expr {$x - 185}] [expr {$y - 140}] [expr {$x + 185}] [expr {$y + 140}]]
    lappend shapes [box metal3 [expr {$x - 170}] [expr {$y - 230}] [expr {$x + 170}] [expr {$y + 230}]]
    lappend shapes [box via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]]
    return $shapes
}

# Poly resistor strip, res_xhigh_po on layer xres or res_high_po on ppres:
# x0 is the left edge, y0 the bottom of the body and length the model's l.
# Returns shapes and the metal1 pad of each end.
proc bamres::device::xres_strip {x0 y0 w length {layer xres}} {
    variable xpc_length
    variable body_offset
    set y1 [expr {$y0 + $length - $body_offset}]
    set shapes [list [box $layer $x0 $y0 [expr {$x0 + $w}] $y1]]
    set bottom [xres_end $x0 [expr {$y0 - $xpc_length}] $w shapes]
    set top [xres_end $x0 $y1 $w shapes]
    return [dict create shapes $shapes bottom $bottom top $top]
}

# One end contact of res_xhigh_po from y0 upward, with mcon and metal1.
# Appends to the caller's shapes and returns the metal1 pad.
proc bamres::device::xres_end {x0 y0 w shapes_name} {
    variable xpc_length
    upvar 1 $shapes_name shapes
    set x1 [expr {$x0 + $w}]
    set y1 [expr {$y0 + $xpc_length}]
    lappend shapes [box xpc $x0 $y0 $x1 $y1]
    set vx0 [expr {$x0 + 80}]
    set vx1 [expr {$x1 - 80}]
    set vy0 [expr {$y0 + 90}]
    set vy1 [expr {$y1 - 90}]
    lappend shapes [box mcon $vx0 $vy0 $vx1 $vy1]
    set pad [list [expr {$vx0 - 30}] [expr {$vy0 - 60}] [expr {$vx1 + 30}] [expr {$vy1 + 60}]]
    lappend shapes [box metal1 {*}$pad]
    return $pad
}

# Serpentine of a poly resistor on layer: legs of body height h from x0, y0,
# turning alternately at the top and the bottom. Magic counts each turn as
# the strip width plus the gap, so the model's l is the legs, the turns and
# 0.16 um. Returns shapes, the model's l, and the metal1 pads of the ends.
proc bamres::device::serpentine {x0 y0 w h legs {layer xres}} {
    variable xres_space
    variable body_offset
    variable xpc_length
    set pitch [expr {$w + $xres_space}]
    set shapes {}
    set y1 [expr {$y0 + $h}]
    for {set i 0} {$i < $legs} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        lappend shapes [box $layer $x $y0 [expr {$x + $w}] $y1]
        if {$i < $legs - 1} {
            if {$i % 2 == 0} {
                lappend shapes [box $layer $x $y1 [expr {$x + $pitch + $w}] [expr {$y1 + $w}]]
            } else {
                lappend shapes [box $layer $x [expr {$y0 - $w}] [expr {$x + $pitch + $w}] $y0]
            }
        }
    }

    # Ends: the first leg at the bottom, the last at the bottom after an
    # even number of legs and at the top after an odd one
    set first [xres_end $x0 [expr {$y0 - $xpc_length}] $w shapes]
    set xl [expr {$x0 + ($legs - 1) * $pitch}]
    if {$legs % 2 == 0} {
        set last [xres_end $xl [expr {$y0 - $xpc_length}] $w shapes]
    } else {
        set last [xres_end $xl $y1 $w shapes]
    }
    set length [expr {$legs * $h + ($legs - 1) * $pitch + $body_offset}]
    return [dict create shapes $shapes length $length first $first last $last]
}

# Channel router on metal2. Each pin is {net x side layer ?reach?}: a stub
# that enters from above (side up) or below (down) at x, on metal1 (m1) or
# metal3 (m3), and runs to the channel edge or on to y = reach. Nets share a
# track where their spans do not overlap, by the left-edge rule. Stubs from
# opposite sides on one layer must not overlap in x, because their order
# would then constrain the tracks. y0 is the bottom of the channel. Returns
# shapes, the channel height, and each net's track as {y x0 x1}.
proc bamres::device::channel {cell pins y0 {extend {}}} {
    variable track_width
    variable track_pitch
    variable m1_stub
    variable m3_stub

    # Spans of every net, widened to the via pads and by any extension asked
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x side layer
        set half [expr {$layer eq "m3" ? 185 : 160}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x - $half)}] [expr {max($b, $x + $half)}]]
        } else {
            dict set spans $net [list [expr {$x - $half}] [expr {$x + $half}]]
        }
    }
    dict for {net range} $extend {
        lassign [dict get $spans $net] a b
        lassign $range c d
        dict set spans $net [list [expr {min($a, $c)}] [expr {max($b, $d)}]]
    }

    # Stubs of one layer from both sides must be apart
    foreach p $pins {
        foreach q $pins {
            lassign $p net_p xp side_p layer_p
            lassign $q net_q xq side_q layer_q
            if {$side_p eq "up" && $side_q eq "down" && $layer_p eq $layer_q && $net_p ne $net_q} {
                set width [expr {$layer_p eq "m3" ? $m3_stub : $m1_stub}]
                set space [expr {$layer_p eq "m3" ? 300 : 140}]
                if {abs($xp - $xq) < $width + $space} {
                    bamres::fail "$cell: channel stubs of $net_p and $net_q cross at x = [bamres::um $xp] um"
                }
            }
        }
    }

    # Left-edge track assignment
    set order [lsort -integer -index 1 [lmap {net range} $spans {list $net [lindex $range 0]}]]
    set track_ends {}
    set tracks [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] a b
        set chosen -1
        for {set t 0} {$t < [llength $track_ends]} {incr t} {
            if {[lindex $track_ends $t] + 140 <= $a} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $track_ends]
            lappend track_ends $b
        } else {
            lset track_ends $chosen $b
        }
        dict set tracks $net [list $chosen $a $b]
    }
    set count [llength $track_ends]
    set height [expr {$count * $track_pitch + 140}]

    # Tracks, stubs and vias
    set shapes {}
    set result [dict create]
    dict for {net track} $tracks {
        lassign $track t a b
        set yc [expr {$y0 + 70 + $t * $track_pitch + $track_width / 2}]
        lappend shapes [box metal2 $a [expr {$yc - $track_width / 2}] $b [expr {$yc + $track_width / 2}]]
        dict set result $net [list $yc $a $b]
    }
    set y1 [expr {$y0 + $height}]
    foreach pin $pins {
        lassign $pin net x side layer reach
        set yc [lindex [dict get $result $net] 0]
        if {$reach eq ""} {
            set reach [expr {$side eq "up" ? $y1 : $y0}]
        }
        if {$layer eq "m1"} {
            set half [expr {$m1_stub / 2}]
            if {$side eq "up"} {
                lappend shapes [box metal1 [expr {$x - $half}] [expr {$yc - 160}] [expr {$x + $half}] $reach]
            } else {
                lappend shapes [box metal1 [expr {$x - $half}] $reach [expr {$x + $half}] [expr {$yc + 160}]]
            }
            lappend shapes {*}[via1 $x $yc]
        } else {
            set half [expr {$m3_stub / 2}]
            if {$side eq "up"} {
                lappend shapes [box metal3 [expr {$x - $half}] [expr {$yc - 230}] [expr {$x + $half}] $reach]
            } else {
                lappend shapes [box metal3 [expr {$x - $half}] $reach [expr {$x + $half}] [expr {$yc + 230}]]
            }
            lappend shapes {*}[via2 $x $yc]
        }
    }
    return [dict create shapes $shapes height $height tracks $result]
}

# One end of a res_iso_pw strip at the body end y, with the p-well cap
# beyond it (side up or down). Appends to the caller's shapes and returns
# the metal1 pad.
proc bamres::device::iso_end {x0 y w side shapes_name} {
    variable pw_cap
    variable pw_contact
    variable pw_contact_inset
    upvar 1 $shapes_name shapes
    set x1 [expr {$x0 + $w}]
    if {$side eq "up"} {
        set cap [list $y [expr {$y + $pw_cap}]]
        set cut [list $y [expr {$y + $pw_contact}]]
        set via [list [expr {$y + 85}] [expr {$y + 350}]]
        set pad [list [expr {$y + 55}] [expr {$y + 380}]]
    } else {
        set cap [list [expr {$y - $pw_cap}] $y]
        set cut [list [expr {$y - $pw_contact}] $y]
        set via [list [expr {$y - 350}] [expr {$y - 85}]]
        set pad [list [expr {$y - 380}] [expr {$y - 55}]]
    }
    set inset $pw_contact_inset
    lappend shapes [box pwell $x0 [lindex $cap 0] $x1 [lindex $cap 1]]
    lappend shapes [box psd [expr {$x0 + $inset - 120}] [lindex $cut 0] [expr {$x1 - $inset + 120}] [lindex $cut 1]]
    lappend shapes [box locali [expr {$x0 + $inset - 80}] [lindex $cut 0] [expr {$x1 - $inset + 80}] [lindex $cut 1]]
    lappend shapes [box psc [expr {$x0 + $inset}] [lindex $cut 0] [expr {$x1 - $inset}] [lindex $cut 1]]
    lappend shapes [box mcon [expr {$x0 + $inset - 60}] [lindex $via 0] [expr {$x1 - $inset + 60}] [lindex $via 1]]
    set box [list [expr {$x0 + $inset - 120}] [lindex $pad 0] [expr {$x1 - $inset + 120}] [lindex $pad 1]]
    lappend shapes [box metal1 {*}$box]
    return $box
}

# Channel whose top edge lies at y (below the pins that reach down into it)
proc bamres::device::channel_below {cell pins y} {
    set height [dict get [channel $cell $pins 0] height]
    return [channel $cell $pins [expr {$y - $height}]]
}

# Label of a port at the left end of its track {y x0 x1}
proc bamres::device::track_label {net track} {
    lassign $track y a b
    return [list $net metal2 $a [expr {$y - 140}] [expr {$a + 280}] [expr {$y + 140}]]
}
