* Level record shared by the tone and sweep testbenches: the output, its reference, DC power and device stress
.control
set wr_singlescale
set wr_vecnames
save v(out) v(src_main) v(vcc) i(v.xharness.vmeas_vcc) i(v.xharness.vmeas_iref_main) i(v.xharness.vmeas_iref_aux)
+ i(l.xpa.xcore.xcombiner.lt3p) i(l.xpa.xcore.xcombiner.lt4p) v(xpa.xcore.coll_main) v(xpa.xcore.coll_aux)
+ v(xpa.xcore.base_main) v(xpa.xcore.base_aux) v(xpa.xcore.xmain.mid) v(xpa.xcore.xaux.mid) v(xpa.xcore.xmain.base) v(xpa.xcore.xaux.base)
+ i(l.xpa.xcore.lwire_cas_main) i(l.xpa.xcore.lwire_cas_aux) i(l.xpa.xcore.xmatch_main.lsecondary) i(l.xpa.xcore.xmatch_aux.lsecondary)
run

* level record
let v_out = v(out)
let v_src = v(src_main)
let v_vcc = v(vcc)
let i_vcc = i(v.xharness.vmeas_vcc)
let i_iref_main = i(v.xharness.vmeas_iref_main)
let i_iref_aux = i(v.xharness.vmeas_iref_aux)
let i_main = -i(l.xpa.xcore.xcombiner.lt3p)
let i_aux = -i(l.xpa.xcore.xcombiner.lt4p)
let v_coll_main = v(xpa.xcore.coll_main)
let vcb_main_ce = v(xpa.xcore.xmain.mid) - v(xpa.xcore.base_main)
let vce_main_ce = v(xpa.xcore.xmain.mid)
let vcb_main_cb = v(xpa.xcore.coll_main) - v(xpa.xcore.xmain.base)
let vce_main_cb = v(xpa.xcore.coll_main) - v(xpa.xcore.xmain.mid)
let vcb_aux_ce = v(xpa.xcore.xaux.mid) - v(xpa.xcore.base_aux)
let vce_aux_ce = v(xpa.xcore.xaux.mid)
let vcb_aux_cb = v(xpa.xcore.coll_aux) - v(xpa.xcore.xaux.base)
let vce_aux_cb = v(xpa.xcore.coll_aux) - v(xpa.xcore.xaux.mid)

* base-emitter voltages
* The common-emitter base is read at the ballasts' input, because the six device-side nets are
* interchangeable in the extracted branch and keep no name there. A reverse-biased junction draws
* almost no current through its ballast, so this reads the reverse peak a little high.
let vbe_main_ce = v(xpa.xcore.base_main)
let vbe_main_cb = v(xpa.xcore.xmain.base) - v(xpa.xcore.xmain.mid)
let vbe_aux_ce = v(xpa.xcore.base_aux)
let vbe_aux_cb = v(xpa.xcore.xaux.base) - v(xpa.xcore.xaux.mid)

* base currents
* Each cascode base wire carries the common-base bases' whole DC current, and each input
* secondary the common-emitter bases' whole DC current, which enters it at its cold end.
let ib_main_cb = i(l.xpa.xcore.lwire_cas_main)
let ib_aux_cb = i(l.xpa.xcore.lwire_cas_aux)
let ib_main_ce = -i(l.xpa.xcore.xmatch_main.lsecondary)
let ib_aux_ce = -i(l.xpa.xcore.xmatch_aux.lsecondary)

wrdata tone.txt v_out v_src v_vcc i_vcc i_iref_main i_iref_aux i_main i_aux v_coll_main vcb_main_ce vce_main_ce vcb_main_cb vce_main_cb vcb_aux_ce vce_aux_ce vcb_aux_cb vce_aux_cb
+ vbe_main_ce vbe_main_cb vbe_aux_ce vbe_aux_cb ib_main_ce ib_main_cb ib_aux_ce ib_aux_cb
.endc
