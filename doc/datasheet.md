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
 inn (ramp) ───┤        vout_n └──────────┘ reset_b └──────────┘
 vpre ─────────┘
          ▲ vr                      ▲ latch_b
       refgen              phase_drivers ◄── cs_reset out_reset transfer own_input latch
                                                 ◄── rodqcc_sequencer ◄── clk (160 MHz), rst_n
```

| Block | Function |
|---|---|
| qcc_pair | two Q-ccAmp halves, each a PMOS input device Min that discharges its sampling capacitor Cs onto an output capacitor Cout, and the precharge of Min's gates between the inputs |
| sa_latch | StrongARM latch, loaded by the SR latch |
| sr_latch | NAND set-reset latch with output drivers for out and out_b |
| phase_drivers | buffers, and select lines that leave a gap between the inputs, from the sequencer's phases |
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

Between the two inputs each gate passes through a gap of 340 to 710 ps at the start of the
amplify phase and 550 to 1720 ps at its end, in which both select switches are open and a third
switch sets the gate to vpre. A gate that leaves the pixel therefore arrives at the ramp from
vpre, a copy of the ramp, and not from the pixel, so that the charge it carried from the pixel
goes into vpre and only a small remainder into the ramp (Ramp buffer below). The gaps open only
while both selects are low, never in the reset tick or in standby.

out is 1 when inp is above inn. The comparator draws no static current apart from that of the
refgen divider (Electrical characteristics).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog supply and ground |
| inp | input | pixel column voltage, within the input common-mode window |
| inn | input | ramp, within the input common-mode window |
| vpre | input | precharge level of Min's gates, a copy of the ramp from a buffer of its own (Ramp buffer below) |
| cs_reset, out_reset, transfer, own_input, latch | input | phases from the sequencer, active high at vdd levels |
| out, out_b | output | decision and its complement, for 20 fF each |

The sequencer, `rodqcc_sequencer`, has these ports:

| Port | Direction | Function |
|---|---|---|
| clk | input | 160 MHz, eight times the decision rate |
| rst_n | input | asynchronous reset, active low |
| enable | input | runs decisions while high and parks the phases in standby while low, sampled at the end of the reset tick |
| cs_reset, out_reset, transfer, own_input, latch | output | registered phases, one set for the column array |
| valid | output | one-tick strobe in the tick after each latch tick, when out holds a new decision, low for the first three decisions after reset and after standby |

You drive inp from the pixel column, inn from the ramp buffer, and vpre from a second buffer of
the same ramp. Every testbench feeds each input, and vpre, through 10 kOhm with 0.5 pF of line
capacitance, and the decisions stay correct with
1 kOhm on inn and 10 kOhm on inp (Driving the comparator below). The testbenches drive each
phase pin from sky130_fd_sc_hd__buf_2 with no line between buffer and pin, which gives edges of
37 to 58 ps at ss_cold (Phase pins below). Slower phase edges lengthen the delay and raise the
kick on the inputs.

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
the rising clock edge that ends the strobe, 12.5 ns after the latch rise. The first decision
after reset and after standby can be wrong when inp and inn have different source impedances,
and through a slow source the second as well, so the sequencer holds valid low for the first
three decisions after either (Standby below). If you count decisions by latch rather than by
valid, you must discard those three yourself.

## Standby

While enable is low at the end of the reset tick, the sequencer holds tick 0: Cs stays at vr,
Cout at ground, transfer and latch stay low, and own_input rises from the second held tick on,
so that Min's gate sits on its own input instead of floating. out keeps its last decision. No
phase switches, so apart from leakage only the refgen divider draws current (0.88 to 1.29 uA
over the corners in the energy split below). enable is sampled at no other edge, so a decision
in progress always completes with its strobe. After the edge that samples enable high, the first
latch rises 6 ticks (37.5 ns) later, and the sequencer holds valid low for the first three
decisions after standby, as after reset.

The first decision after reset or standby can be wrong because its soft reset has no rise
before it to cancel. In every other decision Min's gate floats in the reset tick and rides up
with cs_top, and at the start of the soft reset it hands that charge back to the other input
just as the fall of cs_top draws it off again. Before the first decision after reset cs_top
already sits near vr, and in standby the gate sits on its own input, so the first soft reset
only draws charge off the inputs. A slow source is then left several millivolts low when the
soft reset ends, and when inp and inn have different sources that decision's trip point moves.
vr rises to its unloaded level in reset and in standby, up to 108 mV above its loaded level,
but that does not move the trip point. The second decision, with vr still 40 mV high, is right
through 10 kOhm.

`make first-decisions` runs twelve decisions after reset and twelve after 20 us of standby, each
0.25 mV either side of the settled trip point, at every corner and both window ends on the
extracted core (revision 5655bb9, with vpre fed like inn). The table gives, for each pair of
sources with 0.5 pF on each line, the decisions that were wrong somewhere and the largest trip
shift of each decision against the settled ones, in mV of inp - inn over the corners, the window
ends and both exits. With unequal sources the settled trip point itself lies away from that of
equal sources (Source impedance below).

| inp, inn | Wrong | Decision 0 | Decision 1 | Decision 2 | From decision 3 |
|---|---|---|---|---|---|
| 10 kOhm, 1 kOhm | 0 | +8.26 | +0.07 | +0.04 | +0.02 |
| 30 kOhm, 1 kOhm | 0, 1 | +20.05 | +0.77 | +0.05 | +0.02 |
| 10 kOhm, 10 kOhm | 0 | -0.49 | -0.01 | -0.01 | -0.00 |

Two decisions can be wrong, the second only through 30 kOhm, three times the source of the
testbenches, and the sequencer discards one more as margin. With equal sources the first
decision is wrong only after standby at vcm 0.45 V, by -0.27 mV at tt and -0.49 mV at ss_cold
(verification records, section "First decisions after reset and standby"). If you count
decisions by latch rather than by valid, you must discard the first three yourself. sel_own
stayed at vdd through standby at every point of the standby record (`make standby`, revision
5655bb9).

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
| Trip-point shift with ripple on vdd | 30 mV peak-to-peak, 1 ns edges, 5 MHz, every corner, both window ends, no mismatch | | | 0.025 | mV | extracted core | CI run |
| Delay, latch to valid output, 1 mV input | ss_cold, both window ends, no mismatch, phase pins from buf_2 alone | | | 1.52 | ns | extracted core | make delay-step |
| Delay, latch to valid output, 10 mV input | ss_cold, both window ends, no mismatch, phase pins from buf_2 alone | | | 1.17 | ns | extracted core | make delay-step |
| Delay, latch to valid output, 0.1 mV input | ss_cold, both window ends, no mismatch, phase pins from buf_2 alone | | | 2.17 | ns | extracted core | make delay-step |
| Input-referred noise, estimate | tt, both window ends | | 228 | | uV rms | extracted core | make noise-terms |
| Power at 20 MS/s, refgen included, sequencer excluded | every corner, vcm 0.15 V and 0.45 V | 19.5 | 34.1 | 46.0 | uW | extracted core | make energy-split, power bench |
| Energy per decision | as above | 0.98 | 1.70 | 2.30 | pJ | extracted core | make energy-split, power bench |
| Energy a column causes, phase pins included | as above | 1.01 | 1.75 | 2.36 | pJ | extracted core | make energy-split |
| refgen divider current | as above | 0.88 | 1.05 | 1.29 | uA | extracted core | make energy-split |
| vr, loaded | every corner, vcm 0.15 V | 1.546 | 1.703 | 1.869 | V | extracted core | make vr-power-up |
| vr within 1 mV of its level, after vdd reaches 90 % | 1 us vdd ramp, every corner, vcm 0.15 V | | 0.42 | 0.52 | us | extracted core | make vr-power-up |
| Model gain against the transistors | every corner, both window ends, larger of the errors at 0.5 mV and 2 mV | 0.29 | 1.04 | 1.04 | % | model against extracted core | CI run |
| Conversion residual, rms about each comparator's mean | 10-bit ramp over 0.15 to 0.45 V, 8 comparators, 33 pixel levels | | 0.72 | | codes | model | make conversion |

Typical figures are at tt and vcm 0.15 V unless the conditions name another point. The divider
current is the refgen divider's energy per decision over vdd and the 50 ns decision period.
With 100 fF on every phase pin, which gives a 1.3 ns rise at ss_cold, the delay at 1 mV was
1.79 ns (section "Phase pins", extracted core, revision 04bbf6f).

The netlist column says what was simulated. In "extracted core", qcc_pair and sa_latch come from
their extracted layouts, and sr_latch, phase_drivers and refgen from their schematics with the
estimated wire loads between blocks. The last two rows come from the real-number model, fitted
to block runs of the extracted core at each point.

The runs are of two kinds. The CI run is one whole `bash .ci/run` on a clean clone of revision
162c3ce (`signoff run` on each configuration), whose worst figures are listed in the Results
section of the project overview. The record runs are the make targets named in the table, each
a `signoff sim` of the benches in signoff/rodqcc.toml or records/ on the drawn core, which write
under build/records/.

The phase drivers were last changed in revision 97084c0, to time the precharge of Min's gates to
vpre (verification records, section "Energy per decision"). The rows of `make energy-split` were
run on revision 5655bb9, which has that precharge, refgen's divider at 159/160 of vdd and 5 fF
on each run between blocks in place of 2 or 3 fF. The rows of `make gain-vcm` and `make
vr-power-up` were run on revision 4616266, and those of `make offset-spread`, `make
offset-nominal`, `make delay-step` and `make noise-terms` on revision a009474, which has the
circuits of 4616266. They have not been run on the new divider, wire loads and gate precharge
yet. Single runs on revision 6941e8e give a gain of 4.11 V/V at 0.5 mV and 4.06 V/V at 2 mV at
ss_cold and vcm 0.45 V, a worst delay of 1.56 ns at 1 mV, and a loaded vr of 1.695 V at tt and
vcm 0.15 V (verification records, section "Counted whole"). The CI run of revision 162c3ce,
which has all three, gives a gain of 4.08 V/V at 0.5 mV and 4.02 V/V at 2 mV at ss_cold and vcm
0.45 V, a worst delay of 1.65 ns at 1 mV, an offset sigma of 1.81 mV and 1.76 mV (tt, 30
samples, vcm 0.15 V and 0.45 V) and a noise estimate of 230 uV at both window ends. The
conversion residual comes from the model fitted to the design before revision 4616266.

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

`make energy-split` runs records/energy_split.sp and the power bench at the same points (every
corner, both window ends, extracted core, revision 5655bb9). The split deck takes the top level
of circuits/rodqcc.spice with its own vdd source for each block. Each supply current is averaged
over the same eight whole decisions after the lead-in as in the power bench. A 0 V meter between
refgen and vr takes the charge that the Cs resets draw from vr. refgen passes that charge on
from its own supply, so the figure counts it with the preamp, and refgen keeps only its divider.
Each phase runs from the sequencer's buffer through a 0 V meter to its pin, and the charge that
enters the five pins, times vdd, is the energy that the comparator draws from the sequencer.
vpre is fed from a copy of inn's source through 10 kOhm and 0.5 pF, and the charge that it takes
from that source is not metered, so no figure below includes it.

The specification's figure is that of the power bench, which leaves out the sequencer shared by
the columns. The energy a column causes adds its phase pins, because every column you add
loads the sequencer's buffers with them. Energies are in pJ a decision. The last row is the
energy of one 10-bit single-slope conversion, 1024 decisions at the energy of the power bench.

| Block | tt, 0.15 V | tt, 0.45 V | ss_cold, 0.15 V | ss_cold, 0.45 V | ff_hot, 0.15 V | ff_hot, 0.45 V |
|---|---|---|---|---|---|---|
| refgen divider | 0.095 | 0.097 | 0.072 | 0.074 | 0.127 | 0.128 |
| preamp, Cs resets through vr and the precharge NOR | 0.819 | 0.575 | 0.522 | 0.284 | 1.130 | 0.889 |
| phase drivers | 0.466 | 0.463 | 0.372 | 0.369 | 0.589 | 0.587 |
| StrongARM latch | 0.227 | 0.227 | 0.169 | 0.170 | 0.314 | 0.314 |
| SR latch | 0.098 | 0.098 | 0.079 | 0.079 | 0.141 | 0.141 |
| sum | 1.705 | 1.460 | 1.213 | 0.975 | 2.302 | 2.059 |
| power bench, one vdd (specification's figure) | 1.705 | 1.460 | 1.213 | 0.975 | 2.302 | 2.059 |
| phase pins, from the sequencer's buffers | 0.045 | 0.045 | 0.036 | 0.036 | 0.055 | 0.055 |
| energy a column causes | 1.750 | 1.505 | 1.249 | 1.012 | 2.357 | 2.114 |
| 10-bit conversion, nJ | 1.75 | 1.50 | 1.24 | 1.00 | 2.36 | 2.11 |

The sum matches the power bench within 0.0001 pJ at every point. The preamp's own vdd feeds the
NOR that times the gate precharge, 0.042 to 0.083 pJ, and otherwise carries only leakage,
because Min draws its charge from Cs. That charge, and so the energy of the preamp, is larger at
the bottom of the window, where Vcap,DC is lower and each reset has more to restore. The Cs
resets take 45 % of the energy at tt and vcm 0.15 V, and 27 % goes to the phase drivers, most of
it into the wiring of the phase lines in qcc_pair and between the blocks. Each run between
blocks carries 5 fF until the column cell is drawn, the kit's figure for 20 um of met2 beside
its neighbours. The divider draws 0.9 to 1.3 uA, because its bottom leg must fit under refgen's
decoupling capacitors (design notes, section "Reset level"). Together the five pins present
about 14 fF to the sequencer's buffers (section "Phase pins").

The stretch goal of 1.5 pJ a decision is missed at tt, where the specification's figure is
1.705 pJ at vcm 0.15 V, and met at 0.45 V with 1.460 pJ. A column causes 1.750 pJ at tt and
vcm 0.15 V. The goal is met at ss_cold and missed at ff_hot. The gate precharge and the phase
drivers that time it added 0.060 to 0.131 pJ to the power bench against the design before it
(revision 6941e8e), 0.086 pJ at tt and vcm 0.15 V.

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

When the supply is already up and only the sequencer leaves reset, vr needs six decisions
(300 ns) to come within 1 mV of its loaded level (verification records, section "Settling of vr
after the release of reset"). That does not move the trip point. In the record of the Standby
section every decision from the third after reset on was right at every point, so every
decision that valid marks is right.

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
source must carry that charge away before the soft reset ends. In every decision the precharge
to vpre also leaves a net charge on each input, which the source must carry away too (Charge
between the inputs below). What is left becomes a trip shift when the two inputs' sources
differ. The table gives the largest trip shift over the three corners at vcm 0.15 V, where the
kick is largest, with the source named on one input and 1 kOhm and 0.5 pF on the other (`make
source-impedance`, revision 5655bb9, with vpre fed through a line like inn's). The shift is
taken against both inputs at 1 kOhm and 0.5 pF, in mV of inp - inn.

| Source R | inp, 0.1 pF | inp, 0.5 pF | inp, 2 pF | inn, 0.1 pF | inn, 0.5 pF | inn, 2 pF |
|---|---|---|---|---|---|---|
| 1 kOhm | +0.08 | 0 | -0.22 | -0.09 | 0 | +0.23 |
| 3 kOhm | +0.75 | -0.14 | -0.49 | -0.76 | +0.13 | +0.44 |
| 10 kOhm | +1.28 | -1.01 | -1.10 | -1.45 | +0.89 | +0.98 |
| 30 kOhm | -2.66 | -2.74 | -2.24 | +1.99 | +2.22 | no trip point at tt |
| 100 kOhm | -9.52 | no trip point at tt | -5.91 | +6.28 | +4.53 | +3.73 |

The shift stays under 0.5 mV at every corner when each input sees up to 3 kOhm with 0.5 pF or
2 pF of line capacitance, or up to 1 kOhm with 0.1 pF. At 10 kOhm with 0.5 pF, the source of
every testbench, it reaches 1.01 mV at ss_cold, so a column whose pixel line has 10 kOhm trips
about 1 mV away from one whose line has 1 kOhm. From 0.5 pF up the shift grows nearly in
proportion to the source resistance up to 30 kOhm, by 0.07 to 0.1 mV a kOhm. A lightly loaded line is the harder case at a few
kOhm, because the same kick moves it further. At 100 kOhm the line's time constant reaches a
decision period or more, so the input cannot follow the signal from one decision to the next,
and the trip search found no trip point at some corners. Only vcm 0.15 V was run.

The project's own row holds the decide testbench at 100 of 100 correct decisions of +-2 mV with
inn at 1 kOhm and inp at 10 kOhm, at ff_hot and both window ends (CI run).

### Kick on the inputs

The kick is the comparator's own charge, so it hardly depends on the source. It peaks within
about a nanosecond of the start of the soft reset, and a smaller dip of 2 to 5 mV follows the
start of the amplify phase, when the gates change over to their own inputs. The table gives
its peak on the line, the error on the line when the out_reset pin falls, and the charge that
leaves the pin in each decision and comes back within it, from `make input-kick` (revision
5655bb9) with inp 2 mV above inn, 0.5 pF on each line and each phase pin driven from buf_2
alone. inp and inn agree within 0.3 mV of peak and 0.07 mV of error, and the table gives the
larger. vpre's line was fed like inn's and not metered, so its own kick is not given.

| Corner | Source | Peak, vcm 0.15 V | Peak, vcm 0.45 V | Error when out_reset falls | Charge a decision |
|---|---|---|---|---|---|
| tt | 10 kOhm | +22.3 mV | +13.9 mV | -0.75 to -1.05 mV | 11.2 to 16.1 fC |
| ss_cold | 10 kOhm | +13.9 mV | +7.3 mV | -0.69 to -1.20 mV | 7.2 to 10.9 fC |
| ff_hot | 10 kOhm | +30.2 mV | +21.0 mV | -0.80 to -1.13 mV | 15.6 to 20.9 fC |
| tt | 1 kOhm | +15.1 mV | +8.8 mV | -0.47 to -0.50 mV | 11.5 to 16.5 fC |
| ss_cold | 1 kOhm | +8.9 mV | +3.6 mV | -0.72 to -0.86 mV | 7.5 to 11.3 fC |
| ff_hot | 1 kOhm | +21.4 mV | +14.6 mV | -0.35 to -0.36 mV | 15.9 to 21.3 fC |

When out_reset falls at the pin, sel_other is already falling, so the error there holds part of
that edge's charge on its way out as well as what is left of the kick. The error on inp and inn
is alike for equal sources, so it cancels as common mode. It does not cancel when the two
sources differ, which is what the trip shift above measures.

### Charge between the inputs

Min's gate carries charge from each input to vpre in every decision, as a switched capacitor
does. The net charge into inp follows inp - inn by 43 to 44 fC a volt a decision, which at
20 MS/s is a conductance of about 0.87 uA/V (1.1 MOhm) between inp and vpre, while the charge
into inn follows it by only 3.0 to 3.4 fC a volt (0.06 to 0.07 uA/V) at every corner (`make
input-kick`, revision 5655bb9, inp swept from 0.15 V to 0.45 V with inn at 0.3 V). With equal
inputs each input receives 1.9 to 2.8 fC a decision from vpre, 37 to 56 nA at 20 MS/s, so on
average a line sits its resistance times that current above its source, 0.4 to 0.6 mV through
10 kOhm. The pixel line must carry up to 0.2 uA when inp lies 0.15 V below inn.

### Ramp buffer

A buffer of output resistance R_b driving a ramp line of total capacitance C_L acts on each of
N columns like a source of N*R_b with C_L/N of its own, so the tables above hold with those
values. For 1000 columns, R_b = 1 Ohm with C_L = 500 pF matches 1 kOhm and 0.5 pF a column.
vpre needs a line and a buffer of its own, driven from the same ramp, because the charge that
the gates carry from the pixels goes into it (Charge between the inputs above). If you tie vpre
to inn, that charge flows through the ramp buffer again, as it did before the precharge (not
run).

Two charges reach the ramp line from every column in each decision. The kick, up to 21.3 fC at
ff_hot, leaves inn at the start of the soft reset and comes back within the decision, so the
buffer gives and takes N times it. The net charge does not come back: inn receives 1.0 to
2.3 fC a decision at the crossing, a sink current of 20 to 47 nA a column, and it changes by the
charge slope q' times the pixel's distance from the ramp. q' is at most 2.7 fC/V at every corner
(own row ramp_charge, open against 1.9 fC/V), against 38.6 to 43.2 fC/V before the precharge.
Through R_eff, the effective N*R of a column (below), the row's mean pixel then lifts the ramp by

    dV_ramp = R_eff * q' * f * mean(inp - inn)

and the ramp moves with the image, so a dark pixel in a bright row converts as if it sat nearer
the row's level, a streak beside every bright object. Digital CDS does not remove it, because
the whole row sits at one level in the reset conversion. vpre's line moves in the same way by
its own R_eff times 43 to 44 fC/V, and about a tenth of its move reaches the trip point
(estimated from the runs below).

The row testbench measures the trip shift directly. One column converts a pixel at one end of
the window while one other column, standing for the rest of the row, sits 0.3 V away at the
other end, with inn and vpre each on a line of N*R and 0.5 pF a column, against a uniform row
(`make row-records`, extracted core). The precharge cut the shift two to four times, but it still
exceeds a tenth of the noise, 23 uV, at 2 kOhm.

| N*R of inn and vpre | Pixel, rest of the row | tt | ss_cold | ff_hot | Before the precharge, tt |
|---|---|---|---|---|---|
| 2 kOhm | 0.15 V, 0.45 V | -104 uV | -69 uV | -105 uV | +217 uV |
| 2 kOhm | 0.45 V, 0.15 V | +51 uV | -4 uV | +55 uV | -238 uV |
| 10 kOhm | 0.15 V, 0.45 V | -286 uV | -110 uV | -241 uV | +1.39 mV |
| 10 kOhm | 0.45 V, 0.15 V | +53 uV | -230 uV | +70 uV | -1.52 mV |

A lighter line makes it worse: at 2 kOhm and tt the shift was -123 uV and +74 uV with 0.04 pF a
column, -122 uV and +76 uV with 0.1 pF, and -89 uV and +34 uV with 2 pF. Taking the worst shift
at 2 kOhm, 123 uV, as proportional to N*R, a row 0.3 V from the ramp stays under 23 uV while the
R_eff of both inn and vpre stays under 370 Ohm, an estimate, since the runs at 10 kOhm lie below
that proportion. With vpre on its own line for each column the shift at 2 kOhm and tt fell from
-104 uV to -49 uV, and with vpre at 200 Ohm and the ramp at 2 kOhm it was -71 uV and +24 uV, so a
stiff vpre buys part of the rule back.

R_eff also counts the ramp line's own metal. For a line of resistance R_seg a column, driven by
one buffer, the worst column sees

| Drive of the line | R_eff of the worst column | Worst column |
|---|---|---|
| from one end | N*R_b + R_seg*N*(N + 1)/2 | the far end |
| from both ends, tied to one buffer | N*R_b + R_seg*N^2/8 | the middle |
| at taps every M columns, from a bus of negligible resistance | N*R_b + R_seg*M^2/8 | midway between taps |

For a 20 um column pitch, a line of met4 2 um wide with a vss rail 1 um from each side has, from
the kit's nominal extraction coefficients (47 mOhm a square, 8.42 aF/um2 of area, 36.68 aF/um of
fringe, and 94 aF/um over the spacing plus 0.57 um of sidewall),

    R_seg = 47 mOhm * 20 um / 2 um = 0.47 Ohm      (0.56 Ohm at the kit's high-resistance corner)
    C_seg = 20 um * (2 um * 8.42 aF/um2 + 2 * 36.68 aF/um + 2 * 94 aF/um / 1.57 um) = 4.2 fF

Over 1000 columns (20 mm) the line alone adds 235 kOhm driven from one end and 59 kOhm driven
from both ends, so both lines must be fed at taps: every 25 columns keeps the metal's part of
R_eff under 37 Ohm, a tenth of the bound. These metal figures are estimates, because the column
cell is not drawn yet.

Each column also hangs its inn on the line. Its capacitance, the charge that a 10 mV step of the
ramp draws into the pin in the middle of each phase over the step (`make ramp-load`, extracted
core, every corner and both window ends), is 12.4 to 12.8 fF in the reset tick, 30.4 to 32.4 fF
in the soft reset, 32.6 to 34.0 fF in the amplify phase and 34.4 to 35.7 fF in the latch tick.
With C_seg a bare line carries about 40 fF a column. At the start of each soft reset the kick
lifts a line of C_L by up to N*q_k/C_L (43 mV for 21.3 fC at 0.5 pF a column). With N*R_b = 2 kOhm
and 0.5 pF a column the line's time constant is 1 ns, so the kick has decayed over ten time
constants before the soft reset ends, 11.5 ns later. The part of the kick that follows the row
is in the row testbench's shift above, which was run from 0.04 pF to 2 pF a column at 2 kOhm.

### Phase pins

Each phase pin presents the gates of the first stage of phase_drivers. The capacitance is the
charge that the pin draws from its buffer in one decision over vdd, Miller charge included
(`make phase-pins`, every corner and both window ends).

| Pin | Capacitance | Edge from sky130_fd_sc_hd__buf_2 at ss_cold, rise and fall |
|---|---|---|
| cs_reset | 2.81 to 2.84 fF | 47 ps, 40 ps |
| out_reset | 1.78 to 1.81 fF | 39 ps, 37 ps |
| transfer | 1.78 to 1.81 fF | 39 ps, 37 ps |
| own_input | 3.69 to 3.78 fF | 54 ps, 42 ps |
| latch | 3.75 to 3.80 fF | 58 ps, 42 ps |

These figures are from revision 5655bb9. Its phase drivers differ from those of the phase-edge
runs below, which ran at revision 04bbf6f, in the select timing and a narrower latch_b pull-up.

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

A segment of M columns adds about 0.9*M^2*8.3 Ohm*10.3 fF to the slowest line's edge, 0.32 ns for
64 columns and 1.26 ns for 128. A buf_2 gives a 1.3 ns rise into 100 fF at ss_cold (`make
phase-edges`, revision 04bbf6f), about ten columns' worth. A repeater every 64 columns with eight
times that drive (sky130_fd_sc_hd__buf_16) should keep each edge near 1.4 ns, 1.1 ns from the
repeater and 0.3 ns from the wire. That figure is scaled from the buf_2 run and was not simulated.
Repeat all five lines at the same columns with repeaters sized to each line's load. The five lines
then keep their timing relative to each other, which phase_drivers relies on, because transfer
falls and latch rises on the same clock edge.

## Layout

qcc_pair and sa_latch are drawn by Magic scripts from the PDK's device generators (`make
layout`) and pass DRC in KLayout and Magic and LVS against their schematics in the CI run. The
other blocks are schematics so far, and the wires between the blocks carry estimated loads.

| Block | Size | Arrangement |
|---|---|---|
| qcc_pair | 1589.9 um² | Cs and Cout of both halves in one common-centroid array of twelve MIM units, Min of each half in four parts of a common-centroid quad, each in its own n-well |
| sa_latch | 348.9 um² (18.15 by 19.23 um) | input pair ABBA BAAB between dummies, cross-coupled pairs, resets and output inverters mirrored about one axis |

![qcc_pair layout](qcc_pair_layout.png)

![sa_latch layout](sa_latch_layout.png)

The sizes are the area figures that signoff printed in the CI run of revision 01164c3. The
pictures are drawn from the built GDS by `$PYTHON_EXE scripts/layout_picture.py
build/layout/CELL.gds doc/CELL_layout.png`, qcc_pair's from the same revision.

## Not yet characterized

These parts of the IP have no run behind them yet, so this datasheet gives no figure for them:

- offset and noise at ss_cold and ff_hot, which were run at tt only;
- the delay at tt and ff_hot, which was run at ss_cold only;
- supply ramps slower than 1 us at power-up;
- the trip shift against the source impedance at vcm 0.45 V, which was run at 0.15 V only;
- input steps, the ramp reset and slow phase edges on the slimmed phase drivers, which were run
  on the drivers before them (revision 04bbf6f);
- the kick on the inputs with phase edges slower than those of buf_2 alone on each pin;
- phase lines and repeaters across an array, which are estimated from the kit's wire
  coefficients and not simulated.
