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

READY rises 128 DIV cycles after RSTB is released (256 ns once the line runs), time for the DLL to
lock from power-up. Start conversions after READY: a VALID before READY is not a conversion. READY
gates nothing in the logic, and while the line starts up the START sampler can give a START_Q edge
with no START, which the logic takes as a conversion (doc/design.md, DLL start-up).

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads) or
from the model, as its line says. "CI" marks a figure from the whole `signoff run` of CI on a clean
clone of e9d02f1, started with an empty HOME and a read-only copy of shared/ beside the clone. That
run took 1,744 s, caught every planted fault and ended SIGNOFF OPEN in all three configurations;
every failing row in it stands in signoff/pending. "CI on 0e43f1f" marks a figure from the CI run on
a clean clone of 0e43f1f, the first with the model's STOP gate delay, which ran every bench, read
the same circuit figures and ended SIGNOFF FAIL on the model's precision at ss, now listed in
signoff/pending. "single run" marks one bench run
at one corner on the commit it names. The Vernier core is drawn, passes DRC and LVS, and
tdc_vernier instantiates it, but its extraction does not convert yet (signoff/vcore.toml). The line
cell is drawn too, and with it extracted the DLL follows every clock edge but settles 22 ps long
at ss (signoff/dline.toml).
Rows not met stand in signoff/pending with their best figure and reason.

| Row | Limit | tt 1.8 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C | Bench |
|---|---|---|---|---|---|
| Eight intervals, worst error after the 2 ns code | 2 LSB at tt on the extracted core, 3 LSB at every corner | 1.72 LSB on the schematic core, CI; not met on the extracted core, which does not convert (core-layout) | 4.68 LSB, CI (not met) | 1.72 LSB, CI | intervals |
| Model against transistors, eight intervals, each against its reference | 1 LSB | 1 LSB, CI on 0e43f1f | 2 LSB, CI on 0e43f1f (not met) | 1 LSB, CI on 0e43f1f | intervals and the model |
| Transfer sweep, worst error | 3 LSB | 1.56 LSB on the schematic core, CI; the extracted core does not convert (core-layout) | 4.26 LSB, CI (not met) | 2.26 LSB, CI | transfer |
| Transfer sweep, backward steps | 0 | 0 on the schematic core, CI; the extracted core does not convert (core-layout) | 1, CI (not met) | 0, CI | transfer |
| Transfer sweep, missing coarse codes | 0 | 0 on the schematic core, CI; the extracted core does not convert (core-layout) | 0 | 0, CI | transfer |
| DLL lock from power-up | 200 cycles | 105, CI | 152, CI | 156, CI | lock |
| DLL overshoot | 1 cell delay | 0, CI | 0, CI | 0.06, CI | lock |
| DLL static phase error (not a row) | 3 ps budget | 0.4 ps, CI | 2.9 ps, CI | 12.2 ps, CI | lock |
| Follower phase margin | 60 deg | 86.7, CI | 87.8, CI | 86.2, CI | follower |
| Bias start-up | 200 ns | 49.2 ns, CI | 90.1 ns, CI | 33.5 ns, CI | bias |
| Ripple code shift, 5 ns interval, worst of 8 phases | 2 LSB at tt (ss is a stretch row) | 1 LSB on the schematic core, CI; the extracted core does not convert (core-layout) | 0 LSB, CI | | ripple |
| Analog power at 10 MS/s, from the settled VC | 6 mW at tt | 5.89 mW, CI | | | power |
| Dead time (stretch), START after the STOP of a 4 ns interval, then a 5.37 ns interval; a four-lap first conversion is not measured | 10 ns | 4 ns, CI | 4 ns, CI | 4 ns, CI | deadtime |
| Stray STOP before START and second STOP after the first: code shift, extra VALIDs (own rows) | 1 LSB, 0 | 0 LSB, 0 | | | stops |
| Logic bench failures | 0 | 0 | | | logic |
| Unknown output bits after reset | 0 | 0 | | | logic |
| DNL, worst of 10 samples (model) | 1 LSB | 1.0 to 12.4 LSB over the samples, CI (not met) | 1.0 to 10.7 LSB over 8 samples; samples 5 and 10 do not convert, CI (not met) | 2.5 to 12.8 LSB, CI (not met) | model |
| INL, worst of 10 samples (model) | 2 LSB | 1.6 to 6.4 LSB over the samples, CI (not met) | 2.6 to 6.4 LSB over 8 samples, CI (not met) | 1.9 to 11.7 LSB, CI (not met) | model |
| DNL and INL without mismatch (model, not a row) | | 2.51, 1.87 LSB, CI | 5.24, 3.64 LSB, CI | 3.11, 2.26 LSB, CI | model |
| Single-shot precision at 60 ns, quantization included (model) | 1.5 LSB rms | 0.32 LSB, CI on 0e43f1f | 1.65 LSB, CI on 0e43f1f (not met; the window now holds the widest code) | 0.36 LSB, CI on 0e43f1f | model |
| Line cell: unstarved part t_u (own row) | 25 ps | 52.4 ps, CI | 52.8 ps, CI | 55.7 ps, CI | cell |
| Line cell: fires at the follower's lowest VCTRL (own row) | yes | no | no | no | cell |
| Line cell: Td at the follower's highest VCTRL (own row) | 200 ps | 110 ps, CI | 153 ps, CI | 97 ps, CI | cell |
| Line cell: longest Td still firing on every edge (own row) | 320 ps | 650 ps, CI | 449 ps, CI | 624 ps, CI | cell |
| Line cell: starving current at Td = 250 ps (own row) | 20 to 35 uA | 57 uA | 57 uA | 51 uA | cell |
| Vernier cell: pulse near Td = 250 ps (own row) | 350 to 650 ps | 445 ps | 547 ps | 392 ps | vcell |
| Vernier cell: fires on every edge near lock (own row) | yes | yes | yes | yes | vcell |
| Drawn Vernier core: DRC errors, LVS | 0, match | 0, match (488 devices), CI | | | vcore configuration |
| DLL lock with the drawn line cells extracted (own row) | 200 cycles | 110, CI | settles 22 ps long, no figure (not met), CI | 82, CI | lock in dline configuration |
| Analog power with the drawn line cells extracted (own row) | 6 mW at tt | 7.65 mW (not met), CI | | | power in dline configuration |
| Drawn Vernier core and line cells extracted: T_RES (own row) | 15.6 to 16.4 ps | 12.66 ps, 7 backward steps (not met), CI | no figure: the servo sets VCTRL 1.256 V but the edges are not found (not met), CI | 16.24 ps, 3 backward steps, CI | vernier in vcore configuration |

