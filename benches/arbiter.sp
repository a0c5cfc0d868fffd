* arbiter: tdc_arbiter alone, resolve time at a 0.1 ps input and offset, Vernier-like inputs
* The input is t(SLOW) - t(FAST) at the arbiter's pins, both taken at VDDA/2: positive when FAST
* rises first, which Q must report high. Each run has two laps 1 ns apart, as in the Vernier: in
* lap 1 FAST is 250 ps late (SLOW wins, Q stays low), and lap 2 carries the input under test, so
* every decision is also a check that the arbiter re-armed in the gap between the laps.
.param lead=0
vdd vdda 0 {vdd}
vrst rstb 0 pwl(0 0 0.2n 0 0.25n {vdd})

* each source falls through 50 ohm into a 2/4 um inverter, the output stage of a delay cell; its
* output carries the arbiter input, the next cell's input (a tdc_load) and 10 fF of wire, as in the
* Vernier. SLOW edges at 0.6 and 1.6 ns; FAST edges at 0.85 ns and lead seconds before 1.6 ns (its
* third edge falls after the end of the run).
vs srcs 0 pulse({vdd} 0 0.6e-9 30p 30p 470p 1e-9)
vf srcf 0 pulse({vdd} 0 0.85e-9 30p 30p 470p {0.75e-9-lead})
rs srcs gs 50
rf srcf gf 50
xmns slow gs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmps slow gs vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnf fast gf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf fast gf vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xls vdda 0 slow tdc_load
xlf vdda 0 fast tdc_load
cws slow 0 10f
cwf fast 0 10f

xdut vdda 0 slow fast rstb q tdc_arbiter

* Q drives a decision gate of the loop control (4 um of gate, a tdc_load) and a kit input buffer of
* the logic with a short wire (5 fF)
xlq vdda 0 q tdc_load
cwq q 0 5f

.control
set num_threads=1
save v(vdda) v(slow) v(fast) v(q)

* Q must still be low just before the lap-2 SLOW edge, and is read 0.69 ns after it, once SLOW has
* fallen: an input still unresolved by then reads low, as in the Vernier
let tend = 2.31e-9
let tlap1 = 1.55e-9
let tread = 2.29e-9

* every vector is made before the first analysis, in the constant plot, so that later plots see it;
* a failed measure keeps the old value, so each one is preset and checked
let vh = -1
let ts = -1
let tf = -1
let tq = -1
let q1 = -1e3
let qe = -1e3
let skew = 0
let lo = -10e-12
let hi = 10e-12
let bad = 0
let x = 0
let pin = 0
let pin_lo = 0
let pin_hi = 0
let pin_ps = 0
let r = 0
let k = 0
let resolve = -1
let offset_ps = 0
let resolve_ps = 0
let resolve_offset_ps = 0
let roff = -1
let k2 = 0
let tgt = 0
let r_ps = 0

* run at lead = 0: supply and the skew between source and pin input
tran 0.25p $&tend 0 0.5p
meas tran vh find v(vdda) at=0.5e-9
if vh < 0
  echo "arbiter: supply measure failed"
  quit 1
end
let vh = vh / 2
meas tran ts when v(slow)=$&vh rise=2
meas tran tf when v(fast)=$&vh rise=2
if ts < 0 or tf < 0
  echo "arbiter: input edge measures failed"
  quit 1
end
* source lead minus pin input
let skew = 0 - (ts - tf)

* offset: bisection on the source lead between FAST 10 ps late (Q low) and 10 ps early (Q high)
foreach side lo hi
  let x = $side
  alterparam lead = $&x
  reset
  tran 0.25p $&tend 0 0.5p
  let q1 = -1e3
  let qe = -1e3
  meas tran q1 find v(q) at=$&tlap1
  meas tran qe find v(q) at=$&tread
  if q1 < -100 or qe < -100
    let bad = 1
  end
  if q1 > vh
    let bad = 1
  end
  if qe > vh
    if x < 0
      let bad = 1
    end
  else
    if x > 0
      let bad = 1
    end
  end
end
if bad > 0
  echo "arbiter: Q does not read low after lap 1, low at -10 ps and high at +10 ps"
  quit 1
end
while hi - lo > 0.002e-12
  let x = (lo + hi) / 2
  alterparam lead = $&x
  reset
  tran 0.25p $&tend 0 0.5p
  let q1 = -1e3
  let qe = -1e3
  let ts = -1
  let tf = -1
  meas tran q1 find v(q) at=$&tlap1
  meas tran qe find v(q) at=$&tread
  meas tran ts when v(slow)=$&vh rise=2
  meas tran tf when v(fast)=$&vh rise=2
  if q1 < -100 or qe < -100 or ts < 0 or tf < 0
    echo "arbiter: bisection measures failed"
    quit 1
  end
  if q1 > vh
    echo "arbiter: Q rose in lap 1"
    quit 1
  end
  if qe > vh
    let hi = x
    let pin_hi = ts - tf
  else
    let lo = x
    let pin_lo = ts - tf
  end
end
let offset_ps = (pin_lo + pin_hi) / 2 * 1e12
echo "offset_ps = $&offset_ps"

* resolve: pin inputs of +0.1 ps and -0.1 ps, and 0.1 ps above the offset, each set in two runs
* (the second corrects the source lead by the pin input the first one measured); resolve_ps is the
* worst of the +-0.1 ps inputs that resolve high, resolve_offset_ps the one above the offset
let roff = -1
let k2 = 0
foreach target 0.1e-12 -0.1e-12 offset
  if k2 < 2
    let tgt = $target
  else
    let tgt = offset_ps * 1e-12 + 0.1e-12
  end
  let x = tgt + skew
  let k = 0
  while k < 2
    alterparam lead = $&x
    reset
    tran 0.25p $&tend 0 0.5p
    let q1 = -1e3
    let qe = -1e3
    let ts = -1
    let tf = -1
    meas tran q1 find v(q) at=$&tlap1
    meas tran qe find v(q) at=$&tread
    meas tran ts when v(slow)=$&vh rise=2
    meas tran tf when v(fast)=$&vh rise=2
    if q1 < -100 or qe < -100 or ts < 0 or tf < 0
      echo "arbiter: resolve measures failed"
      quit 1
    end
    if q1 > vh
      echo "arbiter: Q rose in lap 1"
      quit 1
    end
    let pin = ts - tf
    let x = x + tgt - pin
    let k = k + 1
  end
  let pin_ps = pin * 1e12
  if qe > vh
    let tq = -1
    meas tran tq when v(q)=$&vh rise=1
    if tq < 0
      echo "arbiter: Q crossing not found"
      quit 1
    end
    let r = tq - ts
    let r_ps = r * 1e12
    echo "arbiter: input $&pin_ps ps resolved high after $&r_ps ps"
    if k2 < 2
      if r > resolve
        let resolve = r
      end
    else
      let roff = r
    end
  else
    echo "arbiter: input $&pin_ps ps read low"
  end
  let k2 = k2 + 1
end
if resolve > 0
  let resolve_ps = resolve * 1e12
  echo "resolve_ps = $&resolve_ps"
else
  echo "arbiter: no input of 0.1 ps resolved high, so resolve_ps is not defined at this corner"
end
if roff < 0
  echo "arbiter: the input 0.1 ps above the offset did not resolve high"
  quit 1
end
let resolve_offset_ps = roff * 1e12
echo "resolve_offset_ps = $&resolve_offset_ps"

* CPU time of this run, for the CPU table
shell env PYTHONPATH=$ROOT python3 -m banvern.cpu ngspice
.endc
.end
