Cloak-Rail 2 kV human-body-model zap into a powered VDD33 rail
* ==========================================================================
* hbmlive.sp     Peak rail, gate oxide and recovery, zap on a powered rail
* ==========================================================================

.include ../cells/cr_core.spice
.include ../cells/cloak_rail.spice

* ---- timing --------------------------------------------------------------------------
* The zap starts at 2 us, and the control block's windows follow from it.
.param tzap  = 2u

* ---- supplies, settled from the operating point -----------------------------------------
* The supply's series resistance {rsup} is the laser driver's feed as seen
* by the macro, from a stiff board plane to a long on-chip bus.
V33    s33   0     {vdd}
R33    s33   vdd33 {rsup}
V18    s18   0     {vdd18}
R18    s18   vdd18 1
RTEST  test  0     1k
XDUT   vdd33 0     vdd18 test cloak_rail

* ---- human-body-model source ------------------------------------------------------
VZAP   zap   0     pwl(0 0 {tzap} 0 {tzap + 10n} 2000)
CHBM   zap   hbm   100p
RHBM   hbm   vdd33 1.5k

* ---- run -------------------------------------------------------------------------------
* Runs from the same operating point: a fine one through the zap for the
* peak and the stress figure, and two to 110 us after it.
.control
tran 20p 5u 0 0.2n
meas tran vpeak      max v(vdd33)      from=2e-6 to=5e-6
meas tran vpeak_10ns max v(vdd33)      from=2e-6 to=2.01e-6
meas tran vmid_max   max v(xdut.vmid)  from=2e-6 to=5e-6
meas tran vmid_min   min v(xdut.vmid)  from=2e-6 to=5e-6
listing e > devices.txt
set filetype=ascii
write zap.raw
destroy all

* return to standby, 100 us after the zap
* The recovery is read from two runs of the whole event, at a maximum step
* of 10 ns and of 5 ns. A state left by the zap can depend on the step, so
* the finer run gives the figure and the difference between the two is
* printed beside it.
tran 50p 112u 0 10n
let centre = abs(1000*(v(xdut.vmid) - v(vdd33)/2))
meas tran vmid_coarse max centre from=102e-6 to=112e-6
set coarse = $&vmid_coarse
destroy all

tran 50p 112u 0 5n
let supply = -1e6*i(V33)
let centre = abs(1000*(v(xdut.vmid) - v(vdd33)/2))
meas tran i_before   avg supply from=1e-6   to=2e-6
meas tran i_after    avg supply from=102e-6 to=112e-6
meas tran vmid_after max centre from=102e-6 to=112e-6
let idelta = abs(i_after - i_before)
let vmid_step = abs(vmid_after - $coarse)
echo "idelta_ua = $&idelta"
echo "vmid_step_mv = $&vmid_step"
.endc
.end
