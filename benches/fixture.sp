* Tintune bench fixture: input network, power-down driver and divider load

* Largest internal time step of every transient that measures a frequency. The ring's frequency
* falls as the step grows, and 12.5 ps is the largest step that reads within 0.1 % of a run at half
* of it (main bench, extracted core, VIN = 0.6 V and VDD - 0.15 V at tt and ff_hot). At 25 ps the
* top at ff_hot reads 0.27 % low.
.param maxstep=12.5p
.csparam maxstep={maxstep}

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
