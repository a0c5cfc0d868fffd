* tdc_cbias_fast: starving bias of the Vernier's fast cells, tdc_cbias with a larger current
.subckt tdc_cbias_fast VDDA VSSA VCTRL VP

* 8.71 um against the slow bias's 8. About 50 ps of Td is unstarved at every corner (bench cell),
* so T_RES is about (250 ps - 50 ps)(1 - 8 / 8.71) = 16 ps. 8.69 um gave 15.5 ps (bench vernier).
XMNB VP VCTRL VSSA VSSA sky130_fd_pr__nfet_01v8 W=8.71 L=4 nf=1 ad=2.5259 as=2.5259 pd=18 ps=18

* diode, the same device as each cell's source
XMPB VP VP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
