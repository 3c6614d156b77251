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
| iref_main | input | 400 uA sourced into the pin by the chip's bias generator. The ripple figures include the benches' reference generator, a 1:1 hv PMOS mirror on vcc (0.4 um of width per uA, L 0.5 um). A generator whose current follows vcc more closely lowers them, and can take them under 40 dB. |
| iref_aux | input | 60 uA sourced into the pin, the DAC's reference (the DAC gives (code + 4)/8 of it). The ripple figures include the benches' reference generator, a 1:1 hv PMOS mirror on vcc (0.4 um of width per uA, L 0.5 um). A generator whose current follows vcc more closely lowers them, and can take them under 40 dB. |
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
| Input drive | up to 1.5 dB past the corner's input P1dB (the compression sweep's top level) |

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

The tables come from `anistak_tables.svh`, which the model bench of the sign-off writes for each corner from one characterisation run of the transistors (extracted drawn cells, schematic passives): eight drive levels, at 30, 20, 12, 6, 3 and 1 dB below the input P1dB, at it and 1.5 dB above it, the auxiliary phase at -100, -90 and -80 degrees inside each level, and a 0.1 V supply step at three levels. No table is committed, because each one belongs to its corner and run. `measure/model.py` writes the tables, builds the model with its file testbench under Verilator and runs it on envelope files.

## Results

