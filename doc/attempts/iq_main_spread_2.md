# iq_main_spread, attempt 2: eight reference instances at 1.6 ma

As attempt 1, and the main mirror gets eight Nx=1 reference instances fed 1.6 mA, so each runs at the common-emitter device's current density (about 197 uA an emitter). The filter resistor is cut to 0.35 um long to keep its drop. The bench's generator supplies the 1.6 mA, which is above the 400 uA of the chip's bias generator.

Run: `signoff sim signoff/anistak.toml quiescent --corner tt --schematic --samples 30` on a scratch copy of commit 3032069 with the change below. The row is held at 5 % or less.

| Figure | Before | This attempt |
|---|---|---|
| Main quiescent current, sigma/mean over 30 samples | 7.9 % (schematic) | 5.7 % |
| Quiescent power at tt, without mismatch | 22.4 mW | 25.1 mW (23.9 to 27.3 mW over the samples) |

Expected from the kit's 10 % area factor an instance: 10 % sqrt(1/8 + 1/12) = 4.6 %, plus 1.2 % from the bench's generator. The samples are taken at tt only, as the row's are. No other corner and no RF bench was run on this attempt, because it misses the row or the 25 mW of Pq at tt.

```diff
diff --git a/benches/fixture.sp b/benches/fixture.sp
index cf2d6f6..0ce19a4 100644
--- a/benches/fixture.sp
+++ b/benches/fixture.sp
@@ -34,7 +34,7 @@ rdrive0 drive0 code0 1k
 .subckt harness supply vcc_pin iref_main iref_aux code3 code2 code1 code0 level=1.2 code=8
 xbond supply vcc bondwire
 vmeas_vcc vcc vcc_pin dc 0
-xgen_main vcc iref_main_src iref_generator current=400u
+xgen_main vcc iref_main_src iref_generator current=1.6m
 vmeas_iref_main iref_main_src iref_main dc 0
 xgen_aux vcc iref_aux_src iref_generator current=60u
 vmeas_iref_aux iref_aux_src iref_aux dc 0
diff --git a/circuits/bias_mirror.sp b/circuits/bias_mirror.sp
index 7f8566d..f289c1d 100644
--- a/circuits/bias_mirror.sp
+++ b/circuits/bias_mirror.sp
@@ -4,7 +4,7 @@
 * reference filter, capacitor on the pin side so the loop sees a zero at 1/(R C)
 * 216 ohm drops 86 mV at 400 uA, 3.9 pF puts the zero at 190 MHz
 xcfilter iref gnd cap_cmim w=51u l=51u
-xrfilter iref ref gnd rppd w=2u l=1.4u
+xrfilter iref ref gnd rppd w=2u l=0.35u
 
 * reference, two separate Nx=1 instances against the 36 emitters of a branch: ratio 18
 * 7 mA at rest holds the main branch nearer class A (AM-PM from 4.8 to 3.3 degrees against
@@ -12,6 +12,12 @@ xrfilter iref ref gnd rppd w=2u l=1.4u
 * Their bases sense the bias at the input transformer's cold end, so the feed drop is inside the loop.
 xqref1 ref sense gnd gnd npn13G2 Nx=1
 xqref2 ref sense gnd gnd npn13G2 Nx=1
+xqref3 ref sense gnd gnd npn13G2 Nx=1
+xqref4 ref sense gnd gnd npn13G2 Nx=1
+xqref5 ref sense gnd gnd npn13G2 Nx=1
+xqref6 ref sense gnd gnd npn13G2 Nx=1
+xqref7 ref sense gnd gnd npn13G2 Nx=1
+xqref8 ref sense gnd gnd npn13G2 Nx=1
 
 * beta helper
 xqhelper vcc ref bias gnd npn13G2 Nx=1
diff --git a/circuits/branch.sp b/circuits/branch.sp
index 0fb311b..9928f78 100644
--- a/circuits/branch.sp
+++ b/circuits/branch.sp
@@ -4,23 +4,35 @@
 * common-emitter device, six separate Nx=6 instances so each draws its own mismatch
 * 36 emitters: the 34 mA of DC current at the top sweep level (ff_cold) is 0.9 mA an emitter,
 * against an ICmax of 3.5 mA
-xce1 mid base1 gnd gnd npn13G2 Nx=6
-xce2 mid base2 gnd gnd npn13G2 Nx=6
-xce3 mid base3 gnd gnd npn13G2 Nx=6
-xce4 mid base4 gnd gnd npn13G2 Nx=6
-xce5 mid base5 gnd gnd npn13G2 Nx=6
-xce6 mid base6 gnd gnd npn13G2 Nx=6
+xce1 mid base1 gnd gnd npn13G2 Nx=3
+xce2 mid base2 gnd gnd npn13G2 Nx=3
+xce3 mid base3 gnd gnd npn13G2 Nx=3
+xce4 mid base4 gnd gnd npn13G2 Nx=3
+xce5 mid base5 gnd gnd npn13G2 Nx=3
+xce6 mid base6 gnd gnd npn13G2 Nx=3
+xce7 mid base7 gnd gnd npn13G2 Nx=3
+xce8 mid base8 gnd gnd npn13G2 Nx=3
+xce9 mid base9 gnd gnd npn13G2 Nx=3
+xce10 mid base10 gnd gnd npn13G2 Nx=3
+xce11 mid base11 gnd gnd npn13G2 Nx=3
+xce12 mid base12 gnd gnd npn13G2 Nx=3
 
 * base ballast, 33 ohm an instance (5.5 ohm in all)
 * It lowers the Q of the 1.4 ohm base input, so the rising diffusion capacitance under drive
 * turns the phase less (in short runs at typical, about 9 degrees down to 1.5 between 13 and
 * 6 dB below P1dB, for about 6 dB of gain), and it ballasts each instance thermally.
-xrballast1 in base1 gnd rppd w=6u l=0.5u
-xrballast2 in base2 gnd rppd w=6u l=0.5u
-xrballast3 in base3 gnd rppd w=6u l=0.5u
-xrballast4 in base4 gnd rppd w=6u l=0.5u
-xrballast5 in base5 gnd rppd w=6u l=0.5u
-xrballast6 in base6 gnd rppd w=6u l=0.5u
+xrballast1 in base1 gnd rppd w=3u l=0.5u
+xrballast2 in base2 gnd rppd w=3u l=0.5u
+xrballast3 in base3 gnd rppd w=3u l=0.5u
+xrballast4 in base4 gnd rppd w=3u l=0.5u
+xrballast5 in base5 gnd rppd w=3u l=0.5u
+xrballast6 in base6 gnd rppd w=3u l=0.5u
+xrballast7 in base7 gnd rppd w=3u l=0.5u
+xrballast8 in base8 gnd rppd w=3u l=0.5u
+xrballast9 in base9 gnd rppd w=3u l=0.5u
+xrballast10 in base10 gnd rppd w=3u l=0.5u
+xrballast11 in base11 gnd rppd w=3u l=0.5u
+xrballast12 in base12 gnd rppd w=3u l=0.5u
 
 * common-base device, same array as the common-emitter one
 xcb1 out base mid gnd npn13G2 Nx=6
```
