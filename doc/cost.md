# Cost of the sign-off run

Made by `python3 doc/cost_table.py` from the CI run of 534cd79 (.ci/run on a clean clone, 8 cores, empty HOME, 2026-12-26: make test 3283 s, .ci/run 55.4 min, on a machine that ran every bench 2 to 3 times slower than the CI run of 89f4d13 the day before). A run's time is the span of its folder's file times (about its CPU time where as many runs ran as there were cores).

## clamp: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 12 |
| lvs | 3 |
| pex | 3 |
| lef | 0 |
| spec | 6 |
| rebuilt | 0 |
| goals | 0 |
| faults | 0 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| clampiv | 1 | 0.1 | 0.1 |
| all | 1 | 0.1 | |

## det: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 14 |
| lvs | 2 |
| pex | 2 |
| lef | 0 |
| spec | 5 |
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
| drc | 8 |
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
| drc | 22 |
| lvs | 2 |
| pex | 2 |
| lef | 0 |
| spec | 21 |
| rebuilt | 0 |
| goals | 0 |
| faults | 24 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| multcap | 3 | 0.9 | 0.3 |
| all | 3 | 0.9 | |

## robeh: verdict OPEN

| check | seconds (wall) |
|---|---|
| lock | 0 |
| logic | 0 |
| liberty | 0 |
| arcs | 0 |
| reference | 0 |
| spec | 3036 |
| rebuilt | 0 |
| goals | 0 |
| faults | 182 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| brownout | 1 | 11.7 | 11.7 |
| clamp | 3 | 44.8 | 15.1 |
| clampiv | 3 | 0.2 | 0.1 |
| clampstab | 3 | 0.3 | 0.2 |
| clampstep | 3 | 0.1 | 0.0 |
| detdelay | 1 | 0.1 | 0.1 |
| detramp | 3 | 0.2 | 0.1 |
| iq | 1 | 0.1 | 0.1 |
| model | 3 | 52.5 | 21.8 |
| pce | 3 | 53.0 | 18.2 |
| rect | 3 | 13.1 | 4.5 |
| release | 3 | 19.6 | 7.1 |
| sense | 4 | 80.4 | 28.4 |
| snap | 3 | 36.7 | 12.7 |
| startup | 6 | 63.3 | 18.6 |
| switchdc | 2 | 0.0 | 0.0 |
| thresh | 93 | 14.2 | 0.3 |
| all | 138 | 390.2 | |

## robeh_cold: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| logic | 0 |
| liberty | 0 |
| arcs | 0 |
| reference | 0 |
| spec | 1283 |
| rebuilt | 0 |
| goals | 0 |
| faults | 0 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| rect | 1 | 5.9 | 5.9 |
| sense | 1 | 19.9 | 19.9 |
| startup | 1 | 21.3 | 21.3 |
| all | 3 | 47.1 | |

## store: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 12 |
| lvs | 2 |
| pex | 2 |
| lef | 0 |
| spec | 4 |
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
| drc | 9 |
| lvs | 1 |
| pex | 1 |
| lef | 0 |
| spec | 2 |
| rebuilt | 0 |
| goals | 0 |
| faults | 0 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| switchdc | 2 | 0.0 | 0.0 |
| all | 2 | 0.0 | |

All bench runs: 438 minutes (the faults' reruns are in the faults check's seconds above).
