* ripple: supply ripple from the vcc pin to both common-emitter bases, 1 kHz to 100 MHz
.include ../circuits/anistak.sp
.include fixture.sp
.param vdd=2.5 vdig=1.2 code=8

* supply, bias and code
vsupply supply 0 dc {vdd} ac 1
xharness supply vcc iref_main iref_aux code3 code2 code1 code0 harness level={vdig} code={code}

* RF ports in 50 ohm
rsrc_main in_main 0 50
rsrc_aux in_aux 0 50
rload out 0 50

xpa in_main in_aux out vcc 0 iref_main iref_aux code3 code2 code1 code0 anistak

.control
save v(vcc) v(xpa.xcore.base_main) v(xpa.xcore.base_aux)
ac dec 20 1k 100meg

* attenuation from the vcc pin to each base, least value and where
let freq_mhz = real(frequency) / 1e6
let attenuation_main = db(v(vcc) / v(xpa.xcore.base_main))
let attenuation_aux = db(v(vcc) / v(xpa.xcore.base_aux))
let attenuation_main_db = vecmin(attenuation_main)
let attenuation_aux_db = vecmin(attenuation_aux)
let main_freq_mhz = vecmax((attenuation_main le attenuation_main_db) * freq_mhz)
let aux_freq_mhz = vecmax((attenuation_aux le attenuation_aux_db) * freq_mhz)

* worse base
if attenuation_aux_db < attenuation_main_db
  let attenuation_db = attenuation_aux_db
  let worst_freq_mhz = aux_freq_mhz
else
  let attenuation_db = attenuation_main_db
  let worst_freq_mhz = main_freq_mhz
end

echo "attenuation_db = $&attenuation_db"
echo "attenuation_freq_mhz = $&worst_freq_mhz"
echo "attenuation_main_db = $&attenuation_main_db"
echo "attenuation_main_freq_mhz = $&main_freq_mhz"
echo "attenuation_aux_db = $&attenuation_aux_db"
echo "attenuation_aux_freq_mhz = $&aux_freq_mhz"
.endc
.end
