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

## Edge-triggered cell with a short pulse: most of Td still unstarved

The corners need a cell whose delay is set by its starving current along the whole edge path. The
first two attempts (schematic, typical corner, a five-cell deck with VCTRL from an ideal source)
kept the steered NMOS starving current and a falling timing node x, but latched the input edge and
set a short fixed pulse width of about 270 ps. They fired on every edge at 1 GHz, but Td against 1/I
gave an intercept of about 280 ps with one output inverter and about 137 ps with three. The saved
nodes of one edge showed two causes.

- The switches are followers from the input's high level, so n1 sits near 0.8 V while x is high.
  Once x falls to that level it drags n1 and the starving device's drain with it, and the ramp
  slows by half or more.
- sky130's PMOS threshold (0.8 to 1 V) keeps the first output inverter from switching before x
  is below about 0.85 V, which is where the ramp slows. A low-threshold PMOS of L = 0.35 um did not
  raise the switching point enough.

A long-channel keeper on x also dumped its gate charge into x as it turned off and stalled the ramp
for about 80 ps.

The landed cell turns the ramp round. The starving current is mirrored into a PMOS source that
charges x upwards from ground, and a wide NMOS, whose gate is most of the timing capacitance,
detects it near 0.6 V while x still rises at the starved rate. A standard PMOS mirror needed 1.35 V
of VSG at ss and pushed the NMOS into triode, so the current stopped following VCTRL there. The
mirror is now low-threshold. A strong dump device added about 35 ps of unstarved delay, because gb
had to fall far before it let go, and a weak one let x creep up and fire the cell by itself at the
top of VCTRL. W = 0.6 um holds x at the top of the follower's range at every corner. The
intercept is about 40 to 55 ps (bench cell), still above the 25 ps that T_RES needs, and stands
in signoff/pending.

## DLL enable followed VCTRL 35 ns late

The first tdc_dllen had a 15 um long reference and two 15 um long VCTRL devices in series. Its
threshold stayed within 30 mV of VDDA - 0.4 V at every corner, but ready fell 35 to 40 ns after
VCTRL had passed the threshold on a follower-like slew. About 1 uA had to carry the channel charge
of the long devices, which VCTRL couples into the stack nodes as it rises. The reference is now
5 um and the VCTRL device a single 10 um device. The reference now carries 1.5 to 4.2 uA, the
threshold spreads over 55 mV, and ready follows within 5 to 7 ns.

## DLL enable set by the rising request

REQ first reached the ready node through an NMOS switch at the top of the pull-down stack. While
REQ was low, the VCTRL device and the bias mirror held the stack nodes at 0 V. When REQ rose with
VCTRL below the threshold (a DLL started at its settled VC of 1.15 V at tt), the ready node shared
its charge with them, fell below the inverter threshold and set the hold at once. A PMOS on REQ
now holds the ready node high instead, so the stack stays connected and charged, and a request
that comes while VCTRL is below the threshold leaves ready low at every corner.

## Late arbiter decision lost the fine code

In a held-out conversion at tt, the stage-1 arbiter of lap 3 saw its two edges 0.7 ps apart,
resolved 385 ps late and rose 52 ps before the stage-2 arbiter. The logic marked an arbiter first
only when no other arbiter was high at its edge, so neither was marked and f fell to 16. Two causes:
the arbiter was a true single-phase flop with little regeneration (bench arbiter puts its offset at
1.7 ps and its resolve time 0.1 ps above that offset at 612 ps), and the logic ranked decisions by
arrival. The arbiter is now a symmetric ratioed latch with low-threshold nfets, a threshold filter
and a sticky output: offset -0.006 ps and 0.1 ps resolved in 224 ps at tt, 191 ps at ff, and 296 ps
0.1 ps above the offset at ss, so the 200 ps aim is not met at tt and ss yet. The logic takes f as
the lowest 4 L + n over the arbiters of one decision, each with the lap it captured on its own
edge, so the order of two close decisions no longer matters.

## DLL overshoot with the new cell

The new cell's delay follows VCTRL about six times more steeply than the old one's. With the
starving NMOS at W/L = 3 and a 0.33 pF loop capacitor, bench lock at tt overshot by 0.85 of a cell
delay, close to the specification's one cell, because VC kept falling while the follower and the
cells' bias caught up. The bias NMOS is now W/L = 2 and the loop capacitor 0.66 pF: no overshoot
at tt and ff (bench lock), with lock in 103 and 77 cycles from power-up.

## Static phase error at ss

At ss the line locks about 22 ps long (bench lock), more than the 1 LSB that the lock row
allows. The pump bench at ss shows a net DN charge of about 0.37 fC a cycle with the two inputs
in phase, 16 ps at 23 uA. Doubling the UP source's width and making the UP switches low-threshold
(their source sits near VC, 1.06 V at ss, against a 1 V threshold) changed neither. The cause was not
found then, and the row stood in signoff/pending.

