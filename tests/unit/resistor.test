# Resistor values against the kit's models

test resistor-1 "model names follow the type and width" {
    list [bamres::resistor::model res_xhigh_po 350] [bamres::resistor::model res_xhigh_po 5730] \
        [bamres::resistor::model res_high_po 690] [bamres::resistor::model res_iso_pw 2650]
} {sky130_fd_pr__res_xhigh_po_0p35 sky130_fd_pr__res_xhigh_po_5p73 sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_iso_pw}

test resistor-2 "a length found for a value gives that value within one grid step" {
    set results {}
    foreach {type w ohms} {res_xhigh_po 350 100000 res_xhigh_po 690 125000 res_iso_pw 2650 100000} {
        set l [bamres::resistor::length $type $w $ohms]
        set step [expr {[bamres::resistor::value $type $w [expr {$l + 5}]] - [bamres::resistor::value $type $w $l]}]
        lappend results [expr {abs([bamres::resistor::value $type $w $l] - $ohms) <= $step / 2.0 + 1e-9}]
    }
    set results
} {1 1 1}

test resistor-3 "res_xhigh_po takes only the kit's widths" {
    list [bamres::resistor::check_width t res_xhigh_po 350] \
        [error_of {bamres::resistor::check_width t res_xhigh_po 345}] \
        [error_of {bamres::resistor::check_width t res_xhigh_po 355}]
} {{} {bamres: t: res_xhigh_po comes in widths of 0.35, 0.69, 1.41, 2.85, 5.73 um, not 0.345 um} {bamres: t: res_xhigh_po comes in widths of 0.35, 0.69, 1.41, 2.85, 5.73 um, not 0.355 um}}

test resistor-4 "res_iso_pw is at least 2.65 um wide" {
    list [bamres::resistor::check_width t res_iso_pw 2650] \
        [error_of {bamres::resistor::check_width t res_iso_pw 2645}]
} {{} {bamres: t: res_iso_pw must be at least 2.65 um wide, not 2.645 um}}

test resistor-5 "an unknown resistor type is refused" {
    error_of {bamres::resistor::check_type t res_generic_po}
} {bamres: t: unknown resistor type 'res_generic_po' (known: res_xhigh_po, res_high_po, res_iso_pw)}

test resistor-6 "a resistance must be a positive number" {
    list [error_of {bamres::resistor::ohms t unit 0}] [error_of {bamres::resistor::ohms t unit 1k}] \
        [bamres::resistor::ohms t unit 1e3]
} {{bamres: t: unit = '0' is not a resistance in ohms} {bamres: t: unit = '1k' is not a resistance in ohms} 1000.0}

# Values of res_xhigh_po strips from ngspice on the combined library, at tt
# and 27 C with 0.1 V across, against the card's formula
test resistor-7 "res_xhigh_po values agree with ngspice within 0.2 %" {
    set strips {350 13600 690 31700 1410 67700 2850 20000 5730 20000}
    set deck [deck_header "res_xhigh_po strips"]
    set i 0
    foreach {w l} $strips {
        append deck "X$i n$i 0 0 [bamres::resistor::model res_xhigh_po $w] l=[bamres::um $l]\n"
        append deck "V$i n$i 0 0.1\n"
        incr i
    }
    append deck ".control\nset num_threads=1\nop\n"
    for {set k 0} {$k < $i} {incr k} {append deck "let r$k = -0.1/i(v$k)\nprint r$k\n"}
    append deck ".endc\n.end\n"
    set values [ngspice_values [run_ngspice resistor-7 $deck]]
    set errors {}
    set k 0
    foreach {w l} $strips {
        set hand [bamres::resistor::value res_xhigh_po $w $l]
        set simulated [dict get $values r$k]
        puts [format "  w %s um l %s um: card %.1f ohm, ngspice %.1f ohm" [bamres::um $w] [bamres::um $l] $hand $simulated]
        lappend errors [expr {abs($simulated / $hand - 1.0) < 0.002}]
        incr k
    }
    set errors
} {1 1 1 1 1}

test resistor-9 "res_high_po values agree with ngspice within 0.2 %" {
    set strips {350 20000 690 96000 1410 40000}
    set deck [deck_header "res_high_po strips"]
    set i 0
    foreach {w l} $strips {
        append deck "X$i n$i 0 0 [bamres::resistor::model res_high_po $w] l=[bamres::um $l]\n"
        append deck "V$i n$i 0 0.1\n"
        incr i
    }
    append deck ".control\nset num_threads=1\nop\n"
    for {set k 0} {$k < $i} {incr k} {append deck "let r$k = -0.1/i(v$k)\nprint r$k\n"}
    append deck ".endc\n.end\n"
    set values [ngspice_values [run_ngspice resistor-9 $deck]]
    set errors {}
    set k 0
    foreach {w l} $strips {
        set hand [bamres::resistor::value res_high_po $w $l]
        set simulated [dict get $values r$k]
        puts [format "  w %s um l %s um: card %.1f ohm, ngspice %.1f ohm" [bamres::um $w] [bamres::um $l] $hand $simulated]
        lappend errors [expr {abs($simulated / $hand - 1.0) < 0.002}]
        incr k
    }
    set errors
} {1 1 1}

