# Tintune datasheet

Tintune is a current-controlled ring VCO for the PLL clock generator of a 1.2 V SG13G2 chip. The
loop-filter voltage on `vin` is turned into a control current by a three-follower converter, a
beta-multiplier reference adds a fixed offset current of about 1.6 µA, a five-stage current-starved ring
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
| power-down | high | every block is off, every ring node is clamped to a rail, `clk` is low, at most 134.5 nA from vdd |
| wake | falls | the reference starts, the bias settles and the ring starts from its clamped state; the first rising edge comes 1.1 ns to 10.7 ns later, and the clock is within 1 % of its final frequency after at most 40.6 ns at VIN = 0.6 V (58.2 ns at any input) |

## Interface requirements

- The divider must be held in reset while `pd` is high. Entering power-down is asynchronous to the ring,
  so the last `clk` pulse can be cut to about one gate delay.
- After `pd` falls, the first edge is a full ring edge, because `clk` rests low. The fastest clock after
  a release is 806 MHz (ff_hot, VIN = VDD − 0.15 V, second cycle, 1.063 times final), which the divider
  must follow. Relative to its final frequency, the first cycle at ff_hot and VIN = 0.05 V runs fastest,
  1.983 times final (218 MHz). At VIN = 0.6 V the bound is 1.043 times final.
- By the end of the wake the clock has gained or lost at most 1.81 cycles against a clock that restarted
  at once at its final frequency (wake table below), which the loop must absorb as a phase step.
- `clk` is sized for the clock pin of one `sg13g2_dfrbp_1` and 10 fF of wire.
- `vin` was characterised from a 2 kΩ source with 1 pF at the pin, the loop filter's own impedance.
- The supply may ramp from 0 V in 100 ns with `pd` low and `vin` at 0 V. The reference starts by itself,
  and the frequency 500 ns after the ramp is that of a DC supply (ramp row below).

## Operation

The converter follows the technique of the converter paper (CMOS rail-to-rail voltage-to-current
converter circuit intended for low-voltage IC applications, section 2.1). MN1 follows VIN into R1. MP1,
with its bulk on its source, lifts VIN by its source-gate voltage into R2, and MN3 follows that lifted
node into R3. The R3 path conducts from about −0.15 V and clips near 0.73 V to 1.05 V of VIN, depending
on the corner, while R1 turns on from about 0.24 V to 0.34 V of VIN. MN1 is long and narrow, so R1 turns
on gradually and the sum of the two paths has no gain peak where both conduct, and R1 (two rppd segments
against three in R3) is the steeper path at the top, where it carries the current alone. The two drain
currents are summed in one wide PMOS diode (no cascode, because there is no headroom) and copied onto
`ictl` by a copy 1.22 times the diode, where the reference adds I1. The ring's NMOS
diode on `ictl` and a 2:1 PMOS copy bias the starving devices of all five stages.

![Converter output current](converter.png)

In power-down the converter legs are cut by switches at their ground ends, the summing diode's gate is
pulled to vdd, the reference is held in its zero-current state, `ictl` goes to vss and the PMOS bias
line to vdd. Every ring node and every inner node behind an off device is clamped to the rail that it
holds with the gated NOR stage forced, and the buffer's first stage is gated, so no node sits at mid-rail.

When `pd` falls, every slow node is pushed towards its working level at once, and nothing is pushed past
it. A charge stored beside the reference's pull-up lifts its sense node. A small switch recharges that
store to vdd as soon as `pd` rises, so a 10 ns pulse already gives the kick of a long hold. While the
sense node is high the start-up device pulls a kick line low, which injects into `vn` and `vc` and pulls `vp` down to
no lower than about one threshold above the kick line. The reference therefore comes up in a few
nanoseconds without the large output current that the old start-up drove into `ictl`. The output copy's
drain, held at vdd in power-down, lifts `ictl` when its switch closes. Two small gate charges, precharged
in power-down, are shared onto the summing diode's gate `ndio` and onto `pbias`, and the 2:1 PMOS copy
makes `pbias` follow `ictl` twice as fast. For a few nanoseconds after the release, one segment of R1
and one of R3 are shorted (the leg boost), so the legs pull `ndio` down faster in proportion to the
current that they will carry. This speeds up the wake most at high VIN, where `ndio` has the longest way
to go, and leaves the bottom of the range alone, where a fixed kick would overshoot.

