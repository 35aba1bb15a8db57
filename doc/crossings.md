# Crossings of the ranges

signoff runs the four corners of the limits. Before the corners count as closed, the shortest bench of each
block was also run once at the crossings that the specification's ranges allow, outside CI, by
`make crossings` (`benches/crossings.sh`), on commit 723ea31, after the compact ring, the bottom trim
and the leg boost, and again on commit f5be80b, after the reference's precharge of `pullup`, with the same
figures to the digits below. Every figure below comes from the schematic. The core's blocks carry no wire loads,
because they are drawn and their wiring comes from the extraction in the sign-off run. Every figure is
within the limit of its row. No block stopped working at a crossing, so no case was added as a row.

| crossing | MOS | passives | temp | vdd | startup iref (µA) | handover slope ratio | floor (MHz) | main f (MHz) | main rail gap (% of VDD) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold_high | ss | wcs | 0 °C | 1.32 V | 1.28 | 0.412 | 70.3 | 527.2 | 0.002 |
| ff_hot_low | ff | bcs | 85 °C | 1.14 V | 2.10 | 0.427 | 96.8 | 626.9 | 0.004 |
| ss_cold_fast_passives | ss | bcs | 0 °C | 1.14 V | 1.55 | 0.446 | 82.7 | 457.8 | 0.001 |
| ss_hot_fast_passives | ss | bcs | 85 °C | 1.14 V | 2.02 | 0.434 | 97.7 | 487.8 | 0.005 |
| ff_hot_slow_passives | ff | wcs | 85 °C | 1.32 V | 1.72 | 0.413 | 75.0 | 610.6 | 0.001 |

The start-up device is off after settling at every crossing (startup.kick_v from −0.41 V to −0.14 V).

The limits are those of the rows startup (at least 1 µA), handover_slope (at least 0.2), floor (at least
20 MHz) and main (at most 10 % of VDD). The main frequency at ss_hot_fast_passives, 488 MHz at VIN = 0.99 V,
is the crossing's counterpart of the f_top_slow row (at least 250 MHz).
