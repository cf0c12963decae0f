# Run times

These are the wall-clock times of the benches in one whole `signoff run signoff/rodqcc.toml`
on 8 cores, inside `bash .ci/run` on a clean clone with the circuits and benches of this
revision, taken from the times of each run's deck and log in
build/signoff/rodqcc/spec. Every core was busy, so a run alone is somewhat faster. Every
ngspice run uses one thread.

| Bench | Runs | Mean per run | Longest run |
|---|---|---|---|
| decide | 6 (3 corners, 2 window ends) | 307 s | 317 s |
| ripple | 6 | 302 s | 320 s |
| gain | 6 | 109 s | 117 s |
| offset | 60 (30 samples, 2 window ends) | 87 s | 98 s |
| delay | 2 (ss_cold) | 66 s | 67 s |
| power | 2 (tt) | 50 s | 50 s |
| noise | 2 (tt) | 126 s | 127 s |

The specification check took 1308 s and the two planted faults 760 s. The whole of
`bash .ci/run`, from a clean clone, took 34.6 minutes (194 CPU-minutes).
