# Shared helpers of the unit tests

set ::root [file normalize [file join [file dirname [info script]] ..]]
set ::cases [file join $::root tests cases]

proc params_of {text} {
    return [string map {\n " "} $text]
}

# Error message of a script, or "no error"
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Run the Magic build on parameter files into a scratch build folder
proc run_magic {build kit args} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(BAMRES_CELLS) $args
    set ::env(BAMRES_KIT) $kit
    set ::env(BAMRES_BUILD) $build
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $rc [file join $::root layout build_cells.tcl] \
            </dev/null 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status -1}
    }
    set lines {}
    foreach line [split $output \n] {
        if {[string match bamres:* $line]} {lappend lines $line}
    }
    return [list $status $lines]
}

proc files_of {build cell} {
    set found {}
    foreach kind {mag gds spice area} {
        set path [file join $build $kind $cell.$kind]
        if {[file exists $path]} {lappend found $path}
    }
    if {[file exists [file join $build scratch $cell]]} {
        lappend found [file join $build scratch $cell]
    }
    return $found
}
