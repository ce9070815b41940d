# CI time by bench and corner

From the run of `.ci/run` on a clean clone of commit c035272 (2026-12-22,
8 cores, empty HOME). `make test` took 5055 s of wall time (84 minutes)
and 37987 s of CPU (633 minutes, user and system, every child process
included), as `.ci/run` printed:

    CI time: 5055.497 s wall, 37775.778 s user, 211.710 s system

The table below is `scripts/cpu_table.py` run on that run's `build/signoff`
folder. Its command benches (transfer, model, logic, flow, sampling) report
their children's CPU seconds (`cpu_s`); a deck's CPU is ngspice's own user
and system time from the /proc stat line that every deck prints at its end.
`.ci/run` itself did not write the table: the transfer run of mismatch
sample 8 stopped at its search (line A drops CK_IN on that die, listed in
`signoff/pending`) and printed no `cpu_s`, and `scripts/cpu_table.py` stops
on a run folder without its figure. The table here was made from a copy of
the folder without that run, so it leaves out that run's CPU, and it does
not hold the unit tests, the builds or the planted faults' reruns (the
difference to the 633 minutes above).

| configuration | bench | ff_hot | ff_hot_temp_105 | ss_cold | ss_cold_temp_105 | tt | tt_sample_1 | tt_sample_10 | tt_sample_2 | tt_sample_3 | tt_sample_4 | tt_sample_5 | tt_sample_6 | tt_sample_7 | tt_sample_9 | tt_temp_105 | all |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| buffer | buffer_pm | 0.0 |  | 0.0 |  | 0.0 |  |  |  |  |  |  |  |  |  |  | 0.0 |
| daprsa | buffer_ac | 0.1 |  | 0.1 |  | 0.1 |  |  |  |  |  |  |  |  |  |  | 0.2 |
| daprsa | convert | 25.8 |  | 30.2 |  | 27.4 |  |  |  |  |  |  |  |  |  |  | 83.3 |
| daprsa | droop |  | 2.5 |  | 2.6 |  |  |  |  |  |  |  |  |  |  | 2.7 | 7.8 |
| daprsa | events | 3.9 |  | 4.7 |  | 4.0 |  |  |  |  |  |  |  |  |  |  | 12.6 |
| daprsa | flags | 12.4 |  | 13.9 |  | 13.5 |  |  |  |  |  |  |  |  |  |  | 39.9 |
| daprsa | flow |  |  |  |  | 9.3 |  |  |  |  |  |  |  |  |  |  | 9.3 |
| daprsa | logic |  |  |  |  | 1.4 |  |  |  |  |  |  |  |  |  |  | 1.4 |
| daprsa | model | 91.8 |  | 84.9 |  | 85.3 |  |  |  |  |  |  |  |  |  |  | 262.1 |
| daprsa | osc | 1.2 |  | 1.2 |  | 1.2 |  |  |  |  |  |  |  |  |  |  | 3.6 |
| daprsa | sampling | 2.5 |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 2.5 |
| daprsa | transfer | 15.9 |  | 14.6 |  | 15.9 | 15.6 | 15.7 | 15.7 | 15.7 | 15.2 | 15.8 | 15.2 | 14.9 | 15.7 |  | 185.7 |
| tac | tac_k | 1.6 |  | 1.7 |  | 1.6 |  |  |  |  |  |  |  |  |  |  | 5.0 |

Sum over the benches: 613 CPU minutes.
