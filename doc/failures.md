# Design failures

Each entry is a circuit or bench that did not work on the way, what caused it and how it was fixed.

## Frequency plan

**No band common to the four corners.** The first cut tuned over 257 to 708 MHz at tt, 221 to 519 MHz at
ss_hot, 177 to 468 MHz at ss_cold and 332 to 1079 MHz at ff_hot (schematic with wire loads), so only
332 to 468 MHz was common to all four and a loop could not lock to 250 MHz at tt or ff_hot. The bottom
was high because the converter already gave 4.8 to 7.2 µA at VIN = 0 and I1 added 2.3 to 4.0 µA. I1 is
now about 1.8 µA at tt (six resistor segments instead of four), MN3 is narrowed from 20 µm by 1 µm to 2 µm
by 1 µm so that its larger Vgs cancels most of MP1's lift and R3 gives 3 to 5 µA at VIN = 0.05 V, and the
ring's switching devices are doubled. The schematic without wire loads then spans 130 to 614 MHz at tt,
124 to 484 MHz at ss_hot, 104 to 433 MHz at ss_cold and 143 to 814 MHz at ff_hot.

**The ring's frequency was mostly set by estimated wiring.** Once the wire loads left the blocks under the
drawn core, the tt frequency at VIN = VDD − 0.15 V rose from 708 MHz to 1116 MHz. The ring's own gate and
junction capacitance was then about the size of the 2 fF per node that the benches had assumed for wiring, so the
extracted frequency would have depended on routing more than on the devices. The switching devices are
now twice as wide (PMOS 2 µm, NMOS 1 µm), which brings the devices' own load well above the wiring.

**Deadband windows too short after the resize.** The first sign-off run with the drawn reference gave no
deadband figure: the single-follower baseline runs at about 40 MHz near its bottom, and a 110 ns window
held only four rising edges at 0.15 V. The deadband levels are now held 220 ns (180 ns windows).

## Converter

**Output switch wired as a source follower.** The narrow PMOS switch in front of the output copy was
first written with its source and bulk pins swapped (`d g s b` read as `d g b s`). The handover sweep
then showed a constant 364 µA out of `iconv` at every VIN. The switch is now written with its source on
the copy's drain and its bulk on vdd, and the output follows VIN.

## Stretch rows

**The top step lost its gain where R3 clipped.** `signoff sim` of the sweep on the extracted core gave a
gain ratio of 0.454 at tt, 0.477 at ss_hot, 0.479 at ss_cold and 0.593 at ff_hot. At tt the smallest
step was the top one (176 MHz/V) and the largest lay between 0.35 V and 0.45 V (387 MHz/V). A DC sweep
of the converter schematic into the ring's input device shows why. R3 alone gives about 15 µA/V at the
bottom, both paths together 35 µA/V from 0.45 V to 0.65 V, and R1 alone 20 µA/V at the top, where the
ring also gives the fewest MHz per µA. MN1 (4 µm by 0.5 µm) still had 0.2 V of drain headroom at the top
at tt and kept its follower slope of 0.77, so R1 itself did not clip there. We judged each converter
change from this DC sweep and a ring law f = f_unit·I^α/(1 + I/i_sat) fitted to the extracted sweep of
the same corner, which gave back the thirteen tt points within 0.2 MHz.

**The ring's switches set the supply pushing at ss_cold.** The push bench gave 1.04 %/% at ss_cold. In
a deck of our own with the extracted core, `ictl` fed by a fixed 17.5 µA and the converter and reference
outputs cut off, the ring alone gave 0.65 %/% at ss_cold. The converter's current at VIN = 0.6 V rose by
0.55 %/% with the supply in its DC sweep at ss_cold. Of that, 0.15 %/% comes from the output copy's
drain voltage and the rest from the R3 path, because MP1 runs at low current there with `n2` only
0.13 V below vdd. A stronger pull-up made the ring's pushing worse (0.82 %/% with the bias copy at
1 µm length, 0.81 %/% with the starving PMOS doubled), while wider switches made it better, so it is the
switches that are not fully on at ss, 0 °C, and not the bias.

**First attempt: the converter alone (not built).** MN1 of 2 µm by 2 µm and R1 of two segments give
0.542 at tt, 0.574 at ss_hot and 0.555 at ss_cold, estimated from the DC sweep and the fitted ring law.
The converter's share of the pushing stays at 0.39 %/% at ss_cold, so the pushing row would still have
been missed.

