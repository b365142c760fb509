Cloak-Rail supply overshoot held on a powered rail
* ==========================================================================
* overshoot.sp     Clamp current after a held step above the rail
* ==========================================================================

.include ../cells/cr_core.spice
.include ../cells/cloak_rail.spice

* ---- supply, settled, then stepped by {dv} in 1 ns and held ---------------------------
V33    s33   0     pwl(0 {vdd} 20u {vdd} 20.001u {vdd + dv})
R33    s33   vdd33 1
V18    vdd18 0     {vdd18}
RTEST  test  0     1k
XDUT   vdd33 0     vdd18 test cloak_rail

* ---- run -------------------------------------------------------------------------------
* The supply current 1 us after the step is past the divider's displacement,
* so anything left is the clamp. The gates are read until 40 us after it.
.save v(vdd33) v(xdut.gt) v(xdut.vmid) v(xdut.gb) i(V33)
.tran 10n 60u 0 20n
.control
run
let supply_ma = -1e3*i(V33)
let drive_u   = v(xdut.gt) - v(xdut.vmid)
meas tran iclamp_ma  find supply_ma at=21e-6
meas tran gt_drive   find drive_u   at=21e-6
meas tran gb_drive   find v(xdut.gb) at=21e-6
meas tran iend_ma    find supply_ma at=59e-6
.endc
.end
