* ==========================================================================
* cr_restore.spice     Matched legs that return VMID to half after an event
* ==========================================================================

.subckt cr_restore VDD33 VMID VSS GT GB

* The two clamp gates let go nanoseconds to microseconds apart, and the clamp
* strands VMID off half in whichever direction the order gives. The nanoamp
* bias moves it only tens of millivolts in 100 us at -40 C. After an event
* one leg pulls VMID to VDD33 and the other to VSS, each through 50 kOhm.
* Each switch sees its own half, less what its timer has recovered, so a
* VMID left high drives the lower leg harder and the legs pull to their
* midpoint. The timers are alike: pulled to their half's low rail while that
* half's clamp gate is up, back through 3.5 MOhm on 2.5 pF (about 9 us), so
* the legs run for 10 to 15 us after the gates fall and draw only leakage in
* standby. Halving the timer to 4.4 us left VMID about 100 mV high, because
* the timers recover from release instants that differ.
* The switches are low-threshold PMOS. The standard device has about 1.1 V
* of threshold at ss -40 C and barely conducted from a 1.5 V half.

* ---- upper leg ---------------------------------------------------------------
XSU   legu   tu     VDD33  VDD33  sky130_fd_pr__pfet_01v8_lvt  w=4.0  l=1.0  ad=1.16  as=1.16  pd=8.58  ps=8.58
XRU   legu   VMID   VSS    sky130_fd_pr__res_high_po  w=0.35  l=53.97
* upper-half device, deep n-well with its p-well on VMID
XTU   tu     GT     VMID   VMID   sky130_fd_pr__nfet_01v8  w=1.0  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XRTU  VDD33  tu     VSS    sky130_fd_pr__res_high_po  w=0.35  l=3879.42
XCTU1 tu     VMID   sky130_fd_pr__cap_mim_m3_1  w=25  l=25
XCTU2 tu     VMID   sky130_fd_pr__cap_mim_m3_1  w=25  l=25

* ---- lower leg ---------------------------------------------------------------
XSL   legl   tl     VMID   VMID   sky130_fd_pr__pfet_01v8_lvt  w=4.0  l=1.0  ad=1.16  as=1.16  pd=8.58  ps=8.58
XRL   legl   VSS    VSS    sky130_fd_pr__res_high_po  w=0.35  l=53.97
XTL   tl     GB     VSS    VSS    sky130_fd_pr__nfet_01v8  w=1.0  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XRTL  VMID   tl     VSS    sky130_fd_pr__res_high_po  w=0.35  l=3879.42
XCTL1 tl     VSS    sky130_fd_pr__cap_mim_m3_1  w=25  l=25
XCTL2 tl     VSS    sky130_fd_pr__cap_mim_m3_1  w=25  l=25

.ends cr_restore
