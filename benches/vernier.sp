* Vernier transfer: STOP_F - START_F stepped from 0 to 270 ps, fitted T_RES
.include spice/tdc_vernier.spice
.param tstep=6p tper=5n
vdd vdda 0 {vdd}
vctl vctrl 0 1.02
vrst rstb 0 pwl(0 0 0.5n 0 0.55n {vdd})

* replica line for the VCTRL servo, each phase loaded as in the converter's line
vclk ck 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rck ck lin 50
xl0 vdda 0 lin l0 vctrl tdc_dcell
xl1 vdda 0 l0 l1 vctrl tdc_dcell
xl2 vdda 0 l1 l2 vctrl tdc_dcell
xl3 vdda 0 l2 l3 vctrl tdc_dcell
xl4 vdda 0 l3 l4 vctrl tdc_dcell
xb1 vdda 0 l1 b1 tdc_pbuf
xb2 vdda 0 l2 b2 tdc_pbuf
xb3 vdda 0 l3 b3 tdc_pbuf
cr1 l1 0 10f
cr2 l2 0 10f
cr3 l3 0 10f

* STOP's period is one step longer than START's, so Delta grows by one step per conversion
vstart sa 0 pulse(0 {vdd} 2n 50p 50p 1n {tper})
vstop sb 0 pulse(0 {vdd} 2n 50p 50p 1n {tper+tstep})
rsa sa ina 50
rsb sb inb 50
xls vdda 0 ina startf vctrl tdc_dcell
xlf vdda 0 inb stopf vctrl tdc_dcell
cw2 startf 0 10f
cw3 stopf 0 10f
xv vdda 0 rstb vctrl startf stopf a0 a1 a2 a3 la0 la1 lb0 lb1 cy vdone armb tdc_vernier

.control
set num_threads=1
save v(l1) v(l3)

* VCTRL servo: secant steps on the replica line, 3 ns of clock each
let vtry = vector(2)
let vtry[0] = 1.10
let vtry[1] = 1.18
let dtry = vector(2)
let k = 0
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
  meas tran ta when v(l1)=0.9 rise=3
  meas tran tb when v(l3)=0.9 rise=3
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
let i = 0
while i < nconv
  let t0 = 2e-9 + i * tper
  let tdec = t0 + tper
  let stage = 0
  foreach n 0 1 2 3
    let tr = -1
    meas tran tr when v(a$n)=0.9 rise=1 td=$&t0
    if tr > 0
      if tr < tdec
        let tdec = tr
        let stage = $n + 1
      end
    end
  end
  let tsample = tdec - 10e-12
  let la0v = -1
  let la1v = -1
  let lb0v = -1
  let lb1v = -1
  let cyv = -1
  meas tran la0v find v(la0) at=$&tsample
  meas tran la1v find v(la1) at=$&tsample
  meas tran lb0v find v(lb0) at=$&tsample
  meas tran lb1v find v(lb1) at=$&tsample
  meas tran cyv find v(cy) at=$&tsample
  let delta_ps = i * tstep_ps
  echo "$&delta_ps $&stage $&la0v $&la1v $&lb0v $&lb1v $&cyv" >> vernier_steps.txt
  let i = i + 1
end
.endc
.end
