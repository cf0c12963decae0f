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
The pair inverts, so vout_n - vout_p follows inp - inn with a gain of
2(Cs/Cout)r/(1 + (1 + eta Cs/Cout)r), where Cout is all the capacitance on vout, r the ratio of
the amplify time to the soft-reset time and eta the drain feedback. r is 2 by the tick counts,
but the phase edges and the select kicks on Min's gate bring it to about 1.5 as fitted by the
model bench, and eta is about 0.02. At ss_cold and vcm 0.15 V the fitted values (Cs 305 fF,
Cout 75 fF, r 1.54, eta 0.021) give the model a gain of 4.54 against 4.44 on the transistors
(verification records, section "Real-number model against the transistors"). Its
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
| valid | output | one-tick strobe in the tick after each latch tick, when out holds a new decision, low for the first seven decisions after reset and after standby |

You drive inp from the pixel column and inn from the ramp buffer. Every testbench feeds each
input through 10 kOhm with 0.5 pF of line capacitance, and the decisions stay correct with
1 kOhm on inn and 10 kOhm on inp (Driving the comparator below).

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
the rising clock edge that ends the strobe, 12.5 ns after the latch rise. After the sequencer
leaves reset, vr needs six decisions to come within 1 mV of its loaded level, and after standby
it needs seven, so the sequencer holds valid low for the first seven decisions after either (verification records, sections "Settling of vr
after the release of reset" and "Standby"). If you count decisions by latch rather than by
valid, you must discard those six yourself.

## Standby

While enable is low at the end of the reset tick, the sequencer holds tick 0: Cs stays at vr,
Cout at ground, transfer and latch stay low, and own_input rises from the second held tick on,
so that Min's gate sits on its own input instead of floating. out keeps its last decision. No
phase switches, so apart from leakage only the refgen divider draws current (0.22 to 0.33 uA
over the corners in the energy split below). enable is sampled
at no other edge, so a decision in progress always completes with its strobe. After the edge
that samples enable high, the first latch rises 6 ticks (37.5 ns) later. vr rises to its
unloaded level in standby, and the sequencer holds valid low for the first seven decisions after
standby, as after reset.

`make standby` runs the comparator with inp at 10 kOhm and inn at 1 kOhm (0.5 pF each) and
alternating +1 mV and -1 mV inputs through twelve decisions after reset, 20 us of standby and
twelve decisions after it, on the extracted core at every corner and both window ends
(revision a009474).

| Corner | vcm | vr in standby | Loaded vr | First decision after reset | First decision after standby | vr at the 7th and 8th decision after standby |
|---|---|---|---|---|---|---|
| tt | 0.15 V | 1.797 V | 1.703 V | wrong | wrong | +0.73, +0.33 mV |
| tt | 0.45 V | 1.797 V | 1.733 V | wrong | wrong | +0.50, +0.23 mV |
| ss_cold | 0.15 V | 1.617 V | 1.546 V | right | wrong | +1.15, +0.59 mV |
| ss_cold | 0.45 V | 1.617 V | 1.581 V | right | right | +0.57, +0.29 mV |
| ff_hot | 0.15 V | 1.977 V | 1.869 V | wrong | wrong | +0.35, +0.16 mV |
| ff_hot | 0.45 V | 1.977 V | 1.894 V | wrong | wrong | +0.26, +0.12 mV |

The first decision after reset or standby can be wrong, and every later one was right. vr is
within 1 mV of its loaded level by the eighth decision, the first that valid marks, and sel_own
stayed at vdd through standby at every point. If you
count decisions by latch rather than by valid, you must discard the first seven yourself.

## Input common-mode window

The input common mode (the mean of inp and inn) may lie anywhere from 0.15 V to 0.45 V, and every
figure of the electrical characteristics holds across that window. The top of the window is
set by the headroom of the reset level over the soft-reset level (vr - Vcap,DC), which
shrinks as the input common mode rises. It is smallest at the slow corner.

The table gives that headroom and the gain at the slow corner, from `make gain-vcm` (revision 4616266) on the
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
| Offset sigma, untrimmed | tt, 30 mismatch samples, vcm 0.15 V | | 1.70 | | mV | extracted core | make offset-spread |
| Offset sigma, untrimmed | tt, 30 mismatch samples, vcm 0.45 V | | 1.70 | | mV | extracted core | make offset-spread |
| Offset, mean of the samples | tt, 30 samples, vcm 0.15 V and 0.45 V | | -0.10, -0.09 | | mV | extracted core | make offset-spread |
| Offset without mismatch | tt, vcm 0.15 V and 0.45 V | | 0.004, 0.039 | | mV | extracted core | make offset-nominal |
| Offset, largest sample | tt, 30 samples, both window ends | | | 3.94 | mV | extracted core | make offset-spread |
| Trip-point shift with ripple on vdd | 30 mV peak-to-peak, 1 ns edges, 5 MHz, every corner, both window ends, no mismatch | | | 0.036 | mV | extracted core | CI run |
| Delay, latch to valid output, 1 mV input | ss_cold, both window ends, no mismatch | | | 1.52 | ns | extracted core | make delay-step |
| Delay, latch to valid output, 10 mV input | ss_cold, both window ends, no mismatch | | | 1.17 | ns | extracted core | make delay-step |
| Delay, latch to valid output, 0.1 mV input | ss_cold, both window ends, no mismatch | | | 2.17 | ns | extracted core | make delay-step |
| Input-referred noise, estimate | tt, both window ends | | 228 | | uV rms | extracted core | make noise-terms |
| Power at 20 MS/s, refgen included, sequencer excluded | every corner, vcm 0.15 V and 0.45 V | 16.2 | 29.7 | 40.0 | uW | extracted core | make energy-split, power bench |
| Energy per decision | as above | 0.81 | 1.49 | 2.00 | pJ | extracted core | make energy-split, power bench |
| refgen divider current | as above | 0.22 | 0.26 | 0.33 | uA | extracted core | make energy-split |
| vr, loaded | every corner, vcm 0.15 V | 1.546 | 1.703 | 1.869 | V | extracted core | make vr-power-up |
| vr within 1 mV of its level, after vdd reaches 90 % | 1 us vdd ramp, every corner, vcm 0.15 V | | 0.42 | 0.52 | us | extracted core | make vr-power-up |
| Model gain against the transistors | every corner, both window ends, larger of the errors at 0.5 mV and 2 mV | 0.24 | 0.69 | 0.69 | % | model against extracted core | CI run |
| Conversion residual, rms about each comparator's mean | 10-bit ramp over 0.15 to 0.45 V, 8 comparators, 33 pixel levels | | 0.72 | | codes | model | make conversion |

Typical figures are at tt and vcm 0.15 V unless the conditions name another point. The divider
current is the refgen divider's energy per decision over vdd and the 50 ns decision period.

The netlist column says what was simulated. In "extracted core", qcc_pair and sa_latch come from
their extracted layouts, and sr_latch, phase_drivers and refgen from their schematics with the
estimated wire loads between blocks. The last two rows come from the real-number model, fitted
to block runs of the extracted core at each point.

The runs are of two kinds. The CI run is one whole `bash .ci/run` on a clean clone of revision
310d7ac (`signoff run` on each configuration), whose worst figures are listed in the Results
section of the project overview. The record runs are the make targets named in the table, each
a `signoff sim` of the benches in signoff/rodqcc.toml or records/ on the drawn core, which write
under build/records/.

The phase drivers and refgen were last changed for energy in revision 4616266 (verification
records, section "Energy per decision"). The rows of `make gain-vcm`, `make energy-split` and
`make vr-power-up` were run on that revision, and those of `make offset-spread`, `make
offset-nominal`, `make delay-step` and `make noise-terms` on revision a009474, which has the same
circuits. The conversion residual comes from the model fitted to the design before that change.

## Noise

The input-referred noise is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. It adds four terms in root-sum-square: the kT/C of the soft
reset on Cs, the kT/C of the Cout reset referred through the gain, Min's channel noise from
.noise at the bias of the amplify phase integrated over the 25 ns amplify window, and the
StrongARM latch's .noise at its input divided by the preamp gain. The figures below come from
`make noise-terms` (the noise bench at tt) on the extracted core, revision a009474.

| Term | vcm 0.15 V | vcm 0.45 V |
|---|---|---|
| soft reset on Cs, kT/C | 92.0 uV | 92.5 uV |
| Cout reset, kT/C over the gain | 77.6 uV | 78.0 uV |
| Min channel noise over the amplify window | 162.1 uV | 160.7 uV |
| latch noise over the gain | 106.7 uV | 107.0 uV |
| total, root-sum-square | 228.4 uV rms | 227.9 uV rms |

The same runs give the values that the terms rest on: Cs of 302 fF and Cout of 70 fF as
simulated, a slope factor of 2.47 for Min in the soft reset, a gain of 4.43 at 0.5 mV, and
473 uV rms at the latch input over its 119 ps regeneration window. Min's channel noise is the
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
window ends, and once without mismatch, on the extracted core (revision a009474). The bench
searches the trip point in one run and prints the input difference at which out changes. The
samples are drawn against the normal quantile of their rank, so a normal spread lies on a
straight line whose slope is the sigma.

| vcm | Samples | Mean | Sigma | Smallest | Largest |
|---|---|---|---|---|---|
| 0.15 V | 30 | -0.10 mV | 1.70 mV | -3.94 mV | 3.23 mV |
| 0.45 V | 30 | -0.09 mV | 1.70 mV | -3.94 mV | 3.31 mV |

The sigma is the sample standard deviation (n - 1) and matches the figure that signoff prints
for the offset row (1.703 and 1.699 mV). Without mismatch the offset is 0.004 mV at vcm 0.15 V
and 0.039 mV at 0.45 V (`make offset-nominal`, dotted lines). The sigma was 2.00 mV before the
phase drivers were slimmed and 1.23 mV before the release switch came in. The kit draws each
device's mismatch in the order in which the netlist is expanded, and phase_drivers comes first
in rodqcc, so each of those changes gave the pair and the latch a new set of draws. The offset
trace in the verification records shows that the release switch itself adds about 0.01 mV,
and that its revision's samples differ from those of the same circuit with the old draw order
as much as the sigma moved. 30 samples give the sigma to about 13 %. The offset of each sample
barely depends on the input common mode.

### Delay against input difference

![Decision delay against input difference at ss_cold](delay_step.png)

`make delay-step` runs the delay bench at ss_cold with an input difference of 0.1, 0.3, 1, 3 and
10 mV at both window ends, extracted core, without mismatch (revision a009474). Each point is
the slowest of the four output edges that the bench times (out and out_b, rising and falling).
The delay grows from 1.17 ns at 10 mV to 1.52 ns at 1 mV and 1.83 ns at 0.3 mV, and reaches
2.14 ns at vcm 0.15 V and 2.17 ns at 0.45 V at 0.1 mV, so out is valid 3 ns after latch rises
down to 0.1 mV at the slow corner. The offset without mismatch of this revision is 0.014 mV
(energy records), well under the smallest step. Before the phase drivers were slimmed it was
0.15 to 0.18 mV, and the 0.1 mV points then took up to 3.27 ns, because the latch resolved less
than the nominal difference.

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

## Driving the comparator

You drive inp from the pixel column line, inn from a ramp buffer that every column shares, and
the five phase pins from lines that the sequencer drives across the array. This section gives
what rodqcc asks of those sources. The figures come from runs of the extracted core without
mismatch, each recorded with its command and revision in the verification records, section
"Driving the inputs".

### When the inputs are sampled

Each input drives Min's gate in one half during the soft reset and in the other half during
the amplify phase, so each input is sampled in both windows.

| Ticks | Phase | inp | inn |
|---|---|---|---|
| 0 | reset | not sampled | not sampled |
| 1-2 | soft reset | sets Vcap,DC of the n half | sets Vcap,DC of the p half |
| 3-6 | amplify | drives the p half | drives the n half |
| 7 | latch | not sampled | not sampled |

The soft reset integrates the level of the input on Min's gate over its two ticks, and the
amplify phase does the same over its four. You must therefore hold both inputs steady from the
start of tick 1 until latch rises, and change them in tick 7 or tick 0, best just after latch
rises, as every testbench does (1 ns after the rise). A change made then has 11.5 ns to settle
before tick 1 starts.

### Settling after a step

For decisions of +-1 mV, an input that steps must be within about 3 mV of its final level when
tick 1 starts. The records step inp or inn up from 0.15 V and alternate each step with a
decision of 1 mV of the sign that the step spoils, at every corner (`make input-steps`, revision 04bbf6f, before the phase drivers were slimmed). Through
10 kOhm and 0.5 pF the time constant is 5 ns.

| Step | Source | Left at the start of tick 1 | Decisions after the step |
|---|---|---|---|
| 30 mV | 10 kOhm, 0.5 pF | 3.0 to 3.5 mV | all correct |
| 100 mV | 10 kOhm, 0.5 pF | 9.9 to 10.5 mV | all wrong |
| 300 mV | 10 kOhm, 0.5 pF | 29 to 31 mV | all wrong |
| 300 mV | 3 kOhm, 0.5 pF | 0.17 to 0.19 mV | all correct |
| 300 mV | 1 kOhm, 0.5 pF | under 0.04 mV | all correct |

The error left at the end of the soft reset does not predict the outcome, because the soft reset
integrates the whole of its two ticks. A single-pole source with time constant tau leaves
S*exp(-11.5 ns/tau) of a step S at the start of tick 1.

After a step that cannot settle, you must discard the next decision. One decision is enough.
When inn steps back by 300 mV from the top of its ramp to 1 mV under inp and stays there
(`make ramp-reset`, revision 04bbf6f), only the first decision after the step was wrong through 10 kOhm, and none
through 1 kOhm, at every corner. With a ramp that settles like 1 kOhm and 0.5 pF a column (see
the ramp buffer below) you need not discard any decision at the start of a conversion.

### Source impedance

At the start of the soft reset the release switch hands Min's gate, which rode up with cs_top in
the reset tick, back to the other input, while cs_top falls. Both inputs are kicked up, and the
source must carry that charge away before the soft reset ends. What is
left then becomes a trip shift when the two inputs' sources differ. The table gives the largest
trip shift over the three corners at vcm 0.15 V, where the kick is largest, with the source
named on one input and 1 kOhm and 0.5 pF on the other (`make source-impedance`, revision
a009474). The shift is taken against both inputs at 1 kOhm and 0.5 pF, in mV of inp - inn.

| Source R | inp, 0.1 pF | inp, 0.5 pF | inp, 2 pF | inn, 0.1 pF | inn, 0.5 pF | inn, 2 pF |
|---|---|---|---|---|---|---|
| 1 kOhm | +0.04 | 0 | -0.23 | -0.08 | 0 | +0.22 |
| 3 kOhm | +0.81 | +0.23 | -0.30 | -0.88 | -0.24 | +0.24 |
| 10 kOhm | +1.90 | -0.31 | -0.50 | -2.00 | +0.26 | +0.39 |
| 30 kOhm | +1.77 | -0.89 | -0.69 | -2.03 | +0.66 | +0.39 |
| 100 kOhm | -3.19 | no trip point at tt | no trip point at tt and ff_hot | +2.28 | +0.71 | no trip point at ss_cold |

The shift stays under 0.5 mV at every corner when each input sees up to 10 kOhm with 0.5 pF of
line capacitance, up to 3 kOhm with 2 pF, or up to 1 kOhm with 0.1 pF. At 10 kOhm with 2 pF it
reaches 0.50 mV at ff_hot. A lightly loaded line is the harder case, because the same charge
kicks it further. At 100 kOhm the line's time constant reaches a decision period or more, so the
input cannot follow the signal from one decision to the next, and the trip search found no trip
point at some corners. Only vcm 0.15 V was run.

The project's own row holds the decide testbench at 100 of 100 correct decisions of +-2 mV with
inn at 1 kOhm and inp at 10 kOhm, at ff_hot and both window ends (CI run).

### Kick on the inputs

The kick is the comparator's own charge, so it hardly depends on the source. It peaks within
about a nanosecond of the start of the soft reset, and a smaller dip of 2 to 6 mV follows the
start of the amplify phase, when the gates change over to their own inputs. The table gives
its peak on the line, the error on the line when the out_reset pin falls, and the charge that
leaves the pin in each decision and comes back within it, from `make input-kick` (revision
a009474) with inp 2 mV above inn and 0.5 pF on each line. inp and inn agree within 0.4 mV of
peak and 0.06 mV of error, and the table gives the larger.

| Corner | Source | Peak, vcm 0.15 V | Peak, vcm 0.45 V | Error when out_reset falls | Charge a decision |
|---|---|---|---|---|---|
| tt | 10 kOhm | +20.1 mV | +11.7 mV | -0.93 to -1.21 mV | 9.7 to 14.8 fC |
| ss_cold | 10 kOhm | +11.9 mV | +5.4 mV | -1.01 to -1.45 mV | 6.0 to 9.8 fC |
| ff_hot | 10 kOhm | +27.9 mV | +18.7 mV | -0.96 to -1.27 mV | 14.0 to 19.4 fC |
| tt | 1 kOhm | +13.9 mV | +7.8 mV | -0.32 to -0.34 mV | 9.8 to 15.0 fC |
| ss_cold | 1 kOhm | +7.9 mV | +2.8 mV | -0.70 to -0.82 mV | 6.1 to 10.0 fC |
| ff_hot | 1 kOhm | +20.2 mV | +13.4 mV | -0.15 mV | 14.2 to 19.7 fC |

When out_reset falls at the pin, sel_other is already falling, so the error there holds part of
that edge's charge on its way out as well as what is left of the kick. The error on inp and inn
is alike for equal sources, so it cancels as common mode. It does not cancel when the two
sources differ, which is what the trip shift above measures.

### Charge between the inputs

Min's gate carries charge from one input to the other in every decision, as a switched
capacitor does. A net charge of 37 to 39 fC a volt of inp - inn flows from the higher input to
the lower one each decision, which at 20 MS/s is a conductance of 0.74 to 0.78 uA/V (about
1.3 MOhm) between inp and inn at every corner (`make input-kick`, inp swept from 0.15 V to
0.45 V with inn at 0.3 V). It vanishes at the trip point, so it does not move a column's own
decision, but the pixel line must supply up to 0.23 uA when inp and inn are 0.3 V apart.

### Ramp buffer

A buffer of output resistance R_b driving a ramp line of total capacitance C_L acts on each of
N columns like a source of N*R_b with C_L/N of its own, so the tables above hold with those
values. For 1000 columns, R_b = 1 Ohm with C_L = 500 pF matches 1 kOhm and 0.5 pF a column,
and 10 Ohm matches 10 kOhm.

Two charges reach the line from every column in each decision. The kick, up to 19.7 fC at
ff_hot, leaves inn at the start of the soft reset and comes back within the decision, so the
buffer gives and takes N times it (19.7 pC for 1000 columns). The charge between the inputs
does not come back. Column i gives the line q'*(inp_i - inn) each decision, where the charge
slope q' is 37 to 44 fC a volt in this design (Charge between the inputs above, and the row
testbench below). At the decision rate f of 20 MS/s this is a DC current of

    I_pixel = q' * f * (inp_i - inn)            in the pixel line of column i
    I_ramp  = N * q' * f * mean(inp - inn)       in the ramp buffer

