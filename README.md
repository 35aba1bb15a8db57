# Tintune

Tintune is a current-controlled ring VCO for the PLL clock generator of a 1.2 V IHP SG13G2 chip. A
three-follower voltage-to-current converter turns the loop-filter voltage into a control current, a
beta-multiplier reference adds a small fixed offset current, a five-stage current-starved ring runs at a
frequency set by their sum, and an inverter-chain buffer drives the divider. A power-down pin stops
everything and holds the clock low, and the wake-up from it is defined.

```
            +--------------------- tintune_core ----------------------+
 vin ------>| tintune_converter --iconv--+                             |
            |                            +--> ictl --> tintune_ring ---+--ring--> tintune_buffer --> clk
            | tintune_reference --ioff---+                             |
 pd  ------>| (every block)                                            |------------------> (buffer)
            +----------------------------------------------------------+
```

All devices are sg13_lv MOS with rppd resistors. Each block is one hand-written SPICE subcircuit in
`design/`, and the pins, modes and interface rules are in the [datasheet](doc/datasheet.md). The whole
part is drawn as one macro, `tintune`, from the kit's Magic device generators (`make layout` writes the
GDS and the LEF into `build/layout/`). The reference, converter and ring form one cell, `tintune_core`,
in which the reference and the ring are cells of their own, so that the reference's start-up is
simulated as drawn. The buffer is its own cell beside the ring's output tap.

![Layout of the tintune macro](doc/layout.png)

## Macro

The macro is 91.64 µm by 150.38 µm (13,781 µm²), with its lower left corner at the origin. A vdd ring
and, inside it, a vss ring run round the core and the buffer on Metal5, where the kit's stock power grid
(straps on Metal1, Metal5 and TopMetal1) can reach them, and a substrate-tie ring runs inside the vss
ring. The signal pins are on Metal4 at the edge. Positions are in µm from the lower left corner, from
`make layout` on the commit of the results below (`build/layout/macro.log` and the LEF).

| pin | direction | layer | position |
| --- | --- | --- | --- |
| vdd | supply | Metal5 | outer ring, 2 µm wide at the edge on all four sides |
| vss | supply | Metal5 | inner ring, 2 µm wide, 3 µm to 5 µm from the edge on all four sides |
| vin | input | Metal4 | left edge, y = 105.36 |
| pd | input | Metal4 | top edge, x = 11.14 |
| clk | output | Metal4 | right edge, y = 128.78 |

Magic writes the LEF abstract (`lef write -hide`) after the ports are labelled, so each pin lies on its
own net's metal, each supply ring side is a pin of its net, and everything else from GatPoly to Metal5
is one obstruction. signoff's `lef` check holds it to the layout.

Five scripts draw the macro by placing each device and drawing each wire where it goes:

| script | lines | draws |
| --- | --- | --- |
| `layout/tintune_core.tcl` | 698 | the reference and the converter with their common-centroid resistors and the interdigitated summing mirror, on rows with channel tracks, and the core around them |
| `layout/tintune_ring.tcl` | 255 | the ring: the bias devices and five stage cells side by side (stage 1, the other odd stages, the even stages) |
| `layout/tintune_buffer.tcl` | 208 | the output buffer |
| `layout/tintune.tcl` | 219 | the macro: core, buffer, supply and tie rings, pins and LEF |
| `layout/metal.tcl` | 70 | the drawing procedures that the buffer and macro scripts share |

The core and ring scripts together have 953 lines against the 942 of the channel-routed core that they
replace, so the layout code did not get shorter. The ring's own machinery went, but the ring's direct
placement, the leg boost and the spacing around `ictl` added back more than it removed.
`layout/pins.py` finds each port of the core and the buffer by its label, so the macro script does not
depend on where the core puts them.

## Results

