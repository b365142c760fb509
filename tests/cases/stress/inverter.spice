* Inverter stress case for stress.py
* The test puts the kit path in place of $PDK_ROOT and runs this deck.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

VDD vdd 0 1.8
VSS vss 0 0
VA  a   0 PULSE(0 1.8 0.2n 0.5n 0.5n 5n 10n)

XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
CL y 0 20f

.tran 0.1n 1.5n

.control
set num_threads=1
run
listing e > inverter_listing.txt
set filetype=ascii
write inverter.raw
.endc
.end
