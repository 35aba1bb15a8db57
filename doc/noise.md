# Jitter estimate

This file is written by `make noise` (doc/noise.py) and is not edited by hand.

Every figure here is an estimate. ngspice has no periodic noise analysis and its devices are silent
in transient, so we cannot simulate the noise of the running ring. Instead we take the noise of the
currents that charge the ring nodes from a `.noise` analysis of the converter, the reference and the
ring's bias at VIN = 0.6 V, and turn it into frequency noise with the ring's tuning slope from two
transient runs of the whole circuit. All of it is simulated on the schematic, because extraction is
only available inside signoff.

## Results

| figure | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| f0 at VIN = 0.6 V (MHz) | 419.1 | 355.6 | 314.5 | 479.2 |
| control current ictl (µA) | 21.38 | 18.43 | 17.53 | 26.43 |
| mean starving current (µA) | 23.23 | 19.28 | 17.83 | 30.90 |
| df/dI on the starving current (MHz/µA) | 16.84 | 15.87 | 15.31 | 16.66 |
| L(100 kHz) (dBc/Hz) | -52.4 | -54.0 | -54.5 | -51.1 |
| L(1 MHz) (dBc/Hz) | -80.2 | -81.5 | -82.2 | -78.9 |
| L(10 MHz) (dBc/Hz) | -103.3 | -104.5 | -105.3 | -102.1 |
| white S_f at 20 MHz (Hz²/Hz) | 7946 | 6138 | 5048 | 10592 |
| rms period jitter, white part (ps) | 7.35 | 8.26 | 9.01 | 6.94 |
| rms jitter from 1 MHz to 100 MHz (ps) | 44.5 | 45.3 | 46.9 | 45.0 |
| own noise of the starving devices at 1 MHz (%) | 28 | 28 | 28 | 28 |

The three devices with the largest share at 1 MHz in the noise power of the mean of the ten starving currents, as `.noise` gives it before the own noise of the starving devices is weighted:

| corner | 1. | 2. | 3. |
| --- | --- | --- | --- |
| tt | xdiode (ring bias) 30 % | xmd (converter) 21 % | xmo (converter) 21 % |
| ss_hot | xdiode (ring bias) 29 % | xmo (converter) 21 % | xmd (converter) 21 % |
| ss_cold | xdiode (ring bias) 30 % | xmo (converter) 21 % | xmd (converter) 21 % |
| ff_hot | xdiode (ring bias) 28 % | xmd (converter) 22 % | xmo (converter) 21 % |

## What was run

`benches/noise.sp` holds the reference and converter schematics, fed from VIN through the bench
fixture's source network (the 2 kOhm rppd resistor and the 1 pF MIM pin capacitor, both in). Their
sum `ictl` drives a copy of the ring's bias as drawn in `design/tintune_ring.sp`: xdiode, xcopy with
its switch, xpdiode and the power-down devices, together with the five starving NMOS and the five
starving PMOS of the stages. The switching devices are left out, because a running ring has no
operating point to linearise, and every starving drain is held through a meter at VDD/2, where a
ring node crosses the threshold of the next stage. The deck sweeps VIN over 0.58 V, 0.6 V and 0.62 V for the currents and runs `.noise` from 1 kHz to
1 GHz at 20 points a decade, once for each of five outputs: one starving NMOS (n1), one starving
PMOS (p1), the mean of the five NMOS (n5), the mean of the five PMOS (p5) and the mean of all ten.

`benches/noise_tran.sp` is the whole circuit (the tintune_core and tintune_buffer schematics in the
bench fixture, with the power-down driver and the divider load) at VIN = 0.58 V and 0.62 V for
250 ns with a 50 ps step. The clock frequency is read from 100 ns to 250 ns.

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
The common bias noise is the mean of all ten less their own share.

| quantity | formula |
| --- | --- |
| charging-current noise | S_I = S_mean - (S_own,n + S_own,p) / 20 + (S_own,n + S_own,p) / 2 |
| tuning slope | df/dI = (f(0.62) - f(0.58)) / (I(0.62) - I(0.58)), on the mean starving current I |
| centre frequency | f0 = (f(0.58) + f(0.62)) / 2 |
| frequency noise | S_f = (df/dI)² S_I |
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
buffer, noise on the supply, on pd and from the loop filter (their sources are ideal), and any
wiring, since the ring and the converter are simulated as schematics. The extracted core runs slower
than the schematic (see the band table in the README), while the bias noise does not depend on the
ring's wiring. If the slope falls in proportion to the frequency, S_f falls with the square of the
frequency ratio and the period jitter rises with the inverse square root of it.

## Failures

Every run finished and every figure was read, at all four corners.