The saved nodes of bench pump at ss showed two causes. The buffer that holds vx at VC had a
standard PMOS mirror, whose diode sits about 1 V below VDDA at 1.62 V and -20 C, so its input pair
went into triode once VC passed about 1.05 V and vx fell 7 mV short of VC at 1.05 V and 60 mV at
1.2 V. And at the start of each UP pulse, UP's dummy switch let go a whole stage before UPB opened
the main one, so both were off for about 40 ps and su rose by 0.1 V. The mirror is now
low-threshold at L = 4, UPB falls early (W = 3 pull-down) and DN falls a little late (W = 0.5
pull-down). The line now locks within 1 LSB at ss (1.4 ps, 165 cycles) and at every 1.62 V
crossing, but the static phase error grew at tt (4.0 ps) and ff (10.1 ps), where the faster UPB
adds UP charge that the slower DN only partly returns (bench lock, schematic). About 15 further
lock runs with other sizes found none that balanced every corner.

## Trapezoidal integration stopped two runs

The DLL settling run at tt and bench lock at ss stopped on "timestep too small" at 131 and 212 ns,
with the trouble reported at the branch of a constant source. Both complete with Gear's method,
which every run now uses.

## VCTRL servo jumped on its last step

Benches select and vernier set VCTRL by secant steps on a replica line, always five of them. Once
two steps measured the same delay, the next step divided by nearly zero, and bench select ended at
222 ps instead of 250 ps, which showed up as a 124 ps path error. The servo now stops within
0.5 ps of 250 ps.

## Stage 3 read a lap counter that had stepped

The arbiters resolve up to about 225 ps after their slow edge at tt (bench arbiter), and the lap
counter on slow cell 4 steps one slot after stage 3's slow edge. In a 6 ps sweep at tt, two
intervals near the top of the range read f = 3 instead of 15. Stages 3 and 4 now read the counter
on slow cell 2, which steps three slots after stage 3's edge, and take one lap off it. The
planted logic fault now reverts this for stages 3 and 4.

## Vernier bench window cut off late decisions

Bench vernier looked for each conversion's decisions within 5 ns of its START, while a lap-4
decision with a slow arbiter comes up to about 4.95 ns after it. Four intervals near the top read
as undecided. Conversions are now 5.5 ns apart.

## A fast edge that came after the slow pulse won the arbiter

At ff two of the eight intervals read one slot high (bench intervals, 16.6 LSB). In the 43.85 ns
conversion STOP came 6 ps before the P2 edge and was judged after it, so the Vernier saw
Δ = 270 ps, and the saved nodes showed what followed. The line cell's pulse is about 200 ps at ff:
s1 rose at 102.624 ns and fell at 102.827 ns, f1 rose 53 ps later, the arbiter's latch had been
cleared in between, and f1 won stage 1 of lap 1 (f = 1 instead of about 17). The same happens near
the top of the range at tt, where bench vernier read stage 3 of lap 1 at Δ = 240 ps. The Vernier
now uses tdc_vcell, whose output is held for 1.6 to 2.2 Td (392 to 547 ps over the corners, bench
vcell), so a fast edge up to a slot late still meets the slow pulse. With it, the same ff intervals
read within 1.6 LSB (bench intervals, with a first version of the cell whose ramp was dumped to
ground, before the fast bias was trimmed), and within 2.60 LSB in the CI run with the final cell. The line keeps its short
pulse, because a phase latch's set pulse must end before its clear pulse two slots later starts.

A first Vernier cell lengthened the reset timer itself, with slower inverters or a starved ramp
in the reset loop. Its core then stayed in reset for the whole pulse and re-armed too late at ss,
where it fired on every other edge. tdc_vcell resets its core from a, as the line cell does, and
holds only the output.

## Flip-flops in clear drew a steady current

Bench power's split by instance showed 0.94 mW in each lap counter and 0.34 mW in one dummy
sampler of the DLL, out of 8.11 mW. In a TSPC flop with a clear, the 1 um precharge pfet fights the
2 um clear nfet while the clock rests low, and the lap counters sit in clear for about 95% of
each period. The lap counter's clock stage is now a NAND with RSTB, so the flop clocks rest high
in clear, and the dummy sampler's clear is tied off. The analog power fell to 5.93 mW at tt
(bench power, before the Vernier cell changed).

## Vernier bench conversions collided near the top of the range

With the longer Vernier pulse, a conversion at Δ = 246 ps at tt decided at the end of lap 4, the
stage 1 arbiter fired again in lap 5 before the loops stopped, and the arbiters were cleared only
once both of their pulses had ended, so VDONE fell 5.52 ns after START_F. The
next conversion's START_F came 23 ps earlier, clocked the slow loop's enable while VDONE still held
it in clear, and only the fast loop ran (f = 1 at Δ = 252 ps). The converter's conversions are at
least 14 ns apart, so only the bench was affected. Its conversions are now 6.5 ns apart.

## Drawn delay cell's reset wiring stretched its pulse

The first layout of the delay cell placed all nfets on one side and all pfets on the other, which
put 16 fF of wire on rst and 14 fF on rstb. The reset pulse grew to about 550 ps and the extracted
cell fired on only 4 of 8 edges at 1 GHz. The cell is now drawn with nfets and pfets side by side
and the timer between the latches and the x and a stages, and it fires on every edge with a 392 ps
pulse (a chain of four extracted cells, tt).

## Drawn line cell misses clock edges at ss

