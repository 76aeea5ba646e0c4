# Tap and deep n-well rings

namespace eval bamres::ring {
    variable keys {primitive kind box around net}
    variable kinds {ptap ntap dnw}
    variable halo 670

    # Deep n-well ring after the kit's rules: the deep n-well reaches 1.03 um
    # under the n-well ring (nwell.6) and the n-well 0.4 um beyond it
    variable dnw_inside 1030
    variable dnw_outside 400
    variable dnw_gap 500
    variable dnw_keepout 3830
    variable box_min 1000
}

# Closed tap ring whose outer edge is x0 y0 x1 y1: a tap of kind ptap or
# ntap 0.41 um wide, its contacts along each side short of the corners, and
# li all round. Returns the shapes.
proc bamres::ring::tap {kind x0 y0 x1 y1} {
    set t [set ::bamres::device::tap_height]
    set diff [dict get {ptap psd ntap nsd} $kind]
    set cut [dict get {ptap psc ntap nsc} $kind]
    set sides [list $x0 $y0 $x1 [expr {$y0 + $t}] $x0 [expr {$y1 - $t}] $x1 $y1 \
            $x0 $y0 [expr {$x0 + $t}] $y1 [expr {$x1 - $t}] $y0 $x1 $y1]
    set shapes {}
    foreach {a b c d} $sides {
        lappend shapes [bamres::device::box $diff $a $b $c $d]
    }

    # li reaches 0.08 um past the ends of every contact (li.5)
    lappend shapes [bamres::device::box locali [expr {$x0 + 40}] [expr {$y0 + 120}] [expr {$x1 - 40}] [expr {$y0 + 290}]]
    lappend shapes [bamres::device::box locali [expr {$x0 + 40}] [expr {$y1 - 290}] [expr {$x1 - 40}] [expr {$y1 - 120}]]
    lappend shapes [bamres::device::box locali [expr {$x0 + 120}] [expr {$y0 + 40}] [expr {$x0 + 290}] [expr {$y1 - 40}]]
    lappend shapes [bamres::device::box locali [expr {$x1 - 290}] [expr {$y0 + 40}] [expr {$x1 - 120}] [expr {$y1 - 40}]]
    lappend shapes [bamres::device::box $cut [expr {$x0 + 120}] [expr {$y0 + 120}] [expr {$x1 - 120}] [expr {$y0 + 290}]]
    lappend shapes [bamres::device::box $cut [expr {$x0 + 120}] [expr {$y1 - 290}] [expr {$x1 - 120}] [expr {$y1 - 120}]]
    lappend shapes [bamres::device::box $cut [expr {$x0 + 120}] [expr {$y0 + 530}] [expr {$x0 + 290}] [expr {$y1 - 530}]]
    lappend shapes [bamres::device::box $cut [expr {$x1 - 290}] [expr {$y0 + 530}] [expr {$x1 - 120}] [expr {$y1 - 530}]]
    return $shapes
}

# Metal1 pad on the bottom side of a tap ring whose outer edge is at y0,
# at x. Returns the shapes and the pad's box for a label.
proc bamres::ring::pad {x y0} {
    set shapes [bamres::device::li_m1 $x [expr {$y0 + 120}] [expr {$y0 + 290}]]
    return [list $shapes [lrange [lindex $shapes 1] 1 4]]
}

# Deep n-well ring around a box: the box is painted p-well, the n-well ring
# stands dnw_gap beyond it with a closed n-tap ring in it, and the deep
# n-well spans the box and reaches under the n-well ring. Returns shapes,
# the outer box and the n-tap ring's outer edge.
proc bamres::ring::dnw {x0 y0 x1 y1} {
    variable dnw_inside
    variable dnw_outside
    variable dnw_gap
    set t [set ::bamres::device::tap_height]
    set hx0 [expr {$x0 - $dnw_gap}]
    set hy0 [expr {$y0 - $dnw_gap}]
    set hx1 [expr {$x1 + $dnw_gap}]
    set hy1 [expr {$y1 + $dnw_gap}]
    set dx0 [expr {$hx0 - $dnw_inside}]
    set dy0 [expr {$hy0 - $dnw_inside}]
    set dx1 [expr {$hx1 + $dnw_inside}]
    set dy1 [expr {$hy1 + $dnw_inside}]
    set ox0 [expr {$dx0 - $dnw_outside}]
    set oy0 [expr {$dy0 - $dnw_outside}]
    set ox1 [expr {$dx1 + $dnw_outside}]
    set oy1 [expr {$dy1 + $dnw_outside}]

    set shapes {}
    lappend shapes [bamres::device::box dnwell $dx0 $dy0 $dx1 $dy1]
    lappend shapes [bamres::device::box pwell $hx0 $hy0 $hx1 $hy1]
    lappend shapes [bamres::device::box nwell $ox0 $oy0 $ox1 $hy0]
    lappend shapes [bamres::device::box nwell $ox0 $hy1 $ox1 $oy1]
    lappend shapes [bamres::device::box nwell $ox0 $hy0 $hx0 $hy1]
    lappend shapes [bamres::device::box nwell $hx1 $hy0 $ox1 $hy1]

    # n-tap centred in the n-well band
    set inset [expr {(($hx0 - $ox0 - $t) / 10) * 5}]
    set tap [list [expr {$ox0 + $inset}] [expr {$oy0 + $inset}] [expr {$ox1 - $inset}] [expr {$oy1 - $inset}]]
    lappend shapes {*}[tap ntap {*}$tap]
    return [dict create shapes $shapes outer [list $ox0 $oy0 $ox1 $oy1] tap $tap]
}

