# Blocks of placed cells

set ::block_cells [file join $::root cells]
set ::block_case [file join $::cases block tiny.tcl]
set ::block_scratch [file join $::root build test-block]
set ::block_nets {a_d a_g tail b_d b_g tail vss}
source $::block_case
source [file join $::root layout bias.tcl]
source [file join $::root layout comparator.tcl]

# pair_small at the origin of a block with ports tail and vss
proc tiny_block {{ports {tail vss}}} {
    set block [bamres::block::create t $ports $::block_cells]
    bamres::block::add block p1 pair_small $::block_nets 0 0
    return $block
}

# Shapes that come closer to the outline than the halo
proc halo_misses {plan} {
    lassign [dict get $plan bbox] bx0 by0 bx1 by1
    set misses {}
    foreach shape [dict get $plan shapes] {
        lassign $shape layer x0 y0 x1 y1
        if {$x0 - $bx0 < 670 || $y0 - $by0 < 670 || $bx1 - $x1 < 670 || $by1 - $y1 < 670} {
            lappend misses $shape
        }
    }
    return $misses
}

# Run a block's script in Magic into the scratch build
proc run_block {script kit {x 0}} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status 0
    if {[catch {exec env BAMRES_KIT=$kit BAMRES_BUILD=$::block_scratch BAMRES_TINY_X=$x \
            magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {set status -1}
    }
    set lines {}
    foreach line [split $output \n] {
        if {[string match bamres:* $line]} {lappend lines $line}
    }
    puts "  [join $lines "\n  "]"
    return [list $status $lines]
}

# Placement

test block-1 "a part on the grid is moved there with its nets named after the block" {
    set block [bamres::block::create t {tail vss} $::block_cells]
    set outline [bamres::block::add block p1 pair_small $::block_nets 920 340]
    set plan [bamres::plan pair_small [bamres::read_params [file join $::block_cells pair_small.tcl]]]
    lassign [lindex [dict get $plan shapes] 0] layer x0 y0
    lassign [lindex [dict get $block parts p1 shapes] 0] moved_layer mx0 my0
    list $outline [expr {$mx0 - $x0}] [expr {$my0 - $y0}] [dict get $block parts p1 nets]
} {{920 340 19320 9860} 920 340 {a_d a_d a_g a_g a_s tail b_d b_d b_g b_g b_s tail body vss}}

test block-2 "a part one step off the grid is refused in x and in y" {
    set block [bamres::block::create t {tail vss} $::block_cells]
    list [error_of {bamres::block::add block p1 pair_small $::block_nets 465 0}] \
            [error_of {bamres::block::add block p1 pair_small $::block_nets 460 335}] \
            [error_of {bamres::block::add block p1 pair_small $::block_nets 461 0}]
} {{bamres: t: p1 at (0.465, 0) um is off the 0.46 um by 0.34 um grid} {bamres: t: p1 at (0.46, 0.335) um is off the 0.46 um by 0.34 um grid} {bamres: t: p1 at (0.461, 0) um is off the 0.005 um manufacturing grid}}

test block-3 "a part that overlaps another by one grid step is refused, and an abutting one is placed" {
    set block [tiny_block]
    list [error_of {bamres::block::add block p2 pair_small $::block_nets 17940 0}] \
            [bamres::block::add block p2 pair_small $::block_nets 18400 0]
} {{bamres: t: p2 overlaps p1} {18400 0 36800 9520}}

test block-4 "a part with a net short, a garbled net, a missing cell or a garbled position is refused" {
    set block [bamres::block::create t {tail vss} $::block_cells]
    list [error_of {bamres::block::add block p1 pair_small [lrange $::block_nets 0 end-1] 0 0}] \
            [error_of {bamres::block::add block p1 pair_small {a_d a_g tail b_d b_g tail Vss} 0 0}] \
            [error_of {bamres::block::add block p1 nocell {a b} 0 0}] \
            [error_of {bamres::block::add block p1 pair_small $::block_nets 0 zero}] \
            [error_of {bamres::block::add block ring pair_small $::block_nets 0 0}]
} [list {bamres: t: p1 joins 6 nets to the 7 ports of pair_small (a_d a_g a_s b_d b_g b_s body)} \
        {bamres: t: net 'Vss' must be lower case letters, digits and '_'} \
        "bamres: [file join $::root cells nocell.tcl]: cannot read the parameter file" \
        {bamres: t: p1 at (0, zero) is not a point in nm} \
        {bamres: t: part name 'ring' is taken}]

# Via stacks and landings

test block-5 "a stack has a pad on every metal and a cut between each, and a lone metal3 pad stands upright" {
    list [bamres::block::stack metal1 metal4 1000 2000] [bamres::block::stack metal3 metal2 0 0]
} {{{metal1 870 1840 1130 2160} {via1 870 1870 1130 2130} {metal2 815 1860 1185 2140} {via2 860 1860 1140 2140} {metal3 700 1800 1300 2200} {via3 840 1840 1160 2160} {metal4 700 1800 1300 2200}} {{metal2 -185 -140 185 140} {via2 -140 -140 140 140} {metal3 -200 -300 200 300}}}

test block-6 "every pad of a stack meets its metal's minimum area, and every cut its enclosure" {
    # Areas in nm2 (met1.6, met2.6, met3.6, met4.4a), and the enclosures of
    # Magic's wiring table: via1 0/30 in m1 and m2, via2 45/0 in m2 and 25 in
    # m3, via3 30/0 in m3 and 5 in m4
    set minimum {metal1 83000 metal2 67600 metal3 240000 metal4 240000}
    set enclosure {via1 {metal1 {0 30} metal2 {0 30}} via2 {metal2 {0 45} metal3 {25 25}} via3 {metal3 {0 30} metal4 {5 5}}}
    set misses {}
    foreach {from to} {metal1 metal4 metal1 metal2 metal2 metal3 metal3 metal4} {
        set shapes [bamres::block::stack $from $to 0 0]
        foreach shape $shapes {
            lassign $shape layer x0 y0 x1 y1
            if {[dict exists $minimum $layer] && ($x1 - $x0) * ($y1 - $y0) < [dict get $minimum $layer]} {
                lappend misses "$from-$to $layer area"
            }
            if {![dict exists $enclosure $layer]} continue
            dict for {metal need} [dict get $enclosure $layer] {
                foreach pad $shapes {
                    if {[lindex $pad 0] ne $metal} continue
                    lassign $pad m a b c d
                    set sides [lsort -integer [list [expr {min($x0 - $a, $c - $x1)}] [expr {min($y0 - $b, $d - $y1)}]]]
                    if {[lindex $sides 0] < [lindex $need 0] || [lindex $sides 1] < [lindex $need 1]} {
                        lappend misses "$from-$to $layer in $metal"
                    }
                }
            }
        }
    }
    set misses
} {}

test block-7 "a stack lands on its port at the label, and away from it on the port's metal" {
    set block [tiny_block]
    list [bamres::block::land block tail p1 a_s metal3] [bamres::block::land block tail p1 b_s metal3 8000 3110] \
            [dict get $block landed]
} {{4140 2270} {8000 3110} {tail {{p1 a_s} {p1 b_s}}}}

test block-8 "a stack whose cut runs 5 nm past the port's metal is refused" {
    set block [tiny_block]
    list [bamres::block::land block tail p1 a_s metal3 11410 2270] \
            [error_of {bamres::block::land block tail p1 a_s metal3 11415 2270}]
} {{11410 2270} {bamres: t: a stack to metal3 at (11.415, 2.27) um is not on port a_s of p1}}

test block-9 "a stack on a port of another net, or on a port or part that does not exist, is refused" {
    set block [tiny_block]
    list [error_of {bamres::block::land block vss p1 a_s metal3}] \
            [error_of {bamres::block::land block tail p1 a_x metal3}] \
            [error_of {bamres::block::land block tail p9 a_s metal3}]
} {{bamres: t: port a_s of p1 is on net tail, not vss} {bamres: t: p1 has no port 'a_x' (ports: a_d a_g a_s b_d b_g b_s body)} {bamres: t: no part 'p9'}}

test block-10 "a stack to a wrong layer is refused" {
    set block [tiny_block]
    list [error_of {bamres::block::land block tail p1 a_s metal2}] \
            [error_of {bamres::block::land block tail p1 a_s poly}] \
            [error_of {bamres::block::land block tail p1 a_s metal5}] \
            [error_of {bamres::block::land block vss p1 body metal1}]
} {{bamres: t: port a_s of p1 is on metal2, so a stack on it must rise above metal2, not to metal2} {bamres: t: layer 'poly' is not a routing layer (known: metal1, metal2, metal3, metal4)} {bamres: t: layer 'metal5' is not a routing layer (known: metal1, metal2, metal3, metal4)} {bamres: t: a stack on port body of p1 must rise above metal1, not end on it}}

test block-11 "a stack pad 0.14 um from another net's metal lands, and one 0.135 um from it is refused" {
    # The a_d track starts 0.14 um above the a_s track; at 5 nm higher the
    # stack starts on the metal1 stub of a_s, with a metal2 pad
    set block [tiny_block]
    list [bamres::block::land block tail p1 a_s metal3 11390 2270] \
            [error_of {bamres::block::land block tail p1 a_s metal3 11390 2275}]
} {{11390 2270} {bamres: t: the metal2 pad of the stack on a_s of p1 at (11.39, 2.275) um comes within 0.14 um of other metal2 of p1}}

# Wires

test block-12 "a wire runs through its points, and a diagonal, a point or an odd list is refused" {
    set block [tiny_block]
    bamres::block::wire block tail metal4 400 {0 0 1000 0 1000 2000}
    list [dict get $block routes] \
            [error_of {bamres::block::wire block tail metal4 400 {0 0 1000 10}}] \
            [error_of {bamres::block::wire block tail metal4 400 {0 0 0 0}}] \
            [error_of {bamres::block::wire block tail metal4 400 {0 0 1000}}] \
            [error_of {bamres::block::wire block tail metal4 400 {0 0 1002 0}}]
} {{{tail wire {} metal4 -200 -200 1200 200} {tail wire {} metal4 800 -200 1200 2200}} {bamres: t: a wire of tail runs diagonally from (0, 0) um to (1, 0.01) um} {bamres: t: a wire of tail has no length at (0, 0) um} {bamres: t: a wire of tail needs two or more points as x y pairs, not '0 0 1000'} {bamres: t: wire of tail at (1.002, 0) um is off the 0.005 um manufacturing grid}}

test block-13 "a wire at the minimum width is drawn, and one 10 nm under it or off 10 nm is refused" {
    set block [tiny_block]
    bamres::block::wire block tail metal3 300 {0 0 1000 0}
    bamres::block::wire block tail metal1 140 {0 0 1000 0}
    list [llength [dict get $block routes]] \
            [error_of {bamres::block::wire block tail metal3 290 {0 0 1000 0}}] \
            [error_of {bamres::block::wire block tail metal1 130 {0 0 1000 0}}] \
            [error_of {bamres::block::wire block tail metal3 305 {0 0 1000 0}}]
} {2 {bamres: t: a wire of tail on metal3 is 0.29 um wide, below the minimum of 0.3 um} {bamres: t: a wire of tail on metal1 is 0.13 um wide, below the minimum of 0.14 um} {bamres: t: a wire of tail is 305 nm wide, not a multiple of 10 nm}}

test block-14 "a trunk pin must name a part and a port, with or without a point" {
    set block [tiny_block]
    error_of {bamres::block::trunk block tail 5000 {{p1} {p1 b_s}}}
} {bamres: t: pin 'p1' of tail must be a part, a port and an optional x y}

test block-15 "the gap between two boxes is the same in both orders, and across a corner is the larger gap" {
    set a {0 0 100 100}
    set results {}
    foreach b {{400 50 500 60} {50 350 60 400} {400 300 500 400} {100 0 200 100} {50 50 150 150}} {
        set mirrored [lmap value $b {expr {-$value}}]
        set mirrored [list [lindex $mirrored 2] [lindex $mirrored 3] [lindex $mirrored 0] [lindex $mirrored 1]]
        set shifted [lmap value $mirrored {expr {$value + 100}}]
        lappend results [list [bamres::block::gap $a $b] [bamres::block::gap $b $a] [bamres::block::gap $a $shifted]]
    }
    set results
} {{300 300 300} {250 250 250} {300 300 300} {0 0 0} {0 0 0}}

test block-16 "a trunk spans its pins in either order" {
    set spans {}
    foreach pins {{{p1 a_s 5000 2270} {p1 b_s 8000 3110}} {{p1 b_s 8000 3110} {p1 a_s 5000 2270}}} {
        set block [tiny_block]
        lappend spans [bamres::block::trunk block tail 5000 $pins] [lindex [dict get $block routes] end]
    }
    set spans
} {{5000 8000} {tail wire {} metal4 4800 4800 8200 5200} {5000 8000} {tail wire {} metal4 4800 4800 8200 5200}}

# Ring

test block-17 "the ring's margin follows the side whose shapes lie nearer the outline, in either order" {
    # A part from 0 to 10 um: 0.41 um of ring and 0.67 um of halo, less how
    # far the ring may reach in past 0.5 um from the shapes, on 0.46 um steps
    list [bamres::block::ring_margin 460 0 10000 670 9330] \
            [bamres::block::ring_margin 460 0 10000 600 9330] [bamres::block::ring_margin 460 0 10000 670 9400] \
            [bamres::block::ring_margin 460 0 10000 1170 9330] [bamres::block::ring_margin 460 0 10000 670 8830] \
            [bamres::block::ring_margin 460 0 10000 660 9340] [bamres::block::ring_margin 460 0 10000 655 9340] \
            [bamres::block::ring_margin 460 0 10000 400 9600] [bamres::block::ring_margin 340 0 10000 670 9330]
} {920 1380 1380 920 920 920 1380 1380 1020}

test block-18 "the ring reaches into the halos to save a grid step, and keeps 0.5 um from the shapes" {
    set block [tiny_block]
    set box [bamres::block::ring block ptap vss {2000}]
    lassign $box rx0 ry0 rx1 ry1
    lassign [lindex [dict get $block parts ring rings] 0 1] cx0 cy0 cx1 cy1
    set t 410
    list $box [dict get $block margins] [expr {min($cx0 - ($rx0 + $t), $cy0 - ($ry0 + $t), ($rx1 - $t) - $cx1, ($ry1 - $t) - $cy1) >= 500}]
} {{-250 -350 18650 9870} {920 1020} 1}

test block-19 "the ring refuses ntap, a pad 5 nm off its bottom side, a second ring and a part after it" {
    set block [tiny_block]
    set results [list [error_of {bamres::block::ring block ntap vdd {2000}}] \
            [error_of {bamres::block::ring block ptap vss {345}}]]
    bamres::block::ring block ptap vss {350 18050}
    lappend results [error_of {bamres::block::ring block ptap vss {2000}}] \
            [error_of {bamres::block::add block p2 pair_small $::block_nets 18400 0}]
} {{bamres: t: ring kind 'ntap' is not drawn, only ptap} {bamres: t: a ring pad at x = 0.345 um is not on the ring's bottom side (0.35 to 18.05 um)} {bamres: t: the block has a ring already} {bamres: t: p2 is placed after the ring}}

# Finished blocks

test block-20 "a finished block has its outline on the grid, keeps the halo, and moves its parts by whole grid steps" {
    set plan [tiny_plan tiny 0]
    set first [lindex [dict get [bamres::plan pair_small [bamres::read_params [file join $::block_cells pair_small.tcl]]] shapes] 0]
    lassign $first layer x0 y0
    set moved {}
    foreach shape [dict get $plan shapes] {
        if {[lindex $shape 0] eq $layer && [lindex $shape 3] - [lindex $shape 1] == [lindex $first 3] - $x0
                && [lindex $shape 4] - [lindex $shape 2] == [lindex $first 4] - $y0} {
            lappend moved [expr {([lindex $shape 1] - $x0) % 460}] [expr {([lindex $shape 2] - $y0) % 340}]
            break
        }
    }
    list [dict get $plan bbox] [dict get $plan ports] [lmap label [dict get $plan labels] {lrange $label 0 1}] \
            [halo_misses $plan] $moved [llength [dict get $plan devices]]
} {{0 0 20240 11560} {tail vss} {{tail metal4} {vss metal4}} {} {0 0} 6}

test block-21 "finish refuses a pin of a routed net that is not landed" {
    set block [tiny_block tail]
    lassign [bamres::block::land block tail p1 a_s metal3] x y
    bamres::block::label block tail metal3 $x $y
    error_of {bamres::block::finish block}
} {bamres: t: port b_s of p1 on net tail is not landed}

test block-22 "finish refuses a net whose routing is in two pieces" {
    set block [tiny_block tail]
    lassign [bamres::block::land block tail p1 a_s metal3] x y
    bamres::block::land block tail p1 b_s metal3 8000 3110
    bamres::block::label block tail metal3 $x $y
    error_of {bamres::block::finish block}
} {bamres: t: the routing of tail is in 2 pieces}

test block-23 "a port with no label, a label off its net's metal, a second label and a label of no port are refused" {
    set block [tiny_block]
    bamres::block::trunk block tail 5000 {{p1 a_s 5000 2270} {p1 b_s 8000 3110}}
    set results [list [error_of {bamres::block::label block tail metal4 30000 30000}] \
            [error_of {bamres::block::label block tail metal3 6000 5000}] \
            [error_of {bamres::block::label block x metal4 6000 5000}]]
    bamres::block::label block tail metal4 6000 5000
    lappend results [error_of {bamres::block::label block tail metal4 6500 5000}] \
            [error_of {bamres::block::finish block}]
} {{bamres: t: the label of tail at (30, 30) um lies on no routed metal4 of tail} {bamres: t: the label of tail at (6, 5) um lies on no routed metal3 of tail} {bamres: t: 'x' is not a port of the block} {bamres: t: port tail is labelled already} {bamres: t: port vss has no label}}

# A tiny block routed like tiny_plan, with a vss wire on metal4 that ends
# gap nm left of the tail trunk's stack pad at x = 4.7 um
proc tiny_with_gap {gap} {
    set block [tiny_block]
    bamres::block::ring block ptap vss {2000}
    bamres::block::trunk block tail 5000 {{p1 a_s 5000 2270} {p1 b_s 8000 3110}}
    bamres::block::trunk block vss -145 {{ring vss 2000 -145} {p1 body}}
    set x [expr {4700 - $gap - 200}]
    bamres::block::wire block vss metal4 400 [list $x -145 $x 5000]
    bamres::block::label block tail metal4 6000 5000
    bamres::block::label block vss metal4 3000 -145
    return [bamres::block::finish block]
}

test block-24 "nets 0.3 um apart on metal4 pass, and 0.295 um apart are refused" {
    list [dict get [tiny_with_gap 300] bbox] [error_of {tiny_with_gap 295}]
} {{0 0 20240 11560} {bamres: t: metal4 of tail near (4.7, 4.8) um comes within 0.3 um of metal4 of vss}}

test block-25 "finish refuses a wire that touches a part's metal, and routing 5 nm into the halo" {
    set results {}
    foreach {layer points} {metal2 {5000 2270 5000 2800} metal4 {6000 5000 -55 5000} metal4 {6000 5000 -50 5000}} {
        set block [tiny_block]
        bamres::block::ring block ptap vss {2000}
        bamres::block::trunk block tail 5000 {{p1 a_s 5000 2270} {p1 b_s 8000 3110}}
        bamres::block::trunk block vss -145 {{ring vss 2000 -145} {p1 body}}
        bamres::block::label block tail metal4 6000 5000
        bamres::block::label block vss metal4 3000 -145
        bamres::block::wire block tail $layer 400 $points
        lappend results [error_of {bamres::block::finish block}]
    }
    set results
} {{bamres: t: metal2 of tail near (4.8, 2.07) um comes within 0.14 um of metal2 of p1} {bamres: t: metal4 of tail near (-0.255, 4.8) um reaches into the halo of the block's outline} {no error}}

test block-26 "the bias block's plan passes every check, with its outline, ports, labels and devices" {
    set plan [bias_plan bias]
    set labels [lmap label [dict get $plan labels] {lrange $label 0 1}]
    puts "  bias outline [bamres::um [lindex [dict get $plan bbox] 2]] x [bamres::um [lindex [dict get $plan bbox] 3]] um"
    list [dict get $plan bbox] [dict get $plan ports] $labels [halo_misses $plan] [llength [dict get $plan devices]] \
            [llength [dict get $plan rings]]
} {{0 0 84640 31280} {vdd vss gm_trim0 gm_trim1 gm_trim2 gm_trim3 vbn vbp} {{gm_trim0 metal3} {gm_trim1 metal3} {gm_trim2 metal3} {gm_trim3 metal3} {vss metal4} {vdd metal4} {vbn metal4} {vbp metal4}} {} 43 5}

test block-26c "the comparator block's plan passes every check, with its outline, ports, labels and devices" {
    set plan [comparator_plan comparator]
    set labels [lmap label [dict get $plan labels] {lrange $label 0 1}]
    puts "  comparator outline [bamres::um [lindex [dict get $plan bbox] 2]] x [bamres::um [lindex [dict get $plan bbox] 3]] um"
    list [dict get $plan bbox] [dict get $plan ports] [lsort -index 0 $labels] [halo_misses $plan] \
            [llength [dict get $plan devices]] [llength [dict get $plan rings]]
} {{0 0 28520 35020} {vdd vss inp inn clk q qb} {{clk metal4} {inn metal4} {inp metal4} {q metal3} {qb metal3} {vdd metal4} {vss metal4}} {} 32 8}

# Builds in Magic and make

test block-27 "a block builds in Magic with its five files, and a failed rebuild leaves none" {
    file delete -force $::block_scratch
    lassign [run_block $::block_case sky130A] status lines
    set results [list $status $lines [llength [files_of $::block_scratch tiny]]]
    lassign [run_block $::block_case sky130A 465] status lines
    lappend results $status $lines [files_of $::block_scratch tiny]
    run_block $::block_case sky130A
    lassign [run_block $::block_case nokit] status lines
    lappend results $status $lines [files_of $::block_scratch tiny]
} {0 {{bamres: built tiny width_um 20.24 height_um 11.56 area_um2 233.9744}} 5 1 {{bamres: tiny: p1 at (0.465, 0) um is off the 0.46 um by 0.34 um grid}} {} 1 {{bamres: kit 'nokit' is not supported (supported: sky130A)}} {}}

test block-28 "the make rule of a failed block prints one bamres: line and leaves none of its files" {
    # The scratch build holds fresh copies of the cells' files and a stale
    # bias build, so that make runs only the block's rule
    set build [file join $::block_scratch make]
    file delete -force $build
    file mkdir $build
    foreach kind {area mag gds spice rings} {
        exec cp -r [file join $::root build $kind] [file join $build $kind]
    }
    exec find $build -type f -exec touch "{}" +
    set results {}
    foreach {name settings} {crash {MAGIC=false} kit {KIT=nokit}} {
        foreach file {mag/bias.mag gds/bias.gds spice/bias.spice area/bias.area rings/bias.json} {
            set path [file join $build $file]
            if {![file exists $path]} {
                file copy [file join $::root build $file] $path
            }
            exec touch -d 2000-01-01 $path
        }
        set status 0
        if {[catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $::root --no-print-directory \
                BUILD=$build {*}$settings [file join $build area bias.area] 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] 2]
        }
        set lines [lsearch -all -inline [split $output \n] bamres:*]
        puts "  $name: $lines"
        lappend results $status $lines [files_of $build bias]
    }
    set results
} [list 2 [list "bamres: bias: Magic stopped without a report, see [file join $::block_scratch make]/bias.build.log"] {} \
        2 {{bamres: kit 'nokit' is not supported (supported: sky130A)}} {}]
