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

The logic keeps two records of a conversion. A START goes to the free record and a STOP to the
record that waits for one, and the selector and Vernier edges follow their STOP's record. The
DIV-domain control needs two DIV edges to bring a record's flags across and one more cycle to clear
it, about 11 ns after STOP in the worst case, and with a single record a START inside that time was
lost (bench deadtime read 13 ns). With two, the next START can come as soon as the Vernier has
decided and ARMB has re-armed the front end. A START that comes while the last one still waits for
its STOP, or while both records are full, is lost and flagged with MISS on the next VALID, and the
STOP that follows then ends the earlier conversion. A STOP that comes after its START but before
ARMB has re-armed the front end from the conversion before is lost too. After a four-lap (f = 16)
conversion the Vernier decides several nanoseconds after STOP, so a short interval started soon
after that STOP can end inside the re-arm: its record then waits until its range times out and
gives 4095 with OVF, and since the logic reads only the oldest record, the conversions in that
time are delayed or lost with MISS. Bench deadtime measures only a 4 ns first interval and a
5.37 ns second one, whose STOP always comes after the re-arm. A record is free again one DIV cycle after its
VALID is formed, up to about 15 ns after its STOP, so a third START that comes sooner than that
after the first STOP finds both records full. The converter benches never do that: with the 2 ns
reference first and conversions 6 ns apart, the third START comes at least 15 ns after the first
STOP. A STOP that comes when no record waits goes to
the free record: it belongs either to a START whose START_Q it beats (intervals under about 0.6 ns)
or to nothing, and the stray count drops it after four DIV cycles.

The DIV copy counts rising DIV edges. The DIVQ copy does not count on its own: on each rising DIVQ
edge it takes the DIV count that was read on the falling DIVQ edge before, plus one. The line can
leave reset with P2 high, so that DIVQ misses the first DIV pulse, and two separate counters would
then disagree by one for good (a 128 LSB error in half of the slots, seen at ss).

## Blocks

| Block | Ports | Job |
|---|---|---|
| tdc_dcell | VDDA VSSA IN OUT VP | Edge-triggered pulse-generator delay cell, starved by a PMOS source |
| tdc_vcell | VDDA VSSA IN OUT VP | Vernier delay cell: tdc_dcell with its output held for 1.6 to 2.2 Td |
| tdc_vcore | VDDA VSSA HEADS HEADF VPS VPF ENS S1..S4 F1..F4 ARB0..ARB3 | Drawn Vernier core: four slow and four fast tdc_vcell and the four arbiters |
| tdc_cbias | VDDA VSSA VCTRL VP | Starving bias of a group of cells: VCTRL to the cells' PMOS gate voltage |
| tdc_cbias_low | VDDA VSSA VCTRL VP | The same for the two replica cells and the launch cells, at a sixth of the current |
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

The reference branch of each bias runs at the cells' own current, about 55 uA. The replica and launch
cells take their VP from tdc_cbias_low, a copy at a sixth of that current, which saves 0.08 mW. Its
NMOS keeps W = 4 um and takes the ratio in L, and its diode is five cell sources in series, so that
VP follows the cells' threshold at every corner. The line keeps its full branch, because its VP lies
inside the DLL loop and settled too slowly at a sixth of the current, and so do the Vernier's two
biases, because the copy bent the fast/slow current ratio at ss (doc/failures.md).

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
own inverter after three gate delays (the line cell now resets after one), while OUT stays high until a small starved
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

Bench vernier takes each stage's gain in each lap from one more conversion, START_F at 1 ns and
STOP_F 290 ps later, past 16 T_RES at every corner, so the carry ends it after four laps. That run
uses a 2 ps largest step and reltol 1e-4, because at the sweep's 10 or 20 ps step the edges move
by up to 1 ps and the gains scatter from 13.0 to 16.9 ps. On 734b17b the first lap's gains match
the later laps' within 0.18, 0.49 and 0.26 ps a stage at tt, ss and ff. At ss the first lap gains
about 0.3 ps more, because a cell that fired a lap earlier still has its detector node a about
60 mV below VDDA: OUT's fall couples into a just after XMPRA has let go, and the 0.42/0.3 um
pull-up restores it slowly. The head paths differ by about 43 ps between the injected edge
(inverter) and the fed-back one (NAND), but equally in both loops.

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

