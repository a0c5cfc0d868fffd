* tdc_cbias_low: starving bias of the replica cells at a sixth of the cell current
.subckt tdc_cbias_low VDDA VSSA VCTRL VP

* W/L about a sixth of tdc_cbias's 8/4, so the cells see nearly the line's VP at about 9 uA. W stays
* at 4 um and the ratio is taken in L, because at 1.6/4 the narrow-width shift moved the current by
* 12% at tt and 18% at ss against the full-size branch. L = 12 rather than 11.7 leaves the replica
* about 1% slower than the line, which centres STOP_F - START_F on Δ over the corners (bench select:
* mean offset -2.0, 9.1 and -6.6 ps at tt, ss and ff, against 4.7, 18.8 and 2.1 ps at full current).
XMNB VP VCTRL VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=12 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode: five copies of the cell's source in series, so VP follows the cells' own threshold at
* every corner. A single 1.2/1 device missed by up to 5% over the corners.
XMPB1 VP VP d1 VDDA sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPB2 d1 VP d2 VDDA sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPB3 d2 VP d3 VDDA sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPB4 d3 VP d4 VDDA sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPB5 d4 VP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
