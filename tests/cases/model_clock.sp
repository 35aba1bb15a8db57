* model test: constant VIN, pd released at 20 ns and asserted again at pd_again
vdd vdd 0 1.2
vin vin 0 {vin_level}
vpd pd 0 pwl(0 1.2 20n 1.2 20.1n {pd_level} {pd_again} {pd_level} {pd_again+0.1n} 1.2)
nvco vdd 0 vin pd clk tintune_fit
cload clk 0 10f

.control
tran 50p 600n
write model_clock.raw v(clk) i(vdd)
.endc
.end
