* Eleven even inputs from 0.05 V to VDD - 0.15 V from 100 ns on, held as in the sweep bench: 20 ns of
* settling plus six cycles at a lower bound of the extracted ss_cold curve. The holds are listed again
* in tintune_model/agreement.py.
.param step={(vdd-0.2)/10}
vsrc src 0 pwl(0 0.05 215n 0.05 216n {0.05+step} 310n {0.05+step} 311n {0.05+2*step}
+ 395n {0.05+2*step} 396n {0.05+3*step} 470n {0.05+3*step} 471n {0.05+4*step}
+ 540n {0.05+4*step} 541n {0.05+5*step} 605n {0.05+5*step} 606n {0.05+6*step}
+ 665n {0.05+6*step} 666n {0.05+7*step} 720n {0.05+7*step} 721n {0.05+8*step}
+ 770n {0.05+8*step} 771n {0.05+9*step} 815n {0.05+9*step} 816n {vdd-0.15})
