# Kit cells in blocks

set ::kit_cells [file join $::root cells]
set ::kit_case [file join $::cases block kit_demo.tcl]
set ::kit_scratch [file join $::root build test-kit]
set ::kit_supplies {VGND vss VNB vss VPB vdd VPWR vdd}
source $::kit_case

proc kit_block {{ports {vdd vss a x}}} {
    return [bamres::block::create t $ports $::kit_cells]
}

# Pins of a buf_2 with the block's supplies
proc buf_pins {{a a} {x x}} {
    return [list A $a X $x {*}$::kit_supplies]
}

# A row of abutting cells from x = 0: tap for a tap, buf for a buf_2
proc kit_row {block_name names kinds {y 0} {mirror {}}} {
    upvar 1 $block_name block
    set x 0
    foreach name $names kind $kinds {
        if {$kind eq "tap"} {
            bamres::block::kitcell block $name sky130_fd_sc_hd__tapvpwrvgnd_1 {VGND vss VPWR vdd} $x $y $mirror
            incr x 460
        } else {
            bamres::block::kitcell block $name sky130_fd_sc_hd__buf_2 [buf_pins ${name}_a ${name}_x] $x $y $mirror
            incr x 1840
        }
    }
    return $x
}

# A finished block of rows of buf_2 with their taps, each row a list of
# kinds at a height, with vdd landed on the rail of the first row only
proc kit_rows {rows} {
    set block [kit_block {vdd vss}]
    set count 0
    foreach {y kinds} $rows {
        set names {}
        foreach kind $kinds {lappend names c[incr count]}
        kit_row block $names $kinds $y
    }
    lassign [bamres::block::ring block ptap vss {0}] rx0 ry0
    set bottom [expr {$ry0 + 205}]
    bamres::block::trunk block vss $bottom [list [list ring vss 0 $bottom] {c1 VGND 230 0}]
    bamres::block::land block vdd c1 VPWR metal4 230 2720
    bamres::block::label block vss metal4 0 $bottom
    bamres::block::label block vdd metal4 230 2720
    return [bamres::block::finish block]
}

# Run a block's script in Magic into the scratch build
proc run_kit_block {script} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status 0
    if {[catch {exec env BAMRES_KIT=sky130A BAMRES_BUILD=$::kit_scratch \
            magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status -1}
    }
    set lines [lsearch -all -inline [split $output \n] bamres:*]
    puts "  [join $lines "\n  "]"
    return [list $status $lines]
}

proc read_text {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# Placement

test kitcell-1 "a kit cell is placed from its LEF with its outline, pins, wells and netlist line" {
    set block [kit_block]
    set outline [bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins] 920 680]
    set part [dict get $block parts b1]
    list $outline [dict get $part pins A] [dict get $part pins X] [dict get $part pins VPWR] [dict get $part pins VGND] \
            [lsearch -inline -index 0 [dict get $part wells] nwell] [dict get $part devices]
} {{920 680 2760 3400} {{locali 1005 1665 1360 2035}} {{locali 1980 2240 2235 3145} {locali 2065 1510 2235 2240} {locali 1980 935 2235 1510}} {{metal1 920 3160 2760 3640}} {{metal1 920 440 2760 920}} {nwell 730 1985 2950 3590 VPB} {{Xb1 {a vss vss vdd vdd x} sky130_fd_sc_hd__buf_2 {}}}}

test kitcell-2 "a kit cell mirrored in x, in y or in both keeps its outline and moves its pins, rails and n-well" {
    set results {}
    foreach mirror {x y xy} {
        set block [kit_block]
        set outline [bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins] 920 680 $mirror]
        set part [dict get $block parts b1]
        lappend results [list $mirror $outline [dict get $part pins A] [dict get $part pins VPWR] \
                [lrange [lsearch -inline -index 0 [dict get $part wells] nwell] 1 4]]
    }
    set results
} {{x {920 680 2760 3400} {{locali 2320 1665 2675 2035}} {{metal1 920 3160 2760 3640}} {730 1985 2950 3590}} {y {920 680 2760 3400} {{locali 1005 2045 1360 2415}} {{metal1 920 440 2760 920}} {730 490 2950 2095}} {xy {920 680 2760 3400} {{locali 2320 2045 2675 2415}} {{metal1 920 440 2760 920}} {730 490 2950 2095}}}

