# Crossings of the supply and temperature box

The three locked corners (tt 1.8 V 27 C, ss 1.62 V -20 C, ff 1.98 V 85 C) leave out the
crossings of process, supply, temperature and passives below. `make crossings` runs the short
block benches there with `signoff sim` on crossings/banvern.toml, which adds the two corners of
passives against transistors to the project's configuration. All figures come from the schematic,
from the run of `make crossings` on the design of this commit. Benches select and vernier, which
take five to eight minutes a run, were not run at the crossings.

## DLL and delay cell

| Crossing | DLL lock (cycles) | Static phase error | t_u | Longest Td firing every edge | Td at the follower's top | Starving current at 250 ps |
|---|---|---|---|---|---|---|
| ss 1.62 V 85 C | not within 1 LSB | | 47.3 ps | 363 ps | 159 ps | 64 uA |
| ss 1.98 V -20 C | 87 | 0.61 ps | 53.2 ps | 383 ps | 98 ps | 70 uA |
| ff 1.62 V 85 C | not within 1 LSB | | 55.7 ps | 358 ps | 122 ps | 44 uA |
| ff 1.98 V -20 C | 78 | 1.55 ps | 46.6 ps | 668 ps | 74 ps | 41 uA |
| tt 1.62 V -20 C | not within 1 LSB | | 51.0 ps | 378 ps | 128 ps | 64 uA |
| tt 1.62 V 85 C | not within 1 LSB | | 48.5 ps | 423 ps | 139 ps | 54 uA |
| tt 1.98 V -20 C | 76 | 0.75 ps | 49.7 ps | 493 ps | 86 ps | 55 uA |
| tt 1.98 V 85 C | 91 | 1.82 ps | 51.4 ps | 354 ps | 105 ps | 48 uA |
| ss 1.62 V -20 C, low res and cap | not within 1 LSB | | 50.0 ps | 348 ps | 153 ps | 56 uA |
| ff 1.98 V 85 C, high res and cap | 92 | 1.59 ps | 52.1 ps | 417 ps | 95 ps | 51 uA |

The DLL fails to lock within 1 LSB of the period at every crossing at 1.62 V, as at the slow
corner, and locks with no overshoot at every crossing at 1.98 V. The line settles long there
because of a net DN charge in the PFD and pump at the low supply, which is open in
signoff/pending (dll_lock). The cell fires on every 1 GHz edge over the whole range at every
crossing, except below the VCTRL at which the starving current stops. Its unstarved part t_u lies
between 46.6 and 55.7 ps over the ten crossings and the three corners, a spread of 9 ps, but
twice the 25 ps aimed at.

In the first run at ff 1.98 V -20 C, bench cell read the longest firing Td as 168 ps and gave no
t_u. Its edges were counted from t = 0, and the start-up there added an edge, so rise and fall
were paired across cycles. The bench now counts from 8 ns and measures one cell (c1 to c2), and
the row above comes from a rerun with that bench.

## Bias, follower, pump and arbiter

| Crossing | Bias start-up | Bias current | Follower phase margin | Pump UP/DN mismatch | PFD reset pulse | Arbiter offset | 0.1 ps resolved in |
|---|---|---|---|---|---|---|---|
| ss 1.62 V 85 C | 85.9 ns | 9.37 uA | 87.0 deg | 2.41% | 127 ps | 0.83 ps | 326 ps above the offset |
| ss 1.98 V -20 C | 39.0 ns | 7.86 uA | 86.1 deg | 2.89% | 88 ps | -0.02 ps | 216 ps |
| ff 1.62 V 85 C | 69.1 ns | 11.97 uA | 87.8 deg | 2.33% | 93 ps | 0.00 ps | 236 ps |
| ff 1.98 V -20 C | 29.3 ns | 10.14 uA | 86.9 deg | 2.95% | 64 ps | -0.03 ps | 162 ps |
| tt 1.62 V -20 C | 89.4 ns | 8.27 uA | 88.1 deg | bench failed | | 0.04 ps | 252 ps |
| tt 1.62 V 85 C | 74.2 ns | 10.43 uA | 87.3 deg | 2.32% | 108 ps | 0.22 ps | 276 ps above the offset |
| tt 1.98 V -20 C | 33.8 ns | 8.79 uA | 86.4 deg | 2.93% | 76 ps | -0.03 ps | 186 ps |
| tt 1.98 V 85 C | 38.3 ns | 10.97 uA | 85.8 deg | 3.71% | 80 ps | -0.01 ps | 221 ps |
| ss 1.62 V -20 C, low res and cap | 138.1 ns | 10.10 uA | 87.7 deg | bench failed | | 0.27 ps | 296 ps above the offset |
| ff 1.98 V 85 C, high res and cap | 37.2 ns | 9.19 uA | 86.2 deg | 3.89% | 69 ps | -0.03 ps | 191 ps |

Bias start-up (200 ns) and the follower's phase margin (60 deg) hold at every crossing. The bias
current spans 7.9 to 12.0 uA, just outside the 25% band, as at the corners. The pump's UP/DN
mismatch exceeds 2% at every crossing that the bench measured, and its pulse measures fail at two
crossings at 1.62 V and at the slow corner, where the pulses are not where the bench looks for
them. The arbiter resolves 0.1 ps within 200 ps only at ff 1.98 V -20 C (162 ps), tt 1.98 V -20 C
(186 ps) and ff with high res and cap (191 ps). At 1.62 V and 85 C, and with low res and cap, its
offset grows past 0.1 ps after the lap in which SLOW wins.
Each of these stands in signoff/pending.
