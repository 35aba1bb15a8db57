# Top of the band on the drawn macro

These figures come from the `top` bench of `signoff/tintune_macro.toml` on the whole drawn macro, extracted by
Magic with its capacitance, and with the bench's kit cells (the pd buffer, the reset inverter and the
divider's flip-flop) extracted as well. The bench starts from the operating point with `pd` low, so
that the bias has settled at the start and the ring is kicked off by its output held low. The
frequency is taken from 5 ns to 25 ns at the fixture's 12.5 ps largest step. `make top-record` made
this record on commit 7e28f39, with `-j 2`.

## Under mismatch

The project row `top_mismatch` holds every one of 30 fixed-seed mismatch samples at
ss_cold to at least 250 MHz at VIN = VDD - 0.15 V (0.99 V), because ss_cold has
the lowest top of the four corners. The slowest sample is still 1.52 times the limit.

| corner | samples | least (MHz) | mean (MHz) | greatest (MHz) | sigma/mean | slowest sample | CPU, all samples (s) | CPU, largest sample (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 30 | 378.79 | 417.89 | 448.66 | 3.74 % | 1 (-9.4 %) | 211.0 | 9.9 |

The CPU figures are ngspice's own analysis time of each run, one thread a run.

## Highest frequency

A charge pump can drive the loop filter to the rail while the loop acquires, so the divider must
follow the clock at VIN = VDD. The table gives it beside the band's top at every corner of the limits
and at the fastest crossing of the ranges (ff MOS, fast passives, 0 C, 1.32 V), which signoff does not
run. The crossing has its own deck header over the same netlists, written by `signoff extract`.
Every run is nominal (no mismatch).

| run | MOS | passives | temp (C) | VDD (V) | f at VDD - 0.15 V (MHz) | f at VIN = VDD (MHz) | rise |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | tt | typ | 27 | 1.2 | 585.4 | 628.6 | +7.4 % |
| ss_hot | ss | wcs | 85 | 1.14 | 448.9 | 482.5 | +7.5 % |
| ss_cold | ss | wcs | 0 | 1.14 | 417.5 | 452.5 | +8.4 % |
| ff_hot | ff | bcs | 85 | 1.32 | 755.5 | 810.3 | +7.3 % |
| ff_cold_high (crossing) | ff | bcs | 0 | 1.32 | 783.8 | 839.2 | +7.1 % |

The highest frequency is 839.2 MHz, at ff_cold_high with VIN on the rail. Each of these runs
took 6.1 s to 8.6 s of ngspice analysis time.
