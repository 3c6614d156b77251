* cascode_divider: cascode base reference at 0.82 of vcc
.subckt cascode_divider vcc cas_main cas_aux gnd

* divider, 6.2 kohm for 0.4 mA
* top 1.1 kohm, bottom 5.1 kohm gives 0.82 of vcc
* The common-base bases swing with the collector, so the high tap splits the swing between the two
* devices of each stack. 0.82 rather than 0.78 takes 0.1 V off the common-base Vcb peak at ff_cold,
* where its avalanche current reverses the base current, and it took tt AM-PM at 26.5 GHz from 2.86
* to 2.67 deg and ss_cold at 28 GHz from 2.98 to 2.80 deg (design notes, attempt 3).
xrtop vcc tap gnd rppd w=1u l=4.31u
xrbottom tap gnd gnd rppd w=1u l=19.64u

* one feed and one decoupling capacitor per branch
* 550 ohm and 2 pF behind the divider's 0.92 kohm: 1.47 kohm and 2.9 ns at each base. Under drive
* the common-base base current pulls the base down, by 0.1 to 0.36 V at P1dB over the corners in
* stepped-drive runs of a 65 ohm base network.
xrfeed_main tap cas_main gnd rppd w=1u l=1.85u
xcdec_main cas_main gnd cap_cmim w=36u l=36u
xrfeed_aux tap cas_aux gnd rppd w=1u l=1.85u
xcdec_aux cas_aux gnd cap_cmim w=36u l=36u
.ends cascode_divider
