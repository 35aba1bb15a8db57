* wake: Tintune at VIN = 0.6 V, leaving power-down against a run that never entered it
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include design/tintune_core.sp
.include design/tintune.sp

* the reference run keeps pd low after the first release
.param tenter=2u
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 0.6
vpdin pdin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 {tenter} 0 {tenter+0.1n} {vdd} {tenter+300n} {vdd} {tenter+300.1n} 0)
xbed src pdin clk pd vdd vbench 0 tintune_testbed

.control
tran 50p 900n
write wake_ref.raw v(clk) v(pd)
alterparam tenter=200n
reset
tran 50p 900n
write wake_pd.raw v(clk) v(pd)
rusage time
.endc
.end
