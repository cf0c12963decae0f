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

**Offset rise with the release switch.** The offset row rose from 1.23 mV to 2.00 mV (30 samples
at tt, vcm 0.15 V, drawn core) when the release switch came in, but the two figures do not come
from the same mismatch. The kit draws each device's threshold in the order in which ngspice
expands the netlist, and the pair comes before the latch in that order. With two more devices in
the pair, every device after them took another draw (and the extracted pair lists its own
devices in a new order too), so the 30 samples of the two revisions are different columns. A
study pair with the release switches left in place but tied to vss takes the draws of the pair
as built and has the circuit of the pair before the switch. Its 30 offsets lie within 0.22 mV of
those of the pair as built (0.09 mV rms), while its sigma of 1.84 mV stands against 1.23 mV for
the same circuit with the draws of the old order (`make offset-trace-samples`, schematic pair,
extracted latch, verification records). A threshold shift of one sigma on each device of the
pair moves the offset by at most 0.20 mV before the switch and 0.16 mV after it (the transfer
switch), and by 0.007 mV for the release switch itself (`make offset-trace`), so the pair adds
little to the row either way (0.31 mV and 0.25 mV over both halves). The sigma is set by the
devices outside the pair, the latch first among them, and by which draws the 30 samples happen
to hold. The release switch is kept, and nothing needs mending. Two sets of 30 draws of one
circuit differ here by half, so a change to a block is compared on aligned draws (a dummy device
in place of each removed one), not on two runs of the row.

## Reset level

**Loaded vr at 0.89 vdd.** The first divider had 20 equal 20k units tapped at 0.95 vdd. With
the real Cs resets (from Vcap,DC of about 0.96 V at vcm 0.15 V) vr sat at 1.60 V at tt, not
1.71 V (`signoff sim signoff/rodqcc.toml power --corner tt --at vcm=0.15`), because the two Cs load it like 110 kOhm against its 19 kOhm Thevenin resistance. The
divider now has forty 10k units tapped at 0.975 vdd, which halves the Thevenin resistance and
raises the unloaded level, for the same 4.4 uA.

**Energy stretch missed with the divider at a quarter of its current.** With the slimmer phase
drivers and 160 equal units tapped at 159/160 of vdd (1.1 uA), the power bench gave 1.553 pJ a
decision at tt and vcm 0.15 V (revision 6287aa6), against the 1.5 pJ stretch goal. The drivers
stop near 0.38 pJ, because the drawn qcc_pair puts about 16 fF of wiring on cs_reset_b and 8 to
13 fF on each of the other phase lines, so the rest had to come from the divider. Its bottom
leg only sets the unloaded level, and every uA in it costs 0.09 pJ a decision, while a higher
tap adds under 0.02 pJ in the Cs resets for each 1 % of vdd. The bottom leg now carries
0.28 uA (159 units of 40.7k, tap at 636/637 of vdd) with four units in parallel on top, which
keeps the Thevenin resistance at 10.1k. That gives 1.486 pJ (revision 4616266) and raises the
headroom at ss_cold and vcm 0.45 V from 0.160 V to 0.192 V. The narrow 0.35 um units keep the
poly body at about 2300 um², less than the 3200 um² of the decoupling capacitors, but the
kit's generator places 0.35 um res_high_po fingers at a pitch of 0.78 um (ten 39.9 um fingers
drawn by `magic::gencell` with snake on are 7.82 um wide). At that pitch the 163 units fill
about 5100 um², so in a 20 um column refgen would stand about 290 um tall, where its capacitors
alone need about 160 um. If the column cell cannot take that height, the divider of revision
6287aa6 (160 units of 0.35 by 9.25 um, about 1200 um² at that pitch) fits under the
capacitors for 0.07 pJ a decision more, which misses the stretch goal.

**Divider too tall for the column.** At the narrowest width the area of res_high_po follows its
resistance, so no way of drawing the 6.5 MOhm bottom leg of 636/637 brings it under the
capacitors. The divider is back at 159/160 of vdd with a 1.6 MOhm bottom leg, written as one 0.35 by 9.25 um
device on top and four 0.35 by 405.2 um devices below (revision 70620e7). The kit's model gives
each device one head of about 0.72 kOhm, so four long devices carry 155 heads fewer than 159
units, and their drawn length is 10 % more to make up for it. Heads and body follow the resistor
corners and temperature together, which holds the tap within 0.02 mV of 159/160 at every corner.
The divider then covers about 1270 um² at the generator's finger pitch, under the 3200 um² of
the decoupling capacitors. It costs 0.064 pJ a decision at tt and vcm 0.15 V (1.550 pJ against
1.486 pJ), and the headroom at ss_cold and vcm 0.45 V falls from 0.192 V to 0.186 V.

