# Common-centroid MIM array

namespace eval bamres::mim_array {
    # sky130 MIM rules in nm: capm.2a between units on one bottom plate,
    # capm.3 plate surround, and capm.11 from a unit to the metal3 of another
    # plate, which puts units of different capacitors 1480 nm apart.
    variable same_gap 840
    variable surround 140
    variable apart 1340
    variable other_gap 1480

    # Top-plate contact: a band along the side that connects, inset as the
    # kit's generator draws it. Magic counts metal4 over the plate as overlap
    # capacitance to metal3 even under the top plate, so a full-area contact
    # would add about 4 % of the unit value to the extracted netlist.
    variable contact_inset 200
    variable band 800

    # Routing channel between rows. A metal3 tab into it must keep capm.11
    # from the next row, which sets 2040 nm (six vertical grid steps).
    variable row_gap 2040
    variable tab_reach 600
    variable bus_width 400
    variable bus_pitch 700

    # Half of capm.11, so that a unit or plate of a cell abutted on any side
    # stays 1340 nm from this cell's metal3
    variable halo 670

    # Unit sides as the kit's generator allows them
    variable unit_min 2000
    variable unit_max 30000
    variable dummy_min 2000
    # Centroid tolerance in unit pitches. A symmetric pattern lands on the
    # centre exactly. Up to one pitch is allowed where the unit counts make a
    # common centroid impossible, as in a binary-weighted bank.
    variable tolerance 0.01
    variable tolerance_max 1.0

    variable model sky130_fd_pr__cap_mim_m3_1
    variable keys {primitive unit dummy capacitors pattern tolerance}
}

proc bamres::mim_array::plan {cell params} {
    variable halo
    return [bamres::place [layout $cell $params] $halo]
}

