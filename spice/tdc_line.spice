* tdc_line: P0 cell, four-cell line and phase latches
.subckt tdc_line VDDA VSSA CK VCTRL P0 P1 P2 P3 P4

* starving bias and cells, one instance each so that each draws its own mismatch
xbias VDDA VSSA VCTRL vp tdc_cbias
x0 VDDA VSSA CK c0 vp tdc_dcell
x1 VDDA VSSA c0 c1 vp tdc_dcell
x2 VDDA VSSA c1 c2 vp tdc_dcell
x3 VDDA VSSA c2 c3 vp tdc_dcell
x4 VDDA VSSA c3 c4 vp tdc_dcell

* phase latches
* A cell's pulse is shorter than a slot, so each phase is a latch set by its cell and cleared
* by the cell two slots later. P3 and P4 are cleared by c1 and c2 of the next period.
xp0 VDDA VSSA c0 c2 P0 tdc_plat
xp1 VDDA VSSA c1 c3 P1 tdc_plat
xp2 VDDA VSSA c2 c4 P2 tdc_plat
xp3 VDDA VSSA c3 c1 P3 tdc_plat
xp4 VDDA VSSA c4 c2 P4 tdc_plat

* equal loads
* Every cell drives a cell input and three small gates, as a Vernier cell does (next cell,
* arbiter, lap counter or dummy, dummy). c2 clears two latches, the others get dummies.
xg0a VDDA VSSA c0 tdc_gload
xg0b VDDA VSSA c0 tdc_gload
xg1 VDDA VSSA c1 tdc_gload
xg3 VDDA VSSA c3 tdc_gload
xg4 VDDA VSSA c4 tdc_gload
xn4 VDDA VSSA c4 tdc_inload

* estimated wire loads, to be removed once the core is drawn and extracted
cwc0 c0 VSSA 10f
cwc1 c1 VSSA 10f
cwc2 c2 VSSA 10f
cwc3 c3 VSSA 10f
cwc4 c4 VSSA 10f
.ends