that is 6 nA per fC/V for a pixel 0.3 V from the ramp, and 6 uA per fC/V for 1000 such
columns (0.26 uA and 0.26 mA at 44 fC/V). The pixel line's current vanishes at its own trip
point, apart from about 0.2 fC a decision (4 nA) that every column draws alike, so it does not
move the column's own decision. The ramp buffer's current flows through the buffer and the line
and lifts the ramp at each column by

    dV_ramp = R_eff * q' * f * mean(inp - inn)

where R_eff is the effective N*R of that column (below). Neighbouring columns see the same
shift, and it follows the row's mean pixel, so a dark pixel in a bright row converts as if it
sat nearer the row's level, a streak beside every bright object. Digital CDS does not remove
it, because the whole row sits at one level in the reset conversion. The trip point follows a
fraction k of dV_ramp, 0.46 to 0.59 with N*R_b = 2 kOhm and 0.5 pF a column and up to 0.77
with 10 kOhm, so take k = 1 for a slow or heavily loaded line. A static error that shows per
row must stay under a tenth of the temporal noise, 23 uV. With the row's mean 0.3 V from the
ramp this asks

    R_eff <= 23 uV / (k * q' * f * 0.3 V) = 3.83 kOhm / (k * q')      with q' in fC/V

which is 150 Ohm for this design (q' = 43.5 fC/V, k = 0.59), and 2.0 kOhm for a charge slope of
1.9 fC/V with k = 1. The row testbench measures the shift directly. One other column, standing
for the rest of the row, sits 0.3 V from the ramp at the other end of the window, and the
column under test converts a pixel at the ramp's end against a uniform row (`make
row-records`, revision e11eb58, extracted core, 0.5 pF a column).

| N*R_b | Pixel, rest of the row | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 2 kOhm | 0.15 V, 0.45 V | +217 uV | +261 uV | +217 uV |
| 2 kOhm | 0.45 V, 0.15 V | -238 uV | -307 uV | -225 uV |
| 10 kOhm | 0.15 V, 0.45 V | +1.39 mV | +1.70 mV | +1.33 mV |
| 10 kOhm | 0.45 V, 0.15 V | -1.52 mV | -2.02 mV | -1.45 mV |

This design does not meet 23 uV at 2 kOhm. Scaled from these runs, a row 0.3 V away stays
under 23 uV only with R_eff under 150 Ohm, and the rule of 2.1 kOhm that this section used to
give, set against 0.5 mV, leaves a row offset of up to 0.32 mV (0.8 to 1.1 codes of 293 uV).

R_eff also counts the ramp line's own metal. For a line of resistance R_seg a column, driven by
one buffer, the worst column sees

| Drive of the line | R_eff of the worst column | Worst column |
|---|---|---|
| from one end | N*R_b + R_seg*N*(N + 1)/2 | the far end |
| from both ends, tied to one buffer | N*R_b + R_seg*N^2/8 | the middle |
| at taps every M columns, from a bus of negligible resistance | N*R_b + R_seg*M^2/8 | midway between taps |

For a 20 um column pitch, a ramp line of met4 2 um wide with a vss rail 1 um from each side
has, from the kit's nominal extraction coefficients (47 mOhm a square, 8.42 aF/um2 of area,
36.68 aF/um of fringe, and 94 aF/um over the spacing plus 0.57 um of sidewall),

    R_seg = 47 mOhm * 20 um / 2 um = 0.47 Ohm      (0.56 Ohm at the kit's high-resistance corner)
    C_seg = 20 um * (2 um * 8.42 aF/um2 + 2 * 36.68 aF/um + 2 * 94 aF/um / 1.57 um) = 4.2 fF

Over 1000 columns (20 mm) the line alone adds 235 kOhm driven from one end and 59 kOhm driven
from both ends, so the line must be fed at taps. Taps every M columns keep the line's part
under R_line when M <= sqrt(8*R_line/R_seg), which is every 35 columns for 75 Ohm, half of the
bound of this design, and every 130 columns for 1 kOhm, half of the bound at 1.9 fC/V. These metal
figures are estimates, because the column cell is not drawn yet. The line must not run over
the MIM plates of qcc_pair, where it would couple into cs_top.

Each column also hangs its inn on the line. The capacitance of inn is the charge that a 10 mV
step of the ramp draws into the pin in the middle of each phase (`make row-records`, revision
e11eb58, extracted core, every corner and both window ends).

| Phase | Tick of the step | inn capacitance, every corner and both window ends |
|---|---|---|
| reset | 0.5 | 14.9 to 15.4 fF |
| soft reset | 1.5 | 30.6 to 32.6 fF |
| amplify | 4.5 | 32.9 to 34.1 fF |
| latch | 7.5 | 34.6 to 35.9 fF |

In the reset tick inn carries its own wiring in qcc_pair and the select switches, and in the
other ticks one Min gate as well.

With C_seg, a bare line carries about 40 fF a column (40 pF for 1000 columns). At the start of
each soft reset the kick lifts a line of C_L by up to N*q_k/C_L (39 mV for 19.7 fC at 0.5 pF a
column), and by less where R_b*C_L is shorter than the kick's own nanosecond, and it must decay
before the soft reset ends. The part that follows the row, dq_k, up to 7.5 fC a column for a
row 0.3 V from the ramp (the pushed charge of inn across the sweep of the verification records,
section "Charge between the inputs"), must then stay under 23 uV. With the kick at the start of the soft reset and t_s = 11.5 ns to its
end, a single pole gives

    (dq_k / c) * exp(-t_s / (N*R_b*c)) <= 23 uV,      c = C_L/N

so the line may carry at most 2.3 pF a column at N*R_b = 1 kOhm, 1.0 pF at 2 kOhm and 0.15 pF
at 10 kOhm. A heavier line lets the kick linger into the amplify phase. The estimate is
pessimistic, because the comparator integrates inn over both phases. At 2 kOhm and tt the row
testbench found the row shift 22 to 23 uV larger with 2 pF a column than with 0.5 pF, where the
estimate gives 211 uV, and within 20 uV of it from 0.04 pF to 0.5 pF.

### Phase pins

Each phase pin presents the gates of the first stage of phase_drivers. The capacitance is the
charge that the pin draws from its buffer in one decision over vdd, Miller charge included
(`make phase-pins`, every corner and both window ends).

| Pin | Capacitance | Edge from sky130_fd_sc_hd__buf_2 at ss_cold, rise and fall |
|---|---|---|
| cs_reset | 2.87 to 2.91 fF | 47 ps, 40 ps |
| out_reset | 1.78 to 1.81 fF | 39 ps, 37 ps |
| transfer | 1.78 to 1.81 fF | 39 ps, 37 ps |
| own_input | 5.07 to 5.30 fF | 66 ps, 46 ps |
| latch | 3.76 to 3.80 fF | 59 ps, 42 ps |

These figures are from revision a009474. own_input now drives sel_other in one stage and the
latch_b pull-up is narrower than in the drivers of the phase-edge runs below, which ran at
revision 04bbf6f.

The phase drivers restore every edge, so the pins tolerate slow edges. With 100 fF on every pin
and a series resistance that slows all five edges together (`make phase-edges`, ss_cold, revision 04bbf6f), the
gain and delay rows still held with 10 to 90 % edges of 5.3 ns: the gain stayed at 3.92 V/V or
more at vcm 0.45 V, and the delay grew from 1.79 ns at a 1.3 ns edge to 2.14 ns. Keep the
edges at the pins at 2 ns or faster all the same. The delay grows with the latch edge, and above
2 ns the gain testbench samples after the StrongARM has begun to decide, so the runs there show
only that the phases still work.

### Phase lines across the array

Each phase line runs through every column, so its load is the pin capacitance plus the line's
own wire in each column. For 20 um of met2, 0.3 um wide beside neighbours 0.3 um away, the
kit's nominal extraction coefficients give about 5 fF and 8.3 Ohm a column. That is an estimate,
because the column cell is not drawn yet.

| Line | Load a column | Load of 64 columns |
|---|---|---|
| cs_reset | 7.9 fF | 0.51 pF |
| out_reset, transfer | 6.8 fF | 0.44 pF |
| own_input | 10.3 fF | 0.66 pF |
| latch | 8.8 fF | 0.56 pF |

A segment of M columns adds about 0.9*M^2*8.3 Ohm*10.3 fF to the slowest line's edge, 0.32 ns
for 64 columns and 1.26 ns for 128. The buf_2 of the testbenches gives a 1.3 ns rise into 100 fF at
ss_cold, about ten columns' worth. A repeater every 64 columns with eight times that drive
(sky130_fd_sc_hd__buf_16) should keep each edge near 1.4 ns, 1.1 ns from the repeater and
0.3 ns from the wire. That figure is scaled from the buf_2 run and was not simulated. Repeat all five lines at the same columns with repeaters sized to each
line's load. The five lines then keep their timing relative to each other, which phase_drivers
relies on, because transfer falls and latch rises on the same clock edge.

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

- offset and noise at ss_cold and ff_hot, which were run at tt only;
- the delay at tt and ff_hot, which was run at ss_cold only;
- supply ramps slower than 1 us at power-up;
- the trip shift against the source impedance at vcm 0.45 V, which was run at 0.15 V only;
- input steps, the ramp reset and slow phase edges on the slimmed phase drivers, which were run
  on the drivers before them (revision 04bbf6f);
- phase lines and repeaters across an array, which are estimated from the kit's wire
  coefficients and not simulated;
- the ramp line's own metal and its taps, estimated from the same coefficients, and the row
  shift on a distributed line, which the row testbench lumps into N*R_b and C_L/N.
