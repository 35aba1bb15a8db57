# Jitter estimate

This file is written by `make noise` (tintune_model/noise.py) and is not edited by hand.

Every figure here is an estimate. ngspice has no periodic noise analysis and its devices are silent
in transient, so the noise of the running ring cannot be simulated. Instead the noise of the
currents that charge the ring nodes is taken from a `.noise` analysis of the converter, the reference and the
ring's bias at VIN = 0.6 V, simulated on the schematic, and referred to the control current through
the mirror ratio of the same DC point. The ring law of the behavioural model then turns it into
frequency noise. That law is fitted to the extracted core at each corner, so the centre frequency
f0 and the tuning slope are those of the drawn ring, which runs well below the schematic ring (see
the band table in the README).

## Results

| figure | tt | ss_hot | ss_cold | ff_hot | source |
| --- | --- | --- | --- | --- | --- |
| f0 at VIN = 0.6 V (MHz) | 372.4 | 310.3 | 287.5 | 401.7 | model (extracted core) |
| control current I_ctl (µA) | 23.91 | 20.06 | 20.01 | 28.30 | schematic |
| mean starving current I_mean (µA) | 25.68 | 20.81 | 20.15 | 32.80 | schematic |
| mirror ratio m | 1.074 | 1.038 | 1.007 | 1.159 | schematic |
| df/dI_ctl (MHz/µA) | 13.31 | 12.47 | 11.70 | 13.31 | model (extracted core) |
| L(100 kHz) (dBc/Hz) | -54.7 | -56.1 | -56.4 | -54.2 | both |
| L(1 MHz) (dBc/Hz) | -82.5 | -83.7 | -84.2 | -82.0 | both |
| L(10 MHz) (dBc/Hz) | -105.6 | -106.5 | -107.2 | -105.0 | both |
| white S_f at 20 MHz (Hz²/Hz) | 4767 | 3851 | 3275 | 5481 | both |
| rms period jitter, white part (ps) | 6.79 | 8.03 | 8.30 | 6.50 | both |
| rms jitter from 1 MHz to 100 MHz (ps) | 38.4 | 40.6 | 41.1 | 37.9 | both |
| own noise of the starving devices at 1 MHz (%) | 29 | 29 | 29 | 29 | schematic |

The source column says where each figure comes from: the `.noise` bench on the schematic, the model fitted to the extracted core, or both.

The three devices with the largest share at 1 MHz in the noise power of the mean of the ten starving currents, as `.noise` gives it before the own noise of the starving devices is weighted:

| corner | 1. | 2. | 3. |
| --- | --- | --- | --- |
| tt | xdiode (ring bias) 31 % | xmd (converter) 27 % | xmo (converter) 22 % |
| ss_hot | xdiode (ring bias) 30 % | xmd (converter) 26 % | xmo (converter) 22 % |
| ss_cold | xdiode (ring bias) 32 % | xmd (converter) 26 % | xmo (converter) 22 % |
| ff_hot | xdiode (ring bias) 30 % | xmd (converter) 27 % | xmo (converter) 21 % |

## Model parameters

f0 and df/dI_ctl come from the parameter files below, read from `build/signoff/tintune/spec/agreement`. The agreement bench
of `signoff run signoff/tintune.toml` writes them when it fits the model to the extracted core. The
first line of each file names the corner and supply of its fit, and a file fitted at another corner
or supply is refused.

| corner | file | first line |
| --- | --- | --- |
| tt | `tt/tintune.params` | `# fitted at tt, 1.2 V` |
| ss_hot | `ss_hot/tintune.params` | `# fitted at ss_hot, 1.14 V` |
| ss_cold | `ss_cold/tintune.params` | `# fitted at ss_cold, 1.14 V` |
| ff_hot | `ff_hot/tintune.params` | `# fitted at ff_hot, 1.32 V` |

## What was run

