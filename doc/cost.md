# Cost of the sign-off run

Made by `python3 doc/cost_table.py` from the CI run of c67089f. A run's time is the span of its folder's file times (about its CPU time where as many runs ran as there were cores).

## clamp: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 7 |
| lvs | 2 |
| pex | 2 |
| lef | 0 |
| spec | 5 |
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
| drc | 7 |
| lvs | 2 |
| pex | 2 |
| lef | 0 |
| spec | 2 |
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
| drc | 8 |
| lvs | 1 |
| pex | 1 |
| lef | 0 |
| spec | 8 |
| rebuilt | 0 |
| goals | 0 |
| faults | 15 |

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
| spec | 1821 |
| rebuilt | 0 |
| goals | 0 |
| faults | 162 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| brownout | 1 | 7.4 | 7.4 |
| clamp | 3 | 26.6 | 9.0 |
| clampiv | 3 | 0.1 | 0.0 |
| clampstab | 3 | 0.2 | 0.1 |
| clampstep | 3 | 0.1 | 0.0 |
| detdelay | 1 | 0.0 | 0.0 |
| detramp | 3 | 0.1 | 0.0 |
| iq | 1 | 0.0 | 0.0 |
| model | 3 | 28.0 | 9.8 |
| pce | 3 | 21.9 | 7.6 |
| rect | 3 | 7.8 | 2.8 |
| release | 3 | 11.9 | 4.1 |
| sense | 4 | 34.2 | 8.9 |
| snap | 3 | 24.1 | 8.1 |
| startup | 6 | 39.9 | 11.1 |
| switchdc | 2 | 0.0 | 0.0 |
| thresh | 93 | 5.1 | 0.1 |
| all | 138 | 207.6 | |

## store: verdict PASS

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

All bench runs: 208 minutes (the faults' reruns are in the faults check's seconds above).
