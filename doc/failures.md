# Design failures

Each entry is a circuit or bench that did not work on the way, what caused it and how it was fixed.

## Converter

**Output switch wired as a source follower.** The narrow PMOS switch in front of the output copy was
first written with its source and bulk pins swapped (`d g s b` read as `d g b s`). The handover sweep
then showed a constant 364 µA out of `iconv` at every VIN. The switch is now written with its source on
the copy's drain and its bulk on vdd, and the output follows VIN.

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
