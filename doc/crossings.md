# Crossings of the ranges

signoff runs the four corners of the limits. Before the corners count as closed, the shortest bench of each
block was also run once at the crossings that the specification's ranges allow, outside CI, by
`make crossings` (`benches/crossings.sh`). Every figure below comes from the schematic with estimated wire
loads, and every one is within the limit of its row. No block stopped working at a crossing, so no case
was added as a row.

| crossing | MOS | passives | temp | vdd | startup iref (µA) | handover slope ratio | floor (MHz) | main f (MHz) | main rail gap (% of VDD) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold_high | ss | wcs | 0 °C | 1.32 V | 2.34 | 0.509 | 183.7 | 624.8 | 0.011 |
| ff_hot_low | ff | bcs | 85 °C | 1.14 V | 3.90 | 0.553 | 321.1 | 901.2 | 0.030 |
| ss_cold_fast_passives | ss | bcs | 0 °C | 1.14 V | 2.87 | 0.530 | 209.5 | 570.2 | 0.021 |
| ss_hot_fast_passives | ss | bcs | 85 °C | 1.14 V | 3.82 | 0.527 | 263.9 | 621.8 | 0.026 |
| ff_hot_slow_passives | ff | wcs | 85 °C | 1.32 V | 3.15 | 0.557 | 229.5 | 883.0 | 0.018 |

The limits are those of the rows startup (at least 1 µA), handover_slope (at least 0.2), floor (at least
20 MHz) and main (at most 10 % of VDD). The main frequency at ss_hot_fast_passives, 622 MHz at VIN = 0.99 V,
is the crossing's counterpart of the f_top_slow row (at least 250 MHz).
