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

The figures below are from one run of `.ci/run` on a clean clone of commit
c035272 (2026-12-22, 8 cores, empty HOME). `signoff run` gave SIGNOFF PASS
on `signoff/buffer.toml` and `signoff/tac.toml` (the drawn blocks, DRC and
LVS clean, the planted layout fault caught) and SIGNOFF OPEN on
`signoff/daprsa.toml`, where 29 of 34 rows were met and the five that were
not are listed in `signoff/pending`: events_nostop_bound; inl_chain, which
CI does not measure; and the three mismatch rows, which have no value at
mismatch sample 8, where line A drops CK_IN pulses from vb 0.50 V (the
other nine samples are in the table). Its three planted faults were
caught. "Extracted" means that the TAC and the
buffer are simulated from their extracted layouts (Magic, capacitance only)
while the other blocks are schematic. "Model" means the real-number model
in `model/`, parameterised at each corner by the block runs of the same
`model` bench. The logic rows come from Verilator, Icarus and the stock ORFS
flow on sky130_fd_sc_hd. Commits after c035272 change the documents,
comments and `signoff/pending` only; a run of `.ci/run` on a clean clone of
cd627fe gave the same verdicts and worst figures.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| taut_50ns: tau/T at 50 ns after trim at that corner (gain / offset code, first two trim steps) | 0.80-0.90 | 0.854 (13 / 15) | 0.843 (19 / 17) | 0.839 (10 / 14) | extracted |
| taut_2ns: tau/T at 2 ns after trim at that corner (codes of the row above, first two trim steps) | >= 0.05 | 0.171 | 0.281 | 0.121 | extracted |
| taut_50ns_mismatch, 10 seeds at tt (gain codes 12-14; sample 8 no value, pending) | 0.80-0.90 | 0.829-0.855 over 9 |  |  | extracted |
| taut_2ns_mismatch, 10 seeds at tt (sample 8 no value, pending) | >= 0.05 | 0.158-0.191 over 9 |  |  | extracted |
| gap_50ns: verified tau/T less the search's prediction (T) | +-0.01 | -0.0056 | -0.0060 | -0.0065 | extracted |
| convert: N_Y / N_DCO against tau/T, 64 samples at 25 ns (T) | <= 0.2 | 21/64, 0.0196 off | 18/64, 0.0012 off | 19/64, 0.0310 off | extracted |
| power of the analog blocks at 100 MHz (mW) | <= 1.1 | 0.527 | (0.361) | (0.855) | extracted |
| inl: worst of 10 tester seeds, calibration from counts, K = 32 (% FS) | <= 0.5 | 0.236 | 0.344 | 0.227 | model |
| model_agreement: 5 intervals at the tester's codes (T) | <= 0.02 | 0.0042 | 0.0137 | 0.0087 | model against extracted chain |
| TAC linearity residual at the trimmed code (mV, % FS) | | 1.14, 0.40 | 3.54, 1.33 | 0.91, 0.31 | extracted |
| line levels' largest departure from their cubic (ns) | | 0.018 | 0.024 | 0.008 | schematic lines |
| sigma_25ns (stretch) and its ratio to the Bernoulli limit | <= 0.0045 T | 0.00360, 0.92 | 0.00413, 1.06 | 0.00444, 1.14 | model |
| osc_kick: cktau's duty, oscillator on less before (T) | +-0.002 | -0.0002 | -0.0003 | -0.0012 | extracted |
| tau/T with the oscillator running less without, 26 ns (T) | | -0.0019 | 0.0005 | -0.0002 | extracted chain |
| droop over 300 us at 105 C (mV) | <= 5 | 0.93 | 0.84 | 1.10 | extracted |
| events_nostop_bound: vtac on a missing STOP, code 12 (V) | <= 0.75 | 0.780 | 0.922 | 0.724 | extracted (pending) |

