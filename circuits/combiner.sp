* combiner: series-combining transformers T3 and T4 with the auxiliary inverter
* Coil series resistance is wL/12 at 28 GHz (see input_match for coil_track).
.subckt combiner main aux vcc out gnd

* T3, main branch, 199 pH windings (35 ohm at 28 GHz), k = 0.75
rt3p main t3p r={2*pi*199p/12*((coil_track > 0 && hertz > 0 && hertz < 28e9) ? hertz : 28e9)}
lt3p t3p vcc 199p
rt3s out t3s r={2*pi*199p/12*((coil_track > 0 && hertz > 0 && hertz < 28e9) ? hertz : 28e9)}
lt3s t3s loop_mid 199p
kt3 lt3p lt3s 0.75

* T4, auxiliary branch, secondary reversed (s = -1) so the auxiliary branch delivers power at -90 degrees
rt4p inv_out t4p r={2*pi*199p/12*((coil_track > 0 && hertz > 0 && hertz < 28e9) ? hertz : 28e9)}
lt4p t4p vcc 199p
rt4s loop_end t4s r={2*pi*199p/12*((coil_track > 0 && hertz > 0 && hertz < 28e9) ? hertz : 28e9)}
lt4s t4s loop_mid 199p
kt4 lt4p lt4s 0.75

* secondary loop, 113 fF resonates both secondaries' series reactance
xcloop loop_end gnd cap_cmim w=8.6u l=8.6u

* main collector tuning, 50 fF beside the 90 fF of the branch
xcmain main gnd cap_cmim w=5.7u l=5.7u

* inverter, Z0 = 25 ohm: 142 pH series coil, 227 fF each side
* the auxiliary branch gives 90 fF of the input side
rinv aux inv_mid r={2*pi*142p/12*((coil_track > 0 && hertz > 0 && hertz < 28e9) ? hertz : 28e9)}
linv inv_mid inv_out 142p
xcinv_in aux gnd cap_cmim w=9.5u l=9.5u
xcinv_out inv_out gnd cap_cmim w=12.3u l=12.3u
.ends combiner
