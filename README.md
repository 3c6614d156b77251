# Anistak

Anistak is a 28 GHz dual-input power amplifier hard macro in IHP SG13G2, one per antenna element of a 5G FR2 phased-array transmitter (band n257, 26.5 to 29.5 GHz). Its aim is AM-PM of 3 degrees or less up to output P1dB without per-element predistortion. A main cascode branch biased near class A and an auxiliary one near class B are driven from separate 50 ohm inputs, the auxiliary input 90 degrees behind the main one. A series-combining transformer adds the two outputs, and an impedance inverter after the auxiliary branch lets the auxiliary current and the branches' phase difference modulate the load that the main branch sees.

```
 in_main ──T1──┬─ branch (main) ───────────────────── T3 primary ── vcc
  bias_mirror ─┘    │ cas_main (30 pH)                T3 secondary ─┐
   iref_main        │                                                ├── out (50 ohm)
                cascode_divider (vcc)                 T4 secondary ─┘
   iref_aux         │ cas_aux (30 pH)
  aux_dac ─ bias_mirror_aux ─┐
 in_aux ───T2──────────┴─ branch (aux) ── inverter C-Lx-C ─ T4 primary ── vcc
   code3..0                                           supply_decap (vcc)
```

## Blocks

Every block is a hand-written SPICE subcircuit in `circuits/`, one a file, with the reason for each size beside the device.

| Cell | Ports | Contents |
|---|---|---|
| branch | out in cas gnd | npn13G2 common-emitter under common-base, six separate Nx=6 instances each, a 33 ohm rppd ballast in each common-emitter base, a 20 ohm rppd and a 1 pF cap_cmim at the common-base bases |
| bias_mirror | iref bias sense vcc gnd | Main beta-helper mirror, two reference instances (ratio 18), rppd and cap_cmim filter with the capacitor on the pin side |
| bias_mirror_aux | iref bias sense vcc gnd | Auxiliary beta-helper mirror, three reference instances (ratio 12), a faster filter |
| aux_dac | iref iout code3 code2 code1 code0 vcc gnd | Four-bit binary-weighted npn13G2 current DAC with one always-on LSB, folded to the auxiliary mirror by an hv PMOS mirror |
| cascode_divider | vcc cas_main cas_aux gnd | rppd divider at 0.57 of vcc, one rppd feed and one cap_cmim for each branch |
| input_match | rf bias base gnd | 1:1 transformer model (110 pH, k = 0.75, Q of 12) with cap_cmim tuning |
| combiner | main aux vcc out gnd | T3 and T4 (199 pH, k = 0.75), the inverter (Z0 = 35 ohm) and tuning, all coils with Q of 12 |
| supply_decap | vcc gnd | 30 pF of cap_cmim, half of it behind 14 ohm to damp the bond-wire resonance |

`circuits/anistak.sp` is the top. It wraps `anistak_core`, which brings out each mirror's output apart from its cold end and each cascode base, so that the loop and kick testbenches probe the very netlist of the top.

## Ports

| Port | Direction | Description |
|---|---|---|
| in_main, in_aux | input | RF inputs, 50 ohm, DC-blocked by their transformers, in_aux 90 degrees behind in_main |
| out | output | RF output into 50 ohm, DC at ground |
| vcc, gnd | supply | 2.375 to 2.625 V, gnd is also the substrate |
| iref_main | input | 400 uA sourced into the pin |
| iref_aux | input | 60 uA sourced into the pin |
| code3..code0 | input | Static auxiliary bias code, 0 or vdig (1.08 to 1.32 V), mid code 8 |

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up and runs on a fresh machine, from the project's root:

    make tt      # the whole PA at typical: one tone, then the 28 GHz compression sweep
    make test    # the measurement code's tests

`make signoff` runs the whole sign-off, as CI does (`.ci/run`). `make combiner-z` prints the combiner's Z matrix against the auxiliary current ratio.

The project needs the sign-off command `signoff` installed on the machine, with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` runs every bench at the corners of `signoff/anistak.limits.toml` and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. What is not met yet stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | the subcircuits and the top |
| benches/ | ngspice testbenches, the shared fixture, and the compression sweep script |
| measure/ | Python measurement code (DFT phase and amplitude, compression figures, loop gain, K and delta, ringing) |
| tests/ | pytest tests of measure/, inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and CPU record |
