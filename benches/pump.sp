* tdc_pfd and tdc_cp: UP/DN mismatch over VC, reset pulse width, phase offset and small-phase gain
vdd vdda 0 {vdd}

* unit bias: 10 uA into the contract device
ib vdda nbias 10u
xmb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* static pumps for the DC currents, one source steered to VC in each
vupu upu 0 {vdd}
vupbu upbu 0 0
vdnu dnu 0 0
vdnbu dnbu 0 {vdd}
vvcu vcu 0 1.0
xcpu vdda 0 upu upbu dnu dnbu nbias vcu vdda tdc_cp
vupd upd 0 0
vupbd upbd 0 {vdd}
vdnd dnd 0 {vdd}
vdnbd dnbd 0 0
vvcd vcd 0 1.0
xcpd vdda 0 upd upbd dnd dnbd nbias vcd vdda tdc_cp

* pulsed pairs: REF at 1 GHz, FB late by 0, +5, -5, +20 and +450 ps, VC held at 1.05 V
* FB late by 450 ps rises after REF has fallen, as in acquisition. That pair is enabled before the
* first REF edge, so it starts on UP.
vref ref 0 pulse(0 {vdd} 1n 50p 50p 370p 1n)
vfb0 fb0 0 pulse(0 {vdd} 1n 50p 50p 370p 1n)
vfbp fbp 0 pulse(0 {vdd} 1.005n 50p 50p 370p 1n)
vfbm fbm 0 pulse(0 {vdd} 0.995n 50p 50p 370p 1n)
vfbw fbw 0 pulse(0 {vdd} 1.02n 50p 50p 370p 1n)
vfbl fbl 0 pulse(0 {vdd} 1.45n 50p 50p 370p 1n)
ven4 en4 0 pwl(0 0 0.5n 0 0.55n {vdd})
rr0 ref r0 50
rr1 ref r1 50
rr2 ref r2 50
rr3 ref r3 50
rr4 ref r4 50
rf0 fb0 f0 50
rf1 fbp f1 50
rf2 fbm f2 50
rf3 fbw f3 50
rf4 fbl f4 50
xp0 vdda 0 r0 f0 vdda u0 ub0 d0 db0 tdc_pfd
xp1 vdda 0 r1 f1 vdda u1 ub1 d1 db1 tdc_pfd
xp2 vdda 0 r2 f2 vdda u2 ub2 d2 db2 tdc_pfd
xp3 vdda 0 r3 f3 vdda u3 ub3 d3 db3 tdc_pfd
xp4 vdda 0 r4 f4 en4 u4 ub4 d4 db4 tdc_pfd
xc0 vdda 0 u0 ub0 d0 db0 nbias c0 vdda tdc_cp
xc1 vdda 0 u1 ub1 d1 db1 nbias c1 vdda tdc_cp
xc2 vdda 0 u2 ub2 d2 db2 nbias c2 vdda tdc_cp
xc3 vdda 0 u3 ub3 d3 db3 nbias c3 vdda tdc_cp
xc4 vdda 0 u4 ub4 d4 db4 nbias c4 vdda tdc_cp
vc0 c0 0 1.05
vc1 c1 0 1.05
vc2 c2 0 1.05
vc3 c3 0 1.05
vc4 c4 0 1.05

.control
set num_threads=1
save i(vvcu) i(vvcd) i(vc0) i(vc1) i(vc2) i(vc3) i(vc4) v(u0) v(d0) v(vdda)

* DC currents, the UP copy sources into VC and the DN copy sinks from it
* mismatch_pct covers VC at lock (0.85 to 1.25 V), mismatch_wide_pct the sweep up to 1.6 V
dc vvcu 0.85 1.6 0.05
let iup = i(vvcu)
dc vvcd 0.85 1.6 0.05
let idn = -i(vvcd)
let mis = 200 * (dc1.iup - idn) / (dc1.iup + idn)
let mis_abs = abs(mis)
let mis_lock = mis_abs[0,8]
let mismatch_pct = vecmax(mis_lock)
let mismatch_wide_pct = vecmax(mis_abs)
let iup_ua = 1e6 * dc1.iup[3]
let idn_ua = 1e6 * idn[3]
let iavg = 1e-6 * (iup_ua + idn_ua) / 2
set mismatch_txt = "$&mismatch_pct"
set mismatch_wide_txt = "$&mismatch_wide_pct"
set iup_txt = "$&iup_ua"
set idn_txt = "$&idn_ua"
set iavg_txt = "$&iavg"

* pulsed pairs over cycles 3 to 12
let tur = 0
let tuf = 0
let tdr = 0
let tdf = 0
tran 1p 12.6n 0 1p
let vhalf = v(vdda)[length(v(vdda)) - 1] / 2
* Edges are counted from the REF edge at 5 ns. The dynamic PFD starts from an operating point
* with UP and DN half high at 1.62 V, so counting from t = 0 took their first fall for a pulse.
meas tran tur when v(u0)=vhalf rise=1 td=5n
meas tran tuf when v(u0)=vhalf fall=1 td=5n
meas tran tdr when v(d0)=vhalf rise=1 td=5n
meas tran tdf when v(d0)=vhalf fall=1 td=5n
meas tran q0 integ i(vc0) from=2.6n to=12.6n
meas tran qp integ i(vc1) from=2.6n to=12.6n
meas tran qm integ i(vc2) from=2.6n to=12.6n
meas tran qw integ i(vc3) from=2.6n to=12.6n
meas tran ql integ i(vc4) from=2.6n to=12.6n

* a failed measure keeps an old value, so every one is checked before printing
let ok = 1
if tur < 5n or tur > 6n or tuf < tur or tdr < 5n or tdr > 6n or tdf < tdr
  let ok = 0
end
if ok = 0
  echo "pump: pulse measures failed"
  quit 1
end

* charges are into VC per cycle, gain is in C per s of phase
let reset_ps = 1e12 * (tuf - tur)
let dnw_ps = 1e12 * (tdf - tdr)
let gain = (qp - qm) / 10 / 10e-12
let gain_ratio = gain / $iavg_txt
let offset_ps = -1e12 * q0 / 10 / gain
let wide_ratio = (qw - q0) / 10 / 20e-12 / $iavg_txt
let late_ratio = (ql - q0) / 10 / 450e-12 / $iavg_txt
echo "mismatch_pct = $mismatch_txt"
echo "mismatch_wide_pct = $mismatch_wide_txt"
echo "iup_ua = $iup_txt"
echo "idn_ua = $idn_txt"
echo "reset_ps = $&reset_ps"
echo "dnw_ps = $&dnw_ps"
echo "gain_ratio = $&gain_ratio"
echo "wide_ratio = $&wide_ratio"
echo "late_ratio = $&late_ratio"
echo "offset_ps = $&offset_ps"

* CPU time of this run, for the CPU table
shell env PYTHONPATH=$ROOT python3 -m banvern.cpu ngspice
.endc
.end