**Second attempt: wider ring switches with the old converter.** In the fixed-current deck at ss_cold,
doubling both switches gave 0.29 %/% for 25 % less frequency, the PMOS switch alone 0.50 %/% for 18 %
less, and the NMOS switch alone (1 µm to 2 µm) 0.47 %/% for 11.6 % less. With the NMOS switch at 2 µm
drawn, `signoff sim` of the sweep on the extracted core gave a gain ratio of 0.483, 0.501, 0.491 and
0.653 and a top of 334.6, 263.0, 236.1 and 441.7 MHz (tt, ss_hot, ss_cold, ff_hot). The band_high row
would then have failed at ss_cold.

**Third attempt: the ring switches and a reshaped converter.** This is the design now. MN1 turns on
later and more gradually, so the sum of the paths has no gain peak, and R1 is steeper where it carries
the top alone. The output copy runs 1.22 times the diode in the same gate area (so `ndio` carries the
same load at wake), which brings the top back above 250 MHz at ss_cold.

| device | before | now |
| --- | --- | --- |
| xdown1 to xdown5 | 1 µm by 0.13 µm | 2 µm by 0.13 µm |
| xmn1 | 4 µm by 0.5 µm | 1.5 µm by 2 µm |
| R1 | three segments, about 40 kΩ | two segments, about 27 kΩ |
| xmn3 | 2 µm by 1 µm | 2.5 µm by 1 µm |
| xmd, xmo | 80 µm and 80 µm by 0.5 µm | 72 µm and 88 µm by 0.5 µm |

The single-follower baseline follows the new MN1, R1, diode and copy. Figures from `signoff sim` of each
bench on the extracted core, except the handover rows (converter schematic) and the deadband (baseline
schematic):

| row | limit | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| gain_ratio and gain_ratio_stretch | at least 0.2 and 0.5 | 0.547 | 0.574 | 0.575 | 0.535 |
| pushing | at most 1 %/% | 0.18 | 0.54 | 0.90 | 0.64 |
| linearity | at most 10 % | 2.63 | 2.42 | 3.54 | 3.09 |
| band_low (MHz) | at most 200 | 82.3 | 77.3 | 65.8 | 90.0 |
| band_high (MHz) | at least 250 | 390.9 | 298.5 | 277.9 | 515.0 |
| floor (MHz) | at least 20 | 72.0 | 68.5 | 56.9 | 80.1 |
| handover_slope | at least 0.2 | 0.423 | 0.439 | 0.447 | 0.426 |
| handover_mismatch, 30 samples | at least 0.2 | 0.419 | | 0.442 | |

The core bench gives 298.5 MHz at ss_hot, idd is 0.182 mA at tt, and the deadband is 0.2 V at tt. The
agreement bench gives 0.98 % at tt, and 26.4 % at tt on a copy with the MP1 bulk fault applied, so the
fault is still caught. The wake bench gives 82.7 ns at tt, against 85.4 ns before, with the first edge
11.6 ns after the release. The main bench's rail gap stays within 0.0004 % of VDD at every corner.

Vgs1 at the top is now 0.64 V to 0.68 V, above the 0.40 V to 0.48 V of the headroom plan, because MN1
is meant to turn on late. MN1 keeps 0.33 V of drain headroom at the top at ss_cold.

## Reference

**Wide single-finger M2.** With M2 drawn as one 40 µm finger against a 5 µm M1, the narrow-width
threshold shift made the effective ratio about 20, and I1 dropped from 3.0 µA to 1.9 µA when M2 was
split into fingers. M2 is now eight fingers of the M1 width, so K is 8 in matched units.

**Spread and supply sensitivity without cascodes.** I1 rose 6 % from 1.14 V to 1.32 V whatever the
channel length, and the ratio of ff_hot to ss_cold was 1.87, because these devices keep a high output
conductance even when long. NMOS cascodes biased from a two-diode stack bring the supply effect to 2 %
and the ratio to 1.73.

**Stuck after power-down.** With the start-up device injecting from `vp` into `vn`, `vn` rose and the
sense node fell while the cascode line `vc` stayed near 0 V, so no branch conducted and the reference
stayed at 17 nA (tt). The sense path is now a cascoded copy that needs both `vn` and `vc`, and the
start-up device pulls `vp` to vss so that every PMOS, the `vc` bias included, turns on hard.

**Start-up device as a source follower.** With its source on `vc` it gave too little current, and at
ss_cold I1 was still 0.1 µA 150 ns after wake. Its source is now on vss.

**Slow wake.** The 40 µm × 1 µm cascode gate on `vc`, fed from a quarter-current copy, gave a wake of
127 ns at tt and about 200 ns at ss_cold against 120 ns. The cascodes are now 0.3 µm long and the bias
copy is doubled, which gives 57 ns to 68 ns.

**Sense node pulled negative at wake.** With the long pull-up switched at its own gate, its channel
charge pulled the sense node to −0.4 V when `pd` fell and delayed the start by about 10 ns. The long
device is now always on, with a minimum switch on `pd` below it.

