* ----------------------------------------------------------------------------
* rotator.sp  clock phase rotator, top level
* ----------------------------------------------------------------------------

.subckt rotator clk_in_p clk_in_n clk_out_p clk_out_n si sq ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8 cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8
+ t0 t1 t2 t3 band iref vdig vcc vss

* signal path
xclkbuf  clk_in_p clk_in_n fin_p fin_n bandh bandhb vbn vcc vss clkbuf
xpaf     fin_p fin_n ip in qp qn vpaf th0 th0b th1 th1b th2 th2b th3 th3b vcc vss paf
xvmcore  ip in qp qn sum_p sum_n sih sihb sqh sqhb
+ wih0 wih0b wih1 wih1b wih2 wih2b wih3 wih3b wih4 wih4b wih5 wih5b wih6 wih6b wih7 wih7b wih8 wih8b
+ wqh0 wqh0b wqh1 wqh1b wqh2 wqh2b wqh3 wqh3b wqh4 wqh4b wqh5 wqh5b wqh6 wqh6b wqh7 wqh7b wqh8 wqh8b
+ vgdac vsgn vka vcc vss vmcore
xlimiter sum_p sum_n clk_out_p clk_out_n bandh bandhb vbn vlim vcc vss limiter
xbias    iref vbn vpaf vlim vgdac vsgn vka vcc vss bias

* level shifters
xls_si   si   sih   sihb   vdig vcc vss lshift
xls_sq   sq   sqh   sqhb   vdig vcc vss lshift
xls_ci0  ci0  wih0  wih0b  vdig vcc vss lshift
xls_ci1  ci1  wih1  wih1b  vdig vcc vss lshift
xls_ci2  ci2  wih2  wih2b  vdig vcc vss lshift
xls_ci3  ci3  wih3  wih3b  vdig vcc vss lshift
xls_ci4  ci4  wih4  wih4b  vdig vcc vss lshift
xls_ci5  ci5  wih5  wih5b  vdig vcc vss lshift
xls_ci6  ci6  wih6  wih6b  vdig vcc vss lshift
xls_ci7  ci7  wih7  wih7b  vdig vcc vss lshift
xls_ci8  ci8  wih8  wih8b  vdig vcc vss lshift
xls_cq0  cq0  wqh0  wqh0b  vdig vcc vss lshift
xls_cq1  cq1  wqh1  wqh1b  vdig vcc vss lshift
xls_cq2  cq2  wqh2  wqh2b  vdig vcc vss lshift
xls_cq3  cq3  wqh3  wqh3b  vdig vcc vss lshift
xls_cq4  cq4  wqh4  wqh4b  vdig vcc vss lshift
xls_cq5  cq5  wqh5  wqh5b  vdig vcc vss lshift
xls_cq6  cq6  wqh6  wqh6b  vdig vcc vss lshift
xls_cq7  cq7  wqh7  wqh7b  vdig vcc vss lshift
xls_cq8  cq8  wqh8  wqh8b  vdig vcc vss lshift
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
xw_wih0   wih0   vss cparasitic c=4f
xw_wih0b  wih0b  vss cparasitic c=4f
xw_wih1   wih1   vss cparasitic c=4f
xw_wih1b  wih1b  vss cparasitic c=4f
xw_wih2   wih2   vss cparasitic c=4f
xw_wih2b  wih2b  vss cparasitic c=4f
xw_wih3   wih3   vss cparasitic c=4f
xw_wih3b  wih3b  vss cparasitic c=4f
xw_wih4   wih4   vss cparasitic c=4f
xw_wih4b  wih4b  vss cparasitic c=4f
xw_wih5   wih5   vss cparasitic c=4f
xw_wih5b  wih5b  vss cparasitic c=4f
xw_wih6   wih6   vss cparasitic c=4f
xw_wih6b  wih6b  vss cparasitic c=4f
xw_wih7   wih7   vss cparasitic c=4f
xw_wih7b  wih7b  vss cparasitic c=4f
xw_wih8   wih8   vss cparasitic c=4f
xw_wih8b  wih8b  vss cparasitic c=4f
xw_wqh0   wqh0   vss cparasitic c=4f
xw_wqh0b  wqh0b  vss cparasitic c=4f
xw_wqh1   wqh1   vss cparasitic c=4f
xw_wqh1b  wqh1b  vss cparasitic c=4f
xw_wqh2   wqh2   vss cparasitic c=4f
xw_wqh2b  wqh2b  vss cparasitic c=4f
xw_wqh3   wqh3   vss cparasitic c=4f
xw_wqh3b  wqh3b  vss cparasitic c=4f
xw_wqh4   wqh4   vss cparasitic c=4f
xw_wqh4b  wqh4b  vss cparasitic c=4f
xw_wqh5   wqh5   vss cparasitic c=4f
xw_wqh5b  wqh5b  vss cparasitic c=4f
xw_wqh6   wqh6   vss cparasitic c=4f
xw_wqh6b  wqh6b  vss cparasitic c=4f
xw_wqh7   wqh7   vss cparasitic c=4f
xw_wqh7b  wqh7b  vss cparasitic c=4f
xw_wqh8   wqh8   vss cparasitic c=4f
xw_wqh8b  wqh8b  vss cparasitic c=4f
xw_sih    sih    vss cparasitic c=4f
xw_sihb   sihb   vss cparasitic c=4f
xw_sqh    sqh    vss cparasitic c=4f
xw_sqhb   sqhb   vss cparasitic c=4f
xw_th0   th0   vss cparasitic c=6f
xw_th0b  th0b  vss cparasitic c=6f
xw_th1   th1   vss cparasitic c=6f
xw_th1b  th1b  vss cparasitic c=6f
xw_th2   th2   vss cparasitic c=6f
xw_th2b  th2b  vss cparasitic c=6f
xw_th3   th3   vss cparasitic c=6f
xw_th3b  th3b  vss cparasitic c=6f
.ends rotator
