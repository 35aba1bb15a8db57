# Tintune datasheet

Tintune is a current-controlled ring VCO for the PLL clock generator of a 1.2 V SG13G2 chip. The loop-filter
voltage on `vin` is turned into a control current by a three-follower converter, a beta-multiplier reference
adds a fixed offset current of about 3 µA, a five-stage current-starved ring runs at a frequency set by the
sum, and an inverter chain restores full swing into the divider. Every figure below comes from the schematic
with estimated wire loads. Nothing is drawn or extracted yet.

## Pins

| pin | direction | description |
| --- | --- | --- |
| vdd, vss | supply | 1.14 V to 1.32 V, 0 °C to 85 °C |
| vin | input | loop-filter node, 0 V to VDD, tuning range 0.05 V to VDD − 0.15 V, gates only (no DC load) |
| pd | input | power-down, active high, from a standard cell (100 ps edges) |
| clk | output | full-swing clock into the divider, low while `pd` is high |

## Interface requirements

- The divider must be held in reset while `pd` is high. Entering power-down is asynchronous to the ring,
  so the last `clk` pulse can be cut to about one gate delay.
- `clk` is sized for the clock pin of one `sg13g2_dfrbp_1` and 10 fF of wire.
- After `pd` falls, the frequency is within 1 % of its final value in under 60 ns at every corner
  (wake bench), well inside the 250 ns that the specification allows. The first edge after release is a
  full ring edge, because `clk` rests low.

## Operation

The converter follows the technique of the converter paper (CMOS rail-to-rail voltage-to-current converter
circuit intended for low-voltage IC applications, section 2.1). MN1 follows VIN into R1. MP1, with its
bulk on its source, lifts VIN by its source-gate voltage into R2, and MN3 follows that lifted node into R3.
The R3 path conducts from below 0 V and clips near 0.67 V to 0.93 V on its source, depending on the
corner, while R1 takes over from about 0.16 V to 0.31 V of VIN. The two drain currents are summed in one wide
PMOS diode (no cascode, because there is no headroom) and copied 1:1 onto `ictl`, where the reference
adds I1. The ring's NMOS diode on `ictl` and its PMOS copy bias the starving devices of all five stages.

![Tuning curve](tuning.png)

![Converter output current](converter.png)

In power-down the converter legs are cut by switches at their ground ends, the summing diode's gate is
pulled to vdd, the reference is held in its zero-current state, `ictl` goes to vss and the PMOS bias
line to vdd. Every ring node and every inner node behind an off device is clamped to the rail it holds
with the gated NOR stage forced, and the buffer's first stage is gated, so no node sits at mid-rail.

## Measurements

The rail gap (`main.rail_gap_pct`) reads the clock level in the middle of each high and each low phase.
The extremes at the edges include the overshoot that the divider's clock pin couples back, which lies
beyond the rails and is no level of the clock. Frequencies come from rising crossings of VDD/2 with
linear interpolation, and every window must hold at least four whole cycles. Supply currents are the
IP's own supply source; the power-down driver and the divider run from a separate bench supply.

The results at each corner are in the table of the README, with the run that made them.
