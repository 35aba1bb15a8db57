* agreement: reference and converter into the ring's input device, DC sweep of VIN
.param vin_step=5m

vsup vdd 0 {vdd}
vpd pd 0 0
vin vin 0 0
xreference vdd 0 pd ioff tintune_reference
xconverter vdd 0 vin pd iconv tintune_converter

* ring input device, copied on the bench side
vreference ioff ictl 0
vconverter iconv ictl 0
xload ictl ictl 0 0 sg13_lv_nmos w=3u l=0.36u ng=2

.control
op
let top = v(vdd)
dc vin 0 $&top 5m
let vin = v(vin)
let ioff = i(vreference)
let iconv = i(vconverter)
settype current ioff iconv
let v1 = v(xconverter.n1)
let v3 = v(xconverter.n3)
write converter.raw vin ioff iconv v1 v3 v(ictl)
rusage time
.endc
.end
