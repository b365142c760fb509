Cloak-Rail centre-node error against half the rail
* ==========================================================================
* bias.sp     Settled |V(VMID) - VDD33/2|
* ==========================================================================

.include ../cells/cr_core.spice
.include ../cells/cloak_rail.spice

* ---- supplies --------------------------------------------------------------------------
V33    s33   0     pwl(0 0 100u {vdd})
V18    vdd18 0     {vdd18}
R33    s33   vdd33 1
RTEST  test  0     1k
XDUT   vdd33 0     vdd18 test cloak_rail

* ---- run -------------------------------------------------------------------------------
.save v(xdut.vmid) v(xdut.vdd33c)
.tran 1u 400u 0 5u
.meas tran err_mv avg par('1000*abs(v(xdut.vmid) - v(xdut.vdd33c)/2)') from=350u to=400u
.end
