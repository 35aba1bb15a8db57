* loop record: the fitted model in a charge-pump loop with a behavioural PFD and divider
* the model card tintune_fit comes from tintune_model/records.py, the loop values as .param lines
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} {release} {vdd} {release+0.1n} 0)
vref ref 0 pulse(0 {vdd} 5n 50p 50p {0.5/fref-50p} {1/fref})
nvco vdd 0 vctl pd clk tintune_fit
cclk clk 0 10f

* analog to digital at VDD/2
aadc [ref clk pd] [dref dclk dpd] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* divider
adiv dclk ddiv divider
.model divider d_fdiv(div_factor={ratio} high_cycles=2 i_count=0 rise_delay=1p fall_delay=1p)

* three-state PFD, held in reset while pd is high
apull one pullup
.model pullup d_pullup
aup one dref null dreset up null dff
adn one ddiv null dreset dn null dff
.model dff d_dff(clk_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
aboth [up dn] both and
aclear [both dpd] dreset or
.model or d_or(rise_delay=10p fall_delay=10p)

* The AND's 100 ps rise sets the shortest UP and DN pulse, so a small phase error still pumps.
.model and d_and(rise_delay=100p fall_delay=10p)

* digital to analog for the pump and the measurement
adac [up dn dref ddiv] [upa dna refa diva] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* ideal charge pump, icp per volt of UP less DN
gcp 0 vctl upa dna {icp}

* loop filter
cp2 vctl 0 {c2}
rz vctl mid {r}
cp1 mid 0 {c1}
.ic v(vctl)={vstart} v(mid)={vstart}

.tran 50p {stop}

.control
set num_threads=1
run
write loop.raw v(vctl) v(refa) v(diva)
rusage time
.endc
.end
