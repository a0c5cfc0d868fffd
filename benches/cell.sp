* tdc_dcell on the follower's VCTRL range, five cells at 1 GHz with line loads

vdd vdda 0 {vdd}

* follower range
xbias vdda 0 nbias pbias tdc_bias
vin vin 0 dc 1.0
xfol vdda 0 vin vfol nbias tdc_follower

* five cells, each loaded as a line cell: the next cell, three small gates and wire
vc vctrl 0 1.1
xcb vdda 0 vctrl vp tdc_cbias
vclk csrc 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rclk csrc in0 50
x0 vdda 0 in0 c0 vp tdc_dcell
x1 vdda 0 c0 c1 vp tdc_dcell
x2 vdda 0 c1 c2 vp tdc_dcell
x3 vdda 0 c2 c3 vp tdc_dcell
x4 vdda 0 c3 c4 vp tdc_dcell
xn vdda 0 c4 c5 vp tdc_dcell
xl0a vdda 0 c0 tdc_gload
xl0b vdda 0 c0 tdc_gload
xl0c vdda 0 c0 tdc_gload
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
cw0 c0 0 10f
cw1 c1 0 10f
cw2 c2 0 10f
cw3 c3 0 10f
cw4 c4 0 10f

* starving current: a copy of the bias block
vmeas vdda nd 0
xrepn vpm vctrl 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrepp vpm vpm nd nd sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
set num_threads=1

* follower range: VC swept up to the lowest supply of the box
dc vin 0 1.62 0.01
meas dc vlo min v(vfol)
meas dc vhi max v(vfol)
setplot const
let lo = dc1.vlo
let hi = dc1.vhi
echo "vctrl_lo_v = $&lo"
echo "vctrl_hi_v = $&hi"

* delay, width, edge count and starving current at points across the range
save v(c0) v(c1) v(c2) v(c3) v(c4) i(vmeas)
let npts = 17
let td = 0
let wd = 0
let nper = 0
let is = 0
let fires = 0
let sn = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let tdfire = 0
let tdnear = 0
let wnear = 0
let inear = 0
let tdhi = 0
let firelo = 0
let k = 0
while k lt npts
  let vx = lo + (hi - lo) * k / (npts - 1)
  alter vc dc = vx
  tran 2p 13n
  let ta = -1
  let tb = -1
  let tf = -1
  let e6 = -1
  let e11 = -1

  * Edges are counted from 8 ns and 5.9 ns, not from t = 0, because the start-up can add an edge.
  * Td is one cell, c1 to c2, so a Td over half a period still pairs the right edges.
  meas tran ta when v(c1)=0.9 rise=1 td=8n
  if ta gt 0
    meas tran tb when v(c2)=0.9 rise=1 td=$&ta
    meas tran tf when v(c1)=0.9 fall=1 td=$&ta
  end
  meas tran e6 when v(c4)=0.9 rise=1 td=5.9n
  meas tran e11 when v(c4)=0.9 rise=6 td=5.9n
  meas tran ist avg i(vmeas) from=6n to=11n
  let ok = 0
  if (ta gt 0) and (tb gt 0) and (tf gt 0) and (e6 gt 0) and (e11 gt 0)
    let ok = 1
  end
  let const.td = ok * (tb - ta)
  let const.wd = ok * (tf - ta)
  let const.nper = ok * (e11 - e6) * 1e9
  let const.is = ist
  setplot const

  * every edge fired: five P4 edges in five periods, and a pulse that ends
  let fires = 0
  if (abs(nper - 5) lt 0.01) and (wd gt 0) and (td gt 0)
    let fires = 1
  end
  echo "point $&k vctrl $&vx td $&td width $&wd periods $&nper istarve $&is fires $&fires"
  if k eq 0
    let firelo = fires
  end
  if k eq npts - 1
    let tdhi = td
  end
  if fires
    if td gt tdfire
      let tdfire = td
    end
    if abs(td - 250p) lt abs(tdnear - 250p)
      let tdnear = td
      let wnear = wd
      let inear = is
    end

    * delay against 1/I near lock for the unstarved part
    if (td gt 150p) and (td lt 400p)
      let sn = sn + 1
      let sx = sx + 1 / is
      let sy = sy + td
      let sxx = sxx + 1 / (is * is)
      let sxy = sxy + td / is
    end
  end
  let k = k + 1
end

if sn ge 3
  let slope = (sn * sxy - sx * sy) / (sn * sxx - sx * sx)
  let tu = (sy - slope * sx) / sn
  let tu_ps = tu * 1e12
  echo "tu_ps = $&tu_ps"
else
  echo "cell: fewer than three firing points between 150 and 400 ps, no fit"
end
let td_fast_ps = tdhi * 1e12
let td_longest_ps = tdfire * 1e12
let pulse_ps = wnear * 1e12
let istarve_ua = inear * 1e6
echo "td_fast_ps = $&td_fast_ps"
echo "td_longest_firing_ps = $&td_longest_ps"
echo "fires_slow_end = $&firelo"
if tdnear gt 0
  echo "pulse_ps = $&pulse_ps"
  echo "istarve_ua = $&istarve_ua"
end

* CPU time of this run, for the CPU table
shell env PYTHONPATH=$ROOT python3 -m banvern.cpu ngspice
.endc
.end
