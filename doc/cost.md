# Cost of the sign-off run

Made by `python3 doc/cost_table.py` from /work/ci/build/signoff. A run's time is the span of its folder's file times (about its CPU time where as many runs ran as there were cores).

## clamp: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 12 |
| lvs | 3 |
| pex | 2 |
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
| drc | 10 |
| lvs | 3 |
| pex | 3 |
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
| drc | 10 |
| lvs | 1 |
| pex | 1 |
| lef | 0 |
| spec | 3 |
| rebuilt | 0 |
| goals | 0 |
| faults | 0 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| matchcap | 3 | 0.1 | 0.0 |
| all | 3 | 0.1 | |

## multiplier: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 13 |
| lvs | 1 |
| pex | 1 |
| lef | 0 |
| spec | 15 |
| rebuilt | 0 |
| goals | 0 |
| faults | 22 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| multcap | 3 | 0.6 | 0.2 |
| all | 3 | 0.6 | |

## robeh: verdict OPEN

| check | seconds (wall) |
|---|---|
| lock | 0 |
| logic | 0 |
| liberty | 0 |
| arcs | 0 |
| reference | 0 |
| spec | 1457 |
| rebuilt | 0 |
| goals | 0 |
| faults | 77 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| brownout | 1 | 6.6 | 6.6 |
| clamp | 3 | 23.6 | 8.0 |
| clampiv | 3 | 0.1 | 0.0 |
| clampstab | 3 | 0.2 | 0.1 |
| clampstep | 3 | 0.1 | 0.0 |
| detdelay | 1 | 0.0 | 0.0 |
| detramp | 3 | 0.1 | 0.0 |
| iq | 1 | 0.0 | 0.0 |
| model | 3 | 24.7 | 8.6 |
| pce | 3 | 21.4 | 7.2 |
| rect | 3 | 5.8 | 2.1 |
| release | 3 | 10.6 | 3.7 |
| sense | 4 | 32.4 | 8.6 |
| snap | 3 | 21.7 | 7.3 |
| startup | 6 | 31.9 | 8.5 |
| switchdc | 2 | 0.0 | 0.0 |
| thresh | 93 | 5.8 | 0.1 |
| all | 138 | 185.0 | |

## store: verdict PASS

| check | seconds (wall) |
|---|---|
| lock | 0 |
| drc | 13 |
| lvs | 2 |
| pex | 1 |
| lef | 0 |
| spec | 3 |
| rebuilt | 0 |
| goals | 0 |
| faults | 0 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| storecap | 3 | 0.1 | 0.0 |
| all | 3 | 0.1 | |

## switch: verdict PASS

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
| switchdc | 2 | 0.0 | 0.0 |
| all | 2 | 0.0 | |

All bench runs: 186 minutes (the faults' reruns are in the faults check's seconds above).
