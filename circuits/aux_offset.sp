* aux_offset: series capacitor and shunt coil ahead of the auxiliary input transformer
.subckt aux_offset in out gnd fq=28e9

* series cap_cmim, 0.29 pF (20 ohm at 28 GHz)
* It leads the auxiliary path at mid-band by about as much as the tank below lags there, so the
* offset at 28 GHz stays near the one of least AM-PM while the slope comes from the tank.
xcseries in out cap_cmim w=13.8u l=13.8u

* shunt coil, 130 pH with its Q of 12 taken at fq
* With T2's 0.26 pF primary capacitor it is a low-Q tank near 27.5 GHz, so the auxiliary base lags
* the main one by 6.6 deg/GHz across n257 and gets less drive toward 29.5 GHz, as the offset map
* asks (design notes, "An auxiliary offset that follows frequency").
lshunt out shunt_mid 130p
rshunt shunt_mid gnd {130p*2*3.14159265/12*fq}
.ends aux_offset
