# Tintune datasheet

Tintune is a current-controlled ring VCO for the PLL clock generator of a 1.2 V SG13G2 chip. The
loop-filter voltage on `vin` is turned into a control current by a three-follower converter, a
beta-multiplier reference adds a fixed offset current of about 1.9 µA, a five-stage current-starved ring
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
| power-down | high | every block is off, every ring node is clamped to a rail, `clk` is low, at most 120.1 nA from vdd |
| wake | falls | the reference starts, the bias settles and the ring starts from its clamped state; the first rising edge comes 1.8 ns to 31.4 ns later, and the clock is within 1 % of its final frequency after at most 45.2 ns at VIN = 0.6 V (64.2 ns at any input) |

## Interface requirements

- The divider must be held in reset while `pd` is high. Entering power-down is asynchronous to the ring,
  so the last `clk` pulse can be cut to about one gate delay.
- After `pd` falls, the first edge is a full ring edge, because `clk` rests low. No cycle after the
  release runs faster than 1.104 times the final frequency (ff_hot, VIN = 0.05 V, second cycle), so the
  divider must follow 1.104 times its input frequency. At VIN = 0.6 V the bound is 1.033.
- By the end of the wake the clock has gained or lost at most 1.84 cycles against a clock that restarted
  at once at its final frequency (wake table below), which the loop must absorb as a phase step.
- `clk` is sized for the clock pin of one `sg13g2_dfrbp_1` and 10 fF of wire.
- `vin` was characterised from a 2 kΩ source with 1 pF at the pin, the loop filter's own impedance.
- The supply may ramp from 0 V in 100 ns with `pd` low and `vin` at 0 V. The reference starts by itself,
  and the frequency after 1 µs is that of a DC supply (ramp row below).

## Operation

The converter follows the technique of the converter paper (CMOS rail-to-rail voltage-to-current
converter circuit intended for low-voltage IC applications, section 2.1). MN1 follows VIN into R1. MP1,
with its bulk on its source, lifts VIN by its source-gate voltage into R2, and MN3 follows that lifted
node into R3. The R3 path conducts from about −0.2 V and clips near 0.71 V to 1.03 V of VIN, depending
on the corner, while R1 turns on from about 0.24 V to 0.34 V of VIN. MN1 is long and narrow, so R1 turns
on gradually and the sum of the two paths has no gain peak where both conduct, and R1 (two rppd segments
against three in R3) is the steeper path at the top, where it carries the current alone. The two drain
currents are summed in one wide PMOS diode (no cascode, because there is no headroom) and copied onto
`ictl` by a copy 1.22 times the diode in the same gate area, where the reference adds I1. The ring's NMOS
diode on `ictl` and a 2:1 PMOS copy bias the starving devices of all five stages.

![Converter output current](converter.png)

In power-down the converter legs are cut by switches at their ground ends, the summing diode's gate is
pulled to vdd, the reference is held in its zero-current state, `ictl` goes to vss and the PMOS bias
line to vdd. Every ring node and every inner node behind an off device is clamped to the rail that it
holds with the gated NOR stage forced, and the buffer's first stage is gated, so no node sits at mid-rail.

When `pd` falls, every slow node is pushed towards its working level at once, and nothing is pushed past
it. A charge stored beside the reference's pull-up lifts its sense node, and while the sense node is
high the start-up device pulls a kick line low, which injects into `vn` and `vc` and pulls `vp` down to
no lower than about one threshold above the kick line. The reference therefore comes up in a few
nanoseconds without the large output current that the old start-up drove into `ictl`. The output copy's
drain, held at vdd in power-down, lifts `ictl` when its switch closes. Two small gate charges, precharged
in power-down, are shared onto the summing diode's gate `ndio` and onto `pbias`, and the 2:1 PMOS copy
makes `pbias` follow `ictl` twice as fast.

## Electrical characteristics

Every figure in this table comes from `signoff run signoff/tintune.toml` in the `.ci/run` of commit
8cf16e5 on a clean clone. "Extracted" means the drawn core with its capacitance-only extraction, with the
buffer and the bench's kit cells as schematics. Limits are the specification's, and the project's own
rows are marked.

