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
| vin | input | loop-filter node, 0 V to VDD, tuning range 0.05 V to VDD − 0.15 V, no DC load while running, gate leakage out of `vin` in power-down (largest at ff_hot and low VIN), 58 fF to 149 fF (Input capacitance) |
| pd | input | power-down, active high, full swing from a standard cell, 78 fF to 80 fF, pulses of at least 1 ns |
| clk | output | full-swing clock into the divider, low while `pd` is high |

## Modes

| mode | `pd` | behaviour |
| --- | --- | --- |
| running | low | `clk` runs at the frequency that `vin` sets |
| power-down | high | every block is off, every ring node is clamped to a rail, `clk` is low, at most 131.9 nA from vdd |
| wake | falls | the reference starts, the bias settles and the ring starts from its clamped state; the first rising edge comes 1.1 ns to 11.5 ns later, and the clock is within 1 % of its final frequency after at most 30.7 ns at VIN = 0.6 V (54.6 ns at any input) after a 100 ns hold, and after at most 81.4 ns after any hold from 1 ns to 10 µs (Wake) |

## Interface requirements

- The divider must be held in reset while `pd` is high. Entering power-down is asynchronous to the ring,
  so the last `clk` pulse can be cut to about one gate delay.
- `clk` rests low in power-down, so the first event after `pd` falls is a full rising edge. It comes
  0.9 ns after `pd` falls at the earliest (ff_hot, a 1 ns pulse, wake record), so the divider's reset
  must be released within that time, less the flop's recovery time, as one inverter from `pd` does in
  the benches. Otherwise the reset must be held until the wake is over (at most 81.4 ns after any hold
  from 1 ns to 10 µs) and released in step with `clk`, through a reset synchroniser clocked by `clk`.
- A divider released with `pd` counts the wake cycles. For VIN up to VDD − 0.15 V the fastest clock
  after a release is 811 MHz after holds of 100 ns and longer (ff_hot, VIN = VDD − 0.15 V, second
  cycle) and rises for shorter holds to 1067 MHz after a 1 ns pulse (table in Wake), which the divider
  must follow if `pd` can pulse that briefly. With VIN on the rail the shortest pulses give faster
  first cycles, above 1.07 GHz at the fast cold crossing (ff, best-case passives, 1.32 V, 0 °C). The
  highest steady clock, with VIN on the rail, is 839 MHz (Highest frequency).
- By the end of the wake the clock has gained or lost at most 1.90 cycles after any hold from 1 ns to
  10 µs, against a clock that restarted at once at its final frequency, which the loop must absorb as a
  phase step. Longer holds lose more than 2 cycles at the slow corners with VIN at the top of the range.
- `pd` pulses must be at least 1 ns long at the pin. Shorter pulses were not simulated.
- `clk` is sized for the clock pin of one `sg13g2_dfrbp_1` and 10 fF of wire. The rail gap stays within
  its 10 % of VDD with up to 175 fF more on `clk` at every corner (Clock output).
- `vin` was characterised from a 2 kΩ source with 1 pF at the pin, the loop filter's own impedance. It
  loads the filter with 58 fF to 149 fF while running. At each release of power-down it draws 86 fC
  to 231 fC from the filter at VIN = 0.6 V, and more toward the bottom of the range, over 231 fC at
  VIN = 0.05 V at every corner (Input capacitance). In power-down R2 holds MP1's source and bulk at
  vdd, so MP1's gate leakage flows out of `vin`, and a filter left floating in power-down drifts
  upward by it.
- The supply moves the clock by up to 0.235 MHz per mV at VIN = 0.6 V (ff_hot), and by 0.076 % per mV
  at ss_cold, so the supply should be decoupled as given under Supply current.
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
commit a81f09c on a clean clone. "Extracted" means the drawn core and buffer with their
capacitance-only extraction, with the bench's kit cells as schematics, and "macro" the whole drawn
macro extracted. Limits are the specification's, and the project's own rows are marked.

The netlist column is read from the `cells.spice` of each run folder, which heads every drawn cell
"extracted by Magic". signoff's own `spec/values.csv` and `spec/table.md` of `signoff/tintune.toml`
say "schematic" for every row, because that configuration is of the models kind, although its benches
simulate the extracted core and buffer. That column is wrong for this configuration and stands in
`signoff/pending` as a `tool:` row, so use the column below.

