* tdc_cbias: starving bias, VCTRL to the PMOS gate voltage VP of a group of delay cells
.subckt tdc_cbias VDDA VSSA VCTRL VP

* W/L = 2 puts lock near VCTRL = 1.05 V at tt and 1.1 V at ss. W/L = 3 doubled the line's gain in
* ns/V and the DLL overshot by 0.85 of a cell; W/L = 1.5 left the charge pump too little headroom
* at ss, where the static phase error reached 20 ps.
XMNB VP VCTRL VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* diode, the same device as each cell's source
XMPB VP VP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
