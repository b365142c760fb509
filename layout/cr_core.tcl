# ==========================================================================
# cr_core.tcl     Drawn Cloak-Rail core from the kit's generators
# ==========================================================================

units microns
load cr_core
box 0 0 0 0
drc off
source [file join [file dirname [info script]] common.tcl]

# ---- helpers ----------------------------------------------------------------

# Drawn well areas per net, for the printed figures
set wells [dict create]
foreach net {dnw_vmid nwell_vdd33 nwell_vmid nwell_upper nwell_lower nwell_dnw_ring_vmid \
        nwell_drvu_well nwell_drvl_well} {
    dict set wells $net {0.0 0.0}
}

# Cuts that the GDS output puts in a contact box, for the printed via counts
proc cuts {layer x1 y1 x2 y2} {
    lassign [dict get {mcon {0.0 0.17 0.19} via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2}} $layer] border size space
    set count 1
    foreach {a b} [list $x1 $x2 $y1 $y2] {
        set length [expr {abs([um $b] - [um $a])}]
        set count [expr {$count * max(0, int(floor(($length - 2.0 * $border + $space) / ($size + $space) + 1e-6)))}]
    }
    return $count
}

# Contact cuts along the four sides that ring_metal straps
proc ring_mcons {hx hy} {
    set long  [cuts mcon 0.0 0.0 [expr {2.0 * $hx - 0.8}] 0.17]
    set short [cuts mcon 0.0 0.0 0.17 [expr {2.0 * $hy - 0.8}]]
    return [expr {2 * ($long + $short)}]
}

# Via of the VSS tap bus, counted under its group
proc tap_via {group layer x1 y1 x2 y2} {
    global tap_cuts
    kit ${layer}_draw $x1 $y1 $x2 $y2
    dict incr tap_cuts ${group}_$layer [cuts $layer $x1 $y1 $x2 $y2]
}

# Place a MOS device and bring its nodes out on metal2: even strips to a
# bar in the upper half, odd strips to one in the lower half, and both gate
# rows to a join on side gside. Bars leave the ring on side up_exit or
# low_exit (0 keeps them inside).
proc mos {kind name cx cy w l nf gside up_exit low_exit} {
    if {$kind eq "n"} {
        set pitch [expr {$l + ($nf == 1 ? 0.29 : 0.33)}]
        set gap   0.275
        set ry    [expr {$w / 2.0 + 0.785}]
        place sky130_fd_pr__nfet_01v8 $name $cx $cy w $w l $l nf $nf guard 1
    } else {
        set pitch [expr {$l + 0.29}]
        set gap   0.32
        set ry    [expr {$w / 2.0 + 0.83}]
        place sky130_fd_pr__pfet_01v8 $name $cx $cy w $w l $l nf $nf guard 1
    }
    set rx [expr {$nf * $pitch / 2.0 + 0.57}]
    ring_metal $cx $cy $rx $ry

    # source and drain strips
    set reach [expr {$w / 2.0 + $gap - 0.51}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$k % 2 == 0} {
            kit via1_draw [expr {$x - 0.13}] [expr {$cy + 0.25}] [expr {$x + 0.13}] [expr {$cy + $reach}]
        } else {
            kit via1_draw [expr {$x - 0.13}] [expr {$cy - $reach}] [expr {$x + 0.13}] [expr {$cy - 0.25}]
        }
    }
    set odd_last [expr {$nf % 2 == 1 ? $nf : $nf - 1}]
    set even_last [expr {$nf % 2 == 0 ? $nf : $nf - 1}]
    set bars {}
    foreach {first last y1 y2 exit} [list \
            0 $even_last [expr {$cy + 0.2}] [expr {$cy + $reach + 0.05}] $up_exit \
            1 $odd_last  [expr {$cy - $reach - 0.05}] [expr {$cy - 0.2}] $low_exit] {
        set x1 [expr {$x0 + $first * $pitch - 0.18}]
        set x2 [expr {$x0 + $last * $pitch + 0.18}]
        if {$exit < 0} { set x1 [expr {$cx - $rx - 1.2}] }
        if {$exit > 0} { set x2 [expr {$cx + $rx + 1.2}] }
        rect m2 $x1 $y1 $x2 $y2
        lappend bars [list $x1 $y1 $x2 $y2]
    }

    # gate rows, joined outside the ring
    set gx [expr {$cx + $gside * ($rx + 0.55)}]
    set ytop [expr {$cy + $w / 2.0 + $gap}]
    set ybot [expr {$cy - $w / 2.0 - $gap}]
    foreach {parity y} [list 1 $ytop 0 $ybot] {
        set xs {}
        for {set j 0} {$j < $nf} {incr j} {
            if {$nf == 1 || $j % 2 == $parity} { lappend xs [expr {$x0 + ($j + 0.5) * $pitch}] }
        }
        set xa [expr {[lindex $xs 0] - 0.145}]
        set xb [expr {[lindex $xs end] + 0.145}]
        kit via1_draw $xa [expr {$y - 0.13}] $xb [expr {$y + 0.13}]
        rect m2 [expr {min($xa, $gx - 0.15)}] [expr {$y - 0.18}] [expr {max($xb, $gx + 0.15)}] [expr {$y + 0.18}]
    }
    rect m2 [expr {$gx - 0.15}] [expr {$ybot - 0.18}] [expr {$gx + 0.15}] [expr {$ytop + 0.18}]
    return [dict create up [lindex $bars 0] low [lindex $bars 1] gx $gx gy1 $ybot gy2 $ytop rx $rx ry $ry]
}

# ==========================================================================
# Clamp rows
# ==========================================================================
# Units are 80 fingers of 7.5 um at a pitch of 0.48 um. Even strips are
# drains, odd strips sources; gates alternate contacts, odd gates on top.
# The gate spines run in the gaps between the units' guard rings.

set pitch     40.4
set unit_x0   40.0
set row_bot   8.0
set row_top   23.0
set units     8

proc strip_x {cx k} { return [expr {$cx - 19.2 + 0.48 * $k}] }

