# daprsa

daprsa is a time-to-digital converter hard macro on SKY130 for
time-correlated single-photon counting. It measures the interval between a
START and a STOP edge, 2 to 50 ns, by asynchronous random sampling and
averaging (RSA). A time-to-amplitude converter (TAC) turns the interval into a
held voltage. A buffer carries it to one of two voltage-controlled delay lines
clocked by the 100 MHz CK_IN (T = 10 ns), and an edge combiner makes CKtau,
whose duty cycle tau/T encodes the interval. A current-starved ring
oscillator, whose period a 17-bit PRBS steps through 16 codes, samples CKtau
through one kit flip-flop. N_Y/N_DCO estimates tau/T with variance
P1·P0/N_DCO (T. Wu, R. Yang, T.-C. Hsueh, "Random Sampling-and-Averaging
Techniques for Single-Photon Arrival-Time Detections in Quantum
Applications: Theoretical Analysis and Realization Methodology", IEEE TCAS-I
69(4), 2022, Sections II-III). Its main figure is calibrated INL within 0.5 %
of full scale, shown at every corner on a SystemVerilog real-number model
whose parameters come from transistor runs at the same corner. The
datasheet is `doc/datasheet.md`.

```
 START,STOP ─►┌──────── tac ────────┐ vtac  ┌────────┐ vb  ┌────────┐ cka ┌──────────┐
 arm ────────►│one-shot edge det.   ├──────►│ buffer ├──┬─►│ vcdl A ├────►│          │ cktau
 trim0..4 ───►│I_T + 5-b DAC ─► T-sw│◄──────┤ (x1)   │  │  └────────┘     │ combiner ├──┐
              │ MIM C_H, time-out   │  vb   └────────┘  │  ┌────────┐ ckb │ (rise B  │  │
              └─────────────────────┘                   └─►│ vcdl B ├────►│ set, A   │  │
 otrim0..4 ───────────────────────────────────────────────►│ offset │     │ reset)   │  │
 iref ─► bias ─► vbn, vbp, vbpc to tac, buffer, lines, dco └────────┘     └──────────┘  │
 vref (bench) ─ reset level; both lines' V-to-I reference; line B control               │
 ck_in (100 MHz) ──────────────────────────── both lines                                │
              ┌──── dco ─────┐ ckdco  ┌──── logic (rtl/, clocked by ckdco) ───────────┐ │
 en ─────────►│ starved ring │───────►│ sampler (kit dfxtp) ─► sync flop ─► N_Y       │◄┘
 code0..3 ───►│ + 4-bit bank │        │ N_DCO, leap-forward LFSR ─► code0..3          │
              └──────────────┘        └───────────────────────────────────────────────┘
```

## Results

Figures are from one run of `.ci/run` on a clean clone of commit 208bea2
(2026-12-21, 8 cores shared with other work, empty HOME): `signoff run
signoff/daprsa.toml` ended SIGNOFF FAIL, for two entries only: the row
gap_50ns missed at ss_cold and was not listed yet (it is now), and the
pending row for the stretch row sigma_25ns had nothing failing under it
(removed). Every other failure was on the pending list, and the planted
oscillator fault was caught. `signoff/buffer.toml` gave SIGNOFF PASS;
`signoff/tac.toml` did not run there, because the loop stops at the first
failing configuration; it was run on its own in the same clone afterwards
and gave SIGNOFF PASS, with its planted layout fault caught by LVS. The run
took 66 minutes, 432 CPU minutes (other simulations shared the machine for
its first 25 minutes). Later commits change documents, comments and the
pending list, and refactor transfer.py without changing a deck it writes.
"Extracted" means that the TAC and the buffer are simulated from their
extracted layouts (Magic, capacitance only) while the other blocks are
schematic; "schematic" means schematic throughout. None comes from the
real-number model, which is not built yet.

| row | limit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|
| taut_50ns: tau/T at 50 ns after trim (gain / offset code) | 0.80-0.90 | 0.855 (13 / 15) | 0.868 (20 / 17) | 0.842 (10 / 14) | extracted TAC, buffer | met |
| taut_2ns: tau/T at 2 ns after trim | >= 0.05 | 0.172 | 0.286 | 0.118 | extracted TAC, buffer | met |
| taut_50ns_mismatch, 10 seeds at tt | 0.80-0.90 | 0.811-0.884 | | | extracted TAC, buffer | met in 10 of 10 |
| taut_2ns_mismatch, 10 seeds at tt | >= 0.05 | 0.141-0.186 | | | extracted TAC, buffer | met in 10 of 10 |
| droop: hold droop over 300 us at 105 C | <= 5 mV | 0.93 | 0.84 | 1.10 | extracted TAC, buffer | met (stretch 1 mV missed at ff_hot) |
| buffer_pm: phase margin, real load | >= 55 deg | 84.2 | 87.4 | 81.6 | extracted buffer | met |
| osc_span: period span over 16 codes | >= 10 ns | 18.5 | 22.8 | 16.2 | schematic | met |
| osc_startup: first full edge after en | <= 100 ns | 23.3 | 29.0 | 20.2 | schematic | met |
| convert: \|N_Y/N_DCO - tau/T\|, 64 samples, 25 ns | <= 0.2 T | 0.151 | 0.062 | 0.062 | extracted TAC, buffer | met |
| power of vdda during a conversion | <= 1.1 mW (tt) | 0.526 | (0.360) | (0.852) | extracted TAC, buffer | met |
| inl, model_agreement, sigma_25ns, logic and flow rows | | | | | | not built |

