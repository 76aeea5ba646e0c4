# Cells placed edge to edge

namespace eval bamres::abut {
    variable keys {primitive cells}

    # Folder of the parameter files that an abutment reads
    variable folder cells
}

# Place the named cells of the parameter folder side by side, their
# outlines touching, and flatten them into one cell. Every net, port and
# instance takes the name of its cell as a prefix.
proc bamres::abut::plan {cell params} {
    variable keys
    variable folder

    # Read parameters
    bamres::check_keys $cell $params $keys
    set names [bamres::require $cell $params cells]
    if {[llength $names] < 2} {
        bamres::fail "$cell: an abutment places two or more cells, not [llength $names]"
    }

    set shapes {}
    set labels {}
    set ports {}
    set devices {}
    set rings {}
    set x 0
    set height 0
    foreach name $names {
        set path [file join $folder $name.tcl]
        set inner [bamres::read_params $path]
        if {[dict get $inner primitive] eq "abut"} {
            bamres::fail "$cell: $name is itself an abutment"
        }
        set part [bamres::plan $name $inner]
        lassign [dict get $part bbox] x0 y0 x1 y1
        lappend shapes {*}[bamres::shift [dict get $part shapes] $x 0]
        foreach label [dict get $part labels] {
            lassign $label text layer a b c d
            lappend labels [list ${name}_$text $layer [expr {$a + $x}] $b [expr {$c + $x}] $d]
        }
        foreach port [dict get $part ports] {
            lappend ports ${name}_$port
        }
        foreach device [dict get $part devices] {
            lassign $device instance nets model values
            lappend devices [list X${name}_[string range $instance 1 end] \
                    [lmap net $nets {string cat ${name}_ $net}] $model $values]
        }
        foreach ring [dict get $part rings] {
            lassign $ring kind box
            lassign $box a b c d
            lappend rings [list $kind [list [expr {$a + $x}] $b [expr {$c + $x}] $d]]
        }
        set x [expr {$x + $x1}]
        set height [expr {max($height, $y1)}]
    }

    set plan [dict create cell $cell primitive abut shapes $shapes labels $labels ports $ports \
            devices $devices units {} rings $rings extent [list 0 0 $x $height]]
    return [bamres::place $plan 0]
}
