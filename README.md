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

The digital top `daprsa_digital` (`rtl/`) holds that logic together with the
host registers (both trims, the calibration coefficients) and the control on
CK_IN. The control arms the TAC, gates CK_IN off through the charge and
launches it into both empty lines (`ck_in_a`, `ck_in_b`), takes the range
flags from the first edges of `cka` and `ckb`, runs the oscillator for
`nsamp` samples and hands the counts over to the host.

## Results

The conversion on transistors now counts what it samples, the model is
calibrated from counts as a tester would calibrate a die, and the chain
readings were made cheaper. This stage's own run of `.ci/run` did not
finish in the working session that made it (a development run on a clean
clone was stopped after 30 minutes, when it was clear that sixteen and more
ngspice runs at once slowed each to a fifth of a core; the benches now run
fewer side by side), so the verdict of commit 3e79a19 and later is the one
CI gives it. The figures below are from development runs of the committed
benches at single corners, each named; "extracted" means the TAC and the
buffer from their extracted layouts (Magic, capacitance only), the other
blocks schematic.

| figure | tt | ss_cold | ff_hot | source and run |
|---|---|---|---|---|
| convert: N_Y / N_DCO against tau/T, 64 samples, 25 ns | 21/64 = 0.328 against 0.309 | 18/64 = 0.281 against 0.283 | 19/64 = 0.297 against 0.328 | extracted; `convert` of 52559c6 |
| convert: ckdco edges counted in the window | 64 | 64 | 64 | same runs |
| convert: largest phase gap of the counted edges to CK_IN (T) | 0.077 | 0.086 | 0.065 | same runs |
| convert: power of vdda during the conversion (mW) | 0.527 | (0.361) | (0.855) | same runs |
| osc_kick: cktau's duty, oscillator on less before (T) | -0.0003 | -0.0003 | -0.0010 | same runs |
| long conversion, 256 samples | 79/256 = 0.3086 against 0.3086 | | | extracted; `make convert-long`, `doc/convert_long.md` |
| inl: worst of 10 tester seeds, calibration from counts, K = 16 (% FS) | 0.268 | 0.440 | | model; `model` at tt, `make inl-chain` at ss_cold (K is 32 since) |
| inl between the calibration points (% FS) | 0.268 | | | same run |
| model_agreement: 5 intervals at the tester's codes (T) | 0.0065 | | | model against extracted chain; same run |
| TAC linearity residual at the trimmed code (mV, % FS) | 1.15, 0.40 | | | extracted; same run |
| sigma_25ns (stretch) and its ratio to the Bernoulli limit | 0.00396 T, 1.02 | | | model; same run |
| inl_chain: the chain's own INL over the 17 intervals (% FS) | | 0.269 | | extracted; `make inl-chain`, `doc/inl_chain.md` |
| model_agreement over the same 17 intervals (T) | | 0.0129 | | same run |
| tau/T with the oscillator running less without, 26 ns | -0.0015 | 0.0008 | | extracted chain; same run |
| die cases' x(2 ns): low gain code, offset +2.2 ns, -2.2 ns | 0.115, 0.149, 0.153 | | | model; same run |

The model run at tt trimmed to gain / offset codes 13 / 14. The transfer
bench is the previous stage's: a version with the second offset pass read
13 / 14 at tt too (0.838 at 50 ns, 0.157 at 2 ns), but lost cktau's edges
at 50 ns on mismatch sample 1 at every code pair it tried, where the
previous bench reads the row. The
model's sigma ratio comes from the 17-bit LFSR, whose new bits tie codes
about four edges apart: over the whole LFSR period it is 0.96 / 1.09 / 1.17
at tt / ss_cold / ff_hot for this oscillator's periods, so sigma_25ns
(stretch) stays near 0.0045 T at ff_hot. The edge numerics are in
`doc/convergence.md`: at the benches' 50 ps, reltol 5e-4 and trtol 1 the
largest move of a 2x tightening is 0.0015 T.

CI time is over its budget. A whole-chain conversion costs about 250 ns of
simulated time, 80 % of it the lines' bias settling after the hold, at
1.0-1.5 CPU seconds a nanosecond, and the rows need about 110 of them (13
transfer runs, three model runs of 16, three conversions of 1.5 us).
From the development runs that is about 13 CPU hours, or about an hour and
a half on 8 cores, against the 45-minute and 300-CPU-minute budget;
`.ci/run` prints its wall and CPU time and writes `build/ci_cpu.md`, CPU
minutes by bench and corner. A faster line bias is left to the lines'
rework, which resizes the same devices for matching (`signoff/pending`,
`budget_ci_time`).

### The last complete CI run

