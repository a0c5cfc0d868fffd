# Mismatch of the Banvern blocks

A Vernier converter turns every difference between nominally equal devices into a timing error.
The step of a stage is the 15.6 ps between its slow and its fast cell, so any error in either cell
moves the stage thresholds, an arbiter's offset adds to every decision of its stage, and the
selector and replica paths add to every Δ. This note gives the spread of those figures over fixed-seed mismatch samples
of the schematic at the slow and the fast corner. Nothing here is extracted.

## How the samples are drawn

`signoff sim ... --samples 10` loads the kit's mismatch sections (ss_mm and ff_mm of
sky130.lib.spice, with MC_MM_SWITCH = 1) and runs the bench once for each of the seeds 1 to 10.
Each instance draws its own devices, so the cells, arbiters and flops of a bench differ from each
other inside one sample, and a given seed draws the same devices at both corners. Where the bench
has rows at the corner, the same call also makes one nominal run without mismatch.

| Block | Command (schematic) |
|---|---|
| Vernier cell | `signoff sim signoff/banvern.toml vcell --corner C --samples 10 -j 2 --out build/signoff/mm_vcell_C` |
| Arbiter | `signoff sim signoff/banvern.toml arbiter --corner C --samples 10 -j 2 --out build/signoff/mm_arbiter_C` |
| Selector and replica | `signoff sim signoff/banvern.toml select --corner C --samples 10 -j 2 --out build/signoff/mm_select_C` |
| Vernier, stage 15 | `signoff sim signoff/banvern.toml vernier --corner ff_1v98_85C --samples 10 -j 2 --out build/signoff/mm_vernier_ff_1v98_85C` |

C is ss_1v62_m20C or ff_1v98_85C. Each sample's printout is in
build/signoff/mm_BENCH_C/spec/BENCH/C_sample_N/run.log (post.log for a post script). The sigmas
below are sample standard deviations over the samples named, so with ten samples each is known to
about 25%.

## Vernier cell delay

Bench vcell drives five tdc_vcell in a chain at 1 GHz, each loaded as in the Vernier, from one
tdc_cbias at a fixed VCTRL, and steps VCTRL from 0.90 to 1.25 V. For the samples it now also
follows one edge from c0 to c4 at every point and prints each of the four loaded cells' own delay
as tdK_vNNN_ps (cell K of x1 to x4, VCTRL = NNN / 100 V). Its other figures are unchanged. The
table takes the VCTRL point whose nominal Td is nearest 250 ps.

The four cells share one bias, so a sample's bias mismatch moves all four together. The spread of
one cell over the samples holds both parts. The cell's own part comes from the spread of the four
cells about their mean inside each sample, pooled over the samples.

| Corner | VCTRL | Nominal Td | Mean Td | Sigma of one cell | Cell's own part | Shared bias part | Budget 0.5 ps |
|---|---|---|---|---|---|---|---|
| ss 1.62 V -20 C | 1.05 V | 250.0 ps | 249.0 ps | 8.0 ps | 6.5 ps | 4.6 ps | missed |
| ff 1.98 V 85 C | 1.00 V | 240.8 ps | 241.4 ps | 3.3 ps | 2.6 ps | 2.1 ps | missed |

The bias part is the spread of each sample's four-cell mean, less the quarter of the cells' own
variance that the mean still holds. The sigma of one cell is pooled over the four cells and the ten
samples.

One draw stands out. In sample 1 the second cell is 31 ps faster than the other three at ss
(211.7 ps) and 4 ps faster at ff, so it is the same device draw, amplified at the low supply and
cold. Without sample 1 the cell's own sigma at ss is 4.4 ps. Either way the cell's own part alone
is five to thirteen times the budget. The starving source (a 6 x 1 um low-threshold PMOS
mirrored from the bias diode) and the 6 um detector set the delay, and a sigma of 0.5 ps would take
roughly 25 to 170 times their area by the usual area scaling, so the budget is not reachable by
sizing alone.

The Vernier cell's pulse also spreads. It is judged at each sample's own point nearest 250 ps, in
cell x1:

| Corner | Nominal pulse | Mean | Sigma | Lowest | Highest | Band 350 to 650 ps |
|---|---|---|---|---|---|---|
| ss 1.62 V -20 C | 547 ps | 551 ps | 44 ps | 493 ps | 657 ps (sample 1) | missed in 1 of 10 |
| ff 1.98 V 85 C | 392 ps | 389 ps | 19 ps | 357 ps | 421 ps | met |

Every sample fires on every edge at each point with Td between 200 and 320 ps (vcell.fires_near_lock
is 1 in all twenty).

## Arbiter offset