# Draw the array without placing it, and give the positions of its buses
proc bamres::mim_array::layout {cell params} {
    variable same_gap
    variable surround
    variable apart
    variable other_gap
    variable contact_inset
    variable band
    variable row_gap
    variable tab_reach
    variable bus_width
    variable bus_pitch
    variable unit_min
    variable unit_max
    variable dummy_min
    variable tolerance
    variable tolerance_max
    variable model
    variable keys

    # Read parameters
    bamres::check_keys $cell $params $keys
    set unit [bamres::length $cell unit [bamres::require $cell $params unit] $unit_min $unit_max]
    set dummy $unit
    if {[dict exists $params dummy]} {
        set dummy [bamres::length $cell dummy [dict get $params dummy] $dummy_min $unit_max]
    }
    set limit $tolerance
    if {[dict exists $params tolerance]} {
        set limit [dict get $params tolerance]
        if {![string is double -strict $limit] || $limit < 0 || $limit > $tolerance_max} {
            bamres::fail "$cell: tolerance = '$limit' must be a number of unit pitches from 0 to $tolerance_max"
        }
    }
    set names [bamres::require $cell $params capacitors]
    if {[llength $names] < 2 || [llength $names] > 4} {
        bamres::fail "$cell: a MIM array holds two to four capacitors, not [llength $names]"
    }
    foreach name $names {
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || $name eq "dum"} {
            bamres::fail "$cell: capacitor name '$name' must be lower case letters, digits and '_', and not 'dum'"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        bamres::fail "$cell: capacitor names repeat"
    }
    set rows [bamres::centroid::parse $cell [bamres::require $cell $params pattern] [llength $names]]
    set nrow [llength $rows]
    set ncol [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength [lsort -unique $row]] > 2} {
            bamres::fail "$cell: a pattern row holds more than two capacitors, which the channel router cannot reach"
        }
    }

    # Place columns; a gap is narrow only where every row has one plate across it
    set xs [list [expr {$dummy + $other_gap}]]
    for {set c 0} {$c < $ncol - 1} {incr c} {
        set gap $same_gap
        foreach row $rows {
            if {[lindex $row $c] != [lindex $row [expr {$c + 1}]]} {set gap $other_gap}
        }
        lappend xs [expr {[lindex $xs end] + $unit + $gap}]
    }
    set right0 [expr {[lindex $xs end] + $unit + $other_gap}]
    set right1 [expr {$right0 + $dummy}]

    # Place rows, bottom first, with a channel below each and above the last
    set ys {}
    for {set p 0} {$p < $nrow} {incr p} {
        lappend ys [expr {$dummy + $row_gap + $p * ($unit + $row_gap)}]
    }
    set top0 [expr {[lindex $ys end] + $unit + $row_gap}]
    set top1 [expr {$top0 + $dummy}]

    set shapes {}
    set units {}
    set devices {}
    set tracks [dict create]
    set half [bamres::snap_down [expr {$unit / 2}] 5]

    # Draw active units row by row
    for {set p 0} {$p < $nrow} {incr p} {
        set row [lindex $rows $p]
        set y [lindex $ys $p]
        set order {}
        foreach index $row {
            if {$index ni $order} {lappend order $index}
        }

        # Share one bottom plate along each run of a capacitor
        set start 0
        for {set c 1} {$c <= $ncol} {incr c} {
            if {$c == $ncol || [lindex $row $c] != [lindex $row $start]} {
                set xa [lindex $xs $start]
                set xb [expr {[lindex $xs [expr {$c - 1}]] + $unit}]
                lappend shapes [list metal3 [expr {$xa - $surround}] [expr {$y - $surround}] \
                        [expr {$xb + $surround}] [expr {$y + $unit + $surround}]]
                set start $c
            }
        }

        for {set c 0} {$c < $ncol} {incr c} {
            set index [lindex $row $c]
            set name [lindex $names $index]
            set x [lindex $xs $c]
            set xc [expr {$x + $half}]
            lappend shapes [list mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]]

            # The first capacitor of a row connects in the channel above, the second below
            if {$index == [lindex $order 0]} {
                set edge [expr {$y + $unit}]
                lappend shapes {*}[band $x $y [expr {$x + $unit}] $edge up]
                lappend shapes [list metal4 [expr {$x + $contact_inset - 5}] [expr {$edge - $contact_inset}] \
                        [expr {$x + $unit - $contact_inset + 5}] [expr {$edge + 700}]]
                lappend shapes [list metal3 [expr {$xc - 300}] $edge [expr {$xc + 300}] [expr {$edge + $tab_reach}]]
                lappend shapes [list via2 [expr {$xc - 140}] [expr {$edge + 260}] [expr {$xc + 140}] [expr {$edge + 540}]]
                set key [list [expr {$p + 1}] low $index]
            } else {
                lappend shapes {*}[band $x $y [expr {$x + $unit}] [expr {$y + $unit}] down]
                lappend shapes [list metal4 [expr {$x + $contact_inset - 5}] [expr {$y - 700}] \
                        [expr {$x + $unit - $contact_inset + 5}] [expr {$y + $contact_inset}]]
                lappend shapes [list metal3 [expr {$xc - 300}] [expr {$y - $tab_reach}] [expr {$xc + 300}] $y]
                lappend shapes [list via2 [expr {$xc - 140}] [expr {$y - 540}] [expr {$xc + 140}] [expr {$y - 260}]]
                set key [list $p high $index]
            }
            dict lappend tracks $key [list $xc [expr {$x + $unit - $contact_inset + 5}]]

            lappend units [list $index [expr {$x + $unit / 2.0}] [expr {$y + $unit / 2.0}]]
            lappend devices [list XC[llength $devices] [list ${name}_top ${name}_bot] $model \
                    [list w [bamres::um $unit] l [bamres::um $unit]]]
        }
    }

    # Check the centroids before anything else is drawn
    set centre [list [expr {([lindex $xs 0] + [lindex $xs end] + $unit) / 2.0}] \
            [expr {([lindex $ys 0] + [lindex $ys end] + $unit) / 2.0}]]
    set offsets [bamres::centroid::check $cell $names $units $centre \
            [expr {$unit + $same_gap}] [expr {$unit + $row_gap}] $limit]

    # Place buses, top plates on the left and bottom plates on the right
    set count [llength $names]
    set bus_bottom [expr {-$surround}]
    set bus_top [expr {$top1 + $surround}]
    set left_bus {}
    set right_bus {}
    for {set k 0} {$k < $count} {incr k} {
        set xl [expr {-$apart - $bus_width - $k * $bus_pitch}]
        set xr [expr {$right1 + $apart + $k * $bus_pitch}]
        lappend left_bus $xl
        lappend right_bus $xr
        lappend shapes [list metal3 $xl $bus_bottom [expr {$xl + $bus_width}] $bus_top]
        lappend shapes [list metal3 $xr $bus_bottom [expr {$xr + $bus_width}] $bus_top]
    }

    # Run tracks through the channels to the buses
    dict for {key points} $tracks {
        lassign $key channel level index
        if {$channel == 0} {
            set base $dummy
        } else {
            set base [expr {[lindex $ys [expr {$channel - 1}]] + $unit}]
        }
        if {$level eq "low"} {
            set m2 [list [expr {$base + 215}] [expr {$base + 585}]]
            set m4 [list [expr {$base + 300}] [expr {$base + 700}]]
        } else {
            set m2 [list [expr {$base + $row_gap - 585}] [expr {$base + $row_gap - 215}]]
            set m4 [list [expr {$base + $row_gap - 700}] [expr {$base + $row_gap - 300}]]
        }
        set first [lindex [lsort -integer -index 0 $points] 0 0]
        set last [lindex [lsort -integer -index 1 $points] end 1]
        set xl [lindex $left_bus $index]
        set xr [lindex $right_bus $index]

        lassign $m2 lo hi
        set mid [expr {($lo + $hi) / 2}]
        lappend shapes [list metal2 [expr {$first - 185}] $lo [expr {$xr + $bus_width}] $hi]
        lappend shapes [list via2 [expr {$xr + 60}] [expr {$mid - 140}] [expr {$xr + 340}] [expr {$mid + 140}]]

        lassign $m4 lo hi
        set mid [expr {($lo + $hi) / 2}]
        lappend shapes [list metal4 $xl $lo $last $hi]
        lappend shapes [list via3 [expr {$xl + 40}] [expr {$mid - 160}] [expr {$xl + 360}] [expr {$mid + 160}]]
    }

    # Draw the dummy ring on one ring-shaped plate
    lappend shapes [list metal3 -$surround -$surround [expr {$right1 + $surround}] [expr {$dummy + $surround}]]
    lappend shapes [list metal3 -$surround [expr {$top0 - $surround}] [expr {$right1 + $surround}] [expr {$top1 + $surround}]]
    lappend shapes [list metal3 -$surround -$surround [expr {$dummy + $surround}] [expr {$top1 + $surround}]]
    lappend shapes [list metal3 [expr {$right0 - $surround}] -$surround [expr {$right1 + $surround}] [expr {$top1 + $surround}]]

    set dummies {}
    lappend dummies [list 0 0 $dummy $dummy down]
    lappend dummies [list $right0 0 $right1 $dummy down]
    lappend dummies [list 0 $top0 $dummy $top1 up]
    lappend dummies [list $right0 $top0 $right1 $top1 up]
    foreach x $xs {
        lappend dummies [list $x 0 [expr {$x + $unit}] $dummy down]
        lappend dummies [list $x $top0 [expr {$x + $unit}] $top1 up]
    }
    foreach y $ys {
        lappend dummies [list 0 $y $dummy [expr {$y + $unit}] left]
        lappend dummies [list $right0 $y $right1 [expr {$y + $unit}] right]
    }
    set ndummy 0
    foreach box $dummies {
        lassign $box x0 y0 x1 y1 side
        lappend shapes [list mimcap $x0 $y0 $x1 $y1]
        lappend shapes {*}[band $x0 $y0 $x1 $y1 $side]

        # Tie the top plate to the plate through a tab on the outer side
        set xc [expr {$x0 + [bamres::snap_down [expr {($x1 - $x0) / 2}] 5]}]
        set yc [expr {$y0 + [bamres::snap_down [expr {($y1 - $y0) / 2}] 5]}]
        switch $side {
            down {
                lappend shapes [list metal3 [expr {$xc - 190}] [expr {$y0 - 550}] [expr {$xc + 190}] $y0]
                lappend shapes [list metal4 [expr {$xc - 165}] [expr {$y0 - 525}] [expr {$xc + 165}] [expr {$y0 + $contact_inset}]]
                lappend shapes [list via3 [expr {$xc - 160}] [expr {$y0 - 520}] [expr {$xc + 160}] [expr {$y0 - 200}]]
            }
            up {
                lappend shapes [list metal3 [expr {$xc - 190}] $y1 [expr {$xc + 190}] [expr {$y1 + 550}]]
                lappend shapes [list metal4 [expr {$xc - 165}] [expr {$y1 - $contact_inset}] [expr {$xc + 165}] [expr {$y1 + 525}]]
                lappend shapes [list via3 [expr {$xc - 160}] [expr {$y1 + 200}] [expr {$xc + 160}] [expr {$y1 + 520}]]
            }
            left {
                lappend shapes [list metal3 [expr {$x0 - 550}] [expr {$yc - 190}] $x0 [expr {$yc + 190}]]
                lappend shapes [list metal4 [expr {$x0 - 525}] [expr {$yc - 165}] [expr {$x0 + $contact_inset}] [expr {$yc + 165}]]
                lappend shapes [list via3 [expr {$x0 - 520}] [expr {$yc - 160}] [expr {$x0 - 200}] [expr {$yc + 160}]]
            }
            right {
                lappend shapes [list metal3 $x1 [expr {$yc - 190}] [expr {$x1 + 550}] [expr {$yc + 190}]]
                lappend shapes [list metal4 [expr {$x1 - $contact_inset}] [expr {$yc - 165}] [expr {$x1 + 525}] [expr {$yc + 165}]]
                lappend shapes [list via3 [expr {$x1 + 200}] [expr {$yc - 160}] [expr {$x1 + 520}] [expr {$yc + 160}]]
            }
        }
        lappend devices [list XD$ndummy {dum dum} $model \
                [list w [bamres::um [expr {$x1 - $x0}]] l [bamres::um [expr {$y1 - $y0}]]]]
        incr ndummy
    }

    # Label ports on the buses and the ring
    set labels {}
    set ports {}
    foreach name $names xl $left_bus xr $right_bus {
        lappend labels [list ${name}_top metal3 $xl [expr {$bus_top - $bus_width}] [expr {$xl + $bus_width}] $bus_top]
        lappend labels [list ${name}_bot metal3 $xr [expr {$bus_top - $bus_width}] [expr {$xr + $bus_width}] $bus_top]
        lappend ports ${name}_top ${name}_bot
    }
    lappend labels [list dum metal3 -$surround -$surround [expr {-$surround + 400}] [expr {-$surround + 400}]]
    lappend ports dum

    set extent [list [lindex $left_bus end] -550 [expr {[lindex $right_bus end] + $bus_width}] [expr {$top1 + 550}]]
    set plan [dict create cell $cell primitive mim_array shapes $shapes labels $labels \
            ports $ports devices $devices units $units extent $extent \
            counts [bamres::centroid::counts $rows $count] offsets $offsets \
            dummies $ndummy unit_nm $unit left_bus $left_bus right_bus $right_bus \
            bus_bottom $bus_bottom bus_width $bus_width inside [list 0 $right1] \
            corner_tab [bamres::snap_down [expr {$dummy / 2}] 5]]
    return $plan
}

# Top-plate contact band of a unit along one side, with its metal4
proc bamres::mim_array::band {x0 y0 x1 y1 side} {
    variable contact_inset
    variable band
    set a [expr {$x0 + $contact_inset}]
    set b [expr {$y0 + $contact_inset}]
    set c [expr {$x1 - $contact_inset}]
    set d [expr {$y1 - $contact_inset}]
    switch $side {
        up {set b [expr {$d - $band}]}
        down {set d [expr {$b + $band}]}
        left {set c [expr {$a + $band}]}
        right {set a [expr {$c - $band}]}
    }
    return [list [list metal4 [expr {$a - 5}] [expr {$b - 5}] [expr {$c + 5}] [expr {$d + 5}]] \
            [list mimcc $a $b $c $d]]
}
