# Run times

These are the run times of one whole `bash .ci/run` on a clean clone of revision db312db on 8
cores, the run that the README's results come from. Nothing else ran on the machine. The table
was written by `python3 scripts/run_times.py` on the build/signoff folder of that clone. It takes
each simulated run from the time signoff wrote its deck to the last write to its log. Every
ngspice run uses one thread. The three configurations run side by side, so for the first ten
minutes about 16 runs shared the 8 cores, and a run's wall time is then about twice its CPU time.
Run minutes are the sum of the wall times of a bench's runs.

| Configuration | Bench | Runs | Mean per run | Longest run | Run minutes |
|---|---|---|---|---|---|
| qcc_pair | gain | 6 | 279 s | 286 s | 27.9 |
| qcc_pair fault cout_side_doubled | gain | 6 | 175 s | 192 s | 17.5 |
| rodqcc | decide | 8 | 426 s | 512 s | 56.8 |
| rodqcc | delay | 2 | 75 s | 76 s | 2.5 |
| rodqcc | flow | 1 | 175 s | 175 s | 2.9 |
| rodqcc | gain | 6 | 152 s | 175 s | 15.2 |
| rodqcc | model | 6 | 211 s | 219 s | 21.1 |
| rodqcc | noise | 2 | 161 s | 162 s | 5.4 |
| rodqcc | offset | 60 | 49 s | 55 s | 49.1 |
| rodqcc | power | 2 | 69 s | 71 s | 2.3 |
| rodqcc | ripple | 6 | 354 s | 493 s | 35.4 |
| rodqcc | sequencer | 1 | 0 s | 0 s | 0.0 |
| rodqcc fault output_latch_inverted | delay | 2 | 98 s | 99 s | 3.3 |
| rodqcc fault valid_with_latch | sequencer | 1 | 0 s | 0 s | 0.0 |
| sa_latch | delay | 2 | 201 s | 204 s | 6.7 |
| all | | 111 | | | 246.1 |

| Configuration | spec check | faults check | Verdict |
|---|---|---|---|
| qcc_pair | 288 s | 356 s | SIGNOFF PASS |
| rodqcc | 1609 s | 104 s | SIGNOFF PASS |
| sa_latch | 205 s | none listed | SIGNOFF PASS |

The whole of `bash .ci/run` took 28.9 minutes, from 09:42:15 to 10:11:08 by the clock of the
machine, within the 30-minute aim. The rodqcc configuration sets the length. Its offset row
(60 runs), the decide bench (eight runs of five to nine minutes, two of them for the own row
unequal_sources) and the ripple bench take most of its time, and the gain deck runs 24 times
over the three configurations and the model bench.

The runs of revisions ef51f4f and bc7425e took 28.7 and 29.4 minutes with the same figures. The run of revision 9f2675b took 32.0 minutes with the gain
bench at chgtol 1e-17, and its flow bench stopped at once (design notes). The run of revision
b081c52 took 53.5 minutes, with the configurations one after another, the decision benches at
reltol 1e-5 and record runs sharing the machine for its first half.