Every figure below comes from the whole sign-off run of `.ci/run` on commit c775f08 in a fresh clone (`build/signoff/anistak`, run 7 of `doc/cpu.md`), unless the row says otherwise. "Extracted" means that the branch, both mirrors and the DAC were simulated from their extracted layouts (Magic, capacitance only) and the passives, the offset network among them, from the schematic. "Model" means the real-number model built from that run's characterisation at the same corner. The compression figures come from the converged sweep: qco = 0 on every npn13G2 model and trapezoidal integration at 0.75 ps (design notes, "AM-PM against the simulator's time step"). The DAC is at mid code unless the row names a code.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| Gain, -15 dBm into each input (dB) | 10.14 | 7.12 | 9.58 | 13.35 | 5 or more | extracted |
| Small-signal gain (dB) | 10.29 | 7.42 | 9.72 | 13.41 | 5 or more | extracted |
| Output P1dB (dBm) | 13.56 | 14.74 | 14.28 | 10.83 | 5 or more | extracted |
| AM-PM, P1dB - 10 dB to P1dB, 28 GHz (deg) | 1.87 | 1.33 | 2.22 | 1.09 | 3 or less | extracted |
| AM-PM at 26.5 GHz (deg) | 2.55 | 0.98 | 2.23 | 2.21 | 3 or less (tt binding, others project) | extracted |
| AM-PM at 29.5 GHz (deg) | 1.69 | 2.35 | 2.15 | 1.84 | 3 or less (tt binding, others project) | extracted |
| PAE at P1dB (%) | 17.3 |  |  |  | 10 or more at tt | extracted |
| Peak collector-base voltage at P1dB (V) | 2.08 | 2.22 | 1.94 | 1.66 | 3.8 or less | extracted |
| Peak collector-base voltage past P1dB at code 0 / code 15, 28 GHz (V) | 2.37 / 2.41 | 2.27 / 2.31 | 1.98 / 2.02 | 1.81 / 1.86 | 3.8 or less (project) | extracted |
| Least common-base DC base current, P1dB and top level, 28 GHz (uA) | 41.1 | 129.5 | 41.7 | 2.3 | 0 or more (project) | extracted |
| Largest tone that is no harmonic, 1 to 60 GHz, levels either side of P1dB and top level, 26.5 / 28 / 29.5 GHz (dBc) | -85.4 / -77.7 / -70.1 | -89.0 / -88.7 / -88.2 | -75.6 / -79.6 / -69.3 | -93.0 / -79.0 / -70.7 | -50 or less (project) | extracted |
| Quiescent power (mW) | 22.7 |  |  |  | 25 or less at tt | extracted |
| Auxiliary quiescent current at mid code (mA) | 0.806 | 0.796 | 0.774 | 0.811 | 0.7 to 0.9 (project) | extracted |
| Main-to-auxiliary quiescent ratio, spread of 30 mismatch samples (sigma/mean) | 0.125 |  |  |  | 0.15 or less | extracted |
| Main quiescent current, spread of 30 mismatch samples (sigma/mean) | 0.105 |  |  |  | 0.05 or less (project), not met | extracted |
| Ripple attenuation, vcc to either common-emitter base, 1 kHz to 100 MHz, codes 0, 8, 15 (dB). The ripple figures include the benches' reference generator, a 1:1 hv PMOS mirror on vcc (0.4 um of width per uA, L 0.5 um). A generator whose current follows vcc more closely lowers them, and can take them under 40 dB. | 44.3, 44.3, 44.3 | 43.3, 43.3, 43.3 | 45.7, 45.7, 45.4 | 46.7, 46.7, 46.7 | 40 or more (code 8 binding, codes 0 and 15 project) | extracted |
| Rollett K, 1 to 60 GHz, least, codes 0, 8, 15 | 1.63, 1.62, 1.62 | 2.25, 2.26, 2.26 | 1.79, 1.80, 1.79 | 1.08, 1.07, 1.06 | above 1 (code 8 binding, codes 0 and 15 project) | extracted |
| Rollett K, 60 to 200 GHz, least | 16.9 | 25.7 | 19.0 | 11.0 | | extracted |
| Rollett \|delta\|, 1 to 60 GHz, greatest (at 1 GHz, auxiliary input), every code | 0.99997 | 0.99996 | 0.99996 | 0.99997 | below 1 | extracted |
| Rollett K at the average currents of P1dB, 28 GHz, least | 1.23 | 1.86 | 1.37 | 0.81 | printed | extracted |
| Auxiliary base lag gained from 26.5 to 29.5 GHz (deg/GHz) | 6.57 | 6.39 | 5.63 | 6.91 | 4 or more (project) | extracted |
| Beta-helper phase margin at codes 0, 8, 15 (deg) | 64.8, 67.6, 69.3 | 59.7, 62.9, 66.2 | 71.4, 72.7, 71.6 | 72.4, 72.8, 71.6 | 45 or more | extracted |
| Bias time constant after a 5 % reference step, codes 0, 8, 15 (ns) | 1.80, 1.27, 1.27 | 2.30, 1.65, 1.65 | 1.76, 1.30, 1.30 | 1.38, 0.90, 0.90 | 3 or less (project) | extracted |
| Cascode base ring decay within 200 ps (dB) | 53.8 | 54.6 | 54.4 | 52.7 | 20 or more (project) | extracted |
| Model output P1dB (dBm) | 13.21 | 14.68 | 14.05 | 10.83 | | model |
| Model P1dB against the compression deck (dB) | 0.34 | 0.06 | 0.24 | 0.00 | 0.5 or less | model |
| Model AM-PM to its own P1dB (deg) | 1.94 | 1.21 | 2.36 | 1.14 | 3 or less at tt (project) | model |
| EVM, 64-QAM OFDM at -3 dBm average output (%) | 0.84 | 1.47 | 0.88 | 0.54 | 8 or less at tt (stretch) | model |

Every binding row is met, and so is every project row but the main current's spread over mismatch (below). n257 is held to 3 degrees at every sign-off corner without mismatch. The stretch row of 1 degree of AM-PM at tt is missed (1.87 degrees). The capacitor crossings are not held (open cases below).

AM-PM figures carry two kinds of uncertainty. Half-cap and gear reruns of the two closest cases (design notes) agree within 0.08 degrees: tt at 26.5 GHz reads 2.60, 2.67 and 2.61 degrees with trap at 0.75 ps, trap at 0.375 ps and gear at 0.375 ps, and ss_hot at 29.5 GHz 2.46, 2.38 and 2.44. The grid does more: AM-PM is read from the eight sampled levels, and a phase peak between levels is read low (Q1 of the design review).