The model's figures come from single runs of bench model on 962288f, without mismatch and with 10
fixed-seed samples at each corner (33 runs); doc/mismatch.md gives the samples. In ff sample 10
the model's Vernier run never fires the slow loop after START_F, so that sample does not convert
and gives no figure. At ss the transistors read every interval 1.2 to 4.7 LSB low against a
reference code of 101 (CI run on 364df59). The model now adds the STOP gate's delay to every
interval and reads those intervals within 2 LSB (CI run on 0e43f1f, doc/failures.md). The model puts the
common offset u between the samplers' decision point and the Vernier's zero at +28, +58 and +24 ps
at tt, ss and ff, so every f = 16 code at a slot boundary is that much wider, and at ss it is the
60 ps that the transfer's fine sweep had shown. Bench select reads the paths' mean offset at -0.66,
+6.99 and -3.14 ps (single runs on 56a99fc).

### What sets the widest code

The model prints, for the widest f = 16 code at a slot boundary, each term of its width against
the budget of the widest code (doc/model.md). Nominal runs (model, no mismatch) and the 10 samples
at tt:

| Term (ps) | Budget | tt | ss | ff | tt, 10 samples: mean, sigma | ss, 10 samples | ff, 9 samples |
|---|---|---|---|---|---|---|---|
| 250 - 15 T_RES | 13 (T_RES at least 15.8 ps) | +22.4 (T_RES 15.17) | +31.7 (T_RES 14.55) | +33.2 (T_RES 14.45) | +33.8, 52.7 | +50.1, 62.9 | +33.9, 43.3 |
| Fine threshold of code 15 | 2.6 sigma | -0.6 | +0.0 | +1.0 | +0.3, 3.7 | +1.0, 4.9 | +0.1, 3.5 |
| Slot widths | 2 sigma | -0.9 | -0.6 | -0.3 | +2.0, 5.3 | +4.9, 9.3 | +1.7, 4.2 |
| Phase paths | 1.5 sigma | +7.6 | +10.2 | +5.9 | +7.6, 3.4 | +9.0, 9.7 | +49.2, 86.1 |
| Common offset u | 3 | +28.4 | +57.5 | +24.1 | +25.6, 8.3 | +54.5, 13.6 | +37.5, 30.1 |
| Static phase error | 3 | +1.0 | -0.4 | +2.2 | +0.7, 2.1 | +2.3, 4.9 | -0.1, 5.4 |
| Widest code | 31.25 | 57.9 | 98.7 | 66.2 | 20.1 to 147.4 | 30.1 to 245.8 | 21.9 to 250.4 |

