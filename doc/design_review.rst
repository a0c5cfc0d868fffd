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
     - Bench ``select`` at typical, STOP stepped by 10 ps across a nanosecond: one STOP_F edge per
       STOP; STOP_F - START_F within 15 ps of Δ, over the 8 ps budget (listed in
       signoff/pending). Slow corner planned with the corners work.
   * - DR2
     - The count depended on where STOP fell against the DIV edge and on the logic's read latency.
     - Breaks transfer and intervals
     - DIV divided from P0, DIVQ retimed by P2, two counter copies captured by STOP and picked by
       slot; START sampled by P1.
     - Bench ``transfer`` sweeps STOP across every slot of a DIV period, both phases, at every
       corner (1.56 LSB, monotonic, no missing coarse code at typical). Bench ``divedge`` steps
       STOP by 10 ps through 200 ps around the DIV edge in cycles of both DIV phases; it is written
       but was not run in this round (listed in signoff/pending).
   * - DR3
     - T_RES is not Td/16 when part of the cell delay is not starved (12.5 ps at typical).
     - Breaks intervals, transfer, model DNL
     - Fast cell step set from simulated delay against current; band of 15.6 to 16.4 ps at every
       corner. About 65 ps of Td is still unstarved, so the band over corners is at risk.
     - Bench ``vernier`` (Δ stepped, fitted T_RES, largest Δ decided) at typical with a 6 ps step:
       T_RES 16.18 ps. The 2 ps step and the corners are planned with the corners work.
   * - DR4
     - Vernier mismatch adds up lap after lap (4 e1 + 4 e2 + 4 e3 + 3 e4 at stage 15).
     - Breaks model DNL and INL
     - Starving devices of 48 um2, separate instances for every cell and arbiter.
     - Planned with the mismatch work (10 samples of tdc_vernier at ss and ff) and the model.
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
     - UP/DN mismatch under 2% and a PFD reset pulse under 100 ps.
     - Bench ``lock`` prints phase_error_ps at every corner (0.27 ps at typical).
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
