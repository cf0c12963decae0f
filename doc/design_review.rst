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
     - The gain bench runs with reltol 1e-5, chgtol 1e-18 and a 50 ps step limit.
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
     - Not run yet: the decide bench with unequal source impedances is listed in
       ``signoff/pending``.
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
