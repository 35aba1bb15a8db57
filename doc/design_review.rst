Design review findings
======================

The plan was reviewed before design work, and a second review of the plan added two cases (S1, S2).
Each row gives the failing case, its severity, the fix in the circuit or the benches, and the bench or
test of this project that covers it. Where the covering part is not built yet, the row says so and the
item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - At ss, 1.14 V, 0 °C a short MP1 at high density gives a lift of about −0.3 V, so R3 clips before
       R1 turns on and one sweep step has almost no gain.
     - high
     - MP1 and MN3 are long (1 µm) and wide, which puts the lift at −0.14 V to −0.16 V at all four corners
       (handover bench, schematic). MN1 turns on well before R3 clips.
     - ``handover`` bench at every corner (window edges printed), ``handover_slope`` project row,
       ``gain_ratio`` row at every corner
   * - DR2
     - At ss, 1.14 V, 85 °C the extracted ring can fall below 250 MHz when the schematic only reaches
       330 MHz.
     - high
     - The schematic is sized for 350 MHz at VIN = 0.99 V with at least 20 µA of control current.
     - ``f_top_slow`` row on the schematic; the extracted core is not drawn yet (pending)
   * - DR3
     - In power-down, floating ring nodes freeze mid-rail, the buffer draws crowbar current and the
       wake starts from a random phase.
     - high
     - Every ring node is clamped to its rail by a minimum switch that bypasses the starving devices,
       the gated stage is a NOR on ``pd`` and the first buffer stage is gated.
     - ``pd`` bench at three inputs, ``wake`` bench
   * - DR4
     - A series switch in the summing diode branch lowers the clip level and the top frequency.
     - high
     - No switch in series with the diode. The diode gate is pulled to vdd in power-down and the leg
       switches sit at the ground ends.
     - ``handover`` bench (``vclip_v``), ``f_top_slow`` row
   * - DR5
     - Settling judged against the same run passes a reference that fails to restart, a cut raw file
       and a stopped ring.
     - high
     - Settling is judged against a run of the same deck that never entered power-down, and the
       measurement fails on a short file, a window of under four cycles or a value that is not a
       number.
     - ``wake`` row, measurement tests (truncated file, stopped ring, NaN)
   * - DR6
     - A bench that starts the ring from its metastable operating point starts it at a random time.
     - medium
     - Every whole-circuit bench starts with ``pd`` high and releases it at 20 ns.
     - every whole-circuit bench, the 30 samples of ``mid`` included
   * - DR7
     - Power-down entered just after a rising ``clk`` edge cuts the pulse below the divider's minimum
       width.
     - medium
     - The clock rests low, and the datasheet requires the divider to be held in reset while ``pd`` is
       high.
     - ``pd`` bench case at VDD/2, entered 20 ps after a rising edge; datasheet interface table
   * - DR8
     - A minimum on the reference current passes a start-up device that never lets go, and the slow
       ramp ended at the stop time.
     - medium
     - The startup bench holds each ramp for 2 µs, adds a power-down cycle, takes the smallest current
       and prints the start-up device's gate drive.
     - ``startup`` row, ``startup.kick_v``
   * - DR9
     - A long overlap of the two paths at ff, 1.32 V, 85 °C doubles the gain over much of the range,
       and a falling curve passed the first gain-ratio definition.
     - medium
     - The gain ratio divides the smallest gain by the largest magnitude. The overlap is wider than
       the plan's target (see the handover figures), but the linearity row holds at every corner.
     - ``linearity`` row at every corner, measurement test with a falling curve
   * - DR10
     - The CPU budget left out the faults and the layout checks.
     - medium
     - Each bench's CPU time is recorded at each corner and runs over 5 CPU-minutes are shortened.
     - CPU time table in the README
   * - S1
     - A dead zone of about 80 mV at the handover still leaves each of the two 94 mV sweep steps
       around it at about 57 % of the normal gain, so the gain-ratio row passes.
     - high
     - A project row judges the converter's control current in 5 mV steps: its smallest slope from
       0.05 V to VDD − 0.15 V must be at least 20 % of the largest, at every corner.
     - ``handover_slope`` row (schematic converter; the extracted converter comes with the layout)
   * - S2
     - Only one row was planned on the extracted core, while both the gain ratio and 250 MHz at the
       slow corner must hold there. Routing on the ring output can cost about 7 % after the ring leaf
       alone passes.
     - high
     - The sweep and main benches are to run on the netlist extracted from the whole core, holding
       the gain ratio at every corner and 250 MHz at ss_hot.
     - not built yet: the core is not drawn (``signoff/pending``)
