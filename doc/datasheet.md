# rodqcc column comparator

rodqcc is a clocked comparator for the single-slope counting ADC of a CMOS image sensor column,
on SKY130 at 1.8 V. You place one in every column, where it compares the pixel column voltage
(inp) with the shared ramp (inn) 20 million times a second and hands each decision to the column
counter. A charge-compression preamplifier (Q-ccAmp) amplifies the difference about four times
without static current, a StrongARM latch decides, and a NAND SR latch holds the decision until
the next one. A sequencer in sky130_fd_sc_hd cells, shared by all columns, makes the five phases
from a clock at eight times the decision rate.

## Block diagram

```
 inp (pixel) ──┐        vout_p ┌──────────┐ set_b   ┌──────────┐
               ├ qcc_pair ─────┤ sa_latch ├─────────┤ sr_latch ├── out, out_b
 inn (ramp) ───┘        vout_n └──────────┘ reset_b └──────────┘
          ▲ vr                      ▲ latch_b
       refgen              phase_drivers ◄── cs_reset out_reset transfer own_input latch
                                                 ◄── rodqcc_sequencer ◄── clk (160 MHz), rst_n
```

| Block | Function |
|---|---|
| qcc_pair | two Q-ccAmp halves, each a PMOS input device Min that discharges its sampling capacitor Cs onto an output capacitor Cout |
| sa_latch | StrongARM latch, loaded by the SR latch |
| sr_latch | NAND set-reset latch with output drivers for out and out_b |
| phase_drivers | buffers and non-overlapping select lines from the sequencer's phases |
| refgen | reset level vr, a res_high_po divider at 0.998 vdd decoupled with cap_mim_m3_1 |
| rodqcc_sequencer | phase sequencer, shared by the column array, on its own supply |

## Operation

Each half of the preamp resets its Cs to vr. For two ticks Min then discharges Cs with the other
input on its gate (the soft reset), until it runs in weak inversion at a level Vcap,DC set by that
input. For the next four ticks Min sees its own input, and the charge it still draws from Cs
lands on Cout. Because one device sees both inputs, its threshold, its mismatch and its flicker
noise cancel, and supply ripple and clock feedthrough reach both halves alike as common mode.
The pair inverts, so vout_n - vout_p follows inp - inn with a gain of about 1.33 Cs/Cout. Its
output common mode stays between 0.23 V and 0.30 V over the corners and the input common-mode
window. The latch phase then fires the StrongARM latch, and the SR latch holds its decision.

out is 1 when inp is above inn. The comparator draws no static current apart from that of the
refgen divider (Electrical characteristics).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog supply and ground |
| inp | input | pixel column voltage, within the input common-mode window |
| inn | input | ramp, within the input common-mode window |
| cs_reset, out_reset, transfer, own_input, latch | input | phases from the sequencer, active high at vdd levels |
| out, out_b | output | decision and its complement, for 20 fF each |

The sequencer, `rodqcc_sequencer`, has these ports:

| Port | Direction | Function |
|---|---|---|
| clk | input | 160 MHz, eight times the decision rate |
| rst_n | input | asynchronous reset, active low |
| enable | input | runs decisions while high and parks the phases in standby while low, sampled at the end of the reset tick |
| cs_reset, out_reset, transfer, own_input, latch | output | registered phases, one set for the column array |
| valid | output | one-tick strobe in the tick after each latch tick, when out holds a new decision |

You drive inp from the pixel column and inn from the ramp buffer. Every testbench feeds each
input through 10 kOhm with 0.5 pF of line capacitance, and the decisions stay correct with
1 kOhm on inn and 10 kOhm on inp (Source impedance below).

## Phase timing

A decision takes eight ticks of 6.25 ns (50 ns at 20 MS/s). The sequencer's outputs for each
tick are:

| Tick | Phase | cs_reset | out_reset | transfer | own_input | latch |
|---|---|---|---|---|---|---|
| 0 | reset | 1 | 1 | 0 | 0 | 0 |
| 1-2 | soft reset | 0 | 1 | 1 | 0 | 0 |
| 3-6 | amplify | 0 | 0 | 1 | 1 | 0 |
| 7 | latch | 0 | 0 | 0 | 0 | 1 |

out is valid from 3 ns after latch rises until the next latch rise. The sequencer's valid
strobe is high for the tick after each latch tick, so you can sample out and valid together on
the rising clock edge that ends the strobe, 12.5 ns after the latch rise. After the sequencer leaves reset, vr needs six decisions to come within 1 mV of its
loaded level, so you must discard the first six decisions (verification records, section
"Settling of vr after the release of reset").

