* ==========================================================================
* hbm_zap.inc     Human-body-model zap into an unpowered part
* ==========================================================================

.include ../cells/cr_core.spice
.include ../cells/cloak_rail.spice

* ---- human-body-model source ------------------------------------------------------
* A 100 pF charge behind 1.5 kOhm is a step in series with an empty 100 pF,
* so the 10 ns edge is a ramp of that step.
VZAP   zap   0     pwl(0 0 10n {vzap})
CHBM   zap   hbm   100p
RHBM   hbm   vdd33 1.5k

* ---- unpowered part -----------------------------------------------------------------
CVDD18 vdd18 0     1n
CTEST  test  0     1p
XDUT   vdd33 0     vdd18 test cloak_rail

* ---- run -------------------------------------------------------------------------------
.tran 50p 1.5u 0 2n
.meas tran vpeak       max v(vdd33)
.meas tran vpeak_10ns  max v(vdd33) from=0 to=10n
.meas tran ipeak_a     max par('-i(VZAP)')
.control
run
* magnitude of the negative excursion, the negative zap's figure
meas tran vmin min v(vdd33)
let vpeak_abs = -vmin
echo "vpeak_abs = $&vpeak_abs"
listing e > devices.txt
set filetype=ascii
write zap.raw
.endc
