# Tintune datasheet

Tintune is a current-controlled ring VCO for the PLL clock generator of a 1.2 V SG13G2 chip. The
loop-filter voltage on `vin` is turned into a control current by a three-follower converter, a
beta-multiplier reference adds a fixed offset current of about 1.8 µA, a five-stage current-starved ring
runs at a frequency set by the sum, and an inverter chain restores full swing into the divider. It tunes
monotonically, with no dead zone, over 0.05 V to VDD − 0.15 V, and 250 MHz lies inside that range at every
corner. A power-down pin stops every block and holds the clock low.

```
            +------------------------ tintune_core -------------------------+
 vin ------>| tintune_converter --iconv--+                                  |
            |                            +--> ictl --> tintune_ring --out---+--> tintune_buffer --> clk
            | tintune_reference --ioff---+                                  |          ^
 pd  --+--->| every block                                                   |          |
       |    +---------------------------------------------------------------+          |
       +-------------------------------------------------------------------------------+
```

## Pins

| pin | direction | description |
| --- | --- | --- |
| vdd, vss | supply | 1.14 V to 1.32 V, 0 °C to 85 °C |
| vin | input | loop-filter node, 0 V to VDD, tuning range 0.05 V to VDD − 0.15 V, gates only (no DC load) |
| pd | input | power-down, active high, full swing from a standard cell |
| clk | output | full-swing clock into the divider, low while `pd` is high |

## Modes

| mode | `pd` | behaviour |
| --- | --- | --- |
| running | low | `clk` runs at the frequency that `vin` sets |
| power-down | high | every block is off, every ring node is clamped to a rail, `clk` is low, at most 89.6 nA from vdd |
| wake | falls | the reference starts, the bias settles and the ring starts from its clamped state; within 1 % of the final frequency in at most 115.6 ns |

## Interface requirements

- The divider must be held in reset while `pd` is high. Entering power-down is asynchronous to the ring,
  so the last `clk` pulse can be cut to about one gate delay.
- `clk` is sized for the clock pin of one `sg13g2_dfrbp_1` and 10 fF of wire.
- `vin` was characterised from a 2 kΩ source with 1 pF at the pin, the loop filter's own impedance.
- The supply may ramp from 0 V in 100 ns with `pd` low and `vin` at 0 V. The reference starts by itself,
  and the frequency after 1 µs is that of a DC supply (ramp row below).
- After `pd` falls, the first edge is a full ring edge, because `clk` rests low.

## Operation

The converter follows the technique of the converter paper (CMOS rail-to-rail voltage-to-current
converter circuit intended for low-voltage IC applications, section 2.1). MN1 follows VIN into R1. MP1,
with its bulk on its source, lifts VIN by its source-gate voltage into R2, and MN3 follows that lifted
node into R3. The R3 path conducts from below 0 V and clips near 0.55 V to 0.75 V on its source,
depending on the corner, while R1 takes over from about 0.16 V to 0.31 V of VIN. The two drain currents
are summed in one wide PMOS diode (no cascode, because there is no headroom) and copied 1:1 onto `ictl`,
where the reference adds I1. The ring's NMOS diode on `ictl` and its PMOS copy bias the starving devices
of all five stages.

![Converter output current](converter.png)

In power-down the converter legs are cut by switches at their ground ends, the summing diode's gate is
pulled to vdd, the reference is held in its zero-current state, `ictl` goes to vss and the PMOS bias
line to vdd. Every ring node and every inner node behind an off device is clamped to the rail that it
holds with the gated NOR stage forced, and the buffer's first stage is gated, so no node sits at mid-rail.

## Electrical characteristics

Every figure in this table comes from `signoff run signoff/tintune.toml` in the `.ci/run` of commit
54b42eb on a clean clone. "Extracted" means the drawn core with its capacitance-only extraction, with the
buffer and the bench's kit cells as schematics. Limits are the specification's, and the project's own
rows are marked.