The line, its replica and the launch cells all place tdc_dcell, so the DLL on the chip runs on the
drawn cell. Bench lock in signoff/dline.toml runs it extracted. With the one-row drawing, which
carried 42.7 fF of wire (Magic, VDDA to VSSA left out), the DLL locked in 108 cycles at tt and 79
at ff, but at ss P0 lost an edge at 118.7 ns, so the row had no figure there (single runs on
536855d). VCTRL settled at 1.143 V at tt, against 1.02 V with the schematic cell. The drawn line
also failed at ss 1.8 V 27 C, tt 1.62 V -20 C and ss 1.62 V 85 C (P0 loses an edge) and at
ff 1.62 V 85 C, where it never settles within 1 LSB of the period. The schematic line locks at
the last three (doc/crossings.md), and ss 1.8 V 27 C was not run with it.

Copies of the schematic cell with the one-row drawing's capacitors added, each scaled by k, were
run on bench lock at ss (single runs on copies of 75a6002):

| Wire capacitors | Junction areas and perimeters | Result at ss |
|---|---|---|
| k = 0.2 | as the schematic | locks in 151 cycles, VCTRL 1.086 V |
| k = 0.25, 0.3, 0.35 and 0.5 | as the schematic | P0 loses an edge |
| k = 0.3 on t1, rst, rstb, a and OUT, 0.6 on the rest | as the schematic | P0 loses an edge |
| k = 0.2 on t1, rst, rstb, a and OUT, 1 on the rest | as the schematic | the first line delay reads 2.2 ns, out of range |
| k = 0.25 and 0.35 | halved | locks in 158 and 156 cycles, VCTRL 1.052 and 1.074 V |
| k = 0.5 | halved | P0 loses an edge |

The saved nodes of one run at ss show where the edge goes. The line opens at its fast end (VCTRL
1.41 V), where c2 rises 305 to 345 ps after c0 and P0 reaches half of VDDA about 305 ps after c0,
with the schematic cell as well. With k = 0.35 the pulse on c0 is 475 ps against 400 ps, and at
111.1 ns P0 does not rise before c2 clears its latch. The schematic cell is therefore at the edge
at the start of acquisition, and every latch and timer net counts, not the pulse loop alone.

The cell is now drawn in two rows, nfets under pfets, with the devices of a net in one run of
diffusion, XMN1, XMP2 and XMPS folded into fingers, and a met2 channel between the rows. That
halves its area (205 against 438 um2) and cuts its wire to 28.3 fF, but the shared regions that
carry a column are 0.53 um wide, so the junctions shrink little. Bench lock still loses a P0 edge
at ss (114.2 ns) and at the same four points of the box, and locks in 106 cycles at tt (VCTRL
1.152 V) and 82 at ff (single runs on the tree that adds the two-row drawing). By the table above a
drawing must carry under about 10 fF with the schematic's junctions, a quarter of the one-row
drawing's, which leaves no margin either. The fix still to find is margin in the schematic between P0's set
and its clear at the line's fast end at ss, with the drawn cell's wire as its load.

Bench cell with either drawing extracted finds no point of the follower's range at ss where the
chain fires on every 1 GHz edge (single runs), where the schematic cell fires up to Td = 340 ps.
In a copy of the deck with VCTRL held at 1.3 V the two-row cell fires on every other edge. Its
pulse is 592 ps, and the edges show where it goes: rstb falls 68 ps after rst rises, but a rises only
190 ps later, because XMN1 holds a low until XMNX has pulled x down against the source, which
runs at its full current near the fast end. The reset then ends after the next clock edge. x is
therefore the net that sets the pulse at ss, and its wire and XMPS's drain junction count most.

Bench power with the drawn cells reads 7.56 mW at tt with the two-row drawing and 8.04 mW with
the one-row drawing, against 5.92 mW with the schematic cells (single runs; the schematic's figure
is from the CI run on d237814). The line and the DLL take 4.60 and 4.86 mW of it, because the
drawn line settles at VC 1.15 V and every starving bias on VCTRL draws more. The first runs of this
bench on the drawn cells gave no VALID, because the logic's d_cosim library had not been built in
that work tree, and ngspice ran on with the logic's outputs held low.

With the nodes of the line saved in a copy of bench lock at ss (two-row drawing, 9ab8219), the cell
misses every other edge from the start of acquisition, VCTRL 1.41 V. Times from the clock edge:
c0 rises at 210 ps, rst at 429 ps (the two timer stages take 220 ps into 7 fF of wire and gates on
rst), x falls through 0.81 V at 587 ps, a rises at 693 ps, c0 falls at 806 ps, and rst falls only at
1052 ps, after the next clock edge at 998 ps. arm cannot rise until rst is low and IN is low again,
so the cell sleeps through that edge. Copies of that run's extraction, each changing one thing
(single runs of bench lock at ss):

| Copy | Result at ss |
|---|---|
| as drawn | P0 loses an edge at 114.17 ns |
| XMNX 2 um or 3 um, drawn and extracted | loses an edge at 115.18 or 115.19 ns |
| timer stages XMNT1/XMPT1 and XMNT2/XMPT2 at twice or three times their width | loses an edge at 113.18 or 115.06 ns |
| those, with the rstb stage at twice its width, and XMNX at 2 um | loses an edge at 113.23 to 114.17 ns |
| wire on rst and t1 halved | loses an edge at 114.17 ns |
| every wire at a half or a quarter | loses an edge at 113.51 or 143.29 ns |
| no wire, the drawn junctions kept | locks in 158 cycles |
| every wire halved and the timer at twice its width | locks in 139 cycles, phase error 6.3 ps |

