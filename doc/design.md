# Banvern design

This document explains the schematic of Banvern as it stands: the blocks, how an interval becomes
a code, and the choices behind the sizes. It assumes the architecture of the specification and of
the reference paper, "A 15b, Sub-10ps Resolution, Low Dead Time, Wide Range Two-Stage TDC"
(sections II.B to II.E). Figures quoted here come from schematic simulations with the bench and
corner named beside them, at the typical corner (tt, 1.8 V, 27 C) where none is named. Mismatch
comes later, and so does the layout of everything but the Vernier core.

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

The DIV copy counts rising DIV edges. The DIVQ copy does not count on its own: on each rising DIVQ
edge it takes the DIV count that was read on the falling DIVQ edge before, plus one. The line can
leave reset with P2 high, so that DIVQ misses the first DIV pulse, and two separate counters would
then disagree by one for good (a 128 LSB error in half of the slots, seen at ss).

## Blocks

| Block | Ports | Job |
|---|---|---|
| tdc_dcell | VDDA VSSA IN OUT VP | Edge-triggered pulse-generator delay cell, starved by a PMOS source |
| tdc_vcell | VDDA VSSA IN OUT VP | Vernier delay cell: tdc_dcell with its output held for 1.6 to 2.2 Td |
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

The Vernier uses tdc_vcell, the same ramp, detector and latches with its output held longer.
An arbiter only decides correctly while the slow pulse is still high when the fast edge arrives, and
the fast edge can come up to a slot late (Δ reaches about 270 ps once the selector and replica paths
and a STOP at a phase edge add up). With the line cell's 200 ps pulse at ff, a fast edge 53 ps after
the slow pulse ended won stage 1 (doc/failures.md). In tdc_vcell the core resets from a through its
own inverter, three gate delays as in the line cell, while OUT stays high until a small starved
ramp, released by OUT, has crossed an inverter threshold. The ramp takes its current from VP
(0.8 um against the source's 6 um) through a switch at its drain, so the pulse follows Td and no
current flows between pulses: 445, 547 and 392 ps at tt, ss and ff near Td = 250 ps (bench vcell),
inside the band from Td + 100 ps to 3 Td - 100 ps. The line keeps
the short pulse, because a phase latch's set pulse must end before its clear pulse two slots later
starts.

The fast Vernier cells are tdc_vcell on tdc_cbias_fast, whose NMOS is 8.675 um wide against
8 um. With t_u near 50 ps, T_RES is about (250 ps - 50 ps)(1 - 8 / 8.675) = 15.6 ps, and the width
was trimmed on bench vernier at tt: with 8.71 um T_RES read 16.95 ps at tt, 15.65 ps at ss and
17.17 ps at ff, a spread that no single width brings inside 15.6 to 16.4 ps.

## Vernier details

The loop heads pass either the injected edge or, while the loop is enabled, the fed-back edge. The
slow loop's enable also clears the arbiters and lap counters, so pulses still circulating after a
decision cannot disturb the next conversion.

Two lap counters run, on slow cells 4 and 2. The first steps on the slow edge of stage 4, one slot
after stage 3's and on stage 4's own, while an arbiter can take most of a slot to resolve, so
stages 3 and 4 read the second counter (one lap ahead there) and stages 1 and 2 read the first. A
Δ = 6 ps sweep at tt read f = 3 for two intervals that should have given 15 when stage 3 still read
the first counter. Each counter buffers its clock through one small inverter and has a twin input (DUM) of the
same size on the matching fast cell. The second clock stage is a NAND with the clear, so the flop
clocks rest high while the counter is cleared, which is most of the time. With the clock resting
low, each flop's precharge fought its clear, 0.94 mW a counter.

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

## Phase detector and charge pump

The PFD has one dynamic flop on each input, and a NOR of the two outputs resets both. Each pump
source runs all the time and is steered by two switches, a main one to VC and a dummy one to vx,
which a unity-gain buffer holds at VC. UP's pair takes UP on the dummy and UPB on the main switch,
DN's pair takes DNB and DN, so on each side the dummy lets go one stage before the main switch
takes over.

With the inputs in phase the pump must deliver equal UP and DN charge, and at 1.62 V it did not.
Two causes showed on the waveforms of bench pump at ss and -20 C:

- The buffer's mirror was a standard PMOS diode, about 1 V below VDDA there, which left the input
  device in triode once VC passed 1.05 V. vx then sat 7 mV below VC at 1.05 V and 60 mV below at
  1.2 V, and the switch nodes su and sd shared charge with VC on every steering edge.
- Both UP switches were off for about 40 ps at the start of each pulse. UP's dummy lets go when
  UP passes about 0.6 V, early in its rise, and UPB followed a full stage later. su rose from
  1.17 to 1.27 V in that gap, and UP delivered less charge than its pulse width implies.

The mirror is now a low-threshold PMOS at L = 4 um, and UPB's inverter pulls down at W = 3 um
against a 1 um pull-up, so it switches early. That alone moves charge toward UP at 1.8 and 1.98 V
as well, so DN's last inverter pulls down at W = 0.5 um and DN's main switch opens a little later.
The net charge still depends on the corner, and the results below are the present balance rather
than a cancellation by construction.

| Corner | Phase error before (ps) | Phase error now (ps) | Lock (cycles) |
|---|---|---|---|
| tt 1.8 V 27 C | 0.9 | 4.0 | 102 |
| ss 1.62 V -20 C | 21.7, not locked | 1.4 | 165 |
| ff 1.98 V 85 C | 0.5 | 10.1 | 77 |
| ss 1.62 V 85 C | 18.7, not locked | 10.4 | 146 |
| ff 1.62 V 85 C | 15.7, not locked | 6.8 | 112 |
| tt 1.62 V -20 C | 17.3, not locked | 2.5 | 136 |
| tt 1.62 V 85 C | 12.9, not locked | 5.3 | 129 |

Phase error is P4 against the next P0 edge over the last 20 cycles of bench lock, schematic. Where
the line did not lock, the bench prints no figure, and the value given is the same mean taken from
its edge file.

Note that the PFD must re-arm quickly after EN rises. EN comes just after a P0 edge, and with the
line at its fast end at tt, P4 is low only from about 240 to 475 ps after that edge, so the reset
must fall and the DN flop precharge within that window. A faster reset, with yu's pull-up
at 8 um and xu's pull-down at 4 um, made the flops miss that P4 edge. The PFD saw P0 first, and
the line stayed at its fast end. Any change to the reset path should be checked with bench lock at
every corner, not with bench pump alone.

## Vernier core layout

The Vernier core tdc_vcore holds the four slow cells, the four fast cells and the four arbiters of
the Vernier. Its loop heads, lap counters, starving biases and dummy gate loads stay around it in
tdc_vernier. The layout is drawn by a short klayout.db script (`make layout` writes
build/layout/tdc_vcore.gds) and is judged by its own configuration of kind analog.

| Port | Connection |
|---|---|
| VDDA, VSSA | Supplies |
| HEADS, HEADF | Inputs of s1 and f1, from the loop heads |
| VPS, VPF | Starving gates of the slow and the fast cells |
| ENS | RSTB of the four arbiters |
| S1 to S4, F1 to F4 | Output of slow and fast cell k, into cell k + 1 and arbiter k |
| ARB0 to ARB3 | Q of arbiters 1 to 4 |

![tdc_vcore](vcore_layout.png)

The ten delay cells form one row in the order dummy, s1, f1, s2, f2, s3, f3, s4, f4, dummy, all in
the same orientation, so a slow cell and its fast partner have the same neighbours and sit on
nearly the same spot of any process gradient. The end dummies have their input at VSSA and their
source gate at VDDA, which keeps them from firing or drawing current. Each arbiter is placed under
its own pair, and the stage nets run in a met2 channel between the two rows.

Both cells are drawn the same way, as one row of single-gate devices with every terminal on its
own met1 column up to a met2 track above the devices. Complementary devices sit side by side and
each run of pfets has its own well, so the delay cell's nets stay short. The cell runs from the go
and arm latches through the pulse timer to the x and a stages. A first cut with all nfets on one
side and all pfets on the other put 16 fF of wire on rst and 14 fF on rstb, which stretched the
reset pulse to 550 ps, and the cell then fired on every other 1 GHz edge. The 12 um output pfet is
two 6 um devices in parallel, and every other size is the schematic's. The timing node x takes the
track nearest the devices, where its wiring is 3.6 fF, against 6.2 fF on the fourth track.

The arbiter's two halves mirror each other about XMNF and XMNM, with sb and fb each between their
latch node and a free track, so that the two inputs see nearly the same wire. Drawn at first in two
plain runs, its sb and fb differed by 1 fF and o1 and o2 by 0.9 fF.

Stages k and k + 2 share a channel track, and a VDDA shield runs between every slow and fast track.
S_k and F_k switch within picoseconds of each other when the arbiter decides, so any coupling
between them moves the decision. Without the shields, S1 and F1 were coupled by 6.2 fF. Each
arbiter is placed with its FAST input right below the fast cell's output, which gives S_k and F_k
the same length of channel wire.

| Figure (signoff run, checks drc, lvs and pex) | Value |
|---|---|
| Core | 381.65 x 33.71 um, 12,865 um2 |
| Delay cell, arbiter | 37.7 x 11.6 um, 39.0 x 13.9 um |
| DRC (KLayout deck and Magic's full rules), LVS | clean, 348 devices and 19 ports match |
| Wiring capacitance of the core, of one delay cell, of one arbiter | 1,216 fF, 68.5 fF, 74.1 fF |
| S1, S2, S3 against F1, F2, F3 | 24.6, 24.5, 24.7 fF against 24.9, 24.6, 24.9 fF |
| S4, F4, inside the core | 13.9 and 10.6 fF |
| Arbiter sb, fb and o1, o2 | 7.0, 7.5 fF and 7.0, 7.1 fF |

Note that a stage node carries about 25 fF of wire in the core, where the schematic assumed 10 fF.
S4 and F4 leave the core for the loop heads and a lap counter, so their outside wiring comes on top
of the figures above.

The core was drawn with the line cell, before the Vernier moved to tdc_vcell, and tdc_vernier does
not instantiate it yet, so no converter bench simulates it. The drawn cell is much slower than the
schematic one, because the starved ramp charges x and each fF there adds about 14 ps. A chain of four extracted cells, each with 10 fF outside, gives
Td = 346 ps at VCTRL = 1.013 V and 275 ps at 1.10 V (tt), where the schematic cell gives 248 and
196 ps. The reset pulse is 392 ps, against 254 ps, and the cell still fires on every 1 GHz edge.
With drawn cells in the replica line too, the servo of bench vernier sets VCTRL to 1.14 V for
250 ps, against 1.02 V with schematic cells.

Bench vernier at tt was run on copies of its deck with drawn parts swapped in, and once on the
same sources with none. The drawn delay cell keeps the transfer clean, but the drawn arbiter does
not. With it, codes read one high for Δ up to 24 ps, two codes near 80 ps read 1, and decisions
above 200 ps are lost, so the arbiter's layout is the open item before T_RES can be signed off on
the core.

| Parts drawn (extracted), the rest schematic | T_RES (fit) | Largest Δ decided | Backward steps |
|---|---|---|---|
| None | 15.7 ps | 252 ps | 1 |
| None, with 28 fF of stage wire in place of 10 fF | 16.2 ps | 246 ps | 4 |
| Delay cells in the line and the Vernier | 15.0 ps | 252 ps | 2 |
| Delay cells and arbiters | 13.7 ps | 216 ps | 3 |
| tdc_vcore, with the line still schematic | 23.2 ps | 264 ps | 5 |

In the last case the line sets VCTRL for schematic cells, so the drawn Vernier cells run slow and
T_RES grows with them.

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

A deck run by hand must see the configuration's ngspice settings, which signoff writes into a
.spiceinit of its own (HSPICE compatibility mode among them), for example with SPICE_USERINIT_DIR
pointing at a copy. Without them the same deck starts the line in another state and can give
other codes.

Each converter bench prints cpu_min, the CPU time of all its ngspice runs, and
cpu_longest_run_min, and `make test` ends with a table of them from the run folders.

The converter benches beyond the intervals and the transfer sweep:

| Bench | What it does |
|---|---|
| transfer | STOP stepped 125 ps at a time across one DIV period (both DIV phases), and one LSB at a time through every fine code of one slot |
| stops | a 10.37 ns interval converted clean, then again between a stray STOP 24 ns before START and a second STOP 3.25 ns after the first (tt) |
| divedge | STOP stepped by 10 ps through the 200 ps around the DIV edge, in cycles of both DIV phases |
| deadtime | a conversion, then START on ever earlier clock edges after its STOP |
