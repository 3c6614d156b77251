# Anistak

Anistak is a 28 GHz dual-input power amplifier hard macro in IHP SG13G2, one per antenna element of a 5G FR2 phased-array transmitter (band n257, 26.5 to 29.5 GHz). Its aim is AM-PM of 3 degrees or less up to output P1dB without per-element predistortion. A main cascode branch biased near class A and an auxiliary one near class B are driven from separate 50 ohm inputs, the auxiliary input 90 degrees behind the main one. A series-combining transformer adds the two outputs, and an impedance inverter after the auxiliary branch lets the auxiliary current and the branches' phase difference modulate the load that the main branch sees.

```
 in_main ──T1──┬─ branch (main) ───────────────────── T3 primary ── vcc
  bias_mirror ─┘    │ cas_main (30 pH)                T3 secondary ─┐
   iref_main        │                                                ├── out (50 ohm)
                cascode_divider (vcc)                 T4 secondary ─┘
   iref_aux         │ cas_aux (30 pH)
  aux_dac ─ bias_mirror_aux ─┐
 in_aux ─aux_offset─T2─┴─ branch (aux) ── inverter C-Lx-C ─ T4 primary ── vcc
   code3..0                                           supply_decap (vcc)
```

## Blocks

Every block is a hand-written SPICE subcircuit in `circuits/`, one a file, with the reason for each size beside the device. The four drawn cells come from one KLayout script, `layout/draw.py`, which places the kit's PCells (one module a cell in `layout/`).

| Cell | Ports | Contents |
|---|---|---|
| branch | out in cas gnd | npn13G2 common-emitter under common-base, six separate Nx=6 instances each, a 33 ohm rppd ballast in each common-emitter base, a 100 ohm rppd and a 0.49 pF cap_cmim at the common-base bases, so the common-base base swings with the collector. Main and auxiliary use this cell. Drawn |
| bias_mirror | iref bias sense vcc gnd | Main beta-helper mirror, two reference instances (ratio 18) between end dummies, rppd and cap_cmim filter with the capacitor on the pin side. Drawn |
| bias_mirror_aux | iref bias sense vcc gnd | Auxiliary beta-helper mirror, four reference instances (ratio 9) between end dummies, a faster filter. Drawn |
| aux_dac | iref iout code3 code2 code1 code0 vcc gnd | Four-bit binary-weighted npn13G2 current DAC with four always-on LSB in a common-centroid row, (code + 4)/8 of the reference, folded to the auxiliary mirror by an npn13G2 cascode and an hv PMOS mirror. Drawn |
| cascode_divider | vcc cas_main cas_aux gnd | rppd divider at 0.87 of vcc, one rppd feed and one cap_cmim for each branch |
| input_match | rf bias base gnd | 1:1 transformer model (110 pH, k = 0.75, Q of 12) with cap_cmim tuning, 7 um and 7 um on the main input, 13.1 um and 8 um on the auxiliary one |
| aux_offset | in out gnd | 0.29 pF series cap_cmim and 130 pH shunt coil (Q of 12) ahead of the auxiliary input transformer, so the auxiliary base lags by more as frequency rises and gets less drive toward 29.5 GHz |
| combiner | main aux vcc out gnd | T3 (210 pH primary, 500 pH secondary) and T4 (199 pH), k = 0.75, the inverter (Z0 = 35 ohm) and tuning, all coils with Q of 12 |
| supply_decap | vcc gnd | 22.5 pF of cap_cmim, two thirds of it behind 12 ohm to damp the bond-wire resonance |

`circuits/anistak.sp` is the top. It wraps `anistak_core`, which brings out each mirror's output apart from its cold end and each cascode base, so that the loop and kick testbenches probe the very netlist of the top.

## Ports

