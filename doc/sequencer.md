# Sequencer

rodqcc_sequencer makes the five phases of the comparator from a clock at eight times the
decision rate, 160 MHz for 20 MS/s, so that each tick lasts 6.25 ns. One sequencer drives the
phase lines of a whole column array, and its valid strobe tells the column counters when out
holds a new decision. It is written in SystemVerilog (rtl/rodqcc_sequencer.sv) and mapped onto
sky130_fd_sc_hd. Every output comes straight from a flip-flop with an asynchronous reset.

| Port | Direction | Function |
|---|---|---|
| clk | input | clock at eight times the decision rate |
| rst_n | input | asynchronous reset, active low |
| enable | input | runs decisions while high and parks the phases in standby while low, synchronous to clk |
| cs_reset, out_reset, transfer, own_input, latch | output | phases of the comparator, active high |
| valid | output | one-tick strobe that marks a new decision on out, held low for the first SETTLING_DECISIONS decisions after reset and after standby |

| Parameter | Default | Function |
|---|---|---|
| SETTLING_DECISIONS | 3 | decisions after reset and after standby that carry no strobe, at least 1 |

## Decisions

A decision takes eight ticks. The tick table is fixed at two soft-reset and four amplify ticks.

| Tick | Phase | cs_reset | out_reset | transfer | own_input | latch | valid |
|---|---|---|---|---|---|---|---|
| 0 | reset | 1 | 1 | 0 | 0 | 0 | 1 after a latch tick that is not discarded |
| 1-2 | soft reset | 0 | 1 | 1 | 0 | 0 | 0 |
| 3-6 | amplify | 0 | 0 | 1 | 1 | 0 | 0 |
| 7 | latch | 0 | 0 | 0 | 0 | 1 | 0 |

While rst_n is low every output is 0. The first rising edge after the release starts tick 0.

## Valid strobe

out settles within 3 ns of the latch rise and holds until the next latch rise. valid is the
latch output delayed by one register, so it is high for exactly the tick after each latch tick.
You should sample out and valid together on the rising edge that ends the strobe, 12.5 ns after
the latch rise and 37.5 ns before the next one.

The first SETTLING_DECISIONS decisions after reset and after standby carry no strobe. The first
soft reset after either has no ride-up of Min's gate before it to cancel its kick on the inputs,
so with unequal source impedances on inp and inn that decision can be wrong, and through a slow
source the next one too. The default of three holds one decision more as margin (datasheet,
section "Standby"). A counter of $clog2(SETTLING_DECISIONS + 1) bits, two at the default, is
loaded with SETTLING_DECISIONS by reset and by every held reset tick and counts the latch ticks
down, and valid follows latch only once it reads zero. A value below one stops elaboration with
an error in Icarus and in Yosys.

## Standby

While enable is low at the end of the reset tick, the sequencer stays in tick 0. The phases are
then parked: Cs is held at vr (cs_reset high), Cout at ground (out_reset high), transfer and
latch are low, and own_input rises from the second held tick on. In a normal reset tick Min's
gate floats for one tick while the release switch is open, and own_input then ties it to its own
input, so that it does not drift on junction leakage through a long standby. No phase switches,
the preamp and the StrongARM latch draw no current, and only refgen's divider does. out keeps
the last decision because the SR latch holds while latch is low.

enable is sampled at no other edge, so a decision that has left its reset tick always runs to
its latch tick and its strobe. The rising edge that first samples enable high ends the
stretched reset tick and starts the soft reset.

| Event | Time from the rising edge E that samples enable |
|---|---|
| enable low at the end of tick 0 | E: tick 0 continues, the phases do not change |
| enable falls in ticks 1 to 7 | the decision completes, and the next tick 0 is held |
| enable high at the end of a held tick 0 | E: soft reset (tick 1) starts |
| first latch rise after standby | E + 6 ticks (37.5 ns) |
| first latch rise after standby whose decision is strobed | E + 6 ticks + 3 decisions (187.5 ns) |
| first valid strobe after standby | E + 7 ticks + 3 decisions (193.75 ns), for one tick |

enable must meet the clock edge like any synchronous input. The flow constrains it, and rst_n,
with an input delay of 2.0 ns after the clock.

Note that no Cs draws charge from vr in standby, so vr rises to its unloaded level, as it does
during reset. That does not move the trip point of the decisions after standby, so the hold is
sized from the decisions themselves. `make first-decisions` runs the transistor benches through
reset and 20 us of standby at every corner and both window ends, and prints the hold (verification
records, section "First decisions after reset and standby"). If the preamp's gate network
changes, you must run it again and raise SETTLING_DECISIONS above the hold it prints. The transistor benches run the sequencer in d_cosim through
rtl/rodqcc_sequencer_cosim.sv, whose input vector carries clk, rst_n and enable and whose
output vector carries the phases and valid. benches/sequencer_drive.inc holds enable high
unless a deck sets a standby window.

