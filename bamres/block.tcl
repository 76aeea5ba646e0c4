# Blocks of placed cells

namespace eval bamres::block {
    variable metals {metal1 metal2 metal3 metal4}
    variable cuts {via1 via2 via3}
    variable min_width {metal1 140 metal2 140 metal3 300 metal4 300}
    variable min_space {locali 170 metal1 140 metal2 140 metal3 300 metal4 300}

    # Via stack pads as width and height on each metal, and the cut between
    # each metal and the next. The metal3 and metal4 pads are large enough
    # for the minimum area of 0.24 um2 with no wire attached.
    variable pads {metal1 {260 320} metal2 {370 280} metal3 {400 600} metal4 {600 400}}
    variable cut_size {mcon 170 via1 260 via2 280 via3 320}
    variable halo 670

    # A stack on a pin of a kit cell may start on li1, whose mcon carries
    # its own li and lies wholly on the pin
    variable layers {locali metal1 metal2 metal3 metal4}
    variable cut_above {locali mcon metal1 via1 metal2 via2 metal3 via3}

    # Wells of kit cells keep these distances from the wells of other parts
    # (nwell.2a, nwell.7), and every kit cell but a tap lies within
    # tap_reach of a tap in its row
    variable well_space {nwell 1270 dnwell 4500}
    variable tap_reach 15000

    # Wires of trunk routes on metal3 and metal4
    variable wire_width 400

    # A block ring may reach into the halos of the parts, but keeps this far
    # from their shapes
    variable ring_clearance 500
}

proc bamres::block::create {cell ports {folder cells}} {
    if {![regexp {^[a-z][a-z0-9_]*$} $cell]} {
        bamres::fail "block name '$cell' must be lower case letters, digits and '_'"
    }
    if {[llength $ports] == 0} {
        bamres::fail "$cell: a block needs ports"
    }
    foreach port $ports {
        check_name $cell port $port
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        bamres::fail "$cell: port names repeat"
    }
    set kit sky130A
    if {[info exists ::env(BAMRES_KIT)]} {set kit $::env(BAMRES_KIT)}
    return [dict create cell $cell ports $ports folder $folder kit $kit parts {} routes {} labels {} \
            landed {} ring {} margins {0 0}]
}

proc bamres::block::check_name {cell what name} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        bamres::fail "$cell: $what '$name' must be lower case letters, digits and '_'"
    }
}

proc bamres::block::check_point {cell what x y} {
    variable ::bamres::mfg_grid
    if {![string is integer -strict $x] || ![string is integer -strict $y]} {
        bamres::fail "$cell: $what ($x, $y) is not a point in nm"
    }
    if {$x % $mfg_grid != 0 || $y % $mfg_grid != 0} {
        bamres::fail "$cell: $what ([bamres::um $x], [bamres::um $y]) um is off the [bamres::um $mfg_grid] um manufacturing grid"
    }
}

proc bamres::block::check_layer {cell layer} {
    variable metals
    if {$layer ni $metals} {
        bamres::fail "$cell: layer '$layer' is not a routing layer (known: [join $metals {, }])"
    }
}