| Port | Direction | Description |
|---|---|---|
| in_main, in_aux | input | RF inputs, 50 ohm, DC-blocked by their transformers, in_aux 90 degrees behind in_main |
| out | output | RF output into 50 ohm, DC at ground |
| vcc, gnd | supply | 2.375 to 2.625 V, gnd is also the substrate |
| iref_main | input | 400 uA sourced into the pin. The ripple figures include the benches' reference generator, a 1:1 hv PMOS mirror on vcc (0.4 um of width per uA, L 0.5 um). A generator whose current follows vcc more closely lowers them, and can take them under 40 dB. |
| iref_aux | input | 60 uA sourced into the pin. The ripple figures include the benches' reference generator, a 1:1 hv PMOS mirror on vcc (0.4 um of width per uA, L 0.5 um). A generator whose current follows vcc more closely lowers them, and can take them under 40 dB. |
| code3..code0 | input | Static auxiliary bias code, 0 or vdig (1.08 to 1.32 V), mid code 8 |

## Results

The datasheet (`doc/datasheet.md`) gives every figure per corner, the band edges at every corner, the DAC codes and the trimmed mode, the driven-stability figures, the curves, the peak device voltages, the area and the model. The table is the `spec/table.md` that signoff wrote for the whole sign-off run of `.ci/run` in a fresh clone of commit c775f08 on 2026-12-22 (`build/signoff/anistak/spec/table.md`), over the corners tt, ss_hot, ss_cold and ff_cold. Every row of the specification is met in that run, and every project row but the main quiescent current's spread over mismatch (10.5 % against 5 %), which stands in `signoff/pending` with three recorded attempts (design notes, "Main bias over mismatch"), so the verdict of the whole PA is SIGNOFF OPEN. The branch, both mirrors and the DAC are simulated from their extracted layouts (Magic, capacitance only), and the input networks, the offset network, divider, combiner and decoupling from the schematic, with lumped coil models. signoff labels a row "on the schematic" whenever any cell of its run is a schematic, so here that label covers both. The rows on the model (model P1dB against the transistors, EVM and the model's AM-PM) come from the real-number model built from that run's characterisation at the same corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole PA on transistors amplifies a 28 GHz tone, -15 dBm into each input, typical | at least 5 | 10.136 | dB | tt freq=28000000000.0 | 10.136 | 10.136 | met on the schematic |
| Whole PA on transistors amplifies a 28 GHz tone, -15 dBm into each input, every corner | at least 5 | 7.1188 | dB | ss_hot freq=28000000000.0 | 7.1188 | 13.351 | met on the schematic |
| Small-signal gain at 28 GHz, output over both input powers summed | at least 5 | 7.4173 | dB | ss_hot freq=28000000000.0 | 7.4173 | 13.414 | met on the schematic |
| Output P1dB at 28 GHz | at least 5 | 10.828 | dBm | ff_cold freq=28000000000.0 | 10.828 | 14.738 | met on the schematic |
| AM-PM from 10 dB back-off to P1dB at 28 GHz | at most 3 | 2.2228 | deg | ss_cold freq=28000000000.0 | 1.085 | 2.2228 | met on the schematic |
| AM-PM from 10 dB back-off to P1dB at 26.5 and 29.5 GHz, typical | at most 3 | 2.5487 | deg | tt freq=26500000000.0 | 1.6879 | 2.5487 | met on the schematic |
| PAE at P1dB, 28 GHz, typical | at least 10 | 17.32 | % | tt freq=28000000000.0 | 17.32 | 17.32 | met on the schematic |
| Peak collector-base voltage of any npn13G2 at P1dB (process specification BVcbo minimum) | at most 3.8 | 2.2165 | V | ss_hot freq=28000000000.0 | 1.6622 | 2.2165 | met on the schematic |
| AM-PM to P1dB at 28 GHz, typical (stretch) | at most 1 | 1.8691 | deg | tt freq=28000000000.0 | 1.8691 | 1.8691 | missed on the schematic (stretch) |
| Quiescent power from VCC, reference currents included, typical | at most 25 | 22.747 | mW | tt | 22.747 | 22.747 | met on the schematic |
| Main-to-auxiliary quiescent current ratio, spread over 30 fixed-seed mismatch samples (sigma/mean) | at most 0.15 | 0.12541 |  | tt, sigma/mean of 30 samples | 0.12541 | 0.12541 | met on the schematic |
| Ripple from VCC to either common-emitter base, 1 kHz to 100 MHz, worst of both | at least 40 | 43.329 | dB | ss_hot | 43.329 | 46.674 | met on the schematic |
| Phase margin of the beta-helper loop, worse of the two mirrors | at least 45 | 62.933 | deg | ss_hot | 62.933 | 72.797 | met on the schematic |
| Rollett K, 1 to 60 GHz, each input to the output, the other input in 50 ohm, least value | at least 1 | 1.0683 |  | ff_cold | 1.0683 | 2.2587 | met on the schematic |
| Rollett \|delta\|, 1 to 60 GHz, each input to the output, greatest value | at most 1 | 0.99997 |  | ff_cold | 0.99996 | 0.99997 | met on the schematic |
| Output P1dB of the model against the transistors at the same corner, absolute difference | at most 0.5 | 0.34476 | dB | tt | 0.0033103 | 0.34476 | met on the schematic |
| EVM of a 100 MHz 64-QAM OFDM record at -3 dBm average output, model (stretch) | at most 8 | 0.83621 | % | tt | 0.83621 | 0.83621 | met on the schematic (stretch) |
| AM-PM from 10 dB back-off to P1dB at 26.5 and 29.5 GHz, slow and fast corners | at most 3 | 2.3521 | deg | ss_hot freq=29500000000.0 | 0.97529 | 2.3521 | met on the schematic |
| DC base current of the common-base devices at P1dB and at the top sweep level, 28 GHz, least of both branches | at least 0 | 2.3211 | uA | ff_cold freq=28000000000.0 | 2.3211 | 129.45 | met on the schematic |
| Main quiescent current, spread over 30 fixed-seed mismatch samples (sigma/mean) | at most 0.05 | 0.10457 |  | tt, sigma/mean of 30 samples | 0.10457 | 0.10457 | missed on the schematic |
| Auxiliary quiescent current at mid code, the bias that the AM-PM rows hold | at least 0.7, at most 0.9 | 0.7742 | mA | ss_cold | 0.7742 | 0.81055 | met on the schematic |
| Lag of the auxiliary common-emitter base against the main one gained from 26.5 to 29.5 GHz, small signal | at least 4 | 5.6342 | deg/GHz | ss_cold | 5.6342 | 6.9111 | met on the schematic |
| Cascode base ringing after a 100 uA, 10 ps kick, decay within 200 ps, worse branch | at least 20 | 52.655 | dB | ff_cold | 52.655 | 54.583 | met on the schematic |
| Phase margin of the beta-helper loops at DAC code 0, worse mirror | at least 45 | 59.726 | deg | ss_hot code=0 | 59.726 | 72.372 | met on the schematic |
| Phase margin of the beta-helper loops at DAC code 15, worse mirror | at least 45 | 66.165 | deg | ss_hot code=15 | 66.165 | 71.599 | met on the schematic |
| Bias time constant after a 5 % reference step (to within 1/e of the final change), slower mirror, mid code | at most 3 | 1.6484 | ns | ss_hot | 0.90001 | 1.6484 | met on the schematic |
| Largest output tone 1 to 60 GHz that is no harmonic of the drive, at the sweep levels either side of P1dB and at the top level, after seeded kicks | at most -50 | -69.252 | dBc | ss_cold freq=29500000000.0 | -92.985 | -69.252 | met on the schematic |
| Ripple from VCC to either common-emitter base, 1 kHz to 100 MHz, worst of both, DAC code 0 | at least 40 | 43.33 | dB | ss_hot code=0 | 43.33 | 46.675 | met on the schematic |
| Ripple from VCC to either common-emitter base, 1 kHz to 100 MHz, worst of both, DAC code 15 | at least 40 | 43.329 | dB | ss_hot code=15 | 43.329 | 46.673 | met on the schematic |
| Rollett K, 1 to 60 GHz, each input to the output, the other input in 50 ohm, least value, DAC code 0 | at least 1 | 1.0754 |  | ff_cold code=0 | 1.0754 | 2.2539 | met on the schematic |
| Rollett K, 1 to 60 GHz, each input to the output, the other input in 50 ohm, least value, DAC code 15 | at least 1 | 1.0604 |  | ff_cold code=15 | 1.0604 | 2.2605 | met on the schematic |
| Rollett \|delta\|, 1 to 60 GHz, each input to the output, greatest value, DAC code 0 | at most 1 | 0.99997 |  | ff_cold code=0 | 0.99996 | 0.99997 | met on the schematic |
| Rollett \|delta\|, 1 to 60 GHz, each input to the output, greatest value, DAC code 15 | at most 1 | 0.99997 |  | ff_cold code=15 | 0.99996 | 0.99997 | met on the schematic |
| Bias time constant after a 5 % reference step (to within 1/e of the final change), slower mirror, DAC code 0 | at most 3 | 2.2996 | ns | ss_hot code=0 | 1.375 | 2.2996 | met on the schematic |
| Bias time constant after a 5 % reference step (to within 1/e of the final change), slower mirror, DAC code 15 | at most 3 | 1.6484 | ns | ss_hot code=15 | 0.89999 | 1.6484 | met on the schematic |
| Peak collector-base voltage of any npn13G2 at 28 GHz, DAC code 0, at the first pre-scan level compressed 1 dB held 10 ns (at or above its value at P1dB) | at most 3.8 | 2.3662 | V | tt code=0 freq=28000000000.0 stress=1 | 1.8132 | 2.3662 | met on the schematic |
| Peak collector-base voltage of any npn13G2 at 28 GHz, DAC code 15, at the first pre-scan level compressed 1 dB held 10 ns (at or above its value at P1dB) | at most 3.8 | 2.4121 | V | tt code=15 freq=28000000000.0 stress=1 | 1.8617 | 2.4121 | met on the schematic |
| AM-PM of the real-number model from 10 dB back-off to its own P1dB, 28 GHz, typical | at most 3 | 1.9423 | deg | tt | 1.9423 | 1.9423 | met on the schematic |

