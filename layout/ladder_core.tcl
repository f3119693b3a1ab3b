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
set trim_side {n1 33.1 n2 47 n3 23.4}
set fixed_half {n1 {33.1 12.8} n2 {47 33.6}}
set switch_fingers {n1 13 n2 25 n3 6}
set switch_w 10
set switch_l 0.13

# Floorplan
set device_space 1.0
set row_pitch [expr {18.0 + max(0.0, $unit_wn - 1.4) + max(0.0, $unit_wp - 2.8)}]
set rail_height 2.6
set strap_width 2.0
set gate_strap_width 1.6
set stack_offset 8.0
set stack_width 8.0
set unit_gap 1.0
set bank_gap 20.0
# The P and N plates on TopMetal2 run side by side for 160 to 227 um down
# the middle, and lines over 5 um wide with over 50 um of run need 5 um (TM2.bR).
set plate_gap 5.0
set trunk_pitch 3.5
set trunk_width 2.0

# Transconductor rows, bottom to top, with the node arrays between them. Every
# row's left half drives a P node, so the rows whose outputs are crossed in
# the schematic are drawn from their N half. Each entry is
# {instance size left_gate right_gate p_out n_out}.
set ladder {
    xgin full INN  INP  n1p  n1n
    xt1  full n1p  n1n  n1p  n1n
    array n1   -    -    -    -
    xg21 full n2p  n2n  n1p  n1n
    xg12 full n1n  n1p  n2p  n2n
    array n2   -    -    -    -
    xg32 half OUTP OUTN n2p  n2n
    xg23 full n2n  n2p  OUTP OUTN
    array n3   -    -    -    -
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

# A via array over a rectangle, with its two metals around it. Magic fills the
# contact area with cuts at the kit's pitch.
proc via_area {level x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    set lower "m$level"
    set upper "m[expr {$level + 1}]"
    set margin [expr {$level >= 5 ? 0.0 : 0.06}]
    rect $lower [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect $upper [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect via$level $x1 $y1 $x2 $y2
}

# Metal on every level from first to last over one rectangle, with via
# arrays between them. TopVia1 needs 0.42 um of TopMetal1 around its cuts.
proc stack {first last x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    for {set level $first} {$level < $last} {incr level} {
        if {$level == 5} {
            rect m5 $x1 $y1 $x2 $y2
            rect m6 $x1 $y1 $x2 $y2
            via_area 5 [expr {$x1 + 0.32}] [expr {$y1 + 0.32}] [expr {$x2 - 0.32}] [expr {$y2 - 0.32}]
        } elseif {$level == 6} {
            via_area 6 $x1 $y1 $x2 $y2
        } else {
            via_area $level [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
        }
    }
    rect m$first $x1 $y1 $x2 $y2
    rect m$last $x1 $y1 $x2 $y2
}

# A single cut between two levels, its metals stretched along their own
# direction (odd metals horizontal, even ones vertical)
proc via {level x y} {
    set h 0.1
    foreach {metal odd} [list m$level [expr {$level % 2}] m[expr {$level + 1}] [expr {($level + 1) % 2}]] {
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

proc cap_cell {w l} {
    global geometry
    set name [string map {. p} "cmim_${w}x${l}"]
    if {[info exists geometry($name)]} {return $name}
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l guard 0 doports 0]]
    set geometry($name) [dict create half_w [expr {$w / 2.0}] half_l [expr {$l / 2.0}]]
    return $name
}

proc place {cell x y} {
    global top
    load $top
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Edge columns, mirrored about x = 0: the VRAIL and VSS stacks at the rows'
# rail ends, the TRIM trunks and the gate trunks between neighbouring rows
proc edge_x {name} {
    return [dict get $::edge $name]
}

# A row of devices
# Each slot is {nf wn wp gate drain}, and wp 0 makes an NMOS-only slot. The
# slots run from left to right starting at x0, their gate bars on fixed
# lines. Gates and drains reach the nets' straps (y centres in straps) on
# Metal2. Returns the left and right ends and each net's span.
proc device_slots {x0 gate_n gate_p rail_bottom rail_top slots straps {drain_half 0.85}} {
    global gate_l device_space switch_l geometry
    set x $x0
    set spans {}
    foreach slot $slots {
        lassign $slot nf wn wp gate drain
        set l [expr {$wp == 0 ? $switch_l : $gate_l}]
        set ncell [mos_cell nmos $wn $l $nf]
        set shape $geometry($ncell)
        set pitch [dict get $shape pitch]
        set pcell [expr {$wp == 0 ? "" : [mos_cell pmos $wp $l $nf $pitch]}]
        place $ncell [expr {$x - [dict get $shape first]}] [expr {$gate_n - [dict get $shape gate]}]
        set drain_bottom [expr {$gate_n - [dict get $shape gate] + [dict get $shape contact]}]
        set gate_y [dict get $straps $gate]
        set drain_y [dict get $straps $drain]
        if {$pcell ne ""} {
            set pshape $geometry($pcell)
            if {abs([dict get $pshape pitch] - $pitch) > 0.001} {
                error "$pcell: contact pitch [dict get $pshape pitch] against $pitch of $ncell"
            }
            place $pcell [expr {$x - [dict get $pshape first]}] [expr {$gate_p - [dict get $pshape gate]}]
            set drain_top [expr {$gate_p - [dict get $pshape gate] + [dict get $pshape contact]}]
            set link_top $gate_p
            set gate_via [expr {$gate_y < $gate_n + 0.5 ? $gate_n + 0.5 : ($gate_y > $gate_p - 0.5 ? $gate_p - 0.5 : $gate_y)}]
        } else {
            set drain_top $drain_y
            set link_top [expr {$gate_y + 0.25}]
            set gate_via $gate_y
        }
        set right [expr {$x + $nf * $pitch}]

        # gate links between the bars on every fourth source column, one of
        # them with the via up to the gate's strap
        set gate_index [expr {2 * ($nf / 4) + 1}]
        set gate_column [expr {$x + $gate_index * $pitch}]
        for {set j 1} {$j <= $nf} {incr j 2} {
            if {$j % 8 == 1 || $j == $gate_index} {
                set column [expr {$x + $j * $pitch}]
                rect m1 [expr {$column - 0.15}] $gate_n [expr {$column + 0.15}] $link_top
            }
        }
        via 1 $gate_column $gate_via
        rect m2 [expr {$gate_column - 0.1}] [expr {min($gate_via, $gate_y) - 0.4}] \
            [expr {$gate_column + 0.1}] [expr {max($gate_via, $gate_y) + 0.4}]
        via 2 $gate_column $gate_y

        # sources down to VSS and up to VRAIL, drains on Metal2 to their strap
        for {set j 0} {$j <= $nf} {incr j} {
            set column [expr {$x + $j * $pitch}]
            if {$j % 2} {
                rect m1 [expr {$column - 0.13}] [expr {$rail_bottom - 0.4}] [expr {$column + 0.13}] $drain_bottom
                if {$pcell ne ""} {
                    rect m1 [expr {$column - 0.13}] $drain_top [expr {$column + 0.13}] [expr {$rail_top + 0.4}]
                }
            } else {
                rect m1 [expr {$column - 0.13}] [expr {$drain_bottom - 0.35}] [expr {$column + 0.13}] $drain_bottom
                if {$pcell ne ""} {
                    rect m1 [expr {$column - 0.13}] $drain_top [expr {$column + 0.13}] [expr {$drain_top + 0.35}]
                }
                set low [expr {min($drain_bottom, $drain_y - $drain_half - 0.1)}]
                set high [expr {max($drain_top, $drain_y + $drain_half + 0.1)}]
                rect m2 [expr {$column - 0.1}] $low [expr {$column + 0.1}] $high
                rect m3 [expr {$column - 0.15}] [expr {$drain_y - $drain_half - 0.05}] [expr {$column + 0.15}] [expr {$drain_y + $drain_half + 0.05}]
                rect via2 [expr {$column - 0.1}] [expr {$drain_y - $drain_half}] [expr {$column + 0.1}] [expr {$drain_y + $drain_half}]
            }
        }
        foreach net [list $gate $drain] {
            dict lappend spans $net [expr {$x - 0.3}] [expr {$right + 0.3}]
        }
        set x [expr {$right + $device_space}]
    }
    return [dict create left $x0 right [expr {$x - $device_space}] spans $spans]
}

proc slots_width {slots} {
    global gate_l switch_l device_space geometry
    set width 0
    foreach slot $slots {
        lassign $slot nf wn wp
        set l [expr {$wp == 0 ? $switch_l : $gate_l}]
        set ncell [mos_cell nmos $wn $l $nf]
        set width [expr {$width + $nf * [dict get $geometry($ncell) pitch] + $device_space}]
    }
    return [expr {$width - $device_space}]
}

# Supply rails of a row: Metal1 with its tap and Metal2 to Metal5 over it,
# out to a via stack a little past the devices. VSS goes on up to a
# TopMetal1 finger and VRAIL to a TopMetal2 finger, each out to its strap at
# the edge, so that no row current runs far in the lower metals.
proc rail {net y1 y2 left right well {pads {}}} {
    global stack_offset stack_width
    if {$well eq "p"} {
        set tap [list [expr {$y1 + 0.2}] [expr {$y1 + 1.0}]]
        set vias [list [expr {$y1 + 1.1}] [expr {$y2 - 0.06}]]
        set implant psd
        set contact psc
    } else {
        set tap [list [expr {$y2 - 1.0}] [expr {$y2 - 0.2}]]
        set vias [list [expr {$y1 + 0.06}] [expr {$y2 - 1.1}]]
        set implant nsd
        set contact nsc
    }
    lassign $tap t1 t2
    rect $implant [expr {$left - 0.5}] $t1 [expr {$right + 0.5}] $t2
    rect $contact [expr {$left - 0.3}] [expr {$t1 + 0.15}] [expr {$right + 0.3}] [expr {$t2 - 0.15}]
    lassign $vias v1 v2
    if {$pads eq ""} {set pads $right}
    set reach [expr {$pads + $stack_offset + $stack_width}]
    set band [expr {$right + 2.0}]
    set devices [expr {$right + 0.5}]
    foreach layer {m1 m2 m3} {rect $layer -$reach $y1 $reach $y2}
    foreach layer {m4 m5} {rect $layer -$devices $y1 $devices $y2}
    via_area 1 [expr {-$band + 0.1}] $v1 [expr {$band - 0.1}] $v2
    via_area 2 [expr {-$band + 0.1}] $v1 [expr {$band - 0.1}] $v2
    via_area 3 -$devices [expr {$y1 + 0.06}] $devices [expr {$y2 - 0.06}]
    via_area 4 -$devices [expr {$y1 + 0.06}] $devices [expr {$y2 - 0.06}]
    foreach side {-1 1} {
        set inner [expr {$side * ($pads + $stack_offset)}]
        set outer [expr {$side * $reach}]
        if {$net eq "VSS"} {
            stack 1 6 $inner $y1 $outer [expr {$y1 + 5.0}]
            rect m6 $inner $y1 [expr {$side * [lindex $::vss_strap 1]}] [expr {$y1 + 5.0}]
        } else {
            stack 1 7 $inner [expr {$y2 - 5.0}] $outer $y2
            rect m7 $inner [expr {$y2 - 5.5}] [expr {$side * [lindex $::vrail_strap 1]}] [expr {$y2 + 0.5}]
        }
    }
}

# Straps of a row: the drain straps run on Metal3 to TopMetal1 and the gate
# straps on Metal3 to Metal5, with via arrays all along.
proc strap {net y x1 x2 kind} {
    global strap_width gate_strap_width
    set half [expr {($kind eq "drain" ? $strap_width : $gate_strap_width) / 2.0}]
    stack 3 [expr {$kind eq "drain" ? 6 : 5}] $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# A strap carried on Metal3 to Metal5 from a trunk at x to a strap's end at
# end. Its via arrays keep clear of both, whose own arrays differ in shape.
proc strap_out {y x end width {crossing {}}} {
    set half [expr {$width / 2.0}]
    set sign [expr {$end > $x ? 1 : -1}]
    rect m3 [expr {$x - $sign * 1.0}] [expr {$y - $half}] $end [expr {$y + $half}]
    set pieces [list [expr {$x - $sign * 1.0}] $end]
    if {$crossing ne ""} {
        set pieces [list [expr {$x - $sign * 1.0}] [expr {$crossing - $sign * 1.6}] [expr {$crossing + $sign * 1.6}] $end]
    }
    set first 1
    foreach {a b} $pieces {
        foreach layer {m4 m5} {rect $layer $a [expr {$y - $half}] $b [expr {$y + $half}]}
        set v2 [expr {$b - $sign * 0.4}]
        set v1 [expr {$a + $sign * ($first ? 0.1 : 0.4)}]
        if {($v2 - $v1) * $sign > 0.3} {
            via_area 3 $v1 [expr {$y - $half + 0.06}] $v2 [expr {$y + $half - 0.06}]
        }
        set v1 [expr {$a + $sign * ($first ? 2.3 : 0.4)}]
        if {($v2 - $v1) * $sign > 0.5} {
            via_area 4 $v1 [expr {$y - $half + 0.06}] $v2 [expr {$y + $half - 0.06}]
        }
        set first 0
    }
}

# One transconductor row, its left half driving p_out, the right half its
# mirror image with P and N exchanged. From the edge inwards: gm_a, gm_c,
# gm_b and gm_n, each cross-coupled pair in four pieces ABBA within the half
# so that both devices of a pair share one centroid.
# The left half of a row, from the edge inwards
proc half_slots {size left_gate p_out n_out} {
    global unit_wn unit_wp quarter_wn quarter_wp
    lassign [set ::${size}_fingers] na nb nc nn

    # Each half holds as many fingers of a pair as one device has, A and B as
    # even as the count allows, since the other half holds the mirror image.
    set left_pieces {}
    foreach {count kind} [list $nb b $nn n] {
        set a [expr {($count + 1) / 2}]
        set b [expr {$count / 2}]
        lappend left_pieces [list [expr {($a + 1) / 2}] A $kind] [list [expr {$b / 2}] B $kind] \
            [list [expr {($b + 1) / 2}] B $kind] [list [expr {$a / 2}] A $kind]
    }

    set left [list [list $na $unit_wn $unit_wp $left_gate $p_out] [list $nc $unit_wn $unit_wp $p_out $p_out]]
    foreach piece $left_pieces {
        lassign $piece count type kind
        if {$count == 0} continue
        if {$kind eq "b"} {set wn $unit_wn; set wp $unit_wp} else {set wn $quarter_wn; set wp $quarter_wp}
        if {$type eq "A"} {
            lappend left [list $count $wn $wp $n_out $p_out]
        } else {
            lappend left [list $count $wn $wp $p_out $n_out]
        }
    }
    return $left
}

proc transconductor_row {base size left_gate right_gate p_out n_out} {
    global row_shape
    set left [half_slots $size $left_gate $p_out $n_out]
    set right {}
    foreach slot [lreverse $left] {
        lassign $slot nf wn wp gate drain
        set swap [dict create $p_out $n_out $n_out $p_out $left_gate $right_gate]
        lappend right [list $nf $wn $wp [dict get $swap $gate] [dict get $swap $drain]]
    }

    set gate_n [expr {$base + [dict get $row_shape gate_n]}]
    set gate_p [expr {$base + [dict get $row_shape gate_p]}]
    set y [dict create $p_out [expr {$base + [dict get $row_shape p_strap]}] \
        $n_out [expr {$base + [dict get $row_shape n_strap]}]]
    if {$left_gate ne $p_out} {
        dict set y $left_gate [expr {$base + [dict get $row_shape left_gate]}]
        dict set y $right_gate [expr {$base + [dict get $row_shape right_gate]}]
    }
    set rail_bottom [expr {$base + [dict get $row_shape vss_top]}]
    set rail_top [expr {$base + [dict get $row_shape vrail_bottom]}]
    set half [expr {[slots_width $left] + $::device_space / 2.0}]
    set lrow [device_slots [expr {-$half}] $gate_n $gate_p $rail_bottom $rail_top $left $y]
    set rrow [device_slots [expr {$::device_space / 2.0}] $gate_n $gate_p $rail_bottom $rail_top $right $y]

    # supplies
    rail VSS $base [expr {$base + [dict get $row_shape vss_top]}] -$half $half p $::pad_x
    set vrail_bottom [expr {$base + [dict get $row_shape vrail_bottom]}]
    rail VRAIL $vrail_bottom [expr {$vrail_bottom + $::rail_height}] -$half $half n $::pad_x
    rect nwell [expr {-$half - 1.0}] [expr {$gate_p - 0.3}] [expr {$half + 1.0}] [expr {$vrail_bottom + $::rail_height + 0.5}]

    # straps over the span of the devices that use them, the drain straps over
    # the whole row, so that a neighbour's gates reach either of them at
    # either end
    set spans [dict merge [dict get $lrow spans] {}]
    dict for {net range} [dict get $rrow spans] {dict lappend spans $net {*}$range}
    foreach net [list $p_out $n_out] {
        dict lappend spans $net [expr {-$half - 0.3}] [expr {$half + 0.3}]
    }
    dict for {net range} $spans {
        set low [tcl::mathfunc::min {*}$range]
        set high [tcl::mathfunc::max {*}$range]
        set kind [expr {$net eq $p_out || $net eq $n_out ? "drain" : "gate"}]
        dict set spans $net [list $low $high]
        strap $net [dict get $y $net] $low $high $kind
    }
    return [dict create y $y spans $spans half $half]
}

# The common-mode replica, a lone inverter with its gate on its drain
proc replica_row {base} {
    global replica_fingers unit_wn unit_wp row_shape
    set gate_n [expr {$base + [dict get $row_shape gate_n]}]
    set gate_p [expr {$base + [dict get $row_shape gate_p]}]
    set y [dict create VCM [expr {$base + [dict get $row_shape left_gate]}]]
    set slots [list [list $replica_fingers $unit_wn $unit_wp VCM VCM]]
    set half [expr {[slots_width $slots] / 2.0}]
    device_slots [expr {-$half}] $gate_n $gate_p [expr {$base + [dict get $row_shape vss_top]}] \
        [expr {$base + [dict get $row_shape vrail_bottom]}] $slots $y
    rail VSS $base [expr {$base + [dict get $row_shape vss_top]}] -$half $half p
    set vrail_bottom [expr {$base + [dict get $row_shape vrail_bottom]}]
    rail VRAIL $vrail_bottom [expr {$vrail_bottom + $::rail_height}] -$half $half n
    rect nwell [expr {-$half - 1.0}] [expr {$gate_p - 0.3}] [expr {$half + 1.0}] [expr {$vrail_bottom + $::rail_height + 0.5}]
    strap VCM [dict get $y VCM] [expr {-$half - 0.3}] [expr {$half + 0.3}] gate
    return [dict get $y VCM]
}

# One node's capacitors
# Each side is a bank of three by three units: bit 2 at the corners, bit 1
# above and below the middle, bit 0 in the middle, so that every bit has the
# bank's centre as its centroid. The middle row's inner place holds half of
# the floating capacitor, drawn from the other node, so that each node sees
# the bottom plate of one half. The outer middle place is a dummy. The N bank
# is the mirror image of the P bank.
# Every unit has its own switch in the strip below it, its drain stacked
# straight up to the bottom plate. The strip's VSS is a TopMetal1 plate.
# Returns the array's top edge and the units' TopMetal1 areas for the plates.
proc node_array {base node netp netn} {
    global trim_side fixed_half switch_fingers switch_w switch_l unit_gap bank_gap geometry tops
    set side [dict get $trim_side $node]
    set fingers [dict get $switch_fingers $node]
    set cell [cap_cell $side $side]
    set cellw [expr {$side + 1.2}]
    set pitch_x [expr {$cellw + $unit_gap}]
    set switch [mos_cell nmos $switch_w $switch_l $fingers]
    set shape $geometry($switch)
    set switch_width [expr {$fingers * [dict get $shape pitch]}]
    load $::top

    # strip, from its base: VSS rail, switch, TRIM tracks, drain plate
    set gate_offset [expr {1.0 + 2.0 + 1.0 + $switch_w + 0.22}]
    set track_offset [expr {$gate_offset + 0.6}]
    set plate_offset [expr {$gate_offset - 0.22 - $switch_w / 2.0}]
    set edge_offset [expr {$track_offset + 1.2}]
    set strip [expr {$edge_offset + 0.9}]
    set pitch_y [expr {$cellw + $strip}]

    # bank places {column row} from the outer column and the bottom row
    set layout {
        0 0 2  1 0 1  2 0 2
        0 1 d  1 1 0  2 1 f
        0 2 2  1 2 1  2 2 2
    }
    set suffix {}
    set units {}
    foreach {column row kind} $layout {
        if {$kind in {0 1 2}} {
            set count [expr {[dict exists $suffix $kind] ? [dict get $suffix $kind] : 0}]
            dict set suffix $kind [expr {$count + 1}]
            set letter [expr {$kind == 0 ? "" : [string index "abcd" $count]}]
            lappend units [list $column $row $kind $letter]
        } else {
            lappend units [list $column $row $kind ""]
        }
    }

    set tracks_of_row {0 {TRIM2 TRIM1} 1 {TRIM0} 2 {TRIM2 TRIM1}}
    # strips: VSS rail with its tap and a TopMetal1 plate, TRIM tracks to both edges
    set span [expr {$bank_gap / 2.0 + 3 * $pitch_x}]
    for {set row 0} {$row < 3} {incr row} {
        set strip_base [expr {$base + $row * $pitch_y}]
        set outer [lindex $::vss_strap 1]
        set rail_base [expr {$strip_base + 1.0}]
        rect psd [expr {-$span}] [expr {$rail_base + 0.2}] $span [expr {$rail_base + 1.0}]
        rect psc [expr {-$span + 0.2}] [expr {$rail_base + 0.35}] [expr {$span - 0.2}] [expr {$rail_base + 0.85}]
        foreach layer {m1 m2} {
            rect $layer [expr {-$span}] $rail_base $span [expr {$rail_base + 2.0}]
        }
        via_area 1 [expr {-$span + 0.1}] [expr {$rail_base + 1.1}] [expr {$span - 0.1}] [expr {$rail_base + 1.94}]
        via_area 2 [expr {-$span + 0.1}] [expr {$rail_base + 1.1}] [expr {$span - 0.1}] [expr {$rail_base + 1.94}]
        stack 3 6 [expr {-$span}] $rail_base $span [expr {$rail_base + 2.0}]
        rect m6 -$outer $rail_base $outer [expr {$strip_base + $edge_offset - 0.3}]
        set k 0
        foreach track [dict get $tracks_of_row $row] {
            set ty [expr {$strip_base + $track_offset + $k * 0.7}]
            rect m3 [expr {-[edge_x $track] - 0.3}] [expr {$ty - 0.15}] [expr {[edge_x $track] + 0.3}] [expr {$ty + 0.15}]
            foreach s {-1 1} {via 3 [expr {$s * [edge_x $track]}] $ty}
            dict lappend ::trim_points $track $ty
            incr k
        }
    }

    set plates {}
    foreach bank {p n} {
        set sign [expr {$bank eq "p" ? -1 : 1}]
        set own [expr {$bank eq "p" ? $netp : $netn}]
        set other [expr {$bank eq "p" ? $netn : $netp}]
        foreach unit $units {
            lassign $unit column row kind letter
            set x [expr {$sign * ($bank_gap / 2.0 + $cellw / 2.0 + (2 - $column) * $pitch_x)}]
            set strip_base [expr {$base + $row * $pitch_y}]
            set y [expr {$strip_base + $strip + $cellw / 2.0}]
            set gate_y [expr {$strip_base + $gate_offset}]
            set edge_y [expr {$y - $cellw / 2.0}]
            if {$kind in {0 1 2}} {
                place $cell $x $y
                lappend plates [list $own [expr {$x - $side / 2.0 + 1.0}] [expr {$y - $side / 2.0 + 1.0}] \
                    [expr {$x + $side / 2.0 - 1.0}] [expr {$y + $side / 2.0 - 1.0}]]

                # switch under the unit, drain stacked up to the bottom plate
                set x0 [expr {$x - $switch_width / 2.0}]
                set tracks [dict get $tracks_of_row $row]
                set straps [dict create]
                set k 0
                foreach track $tracks {
                    dict set straps $track [expr {$strip_base + $track_offset + $k * 0.7}]
                    incr k
                }
                set drain "${node}_${bank}_$kind$letter"
                set plate_y [expr {$strip_base + $plate_offset}]
                set plate_half [expr {$switch_w / 2.0 - 0.6}]
                dict set straps $drain $plate_y
                device_slots $x0 $gate_y 0 [expr {$strip_base + 3.0}] 0 \
                    [list [list $fingers $switch_w 0 TRIM$kind $drain]] $straps $plate_half
                set px1 [expr {$x0 - 0.3}]
                set px2 [expr {$x0 + $switch_width + 0.3}]
                stack 3 5 $px1 [expr {$plate_y - $plate_half - 0.1}] $px2 [expr {$plate_y + $plate_half + 0.1}]
                rect m5 $px1 [expr {$plate_y - $plate_half - 0.1}] $px2 [expr {$edge_y + 0.7}]
            } elseif {$kind eq "f" && [dict exists $fixed_half $node]} {
                # floating half: top plate on the other node, bottom plate on this one
                lassign [dict get $fixed_half $node] fw fl
                set fcell [cap_cell $fw $fl]
                set fy [expr {$edge_y + $fl / 2.0 + 0.6}]
                place $fcell $x $fy
                # The P bank's tab crosses above the middle and the N bank's
                # below it, each as tall as the half allows.
                set height [expr {min(14.0, $fl / 2.0 - 1.05)}]
                set ty [expr {$bank eq "p" ? $fy + 0.85 : $fy - 0.85 - $height}]
                set inner [expr {$x - $sign * ($fw / 2.0 - 1.0)}]
                set reach [expr {-$sign * ($::bank_gap / 2.0 - 0.9)}]
                rect m6 $inner $ty $reach [expr {$ty + $height}]
                lappend plates [list $other $reach $ty [expr {-$sign * $::plate_gap / 2.0}] [expr {$ty + $height}]]

                # bottom plate down into the strip, up to this node's plate
                set bx1 [expr {$x - $fw / 2.0 + 2.0}]
                set bx2 [expr {$x + $fw / 2.0 - 2.0}]
                set by2 [expr {$edge_y + 0.7}]
                set by1 [expr {$by2 - 5.0}]
                box values [um [expr {$bx1 - 1.8}]] [um [expr {$by1 - 1.8}]] [um [expr {$bx2 + 1.8}]] [um [expr {$edge_y - 0.5}]]
                erase m6
                rect m5 $bx1 $by1 $bx2 $by2
                stack 5 6 $bx1 $by1 $bx2 [expr {$by1 + 2.5}]
                lappend plates [list $own $bx1 $by1 $bx2 [expr {$by1 + 2.5}]]
            } else {
                # dummy unit, both plates on VSS
                place $cell $x $y
                set bx1 [expr {$x - 4.0}]
                set bx2 [expr {$x + 4.0}]
                set by2 [expr {$edge_y + 0.7}]
                set by1 [expr {$by2 - 5.0}]
                rect m5 $bx1 $by1 $bx2 $by2
                stack 5 6 $bx1 $by1 $bx2 [expr {$by1 + 2.5}]
                rect m6 [expr {$x - 3.0}] [expr {$by1 + 1.0}] [expr {$x + 3.0}] [expr {$y - $side / 2.0 + 3.0}]
                dict lappend ::dummy_tops $node [list $x $y]
            }
        }
    }

    set ::array_extent($node) [list [expr {$bank_gap / 2.0 + 3 * $pitch_x}] $base [expr {$base + 3 * $pitch_y}]]
    lappend tops {*}$plates
    return [expr {$base + 3 * $pitch_y}]
}

# Build
set top ladder_core
load $top
box values 0 0 0 0

# row shape, from the row's base: VSS rail, P strap over the NMOS, NMOS gate
# bar, the two gate straps, PMOS gate bar, N strap over the PMOS, VRAIL rail.
# Both drain straps keep 1.3 um to their rails, so that P and N see the same
# capacitance to the supplies.
# The NMOS hangs below its gate bar and the PMOS stands above its own, so the
# row grows with the finger widths.
set dn [expr {max(0.0, $unit_wn - 1.4)}]
set dp [expr {max(0.0, $unit_wp - 2.8)}]
set row_shape [dict create vss_top 2.6 p_strap [expr {4.9 + $dn}] gate_n [expr {5.0 + $dn}] \
    left_gate [expr {7.0 + $dn}] right_gate [expr {8.9 + $dn}] gate_p [expr {10.0 + $dn}] \
    n_strap [expr {11.0 + $dn}] vrail_bottom [expr {13.3 + $dn + $dp}]]

# edge columns outside the widest array, from the inside out: TRIM trunks,
# the VSS strap on TopMetal1 and the VRAIL strap on TopMetal2 above it
set widest [expr {$bank_gap / 2.0 + 3 * ([dict get $trim_side n2] + 1.2 + $unit_gap)}]
set x [expr {$widest + 4.0}]
set edge [dict create]
foreach name {TRIM0 TRIM1 TRIM2} {
    dict set edge $name $x
    set x [expr {$x + $trunk_pitch}]
}
set outer_edge [expr {$widest + 35.0}]
set vss_strap [list [expr {$widest + 13.0}] $outer_edge]
set vrail_strap [list [expr {$widest + 7.0}] $outer_edge]
set plate_outer [expr {$widest + 2.0}]

# the rows' supply stacks stand past the widest row and its trunks
set pad_x [expr {[slots_width [half_slots full g p n]] + $device_space / 2.0}]
set tops {}
set trim_points {}
set dummy_tops {}
set vss_plates {}
set rows {}
set base 0
set vcm_y [replica_row $base]
foreach {name size left_gate right_gate p_out n_out} $ladder {
    if {$name eq "array"} {
        set node $size
        set netp [dict get {n1 n1p n2 n2p n3 OUTP} $node]
        set netn [dict get {n1 n1n n2 n2n n3 OUTN} $node]
        set array_base($node) [expr {$base + $row_pitch}]
        set array_top($node) [node_array $array_base($node) $node $netp $netn]
        set base [expr {$array_top($node) + 1.0 - $row_pitch}]
        continue
    }
    set base [expr {$base + $row_pitch}]
    set row [transconductor_row $base $size $left_gate $right_gate $p_out $n_out]
    dict set row base $base
    dict set row nets [list $left_gate $right_gate $p_out $n_out]
    dict set rows $name $row
}
set top_edge [expr {$base + $row_pitch}]

# Gate trunks between the gyrator rows: each row's input comes from its
# neighbour's output just past the devices, on the side of the gm_a that it
# drives. Where an outer trunk's strap passes the inner trunk it drops to
# Metal3.
proc extend {name net x {crossing {}}} {
    set row [dict get $::rows $name]
    set y [dict get [dict get $row y] $net]
    lassign [dict get [dict get $row spans] $net] low high
    lassign [dict get $row nets] left_gate right_gate p_out n_out
    set width [expr {$net eq $p_out || $net eq $n_out ? $::strap_width : $::gate_strap_width}]
    if {$x < 0} {set end $low} else {set end $high}
    strap_out $y $x $end $width $crossing
    return $y
}

foreach {lower upper} {xg21 xg12 xg32 xg23} {
    lassign [dict get [dict get $rows $lower] nets] lower_left lower_right lower_p lower_n
    lassign [dict get [dict get $rows $upper] nets] upper_left upper_right upper_p upper_n
    set half [expr {max([dict get [dict get $rows $lower] half], [dict get [dict get $rows $upper] half])}]
    foreach {side inner outer} [list \
        -1 [list $upper $upper_p $lower $lower_left] [list $lower $lower_n $upper $upper_left] \
         1 [list $upper $upper_n $lower $lower_right] [list $lower $lower_p $upper $upper_right]] {
        set xi [expr {$side * ($half + 3.0)}]
        set xo [expr {$side * ($half + 6.0)}]
        lassign $inner from_row from_net to_row to_net
        set y1 [extend $from_row $from_net $xi]
        set y2 [extend $to_row $to_net $xi]
        set low [expr {min($y1, $y2) - 0.8}]
        set high [expr {max($y1, $y2) + 0.8}]
        stack 4 5 [expr {$xi - 1.0}] $low [expr {$xi + 1.0}] $high

        # the outer trunk's straps pass under the inner trunk on Metal3
        lassign $outer from_row from_net to_row to_net
        set ys {}
        foreach {row net} [list $from_row $from_net $to_row $to_net] {
            set y [dict get [dict get [dict get $rows $row] y] $net]
            set crossing [expr {$y > $low - 1.2 && $y < $high + 1.2 ? $xi : ""}]
            lappend ys [extend $row $net $xo $crossing]
        }
        lassign $ys y1 y2
        stack 4 5 [expr {$xo - 1.0}] [expr {min($y1, $y2) - 0.8}] [expr {$xo + 1.0}] [expr {max($y1, $y2) + 0.8}]
    }
}

# Inputs: each gm_a gate strap of the first row out past its devices, down
# and along the bottom edge to the pins beside the centre
set bottom_edge -30.0
set input_y -3.0
set row [dict get $rows xgin]
set half [dict get $row half]
foreach {net side} {INN -1 INP 1} {
    set y [dict get [dict get $row y] $net]
    lassign [dict get [dict get $row spans] $net] low high
    set drop [expr {$side * ($half + 3.0)}]
    strap_out $y [expr {$drop + $side * 0.5}] [expr {$side < 0 ? $low : $high}] $gate_strap_width
    rect m4 [expr {$drop - 1.5}] [expr {$input_y - 1.5}] [expr {$drop + 1.5}] [expr {$y + 0.8}]
    set pin_x [expr {$side * 3.0}]
    stack 3 4 [expr {min($drop, $pin_x) - 1.5}] [expr {$input_y - 1.5}] [expr {max($drop, $pin_x) + 1.5}] [expr {$input_y + 1.5}]
    rect m4 [expr {$pin_x - 1.5}] $bottom_edge [expr {$pin_x + 1.5}] $input_y
    set pin($net) [list m4 $pin_x [expr {$bottom_edge + 0.5}]]
}

# TRIM trunks on both edges, pins at the bottom edge
foreach bit {TRIM0 TRIM1 TRIM2} {
    set high [tcl::mathfunc::max {*}[dict get $trim_points $bit]]
    foreach side {-1 1} {
        set x [expr {$side * [edge_x $bit]}]
        rect m4 [expr {$x - 0.5}] $bottom_edge [expr {$x + 0.5}] [expr {$high + 0.3}]
    }
    set pin($bit) [list m4 [expr {-[edge_x $bit]}] [expr {$bottom_edge + 0.5}]]
}

# Node plates on TopMetal2, the P node left of the centre and the N node
# right of it, each over its drivers, its array and its loads. Over the
# rows a plate stops short of the supply fingers. A plate is cut into
# stripes below the kit's 30 um limit for metal without slits, with short
# bridges across the cuts.
set stripes {}
set count [expr {int(ceil(($plate_outer - $plate_gap / 2.0 + 3.0) / 31.0))}]
set stripe_width [expr {($plate_outer - $plate_gap / 2.0 - 3.0 * ($count - 1)) / $count}]
for {set k 0} {$k < $count} {incr k} {
    set a [expr {$plate_gap / 2.0 + $k * ($stripe_width + 3.0)}]
    lappend stripes [list $a [expr {$a + $stripe_width}]]
}

proc plate {y1 y2 reach} {
    foreach side {-1 1} {
        foreach stripe $::stripes {
            lassign $stripe a b
            if {$a >= $reach} continue
            rect m7 [expr {$side * $a}] $y1 [expr {$side * min($b, $reach)}] $y2
        }
        set count [expr {int(($y2 - $y1) / 30.0)}]
        if {$count == 0} continue
        for {set k 0} {$k <= $count} {incr k} {
            set y [expr {$y1 + ($k + 0.5) * ($y2 - $y1) / ($count + 1)}]
            rect m7 [expr {$side * $::plate_gap / 2.0}] [expr {$y - 4.0}] [expr {$side * $reach}] [expr {$y + 4.0}]
        }
    }
}

# TopVia2 arrays only where a stripe is above
proc plate_via {x1 y1 x2 y2} {
    set low [expr {min($x1, $x2)}]
    set high [expr {max($x1, $x2)}]
    foreach stripe $::stripes {
        lassign $stripe a b
        foreach {s1 s2} [list $a $b [expr {-$b}] [expr {-$a}]] {
            set v1 [expr {max($low, $s1)}]
            set v2 [expr {min($high, $s2)}]
            if {$v2 - $v1 >= 1.89} {via_area 6 $v1 $y1 $v2 $y2}
        }
    }
}

# Over each row a plate stops 4 um past the devices, and the rows' supply
# fingers start 8 um past them.
set groups {n1 {{xgin xt1} xg21} n2 {xg12 xg32} n3 {xg23 xt3}}
dict for {node group} $groups {
    lassign $group below above
    set previous {}
    foreach name $below {
        set base [dict get [dict get $rows $name] base]
        set reach [expr {[dict get [dict get $rows $name] half] + 4.0}]
        plate [expr {$base + 1.5}] [expr {$base + 13.6}] $reach
        if {$previous ne ""} {
            plate [expr {$previous + 13.1}] [expr {$base + 2.0}] [expr {min($reach, $previous_reach)}]
        }
        set previous $base
        set previous_reach $reach
    }
    plate [expr {$previous + 13.1}] [expr {$array_base($node) + 2.5}] $previous_reach
    plate [expr {$array_base($node) + 2.0}] $array_top($node) $plate_outer
    set base [dict get [dict get $rows $above] base]
    set reach [expr {[dict get [dict get $rows $above] half] + 4.0}]
    plate [expr {$array_top($node) - 0.5}] [expr {$base + 2.0}] $reach
    set last_top [expr {$node eq "n3" ? 17.5 : 13.6}]
    plate [expr {$base + 1.5}] [expr {$base + $last_top}] $reach
    set plate_top [expr {$base + $last_top}]
}

# drain straps up to their own plate
dict for {name row} $rows {
    lassign [dict get $row nets] left_gate right_gate p_out n_out
    foreach {net side} [list $p_out -1 $n_out 1] {
        set y [dict get [dict get $row y] $net]
        lassign [dict get [dict get $row spans] $net] low high
        if {$side < 0} {
            set x1 $low
            set x2 [expr {min($high, -$plate_gap / 2.0 - 0.5)}]
        } else {
            set x1 [expr {max($low, $plate_gap / 2.0 + 0.5)}]
            set x2 $high
        }
        plate_via $x1 [expr {$y - $strap_width / 2.0}] $x2 [expr {$y + $strap_width / 2.0}]
    }
}

# units up to their plate
foreach unit $tops {
    lassign $unit net x1 y1 x2 y2
    plate_via $x1 $y1 $x2 $y2
}

# Supplies: VSS on TopMetal1 and VRAIL on TopMetal2 on both edges, VSS joined
# along the bottom edge and by every strip's plate, VRAIL along both edges
set top_edge [expr {$plate_top + 33.0}]
foreach side {-1 1} {
    lassign $vss_strap a b
    rect m6 [expr {$side * $a}] $bottom_edge [expr {$side * $b}] [expr {$plate_top + 3.0}]
    lassign $vrail_strap a b
    rect m7 [expr {$side * $a}] $bottom_edge [expr {$side * $b}] $top_edge
}
rect m6 -[lindex $vss_strap 1] $bottom_edge [lindex $vss_strap 1] [expr {$bottom_edge + 25.0}]
rect m7 -[lindex $vrail_strap 1] $bottom_edge [lindex $vrail_strap 1] [expr {$bottom_edge + 25.0}]
rect m7 -[lindex $vrail_strap 1] [expr {$plate_top + 5.0}] [lindex $vrail_strap 1] $top_edge

# Outputs: each N3 plate down to TopMetal1 and out under the VRAIL strap
foreach {net side} {OUTP -1 OUTN 1} {
    set x [expr {$side * 9.0}]
    stack 6 7 [expr {$x - 1.5}] [expr {$plate_top - 3.0}] [expr {$x + 1.5}] $plate_top
    rect m6 [expr {$x - 1.5}] [expr {$plate_top - 3.0}] [expr {$x + 1.5}] $top_edge
    set pin($net) [list m6 $x [expr {$top_edge - 1.0}]]
}

set middle [expr {($top_edge + $bottom_edge) / 2.0}]
set pin(VRAIL) [list m7 [expr {-([lindex $vrail_strap 1] - 3.0)}] $middle]
set pin(VSS) [list m6 [expr {-([lindex $vss_strap 1] - 3.0)}] $middle]
set pin(VCM) [list m3 0 $vcm_y]

# ports, in the schematic's order
set index 1
foreach name {VRAIL VSS INP INN OUTP OUTN VCM TRIM0 TRIM1 TRIM2} {
    lassign $pin($name) layer x y
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
    incr index
}

select top cell
puts "ladder_core extent: [box values]"
gds write ladder_core
quit -noprompt
