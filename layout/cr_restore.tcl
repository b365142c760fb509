# ==========================================================================
# cr_restore.tcl     Drawn VMID restore legs and their timers
# ==========================================================================

units microns
load cr_restore
box 0 0 0 0
drc off
source [file join [file dirname [info script]] common.tcl]

# ---- helpers ----------------------------------------------------------------

# Drawn well areas per net, for the printed figures
set wells [dict create]
foreach net {dnw_vmid nwell_vdd33 nwell_vmid nwell_dnw_ring_vmid} {
    dict set wells $net {0.0 0.0}
}

# Vertical metal2 of width 0.3 between two heights
proc m2v {x y1 y2} {
    rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# A resistor end on m2 down to a band (via2) or to a track (via2 and via3)
proc end_to_band {x band_y} {
    m2v $x [expr {$band_y - 0.3}] $::res_contact_y
    v2 $x $band_y
}
proc end_to_track {x} {
    m2v $x [expr {$::track_y - 0.2}] $::res_contact_y
    v23 $x $::track_y
}

# ==========================================================================
# Floor plan
# ==========================================================================
# Resistors stand in one row on the substrate with their ends at the bottom.
# The switches and timer NMOS sit in a row below them, and the VSS and VMID
# bands run along the bottom edge on metal3. The timer capacitors cover the
# upper half of the timer snakes.

set cell_w     136.0
set res_y0     17.0
set dev_y      10.5
set vss_band   {0.0 2.2}
set vmid_band  {2.8 5.0}
set vss_y      1.1
set vmid_y     3.9
set track_y    14.5

# Segments are set from the L that sign-off extraction reports for the
# bent resistor, which is neither l nor nx * l of the generator.
set timer_nx   74
set timer_seg  52.265
set leg_nx     2
set leg_seg    29.0

# ==========================================================================
# Resistors
# ==========================================================================

set res_pitch 0.83

# Snake placed by its lower-left corner, ends brought up to metal2
proc snake {name x0 nx seg} {
    global res_y0 res_pitch
    set size [place sky130_fd_pr__res_high_po_0p35 $name 0 0 w 0.35 l $seg nx $nx snake 1 guard 1]
    lassign $size w h
    select cell $name
    move to [um $x0] [um $res_y0]
    select clear
    set cx [expr {$x0 + $w / 2.0}]
    set cy [expr {$res_y0 + $h / 2.0}]
    ring_metal $cx $cy [expr {$w / 2.0 - 0.265}] [expr {$h / 2.0 - 0.265}]

    # end contacts to metal2
    set yc [expr {$res_y0 + 1.91}]
    set ends {}
    foreach k [list 0 [expr {$nx - 1}]] {
        set x [expr {$x0 + 1.005 + $k * $res_pitch}]
        kit mcon_draw [expr {$x - 0.085}] [expr {$yc - 0.9}] [expr {$x + 0.085}] [expr {$yc + 0.9}] vert
        kit via1_draw [expr {$x - 0.13}]  [expr {$yc - 0.9}] [expr {$x + 0.13}]  [expr {$yc + 0.9}]
        lappend ends $x
    }
    return [list $ends [expr {$x0 + $w}] [expr {$res_y0 + $h}]]
}

lassign [snake XRU  1.08  $leg_nx   $leg_seg]   ru_ends
lassign [snake XRTU 5.0   $timer_nx $timer_seg] rtu_ends
lassign [snake XRTL 69.0  $timer_nx $timer_seg] rtl_ends
lassign [snake XRL  132.7 $leg_nx   $leg_seg]   rl_ends rl_x2
set res_contact_y [expr {$res_y0 + 1.01}]

# Every ring's lower side joined on metal1 and taken to VSS below
set ring_y [expr {$res_y0 + 0.265}]
rect m1 1.2 [expr {$ring_y - 0.115}] [expr {$rl_x2 - 0.12}] [expr {$ring_y + 0.115}]

# ==========================================================================
# Rails
# ==========================================================================

rect m3 0.0 [lindex $vss_band 0]  $cell_w [lindex $vss_band 1]
rect m3 0.0 [lindex $vmid_band 0] $cell_w [lindex $vmid_band 1]

# VDD33 strap at the left edge
set vdd33_band {15.8 18.2}
rect m3 0.0 [lindex $vdd33_band 0] 16.5 [lindex $vdd33_band 1]

# Timer tracks on metal4, joined to the capacitors' top plates
set tu_x {13.7 67.0}
set tl_x {85.0 131.0}
rect m4 [lindex $tu_x 0] [expr {$track_y - 0.5}] [lindex $tu_x 1] [expr {$track_y + 0.5}]
rect m4 [lindex $tl_x 0] [expr {$track_y - 0.5}] [lindex $tl_x 1] [expr {$track_y + 0.5}]

# ==========================================================================
# Devices
# ==========================================================================

# Timer NMOS, w 1 l 0.5. Source and ring leave left on a top stub that drops
# to the rail band at drop_y, the gate leaves left at the bottom to the cell's
# lower edge, and the drain rises right to the timer track.
proc timer_nfet {name cx cy reach drop_y gate_name} {
    global track_y
    place sky130_fd_pr__nfet_01v8 $name $cx $cy w 1.0 l 0.5 nf 1 guard 1
    ring_metal $cx $cy 0.965 1.285

    # source and ring
    kit via1_draw [expr {$cx - 0.525}] [expr {$cy + 0.18}] [expr {$cx - 0.265}] [expr {$cy + 0.5}]
    rect m2 [expr {$cx - $reach}] [expr {$cy + 0.14}] [expr {$cx - 0.265}] [expr {$cy + 0.54}]
    v1 [expr {$cx - 0.965}] [expr {$cy + 0.34}]
    set drop_x [expr {$cx - 2.6}]
    m2v $drop_x $drop_y [expr {$cy + 0.54}]
    v2 $drop_x $drop_y

    # drain
    kit via1_draw [expr {$cx + 0.265}] [expr {$cy - 0.32}] [expr {$cx + 0.525}] $cy
    rect m2 [expr {$cx + 0.265}] [expr {$cy - 0.32}] [expr {$cx + 1.95}] $cy
    m2v [expr {$cx + 1.8}] [expr {$cy - 0.32}] [expr {$track_y + 0.2}]
    v23 [expr {$cx + 1.8}] $track_y

    # gate to the lower edge
    kit via1_draw [expr {$cx - 0.16}] [expr {$cy - 0.905}] [expr {$cx + 0.16}] [expr {$cy - 0.645}]
    set gate_x [expr {$cx - 1.5}]
    rect m2 [expr {$gate_x - 0.15}] [expr {$cy - 0.905}] [expr {$cx + 0.16}] [expr {$cy - 0.645}]
    m2v $gate_x 0.0 [expr {$cy - 0.645}]
    pin $gate_name m2 $gate_x 0.3
}

# Leg switch, pfet_01v8_lvt w 4 l 1 in its own n-well. The gate leaves at
# the top to the timer track; the strip on side src carries the source.
proc switch_pfet {name cx cy src} {
    global track_y
    set size [place sky130_fd_pr__pfet_01v8_lvt $name $cx $cy w 4.0 l 1.0 nf 1 guard 1]
    ring_metal $cx $cy 1.215 2.83

    # Cover the unused lower gate pad so that it meets the metal1 area rule.
    rect m1 [expr {$cx - 0.48}] [expr {$cy - 2.45}] [expr {$cx + 0.48}] [expr {$cy - 2.19}]
    kit via1_draw [expr {$cx - 0.3}] [expr {$cy + 2.19}] [expr {$cx + 0.3}] [expr {$cy + 2.45}]
    m2v $cx [expr {$cy + 2.19}] [expr {$track_y + 0.2}]
    v23 $cx $track_y

    # source strip and ring on side src
    set xs [expr {$cx + $src * 0.645}]
    kit via1_draw [expr {$xs - 0.13}] [expr {$cy - 0.15}] [expr {$xs + 0.13}] [expr {$cy + 0.15}]
    v1 [expr {$cx + $src * 1.215}] [expr {$cy + 1.0}]
    return $size
}

# ---- upper leg ----------------------------------------------------------------
lassign [switch_pfet XSU 14.0 $dev_y 1] su_w su_h
well_note nwell_vdd33 [expr {14.0 - $su_w / 2.0}] [expr {$dev_y - $su_h / 2.0}] \
    [expr {14.0 + $su_w / 2.0}] [expr {$dev_y + $su_h / 2.0}]

# VDD33, from the source and well ring up to the strap
rect m2 14.5 [expr {$dev_y - 0.15}] 15.65 [expr {$dev_y + 0.15}]
rect m2 15.05 [expr {$dev_y - 0.15}] 15.65 16.5
v2 15.35 16.3
set x [lindex $rtu_ends 0]
v2 $x 18.0

# legu, from XRU to the drain strip
set x [lindex $ru_ends 1]
m2v $x 10.85 $res_contact_y
rect m2 [expr {$x - 0.15}] 10.85 13.5 11.15
v1 13.355 11.0

# XRU to VMID
set x [lindex $ru_ends 0]
end_to_band $x $vmid_y

# XRTU to the tu track
set x [lindex $rtu_ends 1]
end_to_track $x

# XTU in a deep n-well whose p-well and well both sit on VMID
set tu_cx 60.0
timer_nfet XTU $tu_cx $dev_y 3.45 $vmid_y GT
set dnw_x1 [expr {$tu_cx - 3.25}]
set dnw_x2 [expr {$tu_cx + 3.25}]
set dnw_y1 [expr {$dev_y - 3.57}]
set dnw_y2 [expr {$dev_y + 3.57}]
deep_nwell $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2
set dnw_ring [list $tu_cx $dev_y [expr {3.25 + 0.03}] [expr {3.57 + 0.03}]]
ring_metal {*}$dnw_ring
ring_corners {*}$dnw_ring
v1 [expr {$dnw_x1 - 0.03}] [expr {$dev_y + 0.34}]

# ---- lower leg ----------------------------------------------------------------
set sl_cx 122.5
lassign [switch_pfet XSL $sl_cx $dev_y -1] sl_w sl_h
well_note nwell_vmid [expr {$sl_cx - $sl_w / 2.0}] [expr {$dev_y - $sl_h / 2.0}] \
    [expr {$sl_cx + $sl_w / 2.0}] [expr {$dev_y + $sl_h / 2.0}]

# VMID, from the source and well ring down to the band
rect m2 120.2 [expr {$dev_y - 0.15}] 121.99 [expr {$dev_y + 0.15}]
rect m2 120.2 [expr {$vmid_y - 0.3}] 120.8 [expr {$dev_y + 1.2}]
rect m2 120.2 [expr {$dev_y + 0.8}] 121.42 [expr {$dev_y + 1.2}]
v2 120.5 $vmid_y

# legl, from XRL to the drain strip
set x [lindex $rl_ends 0]
m2v $x 10.85 $res_contact_y
rect m2 123.0 10.85 [expr {$x + 0.15}] 11.15
v1 123.145 11.0

# XRL to VSS, tapping the joined ring sides on the way down
set x [lindex $rl_ends 1]
end_to_band $x $vss_y
v1 $x $ring_y

# XRTL to VMID and to the tl track
set x [lindex $rtl_ends 0]
end_to_band $x $vmid_y
set x [lindex $rtl_ends 1]
end_to_track $x

# XTL on the substrate
timer_nfet XTL 110.0 $dev_y 2.75 $vss_y GB

# ==========================================================================
# Capacitors
# ==========================================================================
# Each pair is one generator array. The bottom plates are joined on metal3
# across the middle gap and the top plates drop on metal4 to the track.

set cap_y 57.5

proc cap_pair {name cx cy} {
    global track_y
    place sky130_fd_pr__cap_mim_m3_1 $name $cx $cy w 25 l 25 nx 2 ny 1
    rect m3 [expr {$cx - 0.6}] [expr {$cy - 12.7}] [expr {$cx + 0.6}] [expr {$cy + 12.7}]
    foreach dx {-14.76 13.3} {
        rect m4 [expr {$cx + $dx - 0.5}] [expr {$track_y - 0.5}] [expr {$cx + $dx + 0.5}] [expr {$cy - 12.0}]
    }
}

cap_pair XCTU 36.3 $cap_y
rect m3 35.7 [lindex $vmid_band 1] 36.9 [expr {$cap_y - 12.5}]

cap_pair XCTL 100.3 $cap_y
rect m3 99.7 16.1 100.9 [expr {$cap_y - 12.5}]
v2 100.3 16.4
m2v 100.3 [expr {$vss_y - 0.3}] 16.6
v2 100.3 $vss_y
v1 100.3 $ring_y
rect m2 100.15 16.4 100.45 [expr {$ring_y + 0.2}]

# ==========================================================================
# Ports
# ==========================================================================

pin VDD33 m3 0.3 17.0
pin VMID  m3 0.3 $vmid_y
pin VSS   m3 [expr {$cell_w - 0.3}] $vss_y

# ==========================================================================
# Figures
# ==========================================================================

figure timer_segment_um [format "%.3f (nx %d)" $timer_seg $timer_nx]
figure leg_segment_um   [format "%.3f (nx %d)" $leg_seg $leg_nx]

print_wells 2
print_size cell

writeall force
gds write cr_restore.gds
quit -noprompt
