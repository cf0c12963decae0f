# rodqcc

rodqcc is a column comparator for the single-slope counting ADCs of a CMOS image sensor, on
SKY130 at 1.8 V. It compares the pixel column voltage with the ramp 20 million times a second.
A charge-compression preamplifier (Q-ccAmp) amplifies the difference about four times without
static current, a StrongARM latch decides, and a NAND SR latch holds the decision for the
column counter until the next one. A SystemVerilog sequencer makes the phases from a clock at
eight times the decision rate.

```
 inp (pixel) ──┐        vout_p ┌──────────┐ set_b   ┌──────────┐
               ├ qcc_pair ─────┤ sa_latch ├─────────┤ sr_latch ├── out, out_b
 inn (ramp) ───┤        vout_n └──────────┘ reset_b └──────────┘
 vpre ─────────┘
          ▲ vr                      ▲ latch_b
       refgen              phase_drivers ◄── cs_reset out_reset transfer own_input latch
                                                 ◄── rodqcc_sequencer ◄── clk (160 MHz), rst_n
```

The datasheet, doc/datasheet.md, is the user guide: ports, timing, electrical
characteristics over the corners and the input common-mode window, and the main curves.

## Results

Every figure below comes from one whole `bash .ci/run` on a clean clone of revision 162c3ce, which
ran `signoff run` on signoff/qcc_pair.toml, signoff/rodqcc.toml and signoff/sa_latch.toml (reports
in build/signoff/NAME/report.json) in 3.3 minutes on 8 cores. Whole runs on clean clones of
revisions f4cb9ca and 6488c1d, after changes to comments, scripts, the open items and the layout
script that writes the same GDS, took 3.6 and 3.9 minutes and printed the same figures. Whole runs
on clean clones of revisions 01164c3 and e899bc2, after changes to the documents only, printed the
same figures and took 21.1 and 18.8 minutes on 8 cores, of which the rodqcc configuration's spec
check took 19.7 and 17.6. qcc_pair and sa_latch are simulated from their extracted layouts, and the
other blocks (sr_latch, phase_drivers, refgen) from their schematics with an estimated load on
every internal net and on the runs between blocks. The table that signoff writes for the rodqcc
configuration words these rows "met on the schematic", because three blocks of the comparator are
still schematics. Each row gives the worst value over the corners and the input common-mode window
ends (0.15 V and 0.45 V) that the row runs at.

| Row | Specification | Worst | Where | Status |
|---|---|---|---|---|
| Correct decisions, +-2 mV alternating, typical corner | 100 of 100 | 100 | tt | met, extracted core |
| Correct decisions, +-2 mV alternating, every corner | 100 of 100 | 100 | tt, ss_cold, ff_hot | met, extracted core |
| Correct decisions with inn at 1 kOhm and inp at 10 kOhm (own row) | 100 of 100 | 100 | ff_hot | met, extracted core |
| Trip-point shift with 30 mV ripple on vdd | at most 1 mV | 0.025 mV | ff_hot, vcm 0.15 V | met, extracted core, no mismatch |
| Preamp gain | at least 3 V/V | 4.02 V/V | ss_cold, vcm 0.45 V | met, extracted core |
| Preamp gain, qcc_pair configuration | at least 3 V/V | 4.23 V/V | ss_cold, vcm 0.45 V | met, extracted qcc_pair |
| Delay, latch to valid output at 1 mV | at most 3 ns | 1.65 ns | ss_cold, vcm 0.45 V | met, extracted core |
| Delay, sa_latch configuration | at most 3 ns | 1.58 ns | ss_cold, vcm 0.45 V | met, extracted sa_latch |
| Offset sigma, untrimmed, 30 samples | at most 6 mV | 1.81 mV | tt, vcm 0.15 V | met, extracted core |
| Input-referred noise, estimate | at most 400 uV | 230 uV | tt, vcm 0.15 V | met, extracted core |
| Noise, stretch goal | at most 300 uV | 230 uV | tt, vcm 0.15 V | met, extracted core |
| Power at 20 MS/s with the divider | at most 100 uW | 34.1 uW | tt, vcm 0.15 V | met, extracted core |
| Energy per decision, stretch goal | at most 1.5 pJ | 1.705 pJ | tt, vcm 0.15 V | missed, extracted core; pending, gates nothing |
| Charge into the ramp per volt of the pixel's move (own row) | at most 1.9 fC/V | 2.72 fC/V | tt, vcm 0.15 V | not met after three recorded attempts, extracted core; pending |
| Model against transistors on gain | within 10 % | 1.04 % | tt, vcm 0.15 V | met, model against the extracted core |
| Sequencer testbench around the model, failures | none | 0 | | met, RTL and model |
| Sequencer outputs unknown after reset in Icarus | none | 0 | | met, RTL |
| Sequencer through the OpenROAD flow, routing, antenna and DRC violations | none | 0 | | met, routed sky130hd |
| Sequencer, worst setup and hold slack at the slow and fast corners, 5 % derate | at least 0 | 0.142 ns | fast corner, hold | met, routed sky130hd |

