======================================
KHULP Design Review Findings
======================================

The plan was reviewed before design work by reviewers who had only the
specification, the locked rows and the plan. Each finding below was shown
by a worked case and the plan was changed to carry the fix. The table names
the test or run of this repository that covers each finding. Findings 11
and 12 come from a second reading of the plan and the specification, and
findings 13 to 18 from a review of the first transistor cut, whose long
benches were rerun with node saves. Findings 19 to 26 come from a review of
the corners, the drawn array and the model, and of a sign-off run that no
longer fitted in CI's time. Of these, findings 21 and 23 (supply rejection and
the buffer's block bench) are not yet carried out and are not in the
table.

1. Findings
===========

The findings, their severity, the fix and the coverage are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The first ideal response assumed damping on the previous sample. A
       single-ended stray-insensitive damping branch is delay-free, which
       gives -1.16 dB at 20 kHz, 52.8 dB at 120 kHz and 122.5 us to 1%. An
       evaluator on the old form misses ``ldi_120k`` by 0.55 dB.
     - high
     - ``khulp.ldi`` is derived from the charge equations of the switch
       phasing, with a delay-free or delayed kind for every branch.
     - ``tests/test_ldi.py`` (evaluator against the sample-by-sample charge
       simulation within 0.01 dB at 10, 20 and 120 kHz; damping moved to
       the previous sample shifts 120 kHz by 0.4 to 0.7 dB), bench
       ``tone120k``.
   * - 2
     - A tone switched on with an envelope rings the 19.3 kHz pole pair,
       which lies on the second harmonic of 10 kHz, so an early THD window
       reads a distortion-free filter as distorted.
     - high
     - Tones start at a zero crossing at the integrators' release. Windows
       start 250 us (10 kHz), 170 us (20 kHz) and 300 us (120 kHz) after the
       release. Two consecutive coherent windows must agree in gain within
       0.01 dB, and at 10 kHz in harmonics within -80 dBc. The 120 kHz start
       was moved from the plan's 150 us because the 2.3 mV output still
       carries enough ringing there to move the gain of one 25-sample window
       by up to 0.4 dB.
     - ``tests/test_tone.py`` (ideal filter output with the bench's start
       and window reads below -80 dBc; a window at 100 us reads -49 dBc in
       this evaluator and is refused).
   * - 3
     - About 12,000 whole-filter clock periods per sign-off run at an
       estimated 1.4 s each exceed the CI time on 2 cores.
     - high
     - The cost per period was measured and cut (see the design notes).
       Mismatch samples are 3.
     - CPU times in the README, measured on the benches at ``tt``.
   * - 4
     - Power-down entry needed clock edges, so an MCU that stops the clock
       with pd left the bias and buffers on.
     - high
     - pd and rst_n assert asynchronously and release through two flops.
     - ``rtl/khulp_seq_tb.sv`` case with the clock stopped on the pd edge,
       bench ``pd`` at ``fast`` (clock stopped on the pd edge).
   * - 5
     - A one-clock pd pulse during wake-up cleared bias_en after count 0
       had set it.
     - high
     - Every output is decoded from the state; any pd pulse restarts the
       count from zero with bias_en set.
     - ``rtl/khulp_seq_tb.sv`` sweep of pd pulses of 1 to 4 clocks at
       counts 10, 45, 300 and after ready.
   * - 6
     - With an ideal iref source, opening the iref path in power-down drives
       the pin out of the rails.
     - medium
     - The benches model the MCU reference as a kit PMOS mirror on its own
       supply. Current figures count vdda, vddd and the current into iref.
     - Benches ``pd``, ``wake`` and ``startup`` print the range of v(iref).
   * - 7
     - The bench ADC resets 2 pF to mid-supply before each track, so vout
       never settles and a two-period 120 kHz window is not coherent.
     - medium
     - Every filter figure is taken from the ADC's held samples. 120 kHz
       windows are three periods (25 samples). The ADC is bottom-plate
       sampled.
     - ``tests/test_settle.py`` (settling through 1 us kicks),
       ``tests/test_tone.py`` (120 kHz window rejects DC).
   * - 8
     - vout carries (1 - H) vcm, so a vcm of 1 kohm moved ``ldi_120k`` by
       0.5 to 2.5 dB.
     - medium
     - The input branch is inverting, which returns its charge to vcm in
       every period. The vcm buffer holds vcm below 100 ohm from 10 to
       200 kHz.
     - Bench ``vcm_z`` with the project's rows ``vcm_zout`` and
       ``vcm_recovery``. The 120 kHz ripple of vcm is not printed by
       ``tone120k`` yet (listed as open).
   * - 9
     - The first noise budget left out the sampled OTA noise, the vcm
       divider and flicker noise.
     - medium
     - The noise estimate carries every contribution.
     - Bench ``noise`` prints each contribution at every corner.
   * - 10
     - A post script that fell back on nominal ratios would not follow the
       layout.
     - medium
     - The ldi figures read the capacitors of ``cells.spice`` in the run
       folder and fail without it.
     - ``tests/test_netlist.py`` (one unit 2% large, parallel wiring
       capacitance, missing and garbled files). The array's planted layout
       fault (a feed across ci1's top plates) is caught by its own
       ``top_stray`` row.
   * - 11
     - The output buffer's complementary input hands over from one pair's
       offset to the other's within every cycle. An 8 mV difference gives
       about -57 dBc, and ``thd10k`` runs without mismatch.
     - medium
     - The input pairs are sized for about 2 mV of offset difference.
     - Bench ``buffer_thd`` (DC transfer curve of the follower, THD of a
       2 Vpp tone through it) with the project's row ``buffer_thd`` over
       three fixed-seed mismatch samples.
   * - 12
     - The filter benches are not planned to use the extracted capacitor
       array, so a routing capacitance across a branch would not reach the
       gain rows.
     - medium
     - The array is drawn and extracted, and its layout key makes every
       filter bench simulate the extracted netlist. The estimated wire loads
       that stood for the array's own wiring are gone from the ladder. Every
       filter post refuses a run folder whose array has multiplied units or
       no wiring capacitance.
     - ``tests/test_netlist.py`` (an extraction-form array is accepted, the
       schematic array and one without wiring are refused), every filter
       bench (``array_wiring_caps`` printed by ``pd`` and ``active``).
   * - 13
     - The bench ADC tracked for a whole clock period that started and ended
       in p2, so its 2 pF kick reached v3 while integrator 2's branch sampled
       it: -42.6, -40.5 and -47.9 dBc at ``tt``, ``slow`` and ``fast``.
     - high
     - The ADC window is part of the macro's interface: reset 0 to 25 ns,
       track 50 to 490 ns after a rising clock edge, bottom plate opened
       5 ns before the track switch, one conversion for every second edge.
       The 120 kHz tone rises under a 50 us raised cosine.
     - ``thd10k`` and ``tone120k`` at every corner, against the whole run of
       24 Dec 00:21 UTC with the old window (KHULP Design Notes, section
       3.1).
   * - 14
     - With the new window, v3 was clean but the held samples read
       -66.4 dBc at ``slow``. The distortion arises between v3 and the held
       sample.
     - high
     - The bench switch is twice as wide (about 5 kohm). ``thd10k`` prints
       the THD of vout at the hold and of each integrator output beside the
       held samples, so the node where distortion arises is named in every
       run.
     - Bench ``buffer_kick`` (the buffer alone, 2 pF kick at 1 MHz, input
       stepped like v3) with the project's row ``buffer_recovery`` at every
       corner; ``thd10k`` node prints; ``thd_10k_stretch``.
   * - 15
     - ``ota_loop`` read a DC loop gain of 45 to 64 dB against the 66 dB
       budget and no row judged it. Most of the shortfall was the bench: the
       10 Gohm node shunts of the configuration set the 1 Hz reading. The
       rest was impact ionization in the output NMOS cascode at ``fast`` and
       vcm + 1.05 V.
     - medium
     - The bench closes the DC loop through a 0.86 divider, so the shunts no
       longer load it. A device stacked above the output cascode takes up
       its drain voltage (KHULP OTA Notes).
     - The project's row ``ota_gain`` (at least 66 dB over vcm and
       vcm +- 1.05 V) at every corner.
   * - 16
     - The phase generator used sg13_hv devices 0.15 and 0.2 um wide, below
       the kit's 0.30 um minimum.
     - medium
     - Each is 0.30 um wide with its length raised in proportion.
     - ``phases`` at every corner (rows ``phase_nonoverlap`` and
       ``phase_early``).
   * - 17
     - The whole sign-off run took 79 min on 8 cores.
     - high
     - Looser simulator settings were tried and dropped, because every one
       of them stopped some 10 kHz run with "timestep too small" at the
       start of p2 (KHULP Design Notes, section 3.2). The 120 kHz run is
       shorter (358 us from 378 us) and the array adds few elements. A
       third attempt (itl4, gmin, vntol, rshunt, trapezoidal integration,
       slower source edges) only moved the stall or left the time points
       alone. ``tone120k`` at reltol 1e-5 met its rows but took the CI
       run to 118 min, so it stays at 1e-4 (section 3.10 of the notes).
       The cost is listed as open.
     - The CI run's wall time in the README.
   * - 18
     - Unpinned Python packages, a note that gave the node shunts as
       100 Gohm, and noise decks held as Python strings.
     - low
     - Packages pinned, the note says 10 Gohm, and the three noise decks
       are files in ``benches/`` that ``khulp.noise_bench`` fills in.
     - ``.ci/run`` on a clean clone.
   * - 19
     - The whole run took 111 min on 8 cores, 9 min inside the limit of a CI
       run, and the cheaper solver settings move the THD: chgtol 1e-13
       moves vout's THD at ``tt`` from -74.3 to -72.5 dBc, and with
       xtrtol 20 to -71.1 dBc, and both stall at ``slow``.
     - high
     - The settings stay at reltol 1e-4 with gear. Without the shunts,
       reltol 3e-4 with xtrtol 21, and xtrtol 21 alone, still stall the
       whole-filter decks at ``slow`` (KHULP Design Notes, section 5.10). The run is shortened
       through the lengths of the decks (finding 26), and every simulation
       prints its CPU time and time points (``rusage``), which
       ``make cost`` gathers into a table by bench and corner.
     - The convergence pair of ``thd10k`` at ``tt`` and ``slow`` in the
       review, on the landed netlist; its repetition at reltol 3.3e-5 on
       the new deck at ``tt`` holds the gain within 0.0006 dB and moves
       vout's THD by 0.29 dB (KHULP Design Notes, section 5.6, open).
       The CI run's cost table in the README.
   * - 20
     - The tone rows read the held value after the bench ADC's switches
       open, which carries the solver's charge error on the bench switch
       (jumps of up to 180 uV at reltol 1e-4), so the 120 kHz windows were
       refused at ``slow`` and ``fast`` while vout at the hold moved by
       0.003 dB.
     - high
     - Every tone figure, and the wake figures, read vout at the ADC's hold
       instant, 2 ns before the bottom plate opens. The held value is
       printed beside as the bench ADC's own figure (``gain_held_db``,
       ``thd_held_dbc``, ``atten_held_db``, ``settle_held_us``).
     - ``atten_120k`` and ``ldi_120k`` at every corner at the committed
       settings; ``tests/test_post.py`` (a held value that jumps moves only
       the held figure).
   * - 22
     - ``phase_early`` measured only p1e against p1. p1eb was one weak
       inverter after p1e while p1b came one stage ahead of p1, so the pmos
       half of the virtual-ground switch led by 2.27 to 2.79 ns at ff,
       3.6 V, -40 C with the macro's wire loads, below the 3 ns row, which
       could not see it.
     - medium
     - A dual-rail phase generator from the level shifter's complementary
       outputs: p1e and p1eb, and p1 and p1b, each from one stage. The
       ``phases`` bench carries the macro's loads, reads the early lead on both
       polarities at 30, 50 and 70% of vdda and the skew between them (own
       row ``phase_polarity_skew``), and counts a line off at 20 or 80%.
     - ``phases`` at every corner and ``make crossings`` (KHULP Design
       Notes, sections 6.1 and 6.2): the first generator led by 2.57 to
       2.94 ns on the pmos lines at the corners and 1.80 ns at ff, 3.6 V,
       -40 C; the new one by 3.98 ns or more everywhere, with both
       polarities within 1.61 ns of each other.
   * - 24
     - No crossing ran vcore 1.08 V with vdda 3.6 V, the level shifter's
       hardest pairing. The plan gave the synchroniser latency as 1 to
       1.5 us where the sequencer gives 0.5 to 1 us. The ``phases`` bench's
       operating point converged only through the transient fallback.
     - low
     - The crossing ss, 3.6 V, -40 C with vcore 1.08 V; the plan corrected
       (``sync_latency`` removed); the ``phases`` bench starts from ramped
       supplies with ``uic`` as the filter decks do.
     - ``make crossings`` of 26 Dec with the new crossing, every row held
       (KHULP Design Notes, section 6.4); ``phases`` at every corner with
       no fallback note.
   * - 25
     - The configuration's ``rshunt=1e10`` put 10 Gohm from every node to
       ground, the internal node of every cap_cmim unit included. Each
       virtual ground carried about 35 of them, about 5.6 nA at 1.65 V,
       and v3 settled 23.9 mV above vcm at ``tt`` with a DC input at vdd/2,
       against 4.8 mV below it without the shunts. The power-down current
       at ``fast`` read 0.268 uA with them and 0.060 uA without.
     - high
     - No shunt in the filter configuration. Every filter deck starts from
       ramped supplies with ``uic``, and every block bench converges
       without one. The tone decks print the output offset against
       2 vcm - vin and vcm against vdd/2. DC-input runs with one group of
       switches ideal put the circuit's own offset on the early lines'
       switches, which are now single nmos devices; own rows
       ``output_offset`` (at most 4 mV at every corner) and
       ``output_offset_mismatch`` (the same over the mismatch samples).
     - Every row at every corner in the CI run without the shunts, against
       the CI run of 24 Dec 20:10 UTC with them (KHULP Design Notes,
       section 5.1); ``offset_mv`` and ``vcm_mid_mv`` of ``thd10k`` and
       ``tone20k``. The offset's location and fix (KHULP Design Notes,
       sections 6.7 and 6.8): -0.15, -0.10 and +0.92 mV at ``tt``,
       ``slow`` and ``fast`` against +2.66, +1.28 and +5.79 mV before;
       mismatch sample 1 reads +4.03 mV and the row over the samples is
       listed open. Larger amplifier pairs met it (+3.64 mV, CI run of
       commit c04c09d) but missed ``ldi_120k`` at ``fast`` and were taken
       back (section 6.10).
   * - 26
     - The decks' lengths came from start-up transients, not from the
       solver: the 10, 20 and 120 kHz decks waited 250 to 280 us after the
       release for the tone's own transient and for the release transient
       of the offset, both ringing at the 19.1 kHz, 32.5 us pole pair, and
       the wake deck ran 95 us past ready. One whole run cost about
       540 CPU-minutes.
     - high
     - The 10 and 20 kHz tones carry a pre-roll of eight half-sine terms,
       solved in the bench from the run's own array, that brings the LDI
       ladder onto the tone's steady state at its end. The 120 kHz tone
       starts at a zero crossing, and its windows are four-term
       Blackman-Harris over 6 periods with the mean removed. The wake deck
       ends 20 us after the ideal ladder has settled to 0.1%.
     - ``tests/test_preroll.py`` (the ladder after the pre-roll within
       1e-12 of the steady state; coefficients of the nominal array leave
       more than 1e-4 on a skewed one; input and state peaks refused past
       their range); each shortened deck against a longer run of the same
       deck at every corner (KHULP Design Notes, sections 5.5 and 5.7),
       recorded for ``tone20k``, ``tone120k``, ``wake`` and ``thd10k``
       (missed at ``fast`` by 0.26 dB of THD).