# Ring of one kind around an empty box of a width and a height, or around a
# cell of the parameter folder, which is drawn inside it
proc bamres::ring::plan {cell params} {
    variable keys
    variable kinds
    variable halo
    variable dnw_keepout
    variable box_min

    # Read parameters
    bamres::check_keys $cell $params $keys
    set kind [bamres::require $cell $params kind]
    if {$kind ni $kinds} {
        bamres::fail "$cell: kind = '$kind' must be one of [join $kinds {, }]"
    }
    if {[dict exists $params box] == [dict exists $params around]} {
        bamres::fail "$cell: give either box or around"
    }
    set net [dict get {ptap vss ntap vdd dnw dnw} $kind]
    if {[dict exists $params net]} {
        set net [dict get $params net]
        if {![regexp {^[a-z][a-z0-9_]*$} $net]} {
            bamres::fail "$cell: net '$net' must be lower case letters, digits and '_'"
        }
    }

    # Contents: an empty box, or a cell placed at the origin
    set shapes {}
    set labels {}
    set ports {}
    set devices {}
    set rings {}
    if {[dict exists $params box]} {
        set box [dict get $params box]
        if {[llength $box] != 2} {
            bamres::fail "$cell: box = '$box' must be a width and a height in um"
        }
        set w [bamres::length $cell box [lindex $box 0] $box_min]
        set h [bamres::length $cell box [lindex $box 1] $box_min]
    } else {
        set name [dict get $params around]
        set inner [bamres::read_params [file join $::bamres::abut::folder $name.tcl]]
        if {[dict get $inner primitive] in {ring abut}} {
            bamres::fail "$cell: a ring goes around a primitive's cell, not around '$name'"
        }
        set part [bamres::plan $name $inner]
        lassign [dict get $part bbox] x0 y0 w h
        set shapes [dict get $part shapes]
        set labels [dict get $part labels]
        set ports [dict get $part ports]
        set devices [dict get $part devices]
        set rings [dict get $part rings]
        if {$net in $ports} {
            bamres::fail "$cell: the ring's net '$net' is a port of $name already"
        }
    }

    # Ring just outside the box
    set t [set ::bamres::device::tap_height]
    set keepouts {}
    if {$kind eq "dnw"} {
        set ring [dnw 0 0 $w $h]
        lappend shapes {*}[dict get $ring shapes]
        set y0 [lindex [dict get $ring tap] 1]
        set x [expr {[lindex [dict get $ring tap] 0] + 600}]
        set keepouts [dict create dnwell $dnw_keepout]
    } else {
        set x0 [expr {-$t}]
        set y0 [expr {-$t}]
        lappend shapes {*}[tap $kind $x0 $y0 [expr {$w + $t}] [expr {$h + $t}]]
        if {$kind eq "ntap"} {
            set s [set ::bamres::device::nwell_surround]
            lappend shapes [bamres::device::box nwell [expr {$x0 - $s}] [expr {$y0 - $s}] \
                    [expr {$w + $t + $s}] [expr {$h + $t + $s}]]
        }
        set x [expr {$x0 + 600}]
    }
    lassign [pad $x $y0] pad_shapes label
    lappend shapes {*}$pad_shapes
    lappend labels [list $net metal1 {*}$label]
    lappend ports $net
    lappend rings [list $kind [list 0 0 $w $h]]
    if {$kind eq "dnw"} {
        lappend rings [list ntap [list 0 0 $w $h]]
    }

    set plan [dict create cell $cell primitive ring shapes $shapes labels $labels \
            ports $ports devices $devices units {} rings $rings]
    dict set plan extent [bamres::extent $shapes]
    return [bamres::place $plan $halo $keepouts]
}