# Place a cell of the folder with its lower left corner at x, y (nm, on the
# grid). nets are the block's nets on the cell's ports, in port order, as on
# a SPICE instance line.
proc bamres::block::add {block_name name cell nets x y} {
    upvar 1 $block_name block
    set block_cell [dict get $block cell]
    check_place $block $name $x $y

    # Plan the cell from its parameter file
    set folder [dict get $block folder]
    set saved $::bamres::abut::folder
    set ::bamres::abut::folder $folder
    set failed [catch {bamres::plan $cell [bamres::read_params [file join $folder $cell.tcl]]} plan options]
    set ::bamres::abut::folder $saved
    if {$failed} {
        return -options $options $plan
    }
    set ports [dict get $plan ports]
    if {[llength $nets] != [llength $ports]} {
        bamres::fail "$block_cell: $name joins [llength $nets] nets to the [llength $ports] ports of $cell ([join $ports])"
    }
    foreach net $nets {
        check_name $block_cell net $net
    }

    lassign [dict get $plan bbox] bx0 by0 bx1 by1
    set outline [list [expr {$x + $bx0}] [expr {$y + $by0}] [expr {$x + $bx1}] [expr {$y + $by1}]]
    check_overlap $block $name $outline

    # Move the plan and name its nets after the block
    set shapes [bamres::shift [dict get $plan shapes] $x $y]
    set labels {}
    foreach label [dict get $plan labels] {
        lassign $label text layer a b c d
        lappend labels [list $text $layer [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set devices {}
    foreach device [dict get $plan devices] {
        lassign $device instance terminals model values
        set mapped {}
        foreach terminal $terminals {
            lappend mapped [expr {[dict exists $map $terminal] ? [dict get $map $terminal] : "${name}_$terminal"}]
        }
        lappend devices [list X${name}_[string range $instance 1 end] $mapped $model $values]
    }
    set rings {}
    foreach ring [dict get $plan rings] {
        lassign $ring kind box
        lassign $box a b c d
        lappend rings [list $kind [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]]
    }
    set part [dict create cell $cell kind cell outline $outline shapes $shapes labels $labels ports $ports \
            nets $map devices $devices rings $rings]
    dict set part metal [metal_of $shapes]
    check_wells $block $name $part
    dict set block parts $name $part
    return $outline
}

# Check a new part's name and position
proc bamres::block::check_place {block name x y} {
    set block_cell [dict get $block cell]
    check_name $block_cell part $name
    if {$name eq "ring" || [dict exists $block parts $name]} {
        bamres::fail "$block_cell: part name '$name' is taken"
    }
    if {[dict get $block ring] ne ""} {
        bamres::fail "$block_cell: $name is placed after the ring"
    }
    check_point $block_cell "$name at" $x $y
    if {![bamres::on_grid $x $y]} {
        bamres::fail "$block_cell: $name at ([bamres::um $x], [bamres::um $y]) um is off the\
                [bamres::um $::bamres::grid_x] um by [bamres::um $::bamres::grid_y] um grid"
    }
}

# Refuse an outline that overlaps another
proc bamres::block::check_overlap {block name outline} {
    lassign $outline ax0 ay0 ax1 ay1
    dict for {other part} [dict get $block parts] {
        lassign [dict get $part outline] ox0 oy0 ox1 oy1
        if {$ax0 < $ox1 && $ox0 < $ax1 && $ay0 < $oy1 && $oy0 < $ay1} {
            bamres::fail "[dict get $block cell]: $name overlaps $other"
        }
    }
}

proc bamres::block::is_kit {part} {
    return [expr {[dict exists $part kind] && [dict get $part kind] eq "kit"}]
}

# Wells of a part, as layer, box and the net on the well where it is known
proc bamres::block::wells_of {part} {
    if {[is_kit $part]} {
        set wells {}
        foreach well [dict get $part wells] {
            lassign $well layer a b c d pin
            lappend wells [list $layer $a $b $c $d [expr {$pin eq "" ? "" : [dict get $part nets $pin]}]]
        }
        return $wells
    }
    set wells {}
    foreach shape [dict get $part shapes] {
        if {[lindex $shape 0] in {nwell dnwell}} {
            lappend wells [list {*}$shape {}]
        }
    }
    return $wells
}

# Refuse a kit cell's n-well near the wells of BAMRES cells. Two kit cells
# whose n-wells touch share one well, which must then carry one net. The
# n-wells of kit cells apart are checked when the block is finished,
# because a tap placed later can fill the gap between them.
proc bamres::block::check_wells {block name part} {
    variable well_space
    set block_cell [dict get $block cell]
    set new_wells [wells_of $part]
    dict for {other other_part} [dict get $block parts] {
        if {![is_kit $part] && ![is_kit $other_part]} continue
        foreach well $new_wells {
            foreach other_well [wells_of $other_part] {
                lassign $well layer a b c d net
                lassign $other_well other_layer oa ob oc od other_net
                if {"nwell" ni [list $layer $other_layer] || ![dict exists $well_space $layer]
                        || ![dict exists $well_space $other_layer]} continue
                set kind [expr {$layer eq "dnwell" || $other_layer eq "dnwell" ? "dnwell" : "nwell"}]
                set distance [gap [list $a $b $c $d] [list $oa $ob $oc $od]]
                if {[is_kit $part] && [is_kit $other_part]} {
                    if {$distance == 0 && $net ne $other_net} {
                        bamres::fail "$block_cell: the n-well of $name on $net joins that of $other on $other_net"
                    }
                    continue
                }
                if {$distance < [dict get $well_space $kind]} {
                    set what [expr {$kind eq "dnwell" ? "n-well and deep n-well" : "n-wells"}]
                    bamres::fail "$block_cell: the $what of $name and $other come within\
                            [bamres::um [dict get $well_space $kind]] um of each other"
                }
            }
        }
    }
}

# Place a standard cell of the kit by its name, with the lower left corner
# of its outline at x, y (nm, on the grid). pins holds the block's net on
# each pin of the cell, as {A in X out VGND vss ...}. mirror is x (left to
# right), y (upside down, for a row that shares the rail below it) or xy.
proc bamres::block::kitcell {block_name name cell pins x y {mirror {}}} {
    upvar 1 $block_name block
    set block_cell [dict get $block cell]
    check_place $block $name $x $y
    if {$mirror ni {{} x y xy}} {
        bamres::fail "$block_cell: $name is mirrored '$mirror', not x, y or xy"
    }

    # Read the cell and its site from the kit
    set kit [bamres::check_kit [dict get $block kit]]
    set macro [bamres::kit::macro $kit $cell]
    lassign [bamres::kit::site $kit] site_width site_height
    if {$site_width % $::bamres::grid_x != 0 || $site_height % $::bamres::grid_y != 0} {
        bamres::fail "$block_cell: the kit's site $::bamres::kit::site is off the grid"
    }
    set size [dict get $macro size]
    lassign $size width height
    if {[dict get $macro site] ne $::bamres::kit::site || $height != $site_height || $width % $site_width != 0} {
        bamres::fail "$block_cell: $cell is not a one-row cell of site $::bamres::kit::site"
    }

    # Check that every pin has one net, and that the supplies are ports
    set names [dict get $macro ports]
    if {[catch {dict size $pins} count] || 2 * $count != [llength $pins]} {
        bamres::fail "$block_cell: the pins of $name must be pin and net pairs, each pin once"
    }
    dict for {pin net} $pins {
        if {$pin ni $names} {
            bamres::fail "$block_cell: $cell has no pin '$pin' (pins: [join $names])"
        }
        check_name $block_cell net $net
    }
    foreach pin $names {
        if {![dict exists $pins $pin]} {
            bamres::fail "$block_cell: $name leaves pin $pin of $cell without a net"
        }
    }
    set supplies {power {} ground {}}
    foreach pin $names {
        set use [string tolower [dict get $macro pins $pin use]]
        if {$use ni {power ground}} continue
        set net [dict get $pins $pin]
        set prefix [expr {$use eq "power" ? "vdd" : "vss"}]
        if {$net ni [dict get $block ports] || ![string match $prefix* $net]} {
            bamres::fail "$block_cell: $name has $net on its $use pin $pin, which takes a $prefix port of the block"
        }
        dict lappend supplies $use $net
    }
    foreach use {power ground} {
        set nets [lsort -unique [dict get $supplies $use]]
        if {[llength $nets] > 1} {
            bamres::fail "$block_cell: $name has [join $nets { and }] on its $use pins, which its row's\
                    rails, well and tap join"
        }
    }

    set outline [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
    check_overlap $block $name $outline

    # Place the pin and obstruction rectangles, with the wells kept apart
    set rects {}
    set seeds {}
    set wells {}
    set pin_rects [dict create]
    foreach pin $names {
        dict set pin_rects $pin {}
        foreach rect [dict get $macro pins $pin rects] {
            set placed [bamres::kit::place_rect $rect $size $mirror $x $y]
            if {[lindex $placed 0] in {nwell pwell}} {
                lappend wells [list {*}$placed $pin]
                continue
            }
            lappend rects $placed
            lappend seeds $pin
            dict lappend pin_rects $pin $placed
        }
    }
    foreach rect [dict get $macro obs] {
        set placed [bamres::kit::place_rect $rect $size $mirror $x $y]
        if {[lindex $placed 0] in {nwell pwell}} {
            lappend wells [list {*}$placed {}]
            continue
        }
        lappend rects $placed
        lappend seeds {}
    }

    # Name each connected group of metal after its pin. The li1 of a rail
    # lies under the rail's metal1, to which the kit's own mcons join it.
    set groups [connect $rects]
    set named [dict create]
    foreach rect $rects seed $seeds group $groups {
        if {$seed ne ""} {
            name_group $block_cell $cell named $group $seed
        }
    }
    foreach rect $rects group $groups {
        lassign $rect layer a b c d
        if {$layer ne "locali"} continue
        foreach rail $rects seed $seeds {
            lassign $rail rail_layer ra rb rc rd
            if {$seed ne "" && $rail_layer eq "metal1" && $ra <= $a && $rb <= $b && $rc >= $c && $rd >= $d} {
                name_group $block_cell $cell named $group $seed
            }
        }
    }
    set metal {}
    foreach rect $rects group $groups {
        lappend metal [list {*}$rect [expr {[dict exists $named $group] ? [dict get $named $group] : "obs$group"}]]
    }

    set ordered [lmap pin $names {dict get $pins $pin}]
    set uses [dict create]
    foreach pin $names {
        dict set uses $pin [string tolower [dict get $macro pins $pin use]]
    }
    set part [dict create cell $cell kind kit outline $outline shapes {} labels {} ports $names nets $pins uses $uses \
            devices [list [list X$name $ordered $cell {}]] rings {} metal $metal wells $wells pins $pin_rects \
            tap [bamres::kit::is_tap $macro] mirror $mirror \
            instance [list $name $cell $x $y $mirror $width $height [dict get $macro mag]]]
    check_wells $block $name $part
    dict set block parts $name $part
    return $outline
}

proc bamres::block::name_group {block_cell cell named_name group pin} {
    upvar 1 $named_name named
    if {[dict exists $named $group] && [dict get $named $group] ne $pin} {
        bamres::fail "$block_cell: the kit's LEF of $cell joins pins [dict get $named $group] and $pin"
    }
    dict set named $group $pin
}

# Metal and cut shapes of a list, each with the index of its connected group
proc bamres::block::metal_of {shapes} {
    variable metals
    variable cuts
    set kept {}
    foreach shape $shapes {
        if {[lindex $shape 0] in $metals || [lindex $shape 0] in $cuts} {
            lappend kept $shape
        }
    }
    set groups [connect $kept]
    set result {}
    foreach shape $kept group $groups {
        lappend result [list {*}$shape $group]
    }
    return $result
}

# Connected groups of metal and cut shapes: metal joins metal of its layer
# that it overlaps or shares an edge with, and a cut joins the metal above
# and below that it overlaps. Returns a group index for each shape.
proc bamres::block::connect {shapes} {
    set links {mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    set n [llength $shapes]
    set parent {}
    for {set i 0} {$i < $n} {incr i} {lappend parent $i}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] li ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] lj bx0 by0 bx1 by1
            set ox [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set oy [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {$ox < 0 || $oy < 0} continue
            if {$li eq $lj} {
                set joined [expr {$ox > 0 || $oy > 0}]
            } elseif {[dict exists $links $li]} {
                set joined [expr {$lj in [dict get $links $li] && $ox > 0 && $oy > 0}]
            } elseif {[dict exists $links $lj]} {
                set joined [expr {$li in [dict get $links $lj] && $ox > 0 && $oy > 0}]
            } else {
                set joined 0
            }
            if {$joined} {
                set a [root parent $i]
                set b [root parent $j]
                if {$a != $b} {lset parent $a $b}
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $n} {incr i} {
        lappend groups [root parent $i]
    }
    return $groups
}

proc bamres::block::root {parent_name i} {
    upvar 1 $parent_name parent
    while {[lindex $parent $i] != $i} {
        lset parent $i [lindex $parent [lindex $parent $i]]
        set i [lindex $parent $i]
    }
    return $i
}

# Distance between two boxes, 0 where they touch or overlap. Across a corner
# it is the larger of the two gaps, which errs on the safe side.
proc bamres::block::gap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0, $by0 - $ay1, $ay0 - $by1)}]
    return [expr {max($dx, $dy)}]
}

# Via stack between two metals, or from li1, centred at x, y: a pad on
# every metal and the cuts between them
proc bamres::block::stack {from to x y} {
    variable layers
    variable pads
    variable cut_size
    variable cut_above
    set i [lsearch -exact $layers $from]
    set j [lsearch -exact $layers $to]
    if {$i > $j} {lassign [list $i $j] j i}
    set shapes {}
    for {set k $i} {$k <= $j} {incr k} {
        set layer [lindex $layers $k]
        if {$layer eq "locali"} {
            set half [expr {[dict get $cut_size mcon] / 2}]
            lappend shapes [list mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
            continue
        }
        lassign [dict get $pads $layer] w h

        # Under metal4 the metal3 pad lies along it, so that a stack fits a
        # metal4 trunk as narrow as the pad
        if {$layer eq "metal3" && $k < $j} {
            lassign [list $w $h] h w
        }
        lappend shapes [list $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]]
        if {$k < $j} {
            set cut [dict get $cut_above $layer]
            set half [expr {[dict get $cut_size $cut] / 2}]
            lappend shapes [list $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        }
    }
    return $shapes
}

# Add shapes of a net to the block's routing; kind is land (a stack on a
# part's port) or wire
proc bamres::block::add_route {block_name net kind owner shapes} {
    upvar 1 $block_name block
    set routes [dict get $block routes]
    foreach shape $shapes {
        lappend routes [list $net $kind $owner {*}$shape]
    }
    dict set block routes $routes
}

# Drop a via stack on a port of a part, from the port's metal up to layer.
# The stack sits at the centre of the port's label, or at x, y, which must
# lie on metal of the port's net. Returns the stack's centre.
proc bamres::block::land {block_name net name port layer {x {}} {y {}}} {
    upvar 1 $block_name block
    variable metals
    variable min_space
    set block_cell [dict get $block cell]
    check_layer $block_cell $layer
    if {![dict exists $block parts $name]} {
        bamres::fail "$block_cell: no part '$name'"
    }
    set part [dict get $block parts $name]
    if {![dict exists $part nets $port]} {
        if {[is_kit $part]} {
            bamres::fail "$block_cell: $name has no pin '$port' (pins: [join [dict get $part ports]])"
        }
        bamres::fail "$block_cell: $name has no port '$port' (ports: [join [dict get $part ports]])"
    }
    set actual [dict get $part nets $port]
    if {$actual ne $net} {
        bamres::fail "$block_cell: port $port of $name is on net $actual, not $net"
    }
    if {[is_kit $part]} {
        lassign [kit_stack $block_cell $part $name $port $layer $x $y] x y group shapes
    } else {
        lassign [cell_stack $block_cell $part $name $port $layer $x $y] x y group shapes
    }

    # Refuse a pad near other metal; only the port's group, and kit pins of
    # the same net, may touch it. The mcon of a stack on li1 is its pad there.
    foreach pad $shapes {
        set kind [lindex $pad 0]
        if {$kind eq "mcon"} {
            set kind locali
        } elseif {$kind ni $metals} {
            continue
        }
        dict for {other other_part} [dict get $block parts] {
            foreach shape [dict get $other_part metal] {
                lassign $shape layer a b c d index
                if {$layer ne $kind || ($other eq $name && $index eq $group)} continue
                if {[is_kit $other_part] && [dict exists $other_part nets $index]
                        && [dict get $other_part nets $index] eq $net} continue
                set distance [gap [lrange $pad 1 4] [list $a $b $c $d]]
                if {$distance < [dict get $min_space $kind]} {
                    bamres::fail "$block_cell: the $kind pad of the stack on $port of $name at\
                            ([bamres::um $x], [bamres::um $y]) um comes within [bamres::um [dict get $min_space $kind]] um of other $kind of $other"
                }
            }
        }
    }
    add_route block $net land $name $shapes
    set landed [dict get $block landed]
    dict lappend landed $net [list $name $port]
    dict set block landed $landed
    return [list $x $y]
}

# Stack on a port of a BAMRES cell, from the metal under its label. Returns
# the centre, the metal group of the port and the shapes.
proc bamres::block::cell_stack {block_cell part name port layer x y} {
    variable metals

    # Find the port's label and the metal group under it
    set found {}
    foreach label [dict get $part labels] {
        if {[lindex $label 0] eq $port} {
            set found $label
            break
        }
    }
    if {$found eq ""} {
        bamres::fail "$block_cell: port $port of $name has no label"
    }
    lassign $found text label_layer lx0 ly0 lx1 ly1
    if {$label_layer ni $metals} {
        bamres::fail "$block_cell: port $port of $name is labelled on $label_layer, not on metal"
    }
    set group {}
    foreach shape [dict get $part metal] {
        lassign $shape kind a b c d index
        if {$kind eq $label_layer && $a <= $lx0 && $b <= $ly0 && $c >= $lx1 && $d >= $ly1} {
            set group $index
            break
        }
    }
    if {$group eq ""} {
        bamres::fail "$block_cell: the label of port $port of $name lies on no $label_layer"
    }
    set top [lsearch -exact $metals $layer]
    if {$top == 0} {
        bamres::fail "$block_cell: a stack on port $port of $name must rise above metal1, not end on it"
    }
    if {$x eq ""} {
        if {$top <= [lsearch -exact $metals $label_layer]} {
            bamres::fail "$block_cell: port $port of $name is on $label_layer, so a stack on it must rise above\
                    $label_layer, not to $layer"
        }
        set x [expr {(($lx0 + $lx1) / 10) * 5}]
        set y [expr {(($ly0 + $ly1) / 10) * 5}]
    }
    check_point $block_cell "stack on $port of $name at" $x $y

    # Start the stack on the highest metal of the port's net whose shape
    # holds its lowest cut wholly
    set shapes {}
    for {set k [expr {$top - 1}]} {$k >= 0 && $shapes eq ""} {incr k -1} {
        set bottom [lindex $metals $k]
        set candidate [stack $bottom $layer $x $y]
        lassign [lindex $candidate 1] cut cx0 cy0 cx1 cy1
        foreach shape [dict get $part metal] {
            lassign $shape kind a b c d index
            if {$kind eq $bottom && $index == $group && $a <= $cx0 && $b <= $cy0 && $c >= $cx1 && $d >= $cy1} {
                set shapes $candidate
                break
            }
        }
    }
    if {$shapes eq ""} {
        bamres::fail "$block_cell: a stack to $layer at ([bamres::um $x], [bamres::um $y]) um is not on port $port of $name"
    }
    return [list $x $y $group $shapes]
}

# Stack on a pin of a kit cell, from li1 or metal1 of the pin. Without a
# point it sits at the centre of the pin's largest rectangle on its highest
# layer. Returns the centre, the pin's group and the shapes.
proc bamres::block::kit_stack {block_cell part name pin layer x y} {
    variable layers
    set rects [dict get $part pins $pin]
    if {[llength $rects] == 0} {
        bamres::fail "$block_cell: pin $pin of $name is a well pin, which the row's tap ties, so it takes no stack"
    }
    set top [lsearch -exact $layers $layer]
    set levels [lsort -integer -unique [lmap rect $rects {lsearch -exact $layers [lindex $rect 0]}]]
    set lowest [lindex $layers [lindex $levels 0]]
    if {$top <= [lindex $levels 0]} {
        bamres::fail "$block_cell: pin $pin of $name is on $lowest, so a stack on it must rise above $lowest, not to $layer"
    }
    if {$x eq ""} {
        set level [lindex [lmap level $levels {if {$level < $top} {set level} else continue}] end]
        set largest {}
        set area -1
        foreach rect $rects {
            lassign $rect kind a b c d
            if {$kind ne [lindex $layers $level]} continue
            if {($c - $a) * ($d - $b) > $area} {
                set area [expr {($c - $a) * ($d - $b)}]
                set largest $rect
            }
        }
        lassign $largest kind a b c d
        set x [expr {(($a + $c) / 10) * 5}]
        set y [expr {(($b + $d) / 10) * 5}]
    }
    check_point $block_cell "stack on $pin of $name at" $x $y

    # Start the stack on the highest layer of the pin whose rectangle holds
    # its lowest cut wholly
    set shapes {}
    for {set k [expr {$top - 1}]} {$k >= 0 && $shapes eq ""} {incr k -1} {
        set bottom [lindex $layers $k]
        set candidate [stack $bottom $layer $x $y]
        set cut [lsearch -inline -regexp $candidate {^(mcon|via[0-9]) }]
        lassign $cut kind cx0 cy0 cx1 cy1
        foreach rect $rects {
            lassign $rect kind a b c d
            if {$kind eq $bottom && $a <= $cx0 && $b <= $cy0 && $c >= $cx1 && $d >= $cy1} {
                set shapes $candidate
                break
            }
        }
    }
    if {$shapes eq ""} {
        bamres::fail "$block_cell: a stack to $layer at ([bamres::um $x], [bamres::um $y]) um is not on pin $pin of $name"
    }
    return [list $x $y $pin $shapes]
}

# Via stack between two metals of the routing, centred at x, y
proc bamres::block::via {block_name net x y from to} {
    upvar 1 $block_name block
    set block_cell [dict get $block cell]
    check_name $block_cell net $net
    check_layer $block_cell $from
    check_layer $block_cell $to
    if {$from eq $to} {
        bamres::fail "$block_cell: a via of $net joins $from to itself"
    }
    check_point $block_cell "via of $net at" $x $y
    add_route block $net wire {} [stack $from $to $x $y]
}

# Manhattan wire of a net on one metal through a list of points x y ...
proc bamres::block::wire {block_name net layer width points} {
    upvar 1 $block_name block
    variable min_width
    set block_cell [dict get $block cell]
    check_name $block_cell net $net
    check_layer $block_cell $layer
    if {![string is integer -strict $width] || $width % 10 != 0} {
        bamres::fail "$block_cell: a wire of $net is $width nm wide, not a multiple of 10 nm"
    }
    if {$width < [dict get $min_width $layer]} {
        bamres::fail "$block_cell: a wire of $net on $layer is [bamres::um $width] um wide, below the minimum of\
                [bamres::um [dict get $min_width $layer]] um"
    }
    if {[llength $points] < 4 || [llength $points] % 2 != 0} {
        bamres::fail "$block_cell: a wire of $net needs two or more points as x y pairs, not '$points'"
    }
    set half [expr {$width / 2}]
    set shapes {}
    foreach {x y} $points {
        check_point $block_cell "wire of $net at" $x $y
    }
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x0 y0 x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            bamres::fail "$block_cell: a wire of $net runs diagonally from ([bamres::um $x0], [bamres::um $y0]) um\
                    to ([bamres::um $x1], [bamres::um $y1]) um"
        }
        if {$x0 == $x1 && $y0 == $y1} {
            bamres::fail "$block_cell: a wire of $net has no length at ([bamres::um $x0], [bamres::um $y0]) um"
        }
        lappend shapes [list $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
                [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]]
    }
    add_route block $net wire {} $shapes
}

