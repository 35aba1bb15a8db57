* push: Tintune at VIN = 0.6 V with the supply at 0.98, 1.00 and 1.02 x VDD
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include design/tintune.sp

.param scale=0.98
vdd vdd 0 {scale*vdd}
vbench vbench 0 {scale*vdd}
vsrc src 0 0.6
vpdin pdin 0 pwl(0 {scale*vdd} 20n {scale*vdd} 20.1n 0)
xbed src pdin clk pd vdd vbench 0 tintune_testbed

.control
tran 50p 180n 0 $&maxstep
write push_low.raw v(clk) i(vdd)
rusage time
alterparam scale=1
reset
tran 50p 180n 0 $&maxstep
write push_nom.raw v(clk) i(vdd)
rusage time
alterparam scale=1.02
reset
tran 50p 180n 0 $&maxstep
write push_high.raw v(clk) i(vdd)
rusage time
.endc
.end
