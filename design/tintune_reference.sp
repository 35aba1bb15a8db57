* Tintune offset current reference (beta multiplier, rppd)

.subckt tintune_reference vdd vss pd ioff

* pd_b
XMIP pd_b pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum inverter, drives two switch gates
XMIN pd_b pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum

* PMOS mirror and output
XMP1 vn vp vdd vdd sg13_lv_pmos w=4u l=2u ; mirror unit, long for matching
XMP2 vp vp vdd vdd sg13_lv_pmos w=4u l=2u ; diode, same unit
XMPO ioff vp vdd vdd sg13_lv_pmos w=4u l=2u ; same unit, so I1 equals the core current and moves 1 % over ioff 0.3 V to 0.6 V
XMPB vc vp vdd vdd sg13_lv_pmos w=2u l=2u ; half current into the cascode bias

* cascode bias
XMB1 vc vc vb vss sg13_lv_nmos w=2.5u l=1u ; half of XM1 at half current, so vc is about two vn at every corner
XMB2 vb vb vss vss sg13_lv_nmos w=2.5u l=1u ; same

* NMOS pair
* The halo-implanted devices keep a high output conductance even when long, and without
* the cascodes I1 rose by 6 % from 1.14 V to 1.32 V. XMC2 runs at an eighth of the density
* of XMC1, which lifts d2 so that XM2 sees about the drain voltage of XM1.
XMC1 vn vc d1 vss sg13_lv_nmos w=5u l=0.3u ; short, to keep the vc load small for the wake
XM1 d1 vn vss vss sg13_lv_nmos w=5u l=1u ; unit finger 5u/1u, weak to moderate inversion at 3 uA
XMC2 vp vc d2 vss sg13_lv_nmos w=40u l=0.3u ng=8 ; eight fingers of the XMC1 size
XM2 d2 vn s2 vss sg13_lv_nmos w=40u l=1u ng=8 ; K = 8 in fingers of the unit width, because one wide finger has another threshold

* resistor
XR1 s2 r1 vss rppd w=1u l=24.5u b=0 ; 147 squares in all, about 38 kOhm, sets I1 near 1.8 uA at tt
XR2 r1 r2 vss rppd w=1u l=24.5u b=0 ; segment
XR3 r2 r3 vss rppd w=1u l=24.5u b=0 ; segment
XR4 r3 r4 vss rppd w=1u l=24.5u b=0 ; segment
XR5 r4 r5 vss rppd w=1u l=24.5u b=0 ; segment
XR6 r5 r6 vss rppd w=1u l=24.5u b=0 ; segment
XMCUT r6 pd_b vss vss sg13_lv_nmos w=1u l=0.13u ; 1 mV at 1.8 uA, counted in R, stops the XMC2 and XM2 leakage in power-down

* power-down clamps
XMPDN vn pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum
XMPDC vc pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum
XMPDP vp pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum

* start-up
* XMPU sits above its switch so that its channel stays charged in power-down. With the long
* device switched at its gate instead, its channel charge pulled sense to -0.4 V at wake.
XMPU pullup vss vdd vdd sg13_lv_pmos w=0.15u l=20u ; weak pull-up, 0.3 uA at tt
XMPS sense pd pullup vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum switch
XMNSC sense vc sense_tail vss sg13_lv_nmos w=2.5u l=1u ; half copy of the XMC1 and XM1 branch, so sense falls only once vn and vc are both up
XMNS sense_tail vn vss vss sg13_lv_nmos w=2.5u l=1u ; half of XM1, sinks about I1/2 against the pull-up
XMSC sense pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum clamp, no start-up current in power-down
XMSU vp sense vss vss sg13_lv_nmos w=0.15u l=0.13u ; start-up device, minimum, pulls vp low with tens of uA and leaks under 1 nA when off
.ends tintune_reference
