* top: the drawn macro at VIN = VDD - 0.15 V, one mismatch sample a run, started with pd low
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include design/tintune.sp

* VIN sits headroom below the supply (headroom=0 puts it on the rail)
.param headroom=0.15
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 {vdd-headroom}
vpdin pdin 0 0
xbed src pdin clk pd vdd vbench 0 tintune_testbed

* The run starts from the operating point with pd low, so the bias is settled at t = 0 and the
* 35 ns to 40 ns wake of a pd release at the ss_cold top is never simulated. The ring's output is
* held low for the operating point and starts at once.
.ic v(xbed.xdut.ring)=0

* The operating point with pd low ends in NaN in some mismatch samples (2 of 30 at ss_cold), and
* a 1 TOhm shunt on every node lets all of them converge. It adds about 1 pA to any node.
.option rshunt=1e12

* Times in cycles of the slowest of the 30 samples at ss_cold (392 MHz, 2.55 ns)
* The first cycle runs up to 1 % fast after the kick, and the second is settled. The window opens
* at 5 ns, after two cycles, and ends at 25 ns after seven more. A sample at the 250 MHz limit
* still gives four whole cycles there, so it fails on its figure and not on a short window.
* The step stays at the fixture's 12.5 ps. At 25 ps the run costs a third less, but the ss_cold
* top reads 0.096 % under 6.25 ps, at the edge of the 0.1 % that every frequency is held to.
.control
tran 50p 25n 0 $&maxstep
write top.raw v(clk)
rusage time
.endc
.end