The logic raises READY 128 DIV cycles after RSTB is released (256 ns once the line runs), and
conversions start after READY; a VALID before it is not a conversion. READY gates nothing. The START
sampler's clear is tied high, so once the line starts to run after power-up it can give a START_Q
edge with no START. The logic takes that edge as a conversion and ends it with 4095 and OVF when its
range times out, and by its two-record rules a START in that time is lost and its STOP closes the
phantom record.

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

Note that the PFD must re-arm quickly after EN rises. EN comes about 190 ps after a P0 edge at tt,
and with the line at its fast end P4 is low only from about 200 to 420 ps after that edge, so the
reset must fall and the DN flop precharge within that window. A faster reset, with yu's pull-up
at 8 um and xu's pull-down at 4 um, made the flops miss that P4 edge. The PFD saw P0 first, and
the line stayed at its fast end. The line cell with its one-stage reset made the window shorter
still, and the flops missed it again until their arming pfets went from 1 to 2 um (doc/failures.md).
Any change to the reset path, the line cell or the enable should be checked with bench lock at
every corner, not with bench pump alone.

## Vernier core layout

The Vernier core tdc_vcore holds the four slow cells, the four fast cells and the four arbiters of
the Vernier, all drawn. tdc_vernier instantiates it, and its loop heads, lap counters, starving
biases and dummy gate loads stay around it there. The layout is drawn by a short klayout.db script
(`make layout` writes build/layout/tdc_vcore.gds, and the line cell tdc_dcell beside it) and is
judged by its own configuration of kind analog, which also runs bench vernier on the extraction.
The line cell tdc_dcell is drawn in two rows, its nfets under its pfets with a met2 channel
between them. The devices of a net share one run of diffusion, XMN1, XMP2 and XMPS are folded into
fingers, and a run of gates on one net shares a poly bar. Each row's columns end in their own half
of the channel, and a net on both rows crosses it on a met3 riser. The cell measures 207 um2 and
carries 34.5 fF of wire as signoff's extraction counts it. It has a configuration of its own,
signoff/dline.toml, which runs bench lock at every corner and bench power at tt with the line, its
replica and the launch cells extracted. Since the cell resets from a through one inverter, the
drawn line follows every clock edge at the three locked corners and the DLL locks at tt and ff, but at ss it
settles 17 to 22 ps long, and the analog power at tt is 7.65 mW. At ss every stage of the drawn cell
is 30 to 65% slower than the schematic's, so the drawn line's fast end is only about 9% short of the
period there and it acquires slowly, and near the top of VC at 1.62 V the PFD and pump deliver less
UP charge than DN for equal widths (doc/failures.md).

| Port | Connection |
|---|---|
| VDDA, VSSA | Supplies |
| HEADS, HEADF | Inputs of s1 and f1, from the loop heads |
| VPS, VPF | Starving gates of the slow and the fast cells |
| ENS | RSTB of the four arbiters |
| S1 to S4, F1 to F4 | Output of slow and fast cell k, into cell k + 1 and arbiter k |
| ARB0 to ARB3 | Q of arbiters 1 to 4 |

![tdc_vcore](vcore_layout.png)

The ten tdc_vcell form one row in the order dummy, s1, f1, s2, f2, s3, f3, s4, f4, dummy, all in
the same orientation, so a slow cell and its fast partner have the same neighbours and sit on
nearly the same spot of any process gradient. The end dummies have their input at VSSA and their
source gate at VDDA, which keeps them from firing or drawing current. Each arbiter is placed under
its own pair, and the stage nets run in a met2 channel between the two rows.

Every cell is one row of single-gate devices with every terminal on its own met1 column up to a
met2 track above the devices. Complementary devices sit side by side and each run of pfets has its
own well, so the nets stay short. A first cut of the line cell with all nfets on one side and all
pfets on the other put 16 fF of wire on rst and 14 fF on rstb, which stretched the reset pulse to
550 ps, and the cell then fired on every other 1 GHz edge. The 12 um output pfet is two 6 um
devices in parallel, and every other size is the schematic's.