## Electrical characteristics

Every figure in this table comes from `signoff run` on the three configurations in the `.ci/run` of
commit 723ea31 on a clean clone. "Extracted" means the drawn core and buffer with their
capacitance-only extraction, with the bench's kit cells as schematics, and "macro" the whole drawn
macro extracted. Limits are the specification's, and the project's own rows are marked.

The netlist column is read from the `cells.spice` of each run folder, which heads every drawn cell
"extracted by Magic". signoff's own `spec/values.csv` and `spec/table.md` of `signoff/tintune.toml`
say "schematic" for every row, because that configuration is of the models kind, although its benches
simulate the extracted core and buffer. That column is wrong for this configuration and stands in
`signoff/pending` as a `tool:` row, so use the column below.

| row | limit | tt | ss_hot | ss_cold | ff_hot | netlist |
| --- | --- | --- | --- | --- | --- | --- |
| smallest over largest tuning gain | at least 0.2 | 0.531 | 0.587 | 0.560 | 0.502 | extracted |
| frequency at VIN = 0 V (MHz) | at least 20 | 88.4 | 85.1 | 72.1 | 96.1 | extracted |
| frequency at VIN = 0.99 V, ss_hot (MHz) | at least 250 | | 450.8 | | | extracted |
| the same on the whole macro (MHz) | at least 250 | | 449.1 | | | macro |
| linearity from 0.1 V to VDD − 0.2 V (% of span) | at most 10 | 2.94 | 2.45 | 3.56 | 3.77 | extracted |
| rail gap of `clk` (% of VDD) | at most 10 | 0.011 | 0.014 | 0.008 | 0.008 | extracted |
| wake to 1 % at VIN = 0.6 V (ns) | at most 250 | 13.2 | 40.3 | 40.6 | 31.1 | extracted |
| power-down current (nA) | at most 200 at ff_hot | | | | 134.5 | extracted |
| supply current at VIN = 1.05 V (mA) | at most 0.6 at tt | 0.228 | | | | extracted |
| reference current after start-up (µA) | at least 1 | 1.57 | 1.62 | 1.25 | 2.14 | extracted reference |
| model against transistors (%) | at most 5 | 1.66 | 1.17 | 1.05 | 1.75 | model and extracted |
| dead band of a single-follower converter (V) | at least 0.1 at tt | 0.2 | | | | baseline schematic |
| tuning-gain ratio, stretch | at least 0.5 | 0.531 | 0.587 | 0.560 | 0.502 | extracted |
| supply pushing at VIN = 0.6 V (%/%), stretch | at most 1 | 0.05 | 0.47 | 0.86 | 0.77 | extracted |
| spread at VIN = 0.6 V, σ/mean of 30 samples | reported | 0.050 | | | | extracted |
| f at VIN = 0.05 V (MHz), project | at most 200 | 103.4 | 97.8 | 85.2 | 110.1 | extracted |
| f at VIN = VDD − 0.15 V (MHz), project | at least 250 | 587.6 | 450.8 | 419.3 | 758.3 | extracted |
| the same on the whole macro (MHz), project | at least 300 | 585.5 | 449.1 | 417.8 | 755.4 | macro |
| phase after wake, largest of three inputs (cycles), project | at most 2 | 1.28 | 1.80 | 1.81 | 1.74 | extracted |
| converter slope ratio in 5 mV steps, project | at least 0.2 | 0.413 | 0.425 | 0.436 | 0.414 | converter schematic |
| the same, each of 30 samples at tt and ss_cold, project | at least 0.2 | 0.407 | | 0.430 | | converter schematic |
| error after a 100 ns supply ramp (%), project | at most 1 | 0.000 | 0.000 | 0.000 | 0.000 | extracted |

Both stretch rows are met at every corner, the tuning-gain ratio at ff_hot with little to spare.

### Conditions

Every bench drives `vin` from a 2 kΩ source with 1 pF at the pin, drives `pd` from an `sg13g2_buf_1`,
and loads `clk` with the clock pin of one `sg13g2_dfrbp_1` and 10 fF of wire. The divider flop is held
in reset while `pd` is high. Each frequency is the mean over the whole cycles of the window, and `pd`
falls at 20 ns unless the row says otherwise.

