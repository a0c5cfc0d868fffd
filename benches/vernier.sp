* Vernier transfer: STOP_F - START_F stepped from 0 to 270 ps, fitted T_RES, stage gains lap by lap
.include spice/tdc_line.spice
.include spice/tdc_vernier.spice
* Conversions are 6.5 ns apart: near the top of the range the decision, the clear of the arbiters
* and VDONE end about 5.6 ns after START_F, and a loop enable clocked while VDONE is high stays low.
.param tstep=6p tper=6.5n
vdd vdda 0 {vdd}
vctl vctrl 0 1.02
vrst rstb 0 pwl(0 0 0.5n 0 0.55n {vdd})

* replica line for the VCTRL servo, loaded as the converter's line
vclk ck 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rck ck lin 50
xline vdda 0 lin vctrl b0 b1 b2 b3 b4 tdc_line

* STOP's period is one step longer than START's, so Delta grows by one step per conversion
vstart sa 0 pulse(0 {vdd} 2n 50p 50p 1n {tper})
vstop sb 0 pulse(0 {vdd} 2n 50p 50p 1n {tper+tstep})
rsa sa ina 50
rsb sb inb 50
xbl vdda 0 vctrl vpl tdc_cbias
xls vdda 0 ina startf vpl tdc_dcell
xlf vdda 0 inb stopf vpl tdc_dcell
cw2 startf 0 10f
cw3 stopf 0 10f
xv vdda 0 rstb vctrl startf stopf a0 a1 a2 a3 la0 la1 lb0 lb1 cy vdone armb tdc_vernier

.control
set num_threads=1
save v(xline.c1) v(xline.c3)

* VCTRL servo: secant steps on the replica line, 3 ns of clock each
let vtry = vector(2)
let vtry[0] = 1.0
let vtry[1] = 1.08
let dtry = vector(2)
let k = 0
let retry = 0
while k < 5
  if k < 2
    let vnow = vtry[k]
  else
    let vnow = vtry[1] + (250e-12 - dtry[1]) * (vtry[1] - vtry[0]) / (dtry[1] - dtry[0])
    let vtry[0] = vtry[1]
    let dtry[0] = dtry[1]
    let vtry[1] = vnow
  end
  alter vctl dc = vnow
  tran 5p 4.8n 0 20p
  let ta = -1
  let tb = -1
  meas tran ta when v(xline.c1)=0.9 rise=3
  meas tran tb when v(xline.c3)=0.9 rise=1 td=$&ta
  * Drawn line cells are slower and miss clock edges at the first start points, so both start
  * points move up by 0.1 V and the servo starts over, at most twice.
  if ta < 0 or tb < 0
    if k < 2 and retry < 2
      let vtry[0] = vtry[0] + 0.1
      let vtry[1] = vtry[1] + 0.1
      let retry = retry + 1
      let k = 0
      continue
    end
    echo "vernier: the replica line misses clock edges at every VCTRL tried"
    shell env PYTHONPATH=$ROOT python3 -m banvern.cpu ngspice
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
let vctrl_v = vtry[1]
alter vctl dc = vtry[1]
echo "td_ps = $&td_ps"
echo "vctrl_v = $&vctrl_v"

