# Banvern design

This document explains the first schematic of Banvern as it stands: the blocks, how an interval
becomes a code, and the choices behind the sizes. It assumes the architecture of the specification
and of the reference paper, "A 15b, Sub-10ps Resolution, Low Dead Time, Wide Range Two-Stage TDC"
(sections II.B to II.E). Figures quoted here come from schematic simulations at the typical corner
(tt, 1.8 V, 27 C) with the bench named beside them. Corners, mismatch and layout come later.

## How a conversion works

The 1 GHz clock drives a P0 cell and four more cells, and the DLL locks the fourth cell's edge (P4)
to the next P0 edge, so each cell delay Td is 250 ps, one slot. Each phase passes a phase buffer,
and everything that samples or is clocked by a phase uses the buffered copy.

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
| tdc_dcell | VDDA VSSA IN OUT VCTRL | Edge-sensitive pulse-generator delay cell, NMOS-starved |
| tdc_dcell_fast | VDDA VSSA IN OUT VCTRL | The Vernier fast cell: the same cell with a wider starving device |
| tdc_pbuf | VDDA VSSA IN OUT | Phase buffer, keeps sampler and loop loads off the cells |
| tdc_bias | VDDA VSSA NBIAS PBIAS | Beta-multiplier reference with start-up, 10 uA unit |
| tdc_div2 | VDDA VSSA CLK RSTB Q QB | TSPC divide-by-two of P0 (DIV) |
| tdc_pfd | VDDA VSSA REF FB EN UP UPB DN DNB | Tri-state PFD, cleared while EN is low |
| tdc_cp | VDDA VSSA UP UPB DN DNB NBIAS VC RSTB | 23 uA charge pump, 0.33 pF MIM loop capacitor, VC held at VDDA in reset |
| tdc_follower | VDDA VSSA VIN VOUT NBIAS | Five-transistor OTA follower, VC to VCTRL |
| tdc_sampler | VDDA VSSA D CLK RSTB Q | TSPC flip-flop with clear, for STOP, START and DIVQ sampling |
| tdc_gate | VDDA VSSA START STOP CLRB STOPG | STOP gate: opened by START, closed by the first STOP or CLRB |
| tdc_select | VDDA VSSA STOP P0..P3 S0..S3 ARMB SEL0..SEL3 REPQ REPIN MSEL MREP | Slot enables, selector flops, replica flop, both merges |
| tdc_arbiter | VDDA VSSA SLOW FAST RSTB Q | Stage decision with matched inputs |
| tdc_lapreg | VDDA VSSA CLK DUM RSTB L0 L1 CARRY | Two-bit lap counter and sticky carry; DUM is its twin load for the fast cell |
| tdc_vctl | VDDA VSSA RSTB INJS INJF FBS FBF ARB0..ARB3 CARRY HEADS HEADF VDONE ARMB ENS | Loop heads, loop enables, VDONE and ARMB |
| tdc_load | VDDA VSSA IN | Dummy gate load of one flop clock input |

The levels tdc_dll, tdc_vernier and tdc_top instantiate these, and tdc_logic wraps the conversion
logic (rtl/tdc_ctrl.sv) in d_cosim behind kit buffers on every input and on the two outputs that
drive transistors (DLL_EN and GATE_CLRB).

## The delay cell

The cell discharges its node x through a starving NMOS when IN rises, and a tapered three-inverter
output turns the falling x into a sharp rising OUT. A width timer, starved from the same VCTRL,
ends the pulse after about 470 ps, and its reset pulse clears an arm latch that is set again only
once IN is low. The cell therefore fires once per rising edge, whatever the input width, which is
what lets the replica and selector flops hold their outputs high.

The starving current is steered rather than switched. While IN is low it flows through a dummy
branch to VDDA, so the starving device's drain stays at its operating point and x shares no charge
with it when the edge arrives. Without this the first delay after a few nanoseconds of idle was
about 30% shorter than in steady operation (doc/failures.md has the history). The price is a
steady current of about 100 uA a cell.

Each cell drives only the next cell and one small gate (a phase buffer in the line, an arbiter
input in the Vernier), so line and Vernier cells see the same load, and a change of load elsewhere
moves only buffer delays.

The fast cell's starving device is 20% wider. A large part of Td is not starved, so the width was
set from simulated delay against current at the locked VCTRL rather than by the 16/15 ratio.

## Vernier details

The loop heads pass either the injected edge or, while the loop is enabled, the fed-back edge. The
slow loop's enable also clears the arbiters and lap counters, so pulses still circulating after a
decision cannot disturb the next conversion.

Two lap counters run, on slow cells 4 and 2. A stage-4 decision happens on the same edge that
steps the first counter, so it reads the second one (one lap ahead there); stages 1 to 3 read the
first. Each counter buffers its clock through one small inverter and has a twin input (DUM) of the
same size on the matching fast cell.

The arbiter passes both inputs through two equal inverters, and 3 um of dummy gate on the fast
pair's output cancels the flop's clock load and setup time, so the decision falls where the two
edges coincide (a bench of the arbiter alone put it within a few ps).

## DLL start-up

During reset the pump holds VC at VDDA, the fast end, and the PFD is cleared. EN opens the PFD just
after a P0 edge, so the first edge it sees is P4 of that cycle and the line only slows down. The
bias takes up to about 70 ns to start, so the lock bench requests EN at 85 ns; the logic's own
DLL_EN comes 8 DIV cycles after reset, which is too early for a cold start and is listed as open.

## Simulation notes

Every bench uses KLU and an explicit largest step of 20 ps, and `rshunt=1e9`: a 1 GOhm shunt on
every node leaks under 2 nA, far below any bias current here, and lets the operating point converge
in seconds instead of half a minute through source stepping. Starting a transient with `uic` is not
usable here, because the starving devices' drains jump to several volts at t = 0.

Whole-converter benches first run the DLL alone from power-up for 200 ns at the same corner and
then start the converter with its loop capacitor at that settled VC and a 50 ps reset, so the DLL
starts locked. Acquisition from power-up is the subject of bench lock. The converter, at about
1200 transistors, costs about 4 s of CPU per simulated nanosecond at typical, and each of its runs
holds about 1 GB of memory. A signoff run starts every bench at every corner at once, so the
converter runs take machine-wide slots (one per core, and no more than the memory holds at 1.5 GB
a run) and wait for a free one; the first whole run without them exhausted the memory.
