* limiter.sp  limiter driven from the summing node at 20 GHz
* ----------------------------------------------------------------------------

.param vdd=2.5 vdig=1.2
.param freq=20e9 drive=15m code8=0

* ---------------------------------------------------------------- supplies ---
vcc   vcc   0 {vdd}
iref  vcc   iref 100u
vlsup vcc   lvcc 0

xbias iref vbn vpaf vlim vgdac vsgn vka vcc 0 bias

* ------------------------------------------------------------- quad drive ---
* 60 mVppd a path from vpaf behind 25 ohm. Q starts a quarter period late so
* that every source starts at a crossing and the operating point holds.
vdip  dip   vpaf  sin(0 {drive}  {freq} 0 0 0)
vdin  din   vpaf  sin(0 {-drive} {freq} 0 0 0)
vdqp  dqp   vpaf  sin(0 {drive}  {freq} {0.25 / freq} 0 0)
vdqn  dqn   vpaf  sin(0 {-drive} {freq} {0.25 / freq} 0 0)
rdip  dip   ip    25
rdin  din   in    25
rdqp  dqp   qp    25
rdqn  dqn   qn    25

* ---------------------------------------------------------- steering pins ---
* Code 0 is I +31 and Q 0. Setting code8 moves four I cells to Q, for I +20
* and Q +20.
vsi   si    0  0
vsib  sib   0  {vdig}
vsq   sq    0  0
vsqb  sqb   0  {vdig}
vwi0  wi0   0  {vdig}
vwi0b wi0b  0  0
vwi1  wi1   0  {vdig}
vwi1b wi1b  0  0
vwi2  wi2   0  {vdig}
vwi2b wi2b  0  0
vwi3  wi3   0  {vdig}
vwi3b wi3b  0  0
vwi4  wi4   0  {vdig}
vwi4b wi4b  0  0
vwi5  wi5   0  {vdig * (1 - code8)}
vwi5b wi5b  0  {vdig * code8}
vwi6  wi6   0  {vdig * (1 - code8)}
vwi6b wi6b  0  {vdig * code8}
vwi7  wi7   0  {vdig * (1 - code8)}
vwi7b wi7b  0  {vdig * code8}
vwi8  wi8   0  {vdig * (1 - code8)}
vwi8b wi8b  0  {vdig * code8}
vwq0  wq0   0  {vdig * code8}
vwq0b wq0b  0  {vdig * (1 - code8)}
vwq1  wq1   0  {vdig * code8}
vwq1b wq1b  0  {vdig * (1 - code8)}
vwq2  wq2   0  {vdig * code8}
vwq2b wq2b  0  {vdig * (1 - code8)}
vwq3  wq3   0  {vdig * code8}
vwq3b wq3b  0  {vdig * (1 - code8)}
vwq4  wq4   0  {vdig * code8}
vwq4b wq4b  0  {vdig * (1 - code8)}
vwq5  wq5   0  0
vwq5b wq5b  0  {vdig}
vwq6  wq6   0  0
vwq6b wq6b  0  {vdig}
vwq7  wq7   0  0
vwq7b wq7b  0  {vdig}
vwq8  wq8   0  0
vwq8b wq8b  0  {vdig}

* band 1
vband  band  0  {vdig}
vbandb bandb 0  0

* ---------------------------------------------------------------- blocks ---
xvm   ip in qp qn sum_p sum_n si sib sq sqb
+ wi0 wi0b wi1 wi1b wi2 wi2b wi3 wi3b wi4 wi4b wi5 wi5b wi6 wi6b wi7 wi7b wi8 wi8b
+ wq0 wq0b wq1 wq1b wq2 wq2b wq3 wq3b wq4 wq4b wq5 wq5b wq6 wq6b wq7 wq7b wq8 wq8b
+ vgdac vsgn vka vcc 0 vmcore
xlim  sum_p sum_n out_p out_n band bandb vbn vlim lvcc 0 limiter

* ------------------------------------------------------------ next stage ---
vnext nvcc  0  {vdd}
cwp   out_p 0  20f
cwn   out_n 0  20f
xnq1  ncp   out_p ntail 0 npn13G2 Nx=2
xnq2  ncn   out_n ntail 0 npn13G2 Nx=2
itail ntail 0  2m
xnr1  nvcc  ncp 0 rsil w=2e-6 l=40e-6
xnr2  nvcc  ncn 0 rsil w=2e-6 l=40e-6

.control
set wr_singlescale
set wr_vecnames

* code 0
tran 1p 2n 0 1p
let vsum   = v(sum_p) - v(sum_n)
let vlimit = v(xlim.limp) - v(xlim.limn)
let vout   = v(out_p) - v(out_n)
let isup   = i(vlsup)
wrdata wave_code0.txt vsum vlimit vout isup
write limiter_code0.raw
destroy all

* code 8
* The run keeps its mismatch draw across alterparam and reset, so both codes
* see the same sample.
alterparam code8 = 1
reset
tran 1p 2n 0 1p
let vsum   = v(sum_p) - v(sum_n)
let vlimit = v(xlim.limp) - v(xlim.limn)
let vout   = v(out_p) - v(out_n)
let isup   = i(vlsup)
wrdata wave_code8.txt vsum vlimit vout isup
write limiter_code8.raw
.endc
.end
