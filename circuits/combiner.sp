* combiner: series-combining transformers T3 and T4 with the auxiliary inverter
.subckt combiner main aux vcc out gnd fq=28e9

* T3, main branch, 210 pH primary (37 ohm at 28 GHz) and 500 pH secondary, k = 0.75
* The larger secondary reflects a lower, flatter load into the primary, which gives the main
* collector room to swing before it saturates. The drawn branch's collector wiring is the primary's
* only tuning capacitance. 210 pH puts that tank a little below mid-band and 500 pH lowers its Q,
* so the main branch saturates alike across n257: tt AM-PM at 26.5 and 29.5 GHz went from 5.06 and
* 2.28 to 2.86 and 2.84 deg on the converged sweep (design notes, attempt 1).
lt3p t3p vcc 210p
lt3s t3s loop_mid 500p
kt3 lt3p lt3s 0.75

* T4, auxiliary branch, secondary reversed (s = -1) so the auxiliary branch delivers power at -90 degrees
lt4p t4p vcc 199p
lt4s t4s loop_mid 199p
kt4 lt4p lt4s 0.75

* inverter, Z0 = 35 ohm: 199 pH series coil, 162 fF each side
* the auxiliary branch, its drawn collector wiring included, gives about 130 fF of the input side
linv inv_mid inv_out 199p
xcinv_in aux gnd cap_cmim w=4.5u l=4.5u
xcinv_out inv_out gnd cap_cmim w=10.4u l=10.4u

* coil loss, wL/12 taken at fq (see input_match)
.param rw={2*3.14159265/12}
rt3p main t3p {210p*rw*fq}
rt3s out t3s {500p*rw*fq}
rt4p inv_out t4p {199p*rw*fq}
rt4s loop_end t4s {199p*rw*fq}
rinv aux inv_mid {199p*rw*fq}

* secondary loop, 56 fF resonates both secondaries' series reactance, scaled with T3's secondary
xcloop loop_end gnd cap_cmim w=6.1u l=6.1u
.ends combiner
