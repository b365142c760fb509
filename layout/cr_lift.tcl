# ==========================================================================
# cr_lift.tcl     Drawn coupling lift for the lower clamp gate
# ==========================================================================

units microns
load cr_lift
box 0 0 0 0
drc off
source [file join [file dirname [info script]] common.tcl]

# ---- MIM arrays ---------------------------------------------------------------
# The generator leaves the array's four units apart. The bottom plates are
# joined on met3 across the middle gap and the top plates by tabs on met4.
proc mim_array {name cx cy unit} {
    place sky130_fd_pr__cap_mim_m3_1 $name $cx $cy w $unit l $unit nx 2 ny 2
    set half_y [expr {$unit + 1.6}]
    rect m3 [expr {$cx - 0.6}] [expr {$cy - $half_y + 0.6}] [expr {$cx + 0.6}] [expr {$cy + $half_y - 0.6}]
    set tabs [list [expr {$cx - ($unit / 2.0 + 2.26)}] [expr {$cx + $unit / 2.0 + 0.8}]]
    foreach x $tabs {
        rect m4 [expr {$x - 0.26}] [expr {$cy + $half_y}] [expr {$x + 0.26}] [expr {$cy + $half_y + 1.5}]
    }
    return $tabs
}

# ==========================================================================
# Floor plan
# ==========================================================================
# A strip along the bottom edge holds the two NMOS and the resistor, with
# their rings' lower sides on one line. The MIM arrays sit above it.

set ring_y     2.0
set pass_x     7.5
set sink_x     [expr {$pass_x + 7.335}]
set res_x      [expr {$sink_x + 6.6}]
set mim_y      47.1
set mim_a      32.46
set mim_b      [expr {$mim_a + 66.0}]

# The extraction of a bent resistor reports neither l nor nx times l, so the
# segment was set by trial against signoff extract (108.01 um extracted).
set res_seg    11.1
set res_nx     10
set res_rx     [expr {$res_nx * 0.83 / 2.0 + 0.325}]
set end_dx     [expr {($res_nx - 1) * 0.83 / 2.0}]

# ==========================================================================
# Pass switch XNP
# ==========================================================================
# Even strips are drains (GB) and are brought down on met2 and met3 to the
# bottom edge. Odd strips are sources (lift) and go up to the MIM plates.
# Gate contacts alternate, even gates below and odd gates above.

set pass_w     10.0
set pass_nf    20
set pitch      0.48
set pass_rx    [expr {$pass_nf * $pitch / 2.0 + 0.57}]
set pass_ry    [expr {$pass_w / 2.0 + 0.785}]
set pass_y     [expr {$ring_y + $pass_ry}]
set reach      [expr {$pass_w / 2.0 + 0.275 - 0.51}]
set x0         [expr {$pass_x - $pass_nf * $pitch / 2.0}]
set x_last     [expr {$x0 + $pass_nf * $pitch}]

place sky130_fd_pr__nfet_01v8 XNP $pass_x $pass_y w $pass_w l 0.15 nf $pass_nf guard 1
ring_metal $pass_x $pass_y $pass_rx $pass_ry

# source and drain strips
for {set k 0} {$k <= $pass_nf} {incr k} {
    set x [expr {$x0 + $k * $pitch}]
    if {$k % 2 == 0} {
        kit via1_draw [expr {$x - 0.13}] [expr {$pass_y - $reach}] [expr {$x + 0.13}] [expr {$pass_y - 0.25}]
    } else {
        kit via1_draw [expr {$x - 0.13}] [expr {$pass_y + 0.25}] [expr {$x + 0.13}] [expr {$pass_y + $reach}]
    }
}

# GB bar, on to the sink's drain
set gb_y1 [expr {$pass_y - $reach - 0.05}]
set gb_y2 [expr {$pass_y - 0.2}]
rect m2 [expr {$x0 - 0.18}] $gb_y1 [expr {$sink_x - 0.2}] $gb_y2
kit via2_draw $x0 [expr {$gb_y1 + 0.15}] $x_last [expr {$gb_y2 - 0.15}]

# lift bar, on to the resistor's end
set lift_y1 [expr {$pass_y + 0.2}]
set lift_y2 [expr {$pass_y + $reach + 0.05}]
rect m2 [expr {$x0 + $pitch - 0.18}] $lift_y1 [expr {$res_x - $end_dx + 0.2}] $lift_y2
kit via2_draw [expr {$x0 + $pitch}] [expr {$lift_y1 + 0.15}] [expr {$x_last - $pitch}] [expr {$lift_y2 - 0.15}]

# gate rows, joined on a spine left of the ring
set gate_x [expr {$pass_x - $pass_rx - 0.55}]
foreach {parity y} [list 1 [expr {$pass_y + $pass_w / 2.0 + 0.275}] 0 [expr {$pass_y - $pass_w / 2.0 - 0.275}]] {
    set xa [expr {$x0 + ($parity + 0.5) * $pitch - 0.145}]
    set xb [expr {$x0 + ($pass_nf - 2 + $parity + 0.5) * $pitch + 0.145}]
    kit via1_draw $xa [expr {$y - 0.13}] $xb [expr {$y + 0.13}]
    rect m2 [expr {$gate_x - 0.15}] [expr {$y - 0.18}] $xb [expr {$y + 0.18}]
}
set gate_top [expr {$pass_y + $pass_w / 2.0 + 0.455}]
rect m2 [expr {$gate_x - 0.15}] 0.0 [expr {$gate_x + 0.15}] $gate_top