Bench arbiter finds the offset by bisection on the input at the arbiter's pins, after a lap in
which SLOW wins, as in the Vernier. It prints offset_ps, and the figure was used as it is.

| Corner | Samples with a figure | Mean offset | Sigma | Lowest | Highest | Budget 1 ps |
|---|---|---|---|---|---|---|
| ss 1.62 V -20 C | 9 of 10 | 1.02 ps | 3.20 ps | -2.17 ps | 7.20 ps | missed |
| ff 1.98 V 85 C | 10 of 10 | 0.49 ps | 1.55 ps | -1.06 ps | 3.56 ps | missed |

Sample 8 at ss gave no offset: with FAST 10 ps early, Q still read low, so the offset lies beyond
the bench's bisection window of 10 ps and the run stops. The same seed gives the largest offset at
ff (3.56 ps). Every other sample keeps its sign from ff to ss, and the positive offsets grow 2.9 to
5.5 times, so sample 8 most likely lies near 10 ps or beyond at ss, and the sigma of the nine
understates the spread there. Widening the window to 30 ps would measure it.

The mismatch also moves the resolution time. An input of 0.1 ps resolves high only in the samples
with a negative offset, five at each corner: within 163 to 183 ps at ff and 258 to 331 ps at ss.
0.1 ps above each sample's own offset takes 192 to 196 ps at ff and 291 to 299 ps at ss.

## Selector and replica paths

Bench select sets VCTRL by a secant servo so that the line's cells run at 250 ps, then walks 100
STOPs in 10 ps steps across the phases and compares STOP_F - START_F with the time from STOP to
the next phase edge. Its post script already printed the worst error (path_error_ps) and the STOPs
without exactly one STOP_F edge (stopf_edge_faults). For the samples it now also prints the signed
error averaged over the STOPs it scores (path_offset_ps) and the same average for each next phase
(path_offset_p0_ps to path_offset_p3_ps). Each next phase runs through its own sampler and
selector flop, so the four per-phase figures are the four paths.

These samples were run with the replica cells on the line's full-current bias. The replica has since
moved to tdc_cbias_low, which shifts the nominal mean offset by about -7 to -10 ps (bench select,
no mismatch), and the samples were not rerun.

The mean offset is common to every conversion and goes out with the code of the 2 ns interval.
What differs between the four paths of one sample does not, and lands in the codes of the slot
concerned. The table gives both, and the worst error as the bench judges it against the 8 ps that
the paths are allowed.

| Corner | Samples used | Mean offset | Its sigma | Sigma of one path | Path about its sample's mean, sigma | Spread of the four in a sample | Worst error (path_error_ps) | Samples with a STOP_F fault |
|---|---|---|---|---|---|---|---|---|
| ss 1.62 V -20 C | 9 of 10 | 21.7 ps | 11.9 ps | 15.6 ps | 12.3 ps | 8 to 46 ps | 27 to 67 ps | 2 (samples 9 and 10) |
| ff 1.98 V 85 C | 10 of 10 | 3.8 ps | 11.2 ps | 12.4 ps | 7.1 ps | 7 to 25 ps | 16 to 42 ps | none |

Sample 4 at ss is left out. Its servo ended at Td = 191.7 ps instead of 250 ps: at 1.055 and 1.052 V
it read 247.5 and 247.4 ps, and the secant through those two nearly equal delays jumped to 1.166 V on
its fifth and last step. The other samples ended within 2.6 ps of 250 ps, which moves the phase
edges that the post script measures but not the comparison, since the ideal Δ is taken from the
measured edges.

The STOP_F faults are functional. In samples 9 and 10 at ss, three STOPs that fell within 9 ps of
a phase edge gave a second STOP_F edge about 1.25 ns after the first, so the selector launched
twice.
The nominal run at tt gave exactly one STOP_F edge for every STOP.

## Threshold of stage 15

Bench vernier sets VCTRL with the same servo on a replica line, then steps Δ = STOP_F - START_F
from 0 to 270 ps in 6 ps steps through tdc_vernier and records each decision. Its post script now
also prints stage15_ps, the Δ at which the fine code f steps up to 15, taken as the midpoint between
the last Δ with f below 15 and the first with f of 15 or more. It is therefore quantized to the
6 ps step, which alone contributes about 1.7 ps of sigma. tres_ps, delta_decided_ps and
fine_backsteps are unchanged.

This bench was run at ff only, and only six of the ten samples finished before the run was
stopped for time. It was not run at ss.