The figures below are from one run of `.ci/run` on a clean clone of commit
7795123 (2026-12-21, 8 cores, empty HOME), before this stage changed the
transfer, model and convert benches. It passed: `signoff run` gave SIGNOFF
PASS on `signoff/buffer.toml` and `signoff/tac.toml` (the drawn blocks, DRC
and LVS clean, the planted layout fault caught) and SIGNOFF OPEN on
`signoff/daprsa.toml`, where 31 of 33 rows were met and the two that were
not (gap_50ns and events_nostop_bound) are listed in `signoff/pending`; its
three planted faults (two in circuits, one in the logic) were caught. The
run took 87 minutes. "Extracted" means that the TAC and the buffer are
simulated from their extracted layouts (Magic, capacitance only) while the
other blocks are schematic. "Model" means the real-number model in
`model/`, parameterised at each corner by the block runs of the same `model`
bench. The logic rows come from Verilator, Icarus and the stock ORFS flow on
sky130_fd_sc_hd.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| taut_50ns: tau/T at 50 ns after trim (gain / offset code) | 0.80-0.90 | 0.857 (13 / 15) | 0.869 (20 / 17) | 0.843 (10 / 14) | extracted TAC, buffer |
| taut_2ns: tau/T at 2 ns after trim | >= 0.05 | 0.172 | 0.286 | 0.120 | extracted TAC, buffer |
| taut_50ns_mismatch, 10 seeds at tt | 0.80-0.90 | 0.800-0.884 |  |  | extracted TAC, buffer |
| taut_2ns_mismatch, 10 seeds at tt | >= 0.05 | 0.142-0.186 |  |  | extracted TAC, buffer |
| droop: hold droop over 300 us at 105 C (mV) | <= 5 | 0.93 | 0.84 | 1.10 | extracted TAC, buffer |
| buffer_pm: phase margin, real load (deg) | >= 55 | 84.2 | 87.4 | 81.6 | extracted buffer |
| osc_span: period span over 16 codes (ns) | >= 10 | 18.5 | 22.8 | 16.2 | schematic |
| osc_startup: first full edge after en (ns) | <= 100 | 23.3 | 29.0 | 20.2 | schematic |
| convert: \|N_Y/N_DCO - tau/T\|, 64 samples, 25 ns (T) | <= 0.2 | 0.152 | 0.108 | 0.124 | extracted TAC, buffer |
| power of vdda during a conversion (mW) | <= 1.1 (tt) | 0.527 | (0.361) | (0.854) | extracted TAC, buffer |
| inl: after calibration, 17 intervals (% FS) | <= 0.5 | 0.06434 | 0.05966 | 0.0768 | model |
| model_agreement: \|tau/T model - chain\|, 5 intervals (T) | <= 0.02 | 0.0056 | 0.0076 | 0.0059 | model against extracted chain |
| sigma_25ns (stretch): sigma of N_Y/N_DCO, 2^14 samples (T) | <= 0.0045 | 0.004268 | 0.004244 | 0.004727 | model |
| logic_bench: failures of the bench around the model | 0 | 0 |  |  | logic |
| logic_reset: unknown outputs after reset | 0 | 0 |  |  | logic |
| flow_violations: after routing | 0 | 0 |  |  | logic |
| setup / hold slack, slow corner (ns) | >= 0 | 0.259 / 0.290 |  |  | logic |
| setup / hold slack, fast corner (ns) | >= 0 | 0.821 / 0.099 |  |  | logic |

The project's own rows in the same run:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim_centred: gain code (10 seeds at tt) | 6-25 | 13 (11-13) | 20 | 10 |
| gap_50ns: verified tau/T less the line run's prediction (T) | +-0.01 | 0.0084 | 0.0188 | -0.0009 |
| osc_mean_hot: mean period at 105 C (ns) | <= 18 |  |  | 14.6 |
| osc_t_min: shortest period (ns) | >= 6 | 6.90 | 8.79 | 6.29 |
| osc_kick: cktau's duty, oscillator on less before (T) | +-0.002 | -0.0007 | -0.0004 | -0.0005 |
| events_recover: vb after each error event (mV) | <= 1 | 0.0642 | 0.056 | 0.062 |
| events_nostop_bound: vtac on a missing STOP, code 12 (V) | <= 0.75 | 0.78 | 0.922 | 0.724 |
| sampler_hold: Q with its clock low for 1 us (V) | <= 0.1 | 0.00243 | 0.00117 | 0.00294 |
| range_flags: flags on transistors | 1 | 1 | 1 | 1 |
| sampling_conv_hot: 2^14 samples at 105 C (us) | <= 300 |  |  | 239.5 |

The model's tester, from pins and counts only, trims each corner to gain /
offset codes 13 / 15, 20 / 16 and 10 / 14 (tt, ss_cold, ff_hot), within one
offset code of the transistor search, and its three die cases (a best gain code of 4, and line offsets of
+2.2 and -2.2 ns) trim into 0.80-0.90 at every corner. A conversion of 2^14
samples takes 269 / 336 / 240 us. The stretch rows are printed and gate
nothing: sigma_25ns is missed at ff_hot (0.0047 T, the Bernoulli limit being
0.0039 T) and droop_1mv at ff_hot (1.10 mV). The logic bench keeps two
listed misses (55 and 60 ns expected over-range where tau stays below T).
A transfer run took 1419-1535 CPU seconds, a model run 3666-3966. Other
figures: the line pair's sigma(D_A - D_B) is 0.38 ns over 10 seeds at equal
control (`make pair`); the edge numerics' convergence is in
`doc/convergence.md`, the corner crossings in `doc/crossings.md`, each
design failure in `doc/failures.md`, each recorded attempt at an unmet row
in `doc/attempts/`, and every review finding in `doc/design_review.rst`.
Commits after 7795123 add tests, documents and plots, and share the TAC deck
between two benches without changing the deck they write.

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
0.85, then (on the tester) the offset again at that gain code so that
14 ns reads 0.30, and the gain again within 4 codes. A cubic through nine calibration intervals,
each the mean of 32 conversions of 2^14 samples, then turns N_Y/N_DCO into
dt. START must come at least 200 ns after `arm` rises, so that vb has
returned to vref after an interval of up to 80 ns or a missing STOP. The
datasheet gives the pins, registers and the tester's sequence.

Other targets: `make convert-long` runs the typical conversion with 256
samples (about two hours of one core); `make inl-chain CORNER=ss_cold` reads
the whole chain at the 17 INL intervals at one corner and prints its own
INL (about an hour of CPU, outside CI); `make layout` draws the TAC and the buffer (GDS in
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