# Route a net on one metal4 trunk at height y: each pin {part port ?x y?}
# is landed on metal3 and runs on metal3 straight to the trunk. The trunk
# spans every pin and each x of reach.
proc bamres::block::trunk {block_name net y pins {reach {}}} {
    upvar 1 $block_name block
    variable wire_width
    set block_cell [dict get $block cell]
    if {[llength $pins] == 0} {
        bamres::fail "$block_cell: the trunk of $net has no pins"
    }
    set xs $reach
    foreach pin $pins {
        if {[llength $pin] ni {2 4}} {
            bamres::fail "$block_cell: pin '$pin' of $net must be a part, a port and an optional x y"
        }
        lassign $pin name port x_pin y_pin
        if {$y_pin ne "" && $y_pin == $y} {
            lassign [land block $net $name $port metal4 $x_pin $y_pin] x
        } else {
            lassign [land block $net $name $port metal3 $x_pin $y_pin] x y_land
            if {$y_land != $y} {
                wire block $net metal3 $wire_width [list $x $y_land $x $y]
                via block $net $x $y metal3 metal4
            } else {
                via block $net $x $y metal3 metal4
            }
        }
        lappend xs $x
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$high > $low} {
        wire block $net metal4 $wire_width [list $low $y $high $y]
    }
    return [list $low $high]
}