| row | limit | tt | ss_hot | ss_cold | ff_hot | netlist |
| --- | --- | --- | --- | --- | --- | --- |
| smallest over largest tuning gain | at least 0.2 | 0.531 | 0.586 | 0.560 | 0.502 | extracted |
| frequency at VIN = 0 V (MHz) | at least 20 | 88.4 | 85.1 | 72.1 | 96.1 | extracted |
| frequency at VIN = 0.99 V, ss_hot (MHz) | at least 250 | | 450.8 | | | extracted |
| the same on the whole macro (MHz) | at least 250 | | 449.2 | | | macro |
| linearity from 0.1 V to VDD − 0.2 V (% of span) | at most 10 | 2.94 | 2.45 | 3.56 | 3.77 | extracted |
| rail gap of `clk` (% of VDD) | at most 10 | 0.011 | 0.014 | 0.008 | 0.008 | extracted |
| wake to 1 % at VIN = 0.6 V (ns) | at most 250 | 21.0 | 20.1 | 29.8 | 30.7 | extracted |
| power-down current (nA) | at most 200 at ff_hot | | | | 131.9 | extracted |
| supply current at VIN = 1.05 V (mA) | at most 0.6 at tt | 0.228 | | | | extracted |
| reference current after start-up (µA) | at least 1 | 1.57 | 1.62 | 1.25 | 2.14 | extracted reference |
| model against transistors (%) | at most 5 | 1.66 | 1.16 | 1.05 | 1.75 | model and extracted |
| dead band of a single-follower converter (V) | at least 0.1 at tt | 0.2 | | | | baseline schematic |
| tuning-gain ratio, stretch | at least 0.5 | 0.531 | 0.586 | 0.560 | 0.502 | extracted |
| supply pushing at VIN = 0.6 V (%/%), stretch | at most 1 | 0.05 | 0.46 | 0.86 | 0.77 | extracted |
| spread at VIN = 0.6 V, σ/mean of 30 samples | reported | 0.049 | | | | extracted |
| f at VIN = 0.05 V (MHz), project | at most 200 | 103.4 | 97.8 | 85.3 | 110.1 | extracted |
| f at VIN = VDD − 0.15 V (MHz), project | at least 250 | 587.6 | 450.8 | 419.3 | 758.3 | extracted |
| the same on the whole macro (MHz), project | at least 300 | 585.5 | 449.2 | 417.8 | 755.4 | macro |
| phase after wake, largest of three inputs (cycles), project | at most 2 | 1.20 | 1.57 | 1.72 | 1.89 | extracted |
| converter slope ratio in 5 mV steps, project | at least 0.2 | 0.413 | 0.425 | 0.436 | 0.414 | converter schematic |
| the same, each of 30 samples at tt and ss_cold, project | at least 0.2 | 0.407 | | 0.430 | | converter schematic |
| error after a 100 ns supply ramp (%), project | at most 1 | 0.000 | 0.000 | 0.000 | 0.000 | extracted |
| f at VIN = VDD − 0.15 V, each of 30 samples at ss_cold (MHz), project | at least 250 | | | 378.8 | | macro |
| wake to 1 % after a 10 ns pulse, VIN = 0.05 V and 0.6 V (ns), project | at most 250 | 45.6 | 33.6 | 45.4 | 46.9 | macro |
| phase after a 10 ns pulse, VIN = 0.05 V and 0.6 V (cycles), project | at most 2 | 0.87 | 1.25 | 1.46 | 1.86 | macro |
| capacitance of `vin`, largest of three inputs (fF), project | at most 200 | 148.6 | 147.8 | 147.7 | 132.7 | macro |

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
| f under mismatch at the top | ss_cold, VIN = VDD − 0.15 V, 30 mismatch samples with fixed seeds, each started from the operating point with `pd` low, 5 ns to 25 ns |
| wake and phase after a 10 ns pulse | `pd` high for 10 ns from the running ring at VIN = 0.05 V and 0.6 V, the slower wake and the larger phase of the two |
| capacitance of `vin` | `pd` low, 1 MHz, VIN = 0.05 V, 0.6 V and VDD − 0.15 V from an ideal source, the largest |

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

### Highest frequency

A charge pump can drive `vin` to the rail while the loop acquires, so the divider must also follow the
clock at VIN = VDD. `make top-record` runs the drawn macro there at every corner and at the fastest
crossing of the ranges (ff MOS, fast passives, 0 °C, 1.32 V), which signoff does not run
([top record](top-record.md), commit 7e28f39).

