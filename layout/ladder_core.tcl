# ladder_core drawn from the SG13G2 Magic device generators, run from build/layout
# with the kit's magicrc. Writes ladder_core.gds.

# Sizes, kept equal to cells/ladder_core.sp, transconductor.sp, inverter.sp and trim_bank.sp
set full_fingers {80 28 26 10}
set half_fingers {40 14 13 5}
set unit_wn 1.4
set unit_wp 2.8
set quarter_wn 0.35
set quarter_wp 0.7
set gate_l 0.2
set replica_fingers 8
set fixed_side {n1 29.1 n2 56.2}
set trim_side {n1 33.1 n2 47 n3 23.4}
set switch_fingers {n1 13 n2 25 n3 6}
set switch_w 10
set switch_l 0.13

# Floorplan
set device_space 1.0
set track_pitch 0.7
set track_width 0.3
# The NMOS hangs below its gate bar and the PMOS stands above its own, so the
# row grows with the finger widths.
set row_pitch [expr {11.6 + ($unit_wn - 0.8) + ($unit_wp - 1.6)}]
set cap_gap 3.0
set trunk_pitch 2.0

set ladder {
    xgin full INP INN n1n n1p
    xt1  full n1p n1n n1p n1n
    xg12 full n1p n1n n2n n2p
    xg21 full n2p n2n n1p n1n
    xg23 full n2p n2n OUTN OUTP
    xg32 half OUTP OUTN n2p n2n
    xt3  half OUTP OUTN OUTP OUTN
}

# Drawing helpers, in um
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Odd metals run horizontally and even ones vertically, so a via's lower and
# upper metal are stretched along their own direction.
proc via {level x y} {
    set lower [expr {$level == 5 ? "m5" : "m$level"}]
    set upper "m[expr {$level + 1}]"
    set cut [expr {$level == 5 ? 0.9 : 0.2}]
    set h [expr {$cut / 2.0}]
    if {$level == 5} {
        rect m5 [expr {$x - $h - 0.1}] [expr {$y - $h - 0.1}] [expr {$x + $h + 0.1}] [expr {$y + $h + 0.1}]
        rect m6 [expr {$x - $h - 0.4}] [expr {$y - $h - 0.4}] [expr {$x + $h + 0.4}] [expr {$y + $h + 0.4}]
        rect via5 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        return
    }
    foreach {metal odd} [list $lower [expr {$level % 2}] $upper [expr {($level + 1) % 2}]] {
        if {$odd} {
            rect $metal [expr {$x - $h - 0.05}] [expr {$y - $h - 0.005}] [expr {$x + $h + 0.05}] [expr {$y + $h + 0.005}]
        } else {
            rect $metal [expr {$x - $h - 0.005}] [expr {$y - $h - 0.05}] [expr {$x + $h + 0.005}] [expr {$y + $h + 0.05}]
        }
    }
    rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc measure {layer} {
    select clear
    box values -1000um -1000um 1000um 1000um
    select area $layer
    set extent [select bbox]
    select clear
    return $extent
}

# Device cells
# Every MOS cell keeps one gate bar (NMOS on top, PMOS below), vias on the
# even contact columns only and no gate vias, so that the row reaches drains
# on Metal2 and gates on Metal1 between the bars.
# A narrow NMOS finger is drawn as a dogbone on a wider contact pitch. Its
# PMOS partner is given the same pitch (gate_to_diffcont), so that the two
# devices of a slot share their contact columns.
proc mos_cell {kind w l nf {pitch {}}} {
    global geometry
    set name [string map {. p} "${kind}_w${w}_l${l}_nf${nf}"]
    set options {}
    if {$pitch ne ""} {
        set spacing [expr {round(($pitch - $l) / 2.0 * 1000) / 1000.0}]
        if {abs($spacing - [dict get $sg13g2::ruleset gate_to_diffcont]) > 0.001} {
            set options [list gate_to_diffcont $spacing]
            append name [string map {. p} "_pitch$pitch"]
        }
    }
    if {[info exists geometry($name)]} {return $name}
    load $name
    box values 0 0 0 0
    if {$kind eq "nmos"} {set bars {topc 1 botc 0}} else {set bars {topc 0 botc 1}}
    set parameters [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w $w l $l nf $nf guard 0 conn_gates 1 viasrc 0 viadrn 100 viagate 0 doports 0] $bars $options]
    sg13g2::sg13_lv_${kind}_draw $parameters
    set contact [measure [string index $kind 0]dc]
    set gate [measure pc]
    set first [expr {[lindex $contact 0] + 0.08}]
    set pitch [expr {([lindex $contact 2] - 0.08 - $first) / $nf}]
    set geometry($name) [dict create first $first pitch $pitch \
        gate [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}] \
        contact [expr {([lindex $contact 1] + [lindex $contact 3]) / 2.0}]]
    return $name
}

