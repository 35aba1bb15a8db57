* tintune_converter: three-follower voltage-to-current converter
.subckt tintune_converter vdd vss vin pd iconv

* local pd_b
xinvp pd_b pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinvn pd_b pd vss vss sg13_lv_nmos w=0.15u l=0.13u

* summing diode and output copy
* Wide with L = 0.5 um keeps Vsg below 0.48 V at 31 uA at ss, 0 C, so the clip level stays high.
* Six fingers each, not eight: ndio then carries a quarter less gate charge, which it must lose
* before the ring runs at speed after a release, for 14 mV more Vsg and 0.7 % less current at the top.
xmd ndio ndio vdd vdd sg13_lv_pmos w=54u l=0.5u ng=6
xmo nout ndio vdd vdd sg13_lv_pmos w=66u l=0.5u ng=6 ; 1.22 times the diode, lifts the top above 250 MHz at ss, 0 C with the stronger ring switches
xso iconv pd nout vdd sg13_lv_pmos w=4u l=0.13u ; narrow off switch in front of the wide copy, its drop is in the ictl headroom

* diode gate to vdd in power-down
* No switch may sit in series with the diode, because its drop comes off the clip level.
xmoff ndio pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, only holds the node
xnoutoff nout pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds nout at vdd, so its charge lifts ictl at the release

* diode kick at the release
xkick kick pd ndio vdd sg13_lv_pmos w=0.3u l=0.13u ; PMOS pass, so the share follows vdd and not vdd - Vtn
xkickoff kick pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; kick held at vss in power-down
xkickcap vdd kick vdd vdd sg13_lv_pmos w=2u l=1.5u ; shares about 0.1 V off ndio at ss_cold; the leg boost does the rest at high VIN, because a larger fixed kick overshoots at ff_hot and VIN = 0.05 V

* leg boost after the release
* For a few nanoseconds after the release, one segment of R1 and one of R3 are shorted, so the
* legs discharge ndio faster in proportion to their own current. The boost is largest at high
* VIN, where ndio has the longest way down, and nearly nothing at the bottom, where a fixed
* kick overshoots.
xboostp boost pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; holds boost at vdd in power-down
xboostn boost pd_b vss vss sg13_lv_nmos w=0.15u l=3u ; long and weak, so boost falls over a few ns; at 5u the first cycles at ff_hot and the top input ran at 1.22 times final
xboost1 r1b boost s1 vss sg13_lv_nmos w=2u l=0.13u ; shorts the second R1 segment
xboost3 r3c boost s3 vss sg13_lv_nmos w=2u l=0.13u ; shorts the third R3 segment

* R1 follower
xmn1 ndio vin n1 vss sg13_lv_nmos w=1.5u l=2u ; long and narrow, so R1 turns on late and gradually and the sum of the paths has no gain peak
xr1a n1 r1b vss rppd w=0.5u l=25u ; R1 = 2 x 50 squares, about 27 kOhm, steeper than R3 where it carries the top alone
xr1b r1b s1 vss rppd w=0.5u l=25u
xs1 s1 pd_b vss vss sg13_lv_nmos w=4u l=0.13u ; leg switch at the ground end, about 10 mV at 20 uA

* R2 follower lifts VIN by Vsg2
xr2a vdd r2b vss rppd w=0.5u l=25u ; R2 = 6 x 50 squares, about 80 kOhm, 8 uA at VIN = 0
xr2b r2b r2c vss rppd w=0.5u l=25u
xr2c r2c r2d vss rppd w=0.5u l=25u
xr2d r2d r2e vss rppd w=0.5u l=25u
xr2e r2e r2f vss rppd w=0.5u l=25u
xr2f r2f n2 vss rppd w=0.5u l=25u
xmp1 s2 vin n2 n2 sg13_lv_pmos w=40u l=1u ng=4 ; bulk on its source, long and at low density so that Vsg2 stays small; with MN3 the lift is +0.02 V to +0.08 V, which trims R3 at the bottom and leaves the clipped top alone
xs2 s2 pd_b vss vss sg13_lv_nmos w=1u l=0.13u ; drain side of MP1, its drop is harmless

* R3 follower on the lifted node
xmn3 ndio n2 n3 vss sg13_lv_nmos w=2.5u l=1u ng=1 ; narrow, so its Vgs cancels most of the lift, and wide enough that the bottom step keeps half the peak gain
xr3a n3 r3b vss rppd w=0.5u l=25u ; R3 = 3 x 50 squares, about 40 kOhm
xr3b r3b r3c vss rppd w=0.5u l=25u
xr3c r3c s3 vss rppd w=0.5u l=25u
xs3 s3 pd_b vss vss sg13_lv_nmos w=4u l=0.13u ; as xs1
.ends tintune_converter
