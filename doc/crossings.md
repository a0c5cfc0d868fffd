# Crossings of the supply and temperature box

The three locked corners (tt 1.8 V 27 C, ss 1.62 V -20 C, ff 1.98 V 85 C) leave out the other
crossings of process, supply and temperature, and the corners of the passives against the
transistors. `make crossings` runs the short block benches there with `signoff sim` on
crossings/banvern.toml, which adds the two passive corners to the project's configuration. Every
figure below is from the schematic and from one run of `make crossings` on the design of this
commit, with benches cell, vcell, bias, follower, pump, arbiter and lock, two runs at a time.
Benches select and vernier take several minutes a run and were not run at the crossings.

Each crossing is one call of the following form, with its printout in build/crossings/runN.txt and
its runs under build/crossings/runN/:

    signoff sim crossings/banvern.toml cell vcell bias follower pump arbiter lock -j 2 \
      --corner CORNER [--at ...] --out build/crossings/runN

| Crossing | Run | Corner and conditions |
|---|---|---|
| ss 1.62 V 85 C | run1 | `--corner ss_1v62_m20C --at temp=85` |
| ss 1.98 V -20 C | run2 | `--corner ss_1v62_m20C --at vdd=1.98` |
| ff 1.62 V 85 C | run3 | `--corner ff_1v98_85C --at vdd=1.62` |
| ff 1.98 V -20 C | run4 | `--corner ff_1v98_85C --at temp=-20` |
| tt at 1.62 and 1.98 V, -20 and 85 C | run5 | `--corner tt_1v80_27C --at vdd=1.62,1.98 --at temp=-20,85` |
| ss 1.62 V -20 C, low res and cap | run6 | `--corner ss_1v62_m20C_rclow` |
| ff 1.98 V 85 C, high res and cap | run7 | `--corner ff_1v98_85C_rchigh` |

The budgets are those of the specification and of the project's own rows:

| Figure | Budget | Bench figure |
|---|---|---|
| DLL lock | within 200 cycles, no overshoot beyond 1 LSB | lock.lock_cycles, lock.overshoot_cells |
| Static phase error | 3 ps | lock.phase_error_ps |
| Unstarved delay t_u | 25 ps | cell.tu_ps |
| Cell fires on every 1 GHz edge | over the follower's whole range | cell.fires_slow_end |
| Td of 200 to 320 ps inside the follower's range | Td at the top at most 200 ps, longest firing Td at least 320 ps | cell.td_fast_ps, cell.td_longest_firing_ps |
| Starving current near Td = 250 ps | 20 to 35 uA | cell.istarve_ua |
| Vernier cell pulse near Td = 250 ps | 350 to 650 ps, firing at every Td from 200 to 320 ps | vcell.pulse_ps, vcell.fires_near_lock |
| Arbiter | 0.1 ps resolved within 200 ps | arbiter.resolve_ps |
| Pump and PFD | UP/DN within 2%, reset pulse under 100 ps | pump.mismatch_pct, pump.reset_ps |
| Follower phase margin | 60 deg | follower.pm_deg |
| Bias | start-up within 200 ns, unit current within 25% of 10 uA | bias.start_ns, bias.iref_ua |

## DLL

| Crossing | Lock (cycles) | Overshoot (cell delays) | Static phase error | Cell delay at lock |
|---|---|---|---|---|
| ss 1.62 V 85 C | 146 | 0 | 10.39 ps | 252.6 ps |
| ss 1.98 V -20 C | 124 | 0.03 | 9.22 ps | 247.7 ps |
| ff 1.62 V 85 C | 112 | 0 | 6.81 ps | 251.7 ps |
| ff 1.98 V -20 C | 79 | 0.17 | 7.59 ps | 248.1 ps |
| tt 1.62 V -20 C | 136 | 0 | 2.48 ps | 250.6 ps |
| tt 1.62 V 85 C | 129 | 0 | 5.30 ps | 251.3 ps |
| tt 1.98 V -20 C | 74 | 0 | 7.37 ps | 248.2 ps |
| tt 1.98 V 85 C | 91 | 0 | 5.91 ps | 248.5 ps |
| ss 1.62 V -20 C, low res and cap | not locked | | | |
| ff 1.98 V 85 C, high res and cap | 187 | 0.02 | 12.97 ps | 246.8 ps |

The DLL now locks within 200 cycles at nine of the ten crossings, the five at 1.62 V among them,
with an overshoot well under one cell delay. The static phase error meets 3 ps only at
tt 1.62 V -20 C and lies between 5.3 and 13.0 ps at the other eight.

