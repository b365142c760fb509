Clamp current summed over MN_BOT, gates off and with a known channel current
* ==========================================================================
* clamp_current_sum.sp     Known answers for the MN_BOT channel sum
* ==========================================================================
* The test puts the kit path in place of $PDK_ROOT, the project path in
* place of $ROOT and a core file in place of $CORE, and adds the .save
* lines that clamp_current.py lists.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/cr_clamp.spice
.include $CORE

* ---- gates off, 150 mV VMID step in 1 ns ---------------------------------------
* The wiring capacitance from VMID to SC puts about 150 uA into the SC
* wire load. The channel carries none of it.
VOA    vdda   0      3.3
VMA    vmida  0      pwl(0 1.65 20n 1.65 21n 1.8)
VSA    vssa   0      0
XDUTA  vdda   vmida  vssa  sca  vmida  vssa  0  0  0  0  cr_core
RSCA   sca    0      sky130_fd_pr__res_generic_m4  w=50  l=174

* ---- known channel current --------------------------------------------------------
* Upper device off, GB at 0.8 V: all the current out of VMID is MN_BOT's.
VOB    vddb   0      3.3
VMB    vmidb  0      1.65
VGB    gbb    0      0.8
VSB    vssb   0      0
XDUTB  vddb   vmidb  vssb  scb  vmidb  gbb   0  0  0  0  cr_core
RSCB   scb    0      sky130_fd_pr__res_generic_m4  w=50  l=174

* ---- channel current from SC into VMID -------------------------------------------
* SC held above VMID turns the devices round, so the sum reads negative.
VOC    vddc   0      3.3
VMC    vmidc  0      0.2
VGC    gbc    0      1.0
VSC    scc    0      0.5
XDUTC  vddc   vmidc  0     scc  vmidc  gbc   0  0  0  0  cr_core

.save @rsca[i] @rscb[i] i(VMB) i(VSC)
.tran 10p 40n

.control
set num_threads=1
run
meas tran sc_off_peak   max  @rsca[i]  from=19n  to=25n
meas tran vmid_on       find i(VMB)    at=30n
meas tran sc_reverse    find i(VSC)    at=30n
set filetype=ascii
write clamp_current_sum.raw
.endc
.end
