Clamp current read in the SC wire load, gates off and with a known channel current
* ==========================================================================
* clamp_current.sp     Known answers for the SC wire-load reading
* ==========================================================================
* The test puts the kit path in place of $PDK_ROOT and the project path in
* place of $ROOT.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/cr_clamp.spice

* ---- gates off, 150 mV VMID step in 1 ns ---------------------------------------
* The drain junctions of MN_BOT return their displacement current through the
* taps (VSS), not through SC.
VOA    vdda   0      3.3
VMA    vmida  0      pwl(0 1.65 1u 1.65 1.001u 1.8)
VSA    vssa   0      0
XCA    vdda   vmida  vmida  vssa  sca  vssa  cr_clamp
RSCA   sca    0      sky130_fd_pr__res_generic_m4  w=50  l=174

* ---- known channel current --------------------------------------------------------
* Upper device off, GB at 0.8 V: all the current out of VMID is MN_BOT's.
VOB    vddb   0      3.3
VMB    vmidb  0      1.65
VGB    gbb    0      0.8
VSB    vssb   0      0
XCB    vddb   vmidb  vmidb  gbb   scb   vssb  cr_clamp
RSCB   scb    0      sky130_fd_pr__res_generic_m4  w=50  l=174

.save @rsca[i] @rscb[i] i(VMA) i(VSA) i(VMB)
.tran 10p 1.02u 0.99u

.control
set num_threads=1
run
meas tran sc_off_peak   max  @rsca[i]
meas tran tap_off_peak  max  i(VSA)
meas tran sc_on         find @rscb[i]   at=1.01u
meas tran vmid_on       find i(VMB)     at=1.01u
.endc
.end
