# CI time by bench and corner

Two runs of `.ci/run` on clean clones (8 cores, empty HOME) ran the same
benches and gave the same figures: commits after c035272 change documents,
comments and `signoff/pending` only.

| commit | date | wall | CPU, user and system, every child process |
|---|---|---|---|
| cd627fe | 2026-12-22 | 2119 s (35 minutes) | 15432 s (257 minutes) |
| c035272 | 2026-12-22 | 5055 s (84 minutes) | 37987 s (633 minutes) |

`.ci/run` printed, for each:

    cd627fe  CI time: 2118.538 s wall, 15287.870 s user, 144.315 s system
    c035272  CI time: 5055.497 s wall, 37775.778 s user, 211.710 s system

The two runs were made in different sessions, each on the machine it had
(8 cores, KVM, for cd627fe; the other machine's processor was not
recorded). Every bench took 2.0 to 3.4 times less CPU in the run of
cd627fe than in that of c035272, and the four largest (model, transfer,
convert, flags) 2.3 to 2.9 times (tables below), with the same figures, so
the difference lies in the machine each ran on, its speed or its load, not
in the work. The first run is within the budget of 45 minutes and 300 CPU
minutes, the second is not, and the project's own CI of 7a47a9a (the same
benches again) passed in 5321 s of wall time: the budget holds only on a
machine as fast as the first (`signoff/pending`, `budget_ci_time`).

The tables are `scripts/cpu_table.py` run on each run's `build/signoff`
folder. Its command benches (transfer, model, logic, flow, sampling) report
their children's CPU seconds (`cpu_s`); a deck's CPU is ngspice's own user
and system time from the /proc stat line that every deck prints at its end.
`.ci/run` itself wrote neither table: in both runs the transfer run of
mismatch sample 8 stopped at its search (line A drops CK_IN on that die,
listed in `signoff/pending`) and printed no `cpu_s`, and
`scripts/cpu_table.py` stops on a run folder without its figure. Each
table was made from a copy of the folder without that run, so it leaves
out that run's CPU, and neither holds the unit tests, the builds or the
planted faults' reruns (the difference to the totals above).

## cd627fe

| configuration | bench | ff_hot | ff_hot_temp_105 | ss_cold | ss_cold_temp_105 | tt | tt_sample_1 | tt_sample_10 | tt_sample_2 | tt_sample_3 | tt_sample_4 | tt_sample_5 | tt_sample_6 | tt_sample_7 | tt_sample_9 | tt_temp_105 | all |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| buffer | buffer_pm | 0.0 |  | 0.0 |  | 0.0 |  |  |  |  |  |  |  |  |  |  | 0.0 |
| daprsa | buffer_ac | 0.0 |  | 0.0 |  | 0.0 |  |  |  |  |  |  |  |  |  |  | 0.1 |
| daprsa | convert | 11.2 |  | 13.2 |  | 12.0 |  |  |  |  |  |  |  |  |  |  | 36.4 |
| daprsa | droop |  | 0.7 |  | 0.8 |  |  |  |  |  |  |  |  |  |  | 0.8 | 2.3 |
| daprsa | events | 1.3 |  | 1.4 |  | 1.4 |  |  |  |  |  |  |  |  |  |  | 4.2 |
| daprsa | flags | 4.0 |  | 5.1 |  | 4.8 |  |  |  |  |  |  |  |  |  |  | 13.9 |
| daprsa | flow |  |  |  |  | 4.3 |  |  |  |  |  |  |  |  |  |  | 4.3 |
| daprsa | logic |  |  |  |  | 0.6 |  |  |  |  |  |  |  |  |  |  | 0.6 |
| daprsa | model | 40.7 |  | 36.9 |  | 36.4 |  |  |  |  |  |  |  |  |  |  | 114.0 |
| daprsa | osc | 0.6 |  | 0.6 |  | 0.6 |  |  |  |  |  |  |  |  |  |  | 1.8 |
| daprsa | sampling | 0.9 |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.9 |
| daprsa | transfer | 5.7 |  | 5.0 |  | 5.6 | 5.4 | 5.7 | 5.4 | 5.8 | 5.5 | 5.9 | 5.8 | 6.0 | 5.6 |  | 67.5 |
| tac | tac_k | 0.6 |  | 0.6 |  | 0.6 |  |  |  |  |  |  |  |  |  |  | 1.8 |

Sum over the benches: 248 CPU minutes.

## c035272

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