proc clamp_unit {name cx cy} {
    place sky130_fd_pr__nfet_01v8 $name $cx $cy w 7.5 l 0.15 nf 80 guard 1
    ring_metal $cx $cy 19.77 4.535
    ring_corners $cx $cy 19.77 4.535

    # drains up, sources down
    for {set k 0} {$k <= 80} {incr k} {
        set x [strip_x $cx $k]
        if {$k % 2 == 0} {
            kit via1_draw [expr {$x - 0.13}] [expr {$cy + 0.4}] [expr {$x + 0.13}] [expr {$cy + 3.5}]
        } else {
            kit via1_draw [expr {$x - 0.13}] [expr {$cy - 3.5}] [expr {$x + 0.13}] [expr {$cy - 0.4}]
        }
    }
    rect m2 [expr {$cx - 19.38}] [expr {$cy + 0.3}]  [expr {$cx + 19.38}] [expr {$cy + 3.55}]
    rect m2 [expr {$cx - 18.9}]  [expr {$cy - 3.55}] [expr {$cx + 18.9}]  [expr {$cy - 0.3}]
    kit via2_draw [expr {$cx - 19.2}] [expr {$cy + 0.45}] [expr {$cx + 19.2}] [expr {$cy + 3.45}]
    kit via2_draw [expr {$cx - 18.7}] [expr {$cy - 3.45}] [expr {$cx + 18.7}] [expr {$cy - 0.45}]

    # gate bars, joined at the spines
    kit via1_draw [expr {$cx - 18.625}] [expr {$cy + 3.91}] [expr {$cx + 19.105}] [expr {$cy + 4.17}]
    kit via1_draw [expr {$cx - 19.105}] [expr {$cy - 4.17}] [expr {$cx + 18.625}] [expr {$cy - 3.91}]
    rect m2 [expr {$cx - 20.35}] [expr {$cy + 3.86}] [expr {$cx + 20.35}] [expr {$cy + 4.22}]
    rect m2 [expr {$cx - 20.35}] [expr {$cy - 4.22}] [expr {$cx + 20.35}] [expr {$cy - 3.86}]
}

proc clamp_row {prefix cy line_y} {
    global pitch unit_x0 units
    for {set i 0} {$i < $units} {incr i} {
        clamp_unit $prefix[expr {$i + 1}] [expr {$unit_x0 + $i * $pitch}] $cy
    }
    set left  [expr {$unit_x0 - $pitch / 2.0}]
    set right [expr {$unit_x0 + ($units - 0.5) * $pitch}]
    for {set i 0} {$i <= $units} {incr i} {
        set x [expr {$left + $i * $pitch}]
        rect m2 [expr {$x - 0.15}] [expr {$cy - 4.22}] [expr {$x + 0.15}] [expr {$line_y + 1.0}]
    }
    rect m2 [expr {$left - 0.15}] $line_y [expr {$right + 0.15}] [expr {$line_y + 1.0}]
    return [list $left $right]
}

lassign [clamp_row XT $row_top [expr {$row_top + 4.95}]] row_left row_right
clamp_row XB $row_bot [expr {$row_bot + 4.95}]

# MN_TOP p-well on VMID along the bottom ring side
kit via1_draw $row_left [expr {$row_top - 4.70}] $row_right [expr {$row_top - 4.44}]
kit via2_draw $row_left [expr {$row_top - 4.72}] $row_right [expr {$row_top - 4.44}]

# ---- deep n-well of MN_TOP ----------------------------------------------------
set dnw_x1 [expr {$row_left - 2.2}]
set dnw_x2 [expr {$row_right + 2.2}]
set dnw_y1 [expr {$row_top - 4.745 - 2.2}]
set dnw_y2 [expr {$row_top + 7.5}]
deep_nwell $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2
kit mcon_draw [expr {$dnw_x1 + 1.0}] [expr {$dnw_y1 - 0.115}] [expr {$dnw_x2 - 1.0}] [expr {$dnw_y1 + 0.055}] horz
kit via1_draw [expr {$dnw_x1 + 1.0}] [expr {$dnw_y1 - 0.175}] [expr {$dnw_x2 - 1.0}] [expr {$dnw_y1 + 0.115}]
kit via2_draw [expr {$dnw_x1 + 1.0}] [expr {$dnw_y1 - 0.175}] [expr {$dnw_x2 - 1.0}] [expr {$dnw_y1 + 0.115}]
set dnw_ring [list [expr {($dnw_x1 + $dnw_x2) / 2.0}] [expr {($dnw_y1 + $dnw_y2) / 2.0}] \
    [expr {($dnw_x2 - $dnw_x1) / 2.0 + 0.03}] [expr {($dnw_y2 - $dnw_y1) / 2.0 + 0.03}]]
ring_metal {*}$dnw_ring
ring_corners {*}$dnw_ring

# ---- clamp buses, met3 and met4 ---------------------------------------------------
set bus_x1 $row_left
set bus_x2 $row_right
set sc_y     [list 0.0 [expr {$row_bot - 0.3}]]
set vmid_y   [list [expr {$row_bot + 0.3}] [expr {$row_top - 0.3}]]
set vdd33_y  [list [expr {$row_top + 0.3}] 37.5]

foreach band [list $sc_y $vmid_y $vdd33_y] {
    lassign $band y1 y2
    rect m3 $bus_x1 $y1 $bus_x2 $y2
    rect m4 $bus_x1 $y1 $bus_x2 $y2
    kit via3_draw [expr {$bus_x1 + 3.0}] [expr {$y1 + 0.3}] [expr {$bus_x2 - 0.3}] [expr {$y2 - 0.3}]
}
rect m5 $bus_x1 [lindex $vdd33_y 0] $bus_x2 [lindex $vdd33_y 1]
kit via4_draw [expr {$bus_x1 + 3.0}] [expr {$row_top + 0.8}] [expr {$bus_x2 - 0.5}] 37.0

# ==========================================================================
# Control area
# ==========================================================================

set mid_x    [expr {($row_left + $row_right) / 2.0}]
set ring_x1  12.0
set ring_x2  351.0
set ring_y1  36.5
set ring_y2  134.5
set pmos_top 92.0
set nmos_bot 45.5

proc X {u} {
    global mid_x side
    return [expr {$mid_x + $side * $u}]
}

