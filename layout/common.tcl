# ==========================================================================
# common.tcl     Drawing helpers shared by the layout scripts
# ==========================================================================

# ---- coordinates and shapes ----------------------------------------------------

proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# The kit's contact procedures read the box in internal units.
proc kit {procedure x1 y1 x2 y2 args} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    units internal
    sky130::$procedure {*}$args
    units microns
}

proc place {device name cx cy args} {
    box position 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$cx - ($x2 - $x1) / 2.0}]] [um [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Drawn well areas, kept per net in the caller's wells dict
proc well_note {net x1 y1 x2 y2 {inset 0}} {
    global wells
    set w [expr {abs($x2 - $x1)}]
    set h [expr {abs($y2 - $y1)}]
    set area [expr {$w * $h}]
    set perimeter [expr {2.0 * ($w + $h)}]
    if {$inset > 0} {
        set wi [expr {$w - 2.0 * $inset}]
        set hi [expr {$h - 2.0 * $inset}]
        set area [expr {$area - $wi * $hi}]
        set perimeter [expr {$perimeter + 2.0 * ($wi + $hi)}]
    }
    lassign [dict get $wells $net] a p
    dict set wells $net [list [expr {$a + $area}] [expr {$p + $perimeter}]]
}

# Deep n-well on VMID with its n-well edge ring, noted for the printed figures.
# The kit's procedure reads the box in internal units.
proc deep_nwell {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    units internal
    sky130::deep_nwell_draw
    units microns
    well_note dnw_vmid $x1 $y1 $x2 $y2
    well_note nwell_dnw_ring_vmid [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}] 1.43
}

# ---- ports and vias ------------------------------------------------------------

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

proc v1 {x y} { kit via1_draw [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }

proc v2 {x y} { kit via2_draw [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

proc v3 {x y} { kit via3_draw [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

proc v23 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    v2 $x $y
    v3 $x $y
}

# Vertical met3 between two met2 points
proc m3v {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    v2 $x $y1
    v2 $x $y2
}

# ---- generator rings ------------------------------------------------------------

# Metal1 on the four sides of a generator's li ring, clear of the corners
proc ring_metal {cx cy hx hy} {
    kit mcon_draw [expr {$cx - $hx + 0.4}] [expr {$cy + $hy - 0.085}] [expr {$cx + $hx - 0.4}] [expr {$cy + $hy + 0.085}] horz
    kit mcon_draw [expr {$cx - $hx + 0.4}] [expr {$cy - $hy - 0.085}] [expr {$cx + $hx - 0.4}] [expr {$cy - $hy + 0.085}] horz
    kit mcon_draw [expr {$cx - $hx - 0.085}] [expr {$cy - $hy + 0.4}] [expr {$cx - $hx + 0.085}] [expr {$cy + $hy - 0.4}] vert
    kit mcon_draw [expr {$cx + $hx - 0.085}] [expr {$cy - $hy + 0.4}] [expr {$cx + $hx + 0.085}] [expr {$cy + $hy - 0.4}] vert
}

# Metal1 across the four corners of such a ring, so that every side is strapped
proc ring_corners {cx cy hx hy} {
    foreach sx {-1 1} {
        foreach sy {-1 1} {
            set x [expr {$cx + $sx * $hx}]
            set y [expr {$cy + $sy * $hy}]
            rect m1 [expr {$x + $sx * 0.115}] [expr {$y - 0.115}] [expr {$x - $sx * 0.45}] [expr {$y + 0.115}]
            rect m1 [expr {$x - 0.115}] [expr {$y + $sy * 0.115}] [expr {$x + 0.115}] [expr {$y - $sy * 0.45}]
        }
    }
}

# ---- printed figures --------------------------------------------------------------

proc figure {name value} {
    puts [format "%-30s = %s" $name $value]
}

# Well areas and perimeters per net, then the size of the top cell
proc print_wells {digits} {
    global wells
    foreach net [dict keys $wells] {
        lassign [dict get $wells $net] area perimeter
        figure ${net}_area_um2  [format %.${digits}f $area]
        figure ${net}_perim_um  [format %.${digits}f $perimeter]
    }
}

proc print_size {prefix} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    figure ${prefix}_width_um  [format %.2f [expr {$x2 - $x1}]]
    figure ${prefix}_height_um [format %.2f [expr {$y2 - $y1}]]
    figure ${prefix}_area_um2  [format %.0f [expr {($x2 - $x1) * ($y2 - $y1)}]]
}
