# Trim banks and resistor arrays

proc plan_of {cell} {
    return [bamres::plan $cell [bamres::read_params [file join $::root cells $cell.tcl]]]
}

test trim-1 "segments of every res_trim cell weigh 1, 2, 4 ... units within 0.05 %" {
    set results {}
    foreach cell {res_r2 res_trim_small} {
        set plan [plan_of $cell]
        set params [bamres::read_params [file join $::root cells $cell.tcl]]
        set unit [dict get $params unit]
        foreach segment [dict get $plan segments] value [dict get $plan values] {
            lassign $segment name legs target
            puts [format "  %s %s: %d legs, %.1f ohm for %.1f" $cell $name $legs $value $target]
            lappend results [expr {abs($value / $target - 1.0) < 5e-4}]
        }
    }
    set results
} {1 1 1 1 1 1 1 1 1}

test trim-2 "every bit of every cap_trim cell has 2^k units and its centroid on the centre" {
    set results {}
    foreach cell {cap_trim_series cap_trim_gnd} {
        set plan [plan_of $cell]
        lappend results [dict get $plan counts] [lmap offset [dict get $plan offsets] {format %.3f $offset}]
    }
    set results
} {{1 2 4 8} {0.000 0.000 0.000 0.000} {1 2 4 8} {0.000 0.000 0.000 0.000}}

test trim-3 "bit capacitances of the written netlist are binary" {
    set plan [plan_of cap_trim_series]
    set caps [dict create]
    foreach device [dict get $plan devices] {
        lassign $device instance nets model values
        if {$model ne "sky130_fd_pr__cap_mim_m3_1" || [lindex $nets 0] ne "a"} continue
        dict incr caps [lindex $nets 1] [expr {int(round(2.0 * ([dict get $values w] + 0.15) * ([dict get $values l] + 0.15)))}]
    }
    set unit [dict get $caps b0_bot]
    lmap bit {b0_bot b1_bot b2_bot b3_bot} {expr {[dict get $caps $bit] / $unit}}
} {1 2 4 8}

test trim-4 "resistors of every res_array cell have their strip counts and their centroids on the centre" {
    set wrong {}
    foreach cell {res_in_dac res_iso_small} {
        set plan [plan_of $cell]
        set params [bamres::read_params [file join $::root cells $cell.tcl]]
        set pattern [dict get $params pattern]
        set counts {}
        foreach letter {A B C D} {
            set n [regexp -all $letter $pattern]
            if {$n > 0} {lappend counts $n}
        }
        if {[dict get $plan counts] ne $counts} {lappend wrong "$cell counts [dict get $plan counts], pattern $counts"}
        foreach offset [dict get $plan offsets] {
            if {[format %.3f $offset] ni {0.000 -0.000}} {lappend wrong "$cell centroid $offset"}
        }
    }
    set wrong
} {}

test trim-5 "res_in_dac holds the value of its parameter file in each resistor, within the 5 nm grid" {
    set plan [plan_of res_in_dac]
    set params [bamres::read_params [file join $::root cells res_in_dac.tcl]]
    set value [dict get $params value]
    set held [expr {[lindex [dict get $plan counts] 0] * [dict get $plan strip_ohm]}]
    puts [format "  res_in_dac: %.0f ohm for %.0f" $held $value]
    expr {abs($held - $value) / $value < 1e-4}
} 1