**MN1 turned on too early for the baseline to show a dead band.** MN1 was first 20 µm by 1 µm. Its long
channel has a low threshold (Vgs1 of 0.31 V to 0.39 V at the top of the range, under the 0.40 V to
0.48 V of the headroom plan), and the single-follower baseline built from it had no step below 20 % of
the largest gain, so the deadband bench read 0 V. MN1 is now 4 µm by 0.5 µm, which puts Vgs1 at
0.41 V to 0.48 V and gives the baseline its dead band, while the three-follower sweep still meets its
gain ratio at every corner.

## Wake

The figures in this section come from scratch decks run with `signoff sim` on the extracted core (or, where
marked, on the extracted reference alone). The core deck is the wake bench with a shorter reference run
(the final frequency is read from 250 ns to 420 ns after a release at 20 ns) and the same release after
300 ns of power-down. At tt it reproduces the bench's figures exactly: first edge 12.0 ns and 28.0 ns, peak
1.43 and 2.32, settling 85.4 ns and 118.5 ns at VIN = 0.6 V and 0.05 V. The phase is counted as
N − f·(t_N − release) over the N rising `clk` edges after the release, against a clock that completes
its first cycle one period after the release. This count gives the −0.14 and +0.74 cycles of the first
drawn core at tt.

**The ring waited for the reference and for the converter's diode.** Probing the old core at tt showed
`ictl` at 0 V for 15 ns after the release at VIN = 0.05 V. The reference's sense node rose to 0.5 V by
charge sharing and then crawled on the 0.3 µA pull-up into 11 fF of wiring, so the minimum start-up
device pulled `vp` down over 20 ns. Only then did XMPO conduct, and it went on pulling until `vn` and
`vc` had followed, which took `vp` to 0.47 V against its final 0.72 V. XMPO then gave nine times I1 into
`ictl` for about 10 ns (229 fC of excess charge, reference alone) and the loop took 100 ns to come back
within 5 %. Meanwhile `ndio` fell from vdd at the follower current alone (30 ns to its working level at
0.05 V, 8 ns at 0.6 V), and `pbias` moved only once `ictl` was up, because its copy is a mirror of
`ictl`. At 0.6 V `ictl` reached 0.42 V after 12 ns and then rose to 0.47 V on the reference's overshoot.

**A quarter of the gate in the reference (first attempt).** The mirror and the NMOS pair keep their
W/L at a quarter of the gate area (PMOS 2 µm by 1 µm, NMOS 2.5 µm by 0.5 µm, XM2 eight such fingers).
On the reference alone at tt, I1 came within 5 % after 63 ns instead of 107 ns, but the overshoot stayed
at 7.6 times I1. A longer start-up device (0.15 µm by 1 µm) cut it to 3.7 times and delayed the start.

**A start-up kick on every node of the loop (second attempt).** A shared charge on the pull-up side
(XMCP) now lifts `sense` to 0.75 V at once, and while `sense` is high the start-up device pulls `start_b`
low, which injects into `vn` and `vc` from vdd and pulls `vp` down with a PMOS that stops near
`start_b` + |Vtp|. The termination no longer waits for slow nodes, because `vn` and `vc` are up within
4 ns. At first XMSU kept pulling `vp` to vss beside the kicks, which gave a 2.1 times peak and 41 ns to
5 %, but the kicks alone then started the reference in about 90 ns with XMSU's gate on vss, so the
start-up fault would no longer have been caught. XMSU now drives `start_b` and everything hangs on it.
The PMOS floor tracks the threshold rather than vdd: at ff_hot it took `vp` past its working level (3.1
times I1) and at ss_cold it stopped short, and the last 40 % of I1 then came from the loop's own slow
growth (60 ns). Two PMOS diodes that hold `start_b` near vdd − 2 |Vtp| cut the ff_hot peak to 1.6 times
at 2 µm width and 1.4 times at 4 µm, and leave tt at 1.01 times with 28 ns and 34 ns to 5 %. The core
uses 3 µm. An NMOS pull with a limited current gave eight
times I1 at L = 1 µm and no start at L = 4 µm, and a termination on the PMOS current gave twice I1 at
every corner, so both were dropped.

**Removing the overshoot alone lost the phase (third attempt).** With only the reference changed, the
core at tt settled in 29.5 ns at 0.6 V and 42.8 ns at 0.05 V with peaks of 1.03 and 1.00, but the first
edges (11.5 ns and 27.6 ns) left −2.00 and −1.76 cycles at the end.

