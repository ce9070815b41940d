# gap_50ns, attempt 2: the search on this die's own chain with vb held

What was changed: the transfer bench fits vb(code, dt) on a TAC deck that
draws the same die as the chain (the same kit cells in the same order in
every deck of a mismatch sample), and reads the offset and the high point on
the whole chain with vb held from a source at the fitted levels, instead of
on conversions of their own. tau/T is still taken as straight in vb between
the two points.

What it gave: the verified 50 ns reading less the prediction was -0.0084 /
-0.0045 / -0.0066 T at tt / ss_cold / ff_hot (budget 0.01 T), and -0.0015
to -0.0119 T over the ten mismatch samples, where the row does not apply.
The codes it picks read 0.830-0.858 at 50 ns over tt and its ten samples.

Run: development runs of commit 0ad2c9c (`signoff sim signoff/daprsa.toml
transfer --corner tt`, and `--samples 0` at ss_cold and ff_hot; extracted
TAC and buffer). The CI run named in the README repeats them.