At ss 1.62 V -20 C with low res and cap the line did lock: from 145 to 172 ns P4 stays within 2 ps
of the next P0 edge. At about 173 ns the line steps about 15 ps long and stays there, 6 to 18 ps
long over the last 40 cycles. The last cycles still leave the 1 LSB band (15.625 ps), so the bench
counts none of them as locked and prints no lock figure. A copy of the same deck with the PFD outputs saved shows what
holds the error. Before the step the PFD gives UP pulses of 124 ps and DN pulses of 158 ps every
cycle, and after it UP pulses of 140 ps with DN unchanged, while VC stays at 1.062 V from 175 ns to
the end. The pump therefore delivers no more net charge for 15 ps more of UP, so the loop has a
second resting point 15 ps from lock at this crossing. UP's peak rises from 1.54 to 1.63 V at the
step, which points at the UP switch's drive rather than at the PFD's timing. The pump's switch
nodes were not saved, so the mechanism is not found yet.

## Delay cell

| Crossing | t_u | Td at the follower's top | Longest Td firing every edge | Follower's VCTRL range | Starving current at 250 ps | Line cell pulse |
|---|---|---|---|---|---|---|
| ss 1.62 V 85 C | 47.3 ps | 158.7 ps | 363 ps | 0.22 to 1.54 V | 64.2 uA | 370 ps |
| ss 1.98 V -20 C | 53.4 ps | 98.2 ps | 383 ps | 0.40 to 1.60 V | 70.3 uA | 255 ps |
| ff 1.62 V 85 C | 55.8 ps | 122.2 ps | 507 ps | 0.22 to 1.55 V | 44.1 uA | 257 ps |
| ff 1.98 V -20 C | 46.6 ps | 73.8 ps | 668 ps | 0.39 to 1.59 V | 41.0 uA | 193 ps |
| tt 1.62 V -20 C | 51.2 ps | 128.6 ps | 378 ps | 0.38 to 1.43 V | 64.3 uA | 303 ps |
| tt 1.62 V 85 C | 48.4 ps | 138.8 ps | 423 ps | 0.22 to 1.54 V | 54.4 uA | 302 ps |
| tt 1.98 V -20 C | 49.7 ps | 86.3 ps | 493 ps | 0.40 to 1.60 V | 54.8 uA | 216 ps |
| tt 1.98 V 85 C | 51.4 ps | 105.0 ps | 498 ps | 0.23 to 1.60 V | 48.0 uA | 232 ps |
| ss 1.62 V -20 C, low res and cap | 50.0 ps | 153.2 ps | 348 ps | 0.39 to 1.41 V | 55.8 uA | 365 ps |
| ff 1.98 V 85 C, high res and cap | 52.0 ps | 94.7 ps | 644 ps | 0.24 to 1.60 V | 51.5 uA | 207 ps |

The cell covers 200 to 320 ps at every crossing: Td at the follower's top is 74 to 159 ps, and
the cell still fires on every edge up to 348 ps or more. It does not fire over the follower's whole
range anywhere (cell.fires_slow_end is 0 at all ten crossings), because the follower takes VCTRL
down to 0.22 to 0.40 V, where no starving current flows. The unstarved part t_u lies between 46.6
and 55.8 ps, about twice the 25 ps budget, and the starving current near Td = 250 ps is 41 to
70 uA against 20 to 35 uA. These three misses are the same as at the locked corners.

## Vernier cell

| Crossing | Td of the point nearest 250 ps | Output pulse there | Fires at every Td from 200 to 320 ps |
|---|---|---|---|
| ss 1.62 V 85 C | 247.2 ps | 540 ps | yes |
| ss 1.98 V -20 C | 238.4 ps | 451 ps | yes |
| ff 1.62 V 85 C | 249.4 ps | 395 ps | yes |
| ff 1.98 V -20 C | 251.7 ps | 385 ps | yes |
| tt 1.62 V -20 C | 258.8 ps | 469 ps | yes |
| tt 1.62 V 85 C | 248.4 ps | 452 ps | yes |
| tt 1.98 V -20 C | 249.5 ps | 410 ps | yes |
| tt 1.98 V 85 C | 240.4 ps | 423 ps | yes |
| ss 1.62 V -20 C, low res and cap | 250.7 ps | 547 ps | yes |
| ff 1.98 V 85 C, high res and cap | 239.9 ps | 392 ps | yes |

