# Verification records

These are the recorded runs that the sign-off configuration does not repeat at every landing.
Every figure here comes from the schematic unless its section names the extracted layout, and
is simulated in ngspice 45 with the SKY130 models through `signoff sim`. Each entry gives the
command that made it.

## Gain and headroom at the top of the window

Run: `signoff sim signoff/rodqcc.toml gain --corner ss_cold --at vcm=0.45`, schematic.

| Reset level generator | vr at the end of a soft reset | Vcap,DC | Headroom | Gain at 0.5 mV | Gain at 2 mV |
|---|---|---|---|---|---|
| 20 units of 20 kOhm, tap 0.95 vdd | 1.497 V | 1.377 V | 0.120 V | 4.24 | 4.27 |
| 40 units of 10 kOhm, tap 0.975 vdd | 1.547 V | 1.384 V | 0.164 V | 4.67 | 4.69 |

The divider was changed to the second form for this run, as recorded in the design notes. It
was changed again for energy (section "Energy per decision").

## Tolerances of the benches

Every bench integrates with gear, and keeps ngspice's defaults for what this table does not
name. The two sections after it hold the records behind the first two rows, in the order they
were made.

| Bench | reltol | chgtol | Step limit | Record |
|---|---|---|---|---|
| decide, offset, ripple, and the standby, first-decisions and slow-ramp records | 1e-4 | default | 200 ps | Tolerances of the decision benches |
| gain, and the model bench's held run | 1e-5 | 1e-16 | 50 ps | Tolerances of the gain bench |
| delay | 1e-5 | default | 20 ps | none |
| noise estimate's transient run | 1e-5 | 1e-17 | 20 ps | none |
| power, vr settling, energy split, power-up | 1e-5 | default | 200 ps | none |

## Tolerances of the gain bench

The gain bench first ran at reltol 1e-5, chgtol 1e-18 and a 50 ps step limit. That version was checked against `make tolerance` (reltol 1e-6, chgtol 1e-19
and a 5 ps step limit) with `signoff sim signoff/rodqcc.toml gain --corner tt --at vcm=0.15`,
on the schematic of the first cut, without a lead-in.

| Tolerances | Gain at 0.5 mV | Gain at 2 mV |
|---|---|---|
| reltol 1e-5, chgtol 1e-18, 50 ps | 5.0417 | 4.9972 |
| ten times tighter | 5.0413 | 4.9960 |
| change | 0.01 % | 0.02 % |

With the lead-in, chgtol 1e-18 took twice as long as before, so the charge tolerance was compared on its
own. The deck that `signoff sim signoff/rodqcc.toml gain --corner tt --at vcm=0.15` wrote (six
decisions of lead-in, schematic before the layout) was run by hand in ngspice with one value
changed at a time. These study runs are not kept.

| chgtol, step limit | Gain at 0.5 mV | Gain at 2 mV | ngspice user time |
|---|---|---|---|
| 1e-18, 50 ps | 5.04966 | 4.99520 | 199 s |
| 1e-17, 50 ps (the bench) | 5.04976 | 4.99520 | 118 s |
| 1e-16, 50 ps | 5.04966 | 4.99515 | 83 s |
| 1e-18, 100 ps | 5.04996 | 4.99490 | 210 s |
| 1e-18, 200 ps | 5.04916 | 4.99473 | 212 s |

The gain moves by less than 0.02 % over a hundredfold range of chgtol and a fourfold range of
the step limit, so the bench's tolerances are fit for its 0.5 mV input. On the drawn core, `make tolerance` (reltol
1e-6, chgtol 1e-18 and a 5 ps step limit, extracted qcc_pair and sa_latch) gave 4.3614 and
4.3064 at tt and vcm 0.15 V, against 4.3614 and 4.3069 from the bench at its own tolerances in
the CI run of revision b081c52, a change under 0.01 %.

The charge tolerance of the gain bench was then raised to 1e-16, because the gain deck runs 24
times in a CI run (rodqcc, qcc_pair, the planted Cout fault and the model bench). Run: `signoff
sim signoff/rodqcc.toml gain --corner ss_cold --at vcm=0.45`, extracted qcc_pair and sa_latch,
at the point of the smallest gain, on a copy of revision 9f2675b with only chgtol changed. The
two runs ran side by side, with one run of the sequencer's flow beside them.

| chgtol | Gain at 0.5 mV | Gain at 2 mV | Run time |
|---|---|---|---|
| 1e-17 | 4.0231 | 3.9683 | 184 s |
| 1e-16 (the bench) | 4.0247 | 3.9670 | 120 s |
| change | 0.04 % | 0.03 % | |

`make tolerance` now tightens the bench to reltol 1e-6, chgtol 1e-17 and a 5 ps step limit.

## Tolerances of the decision benches

The decide, offset and ripple benches run at reltol 1e-4. `make tolerance-decisions` runs them
at reltol 1e-5, ten times tighter, with nothing else changed, and the table compares those runs
with the same points of the CI run of revision 9f2675b. Both are on the extracted core. The
offset samples are the first four of the offset row at tt and vcm 0.15 V, and the decide and
ripple runs are without mismatch.

| Bench and point | Figure | reltol 1e-4 (CI run) | reltol 1e-5 |
|---|---|---|---|
| decide, ss_cold, vcm 0.45 V | correct, headroom | 100, 0.16051 V | 100, 0.16051 V |
| decide, ff_hot, vcm 0.15 V | correct, headroom | 100, 1.01868 V | 100, 1.01864 V |
| decide, ff_hot, vcm 0.15 V, inn at 1 kOhm | correct, headroom | 100, 1.01904 V | 100, 1.01898 V |
| ripple, tt, vcm 0.15 V | trip shift | 0.0237 mV | 0.0239 mV |
| ripple, tt, vcm 0.15 V | trip point without ripple | 0.1377 mV | 0.1385 mV |
| offset, sample 1 | offset | 0.6958 mV | 0.6964 mV |
| offset, sample 2 | offset | -0.2303 mV | -0.2312 mV |
| offset, sample 3 | offset | 1.2693 mV | 1.2695 mV |
| offset, sample 4 | offset | 3.1520 mV | 3.1526 mV |

No figure moves by more than 0.001 mV in offset, 0.001 mV in ripple shift or 0.1 mV in
headroom, far inside the resolution of each bench (0.16 mV steps for the offset search and
about 0.02 mV for the ripple trackers). At reltol 1e-4 the runs take a third to a half less
time. The offset search also stops after ten steps in place of fourteen, at a last step of
0.16 mV. On the same four samples the longer search, at reltol 1e-5, had given 0.7109,
-0.2022, 1.2776 and 3.1589 mV, so the shorter search moves a sample by at most 0.03 mV.

## Settling of vr after the release of reset

Run: `make vr-settling` (benches/vr_settling.sp through `signoff sim`, every corner and both
window ends), extracted qcc_pair and sa_latch, the other blocks schematic. The sequencer leaves
reset at 50 ns and the comparator decides from then on. The bench samples vr at the end of each
soft reset and prints its distance from the level at the 24th decision, which stands for the
loaded periodic level.

| Corner | vcm | Loaded vr | Decision 0 | Decision 3 | Decision 5 | Decision 6 | Decision 8 |
|---|---|---|---|---|---|---|---|
| tt | 0.15 V | 1.6664 V | +71.1 mV | +5.63 mV | +1.04 mV | +0.44 mV | +0.077 mV |
| tt | 0.45 V | 1.6958 V | +41.8 mV | +3.31 mV | +0.61 mV | +0.26 mV | +0.044 mV |
| ss_cold | 0.15 V | 1.5135 V | +20.1 mV | +2.44 mV | +0.60 mV | +0.30 mV | +0.077 mV |
| ss_cold | 0.45 V | 1.5481 V | -12.5 mV | -1.55 mV | -0.38 mV | -0.19 mV | -0.046 mV |
| ff_hot | 0.15 V | 1.8297 V | +100.2 mV | +4.30 mV | +0.53 mV | +0.18 mV | +0.020 mV |
| ff_hot | 0.45 V | 1.8537 V | +76.3 mV | +3.27 mV | +0.40 mV | +0.14 mV | +0.015 mV |

Decisions are counted from 0, the first after the release. Decision 6 is the first that a bench
measures (lead = 6 in every deck), and it lies within 1 mV of the loaded level everywhere.
Decision 5 is still 1.04 mV off at tt and vcm 0.15 V. vr
starts at its unloaded level, which is 0.1 V high at ff_hot and vcm 0.15 V, and settles with a
time constant of about one decision. At ss_cold and vcm 0.45 V it starts low, because Vcap,DC
there lies close to vr and the first resets draw little.

## Standby

Run: `make standby RECORD_CORES=2` on revision 5655bb9 (records/standby.sp through `signoff sim`,
every corner and both window ends), extracted qcc_pair and sa_latch, the other blocks schematic,
no mismatch. inp is fed through 10 kOhm and inn through 1 kOhm, 0.5 pF each, with alternating
+1 mV and -1 mV inputs, and vpre follows inn's source through 1 kOhm and 0.5 pF of its own. The
sequencer leaves reset at 50 ns and runs twelve decisions, enable falls in the amplify phase of
the twelfth, the next reset tick is held for 20 us, and twelve decisions follow. The deck reads
each decision, its strobe, and vr at the end of its soft reset against vr at the last decision
before standby.

| Corner | vcm | vr in standby | Loaded vr | Wrong of 12 after reset | Wrong of 12 after standby | Strobed after reset, after standby | vr at the first strobed decision after standby |
|---|---|---|---|---|---|---|---|
| tt | 0.15 V | 1.789 V | 1.695 V | 5 | 5 | 9, 9 | +7.80 mV |
| tt | 0.45 V | 1.789 V | 1.725 V | 7 | 7 | 9, 9 | +5.29 mV |
| ss_cold | 0.15 V | 1.610 V | 1.540 V | 6 | 7 | 9, 9 | +8.51 mV |
| ss_cold | 0.45 V | 1.610 V | 1.575 V | 6 | 6 | 9, 9 | +4.33 mV |
| ff_hot | 0.15 V | 1.968 V | 1.860 V | 1 | 1 | 9, 9 | +5.08 mV |
| ff_hot | 0.45 V | 1.968 V | 1.885 V | 7 | 7 | 9, 9 | +3.90 mV |

The sequencer strobed the last nine decisions of each run of twelve, so it held valid for three
decisions after reset and after standby on the transistors too. sel_own sat at vdd in the middle
of standby at every point, so Min's gate was on its own input.

The wrong decisions are not those of standby. At every point but ff_hot and vcm 0.15 V, most
decisions of -1 mV are wrong, after reset as after standby, and every one from the eighth
decision of each run on. The first decision after reset is wrong at four of the six points, and
the first after standby at five. With inp at 10 kOhm and inn at 1 kOhm the settled trip point
now lies at -0.89 to -1.32 mV (the trip searches that `make first-decisions` runs first,
revision 5655bb9), so a decision of -1 mV falls on the wrong side of it except at ff_hot and vcm
0.15 V (-0.89 mV). At revision a009474, before the gate precharge, every decision after the
first after reset and the first after standby was right at every point. With inputs of +-1 mV
this bench therefore no longer shows what standby does to the decisions, and the hold is sized
from the first-decisions record, which centres its inputs on the settled trip point of each
case. The trip shift itself is recorded in section "Trip shift against the source impedance".

## First decisions after reset and standby

Run: `make first-decisions` on revision 5655bb9, with the gate precharge to vpre
(records/first_decisions.sp and scripts/first_decisions.py through `signoff sim`, every corner
and both window ends), extracted qcc_pair and sa_latch, the other blocks schematic, no mismatch.
The target writes the tables of this section to build/records/first_decisions.md, so a rerun
replaces them whole. It ran 58 simulations on two cores in 12.5 minutes.

The bench releases reset at 50 ns and runs twelve decisions, holds the next reset tick for 20 us
of standby, and runs twelve more. inp sits at the pixel level through its source, and inn
alternates by 0.5 mV about the settled trip point of the case, which the offset bench finds
first (13 steps, the last of 0.035 mV). inn carries the whole alternation, so that a slow source
on inp has no step of its own to settle. vpre follows inn's source through a line of its own
with the same resistance and capacitance. Each case runs twice, with the alternation starting on
either sign, and a decision counts as right only when it is right in both runs, so a shift of
more than 0.25 mV of either sign fails it. The sources are 10 kOhm and 30 kOhm on inp against 1 kOhm on
inn, and 10 kOhm on both as the control, each with 0.5 pF of line capacitance.

Each decision also gives a trip shift. The bench reads vout_n - vout_p as latch rises, and the
shift is the input difference at which that output would cross zero, less that of the last four
decisions before standby, in mV of inp - inn, averaged over the two runs. A third pair of runs,
centred on the shift of the first decision after reset at tt and vcm 0.15 V with 10 kOhm against
1 kOhm (+5.61 mV), decides that decision right in both, so the estimate holds within 0.25 mV
there. The vr error is vr at the end of each soft reset against vr at the last decision before
standby.

After reset:

| Corner | vcm | inp, inn | Wrong | Shift 0 | Shift 1 | Shift 2 | Largest shift from 3 | vr error 0 | vr error 1 | vr error 2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.15 V | 10 kOhm, 1 kOhm | 0 | +5.61 | +0.06 | +0.03 | +0.01 | +89.2 | +38.7 | +16.9 |
| tt | 0.45 V | 10 kOhm, 1 kOhm | 0 | +3.42 | -0.01 | +0.01 | +0.00 | +59.2 | +25.6 | +11.2 |
| ss_cold | 0.15 V | 10 kOhm, 1 kOhm | 0 | -0.58 | +0.01 | +0.00 | +0.00 | +22.2 | +11.0 | +5.4 |
| ss_cold | 0.45 V | 10 kOhm, 1 kOhm | 0 | -1.40 | +0.02 | +0.00 | +0.00 | -10.8 | -5.3 | -2.6 |
| ff_hot | 0.15 V | 10 kOhm, 1 kOhm | 0 | +8.26 | +0.06 | +0.03 | +0.01 | +107.3 | +38.7 | +14.0 |
| ff_hot | 0.45 V | 10 kOhm, 1 kOhm | 0 | +6.24 | -0.02 | +0.01 | +0.00 | +82.5 | +29.7 | +10.8 |
| tt | 0.15 V | 30 kOhm, 1 kOhm | 0, 1 | +13.64 | +0.53 | +0.04 | +0.01 | +89.2 | +38.5 | +16.7 |
| tt | 0.45 V | 30 kOhm, 1 kOhm | 0, 1 | +8.55 | +0.30 | +0.01 | +0.00 | +59.1 | +25.5 | +11.1 |
| ss_cold | 0.15 V | 30 kOhm, 1 kOhm | 0 | -1.42 | -0.04 | -0.00 | +0.00 | +22.1 | +11.0 | +5.4 |
| ss_cold | 0.45 V | 30 kOhm, 1 kOhm | 0 | -3.21 | -0.09 | -0.00 | +0.00 | -10.9 | -5.3 | -2.6 |
| ff_hot | 0.15 V | 30 kOhm, 1 kOhm | 0, 1 | +20.05 | +0.77 | +0.05 | +0.01 | +107.3 | +38.4 | +13.9 |
| ff_hot | 0.45 V | 30 kOhm, 1 kOhm | 0, 1 | +15.13 | +0.55 | +0.02 | +0.00 | +82.4 | +29.5 | +10.7 |
| tt | 0.15 V | 10 kOhm, 10 kOhm | none | -0.04 | -0.00 | -0.00 | -0.00 | +89.2 | +38.6 | +16.8 |
| tt | 0.45 V | 10 kOhm, 10 kOhm | none | -0.18 | +0.01 | -0.00 | -0.00 | +59.2 | +25.6 | +11.1 |
| ss_cold | 0.15 V | 10 kOhm, 10 kOhm | none | -0.12 | -0.01 | -0.00 | -0.00 | +22.2 | +11.0 | +5.4 |
| ss_cold | 0.45 V | 10 kOhm, 10 kOhm | none | -0.24 | +0.00 | +0.00 | +0.00 | -10.8 | -5.3 | -2.6 |
| ff_hot | 0.15 V | 10 kOhm, 10 kOhm | none | +0.02 | +0.01 | -0.00 | -0.00 | +107.3 | +38.6 | +14.0 |
| ff_hot | 0.45 V | 10 kOhm, 10 kOhm | none | -0.09 | +0.00 | -0.00 | -0.00 | +82.5 | +29.6 | +10.7 |

After 20 us of standby:

| Corner | vcm | inp, inn | Wrong | Shift 0 | Shift 1 | Shift 2 | Largest shift from 3 | vr error 0 | vr error 1 | vr error 2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.15 V | 10 kOhm, 1 kOhm | 0 | +4.48 | +0.07 | +0.04 | +0.02 | +94.3 | +41.0 | +17.8 |
| tt | 0.45 V | 10 kOhm, 1 kOhm | 0 | +2.20 | -0.01 | +0.01 | +0.00 | +64.3 | +27.8 | +12.1 |
| ss_cold | 0.15 V | 10 kOhm, 1 kOhm | 0 | +2.05 | +0.01 | +0.01 | +0.01 | +70.5 | +34.8 | +17.2 |
| ss_cold | 0.45 V | 10 kOhm, 1 kOhm | 0 | +0.51 | -0.04 | -0.01 | -0.00 | +35.6 | +17.5 | +8.7 |
| ff_hot | 0.15 V | 10 kOhm, 1 kOhm | 0 | +6.81 | +0.07 | +0.03 | +0.01 | +108.1 | +39.1 | +14.2 |
| ff_hot | 0.45 V | 10 kOhm, 1 kOhm | 0 | +4.81 | -0.01 | +0.01 | +0.00 | +83.2 | +30.0 | +10.9 |
| tt | 0.15 V | 30 kOhm, 1 kOhm | 0, 1 | +10.78 | +0.43 | +0.04 | +0.02 | +94.2 | +40.8 | +17.7 |
| tt | 0.45 V | 30 kOhm, 1 kOhm | 0 | +5.67 | +0.19 | +0.01 | +0.00 | +64.2 | +27.7 | +12.1 |
| ss_cold | 0.15 V | 30 kOhm, 1 kOhm | 0 | +5.03 | +0.17 | +0.01 | +0.00 | +70.5 | +34.7 | +17.2 |
| ss_cold | 0.45 V | 30 kOhm, 1 kOhm | 0 | +1.93 | +0.02 | -0.01 | -0.01 | +35.5 | +17.5 | +8.7 |
| ff_hot | 0.15 V | 30 kOhm, 1 kOhm | 0, 1 | +16.33 | +0.64 | +0.05 | +0.01 | +108.0 | +38.8 | +14.1 |
| ff_hot | 0.45 V | 30 kOhm, 1 kOhm | 0, 1 | +11.56 | +0.42 | +0.02 | +0.00 | +83.2 | +29.8 | +10.8 |
| tt | 0.15 V | 10 kOhm, 10 kOhm | none | -0.04 | -0.00 | -0.00 | -0.00 | +94.3 | +40.9 | +17.8 |
| tt | 0.45 V | 10 kOhm, 10 kOhm | 0 | -0.27 | +0.01 | -0.00 | +0.00 | +64.2 | +27.7 | +12.1 |
| ss_cold | 0.15 V | 10 kOhm, 10 kOhm | none | -0.13 | -0.01 | -0.01 | -0.00 | +70.5 | +34.8 | +17.2 |
| ss_cold | 0.45 V | 10 kOhm, 10 kOhm | 0 | -0.49 | +0.01 | -0.01 | -0.00 | +35.6 | +17.5 | +8.7 |
| ff_hot | 0.15 V | 10 kOhm, 10 kOhm | none | +0.02 | +0.00 | -0.00 | -0.00 | +108.1 | +38.9 | +14.1 |
| ff_hot | 0.45 V | 10 kOhm, 10 kOhm | none | -0.12 | -0.00 | -0.00 | -0.00 | +83.2 | +29.9 | +10.9 |