# ---- n-well guard ring on VDD33 ---------------------------------------------------
foreach {x1 y1 x2 y2} [list $ring_x1 $ring_y1 $ring_x2 $ring_y1  $ring_x1 $ring_y2 $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 $ring_x1 $ring_y2  $ring_x2 $ring_y1 $ring_x2 $ring_y2] {
    rect nwell [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
}
kit guard_ring_draw $ring_x1 $ring_y1 $ring_x2 $ring_y2 nsc nsd
well_note nwell_vdd33 [expr {$ring_x1 - 1.0}] [expr {$ring_y1 - 1.0}] [expr {$ring_x2 + 1.0}] [expr {$ring_y2 + 1.0}] 2.0
set vdd33_ring [list [expr {($ring_x1 + $ring_x2) / 2.0}] [expr {($ring_y1 + $ring_y2) / 2.0}] \
    [expr {($ring_x2 - $ring_x1) / 2.0}] [expr {($ring_y2 - $ring_y1) / 2.0}]]
ring_metal {*}$vdd33_ring
ring_corners {*}$vdd33_ring
foreach {xa xb} [list 22.0 [expr {$mid_x - 3.0}] [expr {$mid_x + 3.0}] 340.0] {
    kit mcon_draw $xa [expr {$ring_y1 - 0.085}] $xb [expr {$ring_y1 + 0.085}] horz
    kit via1_draw $xa [expr {$ring_y1 - 0.14}] $xb [expr {$ring_y1 + 0.14}]
    kit via2_draw $xa [expr {$ring_y1 - 0.14}] $xb [expr {$ring_y1 + 0.14}]
}

# ---- VDD33 on met5 over the drivers ---------------------------------------------------
rect m5 134.0 [lindex $vdd33_y 0] 229.0 [expr {$ring_y2 + 1.0}]

# ---- VMID, VSS and GB beyond the row ends -----------------------------------------------
foreach layer {m3 m4} {
    rect $layer 6.0 [lindex $vmid_y 0] $bus_x1 [lindex $vmid_y 1]
    rect $layer 6.0 [lindex $vmid_y 0] 17.0 46.25
}
kit via3_draw 6.3 [expr {[lindex $vmid_y 0] + 0.3}] 16.7 [expr {[lindex $vmid_y 1] - 0.3}]
rect m4 $bus_x2 [lindex $vmid_y 0] 357.0 [lindex $vmid_y 1]
rect m4 352.0 [lindex $vmid_y 0] 357.0 98.7

set vss_x 349.25
rect m1 [expr {$row_right - 0.6}] [expr {$row_bot - 0.4}] 350.5 [expr {$row_bot + 0.4}]
kit via1_draw 348.2 [expr {$row_bot - 0.3}] 350.3 [expr {$row_bot + 0.3}]
kit via2_draw 348.2 [expr {$row_bot - 0.3}] 350.3 [expr {$row_bot + 0.3}]
rect m3 348.0 [expr {$row_bot - 0.4}] 350.5 46.25

set gb_x 346.5
rect m2 $row_right [expr {$row_bot + 4.95}] [expr {$gb_x + 0.15}] [expr {$row_bot + 5.95}]
rect m2 [expr {$gb_x - 0.15}] [expr {$row_bot + 4.95}] [expr {$gb_x + 0.15}] 74.4

# ---- p+ guard ring on VSS around detectors and drivers --------------------------------------
kit subconn_guard_draw 133.7 40.3 229.1 104.5
ring_metal [expr {(133.7 + 229.1) / 2.0}] [expr {(40.3 + 104.5) / 2.0}] [expr {(229.1 - 133.7) / 2.0}] [expr {(104.5 - 40.3) / 2.0}]
ring_corners [expr {(133.7 + 229.1) / 2.0}] [expr {(40.3 + 104.5) / 2.0}] [expr {(229.1 - 133.7) / 2.0}] [expr {(104.5 - 40.3) / 2.0}]
kit via1_draw 228.97 45.0 229.23 45.6
kit via2_draw 228.96 45.0 229.24 45.6

# ---- VSS tap bus -------------------------------------------------------------------------
# The band under the lower row is fed along the core's bottom edge, as the SC
# band is, and meets every MN_BOT ring's lower side on metal1. A riser at the
# row end carries it up on metal1 to metal3, which joins the lower NMOS rail
# and a strap under the p+ guard ring. Each part carries the negative zap's
# whole 1.33 A (150 ns decay) and heats by less than 100 K with no heat flow:
# at least 5.7 um of metal3 or 14 um of metal1, 620 via1 and 330 via2.
set tap_cuts   [dict create]
set tap_x2     356.9
set band_top   [expr {$row_bot - 4.535}]
set band_m2    3.3
set riser_x1   347.0
set riser_m3   345.0
set riser_top  35.2
set plate_y1   37.9
set guard_y    40.3

rect m1 $row_left 0.6 $tap_x2 [expr {$band_top + 0.115}]
rect m2 $row_left 0.0 $tap_x2 $band_m2
tap_via band via1 [expr {$row_left + 0.2}] 0.75 [expr {$row_right - 0.2}] 3.15

# riser, its vias kept clear of the VSS label
rect m1 $riser_x1 0.6 $tap_x2 $riser_top
rect m2 $riser_x1 0.0 $tap_x2 $riser_top
rect m3 $riser_m3 0.0 $tap_x2 [expr {$nmos_bot + 0.75}]
foreach {y1 y2} {9.0 29.2 30.8 35.0} {
    tap_via riser via1 [expr {$riser_x1 + 0.2}] $y1 [expr {$tap_x2 - 0.2}] $y2
    tap_via riser via2 [expr {$riser_x1 + 0.2}] $y1 [expr {$tap_x2 - 0.2}] $y2
}

# metal3 plate under the lower NMOS rail, strip under the upper half clear
# of XCU's capm by 1.34 um (capm.11)
rect m3 [expr {$mid_x + 1.5}] $plate_y1 $tap_x2 [expr {$nmos_bot + 0.75}]
rect m3 135.05 $plate_y1 [expr {$mid_x + 1.5}] 41.55

# guard ring's lower side, split around the GT riser on metal2
rect m1 134.3 38.3 228.5 [expr {$guard_y + 0.115}]
foreach {x1 x2} [list 135.1 [expr {$mid_x - 0.95}] [expr {$mid_x - 0.05}] 228.5] {
    rect m2 $x1 38.3 $x2 40.2
    tap_via guard via1 [expr {$x1 + 0.2}] 38.45 [expr {$x2 - 0.2}] 39.95
    tap_via guard via2 [expr {$x1 + 0.2}] 38.45 [expr {$x2 - 0.2}] 40.05
}

# ==========================================================================
# Detector and driver, one a half
# ==========================================================================
# The upper half lies left of the centre line and the lower half right of
# it, mirrored. Channel tracks on metal2 join the NMOS row to the PMOS row.

proc tie_down {x y} {
    kit via1_draw [expr {$x - 0.13}] [expr {$y - 0.175}] [expr {$x + 0.13}] [expr {$y + 0.085}]
    kit via2_draw [expr {$x - 0.2}]  [expr {$y - 0.195}] [expr {$x + 0.2}]  [expr {$y + 0.085}]
}

proc track {y ua ub} {
    rect m2 [X $ua] [expr {$y - 0.2}] [X $ub] [expr {$y + 0.2}]
}

proc half {tag} {
    global side mid_x pmos_top nmos_bot

    set t_trig 71.0
    set t_vh   71.8
    set t_mid  73.4
    set t_out  74.2
    set t_blk  75.0

    # ---- NMOS row, sources on the VL rail ----
    set y0 $nmos_bot
    set n2 [mos n ${tag}N2 [X 7.4]  [expr {$y0 + 3.0}] 6.0  0.15 2 [expr {-$side}] 0 0]
    # The output pull-downs are small, so that they do not fight the rail's
    # edge coupled onto the gates: the upper one long, the lower one faster.
    if {$side < 0} {
        set n3 [mos n ${tag}N3 [X 13.3] [expr {$y0 + 1.0}] 2.0 2.0 1 [expr {-$side}] 0 0]
    } else {
        set n3 [mos n ${tag}N3 [X 13.3] [expr {$y0 + 2.0}] 4.0 0.15 1 [expr {-$side}] 0 0]
    }
    set nb [mos n ${tag}NB [X 43.5] [expr {$y0 + 2.0}] 4.0  0.15 1 $side 0 0]
    rect m3 [X 1.5] [expr {$y0 - 1.2}] [X 46.0] [expr {$y0 + 0.75}]
    foreach u {7.4 13.3 18.0 43.5} { tie_down [X $u] [expr {$y0 - 0.785}] }
    foreach u {7.4 43.5} { v2 [X $u] [expr {$y0 + 0.45}] }
    v2 [X [expr {$side < 0 ? 12.155 : 13.52}]] [expr {$y0 + 0.45}]

    # ---- park device ----
    # The 1 um strips are too short for the usual bars, so source, drain and
    # gate leave on separate metal2 stubs. Both risers start above the VL
    # rail because wide met3 needs 0.4 um of space.
    set ym [expr {$y0 + 0.5}]
    place sky130_fd_pr__nfet_01v8 ${tag}NM [X 18.0] $ym w 1.0 l 0.5 nf 1 guard 1
    ring_metal [X 18.0] $ym 0.965 1.285
    kit via1_draw [expr {[X 17.605] - 0.13}] [expr {$ym - 0.5}] [expr {[X 17.605] + 0.13}] [expr {$ym - 0.18}]
    rect m2 [X 16.4] [expr {$ym - 0.54}] [X 17.735] [expr {$ym - 0.14}]
    v2 [X 16.6] [expr {$ym - 0.34}]
    kit via1_draw [expr {[X 18.395] - 0.13}] $ym [expr {[X 18.395] + 0.13}] [expr {$ym + 0.32}]
    rect m2 [X 18.265] $ym [X 20.21] [expr {$ym + 0.32}]
    rect m2 [expr {[X 20.06] - 0.15}] $ym [expr {[X 20.06] + 0.15}] [expr {$ym + 1.2}]
    kit via1_draw [expr {[X 18.0] - 0.16}] [expr {$ym + 0.645}] [expr {[X 18.0] + 0.16}] [expr {$ym + 0.905}]
    rect m2 [X 16.3] [expr {$ym + 0.645}] [X 18.16] [expr {$ym + 0.905}]
    rect m2 [X 16.3] [expr {$ym + 0.645}] [X 16.7] [expr {$ym + 1.15}]

    # ---- PMOS row, tops aligned under the VH rail ----
    set y1 $pmos_top
    set p2 [mos p ${tag}P2 [X 8.0]  [expr {$y1 - 3.0}] 6.0  0.25 4  [expr {-$side}] 0 0]
    set w1 [mos p ${tag}W1 [X 13.6] [expr {$y1 - 5.0}] 10.0 0.25 2  [expr {-$side}] 0 $side]
    set w2 [mos p ${tag}W2 [X 17.6] [expr {$y1 - 5.0}] 10.0 0.25 2  $side [expr {-$side}] 0]
    set p3 [mos p ${tag}P3 [X 25.5] [expr {$y1 - 7.5}] 15.0 0.25 16 [expr {-$side}] 0 $side]
    set ps [mos p ${tag}PS [X 37.2] [expr {$y1 - 7.5}] 15.0 0.25 16 $side [expr {-$side}] 0]
    rect nwell [X 2.795] [expr {$y1 - 7.095}] [X 9.915] [expr {$y1 + 1.095}]
    rect nwell [X 12.225] [expr {$y1 - 16.095}] [X 42.355] [expr {$y1 + 1.095}]
    well_note [expr {$side < 0 ? "nwell_vdd33" : "nwell_vmid"}] [X 2.795] [expr {$y1 - 7.095}] [X 9.915] [expr {$y1 + 1.095}]
    well_note [expr {$side < 0 ? "nwell_drvu_well" : "nwell_drvl_well"}] [X 12.225] [expr {$y1 - 16.095}] [X 42.355] [expr {$y1 + 1.095}]

    # VH rail and the source taps under it
    rect m4 [X 1.5] [expr {$y1 - 0.75}] [X 52.0] [expr {$y1 + 1.5}]
    foreach u {7.4 8.6 13.6 21.5 24.5 27.5 30.0} {
        v23 [X $u] [expr {$y1 - 0.45}]
    }
    rect m1 [X 3.06] [expr {$y1 + 0.715}] [X 9.65] [expr {$y1 + 0.945}]
    kit via1_draw [expr {[X 9.3] - 0.13}] [expr {$y1 + 0.7}] [expr {[X 9.3] + 0.13}] [expr {$y1 + 0.96}]
    kit via2_draw [expr {[X 9.3] - 0.2}] [expr {$y1 + 0.69}] [expr {[X 9.3] + 0.2}] [expr {$y1 + 0.97}]
    kit via3_draw [expr {[X 9.3] - 0.2}] [expr {$y1 + 0.63}] [expr {[X 9.3] + 0.2}] [expr {$y1 + 1.03}]
    rect m3 [expr {[X 9.3] - 0.3}] [expr {$y1 + 0.53}] [expr {[X 9.3] + 0.3}] [expr {$y1 + 1.13}]

    # output-stage well: rings joined on metal1, tied to the ties' drains
    rect m1 [X 12.49] [expr {$y1 + 0.715}] [X 42.09] [expr {$y1 + 0.945}]
    m3v [X 15.6] [expr {$y1 - 7.5}] [expr {$y1 - 2.5}]
    rect m3 [expr {[X 15.6] - 0.2}] [expr {$y1 - 2.5}] [expr {[X 15.6] + 0.2}] [expr {$y1 + 0.83}]
    kit via1_draw [expr {[X 15.6] - 0.13}] [expr {$y1 + 0.7}] [expr {[X 15.6] + 0.13}] [expr {$y1 + 0.96}]
    kit via2_draw [expr {[X 15.6] - 0.2}] [expr {$y1 + 0.69}] [expr {[X 15.6] + 0.2}] [expr {$y1 + 0.97}]

    # pull, between the output device and the series device
    m3v [X 31.35] [expr {$y1 - 11.3}] [expr {$y1 - 3.7}]

    # ---- channel ----
    track $t_trig 1.5 5.8
    track $t_vh   19.26 44.84
    track $t_mid  7.4 20.06
    track $t_out  [expr {$side < 0 ? 0.5 : 11.94}] 46.0
    track $t_blk  16.5 46.5

    m3v [X 5.8]   [expr {$y0 + 3.0}] [expr {$y1 - 3.0}]
    v2  [X 5.8]   $t_trig
    m3v [X 7.4]   [expr {$y0 + 4.5}] [expr {$y1 - 4.5}]
    v2  [X 7.4]   $t_mid
    if {$side < 0} {
        m3v [X 11.035] [expr {$y0 + 2.3}] $t_mid
    } else {
        m3v [X 11.96] [expr {$y0 + 3.3}] $t_mid
    }
    m3v [X 20.06] [expr {$ym + 1.0}] [expr {$y1 - 7.5}]
    v2  [X 20.06] $t_mid
    m3v [X 16.5]  [expr {$ym + 0.95}] $t_blk
    if {$side < 0} {
        m3v [X 14.445] [expr {$y0 + 1.5}] $t_out
    } else {
        m3v [X 13.08] [expr {$y0 + 3.0}] $t_out
    }
    m3v [X 11.94] $t_out [expr {$y1 - 5.0}]
    m3v [X 17.6]  $t_out [expr {$y1 - 7.5}]
    m3v [X 35.0]  $t_out [expr {$y1 - 11.3}]
    m3v [X 43.5]  [expr {$y0 + 3.0}] $t_blk
    m3v [X 42.64] $t_blk [expr {$y1 - 7.5}]
    m3v [X 44.84] [expr {$y0 + 2.0}] $t_vh
    m3v [X 19.26] $t_vh [expr {$y1 - 5.0}]
    rect m3 [expr {[X 19.26] - 0.2}] [expr {$y1 - 5.0}] [expr {[X 19.26] + 0.2}] [expr {$y1 - 0.25}]
    v3 [X 19.26] [expr {$y1 - 0.45}]

    # ---- coupling and RC capacitors ----
    m3v [X 46.0] $t_out 104.0
    rect m3 [X 46.0] 103.6 [X 63.0] 104.4
}

# ---- MIM arrays ------------------------------------------------------------------------------
# The generator leaves the array's four units apart: the bottom plates are
# joined on met3 across the middle gap and the top plates by a met4 bar above.
proc mim_array {name cx cy unit flip} {
    place sky130_fd_pr__cap_mim_m3_1 $name $cx $cy w $unit l $unit nx 2 ny 2
    set sign 1
    if {$flip} {
        select cell $name
        sideways
        select clear
        set sign -1
    }
    set half_y [expr {$unit + 1.6}]
    rect m3 [expr {$cx - 0.6}] [expr {$cy - $half_y + 0.6}] [expr {$cx + 0.6}] [expr {$cy + $half_y - 0.6}]
    set tabs [list [expr {$cx - $sign * ($unit / 2.0 + 2.26)}] [expr {$cx + $sign * ($unit / 2.0 + 0.8)}]]
    foreach x $tabs {
        rect m4 [expr {$x - 0.26}] [expr {$cy + $half_y}] [expr {$x + 0.26}] [expr {$cy + $half_y + 1.5}]
    }
    rect m4 [expr {[lindex $tabs 0] - 0.26}] [expr {$cy + $half_y + 0.5}] [expr {[lindex $tabs 1] + 0.26}] [expr {$cy + $half_y + 1.5}]
    return [expr {$cy + $half_y + 1.0}]
}

# ---- halves ------------------------------------------------------------------------------------
set side -1
half U
kit via4_draw [X 44.0] [expr {$pmos_top - 0.55}] [X 2.0] [expr {$pmos_top + 1.3}]
set dnw [list [X 46.0] 42.3 [X 1.2] 70.3]
deep_nwell [X 46.0] 42.3 [X 1.2] 70.3
kit mcon_draw [X 40.0] [expr {42.3 - 0.115}] [X 3.0] [expr {42.3 + 0.055}] horz
kit via1_draw [X 40.0] [expr {42.3 - 0.175}] [X 3.0] [expr {42.3 + 0.115}]
kit via2_draw [X 40.0] [expr {42.3 - 0.175}] [X 3.0] [expr {42.3 + 0.115}]
rect m3 [X 40.0] 42.0 [X 3.0] 44.4
set dnw_ring [list [expr {([X 46.0] + [X 1.2]) / 2.0}] [expr {(42.3 + 70.3) / 2.0}] \
    [expr {abs([X 46.0] - [X 1.2]) / 2.0 + 0.03}] [expr {(70.3 - 42.3) / 2.0 + 0.03}]]
ring_metal {*}$dnw_ring
ring_corners {*}$dnw_ring
rect m3 [X 46.0] [expr {$nmos_bot - 1.2}] 6.0 [expr {$nmos_bot + 0.75}]

set side 1
half L
rect m3 [X 46.0] [expr {$nmos_bot - 1.2}] 350.5 [expr {$nmos_bot + 0.75}]
track 74.2 46.0 [expr {$gb_x - $mid_x + 0.15}]

# GT drops to the upper row's gate line
rect m2 [expr {$mid_x - 0.65}] [expr {$row_top + 4.95}] [expr {$mid_x - 0.35}] 74.4

# ---- capacitors ---------------------------------------------------------------------------------
# XCU's capm keeps 1.34 um (capm.11) from the OUT riser at X 46.
set side -1
set bar_cu [mim_array XCU [X 79.5] 69.3 29.5 1]
place sky130_fd_pr__cap_mim_m3_1 XCCU [X 78.34] 117.7 w 30 l 30
rect m4 [expr {[X 78.34] - 3.0}] [expr {$bar_cu - 0.5}] [expr {[X 78.34] + 3.0}] 103.5

set side 1
set bar_cl [mim_array XCL [X 78.34] 70.6 25 0]
place sky130_fd_pr__cap_mim_m3_1 XCCL [X 78.34] 117.7 w 30 l 30
select cell XCCL
sideways
select clear
rect m4 [expr {[X 78.34] - 3.0}] [expr {$bar_cl - 0.5}] [expr {[X 78.34] + 3.0}] 103.5
rect m4 [X 78.34] [expr {$bar_cl - 0.5}] 357.0 [expr {$bar_cl + 0.5}]

# ---- kick of GB from GT ----
# Top plates on GT, bottom plates on GB, which the GB track under the array
# reaches through a via2 on the bottom plates' joining bar. The array sits
# 3.75 um higher than the detector array it replaces, clear of the VSS plate
# by capm.11.
set kick_x [X 137.87]
set bar_k [mim_array XKICK $kick_x 71.6 22.25 1]
v2 $kick_x 74.2

# ---- balance of the kick, VDD33 onto GT ----
# In the upper half's free corner: top plates on VDD33, carried down the
# core's left edge on metal4 to the VDD33 band, bottom plates on GT, which a
# metal2 riser from the upper row's gate line reaches under the array.
set side -1
set bal_x [X 137.87]
set bar_b [mim_array XBAL $bal_x 71.6 22.25 0]
rect m4 18.2 [expr {$bar_b - 0.5}] [expr {$bal_x - 10.0}] [expr {$bar_b + 0.5}]
rect m4 18.2 36.5 18.8 [expr {$bar_b + 0.5}]
rect m4 18.2 36.5 21.0 37.5
# The via lands on the bottom plates' joining bar, between the units' capm.
rect m2 [expr {$row_left + 0.85}] [expr {$row_top + 5.45}] [expr {$row_left + 1.15}] 49.2
rect m2 [expr {$row_left + 0.85}] 48.8 [expr {$bal_x + 0.2}] 49.2
v2 $bal_x 49.0

# ==========================================================================
# Bias stacks
# ==========================================================================
# Each PMOS has a dummy finger on either side in its own well. The left
# dummy is shorted to the source and the right one to the drain.

proc bias_pmos {name cx cy up} {
    place sky130_fd_pr__pfet_01v8 $name $cx $cy w 3.0 l 4.0 nf 3 guard 1
    ring_metal $cx $cy 7.005 2.33
    set s [expr {$up ? 1 : -1}]
    foreach x [list -6.435 -2.145] { kit via1_draw [expr {$cx + $x - 0.13}] [expr {$cy + $s * 0.3}] [expr {$cx + $x + 0.13}] [expr {$cy + $s * 1.2}] }
    foreach x [list 2.145 6.435]   { kit via1_draw [expr {$cx + $x - 0.13}] [expr {$cy - $s * 0.3}] [expr {$cx + $x + 0.13}] [expr {$cy - $s * 1.2}] }
    kit via1_draw [expr {$cx - 4.42}] [expr {$cy + $s * 1.69}] [expr {$cx - 4.16}] [expr {$cy + $s * 1.95}]
    foreach x [list 0.0 4.29] { kit via1_draw [expr {$cx + $x - 0.13}] [expr {$cy - $s * 1.69}] [expr {$cx + $x + 0.13}] [expr {$cy - $s * 1.95}] }
    rect m2 [expr {$cx - 6.62}] [expr {$cy + $s * 1.64}] [expr {$cx - 1.96}] [expr {$cy + $s * 2.0}]
    rect m2 [expr {$cx - 0.2}]  [expr {$cy - $s * 1.64}] [expr {$cx + 6.62}] [expr {$cy - $s * 2.0}]
    foreach x [list -6.435 -2.145] { rect m2 [expr {$cx + $x - 0.18}] [expr {$cy + $s * 0.25}] [expr {$cx + $x + 0.18}] [expr {$cy + $s * 2.0}] }
    foreach x [list 2.145 6.435]   { rect m2 [expr {$cx + $x - 0.18}] [expr {$cy - $s * 0.25}] [expr {$cx + $x + 0.18}] [expr {$cy - $s * 2.0}] }
    kit via1_draw [expr {$cx - 4.42}] [expr {$cy + $s * 2.2}] [expr {$cx - 4.16}] [expr {$cy + $s * 2.46}]
    rect m2 [expr {$cx - 4.47}] [expr {$cy + $s * 1.64}] [expr {$cx - 4.11}] [expr {$cy + $s * 2.51}]
}

set bias_y 99.0
foreach {name dx up net} {XPU1 -24.8 1 nwell_vdd33  XPL1 -8.3 1 nwell_vmid
                         XPU2  8.3  0 nwell_upper  XPL2 24.8 0 nwell_lower} {
    bias_pmos $name [expr {$mid_x + $dx}] $bias_y $up
    well_note $net [expr {$mid_x + $dx - 7.27}] [expr {$bias_y - 2.595}] [expr {$mid_x + $dx + 7.27}] [expr {$bias_y + 2.595}]
}

# UPPER and LOWER under the row
set upper_y 95.2
set lower_y 94.4
rect m3 [expr {$mid_x - 22.0}] [expr {$upper_y - 0.2}] [expr {$mid_x + 5.0}] [expr {$upper_y + 0.2}]
foreach x [list [expr {$mid_x - 22.0}] [expr {$mid_x + 5.0}]] {
    rect m2 [expr {$x - 0.2}] [expr {$upper_y - 0.2}] [expr {$x + 0.2}] [expr {$bias_y - 1.7}]
    v2 $x $upper_y
}
rect m3 [expr {$mid_x - 5.0}] [expr {$lower_y - 0.2}] [expr {$mid_x + 22.0}] [expr {$lower_y + 0.2}]
foreach x [list [expr {$mid_x - 5.0}] [expr {$mid_x + 22.0}]] {
    rect m2 [expr {$x - 0.2}] [expr {$lower_y - 0.2}] [expr {$x + 0.2}] [expr {$bias_y - 1.7}]
    v2 $x $lower_y
}

# VMID over the row, fed from the lower half's VH rail
set vmid_top 102.8
rect m3 [expr {$mid_x - 10.5}] [expr {$vmid_top - 0.2}] [expr {$mid_x + 11.0}] [expr {$vmid_top + 0.2}]
foreach x [list [expr {$mid_x - 10.5}] [expr {$mid_x + 11.0}]] {
    rect m2 [expr {$x - 0.2}] [expr {$bias_y + 1.7}] [expr {$x + 0.2}] [expr {$vmid_top + 0.2}]
    v2 $x $vmid_top
}
rect m4 [expr {$mid_x + 2.6}] [expr {$pmos_top + 1.0}] [expr {$mid_x + 3.4}] [expr {$vmid_top + 0.35}]
v3 [expr {$mid_x + 3.0}] $vmid_top
rect m3 [expr {$mid_x + 2.6}] [expr {$vmid_top - 0.2}] [expr {$mid_x + 3.4}] [expr {$vmid_top + 0.2}]

# VSS to the guard ring, VDD33 to met5
set x [expr {$mid_x + 29.0}]
rect m2 [expr {$x - 0.2}] [expr {$bias_y + 1.7}] [expr {$x + 0.2}] 104.6
kit via1_draw [expr {$x - 0.13}] 104.37 [expr {$x + 0.13}] 104.63
set x [expr {$mid_x - 29.0}]
rect m2 [expr {$x - 0.2}] [expr {$bias_y + 1.7}] [expr {$x + 0.2}] 103.0
rect m3 [expr {$x - 0.8}] 102.4 [expr {$x + 0.8}] 104.0
rect m4 [expr {$x - 0.8}] 102.4 [expr {$x + 0.8}] 104.0
v2 $x 102.8
v3 $x 103.2
kit via4_draw [expr {$x - 0.6}] 102.6 [expr {$x + 0.6}] 103.8

# ==========================================================================
# Trigger strip
# ==========================================================================
# The whole-rail trigger, the gate lift and the restore legs are cells of
# their own, placed in a strip above the control area. Under the strip VSS
# runs on metal2, VMID on metal4, and GT, GB and TH on metal1. The readers'
# outputs drop to the drivers on metal3 and then on metal4, which passes the
# bias row through the 3 um gap between the two VH rails.

set strip_y   142.0
set restore_x 6.0
set trig_x    144.5
set lift_x    246.5
set top_y     230.0

getcell cr_restore child 0 0 parent $restore_x $strip_y
getcell cr_trigger child 0 0 parent $trig_x    $strip_y
getcell cr_lift    child 0 0 parent $lift_x    $strip_y

# ---- VSS from the guard ring's top side ----
kit via1_draw 199.4 104.37 200.6 104.63
rect m2 199.6 104.2 200.4 137.0
rect m2 $restore_x 136.0 [expr {$lift_x + 23.5}] 137.0
foreach x [list [expr {$restore_x + 6.0}] [expr {$trig_x + 75.9}] [expr {$lift_x + 21.435}]] {
    rect m3 [expr {$x - 1.0}] 136.1 [expr {$x + 1.0}] [expr {$strip_y + 0.2}]
    kit via2_draw [expr {$x - 0.8}] 136.2 [expr {$x + 0.8}] 136.8
}

# ---- VMID from the bias row's metal3 ----
set x [expr {$mid_x - 9.4}]
rect m4 [expr {$x - 0.4}] 102.4 [expr {$x + 0.4}] 138.4
v3 $x 102.8
rect m4 $restore_x 137.4 [expr {$lift_x + 1.9}] 138.4
set x [expr {$restore_x + 16.0}]
rect m4 [expr {$x - 0.5}] 137.4 [expr {$x + 0.5}] [expr {$strip_y + 4.4}]
v3 $x [expr {$strip_y + 3.9}]
set x [expr {$trig_x + 66.5}]
rect m4 [expr {$x - 0.5}] 137.4 [expr {$x + 0.5}] [expr {$strip_y + 1.8}]
v3 $x [expr {$strip_y + 1.3}]
set x [expr {$lift_x + 1.58}]
v23 $x 137.9
rect m2 [expr {$x - 0.15}] 137.7 [expr {$x + 0.15}] [expr {$strip_y + 0.6}]

# From an m3 riser at x down to m1 at y, along to the restore cell's pin at
# xr and up on m2 into the strip
proc to_restore {x y xr} {
    kit via2_draw [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.4}]
    kit via1_draw [expr {$x - 0.13}] [expr {$y + 0.07}] [expr {$x + 0.13}] [expr {$y + 0.33}]
    rect m1 $xr $y [expr {$x + 0.2}] [expr {$y + 0.4}]
    kit via1_draw [expr {$xr - 0.13}] [expr {$y + 0.07}] [expr {$xr + 0.13}] [expr {$y + 0.33}]
    rect m2 [expr {$xr - 0.15}] $y [expr {$xr + 0.15}] [expr {$::strip_y + 0.6}]
}

