# Cost of the sign-off run

Made by `python3 doc/cost_table.py` from the CI run of .ci/run on a clean clone of commit 8ff02fc (2026-12-24, 8 cores, empty HOME, nothing else running; signoff's default parallelism). A run's time is the span of its folder's file times (about its CPU time where as many runs ran as there were cores).

## multiplier: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 5 |
| lvs | 1 |
| pex | 1 |
| lef | 0 |
| spec | 7 |
| rebuilt | 0 |
| goals | 0 |
| faults | 3 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| multcap | 3 | 0.3 | 0.1 |
| all | 3 | 0.3 | |

## robeh: verdict OPEN

| check | seconds (wall) |
|---|---|
| lock | 0 |
| logic | 0 |
| liberty | 0 |
| arcs | 0 |
| reference | 0 |
| spec | 1150 |
| rebuilt | 0 |
| goals | 0 |
| faults | 110 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| brownout | 1 | 5.6 | 5.6 |
| clamp | 3 | 20.6 | 7.0 |
| clampiv | 3 | 0.0 | 0.0 |
| clampstab | 3 | 0.1 | 0.0 |
| clampstep | 3 | 0.0 | 0.0 |
| detdelay | 1 | 0.0 | 0.0 |
| detramp | 3 | 0.1 | 0.0 |
| iq | 1 | 0.0 | 0.0 |
| pce | 3 | 17.0 | 5.7 |
| release | 3 | 9.3 | 3.3 |
| sense | 4 | 22.2 | 5.7 |
| snap | 3 | 17.9 | 6.1 |
| startup | 6 | 31.4 | 8.8 |
| switchdc | 2 | 0.0 | 0.0 |
| thresh | 93 | 4.4 | 0.1 |
| all | 132 | 128.8 | |

All bench runs: 129 minutes (the faults' reruns are in the faults check's seconds above).
