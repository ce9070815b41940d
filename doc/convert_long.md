# Long conversion

`make convert-long` runs the typical conversion of `make convert` with 256
samples in place of 64: a 25 ns interval at gain code 0 and offset code 16,
at tt, with the TAC and the buffer extracted and the logic in d_cosim. It
runs outside CI because it takes about two hours of one core.

## Set-up

The deck is `benches/convert.sp` itself. nsamp is a parameter of the deck,
and its 15 bits reach the logic as static sources through the input bridge.
`benches/convert_long.toml` names the deck as the bench `convert_long` with
a longer time-out, and the Makefile sets the parameter with signoff's
`--at nsamp=256`, whose `.param` follows the deck's own and so overrides it.
The bound on the run's length scales with nsamp (40 ns a sample).

    make convert-long

runs

    signoff sim benches/convert_long.toml convert_long --corner tt --at nsamp=256 --out build/convert_long

and prints the summary of `scripts/show_convert.py`.

## Recorded run

The run was started on 2026-12-21 at 14:26 UTC on uncommitted changes on
top of commit 4aff4ce. Its `benches/convert.sp`, `benches/convert_post.py`
and `benches/convert_long.toml` are those of commit 52559c6, apart from the
`rusage time` line that the commit adds to the deck. It took 7172 CPU
seconds (2 h 5 min on a shared machine) and ended when done rose at 4.63 us.

| figure | value |
|---|---|
| N_Y | 79 |
| N_DCO | 256 |
| samples seen on ckdco (`ndco_edges`) | 256 |
| N_Y/N_DCO | 0.30859 |
| tau/T from cktau, 421 whole periods of the counting window | 0.30855 |
| N_Y/N_DCO less tau/T | +0.00004 |
| Bernoulli sigma, sqrt(p(1-p)/N_DCO) with p = tau/T | 0.0289 |
| within 2 sigma | yes |
| largest gap between the samples' phases to CK_IN (`phase_gap_t`) | 0.0217 T |
| osc_kick_t | -0.0003 T |
| power of vdda during the conversion | 0.527 mW |

The difference lies far inside 2 sigma. That it is this small is the luck
of one draw: a conversion is one path of the LFSR and the oscillator, and
its sigma is 0.029 T. The samples cover the clock period without a cluster.
For N independent phases drawn uniformly over T, the largest gap is about
(ln N + 0.58)/N, which is 0.024 T for 256, and the run shows 0.022 T. The
64-sample runs of `convert` show 0.077, 0.086 and 0.065 T at tt, ss_cold
and ff_hot against 0.074 T, so we see no correlation of the samples with
CK_IN at either length.
