Cloak-Rail core voltage under the 2 kV HBM peak current into VDD33
* ==========================================================================
* corevolt.sp     Core clamp voltage at 1.33 A into VDD33
* ==========================================================================

* ---- current into the unpowered core ------------------------------------------------
* 1.33 A is the peak of a 2 kV zap behind 1.5 kOhm. It rises in 10 ns and is
* held for 100 ns, well inside the clamp's on-time.
IZAP   0      vdd33  pwl(0 0 10n 1.33 110n 1.33 120n 0)
XDUT   vdd33  vmid  0  0  gt  gb  blku  blkl  upper  lower  cr_core

* ---- run ---------------------------------------------------------------------------
.tran 50p 150n 0 1n
.meas tran vmax      max v(vdd33)
.meas tran vhold     max v(vdd33) from=10n to=110n
.meas tran vmid_max  max v(vmid)
.control
set num_threads=1
run
.endc
.end
