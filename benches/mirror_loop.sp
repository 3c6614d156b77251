* mirror_loop: beta-helper loop gain by Tian's probe, and bias settling, at {code}
.include ../circuits/anistak.sp
.include fixture.sp
.param vdd=2.5 vdig=1.2 code=8
.param step_share=0.05 step_main=2n step_aux=152n step_rise=10p

* supply, bias and code
vsupply supply 0 dc {vdd}
xharness supply vcc iref_main iref_aux code3 code2 code1 code0 harness level={vdig} code={code}

* reference steps into the pins, a share of each generator's current
* Each step gets 150 ns, so the auxiliary bias settles even at code 0.
istep_main 0 iref_main dc 0 pwl(0 0 {step_main} 0 {step_main+step_rise} {step_share*400u})
istep_aux 0 iref_aux dc 0 pwl(0 0 {step_aux} 0 {step_aux+step_rise} {step_share*60u})

* Tian probes between each helper emitter and its cold end, the current injected between the two 0 V sources
vprobe_main bias_main break_main dc 0 ac 0
iprobe_main 0 break_main dc 0 ac 0
vsense_main break_main cold_main dc 0
vprobe_aux bias_aux break_aux dc 0 ac 0
iprobe_aux 0 break_aux dc 0 ac 0
vsense_aux break_aux cold_aux dc 0

* the top's core, RF ports in 50 ohm
rport_main in_main 0 50
rport_aux in_aux 0 50
rload out 0 50
xpa in_main in_aux out vcc 0 iref_main iref_aux code3 code2 code1 code0
+ bias_main cold_main bias_aux cold_aux cas_main cas_aux anistak_core

.control
set wr_singlescale
set wr_vecnames

* main loop, voltage injection
alter @vprobe_main[acmag] = 1
ac dec 10 1e6 1e11
let v_drive = v(bias_main)
let v_sense = v(break_main)
let i_drive = i(vprobe_main)
let i_sense = i(vsense_main)
wrdata loop_main_voltage.txt v_drive v_sense i_drive i_sense
alter @vprobe_main[acmag] = 0

* main loop, current injection
alter @iprobe_main[acmag] = 1
ac dec 10 1e6 1e11
let v_drive = v(bias_main)
let v_sense = v(break_main)
let i_drive = i(vprobe_main)
let i_sense = i(vsense_main)
wrdata loop_main_current.txt v_drive v_sense i_drive i_sense
alter @iprobe_main[acmag] = 0

* auxiliary loop, voltage injection
alter @vprobe_aux[acmag] = 1
ac dec 10 1e6 1e11
let v_drive = v(bias_aux)
let v_sense = v(break_aux)
let i_drive = i(vprobe_aux)
let i_sense = i(vsense_aux)
wrdata loop_aux_voltage.txt v_drive v_sense i_drive i_sense
alter @vprobe_aux[acmag] = 0

* auxiliary loop, current injection
alter @iprobe_aux[acmag] = 1
ac dec 10 1e6 1e11
let v_drive = v(bias_aux)
let v_sense = v(break_aux)
let i_drive = i(vprobe_aux)
let i_sense = i(vsense_aux)
wrdata loop_aux_current.txt v_drive v_sense i_drive i_sense
alter @iprobe_aux[acmag] = 0

* settling after each reference step
save v(bias_main) v(bias_aux) @istep_main[current] @istep_aux[current]
tran 5p 302n 0 100p
let bias_main = v(bias_main)
let bias_aux = v(bias_aux)
let step_main = @istep_main[current]
let step_aux = @istep_aux[current]
wrdata settle.txt bias_main bias_aux step_main step_aux
.endc
.end
