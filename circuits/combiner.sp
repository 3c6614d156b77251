* combiner: series-combining transformers T3 and T4 with the auxiliary inverter
.subckt combiner main aux vcc out gnd fq=28e9

* T3, main branch, 199 pH windings (35 ohm at 28 GHz), k = 0.75
* 35 ohm of winding reactance passed the most collector power to the load for a 98 ohm collector load
lt3p t3p vcc 199p
lt3s t3s loop_mid 199p
kt3 lt3p lt3s 0.75

* T4, auxiliary branch, secondary reversed (s = -1) so the auxiliary branch delivers power at -90 degrees
lt4p t4p vcc 199p
lt4s t4s loop_mid 199p
kt4 lt4p lt4s 0.75

* inverter, Z0 = 35 ohm: 199 pH series coil, 162 fF each side
* the auxiliary branch gives 90 fF of the input side
linv inv_mid inv_out 199p
xcinv_in aux gnd cap_cmim w=6.93u l=6.93u
xcinv_out inv_out gnd cap_cmim w=10.4u l=10.4u

* coil loss, wL/12 taken at fq (see input_match)
.param rw={2*3.14159265/12}
rt3p main t3p {199p*rw*fq}
rt3s out t3s {199p*rw*fq}
rt4p inv_out t4p {199p*rw*fq}
rt4s loop_end t4s {199p*rw*fq}
rinv aux inv_mid {199p*rw*fq}

* secondary loop, 113 fF resonates both secondaries' series reactance
xcloop loop_end gnd cap_cmim w=8.6u l=8.6u

* main collector tuning, 50 fF beside the 90 fF of the branch
xcmain main gnd cap_cmim w=5.7u l=5.7u
.ends combiner
