# Comparator block

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
if {[catch {package require bamres} message]} {
    puts stderr "bamres: cannot load the library: $message"
    exit 1
}

# Plan of the block, in nm from the lower left corner of the parts. The
# part names and nets follow the instance lines of xschem/comparator.sch.
proc comparator_plan {cell} {
    set block [bamres::block::create $cell {vdd vss inp inn clk q qb} [file join $::root cells]]

    # Put the input pair and the tail in the bottom row, then ppre, nx and
    # nlat, with px over nx and plat over nlat
    bamres::block::add block x1 cmp_nin {p inp x0 r inn vss} 0 0
    bamres::block::add block x7 cmp_tail {x0 clk vss vss} 19780 0
    bamres::block::add block x5 cmp_ppre {on clk vdd op p r vdd} 0 10880
    bamres::block::add block x2 cmp_nx {on op p r onb vss opb vss} 8280 10880
    bamres::block::add block x3 cmp_nlat {q opb vss qb onb vss} 17020 10880
    bamres::block::add block x4 cmp_px {on op vdd onb opb vdd} 8280 20400
    bamres::block::add block x6 cmp_plat {m1 opb vdd q qb m2 onb vdd} 17020 19720
    bamres::block::ring block ptap vss {2000}

    # Land the inputs on metal4 over the pair
    bamres::block::land block inp x1 inp metal4 7000 8720
    bamres::block::land block inn x1 inn metal4 8000 9140

    # Route p and r alike. Each rises from the pair through both input
    # tracks to nx and runs on metal4 to ppre, with equal lengths.
    bamres::block::trunk block p 11600 {{x1 p 10130 2580} {x2 p 10130 12660} {x5 p 2520 13325}}
    bamres::block::trunk block r 12300 {{x1 r 11690 3000} {x2 r 11690 12660} {x5 r 4080 13325}}

    # Join the pair to the tail on metal3 beside the pair's tracks
    bamres::block::land block x0 x1 x0 metal3 14350 2160
    bamres::block::land block x0 x7 x0 metal3 22200 2220
    bamres::block::wire block x0 metal3 400 {14350 2160 22200 2160}

    # Drive ppre and the tail from one trunk over the pair
    bamres::block::trunk block clk 10100 {{x5 clk 6195 15510} {x7 clk 24200 7720}}

    # Rise with on and op from nx to px, and reach ppre on metal4. The two
    # risers stand 0.8 um apart, so that a via beside a riser keeps its space.
    bamres::block::trunk block on 19000 {{x5 on 2520 15510} {x2 on 13030 18200} {x4 on 13030 25850}}
    bamres::block::trunk block op 19700 {{x5 op 4080 15930} {x2 op 13830 18620} {x4 op 13830 26270}}

    # Take onb and opb from nx to px and across to the SR latch
    bamres::block::land block onb x2 onb metal3 10570 16480
    bamres::block::land block onb x4 onb metal3 10750 22825
    bamres::block::wire block onb metal3 400 {10570 16480 10570 22825}
    bamres::block::via block onb 10570 17300 metal3 metal4
    bamres::block::wire block onb metal4 400 {10570 17300 21660 17300}
    bamres::block::via block onb 21660 17300 metal3 metal4
    bamres::block::land block onb x3 onb metal3 21430 15720
    bamres::block::wire block onb metal3 400 {21430 15720 21660 15720 21660 25580}
    bamres::block::land block onb x6 onb metal3 21660 25580
    bamres::block::land block opb x2 opb metal3 12130 16900
    bamres::block::land block opb x4 opb metal3 12310 22825
    bamres::block::wire block opb metal3 400 {12130 16900 12130 22825}
    bamres::block::via block opb 12130 18000 metal3 metal4
    bamres::block::wire block opb metal4 400 {12130 18000 19870 18000}
    bamres::block::via block opb 19870 18000 metal3 metal4
    bamres::block::land block opb x3 opb metal3 19870 17860
    bamres::block::wire block opb metal3 400 {19870 17860 19870 23000 20100 23000 20100 28605}
    bamres::block::land block opb x6 opb metal3 20100 28605

    # Run q and qb up from nlat to plat between the latch's other risers
    bamres::block::land block q x3 q metal3 20400 15720
    bamres::block::wire block q metal3 400 {20400 15720 20400 16700 20800 16700 20800 26000}
    bamres::block::land block q x6 q metal3 20800 26000
    bamres::block::land block qb x3 qb metal3 22500 17860
    bamres::block::wire block qb metal3 400 {22500 17860 22500 22135}
    bamres::block::land block qb x6 qb metal3 22500 22135

    # Tie vss from the ring pad to the pair and the tail, and up the tail's
    # side to one trunk over nx and nlat. The body pad of nx lies beside the
    # riser of r, so it leaves on metal2.
    bamres::block::trunk block vss -145 {{ring vss 2000 -145} {x1 body 2000 1740} {x7 vss 23225 1800}}
    bamres::block::land block vss x7 body metal3 23225 935
    bamres::block::wire block vss metal3 400 {23225 1800 23225 13600}
    bamres::block::via block vss 23225 13600 metal3 metal4
    bamres::block::land block vss x2 body metal2 12185 11795
    bamres::block::wire block vss metal2 280 {12185 11795 12700 11795}
    bamres::block::via block vss 12700 11795 metal2 metal3
    bamres::block::wire block vss metal3 400 {12700 11795 12700 13600}
    bamres::block::via block vss 12700 13600 metal3 metal4
    bamres::block::land block vss x3 body metal3 20925 11875
    bamres::block::wire block vss metal3 400 {20925 11875 20925 12740}
    bamres::block::trunk block vss 13600 {{x2 vss 11350 16060} {x1 body 16500 8300} {x3 vss 20925 12740}} {12700 23225}

    # Feed vdd to ppre, px and plat from one trunk. The body of px climbs on
    # metal4, clear of the risers of on and op.
    bamres::block::land block vdd x5 body metal2 4135 12040
    bamres::block::wire block vdd metal2 280 {4135 12040 5000 12040}
    bamres::block::via block vdd 5000 12040 metal2 metal3
    bamres::block::wire block vdd metal3 400 {5000 12040 5000 15090}
    bamres::block::land block vdd x4 body metal2 12645 21540
    bamres::block::wire block vdd metal2 280 {12645 21540 14800 21540}
    bamres::block::via block vdd 14800 21540 metal2 metal4
    bamres::block::wire block vdd metal4 400 {14800 21540 14800 24000}
    bamres::block::land block vdd x6 body metal2 21155 20850
    bamres::block::wire block vdd metal2 280 {21155 20850 23200 20850}
    bamres::block::via block vdd 23200 20850 metal2 metal3
    bamres::block::wire block vdd metal3 400 {23200 20850 23200 22555}
    bamres::block::trunk block vdd 24000 {{x5 vdd 5000 15090} {x4 vdd 11350 25430} {x6 vdd 23200 22555}}

    # Label the ports
    bamres::block::label block inp metal4 7000 8720
    bamres::block::label block inn metal4 8000 9140
    bamres::block::label block vss metal4 2000 -145
    bamres::block::label block vdd metal4 15000 24000
    bamres::block::label block clk metal4 15000 10100
    bamres::block::label block q metal3 20800 20000
    bamres::block::label block qb metal3 22500 20000
    return [bamres::block::finish block]
}

# Build only inside Magic, so that tclsh can source this file for the plan
if {[info commands tech] eq ""} return
exit [bamres::block::main comparator [list comparator_plan comparator] layout/comparator.tcl]
