Design review
=============

The plan was reviewed before any circuit was designed, by reading the specification, the
architecture and the SKY130 model cards. Nothing was simulated in the review itself. Each
finding below is a failing case that was worked through by hand, with the fix that went into
the design and the test or run that now covers it. A second reading of the plan added the
last two rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With Min's well at vdd the source acts through UT and the gate through n*UT, so the
       gain falls by n (1.2 to 1.45). With 5 to 9 fF of junctions and wiring on vout left out,
       the gain of 5 fell to 3.1 to 3.8, and the noise estimate rose to 310 to 345 uV.
     - serious
     - Min sits in an n-well of its own tied to its source. Cs over Cout is sized against all
       capacitance on vout, the latch input included. Soft reset 2 ticks, amplify 4 (r = 2).
     - Row ``gain`` at both window ends and every corner. Row ``noise``.
   * - 2
     - At ss_cold and vcm 0.55 V, Min needs a source-gate voltage near 0.87 V to end the soft
       reset, so Vcap,DC sat above vr and the gain fell under 0.3.
     - serious
     - Window moved to 0.15 to 0.45 V. Min widened to W/L = 8/0.25 so that Vcap,DC stays
       well under vr. Every bench prints the headroom vr - Vcap,DC.
     - Row ``gain`` at ss_cold and vcm 0.45 V, with the recorded headroom in the datasheet.
   * - 3
     - The two Cs load vr like 110 kOhm. A divider tapped at 0.85 vdd with 57 to 64 kOhm
       Thevenin resistance kept only 0.08 V of the 0.15 V headroom.
     - serious
     - Tap at 0.975 vdd with about 10 kOhm Thevenin resistance and 6.4 pF of MIM
       decoupling, designed for the loaded level.
     - Rows ``gain`` and ``decisions`` at ss_cold and vcm 0.45 V, with the printed headroom,
       and the recorded gain run in the verification records.
   * - 4
     - With the well at vdd, a 30 mV ripple edge between the soft reset and the amplify phase
       moved Min's threshold by 5 to 8 mV and the gain of that decision by 10 %, so the trip
       point of a sample with latch offset moved by 1 mV.
     - serious
     - Well at the source. Only the Cs reset switch junction (about 2 fF on 225 fF) sees vdd.
     - Row ``ripple_trip_shift``, with the ripple edge at the start of tick 3. The edge swept
       over all eight ticks on mismatch samples 1 to 5, sample 5 having the largest offset
       (``make ripple-sweep RIPPLE_SAMPLES=5``, at most 0.039 mV).
   * - 5
     - The preamp inverts, so (vout_p - vout_n)/(inp - inn) reads about -4, and a latch wired
       by habit inverts out.
     - minor
     - Gain defined as (vout_n - vout_p)/(inp - inn). out is 1 when inp is above inn.
     - Row ``gain``. Row ``decisions`` checks out end to end.
   * - 6
     - Half a millivolt is about 0.05 fC on Cs, below ngspice's default charge tolerance of
       10 fC.
     - minor
     - The gain bench runs with reltol 1e-5, chgtol 1e-16 and a 50 ps step limit, which a
       chgtol sweep from 1e-18 to 1e-16 shows moves the gain by under 0.05 %.
     - A recorded gain run with the tolerances tightened tenfold (``make tolerance``).
   * - 7
     - The runs started before vr had settled, so the first decisions and the power figure
       held vr's charging.
     - minor
     - A lead-in of 1 us that no measure reads.
     - Every bench.
   * - 8
     - Ripple states repeat every fourth decision, so a slow ramp stepped too coarsely.
     - minor
     - The trip point is searched without ripple, then for each of the four decision
       positions in the ripple period, to 0.05 mV.
     - Row ``ripple_trip_shift``.
   * - 9
     - Min's gate capacitance kicks both inputs by 15 to 25 mV at the start of the soft reset.
       With unequal source impedances part of it stays as an offset.
     - minor
     - Min no wider than the soft reset needs. The kick is common mode for equal source
       impedances.
     - Row ``unequal_sources`` (ff_hot, both window ends, inn at 1 kOhm), ``make
       unequal-sources``, and the source-impedance sweep of ``make source-impedance``.
   * - 10
     - A 5 us decide run held at most 99 valid decisions.
     - minor
     - 100 decisions are counted from the first latch after reset, in a run of 6.1 us.
     - Rows ``function_tt`` and ``decisions``.
   * - 11
     - A phase-split input would let a user choose 4 soft-reset and 2 amplify ticks, where the
       gain is 2.5 and the noise and offset rows are missed, while every row runs at the
       default split.
     - serious
     - The sequencer has no split input. The timing is fixed at 2 soft-reset and 4 amplify
       ticks.
     - The sequencer's port list. Row ``sequencer_bench``, whose testbench checks the tick
       table cycle by cycle.
   * - 12
     - Rows that the specification sets on the extracted layout run only in a configuration
       of kind models, where the schematic stands in. 50 fF more on the drawn vout would take
       the gain to 2.7 while the schematic still reads 4.5.
     - serious
     - qcc_pair and sa_latch get configurations of kind analog when they are drawn, and the
       benches then simulate their extracted netlists.
     - signoff/qcc_pair.toml and signoff/sa_latch.toml, and every row of signoff/rodqcc.toml
       on the extracted qcc_pair and sa_latch.