# The combined library gives res_iso_pw two pw2dn diodes whose series
# resistance is 0.9 nOhm over the area, and ngspice 45 then loses the small
# currents of the node. This case divides 0.2 V over a res_iso_pw and a
# res_xhigh_po of about 100 kOhm each, with the deep n-well at 1.8 V.
miss_test resistor-iso-combined "res_iso_pw divides correctly in the combined library" {
    set deck [deck_header "res_iso_pw divider"]
    append deck "X1 top mid nw sky130_fd_pr__res_iso_pw w=2.65 l=69.665\n"
    append deck "X2 mid bot 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.6\n"
    append deck "Vt top 0 1.0\nVb bot 0 0.8\nVnw nw 0 1.8\n"
    append deck ".control\nset num_threads=1\nop\nlet mid = v(mid)\nprint mid\n.endc\n.end\n"
    set mid [dict get [ngspice_values [run_ngspice resistor-iso-combined $deck]] mid]

    # Divider from the cards: the res_iso_pw body rises with the deep n-well
    # bias above its lower end and falls with the voltage across it
    set r_xhigh [bamres::resistor::value res_xhigh_po 350 13600]
    set r_iso [bamres::resistor::value res_iso_pw 2650 69665]
    set hand 0.9
    foreach step {1 2 3 4 5 6 7 8} {
        set scale [expr {(1.0 - 0.0133 * (1.0 - $hand)) * (1.0 + 0.0302 * (1.8 - $hand))}]
        set hand [expr {0.8 + 0.2 * $r_xhigh / ($r_xhigh + $r_iso * $scale)}]
    }
    puts [format "  midpoint: ngspice %.4f V, cards %.4f V" $mid $hand]
    expr {abs($mid - $hand) < 0.002}
} 1

# The combined library's res_xhigh_po gives .noise only the thermal noise of
# its heads, not of its body. This case compares the output noise of a strip
# of about 1 MOhm, open at its far end, with 4kTR of its DC resistance; a
# res_high_po strip of the same value in the same deck is the control.
miss_test resistor-xhigh-noise "res_xhigh_po carries the thermal noise of its body in .noise" {
    set deck [deck_header "res_xhigh_po noise"]
    append deck "Va a 0 dc 0.1 ac 1\n"
    append deck "X1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=175\nRb b 0 1e15\nVx b x 0\n"
    append deck "X2 a c 0 sky130_fd_pr__res_high_po_0p35 l=1000\nRc c 0 1e15\n"
    append deck "Vo o 0 0\nX3 a o 0 sky130_fd_pr__res_xhigh_po_0p35 l=175\n"
    append deck "Vp p 0 0\nX4 a p 0 sky130_fd_pr__res_high_po_0p35 l=1000\n"
    append deck ".control\nset num_threads=1\nop\nlet rx = 0.1 / i(vo)\nlet rh = 0.1 / i(vp)\nprint rx rh\n"
    append deck "noise v(b) va dec 1 1e3 1e3\nlet nx = onoise_spectrum\nprint nx\nsetplot const\n"
    append deck "noise v(c) va dec 1 1e3 1e3\nlet nh = onoise_spectrum\nprint nh\n.endc\n.end\n"
    set values [ngspice_values [run_ngspice resistor-xhigh-noise $deck]]
    set four_kt [expr {4 * 1.380649e-23 * 300.15}]
    set wanted_x [expr {sqrt($four_kt * abs([dict get $values rx]))}]
    set wanted_h [expr {sqrt($four_kt * abs([dict get $values rh]))}]
    puts [format "  res_xhigh_po %.0f ohm: %.2f nV/rtHz, 4kTR %.2f nV/rtHz" [dict get $values rx] [expr {[dict get $values nx] * 1e9}] [expr {$wanted_x * 1e9}]]
    puts [format "  res_high_po %.0f ohm: %.2f nV/rtHz, 4kTR %.2f nV/rtHz" [dict get $values rh] [expr {[dict get $values nh] * 1e9}] [expr {$wanted_h * 1e9}]]
    if {abs([dict get $values nh] / $wanted_h - 1.0) > 0.05} {
        error "the res_high_po control reads [dict get $values nh] V/rtHz against $wanted_h"
    }
    expr {abs([dict get $values nx] / $wanted_x - 1.0) < 0.05}
} 1

# The same device from the kit's ngspice library, which has no parasitic
# diodes, at zero bias of the deep n-well against the lower end
test resistor-8 "res_iso_pw values agree with the kit's ngspice library within 0.5 %" {
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]
    set deck "* res_iso_pw strips\n.lib $lib tt\n.temp 27\n"
    set strips {2650 69665 5300 30000}
    set i 0
    foreach {w l} $strips {
        append deck "X$i n$i 0 0 sky130_fd_pr__res_iso_pw w=[bamres::um $w] l=[bamres::um $l]\nV$i n$i 0 0.1\n"
        incr i
    }
    append deck ".control\nset num_threads=1\nop\n"
    for {set k 0} {$k < $i} {incr k} {append deck "let r$k = -0.1/i(v$k)\nprint r$k\n"}
    append deck ".endc\n.end\n"
    set values [ngspice_values [run_ngspice resistor-8 $deck]]
    set errors {}
    set k 0
    foreach {w l} $strips {
        set hand [bamres::resistor::value res_iso_pw $w $l]
        set simulated [dict get $values r$k]
        puts [format "  w %s um l %s um: card %.1f ohm, ngspice %.1f ohm" [bamres::um $w] [bamres::um $l] $hand $simulated]
        lappend errors [expr {abs($simulated / $hand - 1.0) < 0.005}]
        incr k
    }
    set errors
} {1 1}
