# Pairs, rings and abutment

proc pair_plan {cell} {
    return [bamres::plan $cell [bamres::read_params [file join $::root cells $cell.tcl]]]
}

proc pair_params {args} {
    return [dict merge {primitive mos_pair type nfet_01v8 w 1 l 0.5 devices {a b} pattern ABBA} $args]
}

test pair-1 "every pair cell has its units and its centroids on the centre" {
    set results {}
    foreach cell {pair_ota_in mirror_load pair_small} {
        set plan [pair_plan $cell]
        lappend results $cell [dict get $plan counts] [lmap offset [dict get $plan offsets] {format %.3f $offset}]
    }
    set results
} {pair_ota_in {4 4} {0.000 0.000} mirror_load {2 2} {0.000 0.000} pair_small {2 2} {0.000 0.000}}

test pair-2 "each side of the OTA input pair has 160 um2 of gate" {
    set area [dict create]
    foreach device [dict get [pair_plan pair_ota_in] devices] {
        lassign $device instance nets model values
        if {[lindex $nets 0] eq "body"} continue
        dict incr area [lindex $nets 1] [expr {int([dict get $values w] * [dict get $values l])}]
    }
    set area
} {inn 160 inp 160}

test pair-3 "an ABAB pair is interdigitated, not common centroid, so it needs a tolerance of half a pitch" {
    list [error_of {bamres::plan t [pair_params pattern ABAB]}] \
        [error_of {bamres::plan t [pair_params pattern ABAB tolerance 0.5]}] \
        [error_of {bamres::plan t [pair_params pattern ABAB tolerance 0.495]}]
} {{bamres: t: the centroid of a lies 0.500 unit pitches from the array centre (at most 0.01)} {no error} {bamres: t: the centroid of a lies 0.500 unit pitches from the array centre (at most 0.495)}}

test pair-4 "the nets of a pair must name its devices and their terminals" {
    list [error_of {bamres::plan t [pair_params nets {c {d x}}]}] \
        [error_of {bamres::plan t [pair_params nets {a {b x}}]}] \
        [error_of {bamres::plan t [pair_params nets {a {d body}}]}] \
        [error_of {bamres::plan t [pair_params nets {a}]}] \
        [error_of {bamres::plan t [pair_params nets {a {d X}}]}]
} {{bamres: t: nets names 'c', which is not a device} {bamres: t: nets of a name terminal 'b' (use d, g, s)} {bamres: t: net 'body' must be lower case letters, digits and '_', and not 'body'} {bamres: t: nets must be a dictionary of devices and their d, g and s nets} {bamres: t: net 'X' must be lower case letters, digits and '_', and not 'body'}}

test pair-5 "sizes, type, device count and dummies of a pair are checked at their limits" {
    list [error_of {bamres::plan t [pair_params w 0.42 l 0.15]}] \
        [error_of {bamres::plan t [pair_params w 0.415]}] \
        [error_of {bamres::plan t [pair_params l 0.145]}] \
        [error_of {bamres::plan t [pair_params type nfet_03v3]}] \
        [error_of {bamres::plan t [pair_params devices {a} pattern AA]}] \
        [error_of {bamres::plan t [pair_params dummies -1]}] \
        [error_of {bamres::plan t [pair_params dummies 0]}] \
        [error_of {bamres::plan t [pair_params dummies 4]}] \
        [error_of {bamres::plan t [pair_params dummies 5]}]
} {{no error} {bamres: t: w = 0.415 um is below the minimum of 0.42 um} {bamres: t: l = 0.145 um is below the minimum of 0.15 um} {bamres: t: type = 'nfet_03v3' must be one of nfet_01v8, pfet_01v8} {bamres: t: a pair holds two to four devices, not 1} {bamres: t: dummies = '-1' must be a whole number of units from 0 to 4} {no error} {no error} {bamres: t: dummies = '5' must be a whole number of units from 0 to 4}}

test pair-widths "each device may take its own unit width, and a dummy takes the width of its neighbour" {
    set plan [bamres::plan t [pair_params devices {a b c d} w {a 1 b 1 c 0.42 d 0.42} pattern {CD AB} tolerance 0.75]]
    set sizes {}
    foreach device [dict get $plan devices] {
        lassign $device instance nets model values
        set name [expr {[lindex $nets 0] eq "body" ? "dummy" : [string index $instance 1]}]
        lappend sizes "$name [dict get $values w]"
    }
    list [lsort -unique $sizes] [lmap offset [dict get $plan offsets] {format %.3f $offset}]
} {{{A 1} {B 1} {C 0.42} {D 0.42} {dummy 0.42} {dummy 1}} {0.707 0.707 0.707 0.707}}

test pair-widths-bad "widths for some devices only, a width below the minimum and a garbled list are refused" {
    list [error_of {bamres::plan t [pair_params w {a 1}]}] \
        [error_of {bamres::plan t [pair_params w {a 1 b 0.415}]}] \
        [error_of {bamres::plan t [pair_params w {a 1 b}]}] \
        [error_of {bamres::plan t [pair_params w {a 1 c 1}]}]
} {{bamres: t: w must be one width or a width for each of the devices a, b} {bamres: t: w of b = 0.415 um is below the minimum of 0.42 um} {bamres: t: w must be one width or a width for each of the devices a, b} {bamres: t: w must be one width or a width for each of the devices a, b}}

test pair-8 "a pattern whose channel would join two ports is refused, and the same devices in one row build" {
    set params [bamres::read_params [file join $::cases pair_crowded_channel.tcl]]
    set crowded [error_of {bamres::plan crowded $params}]
    dict set params pattern CDABBADC
    list $crowded [error_of {bamres::plan one_row $params}]
} {{bamres: crowded: the metal of onb and body meets, because a channel takes more tracks than its height; try another pattern} {no error}}

