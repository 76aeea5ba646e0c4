# BAMRES core

package require Tcl 8.6
package provide bamres 0.1

namespace eval bamres {
    # Lengths are integers in nanometres. The BAMRES grid is the track pitch of
    # sky130_fd_sc_hd, and the manufacturing grid is the kit's 5 nm.
    variable grid_x 460
    variable grid_y 340
    variable mfg_grid 5
    variable kits {sky130A}
    variable primitives {mim_array res_array res_trim cap_trim mos_pair ring abut}
    variable kit_checked {}
}

proc bamres::fail {message} {
    return -code error -errorcode BAMRES "bamres: $message"
}

# Units

proc bamres::nm {value} {
    return [expr {int(round($value * 1000.0))}]
}

proc bamres::um {nm} {
    set text [format %.3f [expr {$nm / 1000.0}]]
    set text [string trimright [string trimright $text 0] .]
    if {$text in {"" "-0"}} {set text 0}
    return $text
}

proc bamres::snap_up {value pitch} {
    return [expr {(($value + $pitch - 1) / $pitch) * $pitch}]
}

proc bamres::snap_down {value pitch} {
    return [expr {($value / $pitch) * $pitch}]
}

proc bamres::on_grid {x y} {
    variable grid_x
    variable grid_y
    return [expr {$x % $grid_x == 0 && $y % $grid_y == 0}]
}

# Parameter files

proc bamres::read_params {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: cannot read the parameter file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Drop comment lines, so that a generated file can carry its header
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        fail "$path: the file is not a Tcl dictionary of keys and values"
    }

    # Refuse a repeated key, which a dictionary would take silently at its last value
    set seen {}
    foreach {key value} $body {
        if {$key in $seen} {
            fail "$path: key '$key' is given more than once"
        }
        lappend seen $key
    }
    if {![dict exists $body primitive]} {
        fail "$path: missing key 'primitive'"
    }
    return $body
}

proc bamres::cell_name {path} {
    set name [file rootname [file tail $path]]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail "$path: cell name '$name' must be lower case letters, digits and '_'"
    }
    return $name
}

proc bamres::require {cell params key} {
    if {![dict exists $params $key]} {
        fail "$cell: missing key '$key'"
    }
    return [dict get $params $key]
}

proc bamres::check_keys {cell params allowed} {
    foreach key [dict keys $params] {
        if {$key ni $allowed} {
            fail "$cell: unknown key '$key' (allowed: [join $allowed {, }])"
        }
    }
}

# Read a length in micrometres and return it in nanometres
proc bamres::length {cell key value {minimum_nm 1} {maximum_nm {}}} {
    variable mfg_grid
    if {![string is double -strict $value]} {
        fail "$cell: $key = '$value' is not a number"
    }
    set exact [expr {$value * 1000.0}]
    set nm [expr {int(round($exact))}]
    if {abs($exact - $nm) > 1e-6 || $nm % $mfg_grid != 0} {
        fail "$cell: $key = $value um is off the [um $mfg_grid] um manufacturing grid"
    }
    if {$nm < $minimum_nm} {
        fail "$cell: $key = $value um is below the minimum of [um $minimum_nm] um"
    }
    if {$maximum_nm ne "" && $nm > $maximum_nm} {
        fail "$cell: $key = $value um is above the maximum of [um $maximum_nm] um"
    }
    return $nm
}

# Kit

proc bamres::check_kit {kit} {
    variable kits
    variable kit_checked
    if {$kit ni $kits} {
        fail "kit '$kit' is not supported (supported: [join $kits {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdir [file join $::env(PDK_ROOT) $kit]]} {
        fail "kit '$kit' is not installed under PDK_ROOT"
    }
    set kit_checked $kit
    return $kit
}

# Netlist writer

