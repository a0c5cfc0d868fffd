* tdc_vcell near lock: delay, output pulse and firing, five Vernier cells at 1 GHz with Vernier loads

vdd vdda 0 {vdd}

* five cells, each loaded as in the Vernier: the next cell, three small gates and wire
vc vctrl 0 1.0
xcb vdda 0 vctrl vp tdc_cbias
vclk csrc 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rclk csrc in0 50
x0 vdda 0 in0 c0 vp tdc_vcell
x1 vdda 0 c0 c1 vp tdc_vcell
x2 vdda 0 c1 c2 vp tdc_vcell
x3 vdda 0 c2 c3 vp tdc_vcell
x4 vdda 0 c3 c4 vp tdc_vcell
xn vdda 0 c4 c5 vp tdc_vcell
xl1a vdda 0 c1 tdc_gload
xl1b vdda 0 c1 tdc_gload
xl1c vdda 0 c1 tdc_gload
xl2a vdda 0 c2 tdc_gload
xl2b vdda 0 c2 tdc_gload
xl2c vdda 0 c2 tdc_gload
xl3a vdda 0 c3 tdc_gload
xl3b vdda 0 c3 tdc_gload
xl3c vdda 0 c3 tdc_gload
xl4a vdda 0 c4 tdc_gload
xl4b vdda 0 c4 tdc_gload
xl4c vdda 0 c4 tdc_gload
cw1 c1 0 10f
cw2 c2 0 10f
cw3 c3 0 10f
cw4 c4 0 10f

.control
set num_threads=1
save v(c0) v(c1) v(c2) v(c3) v(c4)

* The pulse is judged at the point whose Td is nearest 250 ps, the lock point at every corner.
* Every point between 200 and 320 ps must fire on each of five clock edges.
let td = 0
let wd = 0
let nper = 0
let tdnear = 0
let wnear = 0
let allfire = 1
let npts = 0
let d1 = 0
let d2 = 0
let d3 = 0
let d4 = 0
let chain = 0
foreach vx 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25
  alter vc dc = $vx
  tran 2p 13n
  let ta = -1
  let tb = -1
  let tf = -1
  let e1 = -1
  let e6 = -1
  meas tran ta when v(c1)=0.9 rise=1 td=8n
  if ta gt 0
    meas tran tb when v(c2)=0.9 rise=1 td=$&ta
    meas tran tf when v(c1)=0.9 fall=1 td=$&ta
  end
  meas tran e1 when v(c4)=0.9 rise=1 td=5.9n
  meas tran e6 when v(c4)=0.9 rise=6 td=5.9n

  * each cell's own delay, one edge followed from c0 to c4, for the mismatch samples
  let tc0 = -1
  let tc1 = -1
  let tc2 = -1
  let tc3 = -1
  let tc4 = -1
  meas tran tc0 when v(c0)=0.9 rise=1 td=8n
  if tc0 gt 0
    meas tran tc1 when v(c1)=0.9 rise=1 td=$&tc0
  end
  if tc1 gt 0
    meas tran tc2 when v(c2)=0.9 rise=1 td=$&tc1
  end
  if tc2 gt 0
    meas tran tc3 when v(c3)=0.9 rise=1 td=$&tc2
  end
  if tc3 gt 0
    meas tran tc4 when v(c4)=0.9 rise=1 td=$&tc3
  end
  let const.chain = (tc0 gt 0) and (tc1 gt 0) and (tc2 gt 0) and (tc3 gt 0) and (tc4 gt 0)
  let const.d1 = (tc1 - tc0) * 1e12
  let const.d2 = (tc2 - tc1) * 1e12
  let const.d3 = (tc3 - tc2) * 1e12
  let const.d4 = (tc4 - tc3) * 1e12

  let ok = 0
  if (ta gt 0) and (tb gt 0) and (tf gt 0) and (e1 gt 0) and (e6 gt 0)
    let ok = 1
  end
  let const.td = ok * (tb - ta)
  let const.wd = ok * (tf - ta)
  let const.nper = ok * (e6 - e1) * 1e9
  setplot const
  let fires = 0
  if (abs(nper - 5) lt 0.01) and (wd gt 0) and (td gt 0)
    let fires = 1
  end
  echo "point vctrl $vx td $&td width $&wd periods $&nper fires $&fires"
  if (fires gt 0) and (chain gt 0)
    let vlab = floor($vx * 100 + 0.5)
    echo "td1_v{$&vlab}_ps = $&d1"
    echo "td2_v{$&vlab}_ps = $&d2"
    echo "td3_v{$&vlab}_ps = $&d3"
    echo "td4_v{$&vlab}_ps = $&d4"
  end
  if (td gt 200p) and (td lt 320p)
    let npts = npts + 1
    if fires eq 0
      let allfire = 0
    end
  end
  if fires
    if abs(td - 250p) lt abs(tdnear - 250p)
      let tdnear = td
      let wnear = wd
    end
  end
end

if (npts ge 2) and (tdnear gt 0)
  let pulse_ps = wnear * 1e12
  let td_ps = tdnear * 1e12
  echo "td_near_lock_ps = $&td_ps"
  echo "pulse_ps = $&pulse_ps"
  echo "fires_near_lock = $&allfire"
else
  echo "vcell: fewer than two points with Td between 200 and 320 ps, or none firing"
end

* CPU time of this run, for the CPU table
shell env PYTHONPATH=$ROOT python3 -m banvern.cpu ngspice
.endc
.end
