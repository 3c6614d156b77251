* branch: npn13G2 cascode, common-emitter under common-base
.subckt branch out in cas gnd

* common-emitter device, six separate Nx=6 instances so each draws its own mismatch
* 36 emitters: the 34 mA of DC current at the top sweep level (ff_cold) is 0.9 mA an emitter,
* against an ICmax of 3.5 mA
xce1 mid base1 gnd gnd npn13G2 Nx=6
xce2 mid base2 gnd gnd npn13G2 Nx=6
xce3 mid base3 gnd gnd npn13G2 Nx=6
xce4 mid base4 gnd gnd npn13G2 Nx=6
xce5 mid base5 gnd gnd npn13G2 Nx=6
xce6 mid base6 gnd gnd npn13G2 Nx=6

* base ballast, 33 ohm an instance (5.5 ohm in all)
* It lowers the Q of the 1.4 ohm base input, so the rising diffusion capacitance under drive
* turns the phase less (in short runs at typical, about 9 degrees down to 1.5 between 13 and
* 6 dB below P1dB, for about 6 dB of gain), and it ballasts each instance thermally.
xrballast1 in base1 gnd rppd w=6u l=0.5u
xrballast2 in base2 gnd rppd w=6u l=0.5u
xrballast3 in base3 gnd rppd w=6u l=0.5u
xrballast4 in base4 gnd rppd w=6u l=0.5u
xrballast5 in base5 gnd rppd w=6u l=0.5u
xrballast6 in base6 gnd rppd w=6u l=0.5u

* common-base device, same array as the common-emitter one
xcb1 out base mid gnd npn13G2 Nx=6
xcb2 out base mid gnd npn13G2 Nx=6
xcb3 out base mid gnd npn13G2 Nx=6
xcb4 out base mid gnd npn13G2 Nx=6
xcb5 out base mid gnd npn13G2 Nx=6
xcb6 out base mid gnd npn13G2 Nx=6

* cascode base network
* 100 ohm and 0.49 pF let the common-base base follow the collector swing, so the device shares
* the swing with the common-emitter one, as the upper device of a stacked amplifier does, and
* the main branch saturates later near P1dB. The resistor also damps the 30 pH base wire. With
* 20 ohm and 0.72 pF, K fell to 0.81 at 24 GHz (ff_cold); 100 ohm and 0.49 pF give 1.17.
xrbase cas base gnd rppd w=2u l=0.5u

* local cascode base bypass, 0.49 pF
* Without it the base resistor makes the common-base input inductive at 28 GHz, and the
* common-emitter Miller capacitance turns that into a negative input conductance.
xcbase base gnd cap_cmim w=18u l=18u
.ends branch
