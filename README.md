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
`design/`, and the pins, modes and interface rules are in the [datasheet](doc/datasheet.md). The
reference, converter and ring are drawn as one cell, `tintune_core`, by the Magic script
`layout/tintune_core.tcl` from the kit's device generators (`make layout` writes the GDS into `build/`).
The reference is its own cell inside the core, so that its start-up is simulated as drawn.

![Layout of tintune_core](doc/layout.png)

## Results

Every figure below comes from `signoff run signoff/tintune.toml` and `signoff run signoff/tintune_core.toml`
in the `.ci/run` of commit 8cf16e5 on a clean clone with an empty HOME (their `spec/table.md`,
`spec/values.csv` and `report.json`). Only documents, the records, comments and the `make cpu` listing
changed after that commit. The whole-circuit benches simulate the extracted core (capacitance only)
with the buffer and the kit cells of the bench as schematics. signoff's own table marks every row "on
the schematic", while its notes name only the buffer, the converter and the kit cells as simulated from
SPICE netlists, and the frequencies match the extracted core bench (298.5 MHz at ss_hot in both
configurations). The handover rows run the converter schematic alone, because a capacitance-only
extraction changes no DC figure and LVS holds the drawn devices to the schematic.

| row | limit | tt | ss_hot | ss_cold | ff_hot | netlist | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gain_ratio | at least 0.2 | 0.547 | 0.574 | 0.575 | 0.536 | extracted core | met |
| floor | at least 20 MHz | 72.7 | 68.8 | 57.3 | 80.9 | extracted core | met |
| f_top_slow (main bench) | at least 250 MHz at ss_hot | | 298.5 | | | extracted core | met |
| f_top_slow (core bench) | at least 250 MHz at ss_hot | | 298.5 | | | extracted core alone, buffer as load | met |
| linearity | at most 10 % of span | 2.64 | 2.42 | 3.54 | 3.08 | extracted core | met |
| main_typical | at most 10 % of VDD at tt | −0.0003 | | | | extracted core | met |
| main | at most 10 % of VDD | −0.0003 | −0.0002 | −0.0002 | 0.0002 | extracted core | met |
| wake | at most 250 ns | 16.1 | 45.2 | 39.3 | 28.0 | extracted core | met |
| pd_current | at most 200 nA at ff_hot | | | | 120.1 | extracted core | met |
| idd | at most 0.6 mA at tt | 0.224 | | | | extracted core | met |
| startup | at least 1 µA | 1.89 | 1.95 | 1.50 | 2.58 | extracted reference cell | met |
| agreement | at most 5 % | 1.32 | 0.96 | 0.99 | 1.59 | model against the whole circuit with the extracted core | met |
| deadband | at least 0.1 V at tt | 0.2 | | | | single-follower baseline schematic, extracted reference | met |
| gain_ratio_stretch | at least 0.5 (stretch) | 0.547 | 0.574 | 0.575 | 0.536 | extracted core | met, printed only |
| pushing | at most 1 %/% (stretch) | 0.19 | 0.56 | 0.92 | 0.63 | extracted core | met, printed only |
| spread | sigma/mean at 0.6 V, 30 samples at tt (stretch) | 0.034 | | | | extracted core | reported |
| band_low (project) | at most 200 MHz at 0.05 V | 82.8 | 77.2 | 65.9 | 90.8 | extracted core | met |
| band_high (project) | at least 250 MHz at VDD − 0.15 V | 391.2 | 298.5 | 278.1 | 515.4 | extracted core | met |
| wake_phase (project) | at most 2 cycles either way | 1.48 | 1.84 | 1.80 | 1.07 | extracted core | met |
| ramp (project) | at most 1 % | 0.000 | 0.000 | 0.000 | 0.000 | extracted core | met |
| handover_slope (project) | at least 0.2 | 0.423 | 0.439 | 0.447 | 0.426 | converter schematic | met |
| handover_mismatch (project) | at least 0.2 in each of 30 samples at tt and ss_cold | 0.418 | | 0.442 | | converter schematic | met |

The main row's gap is below zero because the clock's levels sit a few microvolts outside the rails.
Both stretch rows are met at every corner since the converter and the ring's NMOS switches were resized
(doc/failures.md, "Stretch rows"). The thinnest margins are pushing at ss_cold (0.92 against 1) and
the gain ratio at ff_hot (0.536 against 0.5).

