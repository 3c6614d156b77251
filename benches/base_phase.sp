* base_phase: small-signal phase and amplitude of the auxiliary common-emitter base against the main one
.include ../circuits/anistak.sp
.include fixture.sp
.param vdd=2.5 vdig=1.2 code=8

* supply, bias and code
vsupply supply 0 dc {vdd}
xharness supply vcc iref_main iref_aux code3 code2 code1 code0 harness level={vdig} code={code}

* RF ports, the auxiliary source 90 degrees behind
vsrc_main src_main 0 dc 0 ac 1 0
rsrc_main src_main in_main 50
vsrc_aux src_aux 0 dc 0 ac 1 -90
rsrc_aux src_aux in_aux 50
rload out 0 50

xpa in_main in_aux out vcc 0 iref_main iref_aux code3 code2 code1 code0 anistak

.control
ac lin 7 26.5e9 29.5e9
let ratio = v(xpa.xcore.base_aux)/v(xpa.xcore.base_main)
let offset = 180/pi*ph(ratio)
let ratio_db = db(ratio)

* band edges and centre
let offset_lo = offset[0]
let offset_mid = offset[3]
let offset_hi = offset[6]
let ratio_lo = ratio_db[0]
let ratio_mid = ratio_db[3]
let ratio_hi = ratio_db[6]
* lag gained across n257, in degrees a GHz
let lag = (offset_lo - offset_hi)/3
echo "offset_26g5_deg = $&offset_lo"
echo "offset_28g_deg = $&offset_mid"
echo "offset_29g5_deg = $&offset_hi"
echo "ratio_26g5_db = $&ratio_lo"
echo "ratio_28g_db = $&ratio_mid"
echo "ratio_29g5_db = $&ratio_hi"
echo "offset_lag_deg_per_ghz = $&lag"
.endc
.end
