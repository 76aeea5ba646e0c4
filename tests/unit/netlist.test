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
    set params [bamres::read_params [file join $::root cells mim_c3.tcl]]
    set plan [bamres::plan mim_c3 $params]
    set sizes {}
    foreach device [dict get $plan devices] {
        lassign $device instance nets model values
        if {[string match XC* $instance]} {
            lappend sizes [lindex $nets 0] [expr {[dict get $values w] == [dict get $params unit]}] \
                [expr {[dict get $values l] == [dict get $params unit]}]
        }
    }
    lsort -unique $sizes
} {1 c3n_top c3p_top}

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

# Hand value of one capacitor of a parameter file with two capacitors of
# equal unit count
proc file_capacitance {cell} {
    set params [bamres::read_params [file join $::root cells $cell.tcl]]
    set side [expr {[dict get $params unit] + 0.15}]
    set units [expr {[string length [join [dict get $params pattern] {}]] / 2}]
    return [format %.1f [expr {$units * 2.0 * $side * $side}]]
}

test netlist-5 "both sides of C3,D hold the hand value of the parameter file" {
    set plan [bamres::plan mim_c3 [bamres::read_params [file join $::root cells mim_c3.tcl]]]
    set hand [file_capacitance mim_c3]
    puts "  C3,D [netlist_capacitance $plan c3p_top] fF and [netlist_capacitance $plan c3n_top] fF, hand $hand fF"
    list [expr {[netlist_capacitance $plan c3p_top] == $hand}] [expr {[netlist_capacitance $plan c3n_top] == $hand}]
} {1 1}

test netlist-6 "both halves of C1 hold the hand value of the parameter file" {
    set plan [bamres::plan mim_c1 [bamres::read_params [file join $::root cells mim_c1.tcl]]]
    set hand [file_capacitance mim_c1]
    puts "  C1 halves [netlist_capacitance $plan c1a_top] fF and [netlist_capacitance $plan c1b_top] fF, hand $hand fF"
    list [expr {[netlist_capacitance $plan c1a_top] == $hand}] [expr {[netlist_capacitance $plan c1b_top] == $hand}]
} {1 1}

test netlist-7 "a known array holds its hand value" {
    set plan [bamres::plan t {primitive mim_array unit 20.46 capacitors {a b} pattern {AB BA}}]
    list [netlist_capacitance $plan a_top] [format %.1f [expr {2 * 2.0 * 20.61 * 20.61}]]
} {1699.1 1699.1}
