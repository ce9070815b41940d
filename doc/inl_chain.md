# The chain's own INL

`make inl-chain CORNER=...` runs the model bench with the whole chain read
at the tester's codes at the 17 INL intervals (2 to 50 ns in 3 ns steps),
each in a conversion of its own. A least-squares cubic from tau/T to dt
through the nine calibration intervals (2 to 50 ns in 6 ns steps) then
gives the chain's INL over the 17, as (dt_estimate - dt) / 48 ns. It is the
transistors' answer to the model's `inl`, on cktau's duty (the expected
count) with no sampling noise. It runs outside CI: 28 chain conversions take
about three CPU hours.

## Recorded run

`make inl-chain CORNER=ss_cold` on a clean clone of commit 3e79a19
(2026-12-21), which calibrated the model at K = 16; the chain readings do
not depend on K. TAC and buffer extracted, the other blocks schematic.

| figure | ss_cold |
|---|---|
| tester's gain / offset code | 22 / 9 |
| inl_chain: the chain's INL over the 17 intervals | 0.269 % FS (limit 0.5) |
| model_agreement over the 17 intervals | 0.0129 T (limit 0.02), model above the chain from 11 ns up |
| the model's inl, worst of ten tester seeds at K = 16 | 0.440 % FS |
| TAC linearity residual at the trimmed code | 3.45 mV, 1.33 % FS |
| tau/T with the oscillator running less without, 26 ns | +0.0008 T |
| sigma_25ns (stretch) and its ratio to the Bernoulli limit | 0.00464 T, 1.19 |
| CPU, wall | 10352 s, 59 min (three conversions at a time, shared machine) |

| dt (ns) | 2 | 5 | 8 | 11 | 14 | 17 | 20 | 23 | 26 | 29 | 32 | 35 | 38 | 41 | 44 | 47 | 50 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chain | 0.1893 | 0.2212 | 0.2536 | 0.2892 | 0.3245 | 0.3583 | 0.3962 | 0.4340 | 0.4725 | 0.5080 | 0.5473 | 0.5882 | 0.6298 | 0.6723 | 0.7124 | 0.7555 | 0.7986 |
| model | 0.1857 | 0.2216 | 0.2568 | 0.2920 | 0.3282 | 0.3656 | 0.4036 | 0.4415 | 0.4799 | 0.5194 | 0.5601 | 0.6011 | 0.6421 | 0.6832 | 0.7246 | 0.7666 | 0.8095 |

Not run yet: tt and ff_hot.
