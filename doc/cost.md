# Cost of the sign-off run

Made by `python3 doc/cost_table.py` from the CI run of .ci/run on a clean clone of commit 83c9a01 (2026-12-24, 8 cores, empty HOME; signoff's default parallelism). A run's time is the span of its folder's file times (about its CPU time where as many runs ran as there were cores).

## multiplier: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 6 |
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
| spec | 1312 |
| rebuilt | 0 |
| goals | 0 |
| faults | 354 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| brownout | 1 | 6.1 | 6.1 |
| clamp | 3 | 21.0 | 7.1 |
| clampiv | 3 | 0.0 | 0.0 |
| clampstab | 3 | 0.1 | 0.0 |
| clampstep | 3 | 0.0 | 0.0 |
| detdelay | 1 | 0.0 | 0.0 |
| detramp | 3 | 0.1 | 0.0 |
| iq | 1 | 0.0 | 0.0 |
| pce | 3 | 18.3 | 6.1 |
| release | 3 | 10.7 | 3.7 |
| sense | 4 | 23.3 | 6.0 |
| snap | 3 | 19.6 | 6.6 |
| startup | 6 | 44.3 | 12.9 |
| switchdc | 2 | 0.0 | 0.0 |
| thresh | 93 | 5.1 | 0.1 |
| all | 132 | 148.6 | |

All bench runs: 149 minutes (the faults' reruns are in the faults check's seconds above).