proc cap_cell {side} {
    global geometry
    set name [string map {. p} "cmim_$side"]
    if {[info exists geometry($name)]} {return $name}
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side guard 0 doports 0]]
    set geometry($name) [dict create plate [expr {$side / 2.0 + 0.6}] top [expr {$side / 2.0 - 0.2}]]
    return $name
}

proc place {cell x y} {
    global top
    load $top
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Trunk bookkeeping: each net's vertical Metal4 trunk takes every point that
# a Metal3 track or a plate connects at, and is drawn last.
proc trunk_point {net y} {
    global trunk_points
    lappend trunk_points($net) $y
}

proc trunk_x {net} {
    global trunk_x
    return [dict get $trunk_x $net]
}

# A row of devices
# Each slot is {nf wn wp gate drain}, and wp 0 makes an NMOS-only slot. The
# slots are centered on x = 0 with their gate bars on fixed lines, and each
# net in tracks gets a Metal3 track in the gap above the NMOS bars.
proc device_row {base gate_offset slots tracks {extend {}}} {
    global gate_l device_space track_pitch track_width switch_l geometry
    set gate_n [expr {$base + $gate_offset}]
    set gate_p [expr {$gate_n + [dict get $::row_shape gap]}]
    set track_y {}
    set k 0
    foreach net $tracks {
        dict set track_y $net [expr {$gate_n + 0.6 + $k * $track_pitch}]
        incr k
    }

    # widths first, to center the row
    set cells {}
    set width 0
    foreach slot $slots {
        lassign $slot nf wn wp gate drain
        set l [expr {$wp == 0 ? $switch_l : $gate_l}]
        set ncell [mos_cell nmos $wn $l $nf]
        set pitch [dict get $geometry($ncell) pitch]
        set pcell [expr {$wp == 0 ? "" : [mos_cell pmos $wp $l $nf $pitch]}]
        lappend cells [list $ncell $pcell]
        set width [expr {$width + $nf * [dict get $geometry($ncell) pitch] + $device_space}]
    }
    set x [expr {round(-($width - $device_space) / 2.0 * 100) / 100.0}]
    set left $x

    set spans {}
    foreach slot $slots pair $cells {
        lassign $slot nf wn wp gate drain
        lassign $pair ncell pcell
        set shape $geometry($ncell)
        set pitch [dict get $shape pitch]
        place $ncell [expr {$x - [dict get $shape first]}] [expr {$gate_n - [dict get $shape gate]}]
        set drain_bottom [expr {$gate_n - [dict get $shape gate] + [dict get $shape contact]}]
        if {$pcell ne ""} {
            set pshape $geometry($pcell)
            if {abs([dict get $pshape pitch] - $pitch) > 0.001} {
                error "$pcell: contact pitch [dict get $pshape pitch] against $pitch of $ncell"
            }
            place $pcell [expr {$x - [dict get $pshape first]}] [expr {$gate_p - [dict get $pshape gate]}]
            set drain_top [expr {$gate_p - [dict get $pshape gate] + [dict get $pshape contact]}]
            set strap_top $gate_p
        } else {
            set drain_top [expr {[dict get $track_y $drain] + 0.15}]
            set strap_top [expr {[dict get $track_y $gate] + 0.25}]
        }
        set right [expr {$x + $nf * $pitch}]

        # gate links between the bars on every fourth source column, one of
        # them with the via up to the gate's track
        set gate_index [expr {2 * ($nf / 4) + 1}]
        set gate_column [expr {$x + $gate_index * $pitch}]
        for {set j 1} {$j <= $nf} {incr j 2} {
            if {$j % 8 == 1 || $j == $gate_index} {
                set column [expr {$x + $j * $pitch}]
                rect m1 [expr {$column - 0.15}] $gate_n [expr {$column + 0.15}] $strap_top
            }
        }
        set y [dict get $track_y $gate]
        via 1 $gate_column $y
        via 2 $gate_column $y
        rect m2 [expr {$gate_column - 0.1}] [expr {$y - 0.375}] [expr {$gate_column + 0.1}] [expr {$y + 0.375}]

        # sources down to VSS and up to VRAIL, drains on Metal2 to their track
        for {set j 0} {$j <= $nf} {incr j} {
            set column [expr {$x + $j * $pitch}]
            if {$j % 2} {
                rect m1 [expr {$column - 0.13}] [expr {$base + 0.4}] [expr {$column + 0.13}] $drain_bottom
                if {$pcell ne ""} {
                    rect m1 [expr {$column - 0.13}] $drain_top [expr {$column + 0.13}] \
                        [expr {$gate_p + [dict get $::row_shape rail] + 0.4}]
                }
            } else {
                rect m1 [expr {$column - 0.13}] [expr {$drain_bottom - 0.35}] [expr {$column + 0.13}] $drain_bottom
                if {$pcell ne ""} {
                    rect m1 [expr {$column - 0.13}] $drain_top [expr {$column + 0.13}] [expr {$drain_top + 0.35}]
                }
                rect m2 [expr {$column - 0.1}] $drain_bottom [expr {$column + 0.1}] $drain_top
                via 2 $column [dict get $track_y $drain]
            }
        }
        foreach net [list $gate $drain] {
            dict lappend spans $net [expr {$x - 0.3}] [expr {$right + 0.3}]
        }
        set x [expr {$right + $device_space}]
    }
    set right [expr {$x - $device_space}]

    # tracks, stretched to their trunks or to extra points
    foreach net $tracks {
        set y [dict get $track_y $net]
        set xs [expr {[dict exists $spans $net] ? [dict get $spans $net] : {}}]
        if {[dict exists $extend $net]} {lappend xs {*}[dict get $extend $net]}
        if {[dict exists $::trunk_x $net]} {
            lappend xs [trunk_x $net]
            trunk_point $net $y
            via 3 [trunk_x $net] $y
        }
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        rect m3 [expr {$low - 0.15}] [expr {$y - $track_width / 2}] [expr {$high + 0.15}] [expr {$y + $track_width / 2}]
    }

    # substrate tap under the VSS rail
    rect psd [expr {$left - 0.5}] [expr {$base + 0.1}] [expr {$right + 0.5}] [expr {$base + 0.7}]
    rect psc [expr {$left - 0.3}] [expr {$base + 0.25}] [expr {$right + 0.3}] [expr {$base + 0.55}]
    rect m1 $::vss_inner $base [expr {-$::vss_inner}] [expr {$base + 0.8}]
    foreach side {-1 1} {via 1 [expr {$side * $::vss_strap}] [expr {$base + 0.4}]}

    # n-well with its tap under the VRAIL rail
    if {[lsearch -index 2 -not $slots 0] >= 0} {
        set rail [expr {$gate_p + [dict get $::row_shape rail]}]
        rect nwell [expr {$left - 1.0}] [expr {$gate_p - 0.3}] [expr {$right + 1.0}] [expr {$rail + 1.3}]
        rect nsd [expr {$left - 0.5}] [expr {$rail - 0.1}] [expr {$right + 0.5}] [expr {$rail + 0.9}]
        rect nsc [expr {$left - 0.3}] [expr {$rail + 0.25}] [expr {$right + 0.3}] [expr {$rail + 0.55}]
        rect m1 $::vrail_inner $rail [expr {-$::vrail_inner}] [expr {$rail + 0.8}]
        foreach side {-1 1} {via 1 [expr {$side * $::vrail_strap}] [expr {$rail + 0.4}]}
    }
    return [dict create left $left right $right track_y $track_y]
}

# One transconductor, its P and N halves mirrored about x = 0. The gm_b and
# gm_n pairs alternate in four pieces each about the axis.
proc transconductor_row {base size inp inn outp outn} {
    global unit_wn unit_wp quarter_wn quarter_wp
    lassign [set ::${size}_fingers] na nb nc nn
    set b1 [expr {($nb + 1) / 2}]
    set b2 [expr {$nb / 2}]
    set n1 [expr {($nn + 1) / 2}]
    set n2 [expr {$nn / 2}]
    set slots [list \
        [list $na $unit_wn $unit_wp $inp $outp] \
        [list $nc $unit_wn $unit_wp $outp $outp] \
        [list $b1 $unit_wn $unit_wp $outn $outp] \
        [list $b2 $unit_wn $unit_wp $outp $outn] \
        [list $n1 $quarter_wn $quarter_wp $outn $outp] \
        [list $n2 $quarter_wn $quarter_wp $outp $outn] \
        [list $n2 $quarter_wn $quarter_wp $outn $outp] \
        [list $n1 $quarter_wn $quarter_wp $outp $outn] \
        [list $b2 $unit_wn $unit_wp $outn $outp] \
        [list $b1 $unit_wn $unit_wp $outp $outn] \
        [list $nc $unit_wn $unit_wp $outn $outn] \
        [list $na $unit_wn $unit_wp $inn $outn]]
    return [device_row $base [dict get $::row_shape nmos_gate] $slots [lsort -unique [list $inp $inn $outp $outn]]]
}

# One node's capacitor array and trim switches
# Five columns by three rows: the P bank on the left, the N bank on the
# right, the fixed MIM in the middle. Bit 2 takes a column and a corner, bit
# 1 two units of the next column, bit 0 the middle column. Each bit's bottom
# plates are joined on Metal5 and dropped on Metal4 to a Metal3 bar of the
# switch row below.
proc node_array {base node netp netn} {
    global trim_side fixed_side switch_fingers switch_w cap_gap geometry
    set side [dict get $trim_side $node]
    set fixed [expr {[dict exists $fixed_side $node] ? [dict get $fixed_side $node] : 0}]
    set pitch [expr {max($side, $fixed) + 1.2 + $cap_gap}]
    set fingers [dict get $switch_fingers $node]

    # plates, groups and drops
    set units {
        0 0 p2  0 1 p2  0 2 p2  1 2 p2  1 0 p1  1 1 p1  2 0 p0
        4 0 n2  4 1 n2  4 2 n2  3 2 n2  3 0 n1  3 1 n1  2 2 n0
    }
    set drops [dict create p2 {0 0 0} p1 {1 0 0} p0 {2 0 -3} n0 {2 2 3} n1 {3 0 0} n2 {4 0 0}]
    if {$fixed > 0} {dict set drops fixed {2 1 0}}

    set slots {}
    set tracks {TRIM0 TRIM1 TRIM2}
    set extend {}
    foreach {group bit gate} {p2 2 TRIM2 p1 1 TRIM1 p0 0 TRIM0 n0 0 TRIM0 n1 1 TRIM1 n2 2 TRIM2} {
        set net "${node}_$group"
        lappend slots [list [expr {$fingers << $bit}] $switch_w 0 $gate $net]
    }
    foreach group {p2 p1 p0 fixed n0 n1 n2} {
        if {![dict exists $drops $group]} continue
        lassign [dict get $drops $group] column row offset
        set x [expr {($column - 2) * $pitch + $offset}]
        set net [expr {$group eq "fixed" ? $netn : "${node}_$group"}]
        lappend tracks $net
        dict set extend $net $x
    }
    set row [device_row $base [dict get $::switch_shape nmos_gate] $slots $tracks $extend]
    set track_y [dict get $row track_y]
    set bottom [expr {[dict get $track_y [lindex $tracks end]] + 4.0}]
    set cell [cap_cell $side]
    set plate [dict get $geometry($cell) plate]
    set top [dict get $geometry($cell) top]
    set center {}
    foreach {column row group} $units {
        set x [expr {($column - 2) * $pitch}]
        set y [expr {$bottom + ($row + 0.5) * $pitch}]
        place $cell $x $y
        dict set center $column,$row [list $x $y]
    }
    if {$fixed > 0} {
        set fixed_cell [cap_cell $fixed]
        set y [expr {$bottom + 1.5 * $pitch}]
        place $fixed_cell 0 $y
        dict set center 2,1 [list 0 $y]
        set fixed_plate [dict get $geometry($fixed_cell) plate]
        set fixed_top [dict get $geometry($fixed_cell) top]
    }
    load $::top

    # bottom plates: straps within a bit, then one drop a bit. Via4 must stay
    # 0.81 um clear of a MIM, so each drop leaves its plate on a Metal5 tab.
    foreach {a b} {0,0 0,1 0,1 0,2 1,0 1,1 4,0 4,1 4,1 4,2 3,0 3,1} {
        lassign [dict get $center $a] x ya
        lassign [dict get $center $b] x yb
        rect m5 [expr {$x - 1.0}] [expr {$ya + $plate - 0.5}] [expr {$x + 1.0}] [expr {$yb - $plate + 0.5}]
    }
    foreach {a b} {0,2 1,2 3,2 4,2} {
        lassign [dict get $center $a] xa y
        lassign [dict get $center $b] xb y
        rect m5 [expr {$xa + $plate - 0.5}] [expr {$y - 1.0}] [expr {$xb - $plate + 0.5}] [expr {$y + 1.0}]
    }
    dict for {group drop} $drops {
        lassign $drop column row offset
        lassign [dict get $center $column,$row] x y
        set edge [expr {$group eq "fixed" ? $fixed_plate : $plate}]
        set x [expr {$x + $offset}]
        set tab [expr {$y - $edge}]
        rect m5 [expr {$x - 0.5}] [expr {$tab - 1.6}] [expr {$x + 0.5}] $tab
        via 4 $x [expr {$tab - 1.1}]
        set net [expr {$group eq "fixed" ? $netn : "${node}_$group"}]
        set bar [dict get $track_y $net]
        rect m4 [expr {$x - 0.25}] [expr {$bar - 0.15}] [expr {$x + 0.25}] [expr {$tab - 1.0}]
        via 3 $x $bar
    }

    # top plates: the P set and the fixed top, the N set
    set strap 2.0
    foreach {a b} {0,0 1,0 0,1 1,1 0,2 1,2 1,0 2,0 3,0 4,0 3,1 4,1 3,2 4,2 2,2 3,2} {
        lassign [dict get $center $a] xa y
        lassign [dict get $center $b] xb y
        rect m6 [expr {$xa + $top - 1.0}] [expr {$y - $strap / 2}] [expr {$xb - $top + 1.0}] [expr {$y + $strap / 2}]
    }
    foreach {a b} {0,0 0,1 0,1 0,2 4,0 4,1 4,1 4,2} {
        lassign [dict get $center $a] x ya
        lassign [dict get $center $b] x yb
        rect m6 [expr {$x - $strap / 2}] [expr {$ya + $top - 1.0}] [expr {$x + $strap / 2}] [expr {$yb - $top + 1.0}]
    }
    if {$fixed > 0} {
        lassign [dict get $center 2,0] x ya
        lassign [dict get $center 2,1] x yb
        rect m6 [expr {$x - $strap / 2}] [expr {$ya + $top - 1.0}] [expr {$x + $strap / 2}] [expr {$yb - $fixed_top + 1.0}]
    }

    # node exits on TopMetal1 to the trunks
    foreach {net column sign} [list $netp 0,1 -1 $netn 4,1 1] {
        lassign [dict get $center $column] x y
        set xt [trunk_x $net]
        rect m6 [expr {$x + $sign * ($top - 1.0)}] [expr {$y - $strap / 2}] $xt [expr {$y + $strap / 2}]
        via 5 $xt $y
        rect m5 [expr {$xt - 0.6}] [expr {$y - 2.2}] [expr {$xt + 0.6}] [expr {$y + 0.55}]
        via 4 $xt [expr {$y - 1.7}]
        trunk_point $net [expr {$y - 1.7}]
    }
    return [expr {$bottom + 3 * $pitch}]
}

# Build
set top ladder_core
load $top
box values 0 0 0 0

set row_shape [dict create nmos_gate [expr {3.0 + $unit_wn - 0.8}] gap 3.3 rail [expr {2.5 + $unit_wp - 1.6}]]
set switch_shape [dict create nmos_gate [expr {2.2 + $switch_w}]]

# Supplies and trunks stand outside the widest array, mirrored about x = 0
set widest 0
dict for {node side} $trim_side {
    set fixed [expr {[dict exists $fixed_side $node] ? [dict get $fixed_side $node] : 0}]
    set widest [expr {max($widest, 2.5 * (max($side, $fixed) + 1.2 + $cap_gap))}]
}
set vrail_strap [expr {-($widest + 2.0)}]
set vss_strap [expr {$vrail_strap - 3.0}]
set vrail_inner [expr {$vrail_strap - 0.6}]
set vss_inner [expr {$vss_strap - 0.6}]
set trunk_x [dict create]
set x [expr {$vss_strap - 3.0}]
foreach {p n} {INP INN n1p n1n n2p n2n OUTP OUTN} {
    dict set trunk_x $p $x
    dict set trunk_x $n [expr {-$x}]
    set x [expr {$x - $trunk_pitch}]
}
foreach bit {TRIM0 TRIM1 TRIM2} {
    dict set trunk_x $bit $x
    set x [expr {$x - $trunk_pitch}]
}

# transconductor rows, the replica at the bottom
set base 0
device_row $base [dict get $row_shape nmos_gate] [list [list $replica_fingers $unit_wn $unit_wp VCM VCM]] {VCM}
set vcm_y [expr {$base + [dict get $row_shape nmos_gate] + 0.6}]
foreach {name size inp inn outp outn} $ladder {
    set base [expr {$base + $row_pitch}]
    transconductor_row $base $size $inp $inn $outp $outn
}
set block_top [expr {$base + $row_pitch}]

# node arrays above, each over its switch row, N3 nearest since it is the
# node most sensitive to wiring
set base [expr {$block_top + 1.0}]
foreach {node netp netn} {n3 OUTP OUTN n1 n1p n1n n2 n2p n2n} {
    set base [expr {[node_array $base $node $netp $netn] + 4.0}]
}
set top_edge $base

# supply straps on Metal2
foreach side {-1 1} {
    set x [expr {$side * $vrail_strap}]
    rect m2 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] $block_top
    set x [expr {$side * $vss_strap}]
    rect m2 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] $top_edge
}

