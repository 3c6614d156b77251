* input_match: 1:1 input transformer with cap_cmim tuning
* Coil series resistance is wL/12 at 28 GHz, fixed, so Q is 12 there and lower below. With coil_track=1
* an AC analysis below 28 GHz scales it with frequency instead, holding Q at 12.
.subckt input_match rf bias base gnd cp_side=5u cs_side=1u

* transformer, 110 pH windings, k = 0.75
* 110 pH and a 30 fF primary shunt give the least mismatch loss into the 1.4-j20 ohm base at 5 mA
rprimary rf primary r={2*pi*110p/12*((coil_track > 0 && hertz > 0 && hertz < 28e9) ? hertz : 28e9)}
lprimary primary gnd 110p
rsecondary base secondary r={2*pi*110p/12*((coil_track > 0 && hertz > 0 && hertz < 28e9) ? hertz : 28e9)}
lsecondary secondary bias 110p
kinput lprimary lsecondary 0.75

* tuning, side lengths are parameters so the two inputs can be tuned apart
xcprimary rf gnd cap_cmim w={cp_side} l={cp_side}
xcsecondary base gnd cap_cmim w={cs_side} l={cs_side}

* cold end, 2.2 pF holds the secondary's bias end at RF ground
xccold bias gnd cap_cmim w=38u l=38u
.ends input_match
