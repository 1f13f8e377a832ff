# Cost of the sign-off run

Made by `python3 doc/cost_table.py` from the CI run of .ci/run on a clean clone of commit 4bb7ace (2026-12-24, 8 cores, empty HOME; the model's sweep, `make sweep`, shared the machine for the first 10 minutes; .ci/run took 25 min 29 s of wall time and 153 min of user CPU). That run ended SIGNOFF FAIL for robeh on two items mended after it (doc/failures.md, note 58); the times are those of that run. A run's time is the span of its folder's file times (about its CPU time where as many runs ran as there were cores).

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
| drc | 7 |
| lvs | 1 |
| pex | 1 |
| lef | 0 |
| spec | 8 |
| rebuilt | 0 |
| goals | 0 |
| faults | 5 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| multcap | 3 | 0.3 | 0.1 |
| all | 3 | 0.3 | |

## robeh: verdict FAIL

| check | seconds (wall) |
|---|---|
| lock | 0 |
| logic | 0 |
| liberty | 0 |
| arcs | 0 |
| reference | 0 |
| spec | 1336 |
| rebuilt | 0 |
| goals | 0 |
| faults | 121 |

| bench | runs | minutes, all runs | minutes, longest run |
|---|---|---|---|
| brownout | 1 | 5.4 | 5.4 |
| clamp | 3 | 19.3 | 6.7 |
| clampiv | 3 | 0.0 | 0.0 |
| clampstab | 3 | 0.1 | 0.0 |
| clampstep | 3 | 0.0 | 0.0 |
| detdelay | 1 | 0.0 | 0.0 |
| detramp | 3 | 0.1 | 0.0 |
| iq | 1 | 0.0 | 0.0 |
| model | 3 | 17.6 | 6.1 |
| pce | 3 | 17.2 | 6.0 |
| rect | 3 | 6.0 | 2.0 |
| release | 3 | 8.6 | 2.9 |
| sense | 4 | 22.7 | 5.9 |
| snap | 3 | 17.3 | 5.8 |
| startup | 6 | 30.8 | 8.6 |
| switchdc | 2 | 0.0 | 0.0 |
| thresh | 93 | 5.2 | 0.1 |
| all | 138 | 150.3 | |

All bench runs: 151 minutes (the faults' reruns are in the faults check's seconds above).