### Across n257 at every corner

Small-signal gain, output P1dB, AM-PM and PAE at the band edges and at 28 GHz, from the compression runs of the same sign-off run (extracted):

| Corner | Frequency (GHz) | Small-signal gain (dB) | Output P1dB (dBm) | AM-PM (deg) | PAE at P1dB (%) |
|---|---|---|---|---|---|
| tt | 26.5 | 11.33 | 11.56 | 2.55 | 17.2 |
| tt | 28 | 10.29 | 13.56 | 1.87 | 17.3 |
| tt | 29.5 | 9.33 | 14.90 | 1.69 | 17.2 |
| ss_hot | 26.5 | 8.42 | 14.06 | 0.98 | 18.7 |
| ss_hot | 28 | 7.42 | 14.74 | 1.33 | 17.1 |
| ss_hot | 29.5 | 6.48 | 15.14 | 2.35 | 15.6 |
| ss_cold | 26.5 | 10.72 | 12.89 | 2.23 | 18.7 |
| ss_cold | 28 | 9.72 | 14.28 | 2.22 | 18.6 |
| ss_cold | 29.5 | 8.78 | 14.98 | 2.15 | 18.1 |
| ff_cold | 26.5 | 14.54 | 9.39 | 2.21 | 16.3 |
| ff_cold | 28 | 13.41 | 10.83 | 1.09 | 15.6 |
| ff_cold | 29.5 | 12.43 | 12.39 | 1.84 | 15.4 |

### Auxiliary offset

Phase of the auxiliary common-emitter base against the main one, with the sources at 0 and -90 degrees, and the ratio of their amplitudes, from the `base_phase` bench of the same run (small signal, extracted):

| Corner | Phase at 26.5 / 28 / 29.5 GHz (deg) | Ratio at 26.5 / 28 / 29.5 GHz (dB) |
|---|---|---|
| tt | -43.1 / -53.5 / -62.8 | 2.07 / 2.63 / 2.77 |
| ss_hot | -53.3 / -63.8 / -72.5 | 2.51 / 2.81 / 2.72 |
| ss_cold | -54.7 / -64.1 / -71.6 | 2.17 / 2.35 / 2.26 |
| ff_cold | -33.1 / -44.1 / -53.8 | 1.78 / 2.44 / 2.69 |

### Over mismatch

