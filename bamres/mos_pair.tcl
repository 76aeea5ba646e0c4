# Common-centroid transistor pairs and mirrors

namespace eval bamres::mos_pair {
    variable keys {primitive type w l devices nets pattern dummies tolerance}
    variable types {nfet_01v8 pfet_01v8}
    variable halo 670
    variable tolerance 0.01
    variable dummies_max 4

    # Units stand 0.83 um apart, so that each gate's stub rises between two
    # units, clear of the source and drain stubs that fall from the row above
    variable gap 830
    variable w_min 420
    variable w_max 100000
    variable l_min 150
    variable l_max 20000

    # Rows keep 0.2 um to the channel below them, and the channel above a row
    # starts 0.1 um above its gate pads
    variable row_gap 200
    variable pad_clear 100

    # Buses of nets that several channels carry stand right of the units on
    # a 0.56 um pitch, and the ring keeps 0.5 um from everything inside
    variable bus_pitch 560
    variable ring_gap 500
}

proc bamres::mos_pair::plan {cell params} {
    variable keys
    variable types
    variable halo
    variable tolerance
    variable dummies_max
    variable gap
    variable w_min
    variable w_max
    variable l_min
    variable l_max
    variable row_gap
    variable pad_clear
    variable bus_pitch
    variable ring_gap
    namespace upvar ::bamres::device sd_reach sd_reach pad_gap pad_gaps tap_height tap_height \
            nwell_surround nwell_surround

    # Read parameters
    bamres::check_keys $cell $params $keys
    set type [bamres::require $cell $params type]
    if {$type ni $types} {
        bamres::fail "$cell: type = '$type' must be one of [join $types {, }]"
    }
    set kind [string range $type 0 3]
    set l [bamres::length $cell l [bamres::require $cell $params l] $l_min $l_max]
    set names [bamres::require $cell $params devices]
    if {[llength $names] < 2 || [llength $names] > 4} {
        bamres::fail "$cell: a pair holds two to four devices, not [llength $names]"
    }
    foreach name $names {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            bamres::fail "$cell: device name '$name' must be lower case letters, digits and '_'"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        bamres::fail "$cell: device names repeat"
    }

    # Unit width, one for every device or one for each
    set given [bamres::require $cell $params w]
    set widths {}
    if {[llength $given] == 1} {
        set w [bamres::length $cell w $given $w_min $w_max]
        foreach name $names {lappend widths $w}
    } else {
        if {[catch {dict size $given}] || [lsort [dict keys $given]] ne [lsort $names]} {
            bamres::fail "$cell: w must be one width or a width for each of the devices [join $names {, }]"
        }
        foreach name $names {
            lappend widths [bamres::length $cell "w of $name" [dict get $given $name] $w_min $w_max]
        }
        set w [tcl::mathfunc::max {*}$widths]
    }
    set dummies 1
    if {[dict exists $params dummies]} {
        set dummies [dict get $params dummies]
        if {![string is integer -strict $dummies] || $dummies < 0 || $dummies > $dummies_max} {
            bamres::fail "$cell: dummies = '$dummies' must be a whole number of units from 0 to $dummies_max"
        }
    }
    set limit $tolerance
    if {[dict exists $params tolerance]} {
        set limit [dict get $params tolerance]
        if {![string is double -strict $limit] || $limit < 0 || $limit > 1} {
            bamres::fail "$cell: tolerance = '$limit' must be a number of unit pitches from 0 to 1"
        }
    }
    set rows [bamres::centroid::parse $cell [bamres::require $cell $params pattern] [llength $names]]

    # Nets of each device, its own drain, gate and source where not given
    set terminals [dict create]
    foreach name $names {
        dict set terminals $name [dict create d ${name}_d g ${name}_g s ${name}_s]
    }
    if {[dict exists $params nets]} {
        set given [dict get $params nets]
        if {[catch {dict size $given}]} {
            bamres::fail "$cell: nets must be a dictionary of devices and their d, g and s nets"
        }
        dict for {name map} $given {
            if {$name ni $names} {
                bamres::fail "$cell: nets names '$name', which is not a device"
            }
            if {[catch {dict size $map}]} {
                bamres::fail "$cell: nets of $name must be a dictionary of d, g and s"
            }
            dict for {terminal net} $map {
                if {$terminal ni {d g s}} {
                    bamres::fail "$cell: nets of $name name terminal '$terminal' (use d, g, s)"
                }
                if {![regexp {^[a-z][a-z0-9_]*$} $net] || $net eq "body"} {
                    bamres::fail "$cell: net '$net' must be lower case letters, digits and '_', and not 'body'"
                }
                dict set terminals $name $terminal $net
            }
        }
    }

    # Units and their stubs, row by row with the bottom row first. The units
    # of a row share the bottom edge of their diffusions, and the row is as
    # tall as its widest unit. Dummies take the width of the unit beside them.
    set pitch [expr {$l + 2 * $sd_reach + $gap}]
    set reach [dict get $pad_gaps $kind]
    set ncol [expr {[llength [lindex $rows 0]] + 2 * $dummies}]
    set pads [expr {$reach + 330 + $pad_clear}]
    set model sky130_fd_pr__$type
    set rows_of_units {}
    set row_widths {}
    set row_w {}
    foreach row $rows {
        lappend rows_of_units [concat [lrepeat $dummies -1] $row [lrepeat $dummies -1]]
        set first_w [lindex $widths [lindex $row 0]]
        set last_w [lindex $widths [lindex $row end]]
        set unit_widths [lmap index $row {lindex $widths $index}]
        lappend row_widths [concat [lrepeat $dummies $first_w] $unit_widths [lrepeat $dummies $last_w]]
        lappend row_w [tcl::mathfunc::max {*}$unit_widths]
    }

    # Channel heights first, from the pins alone, then every inner channel
    # takes the tallest, so that the rows stand on one pitch
    set nrow [llength $rows]
    lassign [pins $rows_of_units $row_widths $names $terminals $pitch $l {} $reach] below above
    set heights {}
    for {set c 0} {$c <= $nrow} {incr c} {
        set channel_pins [concat [lindex $below $c] [lindex $above $c]]
        lappend heights [dict get [bamres::device::channel $cell $channel_pins 0] height]
    }
    set inner [expr {$nrow > 1 ? [tcl::mathfunc::max {*}[lrange $heights 1 end-1]] : 0}]

    # Rows bottom up: channel, row, channel ... channel
    set ys {}
    set channel_ys [list 0]
    set y [expr {[lindex $heights 0] + $row_gap}]
    for {set r 0} {$r < $nrow} {incr r} {
        lappend ys $y
        set top [expr {$y + [lindex $row_w $r] + $pads}]
        lappend channel_ys $top
        set height [expr {$r == $nrow - 1 ? [lindex $heights end] : $inner}]
        set y [expr {$top + $height + $row_gap}]
    }

    # Draw the units with their gate jogs
    set shapes {}
    set devices {}
    set units {}
    set count 0
    foreach row $rows_of_units unit_widths $row_widths yd $ys widest $row_w {
        set col 0
        foreach index $row unit_w $unit_widths {
            set xg [expr {$col * $pitch + $sd_reach}]
            set mos [bamres::device::mos $kind $xg $yd $unit_w $l up]
            lappend shapes {*}[dict get $mos shapes]
            lassign [dict get $mos pad] px0 py0 px1 py1
            set xs [gate_x $col $pitch $l]
            lappend shapes [bamres::device::box locali $px0 $py0 [expr {$xs + 85}] $py1]
            lappend shapes [bamres::device::box mcon [expr {$xs - 85}] $py0 [expr {$xs + 85}] $py1]
            set size [list w [bamres::um $unit_w] l [bamres::um $l]]
            if {$index < 0} {
                lappend devices [list XD$count {body body body body} $model $size]
            } else {
                set name [lindex $names $index]
                set nets [dict get $terminals $name]
                lappend devices [list X[string toupper $name]$count \
                        [list [dict get $nets d] [dict get $nets g] [dict get $nets s] body] $model $size]
                lappend units [list $index [expr {$xg + $l / 2.0}] [expr {$yd + $widest / 2.0}]]
            }
            incr count
            incr col
        }
    }

    # Check the centroids before anything else is drawn
    set first [expr {$dummies * $pitch + $sd_reach + $l / 2.0}]
    set last [expr {($ncol - $dummies - 1) * $pitch + $sd_reach + $l / 2.0}]
    set bottom_centre [expr {[lindex $ys 0] + [lindex $row_w 0] / 2.0}]
    set top_centre [expr {[lindex $ys end] + [lindex $row_w end] / 2.0}]
    set row_pitch [expr {$nrow > 1 ? ($top_centre - $bottom_centre) / ($nrow - 1) : 1.0}]
    set centre [list [expr {($first + $last) / 2.0}] [expr {($bottom_centre + $top_centre) / 2.0}]]
    set offsets [bamres::centroid::check $cell $names $units $centre $pitch $row_pitch $limit]

    # Route every channel with its real stub ends
    lassign [pins $rows_of_units $row_widths $names $terminals $pitch $l $ys $reach] below above
    set x_units [expr {$ncol * $pitch}]
    set channels {}
    set spread [dict create]
    for {set c 0} {$c <= $nrow} {incr c} {
        set channel_pins [concat [lindex $below $c] [lindex $above $c]]
        foreach pin $channel_pins {dict lappend spread [lindex $pin 0] $c}
        lappend channels $channel_pins
    }

    # Nets in more than one channel get a metal1 bus right of the units
    set buses [dict create]
    set bus_x [expr {$x_units + 2 * $sd_reach}]
    dict for {net list} $spread {
        if {[llength [lsort -unique $list]] > 1 || $net eq "body"} {
            dict set buses $net $bus_x
            set bus_x [expr {$bus_x + $bus_pitch}]
        }
    }
    set tracks [dict create]
    for {set c 0} {$c <= $nrow} {incr c} {
        set channel_pins [lindex $channels $c]
        set extend [dict create]
        foreach pin $channel_pins {
            set net [lindex $pin 0]
            if {[dict exists $buses $net]} {
                set bx [dict get $buses $net]
                dict set extend $net [list [expr {$bx - 160}] [expr {$bx + 160}]]
            }
        }
        set channel [bamres::device::channel $cell $channel_pins [lindex $channel_ys $c] $extend]
        lappend shapes {*}[dict get $channel shapes]
        dict for {net track} [dict get $channel tracks] {
            dict lappend tracks $net $track
            if {[dict exists $buses $net]} {
                lappend shapes {*}[bamres::device::via1 [dict get $buses $net] [lindex $track 0]]
            }
        }
    }

    # Body ring around units, channels and buses; the body bus drops to it
    lassign [bamres::extent $shapes] cx0 cy0 cx1 cy1
    set cx1 [expr {max($cx1, $bus_x - $bus_pitch + 160)}]
    set content [list $cx0 $cy0 $cx1 $cy1]
    set rx0 [expr {$cx0 - $ring_gap - $tap_height}]
    set ry0 [expr {$cy0 - $ring_gap - $tap_height}]
    set rx1 [expr {$cx1 + $ring_gap + $tap_height}]
    set ry1 [expr {$cy1 + $ring_gap + $tap_height}]
    set ring_kind [expr {$kind eq "nfet" ? "ptap" : "ntap"}]
    lappend shapes {*}[bamres::ring::tap $ring_kind $rx0 $ry0 $rx1 $ry1]
    if {$kind eq "pfet"} {
        lappend shapes [bamres::device::box nwell [expr {$rx0 - $nwell_surround}] [expr {$ry0 - $nwell_surround}] \
                [expr {$rx1 + $nwell_surround}] [expr {$ry1 + $nwell_surround}]]
    }
    # Without dummies no bus carries the body, so its pad sits on the ring alone
    if {[dict exists $buses body]} {
        set body_x [dict get $buses body]
    } else {
        set body_x [bamres::snap_down [expr {($rx0 + $rx1) / 2}] 5]
    }
    lassign [bamres::ring::pad $body_x $ry0] pad_shapes body_label
    lappend shapes {*}$pad_shapes

    # Buses run from the ring or their lowest track to their highest
    set labels {}
    dict for {net x} $buses {
        set ys_net [lmap track [dict get $tracks $net] {lindex $track 0}]
        set low [expr {$net eq "body" ? $ry0 + 175 : [tcl::mathfunc::min {*}$ys_net] - 160}]
        set high [expr {[tcl::mathfunc::max {*}$ys_net] + 160}]
        lappend shapes [bamres::device::box metal1 [expr {$x - 130}] $low [expr {$x + 130}] $high]
        if {$net ne "body"} {
            lappend labels [list $net metal1 [expr {$x - 130}] [expr {$high - 320}] [expr {$x + 130}] $high]
        }
    }
    dict for {net list} $tracks {
        if {![dict exists $buses $net]} {
            lappend labels [bamres::device::track_label $net [lindex $list 0]]
        }
    }
    lappend labels [list body metal1 {*}$body_label]

    # Ports: the devices' nets in order, then the body
    set ports {}
    foreach name $names {
        foreach terminal {d g s} {
            set net [dict get $terminals $name $terminal]
            if {$net ni $ports} {lappend ports $net}
        }
    }
    lappend ports body

    # Refuse a plan whose metal joins two ports. A channel is as tall as its
    # pins need, and the reach of its nets to their buses can add a track
    # that then runs into the next channel's tracks.
    set owners [dict create]
    set metal [bamres::block::metal_of $shapes]
    foreach label $labels {
        lassign $label net layer lx0 ly0 lx1 ly1
        foreach shape $metal {
            lassign $shape kind a b c d group
            if {$kind ne $layer || $a > $lx0 || $b > $ly0 || $c < $lx1 || $d < $ly1} continue
            if {[dict exists $owners $group] && [dict get $owners $group] ne $net} {
                bamres::fail "$cell: the metal of [dict get $owners $group] and $net meets, because a channel takes\
                        more tracks than its height; try another pattern"
            }
            dict set owners $group $net
            break
        }
    }
    set rings [list [list $ring_kind $content]]
    set plan [dict create cell $cell primitive mos_pair shapes $shapes labels $labels ports $ports \
            devices $devices units $units offsets $offsets rings $rings \
            counts [bamres::centroid::counts $rows [llength $names]]]
    dict set plan extent [bamres::extent $shapes]
    return [bamres::place $plan $halo]
}

