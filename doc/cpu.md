# CPU time of the sign-off run

Figures from the whole `signoff run signoff/anistak.toml` that `.ci/run` made in a fresh clone on 2026-12-20, on the schematic, on an 8-core machine. Each run is one single-threaded ngspice (the compression run is a script that calls ngspice for each level in turn), so a run's wall time, read from the first and last file times in its run folder, stands for its CPU time. Runs shared the 8 cores, so a run that overlapped others may read a little long. The whole of `.ci/run` took 16.7 minutes of wall time and 95.0 minutes of CPU (the shell's `time`), the tests included.

| Bench | tt | ss_hot | ss_cold | ff_cold | Runs | CPU min |
|---|---|---|---|---|---|---|
| tone | 0.29 | 0.34 | 0.28 | 0.32 | 4 | 1.2 |
| compression, 28 GHz | 14.6 | 14.1 | 15.7 | 16.2 | 4 | 60.6 |
| compression, 26.5 and 29.5 GHz | 14.4 and 16.3 | | | | 2 | 30.7 |
| quiescent (with 30 mismatch samples at tt) | 0.03 | | | | 31 | 1.3 |
| ripple | 0.01 | 0.01 | 0.01 | 0.01 | 4 | 0.04 |
| stability | 0.13 | 0.27 | 0.11 | 0.12 | 4 | 0.6 |
| mirror_loop (codes 8, 0 and 15) | 0.12, 0.12, 0.10 | 0.11, 0.12, 0.14 | 0.10, 0.10, 0.12 | 0.11, 0.10, 0.11 | 12 | 1.3 |
| cas_kick | 0.11 | 0.11 | 0.12 | 0.10 | 4 | 0.4 |
| Total | | | | | 65 | 96 |

Each compression run spends about 3 minutes on its pre-scan (short levels with 5 ns of settling) and 11 to 13 on its eight levels of 25 ns settling and ten periods. The six compression runs set the wall time of the whole sign-off, since the other benches finish within its first two minutes. The architecture budgeted 66 CPU minutes for compression and 27 minutes of wall time on 8 cores for the whole run, model and faults included; the model bench and the faults are not built yet.
