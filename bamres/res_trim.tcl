# Binary-weighted resistor trim chain

namespace eval bamres::res_trim {
    variable keys {primitive type width bits unit fixed leg short nmos_w pmos_w switch_l}
    variable types {res_xhigh_po res_high_po}
    variable halo 670
    variable bits_max 6
    variable tap_gap 480
}

proc bamres::res_trim::plan {cell params} {
    variable keys
    variable types
    variable halo
    variable bits_max
    variable tap_gap
    namespace upvar ::bamres::device xres_space space xpc_length xpc body_offset offset \
            tap_height tap_height

    # Read parameters
    bamres::check_keys $cell $params $keys
    set type res_xhigh_po
    if {[dict exists $params type]} {
        set type [dict get $params type]
        bamres::resistor::check_type $cell $type
        if {$type ni $types} {
            bamres::fail "$cell: a trim chain is drawn in [join $types { or }], not $type"
        }
    }
    set layer [bamres::resistor::layer $type]
    set w 350
    if {[dict exists $params width]} {
        set w [bamres::length $cell width [dict get $params width]]
    }
    bamres::resistor::check_width $cell $type $w
    set bits [bamres::require $cell $params bits]
    if {![string is integer -strict $bits] || $bits < 1 || $bits > $bits_max} {
        bamres::fail "$cell: bits = '$bits' must be a whole number from 1 to $bits_max"
    }
    set unit [bamres::resistor::ohms $cell unit [bamres::require $cell $params unit]]
    set fixed 0.0
    if {[dict exists $params fixed]} {
        set fixed [dict get $params fixed]
        if {![string is double -strict $fixed] || $fixed < 0} {
            bamres::fail "$cell: fixed = '$fixed' is not a resistance in ohms"
        }
    }
    lassign [bamres::switch::sizes $cell $params] wn wp l
    set short low
    if {[dict exists $params short]} {
        set short [dict get $params short]
        if {$short ni {low high}} {
            bamres::fail "$cell: short = '$short' must be low or high, the level of the bit that shorts its segment"
        }
    }

    # Segment k is 2^(k+1) legs, so both its ends lie at the bottom. Each
    # segment gets its own leg height so that its value is exactly 2^k units
    # on the grid despite its turns.
    set pitch [expr {$w + $space}]
    set minimum [bamres::resistor::minimum $type]
    set segments {}
    for {set k 0} {$k < $bits} {incr k} {
        set legs [expr {2 << $k}]
        set target [expr {$unit * (1 << $k)}]
        lappend segments [list S$k $legs $target]
    }
    set leg_unit [expr {$unit / 2.0}]
    if {$fixed > 0} {
        set legs [expr {2 * max(1, int(ceil($fixed / (2.0 * $leg_unit))))}]

        # Fold the fixed part into the fewest legs no longer than leg
        if {[dict exists $params leg]} {
            set leg [bamres::length $cell leg [dict get $params leg]]
            set total [bamres::resistor::length $type $w $fixed]
            set tall [expr {2 * max(1, int(ceil(($total - $offset + $pitch) / (2.0 * ($leg + $pitch)))))}]
            set legs [expr {min($legs, $tall)}]
        }
        set segments [linsert $segments 0 [list F $legs $fixed]]
    } elseif {[dict exists $params leg]} {
        bamres::fail "$cell: leg sets the legs of the fixed part, and there is none"
    }
    set heights {}
    foreach segment $segments {
        lassign $segment name legs target
        set total [bamres::resistor::length $type $w $target]
        set h [expr {($total - $offset - ($legs - 1) * $pitch) / $legs}]
        set h [expr {($h / 5) * 5}]
        if {$h < $minimum} {
            bamres::fail "$cell: a unit of [format %.6g $unit] ohm gives legs [bamres::um $h] um long, below the kit's minimum of [bamres::um $minimum] um"
        }
        lappend heights $h
    }
    set h_max [tcl::mathfunc::max {*}$heights]

    # Nodes of the chain, a at the start and b at the end
    set nodes {}
    for {set k 0} {$k <= $bits} {incr k} {lappend nodes n$k}
    if {$fixed > 0} {
        set nodes [linsert $nodes 0 a]
    } else {
        lset nodes 0 a
    }
    lset nodes end b

    # Serpentines left to right between two dummies. A dummy is a pair of
    # legs with both ends at the bottom, because a lone contact standing
    # above the turns would leave its resistor implant too narrow (urpm.1a).
    set shapes {}
    set devices {}
    set pins {}
    set model [bamres::resistor::model $type $w]
    set x 0
    set dummy_x {}
    set dummy_pads {}
    add_dummy $x $w $h_max $model $layer shapes devices dummy_x dummy_pads
    set x [expr {$x + 2 * $pitch}]
    set values {}
    set index 0
    foreach segment $segments h $heights {
        lassign $segment name legs target
        set serpentine [bamres::device::serpentine $x 0 $w $h $legs $layer]
        lappend shapes {*}[dict get $serpentine shapes]
        set length [dict get $serpentine length]
        set from [lindex $nodes $index]
        set to [lindex $nodes [expr {$index + 1}]]
        lappend devices [list XR$name [list $from $to vss] $model [list l [bamres::um $length]]]
        lappend values [bamres::resistor::value $type $w $length]
        foreach end {first last} net [list $from $to] {
            lassign [dict get $serpentine $end] a b c d
            lappend pins [list $net [bamres::device::mid $a $c] up m1 $b]
        }
        set x [expr {$x + $legs * $pitch}]
        incr index
    }
    add_dummy $x $w $h_max $model $layer shapes devices dummy_x dummy_pads
    set x_end [expr {$x + $pitch + $w}]

    # Switch row below the channel, its left rail pad under the first dummy
    set slices {}
    set first [expr {$fixed > 0 ? 1 : 0}]
    for {set k 0} {$k < $bits} {incr k} {
        lappend slices [dict create name $k wn $wn wp $wp l $l on $short \
                x [lindex $nodes [expr {$first + $k}]] y [lindex $nodes [expr {$first + $k + 1}]] bit trim$k]
    }
    set row_x [expr {[lindex $dummy_x 0] - 400}]
    set probe [bamres::switch::row $cell tg $slices $row_x 0]
    foreach stack [dict get $probe nodes] slice $slices {
        foreach sx $stack net [list [dict get $slice x] [dict get $slice y]] {
            lappend pins [list $net $sx down m3]
        }
    }
    set channel [bamres::device::channel_below $cell $pins -$xpc]
    set row_y [expr {-$xpc - [dict get $channel height] - [dict get $probe height]}]
    set row [bamres::switch::row $cell tg $slices $row_x $row_y]
    lappend shapes {*}[dict get $channel shapes] {*}[dict get $row shapes]
    lappend devices {*}[dict get $row devices]

    # Tap above the legs. Each dummy's first leg runs on metal1 from it over
    # the strip, and the first dummy's on down to the vss rail of the switch
    # row; the second leg joins the first at the bottom.
    set tap_y [expr {$h_max + $w + $tap_gap}]
    lappend shapes {*}[bamres::device::tap ptap [expr {-$tap_height}] $tap_y [expr {$x_end + $tap_height}]]
    foreach xc $dummy_x bottom [list [expr {$row_y + 175}] [expr {-$xpc + 30}]] pads $dummy_pads {
        lappend shapes {*}[bamres::device::li_m1 $xc [expr {$tap_y + 120}] [expr {$tap_y + 290}]]
        lappend shapes [bamres::device::box metal1 [expr {$xc - 130}] $bottom [expr {$xc + 130}] [expr {$tap_y + 235}]]
        lassign $pads first second
        lappend shapes [bamres::device::box metal1 [lindex $first 0] [lindex $first 1] [lindex $second 2] [lindex $second 3]]
    }

    # Ports: the chain ends on their tracks, the bits on theirs below the
    # row, and the rails
    set controls [bamres::switch::controls $cell $row $row_y]
    lappend shapes {*}[dict get $controls shapes]
    set labels [concat [dict get $row labels] [dict get $controls labels]]
    set tracks [dict get $channel tracks]
    foreach net {a b} {
        lappend labels [bamres::device::track_label $net [dict get $tracks $net]]
    }
    set ports {a b}
    foreach slice $slices {
        lappend ports [dict get $slice bit]
    }
    lappend ports vdd vss

    set plan [dict create cell $cell primitive res_trim shapes $shapes labels $labels ports $ports \
            devices $devices units {} segments $segments values $values heights $heights]
    dict set plan extent [bamres::extent $shapes]
    return [bamres::place $plan $halo]
}

# Dummy pair of legs with both ends at the bottom, shorted to vss
proc bamres::res_trim::add_dummy {x w h model layer shapes_name devices_name xs_name pads_name} {
    upvar 1 $shapes_name shapes $devices_name devices $xs_name xs $pads_name pads
    set dummy [bamres::device::serpentine $x 0 $w $h 2 $layer]
    lappend shapes {*}[dict get $dummy shapes]
    lappend xs [bamres::device::mid $x [expr {$x + $w}]]
    lappend pads [list [dict get $dummy first] [dict get $dummy last]]
    lappend devices [list XD[llength $xs] {vss vss vss} $model [list l [bamres::um [dict get $dummy length]]]]
}
