* tdc_arbiter: Vernier stage decision, Q set when FAST rises before SLOW
.subckt tdc_arbiter VDDA VSSA SLOW FAST RSTB Q

* The two inputs are symmetric: each drives one input NAND (with RSTB) of the same size, so the
* decision falls where the two edges coincide (offset set by matching, not by a trimmed dummy).
* A pseudo-NMOS latch with low-threshold cross-coupled devices decides; its plateau sits in strong
* inversion, which keeps the regeneration fast at the slow, cold corner. Q is sticky until RSTB.

* input stage: each pin sees one nfet 0.5 um and one pfet 1 um, the load of a delay-cell input
* (low-threshold nfet for an earlier fall at the slow corner); RSTB low holds sb and fb high, so
* the latch cannot decide while the loop is disabled
XMNI1 sb SLOW h1 VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNJ1 h1 RSTB VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPI1 sb SLOW VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPJ1 sb RSTB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI3 fb FAST h2 VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNJ3 h2 RSTB VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPI3 fb FAST VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPJ3 fb RSTB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch: o1 (SLOW) and o2 (FAST) rise through 3 um pfets when their input arrives; the first to
* rise pulls the other down through a 3 um low-threshold nfet; while both inputs are high the
* pfets keep the plateau in strong inversion, which sets the regeneration time constant
XMP1 o1 sb VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN1b o1 o2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 o2 fb VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2b o2 o1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* a node is cleared only once both inputs are low, so when SLOW wins and its pulse ends first the
* decision is held and FAST cannot take over; 1.5 um clears the latch in the gap between laps
XMN1a o1 sb g1 VSSA sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN1c g1 fb VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN2a o2 fb g2 VSSA sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN2c g2 sb VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* metastability filter: qn is pulled into o1 only when o2 exceeds o1 by a threshold, never while
* the latch sits on its plateau; the mirror device, drain on VDDA so it keeps no state from one lap
* to the next, loads o1 and o2 alike
XMNF qn o2 o1 VSSA sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNM VDDA o1 o2 VSSA sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* sticky output: qn falls once, a weak keeper (L=1) holds it, RSTB low sets it high again; the keeper
* pull-down goes through RSTB so the clear never fights it
XMPC qn RSTB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPH qn Q VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNH qn Q e3 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE e3 RSTB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Q driver: a 6 um pfet lifts the decision gates and the logic buffer; a weak nfet (L=0.5) holds Q
* low before a decision and the clear pulls it low in reset
XMP7 Q qn VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN7 Q qn VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN9 rst RSTB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP9 rst RSTB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNCQ Q rst VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
