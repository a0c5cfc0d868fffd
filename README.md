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

Every figure below comes from the schematic (transistor netlists with estimated wire loads; no
layout is drawn yet), from the whole `signoff run` of CI on a clean clone of the circuits as
committed. The cell rows come from `signoff sim signoff/banvern.toml cell --corner CORNER` runs
after bench cell was changed to measure one cell (the CI run measured two, with the same result
except the longest firing Td at ff, 418 ps there). The lines marked "not a row" come from the
single-bench runs of bench lock. The bench is named in the last column, and rows not met stand in
signoff/pending with their best figure and reason.

| Row | Limit | tt 1.8 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C | Bench |
|---|---|---|---|---|---|
| Eight intervals, worst error after the 2 ns code | 2 LSB at tt, 3 LSB at every corner | 0.72 LSB | 1.88 LSB | 16.6 LSB (not met) | intervals |
| Transfer sweep, worst error | 3 LSB | 0.56 LSB | 1.56 LSB | 1.56 LSB | transfer |
| Transfer sweep, backward steps | 0 | 0 | 0 | 0 | transfer |
| Transfer sweep, missing coarse codes | 0 | 0 | 0 | 0 | transfer |
| DLL lock from power-up | 200 cycles | 103 | no value (locks 22 ps long) | 77 | lock |
| DLL overshoot | 1 cell delay | 0 | no value | 0 | lock |
| DLL static phase error (not a row) | 3 ps budget | 0.46 ps | about 22 ps | 0.51 ps | lock |
| Line delay 4 Td when EN opens the PFD (not a row) | 1 ns | 0.474 ns | 0.675 ns | 0.379 ns | lock |
| Follower phase margin | 60 deg | 86.7 | 87.8 | 86.2 | follower |
| Bias start-up | 200 ns | 49.2 ns | 90.1 ns | 33.5 ns | bias |
| Ripple code shift, 5 ns interval, worst of 8 phases | 2 LSB at tt (ss is a stretch row) | 0 LSB | 11 LSB (stretch, not met) | | ripple |
| Analog power at 10 MS/s, from the settled VC | 6 mW at tt | 8.11 mW (not met) | | | power |
| Dead time (stretch) | 10 ns | 13 ns (not met) | 13 ns (not met) | 9 ns | deadtime |
| Logic bench failures | 0 | 0 | | | logic |
| Unknown output bits after reset | 0 | 0 | | | logic |
| Cell: unstarved part t_u (own row) | 25 ps | 49.1 ps | 50.0 ps | 52.0 ps | cell |
| Cell: fires at the follower's lowest VCTRL (own row) | yes | no | no | no | cell |
| Cell: Td at the follower's highest VCTRL (own row) | 200 ps | 108 ps | 152 ps | 95 ps | cell |
| Cell: longest Td still firing on every edge (own row) | 320 ps | 432 ps | 340 ps | 646 ps | cell |
| Cell: starving current at Td = 250 ps (own row) | 20 to 35 uA | 57 uA | 57 uA | 51 uA | cell |

The bias itself did not change in this work; tdc_dllen added one unit of gate on NBIAS. The slow
corner now converts: the cell
fires on every 1 GHz edge there, and the DLL locks, though 22 ps long because of a net DN charge
in the PFD and pump at ss that is still open. At ff two of the eight intervals read one slot
high, because a STOP close to a phase edge was judged into the next slot while the selector and
replica paths disagree by more than the fine code's saturation absorbs.

The model rows (DNL, INL, single-shot precision and the model's agreement with the transistors)
and the logic's flow rows are not built yet and stand in signoff/pending.

## Design runs

These benches feed no row of the specification, so `signoff run` does not run them; they are run
with `signoff sim signoff/banvern.toml BENCH --corner CORNER`.

| Run | Result | Bench |
|---|---|---|
| Vernier at tt, Δ stepped by 6 ps from 0 to 264 ps | T_RES 16.05 ps (fit), largest Δ decided 240 ps, 2 backward steps near the top of the range | vernier |
| One Vernier conversion at tt, Δ = 200 ps, nodes saved | 16.0 ps gained at every stage of all four laps and across the loop heads; slow cells 248 to 252 ps | dedicated deck, not committed |
| Selector and replica at tt, STOP stepped by 10 ps across a nanosecond | one STOP_F edge per STOP; STOP_F - START_F within 23 ps of Δ (8 ps is the budget) | select |
| Arbiter, 0.1 ps input | 224 ps at tt, 191 ps at ff, 296 ps at ss 0.1 ps above a 0.28 ps offset; offset -0.006 ps at tt | arbiter |
| One 10.37 ns interval at tt (`make demo`) | code 637 | demo |
| Charge pump and PFD | tt: reset pulse 89 ps, UP/DN mismatch 2.4%; ff: 69 ps, 3.9%; ss: the bench's pulse measures fail | pump |
| Crossings of the supply and temperature box | doc/crossings.md | cell, bias, follower, pump, arbiter, lock |

## CPU time

CPU minutes of single converter runs in the CI run on a clean clone, read every 15 s from the
process table while CI ran (one ngspice thread a run). Runs that had finished before the sampling
started have no figure here. Whole-converter benches first run the DLL alone for 200 ns and then
split their conversions into runs of about 150 ns.

| Bench | tt | ss | ff |
|---|---|---|---|
| intervals, 4 runs | not sampled | one run 13.3 | two runs 14.1 and 17.9 |
| transfer, 4 runs | one run 12.8 | two runs 11.4 each | three runs 15.3 to 16.0 |
| ripple, 2 runs at tt, 2 at ss | 13.9 and 12.1 | one run 14.6 | |
| power, 1 run | 13.6 | | |
| deadtime, 3 runs | 11.8, 9.4 and 7.6 | 10.6, 9.3 and 7.9 | 13.7, 7.5 and 13.3 |
| DLL settling run before each converter bench | 1.3 to 1.9 | 1.2 | 1.4 |
| cell | 3.2 | 3.9 | 2.6 |

Bias, follower and lock take under 4 minutes a corner, and the logic about 1 minute. The whole
CI run took 80 minutes on eight cores, 79 of them in the specification's rows, against CI's 120.
At about 14 CPU-minutes a converter run and 38 converter runs, the whole run is near 570
CPU-minutes, nearly three times the 200 budgeted, and four runs at ff exceed 15 minutes: the converter
still has about 1250 transistors (kit buffers included) against about 800. This stands in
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
