Cloak-Rail test mode, 0.2 V forced on VDD33 and TEST raised
* ==========================================================================
* testmode.sp     Clamp current with TEST high on a 0.2 V rail
* ==========================================================================

.include ../cells/cr_core.spice
.include ../cells/cloak_rail.spice

* ---- tester --------------------------------------------------------------------------
VFORCE f33   0     0.2
RF33   f33   vdd33 0.1
V18    s18   0     pwl(0 0 5u {vdd18})
R18    s18   vdd18 1
VTEST  tsts  0     pwl(0 0 10u 0 10.01u {vdd18})
RTS    tsts  test  50
XDUT   vdd33 0     vdd18 test cloak_rail

* ---- run -------------------------------------------------------------------------------
.tran 100n 60u 0 500n
.meas tran i_ma   avg par('-1e3*i(VFORCE)') from=50u to=60u
.meas tran gt_v   avg v(xdut.gt)            from=50u to=60u
.meas tran gb_v   avg v(xdut.gb)            from=50u to=60u
.meas tran blku_v avg v(xdut.blku)          from=50u to=60u
.meas tran blkl_v avg v(xdut.blkl)          from=50u to=60u
.meas tran vmid_v avg v(xdut.vmid)          from=50u to=60u
.meas tran itest_ua avg par('-1e6*i(VTEST)') from=50u to=60u
.control
run
listing e > devices.txt
set filetype=ascii
write testmode.raw
.endc
.end
