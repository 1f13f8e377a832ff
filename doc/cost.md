# Cost of the sign-off run

Made by `python3 doc/cost_table.py` from the CI run of 8c25dc7 (.ci/run on a clean clone, 8 cores, empty HOME, 2026-12-26: make test 3567 s, .ci/run 60.1 min, on the same machine as the CI run of 534cd79, which ran every bench 2 to 3 times slower than the CI run of 89f4d13). A run's time is the span of its folder's file times (about its CPU time where as many runs ran as there were cores).

## clamp: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 15 |
| lvs | 3 |
| pex | 3 |
| lef | 0 |
| spec | 9 |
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
| drc | 19 |
| lvs | 4 |
| pex | 4 |
| lef | 0 |
| spec | 7 |
| rebuilt | 0 |
| goals | 0 |
| faults | 0 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| detthresh | 3 | 0.1 | 0.1 |
| all | 3 | 0.1 | |

## match: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 12 |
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
| drc | 23 |
| lvs | 3 |
| pex | 3 |
| lef | 0 |
| spec | 27 |
| rebuilt | 0 |
| goals | 0 |
| faults | 24 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| multcap | 3 | 1.1 | 0.4 |
| all | 3 | 1.1 | |

## robeh: verdict OPEN

| check | seconds (wall) |
|---|---|
| lock | 0 |
| logic | 0 |
| liberty | 0 |
| arcs | 0 |
| reference | 0 |
| spec | 3328 |
| rebuilt | 0 |
| goals | 0 |
| faults | 181 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| brownout | 1 | 13.7 | 13.7 |
| clamp | 3 | 49.6 | 17.0 |
| clampiv | 3 | 0.2 | 0.1 |
| clampstab | 3 | 0.4 | 0.2 |
| clampstep | 3 | 0.1 | 0.0 |
| detdelay | 1 | 1.7 | 1.7 |
| detramp | 3 | 0.2 | 0.1 |
| iq | 1 | 0.1 | 0.1 |
| model | 3 | 57.5 | 25.0 |
| pce | 3 | 54.1 | 18.6 |
| rect | 3 | 13.1 | 4.5 |
| release | 3 | 23.1 | 8.1 |
| sense | 4 | 87.0 | 30.4 |
| snap | 3 | 45.0 | 15.8 |
| startup | 6 | 71.0 | 21.2 |
| switchdc | 2 | 0.0 | 0.0 |
| thresh | 93 | 12.2 | 0.2 |
| all | 138 | 429.2 | |

## robeh_cold: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| logic | 0 |
| liberty | 0 |
| arcs | 0 |
| reference | 0 |
| spec | 1329 |
| rebuilt | 0 |
| goals | 0 |
| faults | 0 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| rect | 1 | 5.1 | 5.1 |
| sense | 1 | 22.0 | 22.0 |
| startup | 1 | 22.0 | 22.0 |
| all | 3 | 49.1 | |

## store: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 15 |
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
| drc | 12 |
| lvs | 2 |
| pex | 2 |
| lef | 0 |
| spec | 3 |
| rebuilt | 0 |
| goals | 0 |
| faults | 0 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| switchdc | 2 | 0.0 | 0.0 |
| all | 2 | 0.0 | |

All bench runs: 480 minutes (the faults' reruns are in the faults check's seconds above).