**Charge kicks on the converter and the ring (fourth attempt).** `nout` is held at vdd in power-down, so
its charge lifts `ictl` to about 0.3 V at the release. A gate charge precharged to vss is shared onto
`ndio`, and another onto the copy node under `pbias`. At tt the first edge came about 4 ns after the release
at both inputs, but across the corners the phase ran from −1.56 cycles (ss_cold, 0.6 V) to +2.90 cycles with a
2.32 peak (ff_hot, 0.05 V). A charge behind an NMOS pass device and on an NMOS gate grows with vdd − Vtn,
while the swing that the nodes need grows with the threshold, so the kicks were largest where the least was
needed.

**Mirror speed instead of charge (fifth to seventh attempts).** The `ndio` kick now sits behind a PMOS pass
device on a PMOS gate, so its share follows vdd only, and the copy into `pbias` is 2:1 (two units of the
PMOS diode at twice the current), which tracks the corner by itself. A small shared charge on `pbias`
(PMOS gate, about a quarter of vdd) brings it towards its working level at once. The `ndio` share was
then halved (2 µm by 1.5 µm) and the reference's diodes widened to 3 µm, which took the ff_hot peak at
0.05 V from 1.89 to 1.21. The kicks and the new switches raise the power-down current at ff_hot from
89.6 nA to 114.5 nA (pd bench).

**Where it stands.** The design now is the seventh attempt together with the stretch-row resize of the
converter and the ring switches. The table comes from `signoff sim signoff/tintune.toml wake` at each
corner on the merged design (extracted core, power-down held 100 ns). The first edge comes 1.8 ns to
12.3 ns after the release (31.4 ns at ss_cold and 0.05 V, where the converter gives about 3 µA), the peak
is at most 1.10, and the clock is within 1 % after 12 ns to 64 ns. Because the overshoot is gone, the
cycles lost before the first edge are no longer won back. The phase at the end runs from −1.84 to
+1.07 cycles, inside the 2 cycles of the `wake_phase` row but not yet at the 1 cycle that was aimed at.

| corner | VIN | first edge | peak over final | wake to 1 % | phase at the end |
| --- | --- | --- | --- | --- | --- |
| tt | 0.05 V | 6.0 ns | 1.01 | 27.4 ns | −0.25 cycles |
| ss_hot | 0.05 V | 9.4 ns | 1.01 | 50.6 ns | −0.88 cycles |
| ss_cold | 0.05 V | 31.4 ns | 1.01 | 64.2 ns | −1.20 cycles |
| ff_hot | 0.05 V | 1.8 ns | 1.10 | 43.4 ns | +1.07 cycles |
| tt | 0.6 V | 6.1 ns | 1.00 | 16.1 ns | −1.10 cycles |
| ss_hot | 0.6 V | 8.9 ns | 1.00 | 45.2 ns | −1.53 cycles |
| ss_cold | 0.6 V | 12.3 ns | 1.00 | 39.3 ns | −1.64 cycles |
| ff_hot | 0.6 V | 1.8 ns | 1.03 | 28.0 ns | −0.02 cycles |
| tt | 1.05 V | 5.3 ns | 1.00 | 16.7 ns | −1.48 cycles |
| ss_hot | 0.99 V | 7.5 ns | 1.00 | 36.3 ns | −1.84 cycles |
| ss_cold | 0.99 V | 9.0 ns | 1.00 | 35.3 ns | −1.80 cycles |
| ff_hot | 1.17 V | 1.8 ns | 1.01 | 11.6 ns | −0.88 cycles |

The spread of about 2.9 cycles between ff_hot at 0.05 V and the slow corners at high inputs is what is
left to close. At high inputs the first edge waits for `ndio` to swing 0.4 V on the summing diode's
160 µm by 0.5 µm of gate, and at ss_cold and 0.05 V for the reference and the 3 µA of the converter.
The first edge also depends on how long power-down was held: at 0.05 V and tt on the first drawn core it
came 32.1 ns after a 40 ns hold, 28.2 ns after 100 ns, 28.0 ns after 300 ns, and 24.7 ns from the
operating point, so wake figures are compared at the bench's 100 ns hold only.

## Ring and buffer

**Charge sharing made the ring nonlinear.** The first ring had large starving devices (8 µm by 0.5 µm
PMOS, 4 µm by 0.5 µm NMOS) with 1 fF on each inner net, so those nets held about as much charge as the
ring node and most of each edge was charge sharing. The ring gave 68 MHz/µA at 2 µA but 19 MHz/µA at
60 µA. Starving devices of 3 µm and 6 µm at L = 0.36 µm with 0.5 fF inner nets bring this to 39 and
17 MHz/µA.

**Starving devices next to the output were too slow.** With the switching devices at the rails, their
resistance sat in the starving devices' sources and the ring reached only a third of the needed
frequency at 20 µA. The starving devices are back at the rails.

