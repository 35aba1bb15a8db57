Design review findings
======================

The plan was reviewed before design work, and a second review of the plan added two cases (S1, S2).
After the first cut, the frequency plan, the drawn core, the model and the faults were reviewed again
(DR11 to DR16). With every row met on the extracted core, the plans for the wake, the stretch rows and
the drawn macro were reviewed once more (DR17 to DR20), and the wake cases were checked on the wake
bench of the extracted core. Before the macro was drawn, its budgets were recomputed from the figures of
the ``.ci/run`` of commit 6ea2c39 (DR22 to DR24). DR21, the wake after short power-down pulses, was
taken up on the drawn macro.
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
     - MP1 is long (1 µm) and wide at low density and MN3 is 2.5 µm by 1 µm, which puts the lift
       at −0.01 V to +0.04 V. R3 still conducts from −0.18 V to −0.21 V of VIN, and MN1 turns on at
       0.24 V to 0.34 V, well before R3 clips at 0.71 V to 1.03 V (handover bench at the four corners,
       schematic, ``.ci/run`` of commit 8cf16e5).
     - ``handover`` bench at every corner (window edges printed), ``handover_slope`` project row,
       ``gain_ratio`` row at every corner
   * - DR2
     - At ss, 1.14 V, 85 °C the extracted ring can fall below 250 MHz when the schematic only reaches
       330 MHz.
     - high
     - The schematic is sized for 350 MHz at VIN = 0.99 V with at least 20 µA of control current.
     - ``f_top_slow`` row on the extracted core, in both configurations (``core`` and ``main`` benches)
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
     - ``handover_slope`` row at every corner and ``handover_mismatch`` row (30 samples at tt), both on
       the converter schematic. A capacitance-only extraction changes no DC figure, and LVS holds the
       drawn devices to the schematic, so the DC sweep is not moved to the extracted converter.
   * - S2
     - Only one row was planned on the extracted core, while both the gain ratio and 250 MHz at the
       slow corner must hold there. Routing on the ring output can cost about 7 % after the ring leaf
       alone passes.
     - high
     - The sweep and main benches run on the netlist extracted from the whole core, holding the gain
       ratio at every corner and 250 MHz at ss_hot.
     - ``gain_ratio`` and ``f_top_slow`` rows, which name ``tintune_core``
   * - DR11
     - The first cut tuned over 257 to 708 MHz at tt and 332 to 1079 MHz at ff_hot, so only 332 to
       468 MHz was common to the four corners and a loop could not lock to 250 MHz at tt or ff_hot.
     - high
     - I1 is lowered to about 1.8 µA at tt, a narrow MN3 trims the converter's current at the bottom,
       and the ring's switching devices are doubled. Two project rows hold the band.
     - ``band_low`` (at most 200 MHz at VIN = 0.05 V) and ``band_high`` (at least 250 MHz at
       VIN = VDD − 0.15 V) at every corner, extracted core
   * - DR12
     - I1 of about 1 µA at tt falls under the startup row's 1 µA at ss_cold, and a 330 MHz schematic top
       less a 26 % extraction loss misses 250 MHz.
     - high
     - I1 stays at 1.8 µA at tt (1.46 µA at ss_cold). The schematic top is 484 MHz at ss_hot and
       433 MHz at ss_cold, over the 350 MHz that the plan keeps until our own extraction loss is known.
     - ``startup`` row, ``band_high`` and ``f_top_slow`` rows on the extracted core
   * - DR13
     - A 70 ns sweep window holds five rising edges at every phase only above 71 MHz, while a lowered
       bottom can reach 48 to 63 MHz at ss_cold after extraction.
     - medium
     - The sweep holds each level 130 ns and skips 40 ns, so each 90 ns window holds five rising
       edges above 56 MHz. The deadband bench, whose single-follower bottom is about 40 MHz, holds each
       level 220 ns (180 ns windows, five edges above 28 MHz).
     - ``sweep`` at every corner and ``deadband`` at tt, extracted core; the measurement fails a
       window of fewer than four cycles
   * - DR14
     - An offset-open fault in the layout is absorbed by a ring law fitted to the same faulty core, and
       only one circuit fault was planned.
     - high
     - The offset-open fault is dropped. The second circuit fault ties MP1's bulk to vdd in the converter
       schematic, which moves the model's follower terms while the drawn core keeps the right device.
     - the ``mp1_bulk`` fault of ``signoff/tintune.toml`` (``fails = "spec:agreement"``), which
       reruns the agreement bench at every corner on the patched copy. In the ``.ci/run`` of commit
       54b42eb the agreement error rose to 20 % to 29 % there, against 5 %.
   * - DR15
     - With the leaves drawn and their wire loads gone, the startup bench would ramp a bare reference
       schematic, and no bench ramps the supply of the drawn core.
     - medium
     - The reference is its own cell in the core's layout, and the models configuration lists it with
       that layout, so the startup bench ramps the extracted reference. A project row ramps the extracted
       core's supply with VIN = 0 V and ``pd`` low.
     - ``startup`` row on the extracted reference, ``ramp`` row (within 1 % of a DC supply run after
       a 1 µs hold) at every corner
   * - DR16
     - An agreement run that holds the whole circuit for 3 µs at ff_hot takes 285 to 360 CPU-s, over
       the 5 CPU-minute cap.
     - medium
     - Each agreement input is held 150 ns, in the whole-circuit run, in the model run and in the
       core runs after the first input.
     - ``agreement`` bench at every corner, with its analysis times in the README's CPU table (287 s
       for the whole circuit at ff_hot in the ``.ci/run`` of commit 54b42eb)
   * - DR17
     - The wake is judged at VIN = 0.6 V alone. The reference's start-up pull adds a current to
       ``ictl`` that does not follow VIN, so at VIN = 0.05 V the first cycles run at 1.9 to 2.5 times
       the final frequency and the clock settles to 1 % in 100 to 143 ns, against 1.3 to 1.5 times
       and 73 to 116 ns at 0.6 V.
     - high
     - The wake bench runs at VIN = 0.05 V, 0.6 V and VDD − 0.15 V, and prints for each input the
       time to 1 %, the time to the first edge and the fastest cycle over the final frequency.
     - ``wake`` bench at every corner, extracted core. In the ``.ci/run`` of commit 8cf16e5 the
       fastest cycle after the release is at most 1.104 times the final frequency and the clock is
       within 1 % after 12 ns to 64 ns at every corner and input.
   * - DR18
     - Removing the overshoot alone makes the wake worse for a loop. The ring loses 1.4 to 3.7 cycles
       before its first edge and the overshoot wins most of them back, while a first-order rise that
       meets the 250 ns row would lose about 17 cycles, two reference periods at N = 8.
     - high
     - The loop needs the phase gained or lost by the end of the wake against a clock that restarted
       at once at the final frequency. A project row holds it to 2 cycles either way at every corner
       and input, and the wake is made faster by shortening the time to the first edge.
     - ``wake_phase`` project row (``wake.phase_cycles``, the largest magnitude over the three
       inputs), measurement tests with known phases of either sign. The ``.ci/run`` of commit 8cf16e5
       gives 1.07 to 1.84 cycles, with the first edge 1.8 ns to 31.4 ns after the release.
   * - DR19
     - The top's own wiring escapes every frequency check. The models configuration lists leaves, so
       the ring-to-buffer wire, the buffer and the clock run to the edge of the drawn macro are never
       simulated, and only the locked 250 MHz row at ss_hot would see the macro.
     - high
     - A margin row runs on the drawn macro at every corner (``macro.f_mhz`` at least 300 MHz), in the
       macro's own configuration.
     - ``band_margin`` project row in the macro configuration, on the extracted macro at every corner
   * - DR20
     - The agreement run at ff_hot already takes 287 s against the 5 CPU-minute cap. A compact ring
       raises the extracted frequency by 1.2 to 1.3 times, and the cost follows the cycles simulated,
       so a fixed 150 ns hold would take 330 to 356 s.
     - medium
     - Transients that hold an input hold a count of cycles rather than a fixed time, and no run
       exceeds 5 CPU-minutes.
     - Every input is now held for a count of cycles (see DR24). The README's CPU table gives each
       run's analysis time.
   * - DR21
     - After a short ``pd`` pulse the release kicks meet nodes that power-down has only partly reset.
       On the core of commit 6ea2c39 a 1 ns pulse at ff_hot gave a first cycle of 1.23 times final, and
       a 4 ns pulse at ss_cold settled to 1 % only 105 ns after the release. On the drawn macro (pulse
       bench, commit ce0bc53) a 10 ns pulse lost 2.74 cycles at ss_hot and 2.30 at ss_cold, because the
       reference's start-up node ``pullup`` recharges through the 0.3 µA pull-up alone and a short
       pulse leaves it low, so the reference restarts without its kick.
     - medium
     - ``pullup`` is charged to vdd within a nanosecond of the entry by a minimum PMOS, so every
       release kicks the reference whatever the hold. With the full precharge the 1 µm ``XMCP`` drove
       ``vp`` past its working level at ff_hot, so it is 0.6 µm long. Faster cycles after short
       pulses at ff_hot are bounded in the datasheet against the hold, with the shortest pulse for
       the 100 ns figures.
     - ``pulse_wake`` and ``pulse_phase`` project rows on the drawn macro at every corner (10 ns hold,
       VIN = 0.05 V and 0.6 V); the wake record (``make wake-record``) from 1 ns to 10 µs at ff_hot and
       ss_cold, and the datasheet's wake table against the hold
   * - DR22
     - The compact ring runs faster, but the time lost before the clock runs at speed after a release
       (6.2 ns at ss_hot and 0.99 V, 6.5 ns at ss_cold and 0.99 V, 8.4 ns at ss_cold and 0.6 V) waits
       for the summing diode's gate, which the redraw does not touch. At the faster clock the slow tops
       would lose more than the 2 cycles of ``wake_phase``.
     - high
     - The wake is budgeted in nanoseconds and the release kicks are tuned again on the compact
       extraction. The summing diode and its copy have a quarter less gate, ``ictl`` keeps its trunk
       and track away from its neighbours, and a leg boost shorts one segment of R1 and of R3 for a few
       nanoseconds after the release, which adds current in proportion to VIN. ``pd`` no longer runs
       beside ``ictl`` (1.4 fF of coupling against 25.3 fF).
     - ``wake_phase`` project row and ``wake`` row on the compact core at every corner (README, "Wake")
   * - DR23
     - The ff_hot bottom after the compact ring was estimated at 108 to 113 MHz, over the 100 MHz that a
       loop locks to today, and a lower ring mirror ratio would pull the ss_cold top towards the 300 MHz
       margin row.
     - medium
     - The bottom was measured on the first compact extraction (129.0 MHz at ff_hot, because the whole
       curve rose 1.44 times) and trimmed by I1 and the R3 lift: 110.0 MHz, with the tuning-gain ratio at
       0.508. Lower trims cost the specification's 0.5 stretch ratio, so the 100 MHz aim is listed in
       ``signoff/pending`` with three attempts (doc/failures.md, "Compact ring and macro").
     - ``band_low`` at every corner, ``band_margin`` on the macro, ``startup`` row
   * - DR24
     - The 5 CPU-minute cap is already missed (agreement whole circuit 301 s at tt and 323 s at
       ff_hot in the ``.ci/run`` of commit 6ea2c39), the run totals 115 CPU-minutes against 100, and
       figures from two machines make a saving look larger than it is.
     - medium
     - Each input is held for the cycle count that the slowest corner needs plus a settle for the
       source network, and every frequency bench runs at the 12.5 ps step at which the frequency has
       converged to 0.1 %. The agreement run at ff_hot was timed against the same run of 6ea2c39 side by
       side on one machine.
     - CPU table of the README; ``ci-time`` and ``run-cpu`` in ``signoff/pending`` while the aims are
       missed
