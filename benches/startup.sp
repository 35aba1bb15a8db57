Tintune reference start-up bench

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply: 100 ns ramp, off, 10 us ramp
vdd vdd 0 pwl(0 0 100n {vdd} 2.1u {vdd} 2.2u 0 2.7u 0 12.7u {vdd})

* power-down from 14.7 us to 15.2 us
vpdin pdin 0 pwl(0 0 14.7u 0 14.7001u {vdd} 15.2u {vdd} 15.2001u 0)
xpd pd pdin vdd 0 sg13g2_buf_1

xref vdd 0 pd ioff tintune_reference

* ring input device
vload ioff load 0
xload load load 0 0 sg13_lv_nmos w=3u l=0.36u ng=2

* XMSU copy at 10 nA x W/L
icopy 0 copy 11.54n
xcopy copy copy 0 0 sg13_lv_nmos w=0.15u l=0.13u

.tran 20n 16.2u

.control
run

* XMSU has its source on vss, so its gate drive is v(sense) less the copy's threshold
let kick = v(xref.sense) - v(copy)

meas tran iref_fast_ramp find i(vload) at=2.05u
meas tran iref_slow_ramp find i(vload) at=14.65u
meas tran iref_wake find i(vload) at=16.15u

write startup.raw i(vload) kick
rusage time
.endc

.end
