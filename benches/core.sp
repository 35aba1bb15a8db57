* core: the drawn core alone at VIN = VDD - 0.15 V, loaded by the output buffer
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include design/tintune_core.sp
.include design/tintune_buffer.sp

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 {vdd-0.15}
vpdin pdin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

xsource src vin 0 tintune_vin_source
xdriver pdin pd reset_b vbench 0 tintune_pd_driver
xcore vdd 0 vin pd out tintune_core
xbuffer vdd 0 pd out clk tintune_buffer
xdivider clk reset_b vbench 0 tintune_divider

* wire from the core to the buffer, more than the few micrometres that the macro draws
xcout out 0 cparasitic c=2f

.control
tran 50p 160n 0 $&maxstep
write core.raw v(out)
rusage time
.endc
.end