Every figure below comes from `signoff run` on the three configurations in the `.ci/run` of commit
a81f09c on a clean clone with an empty HOME (their `spec/table.md`, `spec/values.csv` and
`report.json`), which ended in `SIGNOFF PASS` on all three, unless it names another run. Only
documents, the records, the plots, the pending list and the wake record's script changed after that
commit. A second `.ci/run`, of commit e95f0bf, gave the same `spec/values.csv` in every configuration
(CPU time below). The whole-circuit benches of `signoff/tintune.toml`
simulate the extracted core and the extracted buffer (capacitance only) with the bench's kit cells as
schematics, which the `cells.spice` of each run folder shows ("extracted by Magic" heads both drawn
cells). signoff's own table and `values.csv` of that configuration say "schematic" for every row all
the same, which stands in `signoff/pending` as a `tool:` row, and the netlist column below is read from
the run folders instead. The handover rows run the converter schematic alone, because a
capacitance-only extraction changes no DC figure and LVS holds the drawn devices to the schematic.

| row | limit | tt | ss_hot | ss_cold | ff_hot | netlist | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gain_ratio | at least 0.2 | 0.531 | 0.586 | 0.560 | 0.502 | extracted core and buffer | met |
| floor | at least 20 MHz | 88.4 | 85.1 | 72.1 | 96.1 | extracted core and buffer | met |
| f_top_slow (main bench) | at least 250 MHz at ss_hot | | 450.8 | | | extracted core and buffer | met |
| f_top_slow (core bench) | at least 250 MHz at ss_hot | | 440.8 | | | extracted core alone, buffer schematic as load | met |
| f_top_slow (macro bench) | at least 250 MHz at ss_hot | | 449.2 | | | extracted macro | met |
| linearity | at most 10 % of span | 2.94 | 2.45 | 3.56 | 3.77 | extracted core and buffer | met |
| main_typical | at most 10 % of VDD at tt | 0.011 | | | | extracted core and buffer | met |
| main | at most 10 % of VDD | 0.011 | 0.014 | 0.008 | 0.008 | extracted core and buffer | met |
| wake | at most 250 ns | 21.0 | 20.1 | 29.8 | 30.7 | extracted core and buffer | met |
| pd_current | at most 200 nA at ff_hot | | | | 131.9 | extracted core and buffer | met |
| idd | at most 0.6 mA at tt | 0.228 | | | | extracted core and buffer | met |
| startup | at least 1 µA | 1.57 | 1.62 | 1.25 | 2.14 | extracted reference cell | met |
| agreement | at most 5 % | 1.66 | 1.16 | 1.05 | 1.75 | model against the whole circuit, extracted core and buffer | met |
| deadband | at least 0.1 V at tt | 0.2 | | | | single-follower baseline schematic, extracted reference | met |
| gain_ratio_stretch | at least 0.5 (stretch) | 0.531 | 0.586 | 0.560 | 0.502 | extracted core and buffer | met, printed only |
| pushing | at most 1 %/% (stretch) | 0.05 | 0.46 | 0.86 | 0.77 | extracted core and buffer | met, printed only |
| spread | sigma/mean at 0.6 V, 30 samples at tt (stretch) | 0.049 | | | | extracted core and buffer | reported |
| band_low (project) | at most 200 MHz at 0.05 V | 103.4 | 97.8 | 85.3 | 110.1 | extracted core and buffer | met |
| band_high (project) | at least 250 MHz at VDD − 0.15 V | 587.6 | 450.8 | 419.3 | 758.3 | extracted core and buffer | met |
| band_margin (project, macro) | at least 300 MHz at VDD − 0.15 V | 585.5 | 449.2 | 417.8 | 755.4 | extracted macro | met |
| wake_phase (project) | at most 2 cycles either way | 1.20 | 1.57 | 1.72 | 1.89 | extracted core and buffer | met |
| ramp (project) | at most 1 % | 0.000 | 0.000 | 0.000 | 0.000 | extracted core and buffer | met |
| handover_slope (project) | at least 0.2 | 0.413 | 0.425 | 0.436 | 0.414 | converter schematic | met |
| handover_mismatch (project) | at least 0.2 in each of 30 samples at tt and ss_cold | 0.407 | | 0.430 | | converter schematic | met |
| top_mismatch (project, macro) | at least 250 MHz in each of 30 samples at ss_cold | | | 378.8 | | extracted macro | met |
| pulse_wake (project, macro) | at most 250 ns after a 10 ns pulse | 45.6 | 33.6 | 45.4 | 46.9 | extracted macro | met |
| pulse_phase (project, macro) | at most 2 cycles after a 10 ns pulse | 0.87 | 1.25 | 1.46 | 1.86 | extracted macro | met |
| vin_cap (project, macro) | at most 200 fF | 148.6 | 147.8 | 147.7 | 132.7 | extracted macro | met |

