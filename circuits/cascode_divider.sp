* cascode_divider: cascode base reference at 0.62 of vcc
.subckt cascode_divider vcc cas_main cas_aux gnd

* divider, 6.3 kohm for 0.4 mA
* top 2.4 kohm, bottom 3.9 kohm gives 0.62 of vcc
xrtop vcc tap gnd rppd w=1u l=9.1u
xrbottom tap gnd gnd rppd w=1u l=14.9u

* one feed and one decoupling capacitor per branch
* 500 ohm and 2 pF: 1 ns settling, 10 mV drop at 20 uA base current
xrfeed_main tap cas_main gnd rppd w=1u l=1.85u
xcdec_main cas_main gnd cap_cmim w=36u l=36u
xrfeed_aux tap cas_aux gnd rppd w=1u l=1.85u
xcdec_aux cas_aux gnd cap_cmim w=36u l=36u
.ends cascode_divider
