# events_nostop_bound, attempt 2: a time-out from START

What was changed: an RC time-out from START (twice the pedestal's R, five
times its C, so ten times t_ped: 86 ns at tt, 68 ns at ff_hot, 121 ns at
ss_cold) ends the charge when no STOP comes, and the hold sequence then runs
as usual. It tracks t_ped, so it always falls after 50 ns + t_ped.

What it gave: vtac up to 0.94 V at gain code 31 on the schematic (tac_tran),
and on the extracted TAC at gain code 12 in the events bench 0.78 / 0.92 /
0.72 V at tt / ss_cold / ff_hot (bound 0.75 V). Every conversion that follows
a missing STOP still meets events_recover. The time-out can't be shortened
much: at ff_hot it already ends only 10 ns after 50 ns + t_ped.

Run: `.ci/run` on a clean clone of commit 208bea2 (events bench, extracted
TAC and buffer).
