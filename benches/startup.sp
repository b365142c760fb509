Cloak-Rail centre-node start-up after a 100 us power-up ramp
* ==========================================================================
* startup.sp     Largest |V(VMID) - VDD33/2| after the ramp
* ==========================================================================

.include ../cells/cr_core.spice
.include ../cells/cloak_rail.spice

* ---- supplies --------------------------------------------------------------------------
* VDD18 is settled from the operating point on; 0 V stands for VDD33 alone.
V33    s33   0     pwl(0 0 20u 0 120u {vdd})
V18    s18   0     {vdd18}
R33    s33   vdd33 1
R18    s18   vdd18 1
RTEST  test  0     1k
XDUT   vdd33 0     vdd18 test cloak_rail

* ---- run -------------------------------------------------------------------------------
* Error against the core's own rail, from the end of the ramp to 1 ms after
.save v(xdut.vmid) v(xdut.vdd33c) @r.xdut.rbuss[i]
.tran 200n 1.12m 0 1u
.control
run
let error_mv = 1000*abs(v(xdut.vmid) - v(xdut.vdd33c)/2)
let sc_ua    = 1e6*@r.xdut.rbuss[i]
meas tran err_mv     max error_mv from=120u to=1.12m
meas tran err_end_mv find error_mv at=1.12m
meas tran isc_ua     max sc_ua    from=20e-6 to=1.12e-3
.endc
.end
