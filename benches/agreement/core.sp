* agreement: the drawn core at the ring-law inputs, the first one entered from power-down
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp

* law0 to law4 come from the fit script. The first is held to 200 ns, 180 ns after the release, the
* others for 40 ns of settling plus six cycles at the extracted ss_cold frequency at those inputs
* (the holds are listed again in tintune_model/agreement.py). The steps between these inputs are up
* to 0.6 V, and 20 ns left the 0 V input 0.4 % fast at tt.
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 pwl(0 {law0} 200n {law0} 201n {law1} 345n {law1} 346n {law2} 445n {law2} 446n {law3}
+ 515n {law3} 516n {law4})
vpdin pdin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

xsource src vin 0 tintune_vin_source
xdriver pdin pd reset_b vbench 0 tintune_pd_driver
xcore vdd 0 vin pd out tintune_core
xbuffer vdd 0 pd out clk tintune_buffer
xdivider clk reset_b vbench 0 tintune_divider

.control
tran 50p 580n 0 $&maxstep
write core.raw v(out) v(pd) i(vdd) v(xcore.ictl)
rusage time
.endc
.end