# ---- GT to the restore cell ----
set x 126.0
rect m3 [expr {$x - 0.2}] 103.6 [expr {$x + 0.2}] 139.2
to_restore $x 138.8 [expr {$restore_x + 58.5}]

# ---- GT to the kick array ----
set x 300.0
rect m1 126.0 138.2 $x 138.6
kit via1_draw [expr {126.0 - 0.13}] 138.27 [expr {126.0 + 0.13}] 138.53
rect m2 125.8 138.2 126.2 139.2
kit via1_draw [expr {$x - 0.13}] 138.27 [expr {$x + 0.13}] 138.53
kit via2_draw [expr {$x - 0.2}] 138.2 [expr {$x + 0.2}] 138.6
rect m3 [expr {$x - 0.2}] [expr {$bar_k - 0.3}] [expr {$x + 0.2}] 138.6
v3 $x $bar_k
rect m4 [expr {$x - 0.3}] [expr {$bar_k - 0.5}] [expr {$kick_x + 10.0}] [expr {$bar_k + 0.5}]

# ---- GB to the lift and the restore cell ----
# The riser keeps clear of XCCL's capm, whose bottom plate is GB too.
rect m3 240.0 103.6 243.0 [expr {$strip_y + 0.2}]
rect m3 240.0 140.4 [expr {$lift_x + 12.5}] [expr {$strip_y + 0.2}]
set x 240.6
to_restore $x 139.7 [expr {$restore_x + 108.5}]