**Floating inner nodes made the wake depend on history.** In power-down the nodes behind an off device
were kicked to 1.33 V and −75 mV when the bias lines switched, and the first edge after a second release
came 0.2 ns earlier than after the first. Minimum hold switches on those seven nodes make it
repeatable to 1 ps. The ring's power-down current rose from 10.8 nA to 21.6 nA (ff_hot) for it.

**The NOR's series device on the ring node cost frequency.** To define the NOR's middle node, its series
PMOS was first placed below the input device, onto the ring node, and its drain cost 6 % of frequency.
It is back above the input device, and the middle node is held low in power-down instead.

**The copy switch dropped too much.** At 1 µm the switch stacked on the bias copy dropped 0.17 V at
36 µA (ss_cold), which left the PMOS side 11 % short of the control current. At 2 µm the drop is 0.11 V.

**The ring's frequency is compressive in its current.** It rises about as I^0.75 (0.68 at ss_hot, 0.87
at ff_hot), because at high current the switching devices are not fully on and the starving devices
near triode while the output swings. Wider switches cost top frequency at ss_hot, and wider starving
devices made it worse. It is not fixed in the ring. The linearity row still holds at every corner, with
6.35 % to 6.96 % of span in the signoff run.

## Layout

**The first extraction lost two thirds of the top frequency.** It gave 154 MHz at ss_hot against
484 MHz on the schematic. The `out` port ran as a trunk the full height of the core beside the `vin`
trunk (20 fF of coupling on a ring node), and each ring node carried about 12 fF more from stubs across
an 8 µm channel, neighbouring ring tracks and each inverter's gate line beside its own drain. Ports used
by one block are now labelled on their own track with no trunk, the ring's bias and `pd` nets run in the
outer channels so that the middle channel holds only stage nets, each inverter's source column sits
between its gate line and its drain, and an empty track separates the return path from vdd. The ss_hot
frequency rose through 232, 275 and 290 to 302 MHz, still 37 % under the schematic.

**Minimum area on the via stacks.** The first DRC run found 236 M2.d and 236 M3.d violations on the
stacked vias that bring each terminal up to its track. The stack pads now reach 0.72 µm into the row.

**Metal1 on the resistor contacts.** With the generator's own vias turned off, the resistor heads broke
M1.d. The script now draws its own 0.29 µm tall Metal1 pad there.

**Metal1 space at the long pull-up.** The 20 µm gate of XMPU over its 0.15 µm finger put the generator's
gate pad 0.145 µm from the drain metal (M1.b). The gate's connecting Metal1 now runs beyond the pad.

## Compact ring and macro

The figures in this section come from `signoff sim` on the extracted core unless marked. Runs before
the merge of the bench windows (commit d62fc57) used the old windows and a 50 ps step, later ones the
new windows and 12.5 ps.

**The extracted core ran faster than its schematic.** Once the ring was drawn by direct placement, its
nodes carried 2.0 fF to 3.05 fF of wiring instead of 6.9 fF to 13.4 fF, and the main bench gave
578.6 MHz at tt against 541.9 MHz on the schematic (443.8 against 422.8 at ss_hot, 413.0 against 394.1
at ss_cold, 751.4 against 685.0 at ff_hot). The schematic's devices run with the kit's `pre_layout=1`,
which lengthens the gate overlap and charge lengths as an allowance for the parasitics of a layout. The
extracted devices run with `pre_layout=0`, and a capacitance-only extraction adds the wiring alone. In a
copy of the tt run folder, run by hand in ngspice with `pre_layout=1` forced on the extracted devices,
the clock fell to 459.7 MHz. The true figure lies between the two, so every margin of the drawn part is
also checked against that lower bound (README, "Band and extraction").

**The faster ring lifted the bottom past 100 MHz.** The whole curve rose about 1.44 times, to 129.0 MHz
at ff_hot and 96.3 MHz at ss_cold at VIN = 0.05 V. Three trims were tried, each judged by the sweep at
ff_hot and ss_cold:
- MP1 doubled to 40 µm, which raises the lift and cuts R3's current at the bottom, with the reference
  resistor at 174 squares for 1.57 µA of I1 at tt. The bottom came to 110.0 MHz at ff_hot with a
  tuning-gain ratio of 0.508, and 85.1 MHz at ss_cold. This is the design now (at the 12.5 ps step
  of the `.ci/run` of commit 723ea31, 110.1 MHz and 0.502).
- MP1 at 80 µm and MN3 at 2 µm on top of it gave 93.5 MHz, but the bottom step's gain fell and the ratio
  with it, to 0.481.
