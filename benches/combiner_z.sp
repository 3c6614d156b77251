* combiner_z: Z matrix of the combiner alone at {freq}, main and auxiliary loads against the current ratio
.include ../circuits/combiner.sp
.param freq=28e9

* each branch's output capacitance, 90 fF read from its small-signal output admittance at 5 mA
cbranch_main main 0 90f
cbranch_aux aux 0 90f
vcc vcc 0 dc 2.5
rload out 0 50
xcombiner main aux vcc out 0 combiner

* current drive into each collector node, one at a time
idrive_main 0 main dc 0 ac 1
idrive_aux 0 aux dc 0 ac 0

.control
set num_threads=1
ac lin 1 28e9 28e9
let z11 = v(main)
let z21 = v(aux)
let vout_main = v(out)
alter idrive_main ac=0
alter idrive_aux ac=1
ac lin 1 28e9 28e9
let z12 = v(main)
let z22 = v(aux)
let z11 = ac1.z11
let z21 = ac1.z21

* loads for Ia = r Im exp(j phi), phi = -90 degrees, k = 0.75, Z0 = 35 ohm, s = -1
let j = sqrt(-1)
echo "r  Re(Zmain) Im(Zmain) Re(Zaux) Im(Zaux) Zmain(k form)"
foreach r 0 0.1 0.2 0.3 0.4 0.5 0.6
  let ratio = $r * exp(-j*pi/2)
  let zmain = z11 + z12 * ratio
  let zform = (50 - 0.75*35*$r) / 0.5625
  if $r > 0
    let zaux = z22 + z21 / ratio
  else
    let zaux = 0
  end
  let zmr = real(zmain)
  let zmi = imag(zmain)
  let zar = real(zaux)
  let zai = imag(zaux)
  echo "$r $&zmr $&zmi $&zar $&zai $&zform"
end
.endc
.end
