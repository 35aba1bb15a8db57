raw file format check with behavioural sources
* Used by tests/test_measure.py to see the names and layout that ngspice itself writes.
vdd vdd 0 1.2
bclk clk 0 v=0.6+0.6*sin(2*3.14159265358979*100e6*time)
bload vdd 0 i=1e-4*(1+v(clk))
vload ref load 0
rref vdd ref 100k
rl load 0 100k
.control
tran 50p 200n
let kick = v(clk) - 0.6
let iload = -i(vdd)
write bin/main.raw v(clk) vdd#branch iload
write bin/startup.raw vload#branch kick
set filetype=ascii
write asc/main.raw v(clk) i(vdd) iload
write asc/startup.raw i(vload) kick
.endc
.end