| row | limit | tt | ss_hot | ss_cold | ff_hot | netlist |
| --- | --- | --- | --- | --- | --- | --- |
| smallest over largest tuning gain | at least 0.2 | 0.454 | 0.477 | 0.479 | 0.593 | extracted |
| frequency at VIN = 0 V (MHz) | at least 20 | 76.6 | 72.2 | 58.5 | 88.1 | extracted |
| frequency at VIN = 0.99 V, ss_hot (MHz) | at least 250 | | 302.2 | | | extracted |
| linearity from 0.1 V to VDD − 0.2 V (% of span) | at most 10 | 4.60 | 4.39 | 4.42 | 2.91 | extracted |
| rail gap of `clk` (% of VDD) | at most 10 | −0.0003 | −0.0003 | −0.0002 | 0.0004 | extracted |
| wake to 1 % at VIN = 0.6 V (ns) | at most 250 | 85.4 | 115.6 | 109.6 | 72.8 | extracted |
| power-down current (nA) | at most 200 at ff_hot | | | | 89.6 | extracted |
| supply current at VIN = 1.05 V (mA) | at most 0.6 at tt | 0.158 | | | | extracted |
| reference current after start-up (µA) | at least 1 | 1.82 | 1.92 | 1.46 | 2.49 | extracted reference |
| model against transistors (%) | at most 5 | 0.77 | 0.53 | 0.64 | 1.18 | model and extracted |
| dead band of a single-follower converter (V) | at least 0.1 at tt | 0.1 | | | | baseline schematic |
| tuning-gain ratio, stretch | at least 0.5 | 0.454 | 0.477 | 0.479 | 0.593 | extracted |
| supply pushing at VIN = 0.6 V (%/%), stretch | at most 1 | 0.36 | 0.71 | 1.04 | 0.50 | extracted |
| spread at VIN = 0.6 V, σ/mean of 30 samples | reported | 0.043 | | | | extracted |
| f at VIN = 0.05 V (MHz), project | at most 200 | 86.9 | 81.0 | 67.1 | 99.5 | extracted |
| f at VIN = VDD − 0.15 V (MHz), project | at least 250 | 391.9 | 302.2 | 271.1 | 540.9 | extracted |
| converter slope ratio in 5 mV steps, project | at least 0.2 | 0.432 | 0.434 | 0.446 | 0.510 | converter schematic |
| the same, each of 30 samples at tt, project | at least 0.2 | 0.427 | | | | converter schematic |
| error after a 100 ns supply ramp (%), project | at most 1 | 0.000 | 0.000 | 0.000 | 0.000 | extracted |

The rail gap is below zero because the clock's levels sit a few microvolts outside the rails. Pushing
misses its stretch goal at ss_cold and the gain ratio misses its stretch goal except at ff_hot. Both are
printed only.

## Tuning

The tuning range on the extracted core is 87 to 392 MHz at tt, 81 to 302 MHz at ss_hot, 67 to 271 MHz
at ss_cold and 100 to 541 MHz at ff_hot over 0.05 V to VDD − 0.15 V. A loop can therefore lock to 250 MHz
at every corner with more than 20 % of margin below it. The narrowest margin is at the top at ss_cold
(271 MHz, 8 % above 250 MHz). The gain rises from the bottom, peaks near 0.4 V, where both follower paths
conduct, and falls as the R3 path clips and the R1 path bends over.

| K_VCO between sweep points (MHz/V) | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| lowest step, from 0.05 V | 220 | 173 | 162 | 315 |
| step through 0.6 V | 356 | 274 | 274 | 450 |
| top step, to VDD − 0.15 V | 176 | 142 | 138 | 271 |
| largest | 387 | 297 | 288 | 457 |

![Tuning curve and gain](tuning.png)

These come from the sweep bench of the same run (thirteen points, extracted). The model's curve in 5 mV
steps is in the [tuning record](tuning-record.md).

## Supply current and power-down

The supply current at VIN = 1.05 V and tt is 0.158 mA, a quarter of the 0.6 mA that the specification
allows. In power-down the part draws at most 89.6 nA at ff_hot (largest of VIN = 0, VDD/2 and VDD, entered
from the running ring, once just after a rising `clk` edge). The wake from power-down takes 72.8 to
115.6 ns to 1 % of the final frequency, against a run of the same deck that never entered power-down.
Note that the frequency overshoots after the release: at tt and VIN = 0.6 V the sixth cycle runs at
397 MHz against a final 272 MHz (first core run of the agreement bench of the same run, extracted
core), so a loop that starts counting at the release sees a large early frequency error.

## Mismatch

Thirty mismatch samples at tt with fixed seeds give a frequency spread of 4.3 % (σ/mean) at VIN = 0.6 V,
from 246 to 292 MHz about a mean of 272 MHz (extracted core). The converter's handover holds its slope
ratio in every one of 30 samples, the smallest being 0.427 (sample 17). No offset is trimmed.

## Noise estimate

At tt and VIN = 0.6 V, the phase noise is estimated at about −85 dBc/Hz at 1 MHz offset, with a white
rms period jitter of about 8 ps and about 38 ps rms integrated from 1 MHz to 100 MHz. This is an
estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so it combines
`.noise` of the schematic's bias chain with the ring law fitted to the extracted core, and the switching
devices' own noise is not in it. The [noise record](noise.md), made by `make noise` from the parameter
files of the same `.ci/run`, gives every corner and the formulas.

## Behavioural model

`model/tintune.va` (Verilog-A, compiled by OpenVAF) has the same pins. It integrates the phase in cycles
on an internal node and drives `clk` as a smooth full-swing function of that phase, held low while `pd`
is high. Its equations, with VIN the voltage on `vin`:

- I_R3 and I_R1 = follower(VIN) = I_max − c·softplus((I_max − g·s·softplus((VIN − v_on)/s))/c), each with
  its own gain g, turn-on v_on, knee s, clip current I_max and clip knee c
- I_ctl = i_off + I_R3 + I_R1
- f = f_unit·(I_ctl/1 µA)^α / (1 + I_ctl/i_sat)
- after `pd` falls, I_ctl is scaled by 1 − exp(−t/tau_wake)
- I(vdd) = i_q + k_ctl·I_ctl + c_sw·VDD·f

