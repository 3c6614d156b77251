* bias_mirror: beta-helper current mirror for the main branch
.subckt bias_mirror iref bias sense vcc gnd

* reference filter, capacitor on the pin side so the loop sees a zero at 1/(R C)
* 216 ohm drops 86 mV at 400 uA, 3.9 pF puts the zero at 190 MHz
xcfilter iref gnd cap_cmim w=51u l=51u
xrfilter iref ref gnd rppd w=2u l=1.4u

* reference, two separate Nx=1 instances against the 36 emitters of a branch: ratio 18
* 7 mA at rest holds the main branch nearer class A (AM-PM from 4.8 to 3.3 degrees against
* 5 mA, in short runs at typical).
* Their bases sense the bias at the input transformer's cold end, so the feed drop is inside the loop.
xqref1 ref sense gnd gnd npn13G2 Nx=1
xqref2 ref sense gnd gnd npn13G2 Nx=1

* beta helper
xqhelper vcc ref bias gnd npn13G2 Nx=1

* helper pull-down, 40 uA at 0.82 V keeps the helper's gm up with no drive
xrpulldown bias gnd gnd rppd w=0.5u l=40u
.ends bias_mirror
