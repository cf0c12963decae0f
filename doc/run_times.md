# Run times

These are the run times of one whole `bash .ci/run` on a clean clone of revision 310d7ac on 8
cores, the run that the README's results come from. For its first five minutes or so, three
record runs of the offset bench and then two of the noise bench shared the machine with it. The
table was written by `python3 scripts/run_times.py` on the build/signoff folder of that clone. It
takes each simulated run from the time signoff wrote its deck to the last write to its log.
Every ngspice run uses one thread. The three configurations run side by side, and run minutes
are the sum of the wall times of a bench's runs.

| Configuration | Bench | Runs | Mean per run | Longest run | Run minutes |
|---|---|---|---|---|---|
| qcc_pair | gain | 6 | 107 s | 112 s | 10.7 |
| qcc_pair fault cout_side_doubled | gain | 6 | 72 s | 84 s | 7.2 |
| rodqcc | decide | 8 | 184 s | 214 s | 24.5 |
| rodqcc | delay | 2 | 32 s | 32 s | 1.1 |
| rodqcc | flow | 1 | 113 s | 113 s | 1.9 |
| rodqcc | gain | 6 | 50 s | 53 s | 5.0 |
| rodqcc | model | 6 | 82 s | 85 s | 8.2 |
| rodqcc | noise | 2 | 62 s | 62 s | 2.1 |
| rodqcc | offset | 60 | 20 s | 24 s | 19.9 |
| rodqcc | power | 2 | 26 s | 26 s | 0.9 |
| rodqcc | ripple | 6 | 135 s | 205 s | 13.5 |
| rodqcc | sequencer | 1 | 0 s | 0 s | 0.0 |
| rodqcc fault output_latch_inverted | delay | 2 | 48 s | 48 s | 1.6 |
| rodqcc fault valid_with_latch | sequencer | 1 | 0 s | 0 s | 0.0 |
| sa_latch | delay | 2 | 83 s | 85 s | 2.8 |
| all | | 111 | | | 99.1 |

| Configuration | spec check | faults check | Verdict |
|---|---|---|---|
| qcc_pair | 113 s | 139 s | SIGNOFF PASS |
| rodqcc | 656 s | 51 s | SIGNOFF PASS |
| sa_latch | 86 s | none listed | SIGNOFF PASS |

The whole of `bash .ci/run` took 12.0 minutes, from 15:35:19 to 15:47:19 by the clock of the
machine, within the 30-minute aim. The rodqcc configuration sets the length. Its decide bench
(eight runs, two of them for the own row unequal_sources), its offset row (60 runs) and its
ripple bench take most of its time.

The run of revision dca7f23, which adds to 310d7ac a fix of the offset plot script with its
test, the redrawn curves and documents, took 12.0 minutes (15:52:33 to 16:04:31) and 100.3 run
minutes with nothing else on the machine, and gave the same figures.

The same benches took 246 run minutes and 28.9 minutes in all in the CI run of revision db312db,
on the machine of an earlier session with nothing else running. The base power bench alone,
`signoff sim signoff/rodqcc.toml power --corner tt --at vcm=0.15`, took 46 s of wall time on
this session's machine at revision ba79519, against 69 s in that CI run, so the machine accounts
for part of the difference. The phase drivers now have 18 transistors where they had 40, and
how much of the rest that accounts for was not measured. The runs of
revisions ef51f4f and bc7425e took 28.7 and 29.4 minutes, that of 9f2675b 32.0 minutes, and that
of b081c52 53.5 minutes, with the configurations one after another.