# Label a port of the block on its routed metal, centred at x, y
proc bamres::block::label {block_name net layer x y} {
    upvar 1 $block_name block
    set block_cell [dict get $block cell]
    check_layer $block_cell $layer
    if {$net ni [dict get $block ports]} {
        bamres::fail "$block_cell: '$net' is not a port of the block"
    }
    check_point $block_cell "label of $net at" $x $y
    foreach label [dict get $block labels] {
        if {[lindex $label 0] eq $net} {
            bamres::fail "$block_cell: port $net is labelled already"
        }
    }
    set box [list [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]]
    lassign $box lx0 ly0 lx1 ly1
    foreach route [dict get $block routes] {
        lassign $route owner_net kind owner layer_route a b c d
        if {$owner_net eq $net && $layer_route eq $layer && $a <= $lx0 && $b <= $ly0 && $c >= $lx1 && $d >= $ly1} {
            dict lappend block labels [list $net $layer {*}$box]
            return $box
        }
    }
    bamres::fail "$block_cell: the label of $net at ([bamres::um $x], [bamres::um $y]) um lies on no routed $layer of $net"
}

# Close a p-tap ring around every part, tied to net, with a metal1 pad on
# its bottom side at each x of pads. The ring reaches into the parts' halos
# where that saves a grid step of the block's outline. It becomes the part
# 'ring', whose one port is the net.
proc bamres::block::ring {block_name kind net pads} {
    upvar 1 $block_name block
    variable halo
    set block_cell [dict get $block cell]
    if {$kind ne "ptap"} {
        bamres::fail "$block_cell: ring kind '$kind' is not drawn, only ptap"
    }
    check_name $block_cell net $net
    if {[dict get $block ring] ne ""} {
        bamres::fail "$block_cell: the block has a ring already"
    }
    if {[dict size [dict get $block parts]] == 0} {
        bamres::fail "$block_cell: a ring needs parts inside it"
    }

    # Collect the parts' outlines and shapes. The wells and rails of kit
    # cells reach past their outlines.
    set outlines {}
    set contents {}
    dict for {name part} [dict get $block parts] {
        lappend outlines [list x {*}[dict get $part outline]]
        lappend contents {*}[dict get $part shapes]
        if {[is_kit $part]} {
            foreach shape [concat [dict get $part metal] [dict get $part wells]] {
                lappend contents [lrange $shape 0 4]
            }
        }
    }
    lassign [bamres::extent $outlines] x0 y0 x1 y1
    set content [lrange [bamres::extent $contents] 0 3]

    # Set the ring's outer edge at the block's margin less the halo
    set margins {}
    set edges {}
    foreach pitch [list $::bamres::grid_x $::bamres::grid_y] low [list $x0 $y0] high [list $x1 $y1] \
            inner_low [lrange $content 0 1] inner_high [lrange $content 2 3] {
        set margin [ring_margin $pitch $low $high $inner_low $inner_high]
        lappend margins $margin
        lappend edges [expr {$margin - $halo}]
    }
    lassign $edges ex ey
    set box [list [expr {$x0 - $ex}] [expr {$y0 - $ey}] [expr {$x1 + $ex}] [expr {$y1 + $ey}]]
    lassign $box rx0 ry0 rx1 ry1
    set shapes [bamres::ring::tap $kind {*}$box]

    # Put the pads on the bottom side, clear of the corners
    if {[llength $pads] == 0} {
        bamres::fail "$block_cell: the ring needs a pad"
    }
    set labels {}
    foreach x $pads {
        check_point $block_cell "ring pad at" $x $ry0
        if {$x < $rx0 + 600 || $x > $rx1 - 600} {
            bamres::fail "$block_cell: a ring pad at x = [bamres::um $x] um is not on the ring's bottom side\
                    ([bamres::um [expr {$rx0 + 600}]] to [bamres::um [expr {$rx1 - 600}]] um)"
        }
        lassign [bamres::ring::pad $x $ry0] pad_shapes pad_box
        lappend shapes {*}$pad_shapes
        lappend labels [list $net metal1 {*}$pad_box]
    }
    set part [dict create cell ring kind ring outline $box shapes $shapes labels $labels ports [list $net] \
            nets [dict create $net $net] devices {} rings [list [list $kind $content]]]
    dict set part metal [metal_of $shapes]
    dict set block parts ring $part
    dict set block ring [list $kind $box]
    dict set block margins $margins
    return $box
}

