# Sensitivity in dBm: the least available power that holds 1.0 V into 1 uA

Made by `make sensitivity` (doc/sensitivity_table.py) from sense runs on the working tree of commit cf67dfd (the design of the README's sign-off run): the chain at each corner, 1 uA behind the switch with C_L = 1 pF, the switch latched closed at the start, judged as the sense bench judges it (the mean of VLOAD over the last 1 us, settled within 1 mV, the load not lost). A point holds when VLOAD is at least 1.0 V, settled and held.

| Corner | Least available power holding 1.0 V | -14 dBm | -14.25 dBm | -14.5 dBm | -14.75 dBm | -15 dBm |
|---|---|---|---|---|---|---|
| typ | -14.25 dBm | 1.35193 V | 1.27457 V | unsettled | 1.07282 V | 0.971584 V |
| slow_cold | -14.25 dBm | 1.15169 V | 1.01975 V | unsettled | 0.861529 V (lost) | 0.572997 V (lost) |
| fast_hot | -14 dBm | 1.21392 V | unsettled | unsettled | 0.964278 V | 0.895978 V (lost) |
