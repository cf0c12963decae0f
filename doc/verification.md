# Verification records

These are the recorded runs that the sign-off configuration does not repeat at every landing.
Every figure here comes from the schematic (no block is drawn yet), simulated in ngspice 45
with the SKY130 models through `signoff sim`, and each entry gives the command that made it.

## Gain and headroom at the top of the window

Run: `signoff sim signoff/rodqcc.toml gain --corner ss_cold --at vcm=0.45`, schematic.

| Reset level generator | vr at the end of a soft reset | Vcap,DC | Headroom | Gain at 0.5 mV | Gain at 2 mV |
|---|---|---|---|---|---|
| 20 units of 20 kOhm, tap 0.95 vdd | 1.497 V | 1.377 V | 0.120 V | 4.24 | 4.27 |
| 40 units of 10 kOhm, tap 0.975 vdd (as built) | 1.547 V | 1.384 V | 0.164 V | 4.67 | 4.69 |

The divider was changed to the second form for this run, as recorded in the design notes.

## Tolerances of the gain bench

Run: `make tolerance` (reltol 1e-6, chgtol 1e-19 and a 5 ps step limit, ten times tighter than
the gain bench) against `signoff sim signoff/rodqcc.toml gain --corner tt --at vcm=0.15`,
schematic.

| Tolerances | Gain at 0.5 mV | Gain at 2 mV |
|---|---|---|
| bench (reltol 1e-5, chgtol 1e-18, 50 ps) | 5.0417 | 4.9972 |
| ten times tighter | 5.0413 | 4.9960 |
| change | 0.01 % | 0.02 % |

The gain moves far less than 1 %, so the bench's tolerances are fit for its 0.5 mV input.

## Unequal source impedances

The decide and offset benches feed inp and inn through the parameters rsource_p and rsource_n
(10 kOhm each unless a run sets them) and 0.5 pF each. Column lines and ramp buffers differ in
this way, so the trip point must hold with 1 kOhm on one input and 10 kOhm on the other. The
trip shift is the trip point with unequal sources minus the trip point with 10 kOhm on both.
Every figure in this section is from the schematic without mismatch, with the benches of this
revision. The figures before the change were made with the same commands on the circuits of the
previous revision, in which Min's gate stayed on the other input through the reset tick, and
those of the first two attempts on copies of the circuits that carried them.

### Trip point

Run: `signoff sim signoff/rodqcc.toml offset --corner C --at vcm=V --at rsource_p=P --at rsource_n=N --samples 0`,
schematic. Trip points are in mV of inp - inn.

Before the change:

| Corner | vcm | 10k and 10k | inp 1k, inn 10k | inp 10k, inn 1k | Shift, inp at 1k | Shift, inn at 1k |
|---|---|---|---|---|---|---|
| tt | 0.15 V | -0.006 | -2.402 | +2.402 | -2.40 | +2.41 |
| tt | 0.45 V | +0.006 | -1.404 | +1.404 | -1.41 | +1.40 |
| ss_cold | 0.15 V | +0.007 | -1.260 | +1.260 | -1.27 | +1.25 |
| ss_cold | 0.45 V | +0.007 | -0.473 | +0.473 | -0.48 | +0.47 |
| ff_hot | 0.15 V | +0.022 | -3.651 | +3.651 | -3.67 | +3.63 |
| ff_hot | 0.45 V | +0.022 | -2.560 | +2.560 | -2.58 | +2.54 |

With the release switch (as built), at ff_hot, where the shift was largest:

| Corner | vcm | 10k and 10k | inp 1k, inn 10k | inp 10k, inn 1k | Shift, inp at 1k | Shift, inn at 1k |
|---|---|---|---|---|---|---|
| ff_hot | 0.15 V | +0.022 | -0.056 | +0.056 | -0.08 | +0.03 |
| ff_hot | 0.45 V | -0.022 | +0.089 | -0.089 | +0.11 | -0.07 |

The bench resolves the trip point to its last search step of 0.02 mV. The shift left after the
change is at most 0.11 mV there, under a tenth of the 2 mV that the decide bench applies. The
other corners were not run with the release switch. With the two earlier forms of the fix the
largest shift over every corner and window end was 0.11 mV and 0.21 mV (attempts below).

Trip shift against the source ratio at ff_hot and vcm 0.15 V, the worst point before the change,
from the same command:

| inp source | inn source | Shift before the change | Shift as built |
|---|---|---|---|
| 5 kOhm | 10 kOhm | -1.42 mV | not run |
| 2 kOhm | 10 kOhm | -3.10 mV | not run |
| 1 kOhm | 10 kOhm | -3.67 mV | -0.08 mV |
| 10 kOhm | 5 kOhm | +1.38 mV | not run |
| 10 kOhm | 2 kOhm | +3.06 mV | not run |
| 10 kOhm | 1 kOhm | +3.63 mV | +0.03 mV |

