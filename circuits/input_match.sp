* input_match: 1:1 input transformer with cap_cmim tuning
.subckt input_match rf bias base gnd cp_side=5u cs_side=1u fq=28e9

* transformer, 110 pH windings, k = 0.75
* 110 pH gave the least mismatch loss into the bare 1.4-j20 ohm common-emitter base
lprimary primary gnd 110p
lsecondary secondary bias 110p
kinput lprimary lsecondary 0.75

* coil loss, wL/12 taken at fq (28 GHz)
* The value is also the coil's DC resistance, and it makes Q fall below fq. The stability
* testbench steps fq band by band below 28 GHz to hold Q at 12 there.
.param rw={2*3.14159265/12}
rprimary rf primary {110p*rw*fq}
rsecondary base secondary {110p*rw*fq}

* tuning, side lengths are parameters so the two inputs can be tuned apart
xcprimary rf gnd cap_cmim w={cp_side} l={cp_side}
xcsecondary base gnd cap_cmim w={cs_side} l={cs_side}

* cold end, 2.2 pF holds the secondary's bias end at RF ground
xccold bias gnd cap_cmim w=38u l=38u
.ends input_match
