* sweep: tone levels stepped in one transient at {freq}, both inputs from 50 ohm, the auxiliary 90 degrees behind
.include ../circuits/anistak.sp
.include fixture.sp
.param freq=28e9 vdd=2.5 vdig=1.2 code=8

* auxiliary source against the main one, phase in degrees and available power in dB
* The sign-off runs keep -90 deg and equal power. The offset map moves them.
.param aux_phase=-90 aux_db=0
.option klu

* Trapezoidal integration with the schedule's step cap: AM-PM agrees within 0.1 deg with runs at
* 0.1 ps (design notes, "AM-PM against the simulator's time step"), where gear at that cap does not.
.option method=trap

* drive schedule
* schedule.sp is written into the run folder by the compression and model benches. It holds vdrive (peak
* source voltage on node drive, stepped level by level), vkick_out and vkick_vcc (the disturbance, in amperes)
* and the params record_start, stop and step_cap.
.include schedule.sp

* qco = 0 on every npn13G2 model, written by the bench before the run
.include epi_charge.sp

* supply, bias and code
vsupply supply 0 dc {vdd}
xharness supply vcc iref_main iref_aux code3 code2 code1 code0 harness level={vdig} code={code}

* RF ports
bsrc_main src_main 0 v=v(drive)*sin(2*pi*freq*time)
rsrc_main src_main in_main 50
bsrc_aux src_aux 0 v=v(drive)*pow(10,aux_db/20)*sin(2*pi*freq*time+aux_phase*pi/180)
rsrc_aux src_aux in_aux 50
rload out 0 50

* seeded disturbance, current kicks into the output and the supply pin
gkick_out 0 out kick_out 0 1
gkick_vcc 0 vcc kick_vcc 0 1

xpa in_main in_aux out vcc 0 iref_main iref_aux code3 code2 code1 code0 anistak

.tran 0.25p {stop} {record_start} {step_cap}
.include record.sp
.end