# Every code of a res_trim cell in ngspice against the hand calculation:
# the fixed part and the segments in the chain in series, each other
# segment shunted by the on-resistance of one transmission gate from its own
# .op. The chain sits at the given level, 0.9 V by default, where the gates
# are weakest. Their
# resistance there moves by about 0.6 % for each mV, so the gate's .op is
# centred on the chain and a chain whose switches count keeps 1 mV across.
proc chain_codes {cell across {level 0.9}} {
    set plan [plan_of $cell]
    set params [bamres::read_params [file join $::root cells $cell.tcl]]
    set bits [dict get $params bits]
    set l [expr {[dict exists $params switch_l] ? [dict get $params switch_l] : 0.15}]
    set wn [expr {[dict exists $params nmos_w] ? [dict get $params nmos_w] : 0.42}]
    set wp [expr {[dict exists $params pmos_w] ? [dict get $params pmos_w] : 0.42}]
    set inverted [expr {[dict exists $params short] && [dict get $params short] eq "high"}]
    set deck [deck_header "$cell, every code"]
    append deck ".include [file join $::root build spice $cell.spice]\n"
    append deck "X1 [dict get $plan ports] $cell\n"
    append deck "Va a 0 [expr {$level + $across}]\nVb b 0 $level\nVdd vdd 0 1.8\nVss vss 0 0\n"
    for {set k 0} {$k < $bits} {incr k} {append deck "Vt$k trim$k 0 0\n"}
    append deck "XNg xg gn yg 0 sky130_fd_pr__nfet_01v8 w=$wn l=$l\n"
    append deck "XPg xg gp yg vdd sky130_fd_pr__pfet_01v8 w=$wp l=$l\n"
    set centre [expr {$level + $across / 2.0}]
    append deck "Vgn gn 0 1.8\nVgp gp 0 0\nVxg xg 0 [expr {$centre + 0.0005}]\nVyg yg 0 [expr {$centre - 0.0005}]\n"
    append deck ".control\nset num_threads=1\n"
    set codes [expr {1 << $bits}]
    for {set code 0} {$code < $codes} {incr code} {
        for {set k 0} {$k < $bits} {incr k} {
            append deck "alter vt$k dc = [expr {($code >> $k) & 1 ? 1.8 : 0}]\n"
        }
        append deck "op\nlet r$code = $across/(-i(va))\nprint r$code\n"
    }
    append deck "let ron = 0.001/(-i(vxg))\nprint ron\n.endc\n.end\n"
    set values [ngspice_values [run_ngspice $cell-codes $deck]]

    set ron [dict get $values ron]
    set fixed 0.0
    set segments {}
    foreach segment [dict get $plan segments] value [dict get $plan values] {
        if {[lindex $segment 0] eq "F"} {set fixed $value} else {lappend segments $value}
    }
    set rows {}
    for {set code 0} {$code < $codes} {incr code} {
        set hand $fixed
        set k 0
        foreach value $segments {
            set bit [expr {(($code >> $k) & 1) ^ $inverted}]
            set hand [expr {$hand + ($bit ? $value : $value * $ron / ($value + $ron))}]
            incr k
        }
        lappend rows [list $code $hand [dict get $values r$code]]
    }
    return [list $ron $rows]
}

test trim-6 "every code of res_trim_small matches the hand calculation within 2 %" {
    lassign [chain_codes res_trim_small 0.001] ron rows
    puts [format "  switch on-resistance %.0f ohm" $ron]
    set bad {}
    foreach row $rows {
        lassign $row code hand simulated
        puts [format "  code %2d: hand %.0f ohm, ngspice %.0f ohm" $code $hand $simulated]
        if {abs($simulated / $hand - 1.0) > 0.02} {lappend bad $code}
    }
    set bad
} {}

test trim-24 "every code of bias_rtrim near ground matches the hand calculation within 2 %, and R_bias falls as the code rises" {
    lassign [chain_codes bias_rtrim 0.001 0.03] ron rows
    puts [format "  switch on-resistance %.0f ohm at 30 mV" $ron]
    set bad {}
    set last {}
    foreach row $rows {
        lassign $row code hand simulated
        puts [format "  code %2d: hand %.0f ohm, ngspice %.0f ohm" $code $hand $simulated]
        if {abs($simulated / $hand - 1.0) > 0.02} {lappend bad $code}
        if {$last ne "" && $simulated >= $last} {lappend bad "$code rises"}
        set last $simulated
    }
    set bad
} {}

