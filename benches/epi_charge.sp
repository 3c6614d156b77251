* epi_charge: the branch at quasi-saturated bias from its P1dB current to its peak, DC and AC from 1 to 100 GHz
.param vdd=2.5

* qco of every npn13G2 model, the kit's or zero, written by the bench before the run
.include epi_charge.sp

* base bias, two Nx=1 reference devices as in bias_mirror (ratio 18 to the 36 emitters)
* 1.4 and 2.8 mA set about 25 and 50 mA in the branch: the main branch's DC current near P1dB,
* and about its peak current at the top sweep level
ireference 0 ref dc 1.4m
xqref1 ref ref 0 0 npn13G2 Nx=1
xqref2 ref ref 0 0 npn13G2 Nx=1
lfeed ref in 100n

* cascode base and collector held by sources, set point by point below
vcas cas 0 dc 1.2
vout out 0 dc 0.6

* drive from 50 ohm
vsource source 0 dc 0 ac 1
rsource source drive 50
cblock drive in 100p

xdut out in cas 0 branch

.control
set wr_singlescale
set wr_vecnames
let point = 0

* qco of every model as the run holds it, for the bench to check
showmod all : qco

* The cascode base sets the common-emitter Vce, and the collector is then moved five times to
* sit the chosen Vce above the middle node, which settles it within a few mV. The grid reaches
* down to the 0.04 V that the cascodes touch at the top sweep levels.
foreach iref 1.4m 2.8m
alter ireference dc = $iref
foreach vcas 0.9 1.05 1.2 1.35
  foreach vce_cb 0.04 0.1 0.2 0.35 0.5
    let point = point + 1
    alter vcas dc = $vcas
    dc vcas $vcas $vcas 1
    repeat 5
      let collector = v(xdut.mid) + $vce_cb
      alter vout dc = $&collector
      dc vcas $vcas $vcas 1
    end
    let ic = -i(vout)
    let ib = -i(vcas)
    let vce_ce = v(xdut.mid)
    let vce_cb = v(out) - v(xdut.mid)
    wrdata dc_$&point ic ib vce_ce vce_cb

    * forward transfer to the collector current and the input's share of the drive
    ac dec 10 1e9 100e9
    let forward_db = db(-i(vout))
    let forward_deg = 180/pi*ph(-i(vout))
    let input_db = db(v(in))
    let input_deg = 180/pi*ph(v(in))
    wrdata ac_$&point forward_db forward_deg input_db input_deg
  end
end
end
.endc
.end
