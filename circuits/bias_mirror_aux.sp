* bias_mirror_aux: beta-helper current mirror for the auxiliary branch
.subckt bias_mirror_aux iref bias sense vcc gnd

* reference filter, capacitor on the pin side so the loop sees a zero at 1/(R C)
* 0.34 pF puts the loop's crossover at code 0 near 220 MHz (ss_hot), 890 ohm puts the zero at 530 MHz
* A larger resistor buys phase margin but its drop at code 15 comes out of the DAC output's headroom.
xcfilter iref gnd cap_cmim w=15u l=15u
xrfilter iref ref gnd rppd w=1u l=3.2u

* reference, four separate Nx=1 instances against the 36 emitters of a branch: ratio 9
* The DAC gives 12 LSB at mid code, so each instance keeps the 22.5 uA it had at ratio 12.
* Their bases sense the bias at the input transformer's cold end, so the feed drop is inside the loop.
xqref1 ref sense gnd gnd npn13G2 Nx=1
xqref2 ref sense gnd gnd npn13G2 Nx=1
xqref3 ref sense gnd gnd npn13G2 Nx=1
xqref4 ref sense gnd gnd npn13G2 Nx=1

* beta helper
xqhelper vcc ref bias gnd npn13G2 Nx=1

* helper pull-down, 110 uA at 0.75 V
* The helper's emitter drives the cold end's 2.2 pF, so its current sets the loop's second pole.
* With the former 40 uA and a 0.49 pF filter, code 0 kept only 47 degrees of margin at ss_hot.
xrpulldown bias gnd gnd rppd w=0.5u l=13u
.ends bias_mirror_aux
