Design review
=============

The plan of Anistak was reviewed before any circuit was drawn, by working concrete cases
through it from the kit's model cards (R1 to R10). A second reading of the plan added two
cases (S1, S2), and the first simulations of the whole PA added more (D1 to D6). The table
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
       pre-scans on short levels (5 ns settling) and settles only the eight sweep levels
       for 25 ns. The model bench is not built yet.
     - CPU minutes of each bench at each corner, recorded in ``doc/cpu.md`` from the
       whole sign-off run. The model bench stays on the pending list.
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
     - Not built yet: the model and its bench stand on the pending list with this rule.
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
     - Decomposed per corner (main alone, auxiliary alone) and worked in recorded attempts:
       each branch gets its own cascode-base network (``branch`` 65 ohm and 0.72 pF,
       ``branch_aux`` 20 ohm and 0.25 pF), the divider moves to 0.78 of vcc, and T3's
       secondary to 400 pH for a lower, flatter collector load. On the schematic the probe
       reached 1.9 to 2.7 degrees at the four corners, but the extracted branch cells move
       it again, and the rows stay open with their figures (``doc/design_notes.md``).
     - Rows ``ampm`` and ``ampm_band`` (``compression``), open in ``signoff/pending``. The
       decomposition and every attempt are in ``doc/design_notes.md``.
   * - V2
     - The DAC cannot trim the miss: over codes 0 to 15 AM-PM changed by 0.2 degrees or
       less between codes 8 and 15.
     - major
     - The per-corner code of least AM-PM is recorded once the untrimmed rows hold.
     - Not run: the untrimmed rows do not hold yet, so no code table is recorded.
   * - V3
     - The auxiliary bias time constant was 7.0 to 11.4 ns against the 3 ns row, from the
       3.6 ns pole of the 2 pF fold gate capacitor, and each sweep level settles 25 ns.
     - minor
     - The fold is cascoded by an npn13G2 and the gate capacitor is gone. A 30 fF cap_cmim
       from vcc to the cascode emitter holds the ripple row.
     - Project row ``bias_settle`` (``mirror_loop``) at every corner, and the top sweep
       level at 25 ns and 60 ns of settling at ss_hot (``doc/design_notes.md``).
   * - V4
     - Margins that extraction can eat: ripple 4 dB, ratio spread 17 %, and |delta| at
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