| row | limit | tt | ss_hot | ss_cold | ff_hot | netlist |
| --- | --- | --- | --- | --- | --- | --- |
| smallest over largest tuning gain | at least 0.2 | 0.547 | 0.574 | 0.575 | 0.536 | extracted |
| frequency at VIN = 0 V (MHz) | at least 20 | 72.7 | 68.8 | 57.3 | 80.9 | extracted |
| frequency at VIN = 0.99 V, ss_hot (MHz) | at least 250 | | 298.5 | | | extracted |
| linearity from 0.1 V to VDD − 0.2 V (% of span) | at most 10 | 2.64 | 2.42 | 3.54 | 3.08 | extracted |
| rail gap of `clk` (% of VDD) | at most 10 | −0.0003 | −0.0002 | −0.0002 | 0.0002 | extracted |
| wake to 1 % at VIN = 0.6 V (ns) | at most 250 | 16.1 | 45.2 | 39.3 | 28.0 | extracted |
| power-down current (nA) | at most 200 at ff_hot | | | | 120.1 | extracted |
| supply current at VIN = 1.05 V (mA) | at most 0.6 at tt | 0.224 | | | | extracted |
| reference current after start-up (µA) | at least 1 | 1.89 | 1.95 | 1.50 | 2.58 | extracted reference |
| model against transistors (%) | at most 5 | 1.32 | 0.96 | 0.99 | 1.59 | model and extracted |
| dead band of a single-follower converter (V) | at least 0.1 at tt | 0.2 | | | | baseline schematic |
| tuning-gain ratio, stretch | at least 0.5 | 0.547 | 0.574 | 0.575 | 0.536 | extracted |
| supply pushing at VIN = 0.6 V (%/%), stretch | at most 1 | 0.19 | 0.56 | 0.92 | 0.63 | extracted |
| spread at VIN = 0.6 V, σ/mean of 30 samples | reported | 0.034 | | | | extracted |
| f at VIN = 0.05 V (MHz), project | at most 200 | 82.8 | 77.2 | 65.9 | 90.8 | extracted |
| f at VIN = VDD − 0.15 V (MHz), project | at least 250 | 391.2 | 298.5 | 278.1 | 515.4 | extracted |
| phase after wake, largest of three inputs (cycles), project | at most 2 | 1.48 | 1.84 | 1.80 | 1.07 | extracted |
| converter slope ratio in 5 mV steps, project | at least 0.2 | 0.423 | 0.439 | 0.447 | 0.426 | converter schematic |
| the same, each of 30 samples at tt and ss_cold, project | at least 0.2 | 0.418 | | 0.442 | | converter schematic |
| error after a 100 ns supply ramp (%), project | at most 1 | 0.000 | 0.000 | 0.000 | 0.000 | extracted |

The rail gap is below zero because the clock's levels sit a few microvolts outside the rails. Both
stretch rows are met at every corner.

## Tuning

The tuning range on the extracted core is 83 to 391 MHz at tt, 77 to 299 MHz at ss_hot, 66 to 278 MHz
at ss_cold and 91 to 515 MHz at ff_hot over 0.05 V to VDD − 0.15 V. A loop can therefore lock to 250 MHz
at every corner with more than 20 % of margin below it. The narrowest margin is at the top at ss_cold
(278 MHz, 11 % above 250 MHz). The gain rises from the bottom, stays within 4 % of its largest value from
about 0.35 V to 0.65 V at tt, where both follower paths conduct, and falls towards the top as the R3 path
clips.

| K_VCO between sweep points (MHz/V) | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| lowest step, from 0.05 V | 212 | 174 | 172 | 239 |
| step through 0.6 V | 378 | 285 | 290 | 442 |
| top step, to VDD − 0.15 V | 210 | 165 | 167 | 305 |
| largest | 384 | 288 | 291 | 445 |

![Tuning curve and gain](tuning.png)

These come from the sweep bench of the same run (thirteen points, extracted). The specification's
tuning-gain ratio is read between these points, about 0.1 V apart. In 5 mV steps the model's K_VCO runs
from 0.48 to 0.50 of its largest value (model, [tuning record](tuning-record.md)), because the
smallest local gain lies at the very ends of the range.

