# Design notes

Failures met while building Anistak, each with its cause and the fix that went in.

## Negative input resistance at the main input

The first whole-PA AC run at typical showed the main input reflecting more power than it received, with S11 of +11 dB at 25 GHz and the gain peaking at 26 dB. The cause was the 20 ohm rppd in series with the common-base bases. Through the common-base device's falling beta a base resistance appears at the emitter as an inductance (R jw/wT), and a common-emitter device with an inductive collector load shows a negative input conductance through its Miller capacitance. At 28 GHz about 7 mS of negative conductance stood against 3.6 mS of real input conductance. We put a 1 pF cap_cmim on the common-base base inside the branch, after the rppd. The base then looks capacitive, the common-base input turns resistive, and S11 at 28 GHz fell to -21 dB with 15.3 dB of gain. The rppd still isolates the base wire's 30 pH from the array, which was its purpose.

## Reference generator starved

The bench's iref generator, a 1:1 hv PMOS mirror, delivered 380 uA for a 400 uA sink. At 15/0.5 um the PMOS ran 0.8 V of overdrive, so the output device sat at the edge of saturation with the pin 0.84 V below vcc. Its width now scales with its current (60 um at 400 uA), which gives about 0.25 V of overdrive and 399 uA out.

## Transient time of the DAC

The first aux_dac had a separate 10 kohm rppd under each of 25 npn13G2 units. A 6 ns tone run took 19.7 s, of which the DAC took 11 s although it carries no RF. The degeneration now sits one resistor a bit group (150 mV), the reference is four Nx=2 instances, and the largest bit is four Nx=2 units. The same run takes 11 s, and the group resistors still swamp each switch's on-resistance.

## KLU and AC analysis

With `klu` in the global options an AC sweep of the whole PA returned no data and printed nothing wrong. KLU is set in the transient decks only (`.option klu`), and AC, SP and noise runs use the default solver.

## AM-PM of the first cut

The first compression sweep at typical (28 GHz) gave 15.4 dB of gain, 14.4 dBm of output P1dB and 23 % PAE, but 12.6 degrees of AM-PM from 10 dB back-off to P1dB. Short runs (5 ns settling, six levels, through a scratch script outside the project) split it into two parts.

1. Between 13 and 6 dB below P1dB the output phase fell by about 9 degrees while the aux branch was still small. The main branch's DC current rose from 6 to 19 mA, and its diffusion capacitance moved the phase of the 1.4 ohm, Q 14 base input. A 33 ohm rppd in each common-emitter base (5.5 ohm in all) lowers that Q and brought this part to about 1.5 degrees, for 7 dB of gain.
2. Near P1dB the main common-base device saturated (Vce down to 0.1 V at 0 dBm a input), and the phase fell by another 4 to 5 degrees. No aux phase offset alone removed it.

The attempts, each at typical with the ballast in place, with AM-PM from the short runs:

| Attempt | Change | AM-PM, deg |
|---|---|---|
| 1 | ballast only | 10.1 |
| 2 | aux input 40 degrees ahead (bench source), Z0 = 35 ohm | 4.8 |
| 3 | as 2, main quiescent current 5 to 7 mA (bench reference 600 uA) | 3.3 |
| 4 | as 3, cascode base at 0.57 of vcc | 2.8 |
| 5 | as 4 in the circuit: main mirror ratio 18, main input network 40 degrees behind | 1.8 |
| 6 | as 5, main input network 30 degrees behind | 2.1 |

Attempt 5 held 1.8 degrees at typical but 4.8 at ss_hot and 5.0 at ss_cold, where the output phase now rose with drive. Attempt 6 is the circuit now. The whole sign-off run on the schematic (compression bench, 25 ns settling, eight levels) reads 2.17, 3.21, 4.00 and 5.36 degrees at tt, ss_hot, ss_cold and ff_cold at 28 GHz, and 5.56 and 2.99 degrees at 26.5 and 29.5 GHz at tt. The corners pull the knob in opposite directions: at the slow corners the aux contribution leads the fall of the main phase, and at ff_cold, where the gain is 7 dB higher, it lags. A single fixed phase difference can't hold all four, so the row stays open. The same run shows both main devices saturating near P1dB at every corner: the common-base device's Vce falls below 0.2 V three levels under the top, and the common-emitter device's to 0.19 V at the top levels (0.26 V at ss_cold already 3 dB under P1dB). Output P1dB is 12.6 to 13.2 dBm against the 5 dBm of the specification, so the main branch runs far harder than the specification needs. Candidates for the next round are a main load line or current that compresses by current rather than by saturation, and an aux bias that follows the main branch's gain over temperature.

## AM-PM over the corners: what each branch does

The first circuit met AM-PM at tt only. To see why, we split the whole PA at each corner into its two paths, with short runs of a probe script kept outside the project: one transient of 15 levels, 20 ns of settling before the first level and 5 ns before each later one, a DFT over the last ten periods of each level, mid code, 28 GHz. "Main alone" drives in_main only, with in_aux in its 50 ohm source and the auxiliary branch biased at mid code. "Aux alone" drives in_aux only. Gain is taken against the power of the inputs that are driven, and phase is the output against the main source's phase. The probe reads 2.38, 3.24, 4.04 and 5.67 degrees on the first circuit, against 2.17, 3.21, 4.00 and 5.36 degrees from the sign-off run, so its figures are compared with each other and not with the limit.

| Corner | Both: gain, output P1dB, AM-PM | Main alone: gain, output P1dB, AM-PM | Main alone, phase at the combined P1dB drive against small signal | Aux alone at that drive: gain, phase turn from small signal | Combined phase at P1dB against small signal | Aux share (combined less main alone) |
|---|---|---|---|---|---|---|
| tt | 12.66 dB, 13.19 dBm, 2.38 deg | 15.45 dB, 12.03 dBm, 5.83 deg | -6.3 deg | -1.7 dB, +34 deg | -0.3 deg | +6.0 deg |
| ss_hot | 9.09 dB, 12.59 dBm, 3.24 deg | 11.89 dB, 11.23 dBm, 3.06 deg | -3.0 deg | -5.1 dB, +39 deg | +4.0 deg | +7.0 deg |
| ss_cold | 11.70 dB, 12.70 dBm, 4.04 deg | 14.44 dB, 11.35 dBm, 2.15 deg | -1.9 deg | -1.9 dB, +29 deg | +5.1 deg | +6.9 deg |
| ff_cold | 16.67 dB, 13.09 dBm, 5.67 deg | 19.44 dB, 11.93 dBm, 6.76 deg | -9.2 deg | +0.6 dB, +27 deg | -4.8 deg | +4.4 deg |

The main branch's own error is set by how deeply its common-base device saturates before the combined P1dB (Vce of 0.2 V or less over the top 3 dB at every corner, 0.06 V at ff_cold), and it runs from 1.9 degrees at ss_cold to 9.2 degrees at ff_cold. The auxiliary share is much flatter, 4.4 to 7.0 degrees, because the auxiliary branch turns on with input drive, and at the slow corners it arrives early, in the back-off range, where the main branch has no error yet. The auxiliary branch's own phase turns by 27 to 39 degrees as it turns on. Small-signal AC runs of the same circuit show the two paths' phase difference at the output moving by 15 degrees between the corners (-7.4, -2.6, +9.3 and -6.0 degrees at tt, ss_hot, ss_cold and ff_cold) and by 40 degrees from 26.5 to 29.5 GHz, even with the two input networks and base networks made alike, because the auxiliary branch at 1 mA runs at a low current density where its phase follows Cje and temperature.

## AM-PM attempts over the corners and band edges

Every figure in this section comes from the probe script described above (15 levels in one transient, 5 ns steps), at mid code, 28 GHz unless a frequency is given, so the figures compare attempts with each other. A dash means the case was not run. The first three attempts are on the schematic, the later ones on the extracted branch cells (Magic, capacitance only) with every other block on the schematic. The whole sign-off run of the circuit that was kept is in the results table of the README.

| Run | Change | tt | ss_hot | ss_cold | ff_cold | tt 26.5 GHz | tt 29.5 GHz |
|---|---|---|---|---|---|---|---|
| first circuit | as signed off before (probe) | 2.38 | 3.24 | 4.04 | 5.67 | - | - |
| Attempt 1 | main common-base base capacitor 0.72 pF, auxiliary 0.51 pF, divider 0.66 of vcc, main input secondary 7 um | 2.37 | 2.09 | 3.40 | 3.41 | 5.72 | 2.87 |
| probe | attempt 1 with iref_aux halved in the bench (to learn the lever) | - | - | 3.26 | 3.74 | - | - |
| probe | attempt 1, auxiliary input secondary 7 um | - | - | 2.89 | 4.16 | - | - |
| probe | attempt 1, main base capacitor 0.6 pF | - | - | 4.88 | 2.03 | - | - |
| probe | attempt 1, T3 secondary 400 pH, loop capacitor 65 fF | 1.70 | 3.54 | 3.70 | 2.36 | - | - |
| probe | as above, T3 primary 150 pH | no 1 dB compression in the probe's range | | | | | |
| probe | as above (400 pH), auxiliary base capacitor 0.38 pF | - | 3.01 | 3.36 | 2.46 | - | - |
| probe | as above, divider 0.61 | - | 4.01 | 4.00 | 2.39 | - | - |
| probe | 0.38 pF, auxiliary base capacitor 0.25 pF | 1.69 | 2.25 | 3.07 | 2.97 | - | - |
| probe | 0.38 pF, divider 0.70 | 1.49 | 2.76 | 3.20 | 2.48 | - | - |
| Attempt 2 | 400 pH, auxiliary base 0.25 pF, divider 0.70 | 1.80 | 2.05 | 2.94 | 2.88 | 4.09 | no 1 dB compression in range |
| probe | attempt 2, divider 0.74 | 1.87 | 1.95 | 2.80 | 2.81 | - | - |
| probe | attempt 2, divider 0.74, auxiliary base 0.18 pF | 2.14 | 1.80 | 2.59 | 2.96 | - | - |
| probe | attempt 2, divider 0.78 (schematic) | 1.86 | 1.78 | 2.59 | 2.70 | - | - |
| probe | attempt 2 with divider 0.78, extracted branch cells, main base resistor 65 ohm for K (below), main collector tuning capacitor removed, main input secondary 4 um | 4.91 | 2.75 | 3.51 | 5.00 | - | - |
| probe | as above, main input secondary 7 um | 4.14 | - | - | 4.64 | - | - |
| probe | as above, auxiliary input primary 3 um or 6 um | 4.87 or 4.84 | - | - | 4.82 or 5.28 | - | - |
| probe | as above, main input 7 um, inverter input capacitor 72 to 31 fF (the drawn auxiliary collector wiring adds 41 fF) | 3.91 | - | 2.68 | 4.37 | - | - |
| probe | as above, auxiliary base capacitor 0.49 pF | 2.86 | - | 1.99 | 3.59 | - | - |
| probe | as above, main base 100 ohm and 0.49 pF, auxiliary base 20 ohm and 0.49 pF, probe range 2.5 dB higher | 1.27 | 2.28 | 2.45 | 2.22 | 3.01 | the transient stopped (timestep too small) at 3.5 dBm a input, before 1 dB of compression |
| Attempt 3 | one branch cell for both: 100 ohm and 0.49 pF at the common-base bases | 1.54 | - | 2.71 | 1.37 | 2.69 | - |
| Attempt 3, sign-off | the same circuit in the whole sign-off run of `.ci/run` (compression bench, extracted branch, mirror and DAC cells) | 1.34 | 2.84 | 2.52 | 1.22 | 2.43 | 2.64 |