`signoff run signoff/tintune_core.toml` ends in `SIGNOFF PASS`: DRC is clean in both cells, LVS matches
(107 devices and 5 ports in `tintune_core`, 35 devices and 4 ports in `tintune_reference`), and both
planted layout faults are caught. `signoff run signoff/tintune.toml` ends in `SIGNOFF PASS`: every row
is met, and both planted circuit faults are caught (the start-up gate by the startup row at tt, ss_hot
and ss_cold, where I1 stays near 0 µA; MP1's bulk on vdd by the agreement row, 22.0 % to 31.3 % at the
four corners). `signoff/pending` lists the macro configuration, which is not built yet, and the CI time.

### Wake

The wake bench releases power-down at VIN = 0.05 V, 0.6 V and VDD − 0.15 V after a 100 ns hold that
was entered from the running ring. Each input is judged against the clock of the same run before the
entry. The phase is the number of rising `clk` edges after the release, less the cycles that a clock
restarted at the release at the final frequency would have completed by the last of them, so a negative
phase is lost cycles.

| corner | VIN | first edge (ns) | fastest cycle over final (cycle) | wake to 1 % (ns) | phase at the end (cycles) |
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

The first drawn core reached its first edge 7.6 ns to 47 ns after the release and overshot to 1.3 to
2.5 times its final frequency, with a phase from −0.81 to +2.06 cycles. The reference now starts with
kicks that stop at its working point, and small charges lift the converter's summing diode, `ictl` and
the ring's PMOS bias at the release (doc/failures.md, "Wake"). The phase is inside the 2 cycles of the
`wake_phase` row everywhere but has not reached the 1 cycle that was aimed at: the slow corners still
lose up to 1.84 cycles at the top of the range, where the first edge waits for the summing diode's gate.

### Band and extraction loss

The tuning range holds 250 MHz at every corner with the bottom at most 100 MHz, so a loop can lock to
250 MHz with more than 20 % of margin below it. The narrowest margin is at the top at ss_cold (278 MHz).

| figure | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| f at VIN = 0.05 V, extracted (MHz) | 82.8 | 77.2 | 65.9 | 90.8 |
| f at VIN = VDD − 0.15 V, schematic (MHz) | 541.9 | 422.8 | 394.1 | 685.0 |
| f at VIN = VDD − 0.15 V, extracted (MHz) | 391.2 | 298.5 | 278.1 | 515.4 |
| extraction loss at the top | 27.8 % | 29.4 % | 29.4 % | 24.8 % |

