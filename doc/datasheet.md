# daprsa datasheet

daprsa is a time-to-digital converter hard macro on SKY130 for
time-correlated single-photon counting. It measures the interval dt between
a START and a STOP edge over 2 to 50 ns by asynchronous random sampling and
averaging. A TAC charges a MIM hold capacitor for dt plus a pedestal, a
buffer copies the held voltage to the control of delay line A, and the
100 MHz CK_IN (T = 10 ns) runs through line A and through line B, which sits
at the reference. An edge combiner rises with line B's output and falls with
line A's, so its output CKtau has a duty cycle tau/T that grows with dt. A
current-starved ring oscillator, whose period a 17-bit PRBS steps through 16
codes, samples CKtau through one kit flip-flop. After N_DCO samples the ratio
x = N_Y/N_DCO estimates tau/T with variance P1·P0/N_DCO, and a cubic
calibration turns x into dt.

The macro is the analog top `cells/daprsa.spice` and the digital top
`rtl/daprsa_digital.sv`. The figures below come from the runs named in each
table. "Schematic" means every block as drawn in `cells/`, "extracted" means
the TAC and the buffer from their drawn layouts (capacitance only) with the
other blocks schematic, and "model" means the SystemVerilog real-number model
in `model/`, whose parameters come from transistor runs of the same corner.

## Using the converter

A conversion is one request on the host port. The host first writes the
gain trim, the offset trim and the four calibration coefficients (table
*Registers*), then pulses `req`. The control logic on CK_IN arms the TAC,
waits for STOP, launches CK_IN into both empty lines 8 cycles after STOP was
seen, waits 20 cycles for the hold to settle, and runs the oscillator until
`nsamp` samples are counted. It then stops the oscillator, hands the counts
over and resets the counters. A conversion of 2^14 samples takes 240 to
336 us, depending on the corner (model, CI run below).

The host reads the result word from `result_a` or `result_b`, as
`result_sel` points, captured on one edge of its own clock. Two copies are
kept and the select moves one cycle after the new copy is written, so a read
at any phase returns either the old word or the new one, never a mix (the
scheme of A. Mifsud, I. Sedgwick, N. Guerrini, "Asynchronous sampling of an
active non-synchronised time-to-digital converter", Electronics Letters,
2019). The interval is then

    x  = N_Y / N_DCO
    dt = c0 + c1·x + c2·x² + c3·x³   (ns)

For example, at typical with the model's coefficients from the CI run below
(c0 = -13.63, c1 = 94.49, c2 = -26.71, c3 = 3.857 ns), a count of
N_Y = 8192 in N_DCO = 16384 (x = 0.5) gives dt = 27.4 ns.

The flags are decided once, when CK_IN enters the empty lines: the logic
counts line B's rising edges before line A's first one. One edge means
0 <= tau < T (valid), none means tau < 0 (under-range, e.g. a STOP before
START), and two or more mean tau >= T (over-range, e.g. 80 ns). A missing
STOP ends the charge by a time-out and reads over-range. Note that
over-range marks a wrap of tau past T, not the end of the calibrated 48 ns
span, so an interval somewhat longer than 50 ns can still read valid. The
host can reject those by their dt estimate.

Arm must be held for 200 ns before a START: the buffer slews back from up to
0.8 V at about 5 V/us. After a missing STOP vtac can reach 0.92 V (ss_cold,
gain code 12, extracted TAC and buffer, CI run below), and at ss_cold, at
the gain codes that a die trims to there, the conversion that follows reads
long.

### Trim and calibration on the tester

Each die is trimmed and calibrated from pins and counts only, at the supply
and temperature at which it will convert. The gain that the trim corrects
moves with supply and temperature and nothing on the die tracks it: codes
and coefficients found at 25 C and 1.8 V and then held fail the 50 ns row
(tau/T 0.85 +- 0.05) at ss_cold and ff_hot, so a part whose supply or
temperature moves is trimmed and calibrated again there. The sequence:

1. Offset: at gain code 0 and a 25 ns interval (tau/T near 0.3, far from
   both wraps), the offset code is binary-searched MSB first on 2^14-sample
   counts towards 0.30.
2. Gain: 5 and 45 ns are read at gain code 0. The straight line through them
   only chooses where the search starts, because it misjudges the gain of the
   convex transfer by several codes. The gain code is then binary-searched
   MSB first on 50 ns counts towards 0.85. A reading that falls as the code
   rises, or that has no CKtau edges, is taken as too high (a wrap).
3. Offset again: the 25 ns reading at gain code 0 also holds the TAC's own
   gain, so a die with a strong TAC would trim to a low gain code and lose
   its 2 ns margin. The offset code is searched again at the gain code just
   found, towards 0.30 at 14 ns.
4. Gain again: the codes within 4 of the gain code are read at 50 ns, one at
   a time, and the one nearest 0.85 below a wrap is kept.
