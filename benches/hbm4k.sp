Cloak-Rail 4 kV human-body-model zap, VDD33 to VSS, part unpowered
* ==========================================================================
* hbm4k.sp     Peak rail under a 4 kV zap
* ==========================================================================

.param vzap = 4000
.include hbm_zap.inc
.end