test trim-25 "res_trim takes short low or high, and folds its fixed part into the fewest legs no longer than leg" {
    set base {primitive res_trim type res_high_po width 0.35 bits 4 unit 3056 fixed 177600}
    set flat [bamres::plan t $base]
    set folded [bamres::plan t [dict merge $base {leg 7}]]
    set legs [lmap plan [list $flat $folded] {lindex [lsearch -inline -index 0 [dict get $plan segments] F] 1}]
    set heights [lmap plan [list $flat $folded] {lindex [dict get $plan heights] 0}]
    puts "  fixed part: $legs legs of $heights nm"
    set values [lmap plan [list $flat $folded] {format %.0f [lindex [dict get $plan values] 0]}]
    puts "  fixed part: $values ohm for 177600"
    list $legs [expr {[lindex $heights 1] <= 7000 && [lindex $heights 1] > 6000}] \
        [expr {abs([lindex $values 0] / 177600.0 - 1.0) < 0.005 && abs([lindex $values 1] / 177600.0 - 1.0) < 0.005}] \
        [error_of {bamres::plan t [dict merge $base {short high}]}] \
        [error_of {bamres::plan t [dict merge $base {short on}]}] \
        [error_of {bamres::plan t [dict remove [dict merge $base {leg 7}] fixed]}]
} {{118 24} 1 1 {no error} {bamres: t: short = 'on' must be low or high, the level of the bit that shorts its segment} {bamres: t: leg sets the legs of the fixed part, and there is none}}

test trim-7 "every code of res_r2 matches the hand calculation within 2 %, and so does every step from code 0" {
    lassign [chain_codes res_r2 0.01] ron rows
    puts [format "  switch on-resistance %.0f ohm" $ron]
    set bad {}
    lassign [lindex $rows 0] code hand0 simulated0
    foreach row $rows {
        lassign $row code hand simulated
        if {abs($simulated / $hand - 1.0) > 0.02} {lappend bad $code}
        if {$code > 0} {
            set step [expr {($simulated - $simulated0) / ($hand - $hand0)}]
            if {abs($step - 1.0) > 0.02} {lappend bad step$code}
        }
        if {$code % 8 == 0 || $code == 31} {
            puts [format "  code %2d: hand %.4g ohm, ngspice %.4g ohm" $code $hand $simulated]
        }
    }
    set bad
} {}

# Limits of the trim primitives, each just inside and just past
test trim-8 "res_trim takes one to six bits" {
    list [error_of {bamres::plan t {primitive res_trim bits 0 unit 100000}}] \
        [error_of {bamres::plan t {primitive res_trim bits 1 unit 100000}}] \
        [error_of {bamres::plan t {primitive res_trim bits 6 unit 100000}}] \
        [error_of {bamres::plan t {primitive res_trim bits 7 unit 100000}}] \
        [error_of {bamres::plan t {primitive res_trim bits two unit 100000}}]
} {{bamres: t: bits = '0' must be a whole number from 1 to 6} {no error} {no error} {bamres: t: bits = '7' must be a whole number from 1 to 6} {bamres: t: bits = 'two' must be a whole number from 1 to 6}}

