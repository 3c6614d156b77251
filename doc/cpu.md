# CPU time of the sign-off run

Each figure below comes from the whole `.ci/run` in a fresh clone beside `../shared` with an empty HOME and CI=true, on one 8-core machine, with nothing else running on the machine (`/usr/bin/time -v` around the whole script). eca9a75 is the last commit before the offset map and the auxiliary offset network. 0e95e4b holds the network (its circuits are those of 08b37d9). c22b1a0 and d731b3c add the main-current spread row on the quiescent bench's existing samples and move the planted fault `offset_on_main_input` from the model bench to the `base_phase` bench, and they run the same benches (d731b3c changes only the attempt records that the row names and the mismatch target, which CI does not run).

## Metal2 spacing in the mirrors

Four runs of 2026-12-24, alone on one 8-core machine, in this order. c1c0272 is the last commit before the mirrors' Metal2 strips moved to 0.24 um from the emitter pads; 6e02b71 holds that move and `tests/test_layout_spacing.py` (six more tests, about 3 s on one core).

| Order | Commit | Wall (min) | User CPU (min) | System CPU (min) | CPU (min) | Verdicts |
|---|---|---|---|---|---|---|
| 12 | 6e02b71 | 11.2 | 82.9 | 1.4 | 84.3 | anistak SIGNOFF OPEN (iq_main_spread pending), four cells SIGNOFF PASS, 370 tests passed |
| 13 | c1c0272 | 11.8 | 88.9 | 1.4 | 90.3 | anistak SIGNOFF OPEN (iq_main_spread pending), four cells SIGNOFF PASS, 364 tests passed |
| 14 | 2ea48fb | 11.0 | 80.3 | 1.2 | 81.5 | anistak SIGNOFF OPEN (iq_main_spread pending), four cells SIGNOFF PASS, 367 tests passed |
| 15 | c1c0272 | 11.2 | 82.8 | 1.3 | 84.0 | as run 13 |

Runs 14 and 15 followed runs 12 and 13 on the same machine, with one `make tt` run alone between them. 2ea48fb checks the same rule with three tests in place of six and changes nothing else that CI runs. 6e02b71 took 0.93 times the CPU of c1c0272 (runs 12 and 13), and 2ea48fb 0.97 times (runs 14 and 15). c1c0272 changes only documents after b47d6fd, so it runs the CI of runs 9 to 11, and it took 84.0 and 90.3 CPU-min here against 136.2 to 184.8 there, so this machine or its load differs from that of 2026-12-22, and figures of different days are not compared.

## Documents only

Three runs of 2026-12-22, alone on the same machine, in this order, the first of them started on a machine that had just booted. cb3c230 is the last commit before the datasheet's statements on the ripple figures' reference generator, the model's table levels and the drive range. b47d6fd holds them and changes no circuit, bench, configuration or test, so both commits run the same CI.

| Order | Commit | Wall (min) | User CPU (min) | System CPU (min) | CPU (min) | Verdicts |
|---|---|---|---|---|---|---|
| 9 | b47d6fd | 24.7 | 182.4 | 2.4 | 184.8 | anistak SIGNOFF OPEN (iq_main_spread pending), four cells SIGNOFF PASS, 364 tests passed |
| 10 | cb3c230 | 19.4 | 144.5 | 1.9 | 146.4 | as run 9 |
| 11 | b47d6fd | 18.0 | 134.4 | 1.8 | 136.2 | as run 9 |

The same CI took 184.8 and 136.2 CPU-min, so this pair reads 1.26 as runs 9 and 10 and 0.93 as runs 10 and 11, with nothing in the project changed. In runs 7 and 8 the first run of the pair read highest as well, so part of their 1.28 may be the machine and not the work. Whether run 7 was also the first after a boot is not recorded, and that was not tested further.

## Every DAC code a mode

Three more runs of 2026-12-22, alone on the same machine, in this order. ec4bf05 is the last commit before this work (its circuits and benches are those of d731b3c, run 5 below). c775f08 holds the DAC's four-LSB offset, the auxiliary mirror at ratio 9, the divider at 0.87, the code rows, the stress runs, the kicks and spur search and the K at the driven currents.

| Order | Commit | Wall (min) | User CPU (min) | System CPU (min) | CPU (min) | Verdicts |
|---|---|---|---|---|---|---|
| 6 | f65179b | 18.0 | 130.6 | 1.8 | 132.4 | anistak SIGNOFF FAIL: the model bench stopped after its pre-scan (a function it imports had been deleted) and `cb_base_current` read -0.36 uA; four cells SIGNOFF PASS, 357 tests passed |
| 7 | c775f08 | 24.0 | 181.2 | 2.3 | 183.5 | anistak SIGNOFF OPEN (iq_main_spread pending), four cells SIGNOFF PASS, 364 tests passed |
| 8 | ec4bf05 | 21.1 | 141.6 | 1.7 | 143.3 | anistak SIGNOFF OPEN (iq_main_spread pending), four cells SIGNOFF PASS, 320 tests passed |

