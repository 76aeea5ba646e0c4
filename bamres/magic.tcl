# BAMRES drawing in Magic

# Paint a placed plan into a new cell. Coordinates are in nm, and Magic's
# internal unit on sky130A is 5 nm.
proc bamres::draw {plan} {
    set cell [dict get $plan cell]
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        bamres::fail "$cell: a cell of that name is already loaded"
    }
    cellname create $cell
    load $cell
    snap internal
    box values 0 0 0 0

    # Paint wells before diffusion, because n-well painted over a diffusion
    # turns it into the other type, and contacts last, so that none is
    # painted over
    set order {dnwell nwell pwell rpw ndiff pdiff psd nsd poly xres ppres locali metal1 metal2
        metal3 mimcap metal4 ndc pdc psc nsc pc xpc mcon via1 via2 mimcc via3}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] ni $order} {
            bamres::fail "$cell: layer '[lindex $shape 0]' has no paint order"
        }
    }
    foreach layer $order {
        foreach shape [dict get $plan shapes] {
            lassign $shape kind x0 y0 x1 y1
            if {$kind ne $layer} continue
            box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
            paint $kind
        }
    }

    # Place the kit's cells from their own layouts. getcell reads a missing
    # file as an empty cell, so the cell's path is checked after it.
    if {[dict exists $plan instances]} {
        foreach instance [dict get $plan instances] {
            lassign $instance name kit_cell x y mirror width height mag
            set orientation {}
            if {$mirror eq "x"} {
                set orientation h
                incr x $width
            } elseif {$mirror eq "y"} {
                set orientation v
                incr y $height
            } elseif {$mirror eq "xy"} {
                set orientation 180
                incr x $width
                incr y $height
            }
            set placed [getcell [file rootname $mag] child 0 0 parent [expr {$x / 5}] [expr {$y / 5}] {*}$orientation]
            set path [cellname list filepath $kit_cell]
            if {$placed eq "" || $path eq "" || [file normalize $path] ne [file normalize [file rootname $mag]]} {
                bamres::fail "$cell: Magic did not read $kit_cell from [file dirname $mag]"
            }
            identify $name
        }
    }

    # Label ports in netlist order
    set ports [dict get $plan ports]
    foreach label [dict get $plan labels] {
        lassign $label text layer x0 y0 x1 y1
        box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
        label $text c $layer
        port make [expr {[lsearch -exact $ports $text] + 1}]
    }

    lassign [dict get $plan bbox] x0 y0 x1 y1
    property FIXED_BBOX "[expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]"
    return $cell
}

proc bamres::outputs {cell build} {
    set paths {}
    foreach kind {mag gds spice area} {
        lappend paths [file join $build $kind $cell.$kind]
    }
    lappend paths [file join $build rings $cell.json]
    return $paths
}

# Rings that the cell's parameters ask for, with the box each guards, in um
proc bamres::rings_text {cell rings} {
    set items {}
    foreach ring $rings {
        lassign $ring kind box
        set numbers [join [lmap value $box {um $value}] ", "]
        lappend items "\{\"kind\": \"$kind\", \"box\": \[$numbers\]\}"
    }
    return "\{\"cell\": \"$cell\", \"rings\": \[[join $items {, }]\]\}\n"
}

# Draw one cell from its parameters and write its layout, netlist and area
# report into the build folder. The outputs are written to a scratch folder
# and moved into place only when all of them exist, so a failed call leaves no
# file of that cell behind. Returns the bounding box, area and ports.
proc bamres::make_cell {cell params build {source {}}} {
    return [make_plan $cell [list bamres::plan $cell $params] $build $source]
}

# As make_cell, for a plan that the command planner returns, as a block's does
proc bamres::make_plan {cell planner build {source {}}} {
    set outputs [outputs $cell $build]
    foreach output $outputs {
        file delete -force $output
    }
    set scratch [file join $build scratch $cell]
    file delete -force $scratch

    set failed [catch {
        set plan [uplevel #0 $planner]
        if {[dict get $plan cell] ne $cell} {
            fail "$cell: the planner drew cell '[dict get $plan cell]'"
        }

        file mkdir $scratch
        draw $plan

        # Save from inside the scratch folder, because Magic renames a cell
        # after the path that it is saved to
        set here [pwd]
        cd $scratch
        set written [catch {
            save $cell
            gds write $cell.gds
        } message options]
        cd $here
        if {$written} {
            return -options $options $message
        }

        set notes {}
        if {[dict exists $plan instances] && [llength [dict get $plan instances]] > 0} {
            set notes [list "cells ${::bamres::kit::library}__* are the kit's, in libs.ref/$::bamres::kit::library/spice"]
        }
        set channel [open [file join $scratch $cell.spice] w]
        puts -nonewline $channel [netlist_text $cell [dict get $plan ports] [dict get $plan devices] $source $notes]
        close $channel

        set channel [open [file join $scratch $cell.json] w]
        puts -nonewline $channel [rings_text $cell [dict get $plan rings]]
        close $channel

        lassign [dict get $plan bbox] x0 y0 x1 y1
        set line [area_line $cell [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
        set channel [open [file join $scratch $cell.area] w]
        puts $channel $line
        close $channel

        foreach output $outputs {
            if {![file exists [file join $scratch [file tail $output]]]} {
                fail "$cell: [file tail $output] was not written"
            }
        }
        foreach output $outputs {
            file mkdir [file dirname $output]
            file rename -force [file join $scratch [file tail $output]] $output
        }
    } message options]
    file delete -force $scratch
    if {$failed} {
        foreach output $outputs {
            file delete -force $output
        }
        return -options $options $message
    }
    return [dict create cell $cell bbox [dict get $plan bbox] area_um2 [dict get $plan area_um2] \
            ports [dict get $plan ports] report $line]
}

# Build one cell from its parameter file
proc bamres::build {path build {kit sky130A}} {
    set cell [cell_name $path]
    set ::bamres::abut::folder [file dirname $path]

    # Remove an earlier build here too, because the kit or the file can fail
    # before make_cell is reached
    foreach output [outputs $cell $build] {
        file delete -force $output
    }
    check_kit $kit
    if {[tech name] ne $kit} {
        fail "$cell: Magic runs technology '[tech name]', not kit '$kit'"
    }
    return [make_cell $cell [read_params $path] $build $path]
}
