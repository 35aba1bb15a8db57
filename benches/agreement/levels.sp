* eleven even inputs from 0.05 V to VDD - 0.15 V, each held 150 ns from 150 ns on
.param step={(vdd-0.2)/10}
vsrc src 0 pwl(0 0.05 300n 0.05 301n {0.05+step} 450n {0.05+step} 451n {0.05+2*step}
+ 600n {0.05+2*step} 601n {0.05+3*step} 750n {0.05+3*step} 751n {0.05+4*step}
+ 900n {0.05+4*step} 901n {0.05+5*step} 1050n {0.05+5*step} 1051n {0.05+6*step}
+ 1200n {0.05+6*step} 1201n {0.05+7*step} 1350n {0.05+7*step} 1351n {0.05+8*step}
+ 1500n {0.05+8*step} 1501n {0.05+9*step} 1650n {0.05+9*step} 1651n {vdd-0.15})
