# Interdigitated resistor array

namespace eval bamres::res_array {
    variable keys {primitive type width resistors value pattern dummies tolerance}
    variable halo 670

    # Deep n-well keeps 3.15 um from the outline for its own spacing, and
    # 3.83 um so that an n-well 0.67 um inside an abutted cell keeps 4.5 um
    variable dnw_keepout 3830
    variable tolerance 0.01
    variable dummies_max 4

    # Poly resistor to tap diffusion (poly.9), and the gap between a channel
    # and the tap or ring beyond it
    variable tap_gap 480
    variable ring_gap 300
}

proc bamres::res_array::plan {cell params} {
    variable keys
    variable halo
    variable dnw_keepout
    variable tolerance
    variable dummies_max

    # Read parameters
    bamres::check_keys $cell $params $keys
    set type res_xhigh_po
    if {[dict exists $params type]} {set type [dict get $params type]}
    bamres::resistor::check_type $cell $type
    set w [bamres::length $cell width [bamres::require $cell $params width]]
    bamres::resistor::check_width $cell $type $w
    set names [bamres::require $cell $params resistors]
    if {[llength $names] < 2 || [llength $names] > 4} {
        bamres::fail "$cell: a resistor array holds two to four resistors, not [llength $names]"
    }
    foreach name $names {
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || $name in {vss dnw}} {
            bamres::fail "$cell: resistor name '$name' must be lower case letters, digits and '_', and not 'vss' or 'dnw'"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        bamres::fail "$cell: resistor names repeat"
    }
    set pattern [bamres::require $cell $params pattern]
    set order [lindex [bamres::centroid::parse $cell [list $pattern] [llength $names]] 0]
    set dummies 1
    if {[dict exists $params dummies]} {
        set dummies [dict get $params dummies]
        if {![string is integer -strict $dummies] || $dummies < 1 || $dummies > $dummies_max} {
            bamres::fail "$cell: dummies = '$dummies' must be a whole number of strips from 1 to $dummies_max"
        }
    }
    set limit $tolerance
    if {[dict exists $params tolerance]} {
        set limit [dict get $params tolerance]
        if {![string is double -strict $limit] || $limit < 0 || $limit > 1} {
            bamres::fail "$cell: tolerance = '$limit' must be a number of strip pitches from 0 to 1"
        }
    }

    # One strip length for every resistor, from the value of each
    set values [bamres::require $cell $params value]
    if {[llength $values] == 1} {
        set values [lrepeat [llength $names] $values]
    } elseif {[llength $values] != [llength $names]} {
        bamres::fail "$cell: value holds [llength $values] resistances for [llength $names] resistors"
    }
    set counts [bamres::centroid::counts [list $order] [llength $names]]
    set strip {}
    foreach name $names value $values count $counts {
        set ohms [expr {[bamres::resistor::ohms $cell value $value] / $count}]
        if {$strip eq ""} {
            set strip $ohms
        } elseif {abs($ohms - $strip) > 1e-3 * $strip} {
            bamres::fail "$cell: the strips of a resistor array share one length, so each value must be its strip count times one strip value"
        }
    }
    set length [bamres::resistor::length $type $w $strip]
    set minimum [bamres::resistor::minimum $type]
    if {$length < $minimum} {
        bamres::fail "$cell: a strip of [format %.6g $strip] ohm is [bamres::um $length] um long, below the kit's minimum of [bamres::um $minimum] um"
    }

    # Strips left to right, dummies at both ends
    set kinds [concat [lrepeat $dummies -1] $order [lrepeat $dummies -1]]
    if {$type ne "res_iso_pw"} {
        set plan [xhigh $cell $names $kinds $type $w $length]
        set keepouts {}
    } else {
        set plan [iso $cell $names $kinds $w $length]
        set keepouts [dict create dnwell $dnw_keepout]
    }

    # Check the centroids before the cell is placed
    set units {}
    foreach kind $kinds x [dict get $plan xs] {
        if {$kind >= 0} {lappend units [list $kind [expr {$x + $w / 2.0}] 0.0]}
    }
    set xs [dict get $plan xs]
    set first [lindex $xs $dummies]
    set last [lindex $xs end-$dummies]
    set centre [list [expr {($first + $last + $w) / 2.0}] 0.0]
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    set offsets [bamres::centroid::check $cell $names $units $centre $pitch 1.0 $limit]

    dict set plan cell $cell
    dict set plan primitive res_array
    dict set plan units $units
    dict set plan offsets $offsets
    dict set plan counts $counts
    dict set plan length_nm $length
    dict set plan strip_ohm [bamres::resistor::value $type $w $length]
    dict set plan extent [bamres::extent [dict get $plan shapes]]
    return [bamres::place $plan $halo $keepouts]
}