## Supply current and power-down

The supply current at VIN = 1.05 V and tt is 0.224 mA, under half of the 0.6 mA that the specification
allows. It rose from 0.158 mA when the ring's PMOS bias copy became 2:1 for the wake and the output copy
1.22 times the diode. In power-down the part draws at most 120.1 nA at ff_hot (largest of VIN = 0,
VDD/2 and VDD, entered from the running ring, once just after a rising `clk` edge). The wake's new
devices and the wider ring switches added about 30 nA there.

## Wake

The wake bench holds power-down for 100 ns, entered from the running ring, and releases it at VIN =
0.05 V, 0.6 V and VDD − 0.15 V. Each input is compared with the clock of the same run before the entry.
The phase is the number of rising `clk` edges after the release, less the cycles that a clock restarted
at the release at the final frequency would have completed by the last of them, so a negative phase is
cycles lost. The fastest cycle is the one that the divider must follow. All figures are from the same
`.ci/run` (extracted core).

| corner | VIN | first edge (ns) | fastest cycle over final (cycle after release) | wake to 1 % (ns) | phase at the end (cycles) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.05 V | 6.0 | 1.009 (3) | 27.4 | −0.25 |
| tt | 0.6 V | 6.1 | 1.004 (8) | 16.1 | −1.10 |
| tt | 1.05 V | 5.3 | 1.002 (28) | 16.7 | −1.48 |
| ss_hot | 0.05 V | 9.4 | 1.009 (5) | 50.6 | −0.88 |
| ss_hot | 0.6 V | 8.9 | 1.003 (13) | 45.2 | −1.53 |
| ss_hot | 0.99 V | 7.5 | 1.002 (20) | 36.3 | −1.84 |
| ss_cold | 0.05 V | 31.4 | 1.008 (4) | 64.2 | −1.20 |
| ss_cold | 0.6 V | 12.3 | 1.002 (13) | 39.3 | −1.64 |
| ss_cold | 0.99 V | 9.0 | 1.003 (18) | 35.3 | −1.80 |
| ff_hot | 0.05 V | 1.8 | 1.104 (2) | 43.4 | +1.07 |
| ff_hot | 0.6 V | 1.8 | 1.033 (4) | 28.0 | −0.02 |
| ff_hot | 1.17 V | 1.8 | 1.009 (7) | 11.6 | −0.88 |

The clock comes up within a few percent of its final frequency (10 % above it at ff_hot and 0.05 V),
so the cycles lost before the first edge are mostly not won back. The slow corners lose most at the top of the range, where the first edge waits
for the summing diode's gate. The first edge after the release also depends on how long power-down was
held (on the first drawn core at tt and 0.05 V it came 32.1 ns after a 40 ns hold and 28.0 ns after a
300 ns hold), so these figures hold for the bench's 100 ns hold and longer ones differ by a few
nanoseconds.

## Mismatch

Thirty mismatch samples at tt with fixed seeds give a frequency spread of 3.4 % (σ/mean) at VIN = 0.6 V,
from 232 to 274 MHz about a mean of 258 MHz (extracted core). The converter's handover holds its slope
ratio in every one of 30 samples at tt and at ss_cold, the smallest being 0.418 at tt and 0.442 at
ss_cold (sample 25 at both). No offset is trimmed.

## Noise estimate

At tt and VIN = 0.6 V, the phase noise is estimated at about −86 dBc/Hz at 1 MHz offset, with a white
rms period jitter of about 8 ps and about 37 ps rms integrated from 1 MHz to 100 MHz. This is an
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
gives I1, and each follower term is fitted to its own path's share of the converter current (each leg's
drop per rppd segment, because R1 has two segments and R3 three of the same size). Five runs of the
extracted core at inputs that are not among the eleven compared give the ring law, against the current
that the core's own ring carries (its `ictl` voltage read through a DC run of the ring's input device),
and the supply terms. The first of them, entered from power-down, gives the wake. The model then runs in
the bench fixture against the whole circuit at the eleven even inputs from 0.05 V to VDD − 0.15 V, each
held 150 ns. Its largest error is 1.59 % at ff_hot, against the 5 % limit (1.32 % at tt, 0.96 % at
ss_hot, 0.99 % at ss_cold).