Three drawings are recorded (all nfets on one side, one row side by side, two rows), and neither a
tighter drawing of the same devices nor a stronger timer alone brings back every edge: the drawing
would have to carry under a quarter of its wire. Half the wire with a stronger timer does, which is
a change to the cell's circuit as well as its drawing, so the dline rows stay unmet.

The cell's reset now starts from a through one inverter, beside the output driver, instead of
from OUT through two. It begins as the cell fires, dumps x just past the detector's threshold and
ends one gate delay after a returns, so the loop from firing to re-arming no longer passes through
OUT's 12 um driver and its load twice. The output pulse is 196 ps at tt, 275 ps at ss and 165 ps at
ff (bench cell, schematic, against about 250, 366 and 207 ps), and the schematic cell fires on every
1 GHz edge up to Td = 650, 449 and 624 ps (432, 340 and 646 before). The drawn cell (fourth drawing,
the same two-row plan with the new devices, 207 um2, 34.5 fF of wire as signoff reports it) fires
on every edge at ss from VCTRL = 1.09 V to the follower's top, and the DLL on it no longer loses
edges: bench lock in signoff/dline.toml locks in 110 cycles at tt and 82 at ff. At ss the line
follows every edge but settles 17 to 22 ps long, outside 1 LSB, with VC at 1.26 V. The static
error follows VC against the supply:

| Run (bench lock, single runs) | VDDA | VC at the end | Line at the end |
|---|---|---|---|
| schematic cells, ss -20 C | 1.62 V | 1.065 V | locked, 2.9 ps error |
| drawn cells, ss 27 C | 1.8 V | 1.232 V | locked in 126 cycles, 0.9 ps error |
| drawn cells, tt -20 C | 1.62 V | 1.158 V | 13 to 15 ps long, 2 of 121 cycles within 1 LSB |
| drawn cells, ss -20 C, line bias W = 10 um instead of 8 (a copy) | 1.62 V | 1.165 V | 17 ps long |
| drawn cells, ss -20 C | 1.62 V | 1.260 V | 22 ps long |
| drawn cells, ss 85 C | 1.62 V | 1.323 V | 56 ps long |

The drawn cell is slow, so it needs a higher VC: at ss and VCTRL = 1.22 V its Td is
260 ps against 177 ps for the schematic cell (bench cell on the extraction, a scratch configuration),
with t_u 70 against 52 ps, because x carries 3.9 fF of wire and 1.7 fF to a, which a's fall doubles.
Moving the source and detector pfets above the nfets of x did not change x's wire, and XMN1 in three
separate islands raised x to 5.0 fF (single runs on 9c127d5). The next section traces the static
error and records two more changes to the cell's circuit.

## The drawn line at ss: a fast end near the period and the pump's UP charge

Two more changes to the cell's circuit were tried on copies of 56a99fc, each in both tdc_dcell and
tdc_vcell (whose ramp and detector follow the line cell's), drawn, DRC clean and LVS matched, and
run with the drawn line cells extracted (bench lock at ss and bench power at tt of
signoff/dline.toml, single runs):

| Cell | Line at ss | VC at ss | Power at tt |
|---|---|---|---|
| as committed, detector XMN1 6 um | 22 ps long | 1.260 V | 7.65 mW |
| XMN1 3 um | 22 ps long | 1.250 V | 7.17 mW |
| XMN1 4 um | 20 ps long | 1.214 V | 7.12 mW |
| XMN1 6 um low-threshold nfet | 18 to 20 ps long | 1.194 V | 7.27 mW |

A smaller detector takes charge off x but pulls a down more slowly: bench cell (schematic, tt) gives
t_u 66.5 ps at 3 um and 62.4 ps at 4 um against 52 ps. The low-threshold detector trips earlier on
x's ramp, but the schematic DLL then settles at VC 0.998 V at tt with a static phase error of 9.0 ps
against 0.4 ps (bench lock), and t_u reads 55.9, 51.1 and 62.5 ps at tt, ss and ff. None locks at
ss, none comes near 6 mW, and each lengthens t_u, so none is kept.

The edges of one cell show where the drawn cell loses its speed. In a scratch deck, cell 2 of a
chain of five at 1 GHz with VCTRL held, at ss, times in ps from IN at half supply (gb and a at half
supply, x at 0.5 V):

| VCTRL | Cell | IN to gb | gb to x | x to a | a to OUT | Td |
|---|---|---|---|---|---|---|
| 1.2 V | schematic | 25.8 | 28.2 | 85.9 | 43.0 | 183 |
| 1.2 V | drawn | 42.4 | 40.4 | 125.6 | 57.7 | 266 |
| 1.4 V | schematic | 25.7 | 14.7 | 73.1 | 40.8 | 154 |
| 1.4 V | drawn | 41.5 | 22.7 | 107.2 | 53.8 | 225 |

Every stage is 30 to 65% slower, because every net carries wire (the committed drawing's extraction:
a 6.5 fF, rst 6.0, gb 5.0, rstb 4.2, x 3.9, go 2.9, OUT 2.4 fF, coupling counted on both nets). The
detector trips only near x = 1 V at ss, where XMN1 has the overdrive to pull a's 40 fF down. At the
follower's top (VCTRL 1.41 V at ss) the drawn cell still takes about 225 ps, so the drawn line's
fast end is only about 9% short of the period, and the line gains little delay per volt there. With
a behavioural 23 uA pump in a copy, the drawn line at ss went only from 913 to 960 ps between 100 and
216 ns, so with a 23 uA pump on 0.66 pF it cannot acquire within 200 cycles from its fast end.

The static error comes from the PFD and pump. A bench of the PFD and pump alone (ideal 50 ps input edges, VC
held, 20 cycles a point) gives the phase offset at which the charge per cycle is zero:

| VC | 1.05 V | 1.15 V | 1.25 V | 1.30 V |
|---|---|---|---|---|
| ss, 1.62 V, -20 C | -2.5 ps | +4.0 ps | +15.0 ps | +25.3 ps |
| tt, 1.8 V, 27 C | -7.9 ps | -3.0 ps | +3.2 ps | +6.9 ps |
| ff, 1.98 V, 85 C | -7.4 ps | -0.1 ps | +8.2 ps | +12.3 ps |

The DC currents agree within 0.5% up to 1.30 V at ss, so the loss is in the pulse. With ideal UP
pulses at ss, the UP current into VC starts at 16.4 uA at VC 1.30 V and recovers over about 100 ps,
against 22.7 uA at 1.05 V. Between pulses the UP source's drain su hangs one switch drop above vx,
and vx sits below VC by the buffer's offset (DC, ss: -0.6 mV at 1.0 V, -8.7 mV at 1.25 V and -13.9 mV
at 1.30 V, with o1 at 0.59 V, about 0.7 V under vx), so each pulse first charges su and the
source drains on it. A copy with an ideal buffer (vx = VC) had the drawn line at ss
still acquiring from the short side at the end of the run (988 ps at 213 ns, VC 1.30 V), so it
shows neither the static error nor a lock. Copies of the pump and loop (offset at 1.25 V on the same
bench, then bench lock at ss with the drawn cells):