test trim-9 "a unit whose legs fall below the kit's minimum length is refused" {
    # Legs of 0.5 um need 2 x 0.5 um + 0.56 um of turn + 0.16 um in one segment
    set ohms [bamres::resistor::value res_xhigh_po 350 [expr {2 * 500 + 560 + 160}]]
    list [format %.1f $ohms] [error_of [list bamres::plan t [list primitive res_trim bits 1 unit $ohms]]] \
        [error_of [list bamres::plan t [list primitive res_trim bits 1 unit [expr {$ohms - 40}]]]]
} {12473.8 {no error} {bamres: t: a unit of 12433.8 ohm gives legs 0.495 um long, below the kit's minimum of 0.5 um}}

test trim-10 "a strip below the kit's minimum length is refused in a res_array" {
    # Each resistor of ABBA is two strips
    set ohms [expr {2 * [bamres::resistor::value res_xhigh_po 350 500]}]
    list [error_of [list bamres::plan t [list primitive res_array width 0.35 resistors {a b} value $ohms pattern ABBA]]] \
        [error_of [list bamres::plan t [list primitive res_array width 0.35 resistors {a b} value [expr {$ohms - 80}] pattern ABBA]]]
} {{no error} {bamres: t: a strip of 3435.21 ohm is 0.495 um long, below the kit's minimum of 0.5 um}}

test trim-11 "res_array values must share one strip length" {
    list [error_of {bamres::plan t {primitive res_array width 0.35 resistors {a b} value {100000 200000} pattern ABBA}}] \
        [error_of {bamres::plan t {primitive res_array width 0.35 resistors {a b} value {400000 200000} pattern ABAABA}}] \
        [error_of {bamres::plan t {primitive res_array width 0.35 resistors {a b} value {400000 100000} pattern ABAABA}}] \
        [error_of {bamres::plan t {primitive res_array width 0.35 resistors {a b} value {100000 100000 1} pattern ABBA}}]
} {{bamres: t: the strips of a resistor array share one length, so each value must be its strip count times one strip value} {no error} {bamres: t: the strips of a resistor array share one length, so each value must be its strip count times one strip value} {bamres: t: value holds 3 resistances for 2 resistors}}

test trim-12 "res_array takes one to four dummies at each end, and two to four resistors" {
    list [error_of {bamres::plan t {primitive res_array width 0.35 resistors {a b} value 100000 pattern ABBA dummies 0}}] \
        [error_of {bamres::plan t {primitive res_array width 0.35 resistors {a b} value 100000 pattern ABBA dummies 4}}] \
        [error_of {bamres::plan t {primitive res_array width 0.35 resistors {a b} value 100000 pattern ABBA dummies 5}}] \
        [error_of {bamres::plan t {primitive res_array width 0.35 resistors {a} value 100000 pattern AA}}] \
        [error_of {bamres::plan t {primitive res_array width 0.35 resistors {a b c d e} value 100000 pattern ABCDEEDCBA}}]
} {{bamres: t: dummies = '0' must be a whole number of strips from 1 to 4} {no error} {bamres: t: dummies = '5' must be a whole number of strips from 1 to 4} {bamres: t: a resistor array holds two to four resistors, not 1} {bamres: t: a resistor array holds two to four resistors, not 5}}

test trim-13 "res_array rejects a pattern off the centroid and an unknown type" {
    list [error_of {bamres::plan t {primitive res_array width 0.35 resistors {a b} value 100000 pattern AABB}}] \
        [error_of {bamres::plan t {primitive res_array type res_generic_po width 0.35 resistors {a b} value 100000 pattern ABBA}}]
} {{bamres: t: the centroid of a lies 1.000 unit pitches from the array centre (at most 0.01)} {bamres: t: unknown resistor type 'res_generic_po' (known: res_xhigh_po, res_high_po, res_iso_pw)}}

test trim-14 "cap_trim checks its form, its switches and the weights of its pattern" {
    list [error_of {bamres::plan t {primitive cap_trim form floating unit 5}}] \
        [error_of {bamres::plan t {primitive cap_trim form series unit 5 nmos_w 0.415}}] \
        [error_of {bamres::plan t {primitive cap_trim form series unit 5 scaled 2}}] \
        [error_of {bamres::plan t {primitive cap_trim form series unit 5 pattern {ABA}}}] \
        [error_of {bamres::plan t {primitive cap_trim form series unit 5 pattern {AAA}}}] \
        [error_of {bamres::plan t {primitive cap_trim form grounded unit 5 pattern {BAB}}}]
} {{bamres: t: form = 'floating' must be one of grounded, series} {bamres: t: nmos_w = 0.415 um is below the minimum of 0.42 um} {bamres: t: scaled = '2' must be 1 (switch widths follow the bit weights) or 0} {bamres: t: bit 0 has 2 units, not 1} {bamres: t: a trim bank has two to four bits, not 1} {no error}}

test trim-15 "the switch row takes its height from the widest slice, in either order" {
    set narrow [dict create name 0 wn 420 wp 420 l 150 x x0 y y0 bit b0]
    set wide [dict create name 1 wn 1000 wp 2000 l 150 x x1 y y1 bit b1]
    set one [bamres::switch::row t tg [list $narrow $wide] 0 0]
    set two [bamres::switch::row t tg [list $wide $narrow] 0 0]
    set alone [bamres::switch::row t tg [list $narrow] 0 0]
    list [dict get $one height] [dict get $two height] [expr {[dict get $one height] - [dict get $alone height]}]
} {6845 6845 2160}

test trim-16 "res_trim writes its chain, its switches and its ports" {
    set plan [plan_of res_trim_small]
    set models {}
    foreach device [dict get $plan devices] {dict incr models [lindex $device 2]}
    list [dict get $plan ports] $models
} {{a b trim0 trim1 trim2 vdd vss} {sky130_fd_pr__res_xhigh_po_0p35 5 sky130_fd_pr__nfet_01v8 6 sky130_fd_pr__pfet_01v8 6}}

test trim-17 "cap_trim ties its top plates to a and its dummy ring to vss" {
    set plan [plan_of cap_trim_gnd]
    set nets {}
    foreach device [dict get $plan devices] {
        if {[lindex $device 2] eq "sky130_fd_pr__cap_mim_m3_1"} {dict incr nets [lindex $device 1 0]}
    }
    list [dict get $plan ports] $nets
} {{a trim0 trim1 trim2 trim3 vss} {a 15 vss 20}}

test trim-18 "the 4 um gate of cap_trim_series reads below the 0.42 um gate scaled by width at 0.9 V" {
    set deck [deck_header "transmission gates at 0.9 V"]
    foreach {name w} {narrow 0.42 wide 4} {
        append deck "XN$name x$name vdd y$name 0 sky130_fd_pr__nfet_01v8 w=$w l=0.15\n"
        append deck "XP$name x$name 0 y$name vdd sky130_fd_pr__pfet_01v8 w=$w l=0.15\n"
        append deck "Vx$name x$name 0 0.9005\nVy$name y$name 0 0.8995\n"
    }
    append deck "Vdd vdd 0 1.8\n.control\nset num_threads=1\nop\n"
    append deck "let narrow = 0.001/(-i(vxnarrow))\nlet wide = 0.001/(-i(vxwide))\nprint narrow\nprint wide\n.endc\n.end\n"
    set values [ngspice_values [run_ngspice trim-18 $deck]]
    set narrow [dict get $values narrow]
    set wide [dict get $values wide]

    # The narrow gate is weaker for each um of width, so the wide one reads
    # below the narrow one scaled by width. A 1.05 pF unit, the size that a
    # C trim bank of C1 would need, is the case of finding P2.
    set unit [expr {2.0 * (22.75 + 0.15) ** 2 * 1e-15}]
    set tau [expr {$wide * $unit}]
    puts [format "  0.42 um gate %.0f ohm, 4 um gate %.0f ohm, %.2f ns with a 1.05 pF unit" \
            $narrow $wide [expr {$tau * 1e9}]]
    list [expr {$wide < $narrow * 0.42 / 4.0}] [expr {$tau < 48.83e-9 / 20}]
} {1 1}

test trim-19 "the top tap of every res_trim cell keeps 0.48 um from the tallest legs" {
    set close {}
    foreach cell {res_r2 res_trim_small} {
        set plan [plan_of $cell]
        set top 0
        set tap {}
        foreach shape [dict get $plan shapes] {
            lassign $shape layer x0 y0 x1 y1
            if {$layer in {xres xpc}} {set top [expr {max($top, $y1)}]}
            if {$layer eq "psd" && ($tap eq "" || $y0 > $tap)} {set tap $y0}
        }
        if {$tap - $top < 480} {lappend close $cell}
    }
    set close
} {}

test trim-20 "the channel router shares a track only between nets that do not overlap, in either order" {
    set pins {{p 0 up m1} {p 2000 up m1} {q 1000 up m1} {q 3000 up m1} {r 4000 up m1} {r 5000 up m1}}
    set one [bamres::device::channel t $pins 0]
    set two [bamres::device::channel t [lreverse $pins] 0]
    set tracks {}
    foreach channel [list $one $two] {
        set rows {}
        dict for {net track} [dict get $channel tracks] {lappend rows $net [lindex $track 0]}
        lappend tracks [dict get $channel height] [lsort -stride 2 $rows]
    }
    set tracks
} {980 {p 210 q 630 r 210} 980 {p 210 q 630 r 210}}

test trim-21 "stubs of one layer from opposite sides must keep their spacing" {
    # metal1 stubs are 0.26 um wide and keep 0.14 um; metal3 0.34 um and 0.3 um
    list [error_of {bamres::device::channel t {{p 0 up m1} {q 400 down m1}} 0}] \
        [error_of {bamres::device::channel t {{p 0 up m1} {q 395 down m1}} 0}] \
        [error_of {bamres::device::channel t {{p 0 up m3} {q 640 down m3}} 0}] \
        [error_of {bamres::device::channel t {{p 0 up m3} {q 635 down m3}} 0}] \
        [error_of {bamres::device::channel t {{p 0 up m1} {q 0 down m3}} 0}]
} {{no error} {bamres: t: channel stubs of p and q cross at x = 0 um} {no error} {bamres: t: channel stubs of p and q cross at x = 0 um} {no error}}

# Every code of a cap_trim cell in ngspice .ac at 100 kHz, with a at 0.9 V
# and b, where there is one, held at 0.9 V. An open bit still couples its
# switch's junctions in series with its units, so each code must lie within
# half a unit of code 0 plus the code times the unit, and full scale within
# 2 % of 15 units.
proc bank_codes {cell} {
    set plan [plan_of $cell]
    set ports [dict get $plan ports]
    set deck [deck_header "$cell, every code"]
    append deck ".include [file join $::root build spice $cell.spice]\n"
    append deck "X1 $ports $cell\nVa a 0 dc 0.9 ac 1\nVss vss 0 0\n"
    if {"b" in $ports} {append deck "Vb b 0 0.9\n"}
    if {"vdd" in $ports} {append deck "Vdd vdd 0 1.8\n"}
    for {set k 0} {$k < 4} {incr k} {append deck "Vt$k trim$k 0 0\n"}
    append deck ".control\nset num_threads=1\n"
    for {set code 0} {$code < 16} {incr code} {
        for {set k 0} {$k < 4} {incr k} {
            append deck "alter vt$k dc = [expr {($code >> $k) & 1 ? 1.8 : 0}]\n"
        }
        append deck "ac lin 1 1e5 1e5\nlet c$code = abs(imag(i(va)))/(2*pi*1e5)\nprint c$code\n"
    }
    append deck ".endc\n.end\n"
    set values [ngspice_values [run_ngspice $cell-codes $deck]]
    set side [expr {[dict get $plan unit_nm] / 1000.0 + 0.15}]
    set unit [expr {2e-15 * $side * $side}]
    set rows {}
    for {set code 0} {$code < 16} {incr code} {lappend rows [dict get $values c$code]}
    return [list $unit $rows]
}

foreach {number cell} {22 cap_trim_series 23 cap_trim_gnd} {
    test trim-$number "every code of $cell adds its units and connects with the bit high" {
        lassign [bank_codes $cell] unit rows
        set base [lindex $rows 0]
        set bad {}
        set code 0
        foreach c $rows {
            if {$code % 5 == 0} {
                puts [format "  code %2d: %.2f fF, %.2f fF above code 0 for %.2f fF of units" \
                        $code [expr {$c * 1e15}] [expr {($c - $base) * 1e15}] [expr {$code * $unit * 1e15}]]
            }
            if {abs($c - $base - $code * $unit) > 0.5 * $unit} {lappend bad $code}
            incr code
        }
        if {abs([lindex $rows 15] / (15 * $unit) - 1.0) > 0.02} {lappend bad full}
        set bad
    } {}
}