The parameters are fitted at each corner by the `agreement` bench. A DC run of the reference and converter
gives I1, and each follower term is fitted to its own path's share of the converter current (R1 and R3 are
equal, so the share is the ratio of their source voltages). Five runs of the extracted core at inputs that
are not among the eleven compared give the ring law, against the current that the core's own ring carries
(its `ictl` voltage read through a DC run of the ring's input device), and the supply terms. The first of
them, entered from power-down, gives the wake. The model then runs in the bench fixture against the whole
circuit at the eleven even inputs from 0.05 V to VDD − 0.15 V, each held 150 ns. Its largest error is
1.18 % at ff_hot, against the 5 % limit (0.77 % at tt, 0.53 % at ss_hot, 0.64 % at ss_cold).

Fitted parameters of the same run (the `tintune.params` file that the agreement bench wrote at each corner):

| parameter | unit | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| i_off | µA | 1.81 | 1.91 | 1.45 | 2.49 |
| g_r3 | µS | 16.3 | 13.5 | 14.5 | 18.1 |
| v_r3 | V | -0.177 | -0.184 | -0.167 | -0.187 |
| s_r3 | mV | 93.1 | 97.6 | 77.4 | 119 |
| i_r3_max | µA | 16.7 | 13.2 | 13 | 22.6 |
| c_r3 | µA | 0.949 | 0.841 | 0.726 | 1.38 |
| g_r1 | µS | 19.4 | 16.7 | 17.3 | 21.8 |
| v_r1 | V | 0.237 | 0.234 | 0.306 | 0.148 |
| s_r1 | mV | 52 | 57.8 | 46.9 | 63.3 |
| i_r1_max | µA | 44.6 | 45.1 | 18.3 | 32 |
| c_r1 | µA | 0.949 | 0.672 | 0.254 | 0.356 |
| f_unit | MHz | 18 | 19.4 | 17.8 | 15.3 |
| alpha |  | 0.933 | 0.888 | 0.874 | 0.956 |
| i_sat | µA | 140 | 122 | 179 | 369 |
| tau_wake | ns | 19.4 | 26.7 | 25.1 | 15.4 |
| i_q | µA | 19.6 | 17.3 | 15 | 29.5 |
| k_ctl |  | 3.22 | 3.41 | 3.71 | 1.71 |
| c_sw | fF | 58.4 | 31.6 | < 0.001 | 178 |

The wake time constant is set so that the model settles to 1 % when the core does. The model does not
show the overshoot. The R1 path does not clip inside 0 V to VDD at any corner (its slope at VDD is
still 0.68 to 0.77 of its peak in the converter's DC run), so i_r1_max and c_r1 only shape the slow
bend near the top. In the fit of this `.ci/run` they were left free and followed the OpenBLAS kernel
(56.0 µA and 0.019 µA at tt with the Haswell kernels, against the 44.6 µA and 0.949 µA in the table).
The fit now sets the clip current and knee of a path from the bend of its data wherever the path's
slope at VDD stays above half its peak, and fits the other three terms. From the DC run of
`signoff sim signoff/tintune.toml agreement --corner tt` this gives i_r1_max = 19.77 µA and
c_r1 = 0.894 µA under every kernel tried, with an agreement error of 0.79 % (27.3 µA, 1.13 µA and
1.20 % at ff_hot). Read them as one bend, not as a clip current. The split between k_ctl and c_sw is loosely set at every corner (c_sw
falls to zero at ss_cold) because f follows I_ctl almost in proportion, so only the supply current that
they give together is meaningful. Supply pushing and mismatch are not modelled.

Two records run on the model, outside CI. The copies in this folder were made after the `.ci/run` of
commit 54b42eb, from the parameter files that its agreement bench wrote: the [tuning record](tuning-record.md) (5 mV steps from 0 V to
VDD at each corner, with K_VCO) and the [loop record](loop-record.md), a closed loop with a behavioural
phase-frequency detector, charge pump and second-order filter, which locks at 200 MHz and at 250 MHz at
every corner with the settled VIN inside 0.05 V to VDD − 0.15 V.

## Layout

| core figure | value |
| --- | --- |
| area of `tintune_core` | 7882 µm² (64.0 µm by 123.2 µm) |
| area of `tintune_reference` | 3112 µm² |
| wiring capacitance of `tintune_core` | 608.6 fF |

![Layout of tintune_core](layout.png)

The reference, converter and ring are one cell drawn from the kit's device generators. R1, R2 and R3 are
interleaved common-centroid rppd segments with end dummies, and the five ring stages are one cell placed
five times. The extraction costs 34 to 38 % of the top frequency against the schematic.

## Corners

| corner | process | VDD | temperature | resistors, capacitors |
| --- | --- | --- | --- | --- |
| tt | tt | 1.20 V | 27 °C | typical |
| ss_hot | ss | 1.14 V | 85 °C | worst case |
| ss_cold | ss | 1.14 V | 0 °C | worst case |
| ff_hot | ff | 1.32 V | 85 °C | best case |
