* ramp: Tintune at VIN = 0 with pd low, supply ramped from 0 V against a DC supply
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include design/tintune.sp

* supply start as a fraction of vdd, 1 for the DC run and 0 for the ramp
.param start=1
vdd vdd 0 pwl(0 {start*vdd} 100n {vdd})
vbench vbench 0 pwl(0 {start*vdd} 100n {vdd})
vsrc src 0 0
vpdin pdin 0 0
xbed src pdin clk pd vdd vbench 0 tintune_testbed

* The DC run is the reference and settles within two cycles, so it stops at 300 ns. The ramped run
* holds 500 ns after the ramp, about 35 floor cycles at ss_cold; the startup bench holds the
* reference alone for 2 us after each ramp.
.control
tran 50p 300n 0 $&maxstep
write ramp_dc.raw v(clk)
rusage time
alterparam start=0
reset
tran 50p 600n 0 $&maxstep
write ramp_up.raw v(clk)
rusage time
.endc
.end
