# ==========================================================================
# cr_trigger.tcl     Drawn timer and readers of the trigger
# ==========================================================================

units microns
load cr_trigger
box 0 0 0 0
drc off
source [file join [file dirname [info script]] common.tcl]

# ---- helpers ----------------------------------------------------------------

# Drawn well areas, kept per net for the printed figures
set wells [dict create]
foreach net {dnw_vmid nwell_dnw_ring_vmid nwell_vdd33 nwell_vmid nwell_t nwell_tq3 nwell_th nwell_tq1} {
    dict set wells $net {0.0 0.0}
}

# Port on its own metal patch at the bottom edge, the label kept clear of the via
proc edge_pin {name layer x width top} {
    rect $layer [expr {$x - $width / 2.0}] 0.0 [expr {$x + $width / 2.0}] $top
    box [um $x] 0.6 [um $x] 0.6
    label $name c $layer
    port make
}

# via1 with a wider pad than the core's
proc v1_wide {x y} { kit via1_draw [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# ---- MIM arrays ----------------------------------------------------------------
# The generator leaves the array's four units apart: the bottom plates are
# joined on met3 across the middle gap and the top plates by a met4 bar above.
proc mim_array {name cx cy unit} {
    place sky130_fd_pr__cap_mim_m3_1 $name $cx $cy w $unit l $unit nx 2 ny 2
    set half_y [expr {$unit + 1.6}]
    rect m3 [expr {$cx - 0.6}] [expr {$cy - $half_y + 0.6}] [expr {$cx + 0.6}] [expr {$cy + $half_y - 0.6}]
    set tabs [list [expr {$cx - ($unit / 2.0 + 2.26)}] [expr {$cx + ($unit / 2.0 + 0.8)}]]
    foreach x $tabs {
        rect m4 [expr {$x - 0.26}] [expr {$cy + $half_y}] [expr {$x + 0.26}] [expr {$cy + $half_y + 1.5}]
    }
    rect m4 [expr {[lindex $tabs 0] - 0.26}] [expr {$cy + $half_y + 0.5}] [expr {[lindex $tabs 1] + 0.26}] [expr {$cy + $half_y + 1.5}]
}

# ---- channel ----------------------------------------------------------------------
# Every net that leaves its device runs on a metal1 track under the arrays.
# Devices drop to their track on metal2 from above, ports and plate legs
# rise to it from the via stacks along the bottom edge.
proc track_y {net} {
    global tracks track_y0
    return [expr {$track_y0 + 0.7 * [lsearch $tracks $net]}]
}

proc tap_track {net x} {
    global track_x
    dict lappend track_x $net $x
    v1_wide $x [track_y $net]
}

proc drop {net x ytop} {
    rect m2 [expr {$x - 0.15}] [expr {[track_y $net] - 0.16}] [expr {$x + 0.15}] $ytop
    tap_track $net $x
}

proc rise {net x} {
    global stack_y
    rect m2 [expr {$x - 0.15}] [expr {$stack_y - 0.2}] [expr {$x + 0.15}] [expr {[track_y $net] + 0.16}]
    tap_track $net $x
}

# ==========================================================================
# Floor plan
# ==========================================================================
# Two MIM arrays side by side. The resistor and the diode stack lie under
# the left array, the readers under the right one, and the channel under
# both. Ports sit on met3 below the arrays, 1.34 um clear of capm (capm.11).

set unit      22.25
set xca_x     24.71
set xcb_x     [expr {$xca_x + 49.42 + 2.0}]
set mim_y1    4.0
set mim_y     [expr {$mim_y1 + 23.85}]
set xcb_left  [expr {$xcb_x - 24.71}]
set stack_y   2.8
set port_top  3.1
set track_y0  [expr {$mim_y1 + 0.8}]
set tracks    {VSS t VDD33 TH VMID TRIGU TRIGL}
set track_x   [dict create]
set device_y  [expr {$track_y0 + 0.7 * ([llength $tracks] - 1) + 1.0}]

# ==========================================================================
# Diode stack
# ==========================================================================
# Each PMOS sits in its own n-well tied to its source on the left. The drain
# meets both gate bars on metal1 at the right end and jumps on metal2 to the
# next diode's well ring, XD1 on t at the top down to XD4 into VSS.

set diode_x   [expr {$xca_x - 11.0}]
set diode_hx  10.715
set diode_hy  1.04
set diodes    {XD1 t XD2 tq3 XD3 th XD4 tq1}
set diode_y   {}
set k         0
foreach {name well} $diodes {
    set cy [expr {$device_y + 1.4 + 4.0 * (3 - $k)}]
    lappend diode_y $cy
    place sky130_fd_pr__pfet_01v8 $name $diode_x $cy w 0.42 l 20 nf 1 guard 1
    ring_metal $diode_x $cy $diode_hx $diode_hy
    rect m1 [expr {$diode_x - 10.8}] [expr {$cy - 0.21}] [expr {$diode_x - 10.03}] [expr {$cy + 0.21}]
    rect m1 [expr {$diode_x + 9.8}] [expr {$cy - 0.645}] [expr {$diode_x + 10.26}] [expr {$cy + 0.645}]
    v1_wide [expr {$diode_x + 10.0}] $cy
    well_note nwell_$well [expr {$diode_x - 10.98}] [expr {$cy - 1.305}] [expr {$diode_x + 10.98}] [expr {$cy + 1.305}]
    incr k
}
for {set k 0} {$k < 3} {incr k} {
    set y_drain [lindex $diode_y $k]
    set y_ring  [expr {[lindex $diode_y [expr {$k + 1}]] + $diode_hy}]
    v1_wide [expr {$diode_x + 10.0}] $y_ring
    rect m2 [expr {$diode_x + 9.85}] [expr {$y_ring - 0.16}] [expr {$diode_x + 10.15}] [expr {$y_drain + 0.16}]
}
set xd1_y  [lindex $diode_y 0]
set xd3_y  [lindex $diode_y 2]
set xd4_y  [lindex $diode_y 3]

# TH leaves from XD3's ring, VSS from XD4's drain
v1_wide [expr {$diode_x + $diode_hx}] $xd3_y
drop TH    [expr {$diode_x + $diode_hx}] [expr {$xd3_y + 0.16}]
drop VSS   [expr {$diode_x + 10.0}] $xd4_y

# ==========================================================================
# Timer resistor
# ==========================================================================
# The segment length is set against the sign-off extraction, which reports
# neither l nor nx times l for a bent res_high_po and moves with the 0.005 um
# grid. At 22.92 um it gives 917.71 um for the schematic's 917.52 um.

set seg     22.92
set res_hx  16.925
set res_hy  12.035
set res_y   [expr {[lindex $diode_y 0] + 1.305 + 1.0 + 12.245}]
place sky130_fd_pr__res_high_po_0p35 XR $xca_x $res_y w 0.35 l $seg nx 40 snake 1 guard 1
ring_metal $xca_x $res_y $res_hx $res_hy
ring_corners $xca_x $res_y $res_hx $res_hy

# end contacts, t on the left and VDD33 on the right
set res_end_y [expr {$res_y - 10.39}]
foreach {net side} {t -1 VDD33 1} {
    set x [expr {$xca_x + $side * 16.185}]
    kit mcon_draw [expr {$x - 0.085}] [expr {$res_y - 11.3}] [expr {$x + 0.085}] [expr {$res_y - 9.5}] vert
    rect m1 [expr {$x - 0.175}] [expr {$res_y - 11.4}] [expr {$x + 0.175}] [expr {$res_y - 9.4}]
    v1_wide $x $res_end_y
    drop $net $x [expr {$res_end_y + 0.16}]
}
set res_t_x [expr {$xca_x - 16.185}]
v1_wide $res_t_x [expr {$xd1_y + $diode_hy}]

# guard ring to VSS
v1_wide [expr {$xca_x + 8.0}] [expr {$res_y - $res_hy}]
drop VSS [expr {$xca_x + 8.0}] [expr {$res_y - $res_hy + 0.16}]

# ==========================================================================
# Readers
# ==========================================================================
# The 0.42 um devices bring source, drain and gate out on separate metal2
# stubs. Sources that share a net with the body are strapped to the ring on
# metal1 inside it.

set reader_y [expr {$device_y + 3.4}]

proc nfet_narrow {device name cx cy} {
    place $device $name $cx $cy w 0.42 l 2 nf 1 guard 1
    ring_metal $cx $cy 1.715 0.995
    rect m1 [expr {$cx - 1.8}] [expr {$cy - 0.21}] [expr {$cx - 1.03}] [expr {$cy + 0.21}]
    v1_wide $cx [expr {$cy - 0.485}]
    kit via1_draw [expr {$cx + 1.015}] [expr {$cy - 0.16}] [expr {$cx + 1.275}] [expr {$cy + 0.16}]
}

proc pfet_reader {name cx cy} {
    place sky130_fd_pr__pfet_01v8_lvt $name $cx $cy w 4 l 0.5 nf 1 guard 1
    ring_metal $cx $cy 0.965 2.83
    rect m1 [expr {$cx - 1.05}] [expr {$cy - 1.0}] [expr {$cx - 0.28}] [expr {$cy + 1.0}]
    v1_wide $cx [expr {$cy - 2.32}]
    v1_wide [expr {$cx - 0.965}] [expr {$cy - 2.0}]
    kit via1_draw [expr {$cx + 0.265}] [expr {$cy - 1.5}] [expr {$cx + 0.525}] [expr {$cy - 0.9}]
    rect m2 [expr {$cx + 0.265}] [expr {$cy - 1.5}] [expr {$cx + 1.75}] [expr {$cy - 0.9}]
}

# ---- XNL, substrate on VSS ----
set xnl_x [expr {$xcb_left + 3.58}]
nfet_narrow sky130_fd_pr__nfet_01v8_lvt XNL $xnl_x $reader_y
rect m2 [expr {$xnl_x + 1.015}] [expr {$reader_y - 0.16}] [expr {$xnl_x + 2.35}] [expr {$reader_y + 0.16}]
v1_wide [expr {$xnl_x - 1.1}] [expr {$reader_y - 0.995}]
drop VSS   [expr {$xnl_x - 1.1}] [expr {$reader_y - 0.835}]
drop VMID  $xnl_x [expr {$reader_y - 0.485}]
drop TRIGL [expr {$xnl_x + 2.2}] [expr {$reader_y + 0.16}]

# ---- XPU and XPL ----
foreach {name cx well body gate drain} [list \
        XPU [expr {$xcb_left + 7.58}]  nwell_vdd33 VDD33 t  TRIGU \
        XPL [expr {$xcb_left + 11.58}] nwell_vmid  VMID  TH TRIGL] {
    pfet_reader $name $cx $reader_y
    drop $body  [expr {$cx - 0.965}] [expr {$reader_y - 2.0}]
    drop $gate  $cx [expr {$reader_y - 2.32}]
    drop $drain [expr {$cx + 1.6}] [expr {$reader_y - 0.9}]
    well_note $well [expr {$cx - 1.23}] [expr {$reader_y - 3.095}] [expr {$cx + 1.23}] [expr {$reader_y + 3.095}]
}

# ---- deep n-well of XNU and XNF ----
# Clear of the PMOS wells by 4.5 um (nwell.7). The p-well, both rings and
# the deep n-well ring are one metal1 net on VMID.
set dnw_x1  [expr {$xcb_left + 17.58}]
set dnw_x2  [expr {$dnw_x1 + 10.55}]
set dnw_y1  [expr {$reader_y - 3.37}]
set dnw_y2  [expr {$reader_y + 3.37}]
set xnu_x   [expr {$dnw_x1 + 3.8}]
set xnf_x   [expr {$xnu_x + 3.7}]

nfet_narrow sky130_fd_pr__nfet_01v8_lvt XNU $xnu_x $reader_y
rect m2 [expr {$xnu_x + 1.015}] [expr {$reader_y - 0.16}] [expr {$xnu_x + 2.375}] [expr {$reader_y + 0.16}]
drop VDD33 $xnu_x [expr {$reader_y - 0.485}]
drop TRIGU [expr {$xnu_x + 2.225}] [expr {$reader_y + 0.16}]

place sky130_fd_pr__nfet_01v8 XNF $xnf_x $reader_y w 1.0 l 0.5 nf 1 guard 1
ring_metal $xnf_x $reader_y 0.965 1.285
rect m1 [expr {$xnf_x - 1.05}] [expr {$reader_y - 0.3}] [expr {$xnf_x - 0.28}] [expr {$reader_y + 0.3}]
rect m1 [expr {$xnf_x - 0.51}] [expr {$reader_y + 0.4}] [expr {$xnf_x}] [expr {$reader_y + 0.89}]
kit via1_draw [expr {$xnf_x + 0.265}] [expr {$reader_y - 0.16}] [expr {$xnf_x + 0.525}] [expr {$reader_y + 0.16}]
rect m2 [expr {$xnf_x + 0.265}] [expr {$reader_y - 0.16}] [expr {$xnf_x + 1.85}] [expr {$reader_y + 0.16}]
drop t [expr {$xnf_x + 1.7}] [expr {$reader_y + 0.16}]

deep_nwell $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2
set dnw_ring [list [expr {($dnw_x1 + $dnw_x2) / 2.0}] [expr {($dnw_y1 + $dnw_y2) / 2.0}] \
    [expr {($dnw_x2 - $dnw_x1) / 2.0 + 0.03}] [expr {($dnw_y2 - $dnw_y1) / 2.0 + 0.03}]]
ring_metal {*}$dnw_ring
ring_corners {*}$dnw_ring
rect m1 [expr {$dnw_x1 - 0.1}] [expr {$reader_y - 0.21}] [expr {$xnu_x - 1.03}] [expr {$reader_y + 0.21}]
rect m1 [expr {$xnu_x + 1.63}] [expr {$reader_y + 0.4}] [expr {$xnf_x - 0.88}] [expr {$reader_y + 0.7}]
v1_wide [expr {$dnw_x1 + 1.0}] [expr {$dnw_y1 - 0.03}]
drop VMID [expr {$dnw_x1 + 1.0}] [expr {$dnw_y1 + 0.13}]

# ---- reader resistors ----
# Both snakes stand right of the deep n-well, the lower reader's (TRIGL to
# VSS) above the channel and the upper reader's (TRIGU to VMID) on top of it.
# The upper snake's ends jog inward on metal1, so its drops pass clear of the
# lower snake's. At 16.6 um a segment the extraction reads 330.31 um.
set rd_seg   16.6
set rd_hx    8.625
set rd_hy    8.875
set rd_x     [expr {$dnw_x2 + 11.8}]
set rdl_y    [expr {[track_y TRIGL] + 1.1 + $rd_hy}]
set rdu_y    [expr {$rdl_y + 2.0 * $rd_hy + 1.5}]
set rd_end_x [expr {$rd_hx - 0.74}]

foreach {name cy} [list XRL $rdl_y XRU $rdu_y] {
    place sky130_fd_pr__res_high_po_0p35 $name $rd_x $cy w 0.35 l $rd_seg nx 20 snake 1 guard 1
    ring_metal $rd_x $cy $rd_hx $rd_hy
    ring_corners $rd_x $cy $rd_hx $rd_hy
    foreach side {-1 1} {
        set x [expr {$rd_x + $side * $rd_end_x}]
        kit mcon_draw [expr {$x - 0.085}] [expr {$cy - $rd_hy + 0.735}] [expr {$x + 0.085}] [expr {$cy - $rd_hy + 2.535}] vert
        rect m1 [expr {$x - 0.175}] [expr {$cy - $rd_hy + 0.635}] [expr {$x + 0.175}] [expr {$cy - $rd_hy + 2.635}]
    }
}

set rdl_end_y [expr {$rdl_y - $rd_hy + 1.645}]
foreach {net side} {TRIGL -1 VSS 1} {
    set x [expr {$rd_x + $side * $rd_end_x}]
    v1_wide $x $rdl_end_y
    drop $net $x [expr {$rdl_end_y + 0.16}]
}

set rdu_end_y [expr {$rdu_y - $rd_hy + 1.645}]
foreach {net side} {TRIGU -1 VMID 1} {
    set x     [expr {$rd_x + $side * $rd_end_x}]
    set x_jog [expr {$rd_x + $side * ($rd_end_x - 1.5)}]
    rect m1 $x [expr {$rdu_end_y - 0.2}] $x_jog [expr {$rdu_end_y + 0.2}]
    v1_wide $x_jog $rdu_end_y
    drop $net $x_jog [expr {$rdu_end_y + 0.16}]
}

# guard rings to VSS, the upper one through the lower one
v1_wide [expr {$rd_x + 3.0}] [expr {$rdl_y - $rd_hy}]
drop VSS [expr {$rd_x + 3.0}] [expr {$rdl_y - $rd_hy + 0.16}]
rect m1 [expr {$rd_x - 1.0}] [expr {$rdl_y + $rd_hy - 0.1}] [expr {$rd_x + 1.0}] [expr {$rdu_y - $rd_hy + 0.1}]

# ==========================================================================
# Capacitors
# ==========================================================================
# XCA (t over TH) on the left, XCB (TH over VSS) on the right. A met4 bridge
# joins XCA's bottom-plate strip to XCB's top plates across the gap.

mim_array XCA $xca_x $mim_y $unit
mim_array XCB $xcb_x $mim_y $unit
rect m4 [expr {$xca_x + 24.19}] $mim_y1 [expr {$xcb_x - 24.0}] [expr {$mim_y1 + 47.7}]

# legs down to the via stacks: t from XCA's top-plate spine, TH from its
# bottom-plate strip, VSS from XCB's bottom-plate strip
set t_leg [expr {$xca_x - 13.385}]
rect m4 [expr {$t_leg - 0.26}] [expr {$stack_y - 0.4}] [expr {$t_leg + 0.26}] [expr {$mim_y1 + 0.5}]
rect m4 [expr {$t_leg - 0.4}] [expr {$stack_y - 0.4}] [expr {$t_leg + 0.4}] [expr {$stack_y + 0.4}]
v23 $t_leg $stack_y
rise t $t_leg

set th_x [expr {$diode_x + $diode_hx}]
rect m4 [expr {$xca_x - 1.12}] [expr {$stack_y - 0.4}] [expr {$xca_x - 0.6}] [expr {$mim_y1 + 0.5}]
rect m4 [expr {$xca_x - 1.12}] [expr {$stack_y - 0.4}] [expr {$th_x + 0.32}] [expr {$stack_y + 0.4}]
v23 $th_x $stack_y
rise TH $th_x

set vss_x [expr {$xcb_x - 0.23}]
rect m4 [expr {$xcb_x - 1.12}] [expr {$stack_y - 0.4}] [expr {$xcb_x - 0.6}] [expr {$mim_y1 + 0.5}]
rect m4 [expr {$xcb_x - 1.12}] [expr {$stack_y - 0.4}] [expr {$vss_x + 0.32}] [expr {$stack_y + 0.4}]
v23 $vss_x $stack_y
rise VSS $vss_x

# ==========================================================================
# Ports and channel
# ==========================================================================

set vdd33_x  [expr {$xca_x + 16.185}]
set trigu_x  [expr {$xcb_left - 2.0}]
set trigl_x  $xcb_left
set vmid_x   [expr {$xcb_left + 15.08}]

foreach {net x} [list VDD33 $vdd33_x TRIGU $trigu_x TRIGL $trigl_x VMID $vmid_x] {
    v2 $x $stack_y
    rise $net $x
}

edge_pin VDD33 m3 $vdd33_x 2.4 $port_top
edge_pin VMID  m3 $vmid_x  2.4 $port_top
edge_pin VSS   m3 $vss_x   2.4 $port_top
edge_pin TH    m3 $th_x    0.8 $port_top
edge_pin TRIGU m3 $trigu_x 0.8 $port_top
edge_pin TRIGL m3 $trigl_x 0.8 $port_top

dict for {net xs} $track_x {
    set y [track_y $net]
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.15}]
}

# ==========================================================================
# Figures
# ==========================================================================

print_wells 2
figure res_segment_um [format %.3f $seg]
figure res_drawn_l_um [format %.2f [expr {40 * $seg}]]
figure reader_res_drawn_l_um [format %.2f [expr {20 * $rd_seg}]]

print_size cell

writeall force
gds write cr_trigger.gds
quit -noprompt