# Margin of the block's outline on one axis, on the grid's pitch, for a
# ring around parts from low to high whose shapes lie from inner_low to
# inner_high. The ring may reach as far into the parts' halos as the
# clearance to their shapes allows, and steps out where the shapes of kit
# cells reach past their outlines.
proc bamres::block::ring_margin {pitch low high inner_low inner_high} {
    variable halo
    variable ring_clearance
    set t [set ::bamres::device::tap_height]
    set inset [expr {min($inner_low - $low, $high - $inner_high) - $ring_clearance}]
    return [bamres::snap_up [expr {$t + $halo - $inset}] $pitch]
}

# Check the routing and return the block's placed plan: every port is
# labelled, every pin of a routed net is landed, each net's routing is one
# piece, nets keep apart, and wires keep off the parts' metal
proc bamres::block::finish {block_name} {
    upvar 1 $block_name block
    variable metals
    variable min_space
    variable halo
    set cell [dict get $block cell]
    set parts [dict get $block parts]
    if {[dict size $parts] == 0} {
        bamres::fail "$cell: a block needs parts"
    }
    set routes [dict get $block routes]

    # Check that every port is labelled
    set labelled [lmap label [dict get $block labels] {lindex $label 0}]
    foreach port [dict get $block ports] {
        if {$port ni $labelled} {
            bamres::fail "$cell: port $port has no label"
        }
    }

    set joins [check_kit_parts $block]

    # Collect the pins of every net, and check those that must be landed.
    # The wells of kit cells are tied by their taps, and a stack on a rail
    # reaches every rail that abuts it.
    set pins [dict create]
    dict for {name part} $parts {
        dict for {port net} [dict get $part nets] {
            if {[is_kit $part] && [llength [dict get $part pins $port]] == 0} continue
            dict lappend pins $net [list $name $port]
        }
    }
    set landed [dict get $block landed]
    dict for {net list} $pins {
        if {[llength $list] < 2 && $net ni [dict get $block ports]} continue
        set reached {}
        if {[dict exists $landed $net]} {
            foreach pin [dict get $landed $net] {
                lappend reached [join_root joins $pin]
            }
        }
        foreach pin $list {
            if {[join_root joins $pin] ni $reached} {
                bamres::fail "$cell: port [lindex $pin 1] of [lindex $pin 0] on net $net is not landed"
            }
        }
    }
    foreach port [dict get $block ports] {
        if {![dict exists $pins $port]} {
            bamres::fail "$cell: port $port reaches no part"
        }
    }

    # Check that each net's routing lands on a part and is one piece
    set by_net [dict create]
    foreach route $routes {
        lassign $route net kind owner layer a b c d
        dict lappend by_net $net [list $layer $a $b $c $d]
    }
    foreach net [dict keys $by_net] {
        if {![dict exists $landed $net]} {
            bamres::fail "$cell: net $net is routed but lands on no part"
        }
    }
    dict for {net shapes} $by_net {
        set groups [lsort -unique [connect $shapes]]
        if {[llength $groups] > 1} {
            bamres::fail "$cell: the routing of $net is in [llength $groups] pieces"
        }
    }

    # Refuse two nets closer than the spacing of their metal
    set count [llength $routes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $routes $i] net_a kind_a owner_a layer_a
        if {$layer_a ni $metals} continue
        set box_a [lrange [lindex $routes $i] 4 7]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $routes $j] net_b kind_b owner_b layer_b
            if {$layer_b ne $layer_a || $net_b eq $net_a} continue
            if {[gap $box_a [lrange [lindex $routes $j] 4 7]] < [dict get $min_space $layer_a]} {
                lassign $box_a a b
                bamres::fail "$cell: $layer_a of $net_a near ([bamres::um $a], [bamres::um $b]) um comes within\
                        [bamres::um [dict get $min_space $layer_a]] um of $layer_a of $net_b"
            }
        }
    }

    # Refuse wires near the parts' metal, which they reach only through stacks
    foreach route $routes {
        lassign $route net kind owner layer
        if {$kind ne "wire" || $layer ni $metals} continue
        set box [lrange $route 4 7]
        dict for {name part} $parts {
            foreach shape [dict get $part metal] {
                if {[lindex $shape 0] ne $layer} continue
                if {[gap $box [lrange $shape 1 4]] < [dict get $min_space $layer]} {
                    lassign $box a b
                    bamres::fail "$cell: $layer of $net near ([bamres::um $a], [bamres::um $b]) um comes within\
                            [bamres::um [dict get $min_space $layer]] um of $layer of $name"
                }
            }
        }
    }

    # Put the outline on the grid, with the ring's margins
    set outlines {}
    dict for {name part} $parts {
        if {$name ne "ring"} {
            lappend outlines [list x {*}[dict get $part outline]]
        }
    }
    lassign [dict get $block margins] mx my
    lassign [bamres::extent $outlines] px0 py0 px1 py1
    set extent [list [expr {$px0 - $mx}] [expr {$py0 - $my}] [expr {$px1 + $mx}] [expr {$py1 + $my}]]

    # Refuse routing in the halo
    foreach route $routes {
        lassign $route net kind owner layer a b c d
        lassign $extent x0 y0 x1 y1
        if {$a < $x0 + $halo || $b < $y0 + $halo || $c > $x1 - $halo || $d > $y1 - $halo} {
            bamres::fail "$cell: $layer of $net near ([bamres::um $a], [bamres::um $b]) um reaches into the halo\
                    of the block's outline"
        }
    }

    # Gather the parts, the ring, the kit cells and the routing
    set shapes {}
    set devices {}
    set rings {}
    set instances {}
    dict for {name part} $parts {
        lappend shapes {*}[dict get $part shapes]
        lappend devices {*}[dict get $part devices]
        lappend rings {*}[dict get $part rings]
        if {[is_kit $part]} {
            lappend instances [dict get $part instance]
        }
    }
    foreach route $routes {
        lappend shapes [lrange $route 3 7]
    }
    set plan [dict create cell $cell primitive block shapes $shapes labels [dict get $block labels] \
            ports [dict get $block ports] devices $devices units {} rings $rings extent $extent \
            instances $instances]
    return [bamres::place $plan 0]
}