tdc_vcell keeps the line cell's order from the go and arm latches through the pulse timer to the x
and a stages. The hold loop follows the output stage, running outwards from XMN3 through yd, u, y
and ob, and OUT comes back over it, because OUT has a 12 um driver and the loop nodes have small
ones. Three nets have no track at all: x, y and yd each run on a met1 strap under the devices.
The hold ramp y runs on about 8 uA, so every fF there lengthens the output pulse by about 100 ps,
and the strap took y from 2.1 to 1.6 fF and x from 3.9 to 3.0 fF. VP runs over x as a quiet
shield, because with a on the track right above x the two were coupled by 1.25 fF.

The arbiter's right half is the left half in mirror image about XMNF and XMNM, each device with its
source and drain exchanged and its gate contact on the other side, so every column of sb, o1 and
SLOW has a twin in fb, o2 and FAST. The latch nodes take the two lowest tracks, and sb lies above fb
so that the input and latch columns of each half add up to the same height. Note that the two
halves still differ where the latch hands over to the sticky output, and that difference grows
with the load on the latch. The schematic with 7 fF added to sb and fb and 5 fF to o1 and o2, the
same on both sides, reads an offset of -3.6 ps at tt and -1.7 ps at ff, and at ss it misses the
+-10 ps window of bench arbiter. The drawing with equal halves read -1.5 ps at tt, so o2's track
runs 1.7 um past its last column (0.24 fF) as a trim that sets the offset to zero at tt. It does not
hold over the corners (table below).

Stages k and k + 2 share a channel track, and a VDDA shield runs between every slow and fast track.
S_k and F_k switch within picoseconds of each other when the arbiter decides, so any coupling
between them moves the decision. Without the shields, S1 and F1 were coupled by 6.2 fF. Each
arbiter is placed with its FAST input right below the fast cell's output, which gives S_k and F_k
the same length of channel wire.