The ripple figures include the benches' reference generator, a 1:1 hv PMOS mirror on vcc (0.4 um of width per uA, L 0.5 um). A generator whose current follows vcc more closely lowers them, and can take them under 40 dB. Every AM-PM figure comes from the converged sweep (qco = 0, trapezoidal integration at 0.75 ps, "Transient settings" below). The rows at DAC codes 0 and 15 run the ripple, stability and loop benches as mid code does. Their peak Vcb comes from stress runs of the compression bench (`stress = 1`), which hold the first pre-scan level compressed 1 dB for as long as a sweep level, and so bound the value at P1dB from above (design notes, "Code rows on a stress run"). Every compression run also kicks each sweep level and searches the output for tones that are no harmonic of the drive (row `driven_spur`), and prints K at each branch's average current at P1dB at 28 GHz (design notes, "Stability under drive"). The auxiliary offset network (`aux_offset`) holds AM-PM at 3 degrees or less at 26.5, 28 and 29.5 GHz at every sign-off corner, with the sources at -90 degrees and equal power: the worst case is tt at 26.5 GHz (2.55 degrees), where ss_hot at 29.5 GHz read 3.54 before the network (design notes, "An auxiliary offset that follows frequency"). The capacitor crossings, where the capacitor corner does not pair with the transistor corner as in the sign-off corners, are not held: the crossing runs (`doc/crossings.md`) read up to 5.90 degrees, and the datasheet lists them as open cases. The stretch row ampm_1deg (1.87 degrees at tt) gates nothing, and the stretch row evm (0.84 %, model) is met. The CPU record of the whole run is in `doc/cpu.md`, the crossing corners in `doc/crossings.md`, the offset map in `doc/offset_map.md`, and every design step with its figures in `doc/design_notes.md`.

