* characterise: tone levels at {freq} with the auxiliary phase and the supply stepped inside each, for the model's tables
.include ../circuits/anistak.sp
.include fixture.sp
.param freq=28e9 vdd=2.5 vdig=1.2 code=8
.option klu

* Trapezoidal integration with the schedule's step cap: AM-PM agrees within 0.1 deg with runs at
* 0.1 ps (design notes, "AM-PM against the simulator's time step"), where gear at that cap does not.
.option method=trap

* schedule
* schedule.sp is written into the run folder by the model bench. It holds vdrive (peak source
* voltage on node drive), vphase (auxiliary phase in degrees on node phase), vpush (supply step in
* volts on node push) and the params record_start, stop and step_cap.
.include schedule.sp

* qco = 0 on every npn13G2 model, written by the bench before the run
.include epi_charge.sp

* supply, bias and code
vsupply supply_dc 0 dc {vdd}
epush supply supply_dc push 0 1
xharness supply vcc iref_main iref_aux code3 code2 code1 code0 harness level={vdig} code={code}

* RF ports
bsrc_main src_main 0 v=v(drive)*sin(2*pi*freq*time)
rsrc_main src_main in_main 50
bsrc_aux src_aux 0 v=v(drive)*sin(2*pi*freq*time+v(phase)*pi/180)
rsrc_aux src_aux in_aux 50
rload out 0 50

xpa in_main in_aux out vcc 0 iref_main iref_aux code3 code2 code1 code0 anistak

.tran 0.25p {stop} {record_start} {step_cap}
.control
set wr_singlescale
set wr_vecnames
save v(out) v(src_main) v(src_aux) v(supply)
run
let v_out = v(out)
let v_src = v(src_main)
let v_src_aux = v(src_aux)
let v_supply = v(supply)
wrdata characterise.txt v_out v_src v_src_aux v_supply
.endc
.end