| run | MOS | passives | temperature | VDD | f at VDD − 0.15 V (MHz) | f at VIN = VDD (MHz) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | tt | typical | 27 °C | 1.20 V | 585.4 | 628.6 |
| ss_hot | ss | worst case | 85 °C | 1.14 V | 448.9 | 482.5 |
| ss_cold | ss | worst case | 0 °C | 1.14 V | 417.5 | 452.5 |
| ff_hot | ff | best case | 85 °C | 1.32 V | 755.5 | 810.3 |
| crossing | ff | best case | 0 °C | 1.32 V | 783.8 | 839.2 |

The clock rises by 7 % to 8 % from VDD − 0.15 V to the rail, and the highest steady clock is 839.2 MHz
at the crossing with VIN on the rail.

## Clock output

`clk` comes from the buffer's last inverter and swings from rail to rail. Duty cycle and edges on the
drawn macro into the bench's divider load (one `sg13g2_dfrbp_1` clock pin and 10 fF), from the macro
bench of the `.ci/run` named above at VIN = VDD − 0.15 V, each the mean over the cycles from 100 ns to
160 ns. The edges are read from 10 % to 90 % of VDD between the simulator's points (12.5 ps largest
step). Against a run at a quarter of that step at tt they read 3.2 ps long, and the duty cycle agrees
to 0.003 points (`signoff sim` of the macro bench with `--at maxstep=3.125p`, commit d8a812c).

| corner | f (MHz) | duty cycle (%) | rise (ps) | fall (ps) |
| --- | --- | --- | --- | --- |
| tt | 585.5 | 51.6 | 94 | 92 |
| ss_hot | 449.2 | 51.2 | 126 | 124 |
| ss_cold | 417.8 | 51.1 | 118 | 115 |
| ff_hot | 755.4 | 51.7 | 72 | 74 |

At VIN = 0.6 V (`signoff sim signoff/tintune_macro.toml macro --at vin=0.6`, commit d8a812c) the duty
cycle is 51.9 % to 52.7 % and the edges are 85 ps to 141 ps.

A load beside the divider slows the edges by about 4 ps per fF and leaves the frequency within 0.08 %.
The specification's rail gap (main bench, at most 10 % of VDD) holds with up to 175 fF at every
corner, and ff_hot is the first to fail (`signoff sim signoff/tintune.toml main --at cload=...`,
extracted core and buffer, commit d8a812c).

| extra load on `clk` | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| none | 0.011 | 0.014 | 0.008 | 0.008 |
| 50 fF | 0.108 | 0.145 | 0.057 | 0.105 |
| 100 fF | 1.82 | 2.14 | 1.25 | 2.08 |
| 150 fF | 5.68 | 6.41 | 4.53 | 6.66 |
| 175 fF | 8.01 | 8.92 | 6.72 | 9.49 |
| 200 fF | 10.38 | 11.41 | 9.10 | 12.45 |

The table gives the rail gap in % of VDD. At tt the supply current rises from 0.228 mA with no extra
load to 0.337 mA at 175 fF. Commit d8a812c comes before the reference's precharge switch for `pullup`,
which is off while the clock runs.

## Supply current and power-down

