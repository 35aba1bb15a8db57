# Wake record

The drawn macro (cell `tintune`, extracted with capacitance only) leaves power-down after a hold of
1 ns to 100 ns. Every run is released at 20 ns, runs to a reference window, enters power-down from the
running ring at a fixed time (185 ns at 0.05 V, 120 ns above) and is released a hold later, so only
the stopped stretch grows with the hold. The figures are those of the wake bench, judged against the
clock of the same run before the entry. The hold is measured at the `pd` pin, after the kit buffer
that drives it. The CPU time is ngspice's analysis time of that input's transient.

Made by `benches/wake_record.py` (the `make wake-record` target) from `signoff sim signoff/tintune_macro.toml pulse --corner C --at hold=H --at top=1`
(bench `benches/pulse.sp`) at ff_hot and ss_cold, on these commits:

| hold | commit |
| --- | --- |
| 1 ns | c2e2a43 with uncommitted changes |
| 2 ns | c2e2a43 with uncommitted changes |
| 4 ns | c2e2a43 with uncommitted changes |
| 10 ns | c2e2a43 with uncommitted changes |
| 30 ns | f0e0ed5 |
| 100 ns | 7767659 |

The worst of the three inputs at each hold:

| corner | hold | fastest clock (MHz) | fastest cycle over final | wake to 1 % (ns) | phase at the end (cycles) |
| --- | --- | --- | --- | --- | --- |
| ff_hot | 1 ns | 1068 | 1.881 | 71.6 | +0.17 |
| ff_hot | 2 ns | 969 | 1.849 | 88.9 | −0.32 |
| ff_hot | 4 ns | 889 | 1.736 | 88.5 | −0.85 |
| ff_hot | 10 ns | 844 | 1.762 | 86.9 | −1.06 |
| ff_hot | 30 ns | 823 | 1.843 | 63.9 | +1.01 |
| ff_hot | 100 ns | 803 | 1.990 | 48.1 | +1.74 |
| ss_cold | 1 ns | 441 | 1.095 | 142.1 | −1.12 |
| ss_cold | 2 ns | 471 | 1.129 | 130.4 | −1.13 |
| ss_cold | 4 ns | 425 | 1.018 | 114.3 | −1.73 |
| ss_cold | 10 ns | 418 | 1.008 | 105.8 | −2.30 |
| ss_cold | 30 ns | 418 | 1.008 | 90.0 | −2.16 |
| ss_cold | 100 ns | 418 | 1.006 | 58.3 | −1.75 |

Every input at each hold:

| corner | VIN | hold | hold at pd (ns) | first edge (ns) | fastest cycle over final (cycle) | wake to 1 % (ns) | phase at the end (cycles) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff_hot | 0.05 V | 1 ns | 0.98 | 1.3 | 1.881 (1) | 71.6 | +0.15 | 109 |
| ff_hot | 0.05 V | 2 ns | 1.98 | 1.1 | 1.849 (1) | 88.9 | +0.26 | 105 |
| ff_hot | 0.05 V | 4 ns | 3.98 | 1.1 | 1.736 (1) | 88.5 | +0.31 | 107 |
| ff_hot | 0.05 V | 10 ns | 9.98 | 1.1 | 1.762 (1) | 86.9 | +0.49 | 123 |
| ff_hot | 0.05 V | 30 ns | 29.98 | 1.1 | 1.843 (1) | 63.9 | +1.01 | 122 |
| ff_hot | 0.05 V | 100 ns | 99.98 | 1.1 | 1.990 (1) | 48.1 | +1.74 | 118 |
| ff_hot | 0.6 V | 1 ns | 0.98 | 1.0 | 1.416 (2) | 64.6 | +0.02 | 104 |
| ff_hot | 0.6 V | 2 ns | 1.98 | 1.0 | 1.220 (2) | 55.5 | −0.27 | 98 |
| ff_hot | 0.6 V | 4 ns | 3.98 | 1.1 | 1.060 (2) | 51.4 | −0.59 | 105 |
| ff_hot | 0.6 V | 10 ns | 9.98 | 1.1 | 1.006 (23) | 46.4 | −0.58 | 97 |
| ff_hot | 0.6 V | 30 ns | 29.98 | 1.1 | 1.006 (16) | 27.8 | −0.11 | 97 |
| ff_hot | 0.6 V | 100 ns | 99.98 | 1.1 | 1.043 (5) | 31.2 | +0.49 | 107 |
| ff_hot | VDD − 0.15 V | 1 ns | 0.98 | 0.9 | 1.413 (2) | 55.3 | +0.17 | 105 |
| ff_hot | VDD − 0.15 V | 2 ns | 1.98 | 1.0 | 1.283 (2) | 50.7 | −0.32 | 110 |
| ff_hot | VDD − 0.15 V | 4 ns | 3.98 | 1.1 | 1.177 (2) | 48.9 | −0.85 | 117 |
| ff_hot | VDD − 0.15 V | 10 ns | 9.98 | 1.1 | 1.117 (2) | 42.5 | −1.06 | 108 |
| ff_hot | VDD − 0.15 V | 30 ns | 29.98 | 1.1 | 1.090 (2) | 26.2 | −0.77 | 118 |
| ff_hot | VDD − 0.15 V | 100 ns | 99.98 | 1.1 | 1.064 (2) | 9.8 | −0.34 | 124 |
| ss_cold | 0.05 V | 1 ns | 0.92 | 6.6 | 1.095 (1) | 142.1 | −1.12 | 109 |
| ss_cold | 0.05 V | 2 ns | 1.95 | 7.6 | 0.999 (13) | 130.4 | −1.13 | 102 |
| ss_cold | 0.05 V | 4 ns | 3.95 | 8.2 | 1.007 (10) | 114.3 | −1.73 | 103 |
| ss_cold | 0.05 V | 10 ns | 9.95 | 9.6 | 1.008 (9) | 105.8 | −2.00 | 114 |
| ss_cold | 0.05 V | 30 ns | 29.95 | 9.8 | 1.008 (8) | 90.0 | −1.66 | 114 |
| ss_cold | 0.05 V | 100 ns | 99.95 | 10.6 | 1.006 (6) | 58.3 | −0.98 | 111 |
| ss_cold | 0.6 V | 1 ns | 0.91 | 2.2 | 1.050 (1) | 110.4 | −0.64 | 104 |
| ss_cold | 0.6 V | 2 ns | 1.95 | 3.7 | 1.076 (1) | 104.3 | −0.86 | 94 |
| ss_cold | 0.6 V | 4 ns | 3.95 | 5.4 | 1.003 (38) | 100.1 | −1.64 | 96 |
| ss_cold | 0.6 V | 10 ns | 9.95 | 7.5 | 1.003 (35) | 92.0 | −2.30 | 92 |
| ss_cold | 0.6 V | 30 ns | 29.95 | 7.8 | 1.003 (30) | 74.0 | −2.16 | 91 |
| ss_cold | 0.6 V | 100 ns | 99.95 | 7.7 | 1.002 (20) | 40.7 | −1.63 | 101 |
| ss_cold | VDD − 0.15 V | 1 ns | 0.91 | 1.6 | 1.056 (1) | 96.9 | −0.47 | 87 |
| ss_cold | VDD − 0.15 V | 2 ns | 1.95 | 2.8 | 1.129 (1) | 95.1 | −0.70 | 95 |
| ss_cold | VDD − 0.15 V | 4 ns | 3.95 | 4.2 | 1.018 (1) | 92.3 | −1.49 | 95 |
| ss_cold | VDD − 0.15 V | 10 ns | 9.95 | 5.3 | 1.002 (51) | 81.9 | −2.17 | 90 |
| ss_cold | VDD − 0.15 V | 30 ns | 29.95 | 5.6 | 1.002 (44) | 65.0 | −2.11 | 104 |
| ss_cold | VDD − 0.15 V | 100 ns | 99.95 | 5.6 | 1.002 (31) | 35.4 | −1.75 | 103 |