# ---- TH from the trigger to the lift's sink ----
set x [expr {$trig_x + 24.425}]
rect m3 [expr {$x - 0.4}] 140.6 [expr {$x + 0.4}] [expr {$strip_y + 0.2}]
kit via2_draw [expr {$x - 0.2}] 140.6 [expr {$x + 0.2}] 141.0
kit via1_draw [expr {$x - 0.13}] 140.67 [expr {$x + 0.13}] 140.93
set xl [expr {$lift_x + 14.835}]
rect m1 $x 140.6 $xl 141.0
kit via1_draw [expr {$xl - 0.13}] 140.67 [expr {$xl + 0.13}] 140.93
rect m2 [expr {$xl - 0.15}] 140.6 [expr {$xl + 0.15}] [expr {$strip_y + 0.6}]

# ---- reader outputs down to the drivers ----
foreach {name pin_x jog_y drop_x} [list TRIGU 49.42 107.0 [expr {$mid_x - 0.9}] \
                                         TRIGL 51.42 106.0 [expr {$mid_x + 0.9}]] {
    set x [expr {$trig_x + $pin_x}]
    rect m3 [expr {$x - 0.4}] [expr {$jog_y - 0.3}] [expr {$x + 0.4}] [expr {$strip_y + 0.2}]
    v3 $x $jog_y
    rect m4 [expr {min($x, $drop_x) - 0.2}] [expr {$jog_y - 0.2}] [expr {max($x, $drop_x) + 0.2}] [expr {$jog_y + 0.2}]
    rect m4 [expr {$drop_x - 0.2}] 70.7 [expr {$drop_x + 0.2}] [expr {$jog_y + 0.2}]
    v3 $drop_x 71.0
    set track_x [expr {$drop_x + ($drop_x < $mid_x ? -0.6 : 0.6)}]
    rect m3 [expr {min($drop_x, $track_x) - 0.3}] 70.7 [expr {max($drop_x, $track_x) + 0.3}] 71.3
    v2 $track_x 71.0
}

