# Loop record of the model

`make loop-record` writes this record and `doc/model_loop.png` with `python3 -m tintune_model loop-record` (tintune_model/records.py). Every figure here comes from the behavioural model with its fitted parameters, not from the transistors.

This copy was made by `make loop-record PARAMS=build/signoff/tintune/spec/agreement`, which read these parameter files:

| corner | VDD (V) | file | corner line |
| --- | --- | --- | --- |
| tt | 1.2 | `build/signoff/tintune/spec/agreement/tt/tintune.params` | `# fitted at tt, 1.2 V` |
| ss_hot | 1.14 | `build/signoff/tintune/spec/agreement/ss_hot/tintune.params` | `# fitted at ss_hot, 1.14 V` |
| ss_cold | 1.14 | `build/signoff/tintune/spec/agreement/ss_cold/tintune.params` | `# fitted at ss_cold, 1.14 V` |
| ff_hot | 1.32 | `build/signoff/tintune/spec/agreement/ff_hot/tintune.params` | `# fitted at ff_hot, 1.32 V` |

## Loop

One 25 MHz reference serves both targets, 200 MHz (N = 8) and 250 MHz (N = 10), as in a clock generator whose divider ratio is programmed. Both ratios are small, so the loop bandwidth can be a tenth of the reference and a lock takes a few microseconds of simulated time.

The phase-frequency detector is two XSPICE flip-flops reset by an AND of their outputs, with 100 ps in the reset path, and it is held in reset while `pd` is high. The divider is an XSPICE `d_fdiv` on the model's `clk`, and `clk` rests low in power-down, so the divider starts from the same state in every run. The charge pump is an ideal current of ±I_CP into the loop-filter node (a controlled source with no compliance limit). The filter is R in series with C1, and C2 across both. Every XSPICE delay is set in the deck.

The filter is sized at tt, 200 MHz, for a crossover of 2.5 MHz and a phase margin of 60°, with K_VCO from the fitted equations at the lock point. The same values then serve every corner and target.

| quantity | value |
| --- | --- |
| reference | 25 MHz |
| I_CP | 20 µA |
| K_VCO at the design point (0.305 V) | 478 MHz/V |
| R | 14.17 kΩ |
| C1 | 16.76 pF |
| C2 | 1.297 pF |
| zero, 1/(2π R C1) | 0.670 MHz |
| pole, (C1 + C2)/(2π R C1 C2) | 9.33 MHz |

## Results

The fitted model runs in the loop above at each corner, with VIN starting at 0.3 V and `pd` released at 100 ns. The lock time runs from the release to the later of two moments: the first reference edge after which every divided edge lies within 400 ps (1 % of the reference period) of it, and the time after which VIN stays within 1 mV of its settled value. The settled VIN is the mean of the last 1 µs of a 10 µs run, and the static phase error is the mean divided edge less reference edge over the same time. K_VCO, the crossover and the phase margin are computed from the equations at the lock point, with the continuous-time loop gain.

| corner | target (MHz) | N | K_VCO (MHz/V) | crossover (MHz) | phase margin (°) | lock time (µs) | settled VIN (V) | VIN from the equations (V) | static phase error (ps) | in 0.05 V to VDD − 0.15 V | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 200 | 8 | 478 | 2.50 | 60.0 | 0.91 | 0.3046 | 0.3046 | -0.3 | yes | locked |
| ss_hot | 200 | 8 | 425 | 2.26 | 59.9 | 0.91 | 0.3616 | 0.3616 | -0.3 | yes | locked |
| ss_cold | 200 | 8 | 438 | 2.32 | 59.9 | 0.95 | 0.4136 | 0.4136 | -0.3 | yes | locked |
| ff_hot | 200 | 8 | 503 | 2.62 | 60.0 | 0.71 | 0.2723 | 0.2723 | -0.3 | yes | locked |
| tt | 250 | 10 | 582 | 2.44 | 60.0 | 0.99 | 0.3985 | 0.3985 | 0.4 | yes | locked |
| ss_hot | 250 | 10 | 479 | 2.06 | 59.5 | 0.87 | 0.4708 | 0.4708 | 0.4 | yes | locked |
| ss_cold | 250 | 10 | 489 | 2.10 | 59.6 | 0.91 | 0.5197 | 0.5197 | 0.4 | yes | locked |
| ff_hot | 250 | 10 | 595 | 2.49 | 60.0 | 0.99 | 0.3630 | 0.3630 | -0.0 | yes | locked |

The plot shows VIN over the first 4 µs of each run. The spikes are the pump current through R and into C2 during acquisition. The dip just after the release comes from the first divided edge, which arrives before the first reference edge, so the pump first pulls VIN down for up to one reference period.

![VIN against time in the loop](model_loop.png)

## Failures

Every run finished and was measured.
