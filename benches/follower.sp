* tdc_follower loop gain with the VCTRL load of the converter

vdd vdda 0 {vdd}
vin vc 0 dc 1.02 ac 1
xbias vdda 0 nbias pbias tdc_bias
xfol vdda 0 vc vctrl nbias tdc_follower

* VCTRL load: 13 line and 4 fast Vernier cells at rest, and the estimated wire
xs0 vdda 0 0 os0 vctrl tdc_dcell
xs1 vdda 0 0 os1 vctrl tdc_dcell
xs2 vdda 0 0 os2 vctrl tdc_dcell
xs3 vdda 0 0 os3 vctrl tdc_dcell
xs4 vdda 0 0 os4 vctrl tdc_dcell
xs5 vdda 0 0 os5 vctrl tdc_dcell
xs6 vdda 0 0 os6 vctrl tdc_dcell
xs7 vdda 0 0 os7 vctrl tdc_dcell
xs8 vdda 0 0 os8 vctrl tdc_dcell
xs9 vdda 0 0 os9 vctrl tdc_dcell
xs10 vdda 0 0 os10 vctrl tdc_dcell
xs11 vdda 0 0 os11 vctrl tdc_dcell
xs12 vdda 0 0 os12 vctrl tdc_dcell
xf0 vdda 0 0 of0 vctrl tdc_dcell_fast
xf1 vdda 0 0 of1 vctrl tdc_dcell_fast
xf2 vdda 0 0 of2 vctrl tdc_dcell_fast
xf3 vdda 0 0 of3 vctrl tdc_dcell_fast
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
.endc
.end
