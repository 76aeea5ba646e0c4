# Resistor values from the kit's cards

namespace eval bamres::resistor {
    # Values are at the typical corner and 27 C, as the kit's combined
    # library gives them at zero bias. Lengths are the model's l in nm.

    variable types {res_xhigh_po res_high_po res_iso_pw}
    variable poly_widths {350 690 1410 2850 5730}

    # res_xhigh_po: the widths that the kit models, and the body and head
    # terms of its card. The card narrows strips below 0.69 um further.
    variable xhigh_widths {350 690 1410 2850 5730}
    variable xhigh_sheet 2000.0
    variable xhigh_dl 0.0592
    variable xhigh_dw 0.056
    variable xhigh_crowding 0.0672
    variable xhigh_head 188.2
    variable xhigh_head_w 1.41
    variable xhigh_min 500

    # res_high_po: body with its own temperature terms about 30 C, and one
    # head, at r0, without them
    variable high_sheet 325.0
    variable high_dw 0.001
    variable high_dl 0.247
    variable high_head 345.8312
    variable high_head_w 0.1558
    variable high_tref 30.0
    variable high_tc1 0.514e-3
    variable high_tc2 0.122e-5
    variable high_min 500

    # res_iso_pw: sheet and end terms, and the card's temperature terms about
    # 30 C, which the model applies through temper
    variable iso_sheet 3816.0
    variable iso_dl 0.52
    variable iso_tref 30.0
    variable iso_tc1 3.531e-3
    variable iso_tc2 7.238e-6
    variable iso_width_min 2650
    variable iso_min 26500
    variable temperature 27.0
}

proc bamres::resistor::check_type {cell type} {
    variable types
    if {$type ni $types} {
        bamres::fail "$cell: unknown resistor type '$type' (known: [join $types {, }])"
    }
}

# Check a width in nm for the type
proc bamres::resistor::check_width {cell type w} {
    variable poly_widths
    variable iso_width_min
    if {$type eq "res_iso_pw"} {
        if {$w < $iso_width_min} {
            bamres::fail "$cell: res_iso_pw must be at least [bamres::um $iso_width_min] um wide, not [bamres::um $w] um"
        }
    } elseif {$w ni $poly_widths} {
        bamres::fail "$cell: $type comes in widths of [join [lmap x $poly_widths {bamres::um $x}] {, }] um, not [bamres::um $w] um"
    }
}

proc bamres::resistor::model {type w} {
    if {$type eq "res_iso_pw"} {
        return sky130_fd_pr__res_iso_pw
    }
    set text [format %.2f [expr {$w / 1000.0}]]
    return sky130_fd_pr__${type}_[string map {. p} $text]
}

# Layer that Magic extracts as the body of the type
proc bamres::resistor::layer {type} {
    return [dict get {res_xhigh_po xres res_high_po ppres res_iso_pw rpw} $type]
}

# The value is linear in the model length: ohms for each um, and ohms at
# zero length, from the card of the type at width w nm
proc bamres::resistor::terms {type w} {
    variable xhigh_sheet
    variable xhigh_dl
    variable xhigh_dw
    variable xhigh_crowding
    variable xhigh_head
    variable xhigh_head_w
    variable high_sheet
    variable high_dw
    variable high_dl
    variable high_head
    variable high_head_w
    variable high_tref
    variable high_tc1
    variable high_tc2
    variable iso_sheet
    variable iso_dl
    variable iso_tref
    variable iso_tc1
    variable iso_tc2
    variable temperature
    set wu [expr {$w / 1000.0}]
    if {$type eq "res_high_po"} {
        set weff [expr {$wu - $high_dw - $xhigh_crowding * max(0.69 - $wu, 0.0)}]
        set dt [expr {$temperature - $high_tref}]
        set slope [expr {$high_sheet * (1.0 + $high_tc1 * $dt + $high_tc2 * $dt * $dt) / $weff}]
        return [list $slope [expr {$slope * $high_dl + $high_head / ($weff + $high_head_w)}]]
    }
    if {$type eq "res_xhigh_po"} {
        set weff [expr {$wu - $xhigh_dw - $xhigh_crowding * max(0.69 - $wu, 0.0)}]
        set slope [expr {$xhigh_sheet / $weff}]
        set head [expr {$xhigh_head / ($weff + $xhigh_head_w)}]
        return [list $slope [expr {2.0 * $head - $slope * $xhigh_dl}]]
    }
    set dt [expr {$temperature - $iso_tref}]
    set slope [expr {$iso_sheet * (1.0 + $iso_tc1 * $dt + $iso_tc2 * $dt * $dt) / $wu}]
    return [list $slope [expr {$slope * $iso_dl}]]
}

# Resistance in ohms of one device of model length l nm
proc bamres::resistor::value {type w l} {
    lassign [terms $type $w] slope offset
    return [expr {$slope * $l / 1000.0 + $offset}]
}

# Model length in nm, on the 5 nm grid, for a resistance in ohms
proc bamres::resistor::length {type w ohms} {
    lassign [terms $type $w] slope offset
    return [expr {int(round(($ohms - $offset) / $slope * 200.0)) * 5}]
}

# Smallest model length in nm that the kit draws
proc bamres::resistor::minimum {type} {
    variable xhigh_min
    variable high_min
    variable iso_min
    return [dict get [list res_xhigh_po $xhigh_min res_high_po $high_min res_iso_pw $iso_min] $type]
}

# Read a resistance in ohms
proc bamres::resistor::ohms {cell key value} {
    if {![string is double -strict $value] || $value <= 0} {
        bamres::fail "$cell: $key = '$value' is not a resistance in ohms"
    }
    return [expr {double($value)}]
}
