* agreement: reference and converter into the ring's input device, DC sweep of VIN, and the device alone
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

* a second copy, driven alone, for its voltage against its current
iforce 0 forced 0
vforced forced device 0
xforced device device 0 0 sg13_lv_nmos w=3u l=0.36u ng=2

.control
op
let top = v(vdd)
dc vin 0 $&top 5m
let vin = v(vin)
let ioff = i(vreference)
let iconv = i(vconverter)
settype current ioff iconv
* R1 is two rppd segments and R3 three of the same size, so each leg's drop per segment stands for
* its current
let leg1 = (v(xconverter.n1) - v(xconverter.s1)) / 2
let leg3 = (v(xconverter.n3) - v(xconverter.s3)) / 3
write converter.raw vin ioff iconv leg1 leg3
dc iforce 0.2u 100u 0.1u
let idevice = i(vforced)
settype current idevice
write diode.raw idevice v(device)
rusage time
.endc
.end
