# Common-centroid assignment

namespace eval bamres::centroid {}

# Turn a pattern, written top row first with one letter for each unit, into
# rows of capacitor indices with the bottom row first.
proc bamres::centroid::parse {cell pattern count} {
    set letters [lrange {A B C D} 0 [expr {$count - 1}]]
    if {[llength $pattern] == 0} {
        bamres::fail "$cell: the pattern has no rows"
    }
    set width [string length [lindex $pattern 0]]
    set rows {}
    foreach text $pattern {
        if {[string length $text] != $width} {
            bamres::fail "$cell: pattern row '$text' is not [expr {$width}] units long"
        }
        set row {}
        foreach letter [split $text {}] {
            set index [lsearch -exact $letters $letter]
            if {$index < 0} {
                bamres::fail "$cell: pattern letter '$letter' names no capacitor (use [join $letters {, }])"
            }
            lappend row $index
        }
        set rows [linsert $rows 0 $row]
    }
    set counts [counts $rows $count]
    foreach letter $letters number $counts {
        if {$number == 0} {
            bamres::fail "$cell: capacitor $letter has no unit in the pattern"
        }
    }
    return $rows
}

proc bamres::centroid::counts {rows count} {
    set counts [lrepeat $count 0]
    foreach row $rows {
        foreach index $row {
            lset counts $index [expr {[lindex $counts $index] + 1}]
        }
    }
    return $counts
}

# Centroid of each capacitor from the unit centres, as {x y} in nanometres
proc bamres::centroid::centroids {units count} {
    set sums [lrepeat $count {0 0 0}]
    foreach unit $units {
        lassign $unit index x y
        lassign [lindex $sums $index] sx sy n
        lset sums $index [list [expr {$sx + $x}] [expr {$sy + $y}] [expr {$n + 1}]]
    }
    set result {}
    foreach sum $sums {
        lassign $sum sx sy n
        if {$n == 0} {
            lappend result {}
        } else {
            lappend result [list [expr {double($sx) / $n}] [expr {double($sy) / $n}]]
        }
    }
    return $result
}

# Distance of each centroid from the array centre, in unit pitches. A
# capacitor further away than the tolerance is rejected.
proc bamres::centroid::check {cell names units centre pitch_x pitch_y tolerance} {
    lassign $centre cx cy
    set offsets {}
    foreach name $names point [centroids $units [llength $names]] {
        lassign $point x y
        set offset [expr {hypot(($x - $cx) / $pitch_x, ($y - $cy) / $pitch_y)}]
        if {$offset > $tolerance + 1e-9} {
            bamres::fail [format "%s: the centroid of %s lies %.3f unit pitches from the array centre (at most %s)" \
                    $cell $name $offset $tolerance]
        }
        lappend offsets $offset
    }
    return $offsets
}
