# iq_main_spread, attempt 1: twelve common-emitter instances

The branch's common-emitter device becomes 12 instances of Nx=3 (the same 36 emitters), each with its own 66 ohm ballast (3 um by 0.5 um rppd, 5.5 ohm in all as before). The mirror keeps its two Nx=1 reference instances and the 400 uA of the pin.

Run: `signoff sim signoff/anistak.toml quiescent --corner tt --schematic --samples 30` on a scratch copy of commit 3032069 with the change below. The row is held at 5 % or less.

| Figure | Before | This attempt |
|---|---|---|
| Main quiescent current, sigma/mean over 30 samples | 7.9 % (schematic) | 7.5 % |
| Quiescent power at tt, without mismatch | 22.4 mW | 22.2 mW (20.6 to 25.5 mW over the samples) |

Expected from the kit's 10 % area factor an instance: 10 % sqrt(1/2 + 1/12) = 7.6 %, plus 1.2 % from the bench's generator. The samples are taken at tt only, as the row's are. No other corner and no RF bench was run on this attempt, because it misses the row or the 25 mW of Pq at tt.

```diff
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
