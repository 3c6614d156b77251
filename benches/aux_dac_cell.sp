* aux_dac_cell: DAC output against its code law, into a replica of the auxiliary mirror's input
.param vdd=2.5 vdig=1.2 code=8 reference=60u

* supply, reference and code
vsupply vcc 0 dc {vdd}
ireference vcc fed dc {reference}
vreference fed iref dc 0
vcode code_value 0 dc {code}
vbit3 drive3 0 dc {vdig*(floor(code/8) - 2*floor(code/16))}
vbit2 drive2 0 dc {vdig*(floor(code/4) - 2*floor(code/8))}
vbit1 drive1 0 dc {vdig*(floor(code/2) - 2*floor(code/4))}
vbit0 drive0 0 dc {vdig*(code - 2*floor(code/2))}
rdrive3 drive3 code3 1k
rdrive2 drive2 code2 1k
rdrive1 drive1 code1 1k
rdrive0 drive0 code0 1k

xdac iref iout code3 code2 code1 code0 vcc 0 aux_dac

* load: the mirror's 1 pF and 890 ohm filter into two stacked npn diodes, which sit at the
* mirror's reference plus helper voltage (about 1.7 V)
xcfilter iout 0 cap_cmim w=25.5u l=25.5u
xrfilter iout filtered 0 rppd w=1u l=3.2u
vmeasure filtered load dc 0
xdiode_top load load middle 0 npn13G2 Nx=1
xdiode_bottom middle middle 0 0 npn13G2 Nx=1

* A failed operating point silently turns into a transient one, so the current is read at the
* end of a short transient.
.tran 0.1n 50n
.control
save v(iout) i(vmeasure) i(vreference) v(code_value)
run
let end = length(time) - 1
let lsb_ua = 1e6 * i(vreference)[end] / 8
let iout_ua = 1e6 * i(vmeasure)[end]
let ideal_ua = lsb_ua * (v(code_value)[end] + 1)
let error_lsb = abs(iout_ua - ideal_ua) / lsb_ua
let vout_v = v(iout)[end]
echo "iout_ua = $&iout_ua"
echo "vout_v = $&vout_v"
echo "error_lsb = $&error_lsb"
.endc
.end
