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

RESULTS_TABLE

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
