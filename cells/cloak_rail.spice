* ==========================================================================
* cloak_rail.spice     Cloak-Rail power-rail ESD clamp, top level
* ==========================================================================

.subckt cloak_rail VDD33 VSS VDD18 TEST

XCORE  vdd33c  vmid  vssc  sc  gt  gb  blku  blkl  upper  lower  cr_core
XTSW   VDD18   TEST  VDD33  vmid  gt  gb  blku  blkl  VSS  senseu  sense  sensel  cr_testsw

* ---- rail bus and core straps --------------------------------------------------
* Kit metal resistors as wire loads, because the extraction holds no
* resistance. The bus is met4, 0.11 Ohm a side (0.22 Ohm budget). The straps
* take the squares that layout/cr_core.tcl prints: the VDD33 feed on met5
* (1.032 sq), the VDD33 band on met3, met4 and met5 (0.0389 sq each) and the
* SC band on met3 and met4 (0.0188 sq each). The VMID strap (0.0345 sq on
* met3 and met4, under 1 mOhm) lies inside the core and is not modelled.
* MN_BOT sources (sc) and the substrate taps (vssc) meet only at the VSS pin.
RBUSV   VDD33   busv    sky130_fd_pr__res_generic_m4  w=50     l=120
RFEEDV  busv    feedv   sky130_fd_pr__res_generic_m5  w=95     l=98.04
RBANDV3 feedv   vdd33c  sky130_fd_pr__res_generic_m3  w=323.2  l=12.57
RBANDV4 feedv   vdd33c  sky130_fd_pr__res_generic_m4  w=323.2  l=12.57
RBANDV5 feedv   vdd33c  sky130_fd_pr__res_generic_m5  w=323.2  l=12.57
RBANDS3 sc      bussc   sky130_fd_pr__res_generic_m3  w=323.2  l=6.08
RBANDS4 sc      bussc   sky130_fd_pr__res_generic_m4  w=323.2  l=6.08
RBUSS   bussc   VSS     sky130_fd_pr__res_generic_m4  w=50     l=120
* The tap band takes tap_vss_band_sq from layout/cr_core.tcl (0.0107 sq on
* met1 and met2 across the 323.2 um row). It is taken as fed along the
* core's bottom edge by the VSS pin's own metal, because the macro around
* the core is not drawn. A further met4 bus like RBUSS stalled ngspice in
* the negative zap at tt -40 C (doc/failures.md section 22).
RTAP1   vssc    VSS     sky130_fd_pr__res_generic_m1  w=323.2  l=3.465
RTAP2   vssc    VSS     sky130_fd_pr__res_generic_m2  w=323.2  l=3.465

* ---- well and deep n-well junctions ----------------------------------------------
* Drawn areas and perimeters that the layout scripts print (the core with
* its trigger, lift and restore cells). Extraction drops these diodes, so
* they stay here. The wells of the timer's diode stack sit on nets inside
* the core (about 57 um2 each); their leakage of picoamps is not modelled.
* The kit's pd2nw (its n-well diode) stands for each n-well junction.
* DNW under the upper clamp row and the upper-half NMOS, tied to VMID
XJDN    vssc  vmid    sky130_fd_pr__model__parasitic__diode_ps2dn  area=7365  perim=1763
* upper-half PMOS n-wells at VDD33
XJNWU   vssc  vdd33c  sky130_fd_pr__model__parasitic__diode_pd2nw  area=1916  perim=1854
* lower-half PMOS n-wells at VMID
XJNWL   vssc  vmid    sky130_fd_pr__model__parasitic__diode_pd2nw  area=168   perim=106
* bias stack wells at the stack midpoints
XJWU    vssc  upper   sky130_fd_pr__model__parasitic__diode_pd2nw  area=76    perim=40
XJWL    vssc  lower   sky130_fd_pr__model__parasitic__diode_pd2nw  area=76    perim=40
* VDD18 pin's n-well tap, and the wells of the switches on the gate nets
XJN18   VSS   VDD18   sky130_fd_pr__model__parasitic__diode_pd2nw  area=120   perim=60
XJNGT   VSS   gt      sky130_fd_pr__model__parasitic__diode_pd2nw  area=15    perim=16
XJNGB   VSS   gb      sky130_fd_pr__model__parasitic__diode_pd2nw  area=15    perim=16
XJNBU   VSS   blku    sky130_fd_pr__model__parasitic__diode_pd2nw  area=15    perim=16
XJNBL   VSS   blkl    sky130_fd_pr__model__parasitic__diode_pd2nw  area=15    perim=16
* rail-sense stack wells of the test switch, estimated (not drawn)
XJSV    VSS   VDD33   sky130_fd_pr__model__parasitic__diode_pd2nw  area=115   perim=63
XJSU    VSS   senseu  sky130_fd_pr__model__parasitic__diode_pd2nw  area=115   perim=63
XJSM    VSS   sense   sky130_fd_pr__model__parasitic__diode_pd2nw  area=115   perim=63
XJSL    VSS   sensel  sky130_fd_pr__model__parasitic__diode_pd2nw  area=115   perim=63

.ends cloak_rail
