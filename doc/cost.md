# Cost of the sign-off run

Made by `python3 doc/cost_table.py` from test. A run's time is the span of its folder's file times (about its CPU time where as many runs ran as there were cores).

## match: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 3 |
| lvs | 0 |
| pex | 0 |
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
| drc | 5 |
| lvs | 1 |
| pex | 1 |
| lef | 0 |
| spec | 5 |
| rebuilt | 0 |
| goals | 0 |
| faults | 5 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| multcap | 3 | 0.2 | 0.1 |
| all | 3 | 0.2 | |

## robeh: verdict FAIL

| check | seconds (wall) |
|---|---|
| lock | 0 |
| logic | 0 |
| liberty | 0 |
| arcs | 0 |
| reference | 0 |
| spec | 2110 |
| rebuilt | 0 |
| goals | 0 |
| faults | 200 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| brownout | 1 | 8.1 | 8.1 |
| clamp | 3 | 27.1 | 9.2 |
| clampiv | 3 | 0.0 | 0.0 |
| clampstab | 3 | 0.1 | 0.0 |
| clampstep | 3 | 0.0 | 0.0 |
| detdelay | 1 | 0.0 | 0.0 |
| detramp | 3 | 0.2 | 0.1 |
| iq | 1 | 0.0 | 0.0 |
| model | 3 | 29.1 | 10.0 |
| pce | 3 | 22.8 | 7.8 |
| rect | 3 | 5.3 | 1.9 |
| release | 3 | 13.4 | 4.5 |
| sense | 4 | 35.4 | 9.0 |
| snap | 3 | 26.6 | 9.1 |
| startup | 6 | 55.0 | 15.0 |
| switchdc | 2 | 0.0 | 0.0 |
| thresh | 93 | 12.7 | 0.6 |
| all | 138 | 236.0 | |

## store: verdict PASS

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
| storecap | 3 | 0.0 | 0.0 |
| all | 3 | 0.0 | |

## switch: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 4 |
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

All bench runs: 236 minutes (the faults' reruns are in the faults check's seconds above).
