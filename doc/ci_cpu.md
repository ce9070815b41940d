# CI time by bench and corner

From the run of `.ci/run` on a clean clone of commit d73895b (2026-12-21,
8 cores, empty HOME). `make test` took 6842 s of wall time (114 minutes)
and 48502 s of CPU (808 minutes, user and system, every child process
included), as `.ci/run` printed:

    CI time: 6841.703 s wall, 48239.914 s user, 262.528 s system

The table below is `build/ci_cpu.md` of that run, written by
`scripts/cpu_table.py`. Its command benches (transfer, model, logic, flow,
sampling) report their children's CPU seconds; for a deck it sums ngspice's
"Total analysis time", which is the run's elapsed time and counts the time
spent waiting for a core under load, so the deck rows (convert and flags
most) read high and the table sums to more than the CPU that `time`
measured.


| configuration | bench | ff_hot | ff_hot_temp_105 | ss_cold | ss_cold_temp_105 | tt | tt_sample_1 | tt_sample_10 | tt_sample_2 | tt_sample_3 | tt_sample_4 | tt_sample_5 | tt_sample_6 | tt_sample_7 | tt_sample_8 | tt_sample_9 | tt_temp_105 | all |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| buffer | buffer_pm | 0.0 |  | 0.0 |  | 0.0 |  |  |  |  |  |  |  |  |  |  |  | 0.0 |
| daprsa | buffer_ac | 0.1 |  | 0.1 |  | 0.1 |  |  |  |  |  |  |  |  |  |  |  | 0.3 |
| daprsa | convert | 46.4 |  | 55.3 |  | 48.9 |  |  |  |  |  |  |  |  |  |  |  | 150.6 |
| daprsa | droop |  | 3.7 |  | 3.7 |  |  |  |  |  |  |  |  |  |  |  | 3.8 | 11.2 |
| daprsa | events | 7.7 |  | 8.2 |  | 9.1 |  |  |  |  |  |  |  |  |  |  |  | 24.9 |
| daprsa | flags | 24.8 |  | 26.7 |  | 28.9 |  |  |  |  |  |  |  |  |  |  |  | 80.4 |
| daprsa | flow |  |  |  |  | 8.7 |  |  |  |  |  |  |  |  |  |  |  | 8.7 |
| daprsa | logic |  |  |  |  | 1.3 |  |  |  |  |  |  |  |  |  |  |  | 1.3 |
| daprsa | model | 112.3 |  | 101.9 |  | 105.2 |  |  |  |  |  |  |  |  |  |  |  | 319.5 |
| daprsa | osc | 1.6 |  | 1.4 |  | 1.5 |  |  |  |  |  |  |  |  |  |  |  | 4.4 |
| daprsa | sampling | 2.0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 2.0 |
| daprsa | transfer | 21.3 |  | 18.5 |  | 20.8 | 20.9 | 20.5 | 20.6 | 20.9 | 20.7 | 20.7 | 21.5 | 20.9 | 20.8 | 21.3 |  | 269.4 |
| tac | tac_k | 2.3 |  | 2.2 |  | 2.5 |  |  |  |  |  |  |  |  |  |  |  | 7.0 |

Sum over the benches: 880 CPU minutes.
