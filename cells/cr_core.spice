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
XLIFT   VDD33  VMID  GB     th     VSS    cr_lift
XREST   VDD33  VMID  VSS    GT     GB     cr_restore

.ends cr_core