| Figure (signoff run, checks drc, lvs and pex) | Value |
|---|---|
| Core | 588.25 x 31.87 um, 18,748 um2 |
| tdc_vcell, arbiter | 58.4 x 11.1 um, 39.6 x 12.5 um |
| DRC (KLayout deck and Magic's full rules), LVS | clean, 488 devices and 19 ports match |
| Wiring capacitance of the core, of one tdc_vcell, of one arbiter | 1,594 fF, 98.5 fF, 67.4 fF |
| tdc_vcell x, a, OUT | 2.96, 8.96, 8.51 fF |
| tdc_vcell y, y2, u, yd, ob | 1.56, 1.74, 2.15, 1.07, 3.89 fF |
| S1, S2, S3 against F1, F2, F3 | 29.3, 29.2, 29.4 fF against 29.6, 29.3, 29.6 fF |
| S4, F4, inside the core | 18.8 and 11.5 fF |
| Arbiter sb, fb, o1, o2, qn, Q | 7.27, 7.39, 4.61, 5.85, 9.59, 8.27 fF |

A stage node carries about 29 fF of wire in the core, where the schematic assumed 10 fF, so
tdc_vernier keeps its estimated 10 fF only on s2, f2, s4 and f4, for their runs out to the lap
counters and the loop heads. Note that S4 carries 7 fF more than F4 inside the core, because S4
crosses the channel to its arbiter and F4 lands right above it.

On bench vcell at tt the extracted tdc_vcell gives a 580 ps pulse near Td = 240 ps, against 445 ps
for the schematic, and it fires once on every 1 GHz edge from VCTRL = 1.1 V upwards. At 1.05 V
(Td = 305 ps) it fires twice on some edges, and below that not at all, where the schematic cell
fires down to 0.9 V (Td = 379 ps). Most of the longer pulse is wire on the hold loop. With y, u and ob
on tracks the pulse was 714 ps, and the same extraction with the capacitors of the hold nets
removed gave 468 ps.

Bench arbiter on the extraction, against the schematic (offset in ps, FAST leading is positive,
resolve time in ps from SLOW for an input 0.1 ps away from the offset):

| Arbiter | tt offset, resolve | ss offset, resolve | ff offset, resolve |
|---|---|---|---|
| Schematic | -0.01, 225 | 0.27, 296 | -0.03, 195 |
| First drawing, two plain runs | 1.68, 386 | outside +-10 ps | 0.37, 342 |
| Mirrored halves with the o2 trim | 0.03, 359 | -4.66, 472 | 2.35, 313 |

The resolve time grows with the wire on the latch and around it. Added to the schematic, 5 fF on
o1 and o2 alike lengthens it from 225 to 270 ps at tt, and 10 fF on qn with 9 fF on Q to 264 ps.
The offset is most sensitive to sb and fb: 1 fF on sb alone moves it by -5.7 ps, 0.5 fF from o1 to
sb by -5.4 ps, and 1 fF on o1 by -1.9 ps.

Bench vernier on the extraction runs from signoff/vcore.toml, with the line cells of the replica
line drawn and extracted too, so that VCTRL is set for drawn cells. The deck's VCTRL servo starts
at 1.0 and 1.08 V, where the drawn line does not fire on every clock edge, so it moves both start
points up by 0.1 V and starts over when the first measure fails. With the drawn core the codes step
back at tt, and the fits below are not resolutions, so the row tres_extracted fails. At ss the
servo finds no point where the drawn line fires.

| Vernier at tt (bench vernier, fast bias 8.675 um) | T_RES (fit) | Largest Δ decided | Backward steps |
|---|---|---|---|
| Schematic core, every part schematic | 15.65 ps | 222 ps | 1 |
| Drawn core and two-row line cells, extracted | 17.06 ps | 228 ps | 7 |
| Drawn core and one-row line cells, extracted | 22.9 ps, codes 2, 5, 3, 1 from Δ = 66 to 144 ps | 216 ps | 4 |
| Cells placed one by one as before the core, drawn tdc_vcell and line cells | 13.6 ps | 198 ps | 0 |
| Cells placed one by one, drawn arbiters, the rest schematic | 16.6 ps | 240 ps | 6 |
| Cells placed one by one, drawn tdc_vcell, line cells and arbiters | 14.2 ps | 192 ps | 0 |
| Drawn core with 7.3 fF more on F4 outside, to match S4 | 20.4 ps, codes not monotonic | 204 ps | 3 |
| Drawn core with every capacitor on ENS taken out of its extraction | 14.4 ps, three codes read 1 or 2 | 222 ps | 5 |

Each drawn part works in the Vernier on its own, and all of them together work when placed one by
one, so the fault lies in the core's wiring. ENS carries 105 fF there, along the whole 588 um
channel, with 3.3 fF to qn and 2.2 fF to Q of every arbiter. Without those capacitors the codes
climb again, which makes ENS the open item before T_RES can be signed off on the core. The fast
bias width was therefore not trimmed on the extraction.

## Simulation notes

Every bench uses KLU and an explicit largest step of 20 ps, and `rshunt=1e9`: a 1 GOhm shunt on
every node leaks under 2 nA, far below any bias current here, and lets the operating point converge
in seconds instead of half a minute through source stepping. Starting a transient with `uic` is not
usable here, because the starving devices' drains jump to several volts at t = 0.

Every run keeps ngspice's default tolerances, with one setting that ngspice makes itself: in a
deck with an XSPICE device (the whole-converter decks, for the logic's d_cosim and its bridges) it
lowers the truncation tolerance trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices" in
every converter log), and only the control variable xtrtol overrides that. The DLL-only and block
runs integrate at trtol = 7. Looser tolerances were tried to bring the sign-off inside CI, and none
is used, because the DLL's equilibrium and the codes next to the Vernier's lap-boundary jumps move
with them:

- 30 ns of the demo deck at tt (single runs, one conversion, the same code in each): chgtol=1e-13 C
  (ten times the default) cut the time points from 6,168 to 2,224 (rejected 1,663 to 199) and the
  analysis from about 265 to 89 CPU-s, and 3e-14 to 3,935 points. The trapezoidal rule saved 30%,
  device bypass 20%, reltol=2e-3 20%, abstol=1e-10 and vntol=1e-5 alone 5%, and trtol=20 and Gear
  orders up to 3 or 4 (maxord) nothing; trtol=20 did nothing because ngspice held it at 1.
- xtrtol=7, which gives the converter decks the trtol of every other run (copies of 4897cca, single
  runs): the first 12 ns of run 1 of bench intervals at tt took 916 time points (94 rejected)
  against 2,353 (635) and 52 CPU-s of analysis against 90, and xtrtol=2 took 1,753 points and 85 s.
  With xtrtol=7 bench intervals at tt read 3.32 LSB against 1.52 (the 26.62 ns code two above,
  and two of the four references at 101 against 102 in all four), and bench transfer at ss
  5.56 LSB against 4.26.
  The step control's charge term is reltol times the larger of a device charge and chgtol, over the
  step, and the kit's device charges are a few fC, so chgtol sets that term.
- Bench lock at ss (single runs): the static phase error read 1.39 ps at the default, 1.27 ps at
  chgtol=1e-15, 0.75 ps with bypass and 10.47 ps at chgtol=1e-13, and at ff bench lock stopped on
  a time step too small at 1e-13. The DLL settles where the pump's UP and DN charges cancel, a small
  difference of two large charges, so the default is within about 0.1 ps of the tighter setting
  and a loose charge tolerance is not usable.
- The whole sign-off at chgtol=1e-13 (a CI run on a clean clone of b396af8, stopped after about
  47 minutes once its ss figures were in): at ss the 5 ns interval of bench ripple read codes 289 to
  301 (a shift of 12 LSB, against 0 at the default), the transfer 11.7 LSB and the intervals 2.48 LSB
  (4.68 at the default). The jumps are the four-code steps at the Vernier's lap boundaries.
- Bench vernier at tt (single runs, 6 ps steps of Δ) read T_RES 15.65 ps at the default, 16.37 ps
  at chgtol=1e-13, 14.92 ps at 3e-14 and 15.92 ps with bypass, and a stage threshold moved by one
  step at 10 to 14 of the 45 points between any two of these. The transfer sweep at tt at
  chgtol=1e-13, in the same eight runs as the CI run on 364df59, moved 18 of its 32 codes, 4 of them
  by two LSB.

Each converter run also spends 65 to 80 CPU-s expanding the kit's models before it starts, and a
DLL-only run about 6 s. Each device instance gets its own copy of every bin's model card (the
deck expands to about 337,000 lines, about 230 for each transistor), so a converter run holds up to
2 GB, and the expansion grows with the square of the device count: 200, 400 and 800 instances of
one nfet took 2.2, 3.4 and 14.7 s. Eight copies of the same 12 ns converter run side by side took
186 s each against 160 s for one alone, so the machine's eight cores give about seven runs' worth.

