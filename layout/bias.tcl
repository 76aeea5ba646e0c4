# Bias block

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
if {[catch {package require bamres} message]} {
    puts stderr "bamres: cannot load the library: $message"
    exit 1
}

# Plan of the block, in nm from the lower left corner of the parts. The
# part names and nets follow the instance lines of xschem/bias.sch.
proc bias_plan {cell} {
    set block [bamres::block::create $cell {vdd vss gm_trim0 gm_trim1 gm_trim2 gm_trim3 vbn vbp} \
            [file join $::root cells]]

    # Place the n-well cells along the top, over the nfets and R_bias
    bamres::block::add block x1 bias_nmos {vbn vss vbp nr vss} 0 0
    bamres::block::add block x2 bias_start {su vbn vss vbp vss} 28520 0
    bamres::block::add block x3 bias_pmos {vbn vbp vdd vdd} 0 18360
    bamres::block::add block x4 bias_pullup {su vbn vdd vdd} 48300 20740
    bamres::block::add block x5 bias_rtrim {nr vss gm_trim0 gm_trim1 gm_trim2 gm_trim3 vdd vss} 48300 0
    bamres::block::ring block ptap vss {2000}

    # Route each net on one metal4 trunk, with vss and vdd over the ring.
    # End a of R_bias is taken on its metal1 stub above the switch row,
    # because the row's metal3 covers the label.
    bamres::block::trunk block vss -145 {
        {ring vss 2000 -145} {x1 vss} {x1 body} {x2 vss 31000 1880} {x2 body} {x5 vss} {x5 b 70000 9400}
    }
    bamres::block::trunk block nr 9470 {{x1 nr 6000 2260} {x5 a 50710 9470}}
    bamres::block::trunk block su 15900 {{x2 su 37500 14440} {x4 su 72840 24860}}
    bamres::block::trunk block vbp 16710 {{x1 vbp 9000 2680} {x2 vbp} {x3 vbp 44000 21545}} {-50}
    bamres::block::trunk block vbn 17510 {
        {x1 vbn 20000 14820} {x2 vbn 34000 14020} {x3 vbn 25000 21125} {x4 vbn 71285 26625}
    } {-50}
    bamres::block::trunk block vdd 29385 {{x3 vdd 8000 20705} {x3 body 44500 26890} {x4 vdd 58300 24440} {x4 body} {x5 vdd}}

    # Bring the trim bits down to the bottom edge on metal3
    foreach bit {0 1 2 3} {
        lassign [bamres::block::land block gm_trim$bit x5 trim$bit metal3] x y
        bamres::block::wire block gm_trim$bit metal3 400 [list $x $y $x -150]
        bamres::block::label block gm_trim$bit metal3 $x -150
    }

    # Label the supplies mid-trunk and the outputs at the left edge
    bamres::block::label block vss metal4 30000 -145
    bamres::block::label block vdd metal4 30000 29385
    bamres::block::label block vbn metal4 90 17510
    bamres::block::label block vbp metal4 90 16710
    return [bamres::block::finish block]
}

# Build only inside Magic, so that tclsh can source this file for the plan
if {[info commands tech] eq ""} return
exit [bamres::block::main bias [list bias_plan bias] layout/bias.tcl]
