# CPU time of the sign-off run

Figures from the whole `.ci/run` that was run in a fresh clone of commit e27604a on 2026-12-21, on an 8-core machine, with the branch, mirror and DAC cells extracted. It took 26.5 minutes of wall time and 142 minutes of CPU (the shell's `time`, user time). The spec check of the whole PA took 19.8 minutes, its two planted faults 6.6 minutes, and the tests and the four cell configurations ran alongside them.

The same run on commit c7fbf62 (the same circuits, benches and configurations, with documents, plots and the Makefile's datasheet target changed) took 36.0 minutes of wall time and 179 minutes of CPU on the same machine: spec 25.6 minutes, faults 10.4 minutes. The compression and model runs took 15 to 40 % longer each and the CPU time grew by 26 %, so the machine ran slower that time; the results table was identical. The 30 minutes that CI aims at are therefore met on a machine as fast as the first run's and missed by 6 minutes on the second, and the sign-off has no margin for a slower machine. The next reductions are listed at the end.

Every ngspice run is single-threaded. The compression bench runs its pre-scan and then its eight-level sweep, one ngspice each in turn. The model bench runs its pre-scan, then three ngspice side by side: the reference's lowest level, its four levels around P1dB, and the characterisation. A run's wall time below is read from the first and last file times of its run folder, and an ngspice run's from the times of its deck and its log. With up to 18 processes on 8 cores during the first ten minutes, wall times are longer than the CPU each process got, so the sums below are upper bounds of CPU.

| Bench | tt | ss_hot | ss_cold | ff_cold | Runs | Wall sum (min) |
|---|---|---|---|---|---|---|
| model, run wall (min) | 11.3 | 10.0 | 9.0 | 8.5 | 4 | 38.8 |
| model, its ngspice runs summed (min) | 19.7 | 17.7 | 15.2 | 13.6 | 4 | 66.2 |
| compression, 28 GHz (min) | 11.9 | 10.7 | 13.2 | 12.8 | 4 | 48.6 |
| compression, 26.5 and 29.5 GHz at tt (min) | 10.1 and 12.7 | | | | 2 | 22.8 |
| tone | | | | | 4 | 3.3 |
| quiescent (with 30 mismatch samples at tt) | | | | | 31 | 1.9 |
| ripple | | | | | 4 | 0.04 |
| stability | | | | | 4 | 0.9 |
| mirror_loop (codes 8, 0 and 15) | | | | | 12 | 1.8 |
| cas_kick | | | | | 4 | 0.6 |

The model bench was timed at ss_cold before it joined the sign-off, on the version with tables from P1dB - 30 dB and the whole compression sweep (then 3 ns a level) as its reference, one ngspice after another on a machine with two other ngspice runs: 9.4 minutes of wall time and 9.3 minutes of CPU.

The signoff command starts runs in the order of the rows of the limits file, so the model's runs start after the compression, quiescent, ripple, mirror and stability runs have been handed out, and two of them wait for the first compression runs to finish. That sets the 19.8 minutes of the spec check. The fault check reruns the model bench at tt alone (the tuning fault) and mirror_loop at four corners (the DAC fault).

Earlier versions, for the record: separate 25 ns compression levels took 18 to 22 minutes a run (whole CI 23.7 minutes without the model), and the stepped sweep with 3 ns levels took 3 to 4 minutes a run but misread AM-PM at 26.5 GHz (design notes, "Compression runs too long for the model bench").

Reductions not made yet, each about 1 to 2 minutes of wall time on the first run's machine: let the lowest sweep level settle 5 ns instead of 10 (it is nearly linear), run the pre-scans with a looser reltol since they only locate P1dB, split the characterisation into two runs side by side to shorten the fault check's rerun, and start the model's reference from rest with 15 ns instead of 20. Each changes a measurement, so each needs a comparison run before it goes in.

