* tdc_dcell delay and pulse width against VCTRL
vdd vdda 0 {vdd}
vc vctrl 0 1.0
vin src 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rin src in0 50
x0 vdda 0 in0 p0 vctrl tdc_dcell
x1 vdda 0 p0 p1 vctrl tdc_dcell
x2 vdda 0 p1 p2 vctrl tdc_dcell
x3 vdda 0 p2 p3 vctrl tdc_dcell
x4 vdda 0 p3 p4 vctrl tdc_dcell
.control
set num_threads=1
tran 2p 6n
meas tran t1 when v(p1)=0.9 rise=3
meas tran t3 when v(p3)=0.9 rise=3
meas tran t1f when v(p1)=0.9 fall=3
let td_ps=(t3-t1)/2*1e12
let width_ps=(t1f-t1)*1e12
echo "td_ps = $&td_ps"
echo "width_ps = $&width_ps"
.endc
.end