AM-PM on fixed-seed mismatch samples (the kit's mismatch sections, seeds 1 to 20 at tt and 1 to 10 at ss_hot), from `make mismatch` on commit 3032069 at tt and 665a792 at ss_hot, whose circuits are the same (`doc/mismatch.md`, extracted, mid code, untrimmed). These circuits are those before the DAC's four-LSB offset, the auxiliary mirror at ratio 9 and the divider at 0.87, and `make mismatch` has not been run again since:

| Corner | Frequency (GHz) | Without mismatch (deg) | Median (deg) | Worst (deg) | Samples above 3 deg |
|---|---|---|---|---|---|
| tt | 26.5 | 2.60 | 2.96 | 4.93 | 10 of 20 |
| tt | 28 | 1.97 | 2.17 | 3.35 | 2 of 20 |
| tt | 29.5 | 1.69 | 1.89 | 2.55 | 0 of 20 |
| ss_hot | 29.5 | 2.46 | 2.37 | 3.05 | 1 of 10 |

On those circuits the main quiescent current spread by 8.8 % (sigma/mean over the sign-off's 30 samples, 5.52 to 7.99 mA around 7.11 mA), and 9.4 % over the 20 samples above, against the project's 5 %. AM-PM at 26.5 GHz falls by about 1.3 deg for each mA of main current, so the parts with the least main current miss. The new reference instances of the auxiliary mirror and the DAC shift the kit's mismatch draws, so the same 30 seeds now give 10.5 % for the main current, whose circuit did not change, and 12.5 % for the main-to-auxiliary ratio, within the specification's 15 %.

### DAC codes and the trimmed mode

The DAC gives the auxiliary mirror (code + 4)/8 of the 60 uA at iref_aux, so the auxiliary quiescent current at tt runs from 0.274 mA at code 0 through 0.806 mA at mid code to 1.285 mA at code 15 (quiescent bench, extracted). Every code is a mode: ripple, K, |delta|, the beta-helper loops and the bias time constant hold their limits at codes 0 and 15 at every corner (results above), and the peak Vcb past P1dB holds BVcbo at both. At tt and 28 GHz (`make trim`, extracted):

| Code | Small-signal gain (dB) | Output P1dB (dBm) | AM-PM (deg) | PAE at P1dB (%) |
|---|---|---|---|---|
| 0 | 10.12 | 13.36 | 1.87 | 17.9 |
| 8 | 10.29 | 13.56 | 1.87 | 17.3 |
| 15 | 10.41 | 13.52 | 1.88 | 16.9 |

The code is a trim for AM-PM. `make trim` runs the converged compression sweep at codes 0, 4, 8, 12 and 15 at 28 GHz at every corner and at both band edges at tt, and keeps the code of least AM-PM in each case (`doc/trim.md`, generated from the runs of commit 74d07f6, whose circuits are those of c775f08, extracted):

| Case | Code | AM-PM (deg) | Small-signal gain (dB) | Output P1dB (dBm) | PAE at P1dB (%) | AM-PM at mid code (deg) |
|---|---|---|---|---|---|---|
| tt, 28 GHz | 8 | 1.87 | 10.29 | 13.56 | 17.3 | 1.87 |
| ss_hot, 28 GHz | 0 | 0.96 | 7.24 | 14.63 | 17.4 | 1.33 |
| ss_cold, 28 GHz | 0 | 2.13 | 9.53 | 14.24 | 19.1 | 2.22 |
| ff_cold, 28 GHz | 4 | 1.03 | 13.34 | 10.76 | 16.0 | 1.09 |
| tt, 26.5 GHz | 15 | 2.36 | 11.47 | 11.56 | 16.7 | 2.55 |
| tt, 29.5 GHz | 0 | 1.40 | 9.15 | 14.84 | 17.8 | 1.69 |

The aim was 1 degree in every case. Only ss_hot at 28 GHz reaches it, and ff_cold misses by 0.03 degrees. At tt and 28 GHz AM-PM does not move with the code at all (1.87 to 1.88 degrees), because there the auxiliary branch's phase, which the offset network sets, matters more than its current. The trim helps most at the band edges, where the least AM-PM lies at the ends of the code range, toward less auxiliary current at 29.5 GHz and more at 26.5 GHz. At tt and 28 GHz the model bench run at the trimmed code (code 8) gives the model's AM-PM as 1.94 degrees against 1.87 on the transistors, and its P1dB as 13.21 dBm against 13.56 dBm on its own reference (model).

### Under drive

Each sweep level of the compression bench gets two seeded current kicks (into the output and the supply pin, 10 ps wide, 1 mA scale, 0.5 to 1.5 ns into the level), and the last 6 ns of every level are searched for the largest output tone from 1 to 60 GHz that is no harmonic of the drive, with 0.5 GHz around each harmonic left out (design notes, "Stability under drive"). The row holds the levels either side of P1dB and the top level; the table gives the worst of those (same run, extracted):

| Corner | 26.5 GHz (dBc) | 28 GHz (dBc) | 29.5 GHz (dBc) |
|---|---|---|---|
| tt | -85.4 at 26.0 GHz | -77.7 at 37.2 GHz | -70.1 at 44.3 GHz |
| ss_hot | -89.0 at 41.6 GHz | -88.7 at 42.0 GHz | -88.2 at 17.2 GHz |
| ss_cold | -75.6 at 41.0 GHz | -79.6 at 19.3 GHz | -69.3 at 47.4 GHz |
| ff_cold | -93.0 at 24.5 GHz | -79.0 at 20.2 GHz | -70.7 at 19.0 GHz |

The worst, -69.3 dBc, is 19 dB under the project's -50 dBc.

The same runs bias the whole PA at each branch's average current at P1dB (28 GHz) and take K from 1 to 60 GHz there, with the forced currents below:

| Corner | Main branch (mA) | Auxiliary branch (mA) | K, least | at (GHz) | \|delta\|, greatest |
|---|---|---|---|---|---|
| tt | 28.5 | 18.1 | 1.23 | 19.9 | 0.99997 |
| ss_hot | 33.8 | 23.9 | 1.86 | 19.9 | 0.99996 |
| ss_cold | 31.6 | 21.6 | 1.37 | 19.9 | 0.99996 |
| ff_cold | 17.4 | 9.6 | 0.81 | 20.8 | 1.064 |

At ff_cold K falls under 1 near 21 GHz at these currents. The stage reaches that bias only as an average over a period, so K there is a small-signal picture of a large-signal state and proves nothing either way. It does mean that a source or load far from 50 ohm near 21 GHz could make a driven stage at ff_cold oscillate, which no bench here has tried. With the 50 ohm ports of the benches the driven transient shows nothing above -79 dBc at that corner and 28 GHz, up to 1.5 dB past P1dB. Driven far past P1dB at ff_cold, the output divides, with a strong tone at 3f/2.

## Curves

The plots are drawn by `doc/plots.py` (`make datasheet`) from the files of the runs they name, and the layout pictures of the drawn cells by `make layout-pictures` (README, "Drawn cells").

Gain, PAE and output phase against output power at 28 GHz, one line per corner, from the compression runs of the sign-off run above (extracted):

![compression](datasheet_compression.png)

Small-signal gain and AM-PM across n257 at tt, from seven compression runs of `make band` on commit 10ddc1c, whose circuits are those of c775f08 (extracted):

![band](datasheet_band.png)

| Frequency (GHz) | 26.5 | 27.0 | 27.5 | 28.0 | 28.5 | 29.0 | 29.5 |
|---|---|---|---|---|---|---|---|
| Small-signal gain (dB) | 11.33 | 10.97 | 10.62 | 10.29 | 9.96 | 9.64 | 9.33 |
| Output P1dB (dBm) | 11.56 | 12.26 | 12.93 | 13.56 | 14.09 | 14.49 | 14.90 |
| AM-PM (deg) | 2.55 | 2.23 | 2.02 | 1.87 | 1.77 | 1.76 | 1.69 |
| PAE at P1dB (%) | 17.2 | 17.2 | 17.2 | 17.3 | 17.3 | 17.2 | 17.2 |

The 4-symbol OFDM record through the model of tt (model): spectrum of the input and the output, and the output constellation after the best-fit complex gain:

![ofdm](datasheet_ofdm.png)

## Peak device voltages

The compression bench prints, for each of the four devices, the peak collector-base and collector-emitter voltage, the time per period that the collector-emitter voltage spends above the 1.6 V that the kit's model card flags (vce_max), the peak reverse base-emitter voltage and the DC base current, at P1dB and at its top level (1.5 dB past the pre-scan's P1dB), at 28 GHz, from the same run (extracted). The ratings are those of the process specification, section 3.1: BVcbo 3.8 V, BVceo 1.4 V (open base), BVebo 1.0 V. A period at 28 GHz is 35.7 ps.

| Corner | Device | Vcb at P1dB / top (V) | Vce at P1dB / top (V) | Time above 1.6 V at P1dB / top (ps per period) | Reverse Vbe at P1dB / top (V) | DC base current at P1dB / top (uA) |
|---|---|---|---|---|---|---|
| tt | main common-emitter | 0.83 / 0.85 | 1.56 / 1.59 | 0 / 0 | -0.58 / -0.54 | 53.0 / 67.5 |
| tt | main common-base | 2.08 / 2.37 | 2.83 / 3.13 | 15.1 / 14.0 | -0.69 / -0.68 | 92.6 / 106.0 |
| tt | aux common-emitter | 0.84 / 0.84 | 1.46 / 1.45 | 0 / 0 | -0.46 / -0.41 | 30.2 / 41.5 |
| tt | aux common-base | 1.33 / 1.59 | 2.13 / 2.42 | 15.1 / 15.1 | -0.67 / -0.66 | 41.1 / 72.9 |
| ss_hot | main common-emitter | 0.66 / 0.72 | 1.28 / 1.32 | 0 / 0 | -0.40 / -0.32 | 201 / 308 |
| ss_hot | main common-base | 2.22 / 2.44 | 2.98 / 3.22 | 16.2 / 15.1 | -0.61 / -0.59 | 170 / 158 |
| ss_hot | aux common-emitter | 0.74 / 0.79 | 1.23 / 1.24 | 0 / 0 | -0.25 / -0.15 | 113 / 176 |
| ss_hot | aux common-base | 1.55 / 1.83 | 2.37 / 2.67 | 16.7 / 16.2 | -0.59 / -0.56 | 129 / 166 |
| ss_cold | main common-emitter | 0.57 / 0.59 | 1.34 / 1.37 | 0 / 0 | -0.61 / -0.56 | 56.6 / 72.6 |
| ss_cold | main common-base | 1.94 / 2.15 | 2.80 / 3.02 | 15.3 / 14.5 | -0.76 / -0.74 | 83.9 / 81.5 |
| ss_cold | aux common-emitter | 0.59 / 0.60 | 1.27 / 1.27 | 0 / 0 | -0.51 / -0.46 | 35.5 / 47.0 |
| ss_cold | aux common-base | 1.30 / 1.53 | 2.20 / 2.45 | 15.6 / 15.1 | -0.74 / -0.73 | 41.7 / 69.4 |
| ff_cold | main common-emitter | 0.85 / 0.90 | 1.66 / 1.71 | 7.8 / 9.5 | -0.75 / -0.73 | 7.1 / 8.7 |
| ff_cold | main common-base | 1.66 / 1.84 | 2.45 / 2.63 | 14.8 / 14.5 | -0.78 / -0.77 | 3.9 / 5.0 |
| ff_cold | aux common-emitter | 0.82 / 0.85 | 1.56 / 1.58 | 0 / 0 | -0.67 / -0.64 | 3.6 / 5.1 |
| ff_cold | aux common-base | 1.01 / 1.16 | 1.80 / 1.99 | 14.2 / 14.5 | -0.76 / -0.75 | 2.3 / 2.5 |

Every Vcb stays under BVcbo, which is the rating that the specification binds, and so does the bound past P1dB at codes 0 and 15 (results above). No base-emitter junction is reverse biased (every reverse peak is negative). The common-base devices spend 14 to 17 ps of each period above 1.6 V and peak at up to 3.22 V collector to emitter, and the main common-emitter device peaks at 1.66 V at ff_cold, 7.8 ps a period above 1.6 V (9.5 ps at the top level).

What holds the common-base device there is its base. The open-base BVceo assumes a base that avalanche current can charge up, and this one is held at RF and at DC. At 28 GHz the base sees 0.062 to 0.068 ohm plus 2.04 to 2.63 ohm of inductive reactance over the corners (`signoff sim signoff/anistak.toml cas_base` at the four corners on the circuits of c775f08: the divider and the 30 pH base wire, schematic; the bench has no row, so CI does not run it), set by the 2 pF decoupling capacitor behind the wire, so the base stays put while the collector swings. At DC it sits behind 1.25 kohm (divider and feed), and its DC base current stays positive at P1dB and at the top level at every corner at 28 GHz (the project row `cb_base_current`, 2.3 uA at least, at ff_cold). A net reverse base current, which would charge the base up, shows only at ff_cold away from 28 GHz (-14.8 uA at 29.5 GHz, a lift of 18 mV through the 1.25 kohm). The breakdown that applies therefore lies between BVceo and BVcbo, and every Vcb is under BVcbo. The common-emitter base sits on the beta helper through the input transformer's secondary, a low impedance as well (design review C2, W5).

## Area

signoff measures each drawn cell's layout (`area_um2` of the cell configurations in the same run):

| Cell | Size (um) | Area (um2) | Instances |
|---|---|---|---|
| branch | 100.7 x 37.0 | 3722 | 2 |
| bias_mirror | 56.7 x 62.5 | 3542 | 1 |
| bias_mirror_aux | 54.0 x 26.5 | 1433 | 1 |
| aux_dac | 161.8 x 34.8 | 5637 | 1 |
| drawn core | | 18056 | |

The macro is not drawn as one cell yet. Its passives add about 21200 um2 of cap_cmim (the supply decoupling alone is 15000 um2, the offset network and the retuned T2 about 430 um2) and six coils (T1 to T4, the inverter coil and the offset network's coil). Taking about 100 x 100 um for each coil on the top metals, an estimate and not a layout, the macro comes to about 100000 um2 before routing, or about 0.13 mm2 with 30 % for wiring and spacing.

## Open cases

The design review (`doc/design_review.rst`) keeps every case with its status. The ones an integrator should know:

- The offset network is tuned with cap_cmim, so a capacitor corner that does not pair with the transistor corner as the sign-off corners do moves AM-PM over 3 degrees. In the crossing runs (`doc/crossings.md`) fast transistors with wcs capacitors read 5.90 and 5.62 degrees at 26.5 and 29.5 GHz and slow transistors with bcs capacitors 3.97 degrees at 29.5 GHz. The review of the network read 5.41 degrees at 28 GHz at the first of these, 4.09 degrees at 26.5 GHz at tt transistors with wcs capacitors, and 3.81 degrees at 26.5 GHz at the ff_hot crossing (Z1, Z2, X1). The specification's corners are met.
- The common-base DC base current holds the project's row at 28 GHz with 2.3 uA to spare at ff_cold, with the divider at 0.87, and it reverses there at 29.5 GHz (-14.8 uA), where avalanche outweighs a forward base current of a few uA (W5, Z4). That lifts the base by about 18 mV.
- The main common-emitter device sees up to 1.66 V collector to emitter at P1dB at ff_cold, 7.8 ps of each period above the model card's 1.6 V, against the open-base BVceo of 1.4 V (C2, "Peak device voltages").
- Rollett |delta| of the auxiliary input pair reaches 0.99997 at 1 GHz at ff_cold, because the offset network's series capacitor reflects almost all of that port there. It is under 1 because both ports are passive at 1 GHz, with K of 6 or more.
- AM-PM is read from eight sampled levels, and a phase peak between two of them is read low (Q1).
- AM-PM is not held over mismatch at 26.5 GHz: on the circuits before the DAC change half of 20 samples at tt read above 3 degrees (worst 4.93), because AM-PM follows the main quiescent current, which the kit's HBT mismatch spreads by 8.8 % there and 10.5 % on today's draws (Y7, design notes "Main bias over mismatch"). Holding it needs a main bias that spreads less than the 25 mW of quiescent power allows with this mirror, and more room at 26.5 GHz.
- Rollett K with each branch biased at its average current at P1dB falls to 0.81 near 21 GHz at ff_cold ("Under drive"). With 50 ohm ports the driven transient shows no tone, but no bench has driven the PA from other impedances (C4).
- The figures cover drive up to 1.5 dB past the corner's input P1dB (the compression sweep's top level). Driven far past P1dB at ff_cold, the output divides, with a strong tone at 3f/2. The input P1dB of ff_cold lies about 10 dB under that of ss_hot (results above), so a drive set for the input P1dB of ss_hot overdrives ff_cold by that much ("Under drive").
