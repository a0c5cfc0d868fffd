* tdc_dcell: edge-triggered pulse-generator delay cell, starved by a PMOS source biased from VP
.subckt tdc_dcell VDDA VSSA IN OUT VP

* starving source
* Low-threshold PMOS, because a standard one needs 1.35 V of VSG at ss and leaves the bias
* block's NMOS in triode. Its drain charges x from ground, so x rises at the starved rate until it
* is well past the detector's threshold.
XMPS x VP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* dump
* The source current flows to ground through XMND while the cell waits, so the source never
* switches. 0.6 um holds x low at the top of the follower's range (270 uA at ff) and still lets
* go early as gb falls.
XMND x gb VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNX x rst VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output
* The 6 um NMOS gate is the timing capacitance on x and switches it near 0.6 V. The 12 um PMOS
* drives the next cell, two small gates and wire, so little of Td is left unstarved.
XMN1 a x VSSA VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1 a x VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRA a rstb VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 OUT a VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 OUT a VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* go latch
* The input edge pulls gb low while armed and stops the dump. The latch holds it low after a
* short input pulse has ended, so the cell fires on the edge, not on the level.
* The reset lasts only about 100 ps at tt, so XMPG is 2 um: at 1 um gb rose only to 1.4 V in the
* reset at ss, sank to 1.05 V as it shared charge with g1, and XMND then held x so weakly that the
* cell fired again within the period. The keeper stays weak (L=1): at L=0.5 it fought the input's
* pull-down, and the selector's four paths spread from 20 to 44 ps at ss (bench select).
XMNG1 gb IN g1 VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNG2 g1 arm VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG gb rstb VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGI go gb VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPGI go gb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPGK gb go VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNGK gb go VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset timer
* One inverter from a, beside the output driver, so the reset starts as the cell fires, x is dumped
* just past the detector's threshold, and the reset ends one gate delay after a returns: fire,
* reset and re-arm fit in a 1 ns period at the line's fast end at ss with the drawn cell's wire.
* The output pulse is then the reset's own loop (rst, x, a): about 200 ps at tt, 270 ps at ss and
* 165 ps at ff (bench cell), which still sets a phase latch and the next cell's go latch.
XMNT2 rst a VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT2 rst a VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNT3 rstb rst VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPT3 rstb rst VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* arm latch: cleared by the reset pulse, set again only once the input is low
XMNA arm rst VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPA arm IN m1 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE m1 rst VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
