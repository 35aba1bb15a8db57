* Tintune output buffer into the divider

.subckt tintune_buffer vdd vss pd in out

* local pd_b
xpdn pd_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ drives two gates only
xpdp pd_b pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    $ balanced with xpdn

* gated first stage, NAND with pd_b
xupin nand in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        $ about one ring-stage gate load on in
xuppd nand pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1      $ holds nand high in power-down only
xdownin nand in stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1    $ doubled for the series stack, threshold near VDD/2
xdownpd stack pd_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ at the ground end, so stack is discharged before the first edge

* output inverter, out low in power-down
xupout out nand vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2       $ fanout about 3 into 13 fF of divider and wire
xdownout out nand vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ half of xupout for equal edges
.ends tintune_buffer
