# Long conversion on transistors

`make convert-long` runs the typical conversion of `make convert` (25 ns,
gain code 0, offset code 16, tt, extracted TAC and buffer, the other blocks
schematic, the conversion logic in d_cosim) with 256 samples instead of 64.
It takes about two hours of one core, so it stays outside CI.

The run recorded here (`make convert-long`, 2026-12-21) started from the
working files of this stage before they were committed. The deck it ran,
kept in its run folder, matches `benches/convert.sp` of commit 52559c6 line
for line apart from the `rusage time` line added for the CPU table.

| figure | value |
|---|---|
| N_Y / N_DCO | 79 / 256 = 0.3086 |
| ckdco rising edges counted in the window | 256 |
| tau/T from cktau's duty over the counting window | 0.3086 |
| difference | 0.0000 T |
| Bernoulli sigma, sqrt(p (1 - p) / 256) | 0.0289 T |
| largest gap of the counted edges' phases to CK_IN | 0.0217 T |
| duty in the hold before the oscillator starts | 0.3089 |
| power of vdda during the conversion | 0.527 mW |

N_Y/N_DCO lies within 2 Bernoulli sigmas of tau/T (it lands on it to four
digits, well inside the spread that 256 samples allow). The counted edges
cover the clock period with no gap wider than 0.022 T, so the samples do not
lock to CK_IN. With 64 samples the same deck reads 21/64 = 0.328 against
0.3086 at tt and 18/64 = 0.281 against 0.2825 at ss_cold (development
runs), 64 edges each.
