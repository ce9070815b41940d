Design review findings
======================

Every finding of the plan's reviews, with what we did about it and the run
that shows it. R1-R12 come from the review of the first plan, C1-C2 from a
second reading of it, S1-S6 from the review of the first circuit that
converted, T1-T5 from the review of the plan as changed after that, and V
and W from the review of the complete macro and of the plan changed after
it (the table holds those that this stage took on: V1-V5, V10, W1 and
W5). A finding whose run has not shown its fix yet stands in
``signoff/pending`` as ``review_<id>``. Figures are schematic unless the row says extracted;
"CI" is the run of ``.ci/run`` named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 32 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its state
   * - R1
     - After trim, tau/T(50 ns) about 0.71 at ff_hot and above 1.6 T at
       ss_cold: the line's gain spanned more than the trim.
     - high
     - Each line compares vctrl with vref in a degenerated lvt pair, its tail
       from ``bias``, so K_DL goes as C·VDD/R; 5-bit gain trim of 2.24x.
     - ``transfer`` rows at every corner (CI); ``model`` prints K_DL from
       the clocked line runs: 24.9 / 22.6 / 24.4 ns/V at tt / ss_cold / ff_hot (CI).
   * - R2
     - tau/T(2 ns) 0.035-0.044 in the mismatch run and at ff_hot.
     - high
     - Pedestal t_ped in the TAC; the offset trim of line B sets tau at
       25 ns and gain code 0 to 0.30, which puts 2 ns near 0.1-0.2 T.
     - ``taut_2ns`` and ``taut_2ns_mismatch`` (CI).
   * - R3
     - tau0 about 0 because STOP opened the T-switch before the pedestal
       charged C_H.
     - high
     - One INT edge at STOP + t_ped, then steer to the dump, inner switch
       open, outer open, middle node to vb.
     - ``convert`` prints ev1-ev4 and ev_order = 1 (CI).
   * - R4
     - A two-point trim rule ran to code 31 at a high-gain corner.
     - high
     - Prediction from chain readings, MSB-first search, verification on the
       chain; the tester's own rule belongs to the model.
     - ``tests/test_trimsearch.py``, ``tests/test_transfer_main.py``; the
       model's tester case ``lowcode`` (a die whose best gain code is
       4) ends within one code of it at every corner (CI).
   * - R5
     - A least-squares cubic left 0.6 % FS INL with D(0.7)/D(0.2) about 3.
     - medium
     - A fixed bias-referenced current and a VDD-following current in
       parallel with the V-to-I bound D(0.7 V)/D(vref) to 1.5.
     - ``benches/blocks/vcdl_edges.sp`` at every corner; ``model`` prints
       the curvature ratio of the clocked line, 1.37 / 1.30 / 1.37 up to vb
       0.63-0.64 V, the cubic's residual 0.058 / 0.047 / 0.071 % FS and ``inl``
       0.064 / 0.060 / 0.077 % FS at tt / ss_cold / ff_hot (CI).
   * - R6
     - 65 ns read as 2.5 ns, a missing STOP railed vtac, STOP before START
       gave tau of 0; none flagged.
     - high
     - One-shot edge detector and a time-out from START; range flags in the
       logic from the first edges after CK_IN is launched into the empty
       lines. No voltage clamp: a device that goes from negligible leakage
       to all of I_T between 0.70 and 0.75 V is not available.
     - ``events`` bench at every corner, gain code 12 (CI): every event
       followed by a clean conversion within 0.07 mV; the 0.75 V bound on
       a missing STOP is not met (0.92 V at ss_cold), and at the higher
       codes an ss_cold die trims to, the next conversion reads long
       (not in the bench). ``range_flags`` row on transistors and the
       logic bench's flag cases (CI).
   * - R7
     - An armed wait of 1 ms at 105 C moved C_H by up to 16 mV.
     - high
     - C_H held at vref through the reset path until START.
     - ``droop`` prints armwait_mv (CI).
   * - R8
     - A second conversion returned stale counts; N_Y's window lagged.
     - high
     - Asynchronous resets only while the oscillator is stopped; N_Y's
       enable delayed by the synchroniser.
     - ``make -C rtl test``; ``convert`` prints ndco = 64; the logic bench
       runs two conversions with the oscillator stopped between them around
       the model (``logic_bench``, CI).
   * - R9
     - A dynamic sampler's output decayed during a long clock-low phase at
       ff_hot.
     - high
     - The sampler is the kit's static dfxtp.
     - ``sampler_hold`` row: Q within 3 mV of its rail with the clock low
       for 1 us, every corner (CI).
   * - R10
     - Hold slack of the sampler-to-synchroniser path unknown.
     - medium
     - The sampler is instantiated in the logic, so the flow times it.
     - flow hold-slack rows: 0.290 / 0.099 ns at the slow / fast corner, and
       the sampler-to-synchroniser path 0.176 ns at the fast corner
       (CI).
   * - R11
     - 2^14 samples took 330-400 us at ss_cold, past the droop budget.
     - medium
     - T_MIN >= 6 ns, mean near 15 ns; mean <= 18 ns bounded at 105 C only
       (T5).
     - ``osc`` prints t_min_ns, mean_ns and conv_us; the model's
       conversions of 2^14 samples take 269 / 336 / 240 us (CI), and
       ``sampling_conv_hot`` holds the 105 C one under 300 us.
   * - R12
     - Trim searches alone took 25-50 minutes of CI.
     - medium
     - Fewer, shorter chain runs (see S4).
     - CI wall time in the README.
   * - C1
     - Every conversion replayed the same random sequence.
     - high
     - ``por_n`` alone seeds the LFSR, ``rst_n`` clears the counters, the
       LFSR holds from ``done`` to the next count.
     - ``make -C rtl test`` (two conversions continue the sequence).
   * - C2
     - The tester's trim rule needed internal voltages.
     - medium
     - The tester sequence uses pins and counts only; it is the model's.
     - The tester sequence in ``model/tester.sv`` drives pins and reads
       counts only; ``model`` at every corner (CI).
   * - S1
     - Line pair at equal control: sigma(D_A - D_B) = 2.8 ns; six of ten
       samples failed a mismatch row.
     - high
     - Each line's current-setting devices built from many bias units
       (sigma 0.38 ns over 10 seeds); a 5-bit bipolar offset trim on line B,
       searched before the gain. The trim spans +2.55 / -2.09 ns at tt, short
       of +-2.2 ns (pending).
     - ``make pair`` (``pair_sigma`` in ``benches/blocks/blocks.toml``);
       both mismatch rows (CI).
   * - S2
     - Gain codes 16 / 26 / 14 left codes 0-13 unused and ss_cold 5 codes
       of room.
     - medium
     - C_H from 2.0 to 1.8 pF.
     - ``trim_centred`` and ``trim_centred_mismatch`` rows (CI): codes 13 /
       20 / 10 at tt / ss_cold / ff_hot, 12-14 in the 10 seeds.
   * - S3
     - Mean oscillator period 20.5 ns at ss_cold: 336 us for 2^14 samples.
     - medium
     - Bounded where the die is at 105 C (T5): 14.6 ns at ff_hot and
       17.6 ns at ss, 1.62 V, 105 C.
     - ``osc_mean_hot`` row (CI); the crossing in ``doc/crossings.md``.
   * - S4
     - ``transfer`` took 20-39 CPU minutes a corner and refused mismatch
       samples.
     - high
     - A line run of three conversions at twice the step, a TAC deck for vb,
       one verification round.
     - ``transfer`` prints cpu_s: about 22 CPU minutes at tt on a loaded
       machine, above the 10-minute budget (pending); CI's time in the
       README.
   * - S5
     - The benches' 0.1 ns step at reltol 3e-3 read 2 ns 0.015 T off.
     - high
     - Largest step 25 ps, reltol 5e-4, trtol 1, KLU in every deck that
       reads edges.
     - ``make convergence``, ``doc/convergence.md``: the largest move of a
       2x tightening is 0.0010 T.
   * - S6
     - The oscillator kicked vbn by 10-11 mV.
     - medium
     - The oscillator's starved gates sit behind 100 kOhm and 0.4 pF of
       their own (ripple down 33-40x).
     - ``osc_kick`` row: convert's duty with the oscillator on less its duty
       in the hold, -0.0007 / -0.0006 / -0.0005 T (CI).
   * - T1
     - The model, fed by single-edge block runs, would read 0.1 T low.
     - high
     - Cause found: a starved stage's delay depends on the edge before it,
       so a clocked line is slower than a single edge. The line run is the
       clocked chain itself.
     - ``model_agreement``: the model, fed by clocked line runs, reads
       within 0.0039 / 0.0142 / 0.0082 T of the chain at five intervals, and
       ``gap_50ns`` is -0.0083 / -0.0045 / -0.0066 T with the search on this
       die's own chain (CI of d73895b, ``doc/attempts/gap_50ns-2.md``).
   * - T2
     - A two-point rule from code 0 asked for 1.5-1.9x the gain.
     - high
     - Binary search on 50 ns counts; the two-point rule only picks the
       start.
     - ``model`` prints pred_code and the searched code: 18 / 31 / 13 against 13 / 20 / 10
       (CI); case ``lowcode``.
   * - T3
     - A 5 ns offset reading wrapped on a die with -1.2 ns of line offset.
     - high
     - The offset is read at 25 ns and gain code 0 (tau/T near 0.3); every
       line-run reading sits clear of both wraps for +-0.22 T.
     - ``tests/test_transfer_main.py`` (offsets at both ends, a die that
       wraps at 5 ns); both mismatch rows; the model's cases ``offset_pos``
       and ``offset_neg`` (+-2.2 ns) at every corner (CI).
   * - T4
     - With the lines full of edges, 25 and 50 ns read under-range.
     - medium
     - CK_IN launched into empty lines at the hold; flags from the first
       edges.
     - ``range_flags`` row (``benches/flags.sp``) at every corner and the
       logic bench's flag cases (CI).
   * - T5
     - An 18 ns bound at every corner forced delta below 1 ns.
     - medium
     - The bound holds at 105 C only; the ss_cold time is recorded.
     - ``osc_mean_hot`` row; ``osc`` prints conv_us at ss_cold.
   * - V1
     - ``convert`` read 10/64 against 0.308, but the waveform held 39
       ckdco edges in the counting window: the adc_bridge's unknown band
       made Icarus count each slow edge twice.
     - high
     - Bridges with one threshold at mid-supply; ``convert`` counts ckdco's
       rising edges between en_cnt and done, fails when they differ from
       N_DCO, and prints the largest phase gap of the counted edges to
       CK_IN.
     - ``convert``: 64 edges for 64 samples at every corner, 21/64 against
       0.309 at tt, 18/64 against 0.283 at ss_cold and 19/64 against 0.328
       at ff_hot (development runs of 52559c6, extracted). ``make convert-long``: 79/256 = 0.3086
       against 0.3086, within 2 Bernoulli sigmas of 0.029 T
       (``doc/convert_long.md``).
   * - V2
     - Calibrating on one 2^14 conversion a point gave INL of 0.16-1.15 %
       FS over 12 tester seeds.
     - high
     - The tester fits the cubic to N_Y/N_DCO readings with the sampling
       noise in, each point the mean of K = 32 conversions (0.39 / 0.27 /
       0.18 % FS worst over ten seeds at K = 8 / 16 / 32, typical file);
       ``inl`` is the worst over ten fixed seeds.
     - ``inl`` at K = 32, the worst of ten seeds: 0.235 / 0.348 / 0.217 %
       FS at tt / ss_cold / ff_hot (CI of d73895b). K = 16 had left 0.440 at
       ss_cold (development run).
   * - V3
     - Neither ``inl`` nor ``agree`` saw the sampling path, and the
       agreement limit is wider than the INL budget.
     - high
     - The chain's own INL at the tester's codes over the 17 intervals
       (row ``inl_chain``, ``make inl-chain``), ``agree`` read over the same
       17 there, and one 26 ns reading repeated with the oscillator running
       and the sampler clocked.
     - ``inl_chain`` 0.269 % FS at ss_cold with ``agree`` 0.0129 T over the
       same 17 intervals (``make inl-chain``, ``doc/inl_chain.md``); out of
       CI for its CPU, tt and ff_hot not run (pending);
       ``osc_shift_t`` -0.0015 T at tt, +0.0008 T at ss_cold.
   * - V4
     - The model's TAC was exactly linear in dt, fitted with up to 5 mV
       accepted.
     - medium
     - vtac(dt) as a table at nine intervals and five codes around the
       trimmed one (a spline in dt, straight in code); the lines as a
       spline through a least-squares cubic of nine held vb levels.
     - ``model`` prints the TAC's linearity residual at the trimmed code:
       1.14 / 3.54 / 0.91 mV (0.40 / 1.33 / 0.31 % FS) at tt / ss_cold /
       ff_hot, and the line levels' largest departure from their cubic,
       0.015 / 0.024 / 0.018 ns (CI of d73895b).
   * - V5
     - The model took a period's code before the edge's update, started en
       at a random phase, and read sigma 9-21 % over the Bernoulli limit.
     - medium
     - A dco deck shows the new code reaching the bank 0.31 ns after the
       rising edge and setting the period that starts there (tt); the
       model does so, and en starts on a CK_IN edge. The excess sigma comes
       from the 17-bit LFSR, whose new bits tie codes about four edges
       apart, not from periods near a multiple of T; no bank change keeps
       every die under 0.0045 T, so none was made.
     - ``model`` prints sigma over the Bernoulli limit and each period's
       distance to a multiple of T: 0.92 / 1.06 / 1.15 at tt / ss_cold /
       ff_hot, sigma_25ns 0.00445 T at ff_hot (CI of d73895b); over the
       whole LFSR period 0.96 / 1.09 / 1.17 at tt / ss_cold / ff_hot from
       the schematic periods (``modelfit.sigma_ratio_lfsr``).
   * - V10
     - CI took 87 minutes of its 120.
     - high
     - 50 ps at the converged setting, one conversion a deck read when the
       hold has settled; the searches and the model's line levels on the
       chain with vb held from a source; the short tests and the drawn
       blocks' configurations beside the macro's. The lines' bias settle
       sets every conversion, and CI stays over 45 minutes and 300 CPU
       minutes. Each line's parallel units as one instance with m and
       mult; the model's decks three at a time.
     - Not met: 84 minutes and 633 CPU minutes (CI of c035272,
       ``doc/ci_cpu.md``), after 114 and 808 for d73895b; the lines'
       parallel units as m instances took a fifth off a chain deck.
       ``budget_ci_time`` in pending.
   * - W1
     - A die trimmed to a low gain code loses its 2 ns margin: the 25 ns
       offset read holds the TAC's gain.
     - high
     - After the gain search, the offset again at the gain code found
       towards 0.30 at 14 ns, then the gain within +-4 codes, in the
       tester; every die case prints x(2 ns) and needs >= 0.05. A
       ``transfer`` with the pass lost cktau's edges on mismatch sample 1 at
       50 ns, so ``transfer`` stays the previous stage's (pending).
     - The model's die cases: x(2 ns) 0.115 / 0.149 / 0.153 at tt
       (development run), every corner in CI.
   * - W5
     - 17 chain readings a corner cost an hour of CPU.
     - medium
     - ``inl_chain`` as a make target (``make inl-chain CORNER=...``),
       outside CI.
     - ``make inl-chain CORNER=ss_cold``: 10352 CPU seconds for 28 chain
       conversions (``doc/inl_chain.md``).
