* ==========================================================================
* cr_core.spice     Bias, trigger, drivers and clamp array
* ==========================================================================

.subckt cr_core VDD33 VMID VSS SC GT GB BLKU BLKL UPPER LOWER

XBIAS   VDD33  VMID  VSS    UPPER  LOWER  cr_bias

* ---- trigger, one decision read by both halves ------------------------------------
XTRIG   VDD33  VMID  VSS    th     trigu  trigl  cr_trigger

* ---- drivers ----------------------------------------------------------------------
* The lower gate lets go faster than the upper one. MN_BOT then never holds
* VMID down while MN_TOP is off, and the lower reader pulls a VMID left high
* back towards TH.
XDRVU   VDD33  VMID  trigu  GT     BLKU   cr_driver  wn3=2     ln3=2
XDRVL   VMID   VSS   trigl  GB     BLKL   cr_driver  wn3=4     ln3=0.15

XCLAMP  VDD33  GT    VMID   GB     SC     VSS  cr_clamp

* ---- kick of GB from GT ----------------------------------------------------------
* Through 1 Ohm the rail rises only 1.3 V in 10 ns, too slowly for the lift,
* and MN_TOP, fired first, pulled VMID to 3.68 V (extracted core, ff -40 C).
* GT's rise couples onto GB, so the lower half starts with the upper one.
* In standby GT rests at VMID and GB at VSS, so the kick is a capacitor from
* VMID to VSS, and an equal one from VDD33 onto GT keeps the VMID divider
* balanced (without it VMID ended a 100 us ramp 264 mV low). On an edge
* that one also lifts GT with the rail.
XKICK1  GT     GB     sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XKICK2  GT     GB     sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XKICK3  GT     GB     sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XKICK4  GT     GB     sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XBAL1   VDD33  GT     sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XBAL2   VDD33  GT     sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XBAL3   VDD33  GT     sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25
XBAL4   VDD33  GT     sky130_fd_pr__cap_mim_m3_1  w=22.25  l=22.25

XLIFT   VDD33  VMID  GB     th     VSS    cr_lift
XREST   VDD33  VMID  VSS    GT     GB     cr_restore

.ends cr_core
