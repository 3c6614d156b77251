# Codes 0 and 15, attempt 1: four-LSB DAC offset

The DAC's always-on unit (one Nx=1 device behind 20 kohm, one LSB) becomes two Nx=2 units behind one 5 kohm rppd with no switch, which is four LSB built like bit 2. Mid code then carries 12 LSB (90 uA) instead of 9, so bias_mirror_aux gets a fourth Nx=1 reference instance and its ratio falls from 12 to 9. Each reference instance keeps its 22.5 uA at mid code, so the auxiliary current there is unchanged. Code 0 now gives a third of the mid-code current instead of a ninth, and code 15 gives 1.58 times mid code instead of 1.78. The 1 pF and 890 ohm reference filter and the 30 fF cancellation capacitor are unchanged. This changes the DAC's code law to (code + 4) / 8 of the reference, so it needs a review before the layout follows.

```
 aux_dac
-xqon sum dbase eon gnd npn13G2 Nx=1
-xreon eon gnd gnd rppd w=0.5u l=38u
+xqon1 sum dbase eon gnd npn13G2 Nx=2
+xqon2 sum dbase eon gnd npn13G2 Nx=2
+xreon eon gnd gnd rppd w=1u l=19u
 bias_mirror_aux
+xqref4 ref sense gnd gnd npn13G2 Nx=1
```

## Figures

The figures are schematic figures (`--schematic`), because the drawn layouts of aux_dac and bias_mirror_aux no longer match these circuits. They come from three runs, each made from the project root with the circuits of this attempt:

```
signoff sim signoff/anistak.toml ripple mirror_loop quiescent stability --schematic --corner tt,ss_hot,ss_cold,ff_cold --at code=0,8,15 --samples 0 -j 3
signoff sim signoff/anistak.toml quiescent --schematic --corner tt,ss_cold --at code=0,4,8,12,15 --samples 0 -j 3
signoff sim signoff/anistak.toml quiescent --schematic --samples 30 -j 3
```

The base figures come from the same commands on commit bbcf33c. Ripple is the worse of the two bases (the main one sets it wherever the two columns differ), and the phase margin and settling are those of the worse mirror.

| Code | Corner | Ripple, worse base (dB) | Ripple, aux base (dB) | Settle (ns) | PM (deg) | Aux crossover (MHz) | K min | Delta max |
|---|---|---|---|---|---|---|---|---|
| 0 | tt | 44.44 | 52.66 | 3.19 | 68.2 | 118 | 1.880 | 0.99997 |
| 0 | ss_hot | 43.48 | 48.90 | 4.22 | 62.5 | 80 | 2.643 | 0.99996 |
| 0 | ss_cold | 45.76 | 53.89 | 3.06 | 77.0 | 151 | 2.051 | 0.99996 |
| 0 | ff_cold | 46.81 | 55.78 | 2.33 | 77.1 | 199 | 1.211 | 0.99997 |
| 8 | tt | 44.44 | 48.93 | 1.84 | 73.6 | 272 | 1.884 | 0.99997 |
| 8 | ss_hot | 43.48 | 47.09 | 2.39 | 68.9 | 177 | 2.667 | 0.99996 |
| 8 | ss_cold | 45.76 | 50.97 | 1.84 | 81.3 | 385 | 2.056 | 0.99996 |
| 8 | ff_cold | 46.81 | 51.36 | 1.38 | 80.7 | 504 | 1.195 | 0.99997 |
| 15 | tt | 44.44 | 46.96 | 1.52 | 77.2 | 403 | 1.874 | 0.99997 |
| 15 | ss_hot | 43.48 | 44.92 | 1.94 | 74.0 | 261 | 2.672 | 0.99996 |
| 15 | ss_cold | 45.75 | 47.12 | 1.55 | 82.3 | 584 | 2.044 | 0.99996 |
| 15 | ff_cold | 46.81 | 49.50 | 1.16 | 81.8 | 767 | 1.178 | 0.99997 |

| Corner | iq_aux at code 8, base (mA) | This attempt (mA) | Change |
|---|---|---|---|
| tt | 0.7989 | 0.7996 | +0.09 % |
| ss_hot | 0.7894 | 0.7895 | +0.02 % |
| ss_cold | 0.7695 | 0.7698 | +0.03 % |
| ff_cold | 0.8026 | 0.8039 | +0.17 % |

Quiescent power at tt and mid code is 22.48 mW (base 22.36 mW). The ratio spread over 30 samples is 0.130 (base 0.128). The sample run of this attempt was made on a scratch copy of bbcf33c with the change applied. Note that adding devices shifts the mismatch draws, so the samples are not the base's samples: the main current's spread, which nothing here touches, reads 0.090 against 0.079.

DAC transfer, auxiliary quiescent current at tt:

| Code | Base (mA) | This attempt (mA) |
|---|---|---|
| 0 | 0.093 | 0.273 |
| 4 | 0.451 | 0.540 |
| 8 | 0.799 | 0.800 |
| 12 | 1.152 | 1.063 |
| 15 | 1.419 | 1.262 |

## Result

Dropped. The offset cures ripple at code 0 (48.9 dB or more on the auxiliary base against 39.2 to 40.0 dB), and mid code holds its current within 0.2 %. The bias time constant at code 0 still misses at three corners (3.19, 4.22 and 3.06 ns at tt, ss_hot and ss_cold). A probe of the ss_hot code 0 deck showed the DAC's fold gate settling in 1.16 ns, so about 3 ns is left in the mirror's loop, whose crossover (80 MHz at ss_hot) is still set by the 1 pF filter.
