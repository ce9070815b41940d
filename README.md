# daprsa

daprsa is a time-to-digital converter hard macro on SKY130 for
time-correlated single-photon counting. It measures the interval between a
START and a STOP edge, 2 to 50 ns, by asynchronous random sampling and
averaging (RSA): a time-to-amplitude converter (TAC) turns the interval into a
held voltage; a buffer carries it to one of two voltage-controlled delay lines
clocked by the 100 MHz CK_IN (T = 10 ns); an edge combiner makes CKtau, whose
duty cycle tau/T encodes the interval; a current-starved ring oscillator whose
period a 17-bit PRBS steps through 16 codes samples CKtau through one kit
flip-flop. N_Y/N_DCO estimates tau/T, with variance P1·P0/N_DCO
(T. Wu, R. Yang, T.-C. Hsueh, "Random Sampling-and-Averaging Techniques for
Single-Photon Arrival-Time Detections in Quantum Applications: Theoretical
Analysis and Realization Methodology", IEEE TCAS-I 69(4), 2022, Sections
II-III). Its main figure, still to be built, is calibrated INL within 0.5 %
of full scale.

This is stage 1: every analog block is a first cut on sky130 transistors,
the logic runs beside it in ngspice's d_cosim, and the whole macro converts
an interval at typical. Nothing is drawn yet: every figure below is from
**schematic** simulations (ngspice, sky130 models, junction areas and
estimated wire loads), none from an extracted layout or the model.

```
 START,STOP ─►┌──────── tac ────────┐ vtac  ┌────────┐ vb  ┌────────┐ cka ┌──────────┐
 arm ────────►│one-shot edge det.   ├──────►│ buffer ├──┬─►│ vcdl A ├────►│          │ cktau
 trim0..4 ───►│I_T + 5-b DAC ─► T-sw│◄──────┤ (x1)   │  │  └────────┘     │ combiner ├──┐
              │ MIM C_H, time-out   │  vb   └────────┘  │  ┌────────┐ ckb │ (rise B  │  │
              └─────────────────────┘  (T-switch mid,    │  │ vcdl B ├────►│ set, A   │  │
 iref ─► bias ─► vbn, vbp, vbpc to tac, buffer, lines, dco  └────────┘     │ reset)   │  │
 vref (bench) ─ reset level; both lines' V-to-I reference; line B control  └──────────┘  │
 ck_in (100 MHz) ──────────────────────────── both lines                                 │
              ┌──── dco ─────┐ ckdco  ┌──── logic (rtl/, clocked by ckdco) ───────────┐  │
 en ─────────►│ starved ring │───────►│ sampler (kit dfxtp) ─► sync flop ─► N_Y       │◄─┘
 code0..3 ───►│ + 4-bit bank │        │ N_DCO, leap-forward LFSR ─► code0..3          │
              └──────────────┘        └───────────────────────────────────────────────┘
```

## Results

RESULTS_TABLE

## Use

Two commands do all set-up on a fresh machine of this kind (Debian with the
open analog tools: ngspice with its Icarus bridge, Icarus Verilog, the
sky130A kit under `$PDK_ROOT`, and `signoff`):

    make convert    # one conversion at typical: 25 ns, 64 samples;
                    # prints N_Y/N_DCO against tau/T (about 20 minutes)
    make test       # the short tests, the logic's tests, then
                    # signoff run on every configuration in signoff/

`signoff` is the project's sign-off tool and the project needs it: it runs
the benches at every corner and holds each figure to the specification's
rows (`signoff/daprsa.limits.toml`, a locked copy). Only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, the one list of what is not met or not built yet.
`.ci/run` runs `make test` and prints that list.

Other targets: `make block BENCH=tac_tran CORNER=ss_cold` runs one block
bench of `benches/blocks/` (bias_dc, tac_tran, lines_step, buffer_tran);
`make -C rtl test` the logic's Icarus tests; `make unit` the Python tests.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: bias, tac, buffer, vcdl, combiner, dco; `daprsa.spice` wires them |
| `rtl/` | the conversion logic (SystemVerilog): `daprsa_core.sv`, `daprsa_logic.sv` (top, kit sampler kept as an instance), `cosim/` the d_cosim wrapper |
| `benches/` | the row benches (`transfer.py`, `droop.sp`, `buffer_ac.sp`, `osc.sp`, `convert.sp`), their measurement code, and `blocks/` for block benches |
| `signoff/` | `daprsa.toml` (kind models), the locked `daprsa.limits.toml`, `pending` |
| `tests/` | Python tests of every measurement and search; `rtl/` the logic's tests; `faults/` planted faults |
| `docs/` | `review.md` (the plan's review findings R1-R12, each with its run), `failures.md` (each design failure, cause and fix) |

## What is not built yet

The real-number model and its tester sequence, INL and calibration, the
logic's self-checking bench and the ORFS flow (stage 3); the layouts of the
TAC and buffer and their extracted rows, the mismatch runs of the transfer
rows, the corner crossings and the error-event benches (stage 2). Each stands
in `signoff/pending` with its reason.
