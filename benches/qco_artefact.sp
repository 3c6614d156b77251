* qco_artefact: one npn13G2 driven into quasi-saturation at 28 GHz, output phase against the time-step cap, with the kit's qco and with qco = 0
.include models.sp
.param vbase=0.93 drive=0.2
.option method=gear reltol=1e-4 klu
.temp 27

* device and load
* 60 ohm from 1.3 V sets 12 mA and 0.56 V at rest, and the drive pulls the collector down
* to about 0.3 V, where the extrinsic base-collector junction is forward biased
vsupply vcc 0 dc 1.3
rload vcc coll 60
bdrive src 0 v={vbase}+{drive}*sin(2*pi*28e9*time)
rsource src base 5
xq coll base 0 0 npn13G2 Nx=6

.control
let caps = vector(4)
let caps[0] = 0.75e-12
let caps[1] = 0.25e-12
let caps[2] = 0.1e-12
let caps[3] = 0.05e-12
let w = 2*pi*28e9

* first pass with the kit's model card, second with qco = 0 on this device's own model
let pass = 0
while pass < 2
  if pass = 1
    altermod xq:npn13g2_nx_vbic qco=0
  end
  let index = 0
  while index < 4
    let cap = caps[index]
    tran 0.05p 1.5n 0.5n $&cap
    meas tran vce_min min v(coll) from=1.0n to=1.5n
    echo "pass $&pass (0 kit, 1 qco=0), step cap $&cap s: least collector voltage $&vce_min V"

    * fundamental of the collector voltage over the last 28 periods, against the drive's sine
    linearize v(coll)
    let in_phase = mean(v(coll)*cos(w*time))
    let quadrature = mean(v(coll)*sin(w*time))
    let phase = 180/pi*ph(in_phase - j(quadrature))
    echo "pass $&pass (0 kit, 1 qco=0), step cap $&cap s: collector phase $&phase deg"
    let index = index + 1
  end
  let pass = pass + 1
end
.endc
.end
