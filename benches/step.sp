Cloak-Rail clamp current on a 300 mV supply step with a 1 ns edge
* ==========================================================================
* step.sp     Peak clamp channel current on a fast supply step
* ==========================================================================

.include ../cells/cr_core.spice
.include ../cells/cloak_rail.spice

* ---- supplies --------------------------------------------------------------------------
V33    s33   0     pwl(0 0 100u {vdd} 300u {vdd} 300.001u {vdd + 0.3})
V18    vdd18 0     {vdd18}
R33    s33   vdd33 1
RTEST  test  0     1k
XDUT   vdd33 0     vdd18 test cloak_rail

* ---- run -------------------------------------------------------------------------------
* Clamp current is the channel current of MN_BOT, read in the SC wire load.
.save v(vdd33) v(xdut.vmid) v(xdut.gt) v(xdut.gb) @r.xdut.rbuss[i]
.tran 10n 320u 0 2u
.control
run
let clamp = 1e6*@r.xdut.rbuss[i]
let centre = v(xdut.vmid) - v(vdd33)/2
meas tran iclamp_ua max clamp  from=299u to=320u
meas tran vmid_step max centre from=299u to=320u
.endc
.end
