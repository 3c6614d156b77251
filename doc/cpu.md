# CPU time of the sign-off run

Figures from the whole `.ci/run` that was run in a fresh clone of commit 6a5e72e on 2026-12-21, on an 8-core machine, with the branch, mirror and DAC cells extracted. Each run is one single-threaded ngspice (the compression run is a script that calls ngspice for each level in turn), so a run's wall time, read from the first and last file times in its run folder, stands for its CPU time. Runs shared the 8 cores, and for its first five minutes two short probe runs outside the project shared them too, so a run may read a little long. The whole of `.ci/run` took 23.7 minutes of wall time and 127 minutes of CPU (the shell's `time`), the tests, the drawing of the cells and the four cell configurations included.

| Bench | tt | ss_hot | ss_cold | ff_cold | Runs | CPU min |
|---|---|---|---|---|---|---|
| tone | 0.42 | 0.40 | 0.41 | 0.42 | 4 | 1.7 |
| compression, 28 GHz | 20.6 | 19.0 | 22.3 | 20.0 | 4 | 81.9 |
| compression, 26.5 and 29.5 GHz | 17.8 and 22.3 | | | | 2 | 40.1 |
| quiescent (with 30 mismatch samples at tt) | 0.05 | | | | 31 | 1.8 |
| ripple | 0.02 | 0.02 | 0.01 | 0.01 | 4 | 0.06 |
| stability | 0.23 | 0.39 | 0.15 | 0.14 | 4 | 0.9 |
| mirror_loop (codes 8, 0 and 15) | 0.14, 0.13, 0.11 | 0.21, 0.16, 0.15 | 0.13, 0.12, 0.10 | 0.13, 0.12, 0.11 | 12 | 1.6 |
| cas_kick | 0.13 | 0.13 | 0.14 | 0.12 | 4 | 0.5 |
| four cell configurations (DRC, LVS, extraction, one row at four corners, the layout fault) | | | | | | about 2 |
| Total | | | | | | about 131 |

Each compression run now spends 7 to 9 pre-scan levels before its eight sweep levels, against 5 or 6 before, because the output P1dB rose to 13.5 to 15.5 dBm and the pre-scan climbs in 3 dB steps from -15 dBm a input. The longest compression run (22.3 minutes) sets the wall time of the whole sign-off, since every other bench finishes in its first few minutes. That leaves about 6 minutes of the 30 that CI aims at, so the model bench (about 10 minutes) will need a cheaper compression run first, for example a pre-scan that starts nearer each corner's P1dB, shown against this one at one corner before it replaces it.