test pair-dummies-0 "a pair without dummies has no dummy device and still a body port on its ring" {
    set plan [bamres::plan t [pair_params dummies 0]]
    set names [lmap device [dict get $plan devices] {lindex $device 0}]
    set labels [lmap label [dict get $plan labels] {lindex $label 0}]
    list [llength [lsearch -all -regexp $names {^XD}]] [llength $names] [lindex [dict get $plan ports] end] \
        [expr {"body" in $labels}]
} {0 4 body 1}

test pair-6 "the mirror shares its gate and source, and its dummies sit wholly on the body" {
    set plan [pair_plan mirror_load]
    set kinds [dict create]
    foreach device [dict get $plan devices] {
        dict incr kinds [lrange [lindex $device 1] 0 3]
    }
    list [dict get $plan ports] $kinds
} {{gate source out body} {{body body body body} 2 {gate gate source body} 2 {out gate source body} 2}}

miss_test pair-7 "a four-device pattern in two dimensions lands on the centre" {
    set plan [bamres::plan t [pair_params devices {a b c d} pattern {ABCD DCBA}]]
    lmap offset [dict get $plan offsets] {format %.3f $offset}
} {0.000 0.000 0.000 0.000}

test ring-1 "a ring takes one kind and either a box or a cell" {
    list [error_of {bamres::plan t {primitive ring kind nwell box {5 5}}}] \
        [error_of {bamres::plan t {primitive ring kind ptap}}] \
        [error_of {bamres::plan t {primitive ring kind ptap box {5 5} around pair_small}}] \
        [error_of {bamres::plan t {primitive ring kind ptap box {5}}}] \
        [error_of {bamres::plan t {primitive ring kind ptap box {0.995 5}}}] \
        [error_of {bamres::plan t {primitive ring kind ptap box {1 1}}}]
} {{bamres: t: kind = 'nwell' must be one of ptap, ntap, dnw} {bamres: t: give either box or around} {bamres: t: give either box or around} {bamres: t: box = '5' must be a width and a height in um} {bamres: t: box = 0.995 um is below the minimum of 1 um} {no error}}

test ring-2 "a ring goes around a primitive's cell only, and keeps its net apart from the cell's ports" {
    list [error_of {bamres::plan t {primitive ring kind dnw around ring_dnw}}] \
        [error_of {bamres::plan t {primitive ring kind dnw around abut_pairs}}] \
        [error_of {bamres::plan t {primitive ring kind ptap around pair_small net body}}]
} {{bamres: t: a ring goes around a primitive's cell, not around 'ring_dnw'} {bamres: t: a ring goes around a primitive's cell, not around 'abut_pairs'} {bamres: t: the ring's net 'body' is a port of pair_small already}}

test ring-3 "ring_dnw guards the whole small pair, whose own p-tap ring it keeps, with its n-well and n-tap" {
    set plan [pair_plan ring_dnw]
    lassign [dict get $plan rings] inner outer tap
    lassign [lindex $inner 1] a b c d
    lassign [lindex $outer 1] e f g h
    list [lindex $inner 0] [lindex $outer 0] [lindex $tap 0] [expr {$e <= $a && $f <= $b && $g >= $c && $h >= $d}] \
        [dict get $plan ports]
} {ptap dnw ntap 1 {a_d a_g a_s b_d b_g b_s body dnw}}

test abut-1 "abut_pairs places its cells edge to edge and keeps every port under its cell's name" {
    set plan [pair_plan abut_pairs]
    set one [pair_plan pair_ota_in]
    set two [pair_plan mirror_load]
    lassign [dict get $plan bbox] x0 y0 x1 y1
    list [expr {$x1 == [lindex [dict get $one bbox] 2] + [lindex [dict get $two bbox] 2]}] \
        [expr {$y1 == max([lindex [dict get $one bbox] 3], [lindex [dict get $two bbox] 3])}] \
        [expr {[llength [dict get $plan devices]] == [llength [dict get $one devices]] + [llength [dict get $two devices]]}] \
        [lrange [dict get $plan ports] 0 1] [lrange [dict get $plan ports] end-1 end]
} {1 1 1 {pair_ota_in_outn pair_ota_in_inp} {mirror_load_out mirror_load_body}}

test abut-2 "an abutment places two or more primitives' cells" {
    list [error_of {bamres::plan t {primitive abut cells {pair_small}}}] \
        [error_of {bamres::plan t {primitive abut cells {pair_small abut_pairs}}}] \
        [error_of {bamres::plan t {primitive abut cells {pair_small no_such_cell}}}]
} [list {bamres: t: an abutment places two or more cells, not 1} {bamres: t: abut_pairs is itself an abutment} "bamres: [file join $::root cells no_such_cell.tcl]: cannot read the parameter file"]

test ring-4 "a ring of every kind around an empty box builds and is closed" {
    set build [file join $::root build test-ring-box]
    file delete -force $build
    set paths [lmap kind {ptap ntap dnw} {file join $::cases ring_box_$kind.tcl}]
    lassign [run_magic $build sky130A {*}$paths] status lines
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    set files [glob -directory [file join $build rings] *.json]
    set failed [catch {exec $python [file join $::root checks ring_closure.py] --gds [file join $build gds] {*}[lsort $files]} output]
    puts "  [join [split $output \n] "\n  "]"
    list $status [llength $lines] $failed [lindex [split $output \n] end]
} {0 3 0 {ring: 4 of 4 rings closed}}
