# Design notes

Each design failure met on the way, with its cause and its fix. Figures come from schematic
simulations in ngspice with the SKY130 models. Where a note names no bench, its figures come
from a study deck of the block alone (the preamp pair with ideal phase sources, or the latch
with a kit inverter on latch_b), which is not kept in the project. The later figures of the
same blocks are those of the benches in the README.

## Preamp

**Gain of 2.8 at ss_cold and vcm 0.45 V.** The first Min was 4/0.5 um. At ss_cold its
source-gate voltage at the end of the soft reset was 1.04 V, so Vcap,DC reached 1.49 V against
an ideal vr of 1.54 V. The soft reset then barely moved Cs, and the gain fell from 5.3 to 2.8.
Min was widened and shortened to 8/0.25 um (W/L 32), which put Vcap,DC at 1.37 V and the
gain back to 4.3 in the same pair-only run.

**Gain of 3.8 with minimum-length Min.** At L = 0.15 um the soft-reset level fell further, but
Min's drain conductance and its larger overlap capacitance on the drain side took the gain
down to 3.8 to 4.0. L = 0.25 um keeps the gain at 4.3 to 4.6 over the corners.

**Trip shift of 3.7 mV with unequal source impedances.** With inp fed through 1 kOhm and inn
through 10 kOhm (0.5 pF each), the trip point moved by 0.47 mV at ss_cold and vcm 0.45 V, by
2.4 mV at tt and 0.15 V, and by 3.65 mV at ff_hot and 0.15 V, with the sign of the ratio, and
decide counted 50 of 100 where the shift passed 2 mV. A study deck of the whole comparator with
fixed inputs (ff_hot, 0.15 V, inn at 10 kOhm, not kept in the project) showed the cause. Min's
gate sat on the other input in the reset tick, so the 1.09 V rise of cs_top kicked inn up by
22 mV through Min's gate capacitance, and the 1.0 V fall in the first 3 ns of the soft reset
kicked it down by 13 mV. The 1 kOhm line settled within a nanosecond. The 10 kOhm line was
still 2.7 mV low when the soft reset ended, and left that half's Vcap,DC 6 mV below the
other's. Each half now has a release switch between its other-input switch and Min's gate,
driven by cs_reset_b, so the gate floats in the reset tick and rides up with cs_top. When the
soft reset starts, the gate returns that charge to the other input while the fall draws it off
again. At ff_hot, where the shift was largest, it is now at most 0.11 mV at both window ends
(`signoff sim signoff/rodqcc.toml offset --samples 0`, see the verification records).

**Gate released by sel_other cost 1.7 uW.** The first form of that fix held sel_other low
while cs_reset was high, in the phase drivers. It cut the trip shift as far (0.11 mV at most),
but sel_other then switched twice more a decision, and the power at tt rose from 32.7 to
34.4 uW at vcm 0.15 V (1.64 to 1.72 pJ a decision) and from 28.4 to 30.3 uW at 0.45 V. It was
not kept. cs_reset_b already switches once a decision, so the release switch adds only its own
gate to that net.

**Gate open through the latch tick.** The second form held sel_other low while transfer was
off, so that sel_other kept one pulse a decision. The trip shift stayed under 0.21 mV and the
power barely moved, but the gate then also floated through the whole lead-in, because the
sequencer holds transfer low in reset. With inp at 10 kOhm and inn at 1 kOhm the first decision
after reset was wrong at tt and ff_hot at both window ends (99 of 100 in `signoff sim
signoff/rodqcc.toml decide`), one case more than with the release switch, and the gain at
ss_cold and 0.45 V rose less (4.70 against 4.79). It was not kept.

**First decision after reset.** Before the first reset tick cs_top already sits at vr, so the
first soft reset has a fall with no rise before it to cancel. In the study deck at ff_hot and
0.15 V this left the 10 kOhm input 4.2 mV low at the end of the first soft reset, against
0.9 mV from the second on. With the release switch the first decision after reset is therefore
still wrong at tt and 0.15 V and at ff_hot with inp at 10 kOhm and inn at 1 kOhm, while every
later one is right. A lead-in of six decisions after an early reset release leaves that decision
out, and with it those three runs count 100 of 100.

## Reset level

**Loaded vr at 0.89 vdd.** The first divider had 20 equal 20k units tapped at 0.95 vdd. With
the real Cs resets (from Vcap,DC of about 0.96 V at vcm 0.15 V) vr sat at 1.60 V at tt, not
1.71 V (`signoff sim signoff/rodqcc.toml power --corner tt --at vcm=0.15`), because the two Cs load it like 110 kOhm against its 19 kOhm Thevenin resistance. The
divider now has forty 10k units tapped at 0.975 vdd, which halves the Thevenin resistance and
raises the unloaded level, for the same 4.4 uA.

## StrongARM latch

**Offset sigma of 11.9 mV.** The first cut had a 4 um tail, 4 um input pair and 2 um upper
cross-coupled pair. With inputs near ground the input pair has a large overdrive and little gain
before the upper pair turns on, so that pair's mismatch reached the input with a weight of
0.94. A 2 um tail, 8 um input pair and 4 um upper pair cut the weight to 0.56 and the sigma to
5.5 mV (20 samples at tt, vcm 0.15 V), for about 0.1 ns more delay.

**Longer upper cross pair made it worse.** At L = 0.3 um its higher threshold turned the pair on
after the input pair had entered triode. Its weight rose to 2.5 and the ss_cold decision took
2.2 ns. The pair stays at minimum length.

**Noise at the balanced operating point was meaningless.** A .noise run at the latch's balanced
DC point gave 35 to 80 mV rms, because there the input pair sits in deep triode. The estimate
now takes a snapshot of the integration phase, with the output and middle nodes held so that
the input pair is in saturation.

## Phase drivers

**latch_b edge of 102 ps.** A single 1.0/2.0 um inverter was too slow on the falling edge that
fires the latch. A 1.5/2.1 um inverter gives 71 ps at tt and 87 ps at ss_cold, with the input
load still under 5 fF.

## Sequencer and benches

**Clock edges counted twice.** Icarus counts a 0-x-1 change as two rising edges, so the
adc_bridge of the cosimulated sequencer has a single threshold at vdd/2.

**A decide run took 50 minutes.** With chgtol = 1e-18 and a 50 ps step limit, a 10-decision copy
of the decide bench at tt took 304 s of CPU, so a 100-decision run would take about 50 minutes. The decide, delay, power and trip-point benches work with
millivolt signals and run at reltol = 1e-5 with the default charge tolerance and a 200 ps step
limit (about 5 minutes). Only the gain bench, at 0.5 mV, keeps chgtol = 1e-18.

**No decision counted as correct.** In a .control block, `>` is output redirection, so
`let decided = level > half` wrote a file and left `decided` at the level. Comparisons in the
benches use `gt` and `lt`.

**A converged search was voided.** The first offset bench required the last three decisions
to alternate. Near the trip point the same difference can give either decision, by about
20 uV of memory from the decision before, and one sample in about ten was voided. The bench
now averages the differences of the last four decisions at the final step and requires both
outcomes among them.

**A search lost a decision after a large step.** The input filter (10 kOhm and 0.5 pF) does not
settle fully within one tick after a 16 mV step, so a search that halved its step could not
recover from one wrong decision. The step now shrinks by 0.6 a decision, so the later steps add
up to 1.5 times the current one.