test kitcell-3 "a cell that the kit lacks, a name outside its library and a wrong kit are refused" {
    set block [kit_block]
    set results [list [error_of {bamres::block::kitcell block b1 sky130_fd_sc_hd__nocell_1 [buf_pins] 0 0}] \
            [error_of {bamres::block::kitcell block b1 nocell [buf_pins] 0 0}]]
    dict set block kit nokit
    lappend results [error_of {bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins] 0 0}] \
            [dict size [dict get $block parts]]
} {{bamres: there is no cell sky130_fd_sc_hd__nocell_1 in the kit's sky130_fd_sc_hd} {bamres: 'nocell' is not a cell of sky130_fd_sc_hd} {bamres: kit 'nokit' is not supported (supported: sky130A)} 0}

test kitcell-4 "a pin the cell lacks, a pin left out, a pin given twice and a garbled net are refused" {
    set block [kit_block]
    list [error_of {bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [list Y x {*}[buf_pins]] 0 0}] \
            [error_of {bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [lrange [buf_pins] 2 end] 0 0}] \
            [error_of {bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [list A b {*}[buf_pins]] 0 0}] \
            [error_of {bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins A] 0 0}]
} {{bamres: t: sky130_fd_sc_hd__buf_2 has no pin 'Y' (pins: A VGND VNB VPB VPWR X)} {bamres: t: b1 leaves pin A of sky130_fd_sc_hd__buf_2 without a net} {bamres: t: the pins of b1 must be pin and net pairs, each pin once} {bamres: t: net 'A' must be lower case letters, digits and '_'}}

test kitcell-5 "a kit cell off the grid, with an unknown mirror, or over another part is refused" {
    set block [kit_block]
    bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins] 0 0
    list [error_of {bamres::block::kitcell block b2 sky130_fd_sc_hd__buf_2 [buf_pins] 1845 0}] \
            [error_of {bamres::block::kitcell block b2 sky130_fd_sc_hd__buf_2 [buf_pins] 1840 170}] \
            [error_of {bamres::block::kitcell block b2 sky130_fd_sc_hd__buf_2 [buf_pins] 1841 0}] \
            [error_of {bamres::block::kitcell block b2 sky130_fd_sc_hd__buf_2 [buf_pins] 1840 0 r90}] \
            [error_of {bamres::block::kitcell block b2 sky130_fd_sc_hd__buf_2 [buf_pins] 1380 0}] \
            [bamres::block::kitcell block b2 sky130_fd_sc_hd__buf_2 [buf_pins] 1840 0]
} {{bamres: t: b2 at (1.845, 0) um is off the 0.46 um by 0.34 um grid} {bamres: t: b2 at (1.84, 0.17) um is off the 0.46 um by 0.34 um grid} {bamres: t: b2 at (1.841, 0) um is off the 0.005 um manufacturing grid} {bamres: t: b2 is mirrored 'r90', not x, y or xy} {bamres: t: b2 overlaps b1} {1840 0 3680 2720}}

test kitcell-6 "a power or ground pin on a net that is not a supply port, or two supplies on one cell, are refused" {
    set block [kit_block {vdd vdd2 vss a x vddx}]
    set pins [buf_pins]
    list [error_of {bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [dict replace $pins VPWR a] 0 0}] \
            [error_of {bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [dict replace $pins VPB vdd_inner] 0 0}] \
            [error_of {bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [dict replace $pins VGND vdd] 0 0}] \
            [error_of {bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [dict replace $pins VPB vdd2] 0 0}] \
            [bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [dict replace $pins VPB vddx VPWR vddx] 0 0]
} {{bamres: t: b1 has a on its power pin VPWR, which takes a vdd port of the block} {bamres: t: b1 has vdd_inner on its power pin VPB, which takes a vdd port of the block} {bamres: t: b1 has vdd on its ground pin VGND, which takes a vss port of the block} {bamres: t: b1 has vdd and vdd2 on its power pins, which its row's rails, well and tap join} {0 0 1840 2720}}

# Wells

test kitcell-7 "a kit n-well 0.945 um from a pfet cell's n-well is refused, and one 1.405 um from it is placed" {
    # mirror_load's n-well ends 0.675 um inside its outline, and a kit cell's
    # n-well reaches 0.19 um past its own
    set block [kit_block]
    bamres::block::add block m1 mirror_load {g s o vdd} 0 0
    list [error_of {bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins] 25760 0}] \
            [bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins] 26220 0]
} {{bamres: t: the n-wells of b1 and m1 come within 1.27 um of each other} {26220 0 28060 2720}}

