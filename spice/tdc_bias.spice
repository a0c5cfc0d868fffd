* tdc_bias: beta-multiplier reference with start-up
* Contract: nfet_01v8 W=2 L=2 at NBIAS and pfet_01v8 W=4 L=2 at PBIAS each carry the 10 uA unit current
.subckt tdc_bias VDDA VSSA NBIAS PBIAS

* core
* near weak inversion, so the current goes roughly as kT/q ln(8) / R and the mobility spread
* of a square-law core drops out
XMN1 a a VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* eight copies of XMN1 set the ratio K = 8
XMN2 PBIAS a rs VSSA sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 8.4 kohm, set for 9.5 uA at tt so that ss and ff miss 10 uA by about the same amount
XR1 rs VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=7.5
* unit PMOS, so PBIAS is the contract voltage itself
XMP1 PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 a PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NBIAS leg
* unit devices on both sides
XMP3 NBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* supply decoupling
* about 1 pF each, so the mirror gates hold their VGS through 100 MHz supply ripple
XC1 PBIAS VDDA sky130_fd_pr__cap_mim_m3_1 W=22 L=22 mult=1
XC2 NBIAS VSSA sky130_fd_pr__cap_mim_m3_1 W=22 L=22 mult=1

* start-up
* The caps above hold the zero-current state on any supply ramp, so the kick is needed.
* weak pull-up, about 1 uA
XMS3 su VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* releases the kick once NBIAS is up, far stronger than XMS3
XMS2 su NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* strong enough to pull PBIAS down across its cap within a few ns
XMS1 PBIAS su VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
