* Tintune bench fixture: input network, power-down driver and divider load

* loop-filter source impedance at the vin pin
.subckt tintune_vin_source src vin vss
xrsrc src vin vss rppd w=2u l=15.2u ; 2 kOhm
xcpin vin vss cap_cmim w=26u l=26u ; 1 pF
.ends tintune_vin_source

* power-down from a kit buffer, with the divider reset that follows it
.subckt tintune_pd_driver pdin pd reset_b vdd vss
xbuf pd pdin vdd vss sg13g2_buf_1
xinv reset_b pd vdd vss sg13g2_inv_1
.ends tintune_pd_driver

* divide-by-two into the divider, held in reset while pd is high
.subckt tintune_divider clk reset_b vdd vss
xff q qn clk qn reset_b vdd vss sg13g2_dfrbp_1
xcwire clk vss cparasitic c=10f
.ends tintune_divider

* Tintune with its input network, power-down driver and divider load
* The IP alone runs from vdd, so that i(vdd) is its own supply current.
.subckt tintune_testbed src pdin clk pd vdd vbench vss
xsource src vin vss tintune_vin_source
xdriver pdin pd reset_b vbench vss tintune_pd_driver
xdut vdd vss vin pd clk tintune
xdivider clk reset_b vbench vss tintune_divider
.ends tintune_testbed
