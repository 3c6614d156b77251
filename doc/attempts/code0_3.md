# Codes 0 and 15, attempt 3: attempt 2 with the 890 ohm filter resistor

This is attempt 2 with the reference filter's resistor left at the drawn 890 ohm (rppd 1 by 3.2 um). The changes against the base are the four-LSB DAC offset, the fourth reference instance (ratio 9), the 0.34 pF filter capacitor and the 110 uA helper pull-down. The filter's zero moves to 530 MHz, which costs about 9 degrees of phase margin at code 0 and buys back the DAC's headroom at code 15. The circuit edits are left uncommitted in the worktree.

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
| 0 | tt | 44.44 | 51.36 | 1.78 | 65.7 | 323 | 1.880 | 0.99997 |
| 0 | ss_hot | 43.48 | 47.79 | 2.27 | 60.5 | 218 | 2.643 | 0.99996 |
| 0 | ss_cold | 45.76 | 50.42 | 1.74 | 72.5 | 395 | 2.051 | 0.99996 |
| 0 | ff_cold | 46.81 | 53.75 | 1.36 | 73.7 | 538 | 1.211 | 0.99997 |
| 8 | tt | 44.44 | 49.30 | 1.26 | 69.3 | 726 | 1.885 | 0.99997 |
| 8 | ss_hot | 43.48 | 47.74 | 1.64 | 64.2 | 468 | 2.667 | 0.99996 |
| 8 | ss_cold | 45.76 | 49.75 | 1.29 | 75.0 | 968 | 2.056 | 0.99996 |
| 8 | ff_cold | 46.81 | 51.20 | 0.89 | 75.3 | 1324 | 1.195 | 0.99997 |
| 15 | tt | 44.44 | 46.64 | 1.26 | 71.5 | 1057 | 1.874 | 0.99997 |
| 15 | ss_hot | 43.48 | 44.38 | 1.64 | 67.8 | 668 | 2.672 | 0.99996 |
| 15 | ss_cold | 45.42 | 45.42 | 1.29 | 74.6 | 1432 | 2.045 | 0.99996 |
| 15 | ff_cold | 46.81 | 49.12 | 0.89 | 75.0 | 1981 | 1.178 | 0.99997 |

| Corner | iq_aux at code 8, base (mA) | This attempt (mA) | Change |
|---|---|---|---|
| tt | 0.7989 | 0.7988 | -0.01 % |
| ss_hot | 0.7894 | 0.7875 | -0.24 % |
| ss_cold | 0.7695 | 0.7679 | -0.22 % |
| ff_cold | 0.8026 | 0.8038 | +0.16 % |

Quiescent power at tt and mid code is 22.66 mW (base 22.36 mW). The ratio spread over 30 samples is 0.130 (base 0.128, different draws as in attempt 1).

DAC transfer, auxiliary quiescent current at tt:

| Code | Base (mA) | This attempt (mA) |
|---|---|---|
| 0 | 0.093 | 0.273 |
| 4 | 0.451 | 0.540 |
| 8 | 0.799 | 0.799 |
| 12 | 1.152 | 1.062 |
| 15 | 1.419 | 1.260 |

At ss_cold, code 15 reads 1.564 times mid code against 1.583 from the code law, and the DAC's output PMOS keeps 0.18 V over its saturation voltage (0.53 V against 0.35 V). The base kept 0.25 V.

## Result

Kept. Every row holds at codes 0, 8 and 15 at all four corners: ripple 43.5 dB or more (the main base sets it, the auxiliary base keeps 44.4 dB or more), time constant 2.27 ns or less, phase margin 60.5 degrees or more, K 1.178 or more and delta under 1. The mid-code auxiliary current stays within 0.24 % of the base at every corner. The worst phase margin (60.5 degrees) and time constant (2.27 ns) are both at code 0, ss_hot.

Before the layout follows, these still need to be settled:

- The cell configurations hold the old law. `signoff sim signoff/aux_dac.toml aux_dac_cell --schematic` reads 2.3 to 3.1 LSB against (code + 1) / 8, as it must. Against (code + 4) / 8 the same run reads 0.59 and 0.67 LSB at code 15 at ss_hot and ss_cold, over the row's 0.5 LSB, because the fold now carries about 140 uA there (the base read 0.46 LSB at ss_cold). Its load replica still has the 1 pF capacitor. `signoff sim signoff/bias_mirror_aux.toml bias_mirror_aux_cell --schematic` reads a ratio of 8.91 to 8.96 against the row's 10.8 to 13.2, and its 67.5 uA reference would become 90 uA.
- The auxiliary loop now crosses over at up to 2.0 GHz (code 15, ff_cold). No RF bench (tone, compression, model) was run on this attempt.
- Only the schematic was simulated. The extracted figures will differ once the two cells are drawn again.

