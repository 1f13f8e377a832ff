# Sensitivity in dBm: the least available power that holds 1.0 V into 1 uA

Made by `make sensitivity` (doc/sensitivity_table.py) from sense runs on the working tree of commit e7775a4 (2026-12-26): the chain at each corner, 1 uA behind the switch with C_L = 1 pF, the switch latched closed at the start, judged as the sense bench judges it (the mean of VLOAD over the last 1 us, settled within 1 mV, the load not lost). A point holds when VLOAD is at least 1.0 V, settled and held.

| Corner | Least available power holding 1.0 V | -14 dBm | -14.25 dBm | -14.5 dBm | -14.75 dBm | -15 dBm |
|---|---|---|---|---|---|---|
| typ | at most -15 dBm (the grid's lowest point) | 1.36189 V | 1.34884 V | 1.26417 V | 1.16432 V | 1.05231 V |
| slow_cold | -14 dBm | 1.07273 V | 0.917771 V | 0.880041 V (lost) | 0.837622 V (lost) | 0.761753 V (lost) |
| fast_hot | at most -15 dBm (the grid's lowest point) | 1.32708 V | 1.30545 V | 1.23702 V | 1.15877 V | 1.07387 V |