The hold is the count of decisions after which every later one is right in every case. It is
two after reset and two after standby (`hold = 2` in the report), as it was before the gate
precharge (revision ea28b46). Only the 30 kOhm source, three times the 10 kOhm of the
testbenches, makes the second decision wrong, because its line is still settling from the first.
From the third decision on, no shift exceeds 0.05 mV, a fifth of the 0.25 mV that the record
resolves. SETTLING_DECISIONS therefore stays at three, one decision more than the hold.

Against the run of revision ea28b46, the first decision after reset moves within 0.5 mV of its
old shift, with the same sign at every point. With unequal sources the first decision after
standby moves 1.1 to 3.6 mV less than before (+4.48 against +5.94 mV at tt and vcm 0.15 V with
10 kOhm against 1 kOhm), except at ss_cold and vcm 0.45 V with 30 kOhm on inp, where it moves by
+1.93 against -1.06 mV. With 30 kOhm on inp the second decision after standby is no longer wrong
at tt and vcm 0.45 V or at ss_cold and vcm 0.15 V.

### Cause

The target also runs 50 ns of standby at tt and vcm 0.15 V, and prints what each input is kicked
by between the falls of cs_reset and out_reset (peak) and what is left of it when out_reset
falls, against the source behind the line, at tt and vcm 0.15 V:

| Decision | Right | Shift | vr error | Kick on inp | Kick on inn | Left on inp | Left on inn |
|---|---|---|---|---|---|---|---|
| 10 kOhm, 1 kOhm, 0 after reset | no | +5.61 | +89.2 | +4.58 | +4.01 | -4.25 | -0.51 |
| 10 kOhm, 1 kOhm, 1 after reset | yes | +0.06 | +38.7 | +23.70 | +16.05 | -1.07 | -0.51 |
| 10 kOhm, 1 kOhm, 0 after standby | no | +4.48 | +94.3 | +1.22 | +1.23 | -3.59 | -0.51 |
| 10 kOhm, 1 kOhm, settled | yes | -0.00 | +0.0 | +22.12 | +15.08 | -1.01 | -0.51 |
| 10 kOhm, 10 kOhm, 0 after reset | yes | -0.04 | +89.2 | +4.59 | +4.70 | -4.23 | -4.30 |
| 10 kOhm, 10 kOhm, 1 after reset | yes | -0.00 | +38.6 | +23.74 | +23.83 | -1.08 | -1.12 |
| 10 kOhm, 10 kOhm, 0 after standby | yes | -0.04 | +94.3 | +1.22 | +1.38 | -3.60 | -3.66 |
| 10 kOhm, 10 kOhm, settled | yes | +0.00 | +0.0 | +22.15 | +22.21 | -1.02 | -1.06 |
| 10 kOhm, 1 kOhm, 0 after 50ns of standby | no | +3.92 | +46.1 | +1.41 | +1.25 | -3.20 | -0.51 |

The runs confirm the cause that the first soft-reset kick has no rise before it to cancel. In a
settled decision Min's gate floats in the reset tick and rides up with cs_top, and at the start of
the soft reset the release switch hands that charge back to the other input (the peak of about
+22 mV) just as the fall of cs_top draws it off again. The first decision after power-up and
reset has little to hand back, because cs_top already sits near vr before the first reset tick.
In standby the gate sits on its own input, and it leaves standby without floating. Either way
the kick peaks at only 1.2 to 4.7 mV, and a 10 kOhm line is left 4.2 mV low when the first soft
reset after reset ends and 3.6 mV low after standby, against 1.0 mV in a settled decision. The
1 kOhm line is left 0.51 mV low in all of them, so the first decision moves by +5.6 mV after
reset and +4.5 mV after standby. With 10 kOhm on both inputs the same error is left on both, and
the first decision moves by 0.04 mV.

vr is not the main cause. It is 89 mV high at the first decision after reset and 39 mV high at
the second, which is right, and with equal sources the first is right at 89 mV. After 50 ns of
standby vr is 46 mV high at the first decision, and that decision still moves by +3.9 mV,
against +4.5 mV after 20 us with vr 94 mV high.

One study run on revision ea28b46, before the gate precharge, saved Min's gates and cs_top as
well, under their extracted names (xdut.xpreamp.xhalf_p_gate): the deck that the target wrote for
tt, vcm 0.15 V, 10 kOhm against 1 kOhm, run by hand in ngspice with those nodes added to its
save line. It is not kept. In the reset tick of a settled decision cs_top rose by 0.78 V and the
gate by 0.52 V. Before the first reset tick after power-up cs_top sat at 1.754 V, 43 mV under
vr, so in that tick it rose by 39 mV and the gate by 5 mV. At the end of the held reset tick of
standby the gate sat at 0.149 V, on its input.

The corners differ in size and sign. At ss_cold the first decision after reset moves the other
way (-0.6 to -3.2 mV). At vcm 0.45 V the first decision after standby is wrong even with 10 kOhm
on both inputs, at tt (-0.27 mV) and at ss_cold (-0.49 mV). Before the gate precharge that
control case moved by -2.87 mV at ss_cold and vcm 0.45 V. It was then run again at 50 ns and
2 us of standby (`signoff sim build/records/first_decisions.toml first_decisions --corner
ss_cold --at vcm=0.45 --at rsource_p=10k --at rsource_n=10k --at center=0.0022m --at
polarity=1,-1 --at standby=50n,2u`) and on the schematic at 50 ns (the same with
`--schematic`), revision ea28b46:

| Netlist | Standby | vr error | Shift 0 | Shift 1 |
|---|---|---|---|---|
| extracted | 50 ns | +15.1 | -3.43 | +0.14 |
| extracted | 2 us | +36.4 | -2.88 | +0.12 |
| extracted | 20 us | +36.4 | -2.87 | +0.12 |
| schematic | 50 ns | +13.5 | +0.00 | +0.00 |

The shift did not follow vr, and the schematic did not show it, so it came from a difference
between the drawn halves. A study run of the extracted case with the internal nodes saved (as
above, 20 us of standby, polarity 1) showed the gates starting that soft reset at their input
level, 0.17 V below where a ridden-up gate starts, and both cs_top ending it 51 to 60 mV below
their settled level, cs_top_p 8.4 mV below cs_top_n, where the halves agree within 0.3 mV in a
settled decision. Both inputs were left 2.1 to 2.3 mV low, within 0.17 mV of each other, so the
source played no part. On revision 5655bb9 the same case moves by -0.49 mV, and the remaining
shift was not studied further. The second decision is right in every case, so the hold covers it.

## Supply ripple by a slow input ramp

The ripple row's bench finds the trip point by a tracking search, without ripple and then for
each of the four positions of a decision in the ripple period. The specification names a slow
input ramp. `make ripple-ramp` (records/ripple_ramp.sp, revision a009474) runs that method once,
at ff_hot and vcm 0.15 V, where the CI run of db312db had the largest shift. Two comparators
share the sequencer and the inputs, one on a quiet vdd and one on vdd with the ripple of the
bench. The difference rises linearly by 1 mV over 100 decisions (0.01 mV a decision, so each
ripple state recurs every 0.04 mV), and the trip point is the mean of the differences at the
first decision that reads inp above inn and the one before it. Extracted qcc_pair and sa_latch,
no mismatch.

| Method | Trip point without ripple | With ripple | Shift |
|---|---|---|---|
| slow ramp | 0.074 mV | 0.064 mV | 0.010 mV, one ramp step |
| tracking search (ripple bench, revision 4616266) | | | 0.036 mV |

The ramp's shift is one ramp step, the method's resolution. The ramp finds the ripple state
that trips first, while the search reports the largest shift of any state, so the two methods
measure different things near zero, and both lie far under the 1 mV of the specification.

## Crossings of the ranges

Runs: `make crossings`, which adds the four corners below (records/crossing_corners.toml) to
the configurations of the drawn blocks and runs the shortest bench of each: the gain bench on
the extracted qcc_pair (with refgen and phase_drivers as schematics) and the delay bench on the
extracted sa_latch (with sr_latch as a schematic). Each bench prints the headroom vr - Vcap,DC
beside its figure.

| Crossing | Process, vdd, temperature, passives |
|---|---|
| slow_hot | ss, 1.62 V, 85 C, passives high |
| fast_hot_low_supply | ff, 1.62 V, 85 C, passives high |
| slow_fast_passives | ss, 1.62 V, -20 C, passives low |
| fast_slow_passives | ff, 1.98 V, -20 C, passives high |

| Crossing | vcm | Gain at 0.5 mV and 2 mV | Headroom, gain run | Delay, worst edge | Headroom, delay run |
|---|---|---|---|---|---|
| slow_hot | 0.15 V | 4.65, 4.60 | 0.591 V | 1.28 ns | 0.612 V |
| slow_hot | 0.45 V | 4.58, 4.51 | 0.337 V | 1.27 ns | 0.355 V |
| fast_hot_low_supply | 0.15 V | 4.69, 4.63 | 0.642 V | 0.86 ns | 0.665 V |
| fast_hot_low_supply | 0.45 V | 4.65, 4.59 | 0.389 V | 0.86 ns | 0.409 V |
| slow_fast_passives | 0.15 V | 4.42, 4.36 | 0.448 V | 1.54 ns | 0.467 V |
| slow_fast_passives | 0.45 V | 4.12, 4.06 | 0.182 V | 1.54 ns | 0.196 V |
| fast_slow_passives | 0.15 V | 4.77, 4.71 | 0.767 V | 0.61 ns | 0.791 V |
| fast_slow_passives | 0.45 V | 4.76, 4.70 | 0.511 V | 0.61 ns | 0.531 V |

Every block works at every crossing, and every figure meets its row (gain at least 3 V/V,
delay at most 3 ns). The least gain, 4.06, and the longest delay, 1.54 ns, both come at slow
transistors with fast passives, where Cs is smallest against the drawn wiring and the
headroom at vcm 0.45 V is 0.18 V. No crossing needed a mend, so none is listed in
signoff/pending.

## Supply ripple with mismatch

The ripple row of the specification runs without mismatch, where the two halves are identical
and the ripple reaches them alike. A sample with mismatch shows how much of the common-mode
ripple turns into a trip shift. Both runs below use the drawn core at tt and vcm 0.15 V, with
the ripple edge at the start of tick 3 unless the table gives another, and print the trip point
without ripple (trip_quiet) and the largest shift with ripple.

Run: `make ripple-mismatch RIPPLE_SAMPLES=23`, extracted qcc_pair and sa_latch. The samples are
those of the offset row (the trip points without ripple equal the offsets of the CI run), and the
three with the largest offset at tt are 5, 23 and 11. The largest shift over all 24 runs is
0.052 mV.

| Mismatch | Trip point without ripple | Trip shift |
|---|---|---|
| none | +0.138 mV | 0.024 mV |
| sample 1 | +0.711 mV | 0.024 mV |
| sample 2 | -0.202 mV | 0.024 mV |
| sample 3 | +1.278 mV | 0.022 mV |
| sample 5, largest offset | +4.948 mV | 0.024 mV |
| sample 23, second largest | -4.171 mV | 0.022 mV |
| sample 11, third largest | +3.716 mV | 0.023 mV |

Run: `make ripple-sweep RIPPLE_SAMPLES=5`, the ripple edge moved over the eight ticks of a
decision on samples 1 to 5, extracted qcc_pair and sa_latch. This run uses the ripple bench at
reltol 1e-4 (see the tolerances of the decision benches below). Sample 5 has the largest offset
of the 30 samples at tt (+4.95 mV).

| Tick of the rising edge | No mismatch | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|---|
| 0 | 0.017 mV | 0.022 mV | 0.030 mV | 0.032 mV | 0.037 mV | 0.026 mV |
| 1 | 0.017 mV | 0.017 mV | 0.030 mV | 0.032 mV | 0.037 mV | 0.024 mV |
| 2 | 0.012 mV | 0.018 mV | 0.024 mV | 0.030 mV | 0.030 mV | 0.030 mV |
| 3 | 0.024 mV | 0.022 mV | 0.024 mV | 0.026 mV | 0.030 mV | 0.024 mV |
| 4 | 0.024 mV | 0.022 mV | 0.024 mV | 0.026 mV | 0.030 mV | 0.024 mV |
| 5 | 0.024 mV | 0.022 mV | 0.024 mV | 0.030 mV | 0.030 mV | 0.012 mV |
| 6 | 0.011 mV | 0.022 mV | 0.039 mV | 0.030 mV | 0.030 mV | 0.012 mV |
| 7 | 0.011 mV | 0.037 mV | 0.039 mV | 0.030 mV | 0.030 mV | 0.012 mV |

The trackers resolve the trip point to about 0.02 mV, so shifts of that size are at the
resolution of the bench. On sample 5 the shift stays between 0.012 mV and 0.030 mV wherever the
edge falls, and the largest shift of the 48 runs, 0.039 mV (sample 2, edge in tick 6 or 7), is
a twenty-fifth of the specification's 1 mV. An earlier run of the same sweep on samples 1 and 2
at reltol 1e-5 gave at most 0.045 mV.

## Drawn StrongARM latch

The latch is drawn by layout/sa_latch.tcl (`make build/layout/sa_latch.gds`) with the kit's
device generator, on one symmetry axis. The input pair is split into four 2 um fingers a side,
placed ABBA BAAB between two dummies with every terminal on vdd, and the tail switch into two
1 um fingers at the ends of the same row. The upper and lower cross pairs, the resets and the
output inverters are mirror images about the axis. Each half keeps its own in, mid and out net
on the same track of a pair, and the pairs cross over on the axis, one net on metal2 and the
other on metal3. The layout is shown in doc/sa_latch_layout.png.

`signoff run signoff/sa_latch.toml --only drc,lvs,pex` passes DRC (KLayout and Magic), LVS and
extraction. The dummies are shorted and drop out of the match. The block is 18.15 um wide and 19.23 um high,
with sa_latch.area_um2 = 348.9 and sa_latch.wiring_fF = 66.9, of which 30.4 fF lies between vdd
and vss.

The wiring capacitance of each symmetric net pair below is the sum of every capacitor on the net
in build/extracted/sa_latch.spice, written by `signoff extract signoff/sa_latch.toml sa_latch`
and summed with
`awk '/^C/ {c[$2] += $4; c[$3] += $4} END {for (n in c) print n, c[n] * 1e15}' build/extracted/sa_latch.spice`.
It holds wires and the device cells' own metal, not the device capacitances of the models.

| Pair | First net | Second net | Difference |
|---|---|---|---|
| in_p, in_n | 2.811 fF | 2.932 fF | 0.121 fF |
| mid_p, mid_n | 7.698 fF | 7.754 fF | 0.056 fF |
| out_p, out_n | 5.999 fF | 6.032 fF | 0.033 fF |
| set_b, reset_b | 1.696 fF | 1.696 fF | 0.000 fF |

The differences come from the crossovers, where the net that crosses on metal3 has a short
bridge and two via2 in place of metal2. The inputs also share 1.06 fF with each other, which
is common to both.

The delay row runs rodqcc with the extracted latch and every other block as a schematic.

Run: `signoff sim signoff/sa_latch.toml delay --corner ss_cold --at vcm=V`, extracted latch,
and the same with `--schematic`.

| vcm | Schematic | Extracted latch | Specification |
|---|---|---|---|
| 0.15 V | 1.073 ns | 1.519 ns | at most 3 ns |
| 0.45 V | 1.072 ns | 1.524 ns | at most 3 ns |

The rise comes mostly from the wiring on out_p and out_n, as the design notes record.

One whole `signoff run signoff/sa_latch.toml` ends in `SIGNOFF PASS`, with the delay row at
1.524 ns worst (ss_cold, vcm 0.45 V) on the extracted latch. Mismatch is not simulated in that
configuration, and the offset row of rodqcc has not been run on the extracted latch.

## qcc_pair layout

The pair is drawn by layout/qcc_pair.tcl, built with `make build/layout/qcc_pair.gds`.
`signoff run signoff/qcc_pair.toml --only drc,lvs,pex` passes: no error in KLayout's rules or in
Magic's, and the extracted layout matches the schematic with its 28 devices and 12 ports. The
block measures 1283.3 um² (qcc_pair.area_um2), and its wiring holds 188.0 fF
(qcc_pair.wiring_fF). The layout is pictured in doc/qcc_pair_layout.png, which
`$PYTHON_EXE scripts/layout_picture.py build/layout/qcc_pair.gds doc/qcc_pair_layout.png` writes.
With the precharge row drawn, the CI run of revision 01164c3 gives 1589.9 um² and 222.0 fF, and
the picture is redrawn from that revision's GDS.

The eight Cs units and the four Cout units lie in two rows of six MIM units, p n p n p n below
and n p n p n p above, so every 2 by 2 group and the whole array share one centroid. Each half
sits on one diagonal of each group. With two rows and routing mirrored about the centre line,
a half cannot hold both diagonals of a group. Min's four parts form a 2 by 2 quad (p_a n_a over
n_b p_b), each in an n-well of its own tied to its half's cs_top, and the switches stand in a
row on each side, mirrored about the centre. The nets run on metal3 tracks in a channel between
the rows, and vss tracks shield vout, the drains, cs_top and the inputs from each other.

### Wiring capacitance of the symmetric nets

Run: `signoff extract signoff/qcc_pair.toml qcc_pair`, then `python3 scripts/net_capacitance.py`,
extracted layout. The script adds up every capacitor of build/extracted/qcc_pair.spice on each
net, which is the netlist that signoff simulates. Junctions and the MIM plates themselves are
in the device models and not in these sums.

| Net pair | p half | n half | Difference | Of which to vss, p and n |
|---|---|---|---|---|
| vout_p, vout_n | 9.79 fF | 9.78 fF | 0.02 fF | 7.52, 7.39 fF |
| cs_top_p, cs_top_n | 40.60 fF | 40.93 fF | -0.33 fF | 29.95, 30.12 fF |
| gate | 10.18 fF | 9.65 fF | 0.53 fF | 4.03, 3.65 fF |
| drain | 6.78 fF | 6.80 fF | -0.02 fF | 1.81, 2.06 fF |
| gate_other | 1.06 fF | 1.06 fF | 0.00 fF | 0.67, 0.67 fF |

The gate nets differ most, because the p half's lower Min part has its gate contact at the
bottom of the quad and the n half's at the top, so the p half's gate join is longer. The gate
is driven through its select switch from a 10 kOhm source with 0.5 pF, so the difference does
not reach the output. The drawn vout carries 9.8 fF in place of the 8 fF that the schematic had
estimated, and the drain 6.8 fF in place of 1 fF. The drain lies on vout through the transfer
switch for the whole amplify window, so both add to Cout, which costs the gain that the
extracted rows show.

### Gain on the extracted pair

Runs: the gain rows of the CI run of revision b081c52. The qcc_pair configuration simulates the
extracted pair with sa_latch as a schematic, and the rodqcc configuration simulates both drawn
blocks extracted. The bench prints the gain at 0.5 mV and at 2 mV, and the row takes the
smaller.

| Corner | vcm | qcc_pair configuration, 0.5 mV and 2 mV | rodqcc configuration, 0.5 mV and 2 mV | Headroom |
|---|---|---|---|---|
| tt | 0.15 V | 4.61, 4.55 | 4.36, 4.31 | 0.697 V |
| tt | 0.45 V | 4.60, 4.54 | 4.35, 4.29 | 0.435 V |
| ss_cold | 0.15 V | 4.67, 4.61 | 4.44, 4.39 | 0.413 V |
| ss_cold | 0.45 V | 4.23, 4.17 | 4.02, 3.97 | 0.160 V |
| ff_hot | 0.15 V | 4.50, 4.45 | 4.24, 4.19 | 1.018 V |
| ff_hot | 0.45 V | 4.53, 4.48 | 4.27, 4.22 | 0.751 V |

The row (at least 3) is met at every corner and both window ends, with 32 % to spare on the
whole drawn core at ss_cold and vcm 0.45 V. The drawn latch input costs about 5 % of the gain
against its schematic. Before the layout the same bench read 4.79 and 4.85 on the schematic
at ss_cold and vcm 0.45 V (`signoff sim signoff/rodqcc.toml gain --corner ss_cold --at
vcm=0.45 --schematic` on revision d8c6563, before the release switch), so the drawn loads
cost about 18 % there.

