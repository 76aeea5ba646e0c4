# Block whose kit cell has no layout in the kit

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
lappend auto_path $root
if {[catch {package require bamres} message]} {
    puts stderr "bamres: cannot load the library: $message"
    exit 1
}

# A finished plan with one instance of a cell that the kit lacks, as the
# planner would write it had the LEF named the cell
proc kit_missing_plan {cell} {
    set mag [file join [bamres::kit::folder sky130A] mag sky130_fd_sc_hd__nocell_1.mag]
    set plan [dict create cell $cell primitive block shapes {} labels {} ports {} devices {} units {} rings {} \
            extent {0 0 4600 4080} instances [list [list x1 sky130_fd_sc_hd__nocell_1 1840 680 {} 460 2720 $mag]]]
    return [bamres::place $plan 0]
}

if {[info commands tech] eq ""} return
exit [bamres::block::main kit_missing [list kit_missing_plan kit_missing] tests/cases/block/kit_missing.tcl]
