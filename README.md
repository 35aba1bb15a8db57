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

RESULTS_TABLE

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
