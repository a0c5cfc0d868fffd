# Banvern design

This document explains the schematic of Banvern as it stands: the blocks, how an interval becomes
a code, and the choices behind the sizes. It assumes the architecture of the specification and of
the reference paper, "A 15b, Sub-10ps Resolution, Low Dead Time, Wide Range Two-Stage TDC"
(sections II.B to II.E). Figures quoted here come from schematic simulations with the bench and
corner named beside them, at the typical corner (tt, 1.8 V, 27 C) where none is named. Mismatch and
layout come later.

## How a conversion works

The 1 GHz clock drives a P0 cell and four more cells, and the DLL locks the fourth cell's edge (P4)
to the next P0 edge, so each cell delay Td is 250 ps, one slot. A cell's own pulse is shorter than
a slot, so each phase Pi is a latch set by cell i and cleared by cell i + 2, a square two slots
wide, and everything that samples or is clocked by a phase uses the latch output.

START is issued on a clock edge, about 300 ps before its own P0 edge t0, and is sampled by P1. The
logic takes START's P0 count from the DIVQ counter copy at that moment. STOP first passes the STOP
gate, which lets through only the first STOP after START. The gated STOP clocks four samplers on
P0 to P3 and the replica flop, and it captures both DIV counter copies in the logic.

The slot s of STOP is the phase that is high while the next one is low. The selector flop of phase
j = s + 3 has that slot's enable on its D input and launches STOP_F on its own rising edge, two slots
after the first phase edge that follows STOP. The replica flop, clocked by STOP, launches START_F
through two cells. STOP_F - START_F is therefore Δ, the time from STOP to the next phase edge, in
(0, 250 ps].

START_F and STOP_F are injected into the slow and fast loops of the Vernier. Each stage's fast cell
is T_RES faster than its slow cell, and the arbiter at each stage samples the fast pulse on the slow
edge. The first stage n (1 to 16, counting laps) at which the fast edge has caught up gives f = n.
The decision (VDONE) clears the loop enables, which re-arm the arbiters and lap counters only when
the next conversion is injected, and a short ARMB pulse re-arms the samplers and selector.

The logic forms

    CODE = 16 (N - 2) - f,  N = 4 (m_stop - m_start) + s + 3

where m is the P0 count from the trusted counter copy. The code clips at 0 and 4095 with OVF set.
An interval T reads about T / 15.625 ps - 19, so 64 ns lands near 4077.

## Blocks

| Block | Ports | Job |
|---|---|---|
| tdc_dcell | VDDA VSSA IN OUT VP | Edge-triggered pulse-generator delay cell, starved by a PMOS source |
| tdc_cbias | VDDA VSSA VCTRL VP | Starving bias of a group of cells: VCTRL to the cells' PMOS gate voltage |
| tdc_cbias_fast | VDDA VSSA VCTRL VP | The same for the Vernier's fast cells, with a larger current |
| tdc_plat | VDDA VSSA S R OUT | Phase latch: set by one cell, cleared by the cell two slots later |
| tdc_gload | VDDA VSSA IN | Dummy load of one small gate input |
| tdc_inload | VDDA VSSA IN | Dummy load of one delay cell input |
| tdc_bias | VDDA VSSA NBIAS PBIAS | Beta-multiplier reference with start-up, 10 uA unit |
| tdc_div2 | VDDA VSSA CLK RSTB Q QB | TSPC divide-by-two of P0 (DIV) |
| tdc_pfd | VDDA VSSA REF FB EN UP UPB DN DNB | Tri-state PFD, cleared while EN is low |
| tdc_dllen | VDDA VSSA REQ NBIAS VCTRL CLK RSTB EN | DLL enable: the logic's request, held off until the bias runs and VCTRL is at its fast end, retimed by DIV |
| tdc_cp | VDDA VSSA UP UPB DN DNB NBIAS VC RSTB | 23 uA charge pump, 0.66 pF MIM loop capacitor, VC held at VDDA in reset |
| tdc_follower | VDDA VSSA VIN VOUT NBIAS | Five-transistor OTA follower, VC to VCTRL |
| tdc_sampler | VDDA VSSA D CLK RSTB Q | TSPC flip-flop with clear, for STOP, START and DIVQ sampling |
| tdc_gate | VDDA VSSA START STOP CLRB STOPG | STOP gate: opened by START, closed by the first STOP or CLRB |
| tdc_select | VDDA VSSA STOP P0..P3 S0..S3 ARMB SEL0..SEL3 REPQ REPIN MSEL MREP | Slot enables, selector flops, replica flop, both merges |
| tdc_arbiter | VDDA VSSA SLOW FAST RSTB Q | Stage decision with matched inputs |
| tdc_lapreg | VDDA VSSA CLK DUM RSTB L0 L1 CARRY | Two-bit lap counter and sticky carry; DUM is its twin load for the fast cell |
| tdc_vctl | VDDA VSSA RSTB INJS INJF FBS FBF ARB0..ARB3 CARRY HEADS HEADF VDONE ARMB ENS | Loop heads, loop enables, VDONE and ARMB |
| tdc_load | VDDA VSSA IN | Dummy gate load of one flop clock input |

