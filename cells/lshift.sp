* ----------------------------------------------------------------------------
* lshift.sp  static 1.2 V to 2.5 V level shifter
* ----------------------------------------------------------------------------
.subckt lshift a y yb vdig vcc vss

* input inverter
xpi  ab a vdig vdig sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni  ab a vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cross-coupled stage
* Each side must win against the PMOS with only vdig on its gate, at -20 C
* and the slow corner.
xn1  n1 a  vss vss sg13_hv_nmos w=12u  l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xn2  n2 ab vss vss sg13_hv_nmos w=12u  l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xp1  n1 n2 vcc vcc sg13_hv_pmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2  n2 n1 vcc vcc sg13_hv_pmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output buffers
* Three inversions from the node that falls first, so each output turns on
* early and off late. Both steering switches then overlap instead of leaving
* the unit source open.
xpy1 y1 n1 vcc vcc sg13_hv_pmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xny1 y1 n1 vss vss sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpy2 y2 y1 vcc vcc sg13_hv_pmos w=5u   l=0.45u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xny2 y2 y1 vss vss sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xpy3 y  y2 vcc vcc sg13_hv_pmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u  $ 40 fF in under 200 ps
xny3 y  y2 vss vss sg13_hv_nmos w=5u   l=0.45u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u

xpb1 b1 n2 vcc vcc sg13_hv_pmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb1 b1 n2 vss vss sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb2 b2 b1 vcc vcc sg13_hv_pmos w=5u   l=0.45u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xnb2 b2 b1 vss vss sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xpb3 yb b2 vcc vcc sg13_hv_pmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xnb3 yb b2 vss vss sg13_hv_nmos w=5u   l=0.45u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u

* wire load estimates
cwa  a  vss 1f
cwab ab vss 1f
cwn1 n1 vss 1f
cwn2 n2 vss 1f
cwy1 y1 vss 0.5f
cwy2 y2 vss 0.5f
cwb1 b1 vss 0.5f
cwb2 b2 vss 0.5f
.ends lshift