# trunks on Metal4
foreach {net points} [array get trunk_points] {
    set x [trunk_x $net]
    set low [tcl::mathfunc::min {*}$points]
    set high [tcl::mathfunc::max {*}$points]
    rect m4 [expr {$x - 0.25}] [expr {$low - 0.3}] [expr {$x + 0.25}] [expr {$high + 0.3}]
    set trunk_low($net) $low
}

# ports, in the schematic's order
set index 1
foreach {name layer x y} [list \
    VRAIL m2 $vrail_strap 1.0 \
    VSS m2 $vss_strap 1.0 \
    INP m4 [trunk_x INP] $trunk_low(INP) \
    INN m4 [trunk_x INN] $trunk_low(INN) \
    OUTP m4 [trunk_x OUTP] $trunk_low(OUTP) \
    OUTN m4 [trunk_x OUTN] $trunk_low(OUTN) \
    VCM m3 0 $vcm_y \
    TRIM0 m4 [trunk_x TRIM0] $trunk_low(TRIM0) \
    TRIM1 m4 [trunk_x TRIM1] $trunk_low(TRIM1) \
    TRIM2 m4 [trunk_x TRIM2] $trunk_low(TRIM2)] {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
    incr index
}

select top cell
puts "ladder_core extent: [box values]"
gds write ladder_core
quit -noprompt
