* mid: Tintune at VIN = 0.6 V, one mismatch sample a run
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include design/tintune.sp

* Runs only at tt. The window from 70 ns, 50 ns after the release, holds nine cycles of a sample
* 10 % under the mean, and the wake at 0.6 V settles to 1 % in 16 ns.
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 0.6
vpdin pdin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xbed src pdin clk pd vdd vbench 0 tintune_testbed

.control
tran 50p 110n 0 $&maxstep
write mid.raw v(clk)
rusage time
.endc
.end
