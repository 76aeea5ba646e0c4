# Grid, units and lengths

test grid-1 "snapping rounds outward to the pitch" {
    list [bamres::snap_up 921 460] [bamres::snap_up 920 460] [bamres::snap_down 679 340] [bamres::snap_down 680 340]
} {1380 920 340 680}

test grid-2 "nanometres and micrometres round-trip" {
    list [bamres::nm 14.43] [bamres::um 14430] [bamres::um 2000] [bamres::um 5] [bamres::um 0]
} {14430 14.43 2 0.005 0}

test grid-3 "a length on the 5 nm grid is read in nanometres" {
    bamres::length t unit 14.435 2000 20000
} 14435

test grid-4 "a length off the 5 nm grid is refused" {
    error_of {bamres::length t unit 14.4325 2000 20000}
} {bamres: t: unit = 14.4325 um is off the 0.005 um manufacturing grid}

test grid-5 "a length that is not a number is refused" {
    error_of {bamres::length t unit 14um 2000 20000}
} {bamres: t: unit = '14um' is not a number}

test grid-6 "a length just below the minimum is refused" {
    list [bamres::length t unit 2 2000 20000] [error_of {bamres::length t unit 1.995 2000 20000}]
} {2000 {bamres: t: unit = 1.995 um is below the minimum of 2 um}}

test grid-7 "a length just above the maximum is refused" {
    list [bamres::length t unit 30 2000 30000] [error_of {bamres::length t unit 30.005 2000 30000}]
} {30000 {bamres: t: unit = 30.005 um is above the maximum of 30 um}}

test grid-8 "every cell of cells/ has its outline at the origin and on the grid" {
    set off {}
    foreach path [lsort [glob -directory [file join $::root cells] *.tcl]] {
        set cell [bamres::cell_name $path]
        set plan [bamres::plan $cell [bamres::read_params $path]]
        lassign [dict get $plan bbox] x0 y0 x1 y1
        if {$x0 != 0 || $y0 != 0 || ![bamres::on_grid $x1 $y1]} {lappend off $cell}
        puts "  $cell outline [bamres::um $x1] x [bamres::um $y1] um"
    }
    set off
} {}

test grid-9 "every shape keeps the halo from the outline" {
    set close {}
    foreach path [lsort [glob -directory [file join $::root cells] *.tcl]] {
        set cell [bamres::cell_name $path]
        set plan [bamres::plan $cell [bamres::read_params $path]]
        lassign [dict get $plan bbox] bx0 by0 bx1 by1
        foreach shape [dict get $plan shapes] {
            lassign $shape layer x0 y0 x1 y1
            if {$x0 - $bx0 < 670 || $y0 - $by0 < 670 || $bx1 - $x1 < 670 || $by1 - $y1 < 670} {
                lappend close $cell
                break
            }
        }
    }
    set close
} {}

test grid-10 "deep n-well keeps 3.83 um from the outline" {
    set close {}
    foreach path [lsort [glob -directory [file join $::root cells] *.tcl]] {
        set cell [bamres::cell_name $path]
        set plan [bamres::plan $cell [bamres::read_params $path]]
        lassign [dict get $plan bbox] bx0 by0 bx1 by1
        foreach shape [dict get $plan shapes] {
            lassign $shape layer x0 y0 x1 y1
            if {$layer ne "dnwell"} continue
            if {$x0 - $bx0 < 3830 || $y0 - $by0 < 3830 || $bx1 - $x1 < 3830 || $by1 - $y1 < 3830} {
                lappend close $cell
            }
        }
    }
    set close
} {}
