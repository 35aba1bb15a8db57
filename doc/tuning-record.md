# Tuning record of the model

`make tuning-record` writes this record and `doc/model_tuning.png` with `python3 -m tintune_model tuning-record` (tintune_model/records.py). Every figure here comes from the behavioural model with its fitted parameters, not from the transistors.

This copy was made by `make tuning-record PARAMS=build/signoff/tintune/spec/agreement`, which read these parameter files:

| corner | VDD (V) | file | corner line |
| --- | --- | --- | --- |
| tt | 1.2 | `build/signoff/tintune/spec/agreement/tt/tintune.params` | `# fitted at tt, 1.2 V` |
| ss_hot | 1.14 | `build/signoff/tintune/spec/agreement/ss_hot/tintune.params` | `# fitted at ss_hot, 1.14 V` |
| ss_cold | 1.14 | `build/signoff/tintune/spec/agreement/ss_cold/tintune.params` | `# fitted at ss_cold, 1.14 V` |
| ff_hot | 1.32 | `build/signoff/tintune/spec/agreement/ff_hot/tintune.params` | `# fitted at ff_hot, 1.32 V` |

## Method

A lean deck holds the compiled model alone with plain sources and 10 fF on `clk`. `pd` is released at 20 ns, and VIN steps from 0 V to VDD in 5 mV levels, the first held until 600 ns and every later one for 200 ns. Each level's frequency comes from the rising `clk` edges at VDD/2 after the first 10 ns of its window, which holds 10 cycles or more at the slowest level. K_VCO at a level is the central difference of its two neighbours. ngspice runs on one thread, with its internal step held to 50 ps or less by `.tran 50p`.

The last row compares each simulated level with the numpy equations of the same parameters (tintune_model/equations.py). It checks the simulation and the edge measurement, and says nothing about the circuit.

## Results

The tuning range is 0.05 V to VDD − 0.15 V, and the largest and smallest K_VCO are taken over it.

| figure | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| f at 0.05 V (MHz) | 83.2 | 77.5 | 65.9 | 92.2 |
| f at VDD − 0.15 V (MHz) | 390.1 | 297.9 | 277.7 | 512.5 |
| K_VCO at 0.05 V (MHz/V) | 214 | 174 | 174 | 220 |
| K_VCO at 0.6 V (MHz/V) | 395 | 296 | 302 | 450 |
| K_VCO at VDD − 0.15 V (MHz/V) | 195 | 150 | 156 | 267 |
| largest K_VCO (MHz/V) | 403 | 305 | 312 | 450 |
| at VIN (V) | 0.510 | 0.520 | 0.530 | 0.560 |
| smallest K_VCO (MHz/V) | 194 | 150 | 156 | 220 |
| at VIN (V) | 1.045 | 0.990 | 0.990 | 0.050 |
| smallest over largest K_VCO | 0.48 | 0.49 | 0.50 | 0.49 |
| largest difference from the equations (%) | 0.0047 | 0.0039 | 0.0037 | 0.0065 |

![Tuning curve and K_VCO of the model](model_tuning.png)

## Failures

Every run finished and was measured.
