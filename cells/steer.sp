* ----------------------------------------------------------------------------
* steer.sp  thin-oxide steering and sign line drivers
* ----------------------------------------------------------------------------

*==============================================================================
* Steering pair
*==============================================================================
* Each line is one inverter from the opposite pin, so both lines of a pair
* switch together. A pair of NAND gates that waits for the partner line made
* the switches overlap, but took three times the 60 ps at slow_cold.
.subckt steer_cell a ab y yb vdig vss wp=16u wn=8u

xpy  y   ab vdig vdig sg13_lv_pmos w={wp} l=0.13u as={0.34u*wp} ad={0.34u*wp} ps={2*wp+0.68u} pd={2*wp+0.68u}
xny  y   ab vss  vss  sg13_lv_nmos w={wn} l=0.13u as={0.34u*wn} ad={0.34u*wn} ps={2*wn+0.68u} pd={2*wn+0.68u}
xpb  yb  a  vdig vdig sg13_lv_pmos w={wp} l=0.13u as={0.34u*wp} ad={0.34u*wp} ps={2*wp+0.68u} pd={2*wp+0.68u}
xnb  yb  a  vss  vss  sg13_lv_nmos w={wn} l=0.13u as={0.34u*wn} ad={0.34u*wn} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends steer_cell

*==============================================================================
* Sign pair
*==============================================================================
* The sign drivers in vmcore are PMOS, so a falling line turns on its own
* base's pull-up and the other base's pull-down, and a rising line releases
* both. This is the steering pair with the NMOS as the stronger side, so the
* falling line leads and both bases move before the rising line lets go.
.subckt steer_sign s sb y yb vdig vss
xcell s sb y yb vdig vss steer_cell wp=16u wn=20u
.ends steer_sign

*==============================================================================
* Drivers of both paths
*==============================================================================
.subckt steer si sq ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8 cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8
+ sib sqb ci0b ci1b ci2b ci3b ci4b ci5b ci6b ci7b ci8b cq0b cq1b cq2b cq3b cq4b cq5b cq6b cq7b cq8b
+ ysi ysib ysq ysqb
+ wi0 wi0b wi1 wi1b wi2 wi2b wi3 wi3b wi4 wi4b wi5 wi5b wi6 wi6b wi7 wi7b wi8 wi8b
+ wq0 wq0b wq1 wq1b wq2 wq2b wq3 wq3b wq4 wq4b wq5 wq5b wq6 wq6b wq7 wq7b wq8 wq8b
+ vdig vss

* signs
xsi  si  sib ysi ysib vdig vss steer_sign
xsq  sq  sqb ysq ysqb vdig vss steer_sign

* I cells
xi0  ci0 ci0b wi0 wi0b vdig vss steer_cell
xi1  ci1 ci1b wi1 wi1b vdig vss steer_cell
xi2  ci2 ci2b wi2 wi2b vdig vss steer_cell
xi3  ci3 ci3b wi3 wi3b vdig vss steer_cell
xi4  ci4 ci4b wi4 wi4b vdig vss steer_cell
xi5  ci5 ci5b wi5 wi5b vdig vss steer_cell
xi6  ci6 ci6b wi6 wi6b vdig vss steer_cell
xi7  ci7 ci7b wi7 wi7b vdig vss steer_cell wp=12u wn=6u
xi8  ci8 ci8b wi8 wi8b vdig vss steer_cell wp=12u wn=6u

* Q cells
xq0  cq0 cq0b wq0 wq0b vdig vss steer_cell
xq1  cq1 cq1b wq1 wq1b vdig vss steer_cell
xq2  cq2 cq2b wq2 wq2b vdig vss steer_cell
xq3  cq3 cq3b wq3 wq3b vdig vss steer_cell
xq4  cq4 cq4b wq4 wq4b vdig vss steer_cell
xq5  cq5 cq5b wq5 wq5b vdig vss steer_cell
xq6  cq6 cq6b wq6 wq6b vdig vss steer_cell
xq7  cq7 cq7b wq7 wq7b vdig vss steer_cell wp=12u wn=6u
xq8  cq8 cq8b wq8 wq8b vdig vss steer_cell wp=12u wn=6u
.ends steer
