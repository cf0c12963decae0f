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