| Copy | Offset at 1.25 V, ss | Drawn line at ss |
|---|---|---|
| switches XMPU and XMPX at 4 um | +41.3 ps | 47 ps long |
| those switches at 1 um | +22.1 ps | not run |
| UP source and its reference at W = 32 um | +12.5 ps | P4 lost an edge at 140.6 ns |
| PFD output drivers at twice their width | +14.8 ps | not run |
| DN switches as low-threshold pfets, driven as UP's | +56.0 ps | not run |
| follower with a gain of 1.15, so VC sits lower | not run | 14 of 104 cycles within 1 LSB at the end; the schematic line took 188 cycles at tt with a 9.7 ps error, and did not lock at ff |

So the drawn line at ss needs both a cell about as fast as the schematic one at its fast end, which
means far less wire or stronger stages in the line and Vernier cells together, and a pump whose UP
charge does not depend on VC near the top of its range. The rows stay unmet with the committed cell's
figures, which three recorded changes to the cell's circuit did not improve on at ss.

## A one-stage reset left gb half restored

The first cut of the one-stage reset kept the go latch's 1 um reset pfet. At ss the reset lasted
about 250 ps, gb rose only to 1.40 V, and when the input rose again it shared charge with g1 and
sank to 1.05 V. XMND then held x so weakly against the starving source that x rose again 150 ps
after the reset, and the cell fired a second time within the period and slept through the next
edge (bench cell at ss: 3.9 to 5.4 output edges in five periods from VCTRL = 1.16 V up). XMPG is now
2 um, and gb passes 1.4 V 190 ps after the cell fires. A keeper pfet at L = 0.5 instead of 1, tried together with the
2 um pull-up, fought the input's pull-down, and the selector's paths spread from 31 to 44 ps at ss (bench select),
so the keeper stays at L = 1 (20 ps at ss). At tt the selector's worst path error grew
all the same, from 21 ps with the old cell to 47 ps, with the P2 and P3 paths 33 and 39 ps early;
a reset of three gate delays from a gave 30 ps there. Those select figures came from a servo that
could stop off 250 ps: the 47 ps run had stopped with 256 ps cells, and with the servo mended the
present cell reads 16 ps at tt (the section on the model's agreement, below).

## The PFD missed the first P4 edge after EN

With the faster reset the line at its fast end is about 12 ps a cell faster than before at tt, and
the DLL stuck there: bench lock at tt read VC = 1.67 V and a 434 ps line at the end. EN rose at
68.104 ns, 190 ps after a P0 edge, and P4 was still high; it fell 12 ps later and rose again 220 ps
after that. The PFD's reset fell only at 68.19 ns, and its DN flop, charged through two 1 um pfets
in series, reached 0.8 V when P4 rose, so the PFD missed that edge, saw P0 first, and the UP pulses
held VC at VDDA. With the old cell P4's low time there was 281 ps, and EN came 11 ps before P4 fell,
so the same race had passed by about 60 ps. The four arming pfets of the PFD are now 2 um: the DN
flop reaches 1.3 V in that window and the DLL locks in 105, 152 and 156 cycles at tt, ss and ff
(bench lock, schematic). The PFD's reset pulse grew from 87, 128 and 66 ps to 97, 143 and 74 ps at
tt, ss and ff (bench pump). The race itself is still there: EN opens the PFD 190 ps after P0 at tt,
in the middle of P4's low time, and only the faster arming gives it margin.

## The model's fine probes landed beyond the sampler's decision

In bench intervals at tt the model's path measure stopped with "fewer than two probes near the
decision". Its coarse probes came out about 10 ps later against their own cycle's P edge than they
were placed from the first cycle's edge, and the fine probes were placed from a guess taken in
measured offsets as if it were a placed one, so all three read 1.8 V. The fine pass now takes off
the coarse pass's mean shift (model/paths.py, probe_shift).

## Coarse count one DIV period high at ss

At ss, bench intervals read about half of its conversions, the 2 ns references among them, 128 LSB
high, and the 63.42 ns interval overflowed; bench transfer at ss showed the same jumps. Copies of
the deck run by hand seemed to give the right codes, but they ran without the configuration's
ngspice settings (HSPICE compatibility mode among them). With those settings the copy fails the
same way, also with the logic's inputs saved.

The saved run shows the cause at power-up. The line leaves its operating point with P0 low and P2
high, so the first P0 edge at 1.17 ns raises DIV at 1.36 ns, but the first rising P2 edge comes only
at 2.67 ns, after DIV has fallen again. DIVQ, which is DIV retimed by P2, misses the first DIV
pulse, and the logic's DIVQ counter stays one count behind the DIV counter for good. Every STOP
read against the DIV copy (half of the slots) then comes out one DIV period high, and VALID, clocked
by DIV, comes 1 ns later than in the run where the line starts the other way.

The logic now takes the DIVQ count over from the DIV count, read on the falling DIVQ edge when the
DIV count is half a cycle from its own edge, instead of counting DIVQ on its own, so the copies agree
from the second DIV cycle on. The logic testbench has a reset case in which DIVQ misses the first
DIV pulse, which fails in two of four slots with the old counter (planted as a fault).

## Starving biases at a sixth of the current

Each starving bias block ran its reference branch at the cells' own current, about 55 uA, so the
four of them drew 0.4 mW. Copies at a sixth of the current were tried on benches lock, vernier,
select and follower at every corner.

- In the line, bench lock failed: four cells took 2.71 ns when EN opened, against 0.47 ns. At a
  sixth of the current VP settles about six times more slowly, and the NMOS gate couples VCTRL's
  start-up rise into VP. A 0.5 pF MIM on VP made it worse (3.4 ns). The line keeps its full branch.
- A plain width-scaled copy (1.6/4 NMOS, 1.2/1 diode) gave 12% less current at tt and 18% less at
  ss than the full branch, from the narrow-width shift and the diode's slope. The copy now takes
  its ratio in L at W = 4 um and a diode of five cell sources in series.
- With that copy in the Vernier's slow and fast biases, T_RES read 15.79 ps at tt but 14.07 ps at
  ss (15.37 ps before) and 17.11 ps at ff, because the stacked diode bends the mirror with VP more
  at ss. The Vernier keeps its full branches.
- Smaller follower tail (80 to 60 uA), a smaller pump unit, and smaller phase-latch output
  inverters each broke or slowed lock at one corner and were reverted.

Only the replica's bias moved to the low-current copy.

## The 2 ns reference sat on a lap-boundary jump at ss

After the Vernier moved to the drawn core's netlist (no wire estimate on s1, s3, f1 and f3) and the
replica to its low-current bias, the CI run read intervals at ss 4.88 LSB off and the transfer 4.26
LSB off, against 2.84 and 2.74 LSB in single runs just before. Every interval's code was the same
as before. Only the 2 ns reference moved, from 97 to 101 in all eight runs of both benches, so every
error moved by four codes. At ss the Vernier's codes jump by four at a lap boundary (f from 15 to
11, seen in the transfer's sweep through one slot), and the reference's STOP lies right at that
jump, so a shift of a few picoseconds in the fine stage flips it. Not mended yet: the jump itself
is the fault (tres-corners in signoff/pending), and a reference interval away from a lap boundary
would only hide it.

## The model's INL was the histogram's own random walk

The first code density drew 2^20 intervals uniformly over the range. An ideal converter then read
0.22 LSB of DNL and 2.2 LSB of INL, because each code's count scatters by one over the square root
of its 256 hits and the INL sums that scatter over 4,000 codes. The intervals are now drawn one
inside each of 2^20 equal steps of the range, so a code's count is off by one interval at most,
and the ideal converter reads 0.004 LSB of both (tests/test_model.py).

## Block runs at a 20 ps step put a starved cell about 4 ps early

The model's first path and line runs used the converter's 20 ps largest step. In a block run only
one cell switches at a time, so the step grows to its limit along the starved ramp, and a line
cell's delay read about 4 ps early (2 ps at 10 ps, within 0.3 ps of a 2 ps step at 5 ps). The
model's path runs now use 5 ps and its line servo and Vernier run 10 ps. The converter's own runs
keep 20 ps, but with the line switching every few tens of picoseconds they average about 5 ps a
step (205 points a simulated ns at tt). Bench select still runs at 20 ps, and that may be why it
read the common offset u as -2 ps at tt where the model reads about +28 ps.

## Path STOPs 1.25 ns apart launched from the wrong phase at ss

In one ss mismatch sample the model's path run gave no STOP_F for its second STOP. On the saved
nodes, ARMB rose 130 ps before that STOP while sampler 3's output was still falling from its
clear, s3 glitched high, and selector flop 2 fired, a slot early. Its launch cell had not re-armed
yet, so nothing came out. In the converter a STOP comes nanoseconds after ARMB, so this was the
bench's spacing. The STOPs are now 2.25 ns apart.

## An early first START moved two codes

With the first START on the first clock edge after the line was steady (7.5 ns at tt), the demo
read 638 against 637 and one interval moved by a code. On the saved nodes of that conversion, the
short reset raises VCTRL by about 4 mV and VPR, the replica and launch cells' low-current bias,
follows it with a time constant of about 8 ns. At 7.5 ns VPR was still 2.4 mV off, which moved
START_F by +2.9 ps and STOP_F by -1.6 ps. The converter's runs now start VPR at the level that a
first probe settles to, a second probe measures when the line and VPR are steady from there
(9.5 ns at tt), and the first START comes one clock later (10.5 ns, code 637 again).

## Short runs cost more than they saved in the transfer

Splitting the transfer into runs of at most 100 ns gave 11 runs, each with its own reference and
first-START wait, 947 simulated ns against 820 before. The earlier first START (10.5 ns at tt and
8.5 ns at ss, rather than 17.5 ns) lets four sweep points share a run, so the sweep takes 8 runs
there. At ff the first START comes at 12.5 ns and four points no longer fit in 100 ns, so it still
took 11. Mended once conversions could follow 6 ns after STOP: with runs of up to 130 ns the sweep
takes 4 runs at every corner.

## A looser charge tolerance moved the DLL and the slow corner's codes

To bring the sign-off inside CI, every run was given chgtol=1e-13 C, ten times ngspice's default,
which cut a converter run's analysis by about three times. In the whole sign-off on a clean clone of
b396af8, bench lock read a static phase error of 10.5 ps at ss against 1.4 ps and stopped on a time
step too small at ff, and at ss the ripple bench's 5 ns interval read codes 289 to 301 (12 LSB,
against 0). Cause: the DLL settles where the pump's UP and DN charges cancel, a small difference of
two large charges, and a loose charge tolerance shifts it; the converter's codes next to the
Vernier's lap-boundary jumps follow a few ps of numerical change. Fix: the default tolerances again
(at chgtol=1e-15 bench lock at ss reads 1.27 ps, against 1.39 ps at the default). The CPU has to come
out of the circuit (Banvern design, Simulation notes).

