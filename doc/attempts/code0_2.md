# Codes 0 and 15, attempt 2: offset, smaller filter, stronger helper

Attempt 1's offset stays (four-LSB always-on offset in aux_dac, four reference instances and ratio 9 in bias_mirror_aux). On top of it the auxiliary mirror's loop is made faster:

| Device | Base | This attempt | Why |
|---|---|---|---|
| xcfilter (cap_cmim) | 25.5 by 25.5 um, 1 pF | 15 by 15 um, 0.34 pF | the crossover at code 0 is gm / C of the reference devices |
| xrfilter (rppd) | 1 by 3.2 um, 890 ohm | 1 by 4.8 um, 1.25 kohm | keeps the zero near the crossover, at 370 MHz |
| xrpulldown (rppd) | 0.5 by 40 um, about 36 uA | 0.5 by 13 um, about 110 uA | the helper's emitter drives the cold end's 2.2 pF, and its current sets the loop's second pole |

The sizes were chosen from scratch runs of the mirror_loop deck of attempt 1 with these devices changed. With the 40 uA pull-down and a 0.49 pF filter, code 0 at ss_hot kept only 47 degrees, and 110 uA brought it back to 69 degrees.

## Figures

The figures are schematic figures (`--schematic`), because the drawn layouts of aux_dac and bias_mirror_aux no longer match these circuits. They come from three runs, each made from the project root with the circuits of this attempt:

```
signoff sim signoff/anistak.toml ripple mirror_loop quiescent stability --schematic --corner tt,ss_hot,ss_cold,ff_cold --at code=0,8,15 --samples 0 -j 3
signoff sim signoff/anistak.toml quiescent --schematic --corner tt --at code=0,4,8,12,15 --samples 0 -j 3
signoff sim signoff/anistak.toml quiescent --schematic --samples 30 -j 3
```

The base figures come from the same commands on commit bbcf33c. Ripple is the worse of the two bases (the main one sets it wherever the two columns differ), and the phase margin and settling are those of the worse mirror.

| Code | Corner | Ripple, worse base (dB) | Ripple, aux base (dB) | Settle (ns) | PM (deg) | Aux crossover (MHz) | K min | Delta max |
|---|---|---|---|---|---|---|---|---|
| 0 | tt | 44.44 | 51.34 | 1.88 | 75.2 | 363 | 1.880 | 0.99997 |
| 0 | ss_hot | 43.48 | 48.50 | 2.38 | 69.5 | 237 | 2.643 | 0.99996 |
| 0 | ss_cold | 45.76 | 50.89 | 1.87 | 81.4 | 481 | 2.051 | 0.99996 |
| 0 | ff_cold | 46.81 | 53.74 | 1.46 | 82.6 | 647 | 1.211 | 0.99997 |
| 8 | tt | 44.44 | 49.42 | 1.26 | 76.3 | 936 | 1.885 | 0.99997 |
| 8 | ss_hot | 43.48 | 47.90 | 1.64 | 73.6 | 575 | 2.667 | 0.99996 |
| 8 | ss_cold | 45.76 | 49.56 | 1.29 | 76.2 | 1315 | 2.056 | 0.99996 |
| 8 | ff_cold | 46.81 | 51.28 | 0.89 | 77.1 | 1792 | 1.195 | 0.99997 |
| 15 | tt | 44.44 | 46.51 | 1.26 | 74.7 | 1417 | 1.874 | 0.99997 |
| 15 | ss_hot | 43.48 | 44.08 | 1.64 | 74.4 | 866 | 2.672 | 0.99996 |
| 15 | ss_cold | 43.96 | 43.96 | 1.29 | 71.5 | 1942 | 2.045 | 0.99996 |
| 15 | ff_cold | 46.81 | 49.06 | 0.89 | 72.3 | 2701 | 1.178 | 0.99997 |

| Corner | iq_aux at code 8, base (mA) | This attempt (mA) | Change |
|---|---|---|---|
| tt | 0.7989 | 0.7981 | -0.10 % |
| ss_hot | 0.7894 | 0.7866 | -0.36 % |
| ss_cold | 0.7695 | 0.7662 | -0.43 % |
| ff_cold | 0.8026 | 0.8033 | +0.08 % |

Quiescent power at tt and mid code is 22.65 mW (base 22.36 mW). The ratio spread over 30 samples is 0.130 (base 0.128, different draws as in attempt 1).

DAC transfer, auxiliary quiescent current at tt:

| Code | Base (mA) | This attempt (mA) |
|---|---|---|
| 0 | 0.093 | 0.273 |
| 4 | 0.451 | 0.539 |
| 8 | 0.799 | 0.798 |
| 12 | 1.152 | 1.060 |
| 15 | 1.419 | 1.257 |

## Result

Every row holds at codes 0, 8 and 15 at all four corners, with the least phase margin 69.5 degrees and the longest time constant 2.38 ns (both at code 0, ss_hot). It was set aside for attempt 3 because of the DAC's headroom. The 1.25 kohm resistor drops 0.17 V at code 15, and at ss_cold the DAC's output PMOS keeps only 0.12 V over its saturation voltage (0.47 V against 0.35 V, operating point of the quiescent deck), against 0.25 V in the base. Code 15 at ss_cold reads 1.553 times mid code where the code law gives 1.583.
