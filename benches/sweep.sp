* sweep: Tintune tuning curve, eleven even steps plus 0.1 V and VDD - 0.2 V
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/fixture.sp
.include design/tintune.sp

* Levels in ascending order from 100 ns on. Each is held for 20 ns, after which the source network
* and the bias lines are within 0.1 % at tt, plus six cycles at a lower bound of the extracted ss_cold
* curve (65.9 MHz at 0.05 V and 278.1 MHz at 0.99 V, no step gain under 167 or over 291 MHz/V).
.param span={vdd-0.2}
.param l0=0.05 l1=0.1 l2={0.05+0.1*span} l3={0.05+0.2*span} l4={0.05+0.3*span}
.param l5={0.05+0.4*span} l6={0.05+0.5*span} l7={0.05+0.6*span} l8={0.05+0.7*span}
.param l9={0.05+0.8*span} l10={0.05+0.9*span} l11={vdd-0.2} l12={vdd-0.15}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vsrc src 0 pwl(0 {l0} 215n {l0} 216n {l1} 320n {l1} 321n {l2} 415n {l2} 416n {l3} 500n {l3}
+ 501n {l4} 575n {l4} 576n {l5} 645n {l5} 646n {l6} 710n {l6} 711n {l7} 770n {l7} 771n {l8}
+ 825n {l8} 826n {l9} 875n {l9} 876n {l10} 920n {l10} 921n {l11} 965n {l11} 966n {l12})
vpdin pdin 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xbed src pdin clk pd vdd vbench 0 tintune_testbed

.control
tran 50p 1.01u 0 $&maxstep
write sweep.raw v(clk) v(src) i(vdd)
rusage time
.endc
.end
