# Banvern

Banvern is a time-to-digital converter IP for the receiver of a time-of-flight LIDAR, on SKY130
at 1.8 V. One channel turns a START-to-STOP interval of up to 64 ns into a 12-bit code with a
15.625 ps LSB. START is issued on an edge of the 1 GHz clock, so we never time START with analog
circuits. STOP is timed against a four-phase line that a DLL locks to the clock, and the clock
re-anchors that line every nanosecond, so supply ripple cannot accumulate over the interval. A
looped Vernier then measures the short time from STOP to a selected phase edge. Every delay cell
is an edge-triggered pulse-generator cell, current-starved from a buffered control voltage, so the
pulse width holds while an edge circulates. The Vernier's cells hold their output for 1.6 to 2.2
cell delays, so that a fast edge up to a slot late still meets the slow pulse at the arbiter.

```
 CLK 1 GHz -> buffer -> P0 cell -> P1 -> P2 -> P3 -> P4 (cells), each phase a latch set by its cell
                          |  and cleared by the cell two slots later
                          |  DIV = P0 / 2, DIVQ = DIV retimed by P2             |
                          +--------------> PFD <----------- FB = P4 -------------+
 bias -> charge pump -> VC (0.66 pF MIM) -> follower -> VCTRL -> starving biases (line, replica, Vernier)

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

Every figure below comes from the schematic (transistor netlists with estimated wire loads), from
the whole `signoff run` of CI on a clean clone of the circuits as committed, unless a line says
otherwise. The Vernier core is drawn and passes DRC and LVS in its own configuration, but no
converter bench simulates its extraction yet. The lines marked "not a row" come from the same
run's bench lock. The bench is named in the last column, and rows not met stand in signoff/pending
with their best figure and reason.

| Row | Limit | tt 1.8 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C | Bench |
|---|---|---|---|---|---|
| Eight intervals, worst error after the 2 ns code | 2 LSB at tt, 3 LSB at every corner | 1.52 LSB | no value: 63.42 ns overflows (not met) | 2.60 LSB | intervals |
| Transfer sweep, worst error | 3 LSB | 1.56 LSB | 128.56 LSB (not met) | 1.56 LSB | transfer |
| Transfer sweep, backward steps | 0 | 0 | 2 (not met) | 0 | transfer |
| Transfer sweep, missing coarse codes | 0 | 0 | 4 (not met) | 0 | transfer |
| DLL lock from power-up | 200 cycles | 102 | 165 | 77 | lock |
| DLL overshoot | 1 cell delay | 0 | 0 | 0 | lock |
| DLL static phase error (not a row) | 3 ps budget | 4.0 ps | 1.4 ps | 10.1 ps | lock |
| Line delay 4 Td when EN opens the PFD (not a row) | 1 ns | 0.474 ns | 0.674 ns | 0.380 ns | lock |
| Follower phase margin | 60 deg | 86.7 | 87.8 | 86.2 | follower |
| Bias start-up | 200 ns | 49.2 ns | 90.1 ns | 33.5 ns | bias |
| Ripple code shift, 5 ns interval, worst of 8 phases | 2 LSB at tt (ss is a stretch row) | 0 LSB | 12 LSB (stretch, not met) | | ripple |
| Analog power at 10 MS/s, from the settled VC | 6 mW at tt | 6.03 mW (not met) | | | power |
| Power by group (not a row): line and DLL, front end, fine stage, bias and follower | | 3.54, 0.64, 1.25, 0.61 mW | | | power |
| Dead time (stretch) | 10 ns | 13 ns (not met) | 13 ns (not met) | 9 ns | deadtime |
| Logic bench failures | 0 | 0 | | | logic |
| Unknown output bits after reset | 0 | 0 | | | logic |
| Line cell: unstarved part t_u (own row) | 25 ps | 49.1 ps | 50.0 ps | 52.0 ps | cell |
| Line cell: fires at the follower's lowest VCTRL (own row) | yes | no | no | no | cell |
| Line cell: Td at the follower's highest VCTRL (own row) | 200 ps | 108 ps | 152 ps | 95 ps | cell |
| Line cell: longest Td still firing on every edge (own row) | 320 ps | 432 ps | 340 ps | 646 ps | cell |
| Line cell: starving current at Td = 250 ps (own row) | 20 to 35 uA | 57 uA | 57 uA | 51 uA | cell |
| Vernier cell: pulse near Td = 250 ps (own row) | 350 to 650 ps | 445 ps | 547 ps | 392 ps | vcell |
| Vernier cell: fires on every edge near lock (own row) | yes | yes | yes | yes | vcell |
| Drawn Vernier core: DRC errors, LVS | 0, match | 0, match (348 devices) | | | vcore configuration |

The ff intervals now read within 3 LSB: the Vernier's cells hold their output for 1.6 to 2.2 Td,
so a fast edge up to a slot late still meets the slow pulse at the arbiter (doc/failures.md). The
DLL now locks at ss and at every 1.62 V crossing, after the pump's buffer mirror and its UP switch
timing were mended, though its static phase error grew at tt and ff. The power fell from 8.11 mW
once the lap counters' flops stopped fighting their clears, and the Vernier cell's output hold
added back about 0.1 mW. At ss about half of the conversions read one DIV period (128 LSB) high,
and the same deck with more nodes saved reads right, so a decision in the coarse path races there;
its edges are not found yet, and intervals and transfer at ss stand in signoff/pending.

The model rows (DNL, INL, single-shot precision and the model's agreement with the transistors)
and the logic's flow rows are not built yet and stand in signoff/pending.

## Design runs

These benches feed no row of the specification, so `signoff run` does not run them; they are run
with `signoff sim signoff/banvern.toml BENCH --corner CORNER`.

| Run | Result | Bench |
|---|---|---|
| Vernier, Δ stepped by 6 ps from 0 to 264 ps, fast bias 8.71 um | T_RES 16.95 ps at tt, 15.65 ps at ss, 17.17 ps at ff; codes step back at 1, 8 and 0 points | vernier |
| Vernier at tt, fast bias trimmed to 8.675 um | T_RES 15.82 ps, 3 points step back by one or two codes | vernier |
| Selector and replica at tt, STOP stepped by 10 ps across a nanosecond (last session's circuits) | one STOP_F edge per STOP; STOP_F - START_F within 23 ps of Δ (8 ps is the budget) | select |
| Arbiter, 0.1 ps input (last session's circuits) | 224 ps at tt, 191 ps at ff, 296 ps at ss 0.1 ps above a 0.28 ps offset | arbiter |
| Charge pump and PFD | UP/DN mismatch 2.4% at tt, 1.8% at ss, 3.9% at ff; reset pulse 87, 128 and 66 ps | pump |
| Drawn delay cell, four extracted cells in a chain at tt (extracted) | Td 346 ps at VCTRL 1.013 V against 248 ps for the schematic cell; fires on every edge | dedicated deck, not committed |
| Bench vernier with the drawn arbiters swapped in at tt (extracted arbiters) | T_RES 13.7 ps, decisions above 216 ps lost | copies of the vernier deck, not committed |
| Crossings of the supply and temperature box (before this session's pump change) | doc/crossings.md | cell, bias, follower, pump, arbiter, lock |

## CPU time

CPU minutes of every simulation run in the CI run on a clean clone, read every 15 s from the
process table while CI ran (one ngspice thread a run, so a run may be up to a quarter of a minute
longer than shown). Whole-converter benches first run the DLL alone for 200 ns and then split
their conversions into runs of about 150 ns.

| Bench | tt | ss | ff |
|---|---|---|---|
| intervals, 4 runs and the DLL settling run | 21.4, 19.9, 19.4, 17.6 and 2.3 | 18.8, 18.4, 18.7, 18.1 and 1.7 | 17.8, 22.9, 17.7, 17.5 and 2.7 |
| transfer, 4 runs and the DLL settling run | 19.1, 14.4, 14.9, 14.8 and 2.5 | 16.1, 15.0, 13.1, 15.3 and 1.9 | 19.2, 16.2, 15.5, 20.4 and 2.7 |
| ripple, 2 runs and the DLL settling run | 18.2, 16.3 and 1.8 | 14.0, 6.3 and 1.4 | |
| power, 1 run and the DLL settling run | 16.8 and 1.4 | | |
| deadtime, 3 runs and the DLL settling run | 11.1, 11.6, 8.8 and 1.3 | 9.9, 3.3, 5.3 and 0.9 | 12.1, 4.5, 4.9 and 1.7 |
| cell | 2.7 | 3.1 | 2.8 |
| lock | 2.5 | 1.9 | 2.3 |
| vcell | 1.9 | 1.6 | 1.9 |

Bias and follower each finished between two readings (under a quarter of a minute), the logic
takes about a minute, and the drawn core's checks take seconds. The sampled runs add up to 608
CPU-minutes, three times the 200 budgeted, and 22 converter runs exceed 15 minutes. The CI run
took 88 minutes on eight cores, 87 of them in the specification's rows. The converter still has
about 1,360 transistors, an estimate from the 1,250 counted before and the 14 devices that the
output hold adds to each of the eight Vernier cells, against about 800. This stands in
signoff/pending.

## Use

`make demo` converts one 10.37 ns interval through the whole converter at the typical corner and
prints the code. `make crossings` runs the short block benches at the crossings of the supply and
temperature box that the three corners leave out, with the configuration in crossings/, and is
not part of CI; doc/crossings.md records its results. `make layout` draws the Vernier core into
build/layout/. `make test` is what CI runs: it builds the logic and the core's layout from source,
runs the unit tests of the measurement code, runs `signoff run` on every configuration in signoff/
(banvern.toml for the converter, vcore.toml for the drawn core), and prints signoff/pending.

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
| klayout (Python module) | 0.30.12 | the Vernier core's layout script |
| Magic, netgen, KLayout | as installed | DRC, LVS and extraction of the drawn core, called by signoff |
| pytest | 9.2.0 | unit tests of the measurement code |
| signoff | as installed | sign-off |
