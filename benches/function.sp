* function.sp  whole rotator at 14 GHz, octant codes stepped, trim 8
* ----------------------------------------------------------------------------
.include ../cells/rotator.sp

.param vdd=2.5 vdig=1.2
.param freq=14e9 period={1/freq} edge={20p/0.8}

* supplies and reference
vcc   vcc   0 {vdd}
vdig  vdig  0 {vdig}
iref  vcc   iref 100u

* clock, 400 mVpp behind 50 ohm a side, starting at its crossing
vsrcp srcp 0 pwl(0 {vdd} {edge/2} {vdd+0.2} {period/2-edge/2} {vdd+0.2} {period/2+edge/2} {vdd-0.2} {period-edge/2} {vdd-0.2} {period} {vdd}) r=0
vsrcn srcn 0 pwl(0 {vdd} {edge/2} {vdd-0.2} {period/2-edge/2} {vdd-0.2} {period/2+edge/2} {vdd+0.2} {period-edge/2} {vdd+0.2} {period} {vdd}) r=0
rsrcp srcp  clk_in_p 50
rsrcn srcn  clk_in_n 50

* decoder inputs
* The reset word is code 0, which the operating point holds. Each later octant
* code is registered on a 1.0 GHz edge (1.3 ns, 2.3 ns, ...), so code 0 settles
* for 1 ns before its measured periods and every other code for 0.7 ns.
vclkd clk_dig 0 pulse(0 {vdig} 0.3n 30p 30p 0.47n 1n)
vrst  rst_n 0 pwl(0 0 0.1n 0 0.13n {vdig})
vc0   c0 0 0
vc1   c1 0 0
vc2   c2 0 0
vc3   c3 0 pwl(0 0 1.05n 0 1.08n {vdig} 2.05n {vdig} 2.08n 0 3.05n 0 3.08n {vdig} 4.05n {vdig} 4.08n 0 5.05n 0 5.08n {vdig} 6.05n {vdig} 6.08n 0 7.05n 0 7.08n {vdig})
vc4   c4 0 pwl(0 0 2.05n 0 2.08n {vdig} 4.05n {vdig} 4.08n 0 6.05n 0 6.08n {vdig})
vc5   c5 0 pwl(0 0 4.05n 0 4.08n {vdig})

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

.tran 1p 8.3n 0 2p

.control
save v(clk_in_p) v(clk_in_n) v(clk_out_p) v(clk_out_n) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
run
set wr_singlescale
set wr_vecnames
let vin  = v(clk_in_p) - v(clk_in_n)
let vout = v(clk_out_p) - v(clk_out_n)
let vi   = v(xdut.ip) - v(xdut.in)
let vq   = v(xdut.qp) - v(xdut.qn)
wrdata wave.txt vin vout vi vq
shell sh $ROOT/benches/cputime.sh
.endc
.end
