# Run times

These are the run times of one whole `bash .ci/run` on a clean clone of revision bc7425e on 8
cores, the run that the README's results come from. Nothing else ran on the machine. The table
was written by `python3 scripts/run_times.py` on the build/signoff folder of that clone. It takes
each simulated run from the time signoff wrote its deck to the last write to its log. Every
ngspice run uses one thread. The three configurations run side by side, so for the first ten
minutes about 16 runs shared the 8 cores, and a run's wall time is then about twice its CPU time.
Run minutes are the sum of the wall times of a bench's runs.

| Configuration | Bench | Runs | Mean per run | Longest run | Run minutes |
|---|---|---|---|---|---|
| qcc_pair | gain | 6 | 310 s | 322 s | 31.0 |
| qcc_pair fault cout_side_doubled | gain | 6 | 183 s | 214 s | 18.3 |
| rodqcc | decide | 8 | 465 s | 545 s | 61.9 |
| rodqcc | delay | 2 | 67 s | 69 s | 2.2 |
| rodqcc | flow | 1 | 182 s | 182 s | 3.0 |
| rodqcc | gain | 6 | 144 s | 169 s | 14.4 |
| rodqcc | model | 6 | 222 s | 234 s | 22.2 |
| rodqcc | noise | 2 | 159 s | 161 s | 5.3 |
| rodqcc | offset | 60 | 50 s | 59 s | 50.1 |
| rodqcc | power | 2 | 67 s | 72 s | 2.2 |
| rodqcc | ripple | 6 | 352 s | 514 s | 35.2 |
| rodqcc | sequencer | 1 | 0 s | 0 s | 0.0 |
| rodqcc fault output_latch_inverted | delay | 2 | 73 s | 74 s | 2.4 |
| rodqcc fault valid_with_latch | sequencer | 1 | 0 s | 0 s | 0.0 |
| sa_latch | delay | 2 | 227 s | 230 s | 7.6 |
| all | | 111 | | | 256.0 |

| Configuration | spec check | faults check | Verdict |
|---|---|---|---|
| qcc_pair | 323 s | 354 s | SIGNOFF PASS |
| rodqcc | 1665 s | 79 s | SIGNOFF PASS |
| sa_latch | 231 s | none listed | SIGNOFF PASS |

The whole of `bash .ci/run` took 29.4 minutes, from 08:34:30 to 09:03:54 by the clock of the
machine, within the 30-minute aim. The rodqcc configuration sets the length. Its offset row
(60 runs), the decide bench (eight runs of five to nine minutes, two of them for the own row
unequal_sources) and the ripple bench take most of its time, and the gain deck runs 24 times
over the three configurations and the model bench.

The run before, of revision 9f2675b, took 32.0 minutes with the gain bench at chgtol 1e-17, and
its flow bench stopped at once (design notes). The run of revision b081c52 took 53.5 minutes,
with the configurations one after another, the decision benches at reltol 1e-5 and record runs
sharing the machine for its first half.
