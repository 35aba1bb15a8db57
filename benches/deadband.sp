* deadband: single-follower converter with the same offset current, ring and buffer
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include benches/baseline.sp
.include design/tintune_ring.sp

* eleven even levels, each held 150 ns from 100 ns on
.param span={vdd-0.2}
.param l0=0.05 l1={0.05+0.1*span} l2={0.05+0.2*span} l3={0.05+0.3*span}
.param l4={0.05+0.4*span} l5={0.05+0.5*span} l6={0.05+0.6*span} l7={0.05+0.7*span}
.param l8={0.05+0.8*span} l9={0.05+0.9*span} l10={vdd-0.15}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 pwl(0 {l0} 250n {l0} 251n {l1} 400n {l1} 401n {l2} 550n {l2} 551n {l3} 700n {l3}
+ 701n {l4} 850n {l4} 851n {l5} 1000n {l5} 1001n {l6} 1150n {l6} 1151n {l7} 1300n {l7} 1301n {l8}
+ 1450n {l8} 1451n {l9} 1600n {l9} 1601n {l10})
vpdin pdin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

xsource src vin 0 tintune_vin_source
xdriver pdin pd reset_b vbench 0 tintune_pd_driver
xreference vdd 0 pd ictl tintune_reference
xconverter vdd 0 vin pd ictl tintune_baseline_converter
xring vdd 0 pd ictl ring tintune_ring
xbuffer vdd 0 pd ring clk tintune_buffer
xdivider clk reset_b vbench 0 tintune_divider
xcictl ictl 0 cparasitic c=5f
xcring ring 0 cparasitic c=5f

.control
tran 50p 1.75u
write deadband.raw v(clk)
.endc
.end
