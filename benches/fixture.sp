* Shared bench fixture: supply bond wire, reference-current generator, code drivers

* supply bond wire: pi of 50 fF, 3 nH with 1.9 ohm (Q of 10 at 1 GHz), 50 fF
.subckt bondwire supply chip
cpad_supply supply 0 50f
lbond supply bond_mid 3n
rbond bond_mid chip 1.9
cpad_chip chip 0 50f
.ends bondwire

* chip bias generator: hv PMOS 1:1 mirror on vcc fed by an ideal sink
* width scales with the current for about 0.25 V of overdrive, so the output stays saturated
* with the pin 0.35 V below vcc
.subckt iref_generator vcc out current=400u
.param width={current*0.4}
xmdiode gate gate vcc vcc sg13_hv_pmos w={width} l=0.5u ng=10 as={width*0.3u} ad={width*0.3u} ps={2*width+6u} pd={2*width+6u}
xmout out gate vcc vcc sg13_hv_pmos w={width} l=0.5u ng=10 as={width*0.3u} ad={width*0.3u} ps={2*width+6u} pd={2*width+6u}
isink gate 0 dc {current}
.ends iref_generator

* static DAC code driven from the chip's logic supply through 1 kohm
.subckt code_driver code3 code2 code1 code0 level=1.2 code=8
vbit3 drive3 0 dc {level*(floor(code/8) - 2*floor(code/16))}
vbit2 drive2 0 dc {level*(floor(code/4) - 2*floor(code/8))}
vbit1 drive1 0 dc {level*(floor(code/2) - 2*floor(code/4))}
vbit0 drive0 0 dc {level*(code - 2*floor(code/2))}
rdrive3 drive3 code3 1k
rdrive2 drive2 code2 1k
rdrive1 drive1 code1 1k
rdrive0 drive0 code0 1k
.ends code_driver

* everything a whole-PA bench puts around the macro but its RF ports
.subckt harness supply vcc_pin iref_main iref_aux code3 code2 code1 code0 level=1.2 code=8
xbond supply vcc bondwire
vmeas_vcc vcc vcc_pin dc 0
xgen_main vcc iref_main_src iref_generator current=400u
vmeas_iref_main iref_main_src iref_main dc 0
xgen_aux vcc iref_aux_src iref_generator current=60u
vmeas_iref_aux iref_aux_src iref_aux dc 0
xcode code3 code2 code1 code0 code_driver level={level} code={code}
.ends harness