The energy row and the charge row stand in signoff/pending with their best figures, so the rodqcc
configuration ends `SIGNOFF OPEN`. The energy rose from 1.486 pJ (revision 310d7ac) with the
gate precharge, which costs 0.086 pJ a decision, and with the estimated 5 fF on each run between
blocks and the refgen leg of 159/160. The charge row is the project's own: it holds the charge
that a decision takes from the ramp and that follows the pixel, which the gate precharge cut
from 38.6 to 43.2 fC/V to at most 2.72 fC/V (verification records, "Charge into the ramp").

The noise figure is an estimate, because ngspice has no periodic noise analysis. It adds the
kT/C of the soft reset on Cs and of the Cout reset, Min's channel noise from .noise
integrated over the amplify window, and the latch's .noise divided by the preamp gain. The
model's gain error is the larger of its errors at 0.5 mV and 2 mV, and lies between 0.29 % and
1.04 % over the six points. The ripple row's bench finds the trip point by a tracking search in
each ripple state rather than by a slow input ramp. `make ripple-ramp` runs the slow-ramp
method once at ff_hot and vcm 0.15 V and finds a shift of 0.010 mV, its ramp step (verification
records, section "Supply ripple by a slow input ramp"). Every planted fault was caught:

| Fault | What it changes | Caught by |
|---|---|---|
| cout_side_doubled | Cout drawn with twice its side, in the layout script and the schematic | gain row of qcc_pair (1.61 V/V) |
| cs_unit_other_half | a Cs unit of the array wired to the other half | LVS of qcc_pair |
| output_latch_inverted | the SR latch's inputs exchanged | delay row of rodqcc (51.7 ns) |
| valid_with_latch | the valid strobe rising with latch, one tick early | sequencer_bench row (118 failures) |

The model follows the Cout fault: with it applied, the model's gain fell to 1.71 against the
transistors' 1.72 at tt (`make model-fault`, run on the design before the phase drivers were
slimmed, doc/verification.md). qcc_pair and sa_latch end `SIGNOFF PASS`, and rodqcc ends
`SIGNOFF OPEN` on the two rows above. signoff/pending also lists the row shift through the
shared ramp, -105.5 uV against a target of 23 uV in a record outside CI, the blocks still to be drawn
(sr_latch, phase_drivers and refgen, each locked with a row of its own), the column cell, and
the SAR mode with its start-up calibration, of which only a transistor study of the preamp
exists. None of them is part of a configuration yet.

## How it works

