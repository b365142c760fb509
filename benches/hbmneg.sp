Cloak-Rail 2 kV human-body-model zap, VSS to VDD33, part unpowered
* ==========================================================================
* hbmneg.sp     Rail and gate-oxide stress under a negative 2 kV zap
* ==========================================================================

* The well junctions from VSS to VMID carry amps here. With the default
* tolerances ngspice stalls in the first nanosecond at ff -40 C.
.option reltol=1e-4 abstol=1e-11 chgtol=1e-15 trtol=1

.param vzap = -2000
.include hbm_zap.inc
.meas tran vmin      min v(vdd33)
.meas tran vpeak_abs max par('abs(v(vdd33))')
.end
