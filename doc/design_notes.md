# Design notes

Failures met while building Anistak, each with its cause and the fix that went in.

## Negative input resistance at the main input

The first whole-PA AC run at typical showed the main input reflecting more power than it received, with S11 of +11 dB at 25 GHz and the gain peaking at 26 dB. The cause was the 20 ohm rppd in series with the common-base bases. Through the common-base device's falling beta a base resistance appears at the emitter as an inductance (R jw/wT), and a common-emitter device with an inductive collector load shows a negative input conductance through its Miller capacitance. At 28 GHz about 7 mS of negative conductance stood against 3.6 mS of real input conductance. We put a 1 pF cap_cmim on the common-base base inside the branch, after the rppd. The base then looks capacitive, the common-base input turns resistive, and S11 at 28 GHz fell to -21 dB with 15.3 dB of gain. The rppd still isolates the base wire's 30 pH from the array, which was its purpose.

## Reference generator starved

The bench's iref generator, a 1:1 hv PMOS mirror, delivered 380 uA for a 400 uA sink. At 15/0.5 um the PMOS ran 0.8 V of overdrive, so the output device sat at the edge of saturation with the pin 0.84 V below vcc. Its width now scales with its current (60 um at 400 uA), which gives about 0.25 V of overdrive and 399 uA out.

## Transient time of the DAC

The first aux_dac had a separate 10 kohm rppd under each of 25 npn13G2 units. A 6 ns tone run took 19.7 s, of which the DAC took 11 s although it carries no RF. The degeneration now sits one resistor a bit group (150 mV), the reference is four Nx=2 instances, and the largest bit is four Nx=2 units. The same run takes 11 s, and the group resistors still swamp each switch's on-resistance.

## KLU and AC analysis

With `klu` in the global options an AC sweep of the whole PA returned no data and printed nothing wrong. KLU is set in the transient decks only (`.option klu`), and AC, SP and noise runs use the default solver.