## Standby

While enable is low at the end of the reset tick, the sequencer holds tick 0: Cs stays at vr,
Cout at ground, transfer, own_input and latch stay low, and out keeps its last decision. No
phase switches, so apart from leakage only the refgen divider should draw current (0.22 to
0.33 uA over the corners in the energy split below). enable is sampled at no
other edge, so a decision in progress always completes with its strobe. After the edge that
samples enable high, the first latch rises 6 ticks (37.5 ns) later and the first strobe follows
one tick after that. vr rises to its unloaded level in standby, so you should discard the first
six decisions after standby as after reset. Standby has been simulated on the real-number
model only (`make sequencer-bench`), not on transistors.

## Input common-mode window

The input common mode (the mean of inp and inn) may lie anywhere from 0.15 V to 0.45 V, and every
figure of the electrical characteristics holds across that window. The top of the window is
set by the headroom of the reset level over the soft-reset level (vr - Vcap,DC), which
shrinks as the input common mode rises. It is smallest at the slow corner.

The table gives that headroom and the gain at the slow corner, from `make gain-vcm` on the
extracted core. No run covers an input common mode outside the window, so no figure is given
there.

| Input common mode | 0.15 V | 0.25 V | 0.35 V | 0.45 V |
|---|---|---|---|---|
| Headroom vr - Vcap,DC, ss_cold | 0.446 V | 0.360 V | 0.275 V | 0.192 V |
| Headroom vr - Vcap,DC, tt | 0.734 V | 0.647 V | 0.559 V | 0.472 V |
| Gain at +-0.5 mV, ss_cold | 4.54 | 4.51 | 4.42 | 4.24 |

## Electrical characteristics

The figures are simulated at three corners of process, supply and temperature. Minimum and
maximum figures are taken over the corners and the input common-mode points that a row names.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -20 C | high |
| ff_hot | fast | 1.98 V | 85 C | low |

| Parameter | Conditions | Min | Typ | Max | Unit | Netlist | Run |
|---|---|---|---|---|---|---|---|
| Input common-mode window | every row below | 0.15 | | 0.45 | V | | |
| Decision rate | clk at 160 MHz | | 20 | | MS/s | | every run |
| Correct decisions, alternating +2 mV and -2 mV | 100 decisions, every corner, both window ends | 100 | | | of 100 | extracted core | CI run |
| Preamp gain, +-0.5 mV input | every corner, vcm 0.15, 0.25, 0.35, 0.45 V | 4.24 | 4.43 | 4.54 | V/V | extracted core | make gain-vcm |
| Preamp gain, +-2 mV input | as above | 4.19 | 4.37 | 4.49 | V/V | extracted core | make gain-vcm |
| Preamp output common mode | as above | 0.231 | 0.273 | 0.301 | V | extracted core | make gain-vcm |
| Headroom vr - Vcap,DC | as above | 0.192 | 0.734 | 1.057 | V | extracted core | make gain-vcm |
| Offset sigma, untrimmed | tt, 30 mismatch samples, vcm 0.15 V | | 2.00 | | mV | extracted core | make offset-spread |
| Offset sigma, untrimmed | tt, 30 mismatch samples, vcm 0.45 V | | 2.00 | | mV | extracted core | make offset-spread |
| Offset, mean of the samples | tt, 30 samples, vcm 0.15 V and 0.45 V | | 0.90, 0.94 | | mV | extracted core | make offset-spread |
| Offset without mismatch | tt, vcm 0.15 V and 0.45 V | | 0.014, 0.014 | | mV | extracted core | make offset-nominal |
| Offset, largest sample | tt, 30 samples, both window ends | | | 5.00 | mV | extracted core | make offset-spread |
| Trip-point shift with ripple on vdd | 30 mV peak-to-peak, 1 ns edges, 5 MHz, every corner, both window ends, no mismatch | | | 0.038 | mV | extracted core | CI run |
| Delay, latch to valid output, 1 mV input | ss_cold, both window ends, no mismatch | | | 1.52 | ns | extracted core | make delay-step |
| Delay, latch to valid output, 10 mV input | ss_cold, both window ends, no mismatch | | | 1.14 | ns | extracted core | make delay-step |
| Delay, latch to valid output, 0.1 mV input | ss_cold, both window ends, no mismatch | | | 3.27 | ns | extracted core | make delay-step |
| Input-referred noise, estimate | tt, both window ends | | 230 | | uV rms | extracted core | make noise-terms |
| Power at 20 MS/s, refgen included, sequencer excluded | every corner, vcm 0.15 V and 0.45 V | 16.2 | 29.7 | 40.0 | uW | extracted core | make energy-split, power bench |
| Energy per decision | as above | 0.81 | 1.49 | 2.00 | pJ | extracted core | make energy-split, power bench |
| refgen divider current | as above | 0.22 | 0.26 | 0.33 | uA | extracted core | make energy-split |
| vr, loaded | every corner, vcm 0.15 V | 1.546 | 1.703 | 1.869 | V | extracted core | make vr-power-up |
| vr within 1 mV of its level, after vdd reaches 90 % | 1 us vdd ramp, every corner, vcm 0.15 V | | 0.42 | 0.52 | us | extracted core | make vr-power-up |
| Model gain against the transistors | every corner, both window ends, larger of the errors at 0.5 mV and 2 mV | 0.94 | 1.85 | 2.09 | % | model against extracted core | CI run |
| Conversion residual, rms about each comparator's mean | 10-bit ramp over 0.15 to 0.45 V, 8 comparators, 33 pixel levels | | 0.72 | | codes | model | make conversion |