**Stretch goal met on an estimate that left part of the energy out.** The energy stretch row
looked met at 1.486 pJ while each run between blocks carried 2 fF and the five phase pins drew
their charge from a supply that no figure counted. With 5 fF on each run, the nominal figure of
Magic's sky130A.tech for 20 um of met2 beside neighbours, the power bench gives 1.619 pJ at tt
and vcm 0.15 V (revision cbd1cd4), and the pins add 0.050 pJ more (revision 6941e8e). The energy
split now meters the pins and states the energy a column causes beside the specification's
figure, and the stretch row is listed among the open items.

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

**Selects nearly overlapping at ff_hot.** The cross-coupled NOR gates and their feedback
inverters switched about 0.17 pJ a decision more than the select lines need, so they were replaced
by a skewed inverter pair, each select driven from one polarity of own_input (own_b and own_t)
by a fast NMOS and a weak PMOS. In a trial sizing with 0.84 um NMOS and 0.42/0.15 um PMOS
(simulated in the energy split deck, not committed), the gap between the selects at 0.4 V at
the start of the amplify window was 46 ps at tt, 134 ps at ss_cold and only 1.3 ps at ff_hot.
own_t switches one stage after own_b, and that stage used up nearly all of the skew. The PMOS
was lengthened to 0.3 um and the NMOS narrowed to 0.42 um, which gave 64 ps at ff_hot.

**Gain lost to a slow sel_own.** With that pair (revision 4741ac3) the gain at ss_cold and vcm
0.45 V fell from 3.93 to 3.82, although sel_own crossed 0.4 V within 0.42 ns of the Cout release.
With the input at 0.45 V the select switch conducts only near 0.7 of the supply. That level was
not timed in this run, but the weak PMOS reaches it late, so Min's gate held the other input's
level while Cout collected. The faster sel_own below restored the gain. sel_other is now driven in one stage straight from own_input, and sel_own two stages
later by a fast 0.84/0.84 um inverter, which follows out_reset_d through the same number of
stages. A long NMOS (0.42/0.3 um) in own_b's inverter delays the rise of sel_own for the gap at
the start of the window, and a weak PMOS (0.42/0.5 um) in sel_other's driver makes the gap at
its end. The gain came back to 4.17 (revision 6287aa6), and the gap is 42 to 127 ps at the start
and 267 to 849 ps at the end over the corners. The own_input pin now carries about 5 fF of gate
load instead of 1.6 fF, which the sequencer's buffers drive.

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

**Measurements read before vr had settled.** The sequencer was held in reset for 1 us, so no
Cs was reset in the lead-in and vr sat at its unloaded level. The first decision then saw vr
66 mV high at tt and 93 mV high at ff_hot (vcm 0.15 V), decaying with a 60 ns time constant.
The sequencer now leaves reset at 50 ns and every bench runs six decisions before it measures.
In `make vr-settling` on the drawn core, the seventh decision after release, the first that a
bench measures, lies within 0.45 mV of the loaded level at every corner and window end. The
sixth is still 1.04 mV off at tt and vcm 0.15 V, so the lead-in cannot be shorter.

**The lead-in doubled the gain bench.** A decision costs about six times more CPU at
chgtol = 1e-18 than at the default charge tolerance, so six lead-in decisions took the gain run
at tt from about 105 s to 210 s, where the 1 us in reset had cost little. At chgtol = 1e-17 the
same run takes 118 s, and the gain moved by less than 0.002 % against chgtol = 1e-18 (5.04976
and 5.04966 at 0.5 mV, tt and vcm 0.15 V, schematic). A larger step limit saved nothing,
because the step is set by the phase edges. The gain bench and the noise estimate's transient
now run at chgtol = 1e-17, and `make tolerance` tightens it to 1e-18.

**The delay bench could not see an inverted output.** It timed the first crossing of out in
either direction, so an SR latch with its inputs exchanged still gave about 1 ns. Each edge is
now timed in its own direction, so the exchanged latch reads 51 ns (ss_cold, vcm 0.15 V,
schematic). The planted fault is now aimed at the delay row, whose two runs take about a
minute and a half each, where function_tt took five minutes a run.

**CI took 53.5 minutes.** Once the core was drawn, one `bash .ci/run` took 326 run-minutes of
ngspice on 8 cores, and the three configurations ran one after another, so the cores sat idle
while the last long runs of each finished. The offset row alone took 116 run-minutes, because
its 60 runs searched the trip point down to 0.02 mV steps at reltol = 1e-5. The decide, offset
and ripple benches now run at reltol = 1e-4, which cuts a run by a third to a half. A run at
1e-5 moves their figures by less than their resolution (`make tolerance-decisions`, verification
records). The offset search now stops after ten steps, at 0.16 mV, and the configurations run
side by side. The gain bench, whose 0.5 mV input is the smallest signal, keeps reltol = 1e-5.
The next CI run, of revision 9f2675b, took 32 minutes. The gain deck then ran 24 times (rodqcc,
qcc_pair, its planted fault and the model bench), so its charge tolerance went from 1e-17 to
1e-16, which moved the gain by 0.04 % at ss_cold and vcm 0.45 V and cut its run time by a third.

