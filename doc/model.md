# Model of errors and noise

The model predicts the converter's code for any interval from a handful of block figures, so that
DNL, INL and precision over the whole range cost seconds rather than the hours a transistor sweep
would take. Every figure it prints comes from the model, at the corner and mismatch sample of its
run, and the block figures it starts from come from its own short simulations of the schematic at
that corner (`python3 -m model`, bench `model`). Nothing is carried over from another bench.

## Block simulations

| Figure | Circuit simulated | Meaning |
|---|---|---|
| P0 to P4 | tdc_line with the converter's phase loads, clock through 50 ohm | Phase edges of one period from the clock edge, at the VCTRL where P4 - P0 is one period plus the static phase error |
| static phase error | tdc_pfd and tdc_cp | FB - REF offset at which the pump puts no net charge on VC |
| gain of stage j in lap L | tdc_vernier with launch cells, START_F about 350 ps ahead | Drop of (fast edge - slow edge) across stage j in lap L, with no arbiter firing, so all 16 stages run |
| arbiter offset | four tdc_arbiter instances with loaded inputs | Fast - slow edge time below which Q reads "caught up" |
| sampler decision | tdc_line, four tdc_sampler, STOP through 50 ohm at their node | STOP - Ps at which sampler s reads 1 |
| STOP delay | tdc_gate opened by START, with the samplers, selector, replica flop clock, logic buffer and wire on its output | STOP at the samplers' node less STOP at its source |
| phase path h_j | tdc_select with replica and launch cells | (STOP_F - START_F) - (E_j - STOP) for a STOP launched from phase j |
| jitter terms | .noise of each cell kind at its switching point, VCTRL sources | rms noise at the switching node over its slope, and VCTRL noise through dTd/dVCTRL |

Each cell, arbiter and sampler is its own instance, so a mismatch sample draws each one apart, as
in the converter. The parameters of a run are written to params.json in its run folder.

The line's VCTRL comes from a servo on P4 - P0 in one ngspice run. Each step is a transient from
the operating point that follows the chain of the second clock edge, and near the target the
third edge's chain as well, so that both phases of the divider on P0 count. The first step lies
4 mV above the lock expected at the corner's supply, the second moves by the line's nominal
-2900 ps/V, and later steps take a secant on 1 / (P4 - P0). The servo stops within 0.5 ps of its
target, one period plus the static phase error. We take that error from one pump run at the first
step's VCTRL and let it follow VCTRL at 45 ps/V. The delay slope compares two chains of the same
divider phase at least 2 mV apart, because the two phases differ by up to 3 ps at ff.

Each arbiter's offset comes from eight halvings of a 60 ps window on its FAST edge, which leaves
it within 0.12 ps. A first step shorter than the window did not pay, because the offsets of the
mismatch samples at ss reached 5 ps, and one of ten ss samples put an offset beyond the 10 ps of
the first window. For the same reason the pump's offsets span 40 ps each way (one ss sample's
static phase error lay beyond 20 ps), and the samplers' first probes run from -24 to +36 ps (one ss
sample's decision lay beyond +18 ps).

In some mismatch samples at ss a STOP near a phase edge launches a second STOP_F about 1.25 ns
after the first. That is the selector's own fault, not a failed simulation: the model takes the
first edge, names the phase in its output and prints double_launches, the count of such phases,
and it does not model what the second edge does in the Vernier.

## Transfer function

Times run from START's clock edge at its source. Phase edge k is phase k mod 4 of clock cycle
k div 4, and since the clock re-anchors the line every cycle, each cycle repeats the measured
edges E_0 to E_3. A STOP at its source reaches the samplers' node at x, the interval plus the STOP
gate's delay (132 ps at tt in a single run of bench model on the schematic), which the decisions
and paths are measured from. It falls in the slot of the latest edge k with E_k + d_(k mod 4) < x.
The selector launches STOP_F from edge k + 3, so the Vernier starts with

    delta = E_(k+3) - x + h_((k+3) mod 4)

and after n stages the fast edge trails by delta - G_n, with G_n the sum of the first n gains
(lap by lap). Arbiter j fires when that lag falls below its offset o_j, so stage n's threshold is
theta_n = G_n + o_(n mod 4), and f is the first n with delta < theta_n, or 16 when none fires. The
code is `16 (N - 2) - f` with N = k + 3, clipped to 0 and 4095, as the logic forms it.

For an ideal converter (slots of 250 ps, h_j = -500 ps, d_s = 0, gains of one LSB) the code is
x / LSB less the P0 delay, so with P0 300 ps after the clock the untrimmed offset is -19.2 LSB.

## DNL and INL

DNL and INL come from a code-density histogram over 1 to 64 ns. The range is cut into 2^20 equal
steps, and each step holds one interval drawn uniformly inside it from a fixed seed. With plain
uniform draws the histogram's own scatter would add a random walk of about one LSB to the INL of
4,000 codes. Here each code's count is off by at most one interval, about 0.004 LSB. The first and
last codes are cut by the range and dropped. INL is the running sum of DNL at each code's lower
transition, less its least-squares line.

## Widest code

Because f saturates at 1 and 16, the widest code sits at a slot boundary. The f = 16 code that
opens the slot after phase s runs from the samplers' decision at E_k to the STOP whose delta falls
to theta_15, so its width is

    E_(k+3) - E_k + h_(k+3) - d_k - theta_15
      = (250 - 15 T_RES) + (15 T_RES - theta_15) + slots + phase + u + spe

The model prints each term for the widest of the four boundary codes beside its line of the
budget of the widest code:

| Term | Meaning | Budget |
|---|---|---|
| base | 250 ps - 15 T_RES, with T_RES the mean of the 16 gains | 13 ps (T_RES at least 15.8 ps) |
| fine | 15 T_RES - theta_15: cells lap by lap, arbiter 3's offset, the bias ratio | 2.6 ps sigma |
| slots | the three slots' line cells against their mean | 2 ps sigma |
| phase | h_j and d_s against their means | 1.5 ps sigma |
| u | 500 ps + mean h - mean d, the common offset | 3 ps |
| spe | the static phase error, which all lands in slot 3 | 3 ps |

The whole width must stay under 31.25 ps for DNL within 1 LSB.

## Precision

The jitter is an estimate from .noise. ngspice has no periodic noise analysis and its devices are
silent in a transient, so each cell's rms noise at its switching node, at the operating point of
its switching instant, over the slope of that node stands in for the noise of the clocked
circuit. A conversion launched from phase j that ends with code f collects

    sigma^2 = (j + 1) s_line^2 + 4 s_replica^2 + f (s_slow^2 + s_fast^2)
              + ((j + 1) a_line - 2 a_replica - f (a_slow - a_fast))^2 v_ctrl^2

where s are the cells' own jitters, a their delay sensitivities to VCTRL and v_ctrl the rms
VCTRL noise from VC, the follower and the bias. The chosen edge has passed the P0 cell and j line
cells since its clock edge, the replica and the two launch cells add four cells on the low bias,
and each stage a slow and a fast cell. Because the clock re-anchors the line, a 60 ns interval
differs from a 2 ns one only through the VCTRL term, and the model prints both.

Single-shot precision at 60 ns is the rms spread of code - interval / LSB, about its mean, over
2^16 intervals drawn uniformly across 8 LSB around 60 ns, each converted once with its own noise
draw. It holds the quantization (0.29 LSB for an ideal converter), the code widths inside the
window and the jitter.
