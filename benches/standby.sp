Cloak-Rail standby current, VDD33 and VDD18 together, TEST low
* ==========================================================================
* standby.sp     Settled supply current of both supplies
* ==========================================================================

.include ../cells/cr_core.spice
.include ../cells/cloak_rail.spice

* ---- supplies --------------------------------------------------------------------------
* Ramped, because an operating point can hide an unsettled node. VMID needs
* a few hundred microseconds to settle on the bias current at 27 C.
V33    s33   0     pwl(0 0 100u {vdd})
V18    s18   0     pwl(0 0 100u {vdd18})
R33    s33   vdd33 1
R18    s18   vdd18 1
RTEST  test  0     1k
XDUT   vdd33 0     vdd18 test cloak_rail

* ---- run -------------------------------------------------------------------------------
.tran 1u 1.5m 0 5u
.meas tran i_na     avg par('-1e9*(i(V33) + i(V18))') from=1.2m to=1.5m
.meas tran i33_na   avg par('-1e9*i(V33)')            from=1.2m to=1.5m
.meas tran i18_na   avg par('-1e9*i(V18)')            from=1.2m to=1.5m
.meas tran vmid_mv  find par('1000*v(xdut.vmid)')     at=1.5m
.end
