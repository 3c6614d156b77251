* anistak: 28 GHz dual-input power amplifier, top level

* frequency at which each coil's series resistance is wL/12
.param coil_fq=28e9

.subckt anistak in_main in_aux out vcc gnd iref_main iref_aux code3 code2 code1 code0
xcore in_main in_aux out vcc gnd iref_main iref_aux code3 code2 code1 code0
+ bias_main bias_main bias_aux bias_aux cas_main cas_aux anistak_core
.ends anistak

* The core brings out each mirror's output apart from its cold end, and each cascode base, so
* the loop and kick testbenches reach the very netlist of the top. The top joins each pair.
.subckt anistak_core in_main in_aux out vcc gnd iref_main iref_aux code3 code2 code1 code0
+ bias_main cold_main bias_aux cold_aux cas_main cas_aux

* bias
xmirror_main iref_main bias_main cold_main vcc gnd bias_mirror
xdac iref_aux iref_dac code3 code2 code1 code0 vcc gnd aux_dac
xmirror_aux iref_dac bias_aux cold_aux vcc gnd bias_mirror_aux

* input networks, tuned apart
* The main transformer sits nearer its resonance with the branch's input. The auxiliary one sits
* behind aux_offset, whose coil its 13.1 um primary capacitor (0.26 pF) tunes, and its secondary
* capacitor of 8 um adds lag toward 29.5 GHz. The auxiliary base then lags the main one by about
* 6.6 deg/GHz more across n257, following the offset of least AM-PM from about -85 deg at 26.5 GHz
* to -110 deg at 29.5 GHz (offset map), with the sources still at -90 deg and equal power.
xmatch_main in_main cold_main base_main gnd input_match cp_side=7u cs_side=7u fq={coil_fq}
xoffset_aux in_aux offset_aux gnd aux_offset fq={coil_fq}
xmatch_aux offset_aux cold_aux base_aux gnd input_match cp_side=13.1u cs_side=8u fq={coil_fq}

* cascode bases, each capacitor joined to its branch by the estimated base wire
xdivider vcc cas_cap_main cas_cap_aux gnd cascode_divider
lwire_cas_main cas_cap_main cas_main 30p
lwire_cas_aux cas_cap_aux cas_aux 30p

* branches
xmain coll_main base_main cas_main gnd branch
xaux coll_aux base_aux cas_aux gnd branch

* combiner and supply
xcombiner coll_main coll_aux vcc out gnd combiner fq={coil_fq}
xdecap vcc gnd supply_decap

* estimated wire loads on the RF nets, 0.1 fF/um
cwire_base_main base_main gnd 5f
cwire_base_aux base_aux gnd 5f
cwire_coll_main coll_main gnd 10f
cwire_coll_aux coll_aux gnd 10f
cwire_out out gnd 10f
.ends anistak_core