Three things decided the path. The corners pull the auxiliary correction in opposite directions, so every lever that helped ss_cold hurt ff_cold by about as much, until the load line changed: T3's 400 pH secondary reflects about 70 ohm with a Q near 1.3 into the main collector (98 ohm and 2.5 before), and the main branch saturates later. The divider then moved the slow corners with little effect at ff_cold. Extraction moved everything again (next note). The base networks that were kept make the common-base device a stacked stage whose base follows the collector, as the upper devices of a stacked amplifier do (A Simplified Broadband Output Matching Technique for CMOS Stacked Power Amplifiers, section 2), and the output phase then stays within 1.4 degrees to P1dB at tt and ff_cold in the sign-off run. Attempt 3 meets both AM-PM rows in the sign-off run, with 0.16 degrees of margin at ss_hot, its worst case. Output P1dB rose to 13.5 to 15.0 dBm and the small-signal gain fell to 7.7 to 13.8 dB, a spread of 6.1 dB against 7.6 before.

## AM-PM against the DAC code

With the untrimmed rows met at mid code, the probe script was run at other codes on the kept circuit (extracted branch cells, 28 GHz, levels as for attempt 3). Codes 4 and 12 were run only where a figure stands; code 8 is attempt 3's row, and its ss_hot figure comes from a run of its own.

| Code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 0.98 | 2.53 | 2.61 | 1.87 |
| 4 | 1.36 | - | - | - |
| 8 | 1.54 | 2.94 | 2.71 | 1.37 |
| 15 | 1.49 | 2.84 | 2.72 | 1.33 |

The code of least AM-PM is 0 at tt, ss_hot and ss_cold, and 15 at ff_cold. The spread over the codes is 0.2 degrees or less at the slow corners and about 0.5 degrees at tt and ff_cold, so the DAC remains a small trim. Code 0 brings tt under the 1 degree of the stretch row in this probe; the sign-off holds the stretch row at mid code.

## Extraction moves the tuning and AM-PM

The drawn branch adds about 41 fF to its collector (a TopMetal1 rail carrying 34 mA), 31 fF to its input and 3 fF to each common-emitter base. Before any retuning, the extracted branch lowered the operating gain of the branch bench by 0.5 dB and the whole PA's small-signal gain at 28 GHz by 2 dB, because both tanks moved down. The main collector's 50 fF tuning capacitor is gone, since the drawn wiring now does its work, and the inverter's input capacitor fell from 72 to 31 fF for the same reason on the auxiliary collector. Even retuned, the extracted cells read 4.91 degrees at tt where the schematic had read 1.86 (probe runs above), so the attempts after that point were made on the extracted cells.

## Rollett K with a swinging cascode base

With the common-base capacitor cut to 0.72 pF and 20 ohm in front of it, K fell to 0.81 at 23.9 GHz at ff_cold (stability bench, schematic). Lowering the resistor made it worse (0.41 at 10 ohm), and raising it helped: 1.02 at 28 ohm, 1.18 at 50 ohm, 1.25 at 65 ohm. The kept 100 ohm and 0.49 pF give 1.17 at ff_cold on the extracted cells, with the kick still decaying by 50 dB or more in 200 ps.

## Settling of the auxiliary bias

The 2 pF gate capacitor of the DAC's fold held the ripple row but put a 3.6 ns pole in the auxiliary bias path, and the bias time constant was 7.0 to 11.4 ns. An npn13G2 cascode between the units and the PMOS diode now keeps the units' substrate capacitance off the gate, and its base is biased by a 3.7 kohm drop in the reference collectors, inside the block. Without any capacitor the auxiliary base saw only 38.6 to 43.1 dB of ripple attenuation, because the output drain and the gate's load to ground still turn vcc ripple into output current. A 30 fF cap_cmim from vcc to the cascode emitter feeds the units the same current from vcc and cancels most of it. The attempts, on the schematic at tt, ss_hot, ss_cold and ff_cold:

| Change | Bias time constant, ns | Auxiliary ripple, dB |
|---|---|---|
| 2 pF gate capacitor (before) | 9.07, 11.40, 9.17, 7.00 | 46.7, 45.4, 48.9, 48.5 |
| capacitor removed | 2.37, 3.03, 2.34, 1.80 | 35.2, 33.2, 37.2, 38.1 |
| cascode, base on the iref pin | 2.14, 2.75, 2.09, 1.63 | 40.7, 38.9, 42.9, 43.5 |
| 3.7 kohm drop, 20/0.75 um fold, 30 fF (kept) | 2.06, 2.68, 2.03, 1.54 | 52.8, 52.0, 52.9, 54.1 |

The 30 fF is sized between the bench's PMOS reference generator, which injects ripple at the iref pin too, and an ideal one. Without the generator's share the auxiliary base keeps 53 to 59 dB (schematic). The time constant left at ss_hot is mostly the auxiliary mirror's own loop driving the cold end's 2.2 pF. The top sweep level of the ss_hot compression run of the sign-off (6.78 dBm a input, 28 GHz, extracted cells) was run again with 60 ns of settling in place of 25 ns, from the same deck: gain 5.363 against 5.362 dB and phase 117.870 against 117.869 degrees, so 25 ns settled the sweep as it was then run, one level a run. At code 0 the auxiliary loop takes 6.9 to 7.6 ns at the crossing corners (``doc/crossings.md``), so a compression sweep at code 0 would need longer levels than the 10 ns that the stepped sweep now gives each level at mid code.

## Compression runs too long for the model bench

Each compression level used to be its own ngspice run from rest, 25 ns of settling and ten periods, after seven to nine 5 ns pre-scan runs. A run took 18 to 22 minutes, so the longest of them set the wall time of the whole sign-off and left no room for the model bench. The pre-scan and the sweep are now two stepped transients of one deck (`benches/sweep.sp`), each level starting from the one below, so no level pays for the climb from rest.