The supply current of the part alone (the bench's driver and divider run from their own supply), from
the `.ci/run` named above, extracted core and buffer:

| figure | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| supply current at VIN = VDD − 0.15 V (mA) | 0.228 | 0.172 | 0.165 | 0.332 |
| frequency there (MHz) | 587.6 | 450.8 | 419.3 | 758.3 |

It rises with the frequency. At tt the sweep bench gives, as the mean over whole cycles of each level:

| VIN (V) | 0.050 | 0.100 | 0.150 | 0.250 | 0.350 | 0.450 | 0.550 | 0.650 | 0.750 | 0.850 | 0.950 | 1.000 | 1.050 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| IDD (µA) | 51.7 | 56.6 | 61.9 | 74.5 | 91.5 | 111.3 | 132.5 | 154.2 | 175.9 | 196.3 | 213.7 | 221.1 | 228.1 |

The specification's 0.6 mA at VIN = 1.05 V and tt is met with 0.228 mA. In power-down the part draws
at most 131.9 nA at ff_hot (largest of VIN = 0, VDD/2 and VDD, entered from the running ring, once just
after a rising `clk` edge, conditions above).

### Supply ripple and decoupling

The push bench steps the supply by ±2 % at VIN = 0.6 V, which moves the clock as follows.

| figure | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| change per % of supply (%/%) | 0.05 | 0.46 | 0.86 | 0.77 |
| change per mV of supply (MHz/mV) | +0.017 | +0.126 | +0.218 | −0.235 |
| supply current (µA) | 143.4 | 115.3 | 109.2 | 191.5 |
| charge per cycle (fC) | 384 | 371 | 380 | 475 |

At ss_cold, 1 mV of supply moves the clock by 0.076 %, so a supply held within about 1.3 mV
over the loop's bandwidth keeps the frequency error under 0.1 % from the supply. Ripple faster than the
loop turns into jitter and is not filtered by it. The part draws its charge in pulses at each ring
edge, 371 fC to 475 fC a cycle at VIN = 0.6 V. As an example, 500 pF of decoupling between vdd and vss
next to the macro holds the step that a whole cycle's charge would give to 0.95 mV at most, under
the figure above, while the supply's own source impedance sets the slower ripple. The macro's vdd and vss rings
on Metal5 are meant to be strapped to the chip's grid, with the decoupling under or beside them.

## Input capacitance

Small-signal capacitance at 1 MHz on the drawn macro, from the input bench of the `.ci/run` named above.
The bench drives `vin` and `pd` from ideal sources, and `clk` carries 15 fF. An AC analysis holds the
ring at its operating point, so `pd` low reads a ring that is biased but not running. The project row
`vin_cap` holds the largest running figure to at most 200 fF, a fifth of the loop filter's 1 pF second
capacitor.

| input (fF) | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| `vin` at 0.05 V, `pd` low | 58.8 | 59.5 | 57.6 | 61.4 |
| `vin` at 0.6 V, `pd` low | 72.5 | 76.6 | 75.5 | 71.4 |
| `vin` at VDD − 0.15 V, `pd` low | 148.6 | 147.8 | 147.7 | 132.7 |
| `vin` at 0.6 V, `pd` high | 459.8 | 418.6 | 419.3 | 486.1 |
| `pd`, low | 78.0 | 77.7 | 77.7 | 78.2 |
| `pd`, high | 79.3 | 79.0 | 79.1 | 79.5 |

At the top of the range the capacitance of `vin` falls with frequency (at tt 148.6 fF at 1 MHz, 123.3 fF
at 10 MHz and 82.3 fF at 100 MHz, commit d8a812c), which suggests that part of it sits behind the
converter's resistors. In power-down `vin` behaves like about 460 fF behind about 80 kΩ at tt (104 fF
at 10 MHz), which fits MP1's inverted channel seen through R2 to vdd. The model carries `c_vin`, the mean over the eleven even inputs
of the extracted core's figure at each corner (Behavioural model).

At every release of power-down `vin` draws a charge from its source, because in power-down R2 holds
MP1's source at vdd and MP1's channel holds more charge than while running. From an ideal source at
VIN = 0.6 V, over 35 ns after `pd` falls (input bench, same run):

| figure | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| charge drawn by `vin` (fC) | 137 | 105 | 86 | 231 |

On the 1 pF second capacitor alone that is a step of about 86 mV to 231 mV, which the filter's main
capacitor then shares down by the ratio of the two. The charge is larger toward the bottom of the
range, over 231 fC at VIN = 0.05 V at every corner. It gives the charge back after the next entry. No
circuit fix was tried, so this stands open in `signoff/pending`.

## Wake

The wake bench holds power-down for 100 ns, entered from the running ring, and releases it at VIN =
0.05 V, 0.6 V and VDD − 0.15 V. Each input is compared with the clock of the same run before the entry.
The phase is the number of rising `clk` edges after the release, less the cycles that a clock restarted
at the release at the final frequency would have completed by the last of them, so a negative phase is
cycles lost. The fastest cycle is the one that the divider must follow. All figures are from the same
`.ci/run` (extracted core).

