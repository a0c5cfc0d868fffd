* tdc_div2: divide-by-two on the rising clock edge, a TSPC flip-flop with its inverted output on D
.subckt tdc_div2 VDDA VSSA CLK RSTB Q QB

* The four clocked devices copy the sampler's clock input device for device, so that P0 sees
* the same clock load as a phase that clocks a sampler.

* input latch, transparent while CLK is low, D = qn
* W=1 pull-up stack to charge n1 well within the 580 ps low time at ss
XMP1 a qn VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clocked device, same size as the sampler's
XMP2 n1 CLK a VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half width is enough for the single pull-down
XMN1 n1 qn VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharged stage, evaluates on the rising clock
* clocked precharge, same size as the sampler's
XMP3 n2 CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=1 discharges n2 before the fed-back D closes XMN2
XMN2 n2 n1 b VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clocked foot, same size as the sampler's
XMN3 b CLK VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch, RSTB low holds qn high and cuts its pull-down, so Q is low
* W=1 drives qn, the D input and the output inverter
XMP4 qn n2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three-high stack at W=1, fast enough at ss
XMN4 qn n2 c VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clocked device, same size as the sampler's
XMN5 c CLK e VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset cut-off, same width as the stack
XMN6 e RSTB VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* narrow: it only has to set qn while the stack is cut
XMP5 qn RSTB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset also discharges n2, so a reset released while CLK is high cannot toggle the divider
* before the next rising edge, W=2 overrides the precharge quickly
XMN9 n2 rst VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum inverter for rst
XMN10 rst RSTB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP10 rst RSTB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output drivers
* Q drives two sampler D inputs and about 20 fF of wire
XMN7 Q qn VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7 Q qn VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* QB is a light local output, minimum size
XMN8 QB Q VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8 QB Q VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
