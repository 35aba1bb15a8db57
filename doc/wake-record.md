# Wake record

The drawn macro (cell `tintune`, extracted with capacitance only) leaves power-down after a hold of
1 ns to 10 µs at a 50 ps step. Every run is released at 20 ns, runs to a reference window, enters power-down from the
running ring at a fixed time (185 ns at 0.05 V, 120 ns above) and is released a hold later, so only
the stopped stretch grows with the hold. The figures are those of the wake bench, judged against the
clock of the same run before the entry. The hold is measured at the `pd` pin, after the kit buffer
that drives it. The CPU time is ngspice's analysis time of that input's transient. A hold marked with
a step runs at that largest step (`--at maxstep=...`) instead of the bench's 12.5 ps, because a stopped
microsecond costs about 150 s at 12.5 ps and `signoff sim` stops a run after 30 minutes. The reference
and the wake are then read at the same step, and the 1 µs hold runs at both steps to show what the
larger step moves.

Made by `benches/wake_record.py` (the `make wake-record` target) from `signoff sim signoff/tintune_macro.toml pulse --corner C --at hold=H --at top=1`
(bench `benches/pulse.sp`) at ff_hot and ss_cold, on these commits:

| hold | commit |
| --- | --- |
| 1 ns | 4813c15 |
| 2 ns | 4813c15 |
| 4 ns | 4813c15 |
| 10 ns | 4813c15 |
| 30 ns | 8dde8b6 |
| 100 ns | 8dde8b6 |
| 1 µs | 4813c15 |
| 1 µs at a 50 ps step | 7e28f39 |
| 10 µs at a 50 ps step | 7e28f39 |

The worst of the three inputs at each hold:

| corner | hold | fastest clock (MHz) | fastest cycle over final | wake to 1 % (ns) | phase at the end (cycles) |
| --- | --- | --- | --- | --- | --- |
| ff_hot | 1 ns | 1067 | 1.958 | 37.8 | +1.86 |
| ff_hot | 2 ns | 970 | 1.881 | 46.6 | +1.90 |
| ff_hot | 4 ns | 895 | 1.771 | 46.9 | +1.86 |
| ff_hot | 10 ns | 851 | 1.795 | 46.9 | +1.86 |
| ff_hot | 30 ns | 831 | 1.869 | 46.9 | +1.86 |
| ff_hot | 100 ns | 811 | 2.032 | 46.6 | +1.89 |
| ff_hot | 1 µs | 766 | 2.028 | 47.2 | +1.83 |
| ff_hot | 1 µs at a 50 ps step | 760 | 2.015 | 47.3 | +1.82 |
| ff_hot | 10 µs at a 50 ps step | 760 | 1.938 | 48.3 | +1.71 |
| ss_cold | 1 ns | 441 | 1.088 | 81.4 | +0.29 |
| ss_cold | 2 ns | 470 | 1.127 | 44.1 | +0.18 |
| ss_cold | 4 ns | 421 | 1.010 | 52.6 | −0.69 |
| ss_cold | 10 ns | 418 | 1.005 | 45.4 | −1.46 |
| ss_cold | 30 ns | 418 | 1.005 | 45.4 | −1.59 |
| ss_cold | 100 ns | 418 | 1.005 | 44.9 | −1.63 |
| ss_cold | 1 µs | 418 | 1.005 | 44.9 | −1.67 |
| ss_cold | 1 µs at a 50 ps step | 417 | 1.005 | 44.9 | −1.66 |
| ss_cold | 10 µs at a 50 ps step | 417 | 1.006 | 44.8 | −1.71 |

Every input at each hold:

