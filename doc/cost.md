# Cost of the sign-off run

Made by `python3 doc/cost_table.py` from the CI run of .ci/run on a clean clone of commit d672906 (2026-12-24, 8 cores, empty HOME, nothing else running; signoff's default parallelism; make test took 1448 s of 1466 s). A run's time is the span of its folder's file times (about its CPU time where as many runs ran as there were cores).

## multiplier: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 4 |
| lvs | 1 |
| pex | 1 |
| lef | 0 |
| spec | 5 |
| rebuilt | 0 |
| goals | 0 |
| faults | 2 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| multcap | 3 | 0.2 | 0.1 |
| all | 3 | 0.2 | |

## robeh: verdict OPEN

| check | seconds (wall) |
|---|---|
| lock | 0 |
| logic | 0 |
| liberty | 0 |
| arcs | 0 |
| reference | 0 |
| spec | 1322 |
| rebuilt | 0 |
| goals | 0 |
| faults | 113 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| brownout | 1 | 5.8 | 5.8 |
| clamp | 3 | 21.2 | 7.2 |
| clampiv | 3 | 0.0 | 0.0 |
| clampstab | 3 | 0.1 | 0.0 |
| clampstep | 3 | 0.0 | 0.0 |
| detdelay | 1 | 0.0 | 0.0 |
| detramp | 3 | 0.1 | 0.0 |
| iq | 1 | 0.0 | 0.0 |
| model | 3 | 18.3 | 6.3 |
| pce | 3 | 17.2 | 5.8 |
| release | 3 | 9.7 | 3.3 |
| sense | 4 | 21.8 | 5.6 |
| snap | 3 | 18.7 | 6.3 |
| startup | 6 | 30.7 | 8.6 |
| switchdc | 2 | 0.0 | 0.0 |
| thresh | 93 | 4.2 | 0.1 |
| all | 135 | 147.9 | |

All bench runs: 148 minutes (the faults' reruns are in the faults check's seconds above).

