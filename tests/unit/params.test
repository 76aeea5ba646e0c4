# Parameter files

test params-1 "comment lines are dropped and the dictionary is read" {
    set params [bamres::read_params [file join $::root cells mim_small.tcl]]
    list [dict get $params primitive] [dict get $params unit] [dict get $params capacitors] [llength [dict get $params pattern]]
} {mim_array 5 {ca cb} 2}

test params-2 "a missing file is refused" {
    error_of {bamres::read_params [file join $::cases no_such_file.tcl]}
} "bamres: [file join $::cases no_such_file.tcl]: cannot read the parameter file"

test params-3 "a garbled file is refused" {
    error_of {bamres::read_params [file join $::cases bad_garbled.tcl]}
} "bamres: [file join $::cases bad_garbled.tcl]: the file is not a Tcl dictionary of keys and values"

test params-repeated "a key given twice is refused, in either order of the two values" {
    set results [list [error_of {bamres::read_params [file join $::cases bad_repeated_key.tcl]}]]
    set path [file join $::root build test-params-repeated.tcl]
    set channel [open $path w]
    puts $channel "primitive mim_array\nunit 6\ndummy 2\ncapacitors {ca cb}\nunit 5\npattern {AB BA}"
    close $channel
    lappend results [error_of {bamres::read_params $path}]
    file delete $path
    set results
} [list "bamres: [file join $::cases bad_repeated_key.tcl]: key 'unit' is given more than once" \
       "bamres: [file join $::root build test-params-repeated.tcl]: key 'unit' is given more than once"]

test params-4 "a file without a primitive is refused" {
    error_of {bamres::read_params [file join $::cases bad_no_primitive.tcl]}
} "bamres: [file join $::cases bad_no_primitive.tcl]: missing key 'primitive'"

test params-5 "an unknown primitive is refused" {
    set path [file join $::cases bad_unknown_primitive.tcl]
    error_of {bamres::plan bad_unknown_primitive [bamres::read_params $path]}
} {bamres: bad_unknown_primitive: unknown primitive 'mim_grid' (known: mim_array, res_array, res_trim, cap_trim, mos_pair, ring, abut)}

test params-6 "a missing key is refused" {
    set path [file join $::cases bad_missing_key.tcl]
    error_of {bamres::plan bad_missing_key [bamres::read_params $path]}
} {bamres: bad_missing_key: missing key 'unit'}

test params-7 "an unknown key is refused" {
    error_of {bamres::plan t {primitive mim_array unit 5 capacitors {a b} pattern {AB BA} colour red}}
} {bamres: t: unknown key 'colour' (allowed: primitive, unit, dummy, capacitors, pattern, tolerance)}

test params-8 "the kit nokit is refused" {
    error_of {bamres::check_kit nokit}
} {bamres: kit 'nokit' is not supported (supported: sky130A)}

test params-9 "the kit sky130A is found under PDK_ROOT" {
    bamres::check_kit sky130A
} sky130A

test params-10 "a cell name with upper case is refused" {
    error_of {bamres::cell_name cells/Mim.tcl}
} {bamres: cells/Mim.tcl: cell name 'Mim' must be lower case letters, digits and '_'}

test params-11 "one or five capacitors are refused" {
    list [error_of {bamres::plan t {primitive mim_array unit 5 capacitors {a} pattern {AA}}}] \
        [error_of {bamres::plan t {primitive mim_array unit 5 capacitors {a b c d e} pattern {ABCDE}}}]
} {{bamres: t: a MIM array holds two to four capacitors, not 1} {bamres: t: a MIM array holds two to four capacitors, not 5}}

test params-12 "a dummy below 2 um is refused" {
    error_of {bamres::plan t {primitive mim_array unit 5 dummy 1.995 capacitors {a b} pattern {AB BA}}}
} {bamres: t: dummy = 1.995 um is below the minimum of 2 um}
