* stability: three-port S-parameters of the whole PA, 1 to 60 GHz and 60 to 200 GHz
.include ../circuits/anistak.sp
.include fixture.sp
.param vdd=2.5 vdig=1.2 code=8

* supply, bias and code
vsupply supply 0 dc {vdd}
xharness supply vcc iref_main iref_aux code3 code2 code1 code0 harness level={vdig} code={code}

* RF ports
vport_main in_main 0 dc 0 ac 1 portnum 1 z0 50
vport_aux in_aux 0 dc 0 ac 1 portnum 2 z0 50
vport_out out 0 dc 0 ac 1 portnum 3 z0 50

xpa in_main in_aux out vcc 0 iref_main iref_aux code3 code2 code1 code0 anistak

* ngspice writes a complex vector as two columns under one name, so the parts are split here.
.control
set wr_singlescale
set wr_vecnames
set appendwrite

* Below 28 GHz each 1 GHz band runs with the coils' loss taken at its lower edge, so
* every coil keeps a Q of 12 or more where K is judged and its fixed 28 GHz loss flatters nothing.
let band = 1
while band < 28
  let start = band*1e9
  let stop = band*1e9 + 0.9e9
  alterparam coil_fq = $&start
  reset
  sp lin 10 $&start $&stop
  let s_1_1_re = real(s_1_1)
  let s_1_1_im = imag(s_1_1)
  let s_1_3_re = real(s_1_3)
  let s_1_3_im = imag(s_1_3)
  let s_3_1_re = real(s_3_1)
  let s_3_1_im = imag(s_3_1)
  let s_2_2_re = real(s_2_2)
  let s_2_2_im = imag(s_2_2)
  let s_2_3_re = real(s_2_3)
  let s_2_3_im = imag(s_2_3)
  let s_3_2_re = real(s_3_2)
  let s_3_2_im = imag(s_3_2)
  let s_3_3_re = real(s_3_3)
  let s_3_3_im = imag(s_3_3)
  wrdata stability_band.txt s_1_1_re s_1_1_im s_1_3_re s_1_3_im s_3_1_re s_3_1_im s_2_2_re s_2_2_im s_2_3_re s_2_3_im s_3_2_re s_3_2_im s_3_3_re s_3_3_im
  unset wr_vecnames
  let band = band + 1
end

* from 28 GHz up, the coils' loss at 28 GHz
alterparam coil_fq = 28e9
reset
sp lin 321 28e9 60e9
let s_1_1_re = real(s_1_1)
let s_1_1_im = imag(s_1_1)
let s_1_3_re = real(s_1_3)
let s_1_3_im = imag(s_1_3)
let s_3_1_re = real(s_3_1)
let s_3_1_im = imag(s_3_1)
let s_2_2_re = real(s_2_2)
let s_2_2_im = imag(s_2_2)
let s_2_3_re = real(s_2_3)
let s_2_3_im = imag(s_2_3)
let s_3_2_re = real(s_3_2)
let s_3_2_im = imag(s_3_2)
let s_3_3_re = real(s_3_3)
let s_3_3_im = imag(s_3_3)
wrdata stability_band.txt s_1_1_re s_1_1_im s_1_3_re s_1_3_im s_3_1_re s_3_1_im s_2_2_re s_2_2_im s_2_3_re s_2_3_im s_3_2_re s_3_2_im s_3_3_re s_3_3_im

* above the band, every 500 MHz
unset appendwrite
set wr_vecnames
sp lin 281 60e9 200e9
let s_1_1_re = real(s_1_1)
let s_1_1_im = imag(s_1_1)
let s_1_3_re = real(s_1_3)
let s_1_3_im = imag(s_1_3)
let s_3_1_re = real(s_3_1)
let s_3_1_im = imag(s_3_1)
let s_2_2_re = real(s_2_2)
let s_2_2_im = imag(s_2_2)
let s_2_3_re = real(s_2_3)
let s_2_3_im = imag(s_2_3)
let s_3_2_re = real(s_3_2)
let s_3_2_im = imag(s_3_2)
let s_3_3_re = real(s_3_3)
let s_3_3_im = imag(s_3_3)
wrdata stability_hf.txt s_1_1_re s_1_1_im s_1_3_re s_1_3_im s_3_1_re s_3_1_im s_2_2_re s_2_2_im s_2_3_re s_2_3_im s_3_2_re s_3_2_im s_3_3_re s_3_3_im
.endc
.end
