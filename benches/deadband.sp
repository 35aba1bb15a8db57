* deadband: single-follower converter with the same offset current, ring and buffer
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include benches/baseline.sp
.include design/tintune_ring.sp

* eleven even levels, each held 220 ns from 100 ns on
.param span={vdd-0.2}
.param l0=0.05 l1={0.05+0.1*span} l2={0.05+0.2*span} l3={0.05+0.3*span}
.param l4={0.05+0.4*span} l5={0.05+0.5*span} l6={0.05+0.6*span} l7={0.05+0.7*span}
.param l8={0.05+0.8*span} l9={0.05+0.9*span} l10={vdd-0.15}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 pwl(0 {l0} 320n {l0} 321n {l1} 540n {l1} 541n {l2} 760n {l2} 761n {l3} 980n {l3}
+ 981n {l4} 1200n {l4} 1201n {l5} 1420n {l5} 1421n {l6} 1640n {l6} 1641n {l7} 1860n {l7} 1861n {l8}
+ 2080n {l8} 2081n {l9} 2300n {l9} 2301n {l10})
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
tran 50p 2.52u
write deadband.raw v(clk)
rusage time
.endc
.end
