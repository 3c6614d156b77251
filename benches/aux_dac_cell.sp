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

* load: the mirror's 0.34 pF and 890 ohm filter into stacked npn diodes at the reference plus
* helper voltage (about 1.7 V), four separate reference instances below one helper
* The helper diode carries the whole output instead of the helper's 110 uA, so at code 15 the pin
* reads a few mV high and the headroom figure errs on the safe side.
xcfilter iout 0 cap_cmim w=15u l=15u
xrfilter iout filtered 0 rppd w=1u l=3.2u
vmeasure filtered load dc 0
xhelper load load middle 0 npn13G2 Nx=1
xreference1 middle middle 0 0 npn13G2 Nx=1
xreference2 middle middle 0 0 npn13G2 Nx=1
xreference3 middle middle 0 0 npn13G2 Nx=1
xreference4 middle middle 0 0 npn13G2 Nx=1

* A failed operating point silently turns into a transient one, so the current is read at the
* end of a short transient.
.tran 0.1n 50n
.control
save v(iout) i(vmeasure) i(vreference) v(code_value)
run
let end = length(time) - 1
let lsb_ua = 1e6 * i(vreference)[end] / 8
let iout_ua = 1e6 * i(vmeasure)[end]
let ideal_ua = lsb_ua * (v(code_value)[end] + 4)
let error_lsb = abs(iout_ua - ideal_ua) / lsb_ua
let vout_v = v(iout)[end]
echo "iout_ua = $&iout_ua"
echo "vout_v = $&vout_v"
echo "error_lsb = $&error_lsb"
.endc
.end
