Cloak-Rail clamp on-time after a stiff 5 V edge
* ==========================================================================
* ontime.sp     Time the clamp gates stay driven after the edge
* ==========================================================================

.include ../cells/cr_core.spice
.include ../cells/cloak_rail.spice

* ---- stiff edge ----------------------------------------------------------------------------
* Held at 5 V through 0.1 Ohm, so the rail can't sag and re-trigger the
* detectors when they time out.
VEDGE  src   0     pwl(0 0 10n 5)
RSRC   src   vdd33 0.1
CVDD18 vdd18 0     1n
CTEST  test  0     1p
XDUT   vdd33 0     vdd18 test cloak_rail

* ---- run -------------------------------------------------------------------------------
* The edge starts at 0, and each gate drive is taken from 20 ns on. The
* timer holds both gates for 2.5 to 4 us on this edge, so the window runs to
* 12 us; a gate still on at its end prints no figure and fails the row.
.save v(xdut.gt) v(xdut.vmid) v(xdut.gb)
.tran 1n 12u 0 5n
.control
run
let drive_u = v(xdut.gt) - v(xdut.vmid)
let drive_l = v(xdut.gb)
meas tran gt_peak max drive_u from=20n to=12u
meas tran gb_peak max drive_l from=20n to=12u
let half_u = gt_peak/2
let half_l = gb_peak/2
meas tran ton_u when drive_u=$&half_u fall=1 td=20n
meas tran ton_l when drive_l=$&half_l fall=1 td=20n
let ton_ns = 1e9*min(ton_u, ton_l)
print ton_ns
.endc
.end