# Gate stub of the unit in column col: in the gap right of its drain
proc bamres::mos_pair::gate_x {col pitch l} {
    variable gap
    set sd_reach [set ::bamres::device::sd_reach]
    return [expr {$col * $pitch + $l + 2 * $sd_reach + $gap / 2}]
}

# Channel pins of every row: sources and drains fall into the channel below
# their row, gates rise into the one above. Each stub runs to its unit: a
# source or drain to the bottom of its diffusion, a gate to its pad, which
# lies reach above the diffusion. With ys empty the stub ends are left out.
# Returns the pins of each channel from below and from above.
proc bamres::mos_pair::pins {rows widths names terminals pitch l ys reach} {
    set sd_reach [set ::bamres::device::sd_reach]
    set nrow [llength $rows]
    set below [lrepeat [expr {$nrow + 1}] {}]
    set above [lrepeat [expr {$nrow + 1}] {}]
    set r 0
    foreach row $rows unit_widths $widths {
        set col 0
        foreach index $row unit_w $unit_widths {
            set sd_end {}
            set gate_end {}
            if {$ys ne ""} {
                set sd_end [lindex $ys $r]
                set gate_end [expr {[lindex $ys $r] + $unit_w + $reach + 20}]
            }
            if {$index < 0} {
                set nets [dict create d body g body s body]
            } else {
                set nets [dict get $terminals [lindex $names $index]]
            }
            set xg [expr {$col * $pitch + $sd_reach}]
            set source [list [dict get $nets s] [expr {$xg - 145}]]
            set drain [list [dict get $nets d] [expr {$xg + $l + 145}]]
            set gate [list [dict get $nets g] [gate_x $col $pitch $l]]
            set pins [lindex $above $r]
            lappend pins [list {*}$source up m1 {*}$sd_end] [list {*}$drain up m1 {*}$sd_end]
            lset above $r $pins
            set pins [lindex $below [expr {$r + 1}]]
            lappend pins [list {*}$gate down m1 {*}$gate_end]
            lset below [expr {$r + 1}] $pins
            incr col
        }
        incr r
    }
    return [list $below $above]
}
