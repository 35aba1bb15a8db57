# Crossings of the ranges

signoff runs the four corners of the limits. Before the corners count as closed, the shortest bench of each
block was also run once at the crossings that the specification's ranges allow, outside CI, by
`make crossings` (`benches/crossings.sh`), after the resize of the frequency plan. Every figure below comes
from the schematic. The core's blocks carry no wire loads, because they are drawn and their wiring comes
from the extraction in the sign-off run. Every figure is within the limit of its row. No block stopped working at a crossing, so no case
was added as a row.

| crossing | MOS | passives | temp | vdd | startup iref (µA) | handover slope ratio | floor (MHz) | main f (MHz) | main rail gap (% of VDD) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold_high | ss | wcs | 0 °C | 1.32 V | 1.49 | 0.433 | 94.5 | 563.3 | 0.012 |
| ff_hot_low | ff | bcs | 85 °C | 1.14 V | 2.46 | 0.511 | 137.6 | 726.4 | 0.018 |
| ss_cold_fast_passives | ss | bcs | 0 °C | 1.14 V | 1.82 | 0.445 | 109.4 | 497.9 | 0.017 |
| ss_hot_fast_passives | ss | bcs | 85 °C | 1.14 V | 2.40 | 0.430 | 134.1 | 551.9 | 0.025 |
| ff_hot_slow_passives | ff | wcs | 85 °C | 1.32 V | 2.00 | 0.525 | 104.5 | 691.9 | 0.009 |

The limits are those of the rows startup (at least 1 µA), handover_slope (at least 0.2), floor (at least
20 MHz) and main (at most 10 % of VDD). The main frequency at ss_hot_fast_passives, 552 MHz at VIN = 0.99 V,
is the crossing's counterpart of the f_top_slow row (at least 250 MHz).
