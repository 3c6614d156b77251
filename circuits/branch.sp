* branch: npn13G2 cascode, common-emitter under common-base
.subckt branch out in cas gnd

* common-emitter device, six separate Nx=6 instances so each draws its own mismatch
* 36 emitters keep the 29 mA peak under a quarter of ICmax at 5 mA rest
xce1 mid in gnd gnd npn13G2 Nx=6
xce2 mid in gnd gnd npn13G2 Nx=6
xce3 mid in gnd gnd npn13G2 Nx=6
xce4 mid in gnd gnd npn13G2 Nx=6
xce5 mid in gnd gnd npn13G2 Nx=6
xce6 mid in gnd gnd npn13G2 Nx=6

* common-base device, same array as the common-emitter one
xcb1 out base mid gnd npn13G2 Nx=6
xcb2 out base mid gnd npn13G2 Nx=6
xcb3 out base mid gnd npn13G2 Nx=6
xcb4 out base mid gnd npn13G2 Nx=6
xcb5 out base mid gnd npn13G2 Nx=6
xcb6 out base mid gnd npn13G2 Nx=6

* cascode base damping
* 20 ohm: twice the Routh bound of the base-wire resonance at ff_cold
xrbase cas base gnd rppd w=10u l=0.5u

* local cascode base bypass, 1 pF against the array
* Without it the 20 ohm makes the common-base input inductive at 28 GHz, and the
* common-emitter Miller capacitance turns that into a negative input conductance.
xcbase base gnd cap_cmim w=26u l=26u
.ends branch