proc bamres::netlist_text {name ports devices {source {}} {notes {}}} {
    set lines {}
    if {$source ne ""} {
        lappend lines "* $name, written by bamres from $source"
    } else {
        lappend lines "* $name, written by bamres"
    }
    foreach note $notes {
        lappend lines "* $note"
    }
    lappend lines [wrap_line ".subckt $name [join $ports]"]
    foreach device $devices {
        lassign $device instance nets model values
        set words [list $instance {*}$nets $model]
        dict for {key value} $values {
            lappend words "$key=$value"
        }
        lappend lines [wrap_line [join $words]]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

proc bamres::wrap_line {line {width 100}} {
    if {[string length $line] <= $width} {return $line}
    set out {}
    set current {}
    foreach word [split $line] {
        if {$current ne "" && [string length "$current $word"] > $width} {
            lappend out $current
            set current "+ $word"
        } elseif {$current eq ""} {
            set current $word
        } else {
            append current " $word"
        }
    }
    lappend out $current
    return [join $out \n]
}

# Area report

proc bamres::area_line {name width_nm height_nm} {
    set area [format %.4f [expr {$width_nm * $height_nm / 1.0e6}]]
    return "$name width_um [um $width_nm] height_um [um $height_nm] area_um2 $area"
}

# Primitive dispatch

proc bamres::plan {cell params} {
    variable primitives
    set primitive [dict get $params primitive]
    if {$primitive ni $primitives} {
        fail "$cell: unknown primitive '$primitive' (known: [join $primitives {, }])"
    }
    return [${primitive}::plan $cell $params]
}

# Move a finished plan so that its outline starts at the origin and lies on the
# grid, with a halo that keeps abutted cells apart. Layers named in keepouts
# keep their own, larger distance from the outline.
proc bamres::place {plan halo {keepouts {}}} {
    variable grid_x
    variable grid_y
    lassign [dict get $plan extent] x0 y0 x1 y1
    set left $halo
    set right $halo
    set bottom $halo
    set top $halo
    foreach shape [dict get $plan shapes] {
        lassign $shape layer a b c d
        if {![dict exists $keepouts $layer]} continue
        set keep [dict get $keepouts $layer]
        set left [expr {max($left, $keep - ($a - $x0))}]
        set bottom [expr {max($bottom, $keep - ($b - $y0))}]
        set right [expr {max($right, $keep - ($x1 - $c))}]
        set top [expr {max($top, $keep - ($y1 - $d))}]
    }
    set width [snap_up [expr {$x1 - $x0 + $left + $right}] $grid_x]
    set height [snap_up [expr {$y1 - $y0 + $bottom + $top}] $grid_y]
    set dx [expr {[snap_down [expr {$left + ($width - ($x1 - $x0) - $left - $right) / 2}] 5] - $x0}]
    set dy [expr {[snap_down [expr {$bottom + ($height - ($y1 - $y0) - $bottom - $top) / 2}] 5] - $y0}]

    dict set plan shapes [shift [dict get $plan shapes] $dx $dy]
    set labels {}
    foreach label [dict get $plan labels] {
        lassign $label text layer a b c d
        lappend labels [list $text $layer [expr {$a + $dx}] [expr {$b + $dy}] \
                [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    set units {}
    foreach unit [dict get $plan units] {
        lassign $unit index x y
        lappend units [list $index [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    set rings {}
    if {[dict exists $plan rings]} {
        foreach ring [dict get $plan rings] {
            lassign $ring kind box
            lassign $box a b c d
            lappend rings [list $kind [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]]
        }
    }
    if {[dict exists $plan instances]} {
        set instances {}
        foreach instance [dict get $plan instances] {
            lassign $instance name cell x y
            lappend instances [lreplace $instance 2 3 [expr {$x + $dx}] [expr {$y + $dy}]]
        }
        dict set plan instances $instances
    }
    dict set plan labels $labels
    dict set plan units $units
    dict set plan rings $rings
    dict set plan bbox [list 0 0 $width $height]
    dict set plan area_um2 [expr {$width * $height / 1.0e6}]
    return $plan
}

# Move a list of shapes
proc bamres::shift {shapes dx dy} {
    set moved {}
    foreach shape $shapes {
        lassign $shape layer a b c d
        lappend moved [list $layer [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    return $moved
}

# Bounding box of a list of shapes
proc bamres::extent {shapes} {
    set x0 {}
    foreach shape $shapes {
        lassign $shape layer a b c d
        if {$x0 eq ""} {
            lassign [list $a $b $c $d] x0 y0 x1 y1
        } else {
            set x0 [expr {min($x0, $a)}]
            set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]
            set y1 [expr {max($y1, $d)}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

source [file join [file dirname [info script]] centroid.tcl]
source [file join [file dirname [info script]] mim_array.tcl]
source [file join [file dirname [info script]] devices.tcl]
source [file join [file dirname [info script]] resistor.tcl]
source [file join [file dirname [info script]] switch.tcl]
source [file join [file dirname [info script]] res_array.tcl]
source [file join [file dirname [info script]] res_trim.tcl]
source [file join [file dirname [info script]] cap_trim.tcl]
source [file join [file dirname [info script]] ring.tcl]
source [file join [file dirname [info script]] mos_pair.tcl]
source [file join [file dirname [info script]] abut.tcl]
source [file join [file dirname [info script]] kit.tcl]
source [file join [file dirname [info script]] block.tcl]
source [file join [file dirname [info script]] magic.tcl]
