# Netlist writer

test netlist-1 "a subcircuit is written from its device list" {
    bamres::netlist_text demo {a b} {{XC0 {a b} sky130_fd_pr__cap_mim_m3_1 {w 5 l 5}}} cells/demo.tcl
} {* demo, written by bamres from cells/demo.tcl
.subckt demo a b
XC0 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends demo
}

test netlist-2 "long lines continue with a plus" {
    set ports {}
    for {set i 0} {$i < 30} {incr i} {lappend ports port_$i}
    set lines [split [bamres::wrap_line ".subckt demo [join $ports]"] \n]
    list [llength $lines] [string match "+ *" [lindex $lines 1]] [expr {[string length [lindex $lines 0]] <= 100}]
} {3 1 1}

test netlist-3 "mim_small has its ports in order, four units and twelve dummies" {
    set plan [bamres::plan mim_small [bamres::read_params [file join $::root cells mim_small.tcl]]]
    set kinds {}
    foreach device [dict get $plan devices] {
        dict incr kinds [lindex $device 1]
    }
    list [dict get $plan ports] $kinds
} {{ca_top ca_bot cb_top cb_bot dum} {{cb_top cb_bot} 2 {ca_top ca_bot} 2 {dum dum} 12}}

test netlist-4 "the top plate comes first and every unit has the unit size" {
    set plan [bamres::plan mim_c3 [bamres::read_params [file join $::root cells mim_c3.tcl]]]
    set sizes {}
    foreach device [dict get $plan devices] {
        lassign $device instance nets model values
        if {[string match XC* $instance]} {
            lappend sizes [lindex $nets 0] [dict get $values w] [dict get $values l]
        }
    }
    lsort -unique $sizes
} {20.46 c3n_top c3p_top}

# The kit's model gives 2 fF/um2 over (w + 0.15 um)(l + 0.15 um)
proc netlist_capacitance {plan net} {
    set total 0.0
    foreach device [dict get $plan devices] {
        lassign $device instance nets model values
        if {[lindex $nets 0] eq $net} {
            set total [expr {$total + 2.0 * ([dict get $values w] + 0.15) * ([dict get $values l] + 0.15)}]
        }
    }
    return [format %.1f $total]
}

test netlist-5 "C3,D is 1.70 pF on each side, from the model's area formula" {
    set plan [bamres::plan mim_c3 [bamres::read_params [file join $::root cells mim_c3.tcl]]]
    list [netlist_capacitance $plan c3p_top] [netlist_capacitance $plan c3n_top] [format %.1f [expr {2 * 2.0 * 20.61 * 20.61}]]
} {1699.1 1699.1 1699.1}

test netlist-6 "C1 is 21.1 pF in two halves, from the model's area formula" {
    set plan [bamres::plan mim_c1 [bamres::read_params [file join $::root cells mim_c1.tcl]]]
    list [netlist_capacitance $plan c1a_top] [netlist_capacitance $plan c1b_top] [format %.1f [expr {6 * 2.0 * 29.65 * 29.65}]]
} {10549.5 10549.5 10549.5}
