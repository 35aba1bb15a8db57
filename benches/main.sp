* main: Tintune at VIN = VDD - 0.15 V
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include design/tintune.sp

* VIN and a load on clk beside the divider, parameters for sweeps with signoff sim --at
.param vin={vdd-0.15}
.param cload=0

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 {vin}
vpdin pdin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xbed src pdin clk pd vdd vbench 0 tintune_testbed
cload clk 0 {cload}

.control
tran 50p 160n 0 $&maxstep
write main.raw v(clk) i(vdd)
rusage time
.endc
.end
