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

Every figure here is from the **schematic** (ngspice on the cells' SPICE,
sky130 models, junction areas and estimated wire loads); none is from an
extracted layout or the model. They come from one CI run of `.ci/run` on a
clean clone of commit 5bb8bc7 (2026-12-20, 8 cores, empty HOME): `signoff
run signoff/daprsa.toml` gave **SIGNOFF OPEN** (every failure is on the
pending list), 9 of 20 rows met, the planted fault caught; `.ci/run` took
31 minutes (the spec check 29 of them).

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| taut_50ns: tau/T at 50 ns after trim (trim code) | 0.80-0.90 | 0.845 (16) | 0.840 (26) | 0.834 (14) | met on the schematic; extracted pending |
| taut_2ns: tau/T at 2 ns after trim | >= 0.05 | 0.154 | 0.220 | 0.131 | met on the schematic; extracted pending |
| taut_50ns/2ns_mismatch (10 seeds) | as above | not run | | | pending (stage 2) |
| droop: hold droop over 300 us at 105 C | <= 5 mV | 0.507 | 0.449 | 0.580 | met on the schematic (stretch 1 mV too) |
| buffer_pm: phase margin, real load | >= 55 deg | 85.7 | 88.8 | 82.8 | met on the schematic |
| osc_span: period span over 16 codes | >= 10 ns | 18.9 | 23.2 | 16.6 | met |
| osc_startup: first full edge after en | <= 100 ns | 23.5 | 29.4 | 20.3 | met |
| convert_typical / convert: \|N_Y/N_DCO - tau/T\|, 64 samples, 25 ns | <= 0.2 T | 0.055 | 0.048 | 0.053 | met |
| power of vdda during a conversion | <= 1.1 mW (tt) | 0.528 | (0.359) | (0.858) | met |
| inl, model_agreement, sigma_25ns | | | | | model not built (stage 3) |
| logic_bench, logic_reset, flow rows | | | | | not built (stage 3) |

The conversions behind `convert` (trim code 0, 25 ns, 64 samples):
N_Y/N_DCO = 20/64, 18/64, 21/64 against tau/T = 0.258, 0.233, 0.275 from
cktau's duty over 90-111 whole clock periods (tt, ss_cold, ff_hot); N_DCO is
64 at every corner. The TAC's end of charge runs in order at tt: I_T to the
dump 10.02 ns after STOP, inner switch open 10.28, outer open 10.72, middle
node to vb 10.82.

Other figures of the same run: the oscillator's shortest period 6.87 / 8.73
/ 6.25 ns and mean 16.4 / 20.5 / 14.6 ns; the line's D(0.7 V)/D(vref)
1.42 / 1.37 / 1.37; the buffer's unity-gain frequency 9.2 / 8.8 / 10.0 MHz
(tt / ss_cold / ff_hot). `tau0_t` in the transfer bench (0.110 / 0.144 /
0.068) is the block runs' prediction at 0 ns, without the chain's offset
(the whole chain reads about 0.04-0.09 T above the single-edge prediction);
a straight line through the chain's 2 and 50 ns readings gives
0.125 / 0.194 / 0.101.

`make convert` on a clean clone took 18 minutes and printed
N_Y/N_DCO = 20/64 = 0.3125 against tau/T = 0.2578 (error 0.055 T).

## Use

Two commands do all set-up on a fresh machine of this kind (Debian with the
open analog tools: ngspice with its Icarus bridge, Icarus Verilog, the
sky130A kit under `$PDK_ROOT`, and `signoff`):

    make convert    # one conversion at typical: 25 ns, 64 samples;
                    # prints N_Y/N_DCO against tau/T (18 minutes here)
    make test       # the short tests, the logic's tests, then
                    # signoff run on every configuration in signoff/
                    # (31 minutes on 8 cores)

`signoff` is the project's sign-off tool and the project needs it: it runs
the benches at every corner and holds each figure to the specification's
rows (`signoff/daprsa.limits.toml`, a locked copy). Only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, the one list of what is not met or not built yet.
`.ci/run` runs `make test` and prints that list.

Other targets: `make block BENCH=tac_tran CORNER=ss_cold` runs one block
bench of `benches/blocks/` (bias_dc, tac_tran, vcdl_edges, lines_step, buffer_tran);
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