test kitcell-8 "a kit n-well 4.26 um from a deep n-well is refused, and one 4.72 um from it is placed, in either order" {
    set nets {a_d a_g a_s b_d b_g b_s vss dnw}
    set block [kit_block]
    bamres::block::add block r1 ring_dnw $nets 0 0
    set results [list [error_of {bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins] 29900 0}] \
            [bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins] 30360 0]]
    set block [kit_block]
    bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins] 29900 0
    lappend results [error_of {bamres::block::add block r1 ring_dnw $nets 0 0}]
} {{bamres: t: the n-well and deep n-well of b1 and r1 come within 4.5 um of each other} {30360 0 32200 2720} {bamres: t: the n-well and deep n-well of r1 and b1 come within 4.5 um of each other}}

test kitcell-9 "kit n-wells that touch on two nets are refused, and a row one grid step apart is refused when finished" {
    set block [kit_block {vdd vdd2 vss}]
    bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins] 0 0
    set results [list [error_of {bamres::block::kitcell block b2 sky130_fd_sc_hd__buf_2 \
            [dict replace [buf_pins] VPB vdd2 VPWR vdd2] 1840 0}]]
    set block [kit_block]
    kit_row block {t1 b1} {tap buf}
    bamres::block::kitcell block t2 sky130_fd_sc_hd__tapvpwrvgnd_1 {VGND vss VPWR vdd} 2760 0
    bamres::block::ring block ptap vss {0}
    lappend results [error_of {bamres::block::check_kit_parts $block}]
} {{bamres: t: the n-well of b2 on vdd2 joins that of b1 on vdd} {bamres: t: the n-wells of b1 and t2 come within 1.27 um of each other}}

# Taps and rails