Each half of the preamp has a PMOS input device Min whose source is the top of a sampling
capacitor Cs and whose n-well is tied to that source. Cs is reset to vr, and Min then
discharges it for two ticks with the other input on its gate (the soft reset), until Min runs in
weak inversion at the level Vcap,DC. For the next four ticks Min sees its own input, and the
charge that it still draws from Cs lands on Cout. Because one device sees both inputs, its
threshold, its mismatch and its flicker noise cancel, and supply ripple and clock feedthrough
reach both halves alike as common mode. The pair inverts, so vout_n - vout_p follows
inp - inn with a gain of 2(Cs/Cout)r/(1 + (1 + eta Cs/Cout)r), where Cout is all the capacitance
on vout, r the ratio of the amplify time to the soft-reset time and eta the drain feedback. r is 2
by the tick counts, but the phase edges and the select kicks on Min's gate bring it to about 1.5
as the model bench fits it, and eta is about 0.02. At ss_cold and vcm 0.15 V the fitted values
(Cs 305 fF, Cout 75 fF, r 1.54, eta 0.021) give the model a gain of 4.54 against 4.44 on the
transistors (doc/verification.md, section "Real-number model against the transistors").

| Tick | Phase | cs_reset | out_reset | transfer | own_input | latch |
|---|---|---|---|---|---|---|
| 0 | reset | 1 | 1 | 0 | 0 | 0 |
| 1-2 | soft reset | 0 | 1 | 1 | 0 | 0 |
| 3-6 | amplify | 0 | 0 | 1 | 1 | 0 |
| 7 | latch | 0 | 0 | 0 | 0 | 1 |

In the reset tick a release switch in series with the other-input switch, driven by cs_reset_b,
leaves Min's gate open, so the gate rides up with cs_top. At the start of the soft reset it hands
that charge back to the other input just as the fall of Cs draws it off again. This cuts the
trip shift that unequal source impedances on inp and inn cause, but the inputs still carry a
kick at every phase edge, and the source must settle it within its sampling window. The
datasheet's section "Driving the comparator" gives the limits on the source impedance, the kick
and the input steps.

Every column's inn is the same ramp line, so any charge that a decision takes from inn and that
follows the pixel moves the ramp with the row's mean pixel level, a streak beside every bright
object. The selects therefore leave a gap between the inputs, 340 to 710 ps at the start of the
amplify phase and 550 to 1720 ps at its end, in which a switch on each gate sets it to vpre, a copy
of the ramp that the user drives from a buffer of its own. A gate that leaves the pixel reaches
the ramp from vpre, so the charge that it carried from the pixel goes into vpre. The charge that
inn gives a decision now changes by at most 2.7 fC per volt of the pixel's move, where it changed
by 38.6 to 43.2 fC/V before (verification records, "Charge into the ramp"), at 0.086 pJ a
decision. The project's own row ramp_charge asks for 1.9 fC/V and stays open with that figure
after three recorded attempts.

out is 1 when inp is above inn. With 1 mV between the inputs it is valid from 3 ns after latch
rises until the next latch rise, and a smaller difference takes longer (2.17 ns at 0.1 mV at
ss_cold, datasheet). The input common-mode window is 0.15 V to 0.45 V.

## Model

model/rodqcc_model.sv is a real-number SystemVerilog model of rodqcc with the ports of the
transistor top level (inp and inn as reals). It follows each half's soft reset and amplify step
on Cs, dV = n*UT*ln(1 + r*exp(-Vd/(n*UT))), with the drain feedback onto vout, the transfer onto
Cout, and the latch's offset, noise and delay. It reads its parameters from a file named by
`+rodqcc_params=FILE` and runs in Icarus Verilog. The model bench (scripts/model_fit.py) fits
the parameters at each corner and window end to block runs of the extracted cells (Min's slope
factor at its soft-reset bias, the capacitance on Cs and on vout, the charge one half delivers
per volt of gate step into a vout held at two levels, the phase edges and the latch's delay),
then compares the model's gain with the transistors' gain bench at the same point. The
records in doc/verification.md show the model following the planted Cout fault, and a whole
single-slope conversion run on it.

## Sequencer

rtl/rodqcc_sequencer.sv makes the five phases from the clock with a three-bit tick counter,
and adds a standby enable and a registered valid strobe for the column counter. In standby it
holds the reset tick with own_input high, so Min's gate sits on its own input and does not
float. The strobe stays low for the first three decisions after reset and after standby. The
first soft reset after either has no ride-up of Min's gate before it to cancel its kick, so with
inp at 10 kOhm and inn at 1 kOhm the first decision is wrong, and with inp at 30 kOhm the second
as well. vr, still 40 mV high at the second decision, does not move the trip point (`make
first-decisions`, revision ea28b46, extracted core). The third decision is held as margin. Its testbench
around the model (tests/sequencer/) checks the tick table cycle by cycle, standby entry and exit,
the strobe against the model's decisions, the discarded decisions and a short conversion, and a
reset test in Icarus counts the outputs that are unknown after reset. flow/run.sh takes it through the stock
OpenROAD flow on sky130hd at 160 MHz with slow and fast corners and a 5 % derate.

## Layout

qcc_pair and sa_latch, the blocks whose matching and loads set the rows, are drawn by short
Magic scripts in layout/ from the kit's device generators (`make layout` writes
build/layout/CELL.gds). Each passes DRC in KLayout and Magic and LVS with Netgen in its own
sign-off configuration, and every row of signoff/rodqcc.toml simulates their extracted
netlists. The other blocks are still schematics, and the wires between blocks keep their
estimated loads in rodqcc.spice.

