Cloak-Rail test exit, gate release and the power-up ramp after a wait
* ==========================================================================
* testrelease.sp     Gate release after TEST falls, then ramp
* ==========================================================================

.include ../cells/cr_core.spice
.include ../cells/cloak_rail.spice

* ---- timing ----------------------------------------------------------------------------
* The ramp always starts at 100 us and TEST falls {wait} before it, so the
* clamp-current window of the post script does not move with the wait.
.param hold  = {wait}
.param tramp = 100u
.param tfall = {tramp - hold}

* ---- tester ----------------------------------------------------------------------------
VFORCE f33   0     pwl(0 0.2 {tramp} 0.2 {tramp + 100u} {vdd})
RF33   f33   vdd33 0.1
V18    s18   0     {vdd18}
R18    s18   vdd18 1
VTEST  tsts  0     pwl(0 0 5u 0 5.01u {vdd18} {tfall} {vdd18} {tfall + 10n} 0)
RTS    tsts  test  50
XDUT   vdd33 0     vdd18 test cloak_rail

* ---- run -------------------------------------------------------------------------------
* Not a CI bench. It runs from a configuration that includes
* signoff/cloak_rail.toml and adds this deck as bench testrelease, with
* post = "python3 scripts/clamp_current.py --raw $SIGNOFF_DIR/testrelease.raw
* --netlist $SIGNOFF_DIR/run.sp --instance XDUT --direction nodes --from 100e-6
* --name iramp_ua", so every device current is saved.
.options savecurrents
.tran 100n {tramp + 140u} 0 200n

* rail current just before TEST falls and just before the ramp
.meas tran ion_ma      avg par('-1e3*i(VFORCE)') from={tfall - 2u} to={tfall}
.meas tran ioff_ua     avg par('-1e6*i(VFORCE)') from={tramp - 2u} to={tramp}

* gate drive left when the ramp starts
.meas tran gt_start_v  find par('v(xdut.gt)-v(xdut.vmid)')  at={tramp}
.meas tran gb_start_v  find v(xdut.gb)                      at={tramp}
.meas tran gt_ramp_v   max  par('v(xdut.gt)-v(xdut.vmid)')  from={tramp} to={tramp + 140u}
.meas tran gb_ramp_v   max  v(xdut.gb)                      from={tramp} to={tramp + 140u}

.control
run

* release, from TEST falling to the last fall of each gate drive below 0.3 V
let drive_top = v(xdut.gt) - v(xdut.vmid)
meas tran gt_release trig v(tsts) val=0.5 fall=1 targ drive_top val=0.3 fall=last
meas tran gb_release trig v(tsts) val=0.5 fall=1 targ v(xdut.gb) val=0.3 fall=last
let gt_us      = 1e6*gt_release
let gb_us      = 1e6*gb_release
let release_us = 1e6*max(gt_release, gb_release)
echo "gt_us = $&gt_us"
echo "gb_us = $&gb_us"
echo "release_us = $&release_us"

* settling of the test-mode current, from TEST rising to 99 % of its value
* just before TEST falls
let rail   = -i(VFORCE)
meas tran test_fall when v(tsts)=0.5 fall=1
let before = test_fall - 1e-6
meas tran rail_on find rail at=$&before
let target = 0.99*rail_on
meas tran on_settle trig v(tsts) val=0.5 rise=1 targ rail val=$&target rise=1
let settle_us = 1e6*on_settle
echo "settle_us = $&settle_us"

set filetype=ascii
write testrelease.raw
.endc
.end
