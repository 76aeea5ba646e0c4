# Builds in Magic, good and bad

set ::scratch_build [file join $::root build test-build]
file delete -force $::scratch_build
file mkdir $::scratch_build

test build-1 "mim_small builds, and its area is the one worked out from the rules" {
    lassign [run_magic $::scratch_build sky130A [file join $::root cells mim_small.tcl]] status lines
    puts "  [join $lines "\n  "]"
    # Columns: two 5 um units 1.48 um apart, dummies of 2 um 1.48 um out,
    # buses 1.34 um further at a 0.7 um pitch, 0.67 um of halo, so
    # 23.32 + 1.34 = 24.66 um, snapped up to 54 x 0.46 = 24.84 um.
    # Rows: two units with three 2.04 um channels, dummy rows of 2 um and
    # their 0.55 um tabs, so 21.22 + 1.34 = 22.56 um, snapped to 67 x 0.34 = 22.78 um.
    list $status [llength [files_of $::scratch_build mim_small]] $lines [format %.4f [expr {24.84 * 22.78}]]
} {0 5 {{bamres: built mim_small width_um 24.84 height_um 22.78 area_um2 565.8552}} 565.8552}

test build-2 "a failed rebuild removes the cell's earlier files" {
    set before [llength [files_of $::scratch_build mim_small]]
    lassign [run_magic $::scratch_build nokit [file join $::root cells mim_small.tcl]] status lines
    list $before $status $lines [files_of $::scratch_build mim_small]
} {5 1 {{bamres: kit 'nokit' is not supported (supported: sky130A)}} {}}

# Each bad case must give one error line, exit 1 and leave no file
foreach {name expected} {
    bad_missing_key {bamres: bad_missing_key: missing key 'unit'}
    bad_not_numeric {bamres: bad_not_numeric: unit = 'five' is not a number}
    bad_off_grid {bamres: bad_off_grid: unit = 5.0025 um is off the 0.005 um manufacturing grid}
    bad_unknown_primitive {bamres: bad_unknown_primitive: unknown primitive 'mim_grid' (known: mim_array, res_array, res_trim, cap_trim, mos_pair, ring, abut)}
    bad_off_centre {bamres: bad_off_centre: the centroid of ca lies 1.055 unit pitches from the array centre (at most 0.01)}
    bad_zero_bits {bamres: bad_zero_bits: bits = '0' must be a whole number from 1 to 6}
    bad_short_unit {bamres: bad_short_unit: a unit of 12000 ohm gives legs 0.465 um long, below the kit's minimum of 0.5 um}
    bad_resistor_type {bamres: bad_resistor_type: unknown resistor type 'res_generic_po' (known: res_xhigh_po, res_high_po, res_iso_pw)}
} {
    test build-$name "the case $name fails with one clear line and no files" {
        set path [file join $::cases $name.tcl]
        lassign [run_magic $::scratch_build sky130A $path] status lines
        list $status $lines [files_of $::scratch_build $name]
    } [list 1 [list $expected] {}]
}

test build-garbled "a garbled parameter file fails with one clear line and no files" {
    set path [file join $::cases bad_garbled.tcl]
    lassign [run_magic $::scratch_build sky130A $path] status lines
    list $status $lines [files_of $::scratch_build bad_garbled]
} [list 1 [list "bamres: [file join $::cases bad_garbled.tcl]: the file is not a Tcl dictionary of keys and values"] {}]

test build-repeated "a parameter file that names a key twice fails with one clear line and no files" {
    set path [file join $::cases bad_repeated_key.tcl]
    lassign [run_magic $::scratch_build sky130A $path] status lines
    list $status $lines [files_of $::scratch_build bad_repeated_key]
} [list 1 [list "bamres: [file join $::cases bad_repeated_key.tcl]: key 'unit' is given more than once"] {}]

test build-nokit "the kit nokit fails with one clear line and no files, for every primitive" {
    set results {}
    foreach cell {mim_c3 res_in_dac res_trim_small cap_trim_gnd pair_small ring_dnw abut_pairs} {
        lassign [run_magic $::scratch_build nokit [file join $::root cells $cell.tcl]] status lines
        lappend results [list $status $lines [files_of $::scratch_build $cell]]
    }
    lsort -unique $results
} {{1 {{bamres: kit 'nokit' is not supported (supported: sky130A)}} {}}}

test build-3 "every primitive builds a cell into its five files" {
    set results {}
    foreach cell {res_in_dac res_trim_small cap_trim_gnd pair_small ring_dnw abut_pairs} {
        lassign [run_magic $::scratch_build sky130A [file join $::root cells $cell.tcl]] status lines
        set built [llength [files_of $::scratch_build $cell]]
        lappend results [list $status $built]
    }
    set results
} {{0 5} {0 5} {0 5} {0 5} {0 5} {0 5}}

test build-nocells "a build that names no parameter file fails" {
    run_magic $::scratch_build sky130A
} {1 {{bamres: BAMRES_CELLS names no parameter file}}}

file delete -force $::scratch_build
