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

A lean deck holds the compiled model alone with plain sources and 10 fF on `clk`. `pd` is released at 20 ns, and VIN steps from 0 V to VDD in 5 mV levels, the first held until 600 ns and every later one for 200 ns. Each level's frequency comes from the rising `clk` edges at VDD/2 after the first 10 ns of its window, which holds 11 cycles or more at the slowest level. K_VCO at a level is the central difference of its two neighbours. ngspice runs on one thread, with its internal step held to 50 ps or less by `.tran 50p`.

The last row compares each simulated level with the numpy equations of the same parameters (tintune_model/equations.py). It checks the simulation and the edge measurement, and says nothing about the circuit.

## Results

The tuning range is 0.05 V to VDD − 0.15 V, and the largest and smallest K_VCO are taken over it.

| figure | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| f at 0.05 V (MHz) | 87.1 | 80.6 | 66.7 | 100.6 |
| f at VDD − 0.15 V (MHz) | 390.9 | 301.3 | 270.6 | 539.1 |
| K_VCO at 0.05 V (MHz/V) | 213 | 170 | 167 | 254 |
| K_VCO at 0.6 V (MHz/V) | 360 | 271 | 273 | 437 |
| K_VCO at VDD − 0.15 V (MHz/V) | 168 | 132 | 133 | 244 |
| largest K_VCO (MHz/V) | 400 | 307 | 301 | 459 |
| at VIN (V) | 0.380 | 0.380 | 0.430 | 0.375 |
| smallest K_VCO (MHz/V) | 168 | 132 | 133 | 244 |
| at VIN (V) | 1.050 | 0.990 | 0.990 | 1.170 |
| smallest over largest K_VCO | 0.42 | 0.43 | 0.44 | 0.53 |
| largest difference from the equations (%) | 0.0053 | 0.0044 | 0.0038 | 0.0064 |

![Tuning curve and K_VCO of the model](model_tuning.png)

## Failures

Every run finished and was measured.