```diff
diff --git a/circuits/aux_dac.sp b/circuits/aux_dac.sp
index 3dccf61..09710a8 100644
--- a/circuits/aux_dac.sp
+++ b/circuits/aux_dac.sp
@@ -19,9 +19,12 @@ xrdrop iref dref gnd rppd w=1u l=14u
 xqhelper vcc iref dbase gnd npn13G2 Nx=1
 xrpulldown dbase gnd gnd rppd w=0.5u l=90u
 
-* always-on unit, so code 0 still gives one LSB and no device sits at zero current
-xqon sum dbase eon gnd npn13G2 Nx=1
-xreon eon gnd gnd rppd w=0.5u l=38u
+* always-on offset, four LSB from two Nx=2 units behind 5 kohm with no switch
+* Code 0 then gives a third of the mid-code current instead of a ninth, which keeps the auxiliary
+* mirror's loop fast enough there. The mirror's ratio is cut to 9 so mid code keeps its current.
+xqon1 sum dbase eon gnd npn13G2 Nx=2
+xqon2 sum dbase eon gnd npn13G2 Nx=2
+xreon eon gnd gnd rppd w=1u l=19u
 
 * bit 3, four Nx=2 units behind 2.5 kohm and a 20 um switch (25 ohm)
 xq3a sum dbase e3 gnd npn13G2 Nx=2
@@ -48,9 +51,8 @@ xre0 e0 s0 gnd rppd w=0.5u l=38u
 xmsw0 s0 code0 gnd gnd sg13_lv_nmos w=2.5u l=0.13u as=0.75p ad=0.75p ps=5.6u pd=5.6u
 
 * output fold, hv PMOS 1:1 mirror on vcc
-* 20/0.75 um: 0.37 V overdrive at 67 uA, and the output keeps 0.25 V over its saturation voltage
-* at code 15, ss_cold. A 0.5 um gate speeds the fold pole but its output conductance puts code 15
-* 0.62 LSB low at ss_cold.
+* 20/0.75 um: at code 15 (135 uA) the output keeps 0.18 V over its saturation voltage at ss_cold.
+* A 0.5 um gate speeds the fold pole, but its output conductance pulls code 15 low at the slow corners.
 xmfold fold fold vcc vcc sg13_hv_pmos w=20u l=0.75u ng=2 as=6p ad=6p ps=41u pd=41u
 xmout iout fold vcc vcc sg13_hv_pmos w=20u l=0.75u ng=2 as=6p ad=6p ps=41u pd=41u
 
@@ -62,6 +64,6 @@ xqcascode fold dref sum gnd npn13G2 Nx=1
 * 100 MHz), and a PMOS reference generator adds about as much at the iref pin. This capacitor
 * feeds the units from vcc past the fold, which takes the same current back out of iout. 30 fF sits
 * between the two cases, so at mid code the auxiliary base keeps 50 dB with and without the
-* generator's share (at code 0 it gets 38 to 39 dB, see the design notes).
+* generator's share. With the 4 LSB offset, code 0 keeps 47 dB or more as well.
 xccancel sum vcc cap_cmim w=4.5u l=4.5u
 .ends aux_dac
diff --git a/circuits/bias_mirror_aux.sp b/circuits/bias_mirror_aux.sp
index f1f4675..886e52e 100644
--- a/circuits/bias_mirror_aux.sp
+++ b/circuits/bias_mirror_aux.sp
@@ -2,19 +2,24 @@
 .subckt bias_mirror_aux iref bias sense vcc gnd
 
 * reference filter, capacitor on the pin side so the loop sees a zero at 1/(R C)
-* 1 pF keeps the loop as fast as the main one at a sixth of its current, 890 ohm puts the zero at 180 MHz
-xcfilter iref gnd cap_cmim w=25.5u l=25.5u
+* 0.34 pF puts the loop's crossover at code 0 near 220 MHz (ss_hot), 890 ohm puts the zero at 530 MHz
+* A larger resistor buys phase margin but its drop at code 15 comes out of the DAC output's headroom.
+xcfilter iref gnd cap_cmim w=15u l=15u
 xrfilter iref ref gnd rppd w=1u l=3.2u
 
-* reference, three separate Nx=1 instances against the 36 emitters of a branch: ratio 12
+* reference, four separate Nx=1 instances against the 36 emitters of a branch: ratio 9
+* The DAC gives 12 LSB at mid code, so each instance keeps the 22.5 uA it had at ratio 12.
 * Their bases sense the bias at the input transformer's cold end, so the feed drop is inside the loop.
 xqref1 ref sense gnd gnd npn13G2 Nx=1
 xqref2 ref sense gnd gnd npn13G2 Nx=1
 xqref3 ref sense gnd gnd npn13G2 Nx=1
+xqref4 ref sense gnd gnd npn13G2 Nx=1
 
 * beta helper
 xqhelper vcc ref bias gnd npn13G2 Nx=1
 
-* helper pull-down, 40 uA at 0.8 V keeps the helper's gm up at code 0
-xrpulldown bias gnd gnd rppd w=0.5u l=40u
+* helper pull-down, 110 uA at 0.75 V
+* The helper's emitter drives the cold end's 2.2 pF, so its current sets the loop's second pole.
+* With the former 40 uA and a 0.49 pF filter, code 0 kept only 47 degrees of margin at ss_hot.
+xrpulldown bias gnd gnd rppd w=0.5u l=13u
 .ends bias_mirror_aux
```
