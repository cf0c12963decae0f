# Verification records

These are the recorded runs that the sign-off configuration does not repeat at every landing.
Figures come from the schematic unless an entry says that they come from a drawn block,
simulated in ngspice 45 with the SKY130 models through `signoff sim`, and each entry gives the
command that made it.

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
