* ----------------------------------------------------------------------------
* rotator.sp  clock phase rotator, top level
* ----------------------------------------------------------------------------

.subckt rotator clk_in_p clk_in_n clk_out_p clk_out_n si sq ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8 cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8
+ sib sqb ci0b ci1b ci2b ci3b ci4b ci5b ci6b ci7b ci8b cq0b cq1b cq2b cq3b cq4b cq5b cq6b cq7b cq8b
+ t0 t1 t2 t3 band iref vdig vcc vss

* signal path
xclkbuf  clk_in_p clk_in_n fin_p fin_n bandh bandhb vbn vcc vss clkbuf
xpaf     fin_p fin_n ip in qp qn vpaf th0 th0b th1 th1b th2 th2b th3 th3b vcc vss paf
xvmcore  ip in qp qn sum_p sum_n si sib sq sqb
+ ci0 ci0b ci1 ci1b ci2 ci2b ci3 ci3b ci4 ci4b ci5 ci5b ci6 ci6b ci7 ci7b ci8 ci8b
+ cq0 cq0b cq1 cq1b cq2 cq2b cq3 cq3b cq4 cq4b cq5 cq5b cq6 cq6b cq7 cq7b cq8 cq8b
+ vgdac vsgn vka vcc vss vmcore
xlimiter sum_p sum_n clk_out_p clk_out_n bandh bandhb vbn vlim vcc vss limiter
xbias    iref vbn vpaf vlim vgdac vsgn vka vcc vss bias

* level shifters
xls_t0   t0   th0   th0b   vdig vcc vss lshift
xls_t1   t1   th1   th1b   vdig vcc vss lshift
xls_t2   t2   th2   th2b   vdig vcc vss lshift
xls_t3   t3   th3   th3b   vdig vcc vss lshift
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
xw_th0   th0   vss cparasitic c=6f
xw_th0b  th0b  vss cparasitic c=6f
xw_th1   th1   vss cparasitic c=6f
xw_th1b  th1b  vss cparasitic c=6f
xw_th2   th2   vss cparasitic c=6f
xw_th2b  th2b  vss cparasitic c=6f
xw_th3   th3   vss cparasitic c=6f
xw_th3b  th3b  vss cparasitic c=6f
.ends rotator
