* tdc_inload: dummy load equal to a delay cell's input, for a cell that drives no next cell
.subckt tdc_inload VDDA VSSA IN
XMN VSSA IN VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP VDDA IN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