The project's own rows in the same run:

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| trim_centred: gain code (and in 10 seeds) | 6-25 | 13 (12-14) | 20 | 10 | met |
| gap_50ns: verified tau/T less the line run's prediction | +-0.01 T | 0.007 | 0.018 | -0.002 | missed at ss_cold |
| osc_mean_hot: mean period at 105 C | <= 18 ns | | | 14.6 | met (17.6 ns at ss, 1.62 V, 105 C in `doc/crossings.md`) |
| osc_t_min, osc_monotonic | >= 6 ns, 1 | 6.90, 1 | 8.79, 1 | 6.29, 1 | met |
| osc_kick: cktau's duty with the oscillator on less before | +-0.002 T | -0.0007 | -0.0006 | -0.0005 | met |
| events_recover: vb after each error event | <= 1 mV | 0.064 | 0.056 | 0.062 | met |
| events_nostop_bound: vtac on a missing STOP, code 12 | <= 0.75 V | 0.78 | 0.92 | 0.72 | missed at tt and ss_cold |
| sampler_hold: Q with its clock low for 1 us | <= 0.1 V | 0.002 | 0.001 | 0.003 | met |
| ktac (signoff/tac.toml): K_TAC at code 16 | 4.2-9.9 mV/ns | 6.36 | 4.81 | 7.46 | met, drawn TAC passes DRC and LVS |
| pm (signoff/buffer.toml): buffer alone | >= 55 deg | 84.3 | 87.5 | 81.7 | met, drawn buffer passes DRC and LVS |

The conversions behind `convert` (trim code 0, offset code 16, 25 ns)
gave N_Y/N_DCO = 10/64, 22/64, 17/64 against tau/T = 0.308, 0.282, 0.327
from cktau's duty (tt, ss_cold, ff_hot); 64 samples have a standard
deviation of about 0.057, so the tt figure lies 2.6 of them from tau/T.
A transfer run took 1390-1524 CPU seconds, 2143 in the one seed that needed a second verification round. The oscillator's mean period is
16.4 / 20.5 / 14.6 ns, so 2^14 samples take 269 / 336 / 240 us. Other
figures: the line pair's sigma(D_A - D_B) is 0.38 ns over 10 seeds at
equal control (`make pair`); the edge numerics' convergence is in
`doc/convergence.md`, the corner crossings in `doc/crossings.md`, each
design failure in `doc/failures.md` and every review finding in
`doc/design_review.rst`.

## Use

Two commands do all set-up on a fresh machine of this kind (Debian with the
open analog and digital tools: ngspice with its Icarus bridge, Icarus
Verilog, Verilator, Yosys, OpenROAD with its flow scripts under
`$FLOW_HOME`, Magic, netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, and
`signoff`):

    make convert    # one conversion at typical: 25 ns, 64 samples;
                    # prints N_Y/N_DCO against tau/T
    make test       # the short tests, the logic's tests, the layouts and the
                    # model, then signoff run on every configuration in signoff/

`signoff` is the project's sign-off tool and the project needs it: it runs
the benches at every corner and holds each figure to the specification's
rows (`signoff/daprsa.limits.toml`, a locked copy) and the project's own.
Only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, the one list of what is not met or
not built yet. `.ci/run` runs `make test` and prints that list.

Trimming a part takes two static codes, searched in this order: the offset
of line B (`otrim0..4`, mid-code 16) so that a 25 ns interval at gain code 0
reads tau/T = 0.30, then the TAC's gain (`trim0..4`) so that 50 ns reads
0.85. A cubic through nine calibration intervals then turns N_Y/N_DCO into
dt. START must come at least 200 ns after `arm` rises, so that vb has
returned to vref after an interval of up to 80 ns or a missing STOP. The
datasheet gives the pins, registers and the tester's sequence.

Other targets: `make layout` draws the TAC and the buffer (GDS in
`build/layout`); `make model` builds the model's tester and
`make -C model run` runs it on a typed-in typical parameter file; `make
plots` writes the datasheet's plots from a sign-off run; `make pair` runs
the line pair over 10 mismatch seeds;
`make convergence` writes `doc/convergence.md`; `make crossings` writes
`doc/crossings.md`; `make block BENCH=tac_tran CORNER=ss_cold` runs one
block bench of `benches/blocks/`; `make -C rtl test` the logic's Icarus
tests; `make unit` the Python tests.

## Repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: bias, tac, buffer, vcdl, combiner, dco; `daprsa.spice` wires them |
| `layout/` | the Magic scripts that draw the TAC and the buffer, and the script that renders their pictures |
| `rtl/` | the digital top `daprsa_digital` (control on CK_IN, range flags, result hand-over, registers) and the conversion logic on the oscillator clock, with its d_cosim wrapper |
| `model/` | the real-number model of the analog macro, one module a block, and the tester sequence |
| `flow/` | the ORFS configuration, constraints and timing script for the digital top |
| `benches/` | the row benches (decks and command benches: transfer, model, sampling, logic, flow), their measurement code, and `blocks/` for block benches |
| `signoff/` | `daprsa.toml` (kind models), `tac.toml` and `buffer.toml` (kind analog), the locked `daprsa.limits.toml`, `pending` |
| `tests/` | Python tests of every measurement, search and fit; `rtl/` and `logic/` the logic's tests; `cases/` inputs written here; `faults/` planted faults |
| `doc/` | datasheet and its plots, design review table, design failures, attempts at unmet rows, convergence table, corner crossings, layout pictures |