# ---- VDD33 on metal5 over the strip ----
rect m5 134.0 [expr {$ring_y2 + 1.0}] 229.0 $top_y
rect m5 [expr {$restore_x - 4.0}] [expr {$top_y - 8.5}] [expr {$lift_x + 130.92}] $top_y
kit via4_draw [expr {$lift_x + 16.0}] [expr {$strip_y + 79.5}] [expr {$lift_x + 113.5}] [expr {$strip_y + 81.4}]
set x [expr {$trig_x + 40.895}]
rect m3 [expr {$x - 1.2}] 139.0 [expr {$x + 1.2}] [expr {$strip_y + 0.2}]
rect m4 [expr {$x - 1.2}] 139.0 [expr {$x + 1.2}] 141.4
kit via3_draw [expr {$x - 1.0}] 139.2 [expr {$x + 1.0}] 141.2
kit via4_draw [expr {$x - 1.0}] 139.2 [expr {$x + 1.0}] 141.2
rect m5 [expr {$restore_x - 4.0}] [expr {$strip_y + 15.5}] [expr {$restore_x - 1.0}] $top_y
rect m3 [expr {$restore_x - 4.0}] [expr {$strip_y + 15.8}] [expr {$restore_x + 0.6}] [expr {$strip_y + 18.2}]
rect m4 [expr {$restore_x - 4.0}] [expr {$strip_y + 15.8}] [expr {$restore_x - 1.0}] [expr {$strip_y + 18.2}]
kit via3_draw [expr {$restore_x - 3.8}] [expr {$strip_y + 16.0}] [expr {$restore_x - 1.2}] [expr {$strip_y + 18.0}]
kit via4_draw [expr {$restore_x - 3.8}] [expr {$strip_y + 16.0}] [expr {$restore_x - 1.2}] [expr {$strip_y + 18.0}]

