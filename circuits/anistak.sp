* anistak: 28 GHz dual-input power amplifier, top level
.param coil_track=0

.subckt anistak in_main in_aux out vcc gnd iref_main iref_aux code3 code2 code1 code0

* bias
xmirror_main iref_main bias_main bias_main vcc gnd bias_mirror
xdac iref_aux iref_dac code3 code2 code1 code0 vcc gnd aux_dac
xmirror_aux iref_dac bias_aux bias_aux vcc gnd bias_mirror

* input transformers
xmatch_main in_main bias_main base_main gnd input_match cp_side=4.5u cs_side=1u
xmatch_aux in_aux bias_aux base_aux gnd input_match cp_side=4.5u cs_side=1u

* cascode bases, each capacitor joined to its branch by the estimated base wire
xdivider vcc cas_cap_main cas_cap_aux gnd cascode_divider
lwire_cas_main cas_cap_main cas_main 30p
lwire_cas_aux cas_cap_aux cas_aux 30p

* branches
xmain coll_main base_main cas_main gnd branch
xaux coll_aux base_aux cas_aux gnd branch

* combiner and supply
xcombiner coll_main coll_aux vcc out gnd combiner
xdecap vcc gnd supply_decap

* estimated wire loads on the RF nets, 0.1 fF/um
cwire_base_main base_main gnd 5f
cwire_base_aux base_aux gnd 5f
cwire_coll_main coll_main gnd 10f
cwire_coll_aux coll_aux gnd 10f
cwire_out out gnd 10f
.ends anistak