## One conversion record lost every START for 11 ns after STOP

Bench deadtime read 13 ns at every corner, against the 10 ns stretch row, and every converter bench
had to space its conversions 13 ns after STOP. The Vernier decides within about 5 ns of STOP and
ARMB re-arms the front end soon after, so the analog side was not the limit. Cause: the logic held
one record of a conversion, and cleared it only after two DIV edges had brought the Vernier's flag
across and a further cycle had passed, up to 11 ns after STOP. A START before that found the
record full and was lost. Fix: two records, a START into the free one and a STOP into the one that
waits for it. Bench deadtime now converts correctly 4 ns after STOP at tt, ss and ff (CI run on a clean clone of
d237814),
and the logic testbench covers STARTs 4 to 9.5 ns after STOP, with 100 seeded pairs.

## The selector flops' slow clock edges set most of the common offset at ss

The model reads the common offset u at +58 ps at ss. On the nodes of its path run at ss (STOP in
slot 0, launched on P3), the replica flop, clocked by STOP with a 40 ps edge, gave REPQ 79 ps after
STOP, while the selector flop of P3 gave SEL3 143 ps after its clock. P3 rises in 171 ps (10 to
90%), because the phase latch's 2/4 um output drives the sampler, the selector flop and the line's
loads. The merges add 9 ps more on the selector's side, and the two replica cells are within 5 ps of
two slots. A full-current bias for the replica cells moved the path by only 7 ps. A 4/8 um latch
output brought u to +49 ps, and 8/16 um stopped the line's run. The fix still to build is a STOP
driver shaped like a phase output for the samplers and the replica flop, with the model's sampler
probes made wide enough to pass it.