# Root of a pin in the joins that check_kit_parts returns
proc bamres::block::join_root {joins_name pin} {
    upvar 1 $joins_name joins
    while {[dict exists $joins $pin] && [dict get $joins $pin] ne $pin} {
        set pin [dict get $joins $pin]
    }
    return $pin
}

# Check the kit cells of a block: their p-wells and ground rails lie on
# the ring's net, metal of two cells keeps its spacing unless it joins one
# net, and every cell but a tap has a tap of its row in reach. Returns the
# pins that abutment joins, each with the pin it joins.
proc bamres::block::check_kit_parts {block} {
    variable min_space
    variable tap_reach
    variable well_space
    set cell [dict get $block cell]
    set kit_parts [dict filter [dict get $block parts] script {name part} {is_kit $part}]
    if {[dict size $kit_parts] == 0} {
        return {}
    }

    # Tie the p-wells and ground rails to the ring's net
    if {[dict get $block ring] eq ""} {
        bamres::fail "$cell: kit cells need the block's p-tap ring, whose net their p-wells share"
    }
    set substrate [lindex [dict get $block parts ring ports] 0]
    dict for {name part} $kit_parts {
        dict for {pin use} [dict get $part uses] {
            set net [dict get $part nets $pin]
            if {$use eq "ground" && $net ne $substrate} {
                bamres::fail "$cell: $name has $net on its ground pin $pin, but its p-well is the substrate of the\
                        ring's net $substrate"
            }
        }
    }

    # Merge the n-wells that touch, and keep the others apart
    set wells {}
    dict for {name part} $kit_parts {
        foreach well [dict get $part wells] {
            if {[lindex $well 0] eq "nwell"} {
                lappend wells [list nwell {*}[lrange $well 1 4] $name]
            }
        }
    }
    set merged [connect $wells]
    foreach well $wells group $merged {
        foreach other $wells other_group $merged {
            if {$group == $other_group} continue
            if {[gap [lrange $well 1 4] [lrange $other 1 4]] < [dict get $well_space nwell]} {
                bamres::fail "$cell: the n-wells of [lindex $well 5] and [lindex $other 5] come within\
                        [bamres::um [dict get $well_space nwell]] um of each other"
            }
        }
    }

    # Compare the metal of every two kit cells that come near each other.
    # Metal of one net is let pass, because at an abutment the kit's shapes
    # meet through a third one and may stand closer than the spacing.
    set joins [dict create]
    set names [dict keys $kit_parts]
    foreach a $names {
        set part_a [dict get $kit_parts $a]
        foreach b [lrange $names [expr {[lsearch -exact $names $a] + 1}] end] {
            set part_b [dict get $kit_parts $b]
            if {[gap [dict get $part_a outline] [dict get $part_b outline]] > 1000} continue
            foreach shape_a [dict get $part_a metal] {
                lassign $shape_a layer
                set group_a [lindex $shape_a 5]
                set net_a [expr {[dict exists $part_a nets $group_a] ? [dict get $part_a nets $group_a] : ""}]
                foreach shape_b [dict get $part_b metal] {
                    if {[lindex $shape_b 0] ne $layer} continue
                    set distance [gap [lrange $shape_a 1 4] [lrange $shape_b 1 4]]
                    if {$distance >= [dict get $min_space $layer]} continue
                    set group_b [lindex $shape_b 5]
                    set net_b [expr {[dict exists $part_b nets $group_b] ? [dict get $part_b nets $group_b] : ""}]
                    if {$net_a ne "" && $net_a eq $net_b} {
                        if {$distance == 0} {
                            set root_a [join_root joins [list $a $group_a]]
                            set root_b [join_root joins [list $b $group_b]]
                            if {$root_a ne $root_b} {dict set joins $root_a $root_b}
                        }
                        continue
                    }
                    if {$distance == 0 && $net_a ne "" && $net_b ne ""} {
                        bamres::fail "$cell: $layer of $group_a of $a on $net_a touches $layer of $group_b of $b on $net_b"
                    }
                    bamres::fail "$cell: $layer of $a comes within [bamres::um [dict get $min_space $layer]] um of\
                            $layer of $b"
                }
            }
        }
    }

    # Find the rows of abutting cells at one height and in one orientation,
    # and the distance of each cell from the nearest tap of its row
    set rows [dict create]
    dict for {name part} $kit_parts {
        lassign [dict get $part outline] x0 y0 x1 y1
        set flipped [expr {[string first y [dict get $part mirror]] >= 0}]
        dict lappend rows [list $y0 $flipped] [list $x0 $x1 $name [dict get $part tap]]
    }
    dict for {key members} $rows {
        set runs {}
        set run {}
        set end {}
        foreach member [lsort -integer -index 0 $members] {
            if {$run ne "" && [lindex $member 0] != $end} {
                lappend runs $run
                set run {}
            }
            lappend run $member
            set end [lindex $member 1]
        }
        lappend runs $run
        foreach run $runs {
            set taps {}
            foreach member $run {
                if {[lindex $member 3]} {lappend taps [lrange $member 0 1]}
            }
            foreach member $run {
                lassign $member x0 x1 name tap
                if {$tap} continue
                if {[llength $taps] == 0} {
                    bamres::fail "$cell: $name has no tap in its row of abutting kit cells"
                }

                # Judge the cell's ends and every point midway between two
                # taps that lies inside it
                set points [list $x0 $x1]
                foreach left [lrange $taps 0 end-1] right [lrange $taps 1 end] {
                    set middle [expr {([lindex $left 1] + [lindex $right 0]) / 2}]
                    if {$middle > $x0 && $middle < $x1} {lappend points $middle}
                }
                set far 0
                foreach x $points {
                    set near {}
                    foreach box $taps {
                        lassign $box tx0 tx1
                        set distance [expr {max($tx0 - $x, $x - $tx1, 0)}]
                        if {$near eq "" || $distance < $near} {set near $distance}
                    }
                    set far [expr {max($far, $near)}]
                }
                if {$far > $tap_reach} {
                    bamres::fail "$cell: $name lies up to [bamres::um $far] um from the nearest tap of its row, past the\
                            kit's [bamres::um $tap_reach] um"
                }
            }
        }
    }
    return $joins
}

# Build a block inside Magic: planner is a command that returns the
# block's plan. Prints one line and returns the exit status.
proc bamres::block::main {cell planner source} {
    set kit sky130A
    if {[info exists ::env(BAMRES_KIT)]} {set kit $::env(BAMRES_KIT)}
    set build build
    if {[info exists ::env(BAMRES_BUILD)]} {set build $::env(BAMRES_BUILD)}
    set failed [catch {
        foreach output [bamres::outputs $cell $build] {
            file delete -force $output
        }
        bamres::check_kit $kit
        if {[tech name] ne $kit} {
            bamres::fail "$cell: Magic runs technology '[tech name]', not kit '$kit'"
        }
        bamres::make_plan $cell $planner $build $source
    } result options]
    if {$failed} {
        if {[dict get $options -errorcode] ne "BAMRES"} {
            set result "bamres: $cell: internal error: [dict get $options -errorinfo]"
        }
        puts stderr $result
        return 1
    }
    puts "bamres: built [dict get $result report]"
    return 0
}