Both stretch rows are met at every corner. The thinnest margins are the gain ratio at ff_hot (0.502
against 0.5), where the smallest gain is now the bottom step, and pushing at ss_cold (0.86 against 1).
The bottom of the band at ff_hot (110.1 MHz) is over the 100 MHz that a loop locks to, which stands in
`signoff/pending` with three attempts (doc/failures.md, "Compact ring and macro"). The spread at 0.6 V
rose from 0.034 to 0.050 with the faster ring and reads 0.049 in this run. The running circuit is the
same, so we take the change in its samples (344 MHz to 405 MHz, against 340 MHz to 433 MHz) to come from
the reference's new device, which shifts the fixed seeds' draws onto other devices. The closest project rows are the wake phase at ff_hot (1.89
cycles against 2, on the core after a 100 ns hold) and after a 10 ns pulse (1.86 on the macro).

`signoff run signoff/tintune_core.toml` ends in `SIGNOFF PASS`: DRC is clean in both cells, LVS matches
(112 devices and 5 ports in `tintune_core`, 36 devices and 4 ports in `tintune_reference`), and both
planted layout faults are caught (the ring's substrate ties dropped, by our rule script and by 24 LU.b
errors of the kit's DRC). `signoff run signoff/tintune_macro.toml` ends in `SIGNOFF PASS`: DRC is clean
and LVS matches in the macro (120 devices and 5 ports) and in the buffer alone (8 devices and 5 ports),
and the LEF check passes (5 pins, 91.64 µm by 150.38 µm, no metal outside a pin or an obstruction).
`signoff run signoff/tintune.toml` ends in `SIGNOFF PASS`: every row is met, and both planted circuit
faults are caught (the start-up gate by the startup row at tt, ss_hot and ss_cold, where I1 stays near
0 µA; MP1's bulk on vdd by the agreement row, 28.2 % to 38.6 % at the four corners).

### Wake

The wake bench releases power-down at VIN = 0.05 V, 0.6 V and VDD − 0.15 V after a 100 ns hold that
was entered from the running ring. Each input is judged against the clock of the same run before the
entry. The phase is the number of rising `clk` edges after the release, less the cycles that a clock
restarted at the release at the final frequency would have completed by the last of them, so a negative
phase is lost cycles.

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

The summing diode and its copy have a quarter less gate than on the channel-routed ring, `ictl` is kept
away from its neighbours, and a leg boost shorts one segment of R1 and of R3 for a few nanoseconds
after the release, which adds current in proportion to VIN. The first cycle at ff_hot and 0.05 V runs
at about twice its final frequency, because the charge that `nout` shares onto `ictl` overshoots there.
That is far below the top that the divider must follow anyway.

The reference's start-up node `pullup` is now precharged to vdd by a minimum PMOS while `pd` is high,
so every release kicks the reference, whatever the hold. Before, it recharged through its 0.3 µA
pull-up alone, and a 10 ns pulse lost 2.74 cycles at ss_hot and 2.30 at ss_cold on the drawn macro. With
the full precharge XMCP is 0.6 µm long instead of 1 µm, because the 1 µm gate drove `vp` past its
working level at ff_hot and the low input gained 1.98 cycles (doc/failures.md, "Short power-down pulses
and the integrator's figures").

The pulse bench of `signoff/tintune_macro.toml` runs the drawn macro with `pd` held high for 10 ns, at
VIN = 0.05 V and 0.6 V, for the project rows `pulse_wake` and `pulse_phase`:

| corner | wake at 0.05 V (ns) | phase at 0.05 V (cycles) | wake at 0.6 V (ns) | phase at 0.6 V (cycles) |
| --- | --- | --- | --- | --- |
| tt | 45.6 | +0.31 | 21.2 | −0.87 |
| ss_hot | 33.6 | −0.32 | 23.4 | −1.25 |
| ss_cold | 45.4 | −0.91 | 29.8 | −1.46 |
| ff_hot | 46.9 | +1.86 | 30.5 | +0.76 |

The wake record (`make wake-record`, [record](doc/wake-record.md)) runs holds from 1 ns to 10 µs at
ff_hot and ss_cold, and the datasheet gives its bounds against the hold. Every hold from 1 ns to
10 µs keeps the phase within 1.90 cycles and the wake within 81.4 ns, and longer holds lose more than
2 cycles at the slow corners with VIN at the top of the range. For VIN up to VDD − 0.15 V the fastest
clock is 811 MHz after holds of 100 ns and longer, and rises to 1067 MHz (ff_hot, VDD − 0.15 V, second
cycle) after a 1 ns pulse. With VIN on the rail the shortest pulses give faster first cycles, above
1.07 GHz at the fast cold crossing. The 10 µs hold runs at a 50 ps largest step
(`signoff sim` stops a run after 30 minutes), which moves no figure at 1 µs by more than 0.01 cycles of
phase.

### Band and extraction

| figure | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| f at VIN = 0.05 V, extracted core and buffer (MHz) | 103.4 | 97.8 | 85.3 | 110.1 |
| f at VIN = VDD − 0.15 V, schematic (MHz) | 558.1 | 436.8 | 406.6 | 701.8 |
| f at VIN = VDD − 0.15 V, extracted core and buffer (MHz) | 587.6 | 450.8 | 419.3 | 758.3 |
| f at VIN = VDD − 0.15 V, extracted macro (MHz) | 585.5 | 449.2 | 417.8 | 755.4 |
| extracted core against schematic | +5.3 % | +3.2 % | +3.1 % | +8.1 % |
| extracted macro against extracted core | −0.4 % | −0.4 % | −0.4 % | −0.4 % |

The schematic row comes from `signoff sim signoff/tintune.toml main --schematic` on commit 723ea31, run
after the `.ci/run`. The last row is what the top's own wiring costs (the ring-to-buffer wire of about
2 µm on Metal2 and the clock run to the edge).

The compact ring's nodes carry 2.0 fF to 3.05 fF of wiring, where the channel-routed ring's carried
6.9 fF to 13.4 fF, and `ictl` couples 1.4 fF to `pd` instead of 25.3 fF (`signoff extract` of the core,
summed by net). The extracted core now runs faster than its schematic. The schematic's devices run with
the kit's `pre_layout=1`, which adds an allowance for the parasitics of a layout, while the extracted
devices run with `pre_layout=0` and only the wiring that Magic finds, so the two bracket the silicon.
Forcing `pre_layout=1` on the extracted devices of the macro bench's ss_cold run (a copy of its run
folder, run by hand with ngspice after the `.ci/run`) gives 332.3 MHz against 417.8 MHz, so the
`band_margin` row holds at either end of the bracket.

| core and macro figure | value |
| --- | --- |
| area of `tintune_core` | 8520 µm² |
| area of `tintune_reference` | 3364 µm² |
| area of the macro | 13,781 µm² (91.64 µm by 150.38 µm) |
| area of `tintune_buffer` | 57.6 µm² |
| wiring capacitance of `tintune_core` | 566.4 fF |
| wiring capacitance of the macro | 631.7 fF |

### Converter handover

From the handover bench of the same run (converter schematic). `make handover-worst` prints the sample
with the smallest slope ratio of the 30 mismatch samples at each sampled corner after each sign-off run.

| figure | tt | ss_hot | ss_cold | ff_hot | worst sample at tt | worst sample at ss_cold |
| --- | --- | --- | --- | --- | --- | --- |
| R3 on (5 %), VIN (V) | −0.146 | −0.164 | −0.137 | −0.157 | −0.147 | −0.138 |
| R3 clip (95 %), VIN (V) | 0.846 | 0.802 | 0.729 | 1.052 | 0.846 | 0.729 |
| R1 on (5 %), VIN (V) | 0.297 | 0.285 | 0.344 | 0.237 | 0.295 | 0.342 |
| Vclip, largest MN3 source voltage (V) | 0.647 | 0.576 | 0.565 | 0.774 | 0.647 | 0.565 |
| Vgs1 at VIN = VDD − 0.15 V (V) | 0.643 | 0.650 | 0.639 | 0.684 | 0.641 | 0.637 |
| slope ratio | 0.413 | 0.425 | 0.436 | 0.414 | 0.407 | 0.430 |

MP1 is now 40 µm wide, which raises the lift to +0.02 V to +0.08 V and moves R3's turn-on from about
−0.2 V to −0.14 V to −0.16 V of VIN, so R3 gives less current at the bottom of the range and the
band's bottom came down without touching the top, where R3 has clipped. MN1 is long and narrow, so R1
turns on later and more gradually than the headroom plan assumed (Vgs1 of 0.64 V to 0.68 V at the top
against the plan's 0.40 V to 0.48 V), and the two paths overlap from 0.30 V to 0.85 V at tt.

### CPU time

ngspice's own analysis time of each run, in seconds, from `make cpu` after a second `.ci/run`, of
commit e95f0bf (the documents of the run above, with the same circuit, benches and configurations), on
a clean clone with an empty HOME and nothing else running. Its `spec/values.csv` equals that of the
run of commit a81f09c in all three configurations. One ngspice thread runs for each run, and a deck that
runs several analyses prints `rusage time` after each, which `make cpu` adds up. That `.ci/run` took
25 min 53 s of wall time on 8 cores and 159.3 CPU-minutes (user and system time of the run and every
process it started), faults and layout checks included, against 28 min 55 s and 157.6 CPU-minutes for
the run of commit a81f09c, which shared the machine with the wake record for its first half. The
analysis times add up to 175 minutes, more than the CPU time, which suggests that ngspice's analysis
time is wall time rather than CPU time alone. signoff itself reports wall time per check: `signoff run
signoff/tintune.toml` took 985 s on its rows and 242 s on its faults, the core's configuration 37 s on
its row and 16 s on its faults, and the macro's 244 s on its rows.

| bench | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| floor | 64 | 61 | 60 | 63 |
| sweep | 238 | 236 | 231 | 252 |
| main | 37 | 35 | 35 | 45 |
| wake, three inputs | 221 | 220 | 218 | 231 |
| pd, four analyses | | | | 100 |
| push, three analyses | 129 | 120 | 125 | 154 |
| ramp, two analyses | 307 | 292 | 285 | 204 |
| startup | 0.6 | 0.6 | 0.7 | 0.6 |
| handover | 0.3 | 0.2 | 0.3 | 0.3 |
| handover, 30 samples | 11.3 in all at the two corners | | | |
| mid, 30 samples | 886 in all, at most 38 a sample | | | |
| deadband | 306 | | | |
| agreement, whole circuit | 316 | 309 | 314 | 328 |
| agreement, core runs | 236 | 216 | 220 | 248 |
| agreement, model | 56 | 59 | 47 | 56 |
| agreement, converter DC | 1.3 | 2.3 | 1.9 | 2.6 |
| agreement, vin AC runs | 3.9 | 6.1 | 12.1 | 7.0 |
| core (tintune_core.toml) | | 34 | | |
| macro (tintune_macro.toml) | 39 | 38 | 37 | 45 |
| top, 30 samples (tintune_macro.toml) | | | 206 in all, at most 8.4 a sample | |
| pulse, two analyses (tintune_macro.toml) | 192 | 189 | 183 | 192 |
| input, six AC and one transient (tintune_macro.toml) | 4.6 | 4.2 | 5.7 | 5.6 |

Every input is held for the cycles that the slowest corner needs at that input plus a settle for
the source network, and every frequency bench runs at a 12.5 ps largest step. In the main bench at tt
and ff_hot on the channel-routed core (commit 6ea2c39, VIN = 0.6 V and VDD − 0.15 V, `signoff sim` with
`--at maxstep=...`), the frequency moved by 0.15 % to 0.63 % between 100 ps and 50 ps and by 0.11 % to
0.27 % between 25 ps and 6.25 ps, and 12.5 ps is the largest step within 0.1 % of 6.25 ps, so the wake
bench's reference no longer reads lower than the push bench's at the same input. That step costs about 2.6 times as much
a simulated nanosecond as 50 ps, which took most of what the shorter holds saved. On the channel-routed
core at tt and the same 12.5 ps step, the new holds moved every figure by less than a tenth of its
margin (the sweep's gain ratio from 0.5519 to 0.5517, the wake phase from 1.516 to 1.525 cycles, the
agreement error from 1.33 % to 1.36 %).

Machines differ by two times or more, so the saving was also given as a ratio. The agreement bench at
ff_hot ran on commit 6ea2c39 and on commit 723ea31 side by side on this machine after the `.ci/run` of
723ea31, one ngspice thread each. The whole circuit took 227.2 s on 6ea2c39 and 205.1 s on 723ea31
(0.90 times), and the bench's four runs together 393.8 s and 384.9 s (0.98 times).

The new rows add about 16 CPU-minutes of analysis time: the pulse bench (183 s to 192 s a corner), the
30 top samples (206 s in all) and the input bench (a few seconds). The whole-circuit agreement runs and
the sweep, wake, ramp and deadband runs are over the 200 s that was aimed at, the whole-circuit
agreement runs (309 s to 328 s) and the ramp runs at tt (307 s) also over the plan's 5 CPU-minutes for
one run, and the `.ci/run` is over its 25 minutes and its 100 CPU-minutes. Both stand in
`signoff/pending`.

## Model

`model/tintune.va` is a Verilog-A model of the whole part with the same pins (`vdd vss vin pd clk`),
compiled by OpenVAF (`make model`) and loaded by ngspice as an OSDI device. It integrates the phase in
cycles on an internal node and uses no events (no `cross`, `timer`, `transition`, `idtmod` or
`absdelay`). The control current is I1 plus one softplus follower term for each of the R3 and R1
paths, the frequency follows a fitted ring law of that current, the wake after `pd` falls is first
order, `clk` is a smooth full-swing function of the phase held low in power-down, the supply
current follows the same currents, and `vin` carries the input capacitance `c_vin` for the loop filter. The [datasheet](doc/datasheet.md) gives the equations and the
parameters at each corner.

The `agreement` bench (`python3 -m tintune_model agreement`, run by signoff at each corner) fits the
model and judges it. DC runs of the converter and the reference give the follower terms and I1, an
AC run of the extracted core at the eleven even inputs gives `c_vin` (76.7 fF to 83.8 fF), and five
runs of the extracted core, at inputs that are not among those compared, give the ring law against
the current that the drawn ring carries, the supply terms and the wake. The model and the whole
circuit then run at the eleven even inputs from 0.05 V to VDD − 0.15 V, and the largest frequency
error is the row's figure: 1.66 % at tt, 1.16 % at ss_hot, 1.05 % at ss_cold and 1.75 % at ff_hot,
against 5 %. The fitted parameters stay in the run's own folder
(`build/signoff/tintune/spec/agreement/CORNER/tintune.params`). With MP1's bulk on vdd in the
converter schematic (the planted fault), the error is 28.2 % to 38.6 % at every corner, so the row
catches it. The [failures notes](doc/failures.md) give the three fits that led here.

The tuning record, the loop record and the jitter estimate run on the fitted model outside CI (see
Use). Their copies in `doc/` were made from the parameter files of the `.ci/run` of commit a81f09c.

## Sign-off

The project needs the `signoff` command, the sign-off tool installed on the project's machines. It runs
every bench of `signoff/tintune.toml` at the four corners, checks DRC and LVS of the drawn core in
`signoff/tintune_core.toml` and of the drawn macro, its buffer and its LEF in `signoff/tintune_macro.toml`
(with the macro's own rows: its top, the top under mismatch, the short-pulse wake and the input capacitance),
holds each figure to the specification's limits, plants the faults of
`tests/faults/` and prints a verdict on its last line. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which lists every row, part and fault that is not met or not built yet.

Other tools used: ngspice 45 with the SG13G2 kit under `$PDK_ROOT`, OpenVAF (the model), Magic (the
layout scripts and the LEF), Python 3 with numpy and scipy (the fit), KLayout's Python module from the `klayout`
package (the EXTBlock step, the port finder and our own LU.b and wide-metal spacing script), pytest (the tests) and
matplotlib (the plots).

## Use

Set up once (the Python packages that the project imports, then the model and the layout):

    python3 -m pip install pytest matplotlib klayout numpy scipy
    make model layout

Run the main job, the tuning sweep at the typical corner:

    make sweep

It redraws the layout, runs the sweep bench on the extracted core and prints the frequency at each of
the thirteen levels and the gain between the eleven even ones. The run takes about four minutes (248 s of
ngspice analysis time at tt in the `.ci/run` named in the results). Its deck, raw
file and logs stay in `build/signoff/tintune.sim.sweep/spec/sweep/tt/`, and signoff's table of its rows
in `build/signoff/tintune.sim.sweep/spec/table.md`. `make sweep CORNER=ss_cold` runs another corner.

Run the tests (the measurement, model and rule tests, the layout, our own rule script on it, then
`signoff run` on every configuration in `signoff/`):

    make test

| target | what it does |
| --- | --- |
| `make model` | compiles `model/tintune.va` with OpenVAF into `build/model/tintune.osdi` |
| `make layout` | draws the core, the buffer and the macro, and writes the macro's LEF, into `build/layout/` (`make core`, `make buffer` and `make macro` draw one each) |
| `make rules` | measures LU.b and the wide-metal spacing on the core and on the macro (SG13G2 Layout Rules, sections 7.2, 5.16, 5.17 and 5.25) |
| `make bench BENCH=wake CORNER=ss_cold` | runs one bench at one corner |
| `make plots` | redraws the datasheet plots from the last sign-off run |
| `make layout-picture` | redraws the layout picture (doc/layout.png) from the drawn macro |
| `make cpu` | lists the ngspice analysis time of every run of the last sign-off run, with every analysis of a deck added up |
| `make handover-worst` | prints the window edges of the worst handover mismatch sample of the last sign-off run |
| `make crossings` | runs the shortest bench of each block at the crossings of the ranges (doc/crossings.md) |
| `make tuning-record` | the model's tuning curve in 5 mV steps at each corner ([record](doc/tuning-record.md)) |
| `make loop-record` | a closed loop of the model locking at 200 MHz and 250 MHz at each corner ([record](doc/loop-record.md)) |
| `make noise` | the jitter estimate at VIN = 0.6 V ([record](doc/noise.md)) |
| `make wake-record` | the wake of the drawn macro after `pd` holds from 1 ns to 10 µs at ff_hot and ss_cold ([record](doc/wake-record.md)) |
| `make top-record` | the top of the band on the drawn macro under 30 mismatch samples at ss_cold, and the clock with VIN on the rail at every corner and at the fastest crossing ([record](doc/top-record.md)) |

The tuning, loop and noise records are too long for CI. They read the model's parameters from the
agreement bench of the last sign-off run (`PARAMS=build/signoff/tintune/spec/agreement` by default), so
they follow `make signoff`. The wake and top records run the drawn macro themselves, the wake record
for about an hour and a quarter on two cores. `.ci/run` installs the Python packages and runs `make test`.

## Layout of the repository

| folder | contents |
| --- | --- |
| design | the four leaf blocks and the two assemblies (`tintune_core`, `tintune`) |
| layout | the Magic scripts that draw the core, the ring, the buffer and the macro, the port finder, the EXTBlock step and our own layout rule script |
| model | the Verilog-A model |
| benches | the ngspice benches, their fixture, the single-follower baseline, the agreement bench's decks and the records' decks |
| tintune_measure | the frequency and settling measurement that each bench runs as its post step |
| tintune_model | the model's equations, parameter files, fit, agreement bench, records and jitter estimate |
| tests | measurement, model, fit, record, rule and port-finder tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff | the three sign-off configurations (the models, the core and the macro), their locked limits and the pending list |
| doc | datasheet, design review findings, design failures, crossings, records, plots and the scripts that draw the plots and the layout picture |