| corner | VIN | hold | hold at pd (ns) | first edge (ns) | fastest cycle over final (cycle) | wake to 1 % (ns) | phase at the end (cycles) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff_hot | 0.05 V | 1 ns | 0.98 | 1.3 | 1.958 (1) | 37.8 | +1.86 | 114 |
| ff_hot | 0.05 V | 2 ns | 1.98 | 1.1 | 1.881 (1) | 46.6 | +1.90 | 104 |
| ff_hot | 0.05 V | 4 ns | 3.98 | 1.1 | 1.771 (1) | 46.9 | +1.86 | 119 |
| ff_hot | 0.05 V | 10 ns | 9.98 | 1.1 | 1.795 (1) | 46.9 | +1.86 | 108 |
| ff_hot | 0.05 V | 30 ns | 29.98 | 1.1 | 1.869 (1) | 46.9 | +1.86 | 109 |
| ff_hot | 0.05 V | 100 ns | 99.98 | 1.1 | 2.032 (1) | 46.6 | +1.89 | 114 |
| ff_hot | 0.05 V | 1 µs | 999.98 | 1.1 | 2.028 (1) | 47.2 | +1.83 | 264 |
| ff_hot | 0.05 V | 1 µs at a 50 ps step | 999.98 | 1.1 | 2.015 (1) | 47.3 | +1.82 | 77 |
| ff_hot | 0.05 V | 10 µs at a 50 ps step | 9999.98 | 1.1 | 1.938 (1) | 48.3 | +1.71 | 412 |
| ff_hot | 0.6 V | 1 ns | 0.98 | 1.0 | 1.438 (2) | 25.7 | +1.69 | 94 |
| ff_hot | 0.6 V | 2 ns | 1.98 | 1.0 | 1.251 (2) | 29.1 | +1.33 | 105 |
| ff_hot | 0.6 V | 4 ns | 3.98 | 1.1 | 1.105 (2) | 30.1 | +0.93 | 92 |
| ff_hot | 0.6 V | 10 ns | 9.98 | 1.1 | 1.072 (4) | 30.5 | +0.76 | 116 |
| ff_hot | 0.6 V | 30 ns | 29.98 | 1.1 | 1.068 (4) | 30.6 | +0.73 | 147 |
| ff_hot | 0.6 V | 100 ns | 99.98 | 1.1 | 1.062 (5) | 30.8 | +0.63 | 108 |
| ff_hot | 0.6 V | 1 µs | 999.98 | 1.1 | 1.052 (5) | 31.0 | +0.55 | 251 |
| ff_hot | 0.6 V | 1 µs at a 50 ps step | 999.98 | 1.1 | 1.051 (5) | 28.7 | +0.55 | 101 |
| ff_hot | 0.6 V | 10 µs at a 50 ps step | 9999.98 | 1.1 | 1.038 (5) | 28.9 | +0.49 | 440 |
| ff_hot | VDD − 0.15 V | 1 ns | 0.98 | 0.9 | 1.413 (2) | 19.1 | +1.61 | 109 |
| ff_hot | VDD − 0.15 V | 2 ns | 1.98 | 1.0 | 1.285 (2) | 21.2 | +1.05 | 118 |
| ff_hot | VDD − 0.15 V | 4 ns | 3.98 | 1.1 | 1.184 (2) | 22.0 | +0.45 | 109 |
| ff_hot | VDD − 0.15 V | 10 ns | 9.98 | 1.1 | 1.126 (2) | 19.8 | +0.09 | 115 |
| ff_hot | VDD − 0.15 V | 30 ns | 29.98 | 1.1 | 1.100 (2) | 18.7 | −0.06 | 184 |
| ff_hot | VDD − 0.15 V | 100 ns | 99.98 | 1.1 | 1.073 (2) | 16.3 | −0.21 | 231 |
| ff_hot | VDD − 0.15 V | 1 µs | 999.98 | 1.1 | 1.014 (2) | 10.1 | −0.63 | 266 |
| ff_hot | VDD − 0.15 V | 1 µs at a 50 ps step | 999.98 | 1.1 | 1.014 (2) | 10.1 | −0.62 | 137 |
| ff_hot | VDD − 0.15 V | 10 µs at a 50 ps step | 9999.98 | 1.1 | 1.014 (2) | 12.9 | −0.68 | 475 |
| ss_cold | 0.05 V | 1 ns | 0.91 | 6.6 | 1.088 (1) | 81.4 | +0.01 | 110 |
| ss_cold | 0.05 V | 2 ns | 1.95 | 7.7 | 0.998 (9) | 44.1 | +0.18 | 101 |
| ss_cold | 0.05 V | 4 ns | 3.95 | 8.8 | 1.004 (6) | 52.6 | −0.51 | 111 |
| ss_cold | 0.05 V | 10 ns | 9.95 | 10.6 | 1.005 (5) | 45.4 | −0.91 | 102 |
| ss_cold | 0.05 V | 30 ns | 29.95 | 10.9 | 1.005 (5) | 45.4 | −0.91 | 104 |
| ss_cold | 0.05 V | 100 ns | 99.95 | 11.4 | 1.005 (5) | 44.9 | −0.86 | 109 |
| ss_cold | 0.05 V | 1 µs | 999.95 | 11.4 | 1.005 (5) | 44.9 | −0.86 | 256 |
| ss_cold | 0.05 V | 1 µs at a 50 ps step | 999.95 | 11.4 | 1.005 (5) | 44.9 | −0.86 | 69 |
| ss_cold | 0.05 V | 10 µs at a 50 ps step | 9999.95 | 11.4 | 1.006 (5) | 44.8 | −0.84 | 406 |
| ss_cold | 0.6 V | 1 ns | 0.91 | 2.2 | 1.050 (1) | 48.1 | +0.25 | 89 |
| ss_cold | 0.6 V | 2 ns | 1.95 | 3.7 | 1.073 (1) | 24.0 | +0.15 | 101 |
| ss_cold | 0.6 V | 4 ns | 3.95 | 5.5 | 1.003 (20) | 34.1 | −0.69 | 88 |
| ss_cold | 0.6 V | 10 ns | 9.95 | 7.6 | 1.003 (18) | 29.8 | −1.46 | 104 |
| ss_cold | 0.6 V | 30 ns | 29.95 | 8.0 | 1.003 (18) | 30.2 | −1.57 | 117 |
| ss_cold | 0.6 V | 100 ns | 99.95 | 7.8 | 1.003 (18) | 29.9 | −1.50 | 103 |
| ss_cold | 0.6 V | 1 µs | 999.95 | 7.9 | 1.003 (18) | 30.0 | −1.52 | 237 |
| ss_cold | 0.6 V | 1 µs at a 50 ps step | 999.95 | 7.9 | 1.003 (17) | 30.1 | −1.52 | 87 |
| ss_cold | 0.6 V | 10 µs at a 50 ps step | 9999.95 | 8.0 | 1.003 (17) | 26.6 | −1.52 | 420 |
| ss_cold | VDD − 0.15 V | 1 ns | 0.91 | 1.6 | 1.057 (1) | 28.0 | +0.29 | 88 |
| ss_cold | VDD − 0.15 V | 2 ns | 1.95 | 2.8 | 1.127 (1) | 31.0 | +0.16 | 101 |
| ss_cold | VDD − 0.15 V | 4 ns | 3.95 | 4.2 | 1.010 (1) | 13.8 | −0.68 | 89 |
| ss_cold | VDD − 0.15 V | 10 ns | 9.95 | 5.4 | 1.002 (27) | 25.2 | −1.44 | 107 |
| ss_cold | VDD − 0.15 V | 30 ns | 29.95 | 5.6 | 1.002 (29) | 28.0 | −1.59 | 172 |
| ss_cold | VDD − 0.15 V | 100 ns | 99.95 | 5.7 | 1.002 (29) | 28.1 | −1.63 | 170 |
| ss_cold | VDD − 0.15 V | 1 µs | 999.95 | 5.8 | 1.002 (28) | 28.2 | −1.67 | 247 |
| ss_cold | VDD − 0.15 V | 1 µs at a 50 ps step | 999.95 | 5.7 | 1.003 (28) | 25.8 | −1.66 | 94 |
| ss_cold | VDD − 0.15 V | 10 µs at a 50 ps step | 9999.95 | 5.9 | 1.002 (26) | 25.9 | −1.71 | 430 |
