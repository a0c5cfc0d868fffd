* tdc_load: dummy gate load equal to one flop clock input (2 um of n and 2 um of p gate)
.subckt tdc_load VDDA VSSA IN
XMP VDDA IN VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN VSSA IN VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
