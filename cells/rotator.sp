* ----------------------------------------------------------------------------
* rotator.sp  clock phase rotator, top level
* ----------------------------------------------------------------------------

.subckt rotator clk_in_p clk_in_n clk_out_p clk_out_n si sq ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8 cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8
+ sib sqb ci0b ci1b ci2b ci3b ci4b ci5b ci6b ci7b ci8b cq0b cq1b cq2b cq3b cq4b cq5b cq6b cq7b cq8b
+ t0 t1 t2 t3 band iref vdig vcc vss

* signal path
xclkbuf  clk_in_p clk_in_n fin_p fin_n bandh bandhb vbn vcc vss clkbuf
xpaf     fin_p fin_n ip in qp qn vpaf t0 t0b t1 t1b t2 t2b t3 t3b vcc vss paf
xvmcore  ip in qp qn sum_p sum_n ysi ysib ysq ysqb
+ wi0 wi0b wi1 wi1b wi2 wi2b wi3 wi3b wi4 wi4b wi5 wi5b wi6 wi6b wi7 wi7b wi8 wi8b
+ wq0 wq0b wq1 wq1b wq2 wq2b wq3 wq3b wq4 wq4b wq5 wq5b wq6 wq6b wq7 wq7b wq8 wq8b
+ vgdac vsgn vka vcc vss vmcore
xlimiter sum_p sum_n clk_out_p clk_out_n bandh bandhb vbn vlim vcc vss limiter
xbias    iref vbn vpaf vlim vgdac vsgn vka vcc vss bias

* code path
xsteer   si sq ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8 cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8
+ sib sqb ci0b ci1b ci2b ci3b ci4b ci5b ci6b ci7b ci8b cq0b cq1b cq2b cq3b cq4b cq5b cq6b cq7b cq8b
+ ysi ysib ysq ysqb
+ wi0 wi0b wi1 wi1b wi2 wi2b wi3 wi3b wi4 wi4b wi5 wi5b wi6 wi6b wi7 wi7b wi8 wi8b
+ wq0 wq0b wq1 wq1b wq2 wq2b wq3 wq3b wq4 wq4b wq5 wq5b wq6 wq6b wq7 wq7b wq8 wq8b
+ vdig vss steer

* trim drivers and band level shifter
xbit_t0  t0   t0b   vdig vss trimbit
xbit_t1  t1   t1b   vdig vss trimbit
xbit_t2  t2   t2b   vdig vss trimbit
xbit_t3  t3   t3b   vdig vss trimbit
xls_band band bandh bandhb vdig vcc vss lshift

* wire loads of the bias and logic nets (estimates); signal nets carry
* theirs inside the blocks
xw_vbn    vbn    vss cparasitic c=20f
xw_vpaf   vpaf   vss cparasitic c=15f
xw_vlim   vlim   vss cparasitic c=10f
xw_vgdac  vgdac  vss cparasitic c=20f
xw_vsgn   vsgn   vss cparasitic c=10f
xw_vka    vka    vss cparasitic c=10f
xw_bandh  bandh  vss cparasitic c=10f
xw_bandhb bandhb vss cparasitic c=10f
xw_t0    t0    vss cparasitic c=6f
xw_t0b   t0b   vss cparasitic c=6f
xw_t1    t1    vss cparasitic c=6f
xw_t1b   t1b   vss cparasitic c=6f
xw_t2    t2    vss cparasitic c=6f
xw_t2b   t2b   vss cparasitic c=6f
xw_t3    t3    vss cparasitic c=6f
xw_t3b   t3b   vss cparasitic c=6f

* steering lines, steer to the switch array beside the core
xw_ysi   ysi   vss cparasitic c=20f
xw_ysib  ysib  vss cparasitic c=20f
xw_ysq   ysq   vss cparasitic c=20f
xw_ysqb  ysqb  vss cparasitic c=20f
xw_wi0   wi0   vss cparasitic c=20f
xw_wi0b  wi0b  vss cparasitic c=20f
xw_wi1   wi1   vss cparasitic c=20f
xw_wi1b  wi1b  vss cparasitic c=20f
xw_wi2   wi2   vss cparasitic c=20f
xw_wi2b  wi2b  vss cparasitic c=20f
xw_wi3   wi3   vss cparasitic c=20f
xw_wi3b  wi3b  vss cparasitic c=20f
xw_wi4   wi4   vss cparasitic c=20f
xw_wi4b  wi4b  vss cparasitic c=20f
xw_wi5   wi5   vss cparasitic c=20f
xw_wi5b  wi5b  vss cparasitic c=20f
xw_wi6   wi6   vss cparasitic c=20f
xw_wi6b  wi6b  vss cparasitic c=20f
xw_wi7   wi7   vss cparasitic c=20f
xw_wi7b  wi7b  vss cparasitic c=20f
xw_wi8   wi8   vss cparasitic c=20f
xw_wi8b  wi8b  vss cparasitic c=20f
xw_wq0   wq0   vss cparasitic c=20f
xw_wq0b  wq0b  vss cparasitic c=20f
xw_wq1   wq1   vss cparasitic c=20f
xw_wq1b  wq1b  vss cparasitic c=20f
xw_wq2   wq2   vss cparasitic c=20f
xw_wq2b  wq2b  vss cparasitic c=20f
xw_wq3   wq3   vss cparasitic c=20f
xw_wq3b  wq3b  vss cparasitic c=20f
xw_wq4   wq4   vss cparasitic c=20f
xw_wq4b  wq4b  vss cparasitic c=20f
xw_wq5   wq5   vss cparasitic c=20f
xw_wq5b  wq5b  vss cparasitic c=20f
xw_wq6   wq6   vss cparasitic c=20f
xw_wq6b  wq6b  vss cparasitic c=20f
xw_wq7   wq7   vss cparasitic c=20f
xw_wq7b  wq7b  vss cparasitic c=20f
xw_wq8   wq8   vss cparasitic c=20f
xw_wq8b  wq8b  vss cparasitic c=20f
.ends rotator