| corner | VIN | first edge (ns) | fastest cycle over final (cycle after release) | wake to 1 % (ns) | phase at the end (cycles) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.05 V | 2.5 | 1.024 (3) | 54.6 | +0.36 |
| tt | 0.6 V | 2.5 | 1.012 (5) | 21.0 | −0.80 |
| tt | 1.05 V | 2.6 | 1.002 (12) | 12.3 | −1.20 |
| ss_hot | 0.05 V | 4.2 | 1.008 (5) | 32.8 | −0.20 |
| ss_hot | 0.6 V | 4.2 | 1.003 (13) | 20.1 | −1.23 |
| ss_hot | 0.99 V | 4.2 | 1.001 (26) | 23.4 | −1.57 |
| ss_cold | 0.05 V | 11.5 | 1.005 (5) | 44.8 | −0.83 |
| ss_cold | 0.6 V | 7.8 | 1.003 (18) | 29.8 | −1.55 |
| ss_cold | 0.99 V | 5.6 | 1.002 (28) | 28.0 | −1.72 |
| ff_hot | 0.05 V | 1.1 | 2.025 (1) | 46.5 | +1.89 |
| ff_hot | 0.6 V | 1.1 | 1.062 (5) | 30.7 | +0.63 |
| ff_hot | 1.17 V | 1.1 | 1.072 (2) | 16.2 | −0.22 |

The slow corners lose most at the top of the range, where `ndio` has the longest way down, and the leg
boost holds that to 1.72 cycles. At ff_hot and 0.05 V the first cycle runs at about twice its
final frequency, because the charge that the output copy's drain shares onto `ictl` at the release
lifts it past its low working level there. With the reference's kick, which runs I1 a little high for
about 20 ns at ff_hot, the clock gains 1.89 cycles, the closest figure to the 2 cycles of the row.

### Against the hold

A chip that duty-cycles the clock may pulse `pd` for a few nanoseconds or hold it for milliseconds.
The [wake record](wake-record.md) (`make wake-record`) runs the pulse bench on the drawn macro with holds
from 1 ns to 10 µs at ff_hot and ss_cold, at the three inputs, on commits 4813c15, 8dde8b6 and 7e28f39,
which have the same circuit and benches. The 10 µs hold runs at a 50 ps largest step, because a stopped
microsecond costs about 150 s of CPU at 12.5 ps and `signoff sim` stops a run after 30 minutes. At 1 µs
the two steps agree within 0.01 cycles of phase and 6 MHz of the fastest clock. The worst of the three
inputs at each hold:

| corner | hold | fastest clock (MHz) | fastest cycle over final | wake to 1 % (ns) | phase at the end (cycles) |
| --- | --- | --- | --- | --- | --- |
| ff_hot | 1 ns | 1067 | 1.958 | 37.8 | +1.86 |
| ff_hot | 2 ns | 970 | 1.881 | 46.6 | +1.90 |
| ff_hot | 4 ns | 895 | 1.771 | 46.9 | +1.86 |
| ff_hot | 10 ns | 851 | 1.795 | 46.9 | +1.86 |
| ff_hot | 30 ns | 831 | 1.869 | 46.9 | +1.86 |
| ff_hot | 100 ns | 811 | 2.032 | 46.6 | +1.89 |
| ff_hot | 1 µs | 766 | 2.028 | 47.2 | +1.83 |
| ff_hot | 1 µs at a 50 ps step | 760 | 2.015 | 47.3 | +1.82 |
| ff_hot | 10 µs at a 50 ps step | 760 | 1.938 | 48.3 | +1.71 |
| ss_cold | 1 ns | 441 | 1.088 | 81.4 | +0.29 |
| ss_cold | 2 ns | 470 | 1.127 | 44.1 | +0.18 |
| ss_cold | 4 ns | 421 | 1.010 | 52.6 | −0.69 |
| ss_cold | 10 ns | 418 | 1.005 | 45.4 | −1.46 |
| ss_cold | 30 ns | 418 | 1.005 | 45.4 | −1.59 |
| ss_cold | 100 ns | 418 | 1.005 | 44.9 | −1.63 |
| ss_cold | 1 µs | 418 | 1.005 | 44.9 | −1.67 |
| ss_cold | 1 µs at a 50 ps step | 417 | 1.005 | 44.9 | −1.66 |
| ss_cold | 10 µs at a 50 ps step | 417 | 1.006 | 44.8 | −1.71 |

