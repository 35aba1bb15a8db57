* Tintune five-stage current-starved ring oscillator

.subckt tintune_ring vdd vss pd ictl out

* local pd_b
xpdn pd_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ drives switch gates only
xpdp pd_b pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    $ balanced with xpdn

* bias from the control current
xdiode ictl ictl vss vss sg13_lv_nmos w=3u l=0.36u ng=2  $ unit NMOS, ictl 0.46 V at 60 uA ff_hot and 0.54 V at 40 uA ss_cold
xcopy copy ictl vss vss sg13_lv_nmos w=6u l=0.36u ng=4   $ 2:1 copy into the PMOS diode, so pbias follows ictl twice as fast at the wake
xcopysw pbias pd_b copy vss sg13_lv_nmos w=4u l=0.13u ng=4  $ off switch stacked on the copy, under 0.1 V drop at 80 uA ss_cold
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=12u l=0.36u ng=4  $ two units at twice the current, Vsg 0.45 V to 0.70 V over 2 to 60 uA a unit at ss_cold
xictloff ictl pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1     $ minimum, ictl to vss in power-down
xpbiasoff pbias pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, pbias to vdd in power-down
xcopyoff copy pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1     $ minimum, keeps the stacked node from floating

* pbias kick at the release
xpkick pkick pd pbias vdd sg13_lv_pmos w=0.3u l=0.13u ng=1      $ PMOS pass, so the share follows vdd
xpkickoff pkick pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1    $ pkick held at vss in power-down
xpkickcap vdd pkick vdd vdd sg13_lv_pmos w=3u l=2u ng=1         $ shares about a quarter of vdd off pbias, short of its working level at ff_hot and VIN = 0.05 V

* Every ring node is clamped to its resting rail in power-down, and so is every inner node behind
* an off device. Left floating, the inner nodes are kicked past the rails when the bias lines switch,
* and the first edge after wake would then depend on how long pd was high.

* stage 1, starved NOR on pd
xtop1 top1 pbias vdd vdd sg13_lv_pmos w=6u l=0.36u ng=2     $ unit PMOS, 1:1 with xpdiode
xup1 ring1 ring5 middle1 vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ as wide as xdown1, because a wider PMOS switch cost more frequency than it saved in pushing
xgate1 middle1 pd top1 vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ NOR series device, above xup1 to keep its drain off ring1
xdown1 ring1 ring5 bottom1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fully on at ss, 0 C, so the starving device and not the switch sets the edge and the supply pushing stays under 1 %/%
xbottom1 bottom1 ictl vss vss sg13_lv_nmos w=3u l=0.36u ng=2 $ unit NMOS, 1:1 with xdiode
xclamp1 ring1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, NOR pull-down and clamp low
xholdtop1 top1 pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum, inner nodes held like the outputs
xholdmiddle1 middle1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xholdbottom1 bottom1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* stage 2
xtop2 top2 pbias vdd vdd sg13_lv_pmos w=6u l=0.36u ng=2
xup2 ring2 ring1 top2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdown2 ring2 ring1 bottom2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xbottom2 bottom2 ictl vss vss sg13_lv_nmos w=3u l=0.36u ng=2
xclamp2 ring2 pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, clamp high
xholdbottom2 bottom2 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* stage 3, tapped as out
xtop3 top3 pbias vdd vdd sg13_lv_pmos w=6u l=0.36u ng=2
xup3 out ring2 top3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdown3 out ring2 bottom3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xbottom3 bottom3 ictl vss vss sg13_lv_nmos w=3u l=0.36u ng=2
xclamp3 out pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1    $ minimum, clamp low
xholdtop3 top3 pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* stage 4
xtop4 top4 pbias vdd vdd sg13_lv_pmos w=6u l=0.36u ng=2
xup4 ring4 out top4 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdown4 ring4 out bottom4 vss sg13_lv_nmos w=2u l=0.13u ng=1
xbottom4 bottom4 ictl vss vss sg13_lv_nmos w=3u l=0.36u ng=2
xclamp4 ring4 pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xholdbottom4 bottom4 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* stage 5
xtop5 top5 pbias vdd vdd sg13_lv_pmos w=6u l=0.36u ng=2
xup5 ring5 ring4 top5 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdown5 ring5 ring4 bottom5 vss sg13_lv_nmos w=2u l=0.13u ng=1
xbottom5 bottom5 ictl vss vss sg13_lv_nmos w=3u l=0.36u ng=2
xclamp5 ring5 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xholdtop5 top5 pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends tintune_ring