Review of the first cut
-----------------------

The landed circuit was read as netlists and waveforms (the gain bench at ss_cold and vcm
0.45 V with every phase, gate, cs_top and vout saved), and a second reading of the
specification, the plan and the landed circuits and benches worked four more cases by hand.
These rows follow the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At the latch edge, ss_cold and vcm 0.45 V, vout_p and vout_n both jump by about 70 mV
       on about 60 fF, because the StrongARM kicks back onto the floating preamp outputs. Any
       asymmetry of the drawn vout nets or of the latch input pair turns part of it into
       offset.
     - minor
     - The vout nets, the latch input pair and its inner nodes are drawn mirror-symmetric.
     - Extracted capacitance of each symmetric net pair in the verification records. Row
       ``offset`` on the extracted core.
   * - 14
     - The noise estimate found Min by its instance name, which an extracted netlist
       renumbers, so the estimate would stop once qcc_pair is drawn.
     - minor
     - Min is found by its connections: the only PMOS of the pair whose well is tied to
       its own source. The halves are told apart by the sel_own switch that reaches inp.
     - Unit tests on a schematic and an extracted-style netlist. Row ``noise`` on the
       extracted core.
   * - 15
     - Extracted runs and two configurations of kind analog add to a CI run of 16.5 to
       34.6 minutes.
     - minor
     - The lead-in is sized to vr's settling, shown by a recorded run, and each planted
       fault runs on the shortest bench that catches it. The decide, offset and ripple
       benches run at reltol 1e-4, which a tenfold-tight record shows moves none of their
       figures, the offset search stops at 0.16 mV, and the configurations run side by side.
     - The run times in ``doc/run_times.md``. ``make tolerance-decisions``.
   * - 16
     - The gain margin at ss_cold and vcm 0.45 V is the smallest. The gain of 4.67 rests on
       about 60 fF on vout, and 33 fF more of drawn wiring would take it to 3.
     - serious
     - vout's drawn wiring is kept short, and its extracted capacitance is reported.
     - Rows ``gain`` of rodqcc and qcc_pair on the extracted pair.
   * - 17
     - The planted gain fault patched only the schematic. Once the extracted pair is
       simulated, it changes nothing or breaks the layout match, which is a crash and not a
       catch.
     - serious
     - The fault patches the layout script and the schematic together, and its build step
       redraws the layout.
     - The fault ``cout_side_doubled`` of the qcc_pair configuration.
   * - 18
     - The ideal gain formula with the drawn Cs and vout's capacitance reads 12 to 16 % above
       the 4.67 measured at ss_cold and 0.45 V, because drain feedback and the real phase
       edges are missing from it, so a model built on it misses the 10 % agreement.
     - serious
     - The model also fits the charge that one half delivers per millivolt of gate step into
       a vout held at two levels, and the phase edges, from block runs, never from the gain.
     - Row ``model_gain`` at every corner and window end, on the extracted core. The
       model's gain error is 0.93 to 2.08 %, where the ideal formula reads 10.5 to 11.5 %
       high (model records in the verification records).
   * - 19
     - The sequencer left reset only at 1 us, so no Cs was reset during the lead-in and vr
       sat unloaded at 0.975 vdd. It then drooped tens of millivolts with a 60 ns time
       constant while the gain, power and noise benches read their first decisions.
     - serious
     - The sequencer leaves reset at 50 ns and the comparator runs a lead-in of six
       decisions, after which vr lies within 1 mV of its loaded periodic level.
     - The recorded settling run in the verification records. Every bench.
   * - 20
     - The soft-reset fall of cs_top (0.16 V at ss_cold and 0.45 V, about 1.2 V at ff_hot and
       0.15 V) kicks the inputs through Min's gate capacitance. With 10 kOhm on one input and
       1 kOhm on the other, part of the kick stays as offset.
     - serious
     - Three recorded attempts before qcc_half was drawn. The third is kept: a release switch
       in each half, driven by cs_reset_b, opens Min's gate from the other input during the
       reset tick, so the gate hands its kick back at the start of the soft reset. The shift
       fell from 3.67 mV to 0.11 mV at ff_hot.
     - Row ``unequal_sources`` (ff_hot, both window ends, inn at 1 kOhm) and the unequal-source
       records in the verification records.

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The landed design was built from a clean clone and its CI run passed. It was then read as a
layout engineer, a circuit designer and a user placing the IP in a column array would read it,
with single ngspice decks run in a copy. Every case below was run unless it says read.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - qcc_pair's routing is not mirror-symmetric. transfer_d couples 0.179 fF to vout_n and
       0.108 fF to vout_p, and the lower Min parts have their gate contacts on opposite sides.
       The nominal offset of +0.18 mV at tt and 0.15 V is two unequal couplings cancelling.
     - serious
     - Per-half tracks mirrored about the axis with crossovers on it, Min's contacts on the
       same side, every coupling from a switching line to a signal net reported per half.
     - Not built yet: comes with qcc_pair redrawn for the column (``signoff/pending``, row
       ``column_cell``).
   * - 22
     - Nothing checks the common centroid. The array row p n p n p n written n p n p p n keeps
       four units a half, passes DRC and LVS, and moves the Cs centroids by 1.8 um.
     - serious
     - The centroid of each half's Cs, Cout and Min parts measured on the GDS as an own row,
       and the swap planted as the layout fault.
     - Not built yet: comes with qcc_pair redrawn for the column.
   * - 23
     - met3 covers 61.2 % of qcc_pair against the kit's 60 %, and no configuration runs the
       density rules.
     - serious
     - density on every finished tile, met3 planes cut back to the units, fill kept off the
       matched devices.
     - Not built yet: comes with the blocks drawn for the column and the column cell.
   * - 24
     - The drawn core cannot be placed in a column array: no pitch, no pin on the boundary, no
       LEF, and refgen is not drawn.
     - serious
     - The whole comparator drawn as one column cell at most 20 um wide, with lines edge to
       edge, pins, boundary and LEF.
     - Not built yet: ``signoff/pending`` rows ``sr_latch``, ``phase_drivers``, ``refgen`` and
       ``column_cell``.
   * - 25
     - The release switch moves the input kick rather than removing it. At ff_hot and 0.15 V
       inp jumps +25 mV at the soft-reset start and is still -1.1 mV off at its end, and the
       trip shift reaches -1.27 mV with 100 kOhm against 1 kOhm. The README said the inputs
       carry no kick.
     - serious
     - The trip shift against R and C on each input at every corner, and the kick on each
       input, recorded. The limits go in the datasheet, and the README is corrected.
     - ``make source-impedance`` and ``make input-kick``, the datasheet's section "Driving the
       comparator".
   * - 26
     - A large input step spoils the next decision. Steps of 100 and 300 mV through 10 kOhm and
       0.5 pF alternating with -1 mV decisions gave 10 or 11 of 20 at ss_cold and ff_hot.
     - serious
     - The sampling windows, the settling that an input needs and the decisions to discard
       after a step are stated.
     - ``make input-steps``, the datasheet's section "Driving the comparator".
   * - 27
     - Read: the first decision after reset or standby can be wrong while valid is high, and in
       standby Min's gate floats on junction leakage. Standby had never run on transistors.
     - serious
     - valid held low for the first seven decisions after reset and after standby, and own_input
       held high in standby so that Min's gate sits on its own input.
     - Row ``sequencer_bench``, whose testbench checks the discarded decisions and the standby
       phases. ``make standby`` through 20 us of standby at every corner and both window ends.
   * - 28
     - Read: the model takes r from a held-vout run of the whole comparator with the gain
       bench's inputs, so only the drain feedback is predicted.
     - serious
     - r from the decay of Cs in a block run of one half, the select-edge kick from a run
       without signal.
     - Not built yet: comes with the column cell, where the model's runs are rebuilt on the
       flat extraction. Row ``model_gain`` holds the present fit.
   * - 29
     - The internal nets of phase_drivers carry no wire load, and rodqcc.spice still adds
       schematic-era loads on nets that the extraction now holds.
     - minor
     - Every internal net of a schematic block loaded, and only the runs between blocks
       estimated in rodqcc.spice.
     - Rows ``power`` and ``energy_stretch``.
   * - 30
     - Read: a test asserted that the sequencer bench prints no failures and applied the planted
       fault, which the sign-off rows and faults check already judge.
     - minor
     - Those assertions removed, the tests of missing and garbled inputs kept.
     - tests/test_sequencer_run.py.
   * - 31
     - Read: the review table said the unequal-source run was not run, three documents gave
       three values of chgtol, and 1.33 Cs/Cout with the datasheet's values gave 5.7 against
       4.36 measured.
     - minor
     - One current statement each, the gain given with the fitted r and the drain feedback.
     - The verification records' table of bench tolerances, the README and the datasheet.
   * - 32
     - The energy stretch goal is missed with no attempt recorded: 2.00 pJ at tt and 0.15 V,
       where the drivers switch about 178 fF a decision against about 55 fF needed, and the
       divider takes 0.38 pJ.
     - serious
     - Slimmer drivers with a skewed break-before-make, the divider tap at 79/80 of vdd at half
       the current, up to three recorded attempts.
     - Row ``energy_stretch`` and the energy attempts in the verification records.

