# Trim switch rows

namespace eval bamres::switch {
    variable w_min 420
    variable w_max 20000
    variable l_min 150
    variable l_max 10000
    variable rail_space 340
    variable inverter_w 420
    variable inverter_l 150
    variable margin 800
    variable stack_rise 500
}

# Lay out a row of slices side by side from x0, y0, between a p-tap rail at
# the bottom (vss) and, for transmission gates, an n-tap rail at the top
# (vdd). A slice of kind tg is a transmission gate with the inverter that
# drives its nfet, and one of kind n is one nfet to vss. The switched nodes
# leave the top of the row on metal3 and the bits leave the bottom on metal1.
# Each slice is a dict of its name, the sizes wn, wp and l in nm, the nets
# x, y (not for kind n) and bit, and for kind tg whether the gate is on while
# the bit is high (on high) or, as by default, while it is low. Returns shapes, devices, the row's width
# and height, the x of each slice's switched nodes on metal3 at the top of
# the row, and each bit line as {net x}.
proc bamres::switch::row {cell kind slices x0 y0} {
    variable rail_space
    variable inverter_w
    variable inverter_l
    variable margin
    variable stack_rise
    namespace upvar ::bamres::device tap_height tap_height nwell_surround nwell_surround \
            diff_space diff_space sd_reach sd_reach

    set wn_max $inverter_w
    set wp_max $inverter_w
    foreach slice $slices {
        set wn_max [expr {max($wn_max, [dict get $slice wn])}]
        if {$kind eq "tg"} {
            set wp_max [expr {max($wp_max, [dict get $slice wp])}]
        }
    }

    # Rows of the layout, bottom up
    set ndb [expr {$y0 + $tap_height + $rail_space}]
    set ndt [expr {$ndb + $wn_max}]
    set low [list [expr {$ndt + 190}] [expr {$ndt + 360}]]
    if {$kind eq "tg"} {
        set pdb [expr {$ndt + 1135}]
        set pdt [expr {$pdb + $wp_max}]
        set up [list [expr {$pdb - 405}] [expr {$pdb - 235}]]
        set vdd_y [expr {$pdt + $rail_space}]
        set top [expr {$vdd_y + $tap_height + $nwell_surround}]
    } else {
        set top [expr {$ndt + 440 + 300}]
    }
    set stack_y [expr {$top + 300}]
    set height [expr {$stack_y + $stack_rise + 230 - $y0}]

    set shapes {}
    set devices {}
    set nodes {}
    set pins {}
    set x [expr {$x0 + $margin}]
    foreach slice $slices {
        set name [dict get $slice name]
        set bit [dict get $slice bit]
        set wn [dict get $slice wn]
        set l [dict get $slice l]
        set xg [expr {$x + $sd_reach}]

        if {$kind eq "tg"} {
            set wp [dict get $slice wp]

            # Transmission gate: the nfet's gate pad at the lower li level,
            # the pfet's at the upper one. The inverter's input pad and the
            # bit line take the level of the gate that the bit drives: the
            # pfet's where the gate is on while the bit is low, the nfet's
            # where it is on while the bit is high.
            set on_high [expr {[dict exists $slice on] && [dict get $slice on] eq "high"}]
            if {$on_high} {
                lassign [list $low $up] bit_level bb_level
            } else {
                lassign [list $up $low] bit_level bb_level
            }
            set reach [expr {$ndt - ($ndb + $wn) + 110}]
            set n [bamres::device::mos nfet $xg $ndb $wn $l up $reach]
            set p [bamres::device::mos pfet $xg $pdb $wp $l down]
            lappend shapes {*}[dict get $n shapes] {*}[dict get $p shapes]

            # Inverter on one gate line, its pad at the level of the bit
            set xi [expr {$xg + $l + $sd_reach + $diff_space + $sd_reach}]
            set pad0 [expr {[lindex $bit_level 0] - 80}]
            set ni [bamres::device::mos nfet $xi $ndb $inverter_w $inverter_l up \
                    [expr {$pad0 - ($ndb + $inverter_w)}] right]
            set pi [bamres::device::mos pfet $xi $pdb $inverter_w $inverter_l down \
                    [expr {$pdb - ($pad0 + 330)}] right]
            lappend shapes {*}[dict get $ni shapes] {*}[dict get $pi shapes]

            # Sources of the inverter to the rails on li
            lassign [dict get $ni left] a b c d
            lappend shapes [bamres::device::box locali $a [expr {$y0 + 120}] $c $b]
            lassign [dict get $pi left] a b c d
            lappend shapes [bamres::device::box locali $a $d $c [expr {$vdd_y + 290}]]

            # Inverter output bb: drains joined on metal1, and li to it from
            # the gate pad at its level
            lassign [dict get $ni right] a b c d
            set bx [bamres::device::mid $a $c]
            lassign [dict get $pi right] e f g h
            lappend shapes [bamres::device::box metal1 [expr {$a - 30}] [expr {$b - 60}] [expr {$c + 30}] [expr {$h + 60}]]
            lassign [dict get $n pad] px0 py0 px1 py1
            lappend shapes [bamres::device::box locali $px0 [lindex $bb_level 0] [expr {$bx + 85}] [lindex $bb_level 1]]
            lappend shapes [bamres::device::box mcon [expr {$bx - 85}] [lindex $bb_level 0] [expr {$bx + 85}] [lindex $bb_level 1]]

            # Bit: li from the other gate pad through the inverter pad to the bit line
            set bit_x [expr {$c + 30 + 140 + 115}]
            lappend shapes [bamres::device::box locali $px0 [lindex $bit_level 0] [expr {$bit_x + 85}] [lindex $bit_level 1]]
            lappend shapes [bamres::device::box mcon [expr {$bit_x - 85}] [lindex $bit_level 0] [expr {$bit_x + 85}] [lindex $bit_level 1]]
            set bit_top [expr {[lindex $bit_level 1] + 60}]

            # Switched nodes on metal1 from the nfet to the pfet and up
            set ends {}
            foreach side {left right} {
                lassign [dict get $n $side] a b c d
                lappend shapes [bamres::device::box metal1 [expr {$a - 30}] [expr {$b - 60}] [expr {$c + 30}] $stack_y]
                lappend ends [bamres::device::mid $a $c]
            }
            set next [expr {$bit_x + 115 + 140 + 30}]

            set bb bb$name
            set nx [dict get $slice x]
            set ny [dict get $slice y]
            lassign [expr {$on_high ? [list $bit $bb] : [list $bb $bit]}] n_gate p_gate
            lappend devices [list XN$name [list $nx $n_gate $ny vss] sky130_fd_pr__nfet_01v8 \
                    [list w [bamres::um $wn] l [bamres::um $l]]]
            lappend devices [list XP$name [list $nx $p_gate $ny vdd] sky130_fd_pr__pfet_01v8 \
                    [list w [bamres::um $wp] l [bamres::um $l]]]
            lappend devices [list XIN$name [list $bb $bit vss vss] sky130_fd_pr__nfet_01v8 \
                    [list w [bamres::um $inverter_w] l [bamres::um $inverter_l]]]
            lappend devices [list XIP$name [list $bb $bit vdd vdd] sky130_fd_pr__pfet_01v8 \
                    [list w [bamres::um $inverter_w] l [bamres::um $inverter_l]]]
        } else {
            # One nfet: source to vss on the left, node x on the right
            set reach [expr {$ndt - ($ndb + $wn) + 110}]
            set n [bamres::device::mos nfet $xg $ndb $wn $l up $reach right]
            lappend shapes {*}[dict get $n shapes]
            lassign [dict get $n left] a b c d
            lappend shapes [bamres::device::box locali $a [expr {$y0 + 120}] $c $b]
            lassign [dict get $n right] a b c d
            lappend shapes [bamres::device::box metal1 [expr {$a - 30}] [expr {$b - 60}] [expr {$c + 30}] $stack_y]
            set ends [list [bamres::device::mid $a $c]]
            set bit_x [expr {$c + 30 + 140 + 115}]
            lassign [dict get $n pad] px0 py0 px1 py1
            lappend shapes [bamres::device::box locali $px0 [lindex $low 0] [expr {$bit_x + 85}] [lindex $low 1]]
            lappend shapes [bamres::device::box mcon [expr {$bit_x - 85}] [lindex $low 0] [expr {$bit_x + 85}] [lindex $low 1]]
            set bit_top [expr {[lindex $low 1] + 60}]
            set next [expr {$bit_x + 115 + 140 + 30}]
            lappend devices [list XN$name [list [dict get $slice x] $bit vss vss] sky130_fd_pr__nfet_01v8 \
                    [list w [bamres::um $wn] l [bamres::um $l]]]
        }

        # Bit line down to the bottom of the row
        lappend shapes [bamres::device::box metal1 [expr {$bit_x - 115}] $y0 [expr {$bit_x + 115}] $bit_top]
        lappend pins [list $bit $bit_x]

        # Raise each switched node to metal3, the second one jogged right
        # where the two stacks would be closer than metal3 allows
        set stacks {}
        set last {}
        foreach end $ends {
            set sx $end
            if {$last ne "" && $sx - $last < 640} {
                set sx [expr {$last + 640}]
                lappend shapes [bamres::device::box metal1 [expr {$end - 115}] [expr {$stack_y - 160}] \
                        [expr {$sx + 130}] [expr {$stack_y + 160}]]
            }
            lappend shapes {*}[bamres::device::via1 $sx $stack_y]
            set rise [expr {$stack_y + $stack_rise}]
            lappend shapes [bamres::device::box metal2 [expr {$sx - 160}] $stack_y [expr {$sx + 160}] $rise]
            lappend shapes {*}[bamres::device::via2 $sx $rise]
            lappend shapes [bamres::device::box metal3 [expr {$sx - 170}] $rise [expr {$sx + 170}] [expr {$y0 + $height}]]
            lappend stacks $sx
            set last $sx
        }
        lappend nodes $stacks
        set x [expr {max($next, [lindex $stacks end] + 640 - 145)}]
        set x [bamres::snap_up [expr {$x - $x0}] 10]
        set x [expr {$x0 + $x}]
    }
    set x1 $x

    # Rails, with a metal1 pad for the label of vss at the left end and of
    # vdd at the right end
    lappend shapes {*}[bamres::device::tap ptap $x0 $y0 $x1]
    set labels [list [list vss metal1 {*}[rail_pad [expr {$x0 + 400}] $y0 shapes]]]
    if {$kind eq "tg"} {
        lappend shapes {*}[bamres::device::tap ntap $x0 $vdd_y $x1]
        lappend labels [list vdd metal1 {*}[rail_pad [expr {$x1 - 400}] $vdd_y shapes]]
        lappend shapes [bamres::device::box nwell [expr {$x0 - $nwell_surround}] [expr {$pdb - $nwell_surround}] \
                [expr {$x1 + $nwell_surround}] [expr {$vdd_y + $tap_height + $nwell_surround}]]
    }
    return [dict create shapes $shapes devices $devices width [expr {$x1 - $x0}] height $height \
            nodes $nodes pins $pins labels $labels]
}

