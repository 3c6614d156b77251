* supply_decap: on-chip vcc decoupling with bond-wire damping
.subckt supply_decap vcc gnd

* direct part, 7.5 pF
xcdirect1 vcc gnd cap_cmim w=50u l=50u
xcdirect2 vcc gnd cap_cmim w=50u l=50u

* damped part, 15 pF behind 12 ohm
* 12 ohm is the characteristic impedance of 3 nH against 22 pF, so the 650 MHz resonance is critically damped
xrdamp vcc damp gnd rppd w=20u l=0.65u
xcdamp1 damp gnd cap_cmim w=50u l=50u
xcdamp2 damp gnd cap_cmim w=50u l=50u
xcdamp3 damp gnd cap_cmim w=50u l=50u
xcdamp4 damp gnd cap_cmim w=50u l=50u
.ends supply_decap