- A 1:1 output copy instead of 1.22:1 gave 97.9 MHz and a ratio of 0.4997.
At ff_hot the bottom step is now the smallest gain, so every lever that lowers the bottom current there
also lowers the ratio, which the specification's stretch row holds at 0.5. Scaling the whole ring with a
3.4 µm diode would keep the ratio, but the wider fingers broke pSD.j and M1.b in the compact bias row and
that layout was not redone. The bottom therefore stays over the 100 MHz aim at ff_hot.

**The wake phase grew past 2 cycles with the faster ring.** The time lost before the clock runs at speed
was set by `ndio`, which must swing about 0.45 V on the summing mirror's gate, and it did not shrink
with the ring. On the channel-routed ring a summing diode and copy of six fingers instead of eight, with
the `ndio` kick at 3 µm, brought the ss_cold top from −1.78 to −1.40 cycles but raised the first cycle at
ff_hot and VIN = 0.05 V to 1.41 times final. At 2.5 µm it gave −1.45 cycles and 1.25. On the compact ring
the same circuit lost 5.6 ns at the ss_cold top, which is −2.35 cycles at 417.6 MHz, and −2.34 at the
ss_hot top. Probing showed `ictl` waiting at about 0.36 V for `ndio`, with 64 fF of wiring on `ictl`, of
which 8.8 fF went to the reference's `vp`. Three trunk pitches around the `ictl` trunk and an empty
track beside `vp` took the lost time to 5.1 ns. A fixed kick large enough for the rest overshoots at the
bottom, so a boost now shorts one segment of R1 and one of R3 for a few nanoseconds after the release,
which adds current in proportion to what each leg carries. With its timer at L = 5 µm the slow tops came
to −1.5 cycles, but the clock overshot to 1.22 times final at the ff_hot top, and the R1 segment alone
left −1.95 cycles. The design now has both segments, L = 3 µm and the `ndio` kick back at 2 µm: −1.81
cycles at the slow tops and +1.74 at ff_hot and 0.05 V.

**The first cycle at the ff_hot bottom overshoots.** Without the 25 fF from `pd` that used to pull `ictl`
down at the release, the charge that `nout` shares onto `ictl` lifts it past its working level at
ff_hot and VIN = 0.05 V. The first cycle there runs at about twice the final frequency (220 MHz), far
below the top that the divider must follow anyway. The phase stays within the `wake_phase` row.

**The macro's pd run shorted the supplies.** With the core's trunks reordered to pd, vss, ictl, vdd, the
macro's Metal5 run of `pd` rose from the middle of its trunk and crossed the supply runs to the rings,
and LVS found vdd, vss, vin and pd on one net. The core now labels `pd` where its trunk meets the ring,
above the supplies.

**Layout slips on the way.** Each was found by DRC or LVS and mended in the script:
- A generator instance placed on an exact copy of another came back with no cell name. Every new device
  now gets its own place in the scratch cell.
- The two drain columns of the ring's bias copy were joined only through the switch columns, so LVS saw
  each device in two halves. A Metal2 strap joins them.
- Lone via pads at the pin stacks, the return's via stacks and the `out` stub were under the minimum
  area (M2.d, M3.d, M4.d), in the ring and in the buffer alike. The pads are now at least 0.145 µm².
- The `out` port's Metal2 was drawn only inside the ring cell, so the core had no labelled shape for it.
- In the buffer, the via pads on the 0.3 µm devices came 0.14 µm from the gate pad (M1.b), and in the
  macro a standing Metal3 pad on the `vin` lift came 0.20 µm from the next track (M3.b).
- The kit's generator names its cells alike in every Magic session, so the buffer's devices clashed
  with the core's in the macro until they were renamed.
- The LEF's vdd pin came out 10 nm wide, because the label sat one ring width off.

## Bench windows and time step

**The wake's reference read low because of its step.** The wake bench capped the internal step at 100 ps
and the others at 50 ps, and the frequency moves with the step: at ff_hot and 0.6 V the main bench gave
287.45 MHz at 100 ps, 289.27 MHz at 50 ps and 290.49 MHz at 6.25 ps. Only 12.5 ps is within 0.1 % of
6.25 ps at tt and ff_hot, so every frequency bench now runs at that step (`maxstep` in the fixture).

**A 0 V input settled slowly in the agreement core run.** After the step from 0.57 V to 0 V, 20 ns of
settling left the frequency 0.4 % fast, because the bias lines move slowly at 6 µA. The core run now
settles 40 ns after each of its large steps.

**The deadband's bottom holds only I1.** The single-follower baseline runs at 32.6 MHz at its bottom at
tt, and the first cycle-count sizing left 4.4 cycles in that window. Its holds are now sized from its
own tt curve.

## Layout rule script