Run 6 is not a measurement of a working commit, since its model bench did almost nothing, and is listed because it ran. Taken as the pair that ran one after the other, c775f08 takes 1.28 times the CPU of ec4bf05, over the 1.1 that this work allowed. Its wall time stays at 24 minutes.

The run folders show where the time went. Summed over every run folder of the whole PA's sign-off, from the first to the last file written, under the load of the run (so these are wall minutes of runs that share the machine, and they add up to more than the wall time):

| Part | ec4bf05 (min) | c775f08 (min) |
|---|---|---|
| compression sweeps, 12 | 78.7 | 88.2 |
| compression pre-scans, 12 | 19.7 | 22.8 |
| stress runs for the code rows, 8 | | 17.0 |
| driven-bias search and K at the driven currents, 4 | | 2.9 |
| model bench, 4 | 58.2 | 65.1 |
| stability, ripple, loop, quiescent, tone, kick and lag benches | 8.1 | 11.6 |
| total | 164.7 | 207.4 |

The new work itself (the stress runs, the driven-bias search and the AC benches at codes 0 and 15) accounts for about 23 of the 43 extra minutes. The rest is the same sweeps and model runs taking 10 to 15 % longer. To split that, the tt and 28 GHz sweep deck of each run was run again by itself, three decks at a time on the otherwise idle machine (`/usr/bin/time` around ngspice): c775f08's deck took 243.4 CPU-s with its kicks and 245.2 CPU-s with the kicks set to zero, and ec4bf05's 232.6 CPU-s. The kicks cost nothing, and the sweep itself costs 5 % more, most of it from the longer record that the spur search needs (111342 rows against 103709). The other 5 to 10 % comes from the load: in the CI run the same deck took about 440 s of wall time next to the other runs. The 1.5 ps pre-scan step did not show in the total. What could still bring the stress runs down, not tried: holding codes 0 and 15 in the tail of the mid-code 28 GHz sweep by stepping the code pins in its schedule, which would replace eight runs by four longer sweeps.

## Earlier runs

The five runs of 2026-12-21 and 12-22, in the order they ran, one after the other:

| Order | Commit | Wall (min) | User CPU (min) | System CPU (min) | CPU (min) | Verdicts |
|---|---|---|---|---|---|---|
| 1 | eca9a75 | 21.0 | 121.4 | 1.3 | 122.7 | anistak SIGNOFF OPEN (two project rows pending), four cells SIGNOFF PASS, 312 tests passed |
| 2 | 0e95e4b | 25.2 | 141.5 | 1.5 | 143.1 | anistak SIGNOFF PASS, four cells SIGNOFF PASS, 320 tests passed |
| 3 | c22b1a0 | 21.5 | 145.4 | 1.6 | 147.1 | anistak SIGNOFF OPEN (iq_main_spread pending, its out_of_reach entries not yet files, which signoff reported as an error), four cells SIGNOFF PASS, 320 tests passed |
| 4 | eca9a75 | 24.2 | 143.2 | 1.6 | 144.8 | as run 1 |
| 5 | d731b3c | 18.8 | 125.4 | 1.4 | 126.8 | anistak SIGNOFF OPEN (iq_main_spread pending), four cells SIGNOFF PASS, 320 tests passed |

The same commit eca9a75 took 122.7 and 144.8 CPU-min on this machine a few hours apart, so one run's CPU time moves by up to 18 % with nothing in the project changed. A single pair of runs therefore cannot place a ratio to within the 10 % that this work allowed. Taken as pairs that ran one after the other, d731b3c took 0.88 times the CPU of eca9a75 (runs 4 and 5), and 0e95e4b and c22b1a0 took 1.17 and 1.20 times the first eca9a75 run. Taken as the means of the runs of each, the CI of this work (c22b1a0 and d731b3c, 137.0 CPU-min) took 1.02 times that of eca9a75 (133.8 CPU-min). Every run stayed under 30 minutes of wall time.

In an earlier pair on 2026-12-21, eca9a75 took 150.1 CPU-min and 25.5 minutes of wall time, and 08b37d9 166.6 CPU-min and 29.2 minutes.

What moved the time:

- The pre-scan now stops at 2 dB of compression, but it runs in batch: the levels up to 0 dBm in one staircase and each higher level in a run of its own that first settles at the level below (design notes, "Pre-scan stops at 2 dB of compression"). A case that needs 6 dBm simulates 18 ns of pre-scan where the old one simulated 13.5 ns, and each short run starts ngspice twice (the model listing and the run), so the 12 compression runs and the four model benches pay a little more. The level of 12 dBm that the mismatch samples needed runs only where 9 dBm falls short of 2 dB, which no case of the sign-off does.
- The planted fault `offset_on_main_input` first reran the model bench at tt. It now reruns the `base_phase` bench at four corners, a few seconds each, and the faults check went from 392 s to 24 s of wall time (runs 2 and 3).
- The `base_phase` bench adds four AC runs of a few seconds each, and the main-current spread row reads the quiescent bench's 30 samples that the ratio row already runs.

A pre-scan whose first staircase ran up to 3 dBm would save one of its short runs in most cases. It moves the grid of every sweep a little, so it needs a sign-off run of its own, and it was not tried.