| Sample (ff 1.98 V 85 C) | Td of the replica line | T_RES (fit) | f steps up to 15 at | Largest Δ decided | Backward steps |
|---|---|---|---|---|---|
| 1 | 250.9 ps | 15.31 ps | 213 ps | 210 ps | 1 |
| 2 | 249.7 ps | 15.45 ps | 219 ps | 228 ps | 2 |
| 3 | 248.0 ps | 14.11 ps | 189 ps | 210 ps | 0 |
| 4 | 249.7 ps | 20.84 ps | never (f = 14 at 264 ps) | 264 ps | 0 |
| 5 | 249.9 ps | 18.51 ps | 249 ps | 252 ps | 2 |
| 6 | 249.9 ps | 11.61 ps | 165 ps | 162 ps | 0 |

Over the five samples whose code reaches 15 the threshold of stage 15 has a mean of 207 ps and a
sigma of 32 ps (165 to 249 ps), and T_RES spreads from 11.6 to 20.8 ps (mean 16.0 ps, sigma 3.3 ps)
against its nominal 15.6 ps. No budget is set for the threshold, but its sigma is two LSB, and in
sample 4 the Vernier's step grew by a third, so its code stays at 14 or below up to 264 ps. Six
samples are few, but they show that the mismatch of the Vernier cells (above) carries straight into
the fine code.

Sample 4's post script stopped with an error in the first version of the stage 15 print, which
raised when f never reached 15. The print now leaves the figure out in that case, and sample 4's
row comes from the figures it printed before the error and from its decision record. Samples 7 and
8 were stopped while running, and 9 and 10 never started.

## The model's samples

Bench model draws its own blocks once for each sample and turns them into DNL, INL and the widest
code (doc/model.md). Ten samples at each corner, from single runs of bench model on 962288f,
gave (model; ff over the nine samples that convert):

| Figure (model, 10 samples) | tt: lowest to highest, sigma | ss | ff |
|---|---|---|---|
| T_RES (mean gain of the 16 stages) | 10.30 to 19.78 ps, 3.52 ps | 6.86 to 20.33 ps, 4.19 ps | 11.09 to 18.57 ps, 2.89 ps |
| Worst DNL | 1.00 to 8.44 LSB, 2.83 LSB | 1.00 to 14.73 LSB, 4.29 LSB | 1.00 to 15.03 LSB, 5.49 LSB |
| Worst INL | 1.20 to 5.14 LSB, 1.28 LSB | 2.18 to 7.73 LSB, 1.84 LSB | 0.82 to 11.85 LSB, 4.14 LSB |
| Widest code | 20.1 to 147.4 ps, 47.2 ps | 30.1 to 245.8 ps, 67.1 ps | 21.9 to 250.4 ps, 87.7 ps |
| Precision at 60 ns | 0.65 to 2.40 LSB, 0.63 LSB | 0.58 to 2.31 LSB, 0.77 LSB | 0.57 to 1.84 LSB, 0.48 LSB |

T_RES is below 15.8 ps in 6, 8 and 6 of the samples at tt, ss and ff, so their f = 16 codes are
tens of ps too wide, and above 16.67 ps in 3, 2 and 2, which miss codes (a DNL of -1). At tt the
widest boundary code's terms spread by 3.7 ps sigma for the fine threshold, 5.3 ps for the slots,
3.4 ps for the phase paths and 8.3 ps for u, against 2.6, 2 and 1.5 ps in the budget of the widest
code; at ss by 4.9, 9.3, 9.7 and 13.6 ps. At ff samples 2 and 6 put the phase paths' term near
200 ps, and sample 10 does not convert: in its Vernier run the slow loop's first stage never fires
after START_F, and fast stage 3 rises before any STOP_F (read from the run's saved edges). In ss
samples 6 and 8 the STOP launched on P3 also launched a second STOP_F, which the model records and
does not model. One ss sample of an earlier run of the model's Vernier gained -2.8 ps at stage 1 in
laps 3 and 4, so the fast edge lost ground there.

## Budgets

| Figure | Budget | ss 1.62 V -20 C | ff 1.98 V 85 C |
|---|---|---|---|
| Vernier cell delay, sigma of one cell | 0.5 ps | 8.0 ps (own part 6.5 ps), missed | 3.3 ps (own part 2.6 ps), missed |
| Arbiter offset, sigma | 1 ps | 3.2 ps over 9 samples and one beyond 10 ps, missed | 1.55 ps, missed |
| Vernier cell pulse | 350 to 650 ps | 657 ps in 1 of 10, missed | met |
| Stage 15 threshold, sigma | none set | not run | 32 ps over 5 of 6 finished samples, one never reaching 15 |
| Selector and replica paths, worst error | 8 ps | 27 to 67 ps, missed; a second STOP_F edge in 2 of 9 samples | 16 to 42 ps, missed |
| Widest code, model, worst of 10 samples | 31.25 ps | 245.8 ps, missed | 250.4 ps over 9 samples, missed (tt: 147.4 ps, missed) |
