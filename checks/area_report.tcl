# Build areas against the sign-off report

package require json

proc read_area {path} {
    set channel [open $path r]
    set line [string trim [read $channel]]
    close $channel
    if {![regexp {^([a-z][a-z0-9_]*) width_um (\S+) height_um (\S+) area_um2 (\S+)$} $line -> cell width height area]
            || ![string is double -strict $area]} {
        error "$path: unreadable area line '$line'"
    }
    return [list $cell $area]
}

proc compare {report paths} {
    set channel [open $report r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} data] || ![dict exists $data figures]} {
        error "$report: no figures in the sign-off report"
    }
    set figures [dict get $data figures]
    if {[llength $paths] == 0} {
        error "no area file to compare"
    }
    set bad 0
    foreach path $paths {
        lassign [read_area $path] cell area
        set key $cell.area_um2
        if {![dict exists $figures $key]} {
            puts "area: $cell built $area um2, not in the sign-off report"
            incr bad
            continue
        }
        set signed [dict get $figures $key]
        # Half a unit of the area file's last digit
        if {abs($area - $signed) > 5e-5} {
            puts "area: $cell built $area um2, signed off $signed um2, MISMATCH"
            incr bad
        } else {
            puts "area: $cell built $area um2, signed off $signed um2"
        }
    }
    return $bad
}

if {[catch {compare [lindex $argv 0] [lrange $argv 1 end]} bad]} {
    puts "area: $bad"
    exit 1
}
exit [expr {$bad > 0}]
