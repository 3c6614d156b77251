* bias_mirror_aux_cell: auxiliary mirror output current over its reference, into one branch's common-emitter devices
.param vdd=2.5 reference=90u

* supply and reference, the DAC's output at mid code 8 (bit 3 and the always-on units, 12 LSB)
vsupply vcc 0 dc {vdd}
ireference 0 reference_src dc {reference}
vpin reference_src iref dc 0

* bias and sense joined at the cold end, as the top joins them
xdut iref cold cold vcc 0 bias_mirror_aux

* branch load, six separate Nx=6 instances behind their 33 ohm ballasts
xrballast1 cold base1 0 rppd w=6u l=0.5u
xrballast2 cold base2 0 rppd w=6u l=0.5u
xrballast3 cold base3 0 rppd w=6u l=0.5u
xrballast4 cold base4 0 rppd w=6u l=0.5u
xrballast5 cold base5 0 rppd w=6u l=0.5u
xrballast6 cold base6 0 rppd w=6u l=0.5u
xce1 mid base1 0 0 npn13G2 Nx=6
xce2 mid base2 0 0 npn13G2 Nx=6
xce3 mid base3 0 0 npn13G2 Nx=6
xce4 mid base4 0 0 npn13G2 Nx=6
xce5 mid base5 0 0 npn13G2 Nx=6
xce6 mid base6 0 0 npn13G2 Nx=6

* collectors at 0.42 of vdd
* With the cascode base at 0.78 of vcc the mid node sits 0.93 to 1.33 V over the corners, so the
* Early effect of the load is the one it sees in the PA.
vcollector mid 0 dc {0.42*vdd}

* self-heating settles in about 5 ns, so the currents are averaged over the last 20 ns
.tran 0.5n 100n
.control
save i(vpin) i(vcollector)
run
meas tran reference_a avg i(vpin) from=80n to=100n
meas tran output_a avg i(vcollector) from=80n to=100n
let ratio = -output_a / reference_a
echo "ratio = $&ratio"
.endc
.end
