* Branch testbench around a device under test xdut (out in cas gnd): bias, collector load, drive
.param vdd=2.5

* supply
vsupply supply 0 dc {vdd}

* base bias, two Nx=1 reference devices at 400 uA as in bias_mirror (ratio 18 to the 36 emitters)
ireference 0 ref dc 400u
xqref1 ref ref 0 0 npn13G2 Nx=1
xqref2 ref ref 0 0 npn13G2 Nx=1
lfeed ref in 100n

* cascode base at 0.78 of vdd as the divider sets it, decoupled
rtop supply cas 1.4k
rbottom cas 0 4.9k
ctap cas 0 2p

* collector load as the combiner shows it at small signal with the auxiliary branch off
* T3's 199 pH primary with its Q of 12 feeds the collector and resonates the collector's own
* capacitance (devices and drawn wiring) near 28 GHz; 70 ohm stands for the load that the
* 400 pH secondary loop reflects.
vmeas supply feed dc 0
lprimary feed primary 199p
rprimary primary out {199p*2*3.14159265/12*28e9}
cblock_out out load 100p
rload load 0 70

* drive from 50 ohm
vsource source 0 dc 0 ac 1
rsource source drive 50
cblock_in drive in 100p


.control
* operating point
op
let ic_ma = 1e3 * i(vmeas)
let vcas_v = v(cas)
let vmid_v = v(xdut.mid)
echo "ic_ma = $&ic_ma"
echo "vcas_v = $&vcas_v"
echo "vmid_v = $&vmid_v"

* operating power gain, load power over the power that enters the input
* The input network is outside the branch, so its mismatch is not charged to the branch.
ac lin 1 28e9 28e9
let input_current = (v(source) - v(drive)) / 50
let input_power = 0.5 * real(v(drive) * conj(input_current))
let load_power = 0.5 * mag(v(load))^2 / 70
let gain_db = 10 * log10(load_power / input_power)
echo "gain_db = $&gain_db"

* input impedance and the mismatch loss it takes from 50 ohm
let zin = 50 * v(drive) / (v(source) - v(drive))
let zin_re = real(zin)
let zin_im = imag(zin)
let reflection = mag((zin - 50) / (zin + 50))
let mismatch_db = -10 * log10(1 - reflection^2)
echo "zin_re = $&zin_re"
echo "zin_im = $&zin_im"
echo "mismatch_db = $&mismatch_db"
.endc
