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
 conversion logic (SystemVerilog in d_cosim): a DIV count and its DIVQ copy captured by STOP, slot
                    from the selector flop that fired, fine code -> CODE[11:0], VALID, OVF, MISS, READY
```

The code is `16 (N - 2) - f`, where N counts slots from START's own P0 edge to the chosen phase
edge and f (1 to 16) is the first Vernier stage at which the fast edge has caught up. The design,
its blocks and their timing are described in doc/design.md.

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads), from
the whole `signoff run` of CI on a clean clone of 3cf38e9, unless a line says otherwise. The
Vernier core is drawn, passes DRC and LVS, and tdc_vernier instantiates it, but its extraction
does not convert yet (signoff/vcore.toml). The lines marked "not a row" come from the same run's
benches. The bench is named in the last column, and rows not met stand in signoff/pending with
their best figure and reason.

| Row | Limit | tt 1.8 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C | Bench |
|---|---|---|---|---|---|
| Eight intervals, worst error after the 2 ns code | 2 LSB at tt, 3 LSB at every corner | 0.88 LSB | 4.88 LSB (not met) | 1.72 LSB | intervals |
| Transfer sweep, worst error | 3 LSB | 1.74 LSB | 4.26 LSB (not met) | 2.26 LSB | transfer |
| Transfer sweep, backward steps | 0 | 0 | 1 (not met) | 0 | transfer |
| Transfer sweep, missing coarse codes | 0 | 0 | 0 | 0 | transfer |
| DLL lock from power-up | 200 cycles | 102 | 165 | 77 | lock |
| DLL overshoot | 1 cell delay | 0 | 0 | 0 | lock |
| DLL static phase error (not a row) | 3 ps budget | 4.0 ps | 1.4 ps | 10.1 ps | lock |
| Line delay 4 Td when EN opens the PFD (not a row) | 1 ns | 0.474 ns | 0.674 ns | 0.380 ns | lock |
| Follower phase margin | 60 deg | 86.7 | 87.8 | 86.2 | follower |
| Bias start-up | 200 ns | 49.2 ns | 90.1 ns | 33.5 ns | bias |
| Ripple code shift, 5 ns interval, worst of 8 phases | 2 LSB at tt (ss is a stretch row) | 0 LSB | 0 LSB | | ripple |
| Analog power at 10 MS/s, from the settled VC | 6 mW at tt | 5.93 mW | | | power |
| Power by group (not a row): line and DLL, front end, fine stage, bias and follower | | 3.54, 0.63, 1.24, 0.53 mW | | | power |
| Dead time (stretch) | 10 ns | 13 ns (not met) | 13 ns (not met) | 13 ns (not met) | deadtime |
| Stray STOP before START and second STOP after the first: code shift, extra VALIDs (own rows) | 1 LSB, 0 | 0 LSB, 0 | | | stops |
| Logic bench failures | 0 | 0 | | | logic |
| Unknown output bits after reset | 0 | 0 | | | logic |
| Line cell: unstarved part t_u (own row) | 25 ps | 49.1 ps | 50.0 ps | 52.0 ps | cell |
| Line cell: fires at the follower's lowest VCTRL (own row) | yes | no | no | no | cell |
| Line cell: Td at the follower's highest VCTRL (own row) | 200 ps | 108 ps | 152 ps | 95 ps | cell |
| Line cell: longest Td still firing on every edge (own row) | 320 ps | 432 ps | 340 ps | 646 ps | cell |
| Line cell: starving current at Td = 250 ps (own row) | 20 to 35 uA | 57 uA | 57 uA | 51 uA | cell |
| Vernier cell: pulse near Td = 250 ps (own row) | 350 to 650 ps | 445 ps | 547 ps | 392 ps | vcell |
| Vernier cell: fires on every edge near lock (own row) | yes | yes | yes | yes | vcell |
| Drawn Vernier core: DRC errors, LVS (signoff run of vcore.toml on the final tree) | 0, match | 0, match (488 devices) | | | vcore configuration |
| Drawn Vernier core and line cells extracted: T_RES (own row, same run) | 15.6 to 16.4 ps | 22.93 ps, codes not monotonic (not met) | no fit (not met) | 12.97 ps (not met) | vernier in vcore configuration |

At ss, every interval's code in the CI run equals that of a single run made just before the last
two merges, which read 2.84 LSB; only the 2 ns reference moved, from 97 to 101, and with it every
error. The reference's STOP lies on a jump of four codes that the Vernier makes at a lap boundary
at ss (f from 15 to 11), which the transfer's new sweep through every fine code of one slot shows
too. The jump, not the reference, is the fault to mend (doc/failures.md).

The coarse count no longer races at ss. The cause was found on the saved nodes of a failing run:
the line can leave reset with P2 high, DIVQ then misses the first DIV pulse, and the logic's
separate DIVQ counter stayed one count behind for good, so the slots read against the DIV copy
came out 128 LSB high. The DIVQ copy now takes the DIV count over on each DIVQ edge. The power is
within its row after the replica cells moved to a starving bias at a sixth of the current. The
ripple shift at ss, a stretch row, now reads 0 LSB.

The model rows (DNL, INL, single-shot precision and the model's agreement with the transistors)
and the logic's flow rows are not built yet and stand in signoff/pending.

## Design runs

These benches feed no row of the specification, so `signoff run` does not run them; they are run
with `signoff sim signoff/banvern.toml BENCH --corner CORNER`. All are schematic unless the line
says extracted.

| Run | Result | Bench |
|---|---|---|
| Vernier, Δ stepped by 6 ps from 0 to 264 ps, fast bias 8.675 um | T_RES 15.82 ps at tt, 15.37 ps at ss, 16.80 ps at ff; 3, 5 and 1 points step back | vernier |
| Vernier at tt once tdc_vernier instantiates the core (schematic core) | T_RES 15.65 ps, 1 point steps back | vernier |
| Vernier at tt with the drawn core and line cells (extracted) | codes not monotonic, fitted T_RES 22.9 ps; the ENS wire in the core is the cause found so far | vernier in signoff/vcore.toml |
| Selector and replica, STOP stepped by 10 ps across a nanosecond, replica on tdc_cbias_low | one STOP_F edge per STOP; STOP_F - START_F offset from Δ by -2.0, 9.1 and -6.6 ps on average at tt, ss and ff, worst 21, 31 and 22 ps (8 ps is the budget) | select |
| Arbiter, 0.1 ps input | 224 ps at tt, 191 ps at ff, 296 ps at ss 0.1 ps above a 0.28 ps offset; drawn (extracted): 359, 472 and 313 ps | arbiter |
| Charge pump and PFD | UP/DN mismatch 2.4% at tt, 1.8% at ss, 3.9% at ff; reset pulse 87, 128 and 66 ps | pump |
| Drawn Vernier cell at tt (extracted) | pulse 580 ps near Td = 240 ps against 445 ps, fires once per edge from VCTRL = 1.1 V up | vcell |
| Crossings of the supply and temperature box (`make crossings`) | doc/crossings.md: the DLL locks at nine of ten crossings, the Vernier cell meets its band at all ten | cell, vcell, bias, follower, pump, arbiter, lock |
| Mismatch, 10 fixed-seed samples at ss and ff | doc/mismatch.md: a Vernier cell's delay sigma 8.0 and 3.3 ps, an arbiter's offset sigma 3.2 and 1.55 ps | vcell, arbiter, select, vernier |

## CPU time

Each converter bench prints the CPU time of its own ngspice runs, and `make test` ends with a table
of them. From the CI run on a clean clone of 3cf38e9 (CPU-minutes, all runs of the bench and the
longest single run):

| Bench | tt | ss | ff |
|---|---|---|---|
| intervals, 4 runs | 66.0, longest 17.1 | 59.4, longest 15.1 | 72.8, longest 18.9 |
| transfer, 4 runs | 91.1, longest 23.1 | 74.8, longest 19.4 | 105.6, longest 27.3 |
| ripple, 2 runs | 34.1, longest 16.6 | 29.2, longest 14.1 | |
| power, 1 run | 18.3, longest 16.9 | | |
| deadtime, 3 runs | 39.7, longest 13.1 | 34.3, longest 11.3 | 43.7, longest 14.2 |
| stops, 1 run | 11.9, longest 10.8 | | |

Each total includes the bench's 200 ns DLL settling run. The converter benches add up to about
681 CPU-minutes, and the deck benches (cell, vcell, lock, bias, follower, the logic and the
drawn core's vernier runs) do not log their CPU time yet. Against the 200 CPU-minutes budgeted
this is more than three times over, and at eight of the thirteen bench and corner pairs above the
longest run takes more than the 15 minutes allowed for one run. The
transfer bench grew by its sweep through every fine code of one slot. The converter has about
1,440 transistors, kit buffers and the core's two dummy cells included, against about 800. This stands in signoff/pending.

## Use

`make demo` converts one 10.37 ns interval through the whole converter at the typical corner and
prints the code. Bench model (`signoff sim signoff/banvern.toml model --corner CORNER`, with
`--samples 10` for mismatch) runs the model of errors and noise (doc/model.md) at one corner, and
`python3 -m model.summary build/signoff/banvern` tabulates its figures and the widest code's terms
after a signoff run. `make crossings` runs the short block benches (cell, vcell, bias, follower, pump,
arbiter, lock) at the crossings of the supply and temperature box that the three corners leave out, with the configuration in crossings/, and is
not part of CI; doc/crossings.md records its results. `make layout` draws the Vernier core into
build/layout/. `make test` is what CI runs: it builds the logic and the core's layout from source,
runs the unit tests of the measurement code, runs `signoff run` on every configuration in signoff/
(banvern.toml for the converter, with vcore.toml for the drawn core beside it), prints the CPU time
of every bench run, and prints signoff/pending.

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
