* tone: one level at {freq}, both inputs from 50 ohm, the auxiliary 90 degrees behind
.include ../circuits/anistak.sp
.include fixture.sp
.param freq=28e9 vdd=2.5 vdig=1.2 code=8
.param pavail_dbm=-15 settle=6n
.param vpeak={sqrt(8*50*1e-3*pow(10, pavail_dbm/10))}
.param window={10/freq}
.option klu

* supply, bias and code
vsupply supply 0 dc {vdd}
xharness supply vcc iref_main iref_aux code3 code2 code1 code0 harness level={vdig} code={code}

* RF ports
vsrc_main src_main 0 dc 0 sin(0 {vpeak} {freq} 0 0 0)
rsrc_main src_main in_main 50
vsrc_aux src_aux 0 dc 0 sin(0 {vpeak} {freq} 0 0 -90)
rsrc_aux src_aux in_aux 50
rload out 0 50

xpa in_main in_aux out vcc 0 iref_main iref_aux code3 code2 code1 code0 anistak

* the saved record starts a tenth of a period early, so it holds ten whole periods
.tran 0.25p {settle+window} {settle-0.1/freq} 0.75p
.include record.sp
.end