| row | inputs and window |
| --- | --- |
| tuning-gain ratio, linearity, f at 0.05 V | thirteen VIN levels held in turn (0.05 V, 0.1 V, eleven even steps to VDD − 0.2 V, then VDD − 0.15 V), each read after a 20 ns settle |
| frequency at VIN = 0 V | 120 ns to 280 ns |
| frequency at the top, macro | VIN = VDD − 0.15 V, 100 ns to 160 ns |
| rail gap of `clk` | VIN = VDD − 0.15 V, 100 ns to 160 ns, the highest low level and VDD less the lowest high level, each read in the middle of its half cycle |
| wake and phase | `pd` held high for 100 ns, entered from the running ring, at VIN = 0.05 V, 0.6 V and VDD − 0.15 V (see Wake) |
| power-down current | ff_hot, VIN = 0 V, VDD/2 and VDD, `pd` raised at 150 ns from the running ring (at VDD/2 20 ps after a rising `clk` edge), mean of I(vdd) from 550 ns to 850 ns after the entry, largest of the three |
| supply current | tt, VIN = 1.05 V, mean of I(vdd) over the whole cycles from 100 ns to 160 ns, the part alone (the driver and divider run from their own supply) |
| reference current after start-up | the reference alone into a copy of the ring's input diode, 1.95 µs after a 100 ns supply ramp, 1.95 µs after a 10 µs ramp and 0.95 µs after a 0.5 µs power-down, the smallest of the three |
| supply pushing | VIN = 0.6 V, supply at 0.98, 1.00 and 1.02 times VDD (the part, driver and divider together) in three runs, 120 ns to 180 ns, the change between the outer two divided by 4 % |
| error after a supply ramp | VIN = 0 V, `pd` low, supply from 0 V in 100 ns, frequency over the last 160 ns of a 500 ns hold, against a run with a DC supply |
| spread | tt, VIN = 0.6 V, 30 mismatch samples with fixed seeds, 70 ns to 110 ns |
| model against transistors | eleven even VIN levels from 0.05 V to VDD − 0.15 V, each held for the cycles that the slowest corner needs there, model and whole circuit side by side |
| converter slope ratio | DC sweep of the converter alone in 5 mV steps from 0.05 V to VDD − 0.15 V |

## Tuning

The tuning range on the extracted core is 103 to 588 MHz at tt, 98 to 451 MHz at ss_hot, 85 to 419 MHz
at ss_cold and 110 to 758 MHz at ff_hot over 0.05 V to VDD − 0.15 V. A loop can therefore lock to 250 MHz
at every corner with more than 20 % of margin below it and above it. The narrowest margin is at the
bottom at ff_hot (110 MHz, 56 % under 250 MHz), and at the top at ss_cold the clock reaches 419 MHz.
The gain rises from the bottom, stays within 4 % of its largest value from about 0.35 V to 0.65 V at tt,
where both follower paths conduct, and falls towards the top as the R3 path clips.

| K_VCO between sweep points (MHz/V) | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| lowest step, from 0.05 V | 319 | 268 | 265 | 343 |
| step through 0.6 V | 596 | 455 | 457 | 670 |
| top step, to VDD − 0.15 V | 337 | 269 | 256 | 495 |
| largest | 601 | 458 | 457 | 683 |

![Tuning curve and gain](tuning.png)

These come from the sweep bench of the same run (thirteen points, extracted). The specification's
tuning-gain ratio is read between these points, about 0.1 V apart. In 5 mV steps the model's K_VCO runs
from 0.46 to 0.49 of its largest value (model, [tuning record](tuning-record.md)), because the
smallest local gain lies at the very ends of the range.

## Supply current and power-down

The supply current at VIN = 1.05 V and tt is 0.228 mA, under half of the 0.6 mA that the specification
allows. In power-down the part draws at most 134.5 nA at ff_hot (largest of VIN = 0, VDD/2 and VDD,
entered from the running ring, once just after a rising `clk` edge), against 120.1 nA before the leg
boost and the larger MP1.

## Wake

