Cloak-Rail clamp current during a 100 us power-up ramp, and after test exit
* ==========================================================================
* ramp.sp     Peak clamp channel current on a 0 to 3.63 V ramp
* ==========================================================================

.include ../cells/cr_core.spice
.include ../cells/cloak_rail.spice

* ---- plain power-up, VDD18 settled, TEST low ---------------------------------------------
VA33   a33s  0     pwl(0 0 60u 0 160u {vdd})
VA18   a18   0     {vdd18}
RA33   a33s  a33   1
RAT    atest 0     1k
XDUTA  a33   0     a18   atest  cloak_rail

* ---- test exit, then power-up -------------------------------------------------------------
* The tester holds the rail at 0.2 V with TEST high, lowers TEST at 40 us,
* and starts the ramp 20 us later. The clamp gates must be back at rest.
VB33   b33s  0     pwl(0 0.2 60u 0.2 160u {vdd})
VB18   b18   0     {vdd18}
VBT    btsts 0     pwl(0 0 5u 0 5.01u {vdd18} 40u {vdd18} 40.01u 0)
RB33   b33s  b33   0.1
RBT    btsts btest 50
XDUTB  b33   0     b18   btest  cloak_rail

* ---- run -------------------------------------------------------------------------------
* The clamp current is MN_BOT's channel current, summed by the post script
* over the devices that the run's netlist holds, so every device current is
* saved. The SC wire load also carries displacement current.
.options savecurrents
.tran 100n 200u 0 500n
.control
run
let sc_b = 1e6*@r.xdutb.rbuss[i]
meas tran itest_sc_ua max sc_b from=5e-6 to=40e-6

* ---- reader outputs over their low rails, plain power-up ----
let upper_mv = 1e3*(v(xduta.xcore.trigu) - v(xduta.vmid))
let lower_mv = 1e3*(v(xduta.xcore.trigl) - v(xduta.vssc))
meas tran trigu_mv max upper_mv from=60e-6 to=200e-6
meas tran trigl_mv max lower_mv from=60e-6 to=200e-6
set filetype=ascii
write ramp.raw
.endc
.end