tdc_vcell meets its band everywhere. The pulse runs from 385 ps (ff 1.98 V -20 C) to 547 ps (ss
with low res and cap), inside 350 to 650 ps, and the cell fires on every edge at each VCTRL point
of the bench whose Td lies between 200 and 320 ps.

## Bias, follower, pump and arbiter

| Crossing | Bias start-up | Unit bias current | Follower phase margin | Pump UP/DN mismatch | PFD reset pulse | Arbiter offset | 0.1 ps resolved in |
|---|---|---|---|---|---|---|---|
| ss 1.62 V 85 C | 85.9 ns | 9.37 uA | 87.0 deg | 2.41% | 126 ps | 0.83 ps | none high; 326 ps at 0.1 ps above the offset |
| ss 1.98 V -20 C | 39.0 ns | 7.86 uA | 86.1 deg | 2.89% | 86 ps | -0.02 ps | 216 ps |
| ff 1.62 V 85 C | 69.1 ns | 11.97 uA | 87.8 deg | 2.33% | 90 ps | 0.00 ps | 236 ps |
| ff 1.98 V -20 C | 29.3 ns | 10.14 uA | 86.9 deg | 2.95% | 61 ps | -0.03 ps | 162 ps |
| tt 1.62 V -20 C | 89.4 ns | 8.27 uA | 88.1 deg | 1.75% | 106 ps | 0.04 ps | 252 ps |
| tt 1.62 V 85 C | 74.2 ns | 10.43 uA | 87.3 deg | 2.32% | 107 ps | 0.22 ps | none high; 276 ps at 0.1 ps above the offset |
| tt 1.98 V -20 C | 33.8 ns | 8.79 uA | 86.4 deg | 2.93% | 73 ps | -0.03 ps | 186 ps |
| tt 1.98 V 85 C | 38.3 ns | 10.97 uA | 85.8 deg | 3.71% | 78 ps | -0.01 ps | 221 ps |
| ss 1.62 V -20 C, low res and cap | 138.1 ns | 10.10 uA | 87.7 deg | 1.82% | 128 ps | 0.27 ps | none high; 296 ps at 0.1 ps above the offset |
| ff 1.98 V 85 C, high res and cap | 37.2 ns | 9.19 uA | 86.2 deg | 3.89% | 66 ps | -0.03 ps | 191 ps |

The bias starts within 200 ns (138 ns at the slowest crossing), its unit current stays inside 7.5
to 12.5 uA (7.86 to 11.97 uA), and the follower keeps more than 85 deg of phase margin at every
crossing. The pump's UP/DN mismatch meets 2% only at tt 1.62 V -20 C (1.75%) and at ss with low
res and cap (1.82%), and reaches 3.89% at ff with high res and cap. The PFD reset pulse exceeds
100 ps at the four ss and tt crossings at 1.62 V (106 to 128 ps) and stays below it at the other
six.

The arbiter resolves a 0.1 ps input within 200 ps only at ff 1.98 V -20 C (162 ps), tt 1.98 V
-20 C (186 ps) and ff with high res and cap (191 ps). At ss 1.62 V 85 C, tt 1.62 V 85 C and ss
with low res and cap the offset after the lap in which SLOW wins is 0.22 to 0.83 ps, so neither
0.1 ps input reads high and resolve_ps is not printed. The figure 0.1 ps above the offset, 276 to
326 ps there, is given instead.

## What fails where

| Budget | Crossings that miss it |
|---|---|
| DLL lock within 200 cycles and 1 LSB | ss 1.62 V -20 C with low res and cap (locked, then 15 ps long from 173 ns) |
| Static phase error 3 ps | every crossing but tt 1.62 V -20 C (5.3 to 13.0 ps) |
| t_u 25 ps | all ten (46.6 to 55.8 ps) |
| Cell fires over the follower's whole range | all ten (VCTRL reaches 0.22 to 0.40 V) |
| Starving current 20 to 35 uA | all ten (41 to 70 uA) |
| Pump UP/DN within 2% | all but tt 1.62 V -20 C and ss with low res and cap (2.33 to 3.89%) |
| PFD reset under 100 ps | ss 1.62 V 85 C, tt 1.62 V -20 C, tt 1.62 V 85 C, ss with low res and cap (106 to 128 ps) |
| Arbiter 0.1 ps within 200 ps | all but ff 1.98 V -20 C, tt 1.98 V -20 C and ff with high res and cap |

Td from 200 to 320 ps inside the follower's range, the Vernier cell's pulse and firing, the
follower's phase margin, and the bias start-up and current are met at every crossing.
