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
`design/`, and the pins, modes and interface rules are in the [datasheet](doc/datasheet.md).

## Results

Every figure below is from the schematic with estimated wire loads (nothing is drawn yet), made by the
`signoff run signoff/tintune.toml` of `.ci/run` on this tree (its `spec/table.md` and the benches' own
logs). Figures in parentheses are printed by the same benches at corners where the specification does
not set the row, and the three power-down currents in brackets come from `make bench BENCH=pd` at those
corners.

| row | limit | tt | ss_hot | ss_cold | ff_hot | status |
| --- | --- | --- | --- | --- | --- | --- |
| gain_ratio | at least 0.2 (extracted core) | 0.374 | 0.384 | 0.421 | 0.376 | met on the schematic; extracted core pending |
| floor | at least 20 MHz | 236.3 | 206.1 | 162.5 | 303.8 | met |
| f_top_slow | at least 250 MHz at ss_hot (extracted core) | (708.4) | 519.2 | (468.3) | (1078.7) | met on the schematic; extracted core pending |
| linearity | at most 10 % of span | 6.95 | 6.96 | 6.35 | 6.43 | met |
| main_typical | at most 10 % of VDD at tt | 0.018 | | | | met |
| main | at most 10 % of VDD | 0.018 | 0.017 | 0.012 | 0.029 | met |
| wake | at most 250 ns | 47.1 | 53.6 | 52.5 | 45.5 | met |
| pd_current | at most 200 nA at ff_hot | [7.0] | [6.9] | [1.9] | 75.8 | met |
| idd | at most 0.6 mA at tt | 0.178 | (0.140) | (0.128) | (0.272) | met |
| startup | at least 1 µA | 2.87 | 3.03 | 2.29 | 3.96 | met |
| agreement | at most 5 % | | | | | not built (the model comes later) |
| deadband | at least 0.1 V at tt | 0.1 | | | | met |
| gain_ratio_stretch | at least 0.5 (stretch) | 0.374 | 0.384 | 0.421 | 0.376 | missed, printed only |
| pushing | at most 1 %/% (stretch) | 0.82 | 1.10 | 1.31 | 0.07 | missed at ss_hot and ss_cold, printed only |
| spread | sigma/mean at 0.6 V, 30 samples at tt (stretch) | 0.033 | | | | reported |
| handover_slope | at least 0.2 (project row) | 0.512 | 0.525 | 0.525 | 0.551 | met on the schematic converter |

The last line of that run is `SIGNOFF OPEN`: everything that failed (the agreement row) stands in
`signoff/pending`, together with the layout, the extracted-core rows, the model and the faults that are
not planted yet. It is not signed off.

The converter's handover, from the handover bench of the same run:

| figure | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| lift L (V) | −0.145 | −0.158 | −0.143 | −0.141 |
| Vclip, largest MN3 source voltage (V) | 0.767 | 0.705 | 0.667 | 0.934 |
| Vgs1 at VIN = VDD − 0.15 V (V) | 0.448 | 0.450 | 0.483 | 0.415 |
| R1 on (5 %), VIN (V) | 0.243 | 0.227 | 0.307 | 0.158 |
| R3 clip (95 %), VIN (V) | 0.753 | 0.697 | 0.637 | 0.958 |

The overlap of the two paths (0.33 V to 0.80 V) is wider than the 0.08 V to 0.2 V of the headroom plan,
and the linearity row holds at every corner with it.

### CPU time

CPU seconds of each bench at each corner, from `make bench` runs of this tree (`signoff sim`, one ngspice
thread, timed with `/usr/bin/time`, signoff's own overhead of about a second included). The whole
`signoff run` took about 9 minutes on 8 cores.

| bench | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| floor | 44 | 38 | 34 | 51 |
| sweep | 175 | 135 | 129 | 245 |
| main | 59 | 42 | 41 | 86 |
| wake | 196 | 148 | 141 | 260 |
| pd | 68 | 53 | 50 | 92 |
| push | 110 | 83 | 81 | 150 |
| startup | 2 | 2 | 2 | 2 |
| handover | 1 | 1 | 1 | 1 |
| mid, 30 samples | 952 | | | |
| deadband | 92 | | | |

No single run takes more than 5 CPU-minutes. signoff runs pd only at ff_hot and mid and deadband only at
tt, where their rows are set.

## Sign-off

The project needs the `signoff` command, the sign-off tool installed on the project's machines. It runs
every bench of `signoff/tintune.toml` at the four corners, holds each figure to the specification's
limits, plants the faults of `tests/faults/` and prints a verdict on its last line. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which lists every row, part and fault that is not met or not built yet.

Other tools used: ngspice 45 with the SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest (the
measurement tests) and matplotlib (the datasheet plots).

## Use

Run the main job, the tuning sweep at the typical corner:

    make sweep

Run the tests (the measurement tests, then `signoff run` on every configuration in `signoff/`):

    make test

`make bench BENCH=wake CORNER=ss_cold` runs one bench at one corner, and `make plots` redraws the
datasheet plots from the last sign-off run. `.ci/run` installs the Python packages and runs `make test`.

## Layout of the repository

| folder | contents |
| --- | --- |
| design | the four leaf blocks and the two assemblies (`tintune_core`, `tintune`) |
| benches | the ngspice benches, their fixture and the single-follower baseline |
| tintune_measure | the frequency and settling measurement that each bench runs as its post step |
| tests | measurement tests, their generated inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review findings, design failures, plots |