## The enable of the slow loop rises over a nanosecond at ss

In bench vernier's four-lap conversion at ss, ENS reaches half of VDDA 344 ps and 90% 754 ps after
START_F, while slow stage 1 fires at 334 ps. Stage 1 of the first lap therefore decides with its
arbiter partly held in clear, which probably explains the ss sweep reading f = 1 at 30 and 42 ps
between readings of 3 at 24 and 36 ps (not proven). ENS also reaches the slow head 30 mV low at the
end of the first lap, which makes the second lap's slow head 0.5 ps slower. In copies of the bench,
a buffer on ENS brought its 90% point to 382 ps and evened out the second lap's heads, and wider
pull-downs in the enable's flop brought it to 322 ps but loaded START_F more than STOP_F. Neither is
in the design yet, because each needs matched slow and fast loads and a dead-time check at three
corners. The cause lies in tdc_vctl, whose enable drives every arbiter's clear.

## The planted fast-bias fault stopped the model at ss

The first CI run to reach the faults, on a clean clone of d237814, failed on the planted fault that
put the fast loop on a copy of the slow loop's bias. With equal currents the fast loop runs slower
than the slow one at ss, VDONE stops it before its fourth lap, and the model's Vernier run found no
fast edge in lap 4, so bench model gave no figure at ss and the row did not go from pass to fail.
The planted slip is now a width error in the fast bias device (8.35 um for 8.675 um), a slip a
designer could make: T_RES falls to about 8 ps and model_precision reads 3.31, 2.31 and 1.95 LSB
at tt, ss and ff (single runs of bench model), against 0.92, 1.34 and 0.90 without it. The model
still stops on a fast loop that VDONE ends early, where the converter would read f = 16.


