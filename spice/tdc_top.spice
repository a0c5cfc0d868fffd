* tdc_top: one Banvern channel, analog blocks, interface buffers and conversion logic
.subckt tdc_top VDDA VSSA VDDD VSSD CLK START STOP RSTB CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11 VALID OVF MISS READY VCTRL

xbias VDDA VSSA nbias pbias tdc_bias
xdll VDDA VSSA CLK RSTB dllen nbias p0 p1 p2 p3 div divq VCTRL tdc_dll
xen VDDA VSSA dllreq nbias VCTRL div RSTB dllen tdc_dllen

* STOP gate and phase samplers
xgate VDDA VSSA START STOP gclrb stopg tdc_gate
xs0 VDDA VSSA p0 stopg armb s0 tdc_sampler
xs1 VDDA VSSA p1 stopg armb s1 tdc_sampler
xs2 VDDA VSSA p2 stopg armb s2 tdc_sampler
xs3 VDDA VSSA p3 stopg armb s3 tdc_sampler
xst VDDA VSSA START p1 VDDA startq tdc_sampler

* P1 clocks the START sampler, so the other phases get the same clock load
xd0 VDDA VSSA p0 tdc_load
xd2 VDDA VSSA p2 tdc_load
xd3 VDDA VSSA p3 tdc_load

* selector, replica cells and launch cells
xsel VDDA VSSA stopg p0 p1 p2 p3 s0 s1 s2 s3 armb sel0 sel1 sel2 sel3 repq repin msel mrep tdc_select
xbr VDDA VSSA VCTRL vpr tdc_cbias_low
xr1 VDDA VSSA repq rep1 vpr tdc_dcell
xr2 VDDA VSSA rep1 repin vpr tdc_dcell
* replica cells carry a line cell's load (three small gates and wire), so they match its Td
xrb1a VDDA VSSA rep1 tdc_gload
xrb1b VDDA VSSA rep1 tdc_gload
xrb1c VDDA VSSA rep1 tdc_gload
xrb2a VDDA VSSA repin tdc_gload
xrb2b VDDA VSSA repin tdc_gload
xrb2c VDDA VSSA repin tdc_gload
xls VDDA VSSA mrep startf vpr tdc_dcell
xlf VDDA VSSA msel stopf vpr tdc_dcell

* fine stage
xv VDDA VSSA RSTB VCTRL startf stopf arb0 arb1 arb2 arb3 lapa0 lapa1 lapb0 lapb1 carry vdone armb tdc_vernier

* conversion logic
xlogic VDDD VSSD RSTB div divq startq stopg sel0 sel1 sel2 sel3 arb0 arb1 arb2 arb3 lapa0 lapa1 lapb0 lapb1 carry
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11 VALID OVF MISS READY dllreq gclrb tdc_logic
+ vlogic={vdd}

* estimated wire loads
cw1 stopg VSSA 30f
cw2 startf VSSA 10f
cw3 stopf VSSA 10f
cw4 rep1 VSSA 10f
cw5 repin VSSA 10f
.ends
