* sweep: Tintune tuning curve, eleven even steps plus 0.1 V and VDD - 0.2 V
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include design/tintune_core.sp
.include design/tintune.sp

* levels in ascending order, each held 220 ns from 100 ns on
.param span={vdd-0.2}
.param l0=0.05 l1=0.1 l2={0.05+0.1*span} l3={0.05+0.2*span} l4={0.05+0.3*span}
.param l5={0.05+0.4*span} l6={0.05+0.5*span} l7={0.05+0.6*span} l8={0.05+0.7*span}
.param l9={0.05+0.8*span} l10={0.05+0.9*span} l11={vdd-0.2} l12={vdd-0.15}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 pwl(0 {l0} 320n {l0} 321n {l1} 540n {l1} 541n {l2} 760n {l2} 761n {l3}
+ 980n {l3} 981n {l4} 1200n {l4} 1201n {l5} 1420n {l5} 1421n {l6} 1640n {l6} 1641n {l7}
+ 1860n {l7} 1861n {l8} 2080n {l8} 2081n {l9} 2300n {l9} 2301n {l10} 2520n {l10} 2521n {l11}
+ 2740n {l11} 2741n {l12})
vpdin pdin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xbed src pdin clk pd vdd vbench 0 tintune_testbed

.control
tran 50p 3u
write sweep.raw v(clk)
.endc
.end
