# Cost of the sign-off run

Made by `python3 doc/cost_table.py` from the CI run of e7775a4 (.ci/run on a clean clone, 8 cores, empty HOME, 2026-12-26: make test 1558 s, .ci/run 26.3 min; two scratch runs, the sense crossings and the design script's calibrations, ran beside it on the same machine). A run's time is the span of its folder's file times (about its CPU time where as many runs ran as there were cores).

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
| drc | 8 |
| lvs | 2 |
| pex | 2 |
| lef | 0 |
| spec | 3 |
| rebuilt | 0 |
| goals | 0 |
| faults | 0 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| detthresh | 3 | 0.0 | 0.0 |
| all | 3 | 0.0 | |

## match: verdict PASS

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
| faults | 13 |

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
| spec | 1474 |
| rebuilt | 0 |
| goals | 0 |
| faults | 61 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| brownout | 1 | 5.5 | 5.5 |
| clamp | 3 | 20.8 | 7.7 |
| clampiv | 3 | 0.1 | 0.0 |
| clampstab | 3 | 0.2 | 0.1 |
| clampstep | 3 | 0.0 | 0.0 |
| detdelay | 1 | 0.5 | 0.5 |
| detramp | 3 | 0.1 | 0.0 |
| iq | 1 | 0.0 | 0.0 |
| model | 3 | 23.5 | 10.0 |
| pce | 3 | 28.6 | 9.9 |
| rect | 3 | 3.8 | 1.3 |
| release | 3 | 9.6 | 3.4 |
| sense | 4 | 42.7 | 14.3 |
| snap | 3 | 17.9 | 6.2 |
| startup | 6 | 32.8 | 10.0 |
| switchdc | 2 | 0.0 | 0.0 |
| thresh | 93 | 6.7 | 0.1 |
| all | 138 | 193.0 | |

## robeh_cold: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| logic | 0 |
| liberty | 0 |
| arcs | 0 |
| reference | 0 |
| spec | 679 |
| rebuilt | 0 |
| goals | 0 |
| faults | 0 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| rect | 2 | 6.6 | 3.4 |
| sense | 2 | 22.2 | 11.2 |
| startup | 2 | 22.2 | 11.3 |
| all | 6 | 51.0 | |

## store: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 8 |
| lvs | 2 |
| pex | 2 |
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
| drc | 6 |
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

All bench runs: 244 minutes (the faults' reruns are in the faults check's seconds above).