The ring is stopped while `pd` is high, so a long hold costs only the stopped stretch. From 1 µs to
10 µs the phase of any input moves by at most 0.11 cycles and its wake by at most 3.5 ns. Longer holds
lose more than 2 cycles at the slow corners with VIN at the top of the range. Holds under 100 ns start
from nodes that power-down has only partly reset. At ff_hot the top input's second cycle then runs
faster, up to 1067 MHz (1.41 times final) after a 1 ns pulse. At ss_cold a pulse of 1 ns to 2 ns gains a
little phase instead of losing it, and the low input settles more slowly (81.4 ns after 1 ns). Every
hold from 1 ns to 10 µs keeps the phase within 2 cycles, and every hold keeps the wake within 250 ns.
The first edge comes 0.9 ns to 11.4 ns after `pd` falls at the pin. The project rows `pulse_wake` and
`pulse_phase` hold a 10 ns pulse at every corner (electrical table above).

## Mismatch

Thirty mismatch samples at tt with fixed seeds give a frequency spread of 4.9 % (σ/mean) at VIN =
0.6 V, from 344 MHz to 405 MHz about a mean of 376 MHz (extracted core). At the top of the band at
ss_cold, the corner with the lowest top, 30 samples of the drawn macro run from 378.8 MHz to 448.7 MHz
about a mean of 417.9 MHz, so the slowest sample is 1.52 times the specification's 250 MHz. The converter's handover holds its slope ratio in
every one of 30 samples at tt and at ss_cold, the smallest being 0.407 at tt and 0.430 at ss_cold.
No offset is trimmed.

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
- I(vin) = c_vin·dVIN/dt, the input capacitance that the loop filter sees

The parameters are fitted at each corner by the `agreement` bench. A DC run of the reference and converter
gives I1, and each follower term is fitted to its own path's share of the converter current (each leg's
drop per rppd segment, because R1 has two segments and R3 three of the same size). An AC run of the
extracted core at the eleven even inputs gives c_vin as the mean of their capacitance at 1 MHz. Five runs of the
extracted core at inputs that are not among the eleven compared give the ring law, against the current
that the core's own ring carries (its `ictl` voltage read through a DC run of the ring's input device),
and the supply terms. The first of them, entered from power-down, gives the wake. The model then runs in
the bench fixture against the whole circuit at the eleven even inputs from 0.05 V to VDD − 0.15 V, each
held for the cycles that the slowest corner needs there. Its largest error is 1.75 % at ff_hot, against
the 5 % limit (1.66 % at tt, 1.16 % at ss_hot, 1.05 % at ss_cold).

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
| tau_wake | ns | 4.16 | 10.3 | 14 | 5.69 |
| i_q | µA | 20.7 | 17.8 | 15.5 | 31 |
| k_ctl |  | 3.57 | 3.9 | 4.34 | 0 |
| c_sw | fF | 83.2 | 54 | 19.8 | 301 |
| c_vin | fF | 80.6 | 82 | 83.8 | 76.7 |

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
commit a81f09c, from the parameter files that its agreement bench wrote: the [tuning record](tuning-record.md)
(5 mV steps from 0 V to VDD at each corner, with K_VCO) and the [loop record](loop-record.md), a closed
loop with a behavioural phase-frequency detector, charge pump and second-order filter, which locks at
200 MHz and at 250 MHz at every corner with the settled VIN inside 0.05 V to VDD − 0.15 V (0.27 V to
0.52 V, lock times 0.71 µs to 0.99 µs).

## Layout

| figure | value |
| --- | --- |
| macro size | 91.64 µm by 150.38 µm (13,781 µm²), lower left corner at the origin |
| area of `tintune_core` | 8520 µm² |
| area of `tintune_reference` | 3364 µm² |
| area of `tintune_buffer` | 57.6 µm² |
| wiring capacitance of the macro | 631.7 fF |

![Layout of the tintune macro](layout.png)

| pin | layer | position (µm from the lower left corner) |
| --- | --- | --- |
| vdd | Metal5 | outer ring, 2 µm wide at the edge on all four sides |
| vss | Metal5 | inner ring, 2 µm wide, 3 µm to 5 µm from the edge on all four sides |
| vin | Metal4 | left edge, y = 105.36 |
| pd | Metal4 | top edge, x = 11.14 |
| clk | Metal4 | right edge, y = 128.78 |

The supply rings lie on Metal5, where the kit's stock power grid reaches them. `make layout` writes the
GDS and the LEF abstract (`build/layout/tintune.lef`, written by Magic with `lef write -hide` after the
ports are labelled, so every pin lies on its own metal and the rest is one obstruction). signoff's `lef`
check in the `.ci/run` above holds it to the layout: 5 pins, 91.64 µm by 150.38 µm, and no metal outside
a pin or an obstruction. The reference, converter and ring form the core. R1, R2 and R3 are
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
