* agreement: small-signal capacitance of vin on the drawn core at the eleven even inputs, pd low
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param index=0 step={(vdd-0.2)/10}
vdd vdd 0 {vdd}
vin vin 0 dc {0.05+index*step} ac 1
vpd pd 0 0
xcore vdd 0 vin pd out tintune_core
xbuffer vdd 0 pd out clk tintune_buffer
cclk clk 0 15f

* one AC plot for each input, appended to one file
.control
foreach index 0 1 2 3 4 5 6 7 8 9 10
  alterparam index=$index
  reset
  ac lin 1 1meg 1meg
  write input.raw i(vin)
  set appendwrite
  rusage time
end
.endc
.end
