* sweep: Tintune tuning curve, eleven even steps plus 0.1 V and VDD - 0.2 V
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include design/tintune.sp

* levels in ascending order, each held 130 ns from 100 ns on
.param span={vdd-0.2}
.param l0=0.05 l1=0.1 l2={0.05+0.1*span} l3={0.05+0.2*span} l4={0.05+0.3*span}
.param l5={0.05+0.4*span} l6={0.05+0.5*span} l7={0.05+0.6*span} l8={0.05+0.7*span}
.param l9={0.05+0.8*span} l10={0.05+0.9*span} l11={vdd-0.2} l12={vdd-0.15}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 pwl(0 {l0} 230n {l0} 231n {l1} 360n {l1} 361n {l2} 490n {l2} 491n {l3} 620n {l3}
+ 621n {l4} 750n {l4} 751n {l5} 880n {l5} 881n {l6} 1010n {l6} 1011n {l7} 1140n {l7} 1141n {l8}
+ 1270n {l8} 1271n {l9} 1400n {l9} 1401n {l10} 1530n {l10} 1531n {l11} 1660n {l11} 1661n {l12})
vpdin pdin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xbed src pdin clk pd vdd vbench 0 tintune_testbed

.control
tran 50p 1.79u
write sweep.raw v(clk)
rusage time
.endc
.end
