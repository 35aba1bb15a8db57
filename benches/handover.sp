* handover: converter alone into the ring input device, DC sweep of VIN
.param vin_step=5m

vsup vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vin vin 0 0
xconv vdd vss vin pd iconv tintune_converter

* ring input device, copied on the bench side
vmeter iconv load 0
xload load load vss vss sg13_lv_nmos w=3u l=0.36u ng=2

.control
op
let top = v(vdd)
dc vin -0.5 $&top 5m
let vin = v(vin)
let v1 = v(xconv.n1)
let v3 = v(xconv.n3)
let iconv = i(vmeter)
settype current iconv
write handover.raw vin v1 v3 iconv
rusage time
.endc
.end
