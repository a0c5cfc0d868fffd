* tdc_vernier: looped Vernier around the drawn core of four slow cells, four fast cells and four arbiters
.subckt tdc_vernier VDDA VSSA RSTB VCTRL START_F STOP_F ARB0 ARB1 ARB2 ARB3 LAPA0 LAPA1 LAPB0 LAPB1 CARRY VDONE ARMB

* loop heads, enables and decision
xctl VDDA VSSA RSTB START_F STOP_F s4 f4 ARB0 ARB1 ARB2 ARB3 CARRY heads headf VDONE ARMB ens tdc_vctl

* drawn core: the slow and fast loops and an arbiter at each stage
* The arbiters run only while the slow loop is enabled (ens), so pulses still circulating after a
* decision cannot disturb the next conversion.
xbs VDDA VSSA VCTRL vps tdc_cbias
xbf VDDA VSSA VCTRL vpf tdc_cbias_fast
xcore VDDA VSSA heads headf vps vpf ens s1 s2 s3 s4 f1 f2 f3 f4 ARB0 ARB1 ARB2 ARB3 tdc_vcore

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

* estimated wire loads outside the core
* The core's own extraction holds the stage wiring between the cells and to the arbiters. Only the
* runs from s2, f2, s4 and f4 out to the lap counters and the loop heads are estimated here.
cws2 s2 VSSA 10f
cws4 s4 VSSA 10f
cwf2 f2 VSSA 10f
cwf4 f4 VSSA 10f
.ends
