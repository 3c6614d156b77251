Design review
=============

The plan of Anistak was reviewed before any circuit was drawn, by working concrete cases
through it from the kit's model cards (R1 to R10). A second reading of the plan added two
cases (S1, S2), and the first simulations of the whole PA added more (D1 to D6). The review
of the first circuit gave V1 to V5. The change to the branch's base network, the divider,
T3 and the DAC fold was then handed to one fresh reviewer with the specification (C1 to C9);
that review read an intermediate version (65 ohm and 0.72 pF on the main branch, 0.25 pF on
a separate auxiliary cell), and the rows say where the kept circuit differs. The model bench,
the real-number model and the stepped compression sweep went to another fresh reviewer
(M1 to M9), who read the first committed version and one model run at typical. N1 came
from a convergence check of the simulator settings. A review of the drawn core, the model
and the datasheet gave W1 to W5. The choice that answers W1 (qco = 0 in the stepped benches,
trapezoidal integration at 0.75 ps) went to one more fresh reviewer, who ran the
sign-off's own decks against it (Q1 to Q3). A review of the converged retune gave Y1 to Y7
and a review of the plan that followed gave X1 to X5; the rows here hold Y1 to Y7, X1 and X2
(X3 to X5 belong to the single-input release, which is not built). The auxiliary offset network
that answers Y2 went, with the specification, the offset map and its loss budget, to one more
fresh reviewer (Z rows), who read the proposal after the candidates had been tried in scratch
runs and before it was committed. The change of the DAC's law and the auxiliary mirror that
makes every code a mode went to one more fresh reviewer (T rows), who read the schematic
candidate before it was drawn. The table
keeps every case with its severity, the fix (or the reason for none) and the test or run of
this project that covers it. Where that run has not been made yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The common-base array looks like a negative resistance from its base. With a 30 pH
       base wire to a shared capacitor it rings near 190 GHz, which port K (to 60 GHz) and
       C-only extraction cannot see.
     - serious
     - Each branch has its own cascode capacitor and feed rppd, a 20 ohm rppd sits in
       series with the common-base bases inside ``branch``, and the top keeps the 30 pH
       wire estimate. A 1 pF local base capacitor was added later (D1).
     - ``cas_kick`` bench, project row ``cas_ring`` (20 dB or more within 200 ps, every
       corner), and ``stability.k_min_hf`` (60 to 200 GHz) printed at every corner.
   * - R2
     - The CPU budget did not close: a compression level is about 34,000 steps, and the
       quiescent and mismatch runs at 0.75 ps were not counted.
     - serious
     - Quiescent and mismatch runs use a coarse step with no RF. The compression bench
       runs its pre-scan and its eight sweep levels as two stepped transients, each sweep
       level settling 10 ns from the one below. The model bench steps the auxiliary phase and the supply inside
       each settled level of one more stepped transient, and the model-moving fault reruns
       its row at tt only.
     - CPU minutes of each bench at each corner, recorded in ``doc/cpu.md`` from the
       whole sign-off run. The model bench was timed at ss_cold before it was added to
       the sign-off (``doc/cpu.md``).
   * - R3
     - A main branch at 5 mA in class A cannot reach P1dB, so it self-biases into class AB,
       and at exactly -90 degrees the combiner's AM-PM knob does nothing.
     - serious
     - The main branch is budgeted as class AB. A designed phase difference between the
       branches sets the knob (see ``doc/design_notes.md`` for the value).
     - ``compression`` prints DC current, gain and phase per level at every corner (rows
       ``ampm``, ``ampm_1deg``). The phase-difference sweep run outside sign-off is in
       ``doc/design_notes.md``.
   * - R4
     - Input P1dB moves by 6.6 dB across corners, so a grid placed on the typical P1dB
       misses compression at ss_hot, and linear interpolation reads P1dB low.
     - serious
     - Each compression run pre-scans for its own 1 dB point, then runs eight levels from
       15 dB below to 1.5 dB past it. It fails when the top level is compressed less than
       1.2 dB or the bottom level is compressed by more than 0.2 dB against the next, and
       interpolates P1dB with a quadratic through three levels around the crossing.
     - ``tests/test_compression.py``: a Rapp curve on the standard grid and on grids
       shifted by one level (within 0.05 dB), a curve whose P1dB lies past the top level
       and a compressed bottom level, both of which must fail.
   * - R5
     - A 25:1 mirror needs one reference emitter for 25, and one reference instance gives a
       ratio spread of 0.15 or more.
     - major
     - Separate reference instances against six separate common-emitter instances, and a
       degenerated DAC.
     - ``iq_ratio_spread`` (30 fixed-seed samples) in every sign-off run. The 300-sample
       comparison with the formula has not been run.
   * - R6
     - A cascode base at 0.68 of vcc leaves the common-base device 0.29 V at the bottom of
       the swing at ss_hot, and a fixed ratio does not follow Vbe over temperature.
     - major
     - Cascode base at 0.62 of vcc at first, then 0.57 of vcc to keep the main
       common-base device out of saturation near P1dB (D5). At rest that leaves the
       common-emitter device 0.42 V at ss_cold. Near P1dB both main devices still
       saturate at every corner (0.2 V or less), which stays open with the AM-PM rows.
     - ``compression`` prints ``vce_min`` of all four devices at every level and corner.
       The slow-hot and slow-cold crossings have not been run.
   * - R7
     - One mirror cell at 400 uA and at 60 uA cannot both have 60 degrees of margin and
       settle in 3 ns.
     - major
     - The filter capacitor sits on the pin side of the rppd, which gives the loop a zero.
     - ``mirror_loop`` at codes 0, 8 and 15 (row ``mirror_pm`` and project rows
       ``mirror_pm_code0`` and ``mirror_pm_code15``), printing the margin and the settling
       time of each mirror.
   * - R8
     - The load equations left out the coupling k, which overstates the load modulation.
     - minor
     - Equations written with k.
     - ``make combiner-z``: the combiner alone at 28 GHz, Z_main and Z_aux for r from 0 to
       0.6. The modulation of this combiner is 0.59 of the k form (table in
       ``doc/design_notes.md``).
   * - R9
     - The coils' series resistance is also their DC resistance, which takes 80 mV off the
       collector at P1dB.
     - minor
     - The swing is budgeted from vcc less the coil drop.
     - ``compression`` prints the main collector's DC level and minimum at every level.
   * - R10
     - Budget arithmetic: the summed-input gain is 3 dB under the main branch's, and PAE
       was 16 % instead of 14.9 %. Quiescent power was not defined.
     - minor
     - Tables corrected. Quiescent power is vcc times the vcc pin current plus vcc times
       both iref pin currents.
     - ``quiescent.pq_mw``, and the PAE test in ``tests/test_compression.py`` (6 mW out,
       0.5 mW in, 37 mW DC give 14.86 %).
   * - S1
     - Each coil's loss is wL/12 taken at 28 GHz, so its Q is 6 at 14 GHz. That extra loss
       raises K and can hide a conditionally stable amplifier.
     - major
     - Every coil's series resistance is wL/12 at a parameter ``fq``. The stability bench
       sweeps 1 to 28 GHz in 1 GHz bands, each with ``fq`` at the band's lower edge, so
       every coil holds a Q of 12 or more where K is judged.
     - ``stability`` bench (rows ``rollett_k`` and ``rollett_delta``). At typical the
       first cut read a least K of 1.10 near 25.8 GHz with the fixed loss and 0.95 at
       24.9 GHz with the tracked loss.
   * - S2
     - The model's P1dB would be compared with the same sweep that fills its tables, so an
       error in that deck (for example in_aux ahead instead of behind) moves both and the
       row still passes.
     - major
     - The reference P1dB for ``model_p1db`` must come from the compression bench's own
       deck at the same corner, never from the characterisation sweep.
     - ``model`` bench: after the compression bench's own pre-scan, the reference comes
       from the compression deck (``benches/sweep.sp``, same 10 ns settling) at the sweep's
       lowest level and its four levels around P1dB, the same three levels that fit P1dB in
       the sweep. The tables come from ``benches/characterise.sp``, a separate deck whose
       every window is checked against its drive, phase and supply (M3).
   * - D1
     - First whole-PA AC run: the main input reflected more than it received (S11 of
       +11 dB at 25 GHz). The 20 ohm base rppd of R1 makes the common-base input inductive,
       and the common-emitter Miller capacitance turns that into negative input conductance.
     - serious
     - A 1 pF cap_cmim on the common-base bases inside ``branch``, after the rppd.
     - ``stability`` at every corner (``rollett_k``, ``rollett_delta``).
   * - D2
     - With the coil loss held at Q 12 below 28 GHz (S1), K fell to 0.95 at 24.9 GHz on the
       main input.
     - serious
     - The base ballast of D5 lowers the main input's Q. K is 1.49 or more at every corner.
     - ``stability`` at every corner.
   * - D3
     - Supply ripple reached the auxiliary base attenuated by only 37.7 dB at 89 MHz,
       through the DAC's PMOS output mirror, whose gate could not follow vcc.
     - major
     - A 2 pF cap_cmim from that gate to vcc. 43.9 dB or more at every corner.
     - ``ripple`` at every corner.
   * - D4
     - The 2 pF of D3 puts a 3.6 ns pole in the auxiliary bias path, and the bias time
       constant after a reference step is 9 ns at mid code against the 3 ns budget.
     - minor
     - None yet. A wider fold mirror with 1 pF gave 4.9 ns but left only 0.2 dB of ripple
       margin.
     - Project row ``bias_settle`` (``mirror_loop``), open in ``signoff/pending``.
   * - D5
     - First compression sweep at typical: 12.6 degrees of AM-PM. The main branch's rising
       diffusion capacitance moved the phase of its high-Q base input, and the main
       common-base device saturated before P1dB.
     - serious
     - A 33 ohm ballast in each common-emitter base, main quiescent current 7 mA (mirror
       ratio 18), cascode base at 0.57 of vcc, inverter Z0 of 35 ohm, and the main input
       network tuned 30 degrees behind the auxiliary one. 2.1 degrees at typical in short
       runs, but the slow and fast corners pull apart (``doc/design_notes.md``).
     - ``compression`` at every corner (rows ``ampm``, ``ampm_band``), open in
       ``signoff/pending``.
   * - D6
     - One of 30 mismatch samples lost its DC operating point (singular matrix at the
       auxiliary mirror's filter node).
     - minor
     - Every simulation runs with ``rshunt=1e10``.
     - ``iq_ratio_spread``, 30 samples in every sign-off run.
   * - V1
     - The auxiliary branch corrects in proportion to input drive, while the main branch's
       phase error is set by how deeply its common-base device saturates, that is by output
       power. A 7.6 dB gain spread over the corners moves the correction off the error, and
       at 26.5 GHz the gain is 1 dB higher and the phase falls 5.8 degrees.
     - serious
     - Decomposed per corner (main alone, auxiliary alone) and worked in three recorded
       attempts and many short probes. T3's secondary moves to 400 pH for a lower, flatter
       collector load, the divider to 0.78 of vcc, and the common-base bases of both
       branches get 100 ohm and 0.49 pF, so the common-base device swings with the
       collector as a stacked stage and the main branch saturates later. The drawn
       branch's collector wiring replaces the main collector's tuning capacitor.
     - Rows ``ampm`` and ``ampm_band`` (``compression``), open in ``signoff/pending``. The
       decomposition and every attempt are in ``doc/design_notes.md``.
   * - V2
     - The DAC cannot trim the miss: over codes 0 to 15 AM-PM changed by 0.2 degrees or
       less between codes 8 and 15.
     - major
     - The untrimmed rows now hold at mid code. The code of least AM-PM is 0 at tt, ss_hot
       and ss_cold and 15 at ff_cold, and the codes move AM-PM by 0.5 degrees or less.
     - Code table in ``doc/design_notes.md`` (probe runs at codes 0, 8 and 15 at every
       corner, code 4 at tt). No row.
   * - V3
     - The auxiliary bias time constant was 7.0 to 11.4 ns against the 3 ns row, from the
       3.6 ns pole of the 2 pF fold gate capacitor.
     - minor
     - The fold is cascoded by an npn13G2 and the gate capacitor is gone. A 30 fF cap_cmim
       from vcc to the cascode emitter holds the ripple row.
     - Project row ``bias_settle`` (``mirror_loop``) at every corner, 2.7 ns or less. The
       stepped compression sweep against the earlier separate 25 ns levels at every corner
       (``doc/design_notes.md``).
   * - V4
     - Margins that extraction can eat: ripple 4 dB, ratio spread 17 %, and \|delta\| at
       1 GHz.
     - minor
     - The sign-off now simulates the extracted branch, mirror and DAC cells.
     - Sign-off on the extracted netlists, and one 300-sample run of ``quiescent`` at tt:
       0.113 against the formula's 0.119.
   * - V5
     - Only the collector-base voltage was printed per device.
     - minor
     - ``compression`` prints the peak Vcb, Vce and reverse Vbe of each of the four devices
       at P1dB and at the top level.
     - ``compression`` figures at every corner, and the tests in
       ``tests/test_compression.py``.
   * - C1
     - Stepped-drive runs of the intermediate version on the extracted cells read 5.2, 2.8,
       3.5 and 5.1 degrees at tt, ss_hot, ss_cold and ff_cold, worse than the first circuit
       at tt, with the main common-base device still saturated (0.11 to 0.17 V) 4 to 6 dB
       below P1dB and its base swinging only 13 % of the collector's swing.
     - serious
     - The intermediate version was not kept. One cell with 100 ohm and 0.49 pF for both
       branches, and the inverter's input capacitor cut for the drawn collector wiring
       (attempt 3 in ``doc/design_notes.md``).
     - Rows ``ampm`` and ``ampm_band`` (``compression``) on the extracted cells, figures in
       the README's results table.
   * - C2
     - With the divider at 0.78 of vcc the common-emitter device rests at 1.15 V (ff_cold)
       and peaks at 1.34 V at P1dB, and at ff, 2.625 V and 85 C it peaks at 1.41 to 1.45 V,
       above the 1.4 V BVceo.
     - major
     - Closed with its runs. BVceo is the open-base rating, and neither base is open. The
       common-emitter base sits on the beta helper through the transformer secondary, and the
       common-base base sees 0.06 ohm plus 2.0 to 2.6 ohm of reactance at 28 GHz (``cas_base``)
       and a DC base current that stays positive at 28 GHz at every corner (row
       ``cb_base_current``, 2.3 uA at least). With the divider now at 0.87 the main
       common-emitter device peaks at 1.66 V at P1dB at ff_cold and spends 7.8 ps of each
       35.7 ps period above the model card's 1.6 V, and the common-base devices 14 to 17 ps
       at up to 3.22 V. Every Vcb stays under BVcbo, also past P1dB at codes 0 and 15. The
       datasheet's "Peak device voltages" gives every figure.
     - ``compression`` prints ``vce_peak_*`` and ``vce_over_flag_*`` of the four devices at
       P1dB and at the top level at every corner, rows ``vcb_peak``, ``vcb_peak_code0``,
       ``vcb_peak_code15`` and ``cb_base_current``, bench ``cas_base`` (sign-off run of
       c775f08).
   * - C3
     - The common-base base sits behind 1.64 kohm (divider and feed), so its base current
       under drive pulls it down by 0.11 V (ff_cold) to 0.36 V (ss_hot) at P1dB, and the
       feed's time constant is 3.3 ns, above the plan's 3 ns.
     - major
     - Not changed: a stiffer tap costs quiescent power (22 of 25 mW). The sag is inside
       the simulated circuit, so every compression figure includes it. Each stepped sweep
       level settles 10 ns (three feed time constants) from the level below; at 26.5 GHz,
       where the settling tail is longest, the stepped sweep reads AM-PM 0.04 degrees above
       separate 25 ns levels on the same grid (``doc/design_notes.md``).
     - ``compression`` prints ``vce_min`` of each device at every level; the divider's
       comment gives the figures.
   * - C4
     - The auxiliary branch loses stability margin as its bias rises: with 0.25 pF, K at
       ff_cold is 3.05 at code 8, 1.18 at code 15, 0.17 at a static 3 mA and below zero at
       7 mA. The stability row checks the quiescent point at mid code only.
     - major
     - Closed with its runs. The 0.25 pF was not kept; both branches have the main branch's
       100 ohm and 0.49 pF. K is a row at codes 0 and 15 too (least 1.06, ff_cold, code 15).
       Every compression run kicks each sweep level and searches the output for tones that
       are no harmonic: the worst, at the levels either side of P1dB and the top level, is
       -69.3 dBc (ss_cold, 29.5 GHz) against the project's -50 dBc. K with each branch biased
       at its average current at P1dB is printed: 1.23, 1.86 and 1.37 at tt, ss_hot and
       ss_cold, and 0.81 at 20.8 GHz at ff_cold, which the datasheet states as a case for
       integrators whose ports are far from 50 ohm.
     - Rows ``driven_spur``, ``rollett_k_code0`` and ``rollett_k_code15``; ``compression``
       prints ``driven_k_min`` at 28 GHz (sign-off run of c775f08).
   * - C5
     - The 30 fF ripple cancellation is sized at mid code with the bench's generator. At
       code 0 the auxiliary base gets 38.3 to 39.2 dB (the first circuit had 38.4 to
       39.1 dB), and with a generator four times wider 37.1 dB at ss_hot.
     - major
     - Closed. The DAC now gives four LSB at code 0 (the (code + 4)/8 law, T rows), so the
       auxiliary base keeps 44.1 to 52.1 dB at code 0 and 44.3 to 49.3 dB at code 15, and
       the worst base at any code is the main one, 43.3 dB at ss_hot. The wide generator
       case is T5.
     - Rows ``ripple_code0`` and ``ripple_code15`` beside ``ripple`` (sign-off run of
       c775f08).
   * - C6
     - After extraction the auxiliary collector also carries 41 fF more, which moves the
       inverter, and the combiner's table in the design notes is of the first circuit.
     - major
     - The inverter's input capacitor was cut from 72 to 31 fF. The combiner table is kept
       as the record of the first circuit, and says so.
     - Rows ``ampm`` and ``gain_ss`` on the extracted cells.
   * - C7
     - Margins after extraction: K 1.13 at ff_cold, ripple 43.85 dB at ss_hot (3.85 dB
       against the 6 dB asked in V4), ratio spread 0.122 (30 samples).
     - minor
     - Recorded, not restored. The 300-sample run gives 0.113, 25 % under the limit.
     - ``rollett_k``, ``ripple``, ``iq_ratio_spread`` in every sign-off run.
   * - C8
     - At code 0 the auxiliary bias takes 7.0 to 9.95 ns, and a 25 ns level leaves about
       8 % of a bias step. The stepped sweep gives each level 10 ns.
     - minor
     - Fixed with the DAC's four-LSB offset and the faster auxiliary loop (T rows): code 0
       now settles in 1.38 to 2.30 ns, so a sweep at any code settles in its 10 ns levels.
     - Rows ``bias_settle_code0`` and ``bias_settle_code15`` (sign-off run of c775f08).
   * - C9
     - Stale comments: the divider's time constant and base current, the mirror benches'
       collector voltage, the branch layout's capacitor and resistor values.
     - minor
     - Corrected.
     - Read in the files.

   * - M1
     - The pending list still held ``model_p1db`` and the model's cell and fault rows after
       the model bench met them at typical, and signoff fails a pending row under which
       nothing fails.
     - major
     - The rows were removed once the whole sign-off run met them.
     - ``signoff/pending`` against the sign-off run's verdict.
   * - M2
     - The OFDM record at -3 dBm average output drives each input at -16.7 dBm on average,
       and 93 % of its samples lay under the lowest table level (P1dB - 15 dB), where the
       model held that level's gain and phase. The pre-scan shows 0.17 dB and 0.6 degrees
       of change there, so EVM read low (0.61 % at tt).
     - major
     - The eight table levels now run from P1dB - 30 dB (-30, -20, -12, -6, -3, -1, 0
       and +1.5 dB) and the model's tone sweep starts at the compression sweep's lowest
       level, so gain_ss keeps its definition. The bench fails when more than 1 % of the
       record's power lies under the lowest level.
     - ``model.record_power_below_table_pct`` printed at every corner (0.13 to 0.32 % in
       scratch runs at tt, ss_cold and ff_cold, where EVM at tt now reads 1.00 %).
   * - M3
     - The characterisation deck saved only the output and the main source, so a reversed
       supply step (the pushing term's sign) or an auxiliary phase off by up to about 8
       degrees moved the model's P1dB by under 0.5 dB and passed both model rows.
     - major
     - The deck saves the auxiliary source and the supply, and every window must show
       its scheduled drive (within 0.05 dB), auxiliary phase (0.2 degrees) and supply
       (1 mV), else the bench fails.
     - ``tests/test_characterise.py`` (records with a wrong offset, supply and drive).
   * - M4
     - The phase pushing at the top level came from a 0.018 degree difference 3 ns after
       the supply step, while the output still rang; its sign flipped with the window.
     - minor
     - The supply steps settle 6 ns. The pushing phase stays a small term and the design
       notes give its resolution.
     - ``model.push_phase_deg_per_v``; design notes, model section.
   * - M5
     - The pushing test accepted a halved phase slope (tolerance 1 deg/V).
     - minor
     - Tolerance 0.01 in gain and phase slope.
     - ``tests/test_characterise.py``.
   * - M6
     - The model clamps a phase offset outside its table without a word, so an OFDM or
       tone drive with the auxiliary input ahead (+90 degrees) would read the -80 degree
       column and pass.
     - minor
     - The runner refuses any sample whose offset leaves the table, and the tone sweep
       takes the bench's nominal offset explicitly.
     - ``tests/test_model.py`` (offsets of -130, +150 and +90 degrees refused).
   * - M7
     - The -100 degree entries were taken 1 ns after a 20 degree phase step, while the
       output still moved by about 0.02 dB.
     - minor
     - That step settles 2 ns. No sign-off figure uses the offset columns; they shape the
       model only away from the nominal offset.
     - Design notes, model section.
   * - M8
     - The bench's note called every unprefixed figure a model figure, though three of them
       describe the OFDM record.
     - minor
     - Record figures carry the ``record_`` prefix and the notes say where each group
       comes from.
     - ``model`` bench output.
   * - M9
     - Rows R2, S2, V3, C3 and C8 and ``doc/cpu.md`` still described 25 ns levels and an
       unbuilt model.
     - minor
     - Rewritten for the stepped sweep and the model bench, with the stepped sweep set
       against the earlier sweep at every corner.
     - Read in the files.
   * - N1
     - AM-PM depends on ngspice's time-step cap: the same sweep reads 2.25 to 2.62 degrees
       at 26.5 GHz tt and 2.39 to 2.84 degrees at 28 GHz ss_hot for caps of 0.35 to 1.5 ps,
       without a trend, so the 0.75 ps of the benches leaves about 0.3 degrees of numerical
       uncertainty, as much as the margin at ss_hot.
     - major
     - Fixed with W1: the drift came from the epi-charge artefact, and with qco = 0 the
       sweep converges.
     - Convergence tables in ``doc/design_notes.md``.
   * - W1
     - AM-PM did not converge with the time step: ss_hot at 28 GHz read 2.84 to 5.35 degrees
       for caps of 0.75 to 0.05 ps. ngspice's VBIC loads the extrinsic base-collector epi
       charge with a false current that grows as 1/h under forward bias (quasi-saturation), so
       the earlier AM-PM passes and the tuning rested on it.
     - serious
     - The stepped benches set qco = 0 on every npn13G2 model that ngspice builds (altermod
       at run time, names from ngspice's own listing) and integrate trapezoidally at 0.75 ps,
       the coarsest setting within 0.1 degrees of 0.1 ps runs. The circuit was retuned on the
       converged figure (design notes, "AM-PM on the converged sweep").
     - ``benches/qco_artefact.sp`` (``make qco-artefact``); rows ``epi_gain``, ``epi_phase``
       and ``epi_current`` of ``signoff/branch.toml`` (bench ``epi_charge``, extracted branch,
       every corner); convergence tables in ``doc/design_notes.md``; rows ``ampm`` and
       ``ampm_band``.
   * - W2
     - n257 is used at every corner, but only tt held the band edges; on the first
       converged runs ss_hot read 3.14 degrees at 29.5 GHz, ss_cold 3.17 and ff_cold 3.95 at
       26.5 GHz.
     - serious
     - Project row ``ampm_band_corners`` (26.5 and 29.5 GHz at ss_hot, ss_cold, ff_cold).
       Four attempts are recorded in the design notes; the edges still missed stand in
       ``signoff/pending`` with their best figures.
     - ``compression`` bench at both edges of every corner in the sign-off.
   * - W3
     - CI's CPU could not grow, and W2 adds six compression runs a sign-off.
     - major
     - Partly. Trapezoidal integration costs about 0.8 times the CPU of gear at the same cap,
       which pays for most of the finer step, but the six band-edge runs of W2 are new. The
       whole ``.ci/run`` took 1.19 times the CPU of 846240c's on d1724e8 (86.0 against 72.3
       CPU minutes) and 1.31 times on 3dc12da (95.1, the same benches), with 15.6 and 17.2
       minutes of wall time; the shorter levels and the merged bench that would close the gap
       are weighed in ``doc/cpu.md``.
     - ``doc/cpu.md``.
   * - W4
     - ``make tt`` in a fresh clone stopped because the drawn cells did not exist yet.
     - minor
     - ``make tt`` draws the cells first.
     - The README's two commands in fresh clones of afb21ae and 9d42ba5 with an empty HOME:
       ``make tt`` ended with its rows met, and ``make test`` passed 312 tests.
   * - W5
     - No run showed the common-base devices' DC base current, which the datasheet's BVcer
       argument relies on; the base sits behind about 1.6 kohm at DC.
     - minor
     - The compression bench prints each device's DC base current at P1dB and at the top
       level, and ``ib_cb_least_ua`` for both common-base devices. It reverses at ff_cold,
       where beta is highest and avalanche strongest. The divider at 0.85 cut the reversal at
       28 GHz from -35 to -1.2 uA, and the row stands in pending.
     - Project row ``cb_base_current`` (28 GHz, every corner).
   * - Q1
     - AM-PM is read from the sampled levels, so a phase peak between two of the eight is
       read low: moving the grid by 0.9 dB moved tt 26.5 GHz from 4.39 to 4.69 degrees on the
       circuit of 846240c, and a fine grid put the tt 28 GHz peak 0.03 degrees above the
       sampled one.
     - serious
     - Not fixed. The specification fixes one eight-level sweep a corner. A parabola through
       the highest level and its neighbours overshot next to the steep fall before P1dB
       (4.42 to 5.22 degrees on one grid from one step cap to the next) and was dropped.
       The kept circuit leaves 0.38 degrees or more on the specification's AM-PM rows on
       the sign-off grid. Dense sweeps of its closest cases (0.5 dB steps) read up to 0.20
       degrees more, 2.82 degrees at ss_cold and 28 GHz (design notes), and the datasheet
       states that share of the uncertainty.
     - Design notes, "AM-PM on the converged sweep".
   * - Q2
     - Trap at 0.75 ps had not been checked at tt and 28 GHz, the case with least margin,
       and short runs there read 0.13 to 0.3 degrees under 0.1 ps runs.
     - serious
     - The convergence table was rerun on the retuned circuit with tt at 28 GHz and ss_cold
       at 28 GHz added (design notes).
     - Convergence tables in ``doc/design_notes.md``.
   * - Q3
     - The epi-charge grid stopped at 0.2 V of common-base Vce, above the 0.06 to 0.15 V
       that the cascodes reach at the top levels, and the current row could not fail.
     - minor
     - The grid now runs from 0.04 to 0.5 V on both devices at about 25 and 50 mA, and the
       bench fails unless ngspice's own model table shows qco = 0 on every model of the
       zero run and the kit's value on every model of the other.
     - Bench ``epi_charge`` of ``signoff/branch.toml``; ``tests/test_epi_charge.py``.
   * - Y1
     - The CPU record put CI at 1.31 times the CPU of 846240c, but those runs shared the
       machine with scratch ngspice runs. Alone on an idle machine, 846240c took 84.7 CPU-min
       and eca9a75 79.8 CPU-min, a ratio of 0.94.
     - major
     - The record is remade with eca9a75 and the final commits run alone on one machine, one
       after the other. eca9a75 itself read 122.7 and 144.8 CPU-min in two runs a few hours
       apart, so one run moves by up to 18 %. The pair that ran last reads 0.88 (d731b3c
       against eca9a75), the first pairs 1.17 and 1.20, and the means of the runs of each
       1.02. Every run stayed under 30 minutes of wall time (18.8 to 25.2). The planted fault
       that reran the model bench now reruns the ``base_phase`` bench.
     - ``doc/cpu.md``.
   * - Y2
     - A fixed input offset cannot hold AM-PM across n257: with the auxiliary source moved
       alone, the offset of least AM-PM runs from about -75 deg at 26.5 GHz to about -105
       deg at 29.5 GHz.
     - serious
     - The offset map (``make offset-map``) measured AM-PM against offset and auxiliary drive
       at every corner, band edge and capacitor crossing. The auxiliary input network
       (``aux_offset`` ahead of a retuned T2) now lags by more at 29.5 GHz than at 26.5 GHz
       and gives the auxiliary branch less drive at 29.5 GHz, so the offset follows frequency
       with the sources still at -90 deg and equal power.
     - Rows ``ampm``, ``ampm_band`` and ``ampm_band_corners``; bench ``base_phase``;
       ``doc/offset_map.md``; design notes, "An auxiliary offset that follows frequency".
   * - Y3
     - Convergence spot check of the kept setting at 0.1 ps: tt 26.5 GHz 2.497 deg against
       2.467, ss_hot 29.5 GHz 3.426 against 3.543. Every npn13G2 gets its altermod (50 of 50).
     - minor
     - None needed.
     - Convergence tables of the design notes.
   * - Y4
     - With the auxiliary source at -75 deg at a crossing corner and 26.5 GHz, the pre-scan
       stopped with "timestep too small" at its top levels, far past P1dB.
     - minor
     - The pre-scan stops at the first level compressed 2 dB, and the bench fails when no
       level gets there. Its levels up to 0 dBm run in one batch staircase and each higher
       level in a short batch run behind the one below. A version that held one ngspice run
       in pipe mode and resumed it level by level was dropped, because ngspice 45 garbled
       saved vector names and once aborted on a heap error after a resume (design notes).
     - ``tests/test_compression.py`` (the stop and the runs); the offset map's crossing runs at
       -75 deg, which all finished.
   * - Y5
     - The common-base base current row is stricter than the hazard: the common-base emitter
       is fed by the common-emitter collector, and a reversed base current lifts the base by
       that current times the divider's 1.34 kohm (about 42 mV at -31 uA).
     - minor
     - The row stays as it is. With the offset network it is met at 28 GHz at every corner
       (+0.4 uA at ff_cold), and the base current still reverses at ff_cold and 29.5 GHz
       (-18.5 uA), where no row holds it.
     - Row ``cb_base_current``.
   * - Y6
     - The retune cost 3.8 points of PAE at tt, and the offset network and the release's
       splitter add loss, so the budgets have to be written before the networks are sized.
     - minor
     - The offset network sits on the auxiliary input only, so the main path's gain does not
       move. Its loss and tilt on the auxiliary drive are in the design notes with the
       rows' figures.
     - Rows ``gain_ss`` and ``pae``.
   * - Y7
     - AM-PM does not hold over mismatch: six fixed-seed samples at tt read up to 4.45 deg at
       26.5 GHz, and AM-PM follows the main quiescent current, which spreads by 8.9 % because
       two reference instances set it against six common-emitter ones.
     - serious
     - Not fixed. The spread is measured and split by source, and three attempts at the
       mirror show that 5 % needs a reference bank of 1.4 mA or more at the branch's current
       density, which takes Pq to the 25 mW limit (design notes, "Main bias over mismatch").
       On 20 samples at tt, 10 read above 3 deg at 26.5 GHz (worst 4.93), 2 at 28 GHz
       (3.35) and none at 29.5 GHz (2.55); at ss_hot and 29.5 GHz 1 of 10 read above 3 deg
       (3.05). The
       datasheet states it as an open case.
     - Row ``iq_main_spread`` (8.8 % against 5 %, pending with three attempts); ``make
       mismatch`` on commits 3032069 (tt) and 665a792 (ss_hot), ``doc/mismatch.md``.
   * - X1
     - A resonator of 28 ps of delay moves by about 14 deg over the cap_cmim corners while the
       coil models stay put, so a crossing of slow transistors and bcs capacitors loses the
       correction at 29.5 GHz.
     - serious
     - The map includes both capacitor crossings. It has no window at ss_passive_bcs and
       29.5 GHz (3.37 deg at best, at -105 deg) nor at ff_passive_wcs and 26.5 GHz (4.44 deg
       at best, at -75 deg): the slow crossing wants more lag and the fast one less, while
       a cap_cmim network lags less at bcs and more at wcs. Not fixed; the crossings are
       recorded.
     - ``doc/offset_map.md``; compression at the capacitor crossings in ``doc/crossings.md``.
   * - X2
     - The auxiliary path's loss lowers the auxiliary drive and not the gain, and the drive is
       the stronger lever, so a map at one drive does not hold once a network is in.
     - serious
     - The map was taken at equal drive and 2 dB weaker at both band edges. Less auxiliary
       drive helps at 29.5 GHz and hurts at 26.5 GHz, and the network's drive falls with
       frequency.
     - ``doc/offset_map.md``; bench ``base_phase`` (ratio figures).
   * - Z1
     - The capacitor corner now moves the offset the other way from before and by more. On
       ``base_phase`` at tt transistors and 28 GHz the auxiliary base reads -59.8, -53.5 and
       -46.8 deg at wcs, typical and bcs capacitors (before: -42.2 at wcs and -49.7 at bcs).
       Where the capacitor corner does not pair with the transistor corner as in the sign-off
       corners, AM-PM gets worse: ff_passive_wcs reads 5.90, 5.41 and 5.63 deg at 26.5, 28 and
       29.5 GHz (before 5.18, 3.99 and 3.87), and tt transistors with wcs capacitors 4.09 deg
       at 26.5 GHz (before 3.59).
     - serious
     - Not fixed. The map shows that these cases want less lag than any offset it covers, and
       a network tuned with cap_cmim lags more at wcs, so holding them needs a network whose
       phase rests on the coils or on the branch's own capacitance, or a trim of about 6.5 deg
       each way. The sign-off corners pair wcs capacitors with slow transistors, which want
       the extra lag. Recorded in the datasheet's open cases.
     - Compression at the capacitor crossings in ``doc/crossings.md``; review runs of
       ``signoff sim`` at ff_passive_wcs and at tt with wcs capacitors.
   * - Z2
     - The ff_hot crossing (fast, 85 C, 2.375 V) was in neither the map nor the crossing
       record, and it misses at 26.5 GHz: 3.81 deg (4.02 before). At 28 and 29.5 GHz it reads
       1.80 and 1.08 deg.
     - major
     - Not fixed; recorded with its figures in the datasheet's open cases. The crossing runs
       hold the compression sweep at the two capacitor crossings only.
     - Review runs of ``signoff sim ... compression --corner ff_hot``.
   * - Z3
     - The planted fault that swaps the input networks' tuning no longer applies to the new
       netlist, so the faults check would fail.
     - major
     - The patch is rewritten against the new lines. On the new circuit the swap no longer
       raises the model's AM-PM (1.59 deg at tt), because the offset network now sets most of
       the phase difference, so that fault is held by the lag row, which it takes to 2.53,
       3.67, 3.43 and 1.53 deg/GHz at tt, ss_hot, ss_cold and ff_cold. A new planted fault
       wires the offset network into the main input and takes the model's AM-PM to 14.6 deg.
       That fault is now held by the lag row too, which it takes to -0.31, -1.51, -1.29 and
       1.97 deg/GHz at tt, ss_hot, ss_cold and ff_cold (``signoff sim ... base_phase`` on the
       patched copy), because the model bench it used to rerun cost CI a whole model run.
     - Faults ``input_tuning_swapped`` and ``offset_on_main_input`` (both row
       ``aux_offset_lag``).
   * - Z4
     - With the network both pending project rows pass at their sign-off points, so they must
       leave the pending list, and cb_base_current then gates on +0.40 uA at ff_cold and
       28 GHz while ff_cold reads -0.78 uA at 27.25 GHz, -9.6 at 28.75 and -18.5 at 29.5.
     - minor
     - Both rows left ``signoff/pending``. The margin and the reversal off the grid are in the
       datasheet (Y5 applies).
     - Rows ``ampm_band_corners`` and ``cb_base_current``.
   * - Z5
     - The pipe-mode pre-scan crashed in 2 of 33 review runs (a heap error, and a garbled
       vector name in a ``let``), and both reruns passed.
     - major
     - The pre-scan is back to batch runs (Y4).
     - ``tests/test_compression.py``; every compression run of the sign-off.
   * - Z6
     - The loss budget put the coil's loss at a few tenths of a dB. From the power into T2
       over the power into in_aux, the network loses 0.76, 0.62 and 0.50 dB at tt and 26.5,
       28 and 29.5 GHz, and up to 0.75 dB over the corners. The better input match more than
       makes up for it: the power into T2 is 0.90 dB under the available power at tt and
       28 GHz, against 1.29 dB into the old input.
     - minor
     - The design notes give these figures.
     - Design notes, "An auxiliary offset that follows frequency".
   * - T1
     - The reversed-bus fault is no longer caught. Under the (code + 4)/8 law the reversed
       bus turns mid code into code 1, which still settles in 1.20 to 1.98 ns, under the
       3 ns of ``bias_settle`` that the fault targeted.
     - serious
     - A project row holds the auxiliary quiescent current at mid code between 0.7 and
       0.9 mA, and the fault now targets it (0.342 mA at code 1, tt, extracted). The patch's
       header says so.
     - Row ``iq_aux_mid``, fault ``dac_bus_reversed``.
   * - T2
     - The new law spans 0.27 to 1.29 mA at tt, old codes 2 to 13, and an earlier table of
       AM-PM against the code put the least AM-PM at code 0 at three corners and at code 15
       at ff_cold, so the trim could lose its best settings.
     - major
     - Measured rather than assumed. The old code 0 (0.093 mA) on today's circuits reads
       2.09, 0.70, 2.05 and 1.65 deg at tt, ss_hot, ss_cold and ff_cold at 28 GHz (scratch
       compression runs on bbcf33c's circuits, extracted), against 1.94, 1.48, 2.10 and 1.18
       at mid code in the sign-off run of f65179b. Only ss_hot gains much from it. The trim
       search over the new codes (``doc/trim.md``) puts the least AM-PM at code 0 at ss_hot
       (0.96 deg), ss_cold (2.13) and tt at 29.5 GHz (1.40), and at code 15 at tt at
       26.5 GHz (2.36), so the ends of the range do carry the trim. At ss_hot the old code 0
       read 0.70 deg, on the circuits before the divider moved to 0.87, 0.26 deg under the
       new code 0. Recorded; the law is kept, since
       the old code 0 cannot hold the ripple and bias rows.
     - ``make trim``.
   * - T3
     - The DAC's error against the new law exceeds 0.5 LSB from code 13 at ss_cold and
       code 14 at ss_hot (0.674 LSB at code 15), because the fold's output conductance sees
       a 0.8 V drain difference at 140 uA.
     - minor
     - A 4.2 kohm rppd between the fold diode's drain and its gate holds both drains within
       0.25 V. Worst error 0.30 LSB, and the row now runs at all 16 codes.
     - ``aux_dac_error`` in ``signoff/aux_dac.toml``, every code and corner.
   * - T4
     - The project's text still gives the old law, ratio 12, a one-LSB code 0 and the old
       mid-code reference current.
     - minor
     - The README, datasheet, circuit comments and cell configurations follow the new law.
       The architecture's formula for the ratio spread is kept as the plan's.
     - Reading the files.
   * - T5
     - With a reference generator four times wider the auxiliary base's ripple at code 0
       falls to 40.04 dB at ss_hot (42.59 before), 0.04 dB over the limit.
     - minor
     - Recorded. The main base reads 33.4 dB in that case in both designs, so the change
       does not move the row's worst case.
     - Design notes, "Every DAC code a mode".
   * - G1
     - The datasheet left out the reference generator behind its ripple figures, the
       model's table levels and the drive range of its driven figures.
     - minor
     - Each is stated where it is read.
     - Reading the datasheet and README.
