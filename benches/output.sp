* output.sp  whole rotator at 20 GHz: swing, duty cycle, power, Vce
* ----------------------------------------------------------------------------
.include ../cells/rotator.sp

.param vdd=2.5 vdig=1.2
.param freq=20e9 period={1/freq} edge={20p/0.8}

* supplies and reference
vcc   vcc   0 {vdd}
vdig  vdig  0 {vdig}
iref  vcc   iref 100u

* clock, 400 mVpp behind 50 ohm a side, starting at its crossing
vsrcp srcp 0 pwl(0 {vdd} {edge/2} {vdd+0.2} {period/2-edge/2} {vdd+0.2} {period/2+edge/2} {vdd-0.2} {period-edge/2} {vdd-0.2} {period} {vdd}) r=0
vsrcn srcn 0 pwl(0 {vdd} {edge/2} {vdd-0.2} {period/2-edge/2} {vdd-0.2} {period/2+edge/2} {vdd+0.2} {period-edge/2} {vdd+0.2} {period} {vdd}) r=0
rsrcp srcp  clk_in_p 50
rsrcn srcn  clk_in_n 50

* The decoder's registered word is held from sources with 30 ps edges. The
* operating point holds code 0, which settles for 1 ns; codes 6 and 8 follow
* at 1.2 ns and 2.3 ns, because a path leaving zero weight moved code 6 by
* 0.56 degree 0.3 ns after its step in three mismatch samples. Code 6 leaves
* the dummy halves the fewest units, so it sets their highest Vce.
* decoder word, written by python3 -m benches.rotator word-sources
vsi    si    0 dc 0
vsq    sq    0 dc 0
vci0   ci0   0 dc {vdig}
vci1   ci1   0 dc {vdig}
vci2   ci2   0 dc {vdig}
vci3   ci3   0 dc {vdig}
vci4   ci4   0 dc {vdig}
vci5   ci5   0 pwl(0n {vdig} 2.305n {vdig} 2.335n 0)
vci6   ci6   0 pwl(0n {vdig} 1.205n {vdig} 1.235n 0)
vci7   ci7   0 pwl(0n {vdig} 2.305n {vdig} 2.335n 0)
vci8   ci8   0 pwl(0n {vdig} 1.205n {vdig} 1.235n 0)
vcq0   cq0   0 pwl(0n 0 1.205n 0 1.235n {vdig})
vcq1   cq1   0 pwl(0n 0 1.205n 0 1.235n {vdig})
vcq2   cq2   0 pwl(0n 0 1.205n 0 1.235n {vdig})
vcq3   cq3   0 pwl(0n 0 1.205n 0 1.235n {vdig})
vcq4   cq4   0 pwl(0n 0 2.305n 0 2.335n {vdig})
vcq5   cq5   0 dc 0
vcq6   cq6   0 dc 0
vcq7   cq7   0 dc 0
vcq8   cq8   0 dc 0
vsib   sib   0 dc {vdig}
vsqb   sqb   0 dc {vdig}
vci0b  ci0b  0 dc 0
vci1b  ci1b  0 dc 0
vci2b  ci2b  0 dc 0
vci3b  ci3b  0 dc 0
vci4b  ci4b  0 dc 0
vci5b  ci5b  0 pwl(0n 0 2.305n 0 2.335n {vdig})
vci6b  ci6b  0 pwl(0n 0 1.205n 0 1.235n {vdig})
vci7b  ci7b  0 pwl(0n 0 2.305n 0 2.335n {vdig})
vci8b  ci8b  0 pwl(0n 0 1.205n 0 1.235n {vdig})
vcq0b  cq0b  0 pwl(0n {vdig} 1.205n {vdig} 1.235n 0)
vcq1b  cq1b  0 pwl(0n {vdig} 1.205n {vdig} 1.235n 0)
vcq2b  cq2b  0 pwl(0n {vdig} 1.205n {vdig} 1.235n 0)
vcq3b  cq3b  0 pwl(0n {vdig} 1.205n {vdig} 1.235n 0)
vcq4b  cq4b  0 pwl(0n {vdig} 2.305n {vdig} 2.335n 0)
vcq5b  cq5b  0 dc {vdig}
vcq6b  cq6b  0 dc {vdig}
vcq7b  cq7b  0 dc {vdig}
vcq8b  cq8b  0 dc {vdig}

* static pins: trim 8, band 1
vt0   t0   0 0
vt1   t1   0 0
vt2   t2   0 0
vt3   t3   0 {vdig}
vband band 0 {vdig}

xdut clk_in_p clk_in_n clk_out_p clk_out_n si sq ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8 cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8
+ sib sqb ci0b ci1b ci2b ci3b ci4b ci5b ci6b ci7b ci8b cq0b cq1b cq2b cq3b cq4b cq5b cq6b cq7b cq8b
+ t0 t1 t2 t3 band iref vdig vcc 0 rotator

