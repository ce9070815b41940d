Second review of the plan: cases that held
==========================================

Two cases came from a second reading of the plan and the specification (no
simulation was made for that reading). Each was checked here with the
shortest run that shows it; the answer and its state are below. The first
review's findings, R1-R12, are in ``docs/review.md``.

1. Every conversion replayed the same random sequence
------------------------------------------------------

The case held for the plan: the logic's only reset reloaded the LFSR's seed,
and control in the CK_IN domain starts the oscillator at a fixed clock phase,
so successive conversions of one interval sampled nearly the same phases and
their sampling errors (about 0.06 T at one sigma over 64 samples) repeated
instead of averaging out. Neither the ``inl`` row (sampling noise excluded)
nor ``sigma_25ns`` (which shrinks when errors repeat) would have shown it.

Answer (fixed): the logic has two asynchronous resets. ``por_n``, at power-up
only, seeds the LFSR; ``rst_n``, before each conversion, clears only the
counters, the synchroniser and the window pipeline. The LFSR is frozen from
``done`` until the next count starts, so the next conversion continues the
sequence. Shown by ``make -C rtl test`` (tests/rtl/tb_daprsa_logic.sv: two
conversions with a counters-only reset give different code sequences, and the
LFSR is not re-seeded).

2. The tester's trim search used voltages a tester can't reach
--------------------------------------------------------------

The case held for the plan: the trim rule shared by the ``transfer`` bench
and the model's tester sequence needs vtac at two codes and a stepped line
control, which the macro has on no pin; a tester has only N_Y/N_DCO. At a
high-gain corner a first trial at code 16 can read a wrapped duty (45 ns
giving about 1.2 T reads 0.2), and the search then climbs to code 31.

Answer (not built yet): the ``transfer`` bench is a characterisation bench
with access to internal nodes; its search predicts from unwrapped block runs
and its whole-chain verification reads a falling duty or missing edges as too
much gain (``benches/trimsearch.py``, tests in ``tests/test_trimsearch.py``).
The tester sequence belongs to the real-number model (stage 3) and must use
pins and counts only: measure 5 and 45 ns at code 0 first, where tau can't
wrap, predict the other codes from that, binary-search the prediction, then
verify by counts. It stands in ``signoff/pending`` as ``review2_tester_trim``.
