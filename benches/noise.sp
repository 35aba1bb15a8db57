* noise: converter, reference and ring bias at VIN = 0.6 V, noise of the starving currents
.include benches/fixture.sp
.include design/tintune_reference.sp
.include design/tintune_converter.sp

* Ring bias as in design/tintune_ring.sp, with the five starving NMOS and five starving PMOS of
* the stages. The running ring has no stable operating point to linearise, so its switching
* devices are left out and every starving drain is held through a meter at VDD/2, where a ring
* node crosses the threshold of the next stage.
.subckt tintune_ring_bias vdd vss pd ictl hold
xpdn pd_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpdp pd_b pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xdiode diode ictl vss vss sg13_lv_nmos w=3u l=0.36u ng=2
vdiode ictl diode 0 $ reads the control current inside the diode connection
xcopy copy ictl vss vss sg13_lv_nmos w=6u l=0.36u ng=4
xcopysw pbias pd_b copy vss sg13_lv_nmos w=4u l=0.13u ng=4
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=12u l=0.36u ng=4
xictloff ictl pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpbiasoff pbias pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xcopyoff copy pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpkick pkick pd pbias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpkickoff pkick pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpkickcap vdd pkick vdd vdd sg13_lv_pmos w=3u l=2u ng=1

* starving devices
xbottom1 bottom1 ictl vss vss sg13_lv_nmos w=3u l=0.36u ng=2
xbottom2 bottom2 ictl vss vss sg13_lv_nmos w=3u l=0.36u ng=2
xbottom3 bottom3 ictl vss vss sg13_lv_nmos w=3u l=0.36u ng=2
xbottom4 bottom4 ictl vss vss sg13_lv_nmos w=3u l=0.36u ng=2
xbottom5 bottom5 ictl vss vss sg13_lv_nmos w=3u l=0.36u ng=2
xtop1 top1 pbias vdd vdd sg13_lv_pmos w=6u l=0.36u ng=2
xtop2 top2 pbias vdd vdd sg13_lv_pmos w=6u l=0.36u ng=2
xtop3 top3 pbias vdd vdd sg13_lv_pmos w=6u l=0.36u ng=2
xtop4 top4 pbias vdd vdd sg13_lv_pmos w=6u l=0.36u ng=2
xtop5 top5 pbias vdd vdd sg13_lv_pmos w=6u l=0.36u ng=2

* drain meters, each current positive in the direction that charges its ring node
vbottom1 hold bottom1 0
vbottom2 hold bottom2 0
vbottom3 hold bottom3 0
vbottom4 hold bottom4 0
vbottom5 hold bottom5 0
vtop1 top1 hold 0
vtop2 top2 hold 0
vtop3 top3 hold 0
vtop4 top4 hold 0
vtop5 top5 hold 0

* read-outs, 1 V per A
* The behavioural sources are noiseless and only copy the meter currents, so each .noise output
* below is the noise current of one starving device or of a mean of them.
bctl ctl vss v = i(vdiode)
bn1 n1 vss v = i(vbottom1)
bp1 p1 vss v = i(vtop1)
bn5 n5 vss v = (i(vbottom1) + i(vbottom2) + i(vbottom3) + i(vbottom4) + i(vbottom5)) / 5
bp5 p5 vss v = (i(vtop1) + i(vtop2) + i(vtop3) + i(vtop4) + i(vtop5)) / 5
bmean mean vss v = (v(n5) + v(p5)) / 2
.ends tintune_ring_bias

* ngspice runs no .noise under KLU, its default solver in this build, so Sparse is chosen.
.option sparse

vdd vdd 0 {vdd}
vpd pd 0 0
vhold hold 0 {vdd/2}
vsrc src 0 dc 0.6 ac 1
xsource src vin 0 tintune_vin_source
xreference vdd 0 pd ictl tintune_reference
xconverter vdd 0 vin pd ictl tintune_converter
xbias vdd 0 pd ictl hold tintune_ring_bias

.control
* control current and mean starving current at VIN = 0.6 V
dc vsrc 0.6 0.6 0.01
let ictl = v(xbias.ctl)
let mean = v(xbias.mean)
settype current ictl mean
write noise_dc.raw ictl mean

* noise spectra, 1 kHz to 1 GHz at 20 points a decade
* Each noise command makes two plots (spectrum, then integral), so the spectra are noise1,
* noise3, noise5, noise7 and noise9.
noise v(xbias.n1) vsrc dec 20 1k 1g
noise v(xbias.p1) vsrc dec 20 1k 1g
noise v(xbias.n5) vsrc dec 20 1k 1g
noise v(xbias.p5) vsrc dec 20 1k 1g
noise v(xbias.mean) vsrc dec 20 1k 1g 1

* contributions of every device to the mean, kept because of the summary count 1 above
setplot noise9
write noise_contributions.raw

setplot noise1
let n1 = onoise_spectrum
let p1 = noise3.onoise_spectrum
let n5 = noise5.onoise_spectrum
let p5 = noise7.onoise_spectrum
let mean = noise9.onoise_spectrum
write noise_spectra.raw n1 p1 n5 p5 mean
rusage time
.endc
.end