# ---- met3 straps ----
# GB runs straight down to its port and lift straight up into the bottom
# plates of the left array.
rect m3 [expr {$x0 - 0.18}] 0.0 [expr {$x_last + 0.18}] [expr {$pass_y - 0.3}]
rect m3 [expr {$x0 - 0.18}] [expr {$pass_y + 0.3}] [expr {$x_last + 0.18}] [expr {$mim_y - 30.5}]

# ==========================================================================
# Gate sink XNK
# ==========================================================================
# The drain is the left strip and the source the right one, which is tied
# to the ring on metal1. TH leaves from the lower gate contact.

set sink_ry 2.785
set sink_y  [expr {$ring_y + $sink_ry}]
place sky130_fd_pr__nfet_01v8 XNK $sink_x $sink_y w 4.0 l 0.5 nf 1 guard 1
ring_metal $sink_x $sink_y 0.965 $sink_ry

kit via1_draw [expr {$sink_x - 0.525}] [expr {$sink_y - 1.6}] [expr {$sink_x - 0.265}] [expr {$sink_y + 1.6}]
rect m1 [expr {$sink_x + 0.3}] [expr {$sink_y - 1.0}] [expr {$sink_x + 1.05}] [expr {$sink_y + 1.0}]

set th_y [expr {$sink_y - 2.275}]
kit via1_draw [expr {$sink_x - 0.145}] [expr {$th_y - 0.13}] [expr {$sink_x + 0.145}] [expr {$th_y + 0.13}]
rect m2 [expr {$sink_x - 0.18}] [expr {$th_y - 0.18}] [expr {$sink_x + 0.18}] [expr {$th_y + 0.18}]
rect m2 [expr {$sink_x - 0.15}] 0.0 [expr {$sink_x + 0.15}] $th_y

# ==========================================================================
# Resistor XRL
# ==========================================================================
# Turned upside down so that both ends face up. The left end meets the lift
# bar and the right end is tied to the ring on metal1.

set res_ry [expr {$res_seg / 2.0 + 0.565}]
set res_y  [expr {$ring_y + $res_ry}]
place sky130_fd_pr__res_high_po_0p35 XRL $res_x $res_y w 0.35 l $res_seg nx $res_nx snake 1 guard 1
select cell XRL
upsidedown
select clear
ring_metal $res_x $res_y $res_rx $res_ry

set end_y1 [expr {$res_y + $res_seg / 2.0 - 1.96}]
set end_y2 [expr {$res_y + $res_seg / 2.0 - 0.2}]
foreach x [list [expr {$res_x - $end_dx}] [expr {$res_x + $end_dx}]] {
    kit mcon_draw [expr {$x - 0.085}] $end_y1 [expr {$x + 0.085}] $end_y2 vert
}
set via_y2 [expr {min($end_y2, $lift_y2 - 0.1)}]
kit via1_draw [expr {$res_x - $end_dx - 0.13}] $end_y1 [expr {$res_x - $end_dx + 0.13}] $via_y2
rect m1 [expr {$res_x + $end_dx - 0.1}] $end_y1 [expr {$res_x + $res_rx + 0.1}] $end_y2

# ==========================================================================
# VSS taps
# ==========================================================================
# The rings' lower sides share one metal1 band, which drops to the VSS port
# on met3 under the resistor.

set band_x1 [expr {$gate_x - 0.6}]
set band_x2 [expr {$res_x + $res_rx + 0.115}]
rect m1 $band_x1 0.8 $band_x2 [expr {$ring_y + 0.115}]

set vss_x $res_x
rect m2 [expr {$vss_x - 1.25}] 0.8 [expr {$vss_x + 1.25}] 2.1
rect m3 [expr {$vss_x - 1.25}] 0.0 [expr {$vss_x + 1.25}] 2.1
kit via1_draw [expr {$vss_x - 1.0}] 1.0 [expr {$vss_x + 1.0}] 1.9
kit via2_draw [expr {$vss_x - 1.0}] 1.0 [expr {$vss_x + 1.0}] 1.9

# ==========================================================================
# Coupling capacitors XL1 to XL8
# ==========================================================================
# Two 2 x 2 arrays of 30 um units, top plates on VDD33. The bottom plates
# are joined on met3 across the gap between the arrays, the top plates by
# one met4 bar along the top edge.

set tabs [concat [mim_array XLA $mim_a $mim_y 30] [mim_array XLB $mim_b $mim_y 30]]
rect m3 [expr {$mim_a + 32.4}] [expr {$mim_y - 31.0}] [expr {$mim_b - 32.4}] [expr {$mim_y + 31.0}]

set bar_y1 [expr {$mim_y + 32.1}]
set bar_y2 [expr {$bar_y1 + 2.5}]
rect m4 [expr {[lindex $tabs 0] - 0.26}] $bar_y1 [expr {[lindex $tabs end] + 0.26}] $bar_y2

# ==========================================================================
# Ports
# ==========================================================================

pin VDD33 m4 [expr {($mim_a + $mim_b) / 2.0}] [expr {$bar_y2 - 0.3}]
pin VMID  m2 $gate_x 0.3
pin GB    m3 $pass_x 0.3
pin TH    m2 $sink_x 0.3
pin VSS   m3 $vss_x 0.3

# ---- extent ----
select top cell
lassign [box values] x1 y1 x2 y2
select clear
puts [format "cr_lift box = %.3f %.3f %.3f %.3f" $x1 $y1 $x2 $y2]

writeall force
gds write cr_lift.gds
quit -noprompt