* next stage: npn13G2 pair at 2 mA, 20 fF of wire a side
vnext nvcc 0 {vdd}
cwp   clk_out_p 0 20f
cwn   clk_out_n 0 20f
xnq1  ncp clk_out_p ntail 0 npn13G2 Nx=2
xnq2  ncn clk_out_n ntail 0 npn13G2 Nx=2
itail ntail 0 2m
xnr1  nvcc ncp 0 rsil w=2e-6 l=40e-6
xnr2  nvcc ncn 0 rsil w=2e-6 l=40e-6

.tran 1p 3.4n 0 2p

.control
* npn13G2 collectors and emitters, written by python3 -m model.figures vce-saves;
* the Vce walk fails on any node missing here
save v(clk_out_n) v(clk_out_p) v(vcc) v(xdut.sum_n) v(xdut.sum_p) v(xdut.vsgn)
save v(xdut.xbias.n1) v(xdut.xbias.n3) v(xdut.xbias.ne1) v(xdut.xbias.ne2) v(xdut.xbias.ne3) v(xdut.xbias.ner)
save v(xdut.xbias.ng) v(xdut.xbias.nrc) v(xdut.xclkbuf.coln) v(xdut.xclkbuf.colp) v(xdut.xclkbuf.dropn) v(xdut.xclkbuf.dropp)
save v(xdut.xclkbuf.emn) v(xdut.xclkbuf.emp) v(xdut.xclkbuf.eref) v(xdut.xclkbuf.etn) v(xdut.xclkbuf.etp) v(xdut.xclkbuf.foln)
save v(xdut.xclkbuf.folp) v(xdut.xclkbuf.gbl) v(xdut.xclkbuf.hbl) v(xdut.xclkbuf.pgate) v(xdut.xclkbuf.vtail) v(xdut.xlimiter.ea)
save v(xdut.xlimiter.ec) v(xdut.xlimiter.eg) v(xdut.xlimiter.enull) v(xdut.xlimiter.etaa) v(xdut.xlimiter.etab) v(xdut.xlimiter.etac)
save v(xdut.xlimiter.etad) v(xdut.xlimiter.etae) v(xdut.xlimiter.etca) v(xdut.xlimiter.etcb) v(xdut.xlimiter.etcc) v(xdut.xlimiter.etcd)
save v(xdut.xlimiter.etga) v(xdut.xlimiter.etgb) v(xdut.xlimiter.etgc) v(xdut.xlimiter.etgd) v(xdut.xlimiter.etge) v(xdut.xlimiter.etgf)
save v(xdut.xlimiter.etn) v(xdut.xlimiter.gain1n) v(xdut.xlimiter.gain1p) v(xdut.xlimiter.gainn) v(xdut.xlimiter.gainp) v(xdut.xlimiter.nulln)
save v(xdut.xlimiter.nullp) v(xdut.xlimiter.sinka) v(xdut.xlimiter.sinkc) v(xdut.xlimiter.sinkg) v(xdut.xlimiter.tailn) v(xdut.xvmcore.dumn)
save v(xdut.xvmcore.dump) v(xdut.xvmcore.xpi.bus) v(xdut.xvmcore.xpi.dbus) v(xdut.xvmcore.xpi.xdum.ea) v(xdut.xvmcore.xpi.xdum.eb) v(xdut.xvmcore.xpi.xgil.ea)
save v(xdut.xvmcore.xpi.xgil.eb) v(xdut.xvmcore.xpi_bus) v(xdut.xvmcore.xpi_dbus) v(xdut.xvmcore.xpi_xdum_ea) v(xdut.xvmcore.xpi_xdum_eb) v(xdut.xvmcore.xpi_xgil_ea)
save v(xdut.xvmcore.xpi_xgil_eb) v(xdut.xvmcore.xpq.bus) v(xdut.xvmcore.xpq.dbus) v(xdut.xvmcore.xpq.xdum.ea) v(xdut.xvmcore.xpq.xdum.eb) v(xdut.xvmcore.xpq.xgil.ea)
save v(xdut.xvmcore.xpq.xgil.eb) v(xdut.xvmcore.xpq_bus) v(xdut.xvmcore.xpq_dbus) v(xdut.xvmcore.xpq_xdum_ea) v(xdut.xvmcore.xpq_xdum_eb) v(xdut.xvmcore.xpq_xgil_ea)
save v(xdut.xvmcore.xpq_xgil_eb)
* waves and supplies
save v(clk_in_p) v(clk_in_n) v(xdut.xlimiter.limp) v(xdut.xlimiter.limn) v(vdig) i(vcc) i(vdig)
run
write output.raw

* supply power over the code windows; the decoder's own power is not simulated
let supply = -i(vcc) * v(vcc) - i(vdig) * v(vdig)
meas tran supply_w avg supply from=0.98n to=3.38n
let power_mw = 1000 * supply_w
print power_mw
set wr_singlescale
set wr_vecnames
let vin  = v(clk_in_p) - v(clk_in_n)
let vout = v(clk_out_p) - v(clk_out_n)
let vlimit = v(xdut.xlimiter.limp) - v(xdut.xlimiter.limn)
wrdata wave.txt vin vout vlimit
shell sh $ROOT/benches/cputime.sh
.endc
.end