Review of the plan for the pins, the energy and the column cell
---------------------------------------------------------------

The plan for the next pieces of work was read against the landed files and the kit's decks,
and these cases were worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The kit's density deck fails a cell with met3 or met4 above 60 %, and refgen's 6.4 pF is
       about 95 % of its area in plate.
     - serious
     - Density judged on the finished cell and its array only, with about 6000 um2 planned
       for the cell.
     - Not built yet: comes with the column cell.
   * - 34
     - The whole cell extracts flat, so the noise estimate and the model fit, which look for a
       qcc_pair subcircuit, cannot find Min.
     - serious
     - Min found by its connections in the flat cell through one shared netlist helper, and
       the probed nets labelled in the top cell.
     - Not built yet: comes with the column cell.
   * - 35
     - A select gap made by the sequencer needs a sixth phase line, and a gap of a whole tick
       where out_reset falls takes the gain at ss_cold and 0.45 V from 3.97 to 3.5 or 3.0.
     - serious
     - Five phase pins kept. The break-before-make stays in phase_drivers, short and at the
       edges of the amplify window, and each energy attempt records where its gap sits.
     - Row ``gain`` in each recorded energy attempt.
   * - 36
     - The first rows chosen for the blocks still to be drawn could not fail on their own
       errors and added CI time.
     - serious
     - Locks set to refgen gain, phase_drivers gain, sr_latch delay and the whole cell's delay,
       each at ss_cold.
     - The four locked configurations, listed as open until their blocks are drawn.
   * - 37
     - In a SAR mode with Min's gate held on its own input, the gain peaks near 1.8 only while
       vr - vcm - abs(Vt) sits within about 40 mV of its best value, and a 100 mV threshold
       shift over temperature cuts it about five times.
     - serious
     - A transistor study of the gain against vr - vcm and the soft-reset length at every
       corner and both temperature ends before the mode is designed.
     - ``make sar-study``, the SAR-mode study in the verification records and the design
       notes.

