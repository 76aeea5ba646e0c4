# Build BAMRES cells in Magic

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
if {[catch {package require bamres} message]} {
    puts stderr "bamres: cannot load the library: $message"
    exit 1
}
if {![info exists env(BAMRES_CELLS)] || [llength $env(BAMRES_CELLS)] == 0} {
    puts stderr "bamres: BAMRES_CELLS names no parameter file"
    exit 1
}

set kit sky130A
if {[info exists env(BAMRES_KIT)]} {set kit $env(BAMRES_KIT)}
set build build
if {[info exists env(BAMRES_BUILD)]} {set build $env(BAMRES_BUILD)}

set failed 0
foreach path $env(BAMRES_CELLS) {
    if {[catch {bamres::build $path $build $kit} result options]} {
        if {[dict get $options -errorcode] ne "BAMRES"} {
            set result "bamres: $path: internal error: [dict get $options -errorinfo]"
        }
        puts stderr $result
        set failed 1
    } else {
        puts "bamres: built [dict get $result report]"
    }
}
exit $failed