The schematic figures come from `signoff sim signoff/tintune.toml main --schematic` on commit 8cf16e5,
run after the `.ci/run` (no wire loads in the core's blocks). The loss fell from 34 to 38 % to 25 to
29 % when the ring's NMOS switches were doubled for the supply pushing, because the devices' own load now
outweighs more of the wiring. It is still above the 21 to 26 % of the public ring that the plan
borrowed, because the ring nodes carry stubs, neighbouring tracks and gate lines of a channel-routed
layout. The failures notes give the steps that brought it from 68 % down.

| core figure | value |
| --- | --- |
| area of `tintune_core` | 8689 µm² (69.2 µm by 125.5 µm) |
| area of `tintune_reference` | 2985 µm² |
| wiring capacitance of `tintune_core` | 659.3 fF |
| wiring capacitance of `tintune_reference` | 237.8 fF |

### Converter handover

From the handover bench of the same run (converter schematic). `make handover-worst` prints the sample
with the smallest slope ratio of the 30 mismatch samples at each sampled corner after each sign-off run.

| figure | tt | ss_hot | ss_cold | ff_hot | worst sample at tt | worst sample at ss_cold |
| --- | --- | --- | --- | --- | --- | --- |
| R3 on (5 %), VIN (V) | −0.191 | −0.213 | −0.177 | −0.214 | −0.190 | −0.176 |
| R3 clip (95 %), VIN (V) | 0.828 | 0.781 | 0.714 | 1.029 | 0.828 | 0.714 |
| R1 on (5 %), VIN (V) | 0.297 | 0.285 | 0.344 | 0.237 | 0.298 | 0.346 |
| Vclip, largest MN3 source voltage (V) | 0.651 | 0.581 | 0.570 | 0.779 | 0.650 | 0.569 |
| Vgs1 at VIN = VDD − 0.15 V (V) | 0.642 | 0.650 | 0.638 | 0.684 | 0.643 | 0.640 |
| slope ratio | 0.423 | 0.439 | 0.447 | 0.426 | 0.418 | 0.442 |

R3 conducts from well below 0 V at every corner. MN1 is now long and narrow, so R1 turns on later and
more gradually than the headroom plan assumed (Vgs1 of 0.64 V to 0.68 V at the top against the plan's
0.40 V to 0.48 V), and the two paths overlap from 0.30 V to 0.83 V at tt. This removes the gain peak
where both paths conduct. MN1 still keeps 0.33 V of drain headroom at the top at ss_cold (converter DC
sweep with `signoff sim`, schematic).

### CPU time

ngspice's own analysis time of each run, in seconds, from `make cpu` after the `.ci/run` of commit
8cf16e5 named above (one ngspice thread a run; a deck that runs several analyses prints `rusage time`
after each and `make cpu` adds them up). That whole `.ci/run` on a clean clone with an empty HOME took
34 min 40 s on 8 cores, faults and layout checks included, and its ngspice runs took 247 CPU-minutes of
analysis time in all. Of that, `signoff run signoff/tintune.toml` spent 1523 s on its rows and 429 s on
its faults, and `signoff run signoff/tintune_core.toml` 105 s on its checks.

| bench | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| floor | 121 | 112 | 100 | 89 |
| sweep | 398 | 385 | 397 | 468 |
| main | 142 | 121 | 120 | 185 |
| wake, three inputs | 363 | 262 | 270 | 400 |
| pd, four analyses | | | | 137 |
| push, three analyses | 214 | 191 | 188 | 228 |
| ramp, two analyses | 422 | 398 | 386 | 256 |
| startup | 0.9 | 1.0 | 1.6 | 1.5 |
| handover | 0.4 | 0.4 | 0.1 | 0.2 |
| handover, 30 samples | 6.4 in all | | 6.3 in all | |
| mid, 30 samples | 1723 in all, at most 77 a sample | | | |
| deadband | 418 | | | |
| agreement, whole circuit | 532 | 491 | 458 | 555 |
| agreement, core runs | 328 | 261 | 269 | 377 |
| agreement, model | 93 | 100 | 76 | 65 |
| agreement, converter and device DC | 1.9 | 5.9 | 6.3 | 4.8 |
| core (tintune_core.toml) | | 74 | | |

The MP1 fault reruns the agreement bench at the four corners on a patched copy (2607 s in all), and
the start-up fault reruns the startup bench (5 s). signoff runs pd only at ff_hot, core only at ss_hot,
and mid and deadband only at tt, where their rows are set.

Every run costs about twice what it did in the `.ci/run` of commit 54b42eb (floor at tt 121 s against
32 s for the same 600 ns). Most of that is this machine: the floor bench at tt run side
by side with `signoff sim` on the core of commit 4110b4e and on this one took 64 s and 73 s. Sixteen
runs of the rows, and four of the MP1 fault, now take more than the 5 CPU-minutes that the plan allows
for one run: the agreement bench's whole circuit at every corner (up to 555 s) and its core runs at tt
and ff_hot, the sweep at every corner (up to 468 s), the ramp at three corners (up to 422 s), the
deadband (418 s) and the wake at tt and ff_hot (363 s and 400 s). The whole `.ci/run` also took more
than the 30 minutes that CI aims at. Both stand in `signoff/pending`. Holding a count of cycles instead of a
fixed time is the planned fix, and the figures above are the ones to compare it against.

## Model

`model/tintune.va` is a Verilog-A model of the whole part with the same pins (`vdd vss vin pd clk`),
compiled by OpenVAF (`make model`) and loaded by ngspice as an OSDI device. It integrates the phase in
cycles on an internal node and uses no events (no `cross`, `timer`, `transition`, `idtmod` or
`absdelay`). The control current is I1 plus one softplus follower term for each of the R3 and R1
paths, the frequency follows a fitted ring law of that current, the wake after `pd` falls is first
order, `clk` is a smooth full-swing function of the phase held low in power-down, and the supply
current follows the same currents. The [datasheet](doc/datasheet.md) gives the equations and the
parameters at each corner.

The `agreement` bench (`python3 -m tintune_model agreement`, run by signoff at each corner) fits the
model and judges it. DC runs of the converter and the reference give the follower terms and I1; five
runs of the extracted core, at inputs that are not among those compared, give the ring law against
the current that the drawn ring carries, the supply terms and the wake. The model and the whole
circuit then run at the eleven even inputs from 0.05 V to VDD − 0.15 V, and the largest frequency
error is the row's figure: 1.32 % at tt, 0.96 % at ss_hot, 0.99 % at ss_cold and 1.59 % at ff_hot,
against 5 %. The fitted parameters stay in the run's own folder
(`build/signoff/tintune/spec/agreement/CORNER/tintune.params`). With MP1's bulk on vdd in the
converter schematic (the planted fault), the error is 22.0 % to 31.3 % at every corner, so the row
catches it. The [failures notes](doc/failures.md) give the three fits that led here.

The tuning record, the loop record and the jitter estimate run on the fitted model outside CI (see
Use). Their copies in `doc/` were made from the parameter files of the `.ci/run` of commit 8cf16e5.

## Sign-off

The project needs the `signoff` command, the sign-off tool installed on the project's machines. It runs
every bench of `signoff/tintune.toml` at the four corners, checks DRC and LVS of the drawn core in
`signoff/tintune_core.toml`, holds each figure to the specification's limits, plants the faults of
`tests/faults/` and prints a verdict on its last line. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which lists every row, part and fault that is not met or not built yet.

Other tools used: ngspice 45 with the SG13G2 kit under `$PDK_ROOT`, OpenVAF (the model), Magic (the
layout script), Python 3 with numpy and scipy (the fit), KLayout's Python module from the `klayout`
package (the EXTBlock step and our own LU.b and wide-metal spacing script), pytest (the tests) and
matplotlib (the plots).

## Use

Set up once (the Python packages that the project imports, then the model and the layout):

    python3 -m pip install pytest matplotlib klayout numpy scipy
    make model layout

Run the main job, the tuning sweep at the typical corner:

    make sweep

It redraws the layout, runs the sweep bench on the extracted core and prints the frequency at each of
the thirteen levels and the gain between the eleven even ones. The run takes about five minutes (290 s
on the project machine with other runs beside it, 286 s of it ngspice analysis time). Its deck, raw
file and logs stay in `build/signoff/tintune.sim.sweep/spec/sweep/tt/`, and signoff's table of its rows
in `build/signoff/tintune.sim.sweep/spec/table.md`. `make sweep CORNER=ss_cold` runs another corner.

Run the tests (the measurement, model and rule tests, the layout, our own rule script on it, then
`signoff run` on every configuration in `signoff/`):

    make test

| target | what it does |
| --- | --- |
| `make model` | compiles `model/tintune.va` with OpenVAF into `build/model/tintune.osdi` |
| `make layout` | draws the core into `build/layout/` |
| `make rules` | measures LU.b and the wide-metal spacing on the layout (SG13G2 Layout Rules, sections 7.2, 5.16, 5.17 and 5.25) |
| `make bench BENCH=wake CORNER=ss_cold` | runs one bench at one corner |
| `make plots` | redraws the datasheet plots from the last sign-off run |
| `make layout-picture` | redraws the layout picture (doc/layout.png) from the drawn core |
| `make cpu` | lists the ngspice analysis time of every run of the last sign-off run, with every analysis of a deck added up |
| `make handover-worst` | prints the window edges of the worst handover mismatch sample of the last sign-off run |
| `make crossings` | runs the shortest bench of each block at the crossings of the ranges (doc/crossings.md) |
| `make tuning-record` | the model's tuning curve in 5 mV steps at each corner ([record](doc/tuning-record.md)) |
| `make loop-record` | a closed loop of the model locking at 200 MHz and 250 MHz at each corner ([record](doc/loop-record.md)) |
| `make noise` | the jitter estimate at VIN = 0.6 V ([record](doc/noise.md)) |

The three records are too long for CI. They read the model's parameters from the agreement bench of the
last sign-off run (`PARAMS=build/signoff/tintune/spec/agreement` by default), so they follow
`make signoff`. `.ci/run` installs the Python packages and runs `make test`.

## Layout of the repository

| folder | contents |
| --- | --- |
| design | the four leaf blocks and the two assemblies (`tintune_core`, `tintune`) |
| layout | the Magic script that draws the core, the EXTBlock step and our own layout rule script |
| model | the Verilog-A model |
| benches | the ngspice benches, their fixture, the single-follower baseline, the agreement bench's decks and the records' decks |
| tintune_measure | the frequency and settling measurement that each bench runs as its post step |
| tintune_model | the model's equations, parameter files, fit, agreement bench, records and jitter estimate |
| tests | measurement, model, fit, record and rule tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff | the two sign-off configurations, the locked limits (the macro's too, for a configuration not built yet) and the pending list |
| doc | datasheet, design review findings, design failures, crossings, records, plots and the scripts that draw the plots and the layout picture |
