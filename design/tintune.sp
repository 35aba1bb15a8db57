* tintune: core and output buffer
.include design/tintune_core.sp
.include design/tintune_buffer.sp

.subckt tintune vdd vss vin pd clk
xcore vdd vss vin pd ring tintune_core
xbuffer vdd vss pd ring clk tintune_buffer
.ends tintune
