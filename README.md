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
in the `.ci/run` of commit 54b42eb on a clean clone with an empty HOME (their `spec/table.md`,
`spec/values.csv` and `report.json`). Only documents, the records and comments changed after that commit. The whole-circuit benches simulate the
extracted core (capacitance only) with the buffer and the kit cells of the bench as schematics. signoff's
own table marks every row "on the schematic", while its notes name only the buffer, the converter and the
kit cells as simulated from SPICE netlists, and the frequencies match the extracted core bench (302.2 MHz
at ss_hot in both configurations, against 484.4 MHz on the schematic). The handover rows run the converter schematic alone, because a capacitance-only extraction
changes no DC figure and LVS holds the drawn devices to the schematic.

| row | limit | tt | ss_hot | ss_cold | ff_hot | netlist | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gain_ratio | at least 0.2 | 0.454 | 0.477 | 0.479 | 0.593 | extracted core | met |
| floor | at least 20 MHz | 76.6 | 72.2 | 58.5 | 88.1 | extracted core | met |
| f_top_slow (main bench) | at least 250 MHz at ss_hot | | 302.2 | | | extracted core | met |
| f_top_slow (core bench) | at least 250 MHz at ss_hot | | 302.2 | | | extracted core alone, buffer as load | met |
| linearity | at most 10 % of span | 4.60 | 4.39 | 4.42 | 2.91 | extracted core | met |
| main_typical | at most 10 % of VDD at tt | −0.0003 | | | | extracted core | met |
| main | at most 10 % of VDD | −0.0003 | −0.0003 | −0.0002 | 0.0004 | extracted core | met |
| wake | at most 250 ns | 85.4 | 115.6 | 109.6 | 72.8 | extracted core | met |
| pd_current | at most 200 nA at ff_hot | | | | 89.6 | extracted core | met |
| idd | at most 0.6 mA at tt | 0.158 | | | | extracted core | met |
| startup | at least 1 µA | 1.82 | 1.92 | 1.46 | 2.49 | extracted reference cell | met |
| agreement | at most 5 % | 0.77 | 0.53 | 0.64 | 1.18 | model against the whole circuit with the extracted core | met |
| deadband | at least 0.1 V at tt | 0.1 | | | | single-follower baseline schematic, extracted reference | met |
| gain_ratio_stretch | at least 0.5 (stretch) | 0.454 | 0.477 | 0.479 | 0.593 | extracted core | missed except at ff_hot, printed only |
| pushing | at most 1 %/% (stretch) | 0.36 | 0.71 | 1.04 | 0.50 | extracted core | missed at ss_cold, printed only |
| spread | sigma/mean at 0.6 V, 30 samples at tt (stretch) | 0.043 | | | | extracted core | reported |
| band_low (project) | at most 200 MHz at 0.05 V | 86.9 | 81.0 | 67.1 | 99.5 | extracted core | met |
| band_high (project) | at least 250 MHz at VDD − 0.15 V | 391.9 | 302.2 | 271.1 | 540.9 | extracted core | met |
| ramp (project) | at most 1 % | 0.000 | 0.000 | 0.000 | 0.000 | extracted core | met |
| handover_slope (project) | at least 0.2 | 0.432 | 0.434 | 0.446 | 0.510 | converter schematic | met |
| handover_mismatch (project) | at least 0.2 in each of 30 samples at tt | 0.427 | | | | converter schematic | met |

The main row's gap is below zero because the clock's levels sit a few microvolts outside the rails.
The wake is slower than on the schematic (52 to 64 ns there), because the extraction puts 24 fF and
27 fF of wiring on the ring's PMOS bias line and its local `pd_b`.

`signoff run signoff/tintune_core.toml` ends in `SIGNOFF PASS`: DRC is clean in both cells, LVS matches
(94 devices and 5 ports in `tintune_core`, 28 devices and 4 ports in `tintune_reference`), and both
planted layout faults are caught. `signoff run signoff/tintune.toml` ends in `SIGNOFF PASS`: every row
is met, and both planted circuit faults are caught (the start-up gate by the startup row, MP1's bulk on
vdd by the agreement row). `signoff/pending` is empty.

### Band and extraction loss

The tuning range holds 250 MHz at every corner with the bottom at most 100 MHz, so a loop can lock to
250 MHz with more than 20 % of margin below it. The narrowest margin is at the top at ss_cold (271 MHz).

| figure | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| f at VIN = 0.05 V, extracted (MHz) | 86.9 | 81.0 | 67.1 | 99.5 |
| f at VIN = VDD − 0.15 V, schematic (MHz) | 614.0 | 484.4 | 433.4 | 813.6 |
| f at VIN = VDD − 0.15 V, extracted (MHz) | 391.9 | 302.2 | 271.1 | 540.9 |
| extraction loss at the top | 36.2 % | 37.6 % | 37.4 % | 33.5 % |

