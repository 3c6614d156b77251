* cas_kick: 100 uA, 10 ps current pulse into each cascode base after its base wire
.include ../circuits/anistak.sp
.include fixture.sp
.param vdd=2.5 vdig=1.2 code=8
.param kick_main=100p kick_aux=600p

* supply, bias and code
vsupply supply 0 dc {vdd}
xharness supply vcc iref_main iref_aux code3 code2 code1 code0 harness level={vdig} code={code}

* kicks, 10 ps wide at half height, 500 ps apart so each 200 ps window sees one
ikick_main 0 cas_main dc 0 pulse(0 100u {kick_main} 1p 1p 9p 1)
ikick_aux 0 cas_aux dc 0 pulse(0 100u {kick_aux} 1p 1p 9p 1)

* the top's core, RF ports in 50 ohm
rport_main in_main 0 50
rport_aux in_aux 0 50
rload out 0 50
xpa in_main in_aux out vcc 0 iref_main iref_aux code3 code2 code1 code0
+ bias_main bias_main bias_aux bias_aux cas_main cas_aux anistak_core

.option klu
.tran 0.1p 900p 0 0.25p
.control
set wr_singlescale
set wr_vecnames
save v(cas_main) v(cas_aux) @ikick_main[current] @ikick_aux[current]
run
let cas_main = v(cas_main)
let cas_aux = v(cas_aux)
let kick_main = @ikick_main[current]
let kick_aux = @ikick_aux[current]
wrdata kick.txt cas_main cas_aux kick_main kick_aux
.endc
.end