Typical figures are at tt and vcm 0.15 V unless the conditions name another point. The divider
current is the refgen divider's energy per decision over vdd and the 50 ns decision period.

The netlist column says what was simulated. In "extracted core", qcc_pair and sa_latch come from
their extracted layouts, and sr_latch, phase_drivers and refgen from their schematics with the
estimated wire loads between blocks. The last two rows come from the real-number model, fitted
to block runs of the extracted core at each point.

The runs are of two kinds. The CI run is one whole `bash .ci/run` on a clean clone of revision
db312db (`signoff run` on each configuration), whose worst figures are listed in the Results
section of the project overview. The record runs are the make targets named in the table, each a `signoff sim` of the
benches in signoff/rodqcc.toml or records/ on the drawn core, which write under build/records/.

The phase drivers and refgen were last changed for energy in revision 4616266 (verification
records, section "Energy per decision"). The rows of `make gain-vcm`, `make offset-nominal`,
`make energy-split` and `make vr-power-up` were run on that revision. The CI run and the other
records, with the offset spread and the delay curves below, come from the design before that
change.

## Noise

The input-referred noise is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. It adds four terms in root-sum-square: the kT/C of the soft
reset on Cs, the kT/C of the Cout reset referred through the gain, Min's channel noise from
.noise at the bias of the amplify phase integrated over the 25 ns amplify window, and the
StrongARM latch's .noise at its input divided by the preamp gain. The figures below come from
`make noise-terms` (the noise bench at tt) on the extracted core.

| Term | vcm 0.15 V | vcm 0.45 V |
|---|---|---|
| soft reset on Cs, kT/C | 91.4 uV | 92.0 uV |
| Cout reset, kT/C over the gain | 78.7 uV | 79.1 uV |
| Min channel noise over the amplify window | 164.1 uV | 162.9 uV |
| latch noise over the gain | 107.2 uV | 107.4 uV |
| total, root-sum-square | 230.2 uV rms | 229.8 uV rms |

The same runs give the values that the terms rest on: Cs of 302 fF and Cout of 70 fF as
simulated, a slope factor of 2.44 for Min in the soft reset, a gain of 4.37 at 0.5 mV, and
468 uV rms at the latch input over its 122 ps regeneration window. Min's channel noise is the
largest term at both window ends.

## Typical curves

The curves are drawn by `make plots` (scripts/datasheet_plots.py) from the records under
build/records/. Each names its run at its foot.

### Gain against input common mode

![Preamp gain against input common mode](gain_vcm.png)

`make gain-vcm` runs the gain bench at the three corners and at 0.15, 0.25, 0.35 and 0.45 V,
extracted core. The gain at +-2 mV lies 1.2 to 1.3 % below the gain at +-0.5 mV. The gain
falls towards the top of the window only at ss_cold, where the headroom of vr over Vcap,DC
shrinks to 0.19 V.

### Offset spread

![Offset of the 30 mismatch samples](offset_spread.png)

