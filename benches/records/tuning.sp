* tuning record: the fitted model alone, VIN stepped from 0 V to VDD in 5 mV levels
* the model card tintune_fit and the vin PWL come from tintune_model/records.py
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
nvco vdd 0 vin pd clk tintune_fit
cclk clk 0 10f

.tran 50p {stop}

.control
set num_threads=1
run
write tuning.raw v(clk)
rusage time
.endc
.end
