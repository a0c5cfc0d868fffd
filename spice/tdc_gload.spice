* tdc_gload: dummy load of one small gate input (0.5 um n, 1 um p), so every cell sees the same load
.subckt tdc_gload VDDA VSSA IN
XMP VDDA IN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN VSSA IN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
