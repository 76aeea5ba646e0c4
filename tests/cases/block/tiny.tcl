# Tiny block for the unit tests

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
lappend auto_path $root
if {[catch {package require bamres} message]} {
    puts stderr "bamres: cannot load the library: $message"
    exit 1
}

# The pair_small of cells/ in a ring, its sources joined as tail. The part
# moves right by x nm, so that a test can put it off the grid.
proc tiny_plan {cell x} {
    set block [bamres::block::create $cell {tail vss} [file join $::root cells]]
    bamres::block::add block p1 pair_small {a_d a_g tail b_d b_g tail vss} $x 0
    bamres::block::ring block ptap vss [list [expr {$x + 2000}]]
    bamres::block::trunk block tail 5000 [list [list p1 a_s [expr {$x + 5000}] 2270] [list p1 b_s [expr {$x + 8000}] 3110]]
    bamres::block::trunk block vss -145 [list [list ring vss [expr {$x + 2000}] -145] {p1 body}]
    bamres::block::label block tail metal4 [expr {$x + 6000}] 5000
    bamres::block::label block vss metal4 [expr {$x + 3000}] -145
    return [bamres::block::finish block]
}

if {[info commands tech] eq ""} return
set x 0
if {[info exists env(BAMRES_TINY_X)]} {set x $env(BAMRES_TINY_X)}
exit [bamres::block::main tiny [list tiny_plan tiny $x] tests/cases/block/tiny.tcl]