5. Calibration: nine intervals evenly spaced from 2 to 50 ns, each read as
   the mean N_Y/N_DCO of K = 32 conversions of 2^14 samples, and a
   least-squares cubic from x to dt. Its four coefficients are written to the
   coefficient registers. One conversion a point is not enough: its sigma of
   about 0.0039 T is 0.6 % FS after the trimmed slope, and the cubic carries
   it into every reading. The model's worst INL over ten tester seeds at the
   typical parameter file was 0.39 / 0.27 / 0.18 % FS at K = 8 / 16 / 32,
   and at ss_cold K = 16 left one seed of ten at 0.44 % FS, so K is 32. The
   calibration takes 9 x 32 conversions, about 75 ms of tester time a die,
   and the whole sequence about 78 ms at typical.

## Pins

### Analog top (`cells/daprsa.spice`)

| pin | direction | description |
|---|---|---|
| start, stop | in | interval edges, 0 to vdda; STOP counts only after START, a second START is ignored |
| arm | in | high clears the edge detector and holds C_H at vref; the conversion is armed when arm falls |
| trim0..trim4 | in | TAC gain code, trim0 the LSB: I_T = I_u·(25 + code) |
| otrim0..otrim4 | in | line B's offset code, otrim0 the LSB, mid-code 16 |
| ck_in_a, ck_in_b | in | CK_IN into line A and line B (gated by the logic) |
| en | in | oscillator enable; ckdco rests low while en is low |
| code0..code3 | in | oscillator period code, taken on ckdco's rising edge |
| iref | in | 10 uA bias current into a diode nfet |
| vref | in | 0.2 V reference through 1 kOhm: C_H's reset level, both lines' V-to-I reference, line B's control |
| cktau | out | duty-cycle output, tau/T |
| ckdco | out | oscillator output, the sampler's clock |
| cka, ckb | out | line A's and line B's outputs, to the range flags |
| vtac, vb | out | hold node and buffer output, for observation only |
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |

### Digital top (`rtl/daprsa_digital.sv`)

| pin | direction | width | description |
|---|---|---|---|
| ck_in | in | 1 | CK_IN, 100 MHz |
| por_n | in | 1 | power-on reset, active low, asynchronous; seeds the LFSR |
| req | in | 1 | conversion request, taken when idle |
| wr, addr, wdata | in | 1, 3, 20 | register write on ck_in |
| result_a, result_b | out | 33 each | the two copies of the result word |
| result_sel | out | 1 | the copy that is current (1 = result_b) |
| busy | out | 1 | a conversion is in progress |
| c0, c1, c2, c3 | out | 20 each | calibration coefficients |
| start, stop | in | 1 each | the interval edges, as at the analog top |
| cka, ckb | in | 1 each | the lines' outputs |
| cktau | in | 1 | to the kit sampler (sky130_fd_sc_hd__dfxtp_1) |
| ckdco | in | 1 | oscillator clock |
| arm | out | 1 | TAC arm |
| trim, otrim | out | 5 each | gain and offset codes |
| ck_in_a, ck_in_b | out | 1 each | gated CK_IN, through kit clock gates |
| en | out | 1 | oscillator enable |
| code | out | 4 | oscillator code from the LFSR |

### Registers

| address | name | width | reset | description |
|---|---|---|---|---|
| 0 | trim | 5 | 16 | TAC gain code |
| 1 | otrim | 5 | 16 | line B offset code |
| 2-5 | c0-c3 | 20 | 0 | calibration coefficients, two's complement, 10 fraction bits, in ns (LSB 0.977 ps) |
| 6 | nsamp | 15 | 16384 | samples a conversion, copied at the request |

### Result word

| bits | field |
|---|---|
| 32 | valid: the word belongs to the last conversion |
| 31 | over-range |
| 30 | under-range |
| 29:15 | N_DCO |
| 14:0 | N_Y |

A new request rewrites the word with valid low and the old counts.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdda | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 25 | 105 | C |
| CK_IN frequency | | 100 | | MHz |
| iref | | 10 | | uA |
| vref | | 0.2 | | V |
| interval dt | 2 | | 50 | ns |
| re-arm time before START | 200 | | | ns |

## Power by block

Measured by `benches/blocks/power_blocks.sp` (`make block BENCH=power_blocks
CORNER=tt`, run on 2026-12-21 on the tree of commit 7795123), schematic
throughout, at typical: each leaf block on its own ammeter from vdda, one
25 ns conversion at gain code 13 and offset code 15, then the hold with
CK_IN running through both lines and the oscillator running at code 8.
Currents are averaged over 300-500 ns.

| block | power (uW) |
|---|---|
| bias | 24.0 |
| tac | 32.8 |
| buffer | 72.7 |
| line A | 166.2 |
| line B | 166.3 |
| combiner | 17.2 |
| dco | 26.0 |
| total | 505 |

The sampler and the logic take the digital supply and are not included.

## Specification rows

