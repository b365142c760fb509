Cloak-Rail 2 kV human-body-model zap, VSS to VDD33, part unpowered
* ==========================================================================
* hbmneg.sp     Rail and gate-oxide stress under a negative 2 kV zap
* ==========================================================================

.param vzap = -2000

* ngspice stops on the time step at ss -40 C at the default 1e-3, and at tt
* and ss -40 C at VMID 0.6 to 0.8 ns into the zap once the gates' coupling
* capacitors are in. 10 fF on every node (cshunt) lets every corner finish,
* and tt -40 C gives the same figure to four digits as before those
* capacitors (1.049 V).
.options reltol=2e-3 cshunt=1e-14
.include hbm_zap.inc
.end
