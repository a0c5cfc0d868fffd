* tdc_dll lock from a supply ramp with reset, enabled through tdc_dllen
.include spice/tdc_line.spice
.include spice/tdc_dll.spice

* supply ramp and bias
vdd vdda 0 pwl(0 0 5n {vdd})
xbias vdda 0 nbias pbias tdc_bias

* 1 GHz clock, rising at 0.5 ns + k ns
vclk csrc 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rclk csrc clk 50

* Reset is released at 20 ns. REQ stands in for the logic's DLL_EN, which rises on the eighth DIV
* edge after the release, 16 ns later with DIV running. On a cold start DIV runs only once the line
* does, so the product's REQ can come later, and the early source here is the harder case.
vrst rsrc 0 pwl(0 0 20n 0 20.05n {vdd})
rrst rsrc rstb 50
vreq qsrc 0 pwl(0 0 36n 0 36.05n {vdd})
rreq qsrc req 50

* product enable: waits for the bias and for VCTRL at its fast end, then rises just after a P0 edge
xen vdda 0 req nbias vctrl div rstb en tdc_dllen

xdll vdda 0 clk rstb en nbias p0 p1 p2 p3 div divq vctrl tdc_dll

* converter loads on each buffered phase: a sampler data input and two flop clock inputs
xl0 vdda 0 p0 p1 rstb lq0 tdc_sampler
xl1 vdda 0 p1 p2 rstb lq1 tdc_sampler
xl2 vdda 0 p2 p3 rstb lq2 tdc_sampler
xl3 vdda 0 p3 p0 rstb lq3 tdc_sampler
xk0 vdda 0 p0 tdc_load
xk1 vdda 0 p1 tdc_load
xk2 vdda 0 p2 tdc_load
xk3 vdda 0 p3 tdc_load

.control
set num_threads=1
save v(p0) v(p1) v(p2) v(p3) v(xdll.p4) v(en) v(vctrl) v(xdll.vc)
tran 5p 220n 0 20p

* edges go to the run folder for banvern.lock
wrdata lock_edges.txt v(p0) v(p1) v(p2) v(p3) v(xdll.p4) v(en)

let vctrl_v = -1
let vc_v = -1
meas tran vctrl_v avg v(vctrl) from=200n to=220n
meas tran vc_v avg v(xdll.vc) from=200n to=220n
if vctrl_v > 0 and vc_v > 0
  echo "vctrl_v = $&vctrl_v"
  echo "vc_v = $&vc_v"
else
  echo "lock: VCTRL or VC measure failed"
end

* CPU time of this run, for the CPU table
shell env PYTHONPATH=$ROOT python3 -m banvern.cpu ngspice
.endc
.end
