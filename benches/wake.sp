* wake: Tintune leaving power-down at VIN = 0.05 V, 0.6 V and VDD - 0.15 V
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include design/tintune.sp

* pd falls at 20 ns, rises from the running ring and falls again at a fixed release time
* The clock before the entry is the reference, a run that has never entered power-down.
* The first edge after the release depends on the hold. signoff sim of this deck at tt, 0.05 V,
* extracted core gave 32.1 ns after 40 ns, 28.2 ns after 100 ns, 28.0 ns after 300 ns and 24.7 ns
* from the operating point, so wake figures are only compared at the same hold.
* Each input runs only as long as its slowest corner needs. At 0.05 V the reference from 90 ns to
* 185 ns holds six cycles of the ss_cold bottom, and the run ends 150 ns after the release, which
* covers the slowest wake (64 ns at ss_cold) and four settled cycles. The mid and top inputs take
* their reference from 80 ns to 120 ns and end 90 ns after the release (wake at most 45 ns).
.param vin=0.05 release=285n hold=100n
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 {vin}
vpdin pdin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 {release-hold} 0 {release-hold+0.1n} {vdd} {release} {vdd}
+ {release+0.1n} 0)
xbed src pdin clk pd vdd vbench 0 tintune_testbed

.control
tran 50p 435n 0 $&maxstep
write wake_low.raw v(clk) v(pd) v(src)
rusage time

alterparam vin=0.6
alterparam release=220n
reset
tran 50p 310n 0 $&maxstep
write wake_mid.raw v(clk) v(pd) v(src)
rusage time

let top = v(vdd)[0] - 0.15
alterparam vin=$&top
reset
tran 50p 310n 0 $&maxstep
write wake_top.raw v(clk) v(pd) v(src)
rusage time
.endc
.end