The schematic figures are the main bench of a `signoff run signoff/tintune.toml` on commit dc75263, with
the same sizes before the layout keys were added (no wire loads in the core's blocks). The loss is larger than the 21 to 26 %
of the public ring that the plan borrowed, because the ring nodes carry stubs, neighbouring tracks and
gate lines of a channel-routed layout. The failures notes give the steps that brought it from 68 % down.

| core figure | value |
| --- | --- |
| area of `tintune_core` | 7882 µm² (64.0 µm by 123.2 µm) |
| area of `tintune_reference` | 3112 µm² |
| wiring capacitance of `tintune_core` | 608.6 fF |
| wiring capacitance of `tintune_reference` | 227.8 fF |

### Converter handover

From the handover bench of the same run (converter schematic). The sample with the smallest slope ratio
of the 30 mismatch samples at tt is printed by `make handover-worst` after each sign-off run.

| figure | tt | ss_hot | ss_cold | ff_hot | worst sample at tt |
| --- | --- | --- | --- | --- | --- |
| R3 on (5 %), VIN (V) | −0.181 | −0.201 | −0.166 | −0.202 | −0.177 |
| R3 clip (95 %), VIN (V) | 0.835 | 0.788 | 0.720 | 1.035 | 0.836 |
| R1 on (5 %), VIN (V) | 0.243 | 0.227 | 0.307 | 0.157 | 0.243 |
| Vclip, largest MN3 source voltage (V) | 0.632 | 0.561 | 0.553 | 0.754 | 0.631 |
| Vgs1 at VIN = VDD − 0.15 V (V) | 0.447 | 0.450 | 0.483 | 0.414 | 0.448 |
| slope ratio | 0.432 | 0.434 | 0.446 | 0.510 | 0.427 |

R3 conducts from well below 0 V at every corner, and the narrow MN3 keeps its current small there. The
overlap of the two paths (0.41 V to 0.88 V) is wider than the 0.08 V to 0.2 V of the headroom plan, and
the linearity row holds at every corner with it.

### CPU time

ngspice's own analysis time of each run, in seconds, from `make cpu` after the `.ci/run` of commit
54b42eb named above (one ngspice thread a run, printed by `rusage time` at the end of each deck). That
whole `.ci/run` on a clean clone with an empty HOME took 16 min 41 s on 8 cores and 99 CPU-minutes
(`time`: 16m40.7s real, 99m16.3s user), faults and layout checks included. Of that,
`signoff run signoff/tintune.toml` spent 732 s on its rows and 205 s on its faults, and
`signoff run signoff/tintune_core.toml` 48 s on its checks.

| bench | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| floor | 32 | 30 | 28 | 34 |
| sweep | 163 | 135 | 132 | 209 |
| main | 47 | 37 | 38 | 64 |
| wake | 86 | 71 | 73 | 108 |
| pd | | | | 35 |
| push | 34 | 30 | 35 | 42 |
| ramp | 68 | 71 | 75 | 64 |
| startup | 0.5 | 0.5 | 0.7 | 0.5 |
| handover | 0.1 | 0.1 | 0.1 | 0.1 |
| handover, 30 samples | 4 in all | | | |
| mid, 30 samples | 947 in all, at most 45 a sample | | | |
| deadband | 215 | | | |
| agreement, whole circuit | 246 | 227 | 233 | 287 |
| agreement, core runs | 158 | 140 | 137 | 168 |
| agreement, model | 43 | 32 | 37 | 48 |
| agreement, converter and device DC | 1.2 | 1.6 | 2.1 | 1.3 |
| core (tintune_core.toml) | | 33 | | |

The agreement bench runs its core runs and its whole-circuit run side by side, one ngspice thread each.
The MP1 fault reruns the agreement bench at the four corners on a patched copy (1195 s of ngspice time
in all), and the start-up fault reruns the startup bench (2 s). No single run takes more than 5
CPU-minutes. signoff runs pd only at ff_hot, core only at ss_hot, and mid and deadband only at tt, where
their rows are set.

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
error is the row's figure: 0.77 % at tt, 0.53 % at ss_hot, 0.64 % at ss_cold and 1.18 % at ff_hot,
against 5 %. The fitted parameters stay in the run's own folder
(`build/signoff/tintune/spec/agreement/CORNER/tintune.params`). With MP1's bulk on vdd in the
converter schematic (the planted fault), the error is 20 % to 29 % at every corner, so the row
catches it. The [failures notes](doc/failures.md) give the three fits that led here.

The tuning record, the loop record and the jitter estimate run on the fitted model outside CI (see
Use). Their copies in `doc/` were made from the parameter files of the `.ci/run` of commit 54b42eb.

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
| tintune_model | the model's equations, parameter files, fit, agreement bench and records |
| tests | measurement, model, fit, record and rule tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff | the two sign-off configurations, the locked limits and the pending list |
| doc | datasheet, design review findings, design failures, records, plots |