# Metal1 pad on a rail at x
proc bamres::switch::rail_pad {x y0 shapes_name} {
    upvar 1 $shapes_name shapes
    set pad [bamres::device::li_m1 $x [expr {$y0 + 120}] [expr {$y0 + 290}]]
    lappend shapes {*}$pad
    return [lrange [lindex $pad 1] 1 4]
}

# Channel below a row whose top edge is the row's bottom at y, joining the
# bit lines of each bit on one track, labelled as its port
proc bamres::switch::controls {cell row y} {
    set pins {}
    foreach pin [dict get $row pins] {
        lassign $pin net x
        lappend pins [list $net $x up m1]
    }
    set channel [bamres::device::channel_below $cell $pins $y]
    set labels {}
    dict for {net track} [dict get $channel tracks] {
        lappend labels [bamres::device::track_label $net $track]
    }
    return [dict create shapes [dict get $channel shapes] labels $labels height [dict get $channel height]]
}

# Switch sizes of a cell's parameters in nm: nmos_w, pmos_w and switch_l,
# at their minimum where left out
proc bamres::switch::sizes {cell params} {
    variable w_min
    variable w_max
    variable l_min
    variable l_max
    set sizes [list $w_min $w_min $l_min]
    foreach key {nmos_w pmos_w switch_l} index {0 1 2} low [list $w_min $w_min $l_min] high [list $w_max $w_max $l_max] {
        if {[dict exists $params $key]} {
            lset sizes $index [bamres::length $cell $key [dict get $params $key] $low $high]
        }
    }
    return $sizes
}
