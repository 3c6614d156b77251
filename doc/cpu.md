# CPU time of the sign-off run

Each figure below comes from the whole `.ci/run` in a fresh clone beside `../shared` with an empty HOME, on the same 8-core machine in one session on 2026-12-21. 846240c is the last commit before the converged sweep. d1724e8 holds every bench and configuration of the converged sweep with the divider at 0.82, and 3dc12da, the last commit that changes a circuit, bench or configuration, the divider at 0.85 (the commits after it change documents, generated pictures and the pending list's words only). Time is the shell's `time` around the whole script. Scratch ngspice runs shared the machine with two of them: four during the last 9 minutes of the 846240c run, and two during the first 8 minutes of the 3dc12da run.

| Commit | Wall (min) | User CPU (min) | System CPU (min) | CPU against 846240c | Verdicts |
|---|---|---|---|---|---|
| 846240c | 14.4 | 71.4 | 0.9 | 1.00 | anistak SIGNOFF PASS, four cells SIGNOFF PASS |
| d1724e8 | 15.6 | 84.7 | 1.3 | 1.19 | anistak SIGNOFF OPEN (two project rows pending), four cells SIGNOFF PASS |
| 3dc12da | 17.2 | 93.8 | 1.3 | 1.31 | anistak SIGNOFF OPEN (the same two rows), four cells SIGNOFF PASS |

d1724e8 and 3dc12da run the same benches on circuits that differ by two resistor lengths, so the 10 % between them is the spread of the measurement on this machine. Either way the CPU time grew by more than the 10 % that the work allowed, so that aim is missed. The wall time stays under 30 minutes.

Every ngspice run is single-threaded. A run's wall time below is read from the times of its deck and its log, with up to 18 processes on 8 cores at the start, so the sums are upper bounds of CPU.

| Bench | 846240c: runs, wall sum (min) | d1724e8: runs, wall sum (min) |
|---|---|---|
| compression (pre-scan and sweep a corner and frequency) | 6 sweeps, 34.7 | 12 sweeps, 57.1 |
| model (pre-scan, reference, characterisation, at four corners) | 4 benches, 33.3 | 4 benches, 31.0 |

Three things moved the time:

- The band-edge rows at ss_hot, ss_cold and ff_cold (W2 in the design review) add six compression runs a sign-off, about 28 minutes of ngspice time at the new cost of a run.
- Trapezoidal integration at 0.75 ps costs about 0.8 times the CPU of gear at the same cap, because it takes longer steps (design notes, "AM-PM against the simulator's time step"). A compression run fell from about 5.8 to 4.8 minutes of ngspice wall time, and the model bench by 7 %. Gear at the same cap did not converge, and trap at 0.5 ps would have cost 1.37 times as much.
- The pre-scans run at a 1.0 ps cap. A pre-scan at 2.0 ps took the same CPU (30 s at ss_hot), since its step is set by the error control at its high levels and not by the cap.

Reductions looked at and not made, each because it costs accuracy that the AM-PM rows cannot spare:

- Sweep levels of 8 ns (the first 6 ns) instead of 10 ns save about 17 % of a sweep, but they read tt 26.5 GHz 0.075 degrees above 20 ns levels, against 0.037 degrees for 10 ns (scratch runs of the sign-off's own decks at tt 26.5 GHz, design notes).
- One bench at 28 GHz that prints both the compression figures and the model's would save the model's pre-scan and reference (about 9 minutes). signoff takes each row's figure from the bench that the row names (`compression.` or `model.`), and both sets of rows are locked, so one bench cannot serve both.
