# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dtc.tcl

# drawing primitives, in um on the 5 nm grid (200 internal units an um at scalegrid 1 2)

proc u {v} {
    return [expr {int(round($v * 200))}]
}

proc um {units} {
    return [expr {double($units) / 200}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc erase_rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    erase $layer
}

# square or rectangle of half sizes hx, hy about (x, y)
proc pad {layer x y hx {hy ""}} {
    if {$hy eq ""} {set hy $hx}
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# wires of width w on a centre line, and between two points with square ends
proc hwire {layer y x1 x2 {w 0.26}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.26}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc wire {layer x1 y1 x2 y2 {w 0.26}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# vias with their landings given as half sizes {hx hy} on the metal below and above
proc via1 {x y {lower {0.16 0.16}} {upper {0.16 0.16}}} {
    pad metal1 $x $y {*}$lower
    pad metal2 $x $y {*}$upper
    pad via1 $x $y 0.13
}

proc via2 {x y {lower {0.19 0.19}} {upper {0.25 0.25}}} {
    pad metal2 $x $y {*}$lower
    pad metal3 $x $y {*}$upper
    pad via2 $x $y 0.14
}

proc via3 {x y} {
    pad metal3 $x $y 0.25
    pad metal4 $x $y 0.25
    pad via3 $x $y 0.16
}

# vias from one metal to another at (x, y) with square landings of size w. The smallest via of each
# kind is 0.26, 0.28, 0.32 and 1.18 with landings 0.06 larger (0.12 on met5), and via4 needs met4
# and met5 of 1.6.
proc stack {x y from to {w 0.6}} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4}
    set a [lsearch $metals $from]
    set b [lsearch $metals $to]
    if {$a > $b} {lassign [list $a $b] b a}
    set smallest {0.13 0.14 0.16 0.59}
    set h [expr {max($w / 2.0, 0.22)}]
    for {set i $a} {$i <= $b} {incr i} {
        pad [lindex $metals $i] $x $y [expr {$i >= 3 && $b == 4 ? max($h, 0.8) : $h}]
    }
    for {set i $a} {$i < $b} {incr i} {
        set m [expr {$i == 3 ? max($h, 0.8) - 0.12 : $h - 0.06}]
        pad [lindex $vias $i] $x $y [expr {max($m, [lindex $smallest $i])}]
    }
}

# tap strip of kind n or p. Style metal has licon and li along the centre line with mcon and met1
# over the strip, strip leaves out the mcon and met1, and area (the chain's rails) fills the
# strip's inside with licon and mcon.
proc tap {kind x1 y1 x2 y2 {style metal} {inset 0.12}} {
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] $x1 $y1 $x2 $y2
    set horizontal [expr {$x2 - $x1 > $y2 - $y1}]
    if {$style eq "area"} {
        set ix [expr {$horizontal ? 0.13 : 0.12}]
        set iy [expr {$horizontal ? 0.12 : 0.13}]
        set inside [list [expr {$x1 + $ix}] [expr {$y1 + $iy}] [expr {$x2 - $ix}] [expr {$y2 - $iy}]]
        rect $cont {*}$inside
        rect locali $x1 $y1 $x2 $y2
        rect viali {*}$inside
        rect metal1 $x1 $y1 $x2 $y2
        return
    }
    if {$horizontal} {
        set c [expr {($y1 + $y2) / 2.0}]
        rect locali [expr {$x1 + 0.04}] [expr {$c - 0.085}] [expr {$x2 - 0.04}] [expr {$c + 0.085}]
        set line [list [expr {$x1 + $inset}] [expr {$c - 0.085}] [expr {$x2 - $inset}] [expr {$c + 0.085}]]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        rect locali [expr {$c - 0.085}] [expr {$y1 + 0.04}] [expr {$c + 0.085}] [expr {$y2 - 0.04}]
        set line [list [expr {$c - 0.085}] [expr {$y1 + $inset}] [expr {$c + 0.085}] [expr {$y2 - $inset}]]
    }
    rect $cont {*}$line
    if {$style eq "metal"} {
        rect viali {*}$line
        rect metal1 $x1 $y1 $x2 $y2
    }
}

proc label_rect {name layer x1 y1 x2 y2 {side c}} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name $side $layer
}

# a kit device drawn once in its own cell about the cell's origin
proc device {name kind params} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {return $name}
    set parent [cellname list self]
    load $name -quiet
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    load $parent -quiet
    return $name
}

# an instance of a cell: its origin at (x, y) with "child 0 0", else its lower left corner there
proc place {name x y args} {
    box values [u $x] [u $y] [u $x] [u $y]
    return [getcell $name {*}$args]
}

# every constant of the caller's namespace, as a variable of the calling proc
proc sizes {} {
    uplevel 1 {
        foreach constant [info vars [namespace current]::*] {variable [namespace tail $constant]}
        unset constant
    }
}