### Planted faults

Run: the faults check of `signoff run signoff/qcc_pair.toml` in the CI run of revision b081c52.
Each fault is a patch under tests/faults/, applied to a copy, whose build step redraws the
layout with `make build/layout/qcc_pair.gds`.

| Fault | Expected | Result |
|---|---|---|
| cout_side_doubled (Cout drawn with twice its side in the layout script and the schematic) | spec:gain | caught, gain 1.55 to 1.76 at the 12 points, extracted |
| cs_unit_other_half (one Cs unit wired to the other half in the layout script) | lvs | caught, Cs of 79.6 um² in the p half and 132.6 um² in the n half against 106.1 um² |

## Unequal source impedances

The decide and offset benches feed inp and inn through the parameters rsource_p and rsource_n
(10 kOhm each unless a run sets them) and 0.5 pF each. Column lines and ramp buffers differ in
this way, so the trip point must hold with 1 kOhm on one input and 10 kOhm on the other. The
trip shift is the trip point with unequal sources minus the trip point with 10 kOhm on both.
The figures of this section up to the attempts are from the schematic without mismatch, with
the benches as they stood before the lead-in (reset released at 1 us, decisions counted from the
first latch after reset). The figures before the change were made on the circuits in which
Min's gate stayed on the other input through the reset tick, and those of the first two attempts
on copies of the circuits that carried them. The last table of the section comes from the drawn
core with the benches of this revision.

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

Run: the decide bench before the lead-in, and a study copy of it that releases reset at 50 ns and
counts from the seventh latch after the release, with inp at 10 kOhm and inn at 1 kOhm, schematic.

| Corner | vcm | Counted from the first latch after reset | Counted after a lead-in of six decisions |
|---|---|---|---|
| tt | 0.15 V | 99 | 100 |
| ff_hot | 0.15 V | 99 | 100 |
| ff_hot | 0.45 V | 99 | 100 |

The study copy saved the cs_top nodes under names that its qcc_pair did not have, so its
headroom measure failed after it had printed the count, and signoff voided those runs. The
counts above are read from their logs. The benches of this revision run the same lead-in.

### On the drawn core

Run: `make unequal-sources`, extracted qcc_pair and sa_latch, the other blocks schematic, with
the benches of this revision (reset released at 50 ns, six decisions of lead-in), no mismatch.
Correct decisions of 100 alternating +2 mV and -2 mV inputs at vcm 0.15 V.

| Corner | inp at 1 kOhm, inn at 10 kOhm | inp at 10 kOhm, inn at 1 kOhm |
|---|---|---|
| tt | 100 | 100 |
| ss_cold | 100 | 100 |
| ff_hot | 100 | 100 |

The project's own row unequal_sources repeats the worst case in CI: ff_hot, inn at 1 kOhm,
both window ends. `signoff sim signoff/rodqcc.toml decide --corner ff_hot --at vcm=0.15,0.45
--at rsource_n=1k` gave 100 of 100 at both ends on the drawn core.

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

## Real-number model against the transistors

The model (model/rodqcc_model.sv) follows each half's age, Cs*n*UT over Min's current, through
the soft reset and the amplify phase. A gate step dV scales the age by exp(dV/(n*UT)), and the
age grows by one second a second while vout is held and by 1 + eta*Cs/Cout while vout is free,
where eta is the drain feedback. This gives the step on Cs of the architecture,
n*UT*ln(1 + r*exp(-Vd/(n*UT))), with drain feedback added, and a small-signal gain of
2*(Cs/Cout)*r/(1 + (1 + eta*Cs/Cout)*r). The model bench (`scripts/model_fit.py`) fits it to
block runs at each corner and window end and then runs it in Icarus on the gain bench's inputs.

The model's ports are those of the rodqcc subcircuit. vdd, vss, inp and inn are reals, and vdd
is only compared with the supply that the parameters were fitted at (a warning is printed once
when they differ by more than 1 %). It runs in Icarus with `iverilog -g2012`.

| Plusarg | Content |
|---|---|
| +rodqcc_params=FILE | parameter file, one `name value` line a parameter in SI units, `#` for comments; the run stops with $fatal when the file or a parameter is missing or a line cannot be read |
| +rodqcc_seed=N | seed of the input noise drawn at every cs_reset when input_noise is not zero (default 1) |

tests/cases/model_params_nominal.txt holds a hand-written set for the typical corner, and the
model bench writes a fitted set to model_params.txt in each run's folder. out and out_b are
unknown until the first decision, as the SR latch is at power-up.

| Parameter | Block run |
|---|---|
| slope_factor | Min alone at its bias 1.5 ns before sel_other falls at the end of the soft reset, Id/(gm*UT) |
| sampling_capacitance | charge into a held vout over the fall of Cs after the gate step |
| output_capacitance | charge of the held step at 0.25 V less that at 0.05 V, Min's current taken out |
| soft_reset_origin | age at the gate step from the charge per volt of gate step into vout held at 0.05 V |
| drain_feedback | the same charge at 0.05 V and 0.25 V |
| phase delays | port edge to driver output at vdd/2, in the held run |
| latch_delay, latch_regeneration | sa_latch and sr_latch fed from 20 kOhm and Cout at 10 mV and 1 mV |

The age at the gate step is taken from the held charge rather than from the slope of Cs before
the step, because the select edges kick Min's floating gate (see the design notes). The slope's
age is printed as decay_age_ns. The transistor gain is the gain bench's deck, run inside the
model bench with the same cells, and serves only for the comparison.

Run: `signoff sim signoff/rodqcc.toml model --corner tt,ss_cold,ff_hot --at vcm=0.15,0.45 -j 2
--out build/model_final`, extracted qcc_pair and sa_latch, the other blocks from their schematics.
Gains are at 0.5 mV. The bench prints the larger of the errors at 0.5 mV and 2 mV as gain_error,
which the row holds to the specification's 10 %.

| Corner | vcm | Transistor gain | Model gain | Gain error | Ideal formula | Error at 2 mV | CPU time |
|---|---|---|---|---|---|---|---|
| tt | 0.15 V | 4.3614 | 4.4424 | 1.86 % | 4.8597 | 1.55 % | 306 s |
| tt | 0.45 V | 4.3486 | 4.4041 | 1.28 % | 4.8364 | 1.00 % | 306 s |
| ss_cold | 0.15 V | 4.4431 | 4.5357 | 2.08 % | 4.9091 | 1.79 % | 289 s |
| ss_cold | 0.45 V | 4.0231 | 4.0747 | 1.28 % | 4.4808 | 0.72 % | 287 s |
| ff_hot | 0.15 V | 4.2434 | 4.2830 | 0.93 % | 4.7330 | 0.60 % | 268 s |
| ff_hot | 0.45 V | 4.2716 | 4.3156 | 1.03 % | 4.7770 | 0.79 % | 258 s |

The ideal formula, 2*(Cs/Cout)*r/(1 + r) with the fitted Cs, Cout and r, reads 10.5 to 11.5 %
above the transistors. The fitted values at the worst point (ss_cold, vcm 0.15 V) are Cs
305.1 fF, Cout 75.4 fF, n 2.47, r 1.54 and eta 0.021.

The CPU time is that of the bench's own processes (ngspice and Icarus), on a machine shared
with other runs at a load of 9 to 27 on 8 cores. By the times of the run's files, the gain
bench's deck took 161 to 215 s of wall time, the held run 83 to 88 s, and the device, latch and
model runs 10 to 15 s. A point therefore costs 4.3 to 5.1 CPU-minutes, over the 2 minutes
aimed at, and the six points add about 29 CPU-minutes to a CI run. The gain bench's deck alone
is over 2 minutes. An earlier run with a lead-in of three decisions and chgtol = 1e-17 in the
held run (build/model_all) gave gain errors within 0.06 points of these at 305 to 350 s a point.
These runs used the gain deck at chgtol 1e-17. The CI run of revision bc7425e, with the deck at
1e-16, gave gain errors of 0.94 to 2.09 % at the same six points, and 222 s of wall time a point.

### With Cout drawn at twice its side

`make model-fault` copies the project's sources into build/model_fault, applies
tests/faults/cout_side_doubled.patch there, draws the layouts of the copy and runs `signoff sim
signoff/rodqcc.toml model --corner tt --at vcm=0.15` in it. The fitted Cout follows the drawn
one, and the model's gain follows the transistor gain down.

| Run | Cout fitted | Transistor gain | Model gain | Gain error (0.5 mV, 2 mV) | CPU time |
|---|---|---|---|---|---|
| as drawn (build/model_final) | 68.45 fF | 4.3614 | 4.4424 | 1.86 %, 1.55 % | 306 s |
| Cout side doubled (build/model_fault) | 185.93 fF | 1.7161 | 1.7116 | 0.26 %, 0.38 % | 237 s |

The row stays met under this fault, so it is no [[fault]] entry. The gain rows of qcc_pair and
rodqcc catch it.

## Single-slope conversion on the model

`make conversion` fits the model at tt and vcm 0.15 V (or takes the file named by
CONVERSION_PARAMS), then runs model/rodqcc_conversion_tb.sv in Icarus. The sequencer from rtl/
drives the phases, inn carries a 10-bit ramp from 0.15 V to 0.45 V (293 uV a code, one step a
decision, through the same 5 ns source time constant as the benches), and inp holds the pixel
level. The code is the first ramp step that the comparator finds above the pixel. Each seed is
one comparator, with an input offset drawn from the 1.99 mV sigma of the offset row, and every
decision adds a fresh sample of the 230 uV rms noise estimate. Both figures come from the CI run
of revision b081c52 (extracted core). The codes are written to
build/records/conversion/transfer.csv, one row a conversion, with the header `pixel_v,seed,code`.

Run: `make conversion CONVERSION_PARAMS=build/model_final/spec/model/tt_vcm_0.15/model_params.txt
CONVERSION_JOBS=1`, 33 pixel levels from 0.16 V to 0.44 V and 8 seeds, 264 conversions in
724 s on one core. The parameters are those of the model run in the table above at tt and
vcm 0.15 V, so every code comes from the model. An earlier run on the parameters of
build/model_all gave the same codes.

| Seed | Input offset | Mean code error | Residual rms | Largest residual |
|---|---|---|---|---|
| 1 | +0.200 mV (+0.68 codes) | +1.18 codes | 0.67 codes | 1.58 codes |
| 2 | -2.063 mV (-7.04 codes) | -6.70 codes | 0.66 codes | 1.50 codes |
| 3 | -1.880 mV (-6.42 codes) | -6.09 codes | 0.87 codes | 1.69 codes |
| 4 | -4.784 mV (-16.33 codes) | -16.00 codes | 0.69 codes | 2.00 codes |
| 5 | -4.267 mV (-14.56 codes) | -14.06 codes | 0.80 codes | 1.79 codes |
| 6 | -0.818 mV (-2.79 codes) | -2.24 codes | 0.76 codes | 1.49 codes |
| 7 | +2.207 mV (+7.53 codes) | +8.12 codes | 0.67 codes | 1.92 codes |
| 8 | -4.979 mV (-17.00 codes) | -16.85 codes | 0.62 codes | 1.62 codes |

The code error is the code less (pixel - 0.15 V)/293 uV. Each seed's mean error is its offset
plus 0.15 to 0.59 codes, near the half code that taking the first step above the pixel adds. The
residual, the error less the seed's mean, has an rms of 0.72 codes over all conversions, close
to the noise (0.79 codes) and the quantization (0.29 codes) together. The spread of a pixel
level over the seeds, 23 to 27 codes, is set by the offsets.

## Driving the inputs

