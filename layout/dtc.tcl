# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dtc.tcl

namespace eval chain {
    variable per_um 200

    # present sizes (um), as in cells/dtc.sch
    variable src_w 80.0         ;# starving source, total width (40 x 2)
    variable src_l 0.30
    variable src_finger 10.0    ;# 8 fingers, exact width on the grid
    variable psw_w 20.0         ;# fire switch, 4 x 5
    variable psw_finger 5.0
    variable psw_vias {viasrc -30 viadrn +30}  ;# met1 only at the buses, x strips at the top
    variable pdn_w 2.0
    variable clr_w 8.0
    variable clr_finger 4.0     ;# two fingers round one x strip fill the row height
    variable x_via 30           ;# x strips of the clear and pull-down keep met1 only round the via1
    variable o1n_w 1.0
    variable o1n_l 0.15
    variable o1p_w 0.42
    variable o1p_l 0.15
    variable o2n_w 1.0
    variable o2p_w 1.0
    variable o3n_w 3.0
    variable o3p_w 3.0
    variable fbn_w 2.0          ;# fb driver, three fingers each
    variable fbp_w 4.0
    variable fb_fingers 3
    variable sw_unit_w 0.84     ;# one code switch finger under every load unit
    variable sw_vias {viasrc 1 viadrn +1}  ;# met1 only at the x line and the island, less x to m
    variable l_min 0.15

    # room kept for resizing the matched devices, so the footprint and pins stay put
    variable src_room_w 160.0   ;# twice today's total
    variable src_room_l 0.50
    variable src_room_nf 12     ;# 12 fingers of 13.33 um fill the column beside the lanes
    variable o1_room_w 4.0
    variable o1_room_l 1.0

    # loads
    variable fixed_units 8      ;# Ccf
    variable coarse_units 32
    variable fine_units {1 2 4 8 16}

    # column and lanes
    variable lane_pitch 0.48    ;# riser vias side by side: 0.32 landings and 0.16 space
    variable lane_gap 0.50      ;# lane to the next strip, clears a via1 landing
    variable edge_gap 0.40      ;# column edge to the first lane
    variable side_gap 0.40      ;# last diff to the column's right edge

    # rows, bottom to top
    variable track_w 0.30
    variable track_pitch 0.60
    variable track_y0 0.16       ;# lowest track on the cell edge, so the box starts at y = 0
    variable tap_h 0.80         ;# tap strip under a rail, licon 0.17 with 0.12 enclosure and room
    variable riser_via_y 7.10   ;# track riser steps from met1 to met2 between tracks and rail
    variable rail_gap 0.70      ;# rail to a row's diffusion, clears the gate pads and buses
    variable row_gap 0.60       ;# pad to pad between stacked rows
    variable well_gap 0.35      ;# ntap to ptap across the well edge (0.18 + 0.13 and slack)
    variable jog_pitch 0.50     ;# met1 jogs from the lanes to the array's tracks, one level a net

    # unit array: a switch finger under each mim unit, 7 x 6 units a column
    variable unit_columns 7
    variable unit_rows 6
    variable unit 1.0           ;# 1 x 1 um mim unit
    variable unit_h 4.18        ;# capm, 1.34 to the island (capm.11), island, 1.34 to the next capm
    variable island_y 0.77      ;# island and via stack centre above the unit's base
    variable diff_y 0.35        ;# switch diffusion above the base, its m strip under the island
    variable capm_y 2.36        ;# capm lower edge, 1.34 over the island
    variable x_line_y -0.035    ;# met1 x line of the row, under the diffusion
    variable x_line_w 0.14      ;# minimum width, the x line's area costs x capacitance
    variable island 0.50
    variable hole_margin 0.50   ;# plate to island, met3.3d (0.40) with room at the hole corners
    variable mimcc 0.40
    variable m4_pad 0.50
    variable arm_gap 0.50       ;# met4 strap stops short of the unit edge, bridged to a unit of the same net
    variable shield_via_y 1.90  ;# shield via3 onto the plate, between the hole and the capm
    variable row_tap_y 2.30     ;# substrate tap strip of a unit row, clear of the gate stubs and vias
    variable strip_off 0.22     ;# finger strips at the centre -/+ this
    variable link_hole 0.60     ;# half width of the plate opening under a fixed-load link
    variable track_left 0.72    ;# gate tracks left and right of the unit centre, clear of the m landing
    variable track_right 0.73
    variable plate_margin 0.30
    variable ring_margin 3.30   ;# chain edge to the first column: guard ring and one ring unit
    variable fb_width 4.80      ;# right end beyond the last cell: fb driver, its lanes and the guard ring
}

proc chain::u {v} {
    variable per_um
    return [expr {int(round($v * $per_um))}]
}

proc chain::rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc chain::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc chain::via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc chain::via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# vertical met1 or met2 wire of the usual widths
proc chain::vwire {layer x y1 y2 {w 0.26}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc chain::hwire {layer y x1 x2 {w 0.26}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

# tap strip with contacts, li and met1
proc chain::tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    set horizontal [expr {($x2 - $x1) > ($y2 - $y1)}]
    set ix [expr {$horizontal ? 0.13 : 0.12}]
    set iy [expr {$horizontal ? 0.12 : 0.13}]
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + $ix}] [expr {$y1 + $iy}] [expr {$x2 - $ix}] [expr {$y2 - $iy}]
    rect locali $x1 $y1 $x2 $y2
    rect viali [expr {$x1 + $ix}] [expr {$y1 + $iy}] [expr {$x2 - $ix}] [expr {$y2 - $iy}]
    rect metal1 $x1 $y1 $x2 $y2
}

# kit transistor with its diffusion's lower edge at yb and centre at xc; gate pads on side
# n or s joined by a met1 bar (and a poly bar where the kit alternates the pads)
proc chain::mos {type w l nf xc yb side {extra {}}} {
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set pitch [expr {$alternate ? $l + 0.33 : $l + 0.29}]
    if {$type eq "n"} {
        set pad_lo 0.16
        set pad_hi 0.39
        set shift 0.155
        set device sky130_fd_pr__nfet_01v8
    } else {
        set pad_lo 0.205
        set pad_hi 0.435
        set shift 0.18
        set device sky130_fd_pr__pfet_01v8
    }
    set yt [expr {$yb + $w}]
    set yc [expr {$yb + $w / 2.0}]
    if {$alternate} {
        set params [list w $w l $l nf $nf guard 0 topc 1 botc 1]
        if {$type eq "n"} {set pad_lo 0.16; set pad_hi 0.39} else {set pad_lo 0.205; set pad_hi 0.435}
    } elseif {$side eq "n"} {
        set params [list w $w l $l nf $nf guard 0 topc 1 botc 0]
        set yc [expr {$yc + $shift}]
    } else {
        set params [list w $w l $l nf $nf guard 0 topc 0 botc 1]
        set yc [expr {$yc - $shift}]
    }
    place_device $device [dict merge $params $extra] $xc $yc

    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$xc + ($i - $nf / 2.0) * $pitch}]
    }
    set first [expr {$xc + (0.5 - $nf / 2.0) * $pitch}]
    set last [expr {$xc + ($nf - 0.5 - $nf / 2.0) * $pitch}]
    set half [expr {max(0.145, $l / 2.0 - 0.02)}]
    if {$side eq "n"} {
        set g1 [expr {$yt + $pad_lo}]
        set g2 [expr {$yt + $pad_hi}]
        set p1 [expr {$yt + 0.13}]
        set p2 [expr {$yt + $pad_hi + 0.05}]
    } else {
        set g1 [expr {$yb - $pad_hi}]
        set g2 [expr {$yb - $pad_lo}]
        set p1 [expr {$yb - $pad_hi - 0.05}]
        set p2 [expr {$yb - 0.13}]
    }
    if {$nf > 1} {
        if {$alternate} {
            rect poly [expr {$first - 0.165}] $p1 [expr {$last + 0.165}] $p2
            # the pads on the far side are joined too, one alone is below the met1 area rule
            if {$side eq "n"} {
                rect metal1 [expr {$first - $half}] [expr {$yb - $pad_hi}] [expr {$last + $half}] [expr {$yb - $pad_lo}]
            } else {
                rect metal1 [expr {$first - $half}] [expr {$yt + $pad_lo}] [expr {$last + $half}] [expr {$yt + $pad_hi}]
            }
        }
        rect metal1 [expr {$first - $half}] $g1 [expr {$last + $half}] $g2
    }
    return [dict create strips $strips yb $yb yt $yt gy [expr {($g1 + $g2) / 2.0}] \
        gx1 [expr {$first - $half}] gx2 [expr {$last + $half}] g1 $g1 g2 $g2 \
        x1 [expr {$xc - $nf * $pitch / 2.0 - 0.145}] x2 [expr {$xc + $nf * $pitch / 2.0 + 0.145}]]
}

# the kit draws a device at the origin of the edit cell, so each size is drawn once in its
# own cell (chain_dev_*), placed, and flattened into the chain. The emptied cells stay in
# memory because deleting them after the flatten crashed Magic's DRC.
proc chain::place_device {device params xc yc} {
    set name chain_dev_[string map {. p - m} [join [concat $device [dict values $params]] _]]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        load $name
        box values 0 0 0 0
        sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
        load dtc_chain
    }
    box values [u $xc] [u $yc] [u $xc] [u $yc]
    set inst [getcell $name child 0 0]
    flatten -doinplace $inst
}

proc chain::width {nf l} {
    set pitch [expr {($nf > 1 && $l < 0.26) ? $l + 0.33 : $l + 0.29}]
    return [expr {$nf * $pitch + 0.29}]
}

# a gate stub from the pad of a one-finger device to a lane, with the via onto the lane
proc chain::gate_stub {d lane} {
    set y [dict get $d gy]
    set x [expr {([dict get $d gx1] + [dict get $d gx2]) / 2.0}]
    hwire metal1 $y [expr {min($x, $lane) - 0.16}] [expr {max($x, $lane)}] 0.23
    via1 $lane $y
}

# drain strip to a lane by a met1 stub at mid height
proc chain::drain_stub {d strip lane} {
    set y [expr {([dict get $d yb] + [dict get $d yt]) / 2.0}]
    hwire metal1 $y $strip $lane 0.23
    via1 $lane $y
}

# strip extended to a rail edge at y
proc chain::strip_to {d strip y} {
    set yb [dict get $d yb]
    set yt [dict get $d yt]
    rect metal1 [expr {$strip - 0.115}] [expr {min($y, $yb)}] [expr {$strip + 0.115}] [expr {max($y, $yt)}]
}

# met2 bus over the strips with index parity p, at height y
proc chain::bus {d parity y {extend {}}} {
    set xs {}
    set i 0
    foreach s [dict get $d strips] {
        if {$i % 2 == $parity} {
            via1 $s $y
            lappend xs $s
        }
        incr i
    }
    foreach e $extend {lappend xs $e}
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] 0.32
    return $xs
}

# geometry shared by every column
proc chain::layout_constants {} {
    variable src_room_nf
    variable src_room_l
    variable src_room_w
    variable edge_gap
    variable lane_pitch
    variable side_gap
    variable tap_h
    variable riser_via_y
    variable rail_gap
    variable row_gap
    variable well_gap
    variable o1_room_w
    variable psw_finger
    variable src_finger
    variable lane_gap
    variable jog_pitch
    variable unit_rows

    set g [dict create]
    # lanes: in, five code lanes, clear, a vdd shield, vbp. No switching lane runs beside vbp,
    # because its kick is still on vbp at the next firing.
    dict set g in $edge_gap
    for {set i 0} {$i < 5} {incr i} {
        dict set g cb$i [expr {$edge_gap + (1 + $i) * $lane_pitch}]
    }
    dict set g clear [expr {$edge_gap + 6 * $lane_pitch}]
    dict set g shield [expr {$edge_gap + 7 * $lane_pitch}]
    dict set g vbp [expr {$edge_gap + 8 * $lane_pitch}]
    set src_x0 [expr {[dict get $g vbp] + 0.40}]
    dict set g src_x0 $src_x0
    set room_width [width $src_room_nf $src_room_l]
    dict set g pitch [expr {$src_x0 + $room_width + $side_gap}]
    dict set g xlane [expr {$src_x0 + [width 4 0.15] + $lane_gap}]

    # rows
    dict set g vdd_bot [expr {$riser_via_y + 0.5}]
    set y [expr {[dict get $g vdd_bot] + $tap_h + $rail_gap + 0.5}]
    dict set g p1 $y
    set room_finger [expr {$src_room_w / $src_room_nf}]
    set y [expr {$y + max($room_finger, $src_finger) + 0.435 + $row_gap + 0.435}]
    dict set g p2 $y
    set y [expr {$y + max($psw_finger, $o1_room_w) + $rail_gap}]
    dict set g vdd_mid $y
    set y [expr {$y + $tap_h + $well_gap}]
    dict set g vss_mid $y
    set y [expr {$y + $tap_h + $rail_gap + $o1_room_w}]
    # later rows build on the rounded value, so their spacings stay exact
    set y [expr {round($y * 100) / 100.0}]
    dict set g n1_top $y
    # the rail clears the pull-down's gate jog (0.94 over the row)
    set y [expr {$y + 1.15}]
    dict set g vss_top $y
    set y [expr {$y + $tap_h + 0.3}]
    dict set g jog0 $y
    # row 0 base: top jog, 0.14 and the half x line
    dict set g array_y [expr {$y + 5 * $jog_pitch + 0.115 + 0.14 + 0.15 + 0.05}]
    dict for {key value} $g {
        dict set g $key [expr {round($value * 100) / 100.0}]
    }
    return $g
}

# groups of units filled column by column, bottom up: net and count
proc chain::unit_groups {kind} {
    variable coarse_units
    variable fine_units
    variable fixed_units
    variable unit_columns
    variable unit_rows
    switch $kind {
        fine {
            lassign $fine_units u0 u1 u2 u3 u4
            set groups [list A4 $u4 A0 $u0 S 1 A3 $u3 A2 $u2 A1 $u1]
        }
        coarse {set groups [list M $coarse_units]}
        dum {set groups [list S $coarse_units]}
    }
    lappend groups X $fixed_units
    set used 0
    foreach {net n} $groups {incr used $n}
    lappend groups D [expr {$unit_columns * $unit_rows - $used}]
    return $groups
}

# plan of one column: dict col,row -> net; dict net -> gate track side (l or r)
proc chain::unit_plan {kind} {
    variable unit_rows
    set plan [dict create]
    set sides [dict create]
    set k 0
    foreach {net n} [unit_groups $kind] {
        for {set i 0} {$i < $n} {incr i} {
            dict set plan [expr {$k / $unit_rows}],[expr {$k % $unit_rows}] $net
            incr k
        }
    }
    # one gate track each side of a column; column 1's left track would sit on the code lanes
    set col_used [dict create]
    dict for {key net} $plan {
        if {$net in {X D S}} continue
        lassign [split $key ,] j r
        if {[dict exists $sides $net,$j]} continue
        set taken [expr {[dict exists $col_used $j] ? [dict get $col_used $j] : {}}]
        set side [expr {($j == 1 || "l" in $taken) ? "r" : "l"}]
        if {$side in $taken} {error "column $j needs three gate tracks"}
        dict lappend col_used $j $side
        dict set sides $net,$j $side
    }
    return [list $plan $sides]
}

proc chain::unit_x {x0 j} {
    variable unit_columns
    set w [expr {[dict get [layout_constants] pitch] / $unit_columns}]
    return [expr {$x0 + round(($j + 0.5) * $w * 100) / 100.0}]
}