The levels tdc_line (P0 cell, line and phase latches), tdc_dll, tdc_vernier and tdc_top
instantiate these, and tdc_logic wraps the conversion
logic (rtl/tdc_ctrl.sv) in d_cosim behind kit buffers on every input and on the two outputs that
drive transistors (DLL_EN and GATE_CLRB).

## The delay cell

A group of cells shares one starving bias (tdc_cbias): an NMOS on VCTRL feeds a low-threshold PMOS
diode, and each cell mirrors that current into its node x with its own PMOS source. While the cell
waits, the source current flows to ground through a small dump device, so the source never
switches. A rising IN pulls the go latch low, the dump lets go, and x rises at the starved rate. A
6 um NMOS, whose gate is most of the timing capacitance, pulls node a down once x passes about
0.6 V, and a 12 um PMOS drives OUT high. Three gate delays later the reset pulse pulls x back to
ground, restores a and gb, and clears the arm latch, which is set again only once IN is low. The
cell therefore fires once per rising edge, whatever the input width.

The ramp runs upward on purpose. A falling x, discharged through NMOS switches, slowed where it met
the switches' source level near 0.8 V, and a PMOS detector cannot switch above that in sky130
(doc/failures.md has the history). Rising from ground, x crosses the NMOS detector's threshold well
before the source runs out of headroom.

The pulse is short (about 250 ps at tt, 370 ps at ss and 210 ps at ff, bench cell), so a cell
resets and re-arms inside one period at every VCTRL the follower gives above the firing limit. The
phases get their two-slot width from the phase latches instead. Bench cell fits Td against 1/I at
each corner: the unstarved part t_u is 49 ps at tt, 50 ps at ss and 52 ps at ff. Its spread of
3 ps over the corners, and 9 ps over the crossings (doc/crossings.md), keeps T_RES nearly fixed, but t_u itself is twice the 25 ps aimed at, and
the starving current at lock is about 55 uA against 20 to 35 uA. Both stand in signoff/pending.

Every cell drives a cell input and three small gates: in the line the set input of its own latch,
the clear input of the latch two slots back and dummies, in the Vernier an arbiter input, a lap
counter input or its dummy, and dummies. The line's last cell gets a dummy cell input (tdc_inload).

The fast Vernier cells are the same cell on tdc_cbias_fast, whose NMOS is 8.71 um wide against
8 um. With t_u near 50 ps, T_RES is about (250 ps - 50 ps)(1 - 8 / 8.71) = 16 ps.

## Vernier details

The loop heads pass either the injected edge or, while the loop is enabled, the fed-back edge. The
slow loop's enable also clears the arbiters and lap counters, so pulses still circulating after a
decision cannot disturb the next conversion.

Two lap counters run, on slow cells 4 and 2. The first steps on the slow edge of stage 4, one slot
after stage 3's and on stage 4's own, while an arbiter can take most of a slot to resolve, so
stages 3 and 4 read the second counter (one lap ahead there) and stages 1 and 2 read the first. A
Δ = 6 ps sweep at tt read f = 3 for two intervals that should have given 15 when stage 3 still read
the first counter. Each counter buffers its clock through one small inverter and has a twin input (DUM) of the
same size on the matching fast cell.

The arbiter is symmetric: each input drives one small NAND (with RSTB), whose output switches on a
3 um pfet into a ratioed latch of low-threshold nfets, so the decision falls where the two edges
coincide without a trimmed dummy. The latch plateau stays in strong inversion, which keeps the
regeneration time constant near 13 ps at the typical and slow corners. A latch node is cleared only
once both inputs are low, so a SLOW decision holds when the slow pulse ends first. A threshold
filter between the two latch nodes sets a sticky Q, cleared by RSTB. Bench arbiter drives it like
the Vernier, with a lap in which SLOW wins before the lap under test.

Two arbiters can decide within tens of picoseconds of each other when one resolves late. The
logic therefore takes f as the lowest 4 L + n over the arbiters that fired within one decision,
each with the lap it captured on its own edge, not from the first one to fire.

## DLL start-up

During reset the pump holds VC at VDDA, the fast end, and the PFD is cleared. EN must then open the
PFD just after a P0 edge, while the line is still shorter than a period, so that the first edge it
sees is P4 of that cycle and the line only slows down. Opened while the line is longer than a
period, the PFD takes P4 for a late edge and holds VC at the fast end, or the loop settles on two
periods.