Every run integrates with Gear's method (`method=gear` in the configuration's spice options). With
the trapezoidal rule the DLL settling run at tt and bench lock at ss stopped on "timestep too small"
at 131 and 212 ns, on nodes that only carried a constant source, and the same runs complete with
Gear.

Whole-converter benches start the converter with its loop capacitor at a settled VC and a 5 ps
reset, so the DLL starts at its locked delay. VCTRL stays below the threshold of tdc_dllen there, so
EN stays low and the loop capacitor holds VC with the PFD shut. Over 150 ns it moves by under 1 mV at
tt and by about 6 mV at ff, where the reset switch leaks at 85 C. The reset is that short because the
pump pulls VC up while RSTB is low, by 6 mV at tt and 12 mV at ff for 5 ps with 5 ps edges, against
43 and 78 mV for 50 ps. Acquisition from power-up is the subject of bench lock.

The first converter bench of a signoff run to need the settled VC at a corner finds it in three
steps, all DLL-only runs with the converter's phase loads, and the others read its result:

1. A replica estimate. The DLL runs 9 ns with the PFD shut at VC = 0.95, 1.05 and 1.15 V, then once
   more at a secant estimate, and 4 Td is followed edge by edge from the fifth P0 edge. The points
   take the VC measured over that cycle, because the reset adds a few mV.
2. A settling run from that estimate with the loop closed. tdc_dllen would wait for VCTRL at its
   fast end, which a start near lock never reaches, so its ready latch is preset to the state it
   holds after a power-up acquisition, and its own sampler retimes it onto DIV after the reset.
   The run pauses every cycle, and stops once the mean phase error (P4 against P0) of the last 16
   cycles is within 0.25 ps of that of the 16 before. At tt the loop settles into a limit cycle of
   eight cycles, so shorter windows never agree. The settled VC is the mean over the last 16 cycles.