Fitted parameters of the same run (the `tintune.params` file that the agreement bench wrote at each corner):

| parameter | unit | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| i_off | µA | 1.87 | 1.93 | 1.49 | 2.56 |
| g_r3 | µS | 20.1 | 16.8 | 18 | 22.4 |
| v_r3 | V | -0.192 | -0.201 | -0.181 | -0.204 |
| s_r3 | mV | 89.8 | 94.2 | 73.9 | 117 |
| i_r3_max | µA | 20.9 | 16.6 | 16.2 | 28.2 |
| c_r3 | µA | 1.19 | 1.05 | 0.895 | 1.75 |
| g_r1 | µS | 27.1 | 22.3 | 24.5 | 29.2 |
| v_r1 | V | 0.335 | 0.344 | 0.382 | 0.285 |
| s_r1 | mV | 73.6 | 80.8 | 66.1 | 90.2 |
| i_r1_max | µA | 26.9 | 20.8 | 21.2 | 35.2 |
| c_r1 | µA | 1.52 | 1.29 | 1.29 | 1.76 |
| f_unit | MHz | 13.8 | 15.1 | 14.3 | 11.8 |
| alpha |  | 0.952 | 0.915 | 0.896 | 0.953 |
| i_sat | µA | 176 | 140 | 196 | 749 |
| tau_wake | ns | 4.48 | 9.49 | 13.1 | 6.3 |
| i_q | µA | 21.7 | 19 | 16.5 | 32.8 |
| k_ctl |  | 3.73 | 3.99 | 4.4 | 1.64 |
| c_sw | fF | 95.6 | 55.7 | 6.69 | 296 |

The wake time constant is set so that the model settles to 1 % when the core does. The model's wake is
first order with no delay to the first edge, and its phase after wake is not fitted to the core's, so
the wake table above is the figure to use for a loop.
The R1 path does not clip inside 0 V to VDD at any corner (its slope at VDD is still 0.85 to 0.92 of its
peak in the converter's DC run). The fit then sets the path's clip current and knee from the bend of its
data and fits only the other three terms, so the same DC run gives the same parameter file under every
numerical library, and i_r1_max and c_r1 should be read as one bend, not as a clip current. The split
between k_ctl and c_sw is loosely set (c_sw is small at ss_cold) because f follows I_ctl almost in
proportion, so only the supply current that they give together is meaningful. Supply pushing and
mismatch are not modelled.

Two records run on the model, outside CI. The copies in this folder were made after the `.ci/run` of
commit 8cf16e5, from the parameter files that its agreement bench wrote: the [tuning record](tuning-record.md)
(5 mV steps from 0 V to VDD at each corner, with K_VCO) and the [loop record](loop-record.md), a closed
loop with a behavioural phase-frequency detector, charge pump and second-order filter, which locks at
200 MHz and at 250 MHz at every corner with the settled VIN inside 0.05 V to VDD − 0.15 V (0.40 V to
0.82 V, lock times 0.84 µs to 2.27 µs).

## Layout

| core figure | value |
| --- | --- |
| area of `tintune_core` | 8689 µm² (69.2 µm by 125.5 µm) |
| area of `tintune_reference` | 2985 µm² |
| wiring capacitance of `tintune_core` | 659.3 fF |

![Layout of tintune_core](layout.png)

The reference, converter and ring are one cell drawn from the kit's device generators. R1, R2 and R3 are
interleaved common-centroid rppd segments with end dummies, and the five ring stages are one cell placed
five times. The extraction costs 25 to 29 % of the top frequency against the schematic (README, band and
extraction loss). The picture is drawn by `make layout-picture`.

## Corners

| corner | process | VDD | temperature | resistors, capacitors |
| --- | --- | --- | --- | --- |
| tt | tt | 1.20 V | 27 °C | typical |
| ss_hot | ss | 1.14 V | 85 °C | worst case |
| ss_cold | ss | 1.14 V | 0 °C | worst case |
| ff_hot | ff | 1.32 V | 85 °C | best case |
