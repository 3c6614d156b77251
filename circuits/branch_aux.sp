* branch_aux: auxiliary npn13G2 cascode, the main branch's devices with its own base network
.subckt branch_aux out in cas gnd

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
* 20 ohm damps the 30 pH base wire. Against the main branch's 100 ohm, the stiffer base holds the
* auxiliary branch's gain, so its correction keeps pace at tt and ff_cold.
xrbase cas base gnd rppd w=10u l=0.5u

* local cascode base bypass, 0.49 pF
xcbase base gnd cap_cmim w=18u l=18u
.ends branch_aux