proc chain::mim_at {cx cy} {
    variable unit
    variable mimcc
    variable m4_pad
    set h [expr {$unit / 2.0}]
    rect mimcap [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    set h [expr {$mimcc / 2.0}]
    rect mimcc [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    set h [expr {$m4_pad / 2.0}]
    rect metal4 [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
}

# unit types: m (code switch and its mim), x (fixed load on the row's x line), s (off switch
# under a shorted mim), d (shorted mim). Every m unit is drawn alike, so a code net's wiring
# grows with its unit count.
proc chain::unit_cell {type cx by} {
    variable sw_unit_w
    variable l_min
    variable unit_h
    variable island_y
    variable diff_y
    variable capm_y
    variable x_line_y
    variable island
    variable hole_margin
    variable arm_gap
    variable strip_off
    variable unit
    variable sw_vias

    set xi [expr {$cx + $strip_off}]
    set yi [expr {$by + $island_y}]
    set yc [expr {$by + $capm_y + $unit / 2.0}]
    set d {}
    if {$type in {m s}} {
        set d [mos n $sw_unit_w $l_min 1 $cx [expr {$by + $diff_y}] n $sw_vias]
        lassign [dict get $d strips] sx sm
        rect metal1 [expr {$sx - 0.115}] [expr {$by + $x_line_y}] [expr {$sx + 0.115}] [expr {[dict get $d yb] + 0.2}]
    }
    if {$type eq "y"} {
        # fixed load reached over the met4 bridges alone, which the caller draws
    } elseif {$type in {m x}} {
        # island in a hole of the vss plate, via stack straight up from the finger's strip
        set h [expr {$island / 2.0 + $hole_margin}]
        box values [u [expr {$xi - $h}]] [u [expr {$yi - $h}]] [u [expr {$xi + $h}]] [u [expr {$yi + $h}]]
        erase metal3
        set h [expr {$island / 2.0}]
        rect metal3 [expr {$xi - $h}] [expr {$yi - $h}] [expr {$xi + $h}] [expr {$yi + $h}]
        via1 $xi $yi
        via2 $xi $yi
        via3 $xi $yi
        if {$type eq "x"} {
            vwire metal1 $xi [expr {$by + $x_line_y}] $yi 0.32
        }
        # met4 strap segment up the unit, over the island and the plate
        vwire metal4 $xi [expr {$by + $arm_gap}] [expr {$by + $unit_h - $arm_gap}] 0.30
    } else {
        # shorted: the strip and the top plate both land on the plate
        if {$type eq "s"} {
            via1 $xi $yi
            via2 $xi $yi
            rect metal1 [expr {$cx - 0.145}] [dict get $d g1] [expr {$sm + 0.115}] [dict get $d g2]
            rect metal1 [expr {$sm - 0.115}] $yi [expr {$sm + 0.115}] [dict get $d g2]
        }
        via3 $xi $yi
        vwire metal4 $xi $yi $yc 0.30
    }
    mim_at $cx $yc
    return $d
}

proc chain::slot {cx1 cx2 by} {
    variable island
    variable hole_margin
    variable strip_off
    variable island_y
    set h [expr {$island / 2.0 + $hole_margin}]
    set yi [expr {$by + $island_y}]
    box values [u [expr {$cx1 + $strip_off + $h}]] [u [expr {$yi - $h}]] [u [expr {$cx2 + $strip_off - $h}]] [u [expr {$yi + $h}]]
    erase metal3
}

proc chain::unit_y {g r} {
    variable unit_h
    return [expr {[dict get $g array_y] + $r * $unit_h}]
}

proc chain::dummy_at {g cx r} {
    unit_cell d $cx [unit_y $g $r]
}

proc chain::cell {g x0 name kind bit} {
    variable src_w
    variable src_l
    variable src_finger
    variable psw_w
    variable psw_finger
    variable psw_vias
    variable l_min
    variable pdn_w
    variable clr_w
    variable clr_finger
    variable x_via
    variable o1n_w
    variable o1n_l
    variable o1p_w
    variable o1p_l
    variable o2n_w
    variable o2p_w
    variable o3n_w
    variable o3p_w
    variable o1_room_l
    variable lane_gap
    variable sw_unit_w
    variable capm_y
    variable unit
    variable arm_gap
    variable coarse_units
    variable fine_units
    variable tap_h
    variable track_y0
    variable track_pitch
    variable riser_via_y
    variable unit_columns
    variable unit_rows
    variable unit_h
    variable x_line_y
    variable x_line_w
    variable jog_pitch
    variable track_left
    variable track_right
    variable island_y
    variable strip_off
    variable shield_via_y
    variable diff_y
    variable link_hole

    set pitch [dict get $g pitch]
    foreach lane {in clear shield vbp cb0 cb1 cb2 cb3 cb4 xlane src_x0} {
        set L($lane) [expr {$x0 + [dict get $g $lane]}]
    }
    set p1 [dict get $g p1]
    set p2 [dict get $g p2]
    set n1_top [dict get $g n1_top]
    set vdd_bot [dict get $g vdd_bot]
    set vdd_mid [dict get $g vdd_mid]
    set vss_mid [dict get $g vss_mid]
    set vss_top [dict get $g vss_top]
    set xnet x_$name

    # starving source
    set nf [expr {int(round($src_w / $src_finger))}]
    set xc [expr {$L(src_x0) + [width $nf $src_l] / 2.0}]
    set src [mos p $src_finger $src_l $nf $xc $p1 n]
    set gy [dict get $src gy]
    hwire metal1 $gy [expr {$L(vbp) - 0.16}] [dict get $src gx1] 0.23
    via1 $L(vbp) $gy
    set bus_y [expr {$p1 + 0.6}]
    set i 0
    foreach s [bus $src 0 $bus_y] {
        vwire metal2 $s [expr {$vdd_bot + $tap_h / 2.0}] $bus_y
        via1 $s [expr {$vdd_bot + $tap_h / 2.0}]
    }
    set a_y [expr {$p1 + $src_finger - 0.6}]
    bus $src 1 $a_y
    set a_x [lindex [dict get $src strips] 1]

    # fire switch
    set nf [expr {int(round($psw_w / $psw_finger))}]
    set xc [expr {$L(src_x0) + [width $nf $l_min] / 2.0}]
    set psw [mos p $psw_finger $l_min $nf $xc $p2 s $psw_vias]
    set gy [dict get $psw gy]
    hwire metal1 $gy [expr {$L(in) - 0.16}] [dict get $psw gx1] 0.23
    via1 $L(in) $gy
    set pa_y [expr {$p2 + 0.6}]
    bus $psw 0 $pa_y
    vwire metal2 $a_x $a_y $pa_y
    bus $psw 1 [expr {$p2 + $psw_finger - 0.6}] [list $L(xlane)]

    # inverters: lane in, source, drain, lane out
    set lanes [list $L(xlane)]
    set drain [expr {$L(xlane) + $lane_gap + $o1_room_l + 0.29}]
    set specs [list [list $o1p_w $o1p_l $o1n_w $o1n_l [expr {$drain - $o1p_l - 0.29}] [expr {$drain - $o1n_l - 0.29}] $drain]]
    set x [expr {$drain + $lane_gap}]
    lappend lanes $x
    foreach {wp wn} [list $o2p_w $o2n_w $o3p_w $o3n_w] {
        set source [expr {$x + $lane_gap}]
        set drain [expr {$source + $l_min + 0.29}]
        lappend specs [list $wp $l_min $wn $l_min $source $source $drain]
        set x [expr {$drain + $lane_gap}]
        lappend lanes $x
    }
    set lane_lo [expr {$p2 - 0.48}]
    set lane_hi [expr {$n1_top + 0.45}]
    set k 0
    foreach spec $specs {
        lassign $spec wp lp wn ln sp sn drain
        set gate_lane [lindex $lanes $k]
        set out_lane [lindex $lanes [expr {$k + 1}]]
        set dp [mos p $wp $lp 1 [expr {($sp + $drain) / 2.0}] $p2 s]
        strip_to $dp $sp $vdd_mid
        drain_stub $dp $drain $out_lane
        gate_stub $dp $gate_lane
        set dn [mos n $wn $ln 1 [expr {($sn + $drain) / 2.0}] [expr {$n1_top - $wn}] n]
        strip_to $dn $sn [expr {$vss_mid + $tap_h}]
        drain_stub $dn $drain $out_lane
        gate_stub $dn $gate_lane
        if {$k > 0} {vwire metal2 $gate_lane $lane_lo $lane_hi}
        incr k
    }
    set o_lane [lindex $lanes end]
    vwire metal2 $o_lane $lane_lo $lane_hi
    set o_y [expr {$p2 + 2.5}]
    hwire metal2 $o_y $o_lane [expr {$x0 + $pitch + [dict get $g in] + 0.13}]
    label_net o_$name metal2 $o_lane $o_y

    # the clear switch's two fingers share one x strip and a bridged gate pad, and the idle
    # pull-down sits on its own diffusion beyond them
    set xc [expr {$L(src_x0) + 0.365}]
    set yb [expr {$n1_top - $clr_finger}]
    # a single finger's left strip is the kit's drain
    set clr [mos n $clr_finger $l_min 1 $xc $yb n [list viasrc -$x_via]]
    set clr2 [mos n $clr_finger $l_min 1 [expr {$xc + $l_min + 0.29}] $yb n [list viadrn -$x_via]]
    lassign [dict get $clr strips] c_vss c_x
    set c_vss2 [lindex [dict get $clr2 strips] 1]
    set x1 [expr {$xc - 0.165}]
    set x2 [expr {$xc + $l_min + 0.29 + 0.165}]
    rect poly $x1 [expr {$n1_top + 0.11}] $x2 [expr {$n1_top + 0.44}]
    rect locali $x1 [expr {$n1_top + 0.19}] $x2 [expr {$n1_top + 0.36}]
    rect metal1 [expr {$x1 + 0.02}] [dict get $clr g1] [expr {$x2 - 0.02}] [dict get $clr g2]
    set xc2 [expr {$c_vss2 + 0.145 + 0.27 + 0.365}]
    set pdn [mos n $pdn_w $l_min 1 $xc2 [expr {$n1_top - $pdn_w}] n [list viadrn $x_via]]
    lassign [dict get $pdn strips] d_x d_vss
    foreach strip [list $c_vss $c_vss2] {strip_to $clr $strip [expr {$vss_mid + $tap_h}]}
    strip_to $pdn $d_vss [expr {$vss_mid + $tap_h}]
    set ym [expr {$n1_top - 1.0}]
    via1 $c_x $ym
    via1 $d_x $ym
    hwire metal2 $ym $c_x $L(xlane) 0.32
    gate_stub $clr $L(clear)
    set gy [dict get $pdn gy]
    set yu [expr {$gy + 0.55}]
    vwire metal1 $xc2 $gy $yu 0.23
    hwire metal1 $yu [expr {$L(in) - 0.16}] [expr {$xc2 + 0.115}] 0.23
    via1 $L(in) $yu
    vwire metal2 $L(in) $lane_lo [expr {$yu + 0.16}]


    # unit array
    set w [expr {$pitch / $unit_columns}]
    lassign [unit_plan $kind] plan sides
    # each row's x line rises onto the fixed load at its last x unit, and the met4 links
    # of the fixed load join the rows, which costs less than a met2 spine under the plate
    set x_stack [dict create]
    dict for {key net} $plan {
        lassign [split $key ,] j r
        if {$net eq "X"} {dict set x_stack $r $j}
    }
    set y0 [dict get $g array_y]
    # thin x lines from the first switch's strip, because their edges cost most
    set line_x1 [expr {[unit_x $x0 0] - $strip_off - 0.115}]
    for {set r 0} {$r < $unit_rows} {incr r} {
        set x2 [expr {[unit_x $x0 [dict get $x_stack $r]] + $strip_off + 0.16}]
        hwire metal1 [expr {$y0 + $r * $unit_h + $x_line_y}] $line_x1 $x2 $x_line_w
    }
    set tracks [dict create]
    set column_net [dict create]
    dict for {key net} $plan {
        lassign [split $key ,] j r
        set cx [unit_x $x0 $j]
        set by [unit_y $g $r]
        set type [string tolower [string index $net 0]]
        if {$type eq "a"} {set type m}
        if {$type eq "x" && [dict get $x_stack $r] != $j} {set type y}
        set d [unit_cell $type $cx $by]
        if {$type eq "y"} {
            # met4 only from the top plate towards the x units above and below
            set yc [expr {$by + $capm_y + $unit / 2.0}]
            set lo [expr {[dict exists $plan $j,[expr {$r - 1}]] && [dict get $plan $j,[expr {$r - 1}]] eq "X" ? $by + $arm_gap : $yc}]
            set hi [expr {[dict exists $plan $j,[expr {$r + 1}]] && [dict get $plan $j,[expr {$r + 1}]] eq "X" ? $by + $unit_h - $arm_gap : $yc}]
            if {$hi > $lo} {vwire metal4 [expr {$cx + $strip_off}] $lo $hi 0.30}
        }
        # the plate is opened under a link between two rows, clear of the shield vias
        if {$net eq "X" && [dict exists $plan $j,[expr {$r + 1}]] && [dict get $plan $j,[expr {$r + 1}]] eq "X"} {
            set xi [expr {$cx + $strip_off}]
            box values [u [expr {$xi - $link_hole}]] [u [expr {$by + $capm_y + $unit + 0.14}]] \
                [u [expr {$xi + $link_hole}]] [u [expr {$by + $unit_h + $shield_via_y - 0.55}]]
            erase metal3
        }
        if {$type ne "m"} continue
        set side [dict get $sides $net,$j]
        set tx [expr {$side eq "l" ? $cx - $track_left : $cx + $track_right}]
        set gy [dict get $d gy]
        hwire metal1 $gy [expr {min($cx, $tx) - 0.16}] [expr {max($cx, $tx) + 0.16}] 0.23
        via1 $tx $gy
        dict set tracks $net $tx 1
        dict set column_net $j $net
        if {![info exists first($net)]} {
            set first($net) [list [expr {$cx + $strip_off}] [expr {$by + ($island_y + $capm_y) / 2.0}]]
        }
    }

    # islands of one net share a slot, because narrow plate necks between two holes trip met3.3c
    dict for {key net} $plan {
        lassign [split $key ,] j r
        set right [expr {$j + 1}],$r
        if {$net in {D S X} || ![dict exists $plan $right] || [dict get $plan $right] ne $net} continue
        slot [unit_x $x0 $j] [unit_x $x0 [expr {$j + 1}]] [unit_y $g $r]
    }

    # both gate tracks run up to the column's last switch row, so every unit sees the same met2
    # beside it, and no track passes the fixed load
    set top_row [dict create]
    dict for {key net} $plan {
        lassign [split $key ,] j r
        if {$net ni {X D}} {dict set top_row $j [expr {[dict exists $top_row $j] ? max([dict get $top_row $j], $r) : $r}]}
    }
    dict for {j net} $column_net {
        set top_gy [expr {[unit_y $g [dict get $top_row $j]] + $diff_y + $sw_unit_w + 0.275}]
        set cx [unit_x $x0 $j]
        foreach tx [list [expr {$cx - $track_left}] [expr {$cx + $track_right}]] {
            set owner $net
            dict for {other xs} $tracks {
                if {[dict exists $xs $tx]} {set owner $other}
            }
            dict set tracks $owner $tx $top_gy
        }
    }

    # strap bridges: up a column between units of one net, across a column pair once
    set gaps [dict create]
    dict for {key net} $plan {
        if {$net in {D S}} continue
        lassign [split $key ,] j r
        set cx [unit_x $x0 $j]
        set by [unit_y $g $r]
        set right [expr {$j + 1}],$r
        if {[dict exists $plan $right] && [dict get $plan $right] eq $net && ![dict exists $gaps $j,$net]} {
            set yc [expr {$by + $capm_y + $unit / 2.0}]
            hwire metal4 $yc [expr {$cx + $strip_off - 0.15}] [expr {[unit_x $x0 [expr {$j + 1}]] + $strip_off + 0.15}] 0.30
            dict set gaps $j,$net $yc
        }
        if {[dict exists $plan $j,[expr {$r + 1}]] && [dict get $plan $j,[expr {$r + 1}]] eq $net} {
            vwire metal4 [expr {$cx + $strip_off}] [expr {$by + $unit_h - $arm_gap - 0.1}] [expr {$by + $unit_h + $arm_gap + 0.1}] 0.30
        }
    }

    # vss met4 shields on every column edge keep the code nets apart, with a gap for each bridge
    set shield_lo $y0
    # between the last two columns the shield stops above the last code row, because higher up
    # it would only load the fixed load
    set inner_rows 0
    dict for {key net} $plan {
        lassign [split $key ,] j r
        if {$j >= $unit_columns - 2 && $net ni {X D}} {set inner_rows [expr {max($inner_rows, $r + 1)}]}
    }
    for {set k 0} {$k <= $unit_columns} {incr k} {
        set bx [expr {$x0 + round($k * $w * 100) / 100.0}]
        set rows [expr {$k == $unit_columns - 1 ? $inner_rows : $unit_rows}]
        set hi [expr {[unit_y $g $rows] + $shield_via_y + 0.25}]
        set cuts {}
        dict for {key yc} $gaps {
            if {[lindex [split $key ,] 0] == $k - 1 && $yc < $hi} {lappend cuts $yc}
        }
        set lo $shield_lo
        foreach yc [lsort -real $cuts] {
            vwire metal4 $bx $lo [expr {$yc - 0.45}] 0.30
            set lo [expr {$yc + 0.45}]
        }
        vwire metal4 $bx $lo $hi 0.30
        for {set r 0} {$r <= $rows} {incr r} {
            via3 $bx [expr {[unit_y $g $r] + $shield_via_y}]
        }
    }

    # gate tracks up the columns, met1 jogs over to the code lanes
    set jog0 [dict get $g jog0]
    dict for {net column} $tracks {
        if {$net eq "M"} {
            set lane $L(cb0)
            set level 1
        } else {
            set b [string index $net 1]
            set lane $L(cb$b)
            set level [expr {$b + 1}]
        }
        set jy [expr {$jog0 + $level * $jog_pitch}]
        set xs [list $lane]
        dict for {tx top} $column {
            vwire metal2 $tx $jy [expr {$top + 0.16}] 0.30
            via1 $tx $jy
            lappend xs $tx
            # a track next to its own lane shares one landing with it
            if {abs($tx - $lane) < 0.6} {
                foreach layer {metal1 metal2} {
                    rect $layer [expr {min($tx, $lane) - 0.16}] [expr {$jy - 0.16}] [expr {max($tx, $lane) + 0.16}] [expr {$jy + 0.16}]
                }
            }
        }
        hwire metal1 $jy [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] 0.23
        via1 $lane $jy
        set lane_end($lane) $jy
        if {$net eq "M"} {
            set mname m_${name}_$bit
        } else {
            set mname m_fine_$b
        }
        label_net $mname metal4 {*}$first($net)
    }

    # x: lane up to the lowest jog, then a riser between the gate tracks of the next column
    # onto row 0's x line
    set j 0
    while {[unit_x $x0 $j] < $L(xlane) + 0.4} {incr j}
    set riser [unit_x $x0 $j]
    vwire metal2 $L(xlane) $lane_lo [expr {$jog0 + 0.16}]
    via1 $L(xlane) $jog0
    hwire metal1 $jog0 [expr {$L(xlane) - 0.16}] [expr {$riser + 0.16}] 0.23
    via1 $riser $jog0
    vwire metal2 $riser $jog0 [expr {$y0 + $x_line_y}] 0.16
    via1 $riser [expr {$y0 + $x_line_y}]
    label_net $xnet metal2 $L(xlane) $jog0

    # risers from the tracks into the lanes
    set risers [list clear clear vbp vbp]
    if {$kind eq "fine"} {
        for {set b 0} {$b < 5} {incr b} {lappend risers cb$b cb$b}
    } elseif {$kind eq "coarse"} {
        lappend risers cb0 cb$bit
    }
    set ends [dict create clear [expr {[dict get $clr gy] + 0.16}] vbp [expr {[dict get $src gy] + 0.16}]]
    foreach {lane net} $risers {
        set ty [track_y $net]
        via1 $L($lane) $ty
        vwire metal1 $L($lane) $ty $riser_via_y
        via1 $L($lane) $riser_via_y
        if {[dict exists $ends $lane]} {
            set top [dict get $ends $lane]
        } else {
            set top [expr {$lane_end($L($lane)) + 0.16}]
        }
        vwire metal2 $L($lane) $riser_via_y $top
    }
    vwire metal2 $L(shield) [expr {$riser_via_y - 0.16}] [dict get $ends vbp]
    via1 $L(shield) [expr {$vdd_bot + $tap_h / 2.0}]
}

# bottom up. vbp lies on top behind a vdd shield, so only the risers of the nets that a cell
# uses cross it, and no code track runs beside it.
proc chain::track_order {} {
    return {cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 clear shield vbp}
}

proc chain::track_y {net} {
    variable track_y0
    variable track_pitch
    return [expr {$track_y0 + [lsearch -exact [track_order] $net] * $track_pitch}]
}

proc chain::label_net {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

proc chain::label_rect {name layer x1 y1 x2 y2 {port 0}} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    if {$port} {port make}
}

# fb driver after the dummy cell: sources on met2 buses up or down to their rails, drains on a
# bus to the output lane, since the far gate bar of the fingers blocks a met1 strip to the rail
proc chain::fb_driver {g x0} {
    variable fbn_w
    variable fbp_w
    variable fb_fingers
    variable l_min
    variable lane_gap
    variable tap_h
    set p2 [dict get $g p2]
    set n1_top [dict get $g n1_top]
    set gate [expr {$x0 + [dict get $g in]}]
    set first [expr {$gate + $lane_gap}]
    set pitch [expr {$l_min + 0.33}]
    set xc [expr {$first + $fb_fingers * $pitch / 2.0}]
    set out [expr {$first + $fb_fingers * $pitch + $lane_gap}]

    set dp [mos p $fbp_w $l_min $fb_fingers $xc $p2 s]
    set rail [expr {[dict get $g vdd_mid] + $tap_h / 2.0}]
    set y [expr {$p2 + $fbp_w - 0.6}]
    foreach s [bus $dp 0 $y] {
        vwire metal2 $s $y $rail
        via1 $s $rail
    }
    bus $dp 1 [expr {$p2 + 0.6}] [list $out]
    gate_stub $dp $gate

    set yb [expr {$n1_top - $fbn_w}]
    set dn [mos n $fbn_w $l_min $fb_fingers $xc $yb n]
    set rail [expr {[dict get $g vss_mid] + $tap_h / 2.0}]
    set y [expr {$yb + 0.6}]
    foreach s [bus $dn 0 $y] {
        vwire metal2 $s $rail $y
        via1 $s $rail
    }
    bus $dn 1 [expr {$n1_top - 0.6}] [list $out]
    gate_stub $dn $gate

    vwire metal2 $gate [expr {$p2 - 0.48}] [expr {$n1_top + 0.45}]
    vwire metal2 $out [expr {$p2 - 0.48}] [expr {$n1_top + 0.45}]
    return $out
}

proc chain::kind_of {name} {
    if {$name eq "fine"} {return fine}
    if {$name in {head dum}} {return dum}
    return coarse
}

proc dtc_chain {} {
    set tap_h $::chain::tap_h
    set ring $::chain::ring_margin
    set plate_margin $::chain::plate_margin
    set track_w $::chain::track_w
    set columns $::chain::unit_columns
    set rows $::chain::unit_rows

    load dtc_chain
    # the kit's devices need the 5 nm grid; set it before anything is painted in um * 200
    scalegrid 1 2
    set saved_snap [snap]
    snap internal
    # a copy read from disk is cleared, so the cell holds exactly what this proc draws
    select top cell
    select area
    delete
    set g [chain::layout_constants]
    set pitch [dict get $g pitch]
    set w [expr {$pitch / $columns}]
    # a dummy cell on each end, so the first and last coded cells are driven and loaded alike
    set order {head c7a c6a c7b fine c5 c7c c6b c7d dum}
    set cells [llength $order]
    set x_array [expr {2 * $ring + $cells * $pitch}]
    set x_right [expr {$ring + $cells * $pitch + $::chain::fb_width}]
    set p2 [dict get $g p2]
    set vss_top [dict get $g vss_top]

    # met3 plate (vss) under the whole array, painted first so the units cut their islands out of it
    set top_y [expr {[chain::unit_y $g $rows] + $::chain::capm_y + $::chain::unit + 0.14 + $plate_margin}]
    chain::rect metal3 0.1 $vss_top [expr {$x_right - 0.1}] $top_y

    set k 0
    foreach name $order {
        set x0 [expr {$ring + $k * $pitch}]
        set kind [chain::kind_of $name]
        chain::cell $g $x0 $name $kind [expr {$kind eq "coarse" ? [string index $name 1] : 0}]
        incr k
    }
    set fb_lane [chain::fb_driver $g [expr {$ring + $cells * $pitch}]]
    for {set k 0} {$k < $cells - 1} {incr k} {
        set left [lindex [chain::unit_plan [chain::kind_of [lindex $order $k]]] 0]
        set right [lindex [chain::unit_plan [chain::kind_of [lindex $order [expr {$k + 1}]]]] 0]
        for {set r 0} {$r < $rows} {incr r} {
            if {[dict get $left [expr {$columns - 1}],$r] in {D S} || [dict get $right 0,$r] in {D S}} continue
            if {[dict get $left [expr {$columns - 1}],$r] ne [dict get $right 0,$r]} continue
            set x0 [expr {$ring + $k * $pitch}]
            chain::slot [chain::unit_x $x0 [expr {$columns - 1}]] [chain::unit_x [expr {$x0 + $pitch}] 0] [chain::unit_y $g $r]
        }
    }

    # ring of dummy units round the array
    set x_left [expr {$ring - round($w / 2.0 * 100) / 100.0}]
    for {set r -1} {$r <= $rows} {incr r} {
        chain::dummy_at $g $x_left $r
        chain::dummy_at $g [expr {$x_array - $x_left}] $r
        if {$r == -1 || $r == $rows} {
            for {set k 0} {$k < $cells} {incr k} {
                for {set j 0} {$j < $columns} {incr j} {
                    chain::dummy_at $g [chain::unit_x [expr {$ring + $k * $pitch}] $j] $r
                }
            }
        }
    }

    # guard rings: ntap round the pmos rows, ptap round the nmos rows and round the array
    set xl 0.3
    set xr [expr {$x_right - 0.3}]
    set vdd_bot [dict get $g vdd_bot]
    set vdd_mid [dict get $g vdd_mid]
    set vss_mid [dict get $g vss_mid]
    set vss_array [expr {[chain::unit_y $g $rows] + 0.3}]
    chain::rect nwell [expr {$xl - 0.2}] [expr {$vdd_bot - 0.2}] [expr {$xr + 0.2}] [expr {$vdd_mid + $tap_h + 0.2}]
    chain::tap n $xl $vdd_bot $xr [expr {$vdd_bot + $tap_h}]
    chain::tap n $xl $vdd_mid $xr [expr {$vdd_mid + $tap_h}]
    chain::tap n $xl [expr {$vdd_bot + $tap_h}] [expr {$xl + $tap_h}] $vdd_mid
    chain::tap n [expr {$xr - $tap_h}] [expr {$vdd_bot + $tap_h}] $xr $vdd_mid
    chain::tap p $xl $vss_mid $xr [expr {$vss_mid + $tap_h}]
    chain::tap p $xl $vss_top $xr [expr {$vss_top + $tap_h}]
    chain::tap p $xl $vss_array $xr [expr {$vss_array + $tap_h}]
    chain::tap p $xl [expr {$vss_mid + $tap_h}] [expr {$xl + $tap_h}] $vss_array
    chain::tap p [expr {$xr - $tap_h}] [expr {$vss_mid + $tap_h}] $xr $vss_array
    # a tap strip through every unit row, between the gate pads and the next row's x line
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {[chain::unit_y $g $r] + $::chain::row_tap_y}]
        chain::tap p $xl $y $xr [expr {$y + $tap_h}]
    }

    # supply exposures on met2 at both ends, and the plate down to the vss rail
    set pins [dict create]
    foreach {net y} [list vdd $vdd_bot vdd $vdd_mid vss $vss_mid vss $vss_top] {
        foreach x [list $xl [expr {$xr - $tap_h}]] {
            set cx [expr {$x + $tap_h / 2.0}]
            set cy [expr {$y + $tap_h / 2.0}]
            chain::via1 $cx $cy
            chain::rect metal2 $x $y [expr {$x + $tap_h}] [expr {$y + $tap_h}]
            dict lappend pins $net [list metal2 $x $y [expr {$x + $tap_h}] [expr {$y + $tap_h}]]
        }
    }
    # the plate's vias sit 1.2 um inside the pins, so a via stacked onto a pin from above never
    # partly overlaps one
    foreach x [list [expr {$xl + $tap_h / 2.0 + 1.2}] [expr {$xr - $tap_h / 2.0 - 1.2}]] {
        chain::via1 $x [expr {$vss_top + $tap_h / 2.0}]
        chain::via2 $x [expr {$vss_top + $tap_h / 2.0}]
    }

    # tracks along the bottom, in0 and fb
    foreach net [chain::track_order] {
        set y [chain::track_y $net]
        set y1 [expr {$y - $track_w / 2}]
        set y2 [expr {$y + $track_w / 2}]
        if {$net eq "shield"} {
            # inside the guard ring at both ends, up to the vdd rail in met1 across vbp
            chain::rect metal2 $xl $y1 $xr $y2
            foreach x [list [expr {$xl + $tap_h / 2.0}] [expr {$xr - $tap_h / 2.0}]] {
                chain::via1 $x $y
                chain::vwire metal1 $x $y [expr {$vdd_bot + $tap_h / 2.0}]
            }
            continue
        }
        chain::rect metal2 0 $y1 $x_right $y2
        chain::label_rect $net metal2 0 $y1 0.5 $y2 1
        dict set pins $net [list metal2 0 $y1 0.5 $y2]
    }
    set o_y [expr {$p2 + 2.5}]
    chain::hwire metal2 $o_y 0 [expr {$ring + [dict get $g in] + 0.13}] 0.26
    chain::label_rect in0 metal2 0 [expr {$o_y - 0.13}] 0.5 [expr {$o_y + 0.13}] 1
    dict set pins in0 [list metal2 0 [expr {$o_y - 0.13}] 0.5 [expr {$o_y + 0.13}]]
    chain::hwire metal2 $o_y [expr {$fb_lane - 0.13}] $x_right 0.26
    chain::label_rect fb metal2 [expr {$x_right - 0.5}] [expr {$o_y - 0.13}] $x_right [expr {$o_y + 0.13}] 1
    dict set pins fb [list metal2 [expr {$x_right - 0.5}] [expr {$o_y - 0.13}] $x_right [expr {$o_y + 0.13}]]
    foreach {net y} [list vdd $vdd_bot vss $vss_mid] {
        chain::label_rect $net metal1 $xl $y [expr {$xl + $tap_h}] [expr {$y + $tap_h}] 1
    }
    set ::chain_pins $pins
    snap $saved_snap
}

namespace eval dtc_dac {
    # array of dac units
    variable unit_w 6.72        ;# unit width from the schematic
    variable unit_l 3.0         ;# unit length from the schematic
    variable site_x 7.15        ;# two-finger island 6.87 wide plus 0.28 diffusion gap
    variable site_y 8.3         ;# island, gate pad and vss rail with tap, stacked
    variable cols 29            ;# active sites a row, odd so one site is the centre
    variable rows 17            ;# active rows, odd so one row is the centre
    variable rail_h 0.5         ;# vss rail and ring tap height
    variable rail_gap 3.85      ;# device origin to the top of the vss rail below it
    variable finger_dx 1.645    ;# gate centre to island centre, half of the 3.29 finger pitch
    variable slot0 -3.0         ;# lowest drain track, above the diffusion bottom at -3.515
    variable slot_dy 0.62       ;# drain track pitch, 0.32 track and 0.30 space
    variable gate_via_y 3.55    ;# via1 on the gate pad, over the 3.365 to 3.595 gate strip
    variable track_h 0.32       ;# met2 track, covers a via1 with 0.03 to spare
    variable column_dx 0.7      ;# group columns on met1, 0.32 wide
    variable ring_dx 0.8        ;# array edge to the outer side of the ring tap

    # steering switches, buffers and supplies beside the array
    variable lane_h 8.3         ;# one lane a gain bit, on the row pitch so grp tracks miss the drain tracks
    variable lane_top 7.6       ;# lane bottom to the top of every switch diffusion
    variable level1 0.85        ;# grp track under the switches, level with the vss rails of the array
    variable level2 1.47        ;# vbp and ibias tracks under the switches
    variable switch_dx 1.1      ;# pitch of single-finger switches, 0.27 diffusion gap and more
    variable sw_l 0.15          ;# switch and buffer length from the schematic
    variable ibias_bus {1.0 2.0}    ;# met3 column for the Mgd drains, crosses each gain wire once at the pin
    variable vss_left {2.6 3.2}     ;# met1 bus joining the lane taps
    variable gain_via_x 3.85    ;# gain_b drops onto the Mgd gate rail left of the first finger
    variable gd_x0 4.6          ;# first Mgd finger, room for 16 fingers (256 x 0.42 um as 16 x 6.72 um)
    variable inv_n_x 22.6       ;# buffer nfet
    variable inv_p_x 24.2       ;# buffer pfet, 0.63 um from the nfet diffusion to the well
    variable ntap_x 25.2        ;# well tie column, vdd
    variable well {23.6 25.8}   ;# n-well column for the buffer pfets and Mdio
    variable go_x0 26.7         ;# first Mgo finger, 0.43 um from the well
    variable vss_right {44.2 44.8}  ;# met1 bus on the right of the Mgo fingers
    variable vbp_bus {45.6 46.6}    ;# met3 column collecting the vbp tracks
    variable grp8_x 47.6        ;# leftmost group column, grp0 sits next to the array
    variable array_x0 54.8      ;# left end of the dummy column
    variable array_y0 1.2       ;# bottom ring, above the ibias return along the cell bottom
    variable ibias_y {0.0 0.4}  ;# ibias from the left pin to the gate rails on the right

    # decoupling and diode
    variable cap_w 10.0         ;# Ccdec unit from the schematic, 8 of them as 2 x 4
    variable cap_x 17.0         ;# cap array centre, left of the vbp column
    variable cap_y0 88.0        ;# cap array bottom, above the Mdio well
    variable dio_top 84.5       ;# Mdio diffusion top, above lane 8
    variable dio_w 1.2          ;# Mdio from the schematic, at the starving sources' length
    variable dio_l 0.30
    variable dio_well 23.5      ;# left edge of the well round Mdio, 0.18 past its diffusion

    # geometry of the kit cells, measured from their origin
    variable gate_strip {3.365 3.595}   ;# poly contact strip above a unit's diffusion
    variable gate_pad_top 3.715 ;# gate strip grown upwards to hold a via1
    variable strap_half 0.115   ;# half width of the source and drain straps
    variable unit_bottom -3.515 ;# unit diffusion bottom
    variable sw_strap 0.22      ;# strap centre from the gate of a 0.15 um finger, spans 0.105 to 0.335
    variable nfet_top 0.155     ;# nfet diffusion top lies at w/2 minus this
    variable pfet_top 0.18      ;# pfet diffusion top lies at w/2 minus this
    variable cap_h 46.4         ;# 2 x 4 MIM array height
    variable cap_top_straps {-7.52 5.54}    ;# met4 straps of the top plates, 0.52 wide

    # more vbp decoupling over the unit array: every firing cell and every wire that switches kicks
    # vbp, the diode restores it over tens of ns, and the kicks that are left add up with the codes
    variable decap_nx 10        ;# 10 x 5 units of the Ccdec size, 10.4 pF
    variable decap_ny 5
    variable decap_w 129.4      ;# 10 x 5 array size
    variable decap_h 58.0
    variable decap_x0 56.4      ;# left edge, just right of the array's dummy column
    variable decap_gap 1.6      ;# array top to the cell top, room for the met4 bar
    variable decap_pitch 13.06  ;# column pitch of the kit's array
    variable decap_strap -0.99  ;# top plate strap of a column from its centre, 0.52 wide
}

proc dtc_dac::um {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc dtc_dac::rect {layer x1 y1 x2 y2} {
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc dtc_dac::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc dtc_dac::via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc dtc_dac::via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# horizontal or vertical tap strip with licon, li, mcon and met1
proc dtc_dac::tap {type x1 y1 x2 y2 {metal 1}} {
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set cont [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        rect locali [expr {$x1 + 0.04}] [expr {$c - 0.085}] [expr {$x2 - 0.04}] [expr {$c + 0.085}]
        rect $cont [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]
        if {$metal} {
            rect mcon [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]
            rect metal1 $x1 $y1 $x2 $y2
        }
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        rect locali [expr {$c - 0.085}] [expr {$y1 + 0.04}] [expr {$c + 0.085}] [expr {$y2 - 0.04}]
        rect $cont [expr {$c - 0.085}] [expr {$y1 + 0.12}] [expr {$c + 0.085}] [expr {$y2 - 0.12}]
        if {$metal} {
            rect mcon [expr {$c - 0.085}] [expr {$y1 + 0.12}] [expr {$c + 0.085}] [expr {$y2 - 0.12}]
            rect metal1 $x1 $y1 $x2 $y2
        }
    }
}

proc dtc_dac::place {cell x y} {
    box [um $x]um [um $y]um [um $x]um [um $y]um
    getcell $cell child 0 0
}

# one kit device a cell, drawn about its origin
proc dtc_dac::device {cell kind params} {
    load $cell -quiet
    set defaults [sky130::sky130_fd_pr__${kind}_defaults]
    sky130::sky130_fd_pr__${kind}_draw [dict merge $defaults $params]
}

# sites (i, j) and (-i, -j) always go to one group, so every centroid is the centre.
# grp1, dfix and ofix hold an odd number of pairs, so the four sites round the single
# grp0 finger are split into single fingers with their own drains.
proc dtc_dac::assign {} {
    variable cols
    variable rows
    variable site_x
    variable site_y
    set ci [expr {$cols / 2}]
    set cj [expr {$rows / 2}]
    set sites [dict create \
        {0 0} {single grp0} \
        {0 1} {split grp1 dfix} {0 -1} {split dfix grp1} \
        {-1 0} {split ofix dummy} {1 0} {split dummy ofix}]

    set half {}
    for {set j 0} {$j <= $cj} {incr j} {
        for {set i -$ci} {$i <= $ci} {incr i} {
            if {$j == 0 && $i <= 0} continue
            if {[dict exists $sites [list $i $j]]} continue
            set r2 [expr {($i * $site_x) ** 2 + ($j * $site_y) ** 2}]
            lappend half [list $r2 [expr {atan2($j, $i)}] $i $j]
        }
    }
    set half [lsort -real -index 1 $half]
    set half [lsort -real -index 0 $half]

    # site couples left for each group, handed out from the centre to the group most behind
    set shares {dfix 57 ofix 57 grp8 64 grp7 32 grp6 16 grp5 8 grp4 4 grp3 2 grp2 1}
    set total 0
    foreach {g n} $shares {
        incr total $n
        dict set given $g 0
    }
    if {[llength $half] < $total} {
        error "dtc_dac: $cols x $rows sites hold fewer than [expr {2 * $total + 5}] sites"
    }
    set k 0
    foreach place $half {
        lassign $place r2 angle i j
        if {$k < $total} {
            set best ""
            foreach {g n} $shares {
                set lag [expr {($k + 0.5) * $n / $total - [dict get $given $g]}]
                if {$best eq "" || $lag > $bestlag + 1e-9} {
                    set best $g
                    set bestlag $lag
                }
            }
            dict incr given $best
        } else {
            set best dummy
        }
        dict set sites [list $i $j] [list pair $best]
        dict set sites [list [expr {-$i}] [expr {-$j}]] [list pair $best]
        incr k
    }
    return $sites
}

proc dtc_dac::draw_cells {} {
    variable unit_w
    variable unit_l
    variable sw_l
    variable cap_w
    set mos {guard 0 topc 1 botc 0 full_metal 1}
    device dtc_dac_unit nfet_01v8 [dict merge $mos [list w $unit_w l $unit_l nf 2]]
    device dtc_dac_single nfet_01v8 [dict merge $mos [list w $unit_w l $unit_l nf 1]]
    foreach w {0.42 0.84 1.68 3.36 6.72} {
        device dtc_dac_sw[string map {. p} $w] nfet_01v8 [dict merge $mos [list w $w l $sw_l nf 1]]
    }
    device dtc_dac_invp pfet_01v8 [dict merge $mos [list w 0.84 l $sw_l nf 1]]
    device dtc_dac_dio pfet_01v8 [dict merge $mos [list w $dtc_dac::dio_w l $dtc_dac::dio_l nf 1]]
    device dtc_dac_cap cap_mim_m3_1 [list w $cap_w l $cap_w nx 2 ny 4]
    device dtc_dac_decap cap_mim_m3_1 [list w $cap_w l $cap_w nx $dtc_dac::decap_nx ny $dtc_dac::decap_ny]
}

proc dtc_dac::draw_array {sites} {
    variable cols
    variable rows
    variable site_x
    variable site_y
    variable rail_h
    variable rail_gap
    variable finger_dx
    variable slot0
    variable slot_dy
    variable gate_via_y
    variable track_h
    variable column_dx
    variable ring_dx
    variable grp8_x
    variable array_x0
    variable array_y0
    variable vbp_bus
    variable ibias_y
    variable gate_strip
    variable gate_pad_top
    variable strap_half
    variable unit_bottom

    set ci [expr {$cols / 2}]
    set cj [expr {$rows / 2}]
    set ncol [expr {$cols + 2}]
    set nrow [expr {$rows + 2}]
    set x_end [expr {$array_x0 + $ncol * $site_x}]
    set ibias_col [list [expr {$x_end + 0.3}] [expr {$x_end + 1.0}]]
    set ring_r [list [expr {$x_end + 1.45}] [expr {$x_end + 1.95}]]
    set y_top [expr {$array_y0 + $nrow * $site_y}]
    set nets {vbp grp8 grp7 grp6 grp5 grp4 grp3 grp2 grp1 grp0}
    set sums [dict create]

    # vss rails with taps, bottom and top rails close the ring
    for {set r 0} {$r <= $nrow} {incr r} {
        set y [expr {$array_y0 + $r * $site_y}]
        tap p [expr {$array_x0 - $ring_dx}] $y [lindex $ring_r 1] [expr {$y + $rail_h}]
    }
    tap p [expr {$array_x0 - $ring_dx}] $array_y0 [expr {$array_x0 - $ring_dx + $rail_h}] \
        [expr {$y_top + $rail_h}] 0
    rect locali [expr {$array_x0 - $ring_dx + 0.165}] $array_y0 \
        [expr {$array_x0 - $ring_dx + 0.335}] [expr {$y_top + $rail_h}]
    tap p [lindex $ring_r 0] $array_y0 [lindex $ring_r 1] [expr {$y_top + $rail_h}]

    set spans [dict create]
    for {set r 0} {$r < $nrow} {incr r} {
        set yo [expr {$array_y0 + $r * $site_y + $rail_gap + $rail_h}]
        set right [dict create]
        set gate_x0 ""
        for {set c 0} {$c < $ncol} {incr c} {
            set xs [expr {$array_x0 + ($c + 0.5) * $site_x}]
            set i [expr {$c - 1 - $ci}]
            set j [expr {$r - 1 - $cj}]
            if {[dict exists $sites [list $i $j]]} {
                set site [dict get $sites [list $i $j]]
            } else {
                set site {pair dummy}
            }
            set kind [lindex $site 0]

            # columns and fingers: {x net} with net vss, a drain group or dummy
            if {$kind eq "single"} {
                place dtc_dac_single $xs $yo
                set columns [list [list [expr {$xs - $finger_dx}] vss] \
                    [list [expr {$xs + $finger_dx}] [lindex $site 1]]]
                set fingers [list [list $xs [lindex $site 1]]]
            } elseif {$kind eq "split"} {
                place dtc_dac_unit $xs $yo
                lassign [lrange $site 1 2] left right_group
                set columns [list [list [expr {$xs - 2 * $finger_dx}] $left] \
                    [list $xs vss] [list [expr {$xs + 2 * $finger_dx}] $right_group]]
                set fingers [list [list [expr {$xs - $finger_dx}] $left] \
                    [list [expr {$xs + $finger_dx}] $right_group]]
            } else {
                place dtc_dac_unit $xs $yo
                set g [lindex $site 1]
                set columns [list [list [expr {$xs - 2 * $finger_dx}] vss] [list $xs $g] \
                    [list [expr {$xs + 2 * $finger_dx}] vss]]
                set fingers [list [list [expr {$xs - $finger_dx}] $g] \
                    [list [expr {$xs + $finger_dx}] $g]]
            }

            foreach column $columns {
                lassign $column x net
                if {$net eq "vss" || $net eq "dummy"} {
                    rect metal1 [expr {$x - $strap_half}] [expr {$yo - $rail_gap - 0.05}] \
                        [expr {$x + $strap_half}] [expr {$yo + $unit_bottom + 0.1}]
                }
                if {$net eq "dummy" || $net eq "dfix"} {
                    # drain up to its own gate pad: diode or shorted dummy
                    set dir [expr {$x < $xs ? 1 : ($x > $xs ? -1 : 0)}]
                    set x1 [expr {$x - 0.2}]
                    set x2 [expr {$x + 0.2}]
                    if {$dir == 1} {set x1 [expr {$x - $strap_half}]}
                    if {$dir == -1} {set x2 [expr {$x + $strap_half}]}
                    rect metal1 $x1 [expr {$yo + [lindex $gate_strip 0] - 0.265}] $x2 \
                        [expr {$yo + [lindex $gate_strip 1]}]
                } elseif {$net ne "vss"} {
                    set net [string map {ofix vbp} $net]
                    set y [expr {$yo + $slot0 + $slot_dy * [lsearch $nets $net]}]
                    via1 $x $y
                    dict set right $net $x
                }
            }
            foreach finger $fingers {
                lassign $finger x net
                if {$net eq "dummy"} continue
                dict lappend sums $net [list [expr {$x - $array_x0 - ($ci + 1.5) * $site_x}] \
                    [expr {$yo - $array_y0 - ($cj + 1) * $site_y - $rail_gap - $rail_h}]]
                rect metal1 [expr {$x - 0.4}] [expr {$yo + [lindex $gate_strip 0]}] \
                    [expr {$x + 0.4}] [expr {$yo + $gate_pad_top}]
                rect via1 [expr {$x - 0.13}] [expr {$yo + $gate_via_y - 0.13}] \
                    [expr {$x + 0.13}] [expr {$yo + $gate_via_y + 0.13}]
                if {$gate_x0 eq ""} {set gate_x0 $x}
            }
        }

        # gate rail to the ibias column on the right
        if {$gate_x0 ne ""} {
            rect metal2 [expr {$gate_x0 - 0.3}] [expr {$yo + $gate_via_y - 0.16}] \
                [lindex $ibias_col 1] [expr {$yo + $gate_via_y + 0.16}]
        }

        # drain tracks to the group columns on the left
        dict for {net x} $right {
            set y [expr {$yo + $slot0 + $slot_dy * [lsearch $nets $net]}]
            if {$net eq "vbp"} {
                set xl [lindex $vbp_bus 0]
                via2 [expr {[lindex $vbp_bus 0] + 0.5}] $y
            } else {
                set b [string index $net end]
                set xl [expr {$grp8_x + $column_dx * (8 - $b) - 0.16}]
                via1 [expr {$xl + 0.16}] $y
            }
            rect metal2 $xl [expr {$y - $track_h / 2}] [expr {$x + 0.16}] [expr {$y + $track_h / 2}]
            if {![dict exists $spans $net]} {
                dict set spans $net [list $y $y]
            }
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
        }
    }

    rect metal2 [lindex $ibias_col 0] [lindex $ibias_y 0] [lindex $ibias_col 1] \
        [expr {$array_y0 + ($nrow - 1) * $site_y + $rail_gap + $rail_h + $gate_via_y + 0.16}]
    return [list $sums $spans $ibias_col $ring_r $y_top]
}

proc dtc_dac::draw_lanes {spans} {
    variable lane_h
    variable lane_top
    variable level1
    variable level2
    variable switch_dx
    variable ibias_bus
    variable vss_left
    variable gd_x0
    variable inv_n_x
    variable inv_p_x
    variable ntap_x
    variable well
    variable go_x0
    variable vss_right
    variable vbp_bus
    variable grp8_x
    variable column_dx
    variable array_x0
    variable array_y0
    variable ring_dx
    variable dio_top
    variable dio_w
    variable dio_l
    variable dio_well
    variable cap_y0
    variable ibias_y
    variable gain_via_x
    variable sw_strap
    variable nfet_top
    variable pfet_top

    set pins [dict create]
    for {set b 0} {$b <= 8} {incr b} {
        set yb [expr {$array_y0 + $b * $lane_h}]
        set top [expr {$yb + $lane_top}]
        set y1 [expr {$yb + $level1}]
        set y2 [expr {$yb + $level2}]
        if {$b <= 4} {
            set w [expr {0.42 * (1 << $b)}]
            set n 1
        } else {
            set w 6.72
            set n [expr {1 << ($b - 4)}]
        }
        set cell dtc_dac_sw[string map {. p} [format %g $w]]
        set origin [expr {$top - $w / 2.0 + $nfet_top}]
        set col [expr {$grp8_x + $column_dx * (8 - $b)}]

        # lane taps
        tap p [lindex $vss_left 0] $yb [expr {[lindex $well 0] - 0.4}] [expr {$yb + 0.5}]
        tap p [expr {[lindex $well 1] + 0.4}] $yb [lindex $vss_right 1] [expr {$yb + 0.5}]
        if {$b == 0} {
            rect metal1 [lindex $vss_left 0] $yb [expr {$array_x0 - $ring_dx + 0.5}] [expr {$yb + 0.5}]
        }

        # Mgd_b, ibias to grp_b
        for {set i 0} {$i < $n} {incr i} {
            set x [expr {$gd_x0 + $i * $switch_dx}]
            place $cell $x $origin
            rect metal1 [expr {$x - 0.335}] [expr {$y2 - 0.16}] [expr {$x - 0.105}] $top
            via1 [expr {$x - $sw_strap}] $y2
            rect metal1 [expr {$x + 0.105}] [expr {$y1 - 0.16}] [expr {$x + 0.335}] $top
            via1 [expr {$x + $sw_strap}] $y1
        }
        set gd_last [expr {$gd_x0 + ($n - 1) * $switch_dx}]
        set gx0 [expr {$gain_via_x - 0.35}]
        rect metal1 $gx0 [expr {$top + 0.16}] [expr {$inv_p_x + 0.145}] [expr {$top + 0.435}]
        rect metal1 $gx0 [expr {$top + 0.16}] [expr {$gain_via_x + 0.35}] [expr {$top + 0.48}]
        via1 $gain_via_x [expr {$top + 0.32}]
        rect metal2 0.0 [expr {$top + 0.16}] [expr {$gain_via_x + 0.16}] [expr {$top + 0.48}]
        box 0um [um [expr {$top + 0.16}]]um 0.3um [um [expr {$top + 0.48}]]um
        label gain$b w metal2
        dict set pins gain$b [list metal2 0.15 [um [expr {$top + 0.32}]]]

        # Mgb1_b, gain_b to gb_b
        place dtc_dac_sw0p42 $inv_n_x [expr {$top - 0.21 + $nfet_top}]
        place dtc_dac_invp $inv_p_x [expr {$top - 0.42 + $pfet_top}]
        rect metal1 [expr {$inv_n_x - 0.335}] [expr {$yb + 0.25}] [expr {$inv_n_x - 0.105}] $top
        rect metal1 [expr {$inv_n_x + 0.105}] [expr {$top - 1.36}] [expr {$inv_n_x + 0.335}] $top
        rect metal1 [expr {$inv_p_x - 0.335}] [expr {$top - 1.36}] [expr {$inv_p_x - 0.105}] $top
        rect metal1 [expr {$inv_n_x + 0.105}] [expr {$top - 1.36}] [expr {$inv_p_x - 0.105}] \
            [expr {$top - 1.04}]
        rect metal1 [expr {$inv_p_x + 0.105}] [expr {$top - 0.5}] [expr {$ntap_x + 0.2}] \
            [expr {$top - 0.2}]
        set xm [expr {($inv_n_x + $inv_p_x) / 2.0}]
        via1 $xm [expr {$top - 1.2}]
        rect metal2 [expr {$xm - 0.16}] [expr {$top - 1.36}] [expr {$xm + 0.16}] [expr {$top + 0.48}]
        rect metal2 [expr {$xm - 0.16}] [expr {$top + 0.16}] [expr {$go_x0 - 0.69}] [expr {$top + 0.48}]

        # Mgo_b, vbp to grp_b
        for {set i 0} {$i < $n} {incr i} {
            set x [expr {$go_x0 + $i * $switch_dx}]
            place $cell $x $origin
            rect metal1 [expr {$x - 0.335}] [expr {$y2 - 0.16}] [expr {$x - 0.105}] $top
            via1 [expr {$x - $sw_strap}] $y2
            rect metal1 [expr {$x + 0.105}] [expr {$y1 - 0.16}] [expr {$x + 0.335}] $top
            via1 [expr {$x + $sw_strap}] $y1
        }
        set go_last [expr {$go_x0 + ($n - 1) * $switch_dx}]
        rect metal1 [expr {$go_x0 - 1.05}] [expr {$top + 0.16}] [expr {$go_last + 0.145}] \
            [expr {$top + 0.39}]
        rect metal1 [expr {$go_x0 - 1.05}] [expr {$top + 0.16}] [expr {$go_x0 - 0.45}] \
            [expr {$top + 0.48}]
        via1 [expr {$go_x0 - 0.85}] [expr {$top + 0.32}]

        # tracks under the switches
        rect metal2 [lindex $ibias_bus 0] [expr {$y2 - 0.16}] [expr {$gd_last - 0.06}] [expr {$y2 + 0.16}]
        via2 [expr {[lindex $ibias_bus 0] + 0.5}] $y2
        rect metal2 [expr {$go_x0 - 0.38}] [expr {$y2 - 0.16}] [lindex $vbp_bus 1] [expr {$y2 + 0.16}]
        via2 [expr {[lindex $vbp_bus 0] + 0.5}] $y2
        rect metal2 [expr {$gd_x0 + 0.06}] [expr {$y1 - 0.16}] [expr {$col + 0.16}] [expr {$y1 + 0.16}]
        via1 $col $y1
        lassign [dict get $spans grp$b] low high
        rect metal1 [expr {$col - 0.16}] [expr {min($low, $y1) - 0.16}] [expr {$col + 0.16}] \
            [expr {max($high, $y1) + 0.16}]
    }

    # supply buses and well
    set lanes_top [expr {$array_y0 + 9 * $lane_h}]
    rect metal1 [lindex $vss_left 0] $array_y0 [lindex $vss_left 1] $lanes_top
    rect metal1 [lindex $vss_right 0] $array_y0 [lindex $vss_right 1] $lanes_top
    rect metal3 [lindex $ibias_bus 0] [lindex $ibias_y 0] [lindex $ibias_bus 1] \
        [expr {$array_y0 + 8 * $lane_h + $level2 + 0.3}]
    rect nwell [lindex $well 0] $array_y0 [lindex $well 1] [expr {$dio_top + 1.2}]
    tap n [expr {$ntap_x - 0.25}] [expr {$array_y0 + 0.8}] [expr {$ntap_x + 0.25}] \
        [expr {$dio_top + 0.8}]
    rect metal1 [expr {$ntap_x - 0.2}] [expr {$dio_top + 0.5}] [expr {$ntap_x + 0.2}] \
        [expr {$cap_y0 - 1.4}]

    # Mdio, vdd to vbp
    # the diffusion grows downwards, so the gate pad on top stays where it was
    place dtc_dac_dio $inv_p_x [expr {$dio_top - 0.12 - $dio_w / 2.0 + $pfet_top}]
    rect nwell $dio_well [expr {$dio_top - 2.0}] [lindex $well 1] [expr {$dio_top + 1.2}]
    set strap [expr {$dio_l / 2.0 + 0.145}]
    rect metal1 [expr {$inv_p_x + $strap - 0.115}] [expr {$dio_top - 0.5}] [expr {$ntap_x + 0.2}] \
        [expr {$dio_top - 0.2}]
    rect metal1 [expr {$inv_p_x - $strap - 0.115}] [expr {$dio_top - 1.3}] [expr {$inv_p_x - $strap + 0.115}] \
        [expr {$dio_top + 0.435}]
    # the drain joins the gate pad, filled down to the pad's foot so no notch is left beside it
    rect metal1 [expr {$inv_p_x - $strap - 0.115}] [expr {$dio_top + 0.085}] [expr {$inv_p_x + 0.145}] \
        [expr {$dio_top + 0.435}]
    via1 [expr {$inv_p_x - $strap}] [expr {$dio_top - 1.1}]
    rect metal2 [expr {$inv_p_x - $strap - 0.16}] [expr {$dio_top - 1.26}] [lindex $vbp_bus 1] \
        [expr {$dio_top - 0.94}]
    via2 [expr {[lindex $vbp_bus 0] + 0.5}] [expr {$dio_top - 1.1}]
    return $pins
}

proc dtc_dac::draw_cap {cell_top} {
    variable cap_x
    variable cap_y0
    variable ntap_x
    variable vbp_bus
    variable cap_h
    variable cap_top_straps

    set top [expr {$cap_y0 + $cap_h}]
    place dtc_dac_cap $cap_x [expr {$cap_y0 + $cap_h / 2.0}]

    # top plates to the vbp column
    foreach dx $cap_top_straps {
        rect metal4 [expr {$cap_x + $dx}] [expr {$top - 0.2}] [expr {$cap_x + $dx + 0.52}] \
            [expr {$top + 1.0}]
    }
    rect metal4 [expr {$cap_x + [lindex $cap_top_straps 0]}] [expr {$top + 0.4}] \
        [lindex $vbp_bus 1] [expr {$top + 1.0}]
    via3 [expr {[lindex $vbp_bus 0] + 0.5}] [expr {$top + 0.7}]

    # bottom plates to the well tie below and to the top edge
    via1 $ntap_x [expr {$cap_y0 - 1.6}]
    rect metal2 [expr {$ntap_x - 0.17}] [expr {$cap_y0 - 1.76}] [expr {$ntap_x + 0.17}] \
        [expr {$cap_y0 - 0.64}]
    via2 $ntap_x [expr {$cap_y0 - 0.8}]
    rect metal3 [expr {$cap_x - 12.0}] [expr {$cap_y0 - 1.1}] [expr {$ntap_x + 0.4}] \
        [expr {$cap_y0 + 1.0}]
    rect metal3 [expr {$cap_x - 11.5}] [expr {$top - 1.4}] [expr {$cap_x - 9.5}] $cell_top
}

# the kit's array joins its units only down each column: a met4 bar over the column straps takes
# the top plates to the vbp column, and a met3 band under the columns joins the bottom plates,
# which rise to a vdd pin on the top edge
proc dtc_dac::draw_decap {cell_top} {
    variable decap_nx
    variable decap_w
    variable decap_h
    variable decap_x0
    variable decap_gap
    variable decap_pitch
    variable decap_strap
    variable vbp_bus

    set xc [expr {$decap_x0 + $decap_w / 2.0}]
    set top [expr {$cell_top - $decap_gap}]
    set bottom [expr {$top - $decap_h}]
    place dtc_dac_decap $xc [expr {($top + $bottom) / 2.0}]
    for {set k 0} {$k < $decap_nx} {incr k} {
        set x [expr {$xc + ($k - ($decap_nx - 1) / 2.0) * $decap_pitch + $decap_strap}]
        rect metal4 $x [expr {$top - 0.2}] [expr {$x + 0.52}] [expr {$top + 1.0}]
    }
    rect metal4 [lindex $vbp_bus 0] [expr {$top + 0.4}] [expr {$x + 0.52}] [expr {$top + 1.0}]
    via3 [expr {[lindex $vbp_bus 0] + 0.5}] [expr {$top + 0.7}]
    rect metal3 $decap_x0 [expr {$bottom - 0.5}] [expr {$decap_x0 + $decap_w}] [expr {$bottom + 1.0}]
    rect metal3 [expr {$xc - 1.0}] [expr {$top - 1.0}] [expr {$xc + 1.0}] $cell_top
    return [list metal3 [expr {$xc - 1.0}] [expr {$cell_top - 0.3}] [expr {$xc + 1.0}] $cell_top]
}

proc dtc_dac {} {
    namespace upvar dtc_dac vbp_bus vbp_bus array_y0 array_y0 ibias_bus ibias_bus \
        cap_x cap_x ibias_y ibias_y level2 level2
    global dac_pins

    # no background checks while painting
    set drc_was [drc status]
    drc off
    dtc_dac::draw_cells
    load dtc_dac -quiet

    set sites [dtc_dac::assign]
    lassign [dtc_dac::draw_array $sites] sums spans ibias_col ring_r y_top
    set pins [dtc_dac::draw_lanes $spans]
    set cell_top [expr {$y_top + 1.5}]
    dtc_dac::draw_cap $cell_top
    set decap_pin [dtc_dac::draw_decap $cell_top]

    # ibias along the bottom, vbp and vdd at the top, vss on the right
    lassign $ibias_y y0 y1
    dtc_dac::rect metal2 0.0 $y0 [lindex $ibias_col 1] $y1
    dtc_dac::via2 [expr {[lindex $ibias_bus 0] + 0.5}] [expr {($y0 + $y1) / 2.0}]
    dtc_dac::rect metal3 [lindex $vbp_bus 0] [expr {$array_y0 + $level2 - 0.2}] [lindex $vbp_bus 1] \
        $cell_top
    dtc_dac::rect metal2 [lindex $vbp_bus 0] [expr {$cell_top - 0.6}] [lindex $vbp_bus 1] $cell_top
    dtc_dac::via2 [expr {[lindex $vbp_bus 0] + 0.5}] [expr {$cell_top - 0.3}]
    set vss_x [lindex $ring_r 1]
    dtc_dac::rect metal2 [lindex $ring_r 0] $array_y0 [expr {$vss_x + 1.2}] [expr {$y_top + 0.5}]
    for {set y [expr {$array_y0 + 0.25}]} {$y < $y_top + 0.5} {set y [expr {$y + 4.15}]} {
        dtc_dac::via1 [expr {([lindex $ring_r 0] + $vss_x) / 2.0}] $y
    }

    set edge_labels [list \
        ibias metal2 0.0 $y0 0.3 $y1 w \
        vbp metal2 [lindex $vbp_bus 0] [expr {$cell_top - 0.3}] [lindex $vbp_bus 1] $cell_top n \
        vdd metal3 [expr {$cap_x - 11.5}] [expr {$cell_top - 0.3}] [expr {$cap_x - 9.5}] $cell_top n \
        vss metal2 [expr {$vss_x + 0.9}] $array_y0 [expr {$vss_x + 1.2}] [expr {$y_top + 0.5}] e]
    foreach {net layer x1 y1 x2 y2 side} $edge_labels {
        box [dtc_dac::um $x1]um [dtc_dac::um $y1]um [dtc_dac::um $x2]um [dtc_dac::um $y2]um
        label $net $side $layer
        dict set pins $net [list $layer [dtc_dac::um [expr {($x1 + $x2) / 2.0}]] \
            [dtc_dac::um [expr {($y1 + $y2) / 2.0}]]]
    }
    lassign $decap_pin layer x1 y1 x2 y2
    box [dtc_dac::um $x1]um [dtc_dac::um $y1]um [dtc_dac::um $x2]um [dtc_dac::um $y2]um
    label vdd n $layer
    dict set pins vdd [list [dict get $pins vdd] [list $layer [dtc_dac::um [expr {($x1 + $x2) / 2.0}]] \
        [dtc_dac::um [expr {($y1 + $y2) / 2.0}]]]]
    set dac_pins $pins

    # centroids
    foreach net {dfix ofix grp0 grp1 grp2 grp3 grp4 grp5 grp6 grp7 grp8} {
        set sx 0.0
        set sy 0.0
        set points [dict get $sums $net]
        foreach p $points {
            set sx [expr {$sx + [lindex $p 0]}]
            set sy [expr {$sy + [lindex $p 1]}]
        }
        set n [llength $points]
        set dx [expr {round($sx / $n * 1e4) / 1e4}]
        set dy [expr {round($sy / $n * 1e4) / 1e4}]
        puts [format "dtc_dac %-5s %3d units, centroid offset %.4f %.4f um" $net $n $dx $dy]
    }
    select top cell
    if {$drc_was} {drc on}
    return $pins
}

namespace eval start {
    # magic internal units per um (magscale 1 2)
    variable per_um 200

    variable rail_w 0.60        ;# supply rail, wide enough for the top's via stack
    variable tap_w 0.41         ;# tap under a rail, licon 0.17 with 0.12 enclosure
    variable row_gap 0.40       ;# rail to the nearest device, rail strap clears the gate pad
    variable column_gap 0.34    ;# poly 0.21, diff 0.27 and met1 0.14 between columns
    variable riser_w 0.26       ;# met1 riser, encloses a 0.26 via1 landing
    variable riser_clear 0.145  ;# met1 spacing 0.14 on the 5 nm grid
    variable track_w 0.26       ;# met2 track, encloses the via1 landing
    variable track_pitch 0.46   ;# 0.26 track and 0.14 space with grid slack
    variable channel_margin 0.45 ;# row edge to first track, riser ends clear the far row
    variable edge_margin 1.10   ;# cell edge to the nearest column, past the ring's end strip
    variable offset_step 0.50   ;# drain riser shifted along its strap where a column holds two nets
    variable nwell_margin 0.30  ;# nwell past pdiff (0.18) and ntap (0.18)
    variable track_gap 0.50     ;# between two nets on one track, met2 0.14 past the via landings
    variable column_slack 0.05  ;# grid rounding of the turned device cells
    variable label_w 0.30       ;# pin label at a cell edge
    variable tap_inset 0.20     ;# tap strip ends inside the rail
    variable ring_gap 0.30      ;# device cell to the ring's strip, diff to tap 0.27
    variable ring_inset 0.30    ;# ring's end strips inside the cell edge, nwell 0.18 over ntap
}

# geometry helpers, in um

proc start::units {value} {
    variable per_um
    return [expr {int(round($value * $per_um))}]
}

proc start::um {value} {
    variable per_um
    return [expr {double($value) / $per_um}]
}

proc start::paint_rect {layer x1 y1 x2 y2} {
    box values [units [expr {min($x1, $x2)}]] [units [expr {min($y1, $y2)}]] \
        [units [expr {max($x1, $x2)}]] [units [expr {max($y1, $y2)}]]
    paint $layer
}

proc start::label_rect {name layer x1 y1 x2 y2} {
    box values [units $x1] [units $y1] [units $x2] [units $y2]
    label $name c $layer
}

# via1 landing centred on (x, y), met1 and met2 over it
proc start::via1 {x y} {
    set half 0.13
    paint_rect metal1 [expr {$x - $half}] [expr {$y - $half - 0.03}] [expr {$x + $half}] [expr {$y + $half + 0.03}]
    paint_rect metal2 [expr {$x - $half - 0.03}] [expr {$y - $half}] [expr {$x + $half + 0.03}] [expr {$y + $half}]
    paint_rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# device cells

# draws one kit transistor (one finger, no guard ring, gate contact on one end) in its own
# cell and records the places of its contacts in the cell's coordinates
proc start::device {type w l} {
    variable devices
    set name [format "dtc_start_%sfet_w%d_l%d" $type [expr {int(round($w * 100))}] [expr {int(round($l * 100))}]]
    if {[info exists devices($name)]} {
        return $name
    }
    load $name -quiet
    set parameters [sky130::sky130_fd_pr__${type}fet_01v8_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf 1
    dict set parameters guard 0
    dict set parameters topc 1
    dict set parameters botc 0
    sky130::sky130_fd_pr__${type}fet_01v8_draw $parameters

    select top cell
    set cell [box values]
    set found [dict create cell $cell]
    foreach {key layer} [list gate polycont contact ${type}diffc diff ${type}diff] {
        select clear
        box values {*}$cell
        select area $layer
        dict set found $key [select bbox]
    }
    select clear
    set devices($name) $found
    return $name
}

# places a device turned so that its gate contact is on the left, its original left diffusion
# contact below and its right one above; returns the parent's shapes of its terminals in um
proc start::place_device {name gate_x origin_y} {
    variable devices
    set found $devices($name)
    lassign [dict get $found cell] cx1 cy1 cx2 cy2
    lassign [dict get $found gate] gx1 gy1 gx2 gy2
    lassign [dict get $found contact] kx1 ky1 kx2 ky2
    lassign [dict get $found diff] dx1 dy1 dx2 dy2

    # turned by 270: X = ox - y, Y = oy + x
    set oy [units $origin_y]
    set ox [expr {[units $gate_x] + ($gy1 + $gy2) / 2}]
    box values [expr {$ox - $cy2}] [expr {$oy + $cx1}] [expr {$ox - $cy2}] [expr {$oy + $cx1}]
    getcell $name 270

    set contact 34
    set shape [dict create]
    dict set shape bbox [list [um [expr {$ox - $cy2}]] [um [expr {$oy + $cx1}]] [um [expr {$ox - $cy1}]] [um [expr {$oy + $cx2}]]]
    dict set shape pad [list [um [expr {$ox - $gy2 - 6}]] [um [expr {$oy + $gx1 - 12}]] [um [expr {$ox - $gy1 + 6}]] [um [expr {$oy + $gx2 + 12}]]]
    set sx1 [um [expr {$ox - $ky2 - 12}]]
    set sx2 [um [expr {$ox - $ky1 + 12}]]
    dict set shape low [list $sx1 [um [expr {$oy + $kx1 - 6}]] $sx2 [um [expr {$oy + $kx1 + $contact + 6}]]]
    dict set shape high [list $sx1 [um [expr {$oy + $kx2 - $contact - 6}]] $sx2 [um [expr {$oy + $kx2 + 6}]]]
    dict set shape diff [list [um [expr {$ox - $dy2}]] [um [expr {$oy + $dx1}]] [um [expr {$ox - $dy1}]] [um [expr {$oy + $dx2}]]]
    return $shape
}

# rows

# one row of columns: each column holds devices given as
# {instance type w l drain gate source ?drain_offset?}, the drain on the channel side
proc start::column_widths {columns} {
    variable riser_w
    variable riser_clear
    variable column_slack
    set widths {}
    foreach column $columns {
        set width 0
        foreach device $column {
            lassign $device instance type w l
            set name [device $type $w $l]
            set found $start::devices($name)
            lassign [dict get $found cell] cx1 cy1 cx2 cy2
            lassign [dict get $found gate] gx1 gy1 gx2 gy2
            # gate riser centre to the right end of the device or of its source riser
            set right [um [expr {($gy1 + $gy2) / 2 - $cy1}]]
            set right [expr {$right + $riser_clear + $riser_w + $column_slack}]
            set width [expr {max($width, $right + $riser_w / 2.0)}]
        }
        lappend widths $width
    }
    return $widths
}

# one device row, its rail up or down from it; returns the pins {net x1 x2 y} that the
# channel must reach, y being the far end of the riser
proc start::draw_row {columns widths x0 origin_y rail_net rail_y toward_rail} {
    variable riser_w
    variable riser_clear
    variable column_gap
    variable offset_step
    set pins {}
    set x $x0
    foreach column $columns width $widths {
        set gate_x [expr {$x + $riser_w / 2.0}]
        foreach device $column {
            lassign $device instance type w l drain gate source offset
            if {$offset eq ""} {set offset 0}
            set name [device $type $w $l]
            set shape [place_device $name $gate_x $origin_y]
            if {$toward_rail eq "down"} {
                set rail_strap [dict get $shape low]
                set channel_strap [dict get $shape high]
            } else {
                set rail_strap [dict get $shape high]
                set channel_strap [dict get $shape low]
            }

            # gate riser clear of the channel side strap, a little wider than the pad
            lassign [dict get $shape pad] px1 py1 px2 py2
            lassign $channel_strap sx1 sy1 sx2 sy2
            set right [expr {min($px2 + ($riser_w - ($px2 - $px1)) / 2.0, $sx1 - $riser_clear)}]
            set left [expr {$right - $riser_w}]
            if {$left > $px2 - 0.1} {
                error "gate riser of $instance misses its pad"
            }
            lappend pins [list $gate $left $right [expr {($py1 + $py2) / 2.0}]]

            # drain riser on the channel side strap
            set left [expr {$sx1 + $offset * $offset_step}]
            if {$left + $riser_w > $sx2 + 1e-6} {
                error "drain riser of $instance runs past its strap"
            }
            set far [expr {$toward_rail eq "down" ? $sy1 : $sy2}]
            lappend pins [list $drain $left [expr {$left + $riser_w}] $far]

            # source to the rail, or by a riser past the right end
            lassign $rail_strap rx1 ry1 rx2 ry2
            if {$source eq $rail_net} {
                paint_rect metal1 $rx1 $ry1 $rx2 $rail_y
            } else {
                set left [expr {max($rx2, $sx2) + $riser_clear}]
                paint_rect metal1 $rx1 $ry1 [expr {$left + $riser_w}] $ry2
                set far [expr {$toward_rail eq "down" ? $ry1 : $ry2}]
                lappend pins [list $source $left [expr {$left + $riser_w}] $far]
            }
        }
        set x [expr {$x + $width + $column_gap}]
    }
    return $pins
}

# left-edge track assignment; nets listed in exits reach the cell's left or right edge
proc start::assign_tracks {pins exits x_left x_right} {
    variable track_gap
    set span [dict create]
    foreach pin $pins {
        lassign $pin net x1 x2
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
        } else {
            dict set span $net [list $x1 $x2]
        }
    }
    dict for {net side} $exits {
        if {![dict exists $span $net]} continue
        lassign [dict get $span $net] a b
        if {$side eq "left"} {set a $x_left} else {set b $x_right}
        dict set span $net [list $a $b]
    }
    set order [lsort -real -index 1 [lmap {net range} $span {list $net {*}$range}]]
    set ends {}
    set tracks [dict create]
    foreach item $order {
        lassign $item net a b
        set index -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + $track_gap < $a} {set index $t; break}
        }
        if {$index < 0} {
            lappend ends $b
            set index [expr {[llength $ends] - 1}]
        } else {
            lset ends $index $b
        }
        dict set tracks $net [list $index $a $b]
    }
    return [list $tracks [llength $ends]]
}

# met2 tracks and met1 risers of one channel; rejects risers of two nets that would touch
proc start::draw_channel {pins tracks track_y} {
    variable track_w
    set half [expr {$track_w / 2.0}]
    set risers {}
    dict for {net track} $tracks {
        lassign $track index a b
        set y [dict get $track_y $index]
        paint_rect metal2 [expr {$a - 0.03}] [expr {$y - $half}] [expr {$b + 0.03}] [expr {$y + $half}]
    }
    foreach pin $pins {
        lassign $pin net x1 x2 from
        set y [dict get $track_y [lindex [dict get $tracks $net] 0]]
        set end [expr {$y > $from ? $y + 0.16 : $y - 0.16}]
        paint_rect metal1 $x1 $from $x2 $end
        via1 [expr {($x1 + $x2) / 2.0}] $y
        lappend risers [list $net $x1 $x2 [expr {min($from, $end)}] [expr {max($from, $end)}]]
    }
    foreach first $risers {
        foreach second $risers {
            lassign $first net_a ax1 ax2 ay1 ay2
            lassign $second net_b bx1 bx2 by1 by2
            if {$net_a eq $net_b} continue
            if {$ax1 < $bx2 + 0.14 && $bx1 < $ax2 + 0.14 && $ay1 < $by2 + 0.14 && $by1 < $ay2 + 0.14} {
                error "risers of $net_a and $net_b touch: $first / $second"
            }
        }
    }
}

# supply rail on met1 over its tap strip
proc start::rail {net y x1 x2} {
    variable rail_w
    variable tap_w
    variable tap_inset
    variable label_w
    set centre [expr {$y + $rail_w / 2.0}]
    set a [expr {$x1 + $tap_inset}]
    set b [expr {$x2 - $tap_inset}]
    paint_rect metal1 $x1 $y $x2 [expr {$y + $rail_w}]
    tap_strip [expr {$net eq "vss" ? "psd" : "nsd"}] $a [expr {$centre - $tap_w / 2.0}] $b [expr {$centre + $tap_w / 2.0}]
    paint_rect viali [expr {$a + 0.12}] [expr {$centre - 0.085}] [expr {$b - 0.12}] [expr {$centre + 0.085}]
    label_rect $net metal1 $x1 $y [expr {$x1 + $label_w}] [expr {$y + $rail_w}]
    dict lappend start::pins $net [list metal1 $x1 $y $x2 [expr {$y + $rail_w}]]
}

# tap strip with licon and li along its length (licon 0.17, li 0.04 and tap 0.12 past it);
# met1 risers cross it freely
proc start::tap_strip {type x1 y1 x2 y2 {inset 0.12}} {
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    paint_rect $type $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        paint_rect locali [expr {$x1 + 0.04}] [expr {$c - 0.085}] [expr {$x2 - 0.04}] [expr {$c + 0.085}]
        paint_rect $contact [expr {$x1 + $inset}] [expr {$c - 0.085}] [expr {$x2 - $inset}] [expr {$c + 0.085}]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        paint_rect locali [expr {$c - 0.085}] [expr {$y1 + 0.04}] [expr {$c + 0.085}] [expr {$y2 - 0.04}]
        paint_rect $contact [expr {$c - 0.085}] [expr {$y1 + $inset}] [expr {$c + 0.085}] [expr {$y2 - $inset}]
    }
}

# closes the ring of a device row: the strip at ring_y on the channel side and the two ends,
# which run into the rail's own strip at rail_centre
proc start::ring {type width rail_centre ring_y} {
    variable tap_w
    variable ring_inset
    set top [expr {$ring_y + $tap_w}]
    tap_strip $type $ring_inset $ring_y [expr {$width - $ring_inset}] $top
    set a [expr {min($rail_centre, $ring_y)}]
    set b [expr {max($rail_centre, $top)}]

    # end strips take their contacts only between the two long strips, so no cuts overlap
    set inset [expr {$tap_w + 0.2}]
    tap_strip $type $ring_inset $a [expr {$ring_inset + $tap_w}] $b $inset
    tap_strip $type [expr {$width - $ring_inset - $tap_w}] $a [expr {$width - $ring_inset}] $b $inset
}

# the start part

# columns in signal order from div; a trailing 1 moves a pMOS drain riser along its strap,
# clear of the nMOS riser of another net below it
proc start::columns_start {} {
    return {
        {{Minn n 1 0.15 div_b div vss} {Minp p 2 0.15 div_b div vdd}}
        {{Mbufn n 1 0.15 div_d div_b vss} {Mbufp p 2 0.15 div_d div_b vdd}}
        {{Mdl1n n 0.42 0.5 dl1 div_d vss} {Mdl1p p 0.84 0.5 dl1 div_d vdd}}
        {{Mdl2n n 0.42 0.5 dl2 dl1 vss} {Mdl2p p 0.84 0.5 dl2 dl1 vdd}}
        {{Mdl3n n 0.42 0.5 dl3 dl2 vss} {Mdl3p p 0.84 0.5 dl3 dl2 vdd}}
        {{Medgena n 1 0.15 set_b div_d xedge_mid} {Medgepa p 1 0.15 set_b div_d vdd}}
        {{Medgenb n 1 0.15 xedge_mid dl3 vss} {Medgepb p 1 0.15 set_b dl3 vdd 1}}
        {{Mlqna n 1 0.15 q set_b xlq_mid} {Mlqpa p 1 0.15 q set_b vdd}}
        {{Mlqnb n 1 0.15 xlq_mid qb vss} {Mlqpb p 1 0.15 q qb vdd 1}}
        {{Mlqbna n 1 0.15 qb q xlqb_mid} {Mlqbpa p 1 0.15 qb q vdd}}
        {{Mlqbnb n 1 0.15 xlqb_mid rst_b vss} {Mlqbpb p 1 0.15 qb rst_b vdd 1}}
        {{Mr3n n 0.42 3 rst_b r2 vss} {Mr3p p 0.84 0.15 rst_b r2 vdd}}
        {{Mr2n n 0.42 0.15 r2 r1 vss} {Mr2p p 0.42 2 r2 r1 vdd}}
        {{Mr1n n 0.42 0.5 r1 fb vss} {Mr1p p 0.84 0.5 r1 fb vdd}}
        {{Mkn n 6 0.15 clear q vss} {Mkp p 6 0.15 clear q vdd}}
        {{Md1n n 0.42 0.15 d1 q vss} {Md1p p 0.84 0.15 d1 q vdd}}
        {{Md2n n 1 0.15 d2 d1 vss} {Md2p p 2 0.15 d2 d1 vdd}}
        {{Mdrvn n 3 0.15 in0 d2 vss} {Mdrvp p 3 0.15 in0 d2 vdd}}
    }
}

proc start::columns_code {} {
    # second stage widths follow the load each bit drives
    set second_n {0.42 0.42 0.42 0.84 1.68 3.36 3.36 3.36}
    set columns {}
    for {set b 0} {$b < 8} {incr b} {
        set wn [lindex $second_n $b]
        set wp [expr {2 * $wn}]
        lappend columns [list [list Mcb1_${b}n n 0.42 0.15 cbb$b code$b vss] [list Mcb1_${b}p p 0.84 0.15 cbb$b code$b vdd]]
        lappend columns [list [list Mcb2_${b}n n $wn 0.15 cb$b cbb$b vss] [list Mcb2_${b}p p $wp 0.15 cb$b cbb$b vdd]]
    }
    return $columns
}

# one half of a column list, by type
proc start::half {columns type} {
    set result {}
    foreach column $columns {
        set devices {}
        foreach device $column {
            if {[lindex $device 1] eq $type} {lappend devices $device}
        }
        lappend result $devices
    }
    return $result
}

# extent of a row of devices about their origin line, from the device cells alone
proc start::row_extent {columns} {
    set below 0
    set above 0
    foreach column $columns {
        foreach device $column {
            lassign $device instance type w l
            set name [device $type $w $l]
            lassign [dict get $start::devices($name) cell] cx1 cy1 cx2 cy2
            set below [expr {max($below, -[um $cx1])}]
            set above [expr {max($above, [um $cx2])}]
        }
    }
    return [list $below $above]
}

# pins of a row drawn in a scratch cell, to size the channel before the real placement
proc start::channel_tracks {columns x0 exits x_right} {
    set widths [column_widths $columns]
    load dtc_start_scratch -quiet
    set n_pins [draw_row [half $columns n] $widths $x0 0 vss -100 down]
    set p_pins [draw_row [half $columns p] $widths $x0 0 vdd 100 up]
    return [assign_tracks [concat $n_pins $p_pins] $exits 0 $x_right]
}

# one row pair: rail, nMOS row, channel, pMOS row, shared rail. With flip the pMOS row comes
# first above the shared rail. Returns the top of the far rail.
proc start::row_pair {columns exits y0 flip width} {
    variable rail_w
    variable row_gap
    variable track_pitch
    variable channel_margin
    variable edge_margin
    variable nwell_margin
    variable tap_w
    variable ring_gap
    variable ring_inset

    lassign [channel_tracks $columns $edge_margin $exits $width] tracks count
    load dtc_start
    set widths [column_widths $columns]
    set n_columns [half $columns n]
    set p_columns [half $columns p]
    lassign [row_extent $n_columns] n_below n_above
    lassign [row_extent $p_columns] p_below p_above
    set channel_h [expr {2 * $channel_margin + max(0, $count - 1) * $track_pitch}]

    # each device row sits in a ring of taps: its rail's strip, a strip on the channel side
    # and one at each end
    if {!$flip} {
        # vss rail at y0, pMOS row under the vdd rail at the top
        set n_origin [expr {$y0 + $rail_w + $row_gap + $n_below}]
        set n_ring [expr {$n_origin + $n_above + $ring_gap}]
        set channel_low [expr {$n_ring + $tap_w}]
        set p_ring [expr {$channel_low + $channel_h}]
        set p_origin [expr {$p_ring + $tap_w + $ring_gap + $p_below}]
        set second_rail_y [expr {$p_origin + $p_above + $row_gap}]
        set n_pins [draw_row $n_columns $widths $edge_margin $n_origin vss [expr {$y0 + $rail_w}] down]
        set p_pins [draw_row $p_columns $widths $edge_margin $p_origin vdd $second_rail_y up]
        rail vss $y0 0 $width
        ring psd $width [expr {$y0 + $rail_w / 2.0}] $n_ring
        ring nsd $width [expr {$second_rail_y + $rail_w / 2.0}] $p_ring
        set top [expr {$second_rail_y + $rail_w}]
        set well_low [expr {$p_ring - $nwell_margin}]
        set well_high $top
    } else {
        # vdd rail shared at y0, pMOS row above it, vss rail on top
        set p_origin [expr {$y0 + $rail_w + $row_gap + $p_below}]
        set p_ring [expr {$p_origin + $p_above + $ring_gap}]
        set channel_low [expr {$p_ring + $tap_w}]
        set n_ring [expr {$channel_low + $channel_h}]
        set n_origin [expr {$n_ring + $tap_w + $ring_gap + $n_below}]
        set second_rail_y [expr {$n_origin + $n_above + $row_gap}]
        set p_pins [draw_row $p_columns $widths $edge_margin $p_origin vdd [expr {$y0 + $rail_w}] down]
        set n_pins [draw_row $n_columns $widths $edge_margin $n_origin vss $second_rail_y up]
        rail vss $second_rail_y 0 $width
        ring nsd $width [expr {$y0 + $rail_w / 2.0}] $p_ring
        ring psd $width [expr {$second_rail_y + $rail_w / 2.0}] $n_ring
        set top [expr {$second_rail_y + $rail_w}]
        set well_low $y0
        set well_high [expr {$p_ring + $tap_w + $nwell_margin}]
    }
    set track_y [dict create]
    for {set t 0} {$t < $count} {incr t} {
        dict set track_y $t [expr {$channel_low + $channel_margin + $t * $track_pitch}]
    }
    draw_channel [concat $n_pins $p_pins] $tracks $track_y
    paint_rect nwell 0 $well_low $width $well_high

    # port labels where the tracks meet the cell's edges
    dict for {net side} $exits {
        set y [dict get $track_y [lindex [dict get $tracks $net] 0]]
        set x [expr {$side eq "left" ? 0 : $width - $start::label_w}]
        set half [expr {$start::track_w / 2.0}]
        set rect [list $x [expr {$y - $half}] [expr {$x + $start::label_w}] [expr {$y + $half}]]
        label_rect $net metal2 {*}$rect
        dict lappend start::pins $net [list metal2 {*}$rect]
    }
    return $top
}

proc start::row_width {columns} {
    variable column_gap
    variable edge_margin
    set width [expr {2 * $edge_margin - $column_gap}]
    foreach w [column_widths $columns] {
        set width [expr {$width + $w + $column_gap}]
    }
    return $width
}

proc dtc_start {} {
    set code [start::columns_code]
    set path [start::columns_start]
    set code_exits [dict create]
    for {set b 0} {$b < 8} {incr b} {
        dict set code_exits code$b left
        dict set code_exits cb$b right
    }
    set path_exits [dict create div left in0 right clear right fb right]
    set width [expr {max([start::row_width $code], [start::row_width $path])}]

    set start::pins [dict create]
    load dtc_start -quiet
    snap internal
    set vdd_y [start::row_pair $code $code_exits 0 0 $width]
    start::rail vdd [expr {$vdd_y - $start::rail_w}] 0 $width
    start::row_pair $path $path_exits [expr {$vdd_y - $start::rail_w}] 1 $width
    cellname delete dtc_start_scratch
    set ::start_pins $start::pins
    return $start::pins
}

# top cell

namespace eval top {
    variable guard_w 0.60       ;# ptap guard ring: tap 0.41, li and met1 over it
    variable band_w 2.00        ;# supply band, met5 1.6 and via4 1.18 with room
    variable band_gap 0.60      ;# between bands, met4 0.4 beside wide metal
    variable part_gap 1.00      ;# band or strap to a part
    variable wire_w 0.26        ;# met2 wire, encloses via1
    variable wire_pitch 0.60    ;# 0.26 wire, 0.14 space, room for via landings
    variable supply_w 0.60      ;# met3 supply spur, met3 0.3
    variable edge_reach 2.00    ;# a part's pin this close to an edge belongs to that edge
    variable rise_step 0.05     ;# search step of the start part's height over the chain's
    variable rise_steps 300     ;# up to 15 um
    variable guard_gap 0.40     ;# guard ring to the vss band
    variable track_offset 0.80  ;# dac top to the fb track, room for the dac's via landings
    variable strap_offset 0.70  ;# vbp track to the vss strap
    variable gap_margin 0.80    ;# part edge to the nearest vertical of the gap
    variable fb_offset 1.00     ;# chain's right end to the fb riser
    variable stub_len 2.00      ;# port stub of a part not drawn yet
    variable gap_slack 0.05     ;# wires of two nets this much beyond a pitch apart never touch
    variable ports {div code0 code1 code2 code3 code4 code5 code6 code7 gain0 gain1 gain2 gain3
        gain4 gain5 gain6 gain7 gain8 ibias fb vdd vss}
}

proc top::paint_rect {layer x1 y1 x2 y2} {
    start::paint_rect $layer $x1 $y1 $x2 $y2
}

# vias between two metals at (x, y), with square landings of size w on every metal
proc top::stack {x y from to {w 0.6}} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4}
    set a [lsearch $metals $from]
    set b [lsearch $metals $to]
    if {$a > $b} {lassign [list $a $b] b a}
    # smallest via of each kind is 0.26, 0.28, 0.32 and 1.18, landings 0.06 (0.12 on met5) larger
    # via4 needs met4 and met5 of 1.6, the metals below only what their vias need
    set smallest {0.13 0.14 0.16 0.59}
    set h [expr {max($w / 2.0, 0.22)}]
    for {set i $a} {$i <= $b} {incr i} {
        set m [expr {$i >= 3 && $b == 4 ? max($h, 0.8) : $h}]
        paint_rect [lindex $metals $i] [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    }
    for {set i $a} {$i < $b} {incr i} {
        set m [expr {$i == 3 ? max($h, 0.8) - 0.12 : $h - 0.06}]
        set v [expr {max($m, [lindex $smallest $i])}]
        paint_rect [lindex $vias $i] [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }
}

# wire between two points, horizontal or vertical
proc top::wire {layer x1 y1 x2 y2 {w ""}} {
    if {$w eq ""} {set w $top::wire_w}
    set h [expr {$w / 2.0}]
    paint_rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# pin records of a part, one or a list of them per net: {layer x1 y1 x2 y2} or a point
# {layer x y}, which stands for a landing of 0.26 um about it
proc top::rects {value} {
    if {[llength $value] in {3 5} && [llength [lindex $value 0]] == 1} {
        set value [list $value]
    }
    set result {}
    foreach rect $value {
        set layer [lsearch -inline -not -regexp $rect {^-?[0-9.eE+-]+$}]
        set numbers [lsearch -all -inline -regexp $rect {^-?[0-9.eE+-]+$}]
        if {$layer eq ""} continue
        if {[llength $numbers] == 2} {
            lassign $numbers x y
            set numbers [list [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
        }
        if {[llength $numbers] != 4} continue
        lassign $numbers x1 y1 x2 y2
        lappend result [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    }
    return $result
}

# a part's pins moved into the top cell
proc top::pins_at {pins dx dy} {
    set result [dict create]
    dict for {net value} $pins {
        foreach rect [rects $value] {
            lassign $rect layer x1 y1 x2 y2
            dict lappend result $net [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    return $result
}

proc top::pin {pins net} {
    if {![dict exists $pins $net]} {return ""}
    return [lindex [dict get $pins $net] 0]
}

proc top::note {text} {
    error "dtc top: $text"
}

# bounding box of a cell in um, or empty for a cell with nothing in it
proc top::cell_box {name} {
    load $name
    select top cell
    set b [box values]
    load dtc
    if {[lindex $b 0] == [lindex $b 2]} {return ""}
    return [lmap v $b {start::um $v}]
}

# places a part with its lower left corner at (x, y); returns its box in the top cell
proc top::place {name x y} {
    if {![exists $name]} {return ""}
    set b [cell_box $name]
    if {$b eq ""} {return ""}
    box values [start::units $x] [start::units $y] [start::units $x] [start::units $y]
    getcell $name
    lassign $b x1 y1 x2 y2
    return [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}] [expr {$x - $x1}] [expr {$y - $y1}]]
}

# a landing on a pin of any metal, reached on met2 at (x, y)
proc top::land {rect x y} {
    lassign $rect layer
    if {$layer eq "metal2"} {
        top::paint_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } elseif {$layer in {metal1 metal3}} {
        stack $x $y metal2 $layer 0.32
    } else {
        note "pin on $layer at $x $y is not reached"
    }
}

proc top::exists {name} {
    return [expr {[lsearch -exact [cellname list allcells] $name] >= 0}]
}

# port label on a met2 wire end at the block's left or right edge
proc top::port {net x y} {
    variable labelled
    set w $start::label_w
    set h [expr {$start::track_w / 2.0}]
    start::label_rect $net metal2 $x [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    lappend labelled $net
}

proc top::centre {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ptap guard ring round the block
proc top::guard_ring {x1 y1 x2 y2} {
    variable guard_w
    set g $guard_w
    set t [expr {($g - 0.41) / 2.0}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $g}] $x1 [expr {$y2 - $g}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $g}] $y2 [expr {$x2 - $g}] $y1 $x2 $y2] {
        paint_rect metal1 $a $b $c $d
        paint_rect psd [expr {$a + $t}] [expr {$b + $t}] [expr {$c - $t}] [expr {$d - $t}]
        paint_rect locali [expr {$a + $t + 0.04}] [expr {$b + $t + 0.04}] [expr {$c - $t - 0.04}] [expr {$d - $t - 0.04}]
    }
    # contacts in strips that stop short of the corners
    set m [expr {$g / 2.0}]
    set c 0.085
    foreach {a b c2 d} [list [expr {$x1 + 1}] [expr {$y1 + $m - $c}] [expr {$x2 - 1}] [expr {$y1 + $m + $c}] \
                            [expr {$x1 + 1}] [expr {$y2 - $m - $c}] [expr {$x2 - 1}] [expr {$y2 - $m + $c}] \
                            [expr {$x1 + $m - $c}] [expr {$y1 + 1}] [expr {$x1 + $m + $c}] [expr {$y2 - 1}] \
                            [expr {$x2 - $m - $c}] [expr {$y1 + 1}] [expr {$x2 - $m + $c}] [expr {$y2 - 1}]] {
        paint_rect psc $a $b $c2 $d
        paint_rect viali $a $b $c2 $d
    }
}

# ring of one metal, w wide, just inside a box
proc top::ring {layer x1 y1 x2 y2 w} {
    paint_rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
    paint_rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
    paint_rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
    paint_rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
}

# a supply pin of a part joined to its band or strap: met3 spur outward, stack at the band
proc top::supply {net rect direction target} {
    variable supply_w
    lassign $rect layer x1 y1 x2 y2
    lassign [centre $rect] x y
    set w [expr {max(0.32, min($supply_w, min($x2 - $x1, $y2 - $y1)))}]
    if {$layer ne "metal3"} {
        stack $x $y $layer metal3 $w
    }
    switch -- $direction {
        left - right {set tx $target; set ty $y}
        up - down {set tx $x; set ty $target}
    }
    wire metal3 $x $y $tx $ty $supply_w
    set top_metal [expr {$net eq "vdd" ? "metal5" : "metal4"}]
    stack $tx $ty metal3 $top_metal $supply_w
}

# order of the gap's verticals so that no wire to the start part crosses one to the chain
proc top::gap_order {nets {noting 1}} {
    variable wire_pitch
    variable gap_slack
    set before [dict create]
    foreach a $nets {
        dict set before [dict get $a net] {}
    }
    foreach a $nets {
        foreach b $nets {
            if {$a eq $b} continue
            set ys [dict get $a start_y]
            set yc [dict get $b chain_y]
            if {$ys eq "" || $yc eq ""} continue
            if {abs($ys - $yc) < $wire_pitch + $gap_slack} {
                dict lappend before [dict get $b net] [dict get $a net]
            }
        }
    }
    set order {}
    set left [dict keys $before]
    while {[llength $left]} {
        set progress 0
        foreach net $left {
            set ready 1
            foreach other [dict get $before $net] {
                if {$other ni $order} {set ready 0}
            }
            if {$ready} {
                lappend order $net
                set left [lsearch -all -inline -not -exact $left $net]
                set progress 1
            }
        }
        if {!$progress} {
            if {$noting} {note "gap wires of [join $left {, }] cross whatever the order; they are left out"}
            return ""
        }
    }
    return $order
}

# wires that cross the gap between the start part and the chain, with the y of each end
proc top::gap_nets {gap_nets start_pins chain_pins chain_left has_fb noting} {
    variable edge_reach
    set nets {}
    foreach net $gap_nets {
        set start_rect [pin $start_pins $net]
        set chain_rect [pin $chain_pins $net]
        set start_y ""
        set chain_y ""
        if {$start_rect ne ""} {set start_y [lindex [centre $start_rect] 1]}
        if {$chain_rect ne ""} {
            if {$net eq "vbp" && [lindex $chain_rect 1] > $chain_left + $edge_reach} continue
            set chain_y [lindex [centre $chain_rect] 1]
        }
        if {$net eq "fb"} {
            if {!$has_fb} continue
            set chain_y ""
        } elseif {$net eq "vbp"} {
            if {$chain_y eq ""} continue
        } elseif {$start_y eq "" || $chain_y eq ""} {
            if {$noting} {note "net $net not joined: start pin '$start_rect', chain pin '$chain_rect'"}
            continue
        }
        lappend nets [dict create net $net start_y $start_y chain_y $chain_y start_rect $start_rect chain_rect $chain_rect]
    }
    return $nets
}

proc dtc {} {
    set g $top::guard_w
    set bw $top::band_w
    set bg $top::band_gap
    set pg $top::part_gap
    set pitch $top::wire_pitch
    set top::notes {}
    set top::labelled {}

    # bands from the edge inward: guard ring, vss (met4), vdd (met5)
    set vss_band [expr {$g + $top::guard_gap}]
    set vdd_band [expr {$vss_band + $bw + $bg}]
    set inner [expr {$vdd_band + $bw + $pg}]

    load dtc -quiet
    snap internal

    # parts: dac at the bottom, start and chain above the middle straps
    set dac [top::place dtc_dac $inner $inner]
    set dac_top [expr {$dac eq "" ? $inner : [lindex $dac 3]}]
    set fb_track [expr {$dac_top + $top::track_offset}]
    set vbp_track [expr {$fb_track + $pitch}]
    set vss_strap [expr {$vbp_track + $top::strap_offset}]
    set vdd_strap [expr {$vss_strap + $bw + $bg}]
    set upper [expr {$vdd_strap + $bw + $pg}]

    lassign [top::cell_box dtc_start] bx1 by1 bx2 by2
    set sx2 [expr {$inner + $bx2 - $bx1}]
    set gap_nets {in0 clear cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 fb vbp}
    set gap_left [expr {$sx2 + $top::gap_margin}]
    set chain_x [expr {$gap_left + [llength $gap_nets] * $pitch + $top::gap_margin}]
    set chain [top::place dtc_chain $chain_x $upper]
    set chain_pins [dict create]
    if {$chain ne ""} {
        lassign $chain cx1 cy1 cx2 cy2 cdx cdy
        set chain_pins [top::pins_at [expr {[info exists ::chain_pins] ? $::chain_pins : {}}] $cdx $cdy]
    } else {
        top::note "no dtc_chain cell: the chain and its wires are missing"
        lassign [list $chain_x $upper $chain_x $upper] cx1 cy1 cx2 cy2
    }
    set has_fb [expr {[top::pin $chain_pins fb] ne ""}]

    # the start part rises until no wire to it crosses a wire to the chain in the gap
    set rise 0.0
    for {set step 0} {$step <= $top::rise_steps} {incr step} {
        set rise [expr {$step * $top::rise_step}]
        set trial [top::pins_at $::start_pins [expr {$inner - $bx1}] [expr {$upper + $rise - $by1}]]
        if {[top::gap_order [top::gap_nets $gap_nets $trial $chain_pins $cx1 $has_fb 0] 0] ne ""} break
    }
    if {$step > $top::rise_steps} {top::note "no height of the start part keeps the gap's wires apart"}
    puts [format "dtc: start part %.2f um above the chain's bottom" $rise]
    set start [top::place dtc_start $inner [expr {$upper + $rise}]]
    lassign $start sx1 sy1 sx2 sy2 sdx sdy
    set start_pins [top::pins_at $::start_pins $sdx $sdy]
    set dac_pins [dict create]
    if {$dac ne ""} {
        lassign $dac dx1 dy1 dx2 dy2 ddx ddy
        set dac_pins [top::pins_at [expr {[info exists ::dac_pins] ? $::dac_pins : {}}] $ddx $ddy]
    } else {
        top::note "no dtc_dac cell: the dac and its wires are missing"
        lassign [list $inner $inner $inner $inner] dx1 dy1 dx2 dy2
    }

    # block outline
    set right_inner [expr {max($cx2 + $top::fb_offset + $pitch, $dx2, $sx2) + $pg}]
    set width [expr {$right_inner + $bw + $bg + $bw + $top::guard_gap + $g}]
    set height [expr {max($sy2, $cy2) + $pg + $bw + $bg + $bw + $top::guard_gap + $g}]
    set vss_far [expr {$width - $vss_band}]
    set vdd_far [expr {$width - $vdd_band}]
    set vss_top [expr {$height - $vss_band}]
    set vdd_top [expr {$height - $vdd_band}]

    top::guard_ring 0 0 $width $height
    top::ring metal4 $vss_band $vss_band $vss_far $vss_top $bw
    top::ring metal5 $vdd_band $vdd_band $vdd_far $vdd_top $bw
    top::paint_rect metal4 $vss_band $vss_strap $vss_far [expr {$vss_strap + $bw}]
    top::paint_rect metal5 $vdd_band $vdd_strap $vdd_far [expr {$vdd_strap + $bw}]

    # start rails: met1 out to the bands, vss on to the guard ring
    foreach net {vss vdd} {
        foreach rect [dict get $start_pins $net] {
            lassign $rect layer x1 y1 x2 y2
            set y [expr {($y1 + $y2) / 2.0}]
            if {$net eq "vss"} {
                top::paint_rect metal1 0 $y1 $x1 $y2
                top::stack [expr {$vss_band + $bw / 2.0}] $y metal1 metal4 $top::supply_w
            } else {
                top::paint_rect metal1 [expr {$vdd_band + $bw / 2.0}] $y1 $x1 $y2
                top::stack [expr {$vdd_band + $bw / 2.0}] $y metal1 metal5 $top::supply_w
            }
        }
    }

    # inputs to the left edge on met2
    set left_ports {div code0 code1 code2 code3 code4 code5 code6 code7}
    foreach net $left_ports {
        set rect [top::pin $start_pins $net]
        lassign $rect layer x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        top::wire metal2 0.13 $y $x1 $y
        top::port $net 0 $y
    }
    set stub_y [expr {$dy1 + $pitch}]
    foreach net {gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 gain8 ibias} {
        set rect [top::pin $dac_pins $net]
        if {$rect eq ""} {
            top::note "dac pin $net missing: port drawn as a stub"
            top::wire metal2 0.13 $stub_y $top::stub_len $stub_y
            top::port $net 0 $stub_y
            set stub_y [expr {$stub_y + $pitch}]
            continue
        }
        lassign [top::centre $rect] x y
        set x [expr {max([lindex $rect 1] + 0.13, $x - 0.5)}]
        top::land $rect $x $y
        top::wire metal2 0.13 $y $x $y
        top::port $net 0 $y
    }

    # fb: chain's right end to the right edge, and down and back to the reset path
    set fb_rect [top::pin $chain_pins fb]
    set fb_x [expr {$cx2 + $top::fb_offset}]
    if {$fb_rect ne ""} {
        lassign [top::centre $fb_rect] x y
        top::land $fb_rect $x $y
        top::wire metal2 $x $y [expr {$width - 0.13}] $y
        top::port fb [expr {$width - $start::label_w}] $y
        start::via1 $fb_x $y
        top::wire metal1 $fb_x $y $fb_x $fb_track
        start::via1 $fb_x $fb_track
    } else {
        top::note "chain pin fb missing: port drawn as a stub from the start part's fb"
        set y [expr {$sy2 - $top::stub_len}]
        top::wire metal2 [expr {$width - $top::stub_len}] $y [expr {$width - 0.13}] $y
        top::port fb [expr {$width - $start::label_w}] $y
    }

    # gap between the start part and the chain
    set nets [top::gap_nets $gap_nets $start_pins $chain_pins $cx1 [expr {$fb_rect ne ""}] 1]
    set order [top::gap_order $nets]
    set vbp_gap_x ""
    foreach item $nets {
        set net [dict get $item net]
        set index [lsearch $order $net]
        if {$index < 0} continue
        set x [expr {$gap_left + $index * $pitch + $pitch / 2.0}]
        set ys [dict get $item start_y]
        set yc [dict get $item chain_y]
        switch -- $net {
            fb {lassign [list $fb_track $ys] low high}
            vbp {lassign [list $vbp_track $yc] low high}
            default {lassign [list $ys $yc] low high}
        }
        top::wire metal1 $x $low $x $high
        foreach y [list $low $high] {start::via1 $x $y}
        if {$ys ne ""} {
            top::wire metal2 [lindex [dict get $item start_rect] 3] $ys $x $ys
        }
        if {$yc ne ""} {
            set rect [dict get $item chain_rect]
            set px [expr {[lindex $rect 1] + 0.2}]
            top::wire metal2 $x $yc $px $yc
            top::land $rect $px $yc
        }
        if {$net eq "fb"} {
            top::wire metal2 $x $fb_track $fb_x $fb_track
        }
        if {$net eq "vbp"} {set vbp_gap_x $x}
    }

    # vbp: dac's top edge up to the chain's track
    set dac_vbp [top::pin $dac_pins vbp]
    set chain_vbp [top::pin $chain_pins vbp]
    if {$dac_vbp ne "" && $chain_vbp ne ""} {
        lassign [top::centre $dac_vbp] x y
        top::land $dac_vbp $x $y
        start::via1 $x $y
        top::wire metal1 $x $y $x $vbp_track
        start::via1 $x $vbp_track
        if {$vbp_gap_x ne ""} {
            top::wire metal2 $x $vbp_track $vbp_gap_x $vbp_track
        } else {
            lassign [top::centre $chain_vbp] cx cy
            top::wire metal2 $x $vbp_track $cx $vbp_track
            top::wire metal2 $cx $vbp_track $cx [lindex $chain_vbp 2]
            top::land $chain_vbp $cx [expr {[lindex $chain_vbp 2] + 0.16}]
        }
    } else {
        top::note "vbp not joined: dac pin '$dac_vbp', chain pin '$chain_vbp'"
    }

    # supply pins of the chain and the dac
    foreach part {chain dac} pins [list $chain_pins $dac_pins] box [list [list $cx1 $cy1 $cx2 $cy2] [list $dx1 $dy1 $dx2 $dy2]] {
        lassign $box bx1 by1 bx2 by2
        foreach net {vdd vss} {
            if {![dict exists $pins $net]} {
                if {$part eq "chain" && $chain ne "" || $part eq "dac" && $dac ne ""} {
                    top::note "$part has no $net pin"
                }
                continue
            }
            set band [expr {$net eq "vdd" ? $vdd_band : $vss_band}]
            set band_far [expr {$net eq "vdd" ? $vdd_far : $vss_far}]
            set band_top [expr {$net eq "vdd" ? $vdd_top : $vss_top}]
            set strap [expr {$net eq "vdd" ? $vdd_strap : $vss_strap}]
            foreach rect [dict get $pins $net] {
                lassign $rect layer x1 y1 x2 y2
                set distances [list left [expr {$x1 - $bx1}] right [expr {$bx2 - $x2}] down [expr {$y1 - $by1}] up [expr {$by2 - $y2}]]
                set side [lindex [lsort -real -stride 2 -index 1 $distances] 0]
                switch -- $part/$side {
                    chain/up - chain/right - dac/left - dac/right - dac/down {
                        set target [dict get [list left [expr {$band + $bw / 2.0}] right [expr {$band_far - $bw / 2.0}] \
                            down [expr {$band + $bw / 2.0}] up [expr {$band_top - $bw / 2.0}]] $side]
                    }
                    chain/down - dac/up {
                        set target [expr {$strap + $bw / 2.0}]
                    }
                    chain/left {
                        # the gap's wires run there; the rails reach the right end as well
                        continue
                    }
                    default {
                        top::note "$part $net pin on its $side edge at [lrange $rect 1 end] is not joined"
                        continue
                    }
                }
                top::supply $net $rect $side $target
            }
        }
    }

    # supply ports
    start::label_rect vss metal4 $vss_band [expr {$height / 2.0}] [expr {$vss_band + $bw}] [expr {$height / 2.0 + $bw}]
    start::label_rect vdd metal5 $vdd_band [expr {$height / 2.0}] [expr {$vdd_band + $bw}] [expr {$height / 2.0 + $bw}]
    lappend top::labelled vss vdd
    foreach net $top::ports {
        if {[lsearch -exact $top::labelled $net] < 0} {error "port $net has no label"}
    }
    return [list $width $height]
}

# build: the three parts, then the top and its GDS

proc dtc_build {{target build/layout/dtc.gds}} {
    set target [file normalize $target]
    file mkdir [file dirname $target]
    dtc_start
    dtc_chain
    dtc_dac
    set size [dtc]
    puts "dtc: [format {%.2f x %.2f um} {*}$size]"
    load dtc
    gds write $target
}

if {[catch {dtc_build} message]} {
    puts stderr "dtc: $message"
    exit 1
}
quit -noprompt
