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
69(4), 2022, Sections II-III). Its main figure, calibrated INL within 0.5 %
of full scale, comes with the real-number model of the next stage.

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

RESULTS_TABLE

## Use

Two commands do all set-up on a fresh machine of this kind (Debian with the
open analog tools: ngspice with its Icarus bridge, Icarus Verilog, Magic,
netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, and `signoff`):

    make convert    # one conversion at typical: 25 ns, 64 samples;
                    # prints N_Y/N_DCO against tau/T
    make test       # the short tests, the logic's tests, the layouts, then
                    # signoff run on every configuration in signoff/

`signoff` is the project's sign-off tool and the project needs it: it runs
the benches at every corner and holds each figure to the specification's
rows (`signoff/daprsa.limits.toml`, a locked copy) and the project's own.
Only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, the one list of what is not met or
not built yet. `.ci/run` runs `make test` and prints that list.

Trimming a part takes two static codes, searched in this order: the offset
of line B (`otrim0..4`, mid-code 16) so that a 25 ns interval at gain code 0
reads tau/T = 0.30, then the TAC's gain (`trim0..4`) so that 50 ns reads
0.85. START must come at least 200 ns after `arm` rises, so that vb has
returned to vref after an interval of up to 80 ns or a missing STOP.

Other targets: `make layout` draws the TAC and the buffer (GDS in
`build/layout`); `make pair` runs the line pair over 10 mismatch seeds;
`make convergence` writes `doc/convergence.md`; `make crossings` writes
`doc/crossings.md`; `make block BENCH=tac_tran CORNER=ss_cold` runs one
block bench of `benches/blocks/`; `make -C rtl test` the logic's Icarus
tests; `make unit` the Python tests.

## Repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: bias, tac, buffer, vcdl, combiner, dco; `daprsa.spice` wires them |
| `layout/` | the Magic scripts that draw the TAC and the buffer, and the script that renders their pictures |
| `rtl/` | the conversion logic (SystemVerilog) and its d_cosim wrapper |
| `benches/` | the row benches, their measurement code, and `blocks/` for block benches |
| `signoff/` | `daprsa.toml` (kind models), `tac.toml` and `buffer.toml` (kind analog), the locked `daprsa.limits.toml`, `pending` |
| `tests/` | Python tests of every measurement and search; `rtl/` the logic's tests; `faults/` planted faults |
| `doc/` | design review table, design failures, convergence table, corner crossings, layout pictures |
