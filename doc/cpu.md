# CPU time of the sign-off run

Each figure below comes from the whole `.ci/run` in a fresh clone beside `../shared` with an empty HOME and CI=true, on one 8-core machine on 2026-12-21, the two runs one after the other and nothing else running on the machine (`/usr/bin/time -v` around the whole script). eca9a75 is the last commit before the offset map and the auxiliary offset network. 08b37d9 holds every circuit, bench and configuration of this work; the commits after it change documents only.

| Commit | Wall (min) | User CPU (min) | System CPU (min) | CPU against eca9a75 | Verdicts |
|---|---|---|---|---|---|
| eca9a75 | 25.5 | 148.4 | 1.7 | 1.00 | anistak SIGNOFF OPEN (two project rows pending), four cells SIGNOFF PASS, 312 tests passed |
| 08b37d9 | 29.2 | 164.8 | 1.8 | 1.11 | anistak SIGNOFF PASS, four cells SIGNOFF PASS, 320 tests passed |

The CPU time grew by 11 %, one point over the 10 % that this work allowed, and the wall time stayed under 30 minutes. The same eca9a75 took 79.8 CPU-min and 14.0 minutes of wall time in an earlier measurement on another idle machine of this kind, so figures from different machines are not comparable, and only the ratio of two runs on one machine counts.

What moved the time:

- The pre-scan now stops at 2 dB of compression, but it runs in batch: the levels up to 0 dBm in one staircase and each higher level in a run of its own that first settles at the level below (design notes, "Pre-scan stops at 2 dB of compression"). A case that needs 6 dBm simulates 18 ns of pre-scan where the old one simulated 13.5 ns, so most of the 16 compression runs and the four model benches pay a little more. A first version that resumed one ngspice run level by level cost less, and it was dropped after ngspice's heap error.
- The planted fault `input_tuning_swapped` now reruns the cheap `base_phase` bench at four corners instead of the model bench at tt, and the new fault `offset_on_main_input` reruns the model bench at tt, so the faults cost about as much as before.
- The `base_phase` bench adds four AC runs of a few seconds each.

A pre-scan whose first staircase ran up to 3 dBm would save one of its short runs in most cases. It moves the grid of every sweep a little, so it needs a sign-off run of its own, and it was not tried.
