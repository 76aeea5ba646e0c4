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

    # Stack the input pair, the row of nlat and nx, and the n-well cells. The
    # tail sits beside px and under ppre, which keeps clk short.
    bamres::block::add block x1 cmp_nin {p inp x0 r inn vss vss} 0 0
    bamres::block::add block x3 cmp_nlat {q opb vss qb onb vss} 0 15980
    bamres::block::add block x2 cmp_nx {on op p r onb vss opb vss} 7820 15980
    bamres::block::add block x4 cmp_px {on op vdd clk vdd} 0 25160
    bamres::block::add block x7 cmp_tail {x0 clk vss vss} 16100 25160
    bamres::block::add block x5 cmp_ppre {p clk vdd r onb on opb op vdd} 17480 31620
    bamres::block::add block x6 cmp_plat {m1 opb vdd q qb m2 onb vdd} 0 36040
    bamres::block::ring block ptap vss {2000}

    # Land the inputs alike on metal4 over the pair
    bamres::block::land block inp x1 inp metal4 10400 13390
    bamres::block::land block inn x1 inn metal4 11400 13810

    # Route p and r alike: each rises from ppre, crosses on metal4 and falls
    # on one spine through nx to the middle channel of nin. Their stubs in
    # ppre stand 0.56 um from on and op, so both leave upwards on metal3.
    bamres::block::trunk block p 37700 {{x5 p 20050 36540}} {16500}
    bamres::block::via block p 16500 37700 metal3 metal4
    bamres::block::wire block p metal3 400 {16500 37700 16500 8410}
    bamres::block::land block p x2 p metal3 16500 19500
    bamres::block::land block p x1 p metal3 16500 8410
    bamres::block::trunk block r 37000 {{x5 r 21610 36540}} {17400}
    bamres::block::via block r 17400 37000 metal3 metal4
    bamres::block::wire block r metal3 400 {17400 37000 17400 7570}
    bamres::block::land block r x2 r metal3 17400 20340
    bamres::block::land block r x1 r metal3 17400 7570

    # Route on to the left and op to the right of ppre, down to nx, each
    # with a branch to px. The branch of on lands far along its track in px
    # to match the longer way of op.
    bamres::block::trunk block on 35400 {{x5 on 20610 35400}} {15200}
    bamres::block::via block on 15200 35400 metal3 metal4
    bamres::block::wire block on metal3 400 {15200 35400 15200 22900}
    bamres::block::land block on x2 on metal3 15200 22900
    bamres::block::trunk block on 34045 {{x4 on 8220 34045}} {15200}
    bamres::block::via block on 15200 34045 metal3 metal4
    bamres::block::trunk block op 35400 {{x5 op 22170 35400}} {24000}
    bamres::block::via block op 24000 35400 metal3 metal4
    bamres::block::wire block op metal3 400 {24000 35400 24000 23320}
    bamres::block::land block op x2 op metal3 24000 23320
    bamres::block::trunk block op 31440 {{x4 op 12965 31440}} {24000}
    bamres::block::via block op 24000 31440 metal3 metal4

    # Run q and qb up side by side from nlat to plat
    bamres::block::trunk block q 20310 {{x3 q 2270 20310}} {3870}
    bamres::block::via block q 3870 20310 metal3 metal4
    bamres::block::wire block q metal3 400 {3870 20310 3870 38945}
    bamres::block::trunk block q 38945 {{x6 q 3980 38945}} {3870}
    bamres::block::via block q 3870 38945 metal3 metal4
    bamres::block::land block qb x3 qb metal3 5000 22030
    bamres::block::wire block qb metal3 400 {5000 22030 5000 41970}
    bamres::block::land block qb x6 qb metal3 5000 41970

    # Gather onb from nlat and nx, then climb past ppre to plat
    bamres::block::trunk block onb 19400 {{x3 onb 4410 19400} {x2 onb 11590 19400}}
    bamres::block::wire block onb metal3 400 {11590 19400 11590 30000}
    bamres::block::via block onb 11590 30000 metal3 metal4
    bamres::block::wire block onb metal4 400 {11590 30000 18900 30000}
    bamres::block::via block onb 18900 30000 metal3 metal4
    bamres::block::wire block onb metal3 400 {18900 30000 18900 40200}
    bamres::block::trunk block onb 34105 {{x5 onb 20030 34105}} {18900}
    bamres::block::via block onb 18900 34105 metal3 metal4
    bamres::block::trunk block onb 40200 {{x6 onb 10800 41100}} {18900}
    bamres::block::via block onb 18900 40200 metal3 metal4

    # Gather opb across the row of nlat and nx, with risers at both edges
    bamres::block::trunk block opb 21600 {{x3 opb 2850 21600} {x2 opb 13150 20900}} {1700 25400}
    bamres::block::via block opb 1700 21600 metal3 metal4
    bamres::block::wire block opb metal3 400 {1700 21600 1700 41100}
    bamres::block::trunk block opb 41100 {{x6 opb 3000 41100}} {1700}
    bamres::block::via block opb 1700 41100 metal3 metal4
    bamres::block::via block opb 25400 21600 metal3 metal4
    bamres::block::wire block opb metal3 400 {25400 21600 25400 34105}
    bamres::block::trunk block opb 34105 {{x5 opb 21630 34105}} {25400}
    bamres::block::via block opb 25400 34105 metal3 metal4

    # Drive the tail and px from one trunk, and ppre over the top
    bamres::block::trunk block clk 29300 {{x4 clk 13800 31020} {x7 clk 21280 29880}}
    bamres::block::wire block clk metal3 400 {13800 31020 13800 38900}
    bamres::block::trunk block clk 38900 {{x5 clk 20900 38055}} {13800}
    bamres::block::via block clk 13800 38900 metal3 metal4

    # Drop x0 straight from the tail to the pair
    bamres::block::land block x0 x1 x0 metal3 20800 7990
    bamres::block::wire block x0 metal3 400 {20800 7990 20800 27740}
    bamres::block::land block x0 x7 x0 metal3 20800 27740

    # Tie vss from the ring pad up the left side to nlat and nx, and on to
    # the tail. The spine to the tail starts on the body stack of nx, as a
    # via beside that stack would leave a sliver of metal3.
    bamres::block::trunk block vss -145 {{ring vss 2000 -145} {x1 body 3600 1750}}
    bamres::block::wire block vss metal3 400 {3600 1750 3600 17820}
    bamres::block::land block vss x1 vss metal3 3600 2170
    bamres::block::trunk block vss 16885 {{x3 body 3905 16885}} {3600}
    bamres::block::via block vss 3600 16885 metal3 metal4
    bamres::block::trunk block vss 17820 {{x3 vss 3600 17750} {x2 body 9570 17820} {x2 vss 11130 18240}}
    bamres::block::wire block vss metal3 400 {9570 17820 9570 25300}
    bamres::block::via block vss 9570 25300 metal3 metal4
    bamres::block::wire block vss metal4 400 {9570 25300 18730 25300}
    bamres::block::via block vss 18730 25300 metal3 metal4
    bamres::block::wire block vss metal3 400 {18730 25300 18730 26900}
    bamres::block::trunk block vss 27320 {{x7 body 18730 26900} {x7 vss 19830 27320}}

    # Feed vdd from px to plat on the left and to ppre on the right
    bamres::block::land block vdd x4 body metal3 6400 27155
    bamres::block::trunk block vdd 28400 {{x4 vdd 6400 27575}} {2500 19700}
    bamres::block::via block vdd 2500 28400 metal3 metal4
    bamres::block::wire block vdd metal3 400 {2500 28400 2500 38105}
    bamres::block::land block vdd x6 vdd metal3 2500 38105
    bamres::block::trunk block vdd 37240 {{x6 body 8735 37240}} {2500}
    bamres::block::via block vdd 2500 37240 metal3 metal4
    bamres::block::via block vdd 19700 28400 metal3 metal4
    bamres::block::wire block vdd metal3 400 {19700 28400 19700 32820}
    bamres::block::trunk block vdd 32820 {{x5 body 21385 32820} {x5 vdd 22600 33685}} {19700}
    bamres::block::via block vdd 19700 32820 metal3 metal4

    # Label the ports
    bamres::block::label block inp metal4 10400 13390
    bamres::block::label block inn metal4 11400 13810
    bamres::block::label block vss metal4 2800 -145
    bamres::block::label block vdd metal4 13050 28400
    bamres::block::label block clk metal4 17540 29300
    bamres::block::label block q metal3 3870 38000
    bamres::block::label block qb metal3 5000 38000
    return [bamres::block::finish block]
}

# Build only inside Magic, so that tclsh can source this file for the plan
if {[info commands tech] eq ""} return
exit [bamres::block::main comparator [list comparator_plan comparator] layout/comparator.tcl]
