# Tintune datasheet

Tintune is a current-controlled ring VCO for the PLL clock generator of a 1.2 V SG13G2 chip. The loop-filter
voltage on `vin` is turned into a control current by a three-follower converter, a beta-multiplier reference
adds a fixed offset current of about 1.8 µA, a five-stage current-starved ring runs at a frequency set by
the sum, and an inverter chain restores full swing into the divider. The reference, converter and ring are
drawn as one core. Every figure below names the netlist it comes from.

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
- After `pd` falls, the frequency is within 1 % of its final value in under 116 ns at every corner
  (wake bench, extracted core), inside the 250 ns that the specification allows. The first edge after release is a
  full ring edge, because `clk` rests low.

## Operation

The converter follows the technique of the converter paper (CMOS rail-to-rail voltage-to-current converter
circuit intended for low-voltage IC applications, section 2.1). MN1 follows VIN into R1. MP1, with its
bulk on its source, lifts VIN by its source-gate voltage into R2, and MN3 follows that lifted node into R3.
The R3 path conducts from below 0 V and clips near 0.55 V to 0.75 V on its source, depending on the
corner, while R1 takes over from about 0.16 V to 0.31 V of VIN (converter schematic, handover bench). The two drain currents are summed in one wide
PMOS diode (no cascode, because there is no headroom) and copied 1:1 onto `ictl`, where the reference
adds I1. The ring's NMOS diode on `ictl` and its PMOS copy bias the starving devices of all five stages.

The tuning range on the extracted core is 87 to 392 MHz at tt, 81 to 302 MHz at ss_hot, 67 to 271 MHz
at ss_cold and 100 to 541 MHz at ff_hot over 0.05 V to VDD − 0.15 V, so 250 MHz lies inside it at every
corner.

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