**No space found between two wide lines.** A separation check of the lines against their own wide parts
found nothing, because each wide edge was shielded by its own copy in the lines. The script now runs a
shielded space check on the lines and keeps the pairs in which one edge runs along a wide part.

**Slow tie distance on ring-shaped ties.** Growing a 48 µm tie ring with a Minkowski sum of a disc took
about a second per bisection step. The grown region is now built from edge bands and corner sectors,
which gives the same result and brought the rule tests from 64 s to 10 s.


## Model and its faults

**A least-squares wake did not fit.** The first wake fit matched a first-order rise to the cycle
frequencies after `pd` falls and gave 4.2 ns with a 46 % misfit at tt. The core does not rise in first
order: its first edge comes 11 ns after the release, the frequency overshoots to 397 MHz (46 % above its
final 272 MHz) within 10 ns and then decays over about 30 ns. The wake time constant is now chosen so that
the model settles to 1 % of its final frequency when the core does (85 ns at tt, 19.4 ns time constant).
The model does not show the overshoot.

**The MP1 bulk fault was not caught at first.** With MP1's bulk on vdd in the converter schematic, the
DC run gives up to 28 % more control current at the bottom of the range (5.86 µA against 4.58 µA at 0 V,
ss_hot) and the same current at the top. In the first fit the ring law was fitted to the drawn core at the
currents that this DC run gives at the core's inputs, so its three parameters bent to take the distortion
up (at tt the exponent went from 0.93 to 1.43). The agreement error stayed at 1.50 % at tt, 0.91 % at
ss_hot, 1.00 % at ss_cold and 0.36 % at ff_hot, under the 5 % limit (`signoff sim` of the agreement bench on
a patched copy). A second slip was planted meanwhile, the R1 leg switch driven from `pd` instead of `pd_b`,
which no ring law can take up (7.6 %, 6.5 %, 11.3 % and 4.5 %). Fitting each follower path to its own share
of the current (second attempt, for parameters that mean what their names say) still left 1.91 %, 1.29 %,
1.49 % and 0.92 %. The third attempt reads the current that the drawn ring really carries: the mean of the
core's `ictl` over each window, through a DC run of the ring's input device alone. That current agrees with
the DC run of the converter within 0.03 % on the right circuit, so the fit is as good as before, and under
the fault the model's follower terms no longer match the core. `ictl` had to be labelled in the core's top
cell, because signoff names the extracted nets after the schematic only where LVS matches, and with the
fault it does not. With this third fit the healthy agreement error is 0.77 % at tt, 0.53 % at ss_hot,
0.64 % at ss_cold and 1.18 % at ff_hot, and under the MP1 fault it is 24.8 %, 20.1 %, 21.5 % and 29.0 %
(`signoff sim` of the agreement bench on the current code and on a patched copy of it, and the same
figures in the `.ci/run` of commit 54b42eb): the fault is caught at every corner. The R1 switch fault was then dropped from the sign-off configuration, since the
MP1 fault now guards the same row and each fault run of the agreement bench costs several minutes of CI.

**An error inside `.control` left ngspice's exit status at 0.** A vector named `all` (a reserved word)
failed in the noise deck, yet ngspice exited 0 with part of its output written. Every run that the fit
and the records make is now also failed on an error line in its log.

**The fit split the converter current as if R1 and R3 were equal.** The agreement bench divided the
summed current between the two follower paths by the ratio of their source voltages, which holds only for
equal resistors. The stretch-row resize made R1 two rppd segments and R3 three, so the split gave R1 too
little current. The row stayed met (0.98 % at tt in `signoff sim` of the agreement bench), because the
two terms still summed to the measured current, but the follower parameters no longer meant what their
names say. The converter deck now writes each leg's drop per segment, and the fit splits the current by
those, which gives 1.32 % at tt in the same bench and 0.96 % to 1.59 % at the four corners in the
`.ci/run` of commit 8cf16e5.

