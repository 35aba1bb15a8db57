* model test: small-signal input of vin at vin_level with pd low
vdd vdd 0 1.2
vin vin 0 dc {vin_level} ac 1
vpd pd 0 0
nvco vdd 0 vin pd clk tintune_fit
cload clk 0 10f

.control
ac dec 1 1meg 100meg
write model_input.raw i(vin)
.endc
.end
