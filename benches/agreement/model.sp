* agreement: the fitted model at the eleven even inputs
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include benches/agreement/levels.sp

* the model card tintune_fit comes from the fit script
.subckt tintune vdd vss vin pd clk
nvco vdd vss vin pd clk tintune_fit
.ends tintune

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpdin pdin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xbed src pdin clk pd vdd vbench 0 tintune_testbed

.control
tran 50p 860n 0 $&maxstep
write model.raw v(clk) v(src)
rusage time
.endc
.end
