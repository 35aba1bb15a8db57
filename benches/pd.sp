* pd: Tintune power-down current, entered from the running ring at VIN = 0, VDD/2 and VDD
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include design/tintune.sp

.param fraction=0 tenter=150n
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 {fraction*vdd}
vpdin pdin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 {tenter} 0 {tenter+0.1n} {vdd})
xbed src pdin clk pd vdd vbench 0 tintune_testbed

.control
tran 1n 1u
write pd_low.raw v(clk) i(vdd)
rusage time

* at VDD/2 power-down comes just after a rising clk edge
alterparam fraction=0.5
reset
tran 1n 150n
let half = v(vdd)[0]/2
meas tran edge when v(clk)=$&half rise=last
let tedge = edge + 20p
rusage time
alterparam tenter=$&tedge
reset
tran 1n 1u
write pd_mid.raw v(clk) i(vdd)
rusage time

alterparam fraction=1
alterparam tenter=150n
reset
tran 1n 1u
write pd_high.raw v(clk) i(vdd)
rusage time
.endc
.end