3. Two probes, DLL-only runs from the settled VC with the converter's loads on VCTRL (the replica
   and launch bias with its four cells, and the Vernier's two biases) and no START. VPR, the
   replica and launch cells' bias at a sixth of the cells' current, follows the few mV that the
   reset adds to VCTRL with a time constant of about 8 ns and is the last node to settle (16.5 ns
   at tt). The first probe, 40 ns at the converter's 20 ps step, finds VPR's settled level, and
   every converter run starts VPR there with an `.ic`. The second, 20 ns at a 5 ps step, starts
   VPR there too and measures when the line and VPR are steady. The line is steady from the first
   cycle after which every phase edge stays within 1 ps of its place at the end of the probe (held
   to a cycle of the same DIV parity, since the divider and the retimer load P0 and P2 differently
   on alternate cycles), and VPR once every cycle's mean stays within 0.5 mV of its final level.
   The logic can take a START once its DIVQ count copy is right, from the first DIVQ rise after a
   DIVQ fall. READY waits 128 DIV cycles for a power-up lock and gates nothing in the logic, so it
   is not waited for. The first START goes on the first clock edge at least one cycle after the
   latest of the three (10.5 ns at tt, against 17.5 ns without the VPR start).

Every converter bench at a corner runs these same decks on the same circuit, so the first to get
there writes its result into `settled/` in the signoff run's folder, under a hash of the header,
the cells, the line and DLL levels and the code that makes the runs; a bench that finds its hash
there reads it, one that needs it while it is being found waits, and a changed circuit, corner or
planted fault settles again. Each bench prints the same figures (replica_vc, settled_vc,
settle_cycles, settle_phase_error_ps, steady_ns, vpr_v, bias_steady_ns, logic_ready_ns and
first_start_ns), and one that read them names the folder of the runs. Conversions then follow
each other as closely as the dead time allows: the next START takes the first clock edge 6 ns
after STOP, 2 ns more than the shortest gap at which bench deadtime (a 4 ns interval, then a
5.37 ns one) converts correctly at every corner. The intervals, the transfer sweep and the DIV
edge sweep run in runs of up to 210 ns, each opened by its own 2 ns reference, so the intervals
and the transfer sweep take two runs a corner: each run pays its model expansion, its first
10 ns, its reference and a 15 ns tail, about 7 CPU-minutes, before its own conversions. The
converter, at about 1,470 transistors, costs 10 to 12 s of CPU per simulated nanosecond at typical
on this machine, and each of its runs holds about 1.5 to 2 GB of memory. A signoff run starts every bench at every corner at once, so the converter
runs take machine-wide slots (one per core, and no more than the memory holds at 1.5 GB a run) and
wait for a free one; the first whole run without them exhausted the memory. The settling runs,
which other runs wait for, take a free slot first, then the longest transient, and the short
runs fill in after them, so that no long run starts late and ends the sign-off alone.

A deck run by hand must see the configuration's ngspice settings, which signoff writes into a
.spiceinit of its own (HSPICE compatibility mode among them), for example with SPICE_USERINIT_DIR
pointing at a copy. Without them the same deck starts the line in another state and can give
other codes.

Each converter bench prints cpu_min, the CPU time of all its ngspice runs, and
cpu_longest_run_min. Every deck ends by printing the same two lines for its own ngspice process (read
from /proc, because ngspice's own `rusage` reports elapsed time in this build), and the logic bench
runs under `python3 -m banvern.cpu run`. `make test` ends with a table of them from the run folders,
and fails if a bench run did not log its CPU time.

The converter benches beyond the intervals and the transfer sweep:

| Bench | What it does |
|---|---|
| transfer | STOP stepped 125 ps at a time across one DIV period (both DIV phases), and one LSB at a time through every fine code of one slot |
| stops | two runs side by side from the same settled start: a 10.37 ns interval converted clean, and the same interval between a stray STOP 24.63 ns before START and a second STOP 3.25 ns after the first (tt) |
| divedge | STOP stepped by 10 ps through the 200 ps around the DIV edge, in cycles of both DIV phases |
| deadtime | one run: a 5.37 ns reference, then three pairs 6 ns apart, largest gap first, each a 4 ns conversion and a 5.37 ns one whose START comes 7, 5 or 4 ns after the first's STOP |

## Model of errors and noise

The model (doc/model.md) predicts the code of any interval from the block figures that its own
short runs measure at the corner and mismatch sample: the phase edges at lock, the samplers'
decision points, the selector and replica paths, each Vernier stage's gain lap by lap, the
arbiters' offsets, and each cell's jitter from .noise. Bench model gives DNL, INL and precision from
it, and bench intervals compares its codes with the transistors'.
