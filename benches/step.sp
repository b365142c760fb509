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
* The clamp current is MN_BOT's channel current, summed by the post script.
* Only the last 21 us are kept, because every device current is saved.
.options savecurrents
.tran 10n 320u 299u 2u
.control
run
let centre = v(xdut.vmid) - v(vdd33)/2
let sc     = 1e6*@r.xdut.rbuss[i]
meas tran vmid_step max centre from=299e-6 to=320e-6
meas tran isc_ua    max sc     from=299e-6 to=320e-6
set filetype=ascii
write step.raw
.endc
.end