# Series connections of each resistor: its strips left to right, joined at
# the top and bottom in turn. Returns, for each strip, the nets of its bottom
# and top ends, and the ports.
proc bamres::res_array::nets {names kinds tie} {
    set seen [dict create]
    set totals [dict create]
    foreach kind $kinds {
        if {$kind >= 0} {dict incr totals $kind}
    }
    set ends {}
    foreach kind $kinds {
        if {$kind < 0} {
            lappend ends [list $tie $tie]
            continue
        }
        set name [lindex $names $kind]
        dict incr seen $kind
        set k [dict get $seen $kind]
        set n [dict get $totals $kind]
        set before [expr {$k == 1 ? "${name}_a" : "${name}_[expr {$k - 1}]"}]
        set after [expr {$k == $n ? "${name}_b" : "${name}_$k"}]
        # Odd strips enter at the bottom, even ones at the top
        if {$k % 2 == 1} {
            lappend ends [list $before $after]
        } else {
            lappend ends [list $after $before]
        }
    }
    set ports {}
    foreach name $names {
        lappend ports ${name}_a ${name}_b
    }
    lappend ports $tie
    return [list $ends $ports]
}

# Poly resistor strips between a channel and a p-tap below them and above
proc bamres::res_array::xhigh {cell names kinds type w length} {
    variable tap_gap
    namespace upvar ::bamres::device xres_space space xpc_length xpc body_offset offset \
            tap_height tap_height
    set model [bamres::resistor::model $type $w]
    set layer [bamres::resistor::layer $type]
    set pitch [expr {$w + $space}]
    set body [expr {$length - $offset}]
    lassign [nets $names $kinds vss] ends ports

    set shapes {}
    set devices {}
    set xs {}
    set bottom_pins {}
    set top_pins {}
    set dummy_x {}
    set i 0
    set d 0
    foreach kind $kinds end $ends {
        set x [expr {$i * $pitch}]
        lappend xs $x
        set strip [bamres::device::xres_strip $x 0 $w $length $layer]
        lappend shapes {*}[dict get $strip shapes]
        set xc [bamres::device::mid $x [expr {$x + $w}]]
        lassign $end net_bottom net_top
        if {$kind < 0} {
            lappend dummy_x $xc
            lappend devices [list XD$d {vss vss vss} $model [list l [bamres::um $length]]]
            incr d
        } else {
            lappend bottom_pins [list $net_bottom $xc up m1 [lindex [dict get $strip bottom] 1]]
            lappend top_pins [list $net_top $xc down m1 [lindex [dict get $strip top] 3]]
            lappend devices [list XR$i [list $net_bottom $net_top vss] $model [list l [bamres::um $length]]]
        }
        incr i
    }
    set x_end [expr {$i * $pitch - $space}]

    # Channels below and above the strips; tracks of a resistor's inner
    # joints are not ports
    set low [bamres::device::channel_below $cell $bottom_pins -$xpc]
    set low_h [dict get $low height]
    lappend shapes {*}[dict get $low shapes]
    set high [bamres::device::channel $cell $top_pins [expr {$body + $xpc}]]
    lappend shapes {*}[dict get $high shapes]
    set high_top [expr {$body + $xpc + [dict get $high height]}]

    # Taps below and above, with every dummy shorted on metal1 from tap to tap
    set low_tap [expr {min(-$xpc - $low_h, -$xpc - $tap_gap) - $tap_height - 140}]
    set high_tap [expr {max($high_top, $body + $xpc + $tap_gap) + 140}]
    set tx0 [expr {-$tap_height}]
    set tx1 [expr {$x_end + $tap_height}]
    lappend shapes {*}[bamres::device::tap ptap $tx0 $low_tap $tx1]
    lappend shapes {*}[bamres::device::tap ptap $tx0 $high_tap $tx1]
    foreach xc $dummy_x {
        lappend shapes {*}[bamres::device::li_m1 $xc [expr {$low_tap + 120}] [expr {$low_tap + 290}]]
        lappend shapes {*}[bamres::device::li_m1 $xc [expr {$high_tap + 120}] [expr {$high_tap + 290}]]
        lappend shapes [bamres::device::box metal1 [expr {$xc - 130}] [expr {$low_tap + 175}] \
                [expr {$xc + 130}] [expr {$high_tap + 235}]]
    }

    set labels [labels $ports [list $low $high] vss [lindex $dummy_x 0] [expr {$low_tap + 175}]]
    return [dict create shapes $shapes labels $labels ports $ports devices $devices xs $xs]
}

