# Run times

These are the run times of one whole `bash .ci/run` on a clean clone of revision ef51f4f on 8
cores, the run that the README's results come from. Nothing else ran on the machine. The table
was written by `python3 scripts/run_times.py` on the build/signoff folder of that clone. It takes
each simulated run from the time signoff wrote its deck to the last write to its log. Every
ngspice run uses one thread. The three configurations run side by side, so for the first ten
minutes about 16 runs shared the 8 cores, and a run's wall time is then about twice its CPU time.
Run minutes are the sum of the wall times of a bench's runs.

| Configuration | Bench | Runs | Mean per run | Longest run | Run minutes |
|---|---|---|---|---|---|
| qcc_pair | gain | 6 | 264 s | 273 s | 26.4 |
| qcc_pair fault cout_side_doubled | gain | 6 | 182 s | 209 s | 18.2 |
| rodqcc | decide | 8 | 422 s | 511 s | 56.2 |
| rodqcc | delay | 2 | 87 s | 89 s | 2.9 |
| rodqcc | flow | 1 | 171 s | 171 s | 2.8 |
| rodqcc | gain | 6 | 153 s | 169 s | 15.3 |
| rodqcc | model | 6 | 219 s | 235 s | 21.9 |
| rodqcc | noise | 2 | 171 s | 172 s | 5.7 |
| rodqcc | offset | 60 | 55 s | 59 s | 55.2 |
| rodqcc | power | 2 | 75 s | 76 s | 2.5 |
| rodqcc | ripple | 6 | 356 s | 475 s | 35.6 |
| rodqcc | sequencer | 1 | 0 s | 0 s | 0.0 |
| rodqcc fault output_latch_inverted | delay | 2 | 68 s | 68 s | 2.3 |
| rodqcc fault valid_with_latch | sequencer | 1 | 0 s | 0 s | 0.0 |
| sa_latch | delay | 2 | 175 s | 181 s | 5.8 |
| all | | 111 | | | 250.8 |

| Configuration | spec check | faults check | Verdict |
|---|---|---|---|
| qcc_pair | 274 s | 347 s | SIGNOFF PASS |
| rodqcc | 1632 s | 72 s | SIGNOFF PASS |
| sa_latch | 182 s | none listed | SIGNOFF PASS |

The whole of `bash .ci/run` took 28.7 minutes, from 09:11:04 to 09:39:43 by the clock of the
machine, within the 30-minute aim. The rodqcc configuration sets the length. Its offset row
(60 runs), the decide bench (eight runs of five to nine minutes, two of them for the own row
unequal_sources) and the ripple bench take most of its time, and the gain deck runs 24 times
over the three configurations and the model bench.

The run of revision bc7425e, whose model testbenches did not yet share one column module, took
29.4 minutes with the same figures. The run of revision 9f2675b took 32.0 minutes with the gain
bench at chgtol 1e-17, and its flow bench stopped at once (design notes). The run of revision
b081c52 took 53.5 minutes, with the configurations one after another, the decision benches at
reltol 1e-5 and record runs sharing the machine for its first half.