**Record runs timed out on a crowded machine.** The tenfold-tight decide and ripple runs were
started beside 48 ripple-sweep runs and other simulations, about 25 processes on 8 cores, and
each ran past the 30-minute limit of its bench. signoff's limits are wall time, so record runs
are now started only where they get about a core each, and the tight runs were repeated with
fewer runs beside them.

## sa_latch layout

Figures in this section come from the drawn latch, extracted by `signoff extract
signoff/sa_latch.toml sa_latch`. Delays are from `signoff sim signoff/sa_latch.toml delay
--corner ss_cold --at vcm=0.15` on that netlist, against 1.073 ns for the schematic in the same run
with `--schematic`.

**Metal2 notch between via landings.** The first tracks were 0.3 um wide. A via1 landing
(0.32 um) beside a via2 landing (0.37 um) on one track left a step 5 nm wide, which Magic flags
as met2.2. Every metal2 and metal3 track is now 0.37 um wide, the width of a via2 landing, so
the landings lie inside the track.

**Metal3 notches at the crossovers.** The bent metal3 bridge of each crossover was drawn from
butted pieces, and its corners left notches under the 0.3 um width of met3.1. The vertical piece
now runs half a track width past each bend.

**Crossover via against the crossing track.** With the bridge's via2 0.5 um off the axis, its
landing came within 0.125 um of the metal2 that crosses on the axis (met2.2). The via2 now sits
0.55 um off the axis, and 1.0 um in the gate channel, where the vias of the inner input fingers are.

**N-well enclosure of the vdd tap.** The tap row under the vdd rail ran to the edge of the
n-well, inside the 0.18 um of diff/tap.10. It now ends at the side tap columns, 0.25 um inside
the well. The metal of those columns stopped 0.05 um short of the rail (met1.2) and now runs
into it.

**Old layout under the new one.** An early version of the script saved sa_latch.mag in
build/layout, and the next run loaded that cell and drew on top of it. The script now creates
the cell before loading it and writes only GDS.

**Delay of 1.68 ns after extraction.** The first drawn latch met the 3 ns row but missed the
1.5 ns budget of the delay chain. Study runs of the same bench on copies of the extracted netlist
without the wiring capacitance of one net pair (through a scratch configuration that is not
kept in the project) put 0.48 ns of the 0.61 ns rise on out_p and out_n (7.3 fF each)
and 0.10 ns on mid_p and mid_n (7.7 fF each). A second pair of out tracks under the latch_b
track reached the drains of the lower cross pair and the output resets, so latch_b ran between
two out tracks. That pair was removed. The lower cross pair's drain now rises to the upper
out track on metal3, and the output reset's drain joins it on metal2 in its own row. This cut
out_p and out_n to 6.0 fF and the delay to 1.52 ns.

## qcc_pair layout

The pair is drawn by layout/qcc_pair.tcl with the kit's device generators. The twelve MIM
units sit in two rows around a routing channel, p and n units alternating so that the Cs and
Cout groups of both halves share the centre of the array. Min is split into two parts of
4 um, each in a well of its own, and the four parts form a quad with each half's parts on a
diagonal. The switches stand in a row on each side of the quad, and every net between them
runs on a met3 track in the channel. The rule errors come from
`signoff run signoff/qcc_pair.toml --only drc,lvs,pex`, and the gains from the extracted pair
through a copy of the gain bench, as described in the verification records.

**Cout area did not match.** One 4.3 um Cout cannot share the centroid of the array with the
other half's, so each Cout became two units. By the model card's area and perimeter terms, two
units of 3.0 by 3.0 um are 0.3% above the 4.3 um unit at tt but 1.2% above it at ff_hot,
because the perimeter term grows with the split. Units of 3.0 by 2.99 um keep the total within
1% at every corner, and qcc_half now has XCout_a and XCout_b of that size.

**Metal1 spacing at every switch (m1.2, 32 errors in KLayout and 64 in Magic).** With only the
upper gate contact drawn (topc 1, botc 0), the generator keeps the cell centred and moves the
diffusion down by 0.155 um (nfet) or 0.18 um (pfet). The source and drain exits, drawn at the
cell centre, came within 0.065 um of the gate pad. The exits now leave at the height of the
strips.

**Two via1 0.03 um apart (via.2).** On the p half's cs_top join, the via of a quad line and the
via of the track stack nearly met. The script now leaves out the stack's via1 when another via1
on the same join lies within 0.45 um, and the met2 pads connect the two.

**Tracks too close to the MIM plates (capm.2b_a in KLayout, capm.11 in Magic).** The
bottom-plate planes reached 0.6 um into the channel and were joined by met3 bars at its ends,
so the nearest tracks were 0.4 um from bottom-plate metal. KLayout treats every met3 touching a
bottom plate as plate and wants 1.2 um to other met3, and Magic wants 1.34 um from capm to
unrelated met3. The planes now stop at the rows, every track keeps 1.2 um from them, and met2
stubs at both ends of the channel join the planes to the vss tracks.

**Local interconnect notch at the guard-ring taps (li.3).** A 0.29 um li pad on the 0.17 um
ring left a 0.06 um notch beside the ring's side. The tap pad now has the ring's height.

