* cas_base: impedance of the cascode base network at 28 GHz, as the common-base base sees it
.param vdd=2.5

* divider and one branch's base wire, the same 30 pH estimate as in the top level
vsupply supply 0 dc {vdd}
xdivider supply cap_main cap_aux 0 cascode_divider
lwire cap_main base 30p
iprobe 0 base dc 0 ac 1

.control
ac lin 1 28e9 28e9
let base_z = v(base)
let base_z_re_ohm = real(base_z)
let base_z_im_ohm = imag(base_z)
let base_z_mag_ohm = abs(base_z)
echo "base_z_re_ohm = $&base_z_re_ohm"
echo "base_z_im_ohm = $&base_z_im_ohm"
echo "base_z_mag_ohm = $&base_z_mag_ohm"
.endc
.end
