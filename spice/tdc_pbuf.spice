* tdc_pbuf: phase buffer, so samplers, selector and loop loads stay off the delay cells
.subckt tdc_pbuf VDDA VSSA IN OUT
* 0.5/1 um first stage: the delay cell sees one small gate, the same as an arbiter input
XMN1 inb IN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 inb IN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/4 um second stage drives a sampler, two flop clocks and 20 fF of wire with a sharp edge
XMN2 OUT inb VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 OUT inb VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