* the sweep, one transient; Delta of conversion i is i times the period difference
save v(a0) v(a1) v(a2) v(a3) v(la0) v(la1) v(lb0) v(lb1) v(cy)
let pstart = @vstart[pulse]
let pstop = @vstop[pulse]
let tend = 2e-9 + floor(270e-12 / (pstop[6] - pstart[6]) + 1) * pstart[6]
tran 5p $&tend 0 20p
let pstart = @vstart[pulse]
let pstop = @vstop[pulse]
let tper = pstart[6]
let tstep_ps = (pstop[6] - pstart[6]) * 1e12
let nconv = floor(270 / tstep_ps + 1)
echo "tstep_ps = $&tstep_ps"
shell rm -f vernier_steps.txt
* Each arbiter that fires reads the lap on its own edge, as the logic does, and the record keeps
* the one with the lowest 4 L + n, so a late decision never hides an earlier stage.
let i = 0
while i < nconv
  let t0 = 2e-9 + i * tper
  let tend = t0 + tper
  let best = 99
  let stage = 0
  let tbest = tend - 10e-12
  foreach n 0 1 2 3
    let tr = -1
    meas tran tr when v(a$n)=0.9 rise=1 td=$&t0
    if (tr > 0) and (tr < tend)
      let tq = tr - 5e-12
      let l0 = -1
      let l1 = -1
      let cq = -1
      if $n < 2
        meas tran l0 find v(la0) at=$&tq
        meas tran l1 find v(la1) at=$&tq
      else
        meas tran l0 find v(lb0) at=$&tq
        meas tran l1 find v(lb1) at=$&tq
      end
      meas tran cq find v(cy) at=$&tq
      let lap = 0
      if l0 > 0.9
        let lap = lap + 1
      end
      if l1 > 0.9
        let lap = lap + 2
      end
      if $n ge 2
        let lap = lap - 1
        if lap < 0
          let lap = 3
        end
      end
      let val = 4 * lap + $n + 1
      if (cq < 0.9) and (val < best)
        let best = val
        let stage = $n + 1
        let tbest = tq
      end
    end
  end
  let la0v = -1
  let la1v = -1
  let lb0v = -1
  let lb1v = -1
  let cyv = -1
  meas tran la0v find v(la0) at=$&tbest
  meas tran la1v find v(la1) at=$&tbest
  meas tran lb0v find v(lb0) at=$&tbest
  meas tran lb1v find v(lb1) at=$&tbest
  meas tran cyv find v(cy) at=$&tbest
  let delta_ps = i * tstep_ps
  echo "$&delta_ps $&stage $&la0v $&la1v $&lb0v $&lb1v $&cyv" >> vernier_steps.txt
  let i = i + 1
end

* stage gains, lap by lap, from one conversion at Delta = 290 ps
* Delta lies above 16 T_RES at every corner, so no arbiter fires and the carry ends the conversion
* after all four laps. At the sweep's tolerance and 20 ps step each edge moves by up to about 1 ps
* and the gains scatter by 1.5 ps, so this run takes a tenfold tighter reltol and a 2 ps step.
save v(startf) v(stopf) v(xv.s1) v(xv.s2) v(xv.s3) v(xv.s4) v(xv.f1) v(xv.f2) v(xv.f3) v(xv.f4)
* START_F comes 1 ns in, half a nanosecond after the reset, because each idle nanosecond at the
* 2 ps step costs about half a CPU-minute at ss.
let pstop = @vstop[pulse]
let vhigh = pstop[1]
let tstart = pstart[6]
let tstop = pstop[6]
alter @vstart[pulse] = [ 0 $&vhigh 1n 50p 50p 1n $&tstart ]
alter @vstop[pulse] = [ 0 $&vhigh 1.29n 50p 50p 1n $&tstop ]
let tend = 6.5e-9
option reltol=1e-4
tran 1p $&tend 0 2p
let pstop = @vstop[pulse]
let vmid = pstop[1] / 2
shell rm -f vernier_laps.txt
let ts = -1
let tf = -1
meas tran ts when v(startf)=$&vmid rise=1
meas tran tf when v(stopf)=$&vmid rise=1
echo "0 4 $&ts $&tf" >> vernier_laps.txt
let tinject = ts
let lap = 1
while lap <= 4
  foreach n 1 2 3 4
    let ts = -1
    let tf = -1
    meas tran ts when v(xv.s$n)=$&vmid rise=$&lap td=$&tinject
    meas tran tf when v(xv.f$n)=$&vmid rise=$&lap td=$&tinject
    echo "$&lap $n $&ts $&tf" >> vernier_laps.txt
  end
  let lap = lap + 1
end

* CPU time of this run, for the CPU table
shell env PYTHONPATH=$ROOT python3 -m banvern.cpu ngspice
.endc
.end