The wake bench holds power-down for 100 ns, entered from the running ring, and releases it at VIN =
0.05 V, 0.6 V and VDD − 0.15 V. Each input is compared with the clock of the same run before the entry.
The phase is the number of rising `clk` edges after the release, less the cycles that a clock restarted
at the release at the final frequency would have completed by the last of them, so a negative phase is
cycles lost. The fastest cycle is the one that the divider must follow. All figures are from the same
`.ci/run` (extracted core).

| corner | VIN | first edge (ns) | fastest cycle over final (cycle after release) | wake to 1 % (ns) | phase at the end (cycles) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.05 V | 2.5 | 1.014 (4) | 55.8 | +0.24 |
| tt | 0.6 V | 2.5 | 1.004 (8) | 13.2 | −0.89 |
| tt | 1.05 V | 2.5 | 1.001 (24) | 14.1 | −1.28 |
| ss_hot | 0.05 V | 4.1 | 1.009 (7) | 57.2 | −0.58 |
| ss_hot | 0.6 V | 4.1 | 1.002 (21) | 40.3 | −1.51 |
| ss_hot | 0.99 V | 4.1 | 1.001 (32) | 37.2 | −1.80 |
| ss_cold | 0.05 V | 10.7 | 1.006 (6) | 58.2 | −0.95 |
| ss_cold | 0.6 V | 7.7 | 1.003 (21) | 40.6 | −1.65 |
| ss_cold | 0.99 V | 5.6 | 1.002 (31) | 35.3 | −1.81 |
| ff_hot | 0.05 V | 1.1 | 1.983 (1) | 47.9 | +1.74 |
| ff_hot | 0.6 V | 1.1 | 1.043 (5) | 31.1 | +0.48 |
| ff_hot | 1.17 V | 1.1 | 1.063 (2) | 9.8 | −0.35 |

The slow corners lose most at the top of the range, where `ndio` has the longest way down, and the leg
boost holds that to 1.81 cycles. At ff_hot and 0.05 V the first cycle runs at about twice its final
frequency, because the charge that the output copy's drain shares onto `ictl` at the release lifts it
past its low working level there, and the clock gains 1.74 cycles. The first edge after the release also
depends on how long power-down was held (on the first drawn core at tt and 0.05 V it came 32.1 ns after
a 40 ns hold and 28.0 ns after a 300 ns hold), so these figures hold for the bench's 100 ns hold, and
shorter pulses are not characterised yet.

## Mismatch

Thirty mismatch samples at tt with fixed seeds give a frequency spread of 5.0 % (σ/mean) at VIN = 0.6 V,
from 340 to 433 MHz about a mean of 373 MHz (extracted core). The converter's handover holds its slope
ratio in every one of 30 samples at tt and at ss_cold, the smallest being 0.407 at tt and 0.430 at
ss_cold (sample 5 at both). No offset is trimmed.

## Noise estimate

At tt and VIN = 0.6 V, the phase noise is estimated at about −83 dBc/Hz at 1 MHz offset, with a white
rms period jitter of about 7 ps and about 38 ps rms integrated from 1 MHz to 100 MHz. This is an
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
held for the cycles that the slowest corner needs there. Its largest error is 1.75 % at ff_hot, against
the 5 % limit (1.66 % at tt, 1.17 % at ss_hot, 1.05 % at ss_cold).

Fitted parameters of the same run (the `tintune.params` file that the agreement bench wrote at each corner):

| parameter | unit | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| i_off | µA | 1.56 | 1.61 | 1.24 | 2.13 |
| g_r3 | µS | 20.5 | 17.1 | 18.3 | 22.7 |
| v_r3 | V | -0.147 | -0.152 | -0.141 | -0.151 |
| s_r3 | mV | 86.8 | 92.6 | 73.8 | 109 |
| i_r3_max | µA | 20.7 | 16.4 | 16.1 | 27.9 |
| c_r3 | µA | 1.16 | 1.04 | 0.877 | 1.7 |
| g_r1 | µS | 26.9 | 22.1 | 24.4 | 28.9 |
| v_r1 | V | 0.333 | 0.341 | 0.38 | 0.28 |
| s_r1 | mV | 72 | 79.1 | 65.2 | 87.6 |
| i_r1_max | µA | 26.7 | 20.5 | 21 | 34.9 |
| c_r1 | µA | 1.71 | 1.41 | 1.44 | 1.92 |
| f_unit | MHz | 19.7 | 21.6 | 20.8 | 17.5 |
| alpha |  | 0.961 | 0.934 | 0.91 | 0.938 |
| i_sat | µA | 201 | 137 | 189 | 1e+05 |
| tau_wake | ns | 3.54 | 8.7 | 13.1 | 6.15 |
| i_q | µA | 20.7 | 17.8 | 15.5 | 31 |
| k_ctl |  | 3.57 | 3.9 | 4.34 | 0 |
| c_sw | fF | 83.2 | 54 | 19.8 | 301 |

