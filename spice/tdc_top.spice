* tdc_top: one Banvern channel, analog blocks, interface buffers and conversion logic
.subckt tdc_top VDDA VSSA VDDD VSSD CLK START STOP RSTB CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11 VALID OVF MISS READY VCTRL

xbias VDDA VSSA nbias pbias tdc_bias
xdll VDDA VSSA CLK RSTB dllen nbias p0 p1 p2 p3 div divq VCTRL tdc_dll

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
xr1 VDDA VSSA repq rep1 VCTRL tdc_dcell
xr2 VDDA VSSA rep1 repin VCTRL tdc_dcell
* replica cells carry a line cell's load (a phase buffer input and wire), so they match its Td
xrb1 VDDA VSSA rep1 rb1 tdc_pbuf
xrb2 VDDA VSSA repin rb2 tdc_pbuf
xls VDDA VSSA mrep startf VCTRL tdc_dcell
xlf VDDA VSSA msel stopf VCTRL tdc_dcell

* fine stage
xv VDDA VSSA RSTB VCTRL startf stopf arb0 arb1 arb2 arb3 lapa0 lapa1 lapb0 lapb1 carry vdone armb tdc_vernier

* conversion logic
xlogic VDDD VSSD RSTB div divq startq stopg sel0 sel1 sel2 sel3 arb0 arb1 arb2 arb3 lapa0 lapa1 lapb0 lapb1 carry
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11 VALID OVF MISS READY dllen gclrb tdc_logic
+ vlogic={vdd}

* estimated wire loads
cw1 stopg VSSA 30f
cw2 startf VSSA 10f
cw3 stopf VSSA 10f
cw4 rep1 VSSA 10f
cw5 repin VSSA 10f
.ends
