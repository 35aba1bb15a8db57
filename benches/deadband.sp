* deadband: single-follower converter with the same offset current, ring and buffer
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include benches/baseline.sp
.include design/tintune_ring.sp

* Eleven even levels from 100 ns on, each held for 20 ns of settling plus six cycles at this bench's
* own typical frequencies (32.6 MHz over the flat bottom, where only I1 runs the ring). The ring is
* the schematic, so the redraw of the core leaves them alone.
.param span={vdd-0.2}
.param l0=0.05 l1={0.05+0.1*span} l2={0.05+0.2*span} l3={0.05+0.3*span}
.param l4={0.05+0.4*span} l5={0.05+0.5*span} l6={0.05+0.6*span} l7={0.05+0.7*span}
.param l8={0.05+0.8*span} l9={0.05+0.9*span} l10={vdd-0.15}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 pwl(0 {l0} 305n {l0} 306n {l1} 510n {l1} 511n {l2} 705n {l2} 706n {l3} 830n {l3}
+ 831n {l4} 920n {l4} 921n {l5} 995n {l5} 996n {l6} 1055n {l6} 1056n {l7} 1110n {l7} 1111n {l8}
+ 1160n {l8} 1161n {l9} 1205n {l9} 1206n {l10})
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
tran 50p 1.25u 0 $&maxstep
write deadband.raw v(clk) v(src)
rusage time
.endc
.end
