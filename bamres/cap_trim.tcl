# Binary-weighted MIM trim bank

namespace eval bamres::cap_trim {
    variable keys {primitive form unit dummy pattern nmos_w pmos_w switch_l scaled}
    variable forms {grounded series}
    variable halo 670

    # Common-centroid patterns whose rows hold at most two bits
    variable patterns [dict create 2 {BAB} 4 {CDC DBD DAD DBD CDC}]

    # The channel below the array keeps its metal3 1.34 um from the bottom
    # dummies (capm.11); its highest via2 pad lies 0.12 um below its top
    variable tab_clearance 1300
}

proc bamres::cap_trim::plan {cell params} {
    variable keys
    variable forms
    variable halo
    variable patterns
    variable tab_clearance

    # Read parameters
    bamres::check_keys $cell $params $keys
    set form [bamres::require $cell $params form]
    if {$form ni $forms} {
        bamres::fail "$cell: form = '$form' must be one of [join $forms {, }]"
    }
    set unit [bamres::require $cell $params unit]
    if {[dict exists $params pattern]} {
        set pattern [dict get $params pattern]
    } else {
        set pattern [dict get $patterns 4]
    }
    set letters [lsort -unique [split [join $pattern {}] {}]]
    set bits [llength $letters]
    if {$bits < 2 || $bits > 4} {
        bamres::fail "$cell: a trim bank has two to four bits, not $bits"
    }
    lassign [bamres::switch::sizes $cell $params] wn wp l
    set scaled 1
    if {[dict exists $params scaled]} {
        set scaled [dict get $params scaled]
        if {$scaled ni {0 1}} {
            bamres::fail "$cell: scaled = '$scaled' must be 1 (switch widths follow the bit weights) or 0"
        }
    }

    # The array, one capacitor for each bit
    set names {}
    for {set k 0} {$k < $bits} {incr k} {lappend names b$k}
    set array [dict create primitive mim_array unit $unit capacitors $names pattern $pattern]
    if {[dict exists $params dummy]} {dict set array dummy [dict get $params dummy]}
    set mim [bamres::mim_array::layout $cell $array]
    foreach name $names count [dict get $mim counts] k [lsort -integer [lmap n $names {string range $n 1 end}]] {
        if {$count != (1 << $k)} {
            bamres::fail "$cell: bit $k has $count units, not [expr {1 << $k}]"
        }
    }

    # Switches: one slice for each bit, or with scaled as many slices in
    # parallel as the bit has units, so that every unit sees the same
    # switch resistance
    set kind [expr {$form eq "series" ? "tg" : "n"}]
    set slices {}
    foreach name $names {
        set k [string range $name 1 end]
        set copies [expr {$scaled ? (1 << $k) : 1}]
        for {set j 0} {$j < $copies} {incr j} {
            lappend slices [dict create name ${k}_$j wn $wn wp $wp l $l x ${name}_bot y b bit trim$k on high]
        }
    }
    set probe [bamres::switch::row $cell $kind $slices 0 0]
    set right_bus [dict get $mim right_bus]
    set left_bus [dict get $mim left_bus]
    set bus_width [dict get $mim bus_width]
    set bus_bottom [dict get $mim bus_bottom]

    # Place the row under the array, between the buses, where it fits there
    # beside the dummy ring's tab to vss, and to the right of the buses
    # where it does not
    lassign [dict get $mim inside] inside0 inside1
    set tab [dict get $mim corner_tab]
    set width [dict get $probe width]
    set row_x [bamres::snap_down [expr {($inside0 + $inside1 - $width) / 2}] 10]
    if {$row_x < $tab + 700} {
        set row_x [expr {[lindex $right_bus end] + $bus_width + 700}]
    }

    # Channel below the array: the bottom-plate buses down to their
    # switches, the top-plate buses joined as a, the dummy ring to vss
    set pins {}
    foreach name $names x $right_bus {
        lappend pins [list ${name}_bot [expr {$x + $bus_width / 2}] up m3 $bus_bottom]
    }
    foreach x $left_bus {
        lappend pins [list a [expr {$x + $bus_width / 2}] up m3 $bus_bottom]
    }
    lappend pins [list vss $tab up m3 0]
    set probe [bamres::switch::row $cell $kind $slices $row_x 0]
    foreach stack [dict get $probe nodes] slice $slices {
        lappend pins [list [dict get $slice x] [lindex $stack 0] down m3]
        if {$kind eq "tg"} {
            lappend pins [list b [lindex $stack 1] down m3]
        }
    }
    set row_height [dict get $probe height]
    lappend pins [list vss [expr {$row_x + 400}] down m1 [expr {-$tab_clearance - 1000}]]
    set channel [bamres::device::channel_below $cell $pins -$tab_clearance]
    set row_y [expr {-$tab_clearance - [dict get $channel height] - $row_height}]

    # The vss stub runs on down through the row to the rail's pad
    set pins [lreplace $pins end end [list vss [expr {$row_x + 400}] down m1 [expr {$row_y + 175}]]]
    set channel [bamres::device::channel_below $cell $pins -$tab_clearance]
    set row [bamres::switch::row $cell $kind $slices $row_x $row_y]
    set controls [bamres::switch::controls $cell $row $row_y]

    set shapes [dict get $mim shapes]
    lappend shapes {*}[dict get $channel shapes] {*}[dict get $row shapes] {*}[dict get $controls shapes]

    # Netlist: top plates on a, the ring on vss
    set devices {}
    foreach device [dict get $mim devices] {
        lassign $device instance nets model values
        set nets [lmap net $nets {
            if {[string match *_top $net]} {set net a} elseif {$net eq "dum"} {set net vss} else {set net}
        }]
        lappend devices [list $instance $nets $model $values]
    }
    lappend devices {*}[dict get $row devices]

    # Ports: a, b on their tracks, the bits at the bottom of the row, the rails
    set labels [concat [dict get $row labels] [dict get $controls labels]]
    set tracks [dict get $channel tracks]
    set ports a
    set port_nets a
    if {$form eq "series"} {
        lappend ports b
        lappend port_nets b
    }
    foreach net $port_nets {
        lappend labels [bamres::device::track_label $net [dict get $tracks $net]]
    }
    foreach name $names {
        lappend ports trim[string range $name 1 end]
    }
    if {$form eq "series"} {lappend ports vdd}
    lappend ports vss

    set plan [dict create cell $cell primitive cap_trim shapes $shapes labels $labels ports $ports \
            devices $devices units [dict get $mim units] counts [dict get $mim counts] \
            offsets [dict get $mim offsets] unit_nm [dict get $mim unit_nm]]
    dict set plan extent [bamres::extent $shapes]
    return [bamres::place $plan $halo]
}
