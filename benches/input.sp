* input: small-signal capacitance of vin and pd on the drawn macro
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include design/tintune.sp

* An AC analysis holds the ring at its balanced operating point instead of running it, so pd low
* reads the inputs of a ring that is biased but still. 15 fF on clk stands for the divider's clock
* pin and wire. The pd source's pwl acts only in the transient at the end.
.param vin=0.05 pd_level=0 vin_ac=1 pd_ac=0
vdd vdd 0 {vdd}
vvin vin 0 dc {vin} ac {vin_ac}
vpd pd 0 dc {pd_level} ac {pd_ac} pwl(0 {vdd} 5n {vdd} 5.1n 0)
xdut vdd 0 vin pd clk tintune
cclk clk 0 15f

.control
* vin with pd low, at the bottom, middle and top of the range
ac dec 2 1meg 100meg
write input_vin_low.raw i(vvin) i(vpd)
rusage time
* a vector lives in its own plot, so the levels are kept as variables
op
let vtop = v(vdd) - 0.15
let vsupply = v(vdd)
set top = $&vtop
set supply = $&vsupply
alterparam vin=0.6
reset
ac dec 2 1meg 100meg
write input_vin_mid.raw i(vvin) i(vpd)
rusage time
alterparam vin=$top
reset
ac dec 2 1meg 100meg
write input_vin_top.raw i(vvin) i(vpd)
rusage time

* vin and pd in power-down, then pd while running
alterparam vin=0.6
alterparam pd_level=$supply
reset
ac dec 2 1meg 100meg
write input_vin_off.raw i(vvin) i(vpd)
rusage time
alterparam vin_ac=0
alterparam pd_ac=1
reset
ac dec 2 1meg 100meg
write input_pd_off.raw i(vvin) i(vpd)
rusage time
alterparam pd_level=0
reset
ac dec 2 1meg 100meg
write input_pd_run.raw i(vvin) i(vpd)
rusage time

* charge that vin draws from an ideal source at 0.6 V over 35 ns after pd falls at 5 ns
* Power-down lifts MP1's source to vdd, so its channel holds more charge than while running.
alterparam vin=0.6
reset
tran 10p 40n 0 50p
meas tran release_charge integ i(vvin) from=5n to=40n
let release_fc = -release_charge * 1e15
print release_fc
rusage time
.endc
.end
