Cloak-Rail 2 kV human-body-model zap, VDD33 to VSS, part unpowered
* ==========================================================================
* hbm.sp     Peak rail and gate-oxide stress under a 2 kV zap
* ==========================================================================

.param vzap = 2000
.include hbm_zap.inc
.end