These records show what the comparator asks of the sources on its inputs and of the lines that
drive its phase pins. They run outside CI through the Makefile's pin targets (`make
pins-records` runs them all), on the extracted core (qcc_pair and sa_latch from their layouts,
sr_latch, phase_drivers and refgen from their schematics), without mismatch. The kick and the
phase-pin figures depend on phase_drivers and refgen, so they must be rerun with the same
targets whenever those blocks change. The figures are read from the lines that `signoff sim`
prints for each run, and from build/records/source_impedance.md for the trip shifts.

### Trip shift against the source impedance

Run: `make source-impedance` at revision 29c07bd, which runs the offset bench at every corner
and vcm 0.15 V with the source on one input swept over R and C and the other input at 1 kOhm and
0.5 pF. The search runs 13 steps, to a last step of 0.035 mV, in place of the offset row's 10.
The shift is the trip point less the trip point with both inputs at 1 kOhm and 0.5 pF at the
same corner, and `python3 scripts/trip_shift.py` writes the tables (shifts in mV of inp - inn).

A search that does not reach the trip point prints no offset, so a run with a missed search
has no figure and shows as "missed". The offset bench was checked for this at vcm 1.7 V, where
Min never conducts. It printed "search did not converge" and no offset.

Source on inp:

| R | C | tt | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|
| 1 kOhm | 0.1 pF | +0.06 | +0.01 | +0.08 | +0.08 (ff_hot) |
| 3 kOhm | 0.1 pF | +0.41 | +0.07 | +0.73 | +0.73 (ff_hot) |
| 10 kOhm | 0.1 pF | +0.80 | +0.04 | +1.56 | +1.56 (ff_hot) |
| 30 kOhm | 0.1 pF | +0.06 | -0.99 | +1.20 | +1.20 (ff_hot) |
| 100 kOhm | 0.1 pF | -3.00 | -3.68 | -2.18 | -3.68 (ss_cold) |
| 1 kOhm | 0.5 pF | +0.00 | +0.00 | +0.00 | +0.00 (ff_hot) |
| 3 kOhm | 0.5 pF | +0.06 | -0.04 | +0.19 | +0.19 (ff_hot) |
| 10 kOhm | 0.5 pF | -0.24 | -0.41 | -0.05 | -0.41 (ss_cold) |
| 30 kOhm | 0.5 pF | -0.88 | -0.93 | -0.80 | -0.93 (ss_cold) |
| 100 kOhm | 0.5 pF | -1.56 | -1.46 | -1.58 | -1.58 (ff_hot) |
| 1 kOhm | 2 pF | -0.12 | -0.04 | -0.18 | -0.18 (ff_hot) |
| 3 kOhm | 2 pF | -0.20 | -0.13 | -0.25 | -0.25 (ff_hot) |
| 10 kOhm | 2 pF | -0.39 | -0.28 | -0.43 | -0.43 (ff_hot) |
| 30 kOhm | 2 pF | -0.52 | -0.37 | -0.60 | -0.60 (ff_hot) |
| 100 kOhm | 2 pF | missed | -0.61 | -0.91 | missed (tt) |

Source on inn:

| R | C | tt | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|
| 1 kOhm | 0.1 pF | -0.05 | +0.00 | +0.00 | -0.05 (tt) |
| 3 kOhm | 0.1 pF | -0.42 | -0.08 | -0.70 | -0.70 (ff_hot) |
| 10 kOhm | 0.1 pF | -0.84 | -0.08 | -1.58 | -1.58 (ff_hot) |
| 30 kOhm | 0.1 pF | -0.27 | +0.73 | -1.35 | -1.35 (ff_hot) |
| 100 kOhm | 0.1 pF | +2.01 | +2.76 | +1.16 | +2.76 (ss_cold) |
| 1 kOhm | 0.5 pF | +0.00 | +0.00 | +0.00 | +0.00 (ff_hot) |
| 3 kOhm | 0.5 pF | -0.08 | +0.04 | -0.18 | -0.18 (ff_hot) |
| 10 kOhm | 0.5 pF | +0.17 | +0.32 | -0.00 | +0.32 (ss_cold) |
| 30 kOhm | 0.5 pF | +0.60 | +0.68 | +0.53 | +0.68 (ss_cold) |
| 100 kOhm | 0.5 pF | missed | +0.71 | missed | missed (ff_hot) |
| 1 kOhm | 2 pF | +0.13 | +0.04 | +0.19 | +0.19 (ff_hot) |
| 3 kOhm | 2 pF | +0.20 | +0.14 | +0.25 | +0.25 (ff_hot) |
| 10 kOhm | 2 pF | +0.31 | +0.22 | +0.42 | +0.42 (ff_hot) |
| 30 kOhm | 2 pF | +0.28 | +0.17 | +0.38 | +0.38 (ff_hot) |
| 100 kOhm | 2 pF | -0.02 | missed | +0.07 | missed (ss_cold) |

The reference trip points, with both inputs at 1 kOhm and 0.5 pF, are +0.198 mV at tt,
+0.153 mV at ss_cold and +0.254 mV at ff_hot, the same in both sweeps. The shift stays under
0.5 mV at every corner on either input with up to 1 kOhm at 0.1 pF and up to 10 kOhm at 0.5 pF
and at 2 pF (30 kOhm at 2 pF on inn alone). At 0.1 pF the shift is not monotonic in R, and at
30 kOhm it changes sign between corners. There the time constant, 0.1 to 10 ns over the sweep,
is comparable with the soft reset, so the shift depends on how far the kick has decayed when the
soft reset ends. At 100 kOhm the time constant reaches 50 ns with 0.5 pF and 200 ns with 2 pF,
one to four decision periods, so the line lags the search. Four of those twelve runs missed the
trip point, and the figures of the others at 100 kOhm include that lag.

The same target was run again at revision a009474, after the phase drivers were slimmed and the
divider tap raised for energy (section "Energy per decision"), which lets cs_top fall further
in the soft reset.

Source on inp:

| R | C | tt | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|
| 1 kOhm | 0.1 pF | +0.04 | +0.04 | +0.02 | +0.04 (ss_cold) |
| 3 kOhm | 0.1 pF | +0.56 | +0.22 | +0.81 | +0.81 (ff_hot) |
| 10 kOhm | 0.1 pF | +1.21 | +0.33 | +1.90 | +1.90 (ff_hot) |
| 30 kOhm | 0.1 pF | +0.70 | -0.49 | +1.77 | +1.77 (ff_hot) |
| 100 kOhm | 0.1 pF | -2.30 | -3.19 | -1.48 | -3.19 (ss_cold) |
| 1 kOhm | 0.5 pF | +0.00 | +0.00 | +0.00 | +0.00 (ff_hot) |
| 3 kOhm | 0.5 pF | +0.10 | +0.00 | +0.23 | +0.23 (ff_hot) |
| 10 kOhm | 0.5 pF | -0.16 | -0.31 | +0.00 | -0.31 (ss_cold) |
| 30 kOhm | 0.5 pF | -0.83 | -0.89 | -0.74 | -0.89 (ss_cold) |
| 100 kOhm | 0.5 pF | missed | -1.45 | -1.57 | missed (tt) |
| 1 kOhm | 2 pF | -0.19 | -0.06 | -0.23 | -0.23 (ff_hot) |
| 3 kOhm | 2 pF | -0.27 | -0.14 | -0.30 | -0.30 (ff_hot) |
| 10 kOhm | 2 pF | -0.45 | -0.30 | -0.50 | -0.50 (ff_hot) |
| 30 kOhm | 2 pF | -0.61 | -0.41 | -0.69 | -0.69 (ff_hot) |
| 100 kOhm | 2 pF | missed | -0.69 | missed | missed (ff_hot) |

Source on inn:

| R | C | tt | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|
| 1 kOhm | 0.1 pF | -0.08 | -0.03 | -0.04 | -0.08 (tt) |
| 3 kOhm | 0.1 pF | -0.63 | -0.20 | -0.88 | -0.88 (ff_hot) |
| 10 kOhm | 0.1 pF | -1.32 | -0.35 | -2.00 | -2.00 (ff_hot) |
| 30 kOhm | 0.1 pF | -1.00 | +0.26 | -2.03 | -2.03 (ff_hot) |
| 100 kOhm | 0.1 pF | +1.23 | +2.28 | +0.39 | +2.28 (ss_cold) |
| 1 kOhm | 0.5 pF | +0.00 | +0.00 | +0.00 | +0.00 (ff_hot) |
| 3 kOhm | 0.5 pF | -0.16 | +0.00 | -0.24 | -0.24 (ff_hot) |
| 10 kOhm | 0.5 pF | +0.04 | +0.26 | -0.16 | +0.26 (ss_cold) |
| 30 kOhm | 0.5 pF | +0.52 | +0.66 | +0.39 | +0.66 (ss_cold) |
| 100 kOhm | 0.5 pF | +0.64 | +0.71 | +0.60 | +0.71 (ss_cold) |
| 1 kOhm | 2 pF | +0.14 | +0.08 | +0.22 | +0.22 (ff_hot) |
| 3 kOhm | 2 pF | +0.22 | +0.15 | +0.24 | +0.24 (ff_hot) |
| 10 kOhm | 2 pF | +0.33 | +0.26 | +0.39 | +0.39 (ff_hot) |
| 30 kOhm | 2 pF | +0.32 | +0.25 | +0.39 | +0.39 (ff_hot) |
| 100 kOhm | 2 pF | +0.02 | missed | +0.06 | missed (ss_cold) |

The reference trip points are +0.117 mV at tt, +0.081 mV at ss_cold and +0.152 mV at ff_hot.
The shift stays under 0.5 mV at every corner on either input with up to 1 kOhm at 0.1 pF, up to
10 kOhm at 0.5 pF and up to 3 kOhm at 2 pF. At 10 kOhm and 2 pF on inp it reaches 0.50 mV at
ff_hot, against 0.43 mV before, and at 10 kOhm and 0.1 pF the worst grew from 1.58 to 2.00 mV.

The same target was run again at revision 5655bb9, with Min's gates precharged to vpre in the
select gaps. vpre follows inn's source through a line of its own with inn's R and C, so in the
sweep on inn its line is swept as well.

Source on inp:

| R | C | tt | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|
| 1 kOhm | 0.1 pF | +0.08 | +0.07 | +0.08 | +0.08 (tt) |
| 3 kOhm | 0.1 pF | +0.48 | +0.09 | +0.75 | +0.75 (ff_hot) |
| 10 kOhm | 0.1 pF | +0.57 | -0.30 | +1.28 | +1.28 (ff_hot) |
| 30 kOhm | 0.1 pF | -1.62 | -2.66 | -0.72 | -2.66 (ss_cold) |
| 100 kOhm | 0.1 pF | -9.23 | -9.52 | -9.03 | -9.52 (ss_cold) |
| 1 kOhm | 0.5 pF | +0.00 | +0.00 | +0.00 | +0.00 (ff_hot) |
| 3 kOhm | 0.5 pF | -0.04 | -0.14 | +0.08 | -0.14 (ss_cold) |
| 10 kOhm | 0.5 pF | -0.88 | -1.01 | -0.74 | -1.01 (ss_cold) |
| 30 kOhm | 0.5 pF | -2.72 | -2.64 | -2.74 | -2.74 (ff_hot) |
| 100 kOhm | 0.5 pF | missed | -6.18 | -7.08 | missed (tt) |
| 1 kOhm | 2 pF | -0.17 | -0.08 | -0.22 | -0.22 (ff_hot) |
| 3 kOhm | 2 pF | -0.44 | -0.33 | -0.49 | -0.49 (ff_hot) |
| 10 kOhm | 2 pF | -1.00 | -0.81 | -1.10 | -1.10 (ff_hot) |
| 30 kOhm | 2 pF | -2.07 | -1.79 | -2.24 | -2.24 (ff_hot) |
| 100 kOhm | 2 pF | -5.49 | -4.92 | -5.91 | -5.91 (ff_hot) |

Source on inn:

| R | C | tt | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|
| 1 kOhm | 0.1 pF | -0.09 | -0.04 | -0.05 | -0.09 (tt) |
| 3 kOhm | 0.1 pF | -0.53 | -0.11 | -0.76 | -0.76 (ff_hot) |
| 10 kOhm | 0.1 pF | -0.75 | +0.16 | -1.45 | -1.45 (ff_hot) |
| 30 kOhm | 0.1 pF | +0.87 | +1.99 | -0.03 | +1.99 (ss_cold) |
| 100 kOhm | 0.1 pF | +5.77 | +6.28 | +5.34 | +6.28 (ss_cold) |
| 1 kOhm | 0.5 pF | +0.00 | +0.00 | +0.00 | +0.00 (ff_hot) |
| 3 kOhm | 0.5 pF | +0.00 | +0.13 | -0.10 | +0.13 (ss_cold) |
| 10 kOhm | 0.5 pF | +0.72 | +0.89 | +0.61 | +0.89 (ss_cold) |
| 30 kOhm | 0.5 pF | +2.17 | +2.13 | +2.22 | +2.22 (ff_hot) |
| 100 kOhm | 0.5 pF | +4.28 | +3.97 | +4.53 | +4.53 (ff_hot) |
| 1 kOhm | 2 pF | +0.19 | +0.09 | +0.23 | +0.23 (ff_hot) |
| 3 kOhm | 2 pF | +0.41 | +0.30 | +0.44 | +0.44 (ff_hot) |
| 10 kOhm | 2 pF | +0.87 | +0.70 | +0.98 | +0.98 (ff_hot) |
| 30 kOhm | 2 pF | missed | +1.36 | +1.80 | missed (tt) |
| 100 kOhm | 2 pF | +3.43 | +2.97 | +3.73 | +3.73 (ff_hot) |

The reference trip points are -0.117 mV at tt, -0.082 mV at ss_cold and -0.152 mV at ff_hot.
The shift now stays under 0.5 mV at every corner on either input only up to 1 kOhm at 0.1 pF
and up to 3 kOhm at 0.5 pF and at 2 pF. At 10 kOhm and 0.5 pF it reaches -1.01 mV on inp and
+0.89 mV on inn at ss_cold, against -0.31 and +0.26 mV at revision a009474, and at 30 kOhm and
0.5 pF it reaches -2.74 and +2.22 mV. From 0.5 pF up the shift grows nearly in proportion to R
and depends little on C, as a steady current from the comparator into the line would make it,
the line then sitting above its source by that current times R. A shift of -0.88 mV at 10 kOhm
against 1 kOhm at tt asks for about 0.1 uA. The charge that vpre delivers to each input in every
decision (section "Charge between the inputs") is such a current, but at vcm 0.3 V it comes to
only 37 to 56 nA, about half of that, so it does not explain the whole shift. Two searches
missed the trip point, at 100 kOhm and 0.5 pF on inp and at 30 kOhm and 2 pF on inn, both at tt.

### Kick on the inputs

Run: `make input-kick` at revision 4b34492, records/input_kick.sp, every corner and both window
ends, with inp 2 mV above inn and both inputs through 10 kOhm, then through 1 kOhm, each with
0.5 pF. Meters at the pins take the current that the comparator draws. The figures are taken
over one decision after the lead-in, from the start of one soft reset to the start of the next.
Each cell gives inp, then inn. The error is the pin less its source, in mV. The pushed charge
is all the charge that leaves the pin in the decision, in fC, and it flows back within the same
decision.

| Corner | vcm | Source | Highest error | Lowest error | Error at the end of the soft reset | Error at the latch | Pushed charge |
|---|---|---|---|---|---|---|---|
| tt | 0.15 V | 10 kOhm | +17.7, +17.8 | -4.7, -4.8 | -0.85, -0.87 | -0.050, -0.105 | 13.3, 13.7 |
| tt | 0.45 V | 10 kOhm | +10.5, +10.1 | -4.0, -4.1 | -0.64, -0.65 | -0.050, -0.105 | 8.9, 9.1 |
| ss_cold | 0.15 V | 10 kOhm | +10.3, +10.1 | -3.8, -4.0 | -0.60, -0.62 | -0.047, -0.095 | 8.7, 8.9 |
| ss_cold | 0.45 V | 10 kOhm | +4.6, +4.3 | -3.0, -3.2 | -0.28, -0.30 | -0.043, -0.089 | 5.4, 5.5 |
| ff_hot | 0.15 V | 10 kOhm | +25.6, +25.6 | -5.5, -5.6 | -1.11, -1.12 | -0.055, -0.115 | 18.2, 18.5 |
| ff_hot | 0.45 V | 10 kOhm | +17.2, +16.9 | -4.8, -5.0 | -0.86, -0.86 | -0.054, -0.114 | 13.1, 13.3 |
| tt | 0.15 V | 1 kOhm | +12.3, +12.2 | -3.3, -3.4 | -0.07, -0.07 | -0.003, -0.007 | 13.6, 13.9 |
| tt | 0.45 V | 1 kOhm | +6.8, +6.6 | -2.9, -3.0 | -0.07, -0.07 | -0.003, -0.007 | 9.1, 9.2 |
| ss_cold | 0.15 V | 1 kOhm | +6.7, +6.5 | -2.6, -2.7 | -0.07, -0.06 | -0.002, -0.007 | 8.9, 9.1 |
| ss_cold | 0.45 V | 1 kOhm | +2.3, +2.2 | -2.3, -2.3 | -0.06, -0.06 | -0.002, -0.006 | 5.5, 5.6 |
| ff_hot | 0.15 V | 1 kOhm | +18.5, +18.5 | -4.6, -4.8 | -0.08, -0.08 | -0.003, -0.008 | 18.4, 18.8 |
| ff_hot | 0.45 V | 1 kOhm | +12.2, +11.9 | -3.5, -3.6 | -0.08, -0.08 | -0.003, -0.008 | 13.3, 13.5 |

The highest error is the kick at the start of the soft reset, 0.4 to 1.2 ns after cs_reset
falls, when the release switch hands the gate's charge back to the other input and cs_top
falls. It is largest at ff_hot and vcm 0.15 V, where cs_top falls furthest. The lowest comes 0.3
to 0.6 ns after out_reset falls, when the gates change over to their own inputs, and through
10 kOhm it has decayed to -0.04 to -0.12 mV by the latch (the times are those that ngspice gives
with each extreme in the logs of the 10 kOhm runs). The pushed charge hardly depends on the source, so it is the
comparator's own. Through 10 kOhm the error at the end of the soft reset is -0.28 to -1.12 mV,
alike on both inputs, and through 1 kOhm it is -0.06 to -0.08 mV.

The same target was run again at revision a009474, with the slimmed phase drivers and the
divider tapped at 636/637 of vdd (section "Energy per decision").

| Corner | vcm | Source | Highest error | Lowest error | Error at the end of the soft reset | Error at the latch | Pushed charge |
|---|---|---|---|---|---|---|---|
| tt | 0.15 V | 10 kOhm | +19.9, +20.1 | -3.8, -3.9 | -1.18, -1.21 | -0.052, -0.107 | 14.3, 14.8 |
| tt | 0.45 V | 10 kOhm | +11.7, +11.3 | -3.2, -3.4 | -0.93, -0.95 | -0.051, -0.106 | 9.5, 9.7 |
| ss_cold | 0.15 V | 10 kOhm | +11.9, +11.9 | -3.1, -3.2 | -1.39, -1.45 | -0.046, -0.095 | 9.5, 9.8 |
| ss_cold | 0.45 V | 10 kOhm | +5.4, +5.1 | -2.6, -2.7 | -1.01, -1.06 | -0.043, -0.090 | 5.8, 6.0 |
| ff_hot | 0.15 V | 10 kOhm | +27.8, +27.9 | -4.5, -4.6 | -1.25, -1.27 | -0.064, -0.125 | 19.1, 19.4 |
| ff_hot | 0.45 V | 10 kOhm | +18.7, +18.5 | -3.9, -4.0 | -0.96, -0.97 | -0.063, -0.124 | 13.7, 14.0 |
| tt | 0.15 V | 1 kOhm | +13.9, +13.9 | -3.5, -3.8 | -0.33, -0.34 | -0.003, -0.008 | 14.6, 15.0 |
| tt | 0.45 V | 1 kOhm | +7.8, +7.5 | -2.6, -2.7 | -0.32, -0.33 | -0.003, -0.008 | 9.7, 9.8 |
| ss_cold | 0.15 V | 1 kOhm | +7.9, +7.8 | -2.4, -2.5 | -0.79, -0.82 | +0.000, -0.004 | 9.7, 10.0 |
| ss_cold | 0.45 V | 1 kOhm | +2.8, +2.8 | -2.2, -2.3 | -0.70, -0.73 | -0.000, -0.004 | 6.0, 6.1 |
| ff_hot | 0.15 V | 1 kOhm | +20.2, +20.2 | -5.2, -5.5 | -0.15, -0.15 | -0.012, -0.018 | 19.3, 19.7 |
| ff_hot | 0.45 V | 1 kOhm | +13.4, +13.2 | -3.0, -3.2 | -0.15, -0.15 | -0.012, -0.018 | 13.9, 14.2 |

The higher reset level lets cs_top fall further, so the peak and the pushed charge grew by
about a tenth. The error at the end of the soft reset is read where out_reset crosses vdd/2 at
the pin. In the slimmed drivers sel_other follows own_input through one stage, so it is already
falling there, and through 1 kOhm the error of -0.15 to -0.82 mV is the charge of that edge on
its way out, not charge left from the soft reset. The trip shifts of the section before were
run again on the same revision.

The same target was run again at revision 5655bb9, with Min's gates precharged to vpre in the
select gaps. vpre follows inn's source through a line of its own with the same resistance and
0.5 pF, and its current is not metered.

| Corner | vcm | Source | Highest error | Lowest error | Error at the end of the soft reset | Error at the latch | Pushed charge |
|---|---|---|---|---|---|---|---|
| tt | 0.15 V | 10 kOhm | +22.1, +22.3 | -3.7, -3.9 | -1.01, -1.05 | -0.047, -0.103 | 15.8, 16.1 |
| tt | 0.45 V | 10 kOhm | +13.9, +13.6 | -3.1, -3.3 | -0.75, -0.78 | -0.042, -0.099 | 11.2, 11.2 |
| ss_cold | 0.15 V | 10 kOhm | +13.9, +13.8 | -2.9, -3.1 | -1.14, -1.20 | -0.040, -0.090 | 10.8, 10.9 |
| ss_cold | 0.45 V | 10 kOhm | +7.3, +7.0 | -2.4, -2.7 | -0.69, -0.76 | -0.035, -0.084 | 7.3, 7.2 |
| ff_hot | 0.15 V | 10 kOhm | +30.1, +30.2 | -4.4, -4.6 | -1.10, -1.13 | -0.057, -0.119 | 20.7, 20.9 |
| ff_hot | 0.45 V | 10 kOhm | +21.0, +20.7 | -3.7, -3.9 | -0.80, -0.83 | -0.052, -0.115 | 15.6, 15.6 |
| tt | 0.15 V | 1 kOhm | +15.0, +15.1 | -3.1, -3.4 | -0.49, -0.50 | -0.003, -0.008 | 16.2, 16.5 |
| tt | 0.45 V | 1 kOhm | +8.8, +8.6 | -2.5, -2.6 | -0.47, -0.48 | -0.003, -0.008 | 11.6, 11.5 |
| ss_cold | 0.15 V | 1 kOhm | +8.9, +8.8 | -2.3, -2.5 | -0.84, -0.86 | -0.001, -0.005 | 11.2, 11.3 |
| ss_cold | 0.45 V | 1 kOhm | +3.6, +3.4 | -2.0, -2.1 | -0.72, -0.75 | -0.001, -0.005 | 7.6, 7.5 |
| ff_hot | 0.15 V | 1 kOhm | +21.4, +21.4 | -4.8, -5.0 | -0.36, -0.36 | -0.009, -0.014 | 21.1, 21.3 |
| ff_hot | 0.45 V | 1 kOhm | +14.6, +14.3 | -3.0, -3.1 | -0.35, -0.36 | -0.009, -0.015 | 15.9, 15.9 |

Against revision a009474 the peak grew by 0.6 to 2.3 mV and the pushed charge by 1.1 to 2.0 fC,
to +30.2 mV and 21.3 fC at ff_hot and vcm 0.15 V. Through 10 kOhm the error at the end of the
soft reset is -0.69 to -1.20 mV (-0.93 to -1.45 mV before), and through 1 kOhm -0.35 to
-0.86 mV (-0.15 to -0.82 mV before). The error at the latch moved by at most 0.011 mV. The two
inputs agree within 0.3 mV of peak and 0.07 mV of error at the end of the soft reset, so for
equal sources the kick cancels as common mode.

### Charge between the inputs

Run: the third command of `make input-kick`, at vcm 0.3 V with inn held there through 1 kOhm
and inp at 0.15 V to 0.45 V through 10 kOhm, 0.5 pF each, every corner. The net charge is the
charge into each pin over the whole decision, in fC, and the amplify charge is the charge into
inn over ticks 3 to 6. The errors are those of inn, in mV.

| Corner | inp - inn | Net charge into inp | Net charge into inn | Amplify charge into inn | Pushed charge of inn | inn error at the end of the soft reset | inn error at the latch |
|---|---|---|---|---|---|---|---|
| tt | -150 mV | -5.92 | +5.94 | +3.89 | 10.1 | -0.071 | -0.0021 |
| tt | -75 mV | -3.03 | +3.06 | +2.46 | 10.2 | -0.071 | -0.0042 |
| tt | 0 | -0.21 | +0.24 | +1.07 | 11.2 | -0.071 | -0.0073 |
| tt | +75 mV | +2.55 | -2.52 | -0.25 | 14.1 | -0.071 | -0.0096 |
| tt | +150 mV | +5.28 | -5.25 | -1.53 | 17.1 | -0.071 | -0.0106 |
| ss_cold | -150 mV | -6.08 | +6.10 | +3.83 | 6.3 | -0.061 | -0.0004 |
| ss_cold | -75 mV | -3.05 | +3.08 | +2.38 | 6.5 | -0.062 | -0.0032 |
| ss_cold | 0 | -0.18 | +0.20 | +0.96 | 7.0 | -0.062 | -0.0065 |
| ss_cold | +75 mV | +2.62 | -2.60 | -0.37 | 10.1 | -0.062 | -0.0090 |
| ss_cold | +150 mV | +5.42 | -5.40 | -1.72 | 13.1 | -0.062 | -0.0019 |
| ff_hot | -150 mV | -5.87 | +5.89 | +3.95 | 14.3 | -0.078 | -0.0031 |
| ff_hot | -75 mV | -3.02 | +3.04 | +2.54 | 14.5 | -0.079 | -0.0055 |
| ff_hot | 0 | -0.24 | +0.26 | +1.17 | 15.9 | -0.079 | -0.0084 |
| ff_hot | +75 mV | +2.49 | -2.47 | -0.14 | 18.8 | -0.079 | -0.0105 |
| ff_hot | +150 mV | +5.20 | -5.17 | -1.42 | 21.8 | -0.079 | -0.0112 |

The net charge flows from the higher input to the lower one through the comparator, as through
a switched capacitor. Between -150 mV and +150 mV it is 37.3 fC a volt a decision at tt, 38.3
at ss_cold and 36.9 at ff_hot, which at 20 MS/s is a conductance of 0.74 to 0.77 uA/V (about
1.3 MOhm) between inp and inn. With equal inputs about 0.2 fC a decision still flows from inn
to inp. The errors of inn through 1 kOhm move by under 0.011 mV over the sweep.

At revision a009474 the same sweep gave 37.6 fC a volt at tt, 38.9 at ss_cold and 37.2 at
ff_hot (0.74 to 0.78 uA/V), from net charges into inp of -5.95 to +5.33 fC at tt, -6.14 to
+5.53 fC at ss_cold and -5.91 to +5.24 fC at ff_hot.

At revision 5655bb9, with Min's gates precharged to vpre in the select gaps, the same command
gave these figures. vpre follows inn's source through 1 kOhm and 0.5 pF of its own, and its
current is not metered.

| Corner | inp - inn | Net charge into inp | Net charge into inn | Amplify charge into inn | Pushed charge of inn | inn error at the end of the soft reset | inn error at the latch |
|---|---|---|---|---|---|---|---|
| tt | -150 mV | -9.34 | -2.37 | +0.33 | 13.8 | -0.493 | -0.0022 |
| tt | -75 mV | -5.88 | -2.28 | +0.34 | 13.8 | -0.493 | -0.0045 |
| tt | 0 | -2.63 | -2.04 | +0.46 | 13.6 | -0.493 | -0.0077 |
| tt | +75 mV | +0.48 | -1.71 | +0.68 | 13.6 | -0.494 | -0.0100 |
| tt | +150 mV | +3.55 | -1.37 | +0.98 | 13.5 | -0.494 | -0.0109 |
| ss_cold | -150 mV | -9.10 | -2.16 | +0.06 | 9.3 | -0.817 | +0.0012 |
| ss_cold | -75 mV | -5.68 | -2.12 | +0.07 | 9.3 | -0.818 | -0.0014 |
| ss_cold | 0 | -2.40 | -1.86 | +0.18 | 9.3 | -0.819 | -0.0048 |
| ss_cold | +75 mV | +0.80 | -1.52 | +0.40 | 9.2 | -0.820 | -0.0072 |
| ss_cold | +150 mV | +4.02 | -1.25 | +0.62 | 9.2 | -0.822 | -0.0003 |
| ff_hot | -150 mV | -9.90 | -2.45 | +0.50 | 18.6 | -0.361 | -0.0090 |
| ff_hot | -75 mV | -6.16 | -2.37 | +0.52 | 18.6 | -0.362 | -0.0115 |
| ff_hot | 0 | -2.82 | -2.16 | +0.62 | 18.6 | -0.362 | -0.0145 |
| ff_hot | +75 mV | +0.31 | -1.87 | +0.82 | 18.6 | -0.362 | -0.0166 |
| ff_hot | +150 mV | +3.36 | -1.56 | +1.09 | 18.6 | -0.362 | -0.0174 |

The charge no longer flows between the inputs. Between -150 mV and +150 mV the net charge into
inn moves by only 3.4 fC a volt a decision at tt, 3.1 at ss_cold and 3.0 at ff_hot (0.06 to
0.07 uA/V at 20 MS/s, against 0.74 to 0.78 uA/V before), while that into inp moves by 43.0,
43.7 and 44.2 fC a volt. The charge that follows the pixel now goes to vpre. With equal inputs
each input now receives 1.9 to 2.8 fC a decision from the comparator (37 to 56 nA at 20 MS/s),
where about 0.2 fC flowed from inn to inp before. The inputs reach nothing but Min's gates
through switches, so that charge comes from vpre. inn's error
through 1 kOhm still moves by under 0.011 mV over the sweep.

### Input steps

Run: `make input-steps` at revision 04bbf6f (first command), records/input_steps.sp at every
corner, through 10 kOhm and 0.5 pF on each input. One input (side 1 steps inp, side -1 steps
inn) alternates between 0.15 V plus the step and 0.15 V less 1 mV, each level held for one
decision and changed 1 ns after latch rises, while the other input holds 0.15 V. Every decision
at the small level follows a step and has the sign that an unsettled step would spoil. The
settling error is that of the stepped input in the first small decision, against its final
level, in mV.

| Corner | Stepped input | Step | Correct | Small decisions correct | Error at the start of the soft reset | Error at its end | Error at the latch |
|---|---|---|---|---|---|---|---|
| tt | inp | 30 mV | 20 of 20 | 10 of 10 | +3.3 | -0.57 | -0.048 |
| tt | inp | 100 mV | 10 of 20 | 0 of 10 | +10.3 | +0.08 | -0.042 |
| tt | inp | 300 mV | 10 of 20 | 0 of 10 | +30.1 | +1.88 | -0.026 |
| tt | inn | 30 mV | 20 of 20 | 10 of 10 | +3.2 | -0.58 | -0.103 |
| tt | inn | 100 mV | 10 of 20 | 0 of 10 | +10.2 | +0.06 | -0.097 |
| tt | inn | 300 mV | 10 of 20 | 0 of 10 | +30.0 | +1.84 | -0.082 |
| ss_cold | inp | 30 mV | 20 of 20 | 10 of 10 | +3.1 | -0.33 | -0.044 |
| ss_cold | inp | 100 mV | 10 of 20 | 0 of 10 | +10.0 | +0.31 | -0.038 |
| ss_cold | inp | 300 mV | 10 of 20 | 0 of 10 | +29.5 | +1.96 | -0.023 |
| ss_cold | inn | 30 mV | 20 of 20 | 10 of 10 | +3.0 | -0.34 | -0.092 |
| ss_cold | inn | 100 mV | 10 of 20 | 0 of 10 | +9.9 | +0.29 | -0.087 |
| ss_cold | inn | 300 mV | 10 of 20 | 0 of 10 | +29.4 | +1.92 | -0.073 |
| ff_hot | inp | 30 mV | 20 of 20 | 10 of 10 | +3.5 | -0.82 | -0.052 |
| ff_hot | inp | 100 mV | 10 of 20 | 0 of 10 | +10.5 | -0.17 | -0.046 |
| ff_hot | inp | 300 mV | 10 of 20 | 0 of 10 | +30.5 | +1.62 | -0.030 |
| ff_hot | inn | 30 mV | 20 of 20 | 10 of 10 | +3.3 | -0.83 | -0.112 |
| ff_hot | inn | 100 mV | 10 of 20 | 0 of 10 | +10.4 | -0.18 | -0.107 |
| ff_hot | inn | 300 mV | 10 of 20 | 0 of 10 | +30.4 | +1.60 | -0.091 |

With 30 mV steps every decision was correct at every corner, and with 100 mV and 300 mV steps
every small decision was wrong, on either input. The error at the end of the soft reset does not
order the cases (-0.83 mV with 30 mV steps, -0.17 mV with 100 mV steps at ff_hot), because the
soft reset integrates the other input's level over its two ticks. The error at its start does:
3.0 to 3.5 mV left every decision right and 9.9 to 10.5 mV spoiled every one.

Run: the second command of `make input-steps`, at revision d3a1fb8, with 300 mV steps on inp
through 1 kOhm or 3 kOhm and 0.5 pF, and inn through 1 kOhm or 3 kOhm, at every corner. Errors
are in mV.

| Corner | inp source | Correct, every inn source | Error at the start of the soft reset | Error at its end | Error at the latch |
|---|---|---|---|---|---|
| tt | 1 kOhm | 20 of 20 | -0.037 | -0.075 | -0.0027 |
| tt | 3 kOhm | 20 of 20 | +0.184 | -0.265 | -0.0080 |
| ss_cold | 1 kOhm | 20 of 20 | -0.030 | -0.065 | -0.0024 |
| ss_cold | 3 kOhm | 20 of 20 | +0.169 | -0.231 | -0.0078 |
| ff_hot | 1 kOhm | 20 of 20 | -0.037 | -0.084 | -0.0032 |
| ff_hot | 3 kOhm | 20 of 20 | +0.190 | -0.301 | -0.0084 |

Every decision was correct through 1 kOhm and 3 kOhm whatever the source on inn. The errors
are those with inn at 1 kOhm, and inn at 3 kOhm moved none of them by more than 0.001 mV.

### Reset of the ramp

Run: `make ramp-reset` at revision 04bbf6f, records/input_steps.sp with side -1 and low = 20.
inn sits 300 mV above inp through the lead-in and one counted decision, as at the top of a ramp,
then steps back 1 mV under inp and holds there for 19 decisions. inp holds 0.15 V through
10 kOhm and 0.5 pF, and inn has 10 kOhm or 1 kOhm with 0.5 pF.

| Corner | inn source | Correct of 20 | Wrong decisions after the step | Error of inn at the start of the first soft reset |
|---|---|---|---|---|
| tt | 10 kOhm | 19 | 1 | +30.04 mV |
| tt | 1 kOhm | 20 | 0 | -0.04 mV |
| ss_cold | 10 kOhm | 19 | 1 | +29.39 mV |
| ss_cold | 1 kOhm | 20 | 0 | -0.04 mV |
| ff_hot | 10 kOhm | 19 | 1 | +30.39 mV |
| ff_hot | 1 kOhm | 20 | 0 | -0.04 mV |

Through 10 kOhm only the first decision after the step was wrong, and through 1 kOhm none was.

### Phase pins

Run: `make phase-pins` at revision 4b34492, records/phase_pins.sp at every corner and both window
ends. Each phase runs from its sky130_fd_sc_hd__buf_2 through a 0 V meter to its pin
(records/phase_lines.inc, with no line resistance or capacitance). The capacitance is the
charge that enters the pin in one decision, taken between the middles of two amplify phases so
that every edge falls inside, divided by vdd. It includes the Miller charge of the first
stage of phase_drivers. The edges are the 10 to 90 % rise and fall times at the pin, in ps.

| Corner | vcm | cs_reset (fF) | out_reset (fF) | transfer (fF) | own_input (fF) | latch (fF) | cs_reset edges | latch edges |
|---|---|---|---|---|---|---|---|---|
| tt | 0.15 V | 2.92 | 1.79 | 1.79 | 1.79 | 5.08 | 33, 29 | 49, 35 |
| tt | 0.45 V | 2.92 | 1.79 | 1.79 | 1.79 | 5.08 | 33, 29 | 49, 35 |
| ss_cold | 0.15 V | 2.91 | 1.81 | 1.81 | 1.81 | 4.98 | 47, 40 | 71, 48 |
| ss_cold | 0.45 V | 2.92 | 1.81 | 1.81 | 1.81 | 4.98 | 47, 40 | 71, 48 |
| ff_hot | 0.15 V | 2.95 | 1.81 | 1.81 | 1.81 | 5.19 | 31, 25 | 45, 31 |
| ff_hot | 0.45 V | 2.95 | 1.81 | 1.81 | 1.81 | 5.19 | 31, 25 | 45, 31 |

The input common mode does not move the capacitances. out_reset, transfer and own_input load
their buffers alike, and their edges lie between those of cs_reset and latch.

The same target was run again at revision a009474, after the phase drivers were slimmed for
energy (section "Energy per decision"). own_input now drives sel_other in one stage, and the
latch_b pull-up is narrower.

| Corner | vcm | cs_reset (fF) | out_reset (fF) | transfer (fF) | own_input (fF) | latch (fF) | own_input edges | latch edges |
|---|---|---|---|---|---|---|---|---|
| tt | 0.15 V | 2.87 | 1.78 | 1.78 | 5.18 | 3.76 | 46, 34 | 41, 31 |
| tt | 0.45 V | 2.87 | 1.78 | 1.78 | 5.18 | 3.76 | 46, 34 | 41, 31 |
| ss_cold | 0.15 V | 2.87 | 1.81 | 1.81 | 5.07 | 3.76 | 66, 46 | 59, 42 |
| ss_cold | 0.45 V | 2.87 | 1.81 | 1.81 | 5.07 | 3.76 | 66, 46 | 59, 42 |
| ff_hot | 0.15 V | 2.91 | 1.81 | 1.81 | 5.30 | 3.80 | 42, 30 | 37, 27 |
| ff_hot | 0.45 V | 2.91 | 1.81 | 1.81 | 5.30 | 3.80 | 42, 30 | 37, 27 |

The same target was run again at revision 5655bb9, which adds the gate precharge and reworks
the select timing in phase_drivers. own_input now drives only minimum-length gates there, where
at revision a009474 it also drove a 0.5 um long PMOS and a 0.3 um long NMOS.

| Corner | vcm | cs_reset (fF) | out_reset (fF) | transfer (fF) | own_input (fF) | latch (fF) | own_input edges | latch edges |
|---|---|---|---|---|---|---|---|---|
| tt | 0.15 V | 2.81 | 1.78 | 1.78 | 3.72 | 3.76 | 38, 31 | 40, 31 |
| tt | 0.45 V | 2.81 | 1.78 | 1.78 | 3.72 | 3.76 | 38, 31 | 40, 31 |
| ss_cold | 0.15 V | 2.81 | 1.81 | 1.81 | 3.69 | 3.75 | 54, 42 | 58, 42 |
| ss_cold | 0.45 V | 2.81 | 1.81 | 1.81 | 3.69 | 3.75 | 54, 42 | 58, 42 |
| ff_hot | 0.15 V | 2.84 | 1.81 | 1.81 | 3.78 | 3.80 | 35, 27 | 37, 27 |
| ff_hot | 0.45 V | 2.84 | 1.81 | 1.81 | 3.78 | 3.80 | 35, 27 | 37, 27 |

own_input now presents 3.7 to 3.8 fF against 5.1 to 5.3 fF, and its edges are 12 ps faster at
ss_cold. cs_reset lost 0.06 fF, and the other pins moved by at most 0.01 fF. The five pins
together present 13.8 to 14.0 fF, against 15.3 to 15.6 fF at revision a009474. The edges of
cs_reset, out_reset and transfer did not change (47 and 40 ps, 39 and 37 ps at ss_cold).

The edge sweep below was not run again.

Run: `make phase-edges` at revision 04bbf6f. It copies the gain and delay decks into
build/records/phase_edges/ with the phase lines of records/phase_lines.inc put between the
sequencer's buffers and the pins, each line with 100 fF (cphase) at the pin and the same series
resistance redge, and runs the phase-pin deck with the same lines for the edges. Every run is
at ss_cold, where the gain and delay rows have the least margin. The edges are those of latch at
vcm 0.45 V (the other pins' lie within 0.15 ns of them). The gain is at vcm 0.45 V, and the
delay is the slowest of the four output edges over both window ends.

| redge | Rise at the pins | Fall at the pins | Gain at 0.5 mV | Gain at 2 mV | Delay, latch to out |
|---|---|---|---|---|---|
| 1 Ohm | 1.31 ns | 0.41 ns | 4.10 | 3.92 | 1.79 ns |
| 2 kOhm | 1.56 ns | 0.71 ns | 4.16 | 3.95 | 1.81 ns |
| 5 kOhm | 2.05 ns | 1.36 ns | 4.35 | 4.01 | 1.86 ns |
| 10 kOhm | 3.05 ns | 2.49 ns | 5.14 | 4.21 | 1.92 ns |
| 20 kOhm | 5.28 ns | 4.78 ns | 10.11 | 4.78 | 2.14 ns |

The buf_2 of the benches alone gives a 1.31 ns rise into 100 fF at ss_cold. Both rows hold over
the whole sweep, with at least 3.92 V/V against 3 V/V and at most 2.14 ns against 3 ns. The
delay grows by 0.35 ns from the fastest to the slowest edge. The gain at 0.5 mV lies 1.3 %
above that at 2 mV with the bench's own drive (4.02 and 3.97 in the CI run), and 4.6 %, 5.3 %, 8.5 %,
22 % and 112 % above it at the five edges of the sweep. The gain bench samples vout when latch crosses
half of vdd, and latch_b's inverter in phase_drivers switches before a slow edge gets there, so
the StrongARM has begun to regenerate at the sample. From about 2 ns on the gain figure
therefore overstates the preamp's gain, and the sweep shows only that no edge up to 5 ns breaks
the phases.

## Row shift through the shared ramp

Every column's inn hangs on the one ramp line, and each decision moves charge between a
column's inputs (section "Charge between the inputs"), so the rest of a row moves the ramp
that each column converts against. These records measure that shift and the load that inn puts
on the line. `make row-records` runs them all on the extracted core (qcc_pair and sa_latch from
their layouts, the other blocks from their schematics), without mismatch, and `python3
scripts/row_ramp.py` reads the runs and writes the tables to build/records/row_ramp.md. It
fails on a missing or unreadable figure, a missed trip search, or a row shift that moves by
5 uV or more under the tight tolerances.

### Row testbench

Run: `make row-records` at revision e11eb58, records/row_ramp.sp. One other column stands for
the rest of the row, as in the datasheet's section "Ramp buffer". The inn pins of both
comparators sit on one ramp node, fed from the ramp source through rramp = N*R_b, with cramp =
C_L/N to ground, so that the other column carries the whole row's charge into the node with the
row's own time constant R_b*C_L. The records take N = 1000 columns, R_b = 2 Ohm, 2.1 Ohm and
10 Ohm, and C_L = 500 pF, which is 0.5 pF a column and a time constant of 1 to 5 ns. The node
also carries the two comparators' own inn, 15 to 36 fF each (section "Load of inn on the
ramp" below). Each pixel line has 10 kOhm and 0.5 pF. The node takes the kick of both
comparators on the capacitance of one column, twice the kick of a real uniform row. The trip
point of the uniform row includes it, and the row shift, the difference of two trip points on
the same node, takes it out to first order.

The ramp source holds one end of the window (vcm, 0.15 V or 0.45 V), and the trip search moves
the pixel of the column under test. The ramp is held rather than searched, so that the ramp
node carries nothing but the two columns' charge, and the other column stays exactly 0.3 V
from the ramp, as a bright row is when a dark pixel converts. A 10-bit ramp over the window
moves 293 uV a decision, slowly enough for a held ramp to stand for it. Each run holds two
searches. In the first, the other column's pixel sits at vcm with the pixel under test, a
uniform row. The search starts at 4 mV steps and ends after 17 steps at 1.1 uV. The other
column's pixel then steps to the other end of the window, and after 8 decisions a second
search of 16 steps, from 2 mV down to 0.56 uV, adds to the first. The row shift is the second
trip point less the first, in uV of inp - inn at the sources. Each search averages four
decisions at its last step and voids the run unless they straddle the trip point. With a first
step of 10 uV, which cannot reach the trip point (`signoff sim build/records/row_ramp/row.toml
row_ramp --corner tt --at vcm=0.15 --at rramp=2k --at cramp=0.5p --at first_step=10u`), the run
printed "search 0 did not converge" and `signoff sim` exited 1. The run also prints the ramp node's mean level over the four
decisions of each search and the charge that the other column gives the node each decision.

| N*R_b | Pixel under test | Other column | tt | ss_cold | ff_hot | Worst |
|---|---|---|---|---|---|---|
| 2 kOhm | 0.15 V | 0.45 V | +216.9 | +261.1 | +216.5 | +261.1 (ss_cold) |
| 2 kOhm | 0.45 V | 0.15 V | -238.1 | -307.0 | -225.4 | -307.0 (ss_cold) |
| 2.1 kOhm | 0.15 V | 0.45 V | +231.5 | +273.2 | +225.4 | +273.2 (ss_cold) |
| 2.1 kOhm | 0.45 V | 0.15 V | -248.1 | -323.2 | -242.0 | -323.2 (ss_cold) |
| 10 kOhm | 0.15 V | 0.45 V | +1388.2 | +1704.0 | +1334.6 | +1704.0 (ss_cold) |
| 10 kOhm | 0.45 V | 0.15 V | -1520.7 | -2021.9 | -1448.5 | -2021.9 (ss_cold) |

At 2 kOhm the row shift is 217 to 307 uV, 9 to 13 times the 23 uV that a static row error may
reach, so the target is not met on this design. The shift has the sign of the row, so a dark
pixel in a bright row converts as if it sat nearer the row's level, and it grows nearly in
proportion to N*R_b (1.33 to 2.02 mV at 10 kOhm).

| N*R_b | Pixel under test | Corner | Trip point, uniform row (uV) | Ramp shift (uV) | Row shift over ramp shift | Other column's charge (fC) | Its charge over 0.3 V (fC/V) |
|---|---|---|---|---|---|---|---|
| 2 kOhm | 0.15 V | tt | -456.7 | +467.1 | 0.46 | +11.46 | 38.9 |
| 2 kOhm | 0.15 V | ss_cold | -338.8 | +504.5 | 0.52 | +12.41 | 42.0 |
| 2 kOhm | 0.15 V | ff_hot | -462.9 | +470.1 | 0.46 | +11.51 | 39.1 |
| 2 kOhm | 0.45 V | tt | -295.9 | -481.5 | 0.49 | -12.24 | 40.1 |
| 2 kOhm | 0.45 V | ss_cold | -264.2 | -522.1 | 0.59 | -13.21 | 43.5 |
| 2 kOhm | 0.45 V | ff_hot | -311.7 | -479.1 | 0.47 | -12.19 | 39.9 |
| 10 kOhm | 0.15 V | tt | -109.5 | +2345.2 | 0.59 | +11.50 | 38.9 |
| 10 kOhm | 0.15 V | ss_cold | +201.1 | +2533.5 | 0.67 | +12.44 | 42.0 |
| 10 kOhm | 0.15 V | ff_hot | -311.7 | +2358.8 | 0.57 | +11.56 | 39.1 |
| 10 kOhm | 0.45 V | tt | +271.6 | -2418.1 | 0.63 | -12.21 | 40.1 |
| 10 kOhm | 0.45 V | ss_cold | +361.4 | -2623.2 | 0.77 | -13.19 | 43.5 |
| 10 kOhm | 0.45 V | ff_hot | +158.4 | -2404.6 | 0.60 | -12.16 | 39.9 |

The ramp shift is the change of the ramp node's mean level. It equals N*R_b times the change of
the other column's charge at 20 MS/s (2 kOhm times 11.67 fC at 20 MS/s is 467 uV at tt and
0.15 V), so the other column carries the charge of a whole bright row. Its charge slope over
the whole window, 38.9 to 43.5 fC a volt, is a little larger than the 37 to 39 fC of the section
"Charge between the inputs", which swept only 0.15 V either side of 0.3 V. The trip point
follows 0.46 to 0.59 of the ramp shift at 2 kOhm, because the charge flows in parts of the
decision in which the column under test is less sensitive to inn, and the fraction grows with
the time constant, to 0.77 at 10 kOhm (5 ns) at ss_cold. The trip point of the uniform row is
the offset that the common kick causes when the ramp and the pixel have different sources,
alike in every column of a uniform row.

Run: the target row-line of the same command, at tt and 2 kOhm with the line capacitance a
column swept. The lightest point, 0.04 pF with up to 70 fF of the two comparators' inn beside
it, comes nearest a bare line, which carries about 40 fF a column of metal and inn (datasheet,
section "Ramp buffer").

| Line C a column | Row shift, pixel 0.15 V (uV) | Row shift, pixel 0.45 V (uV) | Ramp shift (uV) | Trip point, uniform row, 0.15 V and 0.45 V (uV) |
|---|---|---|---|---|
| 0.04 pF | +196.9 | -240.1 | +467.1, -481.3 | -983.0, -546.0 |
| 0.1 pF | +207.3 | -245.4 | +467.2, -481.5 | -940.3, -494.8 |
| 0.5 pF | +216.9 | -238.1 | +467.1, -481.5 | -456.7, -295.9 |
| 2 pF | +239.1 | -261.1 | +467.3, -481.7 | +91.3, -99.1 |

The line capacitance moves the row shift by at most 42 uV over a fiftyfold range, while the
ramp shift stays the same, so the charge between the inputs sets the row shift and the common
kick only adds to it. The kick does set the trip point of a uniform row, which moves by about
1 mV over the sweep.

### Tolerances of the row testbench

The testbench first ran at reltol 1e-5, chgtol 1e-16 and a 50 ps step limit. At revision
982f67e, `make row-records` compared it at 2 kOhm with runs at reltol 1e-6, chgtol 1e-17 and a
10 ps step limit. The row shift moved by +0.0, +1.2 and -7.5 uV at tt, ss_cold and ff_hot with
the pixel at 0.15 V, and by -0.0, +0.4 and -0.2 uV at 0.45 V. The point at ff_hot and 0.15 V
was then run with one tolerance tightened at a time (`signoff sim
build/records/row_ramp/row.toml row_ramp --corner ff_hot --at vcm=0.15 --at rramp=2k --at
cramp=0.5p` with `--at reltol=1e-6`, or with `--at chgtol=1e-17 --at maxstep=10p`, and with all
three at reltol 1e-7, chgtol 1e-17 and 10 ps, on the deck of that revision). All three gave
+216.52 uV against +224.0 uV at the testbench's tolerances.

The testbench now runs at reltol 1e-6, chgtol 1e-16 and a 50 ps step limit, with minbreak 1e-15
and a 5 ps print step (revision e11eb58). The target row-tight of `make row-records` runs it at
2 kOhm with reltol 1e-7, chgtol 1e-17 and a 10 ps step limit at every corner and both window
ends, and the script compares each run with the run of the target row-shift at the same point.

| Corner | Pixel under test | Row shift, testbench (uV) | Row shift, tight (uV) | Change (uV) |
|---|---|---|---|---|
| tt | 0.15 V | +216.9 | +216.9 | +0.0 |
| ss_cold | 0.15 V | +261.1 | +258.3 | -2.7 |
| ff_hot | 0.15 V | +216.5 | +216.5 | +0.0 |
| tt | 0.45 V | -238.1 | -235.5 | +2.6 |
| ss_cold | 0.45 V | -307.0 | -306.3 | +0.7 |
| ff_hot | 0.45 V | -225.4 | -226.7 | -1.4 |

The row shift moves by at most 2.7 uV, under the 5 uV that the script allows, so the
testbench's tolerances are fit for the 23 uV target. The tight runs took 12 to 14 minutes each,
against 3.4 to 5.6 minutes for the testbench's runs, two at a time. The whole of `make
row-records` took 1 hour and 40 minutes.

### Load of inn on the ramp

Run: the target ramp-load of `make row-records` at revision e11eb58, records/ramp_load.sp. inp
and inn sit at vcm, through 10 kOhm and 1 kOhm with 0.5 pF each. In the second decision after
a lead-in of twenty, inn's source steps by 10 mV in the middle of one tick, and the charge that
enters the inn pin in the next 3 ns, less the charge in the same 3 ns of the decision before,
over 10 mV, is the capacitance of inn in that phase. The script rejects a run whose line has
not settled to within 2 % of the step in that window, or whose two decisions before the step
differ by more than 0.1 fF in the same window. With a lead-in of twelve (revision 982f67e), vr
was still settling at ss_cold and 0.15 V, and those two decisions differed by 0.12 fF in the
reset tick, so the lead-in was lengthened.

| Tick of the step | Phase | vcm | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 0.5 | reset | 0.15 V | 15.23 fF | 15.36 fF | 15.09 fF |
| 0.5 | reset | 0.45 V | 15.07 fF | 15.18 fF | 14.94 fF |
| 1.5 | soft reset | 0.15 V | 31.10 fF | 31.80 fF | 30.56 fF |
| 1.5 | soft reset | 0.45 V | 31.26 fF | 32.63 fF | 30.72 fF |
| 4.5 | amplify | 0.15 V | 33.60 fF | 34.09 fF | 33.19 fF |
| 4.5 | amplify | 0.45 V | 33.26 fF | 33.67 fF | 32.87 fF |
| 7.5 | latch | 0.15 V | 35.37 fF | 35.85 fF | 34.95 fF |
| 7.5 | latch | 0.45 V | 35.00 fF | 35.09 fF | 34.63 fF |

In the reset tick the gate is released, and inn carries its own wiring in qcc_pair (12.4 fF in
the extraction, 3.2 fF of it to inp) and the select switches. In the other ticks one Min gate
hangs on inn as well, in the p half during the soft reset and the latch tick and in the n half
during the amplify phase.

Revision c098370 places the comparator of both decks through one subcircuit in
records/row_column.inc. `make ramp-load` and the row testbench at tt, 0.15 V and 2 kOhm
(`signoff sim build/records/row_ramp/row.toml row_ramp --corner tt --at vcm=0.15 --at rramp=2k
--at cramp=0.5p`) ran again at that revision and printed the same figures to the last digit.

### With the gate precharge

The gate precharge (section "Charge into the ramp" below) gives rodqcc the vpre pin. The decks
feed it from a copy of the ramp source through a line of its own, rcopy (N*R, the ramp's
rramp when not given) and the ramp's cramp, shared by both columns as one vpre buffer would
be. Runs: targets row-shift and row-line at revision 74f18f7, whose circuits differ from
revision 97084c0 only in comments; ramp-load at revision 0f94081, whose deck differs from
74f18f7 only in the rcopy parameter; row-tight at revision 3ab4a0a; then `python3
scripts/row_ramp.py --records build/records/row_ramp`, which printed "tolerances: fit" and
exited 0. Row shift in uV of inp - inn:

| N*R_b | Pixel under test | Other column | tt | ss_cold | ff_hot | Worst | Before the precharge, worst |
|---|---|---|---|---|---|---|---|
| 2 kOhm | 0.15 V | 0.45 V | -104.1 | -69.2 | -105.5 | -105.5 (ff_hot) | +261.1 |
| 2 kOhm | 0.45 V | 0.15 V | +50.6 | -4.2 | +54.7 | +54.7 (ff_hot) | -307.0 |
| 2.1 kOhm | 0.15 V | 0.45 V | -106.3 | -70.1 | -104.6 | -106.3 (tt) | +273.2 |
| 2.1 kOhm | 0.45 V | 0.15 V | +51.6 | -6.6 | +53.5 | +53.5 (ff_hot) | -323.2 |
| 10 kOhm | 0.15 V | 0.45 V | -286.5 | -109.9 | -240.8 | -286.5 (tt) | +1704.0 |
| 10 kOhm | 0.45 V | 0.15 V | +53.3 | -230.3 | +69.7 | -230.3 (ss_cold) | -2021.9 |

The precharge cut the worst row shift at 2 kOhm from 307.0 uV to 105.5 uV, and each point by
a factor of 2 or more, and it still misses the 23 uV target, by a factor of up to 4.6. Its sign no longer follows the row: with the pixel at
0.15 V the shift is negative at every corner. The ramp node's mean now moves by only -45 to
+12 uV at 2 kOhm, against 467 to 522 uV before, and the other column's charge changes by -3.4
to +3.2 fC/V over the window in all runs (the script's table of each run). The trip point no
longer follows the ramp's mean: at 2 kOhm the ratio of row shift to ramp shift runs from -14
to +10. What is
left comes from the shape of the lines within a decision. The other column's gates still carry
43 to 44 fC/V from its pixel into vpre (datasheet, "Charge between the inputs"), the shared
vpre line moves within each select gap by that charge, and the gate that the column under test
precharges from it then settles onto its own input through that input's source. Two runs at
tt and 2 kOhm, with the deck edited, point there:

- each column's vpre on a line of its own, 2 kOhm and 0.5 pF (two lines `rcopy_row ramp_source
  copy_row {rramp}` and `ccopy_row copy_row 0 {cramp}`, with the other column's vpre on
  copy_row; a scratch edit, not kept): -49.1 uV with the pixel at 0.15 V, against -104.1 uV;
- the shared vpre line through rcopy = 200 Ohm and 500 Ohm (`signoff sim
  build/records/row_ramp/row.toml row_ramp --corner tt --at vcm=0.15,0.45 --at rramp=2k --at
  cramp=0.5p --at rcopy=200,500`, revision 0f94081): -70.9 and +24.1 uV at 200 Ohm, -81.4 and
  +34.9 uV at 500 Ohm, pixel at 0.15 V and 0.45 V.

A stiffer vpre line buys part of the shift back, and the ramp line's own part stays. The
datasheet's section "Ramp buffer" turns the worst shift at 2 kOhm into a bound of about
370 Ohm of effective N*R on each line, as an estimate.

Line capacitance a column at tt and 2 kOhm (target row-line):

| Line C a column | Row shift, pixel 0.15 V (uV) | Row shift, pixel 0.45 V (uV) | Before the precharge, 0.15 V and 0.45 V |
|---|---|---|---|
| 0.04 pF | -123.2 | +74.1 | +196.9, -240.1 |
| 0.1 pF | -122.2 | +75.7 | +207.3, -245.4 |
| 0.5 pF | -104.1 | +50.6 | +216.9, -238.1 |
| 2 pF | -89.0 | +33.6 | +239.1, -261.1 |

A lighter line now makes the shift larger, as a transient on the line would, where before the
precharge it made it a little smaller.

Tolerances (target row-tight, reltol 2e-7, chgtol 1e-17, 10 ps step limit, against the
testbench's reltol 1e-6, chgtol 1e-16 and 50 ps):

| Corner | Pixel under test | Row shift, testbench (uV) | Row shift, tight (uV) | Change (uV) |
|---|---|---|---|---|
| tt | 0.15 V | -104.1 | -103.0 | +1.1 |
| ss_cold | 0.15 V | -69.2 | -69.8 | -0.6 |
| ff_hot | 0.15 V | -105.5 | -106.6 | -1.1 |
| tt | 0.45 V | +50.6 | +51.1 | +0.5 |
| ss_cold | 0.45 V | -4.2 | -4.8 | -0.6 |
| ff_hot | 0.45 V | +54.7 | +54.7 | +0.0 |

The target first ran at reltol 1e-7. Five points moved by at most 1.1 uV, and ff_hot at 0.45 V
stopped with a timestep too small. That point went through at reltol 3e-7 (+47.3 uV, a change
of -7.4 uV), at 2e-7 and at 5e-7 (+54.7 uV both; `signoff sim build/records/row_ramp/row.toml
row_ramp --corner ff_hot --at vcm=0.45 --at rramp=2k --at cramp=0.5p --at chgtol=1e-17 --at
maxstep=10p --at reltol=...`, revision 0f94081). The one point at 3e-7 that moved by more than
5 uV is not explained, and the target now takes 2e-7, at which all six points went through.

Load of inn (target ramp-load), in fF:

| Tick of the step | Phase | vcm | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 0.5 | reset | 0.15 V | 12.67 | 12.79 | 12.52 |
| 0.5 | reset | 0.45 V | 12.51 | 12.61 | 12.38 |
| 1.5 | soft reset | 0.15 V | 30.93 | 31.60 | 30.37 |
| 1.5 | soft reset | 0.45 V | 31.01 | 32.35 | 30.47 |
| 4.5 | amplify | 0.15 V | 33.43 | 33.95 | 32.98 |
| 4.5 | amplify | 0.45 V | 33.05 | 33.48 | 32.63 |
| 7.5 | latch | 0.15 V | 35.21 | 35.70 | 34.75 |
| 7.5 | latch | 0.45 V | 34.78 | 34.76 | 34.40 |

inn's wiring in the redrawn qcc_pair is about 2.5 fF lighter in the reset tick, and the other
ticks move by under 0.4 fF.

Revision 928cefc places both columns of the decks through records/row_column.inc, with vpre's
copy line on a port of its own. The row testbench at tt, 0.15 V and 2 kOhm (`signoff sim
build/records/row_ramp/row.toml row_ramp --corner tt --at vcm=0.15 --at rramp=2k --at
cramp=0.5p`) and ramp-load at tt, 0.15 V and tick 0.5 (`signoff sim
build/records/row_ramp/row.toml ramp_load --corner tt --at vcm=0.15 --at step_tick=0.5`) ran
again at that revision and printed the same figures to the last digit.

## Charge into the ramp

Every column's inn is the same ramp line, so the charge that a decision takes from inn's source
and that follows the pixel shifts the ramp with the row's mean pixel level. The project's own row
`ramp_charge` holds that charge to at most 1.9 fC per volt of the pixel's move, which keeps a
row 0.3 V from the ramp under a tenth of the noise (23 uV) at N*R_b = 2 kOhm. The bench,
benches/ramp_charge.sp, holds inn at one end of the window through 1 kOhm and 0.5 pF, starts
inp (10 kOhm, 0.5 pF) on inn and moves it to the other end of the window, and
scripts/ramp_charge.py integrates the current of inn's source over four whole decisions at each
level, from latch rise to latch rise. The figure is the change of that charge a decision per
volt of the move. vpre follows inn's source through a line of its own.

### Today's charge by phase

Run: `make ramp-charge-split` with records/ramp_charge_split.sp stripped of the ramp copy, on
revision bf5a694 (before the precharge), extracted core. The deck splits one decision at each
pixel level into the edge of tick 7 (1.5 ns from the latch rise), the rest of ticks 7 and 0,
the soft reset, the edge of tick 3 (1.5 ns from the out_reset fall at the pin) and the rest of
the amplify phase. Each cell is the change of that part's charge per volt of the move, in
fC/V, and the last column is the whole decision.

| Corner | inn | Tick 7 edge | Ticks 7 and 0 | Soft reset | Tick 3 edge | Amplify | Decision |
|---|---|---|---|---|---|---|---|
| tt | 0.15 V | -3.4 | -17.4 | +1.3 | -18.7 | -0.5 | -38.6 |
| tt | 0.45 V | -2.6 | -19.0 | +0.9 | -17.4 | -1.7 | -39.8 |
| ss_cold | 0.15 V | +0.0 | -20.2 | +0.7 | -18.3 | -4.0 | -41.8 |
| ss_cold | 0.45 V | -0.0 | -22.9 | -1.2 | -16.1 | -3.0 | -43.2 |
| ff_hot | 0.15 V | -13.2 | -7.7 | +1.6 | -18.6 | -1.0 | -38.9 |
| ff_hot | 0.45 V | -13.2 | -8.5 | +0.9 | -17.7 | -1.1 | -39.6 |

Two swaps carry nearly all of it. At tick 3 the n half's gate leaves the pixel and joins inn,
and from tick 7 the p half's gate does the same, 17 to 23 fC/V each. The p half's swap lands in
the tick 7 edge or in the rest of tick 7, as sel_other's slow rise places it at each corner. The
source term, the gate's charge that follows cs_top as it falls under it, is small in the amplify
phase (0.5 to 4 fC/V), because the gate's charge to Min's drain, which rises with vout, cancels
most of it. The soft reset carries under 2 fC/V. A precharge of each gate to a level of its own
in the two gaps therefore removes most of the charge, and leaves the source term and the
nonlinear parts of the gate's capacitance.

### Attempts

Each attempt was committed and then simulated at the revision in its column. The precharge
level in every attempt is vpre, fed in the benches from inn's source through a line of its own,
because a fixed level in a trial on the schematic kicked the inputs at the start of the amplify
window by the gate's capacitance times the input's distance from it, and moved the trip point
with inp at 10 kOhm and inn at 1 kOhm by up to 0.82 mV at tt (design notes, "Gate precharge").
The charge slope is `signoff sim signoff/rodqcc.toml ramp_charge --corner tt,ss_cold,ff_hot --at
vcm=0.15,0.45`, the energy the power bench at tt against 1.619 pJ (vcm 0.15 V) and 1.378 pJ
(0.45 V) on revision bf5a694, and the gain and decisions the gain bench at ss_cold and vcm 0.45 V
and the decide bench at ff_hot with its own row, all on the extracted core.

| | Attempt 1 | Attempt 2 | Attempt 3 (kept) |
|---|---|---|---|
| Revision | 2ebdeaa | fb064e9 | 97084c0 |
| Precharge switch | 1 um on each gate | 0.42 um | 0.42 um |
| Precharge NOR | in qcc_pair, PMOS 1 um | in qcc_pair, PMOS 0.84 um | as attempt 2 |
| Gap delays | starved own_c and own_d, NOR selects | as attempt 1 | starved own_b and own_c, sel_own an inverter |
| Gate-to-vout compensation | NMOS overlap, 1.6 um | none | none |
| Phase tracks in qcc_pair | at 0.7 um pitch | as attempt 1 | an empty slot between each two |
| Charge slope, tt, inn at 0.15 V and 0.45 V | +0.47, -2.10 fC/V | +2.53, -0.17 | +2.72, -0.18 |
| Charge slope, ss_cold | -0.86, -3.45 | +0.10, -2.20 | +0.48, -2.46 |
| Charge slope, ff_hot | -0.81, -2.38 | +1.25, -0.43 | +1.38, -0.30 |
| Energy at tt, vcm 0.15 V and 0.45 V | 1.776, 1.530 pJ (+0.157, +0.152) | 1.754, 1.510 pJ (+0.134, +0.132) | 1.705, 1.461 pJ (+0.086, +0.083) |
| Gain at ss_cold, vcm 0.45 V, 0.5 mV and 2 mV | 3.61, 3.56 | 4.03, 3.97 | 4.08, 4.02 |
| Decisions at ff_hot, both window ends, both source cases | 100 of 100 in all four | 100 of 100 in all four | 100 of 100 in all four |
| Kick, offset sigma, noise | not run, rejected on energy | not run, rejected on energy | kick up to +30.2 mV, 21.3 fC a decision; offset sigma 1.81 mV; noise 230.3 uV |

Attempt 3's gain, decisions, offset sigma (30 samples, tt, vcm 0.15 V) and noise estimate come
from the whole `bash .ci/run` on a clean clone of revision 162c3ce, whose circuits differ from
97084c0 only in comments and whose qcc_pair layout writes the same GDS, and its kick from `make
input-kick` at revision 5655bb9 (section "Kick on the inputs"; ff_hot, vcm 0.15 V, 10 kOhm). The
design before the precharge gave an offset sigma of 1.70 mV and a noise estimate of 228 uV (the
whole CI run of revision 310d7ac), and a kick of up to +27.9 mV and 19.4 fC a decision (`make
input-kick`, revision a009474). Attempt 1's gain
at ss_cold lay 0.4 V/V under the other two's, with the compensation device and its tracks on
vout.

Attempt 1 was also run on the schematic before it was drawn (revision 4c383b6, `--schematic`),
where the compensation device kept the charge slope between -1.00 and +1.46 fC/V at every corner.
Drawn, the gate and vout tracks ran out to the compensation device beyond the MIM array, the
gate's coupling to vout rose, and the slope overshot to -3.45 fC/V. It also added 0.157 pJ, over
the 0.1 pJ that an attempt may add. Attempt 2 dropped the compensation device, whose work the
drawn gate-to-vout coupling now does in part, and narrowed the switches, but still added
0.134 pJ. Attempt 3 takes both gaps from starved delays that load no switching net, drives
sel_own from own_b again, and spaces the phase tracks in qcc_pair, which cuts their coupling to
each other by more than the precharge costs. It adds 0.086 pJ. In all three the slope stays
above 1.9 fC/V at tt with inn at 0.15 V or at ss_cold with inn at 0.45 V, so the row stays open
with 2.7 fC/V, against 38.6 to 43.2 fC/V before.

### Kept design by phase

Run: `make ramp-charge-split` at revision 97084c0, extracted core.

| Corner | inn | Tick 7 edge | Ticks 7 and 0 | Soft reset | Tick 3 edge | Amplify | Decision |
|---|---|---|---|---|---|---|---|
| tt | 0.15 V | +0.0 | -1.3 | +1.7 | +0.5 | +1.9 | +2.7 |
| tt | 0.45 V | +0.0 | -0.9 | +0.9 | -0.6 | +0.4 | -0.2 |
| ss_cold | 0.15 V | +0.1 | -0.9 | +1.4 | +0.2 | -0.4 | +0.5 |
| ss_cold | 0.45 V | +0.1 | -0.8 | -1.2 | -0.3 | -0.2 | -2.5 |
| ff_hot | 0.15 V | -0.6 | -1.1 | +1.8 | +0.3 | +0.9 | +1.4 |
| ff_hot | 0.45 V | -0.5 | -0.7 | +1.0 | -0.6 | +0.6 | -0.3 |

The swaps are gone. What is left is the source term of each half, with the p half's
part returned in the soft reset through the ride-up, and it does not cancel between the two
directions because the gate's capacitance to cs_top depends on how far the gate sits from the
level at which it was set.

## Energy per decision

The stretch goal of the specification is 1.5 pJ a decision at 20 MS/s, at both window ends.
The drawn core of revision ba79519 spent 2.011 pJ at tt and vcm 0.15 V. Three attempts were
run, each committed first and then simulated at the revision in its column, with qcc_pair and
sa_latch extracted and the other blocks schematic. Cs, Cout, Min and the soft-reset level were
left as they were. The commands are:

- energy: `signoff sim signoff/rodqcc.toml power --corner tt --at vcm=0.15,0.45`
- gain: `signoff sim signoff/rodqcc.toml gain --corner ss_cold --at vcm=0.45`
- noise: `signoff sim signoff/rodqcc.toml noise --corner tt --at vcm=0.15`
- decisions: `signoff sim signoff/rodqcc.toml decide --corner ss_cold --at vcm=0.45` and
  `--corner ff_hot --at vcm=0.15`, each of which also runs the own row with inn at 1 kOhm
- split and select timing: `signoff sim build/records/energy_split.toml energy_split --corner
  tt,ss_cold,ff_hot --at vcm=0.15`, with build/records/energy_split.toml made as `make
  energy-split` makes it

The energy split deck times both selects at 0.4 V, the threshold of the NMOS select switch with
its source at ground. The gap is the time from the falling select crossing 0.4 V to the rising
one crossing it, so a positive gap has both switches off and a negative one would have both on.
The start of the amplify window is where sel_other falls, sel_own rises and out_reset_d releases
Cout. Its end is where latch rises and sel_own falls. The table also gives how long after the
Cout release (out_reset_d below 0.4 V) sel_own crosses 0.4 V and 0.7 of the supply, because with
the input at 0.45 V the switch conducts well only near the second level. Timing figures are
given for tt, ss_cold and ff_hot in that order, at vcm 0.15 V.

| | Before | Attempt 1 | Attempt 2 | Attempt 3 (kept) |
|---|---|---|---|---|
| Revision | ba79519 | 4741ac3 | 6287aa6 | 4616266 |
| Selects | cross-coupled NOR gates with feedback inverters | skewed inverter pair on own_b and own_t, PMOS 0.42/0.3 um | sel_other in one stage from own_input with a weak 0.42/0.5 um PMOS, sel_own two stages later, own_b's NMOS 0.42/0.3 um | as attempt 2, latch_b pull-up 1.0 um |
| Other phase buffers | out_reset and transfer tapered 1 to 2 | as before | second stages at minimum | as attempt 2 |
| Divider | 40 units of 10k, 39/40 of vdd | 80 units of 10k, 79/80 | 160 units of 10k, 159/160 | 4 units of 40.7k in parallel over 159, 636/637 |
| Energy at tt, vcm 0.15 V and 0.45 V | 2.011 pJ, not run | 1.671, 1.431 pJ | 1.553, 1.312 pJ | 1.486, 1.243 pJ |
| Phase drivers and divider at tt, vcm 0.15 V | 0.585, 0.380 pJ | 0.416, 0.190 pJ | 0.384, 0.095 pJ | 0.382, 0.023 pJ |
| Gap at the start of the window | 240, 399, 166 ps | 142, 310, 64 ps | 68, 127, 42 ps | 68, 127, 42 ps |
| Gap at the end of the window | 242, 401, 168 ps | 241, 471, 138 ps | 437, 849, 267 ps | 437, 849, 267 ps |
| sel_own at 0.4 V after the Cout release | 435, 663, 323 ps | 230, 415, 141 ps | -40, -63, -31 ps | -40, -63, -31 ps |
| sel_own at 0.7 of the supply after the Cout release | not measured | not measured | 67, 95, 55 ps | 67, 95, 55 ps |
| Gain at ss_cold, vcm 0.45 V, 0.5 mV and 2 mV | 3.983, 3.927 | 3.871, 3.819 | 4.221, 4.171 | 4.244, 4.193 |
| Headroom vr - Vcap,DC in that run | 0.160 V | 0.176 V | 0.186 V | 0.192 V |
| Noise estimate at tt, vcm 0.15 V | 230 uV (project overview) | 232.5 uV | 228.3 uV | 228.4 uV |
| Correct decisions, ss_cold 0.45 V and ff_hot 0.15 V, both source cases | 100 (project overview) | 100 in all four | 100 in all four | 100 in all four |

Before the change, the energy at vcm 0.15 V is the power bench on revision ba79519, and the
energy split deck of revision 9d27e21, which only adds the timing measures, gave 2.0109 pJ on
the same circuits, with the split and the timing in the table. The gain was run on ba79519. The
noise and the decisions are those of the CI run of db312db, as the project overview gave them then, and the
energy at vcm 0.45 V was not run on ba79519. That gain of 3.97 V/V also came from
db312db, before the wire loads inside the schematic blocks were added.

Attempt 1 lost 0.11 V/V of gain, because its weak PMOS brought sel_own up to conduction late at
vcm 0.45 V, as the design notes record. Attempt 2 brought the gain back above its value before
the change, and missed the goal by 0.053 pJ. Attempt 3 meets it at both window ends, with the gain,
the noise and the decisions at least as good as before. In every attempt both gaps are positive at
every corner, so the selects are never both on. The gap at the start of the window lies at the
Cout release and is 42 to 127 ps long. sel_own crosses 0.4 V up to 63 ps before the release and
0.7 of the supply at most 95 ps after it, so Min's gate reaches its own input as Cout starts to
collect. The gap at the end of the window follows
the latch edge, after the gain has been sampled.

### Kept design

Runs on revision 4616266, extracted qcc_pair and sa_latch, the other blocks schematic.

`signoff sim signoff/rodqcc.toml gain --corner tt,ss_cold,ff_hot --at vcm=0.15,0.45`:

| Corner | vcm | Gain at 0.5 mV | Gain at 2 mV | Headroom vr - Vcap,DC |
|---|---|---|---|---|
| tt | 0.15 V | 4.427 | 4.374 | 0.734 V |
| tt | 0.45 V | 4.414 | 4.358 | 0.472 V |
| ss_cold | 0.15 V | 4.542 | 4.488 | 0.446 V |
| ss_cold | 0.45 V | 4.244 | 4.193 | 0.192 V |
| ff_hot | 0.15 V | 4.294 | 4.243 | 1.057 V |
| ff_hot | 0.45 V | 4.313 | 4.258 | 0.791 V |

`signoff sim signoff/rodqcc.toml delay --corner ss_cold --at vcm=0.15,0.45` gave a worst edge of
1.514 ns at vcm 0.15 V and 1.523 ns at 0.45 V (1.52 ns in the project overview). `signoff sim
signoff/rodqcc.toml decide --corner tt --at vcm=0.15,0.45` counted 100 of 100 at both window
ends, with 10 kOhm on both inputs and with inn at 1 kOhm. Two more rows were run at the points
where the project overview has their worst figures: `signoff sim signoff/rodqcc.toml model
--corner ss_cold --at vcm=0.15` gave a model gain error of 0.61 % (2.09 % in the overview), and
`signoff sim signoff/rodqcc.toml ripple --corner ff_hot --at vcm=0.15` a trip-point shift of
0.036 mV (0.038 mV).

`make energy-split RECORD_CORES=2` ran the energy split deck and the power bench at every corner
and both window ends. The split by block is in the datasheet (section "Energy per decision"),
and its figure was drawn from these runs by `python3 scripts/datasheet_plots.py --records
build/records --out doc energy`. The energy at tt is 1.486 pJ at vcm 0.15 V and
1.243 pJ at 0.45 V. The select timing of the same runs changes by at most 2 ps with the
window end:

| Corner | vcm | Gap at the start | Gap at the end | sel_own at 0.4 V after the Cout release | sel_own at 0.7 of the supply after it |
|---|---|---|---|---|---|
| tt | 0.15 V | 68 ps | 437 ps | -40 ps | 67 ps |
| tt | 0.45 V | 68 ps | 438 ps | -40 ps | 65 ps |
| ss_cold | 0.15 V | 127 ps | 849 ps | -63 ps | 95 ps |
| ss_cold | 0.45 V | 127 ps | 850 ps | -63 ps | 93 ps |
| ff_hot | 0.15 V | 42 ps | 267 ps | -31 ps | 55 ps |
| ff_hot | 0.45 V | 43 ps | 267 ps | -31 ps | 54 ps |

The higher tap starts vr further above its loaded level after the release of reset, so the
settling of section "Settling of vr after the release of reset" was run again
(`signoff sim build/records/vr_settling.toml vr_settling --corner tt,ss_cold,ff_hot --at
vcm=0.15,0.45 -j 2`, with build/records/vr_settling.toml made as `make vr-settling` makes it).
Decision 6, the first that a bench measures, is still within 1 mV of the loaded level
everywhere, with less room than before at tt and vcm 0.15 V (0.75 mV against 0.44 mV).

| Corner | vcm | Loaded vr | Decision 0 | Decision 3 | Decision 5 | Decision 6 | Decision 8 |
|---|---|---|---|---|---|---|---|
| tt | 0.15 V | 1.7026 V | +91.7 mV | +7.81 mV | +1.60 mV | +0.75 mV | +0.19 mV |
| tt | 0.45 V | 1.7325 V | +61.8 mV | +5.26 mV | +1.08 mV | +0.50 mV | +0.13 mV |
| ss_cold | 0.15 V | 1.5463 V | +23.0 mV | +2.95 mV | +0.80 mV | +0.43 mV | +0.14 mV |
| ss_cold | 0.45 V | 1.5812 V | -10.2 mV | -1.18 mV | -0.27 mV | -0.12 mV | -0.02 mV |
| ff_hot | 0.15 V | 1.8688 V | +108 mV | +5.38 mV | +0.81 mV | +0.34 mV | +0.08 mV |
| ff_hot | 0.45 V | 1.8935 V | +82.9 mV | +4.13 mV | +0.62 mV | +0.26 mV | +0.06 mV |

`make gain-vcm RECORD_CORES=2`, `make offset-nominal RECORD_CORES=2` and `make vr-power-up
RECORD_CORES=2` were run on the same revision for the datasheet, whose curves of gain against
input common mode and of vr at power-up were redrawn from them with `python3
scripts/datasheet_plots.py --records build/records --out doc gain power_up`. The gain runs at
the window ends repeat the table above. Without mismatch the offset at tt is 0.014 mV at both
window ends (0.18 and 0.15 mV before), within the 0.16 mV step at which the offset search ends.
After a 1 us supply ramp, vr now needs 0.42, 0.52 and 0.37 us from vdd at 90 % to come within
1 mV of its loaded level at tt, ss_cold and ff_hot (0.37, 0.47 and 0.32 us before), because it
has further to fall from its higher unloaded level.

### Counted whole

The specification's figure is the power bench's, which feeds the comparator from one vdd and
leaves out the sequencer that the columns share. A column also causes the charge that its five
phase pins draw from the sequencer's buffers, and the energy split now meters that charge. Two
changes to the circuit came first. The divider went back to 159/160 of vdd, with one 0.35 by
9.25 um device on top and four 0.35 by 405.2 um devices below (revision 70620e7), because the
bottom leg of 636/637 would not fit under refgen's capacitors (design notes, section "Reset
level"). Each run between blocks then took 5 fF in place of 2 fF, or 3 fF on vout_p and
vout_n (revision cbd1cd4).

The 5 fF stand for 20 um of met2, 0.3 um wide, with a neighbour 0.3 um away on each side. The
nominal coefficients of Magic's sky130A.tech give 0.11 fF of area capacitance (17.5 aF/um²),
1.53 fF of fringe (37.76 aF/um along each edge) and 3.33 fF of sidewall to the neighbours
(50 aF/um over the spacing plus 0.3 um). Magic's own extraction of three such runs side by side
(`extract all` and `ext2spice cthresh 0` on a scratch cell, extraction style ngspice()) gives
3.56 fF on the middle run, because a near neighbour shields part of the fringe. The estimate
therefore leans high until the cell is drawn.

These rows were run on the revision of each column, with qcc_pair and sa_latch extracted and the
other blocks schematic. The energy is `signoff sim signoff/rodqcc.toml power --corner tt --at
vcm=0.15,0.45`, and the gain and headroom are `signoff sim signoff/rodqcc.toml gain --corner
ss_cold --at vcm=0.45`.

| | Before | Divider at 159/160 | Divider and 5 fF runs |
|---|---|---|---|
| Revision | 4616266 | 70620e7 | cbd1cd4 |
| Energy at tt, vcm 0.15 V and 0.45 V | 1.486, 1.243 pJ | 1.550, 1.309 pJ | 1.619, 1.378 pJ |
| Gain at ss_cold, vcm 0.45 V, 0.5 mV and 2 mV | 4.244, 4.193 | 4.220, 4.170 | 4.106, 4.059 |
| Headroom vr - Vcap,DC in that run | 0.192 V | 0.186 V | 0.186 V |

The divider adds 0.064 pJ at tt and vcm 0.15 V, and the heavier runs 0.069 pJ, most of it in the
phase drivers. The gain falls by 0.11 V/V, mostly because vout carries 2 fF more, and keeps 1.06 V/V
of margin.

`make energy-split RECORD_CORES=2` ran the energy split deck and the power bench at every corner
and both window ends on revision 6941e8e, which has the circuits of cbd1cd4. The target writes
build/circuits/rodqcc_split.spice from circuits/rodqcc.spice, with a vdd for each block and a
0 V meter between refgen and vr, and stops if any block is left on the shared vdd. The deck runs
each phase from its sky130_fd_sc_hd__buf_2 through a 0 V meter to its pin, as the phase-pin
record does. The charge that enters the pins over the eight measured decisions, times vdd and
divided by eight, is the energy of the pins. The blocks add up to the power bench to four digits
at every point. Energies are in pJ a decision.

| Corner | vcm | Power bench | Phase pins | A column with its pins | Pin charge over vdd |
|---|---|---|---|---|---|
| tt | 0.15 V | 1.619 | 0.050 | 1.669 | 15.3 fF |
| tt | 0.45 V | 1.378 | 0.050 | 1.428 | 15.3 fF |
| ss_cold | 0.15 V | 1.150 | 0.040 | 1.190 | 15.2 fF |
| ss_cold | 0.45 V | 0.915 | 0.040 | 0.955 | 15.2 fF |
| ff_hot | 0.15 V | 2.171 | 0.061 | 2.232 | 15.6 fF |
| ff_hot | 0.45 V | 1.932 | 0.061 | 1.993 | 15.6 fF |

The charge of each pin over vdd agrees with the phase-pin record of revision a009474 within 0.06 fF. The
specification's figure misses the stretch goal at tt and vcm 0.15 V by 0.119 pJ and meets it at
0.45 V, and a column causes 1.669 pJ at tt and vcm 0.15 V. The stretch row is listed again among
the open items with 1.62 pJ. The split by block is in the datasheet (section "Energy per
decision"), whose figure was redrawn from these runs with `python3 scripts/datasheet_plots.py
--records build/records --out doc energy` at revision 48b8d3f.

The select timing of the same runs moved with the heavier select lines. The gap at the start of
the window is now 39 ps at ff_hot (42 ps before), and sel_own reaches 0.7 of the supply up to
111 ps after the Cout release at ss_cold (95 ps before).

| Corner | vcm | Gap at the start | Gap at the end | sel_own at 0.4 V after the Cout release | sel_own at 0.7 of the supply after it |
|---|---|---|---|---|---|
| tt | 0.15 V | 65 ps | 479 ps | -55 ps | 73 ps |
| tt | 0.45 V | 66 ps | 480 ps | -55 ps | 71 ps |
| ss_cold | 0.15 V | 129 ps | 938 ps | -79 ps | 111 ps |
| ss_cold | 0.45 V | 130 ps | 939 ps | -79 ps | 108 ps |
| ff_hot | 0.15 V | 39 ps | 290 ps | -45 ps | 58 ps |
| ff_hot | 0.45 V | 39 ps | 290 ps | -45 ps | 57 ps |

On the same revision, `signoff sim signoff/rodqcc.toml delay --corner ss_cold --at
vcm=0.15,0.45` gave a worst edge of 1.551 ns at vcm 0.15 V and 1.564 ns at 0.45 V (1.514 and
1.523 ns before). `signoff sim signoff/rodqcc.toml decide` at ss_cold and vcm 0.45 V, and at
ff_hot and vcm 0.15 V, counted 100 of 100 with 10 kOhm on both inputs and with inn at 1 kOhm.
Revision 86b2989 gives the model's latch bench and the SAR-mode column the same 5 fF runs. On it,
`signoff sim signoff/rodqcc.toml model --corner ss_cold --at vcm=0.15` gave a model gain error
of 0.63 % (0.61 % before), and `signoff sim signoff/rodqcc.toml noise --corner tt --at
vcm=0.15` a noise estimate of 229.5 uV (228.4 uV before).

The lower tap starts vr closer to its loaded level after the release of reset. `make
vr-settling RECORD_CORES=2` on revision 6941e8e puts decision 6, the first that a bench
measures, within 0.60 mV of the loaded level everywhere (0.75 mV with the divider at 636/637).

| Corner | vcm | Loaded vr | Decision 0 | Decision 3 | Decision 5 | Decision 6 | Decision 8 |
|---|---|---|---|---|---|---|---|
| tt | 0.15 V | 1.6954 V | +88.6 mV | +7.28 mV | +1.38 mV | +0.60 mV | +0.11 mV |
| tt | 0.45 V | 1.7252 V | +58.8 mV | +4.82 mV | +0.91 mV | +0.40 mV | +0.07 mV |
| ss_cold | 0.15 V | 1.5399 V | +22.2 mV | +2.70 mV | +0.66 mV | +0.33 mV | +0.08 mV |
| ss_cold | 0.45 V | 1.5747 V | -10.8 mV | -1.31 mV | -0.33 mV | -0.16 mV | -0.04 mV |
| ff_hot | 0.15 V | 1.8607 V | +106 mV | +5.03 mV | +0.66 mV | +0.24 mV | +0.03 mV |
| ff_hot | 0.45 V | 1.8854 V | +81.8 mV | +3.86 mV | +0.50 mV | +0.18 mV | +0.02 mV |

`make gain-vcm`, `make vr-power-up`, `make standby` and the records of the datasheet's section
"Driving the comparator" were not run again on these circuits. Their figures are those of the
revisions that they name.

### With the gate precharge

Revision 4c383b6 precharges Min's gates to vpre, a copy of the ramp, in the gaps between the
selects. A NOR of sel_own and sel_other in qcc_pair, on the preamp's vdd, turns on a switch from
vpre to the gate of each half while both selects are off. Revision 97084c0 then reworked the gap
delays of phase_drivers and spaced the phase tracks of qcc_pair to cut the cost of the precharge.

`make energy-split RECORD_CORES=2` ran the energy split deck and the power bench at every corner
and both window ends on revision 5655bb9, with qcc_pair and sa_latch extracted and the other
blocks schematic. vpre follows inn's source through 10 kOhm and 0.5 pF of its own, and the charge
that it takes from that source is not metered. The blocks add up to the power bench within
0.0001 pJ at every point. The datasheet's figure was redrawn from these runs with `python3
scripts/datasheet_plots.py --records build/records --out doc energy`. Energies are in pJ a
decision.

| Corner | vcm | Power bench | Phase pins | A column with its pins | Pin charge over vdd | Power bench at 6941e8e |
|---|---|---|---|---|---|---|
| tt | 0.15 V | 1.705 | 0.045 | 1.750 | 13.8 fF | 1.619 |
| tt | 0.45 V | 1.460 | 0.045 | 1.505 | 13.8 fF | 1.378 |
| ss_cold | 0.15 V | 1.213 | 0.036 | 1.249 | 13.9 fF | 1.150 |
| ss_cold | 0.45 V | 0.975 | 0.036 | 1.012 | 13.9 fF | 0.915 |
| ff_hot | 0.15 V | 2.302 | 0.055 | 2.357 | 14.0 fF | 2.171 |
| ff_hot | 0.45 V | 2.059 | 0.055 | 2.114 | 14.0 fF | 1.932 |

Against revision 6941e8e the power bench rose by 0.060 to 0.131 pJ a decision, by 0.086 pJ at tt
and vcm 0.15 V. The split at that point shows where:

| Block | 6941e8e | 5655bb9 |
|---|---|---|
| refgen divider | 0.095 | 0.095 |
| preamp, Cs resets through vr | 0.758 | 0.763 |
| preamp, own vdd (the precharge NOR) | in the line above, leakage only | 0.056 |
| phase drivers | 0.441 | 0.466 |
| StrongARM latch | 0.227 | 0.227 |
| SR latch | 0.098 | 0.098 |
| phase pins | 0.050 | 0.045 |

The NOR on the preamp's vdd takes 0.042 to 0.083 pJ over the corners, and the phase drivers
0.017 to 0.038 pJ more than before. The pins draw less, because own_input now drives shorter gates
in phase_drivers (3.7 fF against 5.2 fF in the phase-pin record of revision a009474). The
specification's figure misses the stretch goal at tt and vcm 0.15 V by 0.205 pJ and meets it
at 0.45 V with 1.460 pJ. It is missed at ff_hot at both window ends.

The select timing of the same runs:

| Corner | vcm | Gap at the start | Gap at the end | sel_own at 0.4 V after the Cout release | sel_own at 0.7 of the supply after it |
|---|---|---|---|---|---|
| tt | 0.15 V | 275 ps | 430 ps | 149 ps | 379 ps |
| tt | 0.45 V | 276 ps | 431 ps | 149 ps | 377 ps |
| ss_cold | 0.15 V | 475 ps | 872 ps | 256 ps | 551 ps |
| ss_cold | 0.45 V | 476 ps | 873 ps | 256 ps | 549 ps |
| ff_hot | 0.15 V | 188 ps | 231 ps | 100 ps | 298 ps |
| ff_hot | 0.45 V | 189 ps | 232 ps | 100 ps | 297 ps |

Both gaps stay positive at every point, so the selects are never both on. The gap at the start
of the window grew from 39 to 130 ps to 188 to 476 ps, and sel_own now crosses 0.4 V 100 to 256
ps after the Cout release, where it crossed up to 79 ps before it. Until then the gate sits at
vpre, not at its own input, while Cout collects. sel_own reaches 0.7 of the supply up to 551 ps
after the release (111 ps before), about 2 % of the 25 ns amplify window at ss_cold.

## SAR-mode study

In SAR mode the preamp would front the comparator of a SAR ADC, whose inputs are the floating
top plates of a capacitor DAC. Min's gate then stays on its own input in every tick, so the gate
swap no longer drains the plates, and Min's threshold no longer cancels. The study decks in
records/ run the drawn column in that mode. records/sar_column.inc holds the column of
circuits/rodqcc.spice without refgen, so that the bench sets vr, and the SAR-mode phases, which
are pulse sources with 100 ps edges into kit buffers (sky130_fd_sc_hd__buf_2), as from the
sequencer. own_input is high throughout. The reset tick and the latch tick keep their places in
the 50 ns decision, and the soft reset lasts `soft` from the end of the reset tick, so the
amplify phase takes the rest (25 ns after a soft reset of two ticks, 34.4 ns after 3.125 ns). A
soft reset shorter than a tick stands for a study clock of 320 MHz. The inputs are fed through 1
kOhm and 0.5 pF, so that they have settled before the soft reset, as a DAC top plate has. Every
run below except the threshold weights uses the extracted qcc_pair and sa_latch of `make layout`
and the other blocks' schematics, through signoff/rodqcc.toml with the study benches and two
study corners at the typical process, 1.8 V and -20 C (tt_cold) and 85 C (tt_hot), from
records/sar_study.toml.

### Gain against the reset level and the soft-reset length

Run: `make sar-gain` on revision ddea2a3. records/sar_gain.sp steps vr from 0.6 V to 1.2 V above
vcm in 25 mV steps, two decisions a level (+1 mV and -1 mV), after one decision of lead-in. The
gain of a level is (vout_n - vout_p) over (inp - inn) between its two decisions, read at the
latch rise, as in the gain bench. The table gives the best level of each run, the range of
levels within 80 % of its gain, the gain at the level that is best at tt for the same soft reset
(0.850 V, 0.875 V and 0.950 V), and, at the best level, how far cs_top stays below vr at the end
of the reset tick, Min's source-gate voltage at the end of the soft reset, and the output common
mode at the latch rise. vcm is 0.15 V.

| Corner | Soft reset | Best gain | At vr - vcm | Within 80 % | Gain at the tt best | Cs below vr after reset | Min's Vsg at the end of the soft reset | Output common mode |
|---|---|---|---|---|---|---|---|---|
| tt | 12.5 ns | 1.03 | 0.850 V | 0.825 to 0.900 V | 1.03 | 81 mV | 0.741 V | 0.111 V |
| tt | 6.25 ns | 1.58 | 0.875 V | 0.825 to 0.950 V | 1.58 | 76 mV | 0.772 V | 0.193 V |
| tt | 3.125 ns | 2.25 | 0.950 V | 0.850 to 0.975 V | 2.25 | 64 mV | 0.838 V | 0.388 V |
| ss_cold | 12.5 ns | 1.04 | 0.975 V | 0.950 to 1.025 V | 0.06 | 67 mV | 0.884 V | 0.100 V |
| ss_cold | 6.25 ns | 1.60 | 1.000 V | 0.975 to 1.075 V | 0.15 | 64 mV | 0.912 V | 0.176 V |
| ss_cold | 3.125 ns | 2.31 | 1.075 V | 0.975 to 1.100 V | 1.50 | 59 mV | 0.969 V | 0.351 V |
| ff_hot | 12.5 ns | 1.00 | 0.700 V | 0.650 to 0.775 V | 0.40 | 83 mV | 0.580 V | 0.129 V |
| ff_hot | 6.25 ns | 1.60 | 0.750 V | 0.675 to 0.800 V | 0.64 | 74 mV | 0.630 V | 0.260 V |
| ff_hot | 3.125 ns | 2.25 | 0.775 V | 0.700 to 0.800 V | 0.56 | 68 mV | 0.666 V | 0.378 V |
| tt_cold | 12.5 ns | 0.99 | 0.925 V | 0.900 to 0.975 V | 0.31 | 63 mV | 0.842 V | 0.088 V |
| tt_cold | 6.25 ns | 1.55 | 0.950 V | 0.925 to 0.975 V | 0.72 | 58 mV | 0.872 V | 0.160 V |
| tt_cold | 3.125 ns | 2.02 | 1.025 V | 0.925 to 1.050 V | 1.96 | 50 mV | 0.930 V | 0.328 V |
| tt_hot | 12.5 ns | 1.06 | 0.750 V | 0.700 to 0.850 V | 0.87 | 106 mV | 0.612 V | 0.123 V |
| tt_hot | 6.25 ns | 1.78 | 0.825 V | 0.750 to 0.850 V | 1.32 | 92 mV | 0.680 V | 0.297 V |
| tt_hot | 3.125 ns | 2.47 | 0.825 V | 0.775 to 0.875 V | 1.15 | 90 mV | 0.698 V | 0.366 V |

Toward today's reset level (vr about 1.52 V above vcm at tt, beyond the sweep) the gain falls
away. At 1.2 V above vcm it is 0.04, 0.11 and 0.28 at tt for the three soft resets, because Min
then ends the soft reset deep in weak inversion, where the charge that it still draws no longer
depends on its gate. The gain peaks where the soft reset ends near Min's threshold. The steps of
the gain near the peak (2.01, 1.98, 2.18, 2.25 from 0.875 V to 0.950 V at tt and 3.125 ns)
repeat in every run at tt. They most likely come from the reset, which leaves Cs 50 to 106 mV
short of vr at these levels and so carries part of each decision into the next, but this study
did not separate them. The pfet reset switch, with its well on vdd, barely conducts at a vr near
1 V, and below about 0.75 V above vcm at tt it no longer resets Cs at all (the first levels of
each sweep).

### A quarter tick of soft reset

Run: `make sar-gain-short` on revision 9d60fcb, tt, soft reset 1.5625 ns (a study clock of 640
MHz), same sweep.

| vcm | Best gain | At vr - vcm | Within 80 % | Cs below vr after reset | Min's Vsg at the end of the soft reset | Output common mode |
|---|---|---|---|---|---|---|
| 0.15 V | 2.88 | 0.950 V | 0.900 to 0.975 V | 63 mV | 0.852 V | 0.444 V |
| 0.45 V | 2.55 | 0.900 V | 0.875 to 0.950 V | 10 mV | 0.848 V | 0.452 V |

The gain rises again from half a tick (2.25 and 1.98 at tt), but the range within 80 % of the
best narrows to 75 mV, and the output common mode passes 0.44 V. The other corners were not run
at this length.

### Gain at the top of the window

Run: `make sar-gain-top` on revision 9d60fcb, soft reset 3.125 ns, vcm 0.45 V, same sweep.

| Corner | Best gain | At vr - vcm | Within 80 % | Gain at the tt best of vcm 0.15 V (0.950 V) | Cs below vr after reset | Min's Vsg at the end of the soft reset | Output common mode |
|---|---|---|---|---|---|---|---|
| tt | 1.98 | 0.900 V | 0.775 to 0.925 V | 1.39 | 10 mV | 0.834 V | 0.397 V |
| ss_cold | 1.97 | 1.025 V | 0.900 to 1.050 V | 1.73 | 12 mV | 0.961 V | 0.343 V |
| ff_hot | 2.00 | 0.725 V | 0.600 to 0.750 V | 0.45 | 9 mV | 0.665 V | 0.396 V |

### Offset

Run: `make sar-offset` on revision 9d60fcb, 30 mismatch samples at tt and vcm 0.15 V, soft reset
3.125 ns, vr 0.925 V above vcm (the middle of the 80 % range at tt). records/sar_offset.sp runs
the search of the offset bench on the SAR-mode column, from a 48 mV first step to a 0.17 mV last
step with four levels of dither, and holds each level for two decisions (see the design notes).

| Figure | SAR mode | Today's mode (offset row of the README) |
|---|---|---|
| Offset sigma | 13.1 mV | 2.00 mV |
| Mean | +1.84 mV | |
| Smallest and largest sample | -25.1 mV, +22.7 mV | |
| Without mismatch | +1.31 mV | |

Every sample reached its trip point. The run without mismatch is `signoff sim
build/records/sar/study.toml sar_offset --corner tt --at vcm=0.15 --at soft=3.125n --at
vr_minus_vcm=0.925`, run on the working copy just before it was committed unchanged as 9d60fcb.
The 2.00 mV of today's mode is the offset row of the README, with its own bench. Which devices
make up the 13.1 mV was not traced.

### Threshold weights in SAR mode

Run: `make sar-offset-weights` on revision afbef9c, tt, vcm 0.15 V, soft reset 3.125 ns, vr
0.925 V above vcm, no mismatch. The pair is the study pair as built of the offset trace
(schematic, a series gate source of one threshold sigma on one device of the p half), and the
bench is a copy of records/sar_offset.sp with the device parameter. The table gives the offset
less that of the same pair without a shift (+0.660 mV).

| Device (p half) | Threshold sigma | Shift of the offset |
|---|---|---|
| XMsel_own | 55.4 mV | +0.06 mV |
| XMsel_other | 55.4 mV | -0.11 mV |
| XMrelease | 55.4 mV | +0.06 mV |
| XMcs_reset | 15.1 mV | -10.51 mV |
| XMin_a | 5.86 mV | -2.97 mV |
| XMin_b | 5.86 mV | -2.97 mV |
| XMtransfer | 55.4 mV | -0.41 mV |
| XMout_reset | 55.4 mV | -0.18 mV |

Over both halves the reset switches give 14.9 mV of sigma and Min's four parts 5.9 mV, as the
root of the sum of squares, and the other devices 0.7 mV. Together, 16.0 mV stands against the
13.1 mV of the 30 samples. A one-sigma shift of the reset switch is far from small here, so the
weight is not linear, and the 30 samples carry their own spread.

### Charge moved by the gate swap

Run: `make sar-swap-charge` on revision 9d60fcb, today's mode (sequencer through
benches/sequencer_drive.inc, refgen, the whole column), tt. records/sar_swap_charge.sp leaves
both inputs floating on 1 pF each, starting 10 mV apart about vcm, and reads the difference at
each of 16 latch rises.

| Latch rise | Difference at vcm 0.15 V | Difference at vcm 0.45 V |
|---|---|---|
| 1 | 10.335 mV | 10.489 mV |
| 2 | 9.991 mV | 10.134 mV |
| 3 | 9.671 mV | 9.806 mV |
| 4 | 9.373 mV | 9.502 mV |
| 6 | 8.839 mV | 8.955 mV |
| 8 | 8.378 mV | 8.483 mV |
| 10 | 7.980 mV | 8.075 mV |
| 12 | 7.638 mV | 7.722 mV |
| 14 | 7.342 mV | 7.418 mV |
| 16 | 7.087 mV | 7.154 mV |

The difference falls by 0.344 mV (0.15 V) and 0.355 mV (0.45 V) in the first decision, 3.3 % and
3.4 %, but each later fall is 0.929 of the one before, at both window ends. The falls therefore
fit a decay of 7.1 % a decision toward a difference of 5.5 mV, not toward zero. The 7.1 % is the
same as a capacitor of 35 fF carried from one input to the other every decision, since each
half's gate carries the difference once a decision. The 5.5 mV balance means a push of about
0.39 mV a decision the other way, whose source this run does not show (every decision of the run
had the same sign). The deck's own summary, a constant decay of 0.976 from the second reading to
the last (12 fF), does not fit this shape and is not used. The common mode fell by 10.7 mV (0.15
V) and 5.5 mV (0.45 V) before the first latch rise, from the first Cs resets, and by under 0.04
mV over the 15 decisions after it.

## Offset trace

The offset row gave 1.23 mV before the release switch (drawn core, 30 samples at tt, vcm 0.15 V)
and 2.00 mV after it. The runs below trace that rise on study pairs that the make targets write
from circuits/qcc_half.spice into build/records/offset_trace/: the pair as built (after), the
pair before the switch, with sel_other straight onto Min's gate (before), and the pair before
the switch with both release switches left in place but tied to vss (aligned). The aligned pair
has the circuit of the before pair and the device order of the pair as built. Each study pair is
a schematic with a 0 V series gate source on every device of its p half, and sa_latch is the
extracted cell. The other blocks are schematics, and the bench is the offset bench of the row.

### Weights

Run: `make offset-trace` on revision 5cc3e29, tt, vcm 0.15 V, no mismatch, search taken to a
last step of 0.02 mV. Each run sets one gate source to that device's threshold sigma from the
kit's mismatch term (3.356 mV um over the root of the gate area for nfet_01v8, times the model's
size factors, and 5.856 mV um for pfet_01v8). The table gives the offset less that of the same
pair without a shift.

| Device (p half) | Size (W/L) | Threshold sigma | Shift before | Shift after |
|---|---|---|---|---|
| none | | | 0 (+0.131 mV) | 0 (+0.131 mV) |
| XMsel_own | nfet 0.42/0.15 | 55.4 mV | -0.000 mV | -0.000 mV |
| XMsel_other | nfet 0.42/0.15 | 55.4 mV | +0.028 mV | +0.018 mV |
| XMrelease | nfet 0.42/0.15 | 55.4 mV | not in the pair | +0.007 mV |
| XMcs_reset | pfet 1/0.15 | 15.1 mV | +0.007 mV | -0.000 mV |
| XMin_a | pfet 4/0.25 | 5.86 mV | +0.007 mV | +0.000 mV |
| XMin_b | pfet 4/0.25 | 5.86 mV | +0.007 mV | +0.000 mV |
| XMtransfer | nfet 0.42/0.15 | 55.4 mV | -0.201 mV | -0.163 mV |
| XMout_reset | nfet 0.42/0.15 | 55.4 mV | -0.071 mV | -0.071 mV |

Shifts under 0.02 mV are at the resolution of the search. Taken over both halves, the pair's
devices add 0.31 mV of sigma before the switch and 0.25 mV after it, as the root of the sum of
squares. The release switch itself adds 0.01 mV. A shift of 5.86 mV on one part of Min moves
that half's Vcap,DC by 2.8 mV and the offset by nothing, because Min's threshold cancels in
today's mode.

### Samples

Run: `make offset-trace-samples` on revision f39f1ae, 30 mismatch samples of each pair at tt and
vcm 0.15 V, the offset bench as in the row (last step 0.16 mV).

| Pair | Sigma | Mean | Largest sample |
|---|---|---|---|
| after (as built) | 1.80 mV | +0.87 mV | +4.10 mV (sample 5) |
| aligned (no release switch, draws of the pair as built) | 1.84 mV | +0.91 mV | +4.10 mV (sample 5) |
| before (no release switch, draws of the old order) | 1.23 mV | +0.08 mV | -2.43 mV (sample 16) |

The after and aligned pairs take the same threshold draw for every device and differ only in the
release switch. Their 30 offsets differ by 0.09 mV rms and 0.22 mV at most, at the resolution of
the search. The aligned and before pairs are the same circuit with different draws, and their
sigmas differ as much as the row's did between the two revisions.
