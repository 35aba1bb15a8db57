* sweep: Tintune tuning curve, eleven even steps plus 0.1 V and VDD - 0.2 V
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include design/tintune_core.sp
.include design/tintune.sp

* levels in ascending order, each held 110 ns from 100 ns on
.param span={vdd-0.2}
.param l0=0.05 l1=0.1 l2={0.05+0.1*span} l3={0.05+0.2*span} l4={0.05+0.3*span}
.param l5={0.05+0.4*span} l6={0.05+0.5*span} l7={0.05+0.6*span} l8={0.05+0.7*span}
.param l9={0.05+0.8*span} l10={0.05+0.9*span} l11={vdd-0.2} l12={vdd-0.15}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 pwl(0 {l0} 210n {l0} 211n {l1} 320n {l1} 321n {l2} 430n {l2} 431n {l3} 540n {l3}
+ 541n {l4} 650n {l4} 651n {l5} 760n {l5} 761n {l6} 870n {l6} 871n {l7} 980n {l7} 981n {l8}
+ 1090n {l8} 1091n {l9} 1200n {l9} 1201n {l10} 1310n {l10} 1311n {l11} 1420n {l11} 1421n {l12})
vpdin pdin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xbed src pdin clk pd vdd vbench 0 tintune_testbed

.control
tran 50p 1.55u
write sweep.raw v(clk)
.endc
.end