The common offset and T_RES set the nominal widest code at every corner, and under mismatch the
spread of T_RES (10.3 to 19.8 ps at tt, 6.9 to 20.3 ps at ss) sets it; at ff two samples' phase
paths add about 200 ps. The jitter is an estimate from .noise: 1.53, 1.59 and 2.05 ps rms at 60 ns at tt,
ss and ff, about 0.1 LSB, so the precision is mostly the quantization and the code widths
near 60 ns. A model run costs about 2 CPU-minutes (1.95 at tt, 1.98 at ss, 2.11 at ff), against one.

## Design runs

These benches feed no row of the specification, so `signoff run` does not run them; they are run
with `signoff sim signoff/banvern.toml BENCH --corner CORNER`. All are schematic unless the line
says extracted.

| Run | Result | Bench |
|---|---|---|
| Vernier, Δ stepped by 6 ps from 0 to 264 ps, fast bias 8.675 um | T_RES 15.82 ps at tt, 15.37 ps at ss, 16.80 ps at ff; 3, 5 and 1 points step back | vernier |
| Vernier at tt once tdc_vernier instantiates the core (schematic core) | T_RES 15.65 ps, 1 point steps back | vernier |
| Vernier at tt with the drawn core and line cells (extracted) | T_RES 12.66 ps with 7 backward steps (CI on e9d02f1, with the line cell's one-stage reset); 17.06 ps with 7 backward steps with the earlier two-row line cell (single run on c780b2b); 22.9 ps with codes out of order with the one-row line cell, where the ENS wire in the core was the cause found | vernier in signoff/vcore.toml |
| Selector and replica, STOP stepped by 10 ps across a nanosecond, replica on tdc_cbias_low, line servoed to within 0.5 ps of 250 ps | STOP_F - START_F offset from Δ by -0.66, +6.99 and -3.14 ps on average at tt, ss and ff, worst 16, 24 and 19.5 ps (8 ps is the budget); at tt one STOP 11 ps after a P0 edge launched a second STOP_F (single runs on 56a99fc) | select |
| Arbiter, 0.1 ps input | 224 ps at tt, 191 ps at ff, 296 ps at ss 0.1 ps above a 0.28 ps offset; drawn (extracted): 359, 472 and 313 ps | arbiter |
| Charge pump and PFD | UP/DN mismatch 2.4% at tt, 1.8% at ss, 3.9% at ff; reset pulse 97, 143 and 74 ps (single runs on 9c127d5) | pump |
| Converter at ss with the drawn line cells (extracted; a scratch configuration, signoff/dline.toml's cells with bench intervals) | every interval converts, reference code 96, errors -13.44 to +1.28 LSB: the drawn line settles at VC 1.25 V, about 0.19 V above the schematic line, and the schematic Vernier cells run at that VCTRL; the model's part of the bench stopped there, its fast loop without an edge in lap 2 (single run on 56a99fc) | intervals |
| Transfer at ff with the drawn core and line cells (extracted; a scratch configuration, signoff/vcore.toml's cells with bench transfer) | worst error 2.74 LSB, one backward step (207 then 206), no missing coarse code (single run on 56a99fc) | transfer |
| Drawn Vernier cell at tt (extracted) | pulse 580 ps near Td = 240 ps against 445 ps, fires once per edge from VCTRL = 1.1 V up | vcell |
| Crossings of the supply and temperature box (`make crossings`) | doc/crossings.md: the DLL locks at nine of ten crossings, the Vernier cell meets its band at all ten | cell, vcell, bias, follower, pump, arbiter, lock |
| Mismatch, 10 fixed-seed samples at ss and ff | doc/mismatch.md: a Vernier cell's delay sigma 8.0 and 3.3 ps, an arbiter's offset sigma 3.2 and 1.55 ps | vcell, arbiter, select, vernier |

## CPU time

Every bench prints the CPU time of its own ngspice runs (cpu_min and cpu_longest_run_min), and
`make test` ends with a table of them (`python3 -m banvern.cpu build/signoff/banvern`). The
converter benches of a corner share one settling: the first to get there settles the DLL from a
replica estimate in 35 to 47 cycles rather than running 200 ns from power-up and probes where VPR
settles, and the others read its result. Every converter run starts VPR at its settled level, puts
its first START 8.5 to 12.5 ns after reset rather than 40 ns, and packs conversions 6 ns after each
STOP in runs of up to 210 ns, each with its own 2 ns reference. The 6 ns come from the logic's two
conversion records, with which bench deadtime converts correctly at every corner when START comes
4 ns after the STOP of a 4 ns interval and the next interval is 5.37 ns (a second STOP that comes
before the front end has re-armed is lost, doc/design.md); with one record a START was lost for
about 11 ns after STOP, and the benches waited 13 ns. At 6 ns a transfer point costs about 11 ns of
simulation instead of 17.5. Each run also pays about 7 CPU-minutes before its own conversions (the
models' expansion, its first 10 ns, its reference and its tail), so the eight intervals and the
transfer's 32 points take two runs a corner, bench ripple's eight phases and bench deadtime's three
pairs one, and bench stops runs its two cases side by side. Runs wait for a machine-wide slot,
settling runs first, then the longest.

The CI run on a clean clone of ea540c0 ran the same plan (and the model's STOP gate deck) in
3,767 s and 460.7 CPU-minutes (banvern 401.2, dline 22.2, vcore 37.3, longest run 25.8), about 2.1
times slower than the run below, over the budget (cpu-budget in signoff/pending); the table gives
that run's figures (all runs of each bench and its longest single run, CPU-minutes).
The CI run on a clean clone of e9d02f1 took 1,744 s, against the 60 minutes budgeted, and the
sign-off of signoff/banvern.toml came to 187.3 CPU-minutes, with signoff/dline.toml at 9.5 and
signoff/vcore.toml at 14.9 beside it: 211.7 in all, within the budget of 300 but over the goal
of 200, and no run over 11.4 CPU-minutes. The machine of that run was about 3.3 times faster than
the one of the CI run on 7e41727, which took 6,134 s and 643.7 CPU-minutes for signoff/banvern.toml
with the same plan of runs (a model run took 0.6 CPU-minutes against 2.0 there). The CI run on a
clean clone of 4897cca, with a settling in every bench, runs of up to 130 ns and a run for each
dead-time gap, took 7,693 s and 801.8 CPU-minutes on that slower machine.

| Bench | tt | ss | ff |
|---|---|---|---|
| intervals, 2 runs and the model's block runs | 43.6, longest 21.9 | 38.0, longest 19.0 | 48.5, longest 24.1 |
| transfer, 2 runs | 47.1, longest 24.1 | 40.9, longest 20.7 | 50.0, longest 25.8 |
| ripple, 1 run | 14.0 | 12.9 | |
| deadtime, 1 run | 9.9 | 9.2 | 10.6 |
| power, 1 run | 12.7 | | |
| stops, 2 runs side by side | 8.1, longest 5.1 | | |
| model, 11 runs a corner with the samples | 11.9 | 10.1 | 10.0 |
| cell | 2.5 | 2.1 | 2.3 |
| vcell | 1.7 | 1.6 | 1.7 |
| lock | 2.3 | 1.9 | 2.2 |
| logic (no corner) | 0.6 | | |
| bias, follower | not logged (the table reads 0.0) | | |
| planted faults (model at three corners, two logic runs) | 4.4 in all | | |
| dline: lock, power (drawn line cell) | 2.6 and 15.2 | 2.1 | 2.4 |
| vcore: vernier (drawn core) | 12.5 | 11.3 | 13.5 |

The settling counts in the bench that ran it. signoff runs its own rows after the specification's,
so bench stops starts last, after the model's 33 runs; its longer run (65 ns) took 5.1
CPU-minutes in the run on ea540c0. A converter run cost 10 to 12 CPU-seconds a simulated ns at 1,585 transistors on the slower machine,
so the rest of the cut has to come from leaner cells; cpu-budget in signoff/pending has the
figures.

Looser simulator tolerances are not the way out. ngspice's charge tolerance at ten times its default
(chgtol=1e-13 C) cut a converter run's analysis about three times, and a whole sign-off on a clean
clone of b396af8 with it came to an estimated 500 to 600 CPU-minutes from the benches that finished, but there bench lock read a static
phase error of 10.5 ps at ss against 1.4 ps, stopped at ff on a time step too small, and the ss
codes moved by up to 12 LSB at the Vernier's lap-boundary jumps (that run was stopped after 47
minutes). Device bypass saved about 25% and moved the ss phase error to 0.75 ps. ngspice itself
runs the converter decks at a truncation tolerance of 1 rather than its default 7, because they hold
XSPICE devices (the logic); xtrtol=7 cut a run's analysis by about 40% but moved codes by up to
3 LSB (intervals at tt 3.32 LSB against 1.52, on copies of 4897cca). Each converter run also spends
65 to 80 CPU-s expanding the kit's models. The trials are in doc/design.md (Simulation notes).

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
(banvern.toml for the converter, with vcore.toml for the drawn core and dline.toml for the drawn line
cell beside it), prints the CPU time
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
