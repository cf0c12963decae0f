# Run times

These are the run times of one whole `bash .ci/run` on a clean clone of revision b081c52 on 8
cores, the run that the README's results come from. The table was written by
`python3 scripts/run_times.py` of this revision on the build/signoff folder of that clone. It takes each simulated run from
the time signoff wrote its deck to the last write to its log. Every ngspice run uses one
thread. For the first 15 minutes the machine also ran eight record runs of the ripple bench,
and for the next 15 minutes one run of `make tolerance`, so the qcc_pair runs and the first
rodqcc runs took longer than they would on an idle machine. Run minutes are the sum of the wall
times of a bench's runs, which is its CPU time where each run had a core of its own.

| Configuration | Bench | Runs | Mean per run | Longest run | Run minutes |
|---|---|---|---|---|---|
| qcc_pair | gain | 6 | 411 s | 423 s | 41.1 |
| qcc_pair fault cout_side_doubled | gain | 6 | 256 s | 307 s | 25.6 |
| rodqcc | decide | 8 | 481 s | 524 s | 64.1 |
| rodqcc | delay | 2 | 77 s | 77 s | 2.6 |
| rodqcc | gain | 6 | 188 s | 192 s | 18.8 |
| rodqcc | noise | 2 | 168 s | 169 s | 5.6 |
| rodqcc | offset | 60 | 116 s | 133 s | 116.2 |
| rodqcc | power | 2 | 72 s | 74 s | 2.4 |
| rodqcc | ripple | 6 | 456 s | 517 s | 45.6 |
| rodqcc fault output_latch_inverted | delay | 2 | 59 s | 59 s | 2.0 |
| sa_latch | delay | 2 | 65 s | 65 s | 2.2 |
| all | | 102 | | | 326.1 |

| Configuration | spec check | faults check | Verdict |
|---|---|---|---|
| qcc_pair | 426 s | 478 s | SIGNOFF PASS |
| rodqcc | 2156 s | 63 s | SIGNOFF OPEN |
| sa_latch | 66 s | none listed | SIGNOFF PASS |

The whole of `bash .ci/run` took 53.5 minutes, from 03:37:45 to 04:31:18 by the clock of the
machine, which is over the 30-minute aim. The three configurations run one after another, and
the offset row (60 runs) and the decide and ripple benches (14 runs of 5 to 9 minutes) make up
most of the time. The rodqcc spec check alone took 36 minutes.
