* tdc_vernier: looped Vernier, four slow and four fast cells, an arbiter at each stage
.subckt tdc_vernier VDDA VSSA RSTB VCTRL START_F STOP_F ARB0 ARB1 ARB2 ARB3 LAPA0 LAPA1 LAPB0 LAPB1 CARRY VDONE ARMB

* loop heads, enables and decision
xctl VDDA VSSA RSTB START_F STOP_F s4 f4 ARB0 ARB1 ARB2 ARB3 CARRY heads headf VDONE ARMB ens tdc_vctl

* slow loop, biased as the line
xbs VDDA VSSA VCTRL vps tdc_cbias
xs1 VDDA VSSA heads s1 vps tdc_vcell
xs2 VDDA VSSA s1 s2 vps tdc_vcell
xs3 VDDA VSSA s2 s3 vps tdc_vcell
xs4 VDDA VSSA s3 s4 vps tdc_vcell

* fast loop, the same cells on a larger starving current
xbf VDDA VSSA VCTRL vpf tdc_cbias_fast
xf1 VDDA VSSA headf f1 vpf tdc_vcell
xf2 VDDA VSSA f1 f2 vpf tdc_vcell
xf3 VDDA VSSA f2 f3 vpf tdc_vcell
xf4 VDDA VSSA f3 f4 vpf tdc_vcell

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

* equal loads: every cell drives the next cell and three small gates, as a line cell does
xgs1a VDDA VSSA s1 tdc_gload
xgs1b VDDA VSSA s1 tdc_gload
xgs2 VDDA VSSA s2 tdc_gload
xgs3a VDDA VSSA s3 tdc_gload
xgs3b VDDA VSSA s3 tdc_gload
xgs4 VDDA VSSA s4 tdc_gload
xgf1a VDDA VSSA f1 tdc_gload
xgf1b VDDA VSSA f1 tdc_gload
xgf2 VDDA VSSA f2 tdc_gload
xgf3a VDDA VSSA f3 tdc_gload
xgf3b VDDA VSSA f3 tdc_gload
xgf4 VDDA VSSA f4 tdc_gload

* estimated wire loads
cws1 s1 VSSA 10f
cws2 s2 VSSA 10f
cws3 s3 VSSA 10f
cws4 s4 VSSA 10f
cwf1 f1 VSSA 10f
cwf2 f2 VSSA 10f
cwf3 f3 VSSA 10f
cwf4 f4 VSSA 10f
.ends