## Use

Two commands do all the set-up and runs on a fresh machine, from the project's root:

    make tt      # draws the cells, then the whole PA at typical: one tone and the 28 GHz compression sweep
    make test    # the measurement code's tests

`make signoff` runs the sign-off of the whole PA, and `make model` the model bench at typical. CI (`.ci/run`) also draws the cells and signs off each drawn cell's own configuration. `make layout` draws the four cells into `build/gds/`, `make layout-pictures` remakes the pictures below, `make crossings` runs each block's shortest bench at the crossing corners, and the compression sweep at both band edges at the capacitor crossings, and writes `doc/crossings.md`, `make offset-map` runs the compression sweep with the auxiliary source's phase and drive moved at every corner and band edge and writes `doc/offset_map.md` (design notes, "An auxiliary offset that follows frequency"), `make mismatch` runs the compression sweep on 20 fixed-seed mismatch samples at typical at 26.5, 28 and 29.5 GHz and on 10 at ss_hot and 29.5 GHz, with the quiescent bench on the same seeds, and writes `doc/mismatch.md` (design notes, "Main bias over mismatch"), `make trim` runs the compression sweep at DAC codes 0, 4, 8, 12 and 15 at 28 GHz at every corner and at both band edges at tt, picks the code of least AM-PM for each case, runs the model bench at the code picked at tt and 28 GHz, and writes `doc/trim.md`, `make combiner-z` prints the combiner's Z matrix against the auxiliary current ratio, and `make qco-artefact` shows the simulator's epi-charge artefact on one npn13G2 (design notes, "AM-PM against the simulator's time step"). For the datasheet, `make band` runs the compression sweep at seven frequencies across n257 at typical (into `build/band`), `make evm-long RUN=...` runs a 56-symbol OFDM record through the model that a sign-off run characterised at typical, and `make datasheet RUN=... BAND_RUN=...` draws the datasheet's plots from those runs' files (it installs matplotlib).

