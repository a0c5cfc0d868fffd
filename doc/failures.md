# Design failures

Each entry is a failure met while building the first schematic of the converter, its cause and
the fix now in the design. Figures come from schematic simulations at the typical corner.

## Delay cell did not follow VCTRL

The first pulse-generator cell had the starving device at the bottom of the pull-down stack and
only gate and junction capacitance on the timing node x. Td stayed between 78 and 87 ps for
VCTRL from 0.8 to 1.2 V. When IN rose, x shared its charge with the starving device's drain,
which had been discharged to 0 V and is larger than x, so x fell past the output threshold at once.
A MIM capacitor on x and, later, current steering (below) fixed it.

## Starving device on top pushed x above the supply

With the starving device moved next to x, x jumped to 2.7 V when IN rose. Forming the long
channel draws its inversion charge partly through the drain, out of the small node x. The starving
device went back to the bottom of the stack.

## Self-reset stalled at mid-rail

The first width timer discharged the arm node slowly and used it directly to restore x. As x rose,
OUT fell and switched the timer off before arm had crossed, so arm stopped at about 0.7 V and x at
about 1 V. The timer now drives two inverters, and the arm latch is cleared by that full-swing reset
pulse and set again only when IN is low.

## First lap after idle ran fast, with no Vernier gain

After a few nanoseconds of idle, the first delay through a cell was about 30% shorter than in
steady operation, and the slow and fast loops gained almost nothing on each other in that lap. The
starving device's drain discharged fully between edges, so on the first edge the charge on x went
into that drain rather than through the current source. The starving current is now steered: while
IN is low it flows through a dummy branch, so the drain stays at its operating point (about 0.85 V).
Idle and steady delays now agree within 1.2 ps.

## Pulses still circulating disturbed the next conversion

After a decision, pulses went on around both loops for up to one lap. With the arbiters and lap
counters re-armed by the short ARMB pulse, those pulses clocked the lap counter before the next
conversion started, which then read a lap of 1 at its first stage. The arbiters and lap counters
are now held clear by the slow loop's enable, from the decision until the next injected edge.

## Reset released with the clock high acted as a clock edge

In the true single-phase clock flip-flop, clearing only the output node leaves the precharged
node high. If the clear is released while the clock is high, the output stage evaluates at once.
This set the lap carry, and the second lap bit, which were clocked by nodes that the clear itself
holds high, so VDONE fired on the first slow edge. The STOP gate had the same hazard whenever START
was still high after the first STOP. Every flop's clear now also discharges the precharged node, and
the lap counter was made synchronous.

## Lap counters loaded two slow cells

Each lap counter clocked three flops directly from a slow cell, about 12 um of gate on slow cells
2 and 4 against 4 um of dummy on the fast side. The Vernier gained about 27 ps a stage instead of
16. The counter now buffers its clock through one small inverter, and a second input of the same
size is tied to the matching fast cell.

## Arbiter offset saturated the fine code

The arbiter sees the fast pulse only if it rose about 30 ps before the slow edge (the flop's setup
time). At Δ = 0 the fine code was 2, and f reached 16 at Δ = 198 ps, so the top 50 ps of every slot
read the same code. The slow edge now reaches the flop through two inverters, about one setup time.

## Cells too slow and too load-sensitive to lock the line

Loaded as line phases (the next cell, a sampler, two flop clocks, the DLL's PFD and dummies and
20 fF of wire), a cell needed VCTRL = 1.68 V for Td = 250 ps, and the DLL could not shorten the line
to one period at all. About 3 ps of Td went with every femtofarad. In the Vernier, with lighter
loads, the same cells ran fast and T_RES fell to 7 ps. Each line cell now drives only the next cell
and a phase buffer (tdc_pbuf), and every sampler, flop clock and loop input hangs on the buffered
phases. A Vernier cell drives the next cell and an arbiter input of the same size as a buffer input,
so both kinds of cell see the same load.

## Cell power over the analog budget

With a 36 to 48 um2 starving device sized for the heavy loads, each cell steered about 250 uA, so
17 cells alone would take about 7.6 mW against the specification's 6 mW for all analog blocks. The
cell was reworked for its light load: no MIM on x, smaller switches, a tapered three-inverter
output for sharp edges, and a 50 um2 starving device of W/L = 2 that steers about 100 uA at lock.

## Pulse longer than the clock period allows

A cell fires Td after its input, holds its output for the pulse width, resets and re-arms, and all of
that must fit in one 1 ns period. With Td = 390 ps and a 520 ps pulse the P0 cell fired on every
second clock only. The pulse width now comes from a faster width timer (about 470 ps at lock), which
leaves about 130 ps of margin at Td = 250 ps.

## Arbiter decision 80 ps late after the first fix

Passing only SLOW through two inverters delayed the clock by about 110 ps against a setup time of
about 30 ps, so FAST counted as early up to 80 ps after the slow edge, and f stayed at 1 up to
Δ = 108 ps. Both inputs now pass two equal inverters, and 3 um of dummy gate on the fast pair's
output, set in a bench of the arbiter alone, puts the decision within a few ps of coincidence.

## DLL acquisition too slow

With 23 uA into 1 pF the line delay rose from 840 to 960 ps over 130 cycles after EN without
locking. The loop capacitor is now 0.33 pF; a first-order DLL stays stable at any loop gain.

## Bench node name clash

In the Vernier bench, a dummy arbiter of the VCTRL servo drove a node that was also the Vernier's
lap output, so the lap bit stopped at 0.39 V. The dummies were renamed. This was a bench fault, not
a design fault.

## Signoff run out of memory

Each whole-converter ngspice run holds about 1 GB. With every bench split into parallel runs and
signoff starting all benches at all corners at once, about 25 runs shared 24 GB and the kernel
killed some of them. Converter runs now take one of a fixed number of machine-wide slots (one per
core, bounded by memory) for as long as their simulation runs.
