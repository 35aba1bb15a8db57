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

A lean deck holds the compiled model alone with plain sources and 10 fF on `clk`. `pd` is released at 20 ns, and VIN steps from 0 V to VDD in 5 mV levels, the first held until 600 ns and every later one for 200 ns. Each level's frequency comes from the rising `clk` edges at VDD/2 after the first 10 ns of its window, which holds 13 cycles or more at the slowest level. K_VCO at a level is the central difference of its two neighbours. ngspice runs on one thread, with its internal step held to 50 ps or less by `.tran 50p`.

The last row compares each simulated level with the numpy equations of the same parameters (tintune_model/equations.py). It checks the simulation and the edge measurement, and says nothing about the circuit.

## Results

The tuning range is 0.05 V to VDD − 0.15 V, and the largest and smallest K_VCO are taken over it.

| figure | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| f at 0.05 V (MHz) | 104.0 | 98.3 | 85.1 | 112.0 |
| f at VDD − 0.15 V (MHz) | 585.6 | 449.1 | 418.4 | 753.3 |
| K_VCO at 0.05 V (MHz/V) | 319 | 266 | 267 | 313 |
| K_VCO at 0.6 V (MHz/V) | 618 | 471 | 477 | 677 |
| K_VCO at VDD − 0.15 V (MHz/V) | 306 | 234 | 240 | 432 |
| largest K_VCO (MHz/V) | 629 | 484 | 490 | 678 |
| at VIN (V) | 0.525 | 0.525 | 0.540 | 0.620 |
| smallest K_VCO (MHz/V) | 303 | 234 | 240 | 313 |
| at VIN (V) | 1.045 | 0.990 | 0.990 | 0.050 |
| smallest over largest K_VCO | 0.48 | 0.48 | 0.49 | 0.46 |
| largest difference from the equations (%) | 0.0062 | 0.0051 | 0.0052 | 0.0077 |

![Tuning curve and K_VCO of the model](model_tuning.png)

## Failures

Every run finished and was measured.
