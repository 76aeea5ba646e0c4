# Ring closure check

if {[info exists ::env(PYTHON_EXE)]} {
    set ::ring_python $::env(PYTHON_EXE)
} else {
    set ::ring_python /opt/eda/bin/python3
}
set ::ring_cases [file join $::root build test-rings]
set ::ring_maker [file join $::root tests cases rings make_cases.py]

# Run the check on ring files of the scratch folder and return the exit
# status and the printed lines
proc ring_check {args} {
    set paths {}
    foreach name $args {
        lappend paths [file join $::ring_cases $name]
    }
    puts "  ran: ring_closure.py --gds [file join build test-rings] $args"
    set status 0
    if {[catch {exec $::ring_python [file join $::root checks ring_closure.py] --gds $::ring_cases \
            {*}$paths 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    foreach line [split $output \n] {
        puts "    $line"
    }
    return [list $status [split $output \n]]
}

# Status and the first line that matches a pattern
proc ring_line {result pattern} {
    lassign $result status lines
    set index [lsearch -glob $lines $pattern]
    return [list $status [expr {$index < 0 ? "no line like '$pattern'" : [lindex $lines $index]}]]
}

test rings-1 "the case generator draws every ring case" {
    file delete -force $::ring_cases
    puts "  ran: make_cases.py [file join build test-rings]"
    set output [exec $::ring_python $::ring_maker $::ring_cases 2>@1]
    puts "    $output"
    list [regexp {^cases: wrote 20 ring cells} $output] [file exists [file join $::ring_cases ptap_closed.gds]]
} {1 1}

# P-tap rings
test rings-2 "a closed p-tap ring passes" {
    ring_check ptap_closed.json
} {0 {{ring: ptap_closed ptap closed around 0 0 10 10 um} {ring: 1 of 1 rings closed}}}

test rings-3 "a p-tap ring with a gap of one 5 nm grid step fails" {
    ring_check ptap_gap.json
} {1 {{ring: ptap_gap ptap OPEN: no closed annulus of tap with psdm encloses the box} {ring: 0 of 1 rings closed}}}

test rings-4 "a cut tap under continuous li1 and met1 straps fails" {
    ring_check ptap_strap.json
} {1 {{ring: ptap_strap ptap OPEN: no closed annulus of tap with psdm encloses the box} {ring: 0 of 1 rings closed}}}

test rings-5 "a guarded box larger than the hole fails" {
    ring_line [ring_check ptap_box_large.json] {ring: ptap_box_large *}
} {1 {ring: ptap_box_large ptap OPEN: the box reaches past the hole of the tap with psdm annulus}}

test rings-6 "a guarded box shifted past one side of the hole fails" {
    ring_line [ring_check ptap_box_shifted.json] {ring: ptap_box_shifted *}
} {1 {ring: ptap_box_shifted ptap OPEN: the box reaches past the hole of the tap with psdm annulus}}

test rings-7 "a ring drawn in a subcell passes" {
    ring_line [ring_check ptap_hier.json] {ring: ptap_hier *}
} {0 {ring: ptap_hier ptap closed around 5 5 15 15 um}}

# N-tap rings
test rings-8 "a closed n-tap ring in n-well passes" {
    ring_check ntap_closed.json
} {0 {{ring: ntap_closed ntap closed around 0 0 10 10 um} {ring: 1 of 1 rings closed}}}

test rings-9 "a tap ring with psdm fails as an n-tap ring" {
    ring_line [ring_check ntap_psdm.json] {ring: ntap_psdm *}
} {1 {ring: ntap_psdm ntap OPEN: no closed annulus of tap with nsdm encloses the box}}

# Deep n-well rings
test rings-10 "a closed n-well ring over the deep n-well edge passes" {
    ring_check dnw_closed.json
} {0 {{ring: dnw_closed dnw closed around 2 2 18 18 um} {ring: 1 of 1 rings closed}}}

test rings-11 "an n-well ring with a gap of one grid step fails" {
    ring_line [ring_check dnw_gap.json] {ring: dnw_gap *}
} {1 {ring: dnw_gap dnw OPEN: no closed annulus of nwell encloses the box}}

test rings-12 "an n-well ring inside the deep n-well edge fails" {
    ring_line [ring_check dnw_inside.json] {ring: dnw_inside *}
} {1 {ring: dnw_inside dnw OPEN: nwell ring leaves 80 um of the deep n-well edge uncovered}}

test rings-13 "an n-well ring flush with the deep n-well edge on one side fails" {
    ring_line [ring_check dnw_flush_side.json] {ring: dnw_flush_side *}
} {1 {ring: dnw_flush_side dnw OPEN: nwell ring leaves 20 um of the deep n-well edge uncovered}}

test rings-14 "an n-well ring with no deep n-well under the box fails" {
    ring_line [ring_check dnw_missing.json] {ring: dnw_missing *}
} {1 {ring: dnw_missing dnw OPEN: no deep n-well contains the box}}

# Inputs that cannot be checked
test rings-15 "a missing GDS fails" {
    ring_check absent_gds.json
} [list 1 [list "ring: absent_gds: [file join $::ring_cases absent_gds.gds]: no such GDS" "ring: 0 of 1 rings closed"]]

test rings-16 "a GDS of random text fails" {
    ring_line [ring_check garbled_gds.json] {ring: garbled_gds:*}
} [list 1 "ring: garbled_gds: [file join $::ring_cases garbled_gds.gds]: not a GDS stream"]

test rings-17 "a truncated GDS that KLayout cannot read fails" {
    lassign [ring_line [ring_check truncated.json] {ring: truncated:*}] status line
    list $status [string match "*truncated.gds: KLayout cannot read it (*" $line]
} {1 1}

test rings-18 "a garbled ring file fails" {
    lassign [ring_line [ring_check garbled_json.json] {ring: *garbled_json.json:*}] status line
    list $status [string match "*: unreadable ring file (*" $line]
} {1 1}

test rings-19 "a tap ring in a GDS without tap fails" {
    ring_line [ring_check no_layers.json] {ring: no_layers *}
} {1 {ring: no_layers ptap OPEN: no shapes on tap 65/44}}

test rings-20 "a deep n-well ring in a GDS without deep n-well fails" {
    ring_line [ring_check no_dnwell.json] {ring: no_dnwell *}
} {1 {ring: no_dnwell dnw OPEN: no shapes on dnwell 64/18}}

test rings-21 "an unknown ring kind fails" {
    ring_line [ring_check unknown_kind.json] {ring: *unknown_kind.json:*}
} [list 1 "ring: [file join $::ring_cases unknown_kind.json]: ring 0 has unknown kind 'pwell'"]

test rings-22 "a box of three numbers and a box of no height both fail" {
    list [ring_line [ring_check bad_box.json] {ring: *bad_box.json:*}] \
        [ring_line [ring_check flat_box.json] {ring: *flat_box.json:*}]
} [list [list 1 "ring: [file join $::ring_cases bad_box.json]: ring 0 has a malformed box \[0, 0, 10\]"] \
    [list 1 "ring: [file join $::ring_cases flat_box.json]: ring 0 has a malformed box \[0, 5, 10, 5\]"]]

test rings-23 "a ring file that names another cell fails" {
    ring_line [ring_check other_name.json] {ring: *other_name.json:*}
} [list 1 "ring: [file join $::ring_cases other_name.json]: names cell ptap_closed, not other_name"]

test rings-24 "a missing ring file fails" {
    ring_line [ring_check no_such_cell.json] {ring: *no_such_cell.json:*}
} [list 1 "ring: [file join $::ring_cases no_such_cell.json]: no such ring file"]

test rings-25 "a GDS whose top cell has another name fails" {
    ring_line [ring_check wrong_top.json] {ring: wrong_top:*}
} [list 1 "ring: wrong_top: [file join $::ring_cases wrong_top.gds]: top cell is wrong_top_cell, not wrong_top"]

test rings-26 "a GDS with two top cells fails" {
    ring_line [ring_check two_tops.json] {ring: two_tops:*}
} [list 1 "ring: two_tops: [file join $::ring_cases two_tops.gds]: 2 top cells, wanted exactly two_tops"]

test rings-27 "no ring file fails" {
    ring_check
} {1 {{ring: the following arguments are required: RINGFILE}}}

# Several rings
test rings-28 "two rings with only the second open fail" {
    ring_check two_second_open.json
} {1 {{ring: two_second_open ptap closed around 0 0 10 10 um} {ring: two_second_open ptap OPEN: no closed annulus of tap with psdm encloses the box} {ring: 1 of 2 rings closed}}}

test rings-29 "two rings with only the first open fail" {
    ring_check two_first_open.json
} {1 {{ring: two_first_open ptap OPEN: no closed annulus of tap with psdm encloses the box} {ring: two_first_open ptap closed around 20 0 30 10 um} {ring: 1 of 2 rings closed}}}

test rings-30 "two closed rings pass" {
    lindex [ring_check two_closed.json] 0
} 0

test rings-31 "a cell without a ring passes and says so" {
    ring_check no_ring.json
} {0 {{ring: no_ring has no ring} {ring: 0 of 0 rings closed}}}

test rings-32 "a closed ring file followed by an open one fails" {
    ring_check ptap_closed.json ptap_gap.json
} {1 {{ring: ptap_closed ptap closed around 0 0 10 10 um} {ring: ptap_gap ptap OPEN: no closed annulus of tap with psdm encloses the box} {ring: 1 of 2 rings closed}}}
