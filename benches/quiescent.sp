* quiescent: supply power and branch currents with no drive
.include ../circuits/anistak.sp
.include fixture.sp
.param vdd=2.5 vdig=1.2 code=8
.option klu

* supply, bias and code
vsupply supply 0 dc {vdd}
xharness supply vcc iref_main iref_aux code3 code2 code1 code0 harness level={vdig} code={code}

* RF ports, sources at 0 V
vsrc_main src_main 0 dc 0
rsrc_main src_main in_main 50
vsrc_aux src_aux 0 dc 0
rsrc_aux src_aux in_aux 50
rload out 0 50

xpa in_main in_aux out vcc 0 iref_main iref_aux code3 code2 code1 code0 anistak

* A failed operating point silently turns into a transient one, so the currents are
* averaged over the last 10 ns of a coarse transient rather than read from the operating point.
.tran 0.1n 100n
.control
save v(vcc) i(v.xharness.vmeas_vcc) i(v.xharness.vmeas_iref_main) i(v.xharness.vmeas_iref_aux)
+ i(l.xpa.xcore.xcombiner.lt3p) i(l.xpa.xcore.xcombiner.lt4p)
run

* averages over the last 10 ns, on an even grid
linearize v(vcc) i(v.xharness.vmeas_vcc) i(v.xharness.vmeas_iref_main) i(v.xharness.vmeas_iref_aux)
+ i(l.xpa.xcore.xcombiner.lt3p) i(l.xpa.xcore.xcombiner.lt4p)
let window = time ge 90n
let share = mean(window)
let vcc_v = mean(window * v(vcc)) / share
let ivcc_a = mean(window * i(v.xharness.vmeas_vcc)) / share
let iref_main_a = mean(window * i(v.xharness.vmeas_iref_main)) / share
let iref_aux_a = mean(window * i(v.xharness.vmeas_iref_aux)) / share
let lt3p_a = mean(window * i(l.xpa.xcore.xcombiner.lt3p)) / share
let lt4p_a = mean(window * i(l.xpa.xcore.xcombiner.lt4p)) / share

* figures
let pq_mw = 1e3 * vcc_v * (ivcc_a + iref_main_a + iref_aux_a)
let iq_main_ma = -1e3 * lt3p_a
let iq_aux_ma = -1e3 * lt4p_a
let iq_ratio = iq_main_ma / iq_aux_ma
echo "pq_mw = $&pq_mw"
echo "iq_ratio = $&iq_ratio"
echo "iq_main_ma = $&iq_main_ma"
echo "iq_aux_ma = $&iq_aux_ma"
.endc
.end