The project needs the sign-off command `signoff` installed on the machine, with ngspice 45, Verilator 5 for the real-number model, the IHP SG13G2 kit under `$PDK_ROOT`, and a Python with the klayout module (`$PYTHON_EXE`, else `python3`; `.ci/run` installs the klayout package where it is missing) to draw the cells. `.ci/run` installs make, patch and Verilator from the distribution where they are missing. `signoff` runs every bench at the corners of `signoff/anistak.limits.toml` and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. What is not met yet stands in `signoff/pending` with its reason.

## Transient settings

ngspice 45 loads VBIC's extrinsic base-collector epi charge with a false current that grows as the time step shrinks wherever that junction is forward biased, which the cascodes are near P1dB. The stepped decks of the compression and model benches therefore set qco = 0 on every npn13G2 model that ngspice builds, by `altermod` before the analysis, with the names taken from ngspice's own listing of the deck (`benches/staircase.py`), and they integrate trapezoidally with a 0.75 ps step cap. That setting is the coarsest whose AM-PM agrees within 0.1 degrees with 0.1 ps runs (design notes, "AM-PM against the simulator's time step"). The epi_charge bench of the branch's own configuration holds the charge negligible on the extracted branch in DC and AC from 1 to 100 GHz at every corner, and `make qco-artefact` shows the artefact on one device. The tone, stability, ripple, loop and kick benches keep the kit's model card and gear integration, since none of them drives a device into quasi-saturation.

## Model and planted faults

`model/anistak.sv` is a real-number model on complex envelopes: AM-AM and AM-PM tables indexed by the drive and by the phase offset between the two inputs, with a linear supply-pushing term (datasheet, "Real-number model"). The model bench (`benches/model.py`) characterises the transistors at each corner in one stepped transient with the auxiliary phase stepped inside each settled level, writes the tables, builds the model under Verilator and runs a tone sweep and a 100 MHz 64-QAM OFDM record through it. Its reference P1dB comes from the compression bench's own deck at the same corner, never from the characterisation run.

