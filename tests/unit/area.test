# Area reports

set ::python [file join $::root build venv bin python]

test area-1 "each built area is the width times height of its GDS, read by KLayout" {
    set areas {}
    foreach path [lsort [glob -directory [file join $::root cells] *.tcl]] {
        lappend areas [file join $::root build area [file rootname [file tail $path]].area]
    }
    set gds {}
    foreach path $areas {
        lappend gds [file join $::root build gds [file rootname [file tail $path]].gds]
    }
    set bad {}
    foreach line [split [exec $::python [file join $::root tests gds_bbox.py] {*}$gds] \n] path $areas {
        lassign $line cell x0 y0 x1 y1
        set channel [open $path r]
        set report [dict create {*}[lrange [read $channel] 1 end]]
        close $channel
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        puts "  $cell GDS [format %.3f [expr {$x1 - $x0}]] x [format %.3f [expr {$y1 - $y0}]] um = [format %.4f $area] um2, reported [dict get $report area_um2]"
        if {$x0 != 0 || $y0 != 0 || abs($area - [dict get $report area_um2]) > 5e-5} {
            lappend bad $cell
        }
    }
    list [expr {[llength $areas] > 0}] $bad
} {1 {}}

proc area_check {report args} {
    set paths {}
    foreach name $args {lappend paths [file join $::cases area $name]}
    set status 0
    if {[catch {exec tclsh [file join $::root checks area_report.tcl] [file join $::cases area $report] {*}$paths} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

test area-2 "equal areas pass" {
    area_check report.json mim_small.area
} {0 {area: mim_small built 565.8552 um2, signed off 565.8552 um2}}

test area-3 "an area 0.00004 um2 off passes and one 0.00006 um2 off fails" {
    list [lindex [area_check report.json near.area] 0] [area_check report.json past.area]
} {0 {1 {area: past built 100.0001 um2, signed off 100.00004 um2, MISMATCH}}}

test area-4 "a larger and a smaller signed-off area both fail" {
    list [lindex [area_check report.json larger.area] 0] [lindex [area_check report.json smaller.area] 0]
} {1 1}

test area-5 "a cell missing from the report fails" {
    area_check report.json absent.area
} {1 {area: absent built 10.0000 um2, not in the sign-off report}}

test area-6 "a garbled report fails" {
    lindex [area_check garbled.json mim_small.area] 0
} 1

test area-7 "a garbled area file fails" {
    area_check report.json garbled.area
} [list 1 "area: [file join $::cases area garbled.area]: unreadable area line 'mim_small width_um 24.84 area_um2'"]

test area-8 "no area file fails" {
    area_check report.json
} {1 {area: no area file to compare}}

test area-9 "a missing report fails" {
    lindex [area_check no_such_report.json mim_small.area] 0
} 1