The tables below come from one run of `.ci/run` on a clean clone of
commit c035272 (2026-12-22): `signoff run signoff/daprsa.toml` and the
configurations of the drawn TAC and buffer. The source column says whether a
figure is the schematic's, the extracted layout's (TAC and buffer drawn, the
rest schematic), the model's, or the logic's. The 2 ns and 50 ns points are
read on whole-chain conversions at the converged setting of
`doc/convergence.md`.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| taut_50ns: tau/T at 50 ns after trim at that corner (gain / offset code, first two trim steps) | 0.80-0.90 | 0.854 (13 / 15) | 0.843 (19 / 17) | 0.839 (10 / 14) | extracted TAC, buffer |
| taut_2ns: tau/T at 2 ns after trim at that corner (codes of the row above, first two trim steps) | >= 0.05 | 0.171 | 0.281 | 0.121 | extracted TAC, buffer |
| taut_50ns_mismatch, 10 seeds at tt | 0.80-0.90 | 0.829-0.855 over 9; sample 8 no value (line A drops CK_IN from vb 0.50 V) |  |  | extracted TAC, buffer |
| taut_2ns_mismatch, 10 seeds at tt | >= 0.05 | 0.158-0.191 over 9; sample 8 no value |  |  | extracted TAC, buffer |
| droop: hold droop over 300 us at 105 C (mV) | <= 5 | 0.84-1.10 over the corners |  |  | extracted TAC, buffer |
| buffer_pm: phase margin, real load (deg) | >= 55 | 81.6-87.4 over the corners |  |  | extracted buffer |
| osc_span: period span over 16 codes (ns) | >= 10 | 16.2-22.8 over the corners |  |  | schematic |
| osc_startup: first full edge after en (ns) | <= 100 | 20.2-29.0 over the corners |  |  | schematic |
| convert: \|N_Y/N_DCO - tau/T\|, 64 samples, 25 ns (T) | <= 0.2 | 0.0196 | 0.0012-0.0310 over the corners |  | extracted TAC, buffer |
| power of vdda during a conversion (mW) | <= 1.1 (tt) | 0.527 | (0.361) | (0.855) | extracted TAC, buffer |
| inl: after calibration from counts, worst of 10 seeds, 17 intervals (% FS) | <= 0.5 | 0.236 | 0.344 | 0.227 | model |
| model_agreement: \|tau/T model - chain\|, 5 intervals (T) | <= 0.02 | 0.0042 | 0.0137 | 0.0087 | model against extracted chain |
| sigma_25ns (stretch): sigma of N_Y/N_DCO, 2^14 samples (T) | <= 0.0045 | 0.00360 | 0.00413 | 0.00444 | model |
| logic_bench: failures of the bench around the model | 0 | 0 |  |  | logic |
| logic_reset: unknown outputs after reset | 0 | 0 |  |  | logic |
| flow_violations: after routing | 0 | 0 |  |  | logic |
| setup / hold slack, slow corner (ns) | >= 0 | 0.259 / 0.290 |  |  | logic |
| setup / hold slack, fast corner (ns) | >= 0 | 0.821 / 0.099 |  |  | logic |

The model's figures at each corner, from the same run:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain / offset code found by the tester (all four steps, at that corner) | 13 / 14 | 22 / 9 | 10 / 15 |
| TAC residual from a straight line at the trimmed code (mV) | 1.14 | 3.54 | 0.91 |
| line levels' largest departure from their cubic (ns) | 0.018 | 0.024 | 0.008 |
| conversion time of 2^14 samples (us) | 269 | 336 | 240 |
| sigma at 25 ns over the Bernoulli limit | 0.92 | 1.06 | 1.14 |
| die cases (best code 4, offsets of +2.2 and -2.2 ns) | pass | pass | pass |

The oscillator's period jitter in the model is an estimate from `.noise`
of its unit current (0.026-0.034 ns rms a period), because ngspice's devices
are silent in transient. The model's TAC is vtac(dt) as a table at nine
intervals and five codes around the trimmed one, so the trim DAC's groups
and the ramp's curvature enter the model.

## Curves

Made by `make plots` (`scripts/plots.py`) from the bench folders of the CI
run of commit 7795123, whose model calibrated on noise-free readings and took
the TAC as affine in the code; they have not been remade from the run above.

Transfer before and after calibration (model, every corner):

![transfer](plot_transfer.png)

INL after calibration (model, every corner; the dashed lines are the
0.5 % FS limit):

![INL](plot_inl.png)

Sigma of N_Y/N_DCO at 25 ns against N_DCO (model, 64 conversions a point;
the lines are the Bernoulli limit sqrt(P1·P0/N_DCO), the dashed line the
0.0045 T stretch row):

![sigma](plot_sigma.png)

Oscillator period by code (schematic, the model bench's `osc` runs):

![oscillator](plot_osc.png)

Buffer loop gain at 0.45 V with its real load (extracted buffer):

![buffer loop gain](plot_buffer_loop.png)

The drawn TAC and buffer (`make layout`, rendered by `layout/png.py`):

![TAC layout](layout_tac.png)

![buffer layout](layout_buffer.png)
