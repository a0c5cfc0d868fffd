* tdc_cbias_fast: starving bias of the Vernier's fast cells, tdc_cbias with a larger current
.subckt tdc_cbias_fast VDDA VSSA VCTRL VP

* 8.675 um against the slow bias's 8. With tdc_vcell, 8.71 um gave T_RES = 16.95 ps at tt, 15.65 ps
* at ss and 17.17 ps at ff (bench vernier); the old cell gave 16.05 ps at tt with 8.71 um and
* 15.5 ps with 8.69 um.
XMNB VP VCTRL VSSA VSSA sky130_fd_pr__nfet_01v8 W=8.675 L=4 nf=1 ad=2.5158 as=2.5158 pd=17.93 ps=17.93

* diode, the same device as each cell's source
XMPB VP VP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
