* tintune: core and output buffer
.subckt tintune vdd vss vin pd clk
xcore vdd vss vin pd ring tintune_core
xbuffer vdd vss pd ring clk tintune_buffer

* wire loads between the blocks
xcring ring vss cparasitic c=2f
xcpd pd vss cparasitic c=2f
.ends tintune
