Design review
=============

The plan was reviewed before design work, from the specification and the plan alone, by working
concrete failing cases through it. Each finding below has the failing case, its severity, the fix in
the design (or the reason for none) and the test or run that covers it. A second review of the plan,
also by reading only, added the cases R1 to R5.
"Planned" means the covering run belongs to later work and has not been run yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A gated selector opened while the chosen phase, two slots wide, was still high, so STOP at
       300 ps after t0 launched at once (f = 1 instead of 13) and again on the real edge.
     - Breaks intervals and transfer
     - One selector flop per phase, clocked by that phase with the slot enable on D; the replica
       is the same flop clocked by STOP (tdc_select).
     - Bench ``select`` at every corner, STOP stepped by 10 ps across a nanosecond, on the phase
       latches: one STOP_F edge per STOP; with the replica on tdc_cbias_low, STOP_F - START_F
       within 21, 31 and 22 ps of Δ at tt, ss and ff, over the 8 ps budget (listed in
       signoff/pending, with the mismatch samples).
   * - DR2
     - The count depended on where STOP fell against the DIV edge and on the logic's read latency.
     - Breaks transfer and intervals
     - DIV divided from P0, DIVQ retimed by P2, two counter copies captured by STOP and picked by
       slot; START sampled by P1. The DIVQ copy takes the DIV count over on each DIVQ edge rather
       than counting on its own, because the line can leave reset with P2 high, DIVQ then misses
       the first DIV pulse, and at ss half of the slots read 128 LSB high.
     - Bench ``transfer`` sweeps STOP across every slot of a DIV period, both phases, and through
       every fine code of one slot, at every corner. A logic case resets with DIVQ missing the
       first DIV pulse and converts in all four slots, and a planted fault brings the separate
       DIVQ counter back. Bench ``divedge`` steps
       STOP by 10 ps through 200 ps around the DIV edge in cycles of both DIV phases; it is written
       but was not run in this round (listed in signoff/pending).
   * - DR3
     - T_RES is not Td/16 when part of the cell delay is not starved (12.5 ps at typical).
     - Breaks intervals, transfer, model DNL
     - The fast cells are the same cells on a bias 8.71/8 stronger; t_u is 49 to 52 ps at the
       three corners (bench ``cell``), so T_RES = (250 ps - t_u)(1 - 8/8.71) holds within about
       0.3 ps over them.
     - Bench ``vernier`` at typical, 6 ps steps: T_RES 16.05 ps. The 2 ps step and the slow and
       fast corners are listed in signoff/pending (tres-corners).
   * - DR4
     - Vernier mismatch adds up lap after lap (4 e1 + 4 e2 + 4 e3 + 3 e4 at stage 15).
     - Breaks model DNL and INL
     - Separate instances for every cell and arbiter. Each cell's starving source is 6 um2 (W = 6 um,
       L = 1 um), which the mismatch samples show is far too small.
     - Ten fixed-seed samples at ss and ff (doc/mismatch.md): a cell's delay sigma is 8.0 ps at ss
       and 3.3 ps at ff, far above 0.5 ps (signoff/pending); the model is planned.
   * - DR5
     - 63.9 ns coded into overflow with the first code formula.
     - Breaks intervals at the top of the range
     - Code = 16 (N - 2) - f with N from START's own P0 edge, clipped at 0 and 4095 with OVF.
     - Logic cases at 0.1, 63.9 and 64.5 ns in ``make logic-cases`` (codes 0, 4070 without OVF,
       4095 with OVF); an interval of 63.42 ns in bench ``intervals`` (code 4038, no OVF, at
       typical).
   * - DR6
     - The dead-time budget summed to 9.5 to 12 ns.
     - Misses the dead-time stretch row
     - VDONE re-arms the samplers and selector at once; the logic captures every result on its
       own edge.
     - Bench ``deadtime`` at every corner (stretch row).
   * - DR7
     - A 5% pump mismatch over a 200 ps reset pulse leaves 10 ps of static phase error in one slot.
     - 0.6 LSB of DNL in one slot
     - UP/DN mismatch under 2% and a PFD reset pulse under 100 ps; low-threshold UP switches.
     - Bench ``lock`` prints phase_error_ps: 0.46 ps at tt, 0.51 ps at ff, about 22 ps at ss (open,
       signoff/pending). Bench ``pump``: 2.4% and 89 ps at tt, 3.9% and 69 ps at ff.
   * - DR8
     - The CPU budget did not close.
     - CI over its time
     - KLU, an explicit largest step, phase buffers and light dummies to cut devices, and a locked
       VC taken from a DLL-only run before each whole-converter run.
     - CPU minutes of each bench at typical, in the README.
   * - DR9
     - Offset between the slot decision and the Vernier's zero widens boundary codes.
     - Boundary DNL
     - Decision point, selector paths and replica on the same buffered phases; f saturates at 1
       and 16; the arbiter's clock passes two inverters so its decision falls where the edges meet.
     - Bench ``transfer`` at typical; the 5 ps boundary sweep with a mismatch seed is planned with
       the corners and mismatch work.
   * - R1
     - STOP captures the counts through routed logic slower than the trusted window.
     - Breaks transfer at the slow corner
     - Not built yet: the logic's flow and its timing constraints come with the flow work.
     - Listed in signoff/pending (flow).
   * - R2
     - A stray or second STOP reaches the samplers and count capture.
     - Breaks a conversion
     - STOP gate (tdc_gate) opened by START and closed by the first STOP or by the logic's timeout.
     - Logic cases with a second and a stray STOP; a transistor bench with both sequences is
       listed in signoff/pending.
   * - R3
     - A wide pulse made the P0 and P3 samples pick a count copy that had just changed.
     - One clock (64 LSB) high
     - Slot i is Pi high with the next phase low; the copy and parity come from that slot.
     - Logic cases in all four slots; mid-slot STOPs at both width limits are planned.
   * - R4
     - A late-resolving sample let the selector and the logic use different slots.
     - About 16 LSB
     - The logic takes the slot from the selector flop that launched STOP_F.
     - Logic cases; a transistor bench at a phase edge is planned.
   * - R5
     - The lap count changes on the same slow edge that decides stage 4.
     - 4 LSB at f = 4, 8, 12
     - Two lap counters, on slow cells 4 and 2; stages 1 to 3 read the first, stage 4 the second.
     - Logic cases with the lap stepping at the decision; bench ``vernier`` visits every fine code.
   * - L1
     - The delay cell was mostly unstarved (about 150 ps of 250 ps at tt) and fired on no VCTRL at
       ss at 1 GHz.
     - Breaks every row at ss, the T_RES band and the power row
     - New cell: the starving current is mirrored into a PMOS source that charges x from ground,
       an NMOS detector, a short fixed pulse with the input edge latched, and phase latches that
       give the phases their two-slot width. One starving bias per group of cells. The Vernier's
       cells (tdc_vcell) hold their output for 1.6 to 2.2 Td, inside Td + 100 ps to 3 Td - 100 ps,
       because a fast edge that came after a short slow pulse won the arbiter at ff.
     - Bench ``cell`` at every corner: t_u 49, 50 and 52 ps at tt, ss and ff (spread 3 ps), fires
       on every edge up to Td of 432, 340 and 646 ps. t_u above 25 ps, the current at lock and the
       follower's lowest VCTRL stand in signoff/pending. Bench ``vcell`` at every corner: pulse
       445, 547 and 392 ps near Td = 250 ps, firing on every edge.
   * - L2
     - The power bench measured acquisition from VC at VDDA.
     - The power row judged the wrong state
     - banvern/power.py starts from the settled VC.
     - Bench ``power`` at typical prints the split by block group: 6.03 mW, of which 3.54 mW in
       the line and DLL, after the lap counters' flops stopped fighting their clears (still over
       6 mW, signoff/pending).
   * - L3
     - A late-resolving arbiter and the next stage's decision, 52 ps apart, left no arbiter marked
       first and f fell to 16.
     - Breaks monotonic and interval rows
     - f is the lowest 4 L + n over the arbiters that fired, each with the lap it captured on its
       own edge. Stages 3 and 4 read the lap counter on slow cell 2, because the one on slow cell 4
       steps a slot after stage 3 decides. A faster arbiter.
     - Logic cases with two arbiters 10 ps apart in both orders (``make logic-cases``); bench
       ``vernier`` at typical takes the same lowest 4 L + n; bench ``arbiter``: 0.1 ps resolved in
       224 ps at tt and 191 ps at ff (not met at tt and ss, signoff/pending).
   * - L4
     - The first lap gained 12.3 ps a stage and later laps 16.3 ps.
     - About 1 LSB of DNL at the lap 1 to 2 boundary
     - The cells' sources run all the time, so the first edge finds the same state as later ones.
     - A single Δ = 200 ps conversion at tt with the Vernier's nodes saved: 16.0 ps a stage in all
       four laps and across the loop heads.
   * - L5
     - The lock row used a bench-supplied enable.
     - The lock row judged a sequence that the product does not make
     - tdc_dllen: the logic's request, held off until the bias runs and VCTRL is at its fast end,
       retimed by DIV.
     - Bench ``lock`` at every corner with tdc_dllen and prints pfd_open_4td_ns.
   * - L6
     - Dead time was measured at one STOP position with a short Vernier run.
     - The dead-time row misses its worst case
     - Not changed yet.
     - Listed in signoff/pending (dead-time).
   * - L7
     - 348 CPU-minutes with every ss converter bench stopping early.
     - CI over its time on a two-core machine
     - Phase latches and one starving bias a group; not yet cut towards 800 transistors.
     - CPU minutes from the CI log in the README; listed in signoff/pending (cpu-budget).
   * - V1
     - The plan picked the count copy from the P0 and P3 samples.
     - 64 or 128 LSB
     - The copy comes from the selector's slot, as the product already did.
     - Bench ``transfer``'s slot sweep.
   * - V2
     - T_RES aimed at the floor of its band, and t_u's spread moved it by 1.4 ps.
     - T_RES out of band at a corner
     - Aim at 16.0 ps; t_u's spread over the corners is 3 ps (bench ``cell``).
     - Bench ``vernier`` at typical; the corners and the 2 ps step are listed in signoff/pending.
   * - V3
     - A Vernier cell loaded lighter than a line cell runs faster than the locked cell.
     - T_RES 14.8 ps
     - Every line, replica and Vernier cell drives a cell input and three small gates.
     - Bench ``vernier`` prints the replica line's Td at the servoed VCTRL; on the extraction once
       the core is drawn.
   * - V4
     - 160 CPU-minutes cannot hold at 900 transistors.
     - CI over its time
     - Budget 200 CPU-minutes; not yet met.
     - The README's CPU table from the CI log.
   * - V5
     - The product's DLL_EN could open the PFD while the line was slower than a period.
     - Lock to two periods
     - tdc_dllen waits for VCTRL at its fast end.
     - Bench ``lock``: 4 Td when the PFD opens is 0.47 ns at tt, 0.67 ns at ss and 0.38 ns at ff.

