Cloak-Rail 2 kV human-body-model zap, VSS to VDD33, part unpowered
* ==========================================================================
* hbmneg.sp     Rail and gate-oxide stress under a negative 2 kV zap
* ==========================================================================

.param vzap = -2000
.include hbm_zap.inc
.meas tran vmin      min v(vdd33)
.meas tran vpeak_abs max par('abs(v(vdd33))')
.end