## Verification

`make sequencer-bench` compiles and runs two Icarus simulations and prints `failures = N` and
`unknown_outputs = N`. It stops with an error when a file is missing, a simulation does not
compile or run, or a summary line is missing.

The testbench (tests/sequencer/rodqcc_sequencer_tb.sv) runs the sequencer with the real-number
model of the comparator at its nominal parameters and counts failures of these checks:

| Check | How |
|---|---|
| tick table | the phases and valid against a reference tick in the middle of every tick |
| standby | entry in the amplify phase and in the reset tick, 40 and 24 held ticks with own_input high, exit, and enable pulses outside the reset tick that must be ignored |
| strobe | valid rises at least 3 ns after latch, out does not change while valid is high, out equals the sign of inp - inn at every strobe, one strobe per decision that is not discarded |
| discarded decisions | the hold read from the sequencer's parameter, the first strobe after reset with latch SETTLING_DECISIONS + 1, no strobe for the SETTLING_DECISIONS decisions after each standby and a strobe for the next, three times the hold discarded in all |
| conversion | a 4 mV-a-decision ramp on inn against a pixel level on inp, counted in the testbench until out falls, must give code 11 |

The reset test (tests/sequencer/rodqcc_sequencer_reset_tb.sv) holds rst_n low from power-up with
enable unknown, releases it into standby and into running decisions, and resets again in the
amplify phase. It counts the outputs that are ever x or z after reset.

tests/test_sequencer_hold.py, under pytest, runs the testbench with holds of 1, 8 and 9, past the
three bits that the counter had before it was sized from the parameter, and checks that holds of
0 and -1 stop elaboration with the range error in Icarus and in Yosys with read_slang.

The planted fault tests/faults/valid_with_latch.patch makes valid rise with latch, one tick
early. The sign-off fault check applies it to a copy and expects the sequencer_bench row to fail.

## Flow

`make sequencer-flow` runs flow/run.sh, which takes the sequencer through the stock OpenROAD
flow on sky130hd (flow/config.mk, flow/constraint.sdc) with its outputs under build/flow. The
flow repairs setup and hold at a slow corner (sky130_fd_sc_hd__ss_n40C_1v60) and a fast corner
(sky130_fd_sc_hd__ff_n40C_1v95), with a hold margin of 0.1 ns, and repairs once more after the
clock tree with the constraints read again. The constraints derate every cell and net by 5%,
early and late. The script runs KLayout's DRC deck of the flow on the final GDS, times the
routed block with its extracted parasitics at each corner (flow/timing.tcl), and prints
`violations = N` (routing, antenna and DRC) and `slack = X`, the worst setup or hold slack in ns.
It stops with an error when a report or a figure is missing. The flow's LVS target is not used,
because it fails as installed.

## Results

The first column of figures comes from the sequencer and flow benches of the CI run of revision
310d7ac (`signoff run signoff/rodqcc.toml` in a whole `bash .ci/run`), with the hold of seven
that the sequencer had then, and the fault's from the faults check of the same run, which
applies tests/faults/valid_with_latch.patch to a copy. The second column comes from
`bash tests/sequencer/run.sh` and `NUM_CORES=2 bash flow/run.sh` on revision 739c688, with the
hold of three, and the fault's from the same patch applied to a copy by hand and the testbench
run on it.

| Figure | Limit | Revision 310d7ac | Revision 739c688 |
|---|---|---|---|
| testbench failures | 0 | 0 | 0 |
| outputs unknown after reset | 0 | 0 | 0 |
| testbench failures with valid_with_latch | more than 0 | 102 | 118 |
| routing, antenna and DRC violations | 0 | 0 | 0 |
| setup slack, slow corner | at least 0 | 1.949 ns | 2.185 ns |
| hold slack, slow corner | at least 0 | 0.327 ns | 0.355 ns |
| setup slack, fast corner | at least 0 | 3.388 ns | 3.447 ns |
| hold slack, fast corner | at least 0 | 0.129 ns | 0.142 ns |
| cells after synthesis | | 12 flip-flops, 490 um² | 11 flip-flops, 469 um² |
| wall time of flow/run.sh | | 113 s in the CI run | 59 s on two cores |

The settling counter adds two flip-flops at the hold of three (three at the hold of seven) to the
nine of the sequencer without it. The worst setup path at the slow corner ends at the latch
output port, and the worst hold path at the fast corner runs from enable to the settling counter
(build/flow/timing.log).

The transistor benches run the sequencer in d_cosim with enable high, so the counter and the
standby phases do not change their figures. `make first-decisions` and `make standby` run the
sequencer through standby on transistors (verification records, sections "First decisions after
reset and standby" and "Standby").
