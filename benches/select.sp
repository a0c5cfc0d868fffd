* Phase selector and replica: STOP stepped by 10 ps across a nanosecond
.include spice/tdc_line.spice
.param tstep=10p tper=3n
vdd vdda 0 {vdd}
vctl vctrl 0 1.1

* the line with its phase latches, servoed to 250 ps a cell
vclk ck 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rck ck lin 50
xline vdda 0 lin vctrl b0 b1 b2 b3 b4 tdc_line

* STOP's period is one step longer than three clock periods, so it walks across the phases
vstop ssrc 0 pulse(0 {vdd} 5n 50p 50p 300p {tper+tstep})
rstop ssrc stop 50
varm asrc 0 pulse({vdd} 0 4n 50p 50p 100p {tper+tstep})
rarm asrc armb 50

* samplers, selector, replica and launch cells as in the converter
xs0 vdda 0 b0 stop armb s0 tdc_sampler
xs1 vdda 0 b1 stop armb s1 tdc_sampler
xs2 vdda 0 b2 stop armb s2 tdc_sampler
xs3 vdda 0 b3 stop armb s3 tdc_sampler
xk0 vdda 0 b0 tdc_load
xk1 vdda 0 b1 tdc_load
xk2 vdda 0 b2 tdc_load
xk3 vdda 0 b3 tdc_load
xsel vdda 0 stop b0 b1 b2 b3 s0 s1 s2 s3 armb sel0 sel1 sel2 sel3 repq repin msel mrep tdc_select
xbr vdda 0 vctrl vpr tdc_cbias_low
xr1 vdda 0 repq rep1 vpr tdc_dcell
xr2 vdda 0 rep1 repin vpr tdc_dcell
xrb1a vdda 0 rep1 tdc_gload
xrb1b vdda 0 rep1 tdc_gload
xrb1c vdda 0 rep1 tdc_gload
xrb2a vdda 0 repin tdc_gload
xrb2b vdda 0 repin tdc_gload
xrb2c vdda 0 repin tdc_gload
cr1 rep1 0 10f
cr2 repin 0 10f
xls vdda 0 mrep startf vpr tdc_dcell
xlf vdda 0 msel stopf vpr tdc_dcell
cw2 startf 0 10f
cw3 stopf 0 10f

.control
set num_threads=1
save v(xline.c1) v(xline.c3)

* VCTRL servo: secant steps until the line's cell delay is 250 ps. The steps take a 5 ps
* largest time step: at 20 ps the measured delay scattered by about 2 ps from one VCTRL to the
* next, the secant ran off, and the sweep went on with 256 ps cells after five steps.
let vtry = vector(2)
let vtry[0] = 1.0
let vtry[1] = 1.08
let dtry = vector(2)
let k = 0
while k < 8
  if k < 2
    let vnow = vtry[k]
  else
    let vnow = vtry[1] + (250e-12 - dtry[1]) * (vtry[1] - vtry[0]) / (dtry[1] - dtry[0])
    let vtry[0] = vtry[1]
    let dtry[0] = dtry[1]
    let vtry[1] = vnow
  end
  alter vctl dc = vnow
  tran 5p 4.8n 0 5p
  let ta = -1
  let tb = -1
  meas tran ta when v(xline.c1)=0.9 rise=3
  meas tran tb when v(xline.c3)=0.9 rise=1 td=$&ta
  if ta < 0
    quit 1
  end
  if tb < 0
    quit 1
  end
  if k < 2
    let dtry[k] = (tb - ta) / 2
  else
    let dtry[1] = (tb - ta) / 2
  end
  let k = k + 1

  * a secant step from two equal delays would jump, so stop once within 0.5 ps
  if (k gt 2) and (abs(dtry[1] - 250e-12) lt 0.5e-12)
    break
  end
end
let td_ps = dtry[1] * 1e12
if abs(dtry[1] - 250e-12) gt 0.5e-12
  echo "select: the servo left the cell at $&td_ps ps, not within 0.5 ps of 250 ps"
  quit 1
end
alter vctl dc = vtry[1]
echo "td_ps = $&td_ps"

* the sweep, one transient: 100 STOPs 10 ps apart against the phases
save v(stop) v(stopf) v(startf) v(b0) v(b1) v(b2) v(b3) v(b4)
let pstop = @vstop[pulse]
let tend = 5e-9 + 101 * pstop[6]
tran 5p $&tend 0 20p
let pstop = @vstop[pulse]
let tper = pstop[6]
shell rm -f select_steps.txt
let i = 0
while i < 100
  let t0 = 4.9e-9 + i * tper
  let ts = -1
  meas tran ts when v(stop)=0.9 rise=1 td=$&t0
  let tf1 = -1
  let tf2 = -1
  let tr = -1
  meas tran tf1 when v(stopf)=0.9 rise=1 td=$&ts
  meas tran tf2 when v(stopf)=0.9 rise=2 td=$&ts
  meas tran tr when v(startf)=0.9 rise=1 td=$&ts
  let e0 = -1
  let e1 = -1
  let e2 = -1
  let e3 = -1
  meas tran e0 when v(b0)=0.9 rise=1 td=$&ts
  meas tran e1 when v(b1)=0.9 rise=1 td=$&ts
  meas tran e2 when v(b2)=0.9 rise=1 td=$&ts
  meas tran e3 when v(b3)=0.9 rise=1 td=$&ts
  echo "$&ts $&tf1 $&tf2 $&tr $&e0 $&e1 $&e2 $&e3" >> select_steps.txt
  let i = i + 1
end

* CPU time of this run, for the CPU table
shell env PYTHONPATH=$ROOT python3 -m banvern.cpu ngspice
.endc
.end