**Output offset and low gain after the first extraction.** The first clean layout gave a gain
of 2.60 (0.5 mV) and 4.28 (2 mV) at tt, vcm 0.15 V, and an output offset of about -5 mV, where
the schematic gives 5.19 and 5.15. vr ran beside cs_top_p (4.35 fF against 0.58 fF on
cs_top_n), inp beside cs_top_n (3.42 fF), and vr beside vout_n (1.31 fF). vss shields around
the cs_top and vout tracks mended that, but the reordered tracks put inn beside sel_own (2.80
fF against 0.16 fF on inp). The sel_own edge then kicked inn alone, and the gain at ss_cold,
vcm 0.45 V fell to 2.74 (0.5 mV) and 3.47 (2 mV). With vss shields on both sides of the input
pair the couplings to the phases differ by under 0.05 fF, and the two gains at ss_cold, vcm
0.45 V differ by 3% instead of 21%.

**Gain below the schematic's by a fifth.** Study runs of the gain deck at ss_cold, vcm 0.45 V,
with groups of coupling capacitors removed from the extracted netlist (not kept), showed that
the loss is the load on vout and on Min's drain, which is joined to vout through the transfer
switch in the amplify phase. The drain join had run beside the cs_top join over the whole quad
height and up to a track at the top of the channel. The vout and drain tracks now sit at the
bottom of the channel next to the switches, the drain join lies outside the gate join, and the
drain track lies within the quad's span. This took vout from 10.5 to 9.8 fF and the drain from
8.3 to 6.8 fF. Together with the input shields it raised the gain at ss_cold, vcm 0.45 V from
2.74 to 3.82 (0.5 mV) and from 3.47 to 3.95 (2 mV), against 4.77 and 4.78 on the schematic.

**Metal1 notch at the release switch (m1.2, 4 errors in KLayout and 12 in Magic).** The release
switch stands above its sel_other switch, and its outer terminal leaves on met1 to a via only
0.36 um away. A 0.3 um exit between the 0.42 um strip and the via pad left a gap of 0.085 um
between them. The exit is now drawn as tall as the strip.

## Drawn core

**Offset sigma rose with the release switch.** On the drawn core before the release switch,
the offset row gave 1.23 mV (30 samples at tt, vcm 0.15 V, a whole `signoff run
signoff/rodqcc.toml` on revision f77c0b2 that was stopped after its spec check). With the
release switch drawn, the CI run of revision b081c52 gives 1.99 mV, with a largest sample of
4.95 mV. The attempts that chose the switch were compared on gain, delay, power and decisions,
not on offset. The row keeps a margin of three against its 6 mV, so the switch is kept for the
unequal-source fix. The rise comes from a new set of mismatch draws, not from the switch (see
the offset rise under Preamp).

## Sequencer bench and flow

Figures in this section come from `make sequencer-bench` with the real-number model at its
nominal parameters (tests/cases/model_params_nominal.txt), and from `make sequencer-flow` on
two cores of a machine shared with other runs.

**The tick table did not compile.** Icarus Verilog 13 does not support unpacked array
parameters, so the table of phases could not be a localparam. The testbench looks each tick up
in a function.

**The conversion counted one code too many.** The counter in the testbench started at the
strobe of the decision before the ramp, which it samples at the edge that ends the strobe, and
gave code 12 where 11 was expected. Counting now starts two ticks after that strobe rises.

**A standby entry in the reset tick was missed.** The testbench waited for the level of cs_reset
while it was already high, so enable fell one tick late, in the soft reset, where it is not
sampled. A decision then started in standby. The testbench waits for rising edges of the phases.

**The testbench hung on an early strobe.** With valid rising with latch, as in the planted fault,
a wait for the rising edge of valid after that of latch never returned, and the run printed no
count. The testbench waits for the level of valid there, and a limit of 20 us of simulated time
ends a hung run with a failure and its count.

**The strobe check raced the latch rise.** With valid and latch rising at the same edge, the
strobe's check could run before the latch time was recorded and then compared with the latch
rise 50 ns before. The check now runs 1 ps after the strobe rises.

**The DRC step remade the whole flow.** flow/run.sh first ran the stock flow and then a second
make for its DRC goal in the same work folder. That make found outputs of the flow older than
their inputs and remade every step from synthesis on, so the run took 570 s where the flow alone
took about four minutes. Both goals now go to one make, and the whole script takes 217 s.

**The flow stopped under CI.** `make test` runs the three configurations with `make -j 3 -k`,
and the jobserver and -k reached the stock flow's make through MAKEFLAGS. Its goals all and drc
then ran side by side, and each missed a file that the other was still writing (2_1_floorplan.sdc),
so the flow bench gave no figure in the CI run of revision 9f2675b. flow/run.sh now clears the
calling make's flags, and under the same `make -j 3 -k` it routes the sequencer with no violation
in 139 s on two cores.

