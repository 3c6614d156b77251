* cascode_divider: cascode base reference at 0.57 of vcc
.subckt cascode_divider vcc cas_main cas_aux gnd

* divider, 6.3 kohm for 0.4 mA
* top 2.7 kohm, bottom 3.6 kohm gives 0.57 of vcc
* Below 0.62 the main common-base device saturates later in the swing, which was most of the
* AM-PM near P1dB; 0.57 still leaves the common-emitter device 0.42 V at rest at ss_cold.
xrtop vcc tap gnd rppd w=1u l=10.28u
xrbottom tap gnd gnd rppd w=1u l=13.68u

* one feed and one decoupling capacitor per branch
* 550 ohm and 2 pF: 1.1 ns, and 2.1 kohm behind each base with the divider (42 mV at 20 uA)
xrfeed_main tap cas_main gnd rppd w=1u l=1.85u
xcdec_main cas_main gnd cap_cmim w=36u l=36u
xrfeed_aux tap cas_aux gnd rppd w=1u l=1.85u
xcdec_aux cas_aux gnd cap_cmim w=36u l=36u
.ends cascode_divider
