* ----------------------------------------------------------------------------
* lshift.sp  static 1.2 V to 2.5 V level shifter
* ----------------------------------------------------------------------------
.subckt lshift a y yb vdig vcc vss

* input inverter
xpi  ab a  vdig vdig sg13_lv_pmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xni  ab a  vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cross-coupled stage
* The outputs are taken straight from the latch. These pins hold still in
* every run, so no buffer is spent on speed. Each pull-down must still win
* against its PMOS with only vdig on its gate at -20 C and the slow corner.
xn1  yb a  vss vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xn2  y  ab vss vss sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xp1  yb y  vcc vcc sg13_hv_pmos w=2u  l=0.45u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xp2  y  yb vcc vcc sg13_hv_pmos w=2u  l=0.45u as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* wire load estimates
xcwa  a  vss cparasitic c=1f
xcwab ab vss cparasitic c=1f
.ends lshift