**The first decision after reset and standby was wrong while valid was high.** With inp at
10 kOhm and inn at 1 kOhm, the first decision after reset was wrong at tt and ff_hot, and the
first after 20 us of standby at every point but ss_cold and vcm 0.45 V (`make standby` on
revision c2b0635, whose sequencer already held the strobe, while the sequencer before it
strobed every decision). vr starts those decisions from its unloaded
level, up to 108 mV above its loaded one, and in the plain reset tick Min's gate floats, so in a
long standby it would drift on junction leakage. The sequencer now raises own_input in every
held reset tick, which ties the gate to its own input, and holds valid low for the decisions in
which vr settles. Six held decisions were enough after reset, but at revision a009474, with the
divider tapped at 636/637 of vdd, vr after standby at ss_cold and vcm 0.15 V was still 1.15 mV
off at the seventh decision, so the strobe is held for seven.

**The hold was sized on the wrong cause.** The hold of seven was set from vr coming within 1 mV
of its loaded level, but vr does not decide the first decisions. `make first-decisions`
(revision ea28b46, extracted core) found vr 40 mV high at the second decision after reset at tt
and vcm 0.15 V, which was right, and the first decision right with 10 kOhm on both inputs while
vr was 92 mV high. The first decision fails because its soft reset has no ride-up of Min's gate
before it to cancel: before the first reset tick after power-up cs_top already sits near vr,
and in standby the gate sits on its own input, so the 10 kOhm line is left 4.6 mV low at the end
of that soft reset where the 1 kOhm line is left 0.35 mV low. With 30 kOhm the second decision
is wrong as well. The three-bit counter also wrapped silently, so a SETTLING_DECISIONS of 8 held
no decision and one of 9 held one. The hold is now three, two from the record and one of margin,
the counter is sized from the parameter, and a value below one stops elaboration.

**The standby bench left standby one tick early.** enable rose in the middle of the latch tick's
position, so the edge that ended the held reset tick came one tick before the inputs' grid, and
each input changed 1 ns into the soft reset of every decision after standby. enable now rises
in the middle of a held tick, and the first-decisions bench checks the grid after standby.

**An input error read after standby was 1.8 mV off.** ngspice passes a value through `$&` with
six digits, so at 21 us a time misses by up to 50 ps. A measure at such a time on the edge of
out_reset read -3.0 mV on the 10 kOhm input where the waveform showed -1.2 mV. The
first-decisions bench reads every fast waveform at its crossing (`find ... when`), and passes
only times where the waveform is flat.

**The first decision after standby moved with equal sources.** At ss_cold and vcm 0.45 V, with
10 kOhm on both inputs, it moved by -2.9 mV after 20 us and -3.4 mV after 50 ns of standby on the
extracted core, and by under 0.01 mV on the schematic. Its soft reset starts with the gates at
their input level instead of ridden up, both cs_top end it 51 to 60 mV below their settled level
where the headroom is smallest, and the drawn halves differ by 8.4 mV there. The cause inside the
drawn pair is not traced further. The second decision is right, so the hold covers it.

## Datasheet records

**The power-up record voided its own curve.** The vr_power_up deck printed vr every 20 ns from
0 to the stop time of the run, and the `find ... at=` on the stop time itself found nothing, so
signoff voided the run (tt, vcm 0.15 V). The curve now ends one sample before the stop time.

**The meter on vr read nothing.** The energy split deck measures the charge that the Cs resets
draw from refgen with a 0 V source inside its comparator subcircuit. ngspice names that source
`v.xdut.vmeter_vr`, not `xdut.vmeter_vr`, so the measure of its current failed at both window
ends and no energy was printed. The deck now reads `i(v.xdut.vmeter_vr)`.

**A record stopped the ones after it.** `signoff sim` exits non-zero when any figure that a row
judges is outside its limit, even at a point where the row does not apply. The delay at 0.1 mV
(3.27 ns at ss_cold and vcm 0.15 V, where the delay row holds at 1 mV) and the energy of the
stretch row (2.00 pJ) each stopped make before the next record started. The delay-step and
energy-split targets no longer take that exit code. The plot script fails on every figure that
a run did not print, so a run that failed is still caught.

**The power-up record lost its headroom.** headroom.inc reads the two cs_top nodes, and the
vr_power_up deck saved only vdd, out_reset and vr, so every run ended in an ngspice error. The
deck now saves both cs_top nodes as well.

## Real-number model

Figures in this section come from `signoff sim signoff/rodqcc.toml model --corner tt --at
vcm=0.15`, which fits the model to block runs of the extracted qcc_pair and sa_latch and of the
other blocks' schematics, unless a note says otherwise.