test kitcell-10 "a buf_2 whose far edge lies 14.72 um from a tap passes, and one at 16.56 um is refused" {
    set block [kit_block]
    kit_row block {t1 b1 b2 b3 b4 b5 b6 b7 b8} {tap buf buf buf buf buf buf buf buf}
    bamres::block::ring block ptap vss {0}
    set results [list [error_of {bamres::block::check_kit_parts $block}]]
    set block [kit_block]
    kit_row block {t1 b1 b2 b3 b4 b5 b6 b7 b8 b9} {tap buf buf buf buf buf buf buf buf buf}
    bamres::block::ring block ptap vss {0}
    lappend results [error_of {bamres::block::check_kit_parts $block}]
} {{no error} {bamres: t: b9 lies up to 16.56 um from the nearest tap of its row, past the kit's 15 um}}

test kitcell-11 "a row cell with no tap of its own row, kit cells with no ring, and a ground pin off the ring's net are refused" {
    set block [kit_block]
    kit_row block {t1 b1} {tap buf}
    bamres::block::kitcell block b2 sky130_fd_sc_hd__buf_2 [buf_pins] 4140 0
    set results [list [error_of {bamres::block::check_kit_parts $block}]]
    bamres::block::ring block ptap vss {0}
    lappend results [error_of {bamres::block::check_kit_parts $block}]
    set block [kit_block {vdd vss vss2}]
    kit_row block {t1 b1} {tap buf}
    bamres::block::kitcell block b2 sky130_fd_sc_hd__buf_2 [dict replace [buf_pins] VGND vss2 VNB vss2] 0 2720 y
    bamres::block::ring block ptap vss {0}
    lappend results [error_of {bamres::block::check_kit_parts $block}]
} {{bamres: t: kit cells need the block's p-tap ring, whose net their p-wells share} {bamres: t: b2 has no tap in its row of abutting kit cells} {bamres: t: b2 has vss2 on its ground pin VGND, but its p-well is the substrate of the ring's net vss}}

test kitcell-12 "rails of two nets that abut are refused as a short" {
    set block [kit_block]
    bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins] 0 0
    bamres::block::kitcell block b2 sky130_fd_sc_hd__buf_2 [buf_pins] 1840 0 y
    bamres::block::ring block ptap vss {0}
    error_of {bamres::block::check_kit_parts $block}
} {bamres: t: metal1 of VGND of b1 on vss touches metal1 of VPWR of b2 on vdd}

test kitcell-13 "one stack on a rail reaches every rail that abuts it, but not a row apart, and a row with no tap is refused" {
    set plan [kit_rows {0 {tap buf buf} 2720 {}}]
    set results [list [dict get $plan bbox] [llength [dict get $plan instances]]]
    lappend results [error_of {kit_rows {0 {tap buf buf} 5440 {tap buf}}}] \
            [error_of {kit_rows {0 {tap buf buf} 5440 {buf buf}}}]
} {{0 0 7820 6800} 3 {bamres: t: port VGND of c4 on net vss is not landed} {bamres: t: c4 has no tap in its row of abutting kit cells}}

# Landings

test kitcell-14 "a stack lands on li1 at the pin, and one whose mcon runs 5 nm past the pin is refused" {
    # The middle of pin X of buf_2 is 0.17 um wide, exactly an mcon
    set block [kit_block]
    bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins] 0 0
    set point [bamres::block::land block x b1 X metal3 1230 1200]
    list $point [lrange [dict get $block routes] 0 1] [dict get $block landed] \
            [error_of {bamres::block::land block x b1 X metal3 1235 1200}] \
            [error_of {bamres::block::land block x b1 X metal3 1230 1480}]
} {{1230 1200} {{x land b1 mcon 1145 1115 1315 1285} {x land b1 metal1 1100 1040 1360 1360}} {x {{b1 X}}} {bamres: t: a stack to metal3 at (1.235, 1.2) um is not on pin X of b1} {bamres: t: a stack to metal3 at (1.23, 1.48) um is not on pin X of b1}}

test kitcell-15 "a stack without a point sits at the middle of the pin's largest rectangle, and may end on metal1" {
    set block [kit_block]
    bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins] 0 0
    list [bamres::block::land block a b1 A metal1] [bamres::block::land block vdd b1 VPWR metal2] \
            [lrange [dict get $block routes] end-2 end]
} {{260 1170} {920 2720} {{vdd land b1 metal1 790 2560 1050 2880} {vdd land b1 via1 790 2590 1050 2850} {vdd land b1 metal2 735 2580 1105 2860}}}

