Cloak-Rail power-up ramps shorter than 100 us, VDD18 at 0 V
* ==========================================================================
* fastramp.sp     Clamp current and half voltages on a fast ramp
* ==========================================================================

.include ../cells/cr_core.spice
.include ../cells/cloak_rail.spice

* ---- supplies --------------------------------------------------------------------------
V33    s33   0     pwl(0 0 5u 0 {5u + tramp} {vdd})
R33    s33   vdd33 1
CVDD18 vdd18 0     1n
RTEST  test  0     1k
XDUT   vdd33 0     vdd18 test cloak_rail

* ---- run -------------------------------------------------------------------------------
.save v(vdd33) v(xdut.vmid) v(xdut.vdd33c) @r.xdut.rbuss[i]
.tran 20n {5u + tramp + 200u} 0 100n
.control
run
let upper = v(xdut.vdd33c) - v(xdut.vmid)
let lower = v(xdut.vmid)
let clamp = 1e3*@r.xdut.rbuss[i]
meas tran iclamp_ma max clamp
meas tran upper_max max upper
meas tran lower_max max lower
.endc
.end
