* tdc_bias start-up from 0 V on a fast and a slow supply ramp

* two copies on their own supplies, ramped at 5 ns over 1 ns and over 2 us
vnom nom 0 {vdd}
vfast vddf 0 pwl(0 0 5n 0 6n {vdd})
vslow vdds 0 pwl(0 0 5n 0 2.005u {vdd})
xfast vddf 0 nbf pbf tdc_bias
xslow vdds 0 nbs pbs tdc_bias

* mirror loads, drains at half supply
* Each copy feeds nine NMOS and two PMOS unit devices, about what the pump, the follower and the
* DLL enable hang on it. One of each is measured through its own drain source.
vhnf hnf 0 pwl(0 0 5n 0 6n {vdd/2})
vhpf hpf 0 pwl(0 0 5n 0 6n {vdd/2})
vhlf hlf 0 pwl(0 0 5n 0 6n {vdd/2})
xmnf hnf nbf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf hpf pbf vddf vddf sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlnf hlf nbf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpf hlf pbf vddf vddf sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

vhns hns 0 pwl(0 0 5n 0 2.005u {vdd/2})
vhps hps 0 pwl(0 0 5n 0 2.005u {vdd/2})
vhls hls 0 pwl(0 0 5n 0 2.005u {vdd/2})
xmns hns nbs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmps hps pbs vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlns hls nbs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlps hls pbs vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(nom) v(vddf) v(vdds) i(vhnf) i(vhpf) i(vhns) i(vhps)
* uic starts every node at 0 V
tran 1n 3.5u 0 1n uic

let vsupply = v(nom)[0]
let inf = -i(vhnf)
let ipf = i(vhpf)
let ins = -i(vhns)
let ips = i(vhps)

* settled currents over the last 200 ns
let finf = -1
let fipf = -1
let fins = -1
let fips = -1
meas tran finf avg inf from=3.3u to=3.5u
meas tran fipf avg ipf from=3.3u to=3.5u
meas tran fins avg ins from=3.3u to=3.5u
meas tran fips avg ips from=3.3u to=3.5u

* A bias that never started settles near zero, so the start time is left unprinted.
let started = 1
if finf < 2.5u
  let started = 0
end
if fipf < 2.5u
  let started = 0
end
if fins < 2.5u
  let started = 0
end
if fips < 2.5u
  let started = 0
end

if started = 1
  let sf = v(vddf) / vsupply
  let ss = v(vdds) / vsupply
  let rnf = inf / finf
  let rpf = ipf / fipf
  let rns = ins / fins
  let rps = ips / fips

  * supply at 90%, then the last time each current crosses 90% of its settled value
  let tsf = -1
  let tss = -1
  let tnf = -1
  let tpf = -1
  let tns = -1
  let tps = -1
  meas tran tsf when sf=0.9 rise=1
  meas tran tss when ss=0.9 rise=1
  meas tran tnf when rnf=0.9 cross=last
  meas tran tpf when rpf=0.9 cross=last
  meas tran tns when rns=0.9 cross=last
  meas tran tps when rps=0.9 cross=last

  if tsf > 0 & tss > 0 & tnf > 0 & tpf > 0 & tns > 0 & tps > 0
    let startf = tnf - tsf
    if tpf - tsf > startf
      let startf = tpf - tsf
    end
    let starts = tns - tss
    if tps - tss > starts
      let starts = tps - tss
    end
    * a current already up when the supply reaches 90% counts as zero
    let start_ns = 0
    if startf > start_ns
      let start_ns = startf
    end
    if starts > start_ns
      let start_ns = starts
    end
    let start_ns = start_ns * 1e9
    let iref_ua = finf * 1e6
    echo "start_ns = $&start_ns"
    echo "iref_ua = $&iref_ua"
  end
end

* CPU time of this run, for the CPU table
shell env PYTHONPATH=$ROOT python3 -m banvern.cpu ngspice
.endc
.end