Review of the comparator at its pins and the energy stretch
-----------------------------------------------------------

The landed design was built from a clean clone and its CI run passed. It was then read as a
circuit designer of the changed blocks and as the architect of a sensor that places rodqcc in
every column, with single decks run in a copy, and a third reading covered the plan for the
SAR mode and the column cell. Every case below was run unless it says read or estimate.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - Every column's inn is the same ramp line, and each decision moved 37 to 39 fC per volt
       of inp - inn into it. A second rodqcc on the same ramp node, standing for half a row
       0.3 V away, shifted the trip point by +0.113 mV and -0.148 mV at N*R_b = 2.1 kOhm and
       by +0.677 mV at 10 kOhm (tt, extracted core), where a static error that shows per row
       must stay under a tenth of the temporal noise, 23 uV.
     - serious
     - Min's gates are precharged to a new input, vpre, driven with a copy of the ramp, in the
       break-before-make gaps of the selects, so that the charge a gate carries from the pixel
       goes into vpre. The charge slope fell to 0.2 to 2.7 fC/V (three recorded attempts), and
       the datasheet restates the ramp buffer's rule from it.
     - Own row ``ramp_charge`` (open, with its best figure), the row bench and the charge
       records in the verification records.
   * - 39
     - A precharge alone leaves the source term, the charge that the gate takes as cs_top
       falls under it (estimate 11 to 16 fC/V), and a fixed precharge level kicks both inputs
       at the start of the amplify window by Cgate times the distance of the input from that
       level. A precharge in the reset tick would remove the ride-up that the release switch
       returns.
     - serious
     - The precharge level follows the ramp, so the kick at the crossing stays as before, and
       the precharge acts only in the two gaps, never in the reset tick, in standby or with
       own_input held high. The gain, the decisions with unequal sources and the kick ran
       again with each attempt.
     - Rows ``gain``, ``unequal_sources`` and ``ramp_charge``. The kick record.
   * - 40
     - A chain of non-inverting repeaters cannot carry the phases across a wide array: each
       buf_16 shortens the one-tick pulses by 0.55 to 0.72 ns at ss (read, from the kit's
       Liberty tables), under 1 ns after about 600 columns.
     - serious
     - Only clk, rst_n and enable cross the array, each group of columns has its own
       sequencer.
     - The column cell, with timing analysis of the tree and a transistor run of a group's
       first and last column (not built yet).
   * - 41
     - The first decision after reset or standby was put down to vr settling. With 10 kOhm
       against 1 kOhm it is wrong because its soft-reset kick has no ride-up before it to
       cancel; with 10 kOhm on both inputs it is right, and the second decision is right with
       vr still 35 mV high. A hold of 8 or more wrapped the 3-bit counter.
     - serious
     - The cause is stated in the datasheet and the sequencer. The hold is sized from the
       decisions after each exit with 10 kOhm and 30 kOhm against 1 kOhm at every corner,
       and a hold out of range is an elaboration error.
     - ``make first-decisions``, the sequencer testbench and its hold tests.
   * - 42
     - The energy stretch was called met on a 14 fJ margin, with the charge that the phase pins
       draw from the sequencer's buffers and the true length of the runs between blocks left
       out (read).
     - serious
     - The energy split meters the pins' charge, the datasheet gives the energy a column causes
       beside the specification's figure, and every run between blocks carries 5 fF.
     - ``make energy-split``. Row ``energy_stretch``, open with its figure.
   * - 43
     - refgen's bottom leg only set the unloaded level, 2.8 mV under vdd, yet its 6.5 MOhm of
       res_high_po needed about 4500 um2, about 290 um of a 20 um column (read).
     - serious
     - The 159/160 divider of 1.6 MOhm, in five device lines, about 1270 um2.
     - The energy record and the refgen drawing (not built yet).
   * - 44
     - A reset level for the SAR mode fed through a resistor from vdd carries a current that
       changes tenfold over the corners and the SAR window, about 140 mV of vr, and the
       replica only sinks the 1.6 uA of the Cs resets (read).
     - serious
     - A replica of Min biased from a current that does not depend on vdd - vr, the reset
       charge from a separate source, a wider reset PMOS with its well on vr.
     - The SAR-mode gain row at every corner and both window ends (not built yet).
   * - 45
     - A half-tick soft reset taken from the falling clock edge depends on the duty cycle and
       misses the flow's constraints by about 1.2 ns (estimate).
     - serious
     - The path constrained at the falling edge with the duty cycle stated, or a clock of twice
       the rate with a 16-tick table in the SAR mode.
     - The flow's slack row and the SAR-mode gain row (not built yet).