The corners work was reviewed the same way, by reading its netlists, benches and records and by
runs at typical and slow, and the plan was revised after it (cases M1 to M8). A review of the
revised plan added W1 to W5. Their figures come from the schematic unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The Vernier's step is the ratio of two bias currents and each cell's delay rides on a 6 um2
       source and a 0.9 um2 detector. At ff one sample's T_RES is 20.8 ps, its fine codes run a
       third long and the last codes of every slot go missing.
     - DNL and INL out of reach
     - One shared bias for slow and fast cells, the step from a ΔC of the cell's own device,
       sources in strong inversion at ss, and a budget for the widest code. Planned with the
       matched fine stage.
     - Bench ``model`` with 10 samples at each corner (rows model_dnl and model_inl), which prints
       each term of the widest code; benches ``vcell`` and ``vernier`` with samples are planned
       with the matched fine stage.
   * - M2
     - The selector's phase paths spread by 12.3 ps sigma at ss, the common offset u is 9.1 ps
       there, and 2 of 9 ss samples launched STOP_F twice.
     - Every f = 16 code 9 ps wide at ss
     - u within 3 ps at every corner, each phase path within 1.5 ps sigma, replica cells matched
       as the Vernier's. Planned with the matched fine stage.
     - Bench ``model`` prints u and the phase-path term of the widest code in every sample. Its
       nominal runs on 962288f read u at about +28, +58 and +24 ps at tt, ss and ff, far from bench select's
       figures, which run at a 20 ps step. At ss that offset is the 60 ps seen in the transfer's
       fine sweep. Bench ``select`` with 10 samples at ss and ff is planned.
   * - M3
     - The line cells spread as the Vernier cells do, and the static phase error is 10.1 ps at
       ff. Both move slot boundaries.
     - About 0.5 LSB of DNL at every slot boundary
     - Line cell delay sigma under 2.3 ps and static phase error under 3 ps. Planned with the
       matched fine stage.
     - Bench ``model`` prints the slot and static-phase-error terms of the widest code; bench
       ``lock`` with samples is planned.
   * - M4
     - The drawn core, ten cells in one 588 um row, puts 3.3 fF of its enable wire on every
       arbiter's latch node; on its extraction the codes run 2, 5, 3, 1 and T_RES fits 22.9 ps.
     - Breaks intervals_typical on the extraction
     - Two folded rows of interleaved pairs with equal stage wires, control nets clear of stage
       and latch nodes. Planned with the drawn matched core.
     - Row tres_extracted of signoff/vcore.toml and intervals_typical on the extraction (planned).
   * - M5
     - At ss the 2 ns reference and the transfer's fine sweep sit on a jump of four codes at a lap
       boundary (f from 15 to 11), and the first lap was read to gain 12.3 ps a stage at tt
       against 16.3 ps later.
     - Breaks intervals_corners and transfer_monotonic at ss
     - Find the cause on the saved nodes of one ss conversion, then one shared bias and identical
       loop-head paths. Planned with the matched fine stage.
     - The model's Vernier run prints each stage's gain lap by lap. At tt it shows the first lap
       gaining about 15 ps a stage like the later ones, so the lower first-lap gain was not seen
       there. Bench ``vernier`` with the lap gains at every corner is planned.
   * - M6
     - CI took 5,677 of its 7,200 s, with 40 ns idle before every run's first START and a 200 ns
       settling run in every bench.
     - CI one bench away from its two hours
     - First START where a short probe finds the line and logic ready, settling from a replica
       estimate once a corner for all converter benches, runs of up to 210 ns, CPU logged by
       every bench. The logic now keeps two
       conversion records, so bench deadtime converts correctly 4 ns after STOP at every corner
       (13 ns with one record), and conversions are packed 6 ns after STOP. Still not enough at
       1,585 transistors, so leaner cells are planned.
       A tenfold charge tolerance and device bypass were tried and are not used: the first moved
       the DLL's static phase error at ss from 1.4 to 10.5 ps, the second saved about 25%.
     - The README's CPU table from the CI log, and the CI time. The CI run on a clean clone of
       364df59 had not finished after 105 minutes (about 150 estimated); listed in signoff/pending
       (cpu-budget).
   * - M7
     - New seeded intervals and a new 22 ps sweep at ss: every error between -0.96 and -5.51 LSB,
       one code held over three points and then five codes skipped.
     - Confirms M5 in another slot
     - As M5.
     - As M5; the cases stay held out.
   * - M8
     - A 0.1 ps arbiter input resolves in 224 ps at tt and 296 ps at ss (359 to 472 ps drawn), and
       the offset sigma is 3.2 ps at ss.
     - Arbiter over its resolution and offset budgets
     - Offset sigma under 1 ps and 0.1 ps resolved within 200 ps at every corner. Planned with the
       matched fine stage.
     - Bench ``arbiter`` with samples (planned); the model takes each arbiter's offset in every
       sample.
   * - M9
     - Drawn cell's wire slows every stage at ss.
     - DLL lock on the drawn line
     - Partly done: reset from a, every edge followed; at ss 22 ps long (slow cell, pump's UP
       loss at high VC); three cell changes recorded.
     - Rows of signoff/dline.toml.
   * - M10
     - The model left out the STOP gate (132 ps at tt), so its codes flipped at other intervals
       than the transistors'.
     - Model agreement at tt
     - The model measures the gate's delay and adds it to every interval.
     - Bench ``intervals``.
   * - W1
     - With Td_s near 80 ps, arbiter 1 of lap 2 reads the lap count 80 ps after slow cell 4
       clocks it, before the counter settles at ss.
     - f = 1 instead of 5
     - tdc_lapreg settles within one Td_s at every corner; this sets a floor on the Vernier
       cell's delay. Planned with the matched fine stage.
     - Bench ``vcell`` printing the three timing margins (planned).
   * - W2
     - With Td_f = 64 ps and Δ = 250 ps, the lap-1 pulse of fast cell 1 is still high at the
       stage-5 slow edge.
     - f = 5 instead of 16
     - The fast pulse ends before the next lap's slow edge at the same stage; about 150 ps is the
       floor with the present arbiter. Planned with the matched fine stage.
     - Bench ``vcell`` margins (planned).
   * - W3
     - The slot-boundary budget added to 5.7 ps, not 5.2, and a common offset u was taken to go
       out with the 2 ns reference; with u = +5 ps every f = 16 code is 20.3 ps wide.
     - Most ten-sample runs over 1 LSB of DNL
     - The budget of the widest code: 250 - 15 T_RES + abs(u) + static phase error + 3.2 sigma
       under 31.25 ps.
     - Bench ``model`` prints the width of the widest boundary code and each of its terms against
       this budget in every run (doc/model.md).
   * - W4
     - With t_u at 15 and 25 ps the starved parts differ by 4.4%, the whole T_RES band.
     - T_RES out of band at a corner
     - t_u,line spreads by under 4 ps over corners and crossings, and k is a count of units.
       Planned with the matched fine stage.
     - Bench ``cell`` (t_u) and ``make crossings``.
   * - W5
     - 1,000 transistors cost 6.8 CPU-s per ns, 280 CPU-minutes for the converter runs of three
       corners, and a 350 ns interval run takes 40 minutes on one core.
     - CI over its time
     - Budget 300 CPU-minutes (200 the goal), CI within 60 minutes, runs of at most about 210 ns
       each with its own reference.
     - The README's CPU table, which gives each bench's longest run.
