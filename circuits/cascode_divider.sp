* cascode_divider: cascode base reference at 0.87 of vcc
.subckt cascode_divider vcc cas_main cas_aux gnd

* divider, 6.2 kohm for 0.4 mA
* top 0.81 kohm, bottom 5.42 kohm gives 0.87 of vcc
* The common-base bases swing with the collector, so the high tap splits the swing between the two
* devices of each stack. Each step up from 0.78 took the common-base Vcb peak down at ff_cold, where
* its avalanche current reverses the base current, and AM-PM down at most corners and band edges:
* ss_cold at 28 GHz read 2.93, 2.76 and 2.62 deg at 0.78, 0.82 and 0.85 (design notes, attempts).
* At 0.85 the main common-base base current at ff_cold sat within a few uA of zero and turned negative
* at the top level after the auxiliary mirror's change. 0.87 holds it at +2.3 uA or more.
* The common-emitter collectors rise with it, to a 1.66 V peak at P1dB at ff_cold.
xrtop vcc tap gnd rppd w=1u l=3.13u
xrbottom tap gnd gnd rppd w=1u l=20.82u

* one feed and one decoupling capacitor per branch
* 550 ohm and 2 pF behind the divider's 0.70 kohm: 1.25 kohm and 2.5 ns at each base. Under drive
* the common-base base current pulls the base down, by 0.1 to 0.36 V at P1dB over the corners in
* stepped-drive runs of a 65 ohm base network.
xrfeed_main tap cas_main gnd rppd w=1u l=1.85u
xcdec_main cas_main gnd cap_cmim w=36u l=36u
xrfeed_aux tap cas_aux gnd rppd w=1u l=1.85u
xcdec_aux cas_aux gnd cap_cmim w=36u l=36u
.ends cascode_divider
