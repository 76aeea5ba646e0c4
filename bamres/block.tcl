# Blocks of placed cells

namespace eval bamres::block {
    variable metals {metal1 metal2 metal3 metal4}
    variable cuts {via1 via2 via3}
    variable min_width {metal1 140 metal2 140 metal3 300 metal4 300}
    variable min_space {metal1 140 metal2 140 metal3 300 metal4 300}

    # Via stack pads as width and height on each metal, and the cut between
    # each metal and the next. The metal3 and metal4 pads are large enough
    # for the minimum area of 0.24 um2 with no wire attached.
    variable pads {metal1 {260 320} metal2 {370 280} metal3 {400 600} metal4 {600 400}}
    variable cut_size {via1 260 via2 280 via3 320}
    variable halo 670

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
    return [dict create cell $cell ports $ports folder $folder parts {} routes {} labels {} \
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

    # Check the name and the position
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

    # Refuse an outline that overlaps another
    lassign [dict get $plan bbox] bx0 by0 bx1 by1
    set outline [list [expr {$x + $bx0}] [expr {$y + $by0}] [expr {$x + $bx1}] [expr {$y + $by1}]]
    dict for {other part} [dict get $block parts] {
        lassign [dict get $part outline] ox0 oy0 ox1 oy1
        lassign $outline ax0 ay0 ax1 ay1
        if {$ax0 < $ox1 && $ox0 < $ax1 && $ay0 < $oy1 && $oy0 < $ay1} {
            bamres::fail "$block_cell: $name overlaps $other"
        }
    }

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
    set part [dict create cell $cell outline $outline shapes $shapes labels $labels ports $ports \
            nets $map devices $devices rings $rings]
    dict set part metal [metal_of $shapes]
    dict set block parts $name $part
    return $outline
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
    set links {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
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

# Via stack between two metals, centred at x, y: a pad on every metal and
# the cuts between them
proc bamres::block::stack {from to x y} {
    variable metals
    variable pads
    variable cut_size
    set i [lsearch -exact $metals $from]
    set j [lsearch -exact $metals $to]
    if {$i > $j} {lassign [list $i $j] j i}
    set shapes {}
    for {set k $i} {$k <= $j} {incr k} {
        set layer [lindex $metals $k]
        lassign [dict get $pads $layer] w h

        # Under metal4 the metal3 pad lies along it, so that a stack fits a
        # metal4 trunk as narrow as the pad
        if {$layer eq "metal3" && $k < $j} {
            lassign [list $w $h] h w
        }
        lappend shapes [list $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]]
        if {$k < $j} {
            set cut via[expr {$k + 1}]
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
        bamres::fail "$block_cell: $name has no port '$port' (ports: [join [dict get $part ports]])"
    }
    set actual [dict get $part nets $port]
    if {$actual ne $net} {
        bamres::fail "$block_cell: port $port of $name is on net $actual, not $net"
    }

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

    # Refuse a pad near other metal; only the port's group may touch it
    foreach pad $shapes {
        set kind [lindex $pad 0]
        if {$kind ni $metals} continue
        dict for {other other_part} [dict get $block parts] {
            foreach shape [dict get $other_part metal] {
                lassign $shape layer a b c d index
                if {$layer ne $kind || ($other eq $name && $index == $group)} continue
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

    # Collect the parts' outlines and shapes
    set outlines {}
    set contents {}
    dict for {name part} [dict get $block parts] {
        lappend outlines [list x {*}[dict get $part outline]]
        lappend contents {*}[dict get $part shapes]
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
    set part [dict create cell ring outline $box shapes $shapes labels $labels ports [list $net] \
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
# clearance to their shapes allows.
proc bamres::block::ring_margin {pitch low high inner_low inner_high} {
    variable halo
    variable ring_clearance
    set t [set ::bamres::device::tap_height]
    set inset [expr {min($inner_low - $low, $high - $inner_high) - $ring_clearance}]
    return [bamres::snap_up [expr {$t + $halo - max(0, $inset)}] $pitch]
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

    # Collect the pins of every net, and check those that must be landed
    set pins [dict create]
    dict for {name part} $parts {
        dict for {port net} [dict get $part nets] {
            dict lappend pins $net [list $name $port]
        }
    }
    set landed [dict get $block landed]
    dict for {net list} $pins {
        if {[llength $list] < 2 && $net ni [dict get $block ports]} continue
        foreach pin $list {
            if {![dict exists $landed $net] || $pin ni [dict get $landed $net]} {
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

    # Gather the parts, the ring and the routing
    set shapes {}
    set devices {}
    set rings {}
    dict for {name part} $parts {
        lappend shapes {*}[dict get $part shapes]
        lappend devices {*}[dict get $part devices]
        lappend rings {*}[dict get $part rings]
    }
    foreach route $routes {
        lappend shapes [lrange $route 3 7]
    }
    set plan [dict create cell $cell primitive block shapes $shapes labels [dict get $block labels] \
            ports [dict get $block ports] devices $devices units {} rings $rings extent $extent]
    return [bamres::place $plan 0]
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
