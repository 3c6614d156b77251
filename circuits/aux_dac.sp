* aux_dac: four-bit binary-weighted current DAC for the auxiliary bias
.subckt aux_dac iref iout code3 code2 code1 code0 vcc gnd

* reference, four separate Nx=2 instances (8 emitters, 7.5 uA each at 60 uA)
* One emitter resistor a group drops 150 mV, so group currents follow the resistors
* (gm R = 5.8) and the switch resistance of each bit stays near 1 % of its resistor.
xqref1 dref dbase eref gnd npn13G2 Nx=2
xqref2 dref dbase eref gnd npn13G2 Nx=2
xqref3 dref dbase eref gnd npn13G2 Nx=2
xqref4 dref dbase eref gnd npn13G2 Nx=2
xreref eref gnd gnd rppd w=1u l=9.5u

* cascode base drop, 3.7 kohm
* The reference collectors sit 0.22 V below the pin and bias the cascode base, which splits the
* headroom under the fold between the units and the cascode (both keep Vbc under 0.45 V forward).
xrdrop iref dref gnd rppd w=1u l=14u

* reference beta helper and its 20 uA pull-down
xqhelper vcc iref dbase gnd npn13G2 Nx=1
xrpulldown dbase gnd gnd rppd w=0.5u l=90u

* always-on offset, four LSB from two Nx=2 units behind 5 kohm with no switch
* Code 0 then gives a third of the mid-code current instead of a ninth, which keeps the auxiliary
* mirror's loop fast enough there. The mirror's ratio is cut to 9 so mid code keeps its current.
xqon1 sum dbase eon gnd npn13G2 Nx=2
xqon2 sum dbase eon gnd npn13G2 Nx=2
xreon eon gnd gnd rppd w=1u l=19u

* bit 3, four Nx=2 units behind 2.5 kohm and a 20 um switch (25 ohm)
xq3a sum dbase e3 gnd npn13G2 Nx=2
xq3b sum dbase e3 gnd npn13G2 Nx=2
xq3c sum dbase e3 gnd npn13G2 Nx=2
xq3d sum dbase e3 gnd npn13G2 Nx=2
xre3 e3 s3 gnd rppd w=1u l=9.5u
xmsw3 s3 code3 gnd gnd sg13_lv_nmos w=20u l=0.13u ng=4 as=3p ad=3p ps=24u pd=24u

* bit 2, two Nx=2 units behind 5 kohm, switch widths scale with the bit current
xq2a sum dbase e2 gnd npn13G2 Nx=2
xq2b sum dbase e2 gnd npn13G2 Nx=2
xre2 e2 s2 gnd rppd w=1u l=19u
xmsw2 s2 code2 gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=1.5p ad=1.5p ps=12u pd=12u

* bit 1, one Nx=2 unit behind 10 kohm
xq1 sum dbase e1 gnd npn13G2 Nx=2
xre1 e1 s1 gnd rppd w=0.5u l=19u
xmsw1 s1 code1 gnd gnd sg13_lv_nmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u

* bit 0, one Nx=1 unit behind 20 kohm
xq0 sum dbase e0 gnd npn13G2 Nx=1
xre0 e0 s0 gnd rppd w=0.5u l=38u
xmsw0 s0 code0 gnd gnd sg13_lv_nmos w=2.5u l=0.13u as=0.75p ad=0.75p ps=5.6u pd=5.6u

* output fold, hv PMOS 1:1 mirror on vcc
* 20/0.75 um: at code 15 (142 uA) the output keeps 0.18 V over its saturation voltage at ss_cold.
* A 0.5 um gate speeds the fold pole, but its output conductance pulls code 15 low at the slow corners.
xmfold folddrain fold vcc vcc sg13_hv_pmos w=20u l=0.75u ng=2 as=6p ad=6p ps=41u pd=41u
xmout iout fold vcc vcc sg13_hv_pmos w=20u l=0.75u ng=2 as=6p ad=6p ps=41u pd=41u

* fold drain resistor, 4.2 kohm
* The output sits 0.53 to 0.83 V under vcc at code 15, while a plain diode would keep the fold
* drain 1.3 V under it, which cost 0.49 LSB there at ss_cold. The drop across this resistor grows
* with the code as the output's own headroom shrinks, so both drains stay within 0.25 V of each
* other at every code. A 40/1.5 um pair at the same overdrive also held half an LSB, but its fold
* pole slowed the bias at code 0 past 3 ns.
xrfold folddrain fold gnd rppd w=0.5u l=8u

* cascode, so the fold gate sees one collector instead of all the units
xqcascode fold dref sum gnd npn13G2 Nx=1

* supply ripple cancellation, 30 fF
* The output drain and the fold gate's load to ground push vcc ripple into iout (about 20 fF at
* 100 MHz), and a PMOS reference generator adds about as much at the iref pin. This capacitor
* feeds the units from vcc past the fold, which takes the same current back out of iout. 30 fF sits
* between the two cases, so at mid code the auxiliary base keeps 50 dB with and without the
* generator's share. With the 4 LSB offset, code 0 keeps 44 dB or more as well.
xccancel sum vcc cap_cmim w=4.5u l=4.5u
.ends aux_dac