## CI over its two hours

The CI run on a clean clone of 4897cca took 7,693 s here, and on another machine it went over CI's
7,200 s. signoff/banvern.toml came to 801.8 CPU-minutes; this machine runs the benches about twice
as slow as the one of 76a74e0, where the same plan took 3,231 s. Cause: the converter benches of a
corner each ran the same settling (replica, settling run and two probes); every run paid about
7 CPU-minutes of model expansion, first 10 ns, reference and tail, and the intervals and the
transfer took four runs a corner and bench deadtime three; runs took free slots in no order, so a
long run could start an hour in; and bench stops, which signoff starts last, ran alone for the last
16 to 20 minutes. Fix: one settling a corner, shared through the signoff run's folder; runs of up to
210 ns (two a corner for the intervals and the transfer); the dead-time pairs in one run, largest
gap first; the two cases of bench stops side by side; slots to the settling runs first, then to
the longest. The CI run on a clean clone of 7e41727, with all but the slot order, took 6,134 s and
643.7 CPU-minutes, with every row's figure as in the run on d237814 but the intervals at tt
(0.88 LSB against 1.52),
the model's agreement at tt (1 LSB against 2) and the transfer at ff (2.56 LSB against 2.26), whose
conversions now sit in other runs.

## The model's agreement at tt moved with the line cell's reset

After the line cell's reset was taken from a (9c127d5), bench intervals at tt read the model 4 LSB
from the transistors, against 1 LSB before. Bench intervals at tt on the tree before that change
(615d823) and on the tree after it (56a99fc), single runs, show where each side moved:

| Interval | 2 ns | 3.73 | 11.27 | 18.94 | 26.62 | 35.18 | 43.85 | 52.46 | 63.42 ns |
|---|---|---|---|---|---|---|---|---|---|
| transistors, 615d823 | 102 | 212 | 695 | 1186 | 1678 | 2225 | 2780 | 3331 | 4032 |
| transistors, 56a99fc | 103 | 212 | 695 | 1186 | 1680 | 2225 | 2780 | 3331 | 4033 |
| model, 615d823 | 92 | 203 | 686 | 1176 | 1668 | 2216 | 2770 | 3321 | 4023 |
| model, 56a99fc | 92 | 204 | 688 | 1176 | 1668 | 2216 | 2770 | 3322 | 4023 |

Each side moved by one or two codes, at different intervals. The transistors' reference moved by
one, which moved every other interval's error by one. The model's paths all moved by -3.4 to -3.9
ps and its sampler decisions by under 0.3 ps (bench model at tt on both trees), which moved its
codes at 3.73, 11.27 and 52.46 ns, where they sat near a code's edge; at 11.27 ns the STOP sits at a
slot boundary, where the model's code goes from f = 2 in one slot to f = 16 in the next. Bench
select, rerun as below, gives the same small shift on the transistors' side: the mean path offset
at tt is -0.66 ps with the present cell and +2.99 ps with the earlier one, worst 16 and 15 ps.

The two sides did not flip at the same intervals because they did not sit at the same place
within a code: the model's reference code was 92 where the transistors read 102 or 103. The model
took STOP at the samplers' node and left out the STOP gate between the STOP pin and that node. It
now measures the gate's delay (132 ps at tt, 8.5 LSB, in its own deck with the converter's loads
on the gate's output) and adds it to every interval. With the parameters of a bench model run at
tt on 56a99fc with this change, its reference reads 101 and its gaps to the transistors' codes above
are +1 +1 +1 -1 +1 +1 +1 +1, 1 LSB at worst. Bench intervals with the change (single runs on 56a99fc
with it) reads the model within 1 LSB at tt and ff and 2 LSB at ss, against 4, 3 and 9 LSB before.

Bench select had reported the present cell's P2 and P3 paths 33 and 39 ps early at tt, with a worst
error of 47 ps. Its VCTRL servo had stopped after five secant steps with the cell at 256 ps, because
the delays it measured at a 20 ps largest step scattered by a few ps from one VCTRL to the next
(246.6 ps, then 247.9, then 256.1), and the sweep ran on a line 24 ps longer than the period, while
the bench scores every STOP against 250 ps slots. The servo's transients now take a 5 ps largest
step, it may take eight steps, and the run fails unless the cell ends within 0.5 ps of 250 ps. Rerun
so (single runs on 56a99fc), the worst path error is 16, 24 and 19.5 ps at tt, ss and ff, and the
mean offset -0.66, +6.99 and -3.14 ps, and at tt the P2 and P3 paths read +4.65 and -3.61 ps. At tt
one STOP, 11 ps after a P0 edge, launched a second STOP_F 1.24 ns after the first; the earlier cell
gave none in the same sweep.

The CI run on a clean clone of 0e43f1f, the first with the gate's delay (186 ps at ss, 108 ps at
ff), read the model within 1, 2 and 1 LSB at tt, ss and ff, and moved the model's precision at
60 ns to 0.32, 1.65 and 0.36 LSB rms, from 0.89, 1.38 and 0.86. With the same parameters and no
gate delay the model reads the old figures again, so the change is where its window of 8 LSB around
60 ns falls: at ss it now holds the widest code, 97 ps at a slot boundary, where the model had
placed 60 ns about 12 LSB early. The precision row at ss is listed as unmet, with the planted
fast-bias fault that is judged on it.