# ==========================================================================
# Ports
# ==========================================================================

pin VDD33 m5 $mid_x 135.0
pin VMID  m4 11.5 30.0
pin SC    m4 [expr {$bus_x1 + 1.5}] 3.85
pin VSS   m3 $vss_x 30.0
pin GT    m2 [expr {$row_left + 1.0}] [expr {$row_top + 5.45}]
pin GB    m2 [expr {$row_left + 1.0}] [expr {$row_bot + 5.45}]
pin BLKU  m2 [expr {$mid_x - 46.2}] 75.0
pin BLKL  m2 [expr {$mid_x + 46.2}] 75.0
pin UPPER m3 [expr {$mid_x - 15.0}] $upper_y
pin LOWER m3 [expr {$mid_x + 15.0}] $lower_y

# ==========================================================================
# Figures
# ==========================================================================
# Straps are counted in squares across the bus, from the feed edge to the
# centre of the contacted half of the clamp units. Layers in parallel are
# listed, not merged.

set bus_w [expr {$bus_x2 - $bus_x1}]
figure strap_vdd33_feed_met5_sq [format %.3f [expr {($ring_y2 + 1.0 - [lindex $vdd33_y 1]) / (229.0 - 134.0)}]]
figure strap_vdd33_sq           [format "%.4f (met3, met4, met5)" [expr {([lindex $vdd33_y 1] - $row_top - 1.925) / $bus_w}]]
figure strap_vmid_sq            [format "%.4f (met3, met4)" [expr {($row_top - $row_bot - 3.85) / $bus_w}]]
figure strap_sc_sq              [format "%.4f (met3, met4)" [expr {($row_bot - 1.925) / $bus_w}]]
figure bus_width_um             [format %.1f $bus_w]