Three circuit faults are planted as patches that signoff applies to a copy. `tests/faults/offset_on_main_input.patch` wires the offset network into the main input instead of the auxiliary one, so the lag that the auxiliary base gains against the main one across n257 falls to -1.51 to 1.97 deg/GHz over the corners, against at least 4 in the row `aux_offset_lag` (scratch runs of the `base_phase` bench on the patched copy). `tests/faults/input_tuning_swapped.patch` swaps the two input transformers' tuning, which lowers the lag that the auxiliary base gains against the main one across n257 to 1.5 to 3.7 deg/GHz over the corners, against at least 4 in the row `aux_offset_lag` (scratch runs of the `base_phase` bench). `tests/faults/dac_bus_reversed.patch` wires the DAC's code pins in reverse bit order, so mid code reaches the DAC as code 1 and the auxiliary quiescent current falls to 0.342 mA at tt, against at least 0.7 mA in the row `iq_aux_mid` (`quiescent` bench at code 1, extracted cells).

## Drawn cells

The branch, both mirrors and the DAC are drawn with the kit's PCells by `layout/draw.py`, and CI draws them from source before the sign-off. Each has its own configuration of kind analog (`signoff/branch.toml`, `bias_mirror.toml`, `bias_mirror_aux.toml`, `aux_dac.toml`) with zero DRC errors, an LVS match and rows simulated on its extracted netlist at the four corners, and the sign-off of the whole PA simulates the same extracted netlists. The transformers, coils, divider, input networks and decoupling stay on the schematic. The layout fault (`tests/faults/bias_mirror_base_via.patch`, a Via1 row left out on the main mirror's reference bases) is caught by LVS. signoff's drc shows no pair of the kit's rule Mn.e (0.24 um of space beside a Metal2 to Metal5 line wider than 0.39 um, over a run of more than 1.0 um), even where one is drawn, so `tests/test_layout_spacing.py` checks that rule on the four drawn cells, and finds each pair of a planted 0.235 um gap beside the mirrors' emitter pads (`tests/cases/wide_metal_space_gap.patch`).

| Cell | Size (um) | Area (um2) | Row of its own configuration |
|---|---|---|---|
| branch | 100.7 x 37.0 | 3722 | operating power gain at 28 GHz into the combiner's collector load, at least 11.5 dB, and the epi-charge rows: qco = 0 moves the branch's transfers from 1 to 100 GHz by at most 0.01 dB and 0.05 degrees and its DC current by at most 0.1 % at quasi-saturated bias |
| bias_mirror | 56.7 x 62.5 | 3542 | output over reference current, 16.2 to 19.8 |
| bias_mirror_aux | 54.0 x 26.5 | 1433 | output over reference current, 8.1 to 9.9 |
| aux_dac | 161.8 x 34.8 | 5637 | output error against (code + 4)/8 of the reference at every code, at most 0.5 LSB |

![branch](doc/layout_branch.png)
![bias_mirror](doc/layout_bias_mirror.png)
![bias_mirror_aux](doc/layout_bias_mirror_aux.png)
![aux_dac](doc/layout_aux_dac.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | the subcircuits and the top |
| layout/ | the KLayout script that draws the four cells, and the picture script |
| benches/ | ngspice testbenches, the shared fixture, the stepped sweep and characterisation decks, and the compression and model bench scripts |
| model/ | the real-number SystemVerilog model and its file testbench |
| measure/ | Python measurement code (DFT phase and amplitude, compression figures, tones that are no harmonic of the drive, loop gain, K and delta, ringing, model tables and Verilator runs, OFDM record and EVM) |
| tests/ | pytest tests of measure/, the bench schedules and rule Mn.e on the drawn cells, inputs in tests/cases/, the planted layout and circuit faults in tests/faults/ |
| signoff/ | the configurations of the whole PA and of each drawn cell, their shared corners and the crossing corners in signoff/include/, the locked limits and the pending list |
| doc/ | datasheet and its plot script, design review, design notes, crossing runs, CPU record and the layout pictures |
