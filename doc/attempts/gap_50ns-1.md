# gap_50ns, attempt 1: a straight line between two chain points

What was changed: the transfer bench predicts tau/T at the chosen codes from
two line-run chain conversions (the offset read at gain code 0 and 25 ns,
and a high point at gain code 31 about 0.22 V higher in vb), taking tau/T as
straight in vb between them, and the TAC deck's bilinear vb(code, dt).

What it gave: the verified 50 ns reading less the prediction was 0.007 /
0.018 / -0.002 T at tt / ss_cold / ff_hot (budget 0.01 T). The line is
convex in vb, so a chord between the two points over-reads between them and
under-reads above; the search still lands inside 0.80-0.90 at every corner.

Run: `.ci/run` on a clean clone of commit 208bea2.
