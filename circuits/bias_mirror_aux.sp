* bias_mirror_aux: beta-helper current mirror for the auxiliary branch
.subckt bias_mirror_aux iref bias sense vcc gnd

* reference filter, capacitor on the pin side so the loop sees a zero at 1/(R C)
* 1 pF keeps the loop as fast as the main one at a sixth of its current, 890 ohm puts the zero at 180 MHz
xcfilter iref gnd cap_cmim w=25.5u l=25.5u
xrfilter iref ref gnd rppd w=1u l=3.2u

* reference, three separate Nx=1 instances against the 36 emitters of a branch: ratio 12
* Their bases sense the bias at the input transformer's cold end, so the feed drop is inside the loop.
xqref1 ref sense gnd gnd npn13G2 Nx=1
xqref2 ref sense gnd gnd npn13G2 Nx=1
xqref3 ref sense gnd gnd npn13G2 Nx=1

* beta helper
xqhelper vcc ref bias gnd npn13G2 Nx=1

* helper pull-down, 40 uA at 0.8 V keeps the helper's gm up at code 0
xrpulldown bias gnd gnd rppd w=0.5u l=40u
.ends bias_mirror_aux