| Block | Size | Content |
|---|---|---|
| qcc_pair | 1589.9 um² | Cs and Cout of both halves in one common-centroid array of twelve MIM units, Min's four parts in a common-centroid quad with a well each, switches mirrored about the centre |
| sa_latch | 348.9 um² (18.15 by 19.23 um) | input pair in four fingers a side, ABBA BAAB between dummies, cross pairs, resets and output inverters mirrored about one axis |

![qcc_pair](doc/qcc_pair_layout.png)

![sa_latch](doc/sa_latch_layout.png)

The extracted capacitance of each symmetric net pair, and its difference, is in
doc/verification.md. The drawn load on vout and on Min's drain costs 10 to 18 % of the gain
against the schematic.

## Driving the comparator

Min's gate charge moves to the inputs at every phase edge. At the start of the soft reset each
input jumps by up to 30 mV through 10 kOhm and 0.5 pF (ff_hot, vcm 0.15 V, each phase pin from
sky130_fd_sc_hd__buf_2 alone), and the source must carry that charge away before the soft reset
ends. What is left becomes a trip shift when inp and inn have different sources. With the other
input at 1 kOhm and 0.5 pF, the shift stays under 0.5 mV at every corner for sources up to 3 kOhm
with 0.5 pF or 2 pF, or 1 kOhm with 0.1 pF; at 10 kOhm and 0.5 pF it reaches 1.01 mV (`make
source-impedance`, revision 5655bb9, extracted core). Each input is sampled from the start of tick
1 until latch rises, so it must settle within 11.5 ns of a change made just after latch rises. A
step of 30 mV through 10 kOhm and 0.5 pF does, and the decision after a step of 100 mV or more
through that source is wrong, so you should discard it (`make input-steps` and `make ramp-reset`,
revision 04bbf6f). The charge that follows the pixel goes into vpre, and at most 2.7 fC per volt of
it reaches inn, which a ramp buffer shared by N columns turns into a row offset under a tenth of
the noise while N times its output resistance, and that of vpre's own buffer, stays under about
370 Ohm (datasheet, "Ramp buffer"). The datasheet's section "Driving the comparator" gives these limits
in full, with the phase-pin loads and the buffering of the phase lines across an array. The
project's own row unequal_sources holds the decide bench at 100 of 100 with inn at 1 kOhm and inp
at 10 kOhm at ff_hot and both window ends, on the extracted core.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog supply and ground |
| inp | input | pixel column voltage |
| inn | input | ramp |
| vpre | input | precharge level of Min's gates, a copy of the ramp from a buffer of its own |
| cs_reset, out_reset, transfer, own_input, latch | input | phases from the sequencer, active high at vdd levels |
| out, out_b | output | decision and its complement, for 20 fF each |

The sequencer, `rodqcc_sequencer` in rtl/, is shared by the columns and runs from its own
supply. doc/sequencer.md gives its timing.

