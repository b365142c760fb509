Cloak-Rail device stress through power-up in both orders, TEST raised on a powered rail
* ==========================================================================
* stress.sp     Gate-oxide and drain-source stress, both power-up orders
* ==========================================================================

.include ../cells/cr_core.spice
.include ../cells/cloak_rail.spice

* ---- order A: VDD33 first, TEST follows VDD18 ---------------------------------------
* VDD33 rises and settles with VDD18 at 0 V, then VDD18 rises with TEST tied
* to it, so the test switch wakes while the rail is powered.
VA33   a33s  0     pwl(0 0 10u 0 110u {vdd})
VA18   a18s  0     pwl(0 0 300u 0 400u {vdd18})
RA33   a33s  a33   1
RA18   a18s  a18   1
RAT    a18s  atest 50
XDUTA  a33   0     a18   atest  cloak_rail

* ---- order B: VDD18 first, then TEST raised on the powered rail --------------------
VB33   b33s  0     pwl(0 0 300u 0 400u {vdd})
VB18   b18s  0     pwl(0 0 10u 0 110u {vdd18})
VBT    btsts 0     pwl(0 0 500u 0 500.01u {vdd18} 560u {vdd18} 560.01u 0)
RB33   b33s  b33   1
RB18   b18s  b18   1
RBT    btsts btest 50
XDUTB  b33   0     b18   btest  cloak_rail

* ---- run -------------------------------------------------------------------------------
.tran 100n 620u 0 1u
.control
run
listing e > devices.txt
set filetype=ascii
write stress.raw
.endc
.end
