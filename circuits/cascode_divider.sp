* cascode_divider: cascode base reference at 0.78 of vcc
.subckt cascode_divider vcc cas_main cas_aux gnd

* divider, 6.3 kohm for 0.4 mA
* top 1.4 kohm, bottom 4.9 kohm gives 0.78 of vcc
* The common-base bases now swing with the collector, so the high tap splits the swing between the
* two devices of each stack. Stepping it from 0.66 to 0.78 took AM-PM at ss_hot and ss_cold from
* 2.3 and 3.1 to 1.8 and 2.6 degrees, and ff_cold from 3.0 to 2.7 (schematic probe runs in the
* design notes).
xrtop vcc tap gnd rppd w=1u l=5.28u
xrbottom tap gnd gnd rppd w=1u l=18.67u

* one feed and one decoupling capacitor per branch
* 550 ohm and 2 pF behind the divider's 1.09 kohm: 1.64 kohm and 3.3 ns at each base. Under drive
* the common-base base current pulls the base down, by 0.1 to 0.36 V at P1dB over the corners in
* stepped-drive runs of a 65 ohm base network.
xrfeed_main tap cas_main gnd rppd w=1u l=1.85u
xcdec_main cas_main gnd cap_cmim w=36u l=36u
xrfeed_aux tap cas_aux gnd rppd w=1u l=1.85u
xcdec_aux cas_aux gnd cap_cmim w=36u l=36u
.ends cascode_divider
