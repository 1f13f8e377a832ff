# Cost of the sign-off run

Made by `python3 doc/cost_table.py` from the CI run of .ci/run on a clean clone of commit cf67dfd (2026-12-25, 8 cores, empty HOME; the model's sweep, make sweep, shared the machine for its last 4 minutes; .ci/run took 27 min 26 s of wall time, make test 1626 s). A run's time is the span of its folder's file times (about its CPU time where as many runs ran as there were cores).

## match: verdict PASS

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
| matchcap | 3 | 0.0 | 0.0 |
| all | 3 | 0.0 | |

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
| faults | 6 |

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
| spec | 1448 |
| rebuilt | 0 |
| goals | 0 |
| faults | 120 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| brownout | 1 | 5.7 | 5.7 |
| clamp | 3 | 20.9 | 7.2 |
| clampiv | 3 | 0.0 | 0.0 |
| clampstab | 3 | 0.1 | 0.0 |
| clampstep | 3 | 0.0 | 0.0 |
| detdelay | 1 | 0.0 | 0.0 |
| detramp | 3 | 0.1 | 0.1 |
| iq | 1 | 0.0 | 0.0 |
| model | 3 | 22.8 | 7.8 |
| pce | 3 | 17.4 | 6.0 |
| rect | 3 | 5.9 | 2.0 |
| release | 3 | 9.5 | 3.3 |
| sense | 4 | 27.0 | 6.9 |
| snap | 3 | 18.2 | 6.1 |
| startup | 6 | 32.2 | 9.0 |
| switchdc | 2 | 0.0 | 0.0 |
| thresh | 93 | 8.2 | 0.4 |
| all | 138 | 168.3 | |

## store: verdict PASS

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

All bench runs: 169 minutes (the faults' reruns are in the faults check's seconds above).