| Port | Direction | Function |
|---|---|---|
| clk | input | eight times the decision rate, 160 MHz for 20 MS/s |
| rst_n | input | asynchronous reset, active low |
| enable | input | runs decisions while high, parks the phases in standby while low (sampled at the end of the reset tick) |
| cs_reset, out_reset, transfer, own_input, latch | output | registered phases |
| valid | output | one-tick strobe in the tick after each latch tick, when out holds a new decision, low for the first three decisions after reset and after standby |

## Files

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a block: qcc_half, qcc_pair, sa_latch, sr_latch, phase_drivers, refgen, and the top level rodqcc |
| rtl/ | the sequencer and its wrapper for ngspice's d_cosim |
| model/ | the real-number model of rodqcc, the column of sequencer and model that its testbenches share, and its gain and conversion testbenches |
| flow/ | the script, configuration and constraints that take the sequencer through the stock OpenROAD flow |
| layout/ | Magic scripts that draw the drawn blocks from the kit's device generators (`make layout`) |
| benches/ | ngspice decks, one a figure of the specification, and the noise estimate's decks |
| scripts/ | the noise estimate, the model fit, the charge that the ramp gives a decision, the conversion record, the trip-shift table of the source-impedance record, the first-decisions record, the datasheet's plots, the layout picture, the wiring capacitance of symmetric net pairs and the run-time table |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| records/ | the decks, extra corners and bench entries of the records that CI does not repeat: standby, the first decisions after reset and standby, the slow-ramp ripple check, the inputs and phase pins, the charge into the ramp by phase, the row shift through the shared ramp, the energy split, power-up, the SAR-mode study and the offset trace |
| tests/ | unit tests of the project's own measurement code, the sequencer's testbench and reset test, test cases, and the planted faults |
| doc/ | datasheet, sequencer guide, design review, design notes, verification records, run times and the datasheet's pictures |

## Use

You need the tools of this machine: ngspice 45 with XSPICE and its Icarus Verilog interface,
Icarus Verilog, Magic, Netgen, KLayout (its Python module in `$PYTHON_EXE` for the layout
pictures), Yosys and OpenROAD with the stock OpenROAD flow under `FLOW_HOME`, Python 3 with
pytest and matplotlib, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command
that judges the project. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in
`signoff/pending`.

    make          # build the sequencer and the layouts, and run the decide bench at tt
    make test     # build, run the unit tests and every sign-off configuration, print signoff/pending

`make` compiles the sequencer, draws the two layouts and runs the decide bench at tt in four runs
(both window ends, with 10 kOhm on both inputs and with inn at 1 kOhm). It prints one line of
figures a run (the count of correct decisions and the headroom of vr over Vcap,DC), then the
rows it judges, each "met on the schematic" at 100 of 100, and "Not a sign-off" with the folder
of the runs. On an idle machine of 8 cores it took 107 s in a fresh clone of revision 32c9b2a.
`make test` is what CI runs (`bash .ci/run`). To run one bench at one corner while you work, use
`signoff sim signoff/rodqcc.toml BENCH --corner tt --at vcm=0.15`.

The records in doc/verification.md that CI does not repeat have make targets of their own:
`make vr-settling`, `make crossings`, `make unequal-sources`, `make ripple-mismatch`,
`make ripple-sweep`, `make ripple-ramp`, `make standby`, `make first-decisions`, `make tolerance`,
`make tolerance-decisions`, `make model-fault` and `make conversion`. The records behind the
datasheet's section on driving the comparator come from `make pins-records` (or one at a time,
`make source-impedance`, `make input-kick`, `make input-steps`, `make ramp-reset`,
`make phase-pins` and `make phase-edges`), the SAR-mode study from `make sar-study`, and the
offset trace from `make offset-trace`, the split of the charge into the ramp by phase from
`make ramp-charge-split`, and the row shift through the shared ramp and the load of inn from
`make row-records` (or `make row-shift`, `make row-line`, `make row-tight` and `make
ramp-load`). The datasheet's curves come from
`make datasheet-records`, and `make plots` and `make plot-transfer` draw them. Each writes its
runs under build/records/, build/tolerance/ or build/model_fault/. `make sequencer-bench` and
`make sequencer-flow` run the sequencer's testbench and flow on their own.
