# Banvern

Banvern is a time-to-digital converter IP for the receiver of a time-of-flight LIDAR, on SKY130
at 1.8 V. One channel turns a START-to-STOP interval of up to 64 ns into a 12-bit code with a
15.625 ps LSB. START is issued on an edge of the 1 GHz clock, so we never time START with analog
circuits. STOP is timed against a four-phase line that a DLL locks to the clock, and the clock
re-anchors that line every nanosecond, so supply ripple cannot accumulate over the interval. A
looped Vernier then measures the short time from STOP to a selected phase edge. Every delay cell
is the same edge-sensitive pulse-generator cell, current-starved from a buffered control voltage,
so the pulse width holds while an edge circulates.

```
 CLK 1 GHz -> buffer -> P0 cell -> P1 -> P2 -> P3 -> P4 (cells), each phase through a phase buffer
                          |  DIV = P0 / 2, DIVQ = DIV retimed by P2             |
                          +--------------> PFD <----------- FB = P4 -------------+
 bias -> charge pump -> VC (1 pF MIM) -> follower -> VCTRL (line, Vernier, replica)

 STOP -> gate (first STOP after START) -> samplers P0..P3 -> slot -> selector flop of phase s+3 -> STOP_F
                                       -> replica flop -> two cells -----------------------------> START_F
 START -> sampler clocked by P1 -> START_Q
 START_F, STOP_F -> looped Vernier: four slow and four fast cells, an arbiter at each stage,
                    two lap counters (slow cells 4 and 2) with carry -> VDONE re-arms the front end
 conversion logic (SystemVerilog in d_cosim): two DIV counters captured by STOP, slot from the
                    selector flop that fired, fine code -> CODE[11:0], VALID, OVF, MISS, READY
```

The code is `16 (N - 2) - f`, where N counts slots from START's own P0 edge to the chosen phase
edge and f (1 to 16) is the first Vernier stage at which the fast edge has caught up. The design,
its blocks and their timing are described in doc/design.md.

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads; no
layout is drawn yet), at the typical corner (tt, 1.8 V, 27 C) unless a column says otherwise. The
bench that made it is named in the last column. The slow and fast corner figures come from the
whole `signoff run` and are listed in signoff/pending where a row is not met yet.

| Row of the specification | Limit | tt 1.8 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C | Bench |
|---|---|---|---|---|---|
| Eight intervals, worst error after the 2 ns code | 2 LSB at tt, 3 LSB at every corner | 1.52 LSB | no value | 1.60 LSB | intervals |
| Transfer sweep, worst error | 3 LSB | 1.56 LSB | no value | 1.56 LSB | transfer |
| Transfer sweep, backward steps | 0 | 0 | no value | 0 | transfer |
| Transfer sweep, missing coarse codes | 0 | 0 | no value | 0 | transfer |
| DLL lock from power-up | 200 cycles | 139 | no value | 152 | lock |
| DLL overshoot | 1 cell delay | 0 | no value | 0.065 | lock |
| DLL static phase error (not a row) | | 0.27 ps | no value | 11.96 ps | lock |
| Follower phase margin | 60 deg | 91.2 | 91.6 | 91.4 | follower |
| Bias start-up | 200 ns | 49.4 ns | 90.3 ns | 33.6 ns | bias |
| Ripple code shift, 5 ns interval, worst of 8 phases | 2 LSB at tt (ss is a stretch row) | 0 LSB | no value | | ripple |
| Analog power at 10 MS/s | 6 mW at tt | 9.21 mW (not met) | | | power |
| Dead time (stretch) | 10 ns | 9 ns | no value | 9 ns | deadtime |
| Logic bench failures | 0 | 0 | | | logic |
| Unknown output bits after reset | 0 | 0 | | | logic |

Bench deadtime starts a conversion 7, 9 and 13 ns after a STOP; at tt and ff the first is lost and
the other two read the reference code, so the dead time is 9 ns (whole run of CI).

At the slow corner the delay cell cannot fit its pulse, reset and re-arm into one clock period,
so the DLL does not lock and every converter bench stops there; the corners work must re-size the
cell. The analog power is over its limit. Both stand in signoff/pending with their figures.

The model rows (DNL, INL, single-shot precision and the model's agreement with the transistors)
and the logic's flow rows are not built yet and stand in signoff/pending.

## Design runs at typical

These benches feed no row of the specification, so `signoff run` does not run them; they are run
with `signoff sim signoff/banvern.toml BENCH --corner tt_1v80_27C`.

| Run | Result | Bench |
|---|---|---|
| Vernier, Δ stepped by 6 ps from 0 to 264 ps | T_RES 16.18 ps (fit), largest Δ decided 216 ps, no backward step | vernier |
| Selector and replica, STOP stepped by 10 ps across a nanosecond | one STOP_F edge per STOP; STOP_F - START_F within 15 ps of Δ (8 ps is the budget) | select |
| One 10.37 ns interval (`make demo`) | code 643 | demo |
| Charge pump and PFD | reset pulse 95 ps, UP/DN mismatch 1.8% over VC 0.85 to 1.25 V | pump |

## CPU time

CPU minutes of each bench at typical on one core (one ngspice thread a run), measured on the
development machine. Whole-converter benches first run the DLL alone for 200 ns (about 1.4
minutes) and then split their conversions into runs of about 150 ns, each under 15 minutes.

| Bench | CPU minutes | Runs |
|---|---|---|
| intervals | 55.5 | DLL run, then 4 converter runs of about 13.5 minutes |
| transfer | 48.5 | DLL run, then 4 converter runs of about 11.8 minutes |
| ripple | 28.0 | DLL run, then 2 converter runs of about 13 minutes |
| power | 13.4 | DLL run, then 1 converter run of about 12 minutes |
| deadtime | 26.1 | DLL run, then 3 converter runs of about 8 minutes |
| lock | 2.2 | 1 |
| bias, follower | under 0.1 each | 1 |
| logic | about 1 | Icarus and Verilator |
| vernier (design) | 6.9 | 1 |
| select (design) | 5.4 | 1 |
| demo (design) | 6.4 | DLL run, then 1 converter run |

The whole `signoff run` in CI took 348 CPU minutes and 53 minutes on eight cores. That is over the 160 CPU-minute budget of the plan, because the converter has about 1200 transistors
against the planned 700; this stands in signoff/pending.

## Use

`make demo` converts one 10.37 ns interval through the whole converter at the typical corner and
prints the code. `make test` is what CI runs: it builds the logic from source, runs the unit tests
of the measurement code, runs `signoff run` on every configuration in signoff/, and prints
signoff/pending.

## Sign-off

The project needs the `signoff` command, which is installed on the development machines and in
CI. It runs every bench at the typical, slow and fast corners and holds each figure to the rows of
the specification, which are locked in signoff/banvern.limits.toml. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its best figure and the reason.

## Packages

| Package | Version | Used for |
|---|---|---|
| ngspice (with d_cosim and vlnggen) | 45 | every bench |
| sky130A PDK | as installed under PDK_ROOT | devices, kit standard cells |
| Verilator | 5.046 | the logic in d_cosim, logic testbench |
| Icarus Verilog | 13.0 | logic testbench and reset test |
| Python | 3.11 | measurement code |
| numpy | 2.4.6 | Vernier fit |
| pytest | 9.2.0 | unit tests of the measurement code |
| signoff | as installed | sign-off |