At ff_hot the fit runs i_sat to its bound, so the ring law there is a plain power law, and it puts the
whole dynamic supply current into c_sw (k_ctl is 1.2e-7).
The wake time constant is set so that the model settles to 1 % when the core does. The model's wake is
first order with no delay to the first edge, and its phase after wake is not fitted to the core's, so
the wake table above is the figure to use for a loop.
The R1 path does not clip inside 0 V to VDD at any corner. The fit then sets the path's clip current and knee from the bend of its
data and fits only the other three terms, so the same DC run gives the same parameter file under every
numerical library, and i_r1_max and c_r1 should be read as one bend, not as a clip current. The split
between k_ctl and c_sw is loosely set (c_sw is small at ss_cold, k_ctl at ff_hot) because f follows I_ctl almost in
proportion, so only the supply current that they give together is meaningful. Supply pushing and
mismatch are not modelled.

Two records run on the model, outside CI. The copies in this folder were made after the `.ci/run` of
commit 723ea31, from the parameter files that its agreement bench wrote: the [tuning record](tuning-record.md)
(5 mV steps from 0 V to VDD at each corner, with K_VCO) and the [loop record](loop-record.md), a closed
loop with a behavioural phase-frequency detector, charge pump and second-order filter, which locks at
200 MHz and at 250 MHz at every corner with the settled VIN inside 0.05 V to VDD − 0.15 V (0.27 V to
0.52 V, lock times 0.67 µs to 1.07 µs).

## Layout

| figure | value |
| --- | --- |
| macro size | 92.04 µm by 150.38 µm (13,841 µm²), lower left corner at the origin |
| area of `tintune_core` | 8574 µm² |
| area of `tintune_reference` | 3385 µm² |
| area of `tintune_buffer` | 57.6 µm² |
| wiring capacitance of the macro | 628.4 fF |

![Layout of the tintune macro](layout.png)

| pin | layer | position (µm from the lower left corner) |
| --- | --- | --- |
| vdd | Metal5 | outer ring, 2 µm wide at the edge on all four sides |
| vss | Metal5 | inner ring, 2 µm wide, 3 µm to 5 µm from the edge on all four sides |
| vin | Metal4 | left edge, y = 105.36 |
| pd | Metal4 | top edge, x = 11.14 |
| clk | Metal4 | right edge, y = 128.78 |

The supply rings lie on Metal5, where the kit's stock power grid reaches them. `make layout` writes the
GDS and the LEF abstract (`build/layout/tintune.lef`, written by Magic with every pin on its own metal
and the rest under obstructions). The reference, converter and ring form the core. R1, R2 and R3 are
interleaved common-centroid rppd segments with end dummies, and the five ring stages sit side by side
with only the ring nodes, the bias lines and the rails between them. The buffer sits beside the ring's
output tap, about 2 µm away on Metal2. On the extracted core the top frequency is 3 % to 8 % above the
schematic's, because the schematic's devices carry the kit's allowance for layout parasitics and the
extraction adds only about 2 fF to 3 fF to each ring node (README, "Band and extraction"). The picture
is drawn by `make layout-picture`.

## Corners

| corner | process | VDD | temperature | resistors, capacitors |
| --- | --- | --- | --- | --- |
| tt | tt | 1.20 V | 27 °C | typical |
| ss_hot | ss | 1.14 V | 85 °C | worst case |
| ss_cold | ss | 1.14 V | 0 °C | worst case |
| ff_hot | ff | 1.32 V | 85 °C | best case |
