* tdc_vernier: looped Vernier, four slow and four fast cells, an arbiter at each stage
.subckt tdc_vernier VDDA VSSA RSTB VCTRL START_F STOP_F ARB0 ARB1 ARB2 ARB3 LAPA0 LAPA1 LAPB0 LAPB1 CARRY VDONE ARMB

* loop heads, enables and decision
xctl VDDA VSSA RSTB START_F STOP_F s4 f4 ARB0 ARB1 ARB2 ARB3 CARRY heads headf VDONE ARMB ens tdc_vctl

* slow loop
xs1 VDDA VSSA heads s1 VCTRL tdc_dcell
xs2 VDDA VSSA s1 s2 VCTRL tdc_dcell
xs3 VDDA VSSA s2 s3 VCTRL tdc_dcell
xs4 VDDA VSSA s3 s4 VCTRL tdc_dcell

* fast loop
xf1 VDDA VSSA headf f1 VCTRL tdc_dcell_fast
xf2 VDDA VSSA f1 f2 VCTRL tdc_dcell_fast
xf3 VDDA VSSA f2 f3 VCTRL tdc_dcell_fast
xf4 VDDA VSSA f3 f4 VCTRL tdc_dcell_fast

* arbiters and lap counters run only while the slow loop is enabled, so pulses still
* circulating after a decision cannot disturb the next conversion
xa1 VDDA VSSA s1 f1 ens ARB0 tdc_arbiter
xa2 VDDA VSSA s2 f2 ens ARB1 tdc_arbiter
xa3 VDDA VSSA s3 f3 ens ARB2 tdc_arbiter
xa4 VDDA VSSA s4 f4 ens ARB3 tdc_arbiter

* lap counters on slow cells 4 and 2, so a stage-4 or stage-2 decision can read the copy that is not changing;
* each also loads fast cell 4 or 2 with an equal dummy gate
xla VDDA VSSA s4 f4 ens LAPA0 LAPA1 CARRY tdc_lapreg
xlb VDDA VSSA s2 f2 ens LAPB0 LAPB1 carryb tdc_lapreg


* estimated wire loads; each cell otherwise drives the next cell and one small gate (arbiter or
* lap counter input), as a line cell drives the next cell and its phase buffer
cws1 s1 VSSA 10f
cws2 s2 VSSA 10f
cws3 s3 VSSA 10f
cws4 s4 VSSA 10f
cwf1 f1 VSSA 10f
cwf2 f2 VSSA 10f
cwf3 f3 VSSA 10f
cwf4 f4 VSSA 10f
.ends
