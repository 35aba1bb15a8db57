* Tintune offset current reference (beta multiplier, rppd)

.subckt tintune_reference vdd vss pd ioff

* pd_b
XMIP pd_b pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum inverter, drives two switch gates
XMIN pd_b pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum

* PMOS mirror and output
XMP1 vn vp vdd vdd sg13_lv_pmos w=2u l=1u ; mirror unit, a quarter of the gate of 4u/2u at the same W/L, so that vp settles four times faster at the wake
XMP2 vp vp vdd vdd sg13_lv_pmos w=2u l=1u ; diode, same unit
XMPO ioff vp vdd vdd sg13_lv_pmos w=2u l=1u ; same unit, so I1 equals the core current
XMPB vc vp vdd vdd sg13_lv_pmos w=1u l=1u ; half current into the cascode bias

* cascode bias
XMB1 vc vc vb vss sg13_lv_nmos w=2.5u l=1u ; half of XM1 at half current, so vc is about two vn at every corner
XMB2 vb vb vss vss sg13_lv_nmos w=2.5u l=1u ; same

* NMOS pair
* The halo-implanted devices keep a high output conductance even when long, and without
* the cascodes I1 rose by 6 % from 1.14 V to 1.32 V. XMC2 runs at an eighth of the density
* of XMC1, which lifts d2 so that XM2 sees about the drain voltage of XM1.
XMC1 vn vc d1 vss sg13_lv_nmos w=5u l=0.3u ; short, to keep the vc load small for the wake
XM1 d1 vn vss vss sg13_lv_nmos w=2.5u l=0.5u ; unit finger, W/L of 5, weak to moderate inversion at 3 uA, a quarter of the 5u/1u gate for the wake
XMC2 vp vc d2 vss sg13_lv_nmos w=40u l=0.3u ng=8 ; eight fingers of the XMC1 size
XM2 d2 vn s2 vss sg13_lv_nmos w=20u l=0.5u ng=8 ; K = 8 in fingers of the unit width, because one wide finger has another threshold

* resistor
XR1 s2 r1 vss rppd w=1u l=29u b=0 ; 174 squares in all, about 45 kOhm, sets I1 near 1.55 uA at tt and 1.25 uA at ss_cold, above the 1 uA of the start-up row
XR2 r1 r2 vss rppd w=1u l=29u b=0 ; segment
XR3 r2 r3 vss rppd w=1u l=29u b=0 ; segment
XR4 r3 r4 vss rppd w=1u l=29u b=0 ; segment
XR5 r4 r5 vss rppd w=1u l=29u b=0 ; segment
XR6 r5 r6 vss rppd w=1u l=29u b=0 ; segment
XMCUT r6 pd_b vss vss sg13_lv_nmos w=1u l=0.13u ; 1 mV at 1.8 uA, counted in R, stops the XMC2 and XM2 leakage in power-down

* power-down clamps
XMPDN vn pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum
XMPDC vc pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum
XMPDP vp pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum

* start-up sense
* XMPU sits above its switch so that its channel stays charged in power-down. With the long
* device switched at its gate instead, its channel charge pulled sense to -0.4 V at wake.
XMPU pullup vss vdd vdd sg13_lv_pmos w=0.15u l=20u ; weak pull-up, 0.3 uA at tt
XMCP vss pullup vss vss sg13_lv_nmos w=2u l=0.6u ; gate charge shared onto sense at the release lifts it at once, where 0.3 uA into its wiring took 25 ns; 0.6 um long because with pullup at vdd the 1 um gate kicked vp past its working level at ff_hot
XMPS sense pd pullup vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum switch
XMPR pullup pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, recharges pullup to vdd while pd is high, so a 10 ns pd pulse already kicks the reference at the release
XMNSC sense vc sense_tail vss sg13_lv_nmos w=2.5u l=1u ; half copy of the XMC1 and XM1 branch, so sense falls only once vn and vc are both up
XMNS sense_tail vn vss vss sg13_lv_nmos w=1.25u l=0.5u ; half of XM1, sinks about I1/2 against the pull-up
XMSC sense pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum clamp, no start-up current in power-down

* start-up kick
* While sense is high, start_b is low and every node of the loop is pushed towards its working
* level at once: vn and vc from vdd, vp down only to about start_b + |Vtp|. The old start-up
* pulled vp to vss until vn and vc had followed, so XMPO gave nine times I1 into ictl.
XMSU start_b sense vss vss sg13_lv_nmos w=0.15u l=0.13u ; start-up device, minimum, leaks under 1 nA when off
XMKP start_b sense vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; weak, so XMSU wins as soon as sense leaves ground
XMKA start_b start_b clamp vdd sg13_lv_pmos w=3u l=0.13u ; with XMKB, holds start_b near vdd - 2 |Vtp| at ff_hot and tt, which keeps XMKD from pulling vp past its working level
XMKB clamp clamp vdd vdd sg13_lv_pmos w=3u l=0.13u ; same
XMKD vss start_b vp vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, stops by itself near start_b + |Vtp|
XMKV vn start_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; a few uA, brings vn up in about 4 ns
XMKC vc start_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; same for vc
.ends tintune_reference