namespace eval chain {
    # present sizes (um), as in cells/dtc.sch
    variable src_w 80.0         ;# starving source, total width (40 x 2)
    variable src_l 0.30
    variable src_finger 10.0    ;# 8 fingers, exact width on the grid
    variable psw_w 20.0         ;# fire switch, 4 x 5
    variable psw_finger 5.0
    variable psw_vias {viasrc -30 viadrn +30}  ;# met1 only at the buses, x strips at the top
    variable pdn_w 2.0
    variable clr_finger 4.0     ;# 8 um clear device as two fingers round one x strip, filling the row height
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
    variable src_room_w 160.0   ;# twice the present total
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

# kit transistor with its diffusion's lower edge at yb and centre at xc; gate pads on side
# n or s joined by a met1 bar (and a poly bar where the kit alternates the pads)
proc chain::mos {type w l nf xc yb side {extra {}}} {
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set pitch [expr {$alternate ? $l + 0.33 : $l + 0.29}]
    if {$type eq "n"} {
        set pad_lo 0.16
        set pad_hi 0.39
        set shift 0.155
    } else {
        set pad_lo 0.205
        set pad_hi 0.435
        set shift 0.18
    }
    set yt [expr {$yb + $w}]
    set yc [expr {$yb + $w / 2.0}]
    if {$alternate} {
        set params [list w $w l $l nf $nf guard 0 topc 1 botc 1]
    } elseif {$side eq "n"} {
        set params [list w $w l $l nf $nf guard 0 topc 1 botc 0]
        set yc [expr {$yc + $shift}]
    } else {
        set params [list w $w l $l nf $nf guard 0 topc 0 botc 1]
        set yc [expr {$yc - $shift}]
    }
    # each size is drawn once in its own cell and flattened into the chain where it is placed
    set params [dict merge $params $extra]
    set name chain_[join [concat $type [string map {. p - m} [dict values $params]]] _]
    flatten -doinplace [place [device $name ${type}fet_01v8 $params] $xc $yc child 0 0]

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
    sizes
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
    sizes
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
    sizes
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
    sizes
    set w [expr {[dict get [layout_constants] pitch] / $unit_columns}]
    return [expr {$x0 + round(($j + 0.5) * $w * 100) / 100.0}]
}

proc chain::mim_at {cx cy} {
    sizes
    pad mimcap $cx $cy [expr {$unit / 2.0}]
    pad mimcc $cx $cy [expr {$mimcc / 2.0}]
    pad metal4 $cx $cy [expr {$m4_pad / 2.0}]
}

# unit types: m (code switch and its mim), x (fixed load on the row's x line), s (off switch
# under a shorted mim), d (shorted mim). Every m unit is drawn alike, so a code net's wiring
# grows with its unit count.
proc chain::unit_cell {type cx by} {
    sizes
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
        erase_rect metal3 [expr {$xi - $h}] [expr {$yi - $h}] [expr {$xi + $h}] [expr {$yi + $h}]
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
    sizes
    set h [expr {$island / 2.0 + $hole_margin}]
    set yi [expr {$by + $island_y}]
    erase_rect metal3 [expr {$cx1 + $strip_off + $h}] [expr {$yi - $h}] [expr {$cx2 + $strip_off - $h}] [expr {$yi + $h}]
}

proc chain::unit_y {g r} {
    sizes
    return [expr {[dict get $g array_y] + $r * $unit_h}]
}

proc chain::dummy_at {g cx r} {
    unit_cell d $cx [unit_y $g $r]
}

proc chain::cell {g x0 name kind bit} {
    sizes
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
    label_rect o_$name metal2 $o_lane $o_y $o_lane $o_y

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
            erase_rect metal3 [expr {$xi - $link_hole}] [expr {$by + $capm_y + $unit + 0.14}] \
                [expr {$xi + $link_hole}] [expr {$by + $unit_h + $shield_via_y - 0.55}]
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
        label_rect $mname metal4 {*}$first($net) {*}$first($net)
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
    label_rect $xnet metal2 $L(xlane) $jog0 $L(xlane) $jog0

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
    sizes
    return [expr {$track_y0 + [lsearch -exact [track_order] $net] * $track_pitch}]
}

# fb driver after the dummy cell: sources on met2 buses up or down to their rails, drains on a
# bus to the output lane, since the far gate bar of the fingers blocks a met1 strip to the rail
proc chain::fb_driver {g x0} {
    sizes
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

proc chain::draw {} {
    sizes
    set ring $ring_margin
    set columns $unit_columns
    set rows $unit_rows

    load dtc_chain -quiet
    set g [layout_constants]
    set pitch [dict get $g pitch]
    set w [expr {$pitch / $columns}]
    # a dummy cell on each end, so the first and last coded cells are driven and loaded alike
    set order {head c7a c6a c7b fine c5 c7c c6b c7d dum}
    set cells [llength $order]
    set x_array [expr {2 * $ring + $cells * $pitch}]
    set x_right [expr {$ring + $cells * $pitch + $fb_width}]
    set p2 [dict get $g p2]
    set vss_top [dict get $g vss_top]

    # met3 plate (vss) under the whole array, painted first so the units cut their islands out of it
    set top_y [expr {[unit_y $g $rows] + $capm_y + $unit + 0.14 + $plate_margin}]
    rect metal3 0.1 $vss_top [expr {$x_right - 0.1}] $top_y

    set k 0
    foreach name $order {
        set x0 [expr {$ring + $k * $pitch}]
        set kind [kind_of $name]
        cell $g $x0 $name $kind [expr {$kind eq "coarse" ? [string index $name 1] : 0}]
        incr k
    }
    set fb_lane [fb_driver $g [expr {$ring + $cells * $pitch}]]
    for {set k 0} {$k < $cells - 1} {incr k} {
        set left [lindex [unit_plan [kind_of [lindex $order $k]]] 0]
        set right [lindex [unit_plan [kind_of [lindex $order [expr {$k + 1}]]]] 0]
        for {set r 0} {$r < $rows} {incr r} {
            if {[dict get $left [expr {$columns - 1}],$r] in {D S} || [dict get $right 0,$r] in {D S}} continue
            if {[dict get $left [expr {$columns - 1}],$r] ne [dict get $right 0,$r]} continue
            set x0 [expr {$ring + $k * $pitch}]
            slot [unit_x $x0 [expr {$columns - 1}]] [unit_x [expr {$x0 + $pitch}] 0] [unit_y $g $r]
        }
    }

    # ring of dummy units round the array
    set x_left [expr {$ring - round($w / 2.0 * 100) / 100.0}]
    for {set r -1} {$r <= $rows} {incr r} {
        dummy_at $g $x_left $r
        dummy_at $g [expr {$x_array - $x_left}] $r
        if {$r == -1 || $r == $rows} {
            for {set k 0} {$k < $cells} {incr k} {
                for {set j 0} {$j < $columns} {incr j} {
                    dummy_at $g [unit_x [expr {$ring + $k * $pitch}] $j] $r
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
    set vss_array [expr {[unit_y $g $rows] + 0.3}]
    rect nwell [expr {$xl - 0.2}] [expr {$vdd_bot - 0.2}] [expr {$xr + 0.2}] [expr {$vdd_mid + $tap_h + 0.2}]
    tap n $xl $vdd_bot $xr [expr {$vdd_bot + $tap_h}] area
    tap n $xl $vdd_mid $xr [expr {$vdd_mid + $tap_h}] area
    tap n $xl [expr {$vdd_bot + $tap_h}] [expr {$xl + $tap_h}] $vdd_mid area
    tap n [expr {$xr - $tap_h}] [expr {$vdd_bot + $tap_h}] $xr $vdd_mid area
    tap p $xl $vss_mid $xr [expr {$vss_mid + $tap_h}] area
    tap p $xl $vss_top $xr [expr {$vss_top + $tap_h}] area
    tap p $xl $vss_array $xr [expr {$vss_array + $tap_h}] area
    tap p $xl [expr {$vss_mid + $tap_h}] [expr {$xl + $tap_h}] $vss_array area
    tap p [expr {$xr - $tap_h}] [expr {$vss_mid + $tap_h}] $xr $vss_array area
    # a tap strip through every unit row, between the gate pads and the next row's x line
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {[unit_y $g $r] + $row_tap_y}]
        tap p $xl $y $xr [expr {$y + $tap_h}] area
    }

    # supply exposures on met2 at both ends, and the plate down to the vss rail
    set pins [dict create]
    foreach {net y} [list vdd $vdd_bot vdd $vdd_mid vss $vss_mid vss $vss_top] {
        foreach x [list $xl [expr {$xr - $tap_h}]] {
            set cx [expr {$x + $tap_h / 2.0}]
            set cy [expr {$y + $tap_h / 2.0}]
            via1 $cx $cy
            rect metal2 $x $y [expr {$x + $tap_h}] [expr {$y + $tap_h}]
            dict lappend pins $net [list metal2 $x $y [expr {$x + $tap_h}] [expr {$y + $tap_h}]]
        }
    }
    # the plate's vias sit 1.2 um inside the pins, so a via stacked onto a pin from above never
    # partly overlaps one
    foreach x [list [expr {$xl + $tap_h / 2.0 + 1.2}] [expr {$xr - $tap_h / 2.0 - 1.2}]] {
        via1 $x [expr {$vss_top + $tap_h / 2.0}]
        via2 $x [expr {$vss_top + $tap_h / 2.0}]
    }

    # tracks along the bottom, in0 and fb
    foreach net [track_order] {
        set y [track_y $net]
        set y1 [expr {$y - $track_w / 2}]
        set y2 [expr {$y + $track_w / 2}]
        if {$net eq "shield"} {
            # inside the guard ring at both ends, up to the vdd rail in met1 across vbp
            rect metal2 $xl $y1 $xr $y2
            foreach x [list [expr {$xl + $tap_h / 2.0}] [expr {$xr - $tap_h / 2.0}]] {
                via1 $x $y
                vwire metal1 $x $y [expr {$vdd_bot + $tap_h / 2.0}]
            }
            continue
        }
        rect metal2 0 $y1 $x_right $y2
        label_rect $net metal2 0 $y1 0.5 $y2
        port make
        dict lappend pins $net [list metal2 0 $y1 0.5 $y2]
    }
    set o_y [expr {$p2 + 2.5}]
    hwire metal2 $o_y 0 [expr {$ring + [dict get $g in] + 0.13}] 0.26
    label_rect in0 metal2 0 [expr {$o_y - 0.13}] 0.5 [expr {$o_y + 0.13}]
    port make
    dict lappend pins in0 [list metal2 0 [expr {$o_y - 0.13}] 0.5 [expr {$o_y + 0.13}]]
    hwire metal2 $o_y [expr {$fb_lane - 0.13}] $x_right 0.26
    label_rect fb metal2 [expr {$x_right - 0.5}] [expr {$o_y - 0.13}] $x_right [expr {$o_y + 0.13}]
    port make
    dict lappend pins fb [list metal2 [expr {$x_right - 0.5}] [expr {$o_y - 0.13}] $x_right [expr {$o_y + 0.13}]]
    foreach {net y} [list vdd $vdd_bot vss $vss_mid] {
        label_rect $net metal1 $xl $y [expr {$xl + $tap_h}] [expr {$y + $tap_h}]
        port make
    }
    return $pins
}

namespace eval dac {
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

# sites (i, j) and (-i, -j) always go to one group, so every centroid is the centre.
# grp1, dfix and ofix hold an odd number of pairs, so the four sites round the single
# grp0 finger are split into single fingers with their own drains.
proc dac::assign {} {
    sizes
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

proc dac::draw_cells {} {
    sizes
    set mos {guard 0 topc 1 botc 0 full_metal 1}
    device dtc_dac_unit nfet_01v8 [dict merge $mos [list w $unit_w l $unit_l nf 2]]
    device dtc_dac_single nfet_01v8 [dict merge $mos [list w $unit_w l $unit_l nf 1]]
    foreach w {0.42 0.84 1.68 3.36 6.72} {
        device dtc_dac_sw[string map {. p} $w] nfet_01v8 [dict merge $mos [list w $w l $sw_l nf 1]]
    }
    device dtc_dac_invp pfet_01v8 [dict merge $mos [list w 0.84 l $sw_l nf 1]]
    device dtc_dac_dio pfet_01v8 [dict merge $mos [list w $dio_w l $dio_l nf 1]]
    device dtc_dac_cap cap_mim_m3_1 [list w $cap_w l $cap_w nx 2 ny 4]
    device dtc_dac_decap cap_mim_m3_1 [list w $cap_w l $cap_w nx $decap_nx ny $decap_ny]
}

proc dac::draw_array {sites} {
    sizes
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
        [expr {$y_top + $rail_h}] strip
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
                place dtc_dac_single $xs $yo child 0 0
                set columns [list [list [expr {$xs - $finger_dx}] vss] \
                    [list [expr {$xs + $finger_dx}] [lindex $site 1]]]
                set fingers [list [list $xs [lindex $site 1]]]
            } elseif {$kind eq "split"} {
                place dtc_dac_unit $xs $yo child 0 0
                lassign [lrange $site 1 2] left right_group
                set columns [list [list [expr {$xs - 2 * $finger_dx}] $left] \
                    [list $xs vss] [list [expr {$xs + 2 * $finger_dx}] $right_group]]
                set fingers [list [list [expr {$xs - $finger_dx}] $left] \
                    [list [expr {$xs + $finger_dx}] $right_group]]
            } else {
                place dtc_dac_unit $xs $yo child 0 0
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
                    via1 $x $y {0.13 0.16}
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
                via2 [expr {[lindex $vbp_bus 0] + 0.5}] $y {0.185 0.16} {0.2 0.2}
            } else {
                set b [string index $net end]
                set xl [expr {$grp8_x + $column_dx * (8 - $b) - 0.16}]
                via1 [expr {$xl + 0.16}] $y {0.13 0.16}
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

proc dac::draw_lanes {spans} {
    sizes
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
            place $cell $x $origin child 0 0
            rect metal1 [expr {$x - 0.335}] [expr {$y2 - 0.16}] [expr {$x - 0.105}] $top
            via1 [expr {$x - $sw_strap}] $y2 {0.13 0.16}
            rect metal1 [expr {$x + 0.105}] [expr {$y1 - 0.16}] [expr {$x + 0.335}] $top
            via1 [expr {$x + $sw_strap}] $y1 {0.13 0.16}
        }
        set gd_last [expr {$gd_x0 + ($n - 1) * $switch_dx}]
        set gx0 [expr {$gain_via_x - 0.35}]
        rect metal1 $gx0 [expr {$top + 0.16}] [expr {$inv_p_x + 0.145}] [expr {$top + 0.435}]
        rect metal1 $gx0 [expr {$top + 0.16}] [expr {$gain_via_x + 0.35}] [expr {$top + 0.48}]
        via1 $gain_via_x [expr {$top + 0.32}] {0.13 0.16}
        rect metal2 0.0 [expr {$top + 0.16}] [expr {$gain_via_x + 0.16}] [expr {$top + 0.48}]
        label_rect gain$b metal2 0.0 [expr {$top + 0.16}] 0.3 [expr {$top + 0.48}] w
        dict lappend pins gain$b [pin metal2 0.15 [expr {$top + 0.32}]]

        # Mgb1_b, gain_b to gb_b
        place dtc_dac_sw0p42 $inv_n_x [expr {$top - 0.21 + $nfet_top}] child 0 0
        place dtc_dac_invp $inv_p_x [expr {$top - 0.42 + $pfet_top}] child 0 0
        rect metal1 [expr {$inv_n_x - 0.335}] [expr {$yb + 0.25}] [expr {$inv_n_x - 0.105}] $top
        rect metal1 [expr {$inv_n_x + 0.105}] [expr {$top - 1.36}] [expr {$inv_n_x + 0.335}] $top
        rect metal1 [expr {$inv_p_x - 0.335}] [expr {$top - 1.36}] [expr {$inv_p_x - 0.105}] $top
        rect metal1 [expr {$inv_n_x + 0.105}] [expr {$top - 1.36}] [expr {$inv_p_x - 0.105}] \
            [expr {$top - 1.04}]
        rect metal1 [expr {$inv_p_x + 0.105}] [expr {$top - 0.5}] [expr {$ntap_x + 0.2}] \
            [expr {$top - 0.2}]
        set xm [expr {($inv_n_x + $inv_p_x) / 2.0}]
        via1 $xm [expr {$top - 1.2}] {0.13 0.16}
        rect metal2 [expr {$xm - 0.16}] [expr {$top - 1.36}] [expr {$xm + 0.16}] [expr {$top + 0.48}]
        rect metal2 [expr {$xm - 0.16}] [expr {$top + 0.16}] [expr {$go_x0 - 0.69}] [expr {$top + 0.48}]

        # Mgo_b, vbp to grp_b
        for {set i 0} {$i < $n} {incr i} {
            set x [expr {$go_x0 + $i * $switch_dx}]
            place $cell $x $origin child 0 0
            rect metal1 [expr {$x - 0.335}] [expr {$y2 - 0.16}] [expr {$x - 0.105}] $top
            via1 [expr {$x - $sw_strap}] $y2 {0.13 0.16}
            rect metal1 [expr {$x + 0.105}] [expr {$y1 - 0.16}] [expr {$x + 0.335}] $top
            via1 [expr {$x + $sw_strap}] $y1 {0.13 0.16}
        }
        set go_last [expr {$go_x0 + ($n - 1) * $switch_dx}]
        rect metal1 [expr {$go_x0 - 1.05}] [expr {$top + 0.16}] [expr {$go_last + 0.145}] \
            [expr {$top + 0.39}]
        rect metal1 [expr {$go_x0 - 1.05}] [expr {$top + 0.16}] [expr {$go_x0 - 0.45}] \
            [expr {$top + 0.48}]
        via1 [expr {$go_x0 - 0.85}] [expr {$top + 0.32}] {0.13 0.16}

        # tracks under the switches
        rect metal2 [lindex $ibias_bus 0] [expr {$y2 - 0.16}] [expr {$gd_last - 0.06}] [expr {$y2 + 0.16}]
        via2 [expr {[lindex $ibias_bus 0] + 0.5}] $y2 {0.185 0.16} {0.2 0.2}
        rect metal2 [expr {$go_x0 - 0.38}] [expr {$y2 - 0.16}] [lindex $vbp_bus 1] [expr {$y2 + 0.16}]
        via2 [expr {[lindex $vbp_bus 0] + 0.5}] $y2 {0.185 0.16} {0.2 0.2}
        rect metal2 [expr {$gd_x0 + 0.06}] [expr {$y1 - 0.16}] [expr {$col + 0.16}] [expr {$y1 + 0.16}]
        via1 $col $y1 {0.13 0.16}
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
    place dtc_dac_dio $inv_p_x [expr {$dio_top - 0.12 - $dio_w / 2.0 + $pfet_top}] child 0 0
    rect nwell $dio_well [expr {$dio_top - 2.0}] [lindex $well 1] [expr {$dio_top + 1.2}]
    set strap [expr {$dio_l / 2.0 + 0.145}]
    rect metal1 [expr {$inv_p_x + $strap - 0.115}] [expr {$dio_top - 0.5}] [expr {$ntap_x + 0.2}] \
        [expr {$dio_top - 0.2}]
    rect metal1 [expr {$inv_p_x - $strap - 0.115}] [expr {$dio_top - 1.3}] [expr {$inv_p_x - $strap + 0.115}] \
        [expr {$dio_top + 0.435}]
    # the drain joins the gate pad, filled down to the pad's foot so no notch is left beside it
    rect metal1 [expr {$inv_p_x - $strap - 0.115}] [expr {$dio_top + 0.085}] [expr {$inv_p_x + 0.145}] \
        [expr {$dio_top + 0.435}]
    via1 [expr {$inv_p_x - $strap}] [expr {$dio_top - 1.1}] {0.13 0.16}
    rect metal2 [expr {$inv_p_x - $strap - 0.16}] [expr {$dio_top - 1.26}] [lindex $vbp_bus 1] \
        [expr {$dio_top - 0.94}]
    via2 [expr {[lindex $vbp_bus 0] + 0.5}] [expr {$dio_top - 1.1}] {0.185 0.16} {0.2 0.2}
    return $pins
}

proc dac::draw_cap {cell_top} {
    sizes
    set top [expr {$cap_y0 + $cap_h}]
    place dtc_dac_cap $cap_x [expr {$cap_y0 + $cap_h / 2.0}] child 0 0

    # top plates to the vbp column
    foreach dx $cap_top_straps {
        rect metal4 [expr {$cap_x + $dx}] [expr {$top - 0.2}] [expr {$cap_x + $dx + 0.52}] \
            [expr {$top + 1.0}]
    }
    rect metal4 [expr {$cap_x + [lindex $cap_top_straps 0]}] [expr {$top + 0.4}] \
        [lindex $vbp_bus 1] [expr {$top + 1.0}]
    via3 [expr {[lindex $vbp_bus 0] + 0.5}] [expr {$top + 0.7}]

    # bottom plates to the well tie below and to the top edge
    via1 $ntap_x [expr {$cap_y0 - 1.6}] {0.13 0.16}
    rect metal2 [expr {$ntap_x - 0.17}] [expr {$cap_y0 - 1.76}] [expr {$ntap_x + 0.17}] \
        [expr {$cap_y0 - 0.64}]
    via2 $ntap_x [expr {$cap_y0 - 0.8}] {0.185 0.16} {0.2 0.2}
    rect metal3 [expr {$cap_x - 12.0}] [expr {$cap_y0 - 1.1}] [expr {$ntap_x + 0.4}] \
        [expr {$cap_y0 + 1.0}]
    rect metal3 [expr {$cap_x - 11.5}] [expr {$top - 1.4}] [expr {$cap_x - 9.5}] $cell_top
}

# the kit's array joins its units only down each column: a met4 bar over the column straps takes
# the top plates to the vbp column, and a met3 band under the columns joins the bottom plates,
# which rise to a vdd pin on the top edge
proc dac::draw_decap {cell_top} {
    sizes
    set xc [expr {$decap_x0 + $decap_w / 2.0}]
    set top [expr {$cell_top - $decap_gap}]
    set bottom [expr {$top - $decap_h}]
    place dtc_dac_decap $xc [expr {($top + $bottom) / 2.0}] child 0 0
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

# a pin of the dac as a 0.26 um landing about a point of its label, on the grid
proc dac::pin {layer x y} {
    set x [um [u $x]]
    set y [um [u $y]]
    return [list $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
}

proc dac::draw {} {
    sizes
    draw_cells
    load dtc_dac -quiet

    set sites [assign]
    lassign [draw_array $sites] sums spans ibias_col ring_r y_top
    set pins [draw_lanes $spans]
    set cell_top [expr {$y_top + 1.5}]
    draw_cap $cell_top
    set decap_pin [draw_decap $cell_top]

    # ibias along the bottom, vbp and vdd at the top, vss on the right
    lassign $ibias_y y0 y1
    rect metal2 0.0 $y0 [lindex $ibias_col 1] $y1
    via2 [expr {[lindex $ibias_bus 0] + 0.5}] [expr {($y0 + $y1) / 2.0}] {0.185 0.16} {0.2 0.2}
    rect metal3 [lindex $vbp_bus 0] [expr {$array_y0 + $level2 - 0.2}] [lindex $vbp_bus 1] $cell_top
    rect metal2 [lindex $vbp_bus 0] [expr {$cell_top - 0.6}] [lindex $vbp_bus 1] $cell_top
    via2 [expr {[lindex $vbp_bus 0] + 0.5}] [expr {$cell_top - 0.3}] {0.185 0.16} {0.2 0.2}
    set vss_x [lindex $ring_r 1]
    rect metal2 [lindex $ring_r 0] $array_y0 [expr {$vss_x + 1.2}] [expr {$y_top + 0.5}]
    for {set y [expr {$array_y0 + 0.25}]} {$y < $y_top + 0.5} {set y [expr {$y + 4.15}]} {
        via1 [expr {([lindex $ring_r 0] + $vss_x) / 2.0}] $y {0.13 0.16}
    }

    set edge_labels [list \
        ibias metal2 0.0 $y0 0.3 $y1 w \
        vbp metal2 [lindex $vbp_bus 0] [expr {$cell_top - 0.3}] [lindex $vbp_bus 1] $cell_top n \
        vdd metal3 [expr {$cap_x - 11.5}] [expr {$cell_top - 0.3}] [expr {$cap_x - 9.5}] $cell_top n \
        vss metal2 [expr {$vss_x + 0.9}] $array_y0 [expr {$vss_x + 1.2}] [expr {$y_top + 0.5}] e \
        vdd {*}$decap_pin n]
    foreach {net layer x1 y1 x2 y2 side} $edge_labels {
        label_rect $net $layer $x1 $y1 $x2 $y2 $side
        dict lappend pins $net [pin $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }

    # every group's centroid lies on the array's centre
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
    return $pins
}

namespace eval start {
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
    variable column_slack 0.05  ;# grid rounding of the turned device cells
    variable label_w 0.30       ;# pin label at a cell edge
    variable tap_inset 0.20     ;# tap strip ends inside the rail
    variable ring_gap 0.30      ;# device cell to the ring's strip, diff to tap 0.27
    variable ring_inset 0.30    ;# ring's end strips inside the cell edge, nwell 0.18 over ntap

    # met2 track of each net in the start path's channel, from the bottom. Nets that share a
    # track leave 0.5 um between their ends.
    variable path_tracks {
        div 0 div_d 0 xedge_mid 0 q 0 d2 0
        div_b 1 dl1 1 dl3 1 xlq_mid 1 xlqb_mid 1 r2 1 fb 1
        dl2 2 set_b 2 qb 2 r1 2 clear 2
        rst_b 3 d1 3 in0 3
    }
    variable pins {}
}

# one kit transistor of one finger with its gate contact on one end, in its own cell, and the
# boxes of its gate contact and first diffusion contact in internal units
proc start::device {type w l} {
    variable devices
    set name [format "dtc_start_%sfet_w%d_l%d" $type [expr {int(round($w * 100))}] [expr {int(round($l * 100))}]]
    if {[info exists devices($name)]} {
        return $name
    }
    ::device $name ${type}fet_01v8 [list w $w l $l nf 1 guard 0 topc 1 botc 0]

    set parent [cellname list self]
    load $name -quiet
    select top cell
    set cell [box values]
    set found [dict create cell $cell]
    foreach {key layer} [list gate polycont contact ${type}diffc] {
        select clear
        box values {*}$cell
        select area $layer
        dict set found $key [select bbox]
    }
    select clear
    load $parent -quiet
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

    # turned by 270: X = ox - y, Y = oy + x
    set oy [u $origin_y]
    set ox [expr {[u $gate_x] + ($gy1 + $gy2) / 2}]
    place $name [um [expr {$ox - $cy2}]] [um [expr {$oy + $cx1}]] 270

    set contact 34
    set shape [dict create]
    dict set shape pad [list [um [expr {$ox - $gy2 - 6}]] [um [expr {$oy + $gx1 - 12}]] [um [expr {$ox - $gy1 + 6}]] [um [expr {$oy + $gx2 + 12}]]]
    set sx1 [um [expr {$ox - $ky2 - 12}]]
    set sx2 [um [expr {$ox - $ky1 + 12}]]
    dict set shape low [list $sx1 [um [expr {$oy + $kx1 - 6}]] $sx2 [um [expr {$oy + $kx1 + $contact + 6}]]]
    dict set shape high [list $sx1 [um [expr {$oy + $kx2 - $contact - 6}]] $sx2 [um [expr {$oy + $kx2 + 6}]]]
    return $shape
}

# one row of columns: each column holds devices given as
# {instance type w l drain gate source ?drain_offset?}, the drain on the channel side
proc start::column_widths {columns} {
    sizes
    variable devices
    set widths {}
    foreach column $columns {
        set width 0
        foreach device $column {
            lassign $device instance type w l
            lassign [dict get $devices([device $type $w $l]) cell] cx1 cy1 cx2 cy2
            lassign [dict get $devices([device $type $w $l]) gate] gx1 gy1 gx2 gy2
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
    sizes
    set row_pins {}
    set x $x0
    foreach column $columns width $widths {
        set gate_x [expr {$x + $riser_w / 2.0}]
        foreach device $column {
            lassign $device instance type w l drain gate source offset
            if {$offset eq ""} {set offset 0}
            set shape [place_device [device $type $w $l] $gate_x $origin_y]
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
            lappend row_pins [list $gate [expr {$right - $riser_w}] $right [expr {($py1 + $py2) / 2.0}]]

            # drain riser on the channel side strap
            set left [expr {$sx1 + $offset * $offset_step}]
            set far [expr {$toward_rail eq "down" ? $sy1 : $sy2}]
            lappend row_pins [list $drain $left [expr {$left + $riser_w}] $far]

            # source to the rail, or by a riser past the right end
            lassign $rail_strap rx1 ry1 rx2 ry2
            if {$source eq $rail_net} {
                rect metal1 $rx1 $ry1 $rx2 $rail_y
            } else {
                set left [expr {max($rx2, $sx2) + $riser_clear}]
                rect metal1 $rx1 $ry1 [expr {$left + $riser_w}] $ry2
                set far [expr {$toward_rail eq "down" ? $ry1 : $ry2}]
                lappend row_pins [list $source $left [expr {$left + $riser_w}] $far]
            }
        }
        set x [expr {$x + $width + $column_gap}]
    }
    return $row_pins
}

# met2 tracks and met1 risers of one channel. A track spans its net's risers, and runs on to
# the cell's edge for a net that leaves the cell there.
proc start::draw_channel {row_pins tracks exits width track_y} {
    sizes
    set span [dict create]
    foreach pin $row_pins {
        lassign $pin net x1 x2
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
        } else {
            dict set span $net [list $x1 $x2]
        }
    }
    dict for {net side} $exits {
        lassign [dict get $span $net] a b
        if {$side eq "left"} {set a 0} else {set b $width}
        dict set span $net [list $a $b]
    }
    dict for {net range} $span {
        lassign $range a b
        set y [lindex $track_y [dict get $tracks $net]]
        rect metal2 [expr {$a - 0.03}] [expr {$y - $track_w / 2.0}] [expr {$b + 0.03}] [expr {$y + $track_w / 2.0}]
    }
    foreach pin $row_pins {
        lassign $pin net x1 x2 from
        set y [lindex $track_y [dict get $tracks $net]]
        set end [expr {$y > $from ? $y + 0.16 : $y - 0.16}]
        rect metal1 $x1 $from $x2 $end
        via1 [expr {($x1 + $x2) / 2.0}] $y {0.13 0.16} {0.16 0.13}
    }
}

# supply rail on met1 over its tap strip
proc start::rail {net y x1 x2} {
    sizes
    set centre [expr {$y + $rail_w / 2.0}]
    set a [expr {$x1 + $tap_inset}]
    set b [expr {$x2 - $tap_inset}]
    rect metal1 $x1 $y $x2 [expr {$y + $rail_w}]
    tap [expr {$net eq "vss" ? "p" : "n"}] $a [expr {$centre - $tap_w / 2.0}] $b [expr {$centre + $tap_w / 2.0}] strip
    rect viali [expr {$a + 0.12}] [expr {$centre - 0.085}] [expr {$b - 0.12}] [expr {$centre + 0.085}]
    label_rect $net metal1 $x1 $y [expr {$x1 + $label_w}] [expr {$y + $rail_w}]
    dict lappend pins $net [list metal1 $x1 $y $x2 [expr {$y + $rail_w}]]
}

# closes the ring of a device row: the strip at ring_y on the channel side and the two ends,
# which run into the rail's own strip at rail_centre. The end strips take their contacts only
# between the two long strips, so no cuts overlap.
proc start::ring {type width rail_centre ring_y} {
    sizes
    set top [expr {$ring_y + $tap_w}]
    tap $type $ring_inset $ring_y [expr {$width - $ring_inset}] $top strip
    set a [expr {min($rail_centre, $ring_y)}]
    set b [expr {max($rail_centre, $top)}]
    set inset [expr {$tap_w + 0.2}]
    tap $type $ring_inset $a [expr {$ring_inset + $tap_w}] $b strip $inset
    tap $type [expr {$width - $ring_inset - $tap_w}] $a [expr {$width - $ring_inset}] $b strip $inset
}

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
    variable devices
    set below 0
    set above 0
    foreach column $columns {
        foreach device $column {
            lassign $device instance type w l
            lassign [dict get $devices([device $type $w $l]) cell] cx1 cy1 cx2 cy2
            set below [expr {max($below, -[um $cx1])}]
            set above [expr {max($above, [um $cx2])}]
        }
    }
    return [list $below $above]
}

# one row pair: rail, nMOS row, channel, pMOS row, shared rail. With flip the pMOS row comes
# first above the shared rail. Returns the top of the far rail.
proc start::row_pair {columns tracks exits y0 flip width} {
    sizes
    set count [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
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
        ring p $width [expr {$y0 + $rail_w / 2.0}] $n_ring
        ring n $width [expr {$second_rail_y + $rail_w / 2.0}] $p_ring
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
        ring n $width [expr {$y0 + $rail_w / 2.0}] $p_ring
        ring p $width [expr {$second_rail_y + $rail_w / 2.0}] $n_ring
        set top [expr {$second_rail_y + $rail_w}]
        set well_low $y0
        set well_high [expr {$p_ring + $tap_w + $nwell_margin}]
    }
    set track_y {}
    for {set t 0} {$t < $count} {incr t} {
        lappend track_y [expr {$channel_low + $channel_margin + $t * $track_pitch}]
    }
    draw_channel [concat $n_pins $p_pins] $tracks $exits $width $track_y
    rect nwell 0 $well_low $width $well_high

    # port labels where the tracks meet the cell's edges
    dict for {net side} $exits {
        set y [lindex $track_y [dict get $tracks $net]]
        set x [expr {$side eq "left" ? 0 : $width - $label_w}]
        set edge [list $x [expr {$y - $track_w / 2.0}] [expr {$x + $label_w}] [expr {$y + $track_w / 2.0}]]
        label_rect $net metal2 {*}$edge
        dict lappend pins $net [list metal2 {*}$edge]
    }
    return $top
}

proc start::row_width {columns} {
    sizes
    set width [expr {2 * $edge_margin - $column_gap}]
    foreach w [column_widths $columns] {
        set width [expr {$width + $w + $column_gap}]
    }
    return $width
}

# code buffers below, the start path above the shared vdd rail. In the code channel, code b and
# cb b share track b, and the nets between the two inverters of a bit take track 8.
proc start::draw {} {
    sizes
    set code [columns_code]
    set code_tracks [dict create]
    set code_exits [dict create]
    for {set b 0} {$b < 8} {incr b} {
        dict set code_tracks code$b $b
        dict set code_tracks cb$b $b
        dict set code_tracks cbb$b 8
        dict set code_exits code$b left
        dict set code_exits cb$b right
    }
    set path [columns_start]
    set path_exits [dict create div left in0 right clear right fb right]
    set width [expr {max([row_width $code], [row_width $path])}]

    set pins [dict create]
    load dtc_start -quiet
    set vdd_y [row_pair $code $code_tracks $code_exits 0 0 $width]
    rail vdd [expr {$vdd_y - $rail_w}] 0 $width
    row_pair $path $path_tracks $path_exits [expr {$vdd_y - $rail_w}] 1 $width
    return $pins
}

namespace eval top {
    variable guard_w 0.60       ;# ptap guard ring: tap 0.41, li and met1 over it
    variable band_w 2.00        ;# supply band, met5 1.6 and via4 1.18 with room
    variable band_gap 0.60      ;# between bands, met4 0.4 beside wide metal
    variable part_gap 1.00      ;# band or strap to a part
    variable pitch 0.60         ;# met1 and met2 wires, 0.26 wide with room for via landings
    variable supply_w 0.60      ;# met3 supply spur, met3 0.3
    variable guard_gap 0.40     ;# guard ring to the vss band
    variable track_offset 0.80  ;# dac top to the fb track, room for the dac's via landings
    variable strap_offset 0.70  ;# vbp track to the vss strap
    variable gap_margin 0.80    ;# part edge to the nearest vertical of the gap
    variable fb_offset 1.00     ;# chain's right end to the fb riser
    variable label_w 0.30       ;# port label at the block's edge

    # verticals in the gap between the start part and the chain, from the left. In this order no
    # wire to the start part crosses a wire to the chain.
    variable gap_nets {in0 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 fb vbp clear}
}

# places a part with its lower left corner at (x, y); returns its box in the top cell and the
# offset of its own coordinates
proc top::place_part {name x y} {
    load $name -quiet
    select top cell
    lassign [lmap v [box values] {um $v}] x1 y1 x2 y2
    load dtc -quiet
    place $name $x $y
    return [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}] [expr {$x - $x1}] [expr {$y - $y1}]]
}

# a part's pins moved into the top cell
proc top::moved {pins dx dy} {
    dict map {net rects} $pins {
        lmap rect $rects {
            lassign $rect layer x1 y1 x2 y2
            list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
        }
    }
}

proc top::centre {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# a landing on a pin of met1, met2 or met3, reached on met2 at (x, y)
proc top::land {rect x y} {
    set layer [lindex $rect 0]
    if {$layer eq "metal2"} {
        pad metal2 $x $y 0.16 0.13
    } else {
        stack $x $y metal2 $layer 0.32
    }
}

# port label on a met2 wire end at the block's left or right edge
proc top::port {net x y} {
    label_rect $net metal2 $x [expr {$y - 0.13}] [expr {$x + $top::label_w}] [expr {$y + 0.13}]
}

# ptap guard ring round the block, its contacts in strips that stop short of the corners
proc top::guard_ring {x1 y1 x2 y2} {
    variable guard_w
    set g $guard_w
    set t [expr {($g - 0.41) / 2.0}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $g}] $x1 [expr {$y2 - $g}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $g}] $y2 [expr {$x2 - $g}] $y1 $x2 $y2] {
        rect metal1 $a $b $c $d
        rect psd [expr {$a + $t}] [expr {$b + $t}] [expr {$c - $t}] [expr {$d - $t}]
        rect locali [expr {$a + $t + 0.04}] [expr {$b + $t + 0.04}] [expr {$c - $t - 0.04}] [expr {$d - $t - 0.04}]
    }
    set m [expr {$g / 2.0}]
    set c 0.085
    foreach {a b c2 d} [list [expr {$x1 + 1}] [expr {$y1 + $m - $c}] [expr {$x2 - 1}] [expr {$y1 + $m + $c}] \
                            [expr {$x1 + 1}] [expr {$y2 - $m - $c}] [expr {$x2 - 1}] [expr {$y2 - $m + $c}] \
                            [expr {$x1 + $m - $c}] [expr {$y1 + 1}] [expr {$x1 + $m + $c}] [expr {$y2 - 1}] \
                            [expr {$x2 - $m - $c}] [expr {$y1 + 1}] [expr {$x2 - $m + $c}] [expr {$y2 - 1}]] {
        rect psc $a $b $c2 $d
        rect viali $a $b $c2 $d
    }
}

# ring of one metal, w wide, just inside a box
proc top::ring {layer x1 y1 x2 y2 w} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
    rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
    rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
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
    if {$direction eq "right"} {
        wire metal3 $x $y $target $y $supply_w
        stack $target $y metal3 [expr {$net eq "vdd" ? "metal5" : "metal4"}] $supply_w
    } else {
        wire metal3 $x $y $x $target $supply_w
        stack $x $target metal3 [expr {$net eq "vdd" ? "metal5" : "metal4"}] $supply_w
    }
}

# the dac at the bottom, the start part and the chain above the middle straps, the supply bands
# of vss on met4 and vdd on met5 round them and a ptap guard ring at the edge
proc top::draw {start_pins chain_pins dac_pins} {
    sizes
    set g $guard_w
    set bw $band_w
    set vss_band [expr {$g + $guard_gap}]
    set vdd_band [expr {$vss_band + $bw + $band_gap}]
    set inner [expr {$vdd_band + $bw + $part_gap}]

    load dtc -quiet
    lassign [place_part dtc_dac $inner $inner] dx1 dy1 dx2 dy2 ddx ddy
    set dac_pins [moved $dac_pins $ddx $ddy]
    set fb_track [expr {$dy2 + $track_offset}]
    set vbp_track [expr {$fb_track + $pitch}]
    set vss_strap [expr {$vbp_track + $strap_offset}]
    set vdd_strap [expr {$vss_strap + $bw + $band_gap}]
    set upper [expr {$vdd_strap + $bw + $part_gap}]

    load dtc_start -quiet
    select top cell
    lassign [lmap v [box values] {um $v}] bx1 by1 bx2 by2
    load dtc -quiet
    set gap_left [expr {$inner + $bx2 - $bx1 + $gap_margin}]
    set chain_x [expr {$gap_left + [llength $gap_nets] * $pitch + $gap_margin}]
    lassign [place_part dtc_chain $chain_x $upper] cx1 cy1 cx2 cy2 cdx cdy
    set chain_pins [moved $chain_pins $cdx $cdy]
    lassign [place_part dtc_start $inner $upper] sx1 sy1 sx2 sy2 sdx sdy
    set start_pins [moved $start_pins $sdx $sdy]

    # block outline, bands and straps
    set right_inner [expr {max($cx2 + $fb_offset + $pitch, $dx2, $sx2) + $part_gap}]
    set width [expr {$right_inner + $bw + $band_gap + $bw + $guard_gap + $g}]
    set height [expr {max($sy2, $cy2) + $part_gap + $bw + $band_gap + $bw + $guard_gap + $g}]
    set vss_far [expr {$width - $vss_band}]
    set vdd_far [expr {$width - $vdd_band}]
    set vss_top [expr {$height - $vss_band}]
    set vdd_top [expr {$height - $vdd_band}]
    guard_ring 0 0 $width $height
    ring metal4 $vss_band $vss_band $vss_far $vss_top $bw
    ring metal5 $vdd_band $vdd_band $vdd_far $vdd_top $bw
    rect metal4 $vss_band $vss_strap $vss_far [expr {$vss_strap + $bw}]
    rect metal5 $vdd_band $vdd_strap $vdd_far [expr {$vdd_strap + $bw}]

    # start rails: met1 out to the bands, vss on to the guard ring
    foreach net {vss vdd} {
        foreach rect [dict get $start_pins $net] {
            lassign $rect layer x1 y1 x2 y2
            set y [expr {($y1 + $y2) / 2.0}]
            if {$net eq "vss"} {
                rect metal1 0 $y1 $x1 $y2
                stack [expr {$vss_band + $bw / 2.0}] $y metal1 metal4 $supply_w
            } else {
                rect metal1 [expr {$vdd_band + $bw / 2.0}] $y1 $x1 $y2
                stack [expr {$vdd_band + $bw / 2.0}] $y metal1 metal5 $supply_w
            }
        }
    }

    # inputs to the left edge on met2
    foreach net {div code0 code1 code2 code3 code4 code5 code6 code7} {
        lassign [lindex [dict get $start_pins $net] 0] layer x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        wire metal2 0.13 $y $x1 $y
        port $net 0 $y
    }
    foreach net {gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 gain8 ibias} {
        set rect [lindex [dict get $dac_pins $net] 0]
        lassign [centre $rect] x y
        set x [expr {max([lindex $rect 1] + 0.13, $x - 0.5)}]
        land $rect $x $y
        wire metal2 0.13 $y $x $y
        port $net 0 $y
    }

    # fb: chain's right end to the right edge, and down and back to the reset path
    set fb_rect [lindex [dict get $chain_pins fb] 0]
    set fb_x [expr {$cx2 + $fb_offset}]
    lassign [centre $fb_rect] x y
    land $fb_rect $x $y
    wire metal2 $x $y [expr {$width - 0.13}] $y
    port fb [expr {$width - $label_w}] $y
    via1 $fb_x $y {0.13 0.16} {0.16 0.13}
    wire metal1 $fb_x $y $fb_x $fb_track
    via1 $fb_x $fb_track {0.13 0.16} {0.16 0.13}

    # gap between the start part and the chain: a met1 vertical a net, met2 to either side. fb
    # comes from the fb track, and vbp from its track to the chain alone.
    set index 0
    foreach net $gap_nets {
        set x [expr {$gap_left + $index * $pitch + $pitch / 2.0}]
        incr index
        if {$net ne "vbp"} {
            set start_rect [lindex [dict get $start_pins $net] 0]
            set ys [lindex [centre $start_rect] 1]
            wire metal2 [lindex $start_rect 3] $ys $x $ys
        }
        if {$net ne "fb"} {
            set chain_rect [lindex [dict get $chain_pins $net] 0]
            set yc [lindex [centre $chain_rect] 1]
            set px [expr {[lindex $chain_rect 1] + 0.2}]
            wire metal2 $x $yc $px $yc
            land $chain_rect $px $yc
        }
        switch -- $net {
            fb {
                lassign [list $fb_track $ys] low high
                wire metal2 $x $fb_track $fb_x $fb_track
            }
            vbp {
                lassign [list $vbp_track $yc] low high
                set vbp_gap_x $x
            }
            default {lassign [list $ys $yc] low high}
        }
        wire metal1 $x $low $x $high
        foreach y [list $low $high] {via1 $x $y {0.13 0.16} {0.16 0.13}}
    }

    # vbp: dac's top edge up to the chain's track
    set dac_vbp [lindex [dict get $dac_pins vbp] 0]
    lassign [centre $dac_vbp] x y
    land $dac_vbp $x $y
    via1 $x $y {0.13 0.16} {0.16 0.13}
    wire metal1 $x $y $x $vbp_track
    via1 $x $vbp_track {0.13 0.16} {0.16 0.13}
    wire metal2 $x $vbp_track $vbp_gap_x $vbp_track

    # supply pins: the chain's at its right end to the far bands, the dac's vss on its right edge
    # to the far band and its vdd on the top edge up to the vdd strap
    foreach net {vdd vss} {
        set band_far [expr {$net eq "vdd" ? $vdd_far : $vss_far}]
        set strap [expr {$net eq "vdd" ? $vdd_strap : $vss_strap}]
        foreach rect [dict get $chain_pins $net] {
            if {[lindex $rect 1] - $cx1 < $cx2 - [lindex $rect 3]} continue
            supply $net $rect right [expr {$band_far - $bw / 2.0}]
        }
        foreach rect [dict get $dac_pins $net] {
            if {$net eq "vss"} {
                supply $net $rect right [expr {$band_far - $bw / 2.0}]
            } else {
                supply $net $rect up [expr {$strap + $bw / 2.0}]
            }
        }
    }

    # supply ports
    label_rect vss metal4 $vss_band [expr {$height / 2.0}] [expr {$vss_band + $bw}] [expr {$height / 2.0 + $bw}]
    label_rect vdd metal5 $vdd_band [expr {$height / 2.0}] [expr {$vdd_band + $bw}] [expr {$height / 2.0 + $bw}]
    return [list $width $height]
}

# the three parts, then the top and its GDS
proc dtc_build {{target build/layout/dtc.gds}} {
    set target [file normalize $target]
    file mkdir [file dirname $target]
    scalegrid 1 2
    snap internal
    drc off
    set start_pins [start::draw]
    set chain_pins [chain::draw]
    set dac_pins [dac::draw]
    set size [top::draw $start_pins $chain_pins $dac_pins]
    puts "dtc: [format {%.2f x %.2f um} {*}$size]"
    load dtc
    gds write $target
}

if {[catch {dtc_build} message]} {
    puts stderr "dtc: $message"
    exit 1
}
quit -noprompt