**Model gain 6 % below its own equation.** With the nominal parameter file and settled inputs
(the model's gain testbench in Icarus with +source_time_constant=0, as the tests run it), the
model read a gain of 4.45 where its equation gives 4.72. Each delayed phase edge set its
flag first and then advanced the halves to the present, so the interval before an edge was
integrated under the phase that followed it. The soft reset was aged at the faster rate of a
free vout, and the 70 ps between the fall of cs_reset_b and the rise of transfer_d counted as
conducting. Each delayed edge now lands on a request, and its handler advances the halves under
the old phases before it takes the new one. The model then reads 4.7206 against 4.7206 from the
equation, and 5.3610 against 5.3610 without drain feedback.

**Latch deck stopped with a timestep too small.** The deck that times the latch stopped at
85 ns, on the fourth clock edge, with a 20 ps step limit, whether the clock was a pulse or a
piecewise-linear source and with either integration method. Without a step limit the deck ran
to the end in 15 s (a run of the deck by hand), and ngspice's own error control sets the step.

**Decay and held charge disagreed on the age of the soft reset.** Just before the gate step,
the slope of Cs (an age of Cs*n*UT/I of 11.73 ns) and the charge per volt of gate step into a
held vout (15.25 ns) disagreed by a third. The held run showed the cause. sel_other falls
0.25 ns before sel_own rises, and its edge kicks the floating gate from 0.148 to 0.103 V, which
doubles Min's current until the gate is driven again. The age that the amplify phase finds is
therefore longer than the slope before the step gives. The fit takes the age from the held
charge and prints the decay's age as a check. With the decay's age the model's equation would
read about 14 % above the transistor gain at this point.

**Slope factor of 2.4.** At the end of the soft reset at tt, Min carries 1.7 uA at a
source-gate voltage of 0.83 V, in moderate inversion, and Id/(gm*UT) is 2.44. The soft reset
still follows the weak-inversion law with that slope voltage (62 mV), because 1/I in the held
run rises linearly with time from 4 ns to 1 ns before the gate step, at a rate that gives
Cs*n*UT = 16.6 fC.
The model takes n from the device run at that bias.

## Driving the inputs

**Every small decision after a large step was wrong.** With 10 kOhm and 0.5 pF on each input,
100 mV and 300 mV steps alternating with decisions of 1 mV of the other sign gave 10 of 20
correct at every corner, and 30 mV steps gave 20 of 20 (`make input-steps`). The input changes
1 ns after latch rises and has 11.5 ns before the soft reset starts, so a 5 ns source still
leaves about a tenth of the step there, 10 mV of a 100 mV step. The soft reset integrates the
other input's level over both of its ticks, so an error that has settled by the end of the
soft reset still moves Vcap,DC. The circuit is unchanged. The datasheet states the settling
needed at the start of tick 1 and asks you to discard the one decision after a step that
cannot settle.

**The trip search lost the trip point behind a slow line.** With 100 kOhm on one input and
0.5 pF or 2 pF, the line's time constant is one to four decision periods, and the input lagged
the offset bench's search so far that four of the twelve runs at 100 kOhm ended without a
trip point. Such a run prints no offset. scripts/trip_shift.py shows it as missed and counts it
over any limit, and fails on a run that printed neither an offset nor the miss.

**Slow phase edges inflated the gain.** With every phase edge slowed to 3 ns and 5 ns at
ss_cold, the gain bench read 5.14 and 10.11 at 0.5 mV against 4.21 and 4.78 at 2 mV. The bench
samples vout when latch crosses half of vdd, and latch_b's inverter switches before a slow edge
gets there, so the StrongARM has begun to regenerate at the sample. The edge sweep is read only
as a check that the phases still work, and the datasheet asks for edges of 2 ns or faster.

**Trip shift of 1 mV with 10 kOhm against 1 kOhm after the gate precharge.** With Min's gates
precharged to vpre in the select gaps (revision 5655bb9), the trip point with 10 kOhm and 0.5 pF
on one input and 1 kOhm on the other moved by up to 1.01 mV at ss_cold and vcm 0.15 V, against
0.31 mV before (`make source-impedance`), and the +-1 mV decisions of the standby record fell on
the wrong side of it at five of the six points (`make standby`). From 0.5 pF up the shift grows
with R and barely with C, as a steady current from the comparator into the line would make it.
Each input now receives 1.9 to 2.8 fC a decision from vpre with equal inputs at vcm 0.3 V (`make
input-kick`), about half of the current that the shift asks for. The rest of the cause is not
found yet, and the circuit is unchanged. The datasheet now allows 3 kOhm at 0.5 pF and 2 pF for
a shift under 0.5 mV, where it allowed 10 kOhm.

**A bright row moved a dark pixel by 0.3 mV through the ramp.** With one other column standing
for the rest of the row on a ramp of N*R_b = 2 kOhm and 0.5 pF a column, moving that column's
pixel from the level of the pixel under test to the other end of the window shifted the trip
point of the column under test by +217 to +261 uV and -225 to -307 uV over the corners (`make row-records`, revision
e11eb58, extracted core), where a static row error may reach 23 uV. Each decision moves 39 to
44 fC a volt of inp - inn from the pixel line into the ramp, through the gate swap and the fall
of cs_top under the gate that sits on inn. The gate precharge (section "Gate precharge") sends
that charge into vpre, and the same record gave -69 to -105 uV and -4 to +55 uV at 2 kOhm
(revision 74f18f7). That is still over 23 uV, and the datasheet's section "Ramp buffer" gives
the rule that holds it under: an effective N*R under about 370 Ohm on inn and on vpre.

**The tight row runs stopped at a clock edge.** With a 10 ps step limit and a 20 ps print step,
the row testbench stopped at the first clock fall after 481 ns with a timestep too small, at
every reltol tried, so the cause lies in how ngspice places its steps around the breakpoints of
the clock edges at that step limit. With minbreak set to 1e-15, as in the tight copy of the gain
bench, and a 5 ps print step, the same runs went through, and the testbench keeps both. On the
precharged comparator (revision 0f94081) the run at reltol 1e-7 stopped again with a timestep
too small at ff_hot and vcm 0.45 V, while reltol 2e-7, 3e-7 and 5e-7 went through, so the tight
runs now take reltol 2e-7.

## SAR mode

The preamp can front the comparator of a SAR ADC, whose inputs are the floating top plates of a
capacitor DAC. In today's mode the gate swap moves charge between the two plates every decision,
so in SAR mode own_input stays high and Min's gate stays on its own input. Figures in this
section come from the SAR-mode study in the verification records (extracted qcc_pair and
sa_latch, vr from the bench, soft reset set by pulse phases through kit buffers).

**Gate swap drains floating inputs.** With both inputs floating on 1 pF and 10 mV apart, today's
mode took 3.3 % of the difference away in the first decision at tt, and the difference then
decayed by 7.1 % a decision toward about 5.5 mV. The decay is that of a 35 fF capacitor carried
from one input to the other every decision, close to the gate capacitance of both halves' Min
(about 17 fF each for 2 um² of gate, an estimate from the oxide alone), or a resistor of about
1.4 MOhm between the plates at 20 MS/s. Over ten decisions the difference fell to three
quarters, so the swap cannot stay in SAR mode.

**No gain at today's reset level.** Without the swap the amplify step depends on the input only
while Min is still leaving strong inversion. Deep in weak inversion its source follows its gate,
and it draws the same charge from Cs for any input. With vr at today's level the soft reset ends
there. The recorded sweep stops at 1.2 V above vcm, short of today's level (about 1.5 V at tt),
and already gives a gain of only 0.04 to 0.28 at tt there. The gain peaks where the soft reset
ends near Min's threshold, with vr about 0.9 V above vcm at tt.

**Cs is not reset at a low vr.** At those levels the pfet reset switch, whose well is on vdd,
has little overdrive, and Cs ends the reset tick 50 to 106 mV below vr at the best level of each
run. Below about 0.75 V above vcm at tt it no longer resets Cs at all. A SAR mode needs a reset
switch that passes about 1 V within the reset tick, such as a transmission gate, and its gain
was measured here with this shortfall.

**Soft-reset length.** Half a tick of soft reset (3.125 ns, a study clock of 320 MHz) is the
length to use. It gives the most gain of the three lengths run at every corner, with a best gain
of 2.02 to 2.47 at vcm 0.15 V and 1.97 to 2.00 at 0.45 V, against 1.55 to 1.78 at one tick and
0.99 to 1.06 at today's two ticks (vcm 0.15 V). A quarter tick raised the gain at tt to 2.88 and
2.55, but narrowed the range of vr within 80 % of the best to 75 mV. A shorter soft reset leaves
more charge for Cout, and the output common mode at the latch rise rises from about 0.1 V at two
ticks to 0.33 V to 0.40 V at half a tick and 0.45 V at a quarter, above the 0.25 V of today's
mode. The latch was not checked at that common mode.

**Reset level.** The best vr - vcm follows Min's threshold. With 3.125 ns of soft reset it is
0.775 V at ff_hot, 0.950 V at tt and 1.075 V at ss_cold, and 1.025 V at -20 C and 0.825 V at 85
C at the typical process. The gain stays within 80 % of its best over only 100 to 125 mV of vr,
and Min's source-gate voltage at the end of the soft reset at the best level spans 0.666 V to
0.969 V over the corners, as the level does. A level that is best at tt leaves a gain of 0.56 at
ff_hot, 1.50 at ss_cold and 1.15 at 85 C. At vcm 0.45 V the best level lies 50 mV lower above
vcm at all three corners, but Min's source-gate voltage at the end of the soft reset is the same
at both window ends (0.838 V and 0.834 V at tt). The difference is the reset shortfall, 64 mV at
0.15 V against 10 mV at 0.45 V, so with a full reset vr must follow vcm one for one. A shorter
soft reset moved the best level by only 0.1 V at tt (0.850 V at 12.5 ns, 0.950 V at 3.125 ns), a
third of its spread over the corners, so a calibrated soft-reset length cannot follow the
threshold. vr must be made as vcm plus the source-gate voltage of a replica of Min (its well on
its source, gate at the input common mode, biased at the current that Min carries at the end of
the soft reset), and held within about 50 mV of the best level.

**Offset and trim.** At the best point at tt (3.125 ns, vr 0.925 V above vcm) the offset sigma
in SAR mode is 13.1 mV over the 30 samples, from -25.1 mV to +22.7 mV, against 2.00 mV in
today's mode. Without the swap, Min's threshold reaches the input one for one, 5.9 mV over both
halves. The larger part comes from the reset switch. Because Cs falls short of vr at this level,
its threshold (15.1 mV sigma) sets where Cs starts, and one sigma on one half moves the offset
by 10.5 mV (`make sar-offset-weights`, 14.9 mV over both halves). A start-up calibration would
have to cancel 4 sigma, about 53 mV either way. A trim step of 0.25 mV leaves a residue of at
most 0.13 mV, under the 230 uV rms of the comparator's noise estimate, so the trim needs about
420 steps (nine bits) a column. With a reset switch that reaches vr (see above) Min's threshold
is left, and the range shrinks to about 24 mV either way, or about 190 steps (eight bits), which
was not simulated with such a switch. A trim of one half's reset level acts as an input offset
of the same size, because the amplify step depends on vr less the gate voltage, but only once Cs
reaches vr in the reset tick.

**The SAR-mode offset search lost its way.** The first SAR-mode offset runs used the search of
the offset bench, which moves on every decision. From a 16 mV first step, samples 7, 8 and 11 of
the first twelve ended without a trip point, and from a 48 mV step, samples 5, 8 and 9. The
incomplete reset makes a decision remember the input of the one before. In sample 5 a decision
at -19.3 mV read high just after one at -48 mV, while every later decision from -36.6 mV to
-10.3 mV read low, and the shrinking steps could not climb back. The search now holds each level
for two decisions and follows the second, and every sample reaches its trip point.

**A voided swap-charge run.** The first swap-charge deck echoed each decision's difference as
`$&difference[k]`, which ngspice does not expand, and the errors voided both runs after they had
printed a decay of 0.9758 (vcm 0.15 V) and 0.9754 (0.45 V) a decision. The deck now echoes a
scalar copy.

## Gate precharge

**Fixed precharge level kicked the inputs.** A first trial on the schematic precharged both
gates in the select gaps to a fixed 0.3 V. Each gate then joined its input at the start of the
amplify window from that level, a kick of Cgate times the input's distance from 0.3 V that a
slow source does not settle within the window. With inp at 10 kOhm and inn at 1 kOhm the trip
point moved by -0.37 mV and +0.82 mV at tt at the two window ends, against +0.04 and -0.07 mV
before. The precharge level is now vpre, a copy of the ramp, so that the kick at the crossing is
what it was, and the charge that follows the pixel goes into vpre.

**Precharge at the end of the window cut short.** With sel_other still driven in one stage from
own_input, sel_other began to rise as soon as sel_own fell, and the precharge NOR's output peaked
at 0.36 to 1.1 V for about 100 ps. The p half's gate kept part of its pixel charge, and the slope
fell only to -6.9 fC/V (tt, schematic). sel_other now comes from a NOR of own_input and a late
copy of it (own_c), so that both selects stay low for a designed gap.

**Compensation overshot when drawn.** On the schematic, an NMOS whose overlap adds gate-to-vout
coupling (1.6 um) held the slope between -1.00 and +1.46 fC/V. Drawn beyond the MIM array, it
pulled the gate and vout tracks out to it, and the slope on the extracted core reached -3.45
fC/V, with vout 5.7 fF heavier. It was removed, because the drawn coupling between the gate and
vout now does part of its work.

**Gate shorted to vss at the array's end.** The first precharge switches stood at 22.8 um from
the axis, where their stubs met the met2 stubs at the ends of the MIM array, 21.4 um out, which
tie the vss shields to the bottom plates over the channel's height. LVS showed both gates on vss.
The devices moved clear of them, and the precharge row now stands above the tracks.

**Long tracks for the precharge.** With the NOR in the switch row, the precharge and precharge_m
tracks ran across the whole channel and carried 24.9 fF and 18.0 fF, pulsed twice a decision.
The NOR and the gate switches now sit in a row of their own above the tracks, near the axis, with
their vss and vdd on two tracks at the top of the channel. Their first stubs went to the lowest
vss track through the quad and shorted vss to vout.

**Weak precharge pulse at ss_cold.** A NOR with 0.42 um or 0.6 um PMOS, tried to save energy,
left the gates short of vpre at ss_cold, and the slope went to -5.4 fC/V and beyond. The PMOS are
0.84 um.

**Energy of the gaps.** Long-channel devices in the gap delays and NOR-driven selects added
0.13 to 0.17 pJ a decision with the precharge. Each delay now starves a minimum inverter's
pull-down through a long NMOS held on by vdd, which loads no switching net, sel_own is an
inverter of own_b again, and the phase tracks in qcc_pair keep an empty slot between each two,
which cuts their coupling to each other.

**Charge left on the inputs.** The precharge switches leave their channel charge on the gates at
each gap, so each input gives about 1.2 fC a decision (tt, vcm 0.15 V, schematic) where it gave
0.04 fC before. It is the same at every pixel level, so the charge slope does not see it, but on
floating 1 pF plates it lowers the common mode by about 0.6 mV a decision.