`make offset-spread` runs the offset bench on the 30 fixed-seed mismatch samples at tt and both
window ends, and once without mismatch, on the extracted core. The bench searches the trip
point in one run and prints the input difference at which out changes. The samples are drawn
against the normal quantile of their rank, so a normal spread lies on a straight line whose
slope is the sigma.

| vcm | Samples | Mean | Sigma | Smallest | Largest |
|---|---|---|---|---|---|
| 0.15 V | 30 | 0.90 mV | 2.00 mV | -4.18 mV | 5.00 mV |
| 0.45 V | 30 | 0.94 mV | 2.00 mV | -4.46 mV | 4.67 mV |

The sigma is the sample standard deviation (n - 1) and matches the figure that signoff prints
for the offset row (1.999 and 1.996 mV). Without mismatch the offset of that design was 0.18 mV
at vcm 0.15 V and 0.15 mV at 0.45 V (dotted lines). With the present phase drivers it is
0.014 mV at both window ends (`make offset-nominal`), within the 0.16 mV step at which the
search ends. The mean of the samples lies about
2 standard errors above that, and 30 samples cannot show whether the mismatch itself shifts
the mean. The offset of each sample barely depends on the input common mode: between the two
window ends it moves by 0.04 mV on average and by at most 0.46 mV.

### Delay against input difference

![Decision delay against input difference at ss_cold](delay_step.png)

`make delay-step` runs the delay bench at ss_cold with an input difference of 0.1, 0.3, 1, 3 and
10 mV at both window ends, extracted core, without mismatch. Each point is the slowest of the
four output edges that the bench times (out and out_b, rising and falling). The delay grows
from 1.14 ns at 10 mV to 1.52 ns at 1 mV and 1.90 ns at 0.3 mV. At 0.1 mV it reaches 2.42 ns at
vcm 0.45 V and 3.27 ns at vcm 0.15 V, past the 3 ns that the specification asks for at 1 mV.
Note that out is therefore valid 3 ns after latch rises only for input differences of 0.3 mV
or more at the slow corner. The 0.1 mV points lie below the offset without mismatch (0.15 to
0.18 mV at tt, Offset spread), so the difference that the latch resolves there is not the
nominal one, and those points are only a guide.

### Energy per decision

![Energy per decision by block](energy_split.png)

`make energy-split` runs records/energy_split.sp, which wires the blocks as rodqcc does but
feeds each from its own vdd source, and the power bench at the same points (every corner, both
window ends, extracted core, revision 4616266). Each supply current is averaged over the same
eight whole decisions after the lead-in as in the power bench. A 0 V meter between refgen and
vr takes the charge that the Cs resets draw from vr. refgen passes that charge on from its own
supply, so the figure counts it with the preamp, and refgen keeps only its divider. Energies
are in pJ a decision. The last row is the energy of one 10-bit single-slope conversion, 1024
decisions at the energy of the power bench.

| Block | tt, 0.15 V | tt, 0.45 V | ss_cold, 0.15 V | ss_cold, 0.45 V | ff_hot, 0.15 V | ff_hot, 0.45 V |
|---|---|---|---|---|---|---|
| refgen divider | 0.023 | 0.024 | 0.018 | 0.019 | 0.032 | 0.032 |
| preamp, Cs resets through vr | 0.765 | 0.524 | 0.484 | 0.247 | 1.046 | 0.808 |
| phase drivers | 0.382 | 0.380 | 0.306 | 0.304 | 0.479 | 0.477 |
| StrongARM latch | 0.217 | 0.217 | 0.161 | 0.161 | 0.302 | 0.302 |
| SR latch | 0.098 | 0.098 | 0.079 | 0.079 | 0.141 | 0.141 |
| sum | 1.486 | 1.243 | 1.047 | 0.810 | 2.000 | 1.760 |
| power bench, one vdd | 1.486 | 1.243 | 1.047 | 0.810 | 2.000 | 1.760 |
| 10-bit conversion, nJ | 1.52 | 1.27 | 1.07 | 0.83 | 2.05 | 1.80 |

The sum matches the power bench to four digits at every point. The preamp's own vdd carries
only leakage, because Min draws its charge from Cs. That charge, and so the energy of the
preamp, is larger at the bottom of the window, where Vcap,DC is lower and each reset has more to
restore. The Cs resets take half of the energy at tt and vcm 0.15 V, and about a quarter goes to
the phase drivers, most of it into the wiring of the phase lines in qcc_pair. The divider's
bottom leg carries only 0.2 to 0.3 uA, because it sets nothing but the unloaded level of vr.
The stretch goal of 1.5 pJ a decision is met at tt at both window ends (1.486 pJ at vcm 0.15 V)
and at ss_cold, and missed at ff_hot.