# VSS tap bus: the band from its fed edge to the rings' lower side, the
# riser from the band to the plate, the plate from the riser to the guard
# ring. Ring contacts count the metal1 straps of the MN_BOT and guard rings.
set riser_w3 [expr {$tap_x2 - $riser_m3}]
set riser_w1 [expr {$tap_x2 - $riser_x1}]
set plate_w  [expr {$nmos_bot + 0.75 - $plate_y1}]
figure tap_vss_band_sq          [format "%.4f (met1, met2)" [expr {$band_top / $bus_w}]]
figure tap_vss_riser_sq         [format "%.3f (met3), %.3f (met1, met2)" \
    [expr {($plate_y1 - $band_m2) / $riser_w3}] [expr {($riser_top - $band_m2) / $riser_w1}]]
figure tap_vss_plate_sq         [format "%.2f (met3)" [expr {($riser_m3 - 229.1) / $plate_w}]]
figure tap_vss_riser_width_um   [format "%.1f (met3), %.1f (met1, met2)" $riser_w3 $riser_w1]
figure tap_vss_plate_width_um   [format %.2f $plate_w]
dict for {key count} $tap_cuts {
    figure tap_vss_$key $count
}
figure tap_vss_ring_mcon        [expr {$units * [ring_mcons 19.77 4.535] + [ring_mcons 47.7 32.1]}]

print_wells 1
print_size core

gds write cr_core.gds
quit -noprompt
