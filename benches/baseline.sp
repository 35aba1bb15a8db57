* Single-follower converter, the plain circuit that Tintune improves on
* Same MN1, R1, summing diode, output copy and switches as tintune_converter, with no R2 and R3 paths.
.subckt tintune_baseline_converter vdd vss vin pd iconv
xinvp pd_b pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinvn pd_b pd vss vss sg13_lv_nmos w=0.15u l=0.13u

xmd ndio ndio vdd vdd sg13_lv_pmos w=72u l=0.5u ng=8
xmo nout ndio vdd vdd sg13_lv_pmos w=88u l=0.5u ng=8
xso iconv pd nout vdd sg13_lv_pmos w=4u l=0.13u
xmoff ndio pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u

xmn1 ndio vin n1 vss sg13_lv_nmos w=1.5u l=2u
xr1a n1 r1b vss rppd w=0.5u l=25u
xr1b r1b s1 vss rppd w=0.5u l=25u
xs1 s1 pd_b vss vss sg13_lv_nmos w=4u l=0.13u

xcd ndio vss cparasitic c=3f
xcn1 n1 vss cparasitic c=1f
xcout nout vss cparasitic c=1f
xcpd pd_b vss cparasitic c=1f
.ends tintune_baseline_converter