`benches/noise.sp` holds the reference and converter schematics, fed from VIN through the bench
fixture's source network (the 2 kOhm rppd resistor and the 1 pF MIM pin capacitor, both in). Their
sum `ictl` drives a copy of the ring's bias as drawn in `design/tintune_ring.sp`: xdiode, xcopy with
its switch, xpdiode and the power-down devices, together with the five starving NMOS and the five
starving PMOS of the stages. The switching devices are left out, because a running ring has no
operating point to linearise, and every starving drain is held through a meter at VDD/2, where a
ring node crosses the threshold of the next stage. The deck takes the control current and the mean
starving current at the DC point VIN = 0.6 V and runs `.noise` there from 1 kHz to 1 GHz at 20
points a decade, once for each of five outputs: one starving NMOS (n1), one starving PMOS (p1), the
mean of the five NMOS (n5), the mean of the five PMOS (p5) and the mean of all ten.

No transient is run. The ring law is evaluated at the control current of the bench's DC point,
which the converter and the reference set and which a capacitance-only extraction does not change.

| corner | MOS | supply (V) | temperature (°C) | resistors and capacitors |
| --- | --- | --- | --- | --- |
| tt | tt | 1.2 | 27 | typ |
| ss_hot | ss | 1.14 | 85 | wcs |
| ss_cold | ss | 1.14 | 0 | wcs |
| ff_hot | ff | 1.32 | 85 | bcs |

Every run is one ngspice thread with seed 1, in its own folder under `build/noise/`.

## Formulas

Densities S are one-sided power densities. The own noise of one starving device follows from one
device against the mean of five, S_own,n = 5/4 (S_n1 - S_n5), and the same for the PMOS. Each ring
transition is driven by one starving device, so its own noise counts in full while it conducts.
The common bias noise is the mean of all ten less their own share. The model's ring law takes the
control current, so the starving-current noise is divided by the square of the mirror ratio before
the slope is applied.

| quantity | formula |
| --- | --- |
| charging-current noise | S_I = S_mean - (S_own,n + S_own,p) / 20 + (S_own,n + S_own,p) / 2 |
| mirror ratio | m = I_mean / I_ctl, mean starving current over control current at VIN = 0.6 V |
| noise referred to the control current | S_ctl = S_I / m² |
| ring law of the model | f(I) = f_unit (I / 1 µA)^α / (1 + I / i_sat) |
| centre frequency | f0 = f(I_ctl) |
| tuning slope (analytic) | df/dI_ctl = f0 (α / I_ctl - 1 / (I_ctl + i_sat)) |
| frequency noise | S_f = (df/dI_ctl)² S_ctl |
| phase noise | L(Δf) = S_f(Δf) / (2 Δf²) |
| white level | S_f,white = S_f(20 MHz) - S_f(1 kHz) · 1 kHz / 20 MHz |
| rms period jitter | σ_T = sqrt(S_f,white / (2 f0³)) |
| integrated rms jitter | σ_t = sqrt(∫ S_f / f² df) / (2π f0), from 1 MHz to 100 MHz |

The white level removes the flicker part, scaled as 1/f from 1 kHz. The integration assumes a power
law between the points of the spectrum. A loop closed around Tintune will suppress the VCO's noise
below its bandwidth, so the integrated figure only holds above that.

## What is included and what is not

Included are the thermal and flicker noise of every device in the reference, the converter and the
ring's bias mirrors as the kit's models give it, the noise of the VIN source resistor, the loading of
the bias lines by all ten starving gates, and the own noise of the starving devices. Counting that
own noise in full is right for its white part, which folds down from the harmonics while a device
conducts for one transition a period. It overstates their flicker noise by up to ten times.

Not included are the noise of the switching devices of the ring (xup, xdown, xgate) and of the
buffer, and noise on the supply, on pd and from the loop filter (their sources are ideal). The
noise bench has no wiring, because extraction is only available inside signoff. The extraction is
capacitance only, so it changes neither the DC point nor the noise sources, and the wiring it adds
to the bias lines can only filter their noise. The mirror ratio is taken with every starving drain
at VDD/2, while the drains swing in the running ring.

f0 and the slope are as good as the model's fit. The agreement row of the sign-off compares the
model's frequency with the extracted core, while the slope, its derivative, is not compared on its
own.

## Failures

Every parameter file was read, every run finished and every figure was read, at all four corners.
