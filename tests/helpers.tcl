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
    set path [file join $build rings $cell.json]
    if {[file exists $path]} {lappend found $path}
    if {[file exists [file join $build scratch $cell]]} {
        lappend found [file join $build scratch $cell]
    }
    return $found
}

# Run an ngspice deck in a folder of its own, with one thread, and return
# its output. A deck that ngspice cannot run is an error.
proc run_ngspice {name deck} {
    set dir [file join $::root build test-ngspice $name]
    file delete -force $dir
    file mkdir $dir
    set channel [open [file join $dir deck.sp] w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$failed || [regexp -line {^Error|[Ee]rror:} $output]} {
        error "ngspice $name failed:\n$output"
    }
    return $output
}

# Values printed as "name = number" by ngspice, as a dictionary
proc ngspice_values {output} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Deck header with the kit's combined library at one corner and 27 C
proc deck_header {title {corner tt}} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return "* $title\n.lib $lib $corner\n.temp 27\n"
}

# Test whose case is listed as a known miss in signoff/pending (miss:NAME)
# passes while it fails as listed, and fails once it passes, so that its
# row is dropped. An unlisted case is an ordinary test.
proc miss_test {name description body expected} {
    set listed [expr {"miss:$name" in $::listed_misses}]
    set status [catch {uplevel 1 $body} result]
    set met [expr {!$status && $result eq $expected}]
    if {$listed && !$met} {
        puts "  listed miss $name: got {$result}, wanted {$expected}"
    }
    test $name $description {
        list $listed $met
    } [expr {$listed ? {1 0} : {0 1}}]
}

# Keys of the miss rows of signoff/pending
set ::listed_misses {}
apply {{} {
    set channel [open [file join $::root signoff pending] r]
    foreach line [split [read $channel] \n] {
        set key [lindex [split [string trim $line]] 0]
        if {[string match miss:* $key]} {lappend ::listed_misses $key}
    }
    close $channel
}}

# Cells that other cells name are read from the project's folder
set ::bamres::abut::folder [file join $::root cells]
