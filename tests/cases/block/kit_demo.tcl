# Kit cell test block

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
lappend auto_path $root
if {[catch {package require bamres} message]} {
    puts stderr "bamres: cannot load the library: $message"
    exit 1
}

# Two retiming flip-flops clocked through a buffer, with a tap between
# them, drive the gates of kit_pair below their row. The row is mirrored
# upside down, so its vdd rail faces the pair, and the buffer also left to
# right. The part names and nets follow tests/cases/xschem/kit_demo.sch.
proc kit_demo_plan {cell} {
    set block [bamres::block::create $cell {vdd vss clk d0 d1 out0 out1} [file join $::root tests cases]]
    set supplies {VGND vss VNB vss VPB vdd VPWR vdd}

    # Place the pair and the row above it
    bamres::block::add block x5 kit_pair {out0 q0 vss out1 q1 vss} 0 0
    bamres::block::kitcell block x1 sky130_fd_sc_hd__dfxbp_1 [list CLK ck D d0 Q q0 Q_N qn0 {*}$supplies] 0 5780 y
    bamres::block::kitcell block x2 sky130_fd_sc_hd__tapvpwrvgnd_1 {VGND vss VPWR vdd} 8740 5780 y
    bamres::block::kitcell block x3 sky130_fd_sc_hd__dfxbp_1 [list CLK ck D d1 Q q1 Q_N qn1 {*}$supplies] 9200 5780 y
    bamres::block::kitcell block x4 sky130_fd_sc_hd__buf_2 [list A clk X ck {*}$supplies] 17940 5780 xy
    lassign [bamres::block::ring block ptap vss {300}] rx0 ry0 rx1 ry1
    set bottom [expr {$ry0 + 205}]

    # Tie vss from the ring pad to the pair and to the row's ground rail
    bamres::block::trunk block vss $bottom [list [list ring vss 300 $bottom] {x5 vss 1770 1820} \
            {x5 body 4135 955} {x1 VGND 8500 8500}]

    # Clock both flip-flops over the row from the buffer
    bamres::block::trunk block ck 9400 {{x1 CLK 265 7200} {x3 CLK 9465 7200} {x4 X 18550 7300}}

    # Bring each Q down to its gate in the pair
    bamres::block::trunk block q0 4800 {{x5 q0 3620 3960} {x1 Q 7205 7345}}
    bamres::block::trunk block q1 3960 {{x5 q1 6030 3960} {x3 Q 16405 7345}}

    # Land the inputs, the outputs and vdd on metal4 where they are
    bamres::block::land block d0 x1 D metal4 1510 7500
    bamres::block::land block d1 x3 D metal4 10710 7500
    bamres::block::land block clk x4 A metal4 19515 7330
    bamres::block::land block out0 x5 out0 metal4 3060 2240
    bamres::block::land block out1 x5 out1 metal4 5470 1820
    bamres::block::land block vdd x3 VPWR metal4 12000 5780

    # Label the ports
    bamres::block::label block vdd metal4 12000 5780
    bamres::block::label block vss metal4 3000 $bottom
    bamres::block::label block clk metal4 19515 7330
    bamres::block::label block d0 metal4 1510 7500
    bamres::block::label block d1 metal4 10710 7500
    bamres::block::label block out0 metal4 3060 2240
    bamres::block::label block out1 metal4 5470 1820
    return [bamres::block::finish block]
}

if {[info commands tech] eq ""} return
exit [bamres::block::main kit_demo [list kit_demo_plan kit_demo] tests/cases/block/kit_demo.tcl]
