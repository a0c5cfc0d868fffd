* logic_cosim: one conversion through tdc_logic and d_cosim, T = 4.37 ns, code 260 expected
.include spice/tdc_logic.spice

vdd vddd 0 {vdd}

* Clock edges at whole nanoseconds, P0 300 ps later. DIV toggles 100 ps after P0 and DIVQ
* 100 ps after P2. START is on the 10 ns edge and STOP at 14.37 ns, in slot 0 of the P0 edge
* at 14.3 ns with 180 ps to P1, so the selector of P3 fires and the Vernier decides at stage 12.
* LAPA steps at the same instant as that stage-4 decision, so the logic must take LAPB there.
vrstb rstb_s 0 pwl(0 0 4.85n 0 4.90n {vdd})
vdiv div_s 0 pulse(0 {vdd} 5.375n 50p 50p 950p 2n)
vdivq divq_s 0 pulse(0 {vdd} 5.875n 50p 50p 950p 2n)
vstart start_s 0 pwl(0 0 10.625n 0 10.675n {vdd} 12.625n {vdd} 12.675n 0)
vstop stopg_s 0 pwl(0 0 14.375n 0 14.425n {vdd} 18.575n {vdd} 18.625n 0)
vsel3 sel3_s 0 pwl(0 0 15.125n 0 15.175n {vdd} 18.575n {vdd} 18.625n 0)
vlapb0 lapb0_s 0 pwl(0 0 15.675n 0 15.725n {vdd} 16.675n {vdd} 16.725n 0 17.675n 0 17.725n {vdd}
+ 18.575n {vdd} 18.625n 0)
vlapb1 lapb1_s 0 pwl(0 0 16.675n 0 16.725n {vdd} 18.575n {vdd} 18.625n 0)
vlapa0 lapa0_s 0 pwl(0 0 16.175n 0 16.225n {vdd} 17.175n {vdd} 17.225n 0 18.175n 0 18.225n {vdd}
+ 18.575n {vdd} 18.625n 0)
vlapa1 lapa1_s 0 pwl(0 0 17.175n 0 17.225n {vdd} 18.575n {vdd} 18.625n 0)
varb3 arb3_s 0 pwl(0 0 18.175n 0 18.225n {vdd} 18.575n {vdd} 18.625n 0)

* 50 ohm source impedance
rrstb rstb_s rstb 50
rdiv div_s div 50
rdivq divq_s divq 50
rstart start_s start_q 50
rstop stopg_s stopg 50
rsel3 sel3_s sel3 50
rlapb0 lapb0_s lapb0 50
rlapb1 lapb1_s lapb1 50
rlapa0 lapa0_s lapa0 50
rlapa1 lapa1_s lapa1 50
rarb3 arb3_s arb3 50

xlogic vddd 0 rstb div divq start_q stopg 0 0 0 sel3 0 0 0 arb3 lapa0 lapa1 lapb0 lapb1 0
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 valid ovf miss
+ ready dll_en gate_clrb tdc_logic vlogic={vdd}

.control
set num_threads=1
save vddd valid ovf dll_en code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+ code11
tran 2p 30n 0 20p

* thresholds follow the supply of the corner
meas tran supply find v(vddd) at=1n
let half = supply / 2

let valid_rise = -1
let valid_fall = -1
let dll_en_rise = -1
meas tran valid_rise when v(valid)=$&half rise=1
meas tran valid_fall when v(valid)=$&half fall=1
meas tran dll_en_rise when v(dll_en)=$&half rise=1

if valid_rise > 0 & valid_fall > valid_rise & dll_en_rise > 0
  let read_at = (valid_rise + valid_fall) / 2
  let word = 0 * time
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let word = word + weight * (v(code$bit) gt half)
    let weight = weight * 2
  end
  let overflow = v(ovf) gt half
  meas tran code find word at=$&read_at
  meas tran ovf find overflow at=$&read_at
  let valid_width_ns = (valid_fall - valid_rise) * 1e9
  let dll_en_ns = dll_en_rise * 1e9
  echo "valid_width_ns = $&valid_width_ns"
  echo "dll_en_ns = $&dll_en_ns"
else
  echo "logic_cosim: VALID or DLL_EN never switched"
end

* CPU time of this run, for the CPU table
shell env PYTHONPATH=$ROOT python3 -m banvern.cpu ngspice
.endc
.end