# res_iso_pw strips in one deep n-well inside an n-well ring with its n-tap,
# the channels outside the ring
proc bamres::res_array::iso {cell names kinds w length} {
    variable ring_gap
    namespace upvar ::bamres::device pw_space space pw_cap cap dnw_side dnw_side dnw_end dnw_end \
            nw_outside nw_outside tap_height tap_height
    set model [bamres::resistor::model res_iso_pw $w]
    set pitch [expr {$w + $space}]
    lassign [nets $names $kinds dnw] ends ports

    set shapes {}
    set devices {}
    set xs {}
    set bottom_pins {}
    set top_pins {}
    set dummy_x {}
    set dummy_pads {}
    set i 0
    set d 0

    # Deep n-well and its n-well ring
    set n [llength $kinds]
    set x_end [expr {$n * $pitch - $space}]
    set dnw [list [expr {-$dnw_side}] [expr {-$dnw_end}] [expr {$x_end + $dnw_side}] [expr {$length + $dnw_end}]]
    lassign $dnw dx0 dy0 dx1 dy1
    set outer [list [expr {$dx0 - $nw_outside}] [expr {$dy0 - $nw_outside}] \
            [expr {$dx1 + $nw_outside}] [expr {$dy1 + $nw_outside}]]
    set inner [list 0 [expr {-$cap}] $x_end [expr {$length + $cap}]]
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    lappend shapes [bamres::device::box dnwell {*}$dnw]
    lappend shapes [bamres::device::box nwell $ox0 $oy0 $ox1 $iy0]
    lappend shapes [bamres::device::box nwell $ox0 $iy1 $ox1 $oy1]
    lappend shapes [bamres::device::box nwell $ox0 $iy0 $ix0 $iy1]
    lappend shapes [bamres::device::box nwell $ix1 $iy0 $ox1 $iy1]
    set inset [expr {(($ix0 - $ox0 - $tap_height) / 10) * 5}]
    set bx0 [expr {$ox0 + $inset}]
    set by0 [expr {$oy0 + $inset}]
    lappend shapes {*}[bamres::ring::tap ntap $bx0 $by0 [expr {$ox1 - $inset}] [expr {$oy1 - $inset}]]

    foreach kind $kinds end $ends {
        set x [expr {$i * $pitch}]
        lappend xs $x
        lappend shapes [bamres::device::box rpw $x 0 [expr {$x + $w}] $length]
        set bottom [bamres::device::iso_end $x 0 $w down shapes]
        set top [bamres::device::iso_end $x $length $w up shapes]
        set xc [bamres::device::mid $x [expr {$x + $w}]]
        lassign $end net_bottom net_top
        if {$kind < 0} {
            lappend dummy_x $xc
            lappend devices [list XD$d {dnw dnw dnw} $model [list w [bamres::um $w] l [bamres::um $length]]]
            lappend shapes [bamres::device::box metal1 [expr {$xc - 130}] [expr {$by0 + 175}] \
                    [expr {$xc + 130}] [lindex $top 3]]
            lappend shapes {*}[bamres::device::li_m1 $xc [expr {$by0 + 120}] [expr {$by0 + 290}]]
            incr d
        } else {
            lappend bottom_pins [list $net_bottom $xc up m1 [lindex $bottom 1]]
            lappend top_pins [list $net_top $xc down m1 [lindex $top 3]]
            lappend devices [list XR$i [list $net_bottom $net_top dnw] $model \
                    [list w [bamres::um $w] l [bamres::um $length]]]
        }
        incr i
    }

    # Channels below and above the ring, their stubs crossing the ring on metal1
    set low [bamres::device::channel_below $cell $bottom_pins [expr {$oy0 - $ring_gap}]]
    lappend shapes {*}[dict get $low shapes]
    set high [bamres::device::channel $cell $top_pins [expr {$oy1 + $ring_gap}]]
    lappend shapes {*}[dict get $high shapes]

    set labels [labels $ports [list $low $high] dnw [lindex $dummy_x 0] [expr {$by0 + 175}]]

    # The n-well that the kit puts between the strips closes a ring around
    # each strip, and the n-tap ring goes around them all
    set rings {}
    foreach x $xs {
        lappend rings [list dnw [list $x 0 [expr {$x + $w}] $length]]
    }
    lappend rings [list ntap [list 0 0 $x_end $length]]
    return [dict create shapes $shapes labels $labels ports $ports devices $devices xs $xs rings $rings]
}

# Labels of the resistor ends on their tracks, and of the tie net on the
# metal1 of the first dummy at y
proc bamres::res_array::labels {ports channels tie x y} {
    set labels {}
    foreach channel $channels {
        dict for {net track} [dict get $channel tracks] {
            if {$net in $ports} {lappend labels [bamres::device::track_label $net $track]}
        }
    }
    lappend labels [list $tie metal1 [expr {$x - 130}] $y [expr {$x + 130}] [expr {$y + 60}]]
    return $labels
}
