# Common-centroid assignment

test centroid-1 "unit counts of the cells" {
    set counts {}
    foreach cell {mim_small mim_c3 mim_c1} {
        set plan [bamres::plan $cell [bamres::read_params [file join $::root cells $cell.tcl]]]
        set params [bamres::read_params [file join $::root cells $cell.tcl]]
        set units [string length [join [dict get $params pattern] {}]]
        lappend counts [expr {[dict get $plan counts] eq [lrepeat 2 [expr {$units / 2}]]}]
    }
    set counts
} {1 1 1}

test centroid-2 "the centroids of every cell lie on the array centre" {
    set offsets {}
    foreach cell {mim_small mim_c3 mim_c1} {
        set plan [bamres::plan $cell [bamres::read_params [file join $::root cells $cell.tcl]]]
        foreach offset [dict get $plan offsets] {
            lappend offsets [format %.3f $offset]
        }
    }
    set offsets
} {0.000 0.000 0.000 0.000 0.000 0.000}

test centroid-3 "a pattern whose centroid lies 1.055 pitches off is rejected" {
    error_of {bamres::plan t {primitive mim_array unit 5 dummy 2 capacitors {ca cb} pattern {AABB}}}
} {bamres: t: the centroid of ca lies 1.055 unit pitches from the array centre (at most 0.01)}

test centroid-4 "a centroid exactly at the tolerance passes and one just past fails" {
    set on {{0 10.0 0.0} {1 0.0 0.0}}
    set past {{0 11.0 0.0} {1 0.0 0.0}}
    set far {{0 1000.0 0.0} {1 0.0 0.0}}
    set beyond {{0 1010.0 0.0} {1 0.0 0.0}}
    list [bamres::centroid::check t {a b} $on {0.0 0.0} 1000.0 500.0 0.01] \
        [error_of {bamres::centroid::check t {a b} $past {0.0 0.0} 1000.0 500.0 0.01}] \
        [bamres::centroid::check t {a b} $far {0.0 0.0} 1000.0 500.0 1.0] \
        [error_of {bamres::centroid::check t {a b} $beyond {0.0 0.0} 1000.0 500.0 1.0}]
} {{0.01 0.0} {bamres: t: the centroid of a lies 0.011 unit pitches from the array centre (at most 0.01)} {1.0 0.0} {bamres: t: the centroid of a lies 1.010 unit pitches from the array centre (at most 1.0)}}

test centroid-5 "the capacitor that is off is named, in either order" {
    set a_off {{0 0.0 600.0} {1 0.0 0.0}}
    set b_off {{0 0.0 0.0} {1 0.0 600.0}}
    list [error_of {bamres::centroid::check t {a b} $a_off {0.0 0.0} 1000.0 500.0 0.01}] \
        [error_of {bamres::centroid::check t {a b} $b_off {0.0 0.0} 1000.0 500.0 0.01}]
} {{bamres: t: the centroid of a lies 1.200 unit pitches from the array centre (at most 0.01)} {bamres: t: the centroid of b lies 1.200 unit pitches from the array centre (at most 0.01)}}

test centroid-6 "the pattern is read top row first" {
    bamres::centroid::parse t {AAB ABB} 2
} {{0 1 1} {0 0 1}}

test centroid-7 "a letter that names no capacitor is refused" {
    error_of {bamres::centroid::parse t {AC CA} 2}
} {bamres: t: pattern letter 'C' names no capacitor (use A, B)}

test centroid-8 "a capacitor without units is refused" {
    error_of {bamres::centroid::parse t {AA AA} 2}
} {bamres: t: capacitor B has no unit in the pattern}

test centroid-9 "rows of unequal length are refused" {
    error_of {bamres::centroid::parse t {AB BAB} 2}
} {bamres: t: pattern row 'BAB' is not 2 units long}

test centroid-10 "a row with three capacitors is refused" {
    error_of {bamres::plan t {primitive mim_array unit 5 capacitors {a b c} pattern {ABCCBA CBAABC}}}
} {bamres: t: a pattern row holds more than two capacitors, which the channel router cannot reach}

test centroid-11 "an empty pattern is refused" {
    error_of {bamres::centroid::parse t {} 2}
} {bamres: t: the pattern has no rows}

test centroid-12 "units of one capacitor side by side share a narrow gap" {
    set plan [bamres::plan t {primitive mim_array unit 10 capacitors {a b} pattern {AAABBB BBBAAA}}]
    set xs {}
    foreach unit [dict get $plan units] {
        lappend xs [lindex $unit 1]
    }
    set xs [lsort -real -unique $xs]
    set gaps {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        lappend gaps [expr {round($b - $a) - 10000}]
    }
    set gaps
} {840 840 1480 840 840}

test centroid-13 "side-by-side and row-by-row patterns are not common centroid" {
    set results {}
    foreach pattern {{AB AB} {AA BB} {AAAA BBBB} {ABAB ABAB}} {
        lappend results [string match "*centroid of ca lies*" \
                [error_of {bamres::plan t [list primitive mim_array unit 5 capacitors {ca cb} pattern $pattern]}]]
    }
    lappend results [error_of {bamres::plan t {primitive mim_array unit 5 capacitors {ca cb} pattern {ABBA BAAB}}}]
    set results
} {1 1 1 1 {no error}}

test centroid-14 "a looser tolerance up to one pitch admits a ratioed pattern" {
    set plan [bamres::plan t {primitive mim_array unit 5 capacitors {ca cb} pattern {AA BB} tolerance 0.5}]
    list [lmap offset [dict get $plan offsets] {format %.2f $offset}] \
        [error_of {bamres::plan t {primitive mim_array unit 5 capacitors {ca cb} pattern {AA BB} tolerance 1.01}}] \
        [error_of {bamres::plan t {primitive mim_array unit 5 capacitors {ca cb} pattern {AA BB} tolerance wide}}]
} {{0.50 0.50} {bamres: t: tolerance = '1.01' must be a number of unit pitches from 0 to 1.0} {bamres: t: tolerance = 'wide' must be a number of unit pitches from 0 to 1.0}}