Every other row of `signoff/daprsa.toml` was met in the same run: buffer
phase margin 81.6-87.4 degrees, oscillator span 16.2-22.8 ns and start-up
20-29 ns, osc_t_min 6.29 ns at ff_hot, osc_mean_hot 14.6 ns, the range
flags at every corner, events_recover 0.064 mV, sampler_hold 2.9 mV,
sampling_conv_hot 239.5 us, the logic bench and reset test, and the flow
with setup / hold slack 0.259 / 0.290 ns slow and 0.821 / 0.099 ns fast.
The stretch row droop_1mv is missed at ff_hot (1.10 mV). `make convert-long`
read 79/256 = 0.3086 against 0.3086 at tt (`doc/convert_long.md`), and
`make inl-chain CORNER=ss_cold` gave the chain's own INL as 0.269 % FS on an
earlier commit (`doc/inl_chain.md`).

The transfer bench fits this die's vb on a TAC deck, reads the line offset
and a high point on the whole chain with vb held from a source, and then
verifies the chosen codes with 2 and 50 ns conversions. The model bench
reads the line pair the same way at nine held levels and takes a
least-squares cubic through them, because 0.03 ns of scatter in D_A is
0.5 % FS once the calibration maps it back to dt. The edge numerics are in
`doc/convergence.md`.

CI time depends on the machine, and the budget is not held on every one.
The run of c035272 took 84 minutes and 633 CPU minutes against 45 minutes
and 300; a run of cd627fe, with the same benches and the same figures,
made in another session on another machine, took 35 minutes and 257 CPU
minutes
(`doc/ci_cpu.md`). A chain reading is set by the lines' bias: line A's vp
settles with about 18 ns and a 28 ns tail after the hold or the clock's
start, so a reading needs 120-180 ns of simulated time (about 1.1 CPU
seconds a nanosecond in the run of c035272), and the benches on the chain
took 584 of that run's 613 tabled CPU minutes. A faster line bias belongs
to the lines' rework (`signoff/pending`, `budget_ci_time`).

## Use

Two commands do all set-up on a fresh machine of this kind (Debian with the
open analog and digital tools: ngspice with its Icarus bridge, Icarus
Verilog, Verilator, Yosys, OpenROAD with its flow scripts under
`$FLOW_HOME`, Magic, netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, and
`signoff`):

    make convert    # one conversion at typical: 25 ns, 64 samples;
                    # prints N_Y/N_DCO against tau/T
    make test       # builds the logic, the layouts and the model, then runs
                    # the short tests and the logic's tests beside signoff run
                    # on every configuration in signoff/

`signoff` is the project's sign-off tool and the project needs it: it runs
the benches at every corner and holds each figure to the specification's
rows (`signoff/daprsa.limits.toml`, a locked copy) and the project's own.
Only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, the one list of what is not met or
not built yet. `.ci/run` runs `make test` and prints that list.

A part is trimmed and calibrated at the supply and temperature at which it
will convert. The gain that the trim corrects moves with supply and
temperature (the codes found at the three corners differ, table above) and
nothing on the die tracks it: codes and coefficients found at 25 C and
1.8 V and then held fail the 50 ns row at ss_cold and ff_hot, so a part
whose supply or temperature moves is trimmed and calibrated again there.
Trimming takes two static codes, searched in this order: the offset
of line B (`otrim0..4`, mid-code 16) so that a 25 ns interval at gain code 0
reads tau/T = 0.30, then the TAC's gain (`trim0..4`) so that 50 ns reads
0.85, then (on the tester) the offset again at that gain code so that
14 ns reads 0.30, and the gain again within 4 codes. A cubic through nine calibration intervals,
each the mean of 32 conversions of 2^14 samples, then turns N_Y/N_DCO into
dt. START must come at least 200 ns after `arm` rises, so that vb has
returned to vref after an interval of up to 80 ns. After a missing STOP
vtac can exceed 0.8 V (row events_nostop_bound), and at ss_cold, at the
gain codes that a die trims to there, vb has not returned in 200 ns, so the
conversion that follows reads long. The datasheet gives the pins, registers
and the tester's sequence.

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
