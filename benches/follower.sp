* tdc_follower loop gain with the VCTRL load of the converter

vdd vdda 0 {vdd}
vin vc 0 dc 1.02 ac 1
xbias vdda 0 nbias pbias tdc_bias
xfol vdda 0 vc vctrl nbias tdc_follower

* VCTRL load: the starving biases of the line, the replica and launch cells, and the Vernier's
* two loops, and the estimated wire
xb0 vdda 0 vctrl vp0 tdc_cbias
xb1 vdda 0 vctrl vp1 tdc_cbias
xb2 vdda 0 vctrl vp2 tdc_cbias
xb3 vdda 0 vctrl vp3 tdc_cbias_fast
cwire vctrl 0 100f

.control
set num_threads=1
save v(vc) v(vctrl)
ac dec 20 1k 10g

* The feedback is internal to the cell, so the loop is not opened here. With unity feedback
* the return ratio follows from the closed-loop response, T = H / (1 - H), which agrees with
* an opened copy of the OTA to within half a degree and one percent of UGF at every corner.
let h = v(vctrl) / v(vc)
let loop = h / (1 - h)
let loopdb = db(loop)
let loopdeg = 180 / pi * cph(loop)

let a0db = loopdb[0]
let ugf = -1
let phase = 1000
meas ac ugf when loopdb=0 fall=1
meas ac phase find loopdeg at=ugf

* a loop with little DC gain means the bias never came up
if a0db > 10 & ugf > 0 & phase < 1000
  let pm_deg = 180 + phase
  let ugf_mhz = ugf / 1e6
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
  echo "a0_db = $&a0db"
end

* CPU time of this run, for the CPU table
shell env PYTHONPATH=$ROOT python3 -m banvern.cpu ngspice
.endc
.end
