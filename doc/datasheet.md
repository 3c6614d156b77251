# Anistak datasheet

Anistak is a 28 GHz dual-input power amplifier hard macro in IHP SG13G2, one per antenna element of a 5G FR2 phased-array transmitter (band n257, 26.5 to 29.5 GHz). It holds AM-PM to 3 degrees or less from 10 dB back-off up to output P1dB without per-element predistortion. Two cascode branches of one npn13G2 cell are driven from separate 50 ohm inputs, the auxiliary input 90 degrees behind the main one. The main branch sits near class A and self-biases into class AB under drive. The auxiliary branch sits near class B, set by a 4-bit current DAC. A series-combining transformer adds both outputs, and an impedance inverter after the auxiliary branch lets the auxiliary current and the branches' phase difference modulate the load that the main branch sees. The auxiliary input network is tuned apart from the main one, so the auxiliary contribution, which grows with drive, holds up the output phase that the main branch loses near P1dB. An offset network (`aux_offset`) ahead of the auxiliary transformer makes the auxiliary base lag by more as frequency rises and gives it less drive toward 29.5 GHz, so the phase difference follows the offset that holds AM-PM across n257 with the sources still 90 degrees apart.

```
 in_main ──T1──┬─ branch (main) ───────────────────── T3 primary ── vcc
  bias_mirror ─┘    │ cas_main                        T3 secondary ─┐
   iref_main        │                                                ├── out (50 ohm)
                cascode_divider (vcc)                 T4 secondary ─┘
   iref_aux         │ cas_aux
  aux_dac ─ bias_mirror_aux ─┐
 in_aux ─aux_offset─T2─┴─ branch (aux) ── inverter C-Lx-C ─ T4 primary ── vcc
   code3..0                                           supply_decap (vcc)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| in_main, in_aux | input | RF inputs, 50 ohm, DC-blocked by their transformers. Drive both with equal available power, in_aux 90 degrees behind in_main |
| out | output | RF output into 50 ohm, DC at ground |
| vcc, gnd | supply | 2.375 to 2.625 V through the package's bond wire, gnd is also the substrate |
| iref_main | input | 400 uA sourced into the pin by the chip's bias generator |
| iref_aux | input | 60 uA sourced into the pin, the DAC's reference (the DAC gives (code + 4)/8 of it) |
| code3..code0 | input | Static auxiliary bias code, 0 or vdig (1.08 to 1.32 V). Mid code is 8 |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vcc | 2.375 to 2.625 V |
| Temperature | -40 to 85 C |
| Frequency | 26.5 to 29.5 GHz (n257) |
| Reference pins | at least 0.35 V below vcc |
| Code pin high level vdig | 1.08 to 1.32 V |
| Input phase offset | in_aux 90 degrees behind in_main |

The sign-off corners are tt (2.5 V, 27 C), ss_hot (2.375 V, 85 C, slow transistors and worst-case passives), ss_cold (2.375 V, -40 C) and ff_cold (2.625 V, -40 C, fast transistors and best-case passives).

## Real-number model

`model/anistak.sv` is a SystemVerilog real-number model of the PA for system simulation. It works on complex envelopes: each RF port is an (I, Q) pair of reals in sqrt(W), so |a|^2 is the available power of a 50 ohm source and |b|^2 the power delivered into the load, and vcc is a real in volts.

| Port | Direction | Description |
|---|---|---|
| in_main_i, in_main_q | input | main input envelope, sqrt(W) |
| in_aux_i, in_aux_q | input | auxiliary input envelope, sqrt(W) |
| vcc | input | supply, V |
| out_i, out_q | output | output envelope, sqrt(W) |

The model takes the drive per input p = (|a_main|^2 + |a_aux|^2)/2 and the phase offset theta = arg(a_aux conj(a_main)). It looks up gain G(p, theta) and phase Phi(p, theta) in AM-AM and AM-PM tables by bilinear interpolation, adds a linear supply-pushing term to each, and returns b = sqrt(G (|a_main|^2 + |a_aux|^2)) exp(j (arg a_main + Phi)). Gain is output power over both inputs' available powers summed, as in the compression figures. Below the lowest table level the lowest level's gain and phase hold, and above the top level its output power and phase hold.

The tables come from `anistak_tables.svh`, which the model bench of the sign-off writes for each corner from one characterisation run of the transistors (extracted drawn cells, schematic passives): eight drive levels from 30 dB below the input P1dB to 1.5 dB above it, the auxiliary phase at -100, -90 and -80 degrees inside each level, and a 0.1 V supply step at three levels. No table is committed, because each one belongs to its corner and run. `measure/model.py` writes the tables, builds the model with its file testbench under Verilator and runs it on envelope files.

## Results

Every figure below comes from the whole sign-off run of `.ci/run` on commit d731b3c in a fresh clone (`build/signoff/anistak`, run 5 of `doc/cpu.md`), unless the row says otherwise. Its circuits are those of 08b37d9, whose sign-off table (`spec/table.md`) matched this run's to the last digit printed apart from the new spread row, and the curves and the band table below come from that run. "Extracted" means that the branch, both mirrors and the DAC were simulated from their extracted layouts (Magic, capacitance only) and the passives, the offset network among them, from the schematic. "Model" means the real-number model built from that run's characterisation at the same corner. The compression figures come from the converged sweep: qco = 0 on every npn13G2 model and trapezoidal integration at 0.75 ps (design notes, "AM-PM against the simulator's time step").

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| Gain, -15 dBm into each input (dB) | 10.11 | 7.09 | 9.55 | 13.33 | 5 or more | extracted |
| Small-signal gain (dB) | 10.27 | 7.39 | 9.70 | 13.39 | 5 or more | extracted |
| Output P1dB (dBm) | 13.84 | 14.75 | 14.44 | 11.19 | 5 or more | extracted |
| AM-PM, P1dB - 10 dB to P1dB, 28 GHz (deg) | 1.97 | 1.49 | 2.14 | 1.23 | 3 or less | extracted |
| AM-PM at 26.5 GHz (deg) | 2.60 | 1.04 | 2.27 | 2.26 | 3 or less (tt binding, others project) | extracted |
| AM-PM at 29.5 GHz (deg) | 1.69 | 2.46 | 2.29 | 1.94 | 3 or less (tt binding, others project) | extracted |
| PAE at P1dB (%) | 17.9 |  |  |  | 10 or more at tt | extracted |
| Peak collector-base voltage at P1dB (V) | 2.17 | 2.23 | 2.00 | 1.76 | 3.8 or less | extracted |
| Least common-base DC base current, P1dB and top level, 28 GHz (uA) | 41.2 | 117.1 | 33.3 | 0.4 | 0 or more (project) | extracted |
| Quiescent power (mW) | 22.4 |  |  |  | 25 or less at tt | extracted |
| Main-to-auxiliary quiescent ratio, spread of 30 mismatch samples (sigma/mean) | 0.110 |  |  |  | 0.15 or less | extracted |
| Main quiescent current, spread of 30 mismatch samples (sigma/mean) | 0.088 |  |  |  | 0.05 or less (project), not met | extracted |
| Ripple attenuation, vcc to either common-emitter base, 1 kHz to 100 MHz (dB) | 44.4 | 43.5 | 45.8 | 46.8 | 40 or more | extracted |
| Rollett K, 1 to 60 GHz, least | 1.63 | 2.27 | 1.81 | 1.07 | above 1 | extracted |
| Rollett K, 60 to 200 GHz, least | 16.9 | 25.7 | 19.1 | 11.0 | | extracted |
| Rollett \|delta\|, 1 to 60 GHz, greatest (at 1 GHz, auxiliary input) | 0.99997 | 0.99996 | 0.99996 | 0.99997 | below 1 | extracted |
| Auxiliary base lag gained from 26.5 to 29.5 GHz (deg/GHz) | 6.59 | 6.40 | 5.64 | 6.93 | 4 or more (project) | extracted |
| Beta-helper phase margin at codes 0, 8, 15 (deg) | 75.1, 71.2, 75.6 | 70.9, 66.7, 72.6 | 80.0, 79.8, 81.7 | 81.0, 78.9, 80.8 | 45 or more | extracted |
| Bias time constant after a 5 % reference step, mid code (ns) | 2.06 | 2.69 | 2.03 | 1.53 | 3 or less (project) | extracted |
| Cascode base ring decay within 200 ps (dB) | 53.9 | 54.7 | 54.5 | 52.8 | 20 or more (project) | extracted |
| Model output P1dB (dBm) | 13.58 | 14.69 | 14.32 | 11.21 | | model |
| Model P1dB against the compression deck (dB) | 0.27 | 0.05 | 0.12 | 0.02 | 0.5 or less | model |
| Model AM-PM to its own P1dB (deg) | 2.02 | 1.40 | 2.27 | 1.27 | 3 or less at tt (project) | model |
| EVM, 64-QAM OFDM at -3 dBm average output (%) | 0.88 | 1.48 | 0.91 | 0.56 | 8 or less at tt (stretch) | model |

Every binding row is met, and so is every project row but the main current's spread over mismatch (below). n257 is held to 3 degrees at every sign-off corner without mismatch. The stretch row of 1 degree of AM-PM at tt is missed (1.97 degrees). The capacitor crossings are not held (open cases below).

AM-PM figures carry two kinds of uncertainty. Half-cap and gear reruns of the two closest cases (design notes) agree within 0.08 degrees: tt at 26.5 GHz reads 2.60, 2.67 and 2.61 degrees with trap at 0.75 ps, trap at 0.375 ps and gear at 0.375 ps, and ss_hot at 29.5 GHz 2.46, 2.38 and 2.44. The grid does more: AM-PM is read from the eight sampled levels, and a phase peak between levels is read low (Q1 of the design review).

### Across n257 at every corner

Small-signal gain, output P1dB, AM-PM and PAE at the band edges and at 28 GHz, from the compression runs of the same sign-off run (extracted):

| Corner | Frequency (GHz) | Small-signal gain (dB) | Output P1dB (dBm) | AM-PM (deg) | PAE at P1dB (%) |
|---|---|---|---|---|---|
| tt | 26.5 | 11.31 | 11.98 | 2.60 | 18.1 |
| tt | 28 | 10.27 | 13.84 | 1.97 | 17.9 |
| tt | 29.5 | 9.31 | 15.06 | 1.69 | 17.6 |
| ss_hot | 26.5 | 8.39 | 14.10 | 1.04 | 18.8 |
| ss_hot | 28 | 7.39 | 14.75 | 1.49 | 17.2 |
| ss_hot | 29.5 | 6.44 | 15.12 | 2.46 | 15.6 |
| ss_cold | 26.5 | 10.70 | 13.27 | 2.27 | 19.5 |
| ss_cold | 28 | 9.70 | 14.44 | 2.14 | 19.1 |
| ss_cold | 29.5 | 8.75 | 15.06 | 2.29 | 18.4 |
| ff_cold | 26.5 | 14.52 | 9.77 | 2.26 | 17.2 |
| ff_cold | 28 | 13.39 | 11.19 | 1.23 | 16.3 |
| ff_cold | 29.5 | 12.41 | 12.71 | 1.94 | 16.0 |

### Auxiliary offset

Phase of the auxiliary common-emitter base against the main one, with the sources at 0 and -90 degrees, and the ratio of their amplitudes, from the `base_phase` bench of the same run (small signal, extracted):

| Corner | Phase at 26.5 / 28 / 29.5 GHz (deg) | Ratio at 26.5 / 28 / 29.5 GHz (dB) |
|---|---|---|
| tt | -43.0 / -53.5 / -62.8 | 2.10 / 2.66 / 2.79 |
| ss_hot | -53.3 / -63.8 / -72.5 | 2.53 / 2.83 / 2.74 |
| ss_cold | -54.7 / -64.1 / -71.7 | 2.19 / 2.37 / 2.28 |
| ff_cold | -33.0 / -44.2 / -53.8 | 1.82 / 2.48 / 2.72 |

### Over mismatch

AM-PM on fixed-seed mismatch samples (the kit's mismatch sections, seeds 1 to 20 at tt and 1 to 10 at ss_hot), from `make mismatch` on commit 3032069 at tt and 665a792 at ss_hot, whose circuits are the same (`doc/mismatch.md`, extracted, mid code, untrimmed):

| Corner | Frequency (GHz) | Without mismatch (deg) | Median (deg) | Worst (deg) | Samples above 3 deg |
|---|---|---|---|---|---|
| tt | 26.5 | 2.60 | 2.96 | 4.93 | 10 of 20 |
| tt | 28 | 1.97 | 2.17 | 3.35 | 2 of 20 |
| tt | 29.5 | 1.69 | 1.89 | 2.55 | 0 of 20 |
| ss_hot | 29.5 | 2.46 | 2.37 | 3.05 | 1 of 10 |

The main quiescent current spreads by 8.8 % (sigma/mean over the sign-off's 30 samples, 5.52 to 7.99 mA around 7.11 mA), and 9.4 % over the 20 samples above, against the project's 5 %. AM-PM at 26.5 GHz falls by about 1.3 deg for each mA of main current, so the parts with the least main current miss. The main-to-auxiliary ratio spreads by 11.0 %, within the specification's 15 %.

## Curves

The plots are drawn by `doc/plots.py` (`make datasheet`) from the files of the runs they name, and the layout pictures of the drawn cells by `make layout-pictures` (README, "Drawn cells").

Gain, PAE and output phase against output power at 28 GHz, one line per corner, from the compression runs of the sign-off run above (extracted):

![compression](datasheet_compression.png)

Small-signal gain and AM-PM across n257 at tt, from seven compression runs of `make band` on the circuits of 08b37d9 (extracted):

![band](datasheet_band.png)

| Frequency (GHz) | 26.5 | 27.0 | 27.5 | 28.0 | 28.5 | 29.0 | 29.5 |
|---|---|---|---|---|---|---|---|
| Small-signal gain (dB) | 11.31 | 10.95 | 10.60 | 10.27 | 9.94 | 9.62 | 9.31 |
| Output P1dB (dBm) | 11.98 | 12.66 | 13.29 | 13.84 | 14.34 | 14.73 | 15.06 |
| AM-PM (deg) | 2.60 | 2.30 | 2.10 | 1.97 | 1.86 | 1.79 | 1.69 |
| PAE at P1dB (%) | 18.1 | 18.0 | 18.0 | 17.9 | 17.8 | 17.7 | 17.6 |

The 4-symbol OFDM record through the model of tt (model): spectrum of the input and the output, and the output constellation after the best-fit complex gain:

![ofdm](datasheet_ofdm.png)

## Peak device voltages

The compression bench prints, for each of the four devices, the peak collector-base and collector-emitter voltage, the peak reverse base-emitter voltage and the DC base current at P1dB and at its top level (1.5 dB past the pre-scan's P1dB), at 28 GHz, from the same run (extracted). The ratings are those of the process specification, section 3.1: BVcbo 3.8 V, BVceo 1.4 V (open base), BVebo 1.0 V. The kit's model card also flags vce_max = 1.6 V.

| Corner | Device | Vcb at P1dB / top (V) | Vce at P1dB / top (V) | Reverse Vbe at P1dB / top (V) | DC base current at P1dB / top (uA) |
|---|---|---|---|---|---|
| tt | main common-emitter | 0.80 / 0.83 | 1.53 / 1.56 | -0.57 / -0.53 | 54.5 / 69.3 |
| tt | main common-base | 2.17 / 2.44 | 2.92 / 3.20 | -0.69 / -0.67 | 82.4 / 90.7 |
| tt | aux common-emitter | 0.80 / 0.81 | 1.42 / 1.42 | -0.45 / -0.40 | 31.8 / 43.0 |
| tt | aux common-base | 1.41 / 1.66 | 2.22 / 2.49 | -0.67 / -0.65 | 41.2 / 67.5 |
| ss_hot | main common-emitter | 0.64 / 0.70 | 1.26 / 1.30 | -0.40 / -0.32 | 203.2 / 304.7 |
| ss_hot | main common-base | 2.23 / 2.44 | 2.99 / 3.22 | -0.61 / -0.59 | 145.3 / 132.4 |
| ss_hot | aux common-emitter | 0.71 / 0.77 | 1.20 / 1.22 | -0.25 / -0.15 | 113.0 / 172.8 |
| ss_hot | aux common-base | 1.58 / 1.83 | 2.39 / 2.67 | -0.59 / -0.56 | 117.1 / 147.2 |
| ss_cold | main common-emitter | 0.54 / 0.56 | 1.31 / 1.32 | -0.60 / -0.56 | 57.9 / 74.3 |
| ss_cold | main common-base | 2.00 / 2.19 | 2.86 / 3.06 | -0.76 / -0.74 | 75.7 / 70.9 |
| ss_cold | aux common-emitter | 0.56 / 0.57 | 1.24 / 1.23 | -0.50 / -0.45 | 36.2 / 46.7 |
| ss_cold | aux common-base | 1.35 / 1.58 | 2.26 / 2.50 | -0.74 / -0.73 | 33.3 / 66.4 |
| ff_cold | main common-emitter | 0.82 / 0.87 | 1.63 / 1.68 | -0.75 / -0.73 | 7.5 / 9.2 |
| ff_cold | main common-base | 1.76 / 1.93 | 2.55 / 2.72 | -0.78 / -0.77 | 1.2 / 0.4 |
| ff_cold | aux common-emitter | 0.78 / 0.81 | 1.52 / 1.55 | -0.66 / -0.63 | 4.1 / 5.6 |
| ff_cold | aux common-base | 1.10 / 1.24 | 1.88 / 2.07 | -0.76 / -0.75 | 1.5 / 1.6 |

Every Vcb stays under BVcbo, which is the rating that the specification binds. No base-emitter junction is reverse biased (every reverse peak is negative). The common-base devices see up to 3.22 V collector to emitter, and the main common-emitter device 1.53 V at tt and 1.63 V at ff_cold at P1dB (1.68 V at the top level), above the open-base BVceo and, at ff_cold, above the model card's 1.6 V. Neither base is open: the common-emitter base sits on the beta helper through the input transformer, and the common-base base on 100 ohm to a decoupled tap, so the breakdown that applies lies between BVceo and BVcbo. The common-base base current shows where that holds: it stays positive at every corner at 28 GHz, and at ff_cold, where beta is near 2000 and the forward base current only a few uA, the avalanche current of the common-base devices nearly cancels it (+1.2 and +1.5 uA at P1dB, main and auxiliary) and reverses it off the grid's frequencies (-18.5 uA at 29.5 GHz). These cases are open in the design review (C2, W5).

## Area

signoff measures each drawn cell's layout (`area_um2` of the cell configurations in the same run):

| Cell | Size (um) | Area (um2) | Instances |
|---|---|---|---|
| branch | 100.7 x 37.0 | 3722 | 2 |
| bias_mirror | 56.7 x 62.5 | 3542 | 1 |
| bias_mirror_aux | 47.3 x 50.3 | 2380 | 1 |
| aux_dac | 148.5 x 34.8 | 5174 | 1 |
| drawn core | | 18540 | |

The macro is not drawn as one cell yet. Its passives add about 21200 um2 of cap_cmim (the supply decoupling alone is 15000 um2, the offset network and the retuned T2 about 430 um2) and six coils (T1 to T4, the inverter coil and the offset network's coil). Taking about 100 x 100 um for each coil on the top metals, an estimate and not a layout, the macro comes to about 100000 um2 before routing, or about 0.13 mm2 with 30 % for wiring and spacing.

## Open cases

The design review (`doc/design_review.rst`) keeps every case with its status. The ones an integrator should know:

- The offset network is tuned with cap_cmim, so a capacitor corner that does not pair with the transistor corner as the sign-off corners do moves AM-PM over 3 degrees. In the crossing runs (`doc/crossings.md`) fast transistors with wcs capacitors read 5.90 and 5.62 degrees at 26.5 and 29.5 GHz and slow transistors with bcs capacitors 3.97 degrees at 29.5 GHz. The review of the network read 5.41 degrees at 28 GHz at the first of these, 4.09 degrees at 26.5 GHz at tt transistors with wcs capacitors, and 3.81 degrees at 26.5 GHz at the ff_hot crossing (Z1, Z2, X1). The specification's corners are met.
- The common-base DC base current holds the project's row at 28 GHz with 0.4 uA to spare at ff_cold, and it reverses there off the grid's frequencies (-0.8 uA at 27.25 GHz, -18.5 uA at 29.5 GHz), where avalanche outweighs a forward base current of a few uA (W5, Z4).
- The main common-emitter device sees up to 1.63 V collector to emitter at P1dB at ff_cold, against the open-base BVceo of 1.4 V and the model card's 1.6 V (C2).
- Rollett |delta| of the auxiliary input pair reaches 0.99997 at 1 GHz at ff_cold, because the offset network's series capacitor reflects almost all of that port there. It is under 1 because both ports are passive at 1 GHz, with K of 6 or more.
- AM-PM is read from eight sampled levels, and a phase peak between two of them is read low (Q1).
- AM-PM is not held over mismatch at 26.5 GHz: half of 20 samples at tt read above 3 degrees (worst 4.93), because AM-PM follows the main quiescent current, which the kit's HBT mismatch spreads by 8.8 % (Y7, design notes "Main bias over mismatch"). Holding it needs a main bias that spreads less than the 25 mW of quiescent power allows with this mirror, and more room at 26.5 GHz.
- Rollett K is checked at the quiescent bias only, not at the bias currents of a driven stage (C4).
