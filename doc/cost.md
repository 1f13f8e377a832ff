# Cost of the sign-off run

Made by `python3 doc/cost_table.py` from the CI run of 89f4d13 (.ci/run on a clean clone, 8 cores, empty HOME, 2026-12-25: make test 1529 s, .ci/run 1551 s). A run's time is the span of its folder's file times (about its CPU time where as many runs ran as there were cores).

## clamp: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 6 |
| lvs | 1 |
| pex | 1 |
| lef | 0 |
| spec | 4 |
| rebuilt | 0 |
| goals | 0 |
| faults | 0 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| clampiv | 1 | 0.0 | 0.0 |
| all | 1 | 0.0 | |

## det: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 7 |
| lvs | 2 |
| pex | 2 |
| lef | 0 |
| spec | 3 |
| rebuilt | 0 |
| goals | 0 |
| faults | 0 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| detthresh | 3 | 0.1 | 0.0 |
| all | 3 | 0.1 | |

## match: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 5 |
| lvs | 1 |
| pex | 1 |
| lef | 0 |
| spec | 2 |
| rebuilt | 0 |
| goals | 0 |
| faults | 0 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| matchcap | 3 | 0.0 | 0.0 |
| all | 3 | 0.0 | |

## multiplier: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 9 |
| lvs | 1 |
| pex | 1 |
| lef | 0 |
| spec | 9 |
| rebuilt | 0 |
| goals | 0 |
| faults | 14 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| multcap | 3 | 0.4 | 0.1 |
| all | 3 | 0.4 | |

## robeh: verdict OPEN

| check | seconds (wall) |
|---|---|
| lock | 0 |
| logic | 0 |
| liberty | 0 |
| arcs | 0 |
| reference | 0 |
| spec | 1410 |
| rebuilt | 0 |
| goals | 0 |
| faults | 84 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| brownout | 1 | 6.9 | 6.9 |
| clamp | 3 | 22.3 | 7.6 |
| clampiv | 3 | 0.1 | 0.0 |
| clampstab | 3 | 0.2 | 0.1 |
| clampstep | 3 | 0.0 | 0.0 |
| detdelay | 1 | 0.0 | 0.0 |
| detramp | 3 | 0.1 | 0.0 |
| iq | 1 | 0.0 | 0.0 |
| model | 3 | 24.4 | 8.2 |
| pce | 3 | 20.4 | 7.0 |
| rect | 3 | 5.4 | 1.9 |
| release | 3 | 11.0 | 3.7 |
| sense | 4 | 30.4 | 7.9 |
| snap | 3 | 21.5 | 7.3 |
| startup | 6 | 30.3 | 8.3 |
| switchdc | 2 | 0.0 | 0.0 |
| thresh | 93 | 4.8 | 0.1 |
| all | 138 | 177.8 | |

## store: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 7 |
| lvs | 1 |
| pex | 1 |
| lef | 0 |
| spec | 2 |
| rebuilt | 0 |
| goals | 0 |
| faults | 0 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| storecap | 3 | 0.0 | 0.0 |
| all | 3 | 0.0 | |

## switch: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 5 |
| lvs | 1 |
| pex | 1 |
| lef | 0 |
| spec | 1 |
| rebuilt | 0 |
| goals | 0 |
| faults | 0 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| switchdc | 2 | 0.0 | 0.0 |
| all | 2 | 0.0 | |

All bench runs: 178 minutes (the faults' reruns are in the faults check's seconds above).