### Single-slope transfer

![Single-slope transfer on the model](transfer.png)

`make conversion` runs whole single-slope conversions on the real-number model, fitted at tt and
vcm 0.15 V: a 10-bit ramp on inn from 0.15 V to 0.45 V (293 uV a code, one step a decision)
against 33 pixel levels on inp from 0.16 V to 0.44 V, with the sequencer from rtl/ driving the
phases. Each of 8 fixed seeds is one comparator, with an input offset drawn from the 1.99 mV
sigma of the offset row, and every decision adds a fresh sample of the 230 uV rms noise
estimate. The code is the first ramp step above the pixel. The line fit gives 3.413 codes/mV
against the ideal 3.413. Each comparator's codes lie along a line shifted by its offset (23 to
27 codes of spread between the comparators at a pixel level), and scatter about it with an rms
of 0.72 codes, close to the noise (0.79 codes) and the quantization (0.29 codes) together.
`make plot-transfer` draws the curve from build/records/conversion/transfer.csv.

## Power-up

refgen has no start-up circuit, because it is a passive divider. After vdd comes up, vr
follows it with the time constant of the divider's Thevenin resistance and the decoupling
capacitor, loaded by the Cs resets.

![vr at power-up](vr_power_up.png)

`make vr-power-up` ramps vdd (and the sequencer's supply) from 0 V to its corner value in 1 us,
with the sequencer released from reset at 50 ns, so that the Cs resets load vr while it
charges. It runs at vcm 0.15 V, where Vcap,DC is lowest and the resets draw the most from vr,
on the extracted core. vr is sampled at the end of each soft reset, and counts as settled from
the first sample after which it stays within 1 mV of its loaded level at the end of the 3 us
run.

| Corner | Loaded vr | Headroom vr - Vcap,DC | vdd at 90 % | vr within 1 mV | After vdd at 90 % |
|---|---|---|---|---|---|
| tt | 1.703 V | 0.734 V | 0.90 us | 1.32 us | 0.42 us |
| ss_cold | 1.546 V | 0.446 V | 0.90 us | 1.42 us | 0.52 us |
| ff_hot | 1.869 V | 1.058 V | 0.90 us | 1.27 us | 0.37 us |

The headroom is taken at a soft reset near 2.4 us, and agrees with the gain bench at the same
corners within 1 mV.

With a 1 us ramp you must therefore allow 0.6 us after vdd reaches 90 % of its value before you
use a decision. A slower ramp was not run.

When the supply is already up and only the sequencer leaves reset, six decisions (300 ns)
suffice (verification records, section "Settling of vr after the release of reset").

## Source impedance

The trip point holds when inp and inn are driven through different source impedances, as a
column line and a ramp buffer are. With inn at 1 kOhm and inp at 10 kOhm, the comparator made
100 of 100 correct decisions of alternating +2 mV and -2 mV inputs at ff_hot and both window
ends, on the extracted core (own row unequal_sources, CI run).

## Layout

qcc_pair and sa_latch are drawn by Magic scripts from the PDK's device generators (`make
layout`) and pass DRC in KLayout and Magic and LVS against their schematics in the CI run. The
other blocks are schematics so far, and the wires between the blocks carry estimated loads.

| Block | Size | Arrangement |
|---|---|---|
| qcc_pair | 1283.3 um² | Cs and Cout of both halves in one common-centroid array of twelve MIM units, Min of each half in four parts of a common-centroid quad, each in its own n-well |
| sa_latch | 348.9 um² (18.15 by 19.23 um) | input pair ABBA BAAB between dummies, cross-coupled pairs, resets and output inverters mirrored about one axis |

![qcc_pair layout](qcc_pair_layout.png)

![sa_latch layout](sa_latch_layout.png)

The pictures are drawn from the built GDS by `$PYTHON_EXE scripts/layout_picture.py
build/layout/CELL.gds doc/CELL_layout.png`.

## Not yet characterized

These parts of the IP have no run behind them yet, so this datasheet gives no figure for them:

- standby on transistors (it has been simulated on the model only);
- offset and noise at ss_cold and ff_hot, which were run at tt only;
- the delay at tt and ff_hot, which was run at ss_cold only;
- supply ramps slower than 1 us at power-up.
