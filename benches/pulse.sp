* pulse: the drawn macro leaving a power-down pulse of any length at VIN = 0.05 V and 0.6 V
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include design/tintune.sp

* pd falls at 20 ns, rises from the running ring at a fixed entry time and falls again a hold later.
* The clock before the entry is the reference, as in the wake bench, and every run ends a fixed
* time after the release, so a longer hold only adds the stopped stretch.
* The references are those of the wake bench (90 ns to 185 ns at 0.05 V, 80 ns to 120 ns above).
* A run goes on after the release until a wake of 250 ns, the row's limit, is followed by four
* cycles of the ss_cold clock at its input (47 ns at 0.05 V, 14 ns at 0.6 V).
.param hold=10n top=0
.param vin=0.05 entry=185n
.csparam low_stop={185n+hold+300n}
.csparam mid_stop={120n+hold+270n}
.csparam with_top={top}
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 {vin}
vpdin pdin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 {entry} 0 {entry+0.1n} {vdd} {entry+hold} {vdd}
+ {entry+hold+0.1n} 0)
xbed src pdin clk pd vdd vbench 0 tintune_testbed

.control
tran 50p $&low_stop 0 $&maxstep
write wake_low.raw v(clk) v(pd) v(src)
rusage time

alterparam vin=0.6
alterparam entry=120n
reset
tran 50p $&mid_stop 0 $&maxstep
write wake_mid.raw v(clk) v(pd) v(src)
rusage time

* the top input only for the record
if with_top > 0
  let vtop = v(vdd)[0] - 0.15
  alterparam vin=$&vtop
  reset
  tran 50p $&mid_stop 0 $&maxstep
  write wake_top.raw v(clk) v(pd) v(src)
  rusage time
end
.endc
.end
