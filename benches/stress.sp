Cloak-Rail device stress through both supply orders, up and down, and TEST on a powered rail
* ==========================================================================
* stress.sp     Gate-oxide and drain-source stress, every supply sequence
* ==========================================================================

.include ../cells/cr_core.spice
.include ../cells/cloak_rail.spice

* ---- order A: VDD33 settled, VDD18 up with TEST, VDD18 down, VDD33 down ------------
* The run starts from the operating point with VDD33 alone, as after seconds
* at that state. TEST is tied to VDD18, so the test switch wakes and sleeps
* on the powered rail.
VA33   a33s  0     pwl(0 {vdd} 500u {vdd} 600u 0)
VA18   a18s  0     pwl(0 0 20u 0 120u {vdd18} 300u {vdd18} 400u 0)
RA33   a33s  a33   1
RA18   a18s  a18   1
RAT    a18s  atest 50
XDUTA  a33   0     a18   atest  cloak_rail

* ---- order B: VDD18 settled, VDD33 up, TEST pulse, VDD33 down, VDD18 down -----------
VB33   b33s  0     pwl(0 0 20u 0 120u {vdd} 300u {vdd} 400u 0)
VB18   b18s  0     pwl(0 {vdd18} 500u {vdd18} 600u 0)
VBT    btsts 0     pwl(0 0 200u 0 200.01u {vdd18} 260u {vdd18} 260.01u 0)
RB33   b33s  b33   1
RB18   b18s  b18   1
RBT    btsts btest 50
XDUTB  b33   0     b18   btest  cloak_rail

* ---- run -------------------------------------------------------------------------------
.tran 100n 650u 0 1u
.control
run
listing e > devices.txt
set filetype=ascii
write stress.raw
.endc
.end