### Decisions

Run: `signoff sim signoff/rodqcc.toml decide --corner tt,ss_cold,ff_hot --at vcm=V --at rsource_p=P --at rsource_n=N`,
schematic (`make unequal-sources` repeats the runs after the change). Correct decisions of 100
alternating +2 mV and -2 mV inputs, counted from the first latch after reset.

| Corner | vcm | Before, inp at 1k | Before, inn at 1k | As built, inp at 1k | As built, inn at 1k |
|---|---|---|---|---|---|
| tt | 0.15 V | 50 | 50 | 100 | 99 |
| tt | 0.45 V | not run | not run | 100 | 100 |
| ss_cold | 0.15 V | 100 | 100 | 100 | 100 |
| ss_cold | 0.45 V | not run | not run | 100 | 100 |
| ff_hot | 0.15 V | 50 | 50 | 100 | 99 |
| ff_hot | 0.45 V | not run | not run | 100 | 99 |

Every miss after the change is the first decision after reset. Before the first reset tick
cs_top already sits at vr, so the first soft reset has a fall with no rise before it to cancel,
and a 10 kOhm source is still off by several millivolts when that decision's soft reset ends.

Run: the decide bench of this revision, and a study copy of it that releases reset at 50 ns and
counts from the seventh latch after the release, with inp at 10 kOhm and inn at 1 kOhm, schematic.

| Corner | vcm | Counted from the first latch after reset | Counted after a lead-in of six decisions |
|---|---|---|---|
| tt | 0.15 V | 99 | 100 |
| ff_hot | 0.15 V | 99 | 100 |
| ff_hot | 0.45 V | 99 | 100 |

The study copy saves the cs_top nodes under names that this revision's qcc_pair does not have,
so its headroom measure failed after it had printed the count, and signoff voided those runs.
The counts above are read from their logs.

### Attempts

Three attempts were simulated. The first two changed only the phase drivers, and the third adds
a switch to qcc_half. Every figure comes from the command in its row, schematic.

| Figure, command | Before | 1: sel_other low during cs_reset | 2: sel_other low while transfer is off | 3: release switch on cs_reset_b (kept) |
|---|---|---|---|---|
| Largest trip shift, 1 kOhm against 10 kOhm, `offset` | 3.67 mV | 0.11 mV | 0.21 mV | 0.11 mV at ff_hot only |
| Trip shift at ff_hot and 0.15 V, inp at 1k and inn at 1k, `offset` | -3.67, +3.63 mV | -0.11, +0.10 mV | +0.04, +0.00 mV | -0.08, +0.03 mV |
| Fewest correct decisions with 1 kOhm against 10 kOhm, `decide` | 50 of 100 (6 runs) | not run | 99 of 100 (12 runs) | 99 of 100 (12 runs) |
| Gain at ss_cold and 0.45 V, 0.5 mV and 2 mV, `gain` | 4.668, 4.691 | 4.776, 4.794 | 4.702, 4.820 | 4.797, 4.795 |
| Headroom in that run, `gain` | 0.164 V | 0.162 V | 0.161 V | 0.162 V |
| Delay at ss_cold, 0.15 V and 0.45 V, `delay` | 1.073, 1.072 ns | 1.077, 1.075 ns | 1.075, 1.073 ns | 1.074, 1.074 ns |
| Power at tt, 0.15 V and 0.45 V, `power` | 32.71, 28.45 uW | 34.41, 30.32 uW | 32.55, 28.75 uW | 31.97 uW at 0.15 V (0.45 V not run) |
| Correct decisions at tt and 0.15 V, 10 kOhm on both, `decide` | 100 (README) | not run | 100 | 100 |

The first attempt was dropped for its power and the second for one more lost first decision
and its smaller gain, as the design notes record. With every form the delay at ss_cold rose by
1 to 4 ps, against 1.9 ns of margin, together with the preamp's output common mode at the PMOS
inputs of the latch (0.247 V before, 0.254 V to 0.257 V after, in the same gain runs), which the
kick had pulled down. The gain at ss_cold and 0.45 V, the row with the least margin, rose with
every form. The release switch also lowered the power, and it is kept.

Two other ideas were weighed and not simulated.

- A capacitor from each gate to cs_reset_b, whose edges have the opposite sign to both steps of
  cs_top. Its charge follows vdd, while the fall of cs_top runs from 0.17 V at ss_cold and
  0.45 V to 1.04 V at ff_hot and 0.15 V. One capacitor fitted to the six trip shifts above would
  leave about 1.2 mV at both ends of that range (an estimate from the figures before the
  change), which leaves the decide bench too little margin.
- Less gate area at the same W/L. That needs L = 0.15 um, where the gain fell to 3.8 to 4.0 (see
  the design notes), and a lower W/L raises Vcap,DC at ss_cold and 0.45 V, where the gain row has
  the least margin.