The logic raises its DLL_EN request on the eighth DIV edge after reset, and nothing ties that to
the bias or to VCTRL. On a cold start the line, and with it DIV, starts running while the follower
is still slewing VCTRL (about 30 ns at tt once the bias runs), so
the request can come while the line is still longer than a period. The request therefore passes
tdc_dllen, which holds EN low until three things are true: REQ is high, the bias carries current,
and VCTRL has reached the fast end. A tdc_sampler clocked by DIV, which rises just after a P0 edge,
then raises EN, and RSTB clears it.

| Device | Size (W/L, um) | Job |
|---|---|---|
| Reference pull-up on the ready node, gate at VSSA | p 0.5/5 | 1.5 uA (ss) to 4.2 uA (ff) against the stack |
| VCTRL sense, top of the stack | n 0.5/10 | Conducts more than the reference only near the top of VCTRL |
| Bias sense, bottom of the stack, gate at NBIAS | n 2/2 | One bias unit, off until the bias runs |
| Hold, across the VCTRL device, gate at ready | n 0.42/0.15 | Snaps the node and holds it while VCTRL falls to lock |
| Request pull-up, gate at REQ | p 0.42/0.15 | Holds the node high while REQ is low |
| Inverter, ready node to ready | n 0.42, p 0.84 | Gain and polarity for the sampler |
| tdc_sampler | 16 devices | Retiming by DIV, cleared by RSTB |

The VCTRL device against the reference is a ratioed inverter with VCTRL as its input. Its threshold
therefore moves with VDDA, and a slow or fast process moves the n and p thresholds together, which
largely cancel. The follower's top sits below VDDA by the follower's own drop and by the droop of
VC while VCTRL slews, so the threshold is set about 0.4 V below VDDA.

| Corner | VCTRL threshold | Follower top, VC at VDDA | Bias current at which ready can fall |
|---|---|---|---|
| tt 1.8 V 27 C | 1.36 V | 1.69 V | 4.1 uA |
| ss 1.62 V -20 C | 1.17 V | 1.42 V | 4.0 uA |
| ff 1.98 V 85 C | 1.58 V | 1.91 V | 4.7 uA |

The thresholds come from a slow ramp of VCTRL with the bias running, and the bias current from a
ramp of the current into a unit diode with VCTRL 0.15 V below VDDA. Ready rises 5 to 7 ns after
VCTRL passes VDDA - 0.45 V on a 30 ns slew, and EN follows on the next DIV edge. Once the node is
low the block draws the reference current alone, and while it waits the sampler's clocking adds
about 7 uA. While REQ is low the request pull-up fights the stack, at most one bias unit, which
happens only in reset and for the 8 DIV cycles after it.

The request pull-up holds the node high rather than opening the stack, because an NMOS switch in the
stack set the hold through charge sharing as soon as REQ rose (doc/failures.md has the history).

A threshold on VCTRL cannot tell how fast the line is. A cell that is slower than a period even at
the top of VCTRL still gets an open PFD, which is why bench lock prints the line delay at the
instant EN rises (pfd_open_4td_ns). It is taken P0 to P4 by following one edge through the four
cells, because pairing P0 and P4 edges by time takes an older P4 edge while the line is longer
than a period. The same follow-through is checked at the end of the run, so a line locked to two
periods fails instead of reading as locked.

A reset must last long enough for the pump to pull VC to VDDA (about 0.3 ns). A shorter pulse
leaves VCTRL below the threshold after the request, and EN then stays low.

## Simulation notes

Every bench uses KLU and an explicit largest step of 20 ps, and `rshunt=1e9`: a 1 GOhm shunt on
every node leaks under 2 nA, far below any bias current here, and lets the operating point converge
in seconds instead of half a minute through source stepping. Starting a transient with `uic` is not
usable here, because the starving devices' drains jump to several volts at t = 0.

Every run integrates with Gear's method (`method=gear` in the configuration's spice options). With
the trapezoidal rule the DLL settling run at tt and bench lock at ss stopped on "timestep too small"
at 131 and 212 ns, on nodes that only carried a constant source, and the same runs complete with
Gear.

Whole-converter benches first run the DLL alone from power-up for 200 ns at the same corner and then
start the converter with its loop capacitor at that settled VC and a 5 ps reset, so the DLL starts
at its locked delay. VCTRL stays below the threshold of tdc_dllen there, so EN stays low and the
loop capacitor holds VC with the PFD shut. Over 150 ns it moves by under 1 mV at tt and by about
6 mV at ff, where the reset switch leaks at 85 C. The reset is that short because the pump pulls VC up
while RSTB is low, by 6 mV at tt and 12 mV at ff for 5 ps with 5 ps edges, against 43 and 78 mV for
50 ps. Acquisition from power-up is the subject of bench lock. The converter, at about 1200
transistors, costs about 4 s of CPU per simulated nanosecond at typical, and each of its runs holds
about 1 GB of memory. A signoff run starts every bench at every corner at once, so the converter
runs take machine-wide slots (one per core, and no more than the memory holds at 1.5 GB a run) and
wait for a free one; the first whole run without them exhausted the memory.