**The R1 clip parameters depend on the numerical library.** `signoff sim` of the agreement bench at tt
after the CI run gave the same error (0.77 %) but i_r1_max = 56.0 µA and c_r1 = 0.019 µA, against
44.6 µA and 0.95 µA in the `.ci/run` of commit 54b42eb. The converter's DC run was identical to the
last digit. The difference came from OpenBLAS: the shell set `OPENBLAS_CORETYPE=Haswell` and the CI's
empty environment did not, and refitting the same data under each setting reproduces both results. The
R1 path does not clip inside 0 V to VDD, so its clip current and clip knee lie in a flat valley of the
fit. The fit now decides from the data whether a path reaches its clip. Where the path's slope at the top
of the sweep is still above half its peak, the middle of the clip lies beyond the sweep, and the clip
current and knee are set from the bend of the data instead of being fitted: the peak slope and the slope
shares at the top and halfway down to it give the knee, and the top point on the curve gives the clip
current. Only the gain, the turn-on and its knee are then fitted. Refitted from the converter's DC run of
`signoff sim signoff/tintune.toml agreement --corner tt` under the Haswell, Prescott, Sandybridge and
Nehalem kernels, the R1 slope at VDD is 0.70 of its peak, and every kernel gives i_r1_max = 19.77 µA and
c_r1 = 0.894 µA, where the old fit gave 56.0 µA and 0.019 µA (Haswell) or 48.6 µA and 1.00 µA
(Prescott) from the same data. The R3 path clips and is still fitted in full, and its clip terms agree
only to about eight digits between kernels, so parameter files are written with six. The converter fit
error is 0.83 % of the control current against 0.81 % before. The agreement error of that run is
0.79 % at tt, and 1.20 % at ff_hot with i_r1_max = 27.3 µA and c_r1 = 1.13 µA (`--corner ff_hot`),
against 0.77 % and 1.18 % in the `.ci/run` of commit 54b42eb.

## Short power-down pulses and the integrator's figures

The figures in this section come from `signoff sim` on the extracted macro (`signoff/tintune_macro.toml`)
unless marked.

**A short `pd` pulse left the reference without its kick.** With `pd` held high for 10 ns from the
running ring (pulse bench, commit ce0bc53), the clock lost 2.74 cycles at ss_hot and 2.30 at ss_cold,
over the 2 cycles of the `pulse_phase` row, and ran 3 % to 5 % slow at 0.6 V (25 % to 55 % at 0.05 V)
for 50 ns to 80 ns after the release. The start-up node `pullup` recharges through the 0.3 µA
pull-up alone, about 15 mV a nanosecond, so a short pulse leaves it low. At the release it then lifts
`sense` by nothing, the kick line stays at vdd and the reference comes up on its own (probed at
ff_hot after a 10 ns hold: `pullup` at 0.55 V, `vp` still at vdd 30 ns after the release). A minimum
PMOS now charges `pullup` to vdd while `pd` is high. At ss_hot the phase came to −1.17 cycles and at
ss_cold to −1.48 (commit 1f0c82a).

**The full precharge kicked `vp` too far at ff_hot.** With `pullup` at vdd at every release, `sense`
rose to 0.94 V instead of 0.73 V after a 100 ns hold at ff_hot, the kick line fell to 0.25 V and `vp`
went 0.09 V past its working level, so I1 ran high for about 20 ns. At VIN = 0.05 V the clock gained
1.98 cycles on the wake bench (the core, 100 ns) and 1.96 on the pulse bench, against 1.74 before. A
1 µs hold before the change already gave +1.87 cycles there, because a long hold charges `pullup` to
vdd as well. XMCP at 0.75 µm and 0.6 µm long gave 1.93 and 1.89 cycles on the wake bench. The 0.6 µm
gate was kept, and in the `.ci/run` of commit a81f09c the pulse bench gives 0.87, 1.25, 1.46 and 1.86
cycles at tt, ss_hot, ss_cold and ff_hot. The first cycle at that input still runs at about twice its final rate from the output
copy's charge share, which this change does not touch.

**The top bench's operating point failed in some mismatch samples.** Starting from the operating point
with `pd` low (to skip the 35 ns to 40 ns wake), 2 of 30 samples at ss_cold ended in NaN from the
first iteration, and 1 of 30 at VIN = VDD even with more `.ic` lines (top bench, commit e0c9ee5). A
1 TΩ shunt on every node (`.option rshunt=1e12`) made all 60 converge and moved no sample by more
than 4.3e-5 MHz.

**An `.ic` on a schematic inner net found no node on the extracted macro.** The macro's extraction has
flat net names (`xbed.xdut.xcore_ictl`), so `.ic v(xbed.xdut.xcore.xring.ring1)` did nothing. The top
bench sets the top cell's own net `ring`, which has one name in both netlists.

**`vin` takes a charge at every release.** In power-down R2 pulls MP1's source to vdd while its drain
floats, so MP1's 40 µm gate holds more channel charge than while running. At the release `vin` draws
about 137 fC from its source at tt within about 5 ns (86 fC at ss_cold, 230 fC at ff_hot, a scratch
deck on commit d8a812c), and gives it back after the entry. On the 1 pF second capacitor alone that is
a step of 90 mV to 230 mV, which the loop filter's main capacitor shares down. The input bench now
measures it at every corner, and the datasheet gives it to the loop designer. No circuit fix was
tried (MP1's source would have to sit near its running level, which follows VIN, while `pd` is high),
so it stands open in `signoff/pending`.