The first stepped sweep settled each later level 3 ns. Scratch runs of the bench script at 28 GHz (the sign-off run's header and extracted cells) agreed with the separate 25 ns levels: at tt AM-PM 1.309 against 1.336 degrees, at ss_hot 2.824 against 2.836, gain and P1dB within 0.02 dB. The first whole sign-off run with it then read 2.91 degrees of AM-PM at 26.5 GHz at tt, against 2.43 in the run before. Separate 25 ns runs on the new run's own grid gave 2.51 degrees, so 0.4 degrees came from the settling. In the class AB region at 26.5 GHz a 3 dB step leaves a self-heating tail of about 5 ns: the output phase was still 0.35 degrees short of its final value 3 ns after the step, 0.07 degrees short after 10 ns and 0.01 degrees after 20 ns. At 28 GHz the same tail is smaller, which is why the 28 GHz comparison did not show it. Each sweep level now settles 10 ns. On the grid of that run at 26.5 GHz, tt (same header and cells):

| Method | gain_ss (dB) | op1db (dBm) | AM-PM (deg) | PAE (%) | Vcb peak (V) |
|---|---|---|---|---|---|
| separate runs from rest, 25 ns | 11.634 | 14.269 | 2.508 | 24.26 | 2.699 |
| stepped, 10 ns a level (kept) | 11.630 | 14.276 | 2.552 | 24.26 | 2.701 |
| stepped, 3 ns a level (first version) | 11.630 | 14.227 | 2.907 | | |

The whole sign-off run with 10 ns levels (commit e27604a) against the last one with separate 25 ns levels (commit 6a5e72e), both on the extracted cells:

| Corner and frequency | gain_ss (dB), 25 ns / stepped | op1db (dBm), 25 ns / stepped | AM-PM (deg), 25 ns / stepped |
|---|---|---|---|
| tt, 28 GHz | 10.644 / 10.635 | 14.983 / 14.992 | 1.336 / 1.335 |
| ss_hot, 28 GHz | 7.711 / 7.707 | 14.594 / 14.598 | 2.836 / 2.835 |
| ss_cold, 28 GHz | 10.038 / 10.034 | 14.671 / 14.676 | 2.515 / 2.514 |
| ff_cold, 28 GHz | 13.777 / 13.767 | 13.497 / 13.499 | 1.220 / 1.200 |
| tt, 26.5 GHz | 11.641 / 11.630 | 14.263 / 14.275 | 2.430 / 2.554 |
| tt, 29.5 GHz | 9.704 / 9.686 | 15.466 / 15.474 | 2.638 / 2.606 |

A compression run now takes 10 to 13 minutes on the loaded machine of the sign-off, and about 6 alone, against 18 to 22 before. The 2.43 degrees of the earlier run came from separate levels on another grid (its own pre-scan), and its per-level figures were not kept, so the step from 2.43 to 2.51 degrees is not traced.

## Pre-scan stops at 2 dB of compression

The pre-scan used to run all eight of its levels, up to 9 dBm per input, in one batch transient. The levels past P1dB take the most time steps, and at one crossing corner with the auxiliary source at -75 degrees ngspice stopped with "timestep too small" at 6 and 9 dBm. The pre-scan now stops at the first level whose gain is 2 dB or more below the lowest level's, and the bench fails when no level gets there.

The first try held one ngspice run in pipe mode (`ngspice -p`) and stopped its transient at the end of each level's window (`stop when time > T`, then `resume`), reading each level's gain between stops. At tt and 28 GHz its record matched the batch run's row for row and every figure of the bench was unchanged. But ngspice 45 does not survive it reliably. After a `resume`, some of the currents that the record's `save` names came back with garbled names (three or four of nine), and in the sign-off run of the new auxiliary network the pre-scan at ss_hot and 28 GHz ended with "malloc_consolidate(): unaligned fastbin chunk detected" on the second resume. A heap error is no basis for a sign-off, so that mechanism was dropped.

The pre-scan is now plain batch runs. Levels up to 0 dBm run in one staircase, as before. Each higher level then runs on its own, settled first at the level below for the pre-scan's first settling time (3 ns), and the next run starts only if the 2 dB point has not been passed. The low levels' gains are those of the old staircase; a higher level's differs a little, because the level below it started from rest. At tt and 28 GHz the pre-scan now runs 0, 3 dBm and 3, 6 dBm as its two short runs and never reaches 9 dBm.

The first mismatch run at ss_hot and 29.5 GHz (`make mismatch`) lost 4 of its 10 samples to that failure. On sample 3 the gain rose from 5.78 dB at -25 dBm to 7.13 dB at 0 dBm as the auxiliary branch turned on, and 9 dBm was compressed only 1.99 dB against the lowest level. The levels now go on to 12 dBm, which runs only where 9 dBm falls short, so no case of the sign-off changes.

The pre-scan now runs on a 1.5 ps step cap in place of 1.0 ps, to take back part of the CPU time of the code rows' stress runs. At tt and 28 GHz, code 15, its gains moved by 0.07 dB at -25 dBm, 0.05 dB at -9 dBm and 0.00 dB at 0 dBm (scratch runs of the stress pre-scan at both caps, extracted), which moves the sweep's grid by about a tenth of a dB. The sweep measures its own P1dB on that grid, so only the interpolation between its levels sees the shift.

## AM-PM against the simulator's time step

The first stepped sweeps capped ngspice's step at 0.75 ps with gear integration, and AM-PM moved by up to 0.45 degrees between caps of 0.35 and 1.5 ps without a trend. A finer study (W1 in the design review) showed that it does not converge at all: at ss_hot and 28 GHz the same deck read 2.84, 2.66, 3.87 and 5.35 degrees at 0.75, 0.25, 0.1 and 0.05 ps. The three lowest levels converged, and from the level where the cascodes reach a Vce of 0.2 to 0.3 V every halving of the step raised the phase by more.

The cause is in ngspice's VBIC, not in the circuit. `src/spicelib/devices/vbic/vbicload.c` in the ngspice sources integrates the extrinsic base-collector epi charge Qbcx into a conductance gbcx and a current cbcx, and then loads cbcx on the right-hand side between the nodes BI and CX without subtracting gbcx times Vbcx, as it does for every other charge. A converged step therefore carries a false current of about ag0 Cbcx Vbcx (ag0 is 2/h for trap and 1.5/h for gear), which grows as the step h shrinks. It only matters where that junction is forward biased, which is quasi-saturation. `benches/qco_artefact.sp` (`make qco-artefact`) shows it on one npn13G2 Nx=6 whose collector is driven down to 0.26 V at 28 GHz:

| Step cap (ps) | Collector phase, kit's qco (deg) | Collector phase, qco = 0 (deg) |
|---|---|---|
| 0.75 | 38.77 | 38.33 |
| 0.25 | 39.62 | 38.32 |
| 0.1 | 41.30 | 38.34 |
| 0.05 | 43.53 | 38.34 |

The kit's qco is 1e-18 C, under 0.1 fF of Cbcx at 0.9 V of forward bias, so the charge itself is physically negligible. The stepped decks (compression sweep, model characterisation and reference) therefore set qco = 0 on every npn13G2 model at run time. `benches/staircase.py` asks ngspice for the expanded listing of the very deck it will run, takes the name of each npn13G2 model from it (one a device, for example `xpa.xcore.xmain.x8:npn13g2_nx_vbic`), and writes one `altermod NAME qco=0` a model into a control block that runs before the analysis. A run whose log shows an altermod that found no model fails. Nothing of the kit is copied or edited, and no other parameter changes. The epi_charge bench of the branch's own configuration (`signoff/branch.toml`) holds the charge negligible on the extracted branch. At 40 bias points, with the mirror reference set for about 25 and 50 mA and the common-emitter and common-base Vce each brought down to 0.02 to 0.04 V and up to 0.5 V (4 to 46 mA over the corners), the forward and input transfers from 1 to 100 GHz move by at most 0.0032 dB and 0.022 degrees at any corner when qco goes to 0, and the DC current does not move (rows epi_gain, epi_phase and epi_current, at most 0.01 dB, 0.05 degrees and 0.1 %, in the clean-clone sign-off runs of d1724e8 and 3dc12da). The bench also fails unless ngspice's own model table shows qco = 0 on every npn13G2 model of the run without it and the kit's value on every model of the other.

With qco = 0 the sweep converges. The table holds the sign-off's own sweeps of commit 846240c (same grid, header and extracted cells), rerun with qco = 0 at each cap and method: ss_hot at 28 GHz and tt at 26.5 GHz, the eight per-level phases and AM-PM.

| Case, method, cap (ps) | Phases of levels 0 to 7 (deg) | AM-PM (deg) | gain_ss (dB) | op1db (dBm) | CPU (s) |
|---|---|---|---|---|---|
| ss_hot 28 GHz, gear, 0.75 | 113.85 115.88 117.20 117.02 117.20 117.22 117.04 116.71 | 1.974 | 7.707 | 14.707 | 206 |
| ss_hot 28 GHz, gear, 0.5 | 114.86 116.83 118.06 117.62 117.66 117.59 117.37 117.01 | 1.888 | 7.792 | 14.668 | 238 |
| ss_hot 28 GHz, gear, 0.25 | 115.50 117.45 118.63 118.15 118.10 118.01 117.77 117.40 | 1.854 | 7.838 | 14.662 | 398 |
| ss_hot 28 GHz, gear, 0.1 | 115.68 117.61 118.74 118.30 118.25 118.16 117.92 117.54 | 1.815 | 7.859 | 14.656 | 867 |
| ss_hot 28 GHz, trap, 1.5 | 114.22 116.29 117.64 117.48 117.63 117.62 117.46 117.12 | 2.020 | 7.736 | 14.690 | 112 |
| ss_hot 28 GHz, trap, 1.0 | 114.84 116.81 118.04 117.70 117.75 117.70 117.49 117.18 | 1.894 | 7.784 | 14.662 | 100 |
| ss_hot 28 GHz, trap, 0.75 (kept) | 115.22 117.18 118.38 117.92 117.92 117.85 117.63 117.27 | 1.873 | 7.814 | 14.653 | 161 |
| ss_hot 28 GHz, trap, 0.5 | 115.50 117.45 118.61 118.14 118.13 118.07 117.83 117.46 | 1.843 | 7.836 | 14.652 | 221 |
| ss_hot 28 GHz, trap, 0.25 | 115.66 117.61 118.77 118.26 118.20 118.10 117.85 117.51 | 1.834 | 7.848 | 14.663 | 280 |
| ss_hot 28 GHz, trap, 0.1 | 115.71 117.62 118.75 118.29 118.22 118.12 117.88 117.51 | 1.799 | 7.864 | 14.660 | 892 |
| tt 26.5 GHz, gear, 0.75 | 148.61 149.22 149.58 147.32 146.29 145.57 144.81 144.28 | 4.124 | 11.630 | 13.684 | 199 |
| tt 26.5 GHz, gear, 0.5 | 149.68 150.28 150.45 147.93 146.77 146.01 145.22 144.63 | 4.366 | 11.708 | 13.533 | 231 |
| tt 26.5 GHz, gear, 0.25 | 150.34 150.93 151.03 148.40 147.23 146.35 145.48 144.88 | 4.464 | 11.751 | 13.415 | 391 |
| tt 26.5 GHz, gear, 0.1 | 150.52 151.07 151.02 148.47 147.27 146.43 145.59 144.97 | 4.371 | 11.764 | 13.355 | 836 |
| tt 26.5 GHz, trap, 1.5 | 148.81 149.49 149.94 147.75 146.68 145.90 145.20 144.69 | 4.090 | 11.644 | 13.629 | 112 |
| tt 26.5 GHz, trap, 1.0 | 149.66 150.25 150.43 147.94 146.83 146.10 145.28 144.73 | 4.271 | 11.701 | 13.539 | 101 |
| tt 26.5 GHz, trap, 0.75 (kept) | 150.06 150.64 150.76 148.23 147.04 146.23 145.29 144.82 | 4.393 | 11.728 | 13.469 | 164 |
| tt 26.5 GHz, trap, 0.5 | 150.34 150.93 151.02 148.39 147.18 146.38 145.63 145.00 | 4.442 | 11.748 | 13.422 | 205 |
| tt 26.5 GHz, trap, 0.25 | 150.51 151.09 151.14 148.48 147.31 146.45 145.58 144.76 | 4.447 | 11.760 | 13.385 | 278 |
| tt 26.5 GHz, trap, 0.1 | 150.54 151.09 150.98 148.41 147.20 146.35 145.50 144.84 | 4.404 | 11.767 | 13.286 | 851 |

CPU is each ngspice run's user time on the 8-core machine with three to seven other runs beside it, so the figures compare with each other only. The finest runs, gear and trap at 0.1 ps, agree within 0.016 degrees at ss_hot and 0.033 at tt 26.5 GHz. Trapezoidal integration at 0.75 ps is the coarsest setting within 0.1 degrees of both: 0.074 and 0.058 degrees above them at ss_hot, and 0.011 below and 0.022 above at tt 26.5 GHz. At 1.0 ps tt 26.5 GHz reads 0.10 to 0.13 degrees low, and gear at 0.75 ps misses by 0.16 and 0.28 degrees. Trap also takes longer steps than gear at the same cap, so the kept setting costs about 0.8 times the CPU of the old one. The benches run it (`.option method=trap` in the stepped decks over the global gear, and a 0.75 ps cap), and the pre-scan, which only places the grid, runs at 1.0 ps. Output P1dB converges more slowly than AM-PM at 26.5 GHz (13.47 dBm at the kept setting against 13.29 to 13.36 dBm at 0.1 ps), which the P1dB rows can afford.

The same check on the retuned circuit of attempt 1 below (T3 at 210 and 500 pH), with tt at 28 GHz and ss_cold at 28 GHz added because they have the least margin, and the kept setting's sweeps as the first row of each case:

| Case, method, cap (ps) | Phases of levels 0 to 7 (deg) | AM-PM (deg) | gain_ss (dB) | op1db (dBm) |
|---|---|---|---|---|
| tt 28 GHz, trap, 0.75 (kept) | 124.71 126.41 127.97 127.42 126.77 126.21 125.76 125.29 | 2.031 | 10.193 | 14.356 |
| tt 28 GHz, trap, 0.5 | 124.97 126.66 128.20 127.61 126.91 126.33 125.88 125.43 | 2.025 | 10.215 | 14.319 |
| tt 28 GHz, trap, 0.25 | 125.13 126.81 128.34 127.70 127.00 126.43 125.74 125.41 | 2.058 | 10.228 | 14.255 |
| tt 28 GHz, trap, 0.1 | 125.17 126.84 128.32 127.69 126.93 126.36 125.79 125.37 | 2.046 | 10.239 | 14.205 |
| tt 28 GHz, gear, 0.1 | 125.15 126.82 128.31 127.72 126.98 126.42 125.87 125.45 | 2.014 | 10.236 | 14.258 |
| ss_hot 28 GHz, trap, 0.75 (kept) | 110.36 112.83 114.58 114.54 114.62 114.54 114.36 114.06 | 2.641 | 7.289 | 14.526 |
| ss_hot 28 GHz, trap, 0.5 | 110.61 113.08 114.80 114.76 114.82 114.76 114.57 114.21 | 2.604 | 7.311 | 14.524 |
| ss_hot 28 GHz, trap, 0.25 | 110.77 113.23 114.95 114.87 114.87 114.79 114.54 114.23 | 2.578 | 7.324 | 14.534 |
| ss_hot 28 GHz, trap, 0.1 | 110.82 113.25 114.95 114.92 114.91 114.83 114.62 114.29 | 2.561 | 7.341 | 14.530 |
| ss_hot 28 GHz, gear, 0.1 | 110.79 113.23 114.94 114.92 114.93 114.86 114.65 114.32 | 2.568 | 7.336 | 14.526 |
| ss_cold 28 GHz, trap, 0.75 (kept) | 115.03 117.37 119.68 119.45 118.80 118.47 117.96 117.53 | 2.931 | 9.616 | 14.440 |
| ss_cold 28 GHz, trap, 0.5 | 115.27 117.61 119.92 119.70 118.97 118.59 118.23 117.69 | 2.934 | 9.637 | 14.434 |
| ss_cold 28 GHz, trap, 0.25 | 115.42 117.76 120.06 119.84 119.07 118.57 118.20 117.66 | 2.943 | 9.650 | 14.417 |
| ss_cold 28 GHz, trap, 0.1 | 115.47 117.80 120.07 119.81 119.00 118.59 118.18 117.69 | 2.931 | 9.663 | 14.407 |
| ss_cold 28 GHz, gear, 0.1 | 115.44 117.77 120.06 119.82 119.05 118.66 118.27 117.81 | 2.930 | 9.659 | 14.420 |
| tt 26.5 GHz, trap, 0.75 (kept) | 143.29 144.01 144.99 143.96 143.18 142.65 141.99 141.36 | 2.786 | 11.223 | 13.310 |
| tt 26.5 GHz, trap, 0.5 | 143.55 144.27 145.24 144.14 143.34 142.81 142.16 141.53 | 2.838 | 11.243 | 13.284 |
| tt 26.5 GHz, trap, 0.25 | 143.71 144.42 145.39 144.26 143.45 142.89 142.25 141.49 | 2.887 | 11.255 | 13.264 |
| tt 26.5 GHz, trap, 0.1 | 143.74 144.44 145.35 144.23 143.41 142.79 142.13 141.46 | 2.860 | 11.262 | 13.130 |
| tt 26.5 GHz, gear, 0.1 | 143.72 144.42 145.34 144.25 143.45 142.84 142.19 141.54 | 2.841 | 11.260 | 13.191 |

The kept setting lies within 0.08 degrees of the 0.1 ps runs in every case (0.02 at tt 28 GHz, 0.08 at ss_hot, 0.00 at ss_cold and 0.07 at tt 26.5 GHz). On the circuit of attempt 3, the sweeps closest to a limit were rerun at half the cap and with gear at half the cap, on the sign-off's own grid:

| Case | trap 0.75 ps (kept) | trap 0.375 ps | gear 0.375 ps |
|---|---|---|---|
| tt 26.5 GHz | 2.609 | 2.691 | 2.645 |
| tt 28 GHz | 1.812 | 1.820 | 1.816 |
| tt 29.5 GHz | 2.579 | 2.548 | 2.580 |
| ss_cold 28 GHz | 2.757 | 2.763 | 2.767 |
| ff_cold 29.5 GHz | 2.902 | 2.856 | 2.881 |

The same reruns on the kept circuit of attempt 4 (the divider at 0.85), on the grid of its clean-clone sign-off run (3dc12da):

| Case | trap 0.75 ps (kept) | trap 0.375 ps | gear 0.375 ps |
|---|---|---|---|
| tt 26.5 GHz | 2.467 | 2.550 | 2.490 |
| tt 29.5 GHz | 2.372 | 2.355 | 2.382 |
| ss_cold 28 GHz | 2.624 | 2.615 | 2.625 |
| ff_cold 29.5 GHz | 2.753 | 2.721 | 2.746 |

The same reruns on the circuit with the auxiliary offset network, for its two closest cases, on the grid of its clean-clone sign-off run (08b37d9; the pre-scan runs at its own 1.0 ps cap, so the reruns share that grid):

| Case | trap 0.75 ps (kept) | trap 0.375 ps | gear 0.375 ps |
|---|---|---|---|
| tt 26.5 GHz | 2.603 | 2.667 | 2.615 |
| ss_hot 29.5 GHz | 2.457 | 2.375 | 2.439 |

Two things follow for the figures. Every AM-PM figure signed off before this change rested on the artefact, which held the phase up over the top levels, so the circuit was tuned on it (next note). And the grid itself moves AM-PM by a few tenths of a degree: the same circuit read 4.39 degrees at tt 26.5 GHz on the old run's grid and 4.69 degrees on the grid of the new pre-scan, because the phase is interpolated between levels 1 to 4 dB apart where it bends.

## Level settling on the converged sweep

The 10 ns that each sweep level settles were checked again once the sweep converged, because shorter levels would have paid for the band-edge rows. The first converged runs of the circuit of 846240c (qco = 0, trap at 0.75 ps, the sign-off's own grid and cells) were rerun with other settling times:

| Settling a level (ns) | tt 26.5 GHz AM-PM (deg) | ss_hot 28 GHz AM-PM (deg) |
|---|---|---|
| 5 | 4.790 | 1.800 |
| 7 | 4.739 | 1.839 |
| 8, the first level 6 | 4.727 | 1.851 |
| 10 (kept) | 4.689 | 1.874 |
| 20 | 4.652 | 1.914 |

The top levels settle slowest, because each 1 dB step there changes the main branch's DC current by several mA and its temperature follows with the self-heating time constant. The kept 10 ns read 0.04 degrees from 20 ns levels in both cases, and 8 ns levels read twice that, so the levels stay at 10 ns.

## AM-PM on the converged sweep

With qco = 0 and trap at 0.75 ps, the circuit of commit 846240c missed AM-PM at tt 26.5 GHz (4.69 degrees) and sat at the limit at tt 28 GHz (3.00), and the band edges of the other corners read up to 3.95 degrees. Every figure in this note comes from `signoff sim ... compression` runs of the bench as it is now (extracted branch, mirror and DAC cells, mid code). The phase curve has the same shape everywhere: it rises by 1 to 5 degrees between 15 and 5 dB below P1dB, while the auxiliary branch turns on and the main branch self-biases, and it falls over the top 3 dB, where the main cascode saturates. The fall wins at 26.5 GHz and the rise at 29.5 GHz, so every lever that helped one edge hurt the other. Single changes, on the circuit of 846240c (AM-PM in degrees, a dash where the case was not run):

| Change | tt 26.5 | tt 28 | tt 29.5 | ss_hot 29.5 | ss_cold 26.5 |
|---|---|---|---|---|---|
| none | 4.69 | 3.00 | 2.27 | 3.14 | 3.17 |
| auxiliary input secondary 1 to 4 um | 5.00 | 3.22 | - | 2.84 | 3.42 |
| auxiliary input primary 4.5 to 6 um | 5.06 | 3.26 | - | 2.85 | 3.47 |
| auxiliary input primary 4.5 to 3 um | 4.46 | - | - | 3.44 | - |
| main input secondary 7 to 5 um | 5.09 | - | - | 2.62 | - |
| main input secondary 7 to 9 um | 4.34 | - | - | 3.78 | - |
| divider 0.78 to 0.74 | 4.68 | - | - | 3.42 | - |
| inverter input capacitor 4.5 to 6 um | 4.70 | - | - | 2.96 | - |
| T3 primary 199 to 220 pH | 2.06 | - | - | 5.16 | - |
| T3 primary 199 to 210 pH | 3.20 | - | 2.78 | 4.23 | - |
| T3 secondary 400 to 500 pH | 4.02 | - | 2.41 | 3.18 | - |
| T3 secondary 400 to 600 pH | 3.36 | - | 2.40 | 3.25 | - |
| T3 210 pH and 500 pH | 2.79 | - | 2.83 | 3.93 | - |
| T3 210 pH and 600 pH | 2.31 | - | 2.88 | 3.87 | - |
| T3 205 pH and 600 pH | 2.79 | - | 2.67 | 3.56 | - |

T3 is the lever that moves the balance point across the band: its primary tunes the main collector tank, and a larger secondary lowers the load's Q. The attempts, each at every corner and both band edges (AM-PM at 26.5 / 28 / 29.5 GHz in degrees, the least common-base base current at 28 GHz in uA, small-signal gain at ss_hot and the least output P1dB at 28 GHz, PAE at tt):

| Run | tt | ss_hot | ss_cold | ff_cold | Base current tt / ss_hot / ss_cold / ff_cold | gain_ss ss_hot (dB) | op1db least (dBm) | PAE tt (%) |
|---|---|---|---|---|---|---|---|---|
| converged, before | 4.69 / 3.00 / 2.27 | 1.87 / 1.87 / 3.14 | 3.17 / 2.45 / 3.11 | 3.95 / 1.96 / 2.16 | 24 / 73 / 25 / -9 | 7.81 | 12.57 | 20.3 |
| attempt 1: T3 210 pH and 500 pH, loop capacitor 56 fF | 2.79 / 2.03 / 2.83 | 1.53 / 2.64 / 3.93 | 2.18 / 2.93 / 3.50 | 2.21 / 1.77 / 3.03 | 17 / 59 / 16 / -35 | 7.29 | 12.51 | 17.7 |
| attempt 2: T3 205 pH and 600 pH, main input secondary 6 um | 2.98 / 2.23 / 2.52 | 1.49 / 2.44 / 3.29 | 2.21 / 2.85 / 3.36 | 2.25 / 1.51 / 2.60 | -2 / 43 / 7 / -49 | 7.08 | 12.83 | 17.3 |
| attempt 3: attempt 1 with the divider at 0.82 | 2.61 / 1.81 / 2.58 | 1.24 / 2.38 / 3.68 | 2.11 / 2.76 / 3.34 | 2.17 / 1.59 / 2.90 | 42 / 94 / 38 / -14 | 7.36 | 11.91 | 17.1 |
| attempt 4: attempt 3 with the divider at 0.85 (kept) | 2.47 / 1.66 / 2.37 | 0.98 / 2.23 / 3.54 | 1.94 / 2.62 / 3.17 | 2.21 / 1.44 / 2.75 | 48 / 125 / 41 / -1 | 7.40 | 11.36 | 16.5 |

Attempt 3 met the specification's AM-PM rows, and the divider helped every corner and band edge, so attempt 4 raised it once more. Attempt 4 is kept. It meets the specification's AM-PM rows with 0.38 degrees or more to spare on the sign-off grid and misses the project's band-edge row at 29.5 GHz at ss_hot (3.54) and ss_cold (3.17). Attempt 2 came close there (3.29 and 3.36) but left tt at 26.5 GHz with 0.02 degrees to spare and reversed the common-base base current at tt. The divider was also aimed at that base current, which reverses at ff_cold. There beta is about 2000, so the forward base current is only 7 to 15 uA, and the avalanche current of the common-base devices is larger. Each step of the divider took about 0.17 V off the common-base Vcb peak at ff_cold and 28 GHz (2.15, 1.96 and 1.80 V at 0.78, 0.82 and 0.85) and cut the reversal there (-35, -14 and -1 uA), but it still reverses at 29.5 GHz (-31 uA). Both rows stand in `signoff/pending` with these figures. The earlier passes of the AM-PM rows came from the epi-charge artefact (W1). The kept circuit costs 3.8 points of PAE at tt (16.5 against 20.3 %), Rollett K at ff_cold fell from 1.19 to 1.07, and the common-emitter collectors sit higher, to a 1.63 V peak at P1dB at ff_cold (C2).

The grid matters as much as some of these changes: the AM-PM figure is read from the eight sampled levels, and a phase peak between two of them is read low. On the circuit of 846240c at tt 26.5 GHz, the grid of the first converged run read 4.39 degrees and that of the new pre-scan, 0.9 dB higher, 4.69 (Q1 in the design review). A parabola through the highest level and its neighbours was tried as an estimate of the peak between levels, and it was dropped: next to the steep fall before P1dB it overshot, and it moved tt 26.5 GHz between 4.42 and 5.22 degrees from one step cap to the next on the same grid.

To see how much the eight levels miss on the retuned circuit, the closest cases were swept densely: the sign-off's lowest level, then 0.5 dB steps from 12 dB below to 1.5 dB above the pre-scan's P1dB (29 levels of 8 ns, the first 10 ns, trap at 0.75 ps, the sign-off run's own decks and cells), read with the same measurement:

| Case | Attempt 3, sign-off grid / dense (deg) | Attempt 4 (kept), sign-off grid / dense (deg) |
|---|---|---|
| tt 26.5 GHz | 2.61 / 2.63 | 2.47 / - |
| tt 28 GHz | 1.81 / 1.93 | 1.66 / - |
| tt 29.5 GHz | 2.58 / 2.75 | 2.37 / - |
| ss_hot 28 GHz | 2.38 / 2.55 | 2.23 / 2.36 |
| ss_cold 28 GHz | 2.76 / 3.01 | 2.62 / 2.82 |

The dense sweeps read 0.02 to 0.25 degrees more, and their 8 ns levels account for a few hundredths of that (previous note). On attempt 3, ss_cold at 28 GHz would have sat at the limit on a dense reading, which is one reason attempt 4 was made; the kept circuit keeps 0.18 degrees there.

## An auxiliary offset that follows frequency

On the converged sweep every change to the combiner or the divider moved one band edge against the other: the phase curve's rise, as the auxiliary branch turns on, wins at 29.5 GHz, and its fall, as the main cascode saturates, wins at 26.5 GHz. Moving only the auxiliary source showed that the offset of least AM-PM follows frequency. We mapped it before sizing any network.

### The map

`make offset-map` runs the compression bench (the sign-off's own decks and cells, converged sweep, mid code) with the auxiliary source moved by two deck parameters of `benches/sweep.sp`, aux_phase (its phase against the main source, -90 deg in the sign-off) and aux_db (its available power against the main source's, 0 dB in the sign-off). It covers -75, -90 and -105 deg at 26.5, 28 and 29.5 GHz at every corner, the band edges with the auxiliary source 2 dB weaker, and the band edges at the two capacitor crossings of `signoff/include/crossings.toml`. All 72 cases and the window of each are in `doc/offset_map.md` (generated). The window of offsets where AM-PM holds 3 deg, at equal drive:

| Case | 26.5 GHz | 28 GHz | 29.5 GHz |
|---|---|---|---|
| tt | -98 to -75 | -105 to -75 | -105 to -80 |
| ss_hot | -105 to -75 | -105 to -77 | -105 to -100 |
| ss_cold | -104 to -75 | -105 to -82 | -105 to -95 |
| ff_cold | -105 to -75 | -105 to -75 | -105 to -83 |
| ss_passive_bcs | -105 to -75 | not mapped | none (3.37 deg at -105) |
| ff_passive_wcs | none (4.44 deg at -75) | not mapped | -79 to -75 |

Three things follow.

1. At the sign-off corners the band edges want different offsets: tt at 26.5 GHz reads 1.70, 2.47 and 3.41 deg at -75, -90 and -105 deg, and ss_hot at 29.5 GHz 4.56, 3.54 and 2.75 deg. An offset near -85 deg at 26.5 GHz and near -110 deg at 29.5 GHz holds both, which is a slope of about -8 deg/GHz.
2. The drive is a lever of its own, in opposite directions at the two edges. 2 dB less auxiliary drive took tt at 29.5 GHz from 2.37 to 1.77 deg and ss_cold from 3.17 to 2.64 deg (at -90 deg), and it took tt at 26.5 GHz from 2.47 to 3.03 deg. So the auxiliary drive should fall with frequency too.
3. The capacitor crossings have no window at one band edge each, and they pull the other way. Slow transistors with bcs capacitors want more lag at 29.5 GHz than ss_hot does, and fast transistors with wcs capacitors want less lag than -75 deg at 26.5 GHz. A network tuned with cap_cmim lags less at bcs and more at wcs, which is the wrong way for both. The cause lies outside the input (the combiner and T3 are tuned with cap_cmim and the branch's HBT capacitance), so no input network that we can build from the kit's capacitors holds them. We record them and do not claim them.

### The network

The auxiliary input gets `aux_offset` ahead of T2: a 0.29 pF series cap_cmim, then a 130 pH shunt coil (Q of 12). The coil and T2's primary capacitor, raised from 4.5 to 13.1 um (0.26 pF), form a low-Q tank near 27.5 GHz at the T2 primary, and T2's secondary capacitor goes from 1 to 8 um. The main input is unchanged, so the gain does not move.

The bench `base_phase` (AC, the sources at 0 and -90 deg) prints the phase of the auxiliary common-emitter base against the main one and the ratio of their amplitudes at 26.5, 28 and 29.5 GHz, and the project row aux_offset_lag holds the lag gained across the band at 4 deg/GHz or more at every corner, so the network cannot go missing unnoticed. On the sign-off's decks (extracted branch, mirror and DAC cells):

| Corner | Phase before (deg) | Ratio before (dB) | Phase now (deg) | Ratio now (dB) |
|---|---|---|---|---|
| tt | -45.3 / -45.8 / -46.3 | 2.04 / 2.55 / 3.14 | -43.1 / -53.5 / -62.9 | 2.10 / 2.66 / 2.79 |
| ss_hot | -46.2 / -46.6 / -47.8 | 2.18 / 2.86 / 3.54 | -53.4 / -63.9 / -72.6 | 2.53 / 2.83 / 2.74 |
| ss_cold | -49.0 / -49.5 / -50.3 | 2.17 / 2.65 / 3.17 | -54.8 / -64.2 / -71.7 | 2.19 / 2.37 / 2.28 |
| ff_cold | -44.0 / -46.8 / -47.7 | 2.45 / 2.68 / 2.97 | -33.1 / -44.2 / -53.9 | 1.83 / 2.48 / 2.72 |
| ss_passive_bcs | -51.9 / -53.1 / -53.9 | 2.81 / 3.10 / 3.49 | -40.1 / -50.2 / -59.4 | 2.30 / 2.85 / 3.04 |
| ff_passive_wcs | -39.4 / -38.9 / -38.8 | 1.13 / 1.85 / 2.64 | -46.8 / -57.4 / -66.4 | 1.75 / 2.27 / 2.32 |

Read against the map, the change in phase is a change of the source offset: at tt the auxiliary path now behaves as if driven at about -88, -98 and -107 deg at 26.5, 28 and 29.5 GHz. Where the ratio of the two bases was rising by 1.1 dB across the band it is now nearly flat or falling, which gives the auxiliary branch relatively less drive at 29.5 GHz. The ss corners, whose capacitors are wcs, lag about 10 deg more, which is the direction they want at 29.5 GHz, and ff_cold (bcs) lags less, which it tolerates at 26.5 GHz.

### Sizing and the attempts

We sized the network on the AC bench, reading each candidate's phase and ratio as a source offset and drive against the map (a quadratic through the three mapped offsets, and a straight line in drive between 0 and -2 dB where mapped), and then ran the compression bench on the candidates. Topologies tried in the AC screen were a shunt tank at T2's primary, a series coil at the auxiliary base, changes to T2's windings and coupling, and a series capacitor ahead of a shunt tank. Only the last gave both the slope and a falling drive without changing the main input. The AC screen placed AM-PM within about 0.4 deg of the compression runs, so it chose the direction and the runs chose the circuit. The row that the old circuit missed was ampm_band_corners (3.54 deg at ss_hot and 29.5 GHz). AM-PM in degrees from scratch runs of `signoff sim ... compression` on each candidate (a dash where the case was not run):

| Run | tt 26.5 / 28 / 29.5 | ss_hot 26.5 / 28 / 29.5 | ss_cold 26.5 / 28 / 29.5 | ff_cold 26.5 / 28 / 29.5 |
|---|---|---|---|---|
| before (kept circuit of the converged retune) | 2.47 / 1.66 / 2.37 | 0.98 / 2.23 / 3.54 | 1.94 / 2.62 / 3.17 | 2.21 / 1.44 / 2.75 |
| attempt 1: 250 pH shunt coil, tank at 28.1 GHz, 0.29 pF series cap, T2 secondary 8 um | 2.53 / 1.87 / 1.79 | 0.96 / - / 2.84 | 2.20 / 2.25 / 2.54 | 2.12 / - / 2.25 |
| attempt 2 (kept): 130 pH shunt coil, tank at 27.5 GHz, otherwise as attempt 1 | 2.60 / 1.97 / 1.68 | 1.04 / 1.49 / 2.46 | 2.28 / 2.16 / 2.29 | 2.26 / 1.23 / 1.94 |

Attempt 2's line is a whole scratch sign-off run of the network (`signoff run`, the pipe-mode pre-scan of the time, whose ss_hot 28 GHz run stopped on an ngspice heap error; that case is from a rerun with the batch pre-scan). Every band edge at every corner now reads 2.6 deg or less, against 3.54 before, and the worst case moved from ss_hot at 29.5 GHz to tt at 26.5 GHz. The aim of 2 deg is met at 28 GHz at every corner and at 29.5 GHz at tt, ss_cold and ff_cold. tt at 26.5 GHz stays near 2.6 deg because it wants less lag and more drive, while 29.5 GHz at the slow corners wants the opposite, and a network of this order cannot give 26.5 GHz any more without taking it from 29.5 GHz. The gain does not move (10.27 dB at tt and 28 GHz), PAE at tt rises from 16.5 to 17.9 %, and output P1dB at tt rises by 0.2 dB. The common-base base current at ff_cold and 28 GHz moved from -1.2 to +0.4 uA, and it still reverses at 29.5 GHz (-18.5 uA).

### Loss

The network sits on the auxiliary input alone. From the power into T2 over the power into in_aux (AC, the review's decks), it loses 0.76, 0.62 and 0.50 dB at tt and 26.5, 28 and 29.5 GHz, and up to 0.75 dB over the corners, most of it in the shunt coil (9 to 16 % of the input power). It also matches the auxiliary input better (return loss -14.3 dB at tt and 28 GHz, against -5.1 dB before), so the power that reaches T2 is 0.90 dB under the available power at tt and 28 GHz, against 1.29 dB before. The auxiliary input reaches the output 35 dB below the main one at small signal, so gain_ss moves by under 0.05 dB at every corner.

### Stability

A series capacitor on the auxiliary input reflects nearly all of the auxiliary port at 1 GHz, so |delta| of the auxiliary pair there is set by two almost lossless reflections: 0.99997 at ff_cold, where it was 0.998 before. It stays under 1 because both ports are passive at 1 GHz, and K there is 6 or more, but the row now holds with little room, and any change that makes the auxiliary input network lossless at low frequency will push it to 1.

### Capacitor crossings

`make crossings` now runs the compression bench at both band edges at the two capacitor crossings and records it in `doc/crossings.md`. As the map said, the network does not hold them. ss_passive_bcs reads 1.75 and 3.97 deg at 26.5 and 29.5 GHz (4.36 at 29.5 GHz before), and ff_passive_wcs 5.90 and 5.62 deg (5.18 and 3.87 before). The fresh review of the network (Z1 and Z2 in the design review) added two cases. At tt transistors the network's offset at 28 GHz moves from -59.8 deg at wcs capacitors to -46.8 at bcs, where the old input moved from -42.2 to -49.7, so a capacitor corner that does not pair with the transistor corner as the sign-off corners do now costs more: ff_passive_wcs reads 5.41 deg at 28 GHz (3.99 before), and tt transistors with wcs capacitors 4.09 deg at 26.5 GHz (3.59 before). The ff_hot crossing misses at 26.5 GHz as it did before (3.81 against 4.02 deg) and holds at 28 and 29.5 GHz (1.80 and 1.08 deg). These cases want less lag than any offset of the map, so holding them needs an offset whose phase rests on the coils or on the branches' own capacitance rather than on cap_cmim, or a trim of about 6.5 deg each way. They stand as open cases in the datasheet.

## Main bias over mismatch

The kit gives every npn13G2 instance its own 10 % area factor whatever its Nx, and that factor scales Is and the junction capacitances together. The main mirror sets the branch's current by the area ratio of two Nx=1 reference instances to six Nx=6 common-emitter instances, so the main quiescent current spreads with the mean of two draws on one side and six on the other. The sign-off's 30 samples of the quiescent bench give a spread (sigma/mean) of 8.8 %, from 5.52 to 7.99 mA around 7.11 mA. The project row iq_main_spread now holds that spread at 5 % on the same samples, and it is not met.

### What mismatch does to AM-PM

`make mismatch` runs the compression bench on 20 fixed-seed samples at tt at 26.5, 28 and 29.5 GHz and on 10 at ss_hot and 29.5 GHz, and the quiescent bench on the same seeds. Every sample's figures are in `doc/mismatch.md` (generated). The quiescent bench and the sweep deck draw the same mismatch for a given seed because both place the harness and then the PA. An operating point of both decks at seed 1 gave the same main current, 6.7568 mA. At tt (runs of commit 3032069) and at ss_hot and 29.5 GHz (commit 665a792, the same circuits):

| Corner | GHz | Without mismatch (deg) | Median (deg) | Worst (deg), sample | Samples above 3 deg |
|---|---|---|---|---|---|
| tt | 26.5 | 2.60 | 2.96 | 4.93, 13 | 10 of 20 |
| tt | 28 | 1.97 | 2.17 | 3.35, 13 | 2 of 20 |
| tt | 29.5 | 1.69 | 1.89 | 2.55, 13 | 0 of 20 |
| ss_hot | 29.5 | 2.46 | 2.37 | 3.05, 9 | 1 of 10 |

AM-PM follows the main current. At 26.5 GHz its correlation with the sample's main quiescent current is -0.85, with a slope of -1.27 deg/mA, and the two worst samples have two of the three lowest currents (4.93 deg at 6.13 mA, 4.72 deg at 5.52 mA). The correlation with the main-to-auxiliary ratio is weaker (-0.54), and with the auxiliary current weaker still (-0.33). Samples above 7.5 mA read 1.3 to 2.0 deg at 26.5 GHz, except sample 2 (2.81 deg at 7.93 mA). At tt mismatch also raises the median above the figure without mismatch, because AM-PM rises faster as the current falls than it drops as the current rises. At ss_hot and 29.5 GHz, the band edge with the least room without mismatch, one sample of 10 misses (3.05 deg on sample 9).

The samples nearest the limit were rerun at half the step cap and with gear at half the cap, on the grid of their own pre-scan (scratch runs of the sweep alone, the same seeds):

| Case | trap 0.75 ps (kept) | trap 0.375 ps | gear 0.375 ps |
|---|---|---|---|
| tt 26.5 GHz, sample 11 | 3.108 | 3.198 | 3.153 |
| tt 26.5 GHz, sample 2 | 2.805 | 2.855 | 2.816 |
| tt 28 GHz, sample 5 | 3.203 | 3.329 | 3.270 |
| ss_hot 29.5 GHz, sample 9 | 3.054 | 2.950 | 3.021 |

They agree within 0.13 deg. Every tt sample keeps its side of the limit, and ss_hot's sample 9 sits on it, so the count there is 0 or 1 of 10 depending on the step.

At 26.5 GHz there is 0.40 deg between the nominal figure and the limit, which the slope spends in 0.31 mA, 4.4 % of the main current. So a spread of 5 % would still leave several samples of 20 above 3 deg. Holding every sample needs both a tighter main current and more room at 26.5 GHz.

### Sources of the spread

We split the main current's spread by running the quiescent bench (30 samples, tt, schematic, in scratch copies) with the kit's mismatch switched off on some instances by their mm_ok parameter. Each line is a sample set of its own, so each spread carries about 13 % of sampling error.

| Mismatch on | Main Iq sigma/mean | 10 % sqrt(1/k + 1/m) for the same instances |
|---|---|---|
| every device (schematic) | 7.9 % | 8.2 % (k = 2, m = 6) |
| all but the common-emitter instances | 6.6 % | 7.1 % (reference, k = 2) |
| all but the reference and helper instances | 4.4 % | 4.1 % (common-emitter, m = 6) |
| resistors, capacitors and the bench's reference generator | 1.2 % | |
| resistors and capacitors (the bench's generator made ideal) | 0.02 % | |

The reference instances give most of the spread and the common-emitter instances the rest. The 1.2 % comes from the PMOS mirror of the testbench's bias generator, which stands in for the chip's and is not part of the IP, and the resistors and capacitors add nothing that counts. The sign-off's 8.8 % on the extracted cells and the 7.9 % on the schematic differ by their sample sets, since the extracted netlists draw in another order.

### Attempts

Each attempt is a scratch copy of the schematic run on the quiescent bench (30 samples, tt). The reference bank must run at the common-emitter device's current density (7.1 mA over 36 emitters, about 197 uA an emitter), so every Nx=1 reference instance added costs about 0.2 mA of reference current.

| Attempt | Common-emitter instances | Reference instances and their current | Main Iq sigma/mean | Pq at tt (mW) |
|---|---|---|---|---|
| before | 6 of Nx=6 | 2, 400 uA | 7.9 % | 22.4 |
| 1 | 12 of Nx=3 (ballast 66 ohm each) | 2, 400 uA | 7.5 % | 22.2 |
| 2 | 12 of Nx=3 | 8, 1.6 mA | 5.7 % | 25.1 |
| 3 | 12 of Nx=3 | 12, 2.4 mA | 4.5 % | 27.0 |

Attempt 1 only halves the common-emitter share, so it moves the spread by a few tenths of a percent. A fourth run, with six reference instances fed 1.2 mA, lost 2 of its 30 samples to a failed operating point ("timestep too small") and gave no spread, so it is not counted. Attempts 2 and 3 feed the larger reference bank from the bench's generator, which is above the 400 uA that the chip's bias generator provides. On the chip the extra reference current would come from vcc through a mirror of the 400 uA, which adds that mirror's own branch, so their Pq is a lower bound. A spread of 5 % needs 1/k + 1/m of about 0.24 or less (for example k = 7 with m = 12), so the reference bank needs 1.4 mA or more, and Pq reaches the 25 mW of the specification at tt before any mirror from the pin is counted. The aim of 3 % would need about 23 instances on each side. Emitter degeneration of the common-emitter instances would divide both shares by 1 + I Re / VT, but it needs an RF bypass at each emitter of the 28 GHz stage and it changes how the stage self-biases under drive, so it was not tried. A loop that senses the branch's DC current would hold the mean of the driven current too, which moves the compression behaviour that every row is signed off on, so it was not tried either.

The row stays unmet in `signoff/pending`, its out_of_reach list names the three attempts' records (`doc/attempts/`, each with its change as a diff), and the circuit is unchanged. AM-PM over mismatch at 26.5 GHz stands as an open case in the datasheet.

## Control-block errors pass silently

The first epi-charge deck set each collector from `v(xdut.mid)[0]`, which ngspice refuses on the one-point vector of a single DC point. It printed an error for every alter, left every collector at its first value and exited with status 0, so the bench read common-base Vce of 0.13 to 0.41 V where 0.2 to 0.5 V was asked for. An `altermod` that names no model behaves the same way. The deck now indexes nothing, and the epi-charge bench fails on any line of its ngspice logs that starts with "error", as the stepped runs fail on an altermod that found no model.

## The real-number model

The model bench characterises the PA at each corner in one stepped transient of its own deck (`benches/characterise.sp`): eight drive levels at P1dB - 30, -20, -12, -6, -3, -1, 0 and +1.5 dB a input, the auxiliary phase at -90, -80 and -100 degrees inside each level, and a 0.1 V supply step at the lowest, the -3 dB and the top level. The tables go into `model/anistak.sv` under Verilator, and the model's own tone sweep gives its P1dB, small-signal gain and AM-PM. The reference P1dB comes from the compression deck at the sweep's lowest level and its four levels around P1dB, the three levels that fit P1dB in the sweep among them, so it equals the compression bench's P1dB apart from settling.

Three things went wrong on the way, found by the model's review (M2 to M4 in the design review):

- The first tables started at the sweep's lowest level (P1dB - 15 dB), but the OFDM record at -3 dBm average output drives each input near -16.7 dBm at tt, so 93 % of its samples fell below the table, where the model held the lowest level's gain and phase. EVM read 0.61 %. With the table down to P1dB - 30 dB it reads 1.00 %, and 0.13 to 0.32 % of the record's power lies under the table.
- The characterisation deck saved only the output and the main source, so a reversed supply step or an auxiliary phase a few degrees off would have gone into the tables unseen. It now saves both sources and the supply, and the bench fails unless every window shows its scheduled drive, phase and supply.
- The phase pushing at the top level was read 3 ns after the supply step, while the output still rang, and its sign changed with the window. The supply steps now settle 6 ns. The pushing phase is a small term (-0.78 to 2.85 degrees a volt at the top level over the corners), and in a probe at tt the output phase still crept by about 0.02 degrees between 6 and 10 ns after a 0.1 V step, so its figure is good to a few tenths of a degree a volt.

From the sign-off run of commit e27604a, the model against the compression deck:

| Corner | op1db, model / reference (dBm) | gain_ss, model / compression bench (dB) | AM-PM, model / compression bench (deg) | EVM (%) |
|---|---|---|---|---|
| tt | 14.91 / 14.99 | 10.70 / 10.64 | 1.46 / 1.34 | 1.00 |
| ss_hot | 14.56 / 14.60 | 7.79 / 7.71 | 2.96 / 2.84 | 1.46 |
| ss_cold | 14.63 / 14.68 | 10.10 / 10.03 | 2.65 / 2.51 | 1.08 |
| ff_cold | 13.37 / 13.50 | 13.77 / 13.77 | 1.32 / 1.20 | 0.63 |

The model reads small-signal gain 0.06 to 0.08 dB high at three corners, most likely because P1dB - 15 dB lies between its levels at -20 and -12 dB, where the class AB gain expansion bends, and AM-PM 0.12 to 0.14 degrees high, where its levels settle 3 ns against 10 ns in the sweep and it interpolates linearly between levels. The two causes were not separated.

`make evm-long` on the tables of tt from the same run gives 1.01 % of EVM over 56 symbols, against 1.00 % over the 4 symbols of the sign-off.

With the input networks' tuning swapped (the planted fault), the model's AM-PM at tt rose to 4.09 degrees in the sign-off's fault run, and its P1dB to 16.55 dBm.

On the converged sweep and the retuned circuit (the clean-clone sign-off run of 3dc12da, tables from qco = 0 and trap at 0.75 ps), the same comparison reads:

| Corner | op1db, model / reference (dBm) | gain_ss, model / compression bench (dB) | AM-PM, model / compression bench (deg) | EVM (%) |
|---|---|---|---|---|
| tt | 13.42 / 13.67 | 10.30 / 10.27 | 1.83 / 1.66 | 0.94 |
| ss_hot | 14.42 / 14.49 | 7.47 / 7.40 | 2.23 / 2.23 | 1.57 |
| ss_cold | 13.87 / 14.07 | 9.76 / 9.72 | 2.80 / 2.62 | 1.12 |
| ff_cold | 11.40 / 11.37 | 13.39 / 13.40 | 1.47 / 1.44 | 0.63 |

The model's P1dB now reads up to 0.25 dB low (tt), against 0.13 dB before, which leaves half of the 0.5 dB of the row. The likely cause is that the model interpolates linearly between its table levels at -1, 0 and +1.5 dB, where the retuned load compresses more sharply, while the compression bench fits a quadratic through the sweep's levels; no run has separated the two. With the tuning fault the model's AM-PM at tt reads 4.27 degrees in the fault run of the same sign-off, against 1.83 without it.

## Ripple at the ends of the code range

The 30 fF cancellation in the DAC is sized at mid code, where the binding ripple row runs. At code 0 the auxiliary base gets 38.3 to 39.2 dB over the corners, under the 40 dB of the specification (the first circuit had 38.4 to 39.1 dB), and with a bench generator four times wider 37.1 dB at ss_hot at mid code. These figures come from the fresh review's runs of the intermediate version (C5 in the design review). The four-LSB offset described under "Every DAC code a mode" has since lifted code 0 to 44.0 dB or more (extracted), and the ripple rows now run at codes 0 and 15 too.

## Every DAC code a mode

Every code of the auxiliary DAC is meant to be a usable operating point, not only mid code. The first DAC had one always-on LSB, so code 0 fed the auxiliary mirror one LSB against nine at mid code (0.093 against 0.799 mA of auxiliary quiescent current at tt, schematic, commit bbcf33c). The mirror loop's crossover follows its reference current, so at code 0 the loop was about nine times slower. The bias time constant there was 7.0 to 9.95 ns against the 3 ns budget (design review C8), and the 30 fF ripple cancellation, sized at mid code, left the auxiliary base at 38.3 to 39.2 dB (C5).

The always-on part is now four LSB, two Nx=2 units behind one 5 kohm rppd, built like bit 2 without its switch. The DAC gives (code + 4)/8 of the 60 uA reference, 30 to 142.5 uA. Mid code then carries 12 LSB instead of 9, so the auxiliary mirror gets a fourth reference instance (ratio 9 in place of 12), and each reference instance still carries 22.5 uA at mid code. The offset alone cured the ripple but left code 0 at 3.06 to 4.22 ns, because the 1 pF filter held the crossover at 80 MHz at ss_hot. The filter capacitor was cut to 0.34 pF and the helper's pull-down raised from about 40 to 110 uA, since the helper's emitter drives the cold end's 2.2 pF and its current sets the loop's second pole. The 890 ohm filter resistor stays: a larger one bought phase margin but took its drop out of the DAC output's headroom at code 15. The three attempts, with their schematic figures, are in `doc/attempts/code0_1.md` to `code0_3.md`.

With the new law the fold carries up to 142 uA, and the error against (code + 4)/8 reached 0.60 LSB at code 15 at ss_cold and 0.53 LSB at ss_hot, over the 0.5 LSB of the row `aux_dac_error` (`signoff sim signoff/aux_dac.toml aux_dac_cell --schematic`, every code). Most of it came from the PMOS fold. At code 15 and ss_cold the output's drain sits 0.53 V under vcc and the diode's 1.3 V, and the 0.75 um gate's output conductance turned that difference into 0.49 LSB. A 4.2 kohm rppd (0.5 by 8 um) now sits between the diode's drain and its gate. Its drop grows with the code as the output's headroom shrinks, so the two drains stay within 0.25 V of each other at every code and corner, and the output keeps its 0.18 V over the saturation voltage at code 15, ss_cold. We also tried a 40/1.5 um pair at the same overdrive. It read 0.39 LSB, but its gate capacitance slowed the bias at code 0 to 3.64 ns and cut the code 0 ripple to 38.5 dB at ss_hot (schematic). With the resistor the worst error is 0.30 LSB at code 15, ss_cold, on the schematic and on the extracted cell alike (`signoff run signoff/aux_dac.toml`, every code at the four corners).

The auxiliary quiescent current at tt now follows the code as below (extracted, `signoff sim signoff/anistak.toml quiescent --corner tt --at code=0,1,4,8,12,15 --samples 0`).

| Code | 0 | 4 | 8 | 12 | 15 |
|---|---|---|---|---|---|
| Auxiliary quiescent current (mA) | 0.274 | 0.543 | 0.806 | 1.076 | 1.285 |

The whole PA on the extracted cells, at codes 0, 4, 8, 12 and 15 and the four corners (`signoff sim signoff/anistak.toml ripple stability mirror_loop --at code=0,4,8,12,15`, and `quiescent` with 0 and 30 samples):

| Figure | Worst | Where |
|---|---|---|
| Ripple attenuation, either base | 43.48 dB | ss_hot, main base, every code |
| Ripple attenuation, auxiliary base | 44.03 dB | ss_hot, code 0 |
| Beta-helper phase margin | 59.7 deg | ss_hot, code 0 |
| Bias time constant | 2.30 ns | ss_hot, code 0 |
| Rollett K, least | 1.067 | ff_cold, code 15 |
| Rollett \|delta\|, greatest | 0.99997 | ff_cold |
| Quiescent power at tt, mid code | 22.67 mW | |
| Auxiliary quiescent current, mid code | 0.774 mA | ss_cold |
| Main-to-auxiliary ratio spread, 30 samples | 0.125 | tt |
| Main quiescent current spread, 30 samples | 0.104 | tt |

Note that the new instances shift the kit's mismatch draws, so the 30 samples are not the earlier ones. The main current's spread moved from 0.088 to 0.104 although nothing in the main bias changed.

### Code rows on a stress run

The code rows on ripple, K, |delta|, phase margin and bias time constant run the same AC and loop benches as mid code, at codes 0 and 15. Peak Vcb at P1dB would need a whole compression sweep at each code and corner, eight runs of about six minutes each, which the CI time does not allow. A compression run with the param `stress = 1` instead takes the pre-scan's first staircase for the small-signal gain, and then holds the first level that is compressed 1 dB or more for 10 ns behind the level below it, as long as a sweep level, on the pre-scan's 1.5 ps step. Vcb grows with drive, and the level lies past P1dB, so its peak Vcb (`vcb_bound_v`) bounds the one at P1dB from above. A sampled peak on the 1.5 ps step reads up to 1 % of the swing low, about 15 mV, against 1.4 V of margin. The sweep prints the same figure from its own levels, so the two can be compared at mid code: at tt and 28 GHz the sweep's held level (1.79 dBm per input, compressed 1.19 dB) gives 2.17 V against 2.08 V at P1dB (sign-off run of c775f08, extracted). The stress runs of that run read 1.81 to 2.37 V at code 0 and 1.86 to 2.41 V at code 15 over the corners.

### Cascode divider at 0.87

With the new auxiliary mirror the project row `cb_base_current` read -0.36 uA at ff_cold and 28 GHz, at the top sweep level (CI run of f65179b, extracted), where it had read +0.40 uA before. At ff_cold beta is near 2000, so the main common-base device's forward base current is a few uA and its avalanche current at the collector's peak nearly cancels it, and small changes move the sum across zero. A pre-scan on the former 1.0 ps step, which moves the top level by 0.13 dB, read -3.47 uA, and no trend with the level shows, so the grid was not the cause. Raising the divider takes the common-base Vcb peak down and the avalanche with it (compression at ff_cold and 28 GHz, extracted, scratch runs of c775f08's circuits):

| Tap | Least common-base base current (uA) | Main, top level (uA) | AM-PM at ff_cold (deg) | Main common-emitter Vce peak at P1dB (V) |
|---|---|---|---|---|
| 0.85 | -0.36 | -0.36 | 1.18 | 1.63 |
| 0.86 | +0.97 | +1.89 | 1.14 | 1.64 |
| 0.87 (kept) | +2.32 | +5.04 | 1.09 | 1.66 |

At 0.87 ss_cold at 28 GHz reads 2.22 degrees (2.10 at 0.85) and tt at 26.5 GHz 2.55 degrees (2.62), both on the same runs. The common-emitter collectors rise with the tap, so the main common-emitter device now peaks at 1.66 V at ff_cold (C2).

## Stability under drive

The stability rows judge K and |delta| at the quiescent point, but under drive the auxiliary branch draws twenty to thirty times its quiescent current and the main branch four times its own. The compression sweep therefore doubles as the driven-stability bench. Each sweep level gets two seeded current kicks, one into the output and one into the supply pin, 10 ps wide with a peak drawn from a normal distribution of 1 mA (seed 1), 0.5 to 1.5 ns after the level starts. An oscillation then has something to grow from. The last 6 ns of every level, which start about 3 ns after its kicks, are searched for the largest output tone between 1 and 60 GHz that is no harmonic of the drive (`measure/spur.py`). The search fits DC and four harmonics, each with a second-order envelope, to the output by least squares, and takes a Hann-windowed spectrum of what is left. The envelope takes up the carrier's slow drift over the stretch (self-heating and the cascode base sag), and tones within 0.5 GHz of a harmonic are not searched, because that drift lands there. The project row `driven_spur` holds the two levels either side of P1dB and the top level to -50 dBc at 26.5, 28 and 29.5 GHz and every corner, and every level's figure is printed. The kicks fall 8.5 ns or more before each level's window, so the sweep's figures do not see them.

The same run then takes each branch's average current at P1dB from the sweep and biases the whole PA there for the stability deck. An ideal current is forced into each mirror's input (the main reference pin, and the DAC's output into the auxiliary mirror), and secant steps on the quiescent deck set each branch within 1 % of its average. The forced currents rise over 50 ns of a transient, because at ss_hot a forced operating point failed to converge where the ramp from the quiescent point did not. The auxiliary mirror's input then sits above vcc and the DAC's output PMOS conducts backwards, so the forced current carries that too. None of this bias network matters at 1 to 60 GHz, where K is read. It runs at 28 GHz only. In the sign-off run of c775f08 the worst tone is -69.3 dBc (ss_cold, 29.5 GHz, top level), and K at the driven currents is 1.23, 1.86, 1.37 and 0.81 at tt, ss_hot, ss_cold and ff_cold (datasheet, "Under drive").

### Convergence of the new figures

The divider at 0.87 moved every AM-PM figure, and the spur search is new. The sweeps closest to a limit, tt at 26.5 GHz (the worst AM-PM at a band edge) and ss_cold at 29.5 GHz (the worst tone), were rerun at half the step cap and with gear at half the cap, on the grid of their own pre-scan and with the same kicks (scratch runs of the sweep alone on the folders of the sign-off run of c775f08, extracted):

| Case | Figure | trap 0.75 ps (sign-off) | trap 0.375 ps | gear 0.375 ps |
|---|---|---|---|---|
| tt, 26.5 GHz | AM-PM (deg) | 2.549 | 2.607 | 2.565 |
| tt, 26.5 GHz | largest tone, levels either side of P1dB and top (dBc) | -85.4 | -80.3 | -91.2 |
| ss_cold, 29.5 GHz | AM-PM (deg) | 2.149 | 2.130 | 2.156 |
| ss_cold, 29.5 GHz | largest tone (dBc) | -69.3 at 47.4 GHz | -68.7 at 46.8 GHz | -77.2 at 43.9 GHz |

The stress run with the highest bound, tt at code 15, was rerun the same way from its held run's own deck: its peak Vcb reads 2.412 V on the stress runs' 1.5 ps step (sign-off), 2.407 V at 0.75 ps and 2.403 V with gear at 0.75 ps, and its gain 8.619, 8.613 and 8.611 dB.

AM-PM agrees within 0.06 degrees. The tone at tt moves by 11 dB between the runs because it sits near the numerical floor of the search, 80 dB or more under the carrier. The ss_cold tone near 47 GHz reads the same at both trapezoidal caps and 8 dB lower with gear, and every reading is 18 dB or more under the project's -50 dBc.

## Mismatch, 300 samples

One run of the quiescent bench at tt with 300 fixed-seed samples (`signoff sim signoff/anistak.toml quiescent --corner tt --samples 300`, schematic) gave a main-to-auxiliary ratio of 8.55 nominal and a spread (sigma/mean) of 0.113, against 0.124 from the 30 samples of the sign-off run. The architecture's formula, 0.1 sqrt(1/k_m + 1/m + 1/k_a + 1/m + 1/d + 1/u) with k_m = 2 and k_a = 3 reference instances, m = 6 common-emitter instances, d = 4 DAC reference instances and u = 5 mid-code units, gives 0.119. The spread is 25 % under the 0.15 of the specification. Quiescent power over the samples ran from 18.4 to 25.1 mW (sigma 1.26 mW); the row holds it at the nominal tt only.

## Peak device voltages

The compression bench prints the peak collector-base and collector-emitter voltage and the peak reverse base-emitter voltage of each of the four devices, at P1dB and at the top sweep level. From the sign-off run of `.ci/run` (commit 6a5e72e, extracted cells, 28 GHz), at P1dB and, after the slash, at the top level, in volts:

| Corner | main CE Vcb / Vce | main CB Vcb / Vce | aux CE Vcb / Vce | aux CB Vcb / Vce |
|---|---|---|---|---|
| tt | 0.53 / 1.23, 0.58 / 1.26 | 2.69 / 3.37, 2.91 / 3.57 | 0.61 / 1.20, 0.67 / 1.25 | 1.99 / 2.82, 2.26 / 3.12 |
| ss_hot | 0.49 / 1.11, 0.56 / 1.15 | 2.39 / 3.04, 2.55 / 3.21 | 0.62 / 1.11, 0.71 / 1.15 | 1.86 / 2.68, 2.06 / 2.90 |
| ss_cold | 0.32 / 1.08, 0.36 / 1.10 | 2.29 / 3.06, 2.46 / 3.21 | 0.38 / 1.06, 0.44 / 1.09 | 1.78 / 2.70, 1.97 / 2.90 |
| ff_cold | 0.62 / 1.40, 0.62 / 1.40 | 2.44 / 3.21, 2.73 / 3.48 | 0.62 / 1.33, 0.63 / 1.33 | 1.66 / 2.49, 1.93 / 2.78 |

No base-emitter junction is reverse biased at any level: the largest reverse voltage printed is negative at every corner (the least forward bias is 0.13 V, on the auxiliary common-emitter device at the top level at ss_hot). Every Vcb stays under the 3.8 V BVcbo of the process specification (section 3.1), the row that the specification binds. The common-base devices see 2.5 to 3.6 V collector to emitter and the main common-emitter device up to 1.40 V at ff_cold, against a BVceo of 1.4 V, which is an open-base rating. Neither base is open here: the common-emitter bases sit on the beta helper through the transformer secondary, and the common-base bases on 100 ohm to a 2 pF decoupled tap, so the breakdown that applies lies between BVceo and BVcbo (C2 in the design review).

## Device-side base nets lost in extraction

The compression bench first read the common-emitter junction's reverse voltage at the device side of the first ballast (``xmain.base1``). In the extracted branch the six ballast-to-device nets are interchangeable, so Magic names them itself and ``base1`` no longer exists, and ngspice's wrdata then writes no file at all. The bench now reads the common-emitter base at the ballasts' input, which reads the reverse peak a little high, since a reverse-biased junction draws almost no current through its ballast.

## Rollett K below 1 at 25 GHz

With the coils' loss taken band by band (so each coil keeps a Q of 12), the first cut read K = 0.95 at 24.9 GHz on the main input to the output. With the fixed 28 GHz loss it read 1.10, so the fixed loss had hidden it. The base ballast of the AM-PM fix lowered the main input's Q as well, and K is now 2.4 at 25.9 GHz at typical.

## Supply ripple into the auxiliary base

The auxiliary base saw only 37.7 dB of attenuation from vcc at 89 MHz. Moving the supply of one part at a time to a clean source showed that the DAC's hv PMOS output mirror carried it: the collectors' substrate capacitance held its gate still while vcc moved. A 2 pF cap_cmim from the gate to vcc gives 46.7 dB. It also puts a 3.6 ns pole in the auxiliary bias path, so the auxiliary bias time constant after a reference step is 9.1 ns, against the 3 ns of the budget. A 1 pF capacitor with a wider mirror gave 4.9 ns but only 40.2 dB, too close to the limit, so the 2 pF version stayed at first. The cascoded fold described under "Settling of the auxiliary bias" has since replaced it.

## A DC operating point lost in a mismatch sample

One of the 30 mismatch samples of the quiescent bench failed its operating point (gmin stepping failed, then a singular matrix at the auxiliary mirror's filter node). Every simulation now runs with `rshunt=1e10`, which ties each node to ground through 10 Gohm, 0.25 nA at 2.5 V.

## Conditional netlists and signoff

A first coil model chose between a fixed and a frequency-tracking resistor with `.if` inside the subcircuit. In the cell netlists that signoff writes, both resistors of each pair stood outside the `.if`, so every coil ended up with two resistors in parallel and half its loss. The coils now take their loss frequency as a parameter, and the stability bench steps it with `alterparam`.

## Attempt records are files

The first version of the iq_main_spread row listed its three attempts in out_of_reach as lines of text. signoff reads each entry as the path of a record and reported "there is no file" for each, as an error inside the pending row, in the clean-clone run of c22b1a0. The records are now files in `doc/attempts/`, each with its change as a diff and its figures.

## Sweep validity check and gain expansion

The compression measurement first refused any sweep whose two lowest levels differed in gain by more than 0.2 dB. A class AB main branch expands before it compresses (0.5 dB between the two lowest levels of the first cut), so every sweep was refused. The check now refuses only a bottom level that is compressed, which is what it is for.

## Combiner alone against the k form

This table is the record of the first circuit's combiner (T3 at 1:1 and the 50 fF collector capacitor). The combiner was changed since (T3's 400 pH and then 500 pH secondary with a 210 pH primary, the tuning moved to the drawn wiring) and `make combiner-z` was not run again on it.

`make combiner-z` drives each collector node of the combiner alone with an AC current at 28 GHz, each branch's output capacitance standing in as 90 fF, the output in 50 ohm, and forms Z_main = Z11 + Z12 r e^(j phi) and Z_aux = Z22 + Z21 / (r e^(j phi)) at phi = -90 degrees. The k form is (R_L - k Z0 r) / k^2 with k = 0.75 and Z0 = 35 ohm. The table is from the schematic of the combiner (run of `make combiner-z` on the current circuit).

| r | Z_main (ohm) | Z_aux (ohm) | k form (ohm) |
|---|---|---|---|
| 0 | 98.4 - j2.0 | open | 88.9 |
| 0.1 | 95.7 - j3.3 | 275 + j94 | 84.2 |
| 0.2 | 93.0 - j4.6 | 141 + j29 | 79.6 |
| 0.3 | 90.3 - j5.9 | 96.2 + j6.8 | 74.9 |
| 0.4 | 87.6 - j7.2 | 73.9 - j4.1 | 70.2 |
| 0.5 | 84.9 - j8.5 | 60.5 - j10.6 | 65.6 |
| 0.6 | 82.3 - j9.8 | 51.5 - j15.0 | 60.9 |

The auxiliary branch sees a positive real load, so the T4 polarity is right. The main load falls by 16 ohm from r = 0 to 0.6, where the k form falls by 28 ohm: this combiner modulates at 0.57 of the k form, and it does not sit within 5 % of it. The k form assumes resonated windings that turn a current into the load current one for one. Here T3's primary is tuned by a shunt capacitor and its secondaries by one series capacitor, which gives 98 ohm at r = 0 instead of 89 and a weaker link from the auxiliary EMF to the main collector. The Z0 of 35 ohm was chosen by simulation of the whole PA (the AM-PM table above), not from the k form.

## A function lost between the compression and model benches

The model bench imports `start_reference` from the compression bench. An edit that replaced the compression bench's functions between `stress` and `main` deleted it, and no test imported the model bench, so the first CI run of the new benches (f65179b) stopped every model run after its pre-scan. The function is back, and `tests/test_bench_imports.py` now imports every bench script and checks the names that the model bench takes from the compression bench.

## Run params reach the deck

signoff writes every param of a row's `at` into the run's header as a `.param`, command benches included. A first version of the stress runs took `stage = "stress"`, and ngspice stopped on `.param stage={stress}` while listing the deck. The stress runs therefore take a number, `stress = 1`.

## An AC run after the kick transient

The base network's impedance was first measured in the `cas_kick` deck, by an AC run after its transient. ngspice then failed the AC run's operating point at tt (timestep too small), though the transient before it had run. The impedance now has its own small bench, `cas_base`, with the divider and the base wire alone.

## Metal2 beside the npn13G2 emitter pad

The npn13G2 PCell (Nx=1) puts its emitter on a Metal2 pad 1.85 um wide that reaches 0.785 um from the device's centre on the base side (0.77 um on the collector side). Rule Mn.e asks 0.24 um of Metal2 space beside a line wider than 0.39 um over a run of more than 1.0 um, and the mirrors' collector and base strips are as wide as the pad, so each strip stops 1.025 um from the centre (`NPN_DROP_Y` in `layout/cell_bias_mirror.py`); the strip's Via1 row still sits 0.015 um inside it. signoff's drc shows no Mn.e pair, so `tests/test_layout_spacing.py` checks the rule on every drawn cell.