test kitcell-16 "a stack on a well pin, a missing pin, a rail to metal1 and a pin of another net are refused" {
    set block [kit_block]
    bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins] 0 0
    list [error_of {bamres::block::land block vdd b1 VPB metal3}] \
            [error_of {bamres::block::land block x b1 Y metal3}] \
            [error_of {bamres::block::land block vdd b1 VPWR metal1}] \
            [error_of {bamres::block::land block a b1 X metal3}]
} {{bamres: t: pin VPB of b1 is a well pin, which the row's tap ties, so it takes no stack} {bamres: t: b1 has no pin 'Y' (pins: A VGND VNB VPB VPWR X)} {bamres: t: pin VPWR of b1 is on metal1, so a stack on it must rise above metal1, not to metal1} {bamres: t: port X of b1 is on net x, not a}}

test kitcell-17 "a metal1 pad 0.14 um from the flip-flop's own metal1 lands, and one 0.135 um from it is refused" {
    # Pin D of dfxbp_1 runs under the cell's metal1 wire from y = 1.415 um
    set block [kit_block {vdd vss d q}]
    bamres::block::kitcell block f1 sky130_fd_sc_hd__dfxbp_1 [list CLK ck D d Q q Q_N qn {*}$::kit_supplies] 0 0
    list [bamres::block::land block d f1 D metal3 1510 1115] \
            [error_of {bamres::block::land block d f1 D metal3 1510 1120}]
} {{1510 1115} {bamres: t: the metal1 pad of the stack on D of f1 at (1.51, 1.12) um comes within 0.14 um of other metal1 of f1}}

test kitcell-18 "an mcon 0.165 um from other li1 is refused, and one 0.17 um from it lands" {
    # The cell's own li1 keeps 0.17 um from its pins, so another group's li1
    # is put beside pin A here
    set block [kit_block]
    bamres::block::kitcell block b1 sky130_fd_sc_hd__buf_2 [buf_pins] 0 0
    set metal [dict get $block parts b1 metal]
    dict set block parts b1 metal [linsert $metal 0 {locali 430 1000 600 1300 obs_test}]
    list [error_of {bamres::block::land block a b1 A metal1 180 1170}] [bamres::block::land block a b1 A metal1 175 1170]
} {{bamres: t: the locali pad of the stack on A of b1 at (0.18, 1.17) um comes within 0.17 um of other locali of b1} {175 1170}}

# Finished blocks, their netlists and builds

test kitcell-19 "the kit test block's plan passes every check, with its kit cells on the grid and in the kit's port order" {
    set plan [kit_demo_plan kit_demo]
    set grid {}
    foreach instance [dict get $plan instances] {
        lassign $instance name cell x y
        lappend grid [expr {$x % 460}] [expr {$y % 340}]
    }
    set kit [lsearch -all -inline -index 2 -glob [dict get $plan devices] sky130_fd_sc_hd__*]
    puts "  kit_demo outline [bamres::um [lindex [dict get $plan bbox] 2]] x [bamres::um [lindex [dict get $plan bbox] 3]] um"
    list [dict get $plan bbox] [dict get $plan ports] [lsort -unique $grid] $kit [llength [dict get $plan devices]]
} {{0 0 23460 12580} {vdd vss clk d0 d1 out0 out1} 0 {{Xx1 {ck d0 vss vss vdd vdd q0 qn0} sky130_fd_sc_hd__dfxbp_1 {}} {Xx2 {vss vdd} sky130_fd_sc_hd__tapvpwrvgnd_1 {}} {Xx3 {ck d1 vss vss vdd vdd q1 qn1} sky130_fd_sc_hd__dfxbp_1 {}} {Xx4 {clk vss vss vdd vdd ck} sky130_fd_sc_hd__buf_2 {}}} 6}

test kitcell-20 "the kit test block builds in Magic and references the kit's cells without copying them" {
    foreach path [files_of $::kit_scratch kit_demo] {file delete -force $path}
    lassign [run_kit_block $::kit_case] status lines
    set mag [read_text [file join $::kit_scratch mag kit_demo.mag]]
    set spice [read_text [file join $::kit_scratch spice kit_demo.spice]]
    set gds [read_text [file join $::kit_scratch gds kit_demo.gds]]
    set uses [regexp -all -inline -line {^use \S+ +\S+.*$} $mag]
    list $status $lines [llength [files_of $::kit_scratch kit_demo]] [lsort [lmap line $uses {lindex $line 1}]] \
            [regexp -all -line {^use sky130_fd_sc_hd__\S+ +\S+ \$PDKPATH/libs.ref/sky130_fd_sc_hd/mag$} $mag] \
            [glob -nocomplain -directory [file join $::kit_scratch mag] sky130_fd_sc_hd__*] \
            [regexp -line {^Xx4 clk vss vss vdd vdd ck sky130_fd_sc_hd__buf_2$} $spice] \
            [expr {[string first sky130_fd_sc_hd__dfxbp_1 $gds] >= 0}]
} {0 {{bamres: built kit_demo width_um 23.46 height_um 12.58 area_um2 295.1268}} 5 {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__dfxbp_1 sky130_fd_sc_hd__dfxbp_1 sky130_fd_sc_hd__tapvpwrvgnd_1} 3 {} 1 1}

test kitcell-21 "a kit cell whose layout Magic cannot read stops the build with no files" {
    set case [file join $::cases block kit_missing.tcl]
    lassign [run_kit_block $case] status lines
    list $status $lines [files_of $::kit_scratch kit_missing]
} [list 1 [list "bamres: kit_missing: Magic did not read sky130_fd_sc_hd__nocell_1 from [file join [bamres::kit::folder sky130A] mag]"] {}]

test kitcell-22 "the xschem netlist of the kit test block has the kit cells on the nets of the block's netlist" {
    set netlist [file join $::root build xschem-cases kit_demo.spice]
    file delete -force $netlist
    set status 0
    if {[catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $::root --no-print-directory \
            build/xschem-cases/kit_demo.spice 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set schematic {}
    foreach line [split [read_text $netlist] \n] {
        if {[regexp {^(x\S+) (.*) (sky130_fd_sc_hd__\S+)$} $line -> name nets cell]} {
            lappend schematic [list X$name $nets $cell {}]
        }
    }
    set layout [lsearch -all -inline -index 2 -glob [dict get [kit_demo_plan kit_demo] devices] sky130_fd_sc_hd__*]
    list $status [lsort -index 0 $schematic] [expr {[lsort -index 0 $schematic] eq [lsort -index 0 $layout]}]
} {0 {{Xx1 {ck d0 vss vss vdd vdd q0 qn0} sky130_fd_sc_hd__dfxbp_1 {}} {Xx2 {vss vdd} sky130_fd_sc_hd__tapvpwrvgnd_1 {}} {Xx3 {ck d1 vss vss vdd vdd q1 qn1} sky130_fd_sc_hd__dfxbp_1 {}} {Xx4 {clk vss vss vdd vdd ck} sky130_fd_sc_hd__buf_2 {}}} 1}

# Write a kit of one made-up cell under the scratch build, with its LEF,
# netlist and tech LEF as asked, and point PDK_ROOT at it
proc fake_kit {files} {
    set root [file join $::kit_scratch pdk]
    file delete -force $root
    set folder [file join $root sky130A libs.ref sky130_fd_sc_hd]
    file mkdir $folder
    set texts [dict create \
        lef "MACRO sky130_fd_sc_hd__nocell_1\n  CLASS CORE ;\n  SIZE 0.460 BY 2.720 ;\n  SITE unithd ;\n  PIN VGND\n    USE GROUND ;\n    PORT\n      LAYER met1 ;\n        RECT 0.000 -0.240 0.460 0.240 ;\n    END\n  END VGND\nEND sky130_fd_sc_hd__nocell_1\n" \
        spice ".subckt sky130_fd_sc_hd__nocell_1 VGND\n.ends\n" \
        techlef "SITE unithd\n  SIZE 0.46 BY 2.72 ;\nEND unithd\n"]
    set names {lef lef/sky130_fd_sc_hd.lef spice spice/sky130_fd_sc_hd.spice techlef techlef/sky130_fd_sc_hd__nom.tlef}
    foreach kind $files {
        set path [file join $folder [dict get $names $kind]]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel "\n[dict get $texts $kind]"
        close $channel
    }
    set ::env(PDK_ROOT) $root
}

test kitcell-23 "a kit with no LEF, or with a cell that has no layout, fails instead of placing the cell" {
    set saved $::env(PDK_ROOT)
    set results {}
    foreach files {{} {lef spice techlef}} {
        fake_kit $files
        set block [bamres::block::create t {vdd vss} $::kit_cells]
        lappend results [error_of {bamres::block::kitcell block n1 sky130_fd_sc_hd__nocell_1 {VGND vss} 0 0}]
    }
    set ::env(PDK_ROOT) $saved
    set results
} [list "bamres: cannot read the kit's LEF [file join $::kit_scratch pdk sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]" \
        "bamres: the kit has no layout of sky130_fd_sc_hd__nocell_1 in [file join $::kit_scratch pdk sky130A libs.ref sky130_fd_sc_hd mag]"]
