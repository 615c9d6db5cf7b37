* output.sp  whole rotator at 20 GHz: swing, duty cycle, power, Vce
* ----------------------------------------------------------------------------
* The decoder runs in d_cosim on a 400 MHz clk_dig and registers code 0 at
* 0.5 ns and code 8 at 3.0 ns. The static level shifters take up to 1.8 ns at
* slow_cold and 2.625 V, so each code gets 2.5 ns. Code 0 puts
* every Q unit on the dummy half. Vce is taken over both windows by
* model/figures.py from the raw file, which holds the npn13G2 nodes alone.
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

* decoder inputs: codes 0 and 8, each set 0.25 ns ahead of its edge
vclkd clk_dig 0 pulse(0 {vdig} 0.5n 30p 30p 1.22n 2.5n)
vrst  rst_n 0 pwl(0 0 0.2n 0 0.23n {vdig})
vc0   c0 0 0
vc1   c1 0 0
vc2   c2 0 0
vc3   c3 0 pwl(0 0 2.75n 0 2.78n {vdig})
vc4   c4 0 0
vc5   c5 0 0

* decoder in Icarus
aadc [clk_dig rst_n c5 c4 c3 c2 c1 c0] [dclk drst d5 d4 d3 d2 d1 d0] adc_in
.model adc_in adc_bridge(in_low=0.35 in_high=0.75 rise_delay=10p fall_delay=10p)
adec [dclk drst d5 d4 d3 d2 d1 d0]
+ [dsi dsq dci8 dci7 dci6 dci5 dci4 dci3 dci2 dci1 dci0 dcq8 dcq7 dcq6 dcq5 dcq4 dcq3 dcq2 dcq1 dcq0
+  dsib dsqb dci8b dci7b dci6b dci5b dci4b dci3b dci2b dci1b dci0b dcq8b dcq7b dcq6b dcq5b dcq4b dcq3b dcq2b dcq1b dcq0b] decoder
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/decoder.vvp"] delay=10p
adac [dsi dsq dci0 dci1 dci2 dci3 dci4 dci5 dci6 dci7 dci8 dcq0 dcq1 dcq2 dcq3 dcq4 dcq5 dcq6 dcq7 dcq8
+  dsib dsqb dci0b dci1b dci2b dci3b dci4b dci5b dci6b dci7b dci8b dcq0b dcq1b dcq2b dcq3b dcq4b dcq5b dcq6b dcq7b dcq8b]
+ [si sq ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8 cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8
+  sib sqb ci0b ci1b ci2b ci3b ci4b ci5b ci6b ci7b ci8b cq0b cq1b cq2b cq3b cq4b cq5b cq6b cq7b cq8b] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdig} t_rise=40p t_fall=40p)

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

.tran 1p 5.5n 0 2p


.control
* npn13G2 collectors and emitters, written by python3 -m model.figures vce-saves;
* the Vce walk fails on any node missing here
save v(clk_out_n) v(clk_out_p) v(vcc) v(xdut.sum_n) v(xdut.sum_p) v(xdut.vsgn)
save v(xdut.xbias.n1) v(xdut.xbias.n3) v(xdut.xbias.ne1) v(xdut.xbias.ne2) v(xdut.xbias.ne3) v(xdut.xbias.ner)
save v(xdut.xbias.ng) v(xdut.xbias.nrc) v(xdut.xclkbuf.coln) v(xdut.xclkbuf.colp) v(xdut.xclkbuf.dropn) v(xdut.xclkbuf.dropp)
save v(xdut.xclkbuf.emn) v(xdut.xclkbuf.emp) v(xdut.xclkbuf.eref) v(xdut.xclkbuf.etn) v(xdut.xclkbuf.etp) v(xdut.xclkbuf.foln)
save v(xdut.xclkbuf.folp) v(xdut.xclkbuf.gbl) v(xdut.xclkbuf.hbl) v(xdut.xclkbuf.pgate) v(xdut.xclkbuf.vtail) v(xdut.xlimiter.ea)
save v(xdut.xlimiter.ec) v(xdut.xlimiter.eg) v(xdut.xlimiter.etaa) v(xdut.xlimiter.etab) v(xdut.xlimiter.etac) v(xdut.xlimiter.etad)
save v(xdut.xlimiter.etca) v(xdut.xlimiter.etcb) v(xdut.xlimiter.etcc) v(xdut.xlimiter.etcd) v(xdut.xlimiter.etga) v(xdut.xlimiter.etgb)
save v(xdut.xlimiter.etgc) v(xdut.xlimiter.etgd) v(xdut.xlimiter.etge) v(xdut.xlimiter.gain1n) v(xdut.xlimiter.gain1p) v(xdut.xlimiter.gainn)
save v(xdut.xlimiter.gainp) v(xdut.xlimiter.sinka) v(xdut.xlimiter.sinkc) v(xdut.xlimiter.sinkg) v(xdut.xvmcore.dumn) v(xdut.xvmcore.dump)
save v(xdut.xvmcore.xpi_bus) v(xdut.xvmcore.xpi_dbus) v(xdut.xvmcore.xpi_xdum_ea) v(xdut.xvmcore.xpi_xdum_eb) v(xdut.xvmcore.xpi_xgil_ea) v(xdut.xvmcore.xpi_xgil_eb)
save v(xdut.xvmcore.xpq_bus) v(xdut.xvmcore.xpq_dbus) v(xdut.xvmcore.xpq_xdum_ea) v(xdut.xvmcore.xpq_xdum_eb) v(xdut.xvmcore.xpq_xgil_ea) v(xdut.xvmcore.xpq_xgil_eb)
* waves and supplies
save v(clk_in_p) v(clk_in_n) v(xdut.xlimiter.limp) v(xdut.xlimiter.limn) v(vdig) i(vcc) i(vdig)
run
write output.raw

* supply power over the code windows; the decoder's own power is not simulated
let supply = -i(vcc) * v(vcc) - i(vdig) * v(vdig)
meas tran supply_w avg supply from=1.0n to=5.45n
let power_mw = 1000 * supply_w
print power_mw
set wr_singlescale
set wr_vecnames
let vin  = v(clk_in_p) - v(clk_in_n)
let vout = v(clk_out_p) - v(clk_out_n)
let vlimit = v(xdut.xlimiter.limp) - v(xdut.xlimiter.limn)
wrdata wave.txt vin vout vlimit
.endc
.end
